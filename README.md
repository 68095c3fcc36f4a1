# Olive-Loop

Olive-Loop is the readout converter of a sensor-interface chip on IHP SG13G2: a one-bit, second-order, fully differential switched-capacitor delta-sigma modulator on the 1.2 V sg13_lv devices, with a sinc3 decimator. It converts bridge and photodiode signals over a 1 kHz band at a 256 kHz clock (OSR 128), from a 1.08 to 1.32 V supply, from -20 to 85 C. The loop is a chain of two delaying integrators with distributed feedback (CRFB with g1 = 0), carried from the synthesized modulator of M. S. Peng, *Circuit Level Synthesis for Delta-Sigma Converters* (S.M. thesis, MIT, 1999), chapters 3 to 5. Its technique is constant-performance OTA scaling: OTA2 is OTA1 with every width, current and capacitor multiplied by the ratio of their loads, k = 1/4, and the nulling resistor divided by it, so gain, GBW and phase margin hold (see the loop benches below, where both OTAs show the same gain and GBW).

```
 inp,inn -[1k]-+                                               vcmo
 refp,refn -[1k]-+                                                |
 vcm -[1k]-------+-- sw1 + caps1 --- ota1 --x1-- sw2 + caps2 --- ota2 --x2-- cmp --+
                        ^   (CMFB inside)             ^   (CMFB inside)          |
                        +------ DAC select from v ----+-------------- v ---------+
 clk -[100]- clkgen --> p1 p1d p2 p2d, complements, rst, DAC select, bs
 en  -[100]- clkgen, bias
 ibias (1 uA) -- bias --> ota1, ota2, CMFB nominal level
 bs, clk, en --> sinc3 --> word[16:0], valid at 8 kS/s
```

## Results

Every figure below comes from `.ci/run` on a clean clone of commit f985b2e (later commits change only docs), at the corners of the locked limits: tt (1.2 V, 27 C), ss_cold (1.08 V, -20 C), ss_hot (1.08 V, 85 C) and ff_hot (1.32 V, 85 C). All eight analog cells were simulated from their extracted layouts in every bench, and clkgen from its schematic. The source column names the cells that each row simulates. That run took 1359 s (22.7 minutes) on 8 cores and 162.1 CPU-minutes, as its last two lines print, within the 30 minutes and 200 CPU-minutes aimed at; the same run on commits 6130227, 926fed9, 5907448 and 34c7adc, whose circuits, benches and figures are the same, took 1444 s and 172.8, 1251 s and 147.8, 1334 s and 157.4, and 1398 s and 166.5 CPU-minutes on this shared machine (see Run cost and CI time in doc/verification.md). `make cost` on commit 86cdbea gave 388 time points and 1,368 Newton iterations a modulator clock at tt, 294,098 device evaluations (215 MOSFETs times the iterations), within the 300,000 aimed at, and the CI's own dc runs took 1,366 to 1,511 Newton iterations a clock.

| row | limit | source | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|---|
| dc_pos, error at +0.15 V (% FS) | 1.0 max | all eight analog cells extracted, in the modulator | 0.048 | 0.024 | 0.048 | 0.048 |
| dc_neg, error at -0.09 V (% FS) | 1.0 max | as dc_pos | 0.022 | 0.010 | 0.022 | 0.034 |
| transfer, worst of 0, +0.2, -0.2 V (% FS) | 1.0 max | as dc_pos | 0.080 |  |  |  |
| offset, worst of 10 mismatch samples (mV), 64-cycle window | 6.0 max | as dc_pos | 1.14 |  |  |  |
| cm_start, output common mode from clock 20 (mV) | 50 max | as dc_pos | 7.8 | 7.0 | 5.2 | 8.1 |
| supply, vdd and vddd while converting (uA) | 25 max | as dc_pos | 22.6 |  |  |  |
| switches, largest on-resistance (kohm) | 50 max | extracted sw1 and sw2 |  | 22.8 |  |  |
| ota1_pm (deg) | 55 min | extracted OTA1, caps1, sw1, sw2, caps2, bias | 76.0 | 88.9 | 75.3 | 66.3 |
| ota1_cm_pm (deg) | 55 min | as ota1_pm | 80.1 | 85.1 | 80.3 | 75.9 |
| ota2_pm (deg) | 55 min | extracted OTA2, caps2, sw2, cmp, bias | 71.4 | 82.5 | 70.4 | 62.5 |
| ota2_cm_pm (deg) | 55 min | as ota2_pm | 80.7 | 85.6 | 81.0 | 76.4 |
| ota1_settle, 0.3 V step to 0.1% (us) | 1.0 max | extracted cells as ota1_pm | 0.51 | 0.67 | 0.72 | 0.56 |
| noise, in-band estimate (uVrms) | 20 max, 14 stretch | extracted cells as ota1_pm, Cs1 from the design | 13.2 | 12.6 | 13.9 | 14.2 |
| sndr, model, -6 dBFS tone, band from 7.8 Hz (dB) | 72 min, 76 stretch at tt | model, block figures from the extracted cells | 78.0 | 78.5 | 77.6 | 76.8 |
| model_agree, model against transistors at +0.15 V (% FS) | 1.0 max | model and modulator as dc_pos | 0.048 | 0.000 | 0.000 | 0.048 |
| sinc3_bench, mismatched words | 0 max | RTL in Verilator | 0 |  |  |  |
| sinc3_reset, unknown outputs | 0 max | RTL in Icarus | 0 |  |  |  |
| sinc3_route, violations after detailed routing | 0 max | the kit's OpenROAD flow | 0 |  |  |  |
| sinc3_setup_slow, setup slack, slow corner (ns) | 0 min | the kit's OpenROAD flow, 5% derate | 46.27 |  |  |  |
| sinc3_hold_slow, hold slack, slow corner (ns) | 0 min | as sinc3_setup_slow | 0.38 |  |  |  |
| sinc3_setup_fast, setup slack, fast corner (ns) | 0 min | as sinc3_setup_slow | 48.33 |  |  |  |
| sinc3_hold_fast, hold slack, fast corner (ns) | 0 min | as sinc3_setup_slow | 0.13 |  |  |  |

Rows of the project beside the specification's, from the same run:

| row | limit | source | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|---|
| ota1_p1_pm, in p1 (deg) | 55 min | as ota1_pm | 73.4 | 88.3 | 72.4 | 61.7 |
| ota1_p1_cm_pm, in p1 (deg) | 55 min | as ota1_pm | 84.2 | 89.2 | 84.3 | 79.5 |
| ota2_p1_pm, in p1 (deg) | 55 min | as ota2_pm | 72.2 | 85.8 | 71.3 | 60.8 |
| ota2_p1_cm_pm, in p1 (deg) | 55 min | as ota2_pm | 83.6 | 88.5 | 83.9 | 78.8 |
| transfer_switches, p2 transfer and reference switches of sw1 (kohm) | 10 max | extracted sw1 |  | 3.86 |  |  |
| clock_nonoverlap, p1 to p2 at 10% of vddd (ns) | 3 min | schematic clkgen | 7.18 | 11.33 | 12.26 | 5.15 |
| clock_p1d_delay (ns) | 2 min | schematic clkgen | 7.39 | 11.42 | 12.50 | 5.38 |
| clock_p2d_delay (ns) | 2 min | schematic clkgen | 7.04 | 10.86 | 11.91 | 5.14 |
| reset_clocks, clock edges from en to the end of rst | exactly 2 | schematic clkgen | 2 | 2 | 2 | 2 |
| bitstream_polarity, clocks with bs unlike the decision | 0 max | schematic clkgen, extracted cmp | 0 | 0 | 0 | 0 |
| reset_once, rises of rst over 42 clocks past the count | 0 max | schematic clkgen | 0 | 0 | 0 | 0 |
| reset_clocks_late_enable, en rising while clk is high | exactly 2 | schematic clkgen | 2 | 2 | 2 | 2 |
| start_summing_cm, OTA1's summing nodes at the first p2 after rst (V) | 0.15 to 0.45 | as dc_pos | 0.352 | 0.366 | 0.354 | 0.407 |
| start_tail_headroom, vdd less OTA1's tail there (V) | 0.1 min | as dc_pos | 0.525 | 0.310 | 0.406 | 0.689 |
| noise_summing_inband, estimate against the summing node (%) | 5 max | as noise | 0.001 | 0.001 | 0.001 | 0.042 |
| noise_summing_folded (%) | 5 max | as noise | 1.32 | 0.28 | 1.20 | 2.16 |
| noise_summing_total (%) | 5 max | as noise | 0.34 | 0.08 | 0.34 | 0.62 |
| dc_pos_words, decimator words on the transistor bitstream (% FS) | 1.0 max | as dc_pos, RTL in Verilator | 0.092 | 0.043 | 0.134 | 0.085 |
| dc_neg_words (% FS) | 1.0 max | as dc_neg, RTL in Verilator | 0.056 | 0.081 | 0.093 | 0.062 |
| dc_pos_first_word, clocks from en to the first valid word | exactly 130 | as dc_pos_words | 130 | 130 | 130 | 130 |
| dc_neg_first_word | exactly 130 | as dc_neg_words | 130 | 130 | 130 | 130 |
| sndr_from_1hz, model, 524,288 clocks, band from 0.98 Hz (dB) | 72 min | as sndr | 77.5 | 78.0 | 76.8 | 76.5 |
| model_range, model DC error at ±0.4 and ±0.8 FS (% FS) | 1.0 max | model, as sndr | 0.063 |  |  |  |
| model_states_bits, decisions matched of 63 | 16 min | model without noise, transistors as dc_neg | 47 |  |  |  |
| model_states_x1, largest x1 difference (reference units) | 0.01 max | as model_states_bits | 0.0017 |  |  |  |
| model_states_x2, largest x2 difference (reference units) | 0.05 max | as model_states_bits | 0.0227 |  |  |  |
| model_states_x1_rms, RMS x1 difference (%) | 2 max | as model_states_bits | 0.56 |  |  |  |
| model_states_x2_rms, RMS x2 difference (%) | 5 max | as model_states_bits | 0.26 |  |  |  |
| sinc3_lint, lint warnings | 0 max | RTL in Verilator | 0 |  |  |  |
| sinc3_reset_clear, outputs not 0 during reset | 0 max | RTL in Icarus | 0 |  |  |  |
| sinc3_max_slew, sinc3_max_cap, sinc3_max_fanout, flow violations | 0 max | the kit's OpenROAD flow | 0,0,0 |  |  |  |

Each drawn cell's own configuration, one row on the extracted cell alone, from the same run:

| row | limit | source | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|---|
| ota1_gain, DC gain into 2 pF a side (dB) | 55 min | extracted OTA1 alone | 62.9 | 64.5 | 60.9 | 60.9 |
| ota2_gain, DC gain into 0.5 pF a side (dB) | 55 min | extracted OTA2 alone | 62.9 | 64.5 | 60.9 | 60.9 |
| caps1_ratio, Ci1 to Cs1 ratio error (%) | 0.5 max | extracted caps1 | 0.073 | 0.067 | 0.067 | 0.081 |
| caps2_ratio, worst charge-ratio error (%) | 1.0 max | extracted caps2 | 0.041 | 0.037 | 0.037 | 0.045 |
| sw1_ron, worst p2 transfer or reference switch (kohm) | 10 max | extracted sw1 | 0.79 | 3.86 | 2.40 | 0.53 |
| sw2_ron, worst x1 sampling gate over 0.2 to 0.9 V (kohm) | 50 max | extracted sw2 | 1.71 | 22.81 | 5.27 | 0.64 |
| cmp_offset, trip of a ±2 mV ramp (mV) | 1.5 max | extracted cmp | 0.50 | 0.25 | 0.50 | 0.50 |
| bias_mirror, worst mirrored current error (%) | 5 max | extracted bias | 3.14 | 2.32 | 2.21 | 3.53 |

[doc/verification.md](doc/verification.md) has the notes on these figures (drawn cells and planted faults, model, OTA scaling, noise, crossings, run cost and CI time), [doc/design.md](doc/design.md) the loop, the cells, the layout and the ports, and the [datasheet](doc/datasheet.md) the figures for users of the IP.

## Sign-off

The project needs `signoff`, the sign-off tool of this workplace, with ngspice 45 and the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`. `signoff run signoff/olive_loop.toml` runs every bench at the corners of the locked limits and holds each figure to its row. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list `signoff/pending`, which CI prints.

## Commands

| command | what it does |
|---|---|
| `make sinc3` | the decimator's Verilator bench, its Icarus reset test and the OpenROAD flow, as CI runs them |
| `make power` | outside CI, after `make sinc3-flow` and model_tone at tt: the decimator's power at 256 kHz from the model's -6 dBFS bitstream run on the routed netlist |
| `make model-runs` | outside CI: overload recovery from 1.0 FS to 0.5 FS (model and transistors, tt), a 0.9 FS point at ss_cold (model and transistors) and the model's SNDR from -80 to 0 dBFS at tt, written to `doc/model_runs.md` |
| `make datasheet` | outside CI, after `make model-runs`: the model at the four corners and both OTA loops, and the datasheet's plots in `doc/` |
| `make demo` | installs the Python packages, runs dc_pos at tt (the modulator converting +0.15 V from enable) and writes `doc/dc_pos_tt.png` with the bitstream and both integrator outputs |
| `make check` | installs the Python packages, runs pytest with a worker a core (listed misses are printed as xfail), extracts the drawn cells whose fingers it joins (`make extracted`), and then `signoff run` on the models configuration with a worker more than the machine has cores (nine on 8), beside the analog configurations on one, failing if any fails |
| `make loop` | the loop design: NTF, coefficients, capacitor values and integrator peaks |
| `make count` | device count of the flattened modulator |
| `make cost` | cost of one modulator clock at tt from a 35-clock run: time points and Newton iterations from ngspice's rusage, summed over every ngspice process of the run, the MOSFETs of the netlist that the run simulated, device evaluations a clock (MOSFETs times Newton iterations) and CPU seconds |
| `make startup` | outside CI: the modulator from enable with en at five phases of clk at ss_cold and ff_hot, written to `doc/startup.md` |
| `make layout` | draws the `.mag` file of every analog cell (ota1, ota2, caps1, caps2, sw1, sw2, bias, cmp) from its Tcl script in Magic |
| `make plots` | draws `doc/CELL_layout.png` of every drawn cell from its `.mag` file |
| `make crossings` | the block benches and one dc_pos run at the crossings of the supply and temperature ranges, outside CI, and `doc/crossings.md` from their logs |
| `make lock` | copies the locked limits into `signoff/` |

`.ci/run` calls `make check`. Python 3 with numpy, scipy, matplotlib, pytest, pytest-xdist and pydsm is needed, and `make` installs them with pip. pydsm, a port of Schreier's Delta-Sigma Toolbox, comes as source only and compiles an extension against the cblas headers, so `.ci/run` installs libopenblas-dev (and make and a C compiler where they are missing) with apt. Every build of the model and of the decimator's bench compiles Verilator's runtime alike, so the Makefile names ccache as Verilator's compiler cache, kept in `build/ccache`, and `.ci/run` installs it with apt where it is missing. Verilator, Icarus Verilog, Yosys, OpenROAD with its flow in `$FLOW_HOME`, Magic and ngspice must be on PATH.

## Layout of the repository

| folder | content |
|---|---|
| `cells/` | one SPICE subcircuit a block, and the top cell `modulator` |
| `benches/` | ngspice decks, one a bench, and the decimator's testbenches |
| `olive/` | measurement code run after the benches, the restartable transient of the modulator benches, the model's runner and command benches, and the decimator's bench and flow scripts |
| `design/` | loop design |
| `rtl/` | the sinc3 decimator, the real-number model of the modulator and the model's Verilator harness |
| `flow/` | the decimator's configuration, constraints, track file and report scripts for the kit's OpenROAD flow. The flow takes every platform file of the kit except make_tracks.tcl, whose pitches are swapped between the layer directions against the kit's LEF and tripled the detailed routing time |
| `layout/` | Magic scripts of the drawn cells, the `.mag` files that they write, and the plot script |
| `signoff/` | the models configuration, one configuration of kind analog a drawn cell, the copy of the locked limits and the pending list |
| `tests/` | pytest cases, planted faults in `tests/faults/`, the configurations of the crossings and the model runs in `tests/cases/` |
| `doc/` | datasheet, design review, design failures, crossings, model runs outside CI, plots |
