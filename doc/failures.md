# Design failures

Each entry is a failure met while the design was built, with its cause and the fix.

## clkgen: the 4-clock reset and the 100-MOSFET target cannot both hold

The plan asked for a clock generator under 100 MOSFETs that also synchronises en and holds rst for 4 clocks after enable. A count of 4 clock edges needs at least three flip-flops, and the kit's smallest resettable flip-flop (sg13g2_dfrbpq_1) has 32 MOSFETs, so the counter alone takes about 100 before the non-overlap generator, the DAC select and the bs latch. The reset length was kept, because it gives the bias and the CMFB the time that the start-up case of the design review needs, and the count is reported in the README instead.
