# Olive-Loop design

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

## Layout

OTA1 with its CMFB and the first-integrator array caps1 are drawn in Magic, each by one Tcl script in `layout/` that places the kit's device generators and draws straight wires (`make layout` writes the `.mag` files, which are committed). Every bench of the models configuration simulates both cells from their extracted netlists (capacitance only), and the estimated wire loads inside them are gone. Those on the nets between cells stay in `cells/modulator.sp`.

The extraction writes every finger of OTA1 as its own device, and `make extracted` joins the fingers of each device again into `build/extracted/ota1_fingers.spice`. That joined netlist is the canonical OTA1 of the models configuration, and every modulator, loop, step and noise bench simulates it. The ota1 configuration simulates signoff's own finger-by-finger extraction for its gain row. The two are not identical, because the kit's overlap capacitance depends on the finger count: ota1_loop at tt read 3.10 MHz of loop crossover, 6.45 MHz of GBW and 71.9 degrees on the joined netlist, and 3.06 MHz, 6.44 MHz and 71.2 degrees finger by finger.

| cell | arrangement | area |
|---|---|---|
| ota1 | rows from the bottom: Miller units, nulling resistors (two straight 75 um rppd segments each), NMOS loads and second stage, input pair, PMOS tail and sources, CMFB switches, CMFB capacitors. The pair is an ABBA-ABBA row of two-finger units with a dummy finger at each end tied to tail, the loads repeat the pattern with dummies on vss, the CMFB mirror sits beside the tail, and the n half mirrors the p half | 16,010 um2 |
| caps1 | 4 rows of 6 units of 0.5 pF (`C D A B C D` over `D C B A D C`, A and B Cs1, C and D Ci1), so every capacitor's centroid is the array's centre, inside a ring of 24 dummies with both plates on vss. Top plates run on TopMetal2 and TopMetal1, bottom plates on Metal5 and Metal4, and the two never cross | 31,813 um2 |

Every port and every internal net that a bench probes (tail, d1p, d1n, ncm, vctl, czp, czn, sap, san, sbp, sbn) is labelled in the top cell, so that the benches reach them by name on the extracted netlist. `tests/test_probes.py` checks this against the `.mag` files. `make plots` draws the two pictures below from the `.mag` files.

![OTA1 layout](ota1_layout.png)

![caps1 layout](caps1_layout.png)

## Ports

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
