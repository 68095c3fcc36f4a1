.subckt clkgen clk en v vb p1 p1d p1db p2 p2d p2db selp seln rst rstb ens ensb bs vdd vss

* enable gating
* ckb is low while ens is low, which holds p1 high and p2 low
xckb ckb clk ensb vdd vss sg13g2_nor2_1
xck ck ckb vdd vss sg13g2_inv_1

* non-overlapping phases
* each phase waits for the delayed copy of the other, so the gap carries the whole p1d or p2d delay
xp1 p1 ckb p2d vdd vss sg13g2_nor2_1
xp2 p2 ck p1d vdd vss sg13g2_nor2_1

* delayed phases
* the three series pmos of a nor3 charge the mim load slowly, so only the falling edge of p1d and p2d is delayed
xslow1 slow1 p1 p1 p1 vdd vss sg13g2_nor3_1
xslow2 slow2 p2 p2 p2 vdd vss sg13g2_nor3_1
xcslow1 slow1 vss cap_cmim w=19.3u l=19.3u $ 0.56 pF for 3.5 ns at ff, 85 C, 1.32 V
xcslow2 slow2 vss cap_cmim w=19.3u l=19.3u $ 0.56 pF for 3.5 ns at ff, 85 C, 1.32 V
xp1d p1d slow1 vdd vss sg13g2_inv_1
xp2d p2d slow2 vdd vss sg13g2_inv_1
xp1db p1db p1d vdd vss sg13g2_inv_1
xp2db p2db p2d vdd vss sg13g2_inv_1

* dac select
xselp selp p2db vb vdd vss sg13g2_nor2_1
xseln seln p2db v vdd vss sg13g2_nor2_1

* bitstream register, transparent in p2
xbs bs v p2 vdd vss sg13g2_dlhq_1

* enable synchroniser and reset count
* gray count c b a runs 000 001 011 111 110 and holds, so a release of en near a clock edge leaves only a in doubt
xqa qa clk qcb en vdd vss sg13g2_dfrbpq_1
xqb qb clk ens en vdd vss sg13g2_dfrbpq_1
xqc qc clk qb en vdd vss sg13g2_dfrbpq_1
xqcb qcb qc vdd vss sg13g2_inv_1
xens ens qa qb vdd vss sg13g2_or2_1
xensb ensb ens vdd vss sg13g2_inv_1
xrstb rstb qa qc vdd vss sg13g2_nor2b_1
xrst rst rstb vdd vss sg13g2_inv_1
.ends clkgen
