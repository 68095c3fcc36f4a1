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

Every figure below comes from the sign-off run `signoff run signoff/olive_loop.toml` made by `.ci/run` on a clean clone of commit 3132083 (later commits change only docs), at the corners of the locked limits: tt (1.2 V, 27 C), ss_cold (1.08 V, -20 C), ss_hot (1.08 V, 85 C) and ff_hot (1.32 V, 85 C). OTA1 and caps1 were simulated from their extracted layouts (OTA1 with its fingers joined, see Layout) in every bench that uses them, and every other cell from its schematic. The source column says which rows depend on the drawn cells. signoff's own table labels every row "schematic" in this configuration, although its run notes list only the undrawn cells as simulated from SPICE. The modulator rows are transistor-level transients of the whole modulator with its 92-MOSFET clock generator and gear integration, and the sndr rows come from the model with block figures that the same bench simulated at the same corner. The offset row's figure is quantised by its 64-cycle sinc2 window: the ten samples read 0, 0.57 or 1.14 mV, and in the ideal loop such a window misreads a DC input by up to 1.4 mV. The [datasheet](doc/datasheet.md) gathers the earlier build's figures with the decimator's and the plots, and has not been drawn again for this build.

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
| sinc3_route, violations after detailed routing | 0 max | stock OpenROAD flow | 0 | | | |
| sinc3 setup and hold slack, slow corner (ns) | 0 min | stock OpenROAD flow, 5% derate | 46.27, 0.38 | | | |
| sinc3 setup and hold slack, fast corner (ns) | 0 min | stock OpenROAD flow, 5% derate | 48.33, 0.13 | | | |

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

The drawn cells have their own configurations of kind analog, `signoff/ota1.toml` and `signoff/caps1.toml`, which ended SIGNOFF PASS in the same `.ci/run`: zero DRC errors in the kit's deck, an LVS match, and one row each on the extracted cell at the four corners (OTA1's DC gain into 2 pF, 55 dB min; the Ci1 to Cs1 ratio of caps1, within 0.5% of 2). `signoff/olive_loop.toml` ended SIGNOFF PASS, with one row on the pending list (the model fault below). Four planted faults, each a patch to a copy whose first lines say that it is a deliberate test bug, were caught in the same run, none of them by a modulator transient: a Cs1 unit's bottom plate on the other side's net (LVS of caps1), OTA2 without its nulling resistors (ota2_pm), the bitstream latch fed from the comparator's decision instead of its complement (bitstream_polarity in clkgen_timing), and the decimator's third integrator one bit narrow (sinc3_bench). No circuit slip was found that moves a figure the model takes from a block bench far enough to fail a model row at tt: OTA1, Cs1 and Ci1 are simulated from their layouts, and eight slips (seven in the schematic cells and one in the layout script of OTA1) are recorded in Design failures, "model: a planted slip for a model row at tt". That fault stays on the pending list.

The model, `rtl/modulator_model.sv`, runs the loop's difference equations in Verilator with settling, slew, finite gain and output limits for each OTA, the comparator's offset, and kT/C and OTA1 noise from seeded generators. model_tone and model_agree simulate its figures at their own corner (both OTA loops, a large-step swing bench for each OTA, the comparator on a slow ramp, the noise bench and the clock generator) and print every figure that the model used. At zero input the model's in-band noise came within 0.6 dB of the noise bench's total at every corner (12.9 against 13.3 uVrms at tt). model_states runs the model without its noise and the transistors at -0.09 V from the same enable, at tt, and compares them cycle by cycle (47 decisions matched, x1 and x2 within 0.0019 and 0.017 reference units). model_range holds the model's DC error at ±0.4 and ±0.8 FS to 1% FS at tt (0.064% FS). The loop design and its ideal SQNR are checked against pydsm's NTF synthesis and simulation in `tests/test_pydsm.py`. The decimator `rtl/sinc3.sv` is a third-order CIC with R = 32, giving 17-bit words at 8 kS/s, and went through the stock OpenROAD flow at 1,244 cells. The [datasheet](doc/datasheet.md) has the figures, the start-up sequence, the decimator's timing, overload recovery and the plots, and doc/model_runs.md the runs outside CI.

The scaling of OTA2 reads in the loop benches: OTA1 (extracted) and OTA2 (schematic) have 62.9 dB of DC gain at tt and 6.45 and 6.49 MHz of GBW (64.5 dB, 6.90 and 6.94 MHz at ss_cold, 60.9 dB, 4.86 and 4.89 MHz at ss_hot, 60.9 dB, 5.97 and 6.02 MHz at ff_hot), with 15.6 uA in OTA1 and 3.9 uA in OTA2. The first-stage loads keep only 46 mV of headroom at ff_hot. In ota1_step the output first kicks against the step, then slews at 1.42 V/us at tt (1.22 to 1.61 V/us over the corners) and overshoots by 22.5% at tt, 29.7% at ss_cold, 20.7% at ss_hot and 10.9% at ff_hot before it settles. Design failures, "ota1_step: 22% overshoot after the slew", gives the cause.

The noise row is an estimate, not a transient figure: `.noise` of OTA1 in its integrator held in p2, integrated from 1 Hz to 1 kHz (8.4 uVrms at tt), the white density of the same run sampled over the closed-loop bandwidth and folded into the band (5.4 uVrms), and kT/C of Cs1 at 85 C (8.8 uVrms at tt, with the corner's MIM factor). The shot noise of the pair's gate leakage, which a held node integrates without limit in `.noise` (about 97 uVrms at tt), is printed apart and left out. In the clocked circuit it enters as a current into Ci1, and a hand estimate (2qI for the 76 pA that the loop bench gave at tt, referred to the input through Cs1 at 256 kHz) puts it near 0.3 uVrms in band. The stretch figure of 14 uVrms is missed at ff_hot.

The corners were also crossed outside CI (`make crossings`, doc/crossings.md): every block bench at ss, -20 C, 1.32 V; ff, 85 C, 1.08 V; ff, -20 C, 1.32 V; sf and fs at -20 C, 1.08 V; and the passives against the transistors, and dc_pos at ff, 85 C, 1.08 V. Every row was met there except the noise stretch figure at ff, 85 C, 1.08 V (15.07 uVrms). The smallest non-overlap, 3.50 ns, came at ff, -20 C, 1.32 V. doc/crossings.md comes from the build with the 174-MOSFET clock generator and its 4-clock reset. The 92-MOSFET clock generator was run at the seven crossings in clkgen_timing alone, where every row was met (smallest non-overlap 4.24 ns at ff, -20 C, 1.32 V); the other benches were not run again there.

Cost and time: the modulator runs use gear integration with a 100 ns step cap and a breakpoint 10 ns ahead of every clock edge, and the bench loads bs with a kit inverter in place of the decimator's flip-flop, so a run holds 215 MOSFETs. One modulator clock at tt takes 473 time points and 1,667 Newton iterations (`make cost`, 35 clocks, no restart, OTA1 with joined fingers), 358,000 device evaluations (MOSFETs times Newton iterations), against 406,000 for the 297-MOSFET modulator with trapezoidal integration. The aim of 300,000 is missed. Trapezoidal integration gave 1,290 Newton iterations a clock with the new clock generator (277,000 device evaluations), but its ringing flipped the enable synchroniser in one mismatch sample of the offset run, and a latch that flips in the integration could as well turn a decision unseen, so the runs went back to gear (Design failures, "clkgen: a flip in the offset run, and gear integration"). Clock edges of four and two pieces were tried and dropped (Design failures, "modulator: fewer breakpoints a clock, tried and dropped"). Gear at trtol 20 took a clock to 297,000 device evaluations, but in `.ci/run` every modulator run at tt reset the loop again, so the runs keep the default trtol (Design failures, "modulator: the truncation-error tolerance"). The whole `.ci/run` of that sign-off run took 1733 s (28.9 minutes) on 8 cores and 206.3 CPU-minutes of user and system time, as its last two lines print, against the 3136 s and 262 CPU-minutes of the build with the kit flip-flops. The wall time is within the 30 minutes aimed at, and the CPU time is 6.3 minutes over the 200 aimed at, so a 2-core machine would need about 103 minutes, within its 120-minute limit. Each modulator run goes on in one ngspice process through `olive/transient.py`, with a snapshot every 4 clocks; only an abort starts a new process, from the last snapshot, and each run prints its restart count.

![bitstream and integrator outputs, dc_pos at tt](doc/dc_pos_tt.png)

The plot is `make demo` drawn from a dc_pos run at tt of the first build (schematic, ratio 0.3), and has not been drawn again for this version.

## Design

The loop runs x1' = x1 + a1 (u - v) and x2' = x2 + c1 x1 - a2 v with v = sign(x2). The input and the DAC share Cs1, so a1 is the conversion gain, and c1 and a2 scale together without changing the bitstream, so a2 sets the swing of x2. `design/loop.py` (`make loop`) runs the ideal loop for each ratio a1 c1 / a2 from 0.25 to 0.75 and takes the one of best mean SQNR over eight tones at -6 dBFS whose integrator peaks at 0.8 FS fit the OTAs' output room of 0.35 V a side about vcmo (2.33 reference units). That is 0.5. The linearised NTF at the quantizer gain that puts |NTF(-1)| at 1.5 has a pole radius of 0.745 and peaks at 2.0. The one-bit loop's quantizer gain is not fixed, so the ratio is chosen from simulations of the loop itself, not from that linearised peak. Past 0.8 FS the x2 peak grows fast (2.39 units at a DC input of 0.9 FS, beyond the room), which is why the input range is 0.8 FS.

| quantity | value |
|---|---|
| a1, c1, a2 | 0.50, 0.25, 0.25 |
| Cs1, Ci1 per side | 2.0 pF, 4.0 pF (units of 0.5 pF) |
| c1, a2 and Ci2 capacitors per side | 0.25 pF, 0.25 pF, 1.0 pF (units of 0.25 pF) |
| ideal SQNR at -6 dBFS, mean of eight tones, 65536 samples | 85.2 dB |
| x1 and x2 peaks at DC inputs of 0.67, 0.8 and 0.9 FS | 1.58 and 0.77, 1.70 and 1.15, 1.85 and 2.39 reference units (one unit is 0.15 V a side) |
| worst of 64 steps from -0.8 FS to +0.8 FS | x1 2.40, x2 3.26 units |

A full-range step can therefore carry x2 beyond OTA2's room for a few clocks. Only the sign of x2 is used, so the clipped integrator delays the loop and does not upset it. Steps of ±0.67 FS, as in the transfer staircase, stay at 2.26 and 1.80 units.

OTA2's scale k is the ratio of the two OTAs' loads in the charge-transfer phase: Ci2 in series with c1, a2 and the pair, with the CMFB sense capacitors, the comparator and wiring, is 0.46 pF, against 1.79 pF for OTA1, so k = 0.26. The nearest ratio that keeps every finger count of OTA1 whole is 1/4.

Each block is one subcircuit in `cells/`. The counts are from `make count` on the flattened modulator.

| cell | content | MOSFETs |
|---|---|---|
| bias | PMOS diode for the 1 uA, gate lines vbp, vbn and the CMFB level vcmn, switched off by ens | 10 |
| ota1 | two-stage Miller OTA, PMOS pair of 256 um2 in weak inversion, Cc = 2 pF with rppd nulling resistors, switched-capacitor CMFB steering a quarter of the tail through an NMOS-to-PMOS mirror | 24 |
| ota2 | ota1 with finger counts and capacitors times 1/4 and the nulling resistors times 4 | 24 |
| caps1, caps2 | cap_cmim arrays of both integrators, bottom plates toward the switches | 0 |
| sw1, sw2 | NMOS switches below 0.45 V, transmission gates at x1 and at the OTA outputs | 14, 20 |
| cmp | StrongARM latch with NMOS inputs, buffers and a NAND SR latch cleared by rst | 29 |
| clkgen | kit gates: non-overlapping phases with cap_cmim-loaded delays, two static flip-flops of its own that synchronise en and count the 2-clock reset, DAC select and an 8-MOSFET bs latch | 92 |
| modulator | top cell with estimated wire loads (cparasitic) | 213 in all |

While en is low, every latch is reset, p1 is held and the bias is off. The first clock edge after en raises ens and starts the bias, and rst ties the summing nodes to vcm and shorts each OTA's outputs until the second edge. The reset length was chosen from the start-up rows: with one clock the OTAs are not yet biased when the summing nodes are released, and at both slow corners they rose above 1 V with the tail at vdd, while two clocks and more held both rows at every corner (Design failures, "clkgen: the reset length"). The earlier counter of the project's own, let rst rise again in two runs through a numerical flip of a latch in one time step, and clkgen_reset now runs the clock generator 42 clocks past the count at every corner to catch such a flip.

### Layout

OTA1 with its CMFB and the first-integrator array caps1 are drawn in Magic, each by one Tcl script in `layout/` that places the kit's device generators and draws straight wires (`make layout` writes the `.mag` files, which are committed). Every bench of the models configuration simulates both cells from their extracted netlists (capacitance only), and the estimated wire loads inside them are gone. Those on the nets between cells stay in `cells/modulator.sp`.

| cell | arrangement | area |
|---|---|---|
| ota1 | rows from the bottom: Miller units, nulling resistors (two straight 75 um rppd segments each), NMOS loads and second stage, input pair, PMOS tail and sources, CMFB switches, CMFB capacitors. The pair is an ABBA-ABBA row of two-finger units with a dummy finger at each end tied to tail, the loads repeat the pattern with dummies on vss, the CMFB mirror sits beside the tail, and the n half mirrors the p half | 16,010 um2 |
| caps1 | 4 rows of 6 units of 0.5 pF (`C D A B C D` over `D C B A D C`, A and B Cs1, C and D Ci1), so every capacitor's centroid is the array's centre, inside a ring of 24 dummies with both plates on vss. Top plates run on TopMetal2 and TopMetal1, bottom plates on Metal5 and Metal4, and the two never cross | 31,813 um2 |

Every port and every internal net that a bench probes (tail, d1p, d1n, ncm, vctl, czp, czn, sap, san, sbp, sbn) is labelled in the top cell, so that the benches reach them by name on the extracted netlist. `tests/test_probes.py` checks this against the `.mag` files. `make plots` draws the two pictures below from the `.mag` files.

![OTA1 layout](doc/ota1_layout.png)

![caps1 layout](doc/caps1_layout.png)

### Ports

| port | level | function |
|---|---|---|
| vdd, vddd, vss | 1.08 to 1.32 V, 0 V | analog and logic supplies, ground |
| inp, inn | vcm +- 0.12 V | differential input, full scale +-0.3 V |
| refp, refn | 0.45 V, 0.15 V | reference |
| vcm | 0.30 V | input, reference and summing-node common mode |
| vcmo | 0.55 V | target of the OTA output common mode |
| ibias | 1 uA out of the pin | bias reference |
| clk | 256 kHz | sampling clock |
| en | vddd | high to convert |
| bs | vddd | bitstream, 1 when the input is above zero |

## Sign-off

The project needs `signoff`, the sign-off tool of this workplace, with ngspice 45 and the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`. `signoff run signoff/olive_loop.toml` runs every bench at the corners of the locked limits and holds each figure to its row. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list `signoff/pending`, which CI prints.

## Commands

| command | what it does |
|---|---|
| `make sinc3` | the decimator's Verilator bench, its Icarus reset test and the stock OpenROAD flow, as CI runs them |
| `make model-runs` | outside CI: overload recovery from 1.0 FS to 0.5 FS (model and transistors, tt), a 0.9 FS point at ss_cold (model and transistors) and the model's SNDR from -80 to 0 dBFS at tt, written to `doc/model_runs.md` |
| `make datasheet` | outside CI, after `make model-runs`: the model at the four corners and both OTA loops, and the datasheet's plots in `doc/` |
| `make demo` | installs the Python packages, runs dc_pos at tt (the modulator converting +0.15 V from enable) and writes `doc/dc_pos_tt.png` with the bitstream and both integrator outputs |
| `make check` | installs the Python packages, runs pytest with a worker a core (listed misses are printed as xfail), extracts OTA1, and then `signoff run` on the models configuration with nine workers, beside the analog configurations on one, failing if any fails |
| `make loop` | the loop design: NTF, coefficients, capacitor values and integrator peaks |
| `make count` | device count of the flattened modulator |
| `make cost` | cost of one modulator clock at tt from a 35-clock run: time points and Newton iterations from ngspice's rusage, summed over every ngspice process of the run, the MOSFETs of the netlist that the run simulated, device evaluations a clock (MOSFETs times Newton iterations) and CPU seconds |
| `make startup` | outside CI: the modulator from enable with en at five phases of clk at ss_cold and ff_hot, written to `doc/startup.md` |
| `make layout` | draws `layout/ota1.mag` and `layout/caps1.mag` from their Tcl scripts in Magic |
| `make plots` | draws `doc/ota1_layout.png` and `doc/caps1_layout.png` from the `.mag` files |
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
| `flow/` | the decimator's configuration, constraints and scripts for the stock OpenROAD flow |
| `layout/` | Magic scripts of the drawn cells, the `.mag` files that they write, and the plot script |
| `signoff/` | the configuration, the copy of the locked limits and the pending list |
| `tests/` | pytest cases, planted faults in `tests/faults/`, the configurations of the crossings and the model runs in `tests/cases/` |
| `doc/` | datasheet, design review, design failures, crossings, model runs outside CI, plots |
