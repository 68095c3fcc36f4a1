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

Every figure below comes from the sign-off run `signoff run signoff/olive_loop.toml` made by `.ci/run` on a clean clone of commit 3132083 (later commits change only docs), at the corners of the locked limits: tt (1.2 V, 27 C), ss_cold (1.08 V, -20 C), ss_hot (1.08 V, 85 C) and ff_hot (1.32 V, 85 C). OTA1 and caps1 were simulated from their extracted layouts (OTA1 with its fingers joined, see Layout) in every bench that uses them, and every other cell from its schematic. The source column says which rows depend on the drawn cells.

| row | limit | source | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|---|
| dc_pos, error at +0.15 V (% FS) | 1.0 max | extracted OTA1 and caps1 in the modulator | 0.012 | 0.036 | 0.048 | 0.024 |
| dc_neg, error at -0.09 V (% FS) | 1.0 max | as dc_pos | 0.022 | 0.010 | 0.022 | 0.034 |
| transfer, worst of 0, +0.2, -0.2 V (% FS) | 1.0 max | as dc_pos | 0.032 | | | |
| offset, worst of 10 mismatch samples (mV), 64-cycle window | 6.0 max | as dc_pos | 1.14 | | | |
| cm_start, output common mode from clock 20 (mV) | 50 max | as dc_pos | 18.0 | 9.8 | 15.6 | 28.5 |
| supply, vdd and vddd while converting (uA) | 25 max | as dc_pos | 22.5 | | | |
| switches, largest on-resistance (kohm) | 50 max | schematic | | 22.8 | | |
| ota1_pm (deg) | 55 min | extracted OTA1 and caps1 | 71.9 | 83.8 | 71.2 | 63.1 |
| ota1_cm_pm (deg) | 55 min | extracted OTA1 and caps1 | 79.0 | 83.5 | 79.3 | 75.2 |
| ota2_pm (deg) | 55 min | schematic | 71.6 | 82.4 | 70.4 | 63.1 |
| ota2_cm_pm (deg) | 55 min | schematic | 80.7 | 85.1 | 81.0 | 76.7 |
| ota1_settle, 0.3 V step to 0.1% (us) | 1.0 max | extracted OTA1 and caps1 | 0.59 | 0.63 | 0.72 | 0.56 |
| noise, in-band estimate (uVrms) | 20 max, 14 stretch | extracted OTA1 and caps1, Cs1 from the design | 13.3 | 12.2 | 13.8 | 15.1 |
| sndr, model, -6 dBFS tone (dB) | 72 min, 76 stretch at tt | model, block figures from extracted OTA1 and caps1 | 78.0 | 78.9 | 77.3 | 76.6 |
| model_agree, model against transistors at +0.15 V (% FS) | 1.0 max | model and modulator as dc_pos | 0.048 | 0 | 0.048 | 0.048 |
| sinc3_bench, mismatched words | 0 max | RTL in Verilator | 0 | | | |
| sinc3_reset, unknown outputs | 0 max | RTL in Icarus | 0 | | | |
| sinc3_route, violations after detailed routing | 0 max | the kit's OpenROAD flow | 0 | | | |
| sinc3 setup and hold slack, slow corner (ns) | 0 min | the kit's OpenROAD flow, 5% derate | 46.27, 0.38 | | | |
| sinc3 setup and hold slack, fast corner (ns) | 0 min | the kit's OpenROAD flow, 5% derate | 48.33, 0.13 | | | |

Rows of the project beside the specification's, from the same run:

| row | limit | source | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|---|
| transfer_switches, p2 transfer and reference switches of sw1 (kohm) | 10 max | schematic | | 3.86 | | |
| clock_nonoverlap, p1 to p2 at 10% of vddd (ns) | 3 min | schematic | 6.83 | 10.73 | 11.64 | 4.95 |
| clock_p1d_delay (ns) | 2 min | schematic | 6.88 | 10.59 | 11.61 | 5.05 |
| clock_p2d_delay (ns) | 2 min | schematic | 6.74 | 10.36 | 11.38 | 4.95 |
| reset_clocks, clock edges from en to the end of rst | exactly 2 | schematic | 2 | 2 | 2 | 2 |
| bitstream_polarity, clocks with bs unlike the decision | 0 max | schematic | 0 | 0 | 0 | 0 |
| reset_once, rises of rst over 42 clocks past the count | 0 max | schematic | 0 | 0 | 0 | 0 |
| reset_clocks_late_enable, as reset_clocks with en rising while clk is high | exactly 2 | schematic | 2 | 2 | 2 | 2 |
| start_summing_cm, OTA1's summing nodes at the first p2 after rst (V) | 0.15 to 0.45 | as dc_pos | 0.350 | 0.366 | 0.352 | 0.404 |
| start_tail_headroom, vdd less OTA1's tail there (V) | 0.1 min | as dc_pos | 0.527 | 0.310 | 0.408 | 0.692 |
| model_range, model DC error at ±0.4 and ±0.8 FS (% FS) | 1.0 max | model, as sndr | 0.064 | | | |
| model_states_bits, decisions matched of 63 | 16 min | model without noise, transistors as dc_neg | 47 | | | |
| model_states_x1, x2, largest differences (reference units) | 0.01, 0.05 max | as model_states_bits | 0.0019, 0.0168 | | | |
| model_states_x1_rms, x2_rms, RMS differences (%) | 2, 5 max | as model_states_bits | 0.13, 0.31 | | | |

[doc/verification.md](doc/verification.md) has the notes on these figures (drawn cells, model, OTA scaling, noise, crossings, run cost and CI time), [doc/design.md](doc/design.md) the loop, the cells, the layout and the ports, and the [datasheet](doc/datasheet.md) the figures for users of the IP.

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
| `make check` | installs the Python packages, runs pytest with a worker a core (listed misses are printed as xfail), extracts the drawn cells whose fingers it joins (`make extracted`), and then `signoff run` on the models configuration with nine workers, beside the analog configurations on one, failing if any fails |
| `make loop` | the loop design: NTF, coefficients, capacitor values and integrator peaks |
| `make count` | device count of the flattened modulator |
| `make cost` | cost of one modulator clock at tt from a 35-clock run: time points and Newton iterations from ngspice's rusage, summed over every ngspice process of the run, the MOSFETs of the netlist that the run simulated, device evaluations a clock (MOSFETs times Newton iterations) and CPU seconds |
| `make startup` | outside CI: the modulator from enable with en at five phases of clk at ss_cold and ff_hot, written to `doc/startup.md` |
| `make layout` | draws the `.mag` file of every analog cell (ota1, ota2, caps1, caps2, sw1, sw2, bias, cmp) from its Tcl script in Magic |
| `make plots` | draws `doc/CELL_layout.png` of every drawn cell from its `.mag` file |
| `make crossings` | the block benches and one dc_pos run at the crossings of the supply and temperature ranges, outside CI, and `doc/crossings.md` from their logs |
| `make lock` | copies the locked limits into `signoff/` |

`.ci/run` calls `make check`. Python 3 with numpy, scipy, matplotlib, pytest, pytest-xdist and pydsm is needed, and `make` installs them with pip. pydsm, a port of Schreier's Delta-Sigma Toolbox, comes as source only and compiles an extension against the cblas headers, so `.ci/run` installs libopenblas-dev (and make and a C compiler where they are missing) with apt. Verilator, Icarus Verilog, Yosys, OpenROAD with its flow in `$FLOW_HOME`, Magic and ngspice must be on PATH.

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
