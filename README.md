# Olive-Loop

Olive-Loop is the readout converter of a sensor-interface chip on IHP SG13G2: a one-bit, second-order, fully differential switched-capacitor delta-sigma modulator on the 1.2 V sg13_lv devices, with a sinc3 decimator to follow. It converts bridge and photodiode signals over a 1 kHz band at a 256 kHz clock (OSR 128), from a 1.08 to 1.32 V supply, from -20 to 85 C. The loop is a chain of two delaying integrators with distributed feedback (CRFB with g1 = 0), carried from the synthesized modulator of M. S. Peng, *Circuit Level Synthesis for Delta-Sigma Converters* (S.M. thesis, MIT, 1999), chapters 3 to 5. Its technique is constant-performance OTA scaling: OTA2 is OTA1 with every width, current and capacitor multiplied by the ratio of their loads, k = 1/4, and the nulling resistor divided by it, so gain, GBW and phase margin hold (see the loop benches below, where both OTAs show the same gain and GBW).

```
 inp,inn -[1k]-+                                               vcmo
 refp,refn -[1k]-+                                                |
 vcm -[1k]-------+-- sw1 + caps1 --- ota1 --x1-- sw2 + caps2 --- ota2 --x2-- cmp --+
                        ^   (CMFB inside)             ^   (CMFB inside)          |
                        +------ DAC select from v ----+-------------- v ---------+
 clk -[100]- clkgen --> p1 p1d p2 p2d, complements, rst, DAC select, bs
 en  -[100]- clkgen, bias
 ibias (1 uA) -- bias --> ota1, ota2, CMFB nominal level
 bs --> sinc3 (not built yet)
```

## Results

RESULTS_TABLE

## Sign-off

The project needs `signoff`, the sign-off tool of this workplace, with ngspice 45 and the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`. `signoff run signoff/olive_loop.toml` runs every bench at the corners of the locked limits and holds each figure to its row. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list `signoff/pending`, which CI prints.

## Commands

| command | what it does |
|---|---|
| `make demo` | installs the Python packages, runs dc_pos at tt (the modulator converting +0.15 V from enable) and writes `doc/dc_pos_tt.png` with the bitstream and both integrator outputs |
| `make check` | installs the Python packages, runs pytest (listed misses are printed as xfail) and then `signoff run` on every configuration in `signoff/` |
| `make loop` | the loop design: NTF, coefficients, capacitor values and integrator peaks |
| `make count` | device count of the flattened modulator |
| `make cost` | CPU seconds of one modulator clock, from a 35-clock run |
| `make lock` | copies the locked limits into `signoff/` |

`.ci/run` calls `make check`. Python 3 with numpy, scipy, matplotlib and pytest is needed, and `make` installs them with pip.

## Layout of the repository

| folder | content |
|---|---|
| `cells/` | one SPICE subcircuit a block, and the top cell `modulator` |
| `benches/` | ngspice decks, one a bench |
| `olive/` | measurement code run after the benches, and the segmented transient of the modulator benches |
| `design/` | loop design |
| `signoff/` | the configuration, the copy of the locked limits and the pending list |
| `tests/` | pytest cases, planted faults in `tests/faults/` |
| `doc/` | design review, design failures, plots |
