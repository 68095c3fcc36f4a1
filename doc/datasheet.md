# Olive-Loop datasheet

Olive-Loop is a one-bit, second-order, fully differential switched-capacitor delta-sigma modulator with a third-order sinc decimator, built on the 1.2 V sg13_lv devices of IHP SG13G2. It digitises bridge and photodiode signals over a 1 kHz band. The modulator runs at 256 kHz (an oversampling ratio of 128) from a 1.08 to 1.32 V supply between -20 and 85 C and takes 22.6 uA at the typical corner. The decimator delivers 17-bit words at 8 kS/s, which a later filter takes down to the band.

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

## Electrical characteristics

The figures below come from `.ci/run` on a clean clone of commit f985b2e, at the four corners of the specification: tt (1.2 V, 27 C), ss_cold (1.08 V, -20 C, slow passives), ss_hot (1.08 V, 85 C, slow passives) and ff_hot (1.32 V, 85 C, fast passives). The source column says what was simulated. "Transistors, extracted" is the whole modulator as transistors with all eight analog cells (ota1, ota2, caps1, caps2, sw1, sw2, cmp, bias) from their extracted layouts and the clock generator from its schematic. "Extracted cells" in a block bench means that every analog cell the bench holds was extracted. "Model" is the real-number model with block figures simulated at the same corner in the same bench. A limit marked (stretch) gates nothing.

| parameter | condition | tt | ss_cold | ss_hot | ff_hot | limit | source |
|---|---|---|---|---|---|---|---|
| SNDR | -6 dBFS tone at 105.5 Hz, 65536 clocks, band from 7.8 Hz to 1 kHz | 78.0 dB | 78.5 dB | 77.6 dB | 76.8 dB | 72 dB min, 76 dB at tt (stretch) | model |
| SNDR from 1 Hz | the same tone over 524,288 clocks, band from 0.98 Hz to 1 kHz | 77.5 dB | 78.0 dB | 76.8 dB | 76.5 dB | 72 dB min | model |
| peak SNDR, dynamic range | tone at -5 dBFS, and the level where SNDR would reach 0 dB, from 4.0 dB at -80 dBFS | 78.8 dB, 84.0 dB | | | | | model, `make model-runs` (see Plots) |
| in-band input noise | estimate from .noise, folded white noise and kT/C at 85 C | 13.2 uVrms | 12.6 uVrms | 13.9 uVrms | 14.2 uVrms | 20 max, 14 max (stretch) | noise bench, extracted cells |
| model's in-band noise at zero input | kT/C at the corner's temperature | 12.8 uVrms | 12.0 uVrms | 14.1 uVrms | 14.4 uVrms | within 1 dB of the estimate | model |
| DC error at +0.15 V | sinc2-weighted mean of 256 cycles after 32 | 0.048% FS | 0.024% FS | 0.048% FS | 0.048% FS | 1% FS max | transistors, extracted |
| DC error at -0.09 V | as above | 0.022% FS | 0.010% FS | 0.022% FS | 0.034% FS | 1% FS max | transistors, extracted |
| transfer error | 0, +0.2 and -0.2 V, 128 cycles each | 0.080% FS | | | | 1% FS max | transistors, extracted |
| model against transistors | +0.15 V, 128-cycle window | 0.048% FS | 0 | 0 | 0.048% FS | 1% FS max | model and transistors, extracted |
| input-referred offset | worst of 10 mismatch samples, 64-cycle window | 1.14 mV | | | | 6 mV max | transistors, extracted, mismatch |
| supply current | vdd and vddd, converting | 22.6 uA | | | | 25 uA max | transistors, extracted |
| output common mode after enable | worst distance from vcmo, clocks 20 to 40 | 7.8 mV | 7.0 mV | 5.2 mV | 8.1 mV | 50 mV max | transistors, extracted |
| OTA1 phase margin | in its integrator, charge-transfer phase (p2), and p1 | 76.0, 73.4 deg | 88.9, 88.3 deg | 75.3, 72.4 deg | 66.3, 61.7 deg | 55 deg min | extracted cells |
| OTA1 common-mode phase margin | as above, p2 and p1 | 80.1, 84.2 deg | 85.1, 89.2 deg | 80.3, 84.3 deg | 75.9, 79.5 deg | 55 deg min | extracted cells |
| OTA2 phase margin | in its integrator with the comparator, p2 and p1 | 71.4, 72.2 deg | 82.5, 85.8 deg | 70.4, 71.3 deg | 62.5, 60.8 deg | 55 deg min | extracted cells |
| OTA2 common-mode phase margin | as above, p2 and p1 | 80.7, 83.6 deg | 85.6, 88.5 deg | 81.0, 83.9 deg | 76.4, 78.8 deg | 55 deg min | extracted cells |
| OTA1 settling | 0.3 V step through Cs1 and its switches, to 0.1% | 0.51 us | 0.67 us | 0.72 us | 0.56 us | 1.0 us max | extracted cells |
| OTA1 DC gain, GBW | loop bench | 62.9 dB, 6.45 MHz | 64.5 dB, 6.91 MHz | 60.9 dB, 4.86 MHz | 60.9 dB, 5.97 MHz | | extracted cells |
| OTA2 DC gain, GBW | loop bench | 62.9 dB, 6.43 MHz | 64.5 dB, 6.89 MHz | 60.9 dB, 4.85 MHz | 60.9 dB, 5.95 MHz | | extracted cells |
| OTA1 slew rate, output limit | swing bench, differential | 1.38 V/us, ±1.14 V | 1.20 V/us, ±1.08 V | 1.30 V/us, ±1.07 V | 1.55 V/us, ±1.14 V | | extracted cells |
| OTA2 slew rate | swing bench, differential | 1.36 V/us | 1.16 V/us | 1.29 V/us | 1.51 V/us | | extracted cells |
| comparator offset | slow ramp, 0.25 mV a clock | -0.375 mV | -0.25 mV | -0.375 mV | -0.375 mV | | extracted cells |
| largest switch on-resistance | every switch over its node's range | | 22.8 kohm | | | 50 kohm max | extracted sw1 and sw2 |
| p2 transfer switches of sw1 | as above | | 3.86 kohm | | | 10 kohm max | extracted sw1 |
| phase non-overlap | p1 to p2, both orders, at 10% of vddd | 7.18 ns | 11.33 ns | 12.26 ns | 5.15 ns | 3 ns min | clock generator schematic |

The model's figures at each corner (DC gain, GBW, feedback factor, slew rate and output limits of both OTAs, the comparator's offset and the noise densities) are printed by model_tone in the same run; the slew rates, output limits and comparator offsets above are those prints. The comparator's offset is the middle of the band in which its decisions turn, on a ramp of 0.25 mV a clock. The noise estimate at ff_hot misses the stretch figure, and the crossings outside CI (doc/crossings.md) gave 14.29 uVrms at ff, 85 C, 1.08 V.

The SNDR comes from the model over 65,536 clocks with a Hann window, so its band runs from 7.8 Hz to 1 kHz. It leaves out the noise between 1 and 7.8 Hz, mostly OTA1's flicker noise, which was 11.1 to 13.2% of the in-band noise over the four corners in model_tone's long record. That record holds the same tone over 524,288 clocks, whose band starts at 0.98 Hz, and the project row sndr_from_1hz holds it to the same 72 dB. Starting the band at 0.98 Hz rather than 7.8 Hz costs 0.51 to 0.61 dB on that record.

## Start-up and reset

While en is low, the bias carries no current, the clock generator holds p1 high and p2 low, both flip-flops of the counter are cleared and the decimator is held clear. en is taken through a synchroniser, and the first rising clk edge after en rises starts the bias. rst falls at the next rising clk edge, so the OTAs are biased for one clock of rst. During rst every summing node is tied to vcm and the two outputs of each OTA are shorted together while the OTAs are biased, so that the common-mode loops bring the outputs to vcmo while each integrating capacitor keeps its common-mode charge and loses its differential charge. The comparator's SR latch is cleared too. The integrating capacitors are never shorted across, because that would park the input pair's gates at vcmo, where the tail has no headroom at the slow, cold, low-supply corner.

| event | time after the rising clk edge that first samples en high |
|---|---|
| bias starts, p1 and p2 begin to alternate | that edge |
| rst falls, integration starts | the next clk edge, 3.9 us later |
| integrator outputs within 50 mV of vcmo in common mode | by clock 20 (cm_start row) |
| first bs bit counted by the decimator | 2 clk edges after sinc3 samples en high |
| first valid decimator word | 129 clk edges after sinc3 samples en high, 504 us |

The DC rows of the characteristics table measure from clock 32 after enable, by which time the loop has settled from the reset state.

## Decimator

sinc3 is a third-order CIC decimator with R = 32. Three integrators run at 256 kHz and three combs at the word rate of 8 kS/s, all on 17-bit registers that wrap, which leaves the words exact because only differences of the integrator values reach them. The kernel is three 32-tap boxcars in cascade (94 taps, DC gain 2^15). A bitstream held at 1 gives +32768 and one held at 0 gives -32768, so a DC input u gives a word of 32768 u / 0.3 V. A 1 kHz tone comes out 0.67 dB down, and a later filter at 8 kS/s takes the words down to the 1 kHz band.

| event | clock edge after the first edge A that samples en high |
|---|---|
| first bit taken into the integrators | A + 2 |
| word m loaded, covering bits 32m - 65 to 32m + 28 | A + 2 + 32m + 31 |
| first word with valid high (word 3) | A + 129, 504 us after A |

The newest bit reaches the word 3 clocks after it is sampled, and the group delay is 49.5 clocks (193 us). Words 0 to 2 still hold part of the cleared state and are loaded with valid low. bs is sampled at the rising edge of clk. The modulator's bs latch is transparent while clk is low and closes at the rising clk edge, several nanoseconds before the comparator's next decision, which comes after p2d has fallen, so bs is stable across that edge. bitstream_polarity holds bs at that edge to the comparator's decision at the four corners.

| figure | value | source |
|---|---|---|
| mismatched words against unbounded integers, 38 cases | 0 | sinc3_bench, RTL in Verilator |
| droop of a 1 kHz tone | 0.668 dB (0.673 dB in theory) | sinc3_bench |
| unknown outputs after reset | 0 | sinc3_reset, RTL in Icarus |
| standard cells | 1,244 | sinc3_flow, the kit's OpenROAD flow |
| cell area, die area | 17,817 um2, 43,976 um2 | sinc3_flow |
| route violations | 0 | sinc3_flow |
| nets over the maximum slew, capacitance and fanout | 0, 0, 0 | sinc3_flow, the flow's final report |
| setup and hold slack, slow corner (1.08 V, 125 C) | 46.27 ns, 0.38 ns | sinc3_flow, 100 ns clock, 5% derate |
| setup and hold slack, fast corner (1.32 V, -40 C) | 48.33 ns, 0.13 ns | sinc3_flow, 100 ns clock, 5% derate |

The flow is the kit's OpenROAD flow with its own platform files, except the routing tracks. The kit's make_tracks.tcl gives each metal layer the pitch of the other direction, 0.42 um across the vertical Metal2 and Metal4 where the kit's LEF and the cells' pins have 0.48 um, and `flow/make_tracks.tcl` sets the LEF's pitches on every layer. Both route with no violation, and the kit's tracks took 371 CPU-seconds of detailed routing against 126. The flow is constrained at 100 ns, 39 times faster than the 256 kHz clock, and times each corner with only that corner's Liberty loaded. Its parasitics come from the flow's single extraction. en and rst_n are asynchronous but are timed as inputs in the window of bs.

## Power

| part | supply current | power at 1.2 V | source |
|---|---|---|---|
| modulator, vdd and vddd while converting | 22.6 uA | 27.1 uW | supply at tt, transistors, extracted |
| decimator, internal, switching and leakage | | 3.32, 0.99, 0.85 uW | `make power`, see below |
| decimator | | 5.16 uW | as above |
| whole IP | | 32.3 uW | sum |

The whole IP at tt draws 32.3 uW, 2.3 uW over the 30 uW aimed at, and the decimator takes 16% of it. The modulator's figure is the supply row of the `.ci/run` named under Electrical characteristics. The decimator's figure comes from the `make power` run made when that target was added (commit 9006ad1); the decimator's RTL, the flow and the power script have not changed since, but the model's bitstream that set its activity came from that build's block figures, and it was not run again. It is the flow's power report at the typical Liberty corner (1.2 V, 25 C) with the routed parasitics and a 3.906 us clock. Every pin takes its activity from a gate-level run of the routed netlist in Icarus, fed with the model's bitstream of the -6 dBFS tone at tt (16,384 clocks after 512, 0.59 changes of bs a clock). The clock tree takes 2.00 uW of it and the leakage 0.85 uW, which grows with temperature, so 85 C will read higher. The modulator's figure includes the switching charge of the capacitors and the clock generator.

## Power-down

Taking en low stops the bias mirrors, holds the phases and clears the counter, so that the next rise of en starts a fresh conversion from the reset above. No state of the loop survives a power-down.

The supply current with en low has not been simulated. With the bias off, every OTA and the comparator carry no current. The bias reference diode still sinks the 1 uA that the ibias pin draws, 1.2 uW from vdd at 1.2 V, unless the source of that current is switched off as well. What remains besides is the leakage of the lv devices and the clock generator's gates, which still see clk, and the decimator, which keeps its clock and its leakage.

## Input range and overload

The input range is ±0.8 FS (±0.24 V differential). Up to that level the integrators stay inside the 0.35 V a side that each OTA has at 1.08 V. Beyond it x2 grows fast, to 2.39 reference units at a DC input of 0.9 FS in the ideal loop, and the loop relies on the OTAs' own output limits, about ±1.1 V differential. A one-bit loop uses only the sign of x2, so a limited x2 delays the loop and does not upset it.

These figures come from `make model-runs` (doc/model_runs.md) on commit c8bfc08, with its recovery run made again on commit 5907448 with the change below, which ran the transistor modulator, with every analog cell extracted and the clock generator from its schematic, and the model with block figures from the same run.

| case | transistors | model |
|---|---|---|
| 1.0 FS for 64 clocks from enable, then 0.5 FS, at tt: x1 and x2 peaks during overload | 0.599 V, 1.131 V | 0.599 V, 1.135 V |
| clocks after the step until both integrators stay within ±0.7 V | 12 | 12 |
| clocks after the step until every later 64-cycle mean is within 1% FS of 0.5 FS | 17 | 16 |
| 0.9 FS DC at ss_cold, sinc2-weighted mean over cycles 32 to 159 | 0.8990 FS | 0.8990 FS |
| 0.9 FS DC at ss_cold, x1 and x2 peaks in that window | 0.493 V, 0.481 V | 0.445 V, 0.298 V |

The converter comes back from a full-scale overload within 17 clocks (66 us), well inside one decimator word's span of 94 clocks. At exactly 1.0 FS the loop can also rest: with v = +1 every clock, x1 keeps its value and x2 gains c1 x1 - a2, which is zero at x1 = 1 reference unit. Whether it rests or overloads follows from its first decisions after rst, where x2 lies at zero. The transistors decided +1 on the tie that rst leaves and then -1 twice, the second time on x2 = -0.46 mV, and overloaded. The model first decided that tie by its comparator's measured offset of -0.375 mV, as -1, and came to rest at x1 = 1 unit, with no overload at all (x1 and x2 peaks of 0.300 and 0.075 V in that run, before the change). The model of the recovery run now takes the transistors' first decision, as model_states does, and then follows them into overload. At 0.9 FS the loop has no resting state; its model run was not changed and still decides the tie after rst by its own comparator. The two means agree there while the x2 peaks in the window differ (0.298 V against 0.481 V), which was not looked into further.

## Changes from the carried design

The reference design ran from ±1.65 V in a 0.5 um process. Three things were changed for 1.2 V sg13_lv devices.

- The first stage of the OTA is not cascoded. With 1.08 V, the PMOS input pair at a common mode of 0.30 V leaves about 0.2 V for its tail source at the slow, cold corner, and no room for a cascode in the load.
- The first sampling capacitor is sized for its kT/C noise at 85 C. 2 pF a side gives 8.8 uVrms in the band, which leaves room in the 20 uVrms noise budget for OTA1's flicker, in-band white and folded white noise.
- No ideal clamp limits any node. The OTAs' own output limits bound the integrators, and the model takes those limits from a large-step simulation of each OTA at its corner.

The loop coefficients were also scaled for the swing that the OTAs allow at 1.08 V. c1 and a2 are 0.25, which halves the second integrator's swing against the reference design's 0.5 without changing the one-bit loop.

## Model

The SNDR figures come from `modulator_model` (rtl/modulator_model.sv), a real-number model run in Verilator that follows the loop's difference equations once a clock. Its figures come from block simulations that the same bench runs at the same corner (every analog cell extracted, the clock generator from its schematic), and the bench prints every figure that it used.

| effect | in the model | from |
|---|---|---|
| settling in the charge-transfer phase | exponential with a time constant 1/(2π GBW β), after a slew at the measured rate, over the measured p2 width | ota1_loop, ota2_loop (GBW, β), ota1_swing, ota2_swing (slew), clkgen_timing (p2) |
| finite DC gain | leak and gain error of each integrator from A and β by charge conservation | ota1_loop, ota2_loop |
| output limits | hard limits in each direction, measured by driving each integrator into them | ota1_swing, ota2_swing |
| comparator | a sign with the measured input-referred offset | cmp_offset |
| kT/C noise | 4kT/Cs1 at the corner's temperature, Cs1 from the design | cells/caps1.sp |
| OTA1 noise | the folded white term, and the in-band 1/f and white densities of the noise bench | noise |

The finite gain does not vary over the output swing, so the model has no distortion from gain compression. Switches, references and capacitor ratios are ideal, the second integrator's noise is left out, and the reset is modelled as integration that starts two clocks after enable. The noise generators are seeded, and the seeds are printed with the run. At zero input the model's in-band noise is checked against the noise bench's total, within 1 dB, in every model_tone run.

## Plots

The plots are drawn by `make datasheet` (olive/datasheet_plots.py) from `signoff sim` runs of model_tone and the two OTA loop benches at the four corners, and from the runs of `make model-runs`, on commit c8bfc08 (the recovery run on commit 5907448), with every analog cell extracted and the clock generator from its schematic.

![model output spectrum at tt and at the worst corner](datasheet_spectrum.png)

The spectrum of the bitstream for a -6 dBFS tone at 105.5 Hz, from the model with block figures at tt and at ff_hot, the corner of the lowest SNDR. The band edge is marked at 1 kHz.

![SNDR against input level](datasheet_sndr_level.png)

SNDR against input level at tt, from the model. The input range ends at 0.8 FS (-1.9 dBFS), and at 0 dBFS the loop is overloaded.

![DC transfer](datasheet_transfer.png)

The error of the sinc2-weighted mean against a DC input at tt, from the model over the window of the dc rows, with the transistor points of `make model-runs`. The shaded span is the input range.

![OTA loop gain](datasheet_loop_gain.png)

The differential loop gain of each OTA in its integrator, held in the charge-transfer phase, at the four corners. OTA2 is OTA1 with widths, currents and capacitors scaled by 1/4 and the nulling resistors by 4, and its loop gain and phase follow OTA1's at every corner, which is the point of the scaling.

## Layout

Every analog cell is drawn in Magic by its script in `layout/` (`make layout`, pictured by `make plots`). OTA2 is drawn by OTA1's script with k = 1/4. Each cell passed the kit's DRC with no error and matched its schematic at LVS in its own configuration of kind analog, where one row holds the extracted cell at the four corners. The figures below are from the `.ci/run` named under Electrical characteristics.

| cell | area | row on the extracted cell | tt | ss_cold | ss_hot | ff_hot | limit |
|---|---|---|---|---|---|---|---|
| ota1 | 18,777 um2 | DC gain into 2 pF a side | 62.9 dB | 64.5 dB | 60.9 dB | 60.9 dB | 55 dB min |
| ota2 | 6,797 um2 | DC gain into 0.5 pF a side | 62.9 dB | 64.5 dB | 60.9 dB | 60.9 dB | 55 dB min |
| caps1 | 36,863 um2 | Ci1 to Cs1 ratio error | 0.073% | 0.067% | 0.067% | 0.081% | 0.5% max |
| caps2 | 14,936 um2 | worst charge-ratio error | 0.041% | 0.037% | 0.037% | 0.045% | 1% max |
| sw1 | 1,250 um2 | worst p2 transfer or reference switch | 0.79 kohm | 3.86 kohm | 2.40 kohm | 0.53 kohm | 10 kohm max |
| sw2 | 2,139 um2 | worst x1 sampling gate, 0.2 to 0.9 V | 1.71 kohm | 22.8 kohm | 5.27 kohm | 0.64 kohm | 50 kohm max |
| cmp | 1,107 um2 | trip of a ±2 mV ramp | 0.50 mV | 0.25 mV | 0.50 mV | 0.50 mV | 1.5 mV max |
| bias | 830 um2 | worst mirrored current error | 3.14% | 2.32% | 2.21% | 3.53% | 5% max |

![OTA1 layout](ota1_layout.png)

![OTA2 layout](ota2_layout.png)

![caps1 layout](caps1_layout.png)

![caps2 layout](caps2_layout.png)

![sw1 layout](sw1_layout.png)

![sw2 layout](sw2_layout.png)

![comparator layout](cmp_layout.png)

![bias layout](bias_layout.png)
