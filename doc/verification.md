# Olive-Loop verification notes

These notes go with the results table of the README and name the run behind each figure. Every figure here comes from `.ci/run` on a clean clone of commit f985b2e, unless another run is named.

## Sources of the figures

All eight analog cells (ota1, ota2, caps1, caps2, sw1, sw2, cmp, bias) are drawn, and every bench of the models configuration simulates them from their extracted layouts (capacitance only, with the fingers of ota1, ota2, cmp and bias joined by `make extracted`). clkgen, whose flip-flops and gates are the project's own transistors and kit gates, is simulated from its schematic, and the wire loads between cells are the estimates in `cells/modulator.sp`. signoff's own table labels every row of the models configuration "schematic", although its run notes list only clkgen as simulated from SPICE. The modulator rows are transistor-level transients of the whole 213-MOSFET modulator with gear integration, and the sndr rows come from the model with block figures that the same bench simulated at the same corner. The offset row's figure is quantised by its 64-cycle sinc2 window: the ten samples read 0, 0.57 or 1.14 mV, and in the ideal loop such a window misreads a DC input by up to 1.4 mV.

## Drawn cells and planted faults

Each drawn cell has its own configuration of kind analog, `signoff/CELL.toml`, and all eight ended SIGNOFF PASS in the same `.ci/run`: zero DRC errors in the kit's deck, an LVS match, and one row on the extracted cell alone at the four corners. The rows and their figures are in the README's third table. `signoff/olive_loop.toml` ended SIGNOFF PASS, with the model fault below on the pending list.

Seven planted faults of the models configuration and one of caps1's, each a patch to a copy whose first lines say that it is a deliberate test bug, were caught in the same run, none of them by a modulator transient.

| fault | slip | caught by |
|---|---|---|
| caps1_bottom_plate_swapped | a Cs1 unit's bottom plate on the other side's net | LVS of caps1 |
| nulling_resistor_shorted | the wire from the Miller tops drawn up to the first-stage outputs in the OTA script, shorting the nulling resistors of both OTAs, with the schematics alike | ota2_pm (27.2 deg at tt in a trial run) |
| clkgen_bs_inverted | the bitstream latch fed from the decision instead of its complement | bitstream_polarity |
| sinc3_narrow_integrator | the third integrator one bit narrow | sinc3_bench |
| sinc3_narrow_integrator_lint | the same slip | sinc3_lint |
| sinc3_comb_early | the combs loaded one phase early, with no lint warning | sinc3_bench |
| sinc3_word_not_reset, sinc3_word_not_reset_clear | word left out of the asynchronous reset | sinc3_reset, sinc3_reset_clear |

No circuit slip was found that moves a figure the model takes from a block bench far enough to fail a model row at tt. Eight slips were tried with OTA1, Cs1 and Ci1 extracted (Design failures, "model: a planted slip for a model row at tt"), and none was tried since every cell is drawn, when a slip must go into a layout script and its schematic alike. That fault stays on the pending list.

## Model

The model, `rtl/modulator_model.sv`, runs the loop's difference equations in Verilator with settling, slew, finite gain and output limits for each OTA, the comparator's offset, and kT/C and OTA1 noise from seeded generators. model_tone and model_agree simulate its figures at their own corner (both OTA loops, a large-step swing bench for each OTA, the comparator on a slow ramp, the noise bench and the clock generator) and print every figure that the model used. At zero input the model's in-band noise came within 0.46 dB of the noise bench's total at every corner (12.83 against 13.20 uVrms at tt). model_states runs the model without its noise and the transistors at -0.09 V from the same enable, at tt, and compares them cycle by cycle. model_range holds the model's DC error at ±0.4 and ±0.8 FS to 1% FS at tt. The loop design and its ideal SQNR are checked against pydsm's NTF synthesis and simulation in `tests/test_pydsm.py`. The decimator `rtl/sinc3.sv` is a third-order CIC with R = 32, giving 17-bit words at 8 kS/s, and went through the kit's OpenROAD flow at 1,244 cells. dc_pos and dc_neg feed their transistor bitstream, taken at the clk edge at which the decimator samples bs, through `rtl/sinc3.sv` in Verilator and print the worst valid word's error and the clock of the first valid word.

## OTA scaling

OTA2 is drawn by OTA1's own script with k = 1/4. Both are extracted, and the loop benches show the technique at every corner in both phases (p2 holds the integrator in charge transfer, p1 through its integrating capacitor alone):

| corner | OTA | DC gain (dB) | GBW (MHz) | p2 PM (deg) | p1 PM (deg) | cm PM p2 (deg) | cm PM p1 (deg) |
|---|---|---|---|---|---|---|---|
| tt | OTA1 | 62.88 | 6.45 | 76.0 | 73.4 | 80.1 | 84.2 |
| tt | OTA2 | 62.88 | 6.43 | 71.4 | 72.2 | 80.7 | 83.6 |
| ss_cold | OTA1 | 64.53 | 6.91 | 88.9 | 88.3 | 85.1 | 89.2 |
| ss_cold | OTA2 | 64.53 | 6.89 | 82.5 | 85.8 | 85.6 | 88.5 |
| ss_hot | OTA1 | 60.86 | 4.86 | 75.3 | 72.4 | 80.3 | 84.3 |
| ss_hot | OTA2 | 60.86 | 4.85 | 70.4 | 71.3 | 81.0 | 83.9 |
| ff_hot | OTA1 | 60.93 | 5.97 | 66.3 | 61.7 | 75.9 | 79.5 |
| ff_hot | OTA2 | 60.93 | 5.95 | 62.5 | 60.8 | 76.4 | 78.8 |

Both from ota1_loop and ota2_loop in that run, with both OTAs extracted; the DC gain is each OTA's own gain into its load, the GBW that of the loop in p2. OTA1 drew 15.57 uA and OTA2 3.89 uA at tt, a ratio of 4.00. The first-stage loads kept the least headroom, 46 mV, at ff_hot.

The two OTAs have the same DC gain to four digits, the same GBW within about 1%, and phase margins within a few degrees of one another, OTA2's a little lower at ff_hot. The first-stage loads keep the least headroom at ff_hot. The nulling resistors are 165 um long, 10% longer than before the redraw, which lifted OTA1's p1 phase margin at ff_hot from 58.0 to 61.7 deg and left ota1_settle at 0.72 us at ss_hot (Design failures, "Layout: OTA1 and OTA2").

## Noise estimate

The noise row is an estimate, not a transient figure. OTA1's own sources are taken from a `.noise` of its integrator held in p2, at the output, and referred to the summing node through the divider for a current into the first-stage outputs, or into the outputs for the devices of the second stage. The in-band part is fitted with a b / f + c law from 30 Hz to 10 kHz and carried down to 1 Hz, and the part above half the clock rate is folded over the OSR. kT/C of Cs1 at 85 C is added (8.8 uVrms at tt, with the corner's MIM factor). A second `.noise` of the summing node itself gives the same two terms, and the project rows noise_summing_inband, noise_summing_folded and noise_summing_total hold the estimate within 5% of it (0.001%, 1.3% and 0.34% at tt, at most 0.04%, 2.2% and 0.62% over the corners). The shot noise of the pair's gate leakage, which a held node integrates without limit in `.noise` (about 40 uVrms at tt), is printed apart and left out, since the clocked integrator resets it every period. The stretch figure of 14 uVrms is missed at ff_hot (14.2 uVrms).

## Crossings

The corners were also crossed outside CI (`make crossings`, doc/crossings.md, run on commit 6130227 with every analog cell extracted and the clock generator's wire loads): every block bench at ss, -20 C, 1.32 V; ff, 85 C, 1.08 V; ff, -20 C, 1.32 V; sf and fs at -20 C, 1.08 V; and the passives against the transistors, and dc_pos at ff, 85 C, 1.08 V. Every row was met there except the noise stretch figure at ff, 85 C, 1.08 V (14.29 uVrms). The smallest non-overlap, 4.44 ns, came at ff, -20 C, 1.32 V, and the smallest p1 phase margin of OTA1, 61.5 deg, at ff, 85 C, 1.08 V.

## Run cost and CI time

The modulator runs use gear integration at trtol 14 with a 100 ns step cap and a breakpoint 10 ns ahead of every clock edge, the clock generator carries estimated wire loads on its inner nodes, and the bench loads bs with a kit inverter in place of the decimator's flip-flop, so a run holds 215 MOSFETs. With every analog cell extracted, one modulator clock at tt takes 388 time points and 1,368 Newton iterations (`make cost` on commits 4877327 and 86cdbea, 35 clocks, no restart), 294,000 device evaluations (MOSFETs times Newton iterations), within the 300,000 aimed at, against 345,000 at ngspice's default trtol of 7 and 406,000 for the first build's 297-MOSFET modulator. Gear at trtol 20 reset the loop again in every modulator run at tt in an earlier `.ci/run`, before the clock generator's wire loads (Design failures, "modulator: the truncation-error tolerance").

In the `.ci/run` of commit f985b2e the dc runs took 1,366 to 1,511 Newton iterations a clock over the 291 clocks from power-up (dc_pos 397,722 at ff_hot to 433,342 at ss_cold, dc_neg 405,624 to 440,132), transfer 675,926 over 483 clocks with one restart, the ten offset samples 141,000 to 146,000 each, supply 137,821 and cm_start 59,000 to 65,000 a corner; no other run restarted. These modulator transients, about 5.9 million Newton iterations, are the bulk of the run's CPU time: at the 1.26 ms an iteration of `make cost` they come to about 7,400 CPU-seconds. model_agree and model_states run the dc benches' own decks at the same inputs, and in a sign-off run each of those runs is simulated once at a corner and shared (`olive/transient.py`, `--shared`): in that run all four model_agree runs and the model_states run at tt copied the data of the dc_pos and dc_neg runs, which saves about 720 modulator clocks. Verilator's builds of the model and of the decimator's bench go through ccache in `build/ccache`, so that its runtime, which every build compiles alike, is compiled once; pytest's 717 tests then took 59 s on 8 workers in that run.

That `.ci/run` on a clean clone of commit f985b2e ended SIGNOFF PASS on every configuration in 1359 s (22.7 minutes) on 8 cores and 162.1 CPU-minutes, as its last two lines print, within the 30 minutes and 200 CPU-minutes aimed at. The same run on commits 6130227, 926fed9, 5907448 and 34c7adc, with the same circuits and benches, gave the same figures and the same Newton iteration counts in 1444 s and 172.8 CPU-minutes, 1251 s and 147.8, 1334 s and 157.4, and 1398 s and 166.5: the CPU time of the same work varied by about 15% between runs on this shared machine, and the largest figure is the one to hold against the aim. On a 2-core machine that work would take about 86 minutes at full use of both cores; `make check` gives the models configuration a worker more than the machine has cores, three there, so that each run keeps most of a core and stays far from its time-out. The 2-core run itself was not made. Each modulator run goes on in one ngspice process through `olive/transient.py`, with a snapshot every 4 clocks; only an abort starts a new process, from the last snapshot, and each run prints its restart count.

## Bitstream at tt

![bitstream and integrator outputs, dc_pos at tt](dc_pos_tt.png)

The plot is `make demo` drawn from a dc_pos run at tt of the first build (schematic, ratio 0.3), and has not been drawn again for this version.
