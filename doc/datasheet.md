# Olive-Loop datasheet

Olive-Loop is a one-bit, second-order, fully differential switched-capacitor delta-sigma modulator with a third-order sinc decimator, built on the 1.2 V sg13_lv devices of IHP SG13G2. It digitises bridge and photodiode signals over a 1 kHz band. The modulator runs at 256 kHz (an oversampling ratio of 128) from a 1.08 to 1.32 V supply between -20 and 85 C and takes 22.5 uA at the typical corner. The decimator delivers 17-bit words at 8 kS/s, which a later filter takes down to the band.

The loop is a chain of two delaying integrators with distributed feedback, carried from the synthesized modulator of M. S. Peng, *Circuit Level Synthesis for Delta-Sigma Converters* (S.M. thesis, MIT, 1999), chapters 3 to 5. Both integrators use the same two-stage Miller OTA with a switched-capacitor common-mode loop. OTA2 is OTA1 scaled by the ratio of their loads, k = 1/4, in widths, currents and capacitors, with the nulling resistor scaled by 4, so that gain, GBW and phase margin hold from one to the other.

## Block diagram

```
 inp,inn -[1k]-+                                               vcmo
 refp,refn -[1k]-+                                                |
 vcm -[1k]-------+-- sw1 + caps1 --- ota1 --x1-- sw2 + caps2 --- ota2 --x2-- cmp --+
                        ^   (CMFB inside)             ^   (CMFB inside)          |
                        +------ DAC select from v ----+-------------- v ---------+
 clk -[100]- clkgen --> p1 p1d p2 p2d, complements, rst, DAC select, bs
 en  -[100]- clkgen, bias
 ibias (1 uA) -- bias --> ota1, ota2, CMFB nominal level
 bs, clk, en --> sinc3 --> word[16:0], valid
```

The first integrator samples the input on Cs1 (2 pF a side) in p1 and transfers it into Ci1 (4 pF) in p2, with the bottom plate of Cs1 on refp or refn as the last decision selects. The input and the one-bit DAC share Cs1, so the conversion gain is set by the reference alone. The second integrator samples x1 in p1 and transfers in p2. The StrongARM comparator decides on x2 at the rise of p1, and an SR latch holds the decision v for the DAC in the next p2.

| coefficient | value | capacitors a side |
|---|---|---|
| a1 (input and first DAC) | 0.50 | Cs1 2.0 pF, Ci1 4.0 pF |
| c1 (x1 into the second integrator) | 0.25 | 0.25 pF into Ci2 1.0 pF |
| a2 (second DAC) | 0.25 | 0.25 pF into Ci2 1.0 pF |

## Ports

| port | type | level | function |
|---|---|---|---|
| vdd | supply | 1.08 to 1.32 V | analog supply |
| vddd | supply | equal to vdd | clock generator, comparator latch and DAC logic |
| vss | ground | 0 V | common ground |
| inp, inn | analog input | vcm ± 0.12 V | differential input, full scale ±0.3 V |
| refp, refn | analog input | 0.45 V, 0.15 V | reference, refp - refn = 0.3 V |
| vcm | analog input | 0.30 V | input, reference and summing-node common mode |
| vcmo | analog input | 0.55 V | target of both OTAs' output common mode |
| ibias | analog input | 1 uA out of the pin | bias reference |
| clk | digital input | 256 kHz, 50% duty | sampling clock |
| en | digital input | vddd | high to convert, low to power down |
| bs | digital output | vddd | bitstream, 1 when the input is above zero |

The decimator `sinc3` has its own ports. It runs on the modulator's clk and takes bs, and the chip's reset and en.

| port | direction | width | function |
|---|---|---|---|
| clk | in | 1 | 256 kHz modulator clock, whose rising edge samples bs and clocks every register |
| rst_n | in | 1 | asynchronous reset, active low, clears every register |
| en | in | 1 | high to convert, synchronised by two flip-flops, and low to hold the filter clear |
| bs | in | 1 | bitstream from the modulator, 1 counts +1 and 0 counts -1 |
| word | out | 17 | two's-complement word, held for 32 clocks, and 0 while the filter is held clear |
| valid | out | 1 | high for one clock after each new word, from the fourth word after enable |

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| supply vdd, vddd | 1.08 | 1.20 | 1.32 | V |
| temperature | -20 | 27 | 85 | C |
| clock frequency | | 256 | | kHz |
| differential input range | -0.24 | | 0.24 | V |
| input common mode, against vcm | -50 | 0 | 50 | mV |
| bias current out of ibias | | 1.0 | | uA |

The input common mode must equal vcm within 50 mV, because the difference enters OTA1 as common-mode charge every cycle. Full scale is the 0.3 V differential reference, and the input range is 0.8 of it.

DATASHEET_CHARACTERISTICS

## Start-up and reset

While en is low, the bias carries no current, the clock generator holds p1 high and p2 low, every latch of the counter is cleared and the decimator is held clear. en is taken through a synchroniser, and the first rising clk edge after en rises starts the bias. rst is then held for four clk edges. During rst every summing node is tied to vcm and the two outputs of each OTA are shorted together while the OTAs are biased, so that the common-mode loops bring the outputs to vcmo while each integrating capacitor keeps its common-mode charge and loses its differential charge. The comparator's SR latch is cleared too. The integrating capacitors are never shorted across, because that would park the input pair's gates at vcmo, where the tail has no headroom at the slow, cold, low-supply corner.

DATASHEET_STARTUP

## Decimator

sinc3 is a third-order CIC decimator with R = 32. Three integrators run at 256 kHz and three combs at the word rate of 8 kS/s, all on 17-bit registers that wrap, which leaves the words exact because only differences of the integrator values reach them. The kernel is three 32-tap boxcars in cascade (94 taps, DC gain 2^15). A bitstream held at 1 gives +32768 and one held at 0 gives -32768, so a DC input u gives a word of 32768 u / 0.3 V. A 1 kHz tone comes out 0.67 dB down, and a later filter at 8 kS/s takes the words down to the 1 kHz band.

| event | clock edge after the first edge A that samples en high |
|---|---|
| first bit taken into the integrators | A + 2 |
| word m loaded, covering bits 32m - 65 to 32m + 28 | A + 2 + 32m + 31 |
| first word with valid high (word 3) | A + 129, 504 us after A |

The newest bit reaches the word 3 clocks after it is sampled, and the group delay is 49.5 clocks (193 us). Words 0 to 2 still hold part of the cleared state and are loaded with valid low. bs is sampled at the rising edge of clk. The modulator's bs latch is transparent only while p2 is high, inside the low half of clk, so bs is stable across that edge.

DATASHEET_DECIMATOR_FIGURES

## Power-down

Taking en low stops the bias mirrors, holds the phases and clears the counter, so that the next rise of en starts a fresh conversion from the reset above. No state of the loop survives a power-down.

DATASHEET_POWERDOWN

## Input range and overload

DATASHEET_OVERLOAD

## Changes from the carried design

The reference design ran from ±1.65 V in a 0.5 um process. Three things were changed for 1.2 V sg13_lv devices.

- The first stage of the OTA is not cascoded. With 1.08 V, the PMOS input pair at a common mode of 0.30 V leaves about 0.2 V for its tail source at the slow, cold corner, and no room for a cascode in the load.
- The first sampling capacitor is sized for its kT/C noise at 85 C. 2 pF a side gives 8.8 uVrms in the band, which leaves room in the 20 uVrms noise budget for OTA1's flicker, in-band white and folded white noise.
- No ideal clamp limits any node. The OTAs' own output limits bound the integrators, and the model takes those limits from a large-step simulation of each OTA at its corner.

The loop coefficients were also scaled for the swing that the OTAs allow at 1.08 V. c1 and a2 are 0.25, which halves the second integrator's swing against the reference design's 0.5 without changing the one-bit loop.

DATASHEET_PLOTS
