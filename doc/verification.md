# Olive-Loop verification notes

These notes go with the results table of the README and name the run behind each figure.

## Sources of the figures

signoff's own table labels every row "schematic" in this configuration, although its run notes list only the undrawn cells as simulated from SPICE. The modulator rows are transistor-level transients of the whole modulator with its 92-MOSFET clock generator and gear integration, and the sndr rows come from the model with block figures that the same bench simulated at the same corner. The offset row's figure is quantised by its 64-cycle sinc2 window: the ten samples read 0, 0.57 or 1.14 mV, and in the ideal loop such a window misreads a DC input by up to 1.4 mV. The [datasheet](doc/datasheet.md) gathers the earlier build's figures with the decimator's and the plots, and has not been drawn again for this build.

## Drawn cells and planted faults

The drawn cells have their own configurations of kind analog, `signoff/ota1.toml` and `signoff/caps1.toml`, which ended SIGNOFF PASS in the same `.ci/run`: zero DRC errors in the kit's deck, an LVS match, and one row each on the extracted cell at the four corners (OTA1's DC gain into 2 pF, 55 dB min; the Ci1 to Cs1 ratio of caps1, within 0.5% of 2). `signoff/olive_loop.toml` ended SIGNOFF PASS, with one row on the pending list (the model fault below). Four planted faults, each a patch to a copy whose first lines say that it is a deliberate test bug, were caught in the same run, none of them by a modulator transient: a Cs1 unit's bottom plate on the other side's net (LVS of caps1), OTA2 without its nulling resistors (ota2_pm), the bitstream latch fed from the comparator's decision instead of its complement (bitstream_polarity in clkgen_timing), and the decimator's third integrator one bit narrow (sinc3_bench). No circuit slip was found that moves a figure the model takes from a block bench far enough to fail a model row at tt: OTA1, Cs1 and Ci1 are simulated from their layouts, and eight slips (seven in the schematic cells and one in the layout script of OTA1) are recorded in Design failures, "model: a planted slip for a model row at tt". That fault stays on the pending list.

## Model

The model, `rtl/modulator_model.sv`, runs the loop's difference equations in Verilator with settling, slew, finite gain and output limits for each OTA, the comparator's offset, and kT/C and OTA1 noise from seeded generators. model_tone and model_agree simulate its figures at their own corner (both OTA loops, a large-step swing bench for each OTA, the comparator on a slow ramp, the noise bench and the clock generator) and print every figure that the model used. At zero input the model's in-band noise came within 0.6 dB of the noise bench's total at every corner (12.9 against 13.3 uVrms at tt). model_states runs the model without its noise and the transistors at -0.09 V from the same enable, at tt, and compares them cycle by cycle (47 decisions matched, x1 and x2 within 0.0019 and 0.017 reference units). model_range holds the model's DC error at ±0.4 and ±0.8 FS to 1% FS at tt (0.064% FS). The loop design and its ideal SQNR are checked against pydsm's NTF synthesis and simulation in `tests/test_pydsm.py`. The decimator `rtl/sinc3.sv` is a third-order CIC with R = 32, giving 17-bit words at 8 kS/s, and went through the kit's OpenROAD flow at 1,244 cells. The [datasheet](datasheet.md) has the figures, the start-up sequence, the decimator's timing, overload recovery and the plots, and doc/model_runs.md the runs outside CI.

## OTA scaling

The scaling of OTA2 reads in the loop benches: OTA1 (extracted) and OTA2 (schematic) have 62.9 dB of DC gain at tt and 6.45 and 6.49 MHz of GBW (64.5 dB, 6.90 and 6.94 MHz at ss_cold, 60.9 dB, 4.86 and 4.89 MHz at ss_hot, 60.9 dB, 5.97 and 6.02 MHz at ff_hot), with 15.6 uA in OTA1 and 3.9 uA in OTA2. The first-stage loads keep only 46 mV of headroom at ff_hot. In ota1_step the output first kicks against the step, then slews at 1.42 V/us at tt (1.22 to 1.61 V/us over the corners) and overshoots by 22.5% at tt, 29.7% at ss_cold, 20.7% at ss_hot and 10.9% at ff_hot before it settles. Design failures, "ota1_step: 22% overshoot after the slew", gives the cause.

## Noise estimate

The noise row is an estimate, not a transient figure: `.noise` of OTA1 in its integrator held in p2, integrated from 1 Hz to 1 kHz (8.4 uVrms at tt), the white density of the same run sampled over the closed-loop bandwidth and folded into the band (5.4 uVrms), and kT/C of Cs1 at 85 C (8.8 uVrms at tt, with the corner's MIM factor). The shot noise of the pair's gate leakage, which a held node integrates without limit in `.noise` (about 97 uVrms at tt), is printed apart and left out. In the clocked circuit it enters as a current into Ci1, and a hand estimate (2qI for the 76 pA that the loop bench gave at tt, referred to the input through Cs1 at 256 kHz) puts it near 0.3 uVrms in band. The stretch figure of 14 uVrms is missed at ff_hot.

## Crossings

The corners were also crossed outside CI (`make crossings`, doc/crossings.md): every block bench at ss, -20 C, 1.32 V; ff, 85 C, 1.08 V; ff, -20 C, 1.32 V; sf and fs at -20 C, 1.08 V; and the passives against the transistors, and dc_pos at ff, 85 C, 1.08 V. Every row was met there except the noise stretch figure at ff, 85 C, 1.08 V (15.07 uVrms). The smallest non-overlap, 3.50 ns, came at ff, -20 C, 1.32 V. doc/crossings.md comes from the build with the 174-MOSFET clock generator and its 4-clock reset. The 92-MOSFET clock generator was run at the seven crossings in clkgen_timing alone, where every row was met (smallest non-overlap 4.24 ns at ff, -20 C, 1.32 V); the other benches were not run again there.

## Run cost and CI time

The modulator runs use gear integration with a 100 ns step cap and a breakpoint 10 ns ahead of every clock edge, and the bench loads bs with a kit inverter in place of the decimator's flip-flop, so a run holds 215 MOSFETs. One modulator clock at tt takes 473 time points and 1,667 Newton iterations (`make cost`, 35 clocks, no restart, OTA1 with joined fingers), 358,000 device evaluations (MOSFETs times Newton iterations), against 406,000 for the 297-MOSFET modulator with trapezoidal integration. The aim of 300,000 is missed. Trapezoidal integration gave 1,290 Newton iterations a clock with the new clock generator (277,000 device evaluations), but its ringing flipped the enable synchroniser in one mismatch sample of the offset run, and a latch that flips in the integration could as well turn a decision unseen, so the runs went back to gear (Design failures, "clkgen: a flip in the offset run, and gear integration"). Clock edges of four and two pieces were tried and dropped (Design failures, "modulator: fewer breakpoints a clock, tried and dropped"). Gear at trtol 20 took a clock to 297,000 device evaluations, but in `.ci/run` every modulator run at tt reset the loop again, so the runs keep the default trtol (Design failures, "modulator: the truncation-error tolerance"). The whole `.ci/run` of that sign-off run took 1733 s (28.9 minutes) on 8 cores and 206.3 CPU-minutes of user and system time, as its last two lines print, against the 3136 s and 262 CPU-minutes of the build with the kit flip-flops. The wall time is within the 30 minutes aimed at, and the CPU time is 6.3 minutes over the 200 aimed at, so a 2-core machine would need about 103 minutes, within its 120-minute limit. Each modulator run goes on in one ngspice process through `olive/transient.py`, with a snapshot every 4 clocks; only an abort starts a new process, from the last snapshot, and each run prints its restart count.

## Bitstream at tt

![bitstream and integrator outputs, dc_pos at tt](dc_pos_tt.png)

The plot is `make demo` drawn from a dc_pos run at tt of the first build (schematic, ratio 0.3), and has not been drawn again for this version.
