# Design failures

Each entry is a failure met while the design was built, with its cause and the fix. Figures are from schematic runs with `signoff sim` at the corner named.

## clkgen: the 4-clock reset and the 100-MOSFET target cannot both hold

The plan asked for a clock generator under 100 MOSFETs that also synchronises en and holds rst for 4 clocks after enable. A count of 4 clock edges needs three flip-flops, and the kit's smallest resettable flip-flop (sg13g2_dfrbpq_1) has 32 MOSFETs, so the counter alone takes 96. The reset length was kept, because it gives the bias and the CMFB the time that the start-up case of the design review needs. clkgen has 174 MOSFETs, and the flattened modulator 295 (`make count`).

## clkgen: operating point at ss_cold

The operating point of the clock generator with its switch and comparator loads did not converge at ss_cold. Gmin stepping, source stepping and the transient fallback all failed, and more iterations did not help. The benches now give `.nodeset` values for the power-down state of the logic, after which gmin stepping finds a true DC solution.

## cmp: decision stuck at v = 0

The first StrongARM decided the same way for +1 mV and -1 mV. One output drove the a21oi gate of the SR latch and the other the nand2 gate, and their input capacitances differ with the latch state. Two equal sg13g2_buf_1 now stand between the StrongARM and the latch.

## sw1, sw2: transmission gates at mid-rail

With 1 um NMOS and 2 um PMOS, a gate near 0.52 V reached 74 to 119 kohm at ss_cold, because both devices sit near threshold there. 2 um and 8 um bring the worst to 22.8 kohm.

## ota1: nodes held through 1 Tohm

The plan held the capacitor-only nodes of the loop benches through about 1 Tohm. The input pair's gate current (76 pA at tt) and the leakage of the off switches at the CMFB control node turn that into volts of error, and the operating point either failed or came out railed. The benches hold each such node through a 1e15 H inductor instead, which is a short at the operating point and above 6e15 ohm from 1 Hz. The CMFB control node is held at the level where the switched capacitors' charges balance.

## ota1: phase margin, GBW and noise of the first cut

A 7.8 kohm nulling resistor gave 59 degrees at tt, and about 19.5 kohm gives 74.5. A 100 um by 2.5 um input pair gave 5.6 MHz GBW at tt, and 160 um by 1.6 um at the same area gives 6.5 MHz. The in-band noise of OTA1 was 12.5 uVrms at tt, mostly the flicker noise of 18 um2 first-stage loads. 18 um by 4 um loads bring it to 8.5 uVrms, and the second-stage device went to 1 um so that the loads stay saturated at ff_hot.

## ota loop benches: crossover missed at ff_hot

Leakage pulled the low-frequency loop gain below one at ff_hot, so a search for the first crossing from below found none. The crossover search now starts from the peak gain.

## ota1_step: final value taken after p2

The settling measurement took its final value after p2 had ended. The record now stops before p2 falls.

## modulator: ngspice aborts the long transients

Every modulator transient at tt, ss_hot and ff_hot stopped after 30 to 500 us with "timestep too small". With ngspice's debug output the solution is NaN at the failing step, and it comes at the start of a clock edge while every analog node is settled. It remains with other supply impedances, a smaller or larger gmin, rshunt, other tolerances, trapezoidal or first-order integration, KLU, plain resistors and capacitors in place of rppd and cap_cmim, a smooth clock with no breakpoints, buffered phase lines and other loads on bs. It goes away when the transistor clock generator is replaced by ideal phases, and it comes later with a 2 ns or 5 ns step limit, at four to six times the run time. No single device was found. The modulator benches therefore run through `olive/transient.py`, which runs the deck in segments of 4 clocks with an ngspice snapshot at the end of each. When a segment is aborted, it repeats a shorter run from the same snapshot (exact up to the failure), restarts from the new snapshot with a fresh integration history, and steps further back when the failure comes back at the same time. The number of restarts is printed and bounded.
