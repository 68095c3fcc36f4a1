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
* a long pmos charges the mim load slowly, so only the falling edge of p1d and p2d is delayed
xslow1p slow1 p1 vdd vdd sg13_lv_pmos w=1.12u l=0.5u ng=1 $ about the drive of the three series 1.12 um pmos of a kit nor3
xslow1n slow1 p1 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 $ about two nor3 pull-downs, so p1d rises within a few ns
xslow2p slow2 p2 vdd vdd sg13_lv_pmos w=1.12u l=0.5u ng=1 $ as slow1
xslow2n slow2 p2 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 $ as slow1
xcslow1 slow1 vss cap_cmim w=19.3u l=19.3u $ 0.56 pF, p1d falls 5 ns after p1 at ff, 85 C, 1.32 V
xcslow2 slow2 vss cap_cmim w=19.3u l=19.3u $ as slow1
xp1d p1d slow1 vdd vss sg13g2_inv_1
xp2d p2d slow2 vdd vss sg13g2_inv_1
xp1db p1db p1d vdd vss sg13g2_inv_1
xp2db p2db p2d vdd vss sg13g2_inv_1

* dac select
xselp selp p2db vb vdd vss sg13g2_nor2_1
xseln seln p2db v vdd vss sg13g2_nor2_1

* bitstream latch, transparent while ck is low and closed at the rising clk edge
* v is settled from the decision in p1 until the next p1 starts, after p2d has fallen
xbsnn vb ckb bsn vss sg13_lv_nmos w=0.42u l=0.13u ng=1 $ minimum pass gate, the feedback is off while it writes
xbsnp vb ck bsn vdd sg13_lv_pmos w=0.42u l=0.13u ng=1 $ minimum pass gate
xbs bs bsn vdd vss sg13g2_inv_1
xbsfp bsfp bs vdd vdd sg13_lv_pmos w=0.42u l=0.13u ng=1 $ minimum clocked feedback, as in the kit latches
xbsfpc bsn ckb bsfp vdd sg13_lv_pmos w=0.42u l=0.13u ng=1 $ as bsfp
xbsfnc bsn ck bsfn vss sg13_lv_nmos w=0.42u l=0.13u ng=1 $ as bsfp
xbsfn bsfn bs vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 $ as bsfp

* enable synchroniser and reset count
* the first flip-flop raises ens at the first clock edge after en, the second ends rst at the next edge
* the count has its own clock buffers, because ck stops while ens is low
xclkn clkn clk vdd vss sg13g2_inv_1
xclkp clkp clkn vdd vss sg13g2_inv_1
xenb enb en vdd vss sg13g2_inv_1
xsync ens vdd clkn clkp en enb vdd vss clkgen_flop
xcount rstb ens clkn clkp en enb vdd vss clkgen_flop
xensb ensb ens vdd vss sg13g2_inv_1
xrst rst rstb vdd vss sg13g2_inv_1
* estimated wire loads of the nets inside the clock generator; the phases, rst and rstb carry theirs in the modulator
* the flip-flops and the phase gates sit in one row of kit cells about 40 um long
xwckb ckb vss cparasitic c=2f $ nor2 output to the p1 gate and the ck inverter, a few um of metal1
xwck ck vss cparasitic c=2f $ inverter output to the p2 gate, as ckb
xwclkn clkn vss cparasitic c=3f $ runs the row to both flip-flops
xwclkp clkp vss cparasitic c=3f $ as clkn
xwenb enb vss cparasitic c=3f $ as clkn
xwbsn bsn vss cparasitic c=1f $ local to the bs latch
.ends clkgen

* static flip-flop on the rising clock, cleared while en is low
.subckt clkgen_flop q d clkn clkp en enb vdd vss

* master, open while clk is low
xmn d clkn m vss sg13_lv_nmos w=0.42u l=0.13u ng=1 $ pass gates and feedback at the kit flip-flop's sizes
xmp d clkp m vdd sg13_lv_pmos w=0.42u l=0.13u ng=1 $ as xmn
xmb mb m en vdd vss sg13g2_nand2_1
xmfp mfp mb vdd vdd sg13_lv_pmos w=0.42u l=0.13u ng=1 $ as xmn
xmfpc m clkn mfp vdd sg13_lv_pmos w=0.42u l=0.13u ng=1 $ as xmn
xmfnc m clkp mfn vss sg13_lv_nmos w=0.42u l=0.13u ng=1 $ as xmn
xmfn mfn mb vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 $ as xmn

* slave, open while clk is high
xsn mb clkp s vss sg13_lv_nmos w=0.42u l=0.13u ng=1 $ as the master
xsp mb clkn s vdd sg13_lv_pmos w=0.42u l=0.13u ng=1 $ as the master
xq q s enb vdd vss sg13g2_nor2_1
xsfp sfp q vdd vdd sg13_lv_pmos w=0.42u l=0.13u ng=1 $ as the master
xsfpc s clkp sfp vdd sg13_lv_pmos w=0.42u l=0.13u ng=1 $ as the master
xsfnc s clkn sfn vss sg13_lv_nmos w=0.42u l=0.13u ng=1 $ as the master
xsfn sfn q vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 $ as the master
* estimated wire loads of the held nodes, local to one flip-flop about 10 um wide
xwm m vss cparasitic c=1f $ master node, pass gates, nand input and feedback within the cell
xwmb mb vss cparasitic c=1f $ as m
xws s vss cparasitic c=1f $ slave node, as m
.ends clkgen_flop
