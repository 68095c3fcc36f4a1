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
| modulator | top cell with estimated wire loads between the cells (cparasitic) | 213 in all |

While en is low, every latch is reset, p1 is held and the bias is off. The first clock edge after en raises ens and starts the bias, and rst ties the summing nodes to vcm and shorts each OTA's outputs until the second edge. The reset length was chosen from the start-up rows: with one clock the OTAs are not yet biased when the summing nodes are released, and at both slow corners they rose above 1 V with the tail at vdd, while two clocks and more held both rows at every corner (Design failures, "clkgen: the reset length"). The earlier counter of the project's own, let rst rise again in two runs through a numerical flip of a latch in one time step, and clkgen_reset now runs the clock generator 42 clocks past the count at every corner to catch such a flip.

## Layout

Every analog cell is drawn in Magic by one Tcl script in `layout/` that places the kit's device generators and draws straight wires (`make layout` writes the `.mag` files, which are committed). OTA1 and OTA2 come from one script, `layout/ota.tcl`, which `layout/ota1.tcl` and `layout/ota2.tcl` call with k = 1 and k = 1/4: finger counts, Miller and CMFB capacitor units scale by k, every finger width and length is kept, and the nulling resistor keeps its length at k times the width. caps1 and caps2 come in the same way from `layout/caps.tcl`, which `layout/caps1.tcl` and `layout/caps2.tcl` call with their unit size, array, tracks, buses and ports. The painting primitives (boxes, wires, vias and taps) that the transistor cells' scripts share are in `layout/draw.tcl`, and the device procs of the two switch networks in `layout/sw.tcl`; `make layout` gave the same `.mag` files before and after they were moved out, apart from their timestamps and the generator named in caps1 and caps2. Every bench of the models configuration simulates all eight analog cells from their extracted netlists (capacitance only), and the estimated loads inside them are gone. Those on the nets between cells stay in `cells/modulator.sp`, and clkgen is simulated from its schematic of kit gates, with estimated wire loads of 1 to 3 fF on its inner clock, enable and bs nodes and on each flip-flop's latch nodes.

The extraction writes every finger as its own device, and `make extracted` joins the fingers of each device of ota1, ota2, bias and cmp again into `build/extracted/CELL_fingers.spice`, leaving out dummies whose terminals are all on one net. Those joined netlists are the cells of the models configuration. Each cell's own configuration simulates signoff's finger-by-finger extraction for its row. The two differ a little, because the kit's overlap capacitance depends on the finger count.

| cell | arrangement | area |
|---|---|---|
| ota1 | rows from the bottom: Miller units, nulling resistors (four 41.25 um rppd segments each), NMOS loads and second stage, input pair, PMOS tail and sources, CMFB switches, CMFB capacitors. The pair is an ABBA-BAAB row of two-finger units with a dummy finger at each end, inside a tail-tied n+ ring and a vss p+ ring. The loads repeat the pattern with two dummies a side. The summing nodes leave the bottom edge between vss shields, vctl lies two quiet tracks from the clocks, and the n half mirrors the p half | 18,777 um2 |
| ota2 | the same floorplan at k = 1/4: a pair of two fingers a device in ABBA order with separate dummy devices on the tail, loads ABBAAB, one Miller unit and ten 16.5 um resistor segments a side | 6,797 um2 |
| caps1 | one side's units to a column, four columns a side in the order p n n p n p p n, with Cs1 in the middle row of each column, so that every capacitor's centroid is the array's centre and a top-plate strap passes only over its own side. A ring of dummies on vss and a substrate tap ring surround it. Top-plate buses leave the north edge and bottom-plate buses the south edge, with a vss lane between the p and n buses | 36,863 um2 |
| caps2 | the c1, a2 and Ci2 units of both sides in the same manner, inside a dummy ring and a tap ring | 14,936 um2 |
| sw1, sw2 | one row of switches with the p side mirrored into the n side, equal drain areas at the summing-node switches and transmission gates drawn as pairs. The nets to the array leave the north edge and the inputs, references, clocks and supply the south edge | 1,250 and 2,139 um2 |
| cmp | input and cross-coupled pairs in ABBA rows of single fingers mirrored about the centre, each latch NMOS under its PMOS, precharge devices outside, and the buffers and SR latch mirrored below | 1,107 um2 |
| bias | the reference diode and both PMOS mirrors in one common-centroid row between vdd dummies, the NMOS diodes with a vss dummy at each end, and the enable switches beside them | 830 um2 |

Every port and every internal net that a bench probes is labelled in the top cell, so that the benches reach them by name on the extracted netlist. `tests/test_probes.py` checks this against the `.mag` files of every cell with a layout key in the models configuration. `make plots` draws the pictures below from the `.mag` files.

![OTA1 layout](ota1_layout.png)

![OTA2 layout](ota2_layout.png)

![caps1 layout](caps1_layout.png)

![caps2 layout](caps2_layout.png)

![sw1 layout](sw1_layout.png)

![sw2 layout](sw2_layout.png)

![comparator layout](cmp_layout.png)

![bias layout](bias_layout.png)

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
