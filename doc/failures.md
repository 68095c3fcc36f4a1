# Design failures

Each entry is a failure met while the design was built, with its cause and the fix. Figures are from schematic runs with `signoff sim` at the corner named.

## clkgen: the 4-clock reset and the 100-MOSFET target cannot both hold

The plan asked for a clock generator under 100 MOSFETs that also synchronises en and holds rst for 4 clocks after enable. A count of 4 clock edges needs three flip-flops, and the kit's smallest resettable flip-flop (sg13g2_dfrbpq_1) has 32 MOSFETs, so the counter alone takes 96. The reset length was kept, because it gives the bias and the CMFB the time that the start-up case of the design review needs. clkgen has 174 MOSFETs, and the flattened modulator 295 (`make count`).

The reset length was later settled by the start-up rows at 2 clocks (clkgen: the reset length), and clkgen came down to 92 MOSFETs (clkgen: 92 MOSFETs on two flip-flops of its own).

## clkgen: a smaller counter, tried and dropped

A counter on static flip-flops of the project's own was tried to cut the cost of a modulator clock. The first cut (16 MOSFETs) held its latches with weak long-channel keepers. While en was low, the NAND that clears the master set its keeper against the open pass gate whenever d was high, a static current path in power-down, and clkgen_timing aborted at the first clock edge at ff, -20 C, 1.32 V. The second cut (20 MOSFETs: two transmission gates, a kit NAND and NOR that clear it, and clocked feedback, as in the kit's flip-flops) brought clkgen to 140 MOSFETs and met every clkgen_timing row at the four corners and the seven crossings, with its clock edges drawn in eight pieces; with a plain 2 ns ramp that bench aborted at the start of a clk edge at sf, -20 C, 1.08 V. In `.ci/run` on commit 256dbaf, though, rst rose again after the count had ended in dc_pos at tt (761.7 us) and in dc_neg at ss_cold (265.6 us, within one unbroken ngspice run), about 6 and 11 ns after a rising clk edge, and stayed high for 33 and 2 clocks. The modulator measurements failed on it, as they must. The cause was not found at the time, and the counter went back to three sg13g2_dfrbpq_1. It was found later (clkgen: the second reset was a numerical flip). The dc runs of that CI held about as many Newton iterations as before (3.36 million against 3.41 million for the eight), because more aborts ate the 400 ns step cap's saving, and that `.ci/run` failed after 2267 s.

## clkgen: the second reset was a numerical flip

dc_neg at ss_cold was run again from commit 256dbaf (its netlist, harness, tran line and configuration, with OTA1 extracted) through `signoff sim` on a copy of that configuration whose deck also saved the counter's inner nodes. rst rose again at 265.636 us, as in CI. The third flip-flop (qc, holding 1 with its d, qb, at 1) went to 0 within one time step of 0.68 ns, 8.5 ns after a rising clk edge, while clk was high and its master was closed. Every node of the flip-flop jumped together:

| node (V) | 265631.848 ns | 265634.906 ns | 265635.582 ns | 265635.877 ns |
|---|---|---|---|---|
| master m | 1.080 | 1.080 | 0.121 | -0.042 |
| master nand mb | 0.000 | 0.000 | 0.978 | 1.111 |
| slave s | 0.000 | 0.000 | 0.860 | 1.131 |
| qc | 1.080 | 1.080 | 0.082 | -0.018 |
| clkn, clkp | 0.000, 1.080 | 0.000, 1.080 | 0.001, 1.082 | 0.000, 1.079 |
| enb | 0.000 | 0.000 | -0.005 | 0.002 |
| p2d | 1.080 | 1.068 | 1.054 | 1.044 |
| vddd | 1.080 | 1.080 | 1.080 | 1.080 |

Each candidate cause was checked against these nodes. An overlap of clock and complement is ruled out, because clkn and clkp had settled 8 ns before, and through the edge itself (clkn falling from 265626.0 ns, clkp rising after it) m stayed within 25 mV of 1.08 V. Charge sharing at a clock edge is ruled out, because no clock edge fell in that step, the master's pass gate was off, and its d carried the value held. A glitch on the clear is ruled out, because enb stayed within 5 mV of 0 V with en at 1.08 V. Coupling from the phase logic or the supply is ruled out, because vddd held 1.080 V and the only edge under way was the start of p2d's fall, which reaches no node of the counter.

A numerical flip of the latch is what remains, and a second run shows it. The same segment was loaded from that run's snapshot at 250.169 us and run on to 265.7 us. ngspice took the same time points to the picosecond up to 265634.906 ns, and the same 0.68 ns step after it (the step had shrunk from 3.06 ns there in both runs), yet the flip-flop stayed at 1. With the same circuit state and the same step, Newton's iteration settled on the other stable state of the latch in one run and not in the other, whose integration history had been restarted from the snapshot, and the truncation-error test accepted the jump. dc_pos at tt, run again the same way, gave rst again at 761.725 us, as in CI. There the second and third flip-flops (qb and qc, both holding 1 with their d at 1) went to 0 together in one step of 0.36 ns that followed a 1.76 ns step, 4.6 ns after a rising clk edge, with clkn at 0 V, clkp at 1.20 V, enb within 17 mV of 0 V and vddd at 1.200 V, and ens fell with them, so the count ran again. In both runs the flip fell in the step where p2d began to fall and the time step shrank. The kit flip-flops flipped the same way once, in a single 2.35 ns step at reltol 2e-4 (modulator: a silent second reset).

A flip-flop of any kind can be caught this way, so the first fix was a check rather than a circuit. The flip came again in the 92-MOSFET synchroniser, and its cause was then traced to the ringing of trapezoidal integration (clkgen: a flip in the offset run, and gear integration). clkgen_reset runs the clock generator with the modulator's loads for 42 clocks past the count, with the modulator runs' trapezoidal integration, 100 ns step cap and eight-piece clock edges, at the four corners, and reset_once holds the rises of rst after the count to 0. The modulator measurements already fail on a second reset.

## clkgen: the reset length

The 4-clock reset was set for the start-up of the bias and the CMFB, not by the specification. cm_start was run with the counter ending rst after 1, 2, 3 and 4 clock edges from en (the kit flip-flop design with its rst decoded from another count state; en at 0.7 of a period after a rising clk edge), at the four corners, OTA1 and caps1 extracted. The rows start_summing_cm (0.15 to 0.45 V) and start_tail_headroom (0.1 V min) read OTA1's summing-node common mode and its tail headroom at the end of the first p2 after rst.

| rst clocks | corner | summing_cm_v (V) | tail_headroom_v (V) | cm_error_mv |
|---|---|---|---|---|
| 1 | tt | 0.605 | 0.272 | 18.0 |
| 1 | ss_cold | 1.036 | 0.0013 | 11.9 |
| 1 | ss_hot | 1.096 | 0.0013 | 12.3 |
| 1 | ff_hot | 0.443 | 0.653 | 28.6 |
| 2 | tt | 0.316 | 0.560 | 18.3 |
| 2 | ss_cold | 0.259 | 0.451 | 12.0 |
| 2 | ss_hot | 0.315 | 0.445 | 15.4 |
| 2 | ff_hot | 0.402 | 0.694 | 28.6 |
| 3 | tt | 0.306 | 0.571 | 18.3 |
| 3 | ss_cold | 0.278 | 0.432 | 11.9 |
| 3 | ss_hot | 0.306 | 0.454 | 12.0 |
| 3 | ff_hot | 0.349 | 0.747 | 28.6 |
| 4 | tt | 0.301 | 0.576 | 18.3 |
| 4 | ss_cold | 0.288 | 0.422 | 11.9 |
| 4 | ss_hot | 0.302 | 0.458 | 15.4 |
| 4 | ff_hot | 0.322 | 0.774 | 28.6 |

With one clock, rst ends at the edge that starts the bias, the OTAs are not yet biased while the summing nodes are released, and at both ss corners the summing nodes rise above 1 V with the tail 1.3 mV from vdd, the latch-up of DR3 in the design review. From two clocks on, every corner holds both rows, the output common mode from clock 20 is the same to 0.1 mV, and the tail keeps at least 0.42 V. Two clocks were chosen. Their smallest margin is at ff_hot, 48 mV under the 0.45 V limit of the summing nodes.

With the 92-MOSFET clock generator and its 2-clock reset, cm_start gave 0.350, 0.339, 0.352 and 0.403 V on the summing nodes and 0.527, 0.371, 0.407 and 0.693 V of tail headroom at tt, ss_cold, ss_hot and ff_hot, and 18.0, 12.0, 15.5 and 28.6 mV of output common-mode error from clock 20. The start-up runs with en at five phases of clk (doc/startup.md) gave the same figures to four digits at each phase, since en acts only through the synchroniser at the next rising clk edge: 0.366 V and 0.310 V at ss_cold, 0.403 V and 0.693 V at ff_hot. Run again on commit 6130227 with every analog cell extracted and the clock generator's wire loads, the five phases agreed within 0.1 mV on the summing nodes at ss_cold (0.366 V, 0.310 V of headroom) and exactly at ff_hot (0.407 V, 0.689 V), with 7.0 and 8.1 mV of output common-mode error.

## clkgen: 92 MOSFETs on two flip-flops of its own

With a 2-clock reset, the enable synchroniser and the count share two static flip-flops of the project's own (20 MOSFETs each: transmission gates, clocked feedback, a kit NAND that clears the master and a kit NOR that clears the output, as in the earlier counter). The first takes vdd through at the first clock edge after en, so ens rises and the bias starts, and the second passes it on at the next edge, where rst falls. The bitstream latch is a pass gate, an inverter and clocked feedback on ck and ckb (8 MOSFETs against the 18 of sg13g2_dlhq_1), transparent while clk is low and closed at the rising clk edge where the decimator samples bs, and it takes vb so that bs follows v. The nor3 gates that delayed p1d and p2d became inverters with a 0.5 um PMOS (2 MOSFETs against 6), on the same cap_cmim. clkgen has 92 MOSFETs and the flattened modulator 213 (`make count`). With it, `make cost` gave 361 time points and 1,290 Newton iterations a clock at tt (35 clocks, no restart), so a modulator run of 215 MOSFETs (the harness adds an inverter on bs) takes about 277,000 device evaluations a clock, against 406,000 before. dc_pos at tt read 0.012% FS, with 386,770 Newton iterations over its 291 clocks and no restart.

The count's clock is not stopped after the count. The flip of the earlier counter came 8 ns after a clock edge with the clocks settled, so stopping them would not have removed it.

A cut of 90 MOSFETs set both flip-flops through NAND gates on en, so that ensb and rst came straight from them and the enable inverter went. The master's NAND still parks the master at 0 while en is low, so the set output held a 0 underneath, and when en rose while clk was high the output took that 0 at once: in the start-up runs with en at 0.05 and 0.3 of a period after a rising edge, rst fell with en, before any clock edge, at ss_cold and ff_hot. clkgen_timing and the modulator runs raise en while clk is low and passed. The flip-flops are cleared to 0 again, and clkgen_reset now raises en while clk is high and prints the clock edges to the end of rst, which reset_clocks_late_enable holds at 2.

The first cut of clkgen_timing, shortened to 7 periods, ended 5 ns after a falling clk edge, and at ff_hot the measurement refused a p1 edge that had not finished. The run now ends at 6.9 periods, in the middle of a p1, with en at 1.3 periods, and its step cap went from 2 ns to 10 ns. At tt the old deck (10 periods, 2 ns cap) took 51,218 Newton iterations and 22,370 time points, 6.9 periods with the 2 ns cap 36,088 and 15,598, and with the 10 ns cap 14,750 and 4,924, with the same nonoverlap, delays and reset count to 3 ps (6.831 against 6.833 ns of nonoverlap; 4.945 ns at ff_hot in both). These three runs took the plain 2 ns clock ramp of the deck then, which aborted at the start of a clock edge at sf, -20 C, 1.08 V, as the earlier counter's had. The clock edges are drawn in eight pieces again, as in 256dbaf, and the deck then took 14,674 Newton iterations and 5,186 time points at tt, and met every row at the four corners and the seven crossings.

## clkgen: a flip in the offset run, and gear integration

In the first `.ci/run` with the 92-MOSFET clock generator (commit 20117b5), mismatch sample 1 of the offset run at tt failed: rst rose again at 82.03 us, 20 clocks after it had fallen. The run was repeated alone to 83.5 us with the same mismatch netlist and the clock generator's inner nodes saved, and it failed the same way. The enable synchroniser's output (ens) fell at 78.131 us, 5 ns after a rising clk edge, with clkn at 0 V, clkp at 1.2 V, enb at 0 V and vddd at 1.200 V. Its master (m 1.20 V, closed and held by its own feedback) went to 0.24 V within one step of 0.34 ns that followed a step of 1.8 ns, where p2d began to fall, and the slave, open, followed. ens low stopped the phases for one clock, and at the next edge the second flip-flop took the low ens and raised rst. After the jump the latch nodes alternated in sign from point to point (m read 0.028, -0.003, 0.001, -0.001 V), the ringing of trapezoidal integration on a stiff node, and the same alternation, smaller, followed the clock edge before it. This is the flip of the earlier counter (clkgen: the second reset was a numerical flip), now in the synchroniser.

The same 83.5 us ran without the flip with gear integration (34,913 Newton iterations, no restart) and with trapezoidal integration at xmu = 0.4 (41,203 with one restart), against 28,053 with plain trapezoidal integration. A latch that flips in the integration can equally turn the comparator's decision or the bs latch, which no row would see, so the modulator runs and clkgen_reset take gear again, at the cost of about a fifth more Newton iterations. `make cost` then gave 473 time points and 1,667 Newton iterations a clock at tt over 35 clocks with no restart, 358,000 device evaluations a clock for the 215 MOSFETs of the run, against 277,000 with trapezoidal integration and 406,000 for the 297-MOSFET modulator.

## clkgen: operating point at ss_cold

The operating point of the clock generator with its switch and comparator loads did not converge at ss_cold. Gmin stepping, source stepping and the transient fallback all failed, and more iterations did not help. The benches now give `.nodeset` values for the power-down state of the logic, after which gmin stepping finds a true DC solution.

## cmp: decision stuck at v = 0

The first StrongARM decided the same way for +1 mV and -1 mV. One output drove the a21oi gate of the SR latch and the other the nand2 gate, and their input capacitances differ with the latch state. Two equal sg13g2_buf_1 now stand between the StrongARM and the latch.

## sw1, sw2: transmission gates at mid-rail

With 1 um NMOS and 2 um PMOS, a gate near 0.52 V reached 74 to 119 kohm at ss_cold, because both devices sit near threshold there. 2 um and 8 um bring the worst to 22.8 kohm.

## ota1: nodes held through 1 Tohm

The plan held the capacitor-only nodes of the loop benches through about 1 Tohm. The input pair's gate current (76 pA at tt) and the leakage of the off switches at the CMFB control node turn that into volts of error, and the operating point either failed or came out railed. The benches hold each such node through a 1e15 H inductor instead, which is a short at the operating point and above 6e15 ohm from 1 Hz. The CMFB control node is held at the level where the switched capacitors' charges balance.

## ota1: phase margin, GBW and noise of the first cut

A 7.8 kohm nulling resistor gave 59 degrees at tt, and about 19.5 kohm gives 74.5. A 100 um by 2.5 um input pair gave 5.6 MHz GBW at tt, and 160 um by 1.6 um at the same area gives 6.5 MHz. The in-band noise of OTA1 was 12.5 uVrms at tt, mostly the flicker noise of the first-stage loads. Loads of 18 um by 4 um in total (12 fingers of 1.5 um, 72 um2 each) bring it to 8.5 uVrms, and the second-stage device went to 1 um so that the loads stay saturated at ff_hot. The cell's comment once gave these loads as 216 um2 each, reading w as the width of one finger; in the kit's devices w is the total of all fingers.

## ota loop benches: crossover missed at ff_hot

Leakage pulled the low-frequency loop gain below one at ff_hot, so a search for the first crossing from below found none. The crossover search now starts from the peak gain.

## ota1_step: final value taken after p2

The settling measurement took its final value after p2 had ended. The record now stops before p2 falls.

## modulator: ngspice aborts the long transients

Every modulator transient at tt, ss_hot and ff_hot stopped after 30 to 500 us with "timestep too small". With ngspice's debug output the solution is NaN at the failing step, and it comes at the start of a clock edge while every analog node is settled. It remains with other supply impedances, a smaller or larger gmin, rshunt, other tolerances, trapezoidal or first-order integration, KLU, plain resistors and capacitors in place of rppd and cap_cmim, a smooth clock with no breakpoints, buffered phase lines and other loads on bs. It goes away when the transistor clock generator is replaced by ideal phases, and it comes later with a 2 ns or 5 ns step limit, at four to six times the run time. No single device was found. The modulator benches therefore run through `olive/transient.py`, which takes an ngspice snapshot every 4 clocks. When a segment is aborted, it repeats a shorter run from the last snapshot (exact up to the failure), restarts from the new snapshot with a fresh integration history, and ends the next short run just ahead of a failure that comes back at the same time. The number of restarts is printed and bounded.

## loop: ratio chosen by a rule for higher-order loops

The first loop design kept the linearised NTF under an out-of-band gain of 1.5 and so took a1 c1 / a2 = 0.3 (81.9 dB ideal SQNR). That rule guards loops of third order and up, and a second-order one-bit loop stays bounded for DC inputs to 0.95 FS at either ratio. `design/loop.py` now takes the ratio of best mean ideal SQNR over eight tones at -6 dBFS whose integrator peaks at 0.8 FS fit the OTAs' output room, which gives 0.5 (c1 = a2 = 0.25, 85.2 dB). caps2's c1 capacitor went from 0.15 pF to one 0.25 pF unit, and OTA2's k, computed again from the loads, is 0.26, so its finger ratio stays 1/4.

## loop: integrator peaks of a noiseless loop

In the ideal loop without noise, the x2 peak at a DC input of 0.8 FS came out as 1.15 or 3.23 reference units at the same ratio, depending on a rounding difference in c1, because a noiseless one-bit loop can lock into a rare orbit. Each peak run now carries 1e-4 FS of seeded white noise, about the kT/C noise of Cs1, and takes the worst of several seeds. Steps from -0.8 FS to +0.8 FS are printed apart, since the worst of 64 seeded steps drives x2 to 3.3 units (0.49 V a side), beyond OTA2's room for a few clocks.

## ota1_step: slew time read from the switch kick

The step measurement took the slew time as the last point within 90% of the steepest slope after 20 ns. The steepest slope is the recovery from the kick at the start of p2, so ota1_step printed a slew time of 0.02 us. The record is now read in the step's own direction: the kick lasts until the output last sits against the step, the slew rate is taken between 20% and 80% of the step, the slew time is the whole step at that rate, and the overshoot is printed. Tests run a synthetic kick, ramp and exponential with known times.

## ota1_step: 22% overshoot after the slew

At tt the output first kicks 0.24 V against the step for 76 ns, then ramps at 1.47 V/us and overshoots its final value by 22% before it settles to 0.1% in 0.55 us (ota1_step at tt on the schematic). The single outputs show the cause. At the kick both outputs drop and the output common mode falls 140 mV. The rising output then climbs at 1.2 V/us, which is its 4 uA PMOS source into about 3.3 pF of load and Miller capacitance, while the first stage could slew 6 uA into 2 pF, 3 V/us. The second stage is therefore the slew limit, the first stage is driven out of its linear range meanwhile, and the loop overshoots when it comes back. A different compensation would not move this limit, and more second-stage current would. 6 uA a side would raise the rate to about 1.8 V/us for 4 uA more supply, against 2.5 uA of room under the 25 uA row. The settling row holds with at least 0.28 us to spare at every corner in the sign-off run (0.72 us at ss_hot, extracted), so the current is kept and the overshoot is carried by the model through the measured slew rate.

## ota benches: device probes on a drawn cell

ota1_loop and noise took each current source's headroom from device parameters (@n.xota1.xtail...[vds] and [vdss]) and OTA1's current from device currents. A drawn and extracted OTA1 has renumbered devices split into fingers, so these probes would reach nothing. The benches now read labelled nets (tail, d1p, d1n, ncm, vctl) and take vdsat from replicas of the schematic's current sources placed in the bench, each fed its terminal voltages through a vcvs, and OTA1's current through a 0 V meter in its supply. A test checks that every net that a bench probes inside a cell with a layout key in the models configuration is labelled in its layout. ota2_loop kept the device probes until OTA2 was drawn, and the test found them once OTA2's layout key was added. It now reads OTA2 the same way, with replicas at a quarter of OTA1's finger counts.

## caps1 layout

The first script copied each unit relative to the last copy, because Magic's `copy to` moves from the box and leaves the copy selected, so the units ran along a diagonal. The unit is selected again before every copy. The corner dummies' TopMetal1 left 0.8 um notches against the frame (four TM1.b errors), and the corner squares are now filled. The first bus order put tp beside the vss frame, with 17 fF to vss against 6.5 fF for tn. Mirrored bus orders and a vss strip beyond the outermost bus bring both sides within 1 fF. In the ratio deck, ngspice read `>` inside .control as a redirection, so the larger of the two errors is taken as (a + b + |a - b|) / 2.

## modulator: trapezoidal integration and the step cap

A 100 ns step cap with trapezoidal integration took 43% fewer Newton iterations than gear with a 10 ns cap at tt, with the same bits, but it aborted again and again at ss_cold (in the supply ramp) and at ff_hot (seven times near 428 us), and neither xmu = 0.4 nor extra breakpoints mended it. The runs first kept gear with the 100 ns cap, about 1,750 Newton iterations and 490 time points a clock, with the same bits after the power-up cycle and the integrator states within 14 uV over 80 clocks of dc_pos at tt. With the cap and no other change, the second clock edge after en failed at ss_cold, and a breakpoint 10 ns ahead of every clk and en edge mends it. A segment loaded from a snapshot takes its options from the snapshot, not from the deck.

Trapezoidal integration came back once the runs were chained (see the next entry). Over 12 clocks from power-up at tt it gave the same bits as gear and integrator states within 7 uV, with 19% fewer Newton iterations. Over 120 clocks at each of the four corners it aborted once at ss_cold (in the supply ramp, 0.35 us) and once at ss_hot (324 us), and each run went on after one restart. The ss_cold abort in the ramp is the one met before; the restart policy, not the method, is what changed.

Looser tolerances were tried later, against a run at half the relative tolerance and an eighth of the step cap, with a 2 mV offset added to the comparator in the copy under test so that the first decision after rst is no tie. Over 20 clocks at tt, a truncation-error allowance (trtol) of 15 with a 400 ns cap and two-piece clock edges moved x1 by 24 uV and x2 by 55 uV at most, with the same bits, and took 23% fewer Newton iterations than ngspice's 7 with a 100 ns cap and eight-piece edges. In a `.ci/run`, stopped after 33 minutes, the dc runs at the ss corners then aborted 5 to 14 times each (0 to 2 before), almost always 10 to 16 ns after a rising clock edge, where p2d falls. Over 123 clocks of dc_pos at ss_cold, trtol = 15 aborted 4 to 9 times with either edge shape, either cap or xmu = 0.4, trtol = 10 aborted 2 and 8 times (two-piece and eight-piece edges), and two-piece edges at trtol = 7 aborted 1 and 3 times. Each abort costs about 4,500 Newton iterations. reltol = 2e-4 aborted after 16 clocks at tt, and 3e-4 and 5e-4 changed decisions within two clocks of the end of rst. abstol = 1e-10 with vntol = 1e-5 aborted one to four times in five of eight 35-clock runs, mostly in the supply ramp. The runs keep ngspice's tolerances, the eight-piece edges and the 100 ns cap.

## modulator: fewer breakpoints a clock, tried and dropped

The harness draws each clk and en edge in eight pieces with a breakpoint 10 ns ahead, about 20 breakpoints a clock. Edges of four and of two pieces, each with the early breakpoint kept, were run against it over the 35 clocks of clock_cost at 0.15 V, from power-up at tt and at ss_cold, and compared by the bits and both integrators' differential outputs 20 ns ahead of every clock after en. Four pieces took 1,304 Newton iterations a clock at tt against 1,366, with the integrators within 1.1 uV and the same bits except the first clock after en, where bs still held its power-up state under rst, and 1,423 against 1,566 at ss_cold, where it aborted once in the supply ramp against twice. The bits at ss_cold were the same, but x2 differed by 27 uV, more than the 20 uV allowed, and the saving at ss_cold is mostly the abort that did not happen (about 4,500 iterations each). Two pieces aborted once at tt, which made the run dearer than eight pieces (1,413 a clock), and at ss_cold it aborted twice at 115 and 121 us and 10 of the 33 bits after en came out different. The harness keeps eight pieces.

## modulator: a fresh ngspice for every 4 clocks

Each 4-clock segment was its own ngspice process, which parsed the kit's models and loaded the snapshot again, about 1.7 CPU-seconds against about 25 for the segment's own work at tt, and every loaded segment started its integration afresh. The runs now go on in one process, with a snapshot every 4 clocks taken after a `stop when` and the next segment started with `resume`. A new process starts only after an abort, first for a short run from the last snapshot that ends halfway to the failure, then for the rest from that run's snapshot. KLU was tried beside this and cut the CPU time of a 12-clock run from power-up by 5% in one run and 14% in another, but ngspice crashed at the first `resume` after loading a snapshot taken with KLU, so every restart failed; the runs keep the default sparse solver.

## modulator: a failure that came back at the same time

With trapezoidal integration, mismatch sample 8 of the offset run at tt aborted 4.9 ns after the clk edge of clock 11 (42.9737 us) 32 times in a row, from every restart, at the same time to ten digits, until the run was stopped. The policy then ended each short run halfway between the last snapshot and the failure, and stepped back one more snapshot each time. From any earlier start the breakpoints of the clock edges set the same time steps into that edge, so every restart met the same step sequence. A failure that comes back now ends the next short run just ahead of it (2 ns first, then 0.5, 5, 1, 10, 0.2 and 20 ns), so that the loaded run takes its first steps afresh across it. Sample 8 then passed the edge after two restarts (62.5 us run outside CI, with the CI run's own mismatch netlist).

## ota1: the extraction multiplied the modulator's devices

Magic writes every finger of the drawn OTA1 as its own MOSFET, 220 fingers and 4 shorted dummies for the schematic's 24 devices. With it, the modulator's netlist held 423 MOSFETs of its own beside the clock generator's kit cells, and a CI run on that netlist went on past 40 minutes with the transfer run less than a third done. `olive/fingers.py` (`make extracted`) joins the fingers that share gate, bulk, length and diffusion nets into one device with their total width, finger count and junction areas, leaves out the shorted dummies, and keeps every wiring capacitor. The models configuration simulates that netlist. ota1_loop at tt gave 71.2 degrees on the finger-by-finger netlist and 71.9 on the joined one.

## ota1 layout

The script halved an integer width, which came out as zero, so the gate via of the 1 um PMOS switches landed on their source column and LVS found ph1b and ph2b shorted. The width is now divided by 2.0. The input pair's gate stubs were first placed from the wrong pair of finger columns, and LVS saw 15 PMOS where the schematic has 11. Magic writes no EXTBlock layer over rppd and drops mask hints on save, so the resistors were not recognised; the script writes the hint over both resistors into the saved `.mag`. A vctl tab on TopMetal1 sat 0.08 um from two capacitor units against the 0.6 um of MIM.e, and is now taken from a unit's own top plate. Via stacks with 0.3 um pads broke the Metal2 and Metal3 minimum area, and take 0.4 um pads. The kit generator's Metal2 gate strap sits 0.105 um from the source and drain columns (M2.b asks 0.21), so the gates are strapped on Metal1 with the vias outside the device. The extraction keeps four floating resistor-body nodes of about 21 fF each, which repeat body capacitance that the rppd model already holds.

## modulator: a silent second reset

In one run with reltol 2e-4, the enable synchroniser's flip-flops flipped in a single 2.35 ns step, ens fell while en was high, and the loop was reset again for about six clocks. No measurement caught it. The runs keep reltol 1e-4, and every modulator measurement now saves rst and fails when rst rises again after it has fallen (tests/test_modulator_post.py plants such a second reset in each mode).

## sinc3_bench: a planted slip that never reached simulation

With Verilator's -Wall warnings fatal, the narrow third integrator stopped the build at a WIDTHTRUNC warning, so the bench printed no figure at all. The bench now builds with `-Wall -Wno-fatal`, so that a slip that also draws a warning is still simulated, and prints the warnings as lint_warnings, which the row sinc3_lint holds at 0. The mismatched clocks and the known-answer misses alone make the failures of the row sinc3_bench. With the model's bitstream in the bench, the narrow integrator gives 2 warnings and 74,845 failures in `signoff sim` at tt on a patched copy, so both rows catch it. The combs loaded at phase 30 in place of 31 draw no warning and give 143,037 failures.

## sinc3_bench: re-enable phases off by two

The clock at which en was dropped was counted from the synchronised enable, so the cases that enable at every phase of the frame landed on phases 2 to 33 instead of 0 to 31. The count now starts at the first rise of en. `tests/test_sinc3_bench.py` holds the case.

## sinc3_bench: clears at eight phases only

The cases that re-enable at every phase of the frame dropped en for 1 to 4 clocks, so the clear landed at phases 3, 7, 11 and so on up to 31, and never at 0, just after a word, or at 30, just before one. A clear holds every register at zero, so the restart phase alone could not show a slip at the clear. The gaps are now 1, 9, 17 and 25 clocks, which put the clear at each of the 32 phases once over the 32 restart phases (phase 0 at restart phase 9, phase 30 at restart phase 23).

## sinc3_reset: the reset first acted at a clock edge

rst_n started at 0 with no edge, so the asynchronous reset acted only at the first rising clk edge, at 1,953 ns, and word and valid were unknown from the start of checking until then without any check firing, since none ran before an output changed. A decimator on a synchronous reset passed too. rst_n now starts at 1 and falls at 1 ns, the outputs are sampled every 10 ns from 2 ns as well as at each change, and every sample while rst_n is low must read 0. On a copy with every flip-flop on a synchronous reset, the test gave 392 unknown outputs and 587 samples in reset other than 0, and with the word left out of the asynchronous reset (tests/faults/sinc3_word_not_reset.patch) 1,367 and 1,953.

## dc_pos, dc_neg: bs moves while clk is high

The dc posts take bs at every rising clk edge into the decimator's RTL and print the shortest time from a bs crossing to the next sampling edge (bs_setup_ns) and from an edge to the next crossing (bs_hold_ns). On the saved runs of commit e62be70 bs normally moves 0.7 to 0.9 ns after the falling clk edge, when the latch opens. In some clocks it moved while clk was high, though the latch should then be closed: 5.1 to 5.5 ns after the rising edge at 18 clocks of dc_pos and 19 of dc_neg at tt, 8.5 to 8.8 ns after it at 6 clocks of dc_neg at ss_hot, and 9.0 ns after it at clock 4 after en in dc_pos at ss_cold. The decimator's flip-flops take bs at the rising edge, before such a move, but the hold margin at those clocks is 5 to 9 ns rather than half a period. Those runs took the harness at trtol 20, and at tt rst also rose again in both (at clocks 52, 159 and 241 after en in dc_pos, 153 and 189 in dc_neg). dc_pos and dc_neg at tt, run again through `signoff sim` with the harness at its default trtol of 7, showed no such move, with a shortest hold of 1953.5 ns in both, and ss_cold and ss_hot were not run again. The cause was not looked for further, because the runs do not save the latch's clocks ck and ckb. The post stops at the second reset before it reaches the words, and the words of those tt runs, taken apart, were 0.08 to 1.8% FS off in dc_pos and 0.06 to 3.3% FS off in dc_neg.

## sinc3_flow: die larger than needed

At a core utilisation of 40% the die was 57,533 um2. At 55% it is 43,976 um2, with every slack within 0.03 ns of the earlier run.

## model: window of the spectrum

A 4-term Blackman-Harris window let the sidelobes of a -6 dBFS tone off a bin sum to -87 dBc over the band, 5.5 dB above the model's noise floor. The measurement takes a 7-term Blackman-Harris window with 8 bins either side of the tone for tones off a bin, and a Hann window for the coherent tone of the sndr row.

## model: zero-input noise against the noise estimate

Subtracting a noiseless run at zero input took nothing out, because the idle bitstream of the noiseless loop is a tone at half the clock. The model's input-referred noise is now taken from two runs with the same seeds at one and two times the noise, which separates the loop's own in-band quantization noise from the injected noise. Over records of 2 s, the in-band total of the 1/f part varied by -0.24 to +0.72 dB from seed to seed, so the check runs 2^21 clocks and measures from 1 Hz.

## model: feedback factor from the loop bench

The feedback factor is the ratio of the return ratio to the OTA's own gain with its load. Read over a fixed 30 to 300 kHz, OTA2's ratio varied by 5.9%, because its first pole and the held summing nodes bend both curves there. The band is now 1/50 to 1/5 of each loop's crossover, where the ratio varies by about 1%.

## model: comparator and swing benches

The comparator ramp first started its record after rst had fallen, and the measurement refused it, so the record now starts at 6 us. Ramp corners in mid p2 gave two decisions at the same input, so the corners now sit in p1, just after a decision. The first swing benches reached OTA1's positive limit only in their last clock, because the limits (about ±1.1 V differential at tt) lie well beyond the 0.7 V of room that the loop design assumes. The runs then took 9 clocks down and 14 up for OTA1 and 10 and 16 for OTA2, so that the outputs still limit at ff_hot and 1.32 V.

Those benches, with the comparator ramp, cost each model run far more than the model itself. The swing benches now hold rst for six clocks in place of eight and run 8 clocks down and 12 up for OTA1, 9 and 14 for OTA2, under a 20 ns step cap in place of 5 ns. At ff_hot each run still reaches its limit with three held clocks to spare. At a limit the output creeps on by 1 to 8 mV a clock while the common-mode loop settles, so the shorter runs read limits up to 3.7 mV lower (OTA2's positive limit at tt, 1.1198 against 1.1235 V). Six clocks of rst leave the common mode within about 10 mV of where eight left it (three left it 83 mV low). Slew rates moved by 0.6% at most. The model's SNDR falls under its limit only for OTA1 limits under ±0.4 V or a slew rate under 0.15 V/us, far from either change. Newton iterations at tt fell from 78,660 to 34,643 for OTA1 and from 90,259 to 42,718 for OTA2 (block benches at tt, ff_hot and ss_cold, before and after).

## model: a planted slip for the sndr row

The one-bit second-order loop is hard to upset through its OTAs. With the block figures of tt, the model's SNDR of 78 dB falls under 72 dB only for an OTA2 gain under about 15 dB, OTA1 output limits under ±0.4 V, an OTA1 slew rate under 0.15 V/us, a charge-transfer phase under 0.3 us, or about twice the in-band noise. Slips tried on copies of the cells: OTA2's first-stage loads at 0.13 um railed its outputs (common mode 0.002 V), and the loop bench refused the operating point; a bias diode ten times wide brought OTA1's slew to 0.30 V/us and its phase margin to 48.7 degrees, which ota1_pm catches; PMOS bulks of sw2 on vss limited OTA1 at 0.79 V and left 77.8 dB; a reset PMOS of sw1 driven by rst and a reference switch on the wrong net made the feedback-factor and swing benches refuse their data. An input pair drawn with 1 um fingers in place of 20 um (schematic OTA1, `signoff sim --schematic`) raised the in-band noise estimate to 30.2 uVrms and left 72.0 dB at tt, too close to the limit to be a sure catch, and the same change in the layout script left the pair's fingers unconnected. The planted circuit fault for the model is therefore the bitstream latch fed from the comparator's complement, which model_agree catches.

## cmp_offset: aborts in the latch's regeneration, and an undecided band

The comparator's ramp bench first ran with a 20 ns step cap and aborted with a time step too small at the rise of p1 at ff_hot (175.8 us, solution not a number). A 5 ns cap ran there but aborted the same way at tt (179.7 us), and trapezoidal integration with a 5 ns cap aborted at ss_hot. A 0.5 ns step with a 2 ns cap ran at all four corners, for about 115 CPU-seconds a run. At ff_hot, with the 5 ns cap, the decisions turned back and forth five times between -0.7 and +0.6 mV on the rising ramp, where the measurement took exactly one change. The trip point is now the middle of the band in which the decisions turn, and the measurement fails when that band is wider than 2 mV. Against a one-bit loop, an offset of that size is of no consequence.

The 2 ns cap held the bench at about 177,000 time points and 400,000 Newton iterations, the largest block bench of each model run. The rise of p1 is now drawn as eight straight pieces with a breakpoint 10 ns ahead, as in the modulator's clock edges, and the cap is 20 ns. The full ±5 mV ramp then ran past both earlier failures, at ff_hot and at tt, and the ramp is now ±2 mV, which gives settled decisions on both sides of the band at every corner. The bench ran at all four corners with 44,000 to 51,000 Newton iterations. The trip is 0 mV at tt, ss_cold and ss_hot, as before. At ff_hot it reads 0 mV with a band of 1.5 mV, against 0.125 mV and 0.75 mV before, and the ±2 mV ramp with the old 2 ns cap and plain edges read 0.375 mV with the same 1.5 mV band. The decisions near 0 V at ff_hot thus turn with the history of the ramp by about ±0.4 mV whatever the step, and the trip is that uncertain there.

## CI: the 30 minutes aimed at

CI aims at 30 minutes on 8 cores. The transfer staircase is 483 clocks in one ngspice process, and at the cost of a clock at tt (373 time points, 1,367 Newton iterations and 3.96 CPU-seconds on an idle core, `make cost`) it takes 32 minutes alone, so no packing of the other runs brings `.ci/run` under 30 minutes. About 89% of ngspice's time is the evaluation of the MOSFET models, about 7.6 us for each MOSFET at each Newton iteration, so the cost of a clock follows the device count times the iterations. Three attempts were recorded. The step cap, trapezoidal integration, the chained segments, the inverter load on bs and the joined fingers of the extracted OTA1 took the first build's 52 minutes (3136 s) to 48 minutes (2855 s, commit a3d484b). The smaller counter (clkgen from 174 to 140 MOSFETs) let rst rise again in two modulator runs and was dropped. Looser tolerances made the runs abort several times each at the ss corners and were dropped. With the model and the decimator in, `.ci/run` took 3509 s on commit 887c791, of which 1290 s went to the planted faults, nearly all of it the four 160-clock model_agree runs of the bitstream-latch fault. A clock generator of well under 100 MOSFETs that holds the 4-clock reset without the kit's flip-flops is the lever left, and it has not been found.

With the 92-MOSFET clock generator, gear integration, no planted fault on a modulator run and shorter block benches in the model benches, `.ci/run` on a clean clone of commit 3132083 took 1733 s and 206.3 CPU-minutes, within the 30 minutes and 6.3 CPU-minutes over the 200 aimed at. A clock costs 358,000 device evaluations against the 300,000 aimed at. Four attempts at the cost of a clock are recorded: the clock generator on two flip-flops of its own (277,000 with trapezoidal integration, lost again with the move to gear), clock edges of four and two pieces (dropped), trapezoidal integration at xmu = 0.4 (more Newton iterations than gear over the run that had flipped), and gear at trtol 20 (297,000, but rst rose again in every modulator run at tt, see "modulator: the truncation-error tolerance").

## CI: the 200 CPU-minutes

With the clock generator's wire loads and trtol 14, `.ci/run` on a clean clone of commit 4877327 passed in 1750 s but took 205.5 CPU-minutes, 5.5 over the 200 aimed at. The parts were measured one at a time on this machine, outside CI:

| part | CPU-seconds | what was tried | result |
|---|---|---|---|
| a Verilator build of the model | 12.2 (its runtime verilated.cpp 5.2, verilated_threads.cpp 2.0, the harness 1.25) | ccache as Verilator's OBJCACHE | 2.55 for a build with other parameters |
| a build of the decimator's bench | 9.2 | the same | 0.48 |
| pytest, 708 tests on 8 workers | 455 | the same | 251 |
| model_tone at tt | 134 | a copy of each build kept in the process, for the same parameters | 118; dropped for ccache, which does the same across processes |
| sinc3_flow | 227 on 2 threads | 1 thread | 230; kept at 2 |
| a modulator clock at tt | 1.72 (Sparse 1.3) | KLU | the same 1,368 iterations and 1.90 s with other work on the machine; dropped |
| model_agree at each corner and model_states at tt | about 1,240 in all, 723 modulator clocks | the dc benches' own runs, shared | none simulated again |

model_agree simulated the first 163 clocks of the dc_pos circuit at the same +0.15 V, and model_states the first 71 of dc_neg's at -0.09 V, with decks that differed from the dc benches' only in their title, saved vectors and end time. They now run the dc benches' decks, and `olive/transient.py --shared` lets the first bench of a sign-off run that asks for a deck at a corner simulate it in a folder beside the benches' own, under a lock, while the others wait and copy its data and counts. The key is a digest of the deck and its includes, the header and cells that signoff writes without their comment lines, and the corner's settings, so the dc benches list the kit flip-flop that the model benches need, unused. In the `.ci/run` of commit 6130227 the four model_agree runs and model_states took their data from the dc runs, model_agree read 0.048, 0, 0 and 0.048% FS as before, and model_states matched 47 decisions. That run took 1444 s and 172.8 CPU-minutes, and the same run on commits 926fed9, 5907448, 34c7adc and f985b2e, with the same figures and Newton iterations, 1251 s and 147.8, 1334 s and 157.4, 1398 s and 166.5, and 1359 s and 162.1 CPU-minutes, so the CPU time of the same work varied by about 15% on this shared machine.

## modulator: the truncation-error tolerance

With gear integration a modulator clock at tt took 473 time points and 1,667 Newton iterations (`make cost`), 358,000 device evaluations against the 300,000 aimed at. Most steps between edges are set by the truncation-error estimate, which ngspice scales by trtol (7 by default), while reltol at 1e-4 holds the Newton solution. The 35-clock cost run was repeated with trtol at 14, 20, 30 and 50, one corner at a time.

| trtol | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| 7 | 1,667 | 1,679 | not run | 1,658 |
| 14 | 1,370 | 1,476 | 1,372 | 1,419 |
| 20 | 1,384 | 1,393 | 1,277 | 1,333 |
| 30 | 1,246 | 1,641, two restarts | not run | 1,237 |
| 50 | 1,396 | not run | not run | not run |

At trtol 20, model_states at tt (71 clocks at -0.09 V) gave every decision of trtol 7, with x1 within 1.5e-5 and x2 within 1.6e-4 reference units, and a clock at tt took 1,384 Newton iterations (297,000 device evaluations). `.ci/run` on commit cc0d817 with trtol 20 then took 1448 s and 167.7 CPU-minutes but failed. Every modulator run at tt saw rst rise again after the count: dc_pos and supply at 210.944 us, dc_neg at 605.5 us, transfer at 835.9 us, model_agree at 210.944 us and five of the ten offset samples. The runs at ss_cold, ss_hot and ff_hot held, and the tt runs also aborted more often (two restarts in dc_pos, three in dc_neg).

The supply run at tt was repeated to 214 us with the clock generator's inner nodes saved, and rst rose at 210.944 us as in CI. clk had risen 4 ns before and p2 had fallen. After a step of 1.96 ns, with every input flat and vddd at 1.200 V, both flip-flops changed state in the next step of 0.28 ns: the held master node of the enable synchroniser fell from 1.20 to 0.13 V and ens from 1.20 to 0.10 V. This happened where p2d begins to fall, as its inverter discharges 0.56 pF. Nothing in the circuit drives a held master while clk is high, so the flip is numerical. A few femtofarads against a step of a few hundred picoseconds hold a latch's node only weakly in the integration, and a Newton solve through a large current step elsewhere can settle in the other state of every latch. The bs latch, which is closed while clk is high, moved in the same way in those runs: bs changed 5 to 9 ns after a rising clk edge in 18 clocks of dc_pos and 19 of dc_neg at tt, 6 of dc_neg at ss_hot and 1 of dc_pos at ss_cold, read by the decimator's post on the saved data, and in none of the dc_pos and dc_neg runs at tt with the default trtol. At trtol 7 the steps before the phase edges stay short, and the modulator runs keep the default.

Later the clock generator's inner nodes got estimated wire loads (1 to 3 fF on ck, ckb, clkn, clkp, enb, bsn and each flip-flop's master, slave and its complement, `cells/clkgen.sp`) and the top cell 10 fF on the enable lines and 5 fF on the decision lines. Over 12 clocks at tt from power-up, against 17,397 Newton iterations at trtol 7, the options moved the count by: abstol = 1e-10 -5.6%, vntol = 1e-5 about 0, newtrunc none, reltol = 2e-4 -15.6%, trtol 10 -8.8%, trtol 14 -14.3%, trtol 20 -19.1%; a tanh-shaped clock edge aborted without breakpoints and took 18% more with them, and the wire loads themselves 17,250. The states at trtol 14 stayed within a few uV of trtol 7 in x1 and 31 uV in x2, with the same bits. A clock's time points gather at the edges: about 55 in the 2 ns clk edge and 65 to 70 in the 8 to 15 ns after each edge, where the phase logic switches, about one a 98 ns bin between, and about a fifth of all steps rejected by the truncation-error test. A 55-clock canary at tt and the supply run at trtol 20 to 214 us with today's netlist did not show the flip at 210.944 us, but trtol 20 was not run again in CI. The harness now runs at trtol 14: `make cost` on commit 4877327 gave 388 time points and 1,368 Newton iterations a clock, 294,000 device evaluations with 215 MOSFETs, within the 300,000 aimed at, and `.ci/run` on a clean clone of that commit ended SIGNOFF PASS on every configuration with no restart and no second rise of rst in any modulator run, in 1750 s and 205.5 CPU-minutes (the log of that run was lost with the machine's work folder; the figures are from the notes taken when it ended).

## CI: idle cores around the sign-off runs

`make check` ran pytest on one core and the three configurations one after another, each `signoff run` with 9 workers, so seven cores idled through the tests and the two analog configurations queued behind the models run. The setup was measured once on this machine while other simulations shared it. `make test` on a Python without the project's packages took 239 s (312 CPU-seconds), of which pip took about 55 s, most of it compiling pydsm, and pytest 184 s for 494 tests. A second `make setup` took 2.6 s and `make extracted` 2.2 s. The slowest tests are the model's, which build it in Verilator for each case (5 to 19 s each). pytest now runs one worker a core through pytest-xdist, and 494 tests passed with 4 workers in 108 s (323 CPU-seconds). The analog configurations now run on one worker beside the models configuration, and `make check` fails when any of them fails. A first cut gave the models configuration seven workers so that the whole stayed on 8 cores, but signoff starts the runs in the order of the locked rows, and the 483-clock transfer run, the longest, would then wait for the first of the eight dc runs to end. The models configuration keeps nine workers, so that transfer starts with the dc runs, and the two analog configurations share the cores for their first minutes. The number of workers is now one more than the machine's cores (nine on 8 cores), since nine workers on a 2-core machine would stretch each dc run about fourfold, towards its 45-minute time-out. `.ci/run` prints its wall time and the CPU time of everything it ran as its last two lines.


## model_states: lining up the cycles

The first comparison took the state of model clock 0 from cycle 4 after enable, as model_agree starts its bits. In a dc_neg-style run at tt, x1 and x2 were still within 0.0011 units of zero at cycle 3 and x1 had already taken its first step (-0.6475 units, against a1 (u - 1) = -0.65) at cycle 4, so the comparison refused the record. The state read at the rise of cycle n is the end of p2 of cycle n - 1, and the bs latch shows the decision taken on it one cycle later, so model clock m takes its state from cycle m + 3 and its decision from cycle m + 4. The comparison now checks both facts on every record: the first state must be the tie at zero, x1 must have left zero a cycle later, and every decision must follow the sign of x2 wherever x2 is more than 0.01 units from zero. The tests first ran the ideal loop at exactly -0.3 FS, where it lands on x2 = 0 and rounding decides the bit, and now use -0.2913 FS, where x2 stays 0.013 units or more from zero.

## model_states: where model and transistors part

At -0.09 V at tt the transistors' x1 sits 0.0011 units (0.3 mV differential) off zero at the tie after rst and drifts to about 0.0025 units over 90 clocks, which the model does not carry. x2 integrates c1 times that difference, about 0.0005 units a clock, and the decisions first differ at the 48th, where the transistors' x2 was 0.006 units from zero. Both sides take the opposite decision a few clocks later and follow the same states again. model_states therefore counts the matched decisions before the first difference and compares the states up to it, and the RMS of x1 and x2 over the whole window.

## model: a planted slip for a model row at tt

A slip in a schematic cell was looked for that moves a figure which the model takes from a block bench enough to fail a model row at tt that runs no transistor modulator. The rows considered were the model's in-band noise at zero input against the specification's 20 uVrms and the model's dc error over the input range (model_range, 1% FS at ±0.4 and ±0.8 FS). None was found. OTA1, Cs1 and Ci1, which set the noise and the loop's response, are simulated from their drawn and extracted cells, so the schematic cells reach the model only through the bias currents of OTA1, the figures of OTA2, the comparator's offset and the p2 width of the clock generator, which is being trimmed in its own work and was left alone. The noise bench takes Cs1 for its kT/C term from the text of the schematic caps1, not from the extracted cell, so a slip there would move the model's kT/C without changing the simulated circuit. By hand, Cs1 at half its value would raise the noise estimate at tt from 13.3 to about 15.9 uVrms and the model's zero-input noise to about 15.2, under 20, and it was not tried. The runs below are `signoff sim` at tt on a patched copy, with the model figures taken from the printed block figures.

| candidate | block figures | model |
|---|---|---|
| none (model_tone at tt) | noise bench 13.29 uVrms, OTA1 15.6 uA, slew 1.42 V/us, GBW 6.45 MHz | SNDR 78.04 dB, noise 12.94 uVrms, range error 0.064% FS |
| bias reference diode at l=0.13u in place of 1 um | OTA1 8.6 uA, slew 0.81 V/us, GBW 3.78 MHz, 60.0 degrees | SNDR 77.79 dB, noise 13.21 uVrms, range error 0.065% FS |
| bias reference diode four times wide (w=64u) | noise bench 13.96 uVrms, closed-loop bandwidth 1.69 MHz against 3.58 | not run |
| vbn diode with the finger width written as w (w=1.5u in place of 6u) | OTA1 output common mode 0.711 V, refused by the loop bench | none |
| sw1 transfer switches at w=0.2u in place of 2u | noise bench 13.20 uVrms | not run |
| OTA2's compensation capacitors at OTA1's 2 pF, not scaled by 1/4 | OTA2 GBW 1.73 MHz against 6.49, slew 0.86 V/us, 97.7 degrees | SNDR 78.04 dB and range error 0.064% FS, every bit as without the slip |
| comparator input device on inn at w=0.5u in place of 1u | the decisions never changed on the comparator's ramp, refused | none |
| OTA1's input pair at l=0.16u in place of 1.6u in the layout script, for ten times the flicker power | the extraction refused the cell, since the gate straps drawn for 1.6 um fingers short inp to inn | none |
| the second-stage drivers of both OTAs at l=0.13u in place of 1 um, schematics alone (`signoff sim --schematic` of model_tone at tt on commit b5df3f7) | both OTAs' DC gain 58.7 dB against 62.9, OTA1 slew 1.34 V/us and output limit 1.14 V | none: the comparator's ramp bench aborted in that schematic run, and the change is far from the 30 dB or the slew of 0.12 V/us that the model needs |

The noise bench moved by 5% at most, because OTA1's in-band noise is the flicker noise of its drawn input pair and the folded white noise scales as kT over the compensation capacitor whatever the current. The model alone, with the block figures of tt and one figure changed, shows how far a figure must move: the range error passes 1% FS only for an OTA1 slew rate of 0.12 V/us (2.8% FS), or 0.15 V/us with a GBW of 0.7 MHz (1.03% FS), against 0.30 V/us for a bias diode ten times wide (the entry above); OTA2's output limits must fall to 0.1 V differential before the SNDR falls under 72 dB (71.7 dB), and at 0.2 V it was 78.1 dB; an OTA2 slew rate of 0.1 V/us, an OTA2 gain of 30 dB and a comparator offset of 50 mV left the SNDR of a -1.9 dBFS tone within 0.6 dB of 80.3 dB. No planted slip for the model is in the configuration, and model_range stays as a row that holds the model's accuracy to the ends of the input range.

## sinc3_flow: the kit's routing tracks

The flow first replaced three of the kit's platform files: make_tracks.tcl, fastroute.tcl (layer adjustment 0.3 in place of 0.05) and the fill list (no decap cells). With the kit's files for all three, the flow routed with no violation and the same slacks to 0.03 ns, but detailed routing took 371 CPU-seconds against 121. The kit's make_tracks.tcl gives each layer the pitch of the other direction, 0.42 um across the vertical Metal2 and Metal4, whose pitch in the kit's LEF and the cells' pin pitch are 0.48 um, and 0.48 um across the horizontal layers, whose LEF pitch is 0.42 um. The flow now takes the kit's fastroute.tcl and fill list, and its own make_tracks.tcl sets the LEF's pitches on every layer. That run routed with no violation in 126 CPU-seconds of detailed routing, with 1,244 cells, and the slacks of the earlier build to 0.01 ns.

## noise: terms that cancelled

The first noise estimate referred OTA1's output noise to its input through the gain of the 0 V source in series with the gate. The pair's gate capacitance sits behind that source, so the gain, (Ci1 + Cs1 + Cx) / Ci1 = 1.56 at tt, leaves it out, while OTA1's own sources see the noise gain 1 / divider = 1.81. The in-band term read 8.35 uVrms at tt against 7.15 uVrms (14 to 22% high over the four corners). The folded term took the lowest white density of the sweep (25.6 nV/rtHz at tt) over a one-pole bandwidth, but OTA1's density at the summing node rises towards the 3.6 MHz closed-loop bandwidth and falls only about as 1/f above 100 MHz, and that term read 5.4 against 6.9 uVrms. The two errors cancelled in the total (13.3 against 13.1 uVrms from the summing node at tt, 15.1 against 14.1 at ff_hot).

The noise bench now drives an ac current into OTA1's first-stage outputs and reads the divider from its output to its summing node at every frequency, and each device of the pair adds 0.94 to 1.01 pF there over the corners (extracted; 0.99 pF at tt from the schematic too). The output density of OTA1's own sources times that divider gives the in-band term, through the b / f + c law fitted from 30 Hz to 10 kHz, and the folded term, as its part above half the clock rate over the OSR, with the sweep carried to 1 GHz. The switches, references and bias are left out of OTA1's sources, since in the held p2 state they make the kT/C of Cs1 and rule the summing node above about 30 MHz. A second .noise of the summing node itself gives the same two terms for the project rows noise_summing_inband and noise_summing_total.

With that single divider the folded term read 3 to 8% above the summing node's (6.89 against 6.53 uVrms at tt, 7.92 against 7.34 at ff_hot), because above about 30 MHz the second-stage sources reach the summing node through the Miller capacitors and the pair's gate-drain capacitance as well as through Ci1, which a current into the first-stage outputs does not share. In an exploratory run at tt, with the bench extended by a probe of the voltage across Cs1, that voltage, filtered by the resistance of the switches, folded 5.90 uVrms.

The bench now drives a second ac current into OTA1's outputs and writes that divider as well. The post reads from the extracted netlist which devices have a drain or source (a terminal, for capacitors and resistors) on an output, and refers their sources through the second divider and every other OTA1 source through the first. The second divider is not a ratio of capacitors: it rises from 0.42 at 10 kHz to 0.54 at 1 MHz at tt, since the first-stage outputs follow the outputs through the pair's gate-drain capacitance as the second stage's gain falls. With the split the folded term reads 6.63 against 6.53 uVrms at tt, 0.2 to 2.7% above the summing node's over the four corners (`signoff sim` of the noise bench at each corner, OTA1 and caps1 extracted), and the in-band term agrees to 0.002%.

## model: where the SNDR band starts

The sndr row's 65536-clock record has 3.9 Hz bins, and the Hann window's dc main lobe covers bins 0 and 1, so its band runs from 7.8 Hz to 1 kHz while the noise estimate's runs from 1 Hz. model_tone therefore also runs the same -6 dBFS tone (bin 216 of 524,288, 105.5 Hz) and counts its noise from the third bin, 0.98 Hz. Over that record, 11.5 to 13.2% of the in-band noise and distortion lies under 7.8 Hz, mostly OTA1's flicker noise, and the SNDR from 0.98 Hz reads 0.53 to 0.61 dB under the same record's from 7.8 Hz. A Blackman-Harris window of 7 terms would need 2,097,152 clocks for the same start, and a record of 262,144 clocks with Hann starts at 1.95 Hz.

## ota loop benches: the sampling phase

ota1_loop and ota2_loop held each OTA in p2 only. They now solve the same bench a second time with the netlist parsed again at sampling = 1 (ngspice's alterparam and reset), which holds p1 and p1d high and p2, p2d and selp low, and write the p1 files beside the p2 files. Two failures were met on the way. The first p1 operating point of ota1_loop put x1 at 1.96 V, because ngspice expands a brace expression inside a B-source as text without enclosing parentheses, so `{1 - sampling}*0.55` became 1 - (1)*0.55 and the hold of the c1 plates pulled 38 mA. The expression now carries its own parentheses. In ota2_loop the comparator's balanced inputs left its latch at the metastable balance in p1 (outputs 0.000 of vddd apart), and a nodeset did not move it. Its outa is now held low in p1 through 1e15 H, where a decision leaves it, and the post refuses a p1 point whose comparator is not decided, a p2 point whose comparator is not precharged, and any point whose p1 and p2 levels are not those of its phase. The p2 data files match those of the earlier benches to 1e-5 at ff_hot, so the p2 figures keep their values.

The p1 runs raise the Newton iterations of a loop bench at ff_hot from 770 to 2,130 for OTA1 (extracted) and from 825 to 2,435 for OTA2, and the small-signal points from 905 to 1,810 (`rusage totiter` after each phase, the signoff deck run by hand). Of OTA2's iterations, its p2 part takes 1,060 where the earlier bench took 825, with the comparator's hold and the phase sources added.

## ota1: phase margin in the sampling phase

In p1 OTA1 holds x1 through Ci1 alone while sw2 samples x1 onto c1. Cs1 is off the summing node, so the feedback factor is 0.72 to 0.77 against 0.52 to 0.55 in p2, and the crossover is 32 to 45% higher (the four corners and the seven crossings). OTA2 is held through Ci2 alone into the decided comparator in the same way. The phase margins below are from ota1_loop (extracted OTA1) and ota2_loop at the four corners and at ff_hot_lv (ff, 1.08 V, 85 C), the lowest of the seven crossings of `make crossings` for every margin.

| run | OTA1 p2 | OTA1 p1 | OTA2 p2 | OTA2 p1 |
|---|---|---|---|---|
| tt | 71.9 | 68.9 | 71.6 | 73.4 |
| ss_cold | 83.8 | 83.3 | 82.4 | 87.6 |
| ss_hot | 71.2 | 67.8 | 70.4 | 72.2 |
| ff_hot | 63.1 | 58.0 | 63.1 | 61.9 |
| ff_hot_lv | 63.3 | 57.8 | 63.1 | 61.7 |

Every margin holds the 55 deg rows, and the common-mode margins in p1 are 79.0 deg and more. OTA1 misses the design target of 60 deg in p1 at ff_hot and ff_hot_lv. The schematic OTA1 gives 61.4 and 61.2 deg there, so the drawn cell's parasitics cost about 3.4 deg.

Copies of the tree were run with the nulling resistors lengthened (each rppd segment of the joined extracted netlist and the schematic's resistor by the same factor) and with Cc doubled to 4 pF (four more 0.5 pF units a side, so OTA2 would take two and keep k = 1/4). The settle time is the worst of ota1_step at tt, ss_cold, ss_hot, ff_hot and ff_hot_lv, extracted.

| OTA1 change | p1 margin, extracted, ff_hot and ff_hot_lv (deg) | p1 margin, schematic, same (deg) | p2 margin, extracted, ff_hot (deg) | settle time, worst (us) |
|---|---|---|---|---|
| none, rppd 2 um by 150 um a side | 58.0, 57.8 | 61.4, 61.2 | 63.1 | 0.72 at ss_hot |
| resistor +5%, 157.5 um | 59.8, 59.6 | 63.3, 63.1 | 64.5 | 0.72 at ss_hot |
| resistor +10%, 165 um | 61.6, 61.4 | 65.2, 65.0 | 65.9 | 0.71 at ss_hot |
| resistor +17%, 175 um | 63.9, 63.7 | 67.7, 67.5 | 67.7 | 0.69 at ss_cold |
| resistor +33%, 200 um | 69.4, 69.2 | 73.4, 73.2 | 72.1 | 0.74 at ss_cold |
| resistor +67%, 250 um | 78.7, 78.5 | 83.0, 82.8 | 80.4 | 0.82 at ss_cold |
| resistor +100%, 300 um | 84.5, 84.5 | 88.0, 88.1 | 87.3 | 0.89 at ss_cold |
| Cc 4 pF | 74.6, 74.3 | 77.4, 77.1 | 77.4 | 1.02 at ss_cold |

Doubling Cc halves the GBW (3.0 MHz at ff_hot) and the settling row is missed at ss_cold, so Cc stays at 2 pF. A longer resistor lowers the overshoot at every corner, but from +33% on the zero comes close enough to the crossover that the recovery after the slew grows at the slow corners (0.28 us at ss_cold without the change, 0.49 us at +67%, 0.59 us at +100%), which is the slow doublet. Settle times to 0.1% jump as a ringing lobe enters or leaves the band (at tt 0.59, 0.58, 0.51, 0.53 and 0.59 us from no change to +33%), so small differences between rows are not a trend.

The resistor +10% (about 21.5 kohm in place of 19.5 kohm) reaches 60 deg in p1 with 1.4 deg to spare at ff_hot and the worst crossing, extracted, and leaves the worst settle time at 0.71 us. With it ota1_loop gives p1 margins of 73.1 deg at tt, 87.6 at ss_cold and 72.1 at ss_hot (extracted), and OTA2 with its own resistor 10% longer (0.5 um by 165 um) gives 65.7 and 65.5 deg at ff_hot and ff_hot_lv in p1. The change is not made in this build. A 10% longer segment does not fit the drawn cell as it is, because each resistor's outer end would move from 79.1 um to about 86.6 um from the cell's centre, past the output trunks at 84 um and the cell's edge at 84.3 um. Segments 1.8 um wide in the same two rows would give about the same resistance inside the drawn area, but the width change was not simulated. The resistors of OTA1 and OTA2 are therefore changed with OTA1's redraw, followed by a new extraction and the loop and settling rows.

## Layout: comparator and bias

The first drawing of the bias failed the kit's metal1 area rule at the unwired gate pads of its single-finger switches. Asking the generator for one pad only (topc or botc off) shifts the device by 0.19 um from the centre that the script wires to, which opened six nets at LVS, so the lone pads are widened to 0.62 um instead. The mirror bench first printed errors near 200%, because its sense sources carry the copies' currents with a negative sign; it now takes magnitudes. The mirror error comes from the pmos mirrors' drains, about 0.6 V further from vdd than the diode's at tt, and the schematic and the extracted cell give the same figure (3.14% at tt, `signoff sim --schematic` and `signoff run` of the bias configuration on commit e91abb2).

The comparator's first script named the input pair's fingers as the latch pmos were named, so the pair's wires were drawn from the pmos positions, and LVS found inp shorted to inn. Its gate helper then took the second finger of single-finger devices on the right side, which left the gates of rb and rdb open. The series nodes of the nand2 and a21oi stacks, wired to nothing, failed the metal2 area rule until their columns were widened.

The first LVS-clean comparator decided 1 at every clock of the ±2 mV ramp at tt. A ±8 mV and a ±40 mV ramp on the same extraction put its trip near -5 mV. Every track ran the cell's full width, so outa carried 18.9 fF against 24.9 fF on outb; clk ran beside dib only (4.2 fF); and the one metal4 link between the two vdd straps ran beside outb's metal4 (3.0 fF to vdd against 1.4 fF on outa). Tracks now reach only their own vias, the a and b logic nets share heights each on its own side, clk runs between outa and outb, and vdd is linked at both ends, which left outa and outb within 0.3 fF and the trip near -2 mV. The rest came from the inner nodes. Adding 0.22 fF to dib alone moved the trip by about -2 mV (±8 mV ramp at tt), so each metal4 pair now spans the same heights on both sides, unwired pads on single fingers are widened sideways instead of towards the tracks, and dib's lower track runs as far as dia's. The extracted cell then reads +0.25 to +0.5 mV at the four corners, against 0 mV for the schematic at tt, ss_cold and ss_hot.

The row's ramp runs ±2 mV in 0.5 mV steps over 18 clocks, about 21,000 Newton iterations a corner, where the models configuration's ramp takes 34 clocks at 0.25 mV. At ff_hot the schematic's decisions turn back and forth over 2.5 mV on the rising ramp, and the measurement refuses it, as the undecided band of that corner is known to do; the extracted cell reads a band of 0.5 mV there. The limit of 1.5 mV is the largest trip that the short ramp reads with settled decisions on both sides, so a drawing that is worse leaves the row unmeasured and fails.

## Layout: OTA1 and OTA2

OTA1 and OTA2 are drawn by layout/ota.tcl with k = 1 and k = 1/4. The faults below were met while the script was made general and the cells were redrawn. Each was found by the sign-off's DRC or LVS of the cell or by the extraction, and each was fixed in the script.

| fault | cause | fix |
|---|---|---|
| LVS found varicaps and every port shorted to the substrate | the switches' and the cmfb control's widths were scaled with k, but the generator's w is the width of one finger, so 4 um fingers overlapped the neighbouring rows | finger widths stay those of OTA1 and only the finger counts scale |
| LVS found four resistors and open nets | the outer contact of each segment was placed 0.48 um inside the head | the contact sits 0.24 um past the body, as the generator draws it |
| LVS found half the width in the pair and the loads | the common-centroid order held n/2 units of two fingers for n fingers a device | n units |
| NW.b1, NBL.d and LU.a in OTA2 | the vdd well was sized from the second-stage sources alone, and OTA2's p switches lie outside them | the well covers the p switches too |
| M1.d in OTA2 | a single-finger switch has a gate contact on its unused side with too little Metal1; the generator's topc and botc switch the diffusion contacts, not the gate's, and setting them broke every switch | a short Metal1 strap on the unused contact |
| OTA2's pair has no source at its ends | with two fingers a device in ABBA order the end columns are the drains of one device, so a dummy finger in the row would join a drain to the tail | the dummies are devices of their own, 0.4 um beside the row, with every terminal on the tail |
| M1.b and M2.b at the dummies | with two dummy fingers a side, one tie a finger left a notch between a tie and the next gate contact | one tie from the outer column over every dummy of that side |
| M2.b in OTA2 | the via stack that takes inp to the lane sat 0.2 um from an n finger's unused top gate pad | inp and inn lines 11.0 um from the pair's centre in place of 10.75 um |
| inner net labels on via3 | a label over a tab's via takes the via's layer | labels between two vias of their track |

The nulling resistors are 10% longer (165 um), which does not fit two segments between the centre and the output trunks, so OTA1's resistor is drawn as four 41.25 um segments and OTA2's as ten 16.5 um segments. Each added pair of contact heads adds the head resistance of the kit's rppd model to the extracted netlist; this was not measured apart from the loop figures below.

The repairs of the redraw were checked on the extracted cells. vctl now lies two quiet tracks (vcmn and tail) from ph2, and the extraction gives 0.24 fF from vctl to ph2 and 0.64 fF to ph1 in OTA1 (6.7 fF to ph2 before). The summing nodes leave the bottom edge on Metal4 between vss shields, and no output net couples to inp or inn in either extraction. An n+ ring on the tail now surrounds the pair inside its well and a vss p+ ring surrounds the well, so no p+ of the pair lies more than about 10 um (half its 20 um finger) from a well tie. The loop figures come from `signoff sim signoff/olive_loop.toml ota1_loop` and `ota1_step` on the finger-joined extracted OTA1 (make extracted).

| figure, OTA1 extracted | before | after |
|---|---|---|
| p1 phase margin, ff_hot (deg) | 58.0 | 61.8 |
| p2 phase margin, ff_hot (deg) | 63.1 | 66.0 |
| p1 phase margin, tt, ss_cold, ss_hot (deg) | 68.9, 83.3, 67.8 | 73.4, 87.9, 72.3 |
| ota1_settle, ss_hot (us) | 0.72 | 0.72 |

## Layout: capacitor arrays and switches

caps1 was redrawn so that each column of the array holds one side's units, four columns a side in the order p n n p n p p n, with Cs1 in the middle row of each column. The four kinds of unit share one centroid, and a top-plate strap over its column passes only over plates of its own side. The top-plate and bottom-plate buses now have a vss lane between the p and n buses, and a substrate tap ring under the vss frame ties the substrate to vss, so the extraction has no untied substrate node. In the extracted array (`signoff run -j 1 signoff/caps1.toml`) the coupling between the summing nodes fell from 49 fF to 6.6 fF, the Cs1 top plates' from tp to tn is 3.9 fF, and the whole p-to-n coupling in p2 fell from 79 fF to 13.2 fF. The ratio error rose from 0.003 to 0.004% to 0.067 to 0.081%, which is still well inside the 0.5% row. The bottom plates of the two sides now meet in the column gaps between a p and an n column, which gives 16.3 fF from bp to on and 16.8 fF from bn to op. Both nets are driven in every phase, so this coupling was left in place.

caps2 came out of its first extraction with an and vss shorted. The script placed the outer vss shield from a bus counter that the top-plate buses had reset by then, so the shield lay on the an bus. The shields are now placed from the outer bus of each group. The same first drawing had 52 TopMetal1 notch errors, because the tabs from the dummy top plates to the frame were narrower than the plates. The tabs are now full width, with the frame's corners filled. The schematic's bottom-plate parasitic estimates were ideal elements that LVS refuses, so they were taken out of caps2, whose extraction now carries them.

In the first sw1 drawing every net was shorted to refp. Each device is drawn at the origin and moved out with a selection of the whole area, and that selection also took the wiring already drawn. All devices are now placed before any wire is drawn. The unused gate contact above each single-finger switch is smaller than the Metal1 area rule (0.087 against 0.09 um2). Dropping it with the generator's topc 0 changed the devices so that LVS found every diffusion open and the on-resistance bench read about 4,000 kohm. The contacts were kept and padded upwards with Metal1 instead.

## model-runs: an overload case that came to rest

`make model-runs` on commit c8bfc08, the first with every analog cell extracted, gave the model of the overload case x1 and x2 peaks of 0.300 and 0.075 V against the transistors' 0.599 and 1.131 V, and no clock out of range, where the earlier build's model had followed the transistors into overload. At exactly 1.0 FS the loop can rest: with v = +1 every clock x1 keeps its value and x2 gains c1 x1 - a2, which is zero at x1 = 1 reference unit. The transistors decided +1 on the tie at zero that rst leaves, then -1 on x2 = -0.25 units, then -1 again on x2 = -0.46 mV, and x1 went on to 2 units while x2 ramped up. The model decided the first tie by its comparator offset, now -0.375 mV where the earlier build's bench gave 0 mV, as -1, and after one more clock it rested at x1 = 1 unit. The recovery run's model now takes the transistors' first decision, as model_states does, and gave peaks of 0.599 and 1.135 V, 12 clocks back in range and 16 until the mean stays right, against 12 and 17 for the transistors.

