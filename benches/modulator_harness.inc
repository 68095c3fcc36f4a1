* modulator with its bench sources, shared by the modulator decks

* gear integration, as in every bench
* trapezoidal integration took about a fifth fewer newton iterations, but its ringing on the latches' small
* nodes flipped a held flip-flop in one short step, and the loop was reset again
* trtol 14 against the default of 7 takes about a seventh fewer newton iterations a clock. At 20, before the
* clock generator carried wire loads on its inner nodes, every run at tt reset the loop again when the step
* before a phase edge grew to 2 ns
.option method=gear trtol=14
.param period=3.90625u
.param enable_time={2.7*period}

* supplies, ramped up from zero in 1 us
vdd vdd_source 0 pwl(0 0 1u {vdd})
rdd vdd_source vdd 0.5
vddd vddd_source 0 pwl(0 0 1u {vddd})
rddd vddd_source vddd 0.5

* references and common modes through 1 kohm
vcm_source vcm_drive 0 0.3
rcm vcm_drive vcm 1k
vcmo_source vcmo_drive 0 0.55
rcmo vcmo_drive vcmo 1k
vrefp_source refp_drive 0 0.45
rrefp refp_drive refp 1k
vrefn_source refn_drive 0 0.15
rrefn refn_drive refn 1k

* differential input, from the deck's vin_drive, split about vcm
einp inp_drive 0 vol='0.3 + v(vin_drive)/2'
einn inn_drive 0 vol='0.3 - v(vin_drive)/2'
rinp inp_drive inp 1k
rinn inn_drive inn 1k

* 1 uA drawn out of the bias pin
iibias ibias_drive 0 1u
ribias ibias ibias_drive 1k

* clock and enable through 100 ohm with 2 ns edges
* each edge is drawn as eight straight pieces, so that every 0.25 ns is a breakpoint and the time step
* stays short across the edge, and a breakpoint 10 ns ahead of each edge shortens the step that reaches it
* from the decks' 100 ns cap. Neither stops the NaN aborts early in a clock edge, which olive/transient.py
* restarts, but both make them rarer. Over 25 clocks of dc_pos with gear, plain 2 ns ramps failed three
* times in a row at one edge at tt, and without the early breakpoint the second clock edge after en failed
* at ss_cold.
vclk_source clk_drive 0 pwl(0 0 0.25n {1*vddd/8} 0.5n {2*vddd/8} 0.75n {3*vddd/8} 1n {4*vddd/8} 1.25n {5*vddd/8} 1.5n {6*vddd/8} 1.75n {7*vddd/8} 2n {8*vddd/8} {period/2-10n} {vddd} {period/2} {vddd} {period/2+0.25n} {(8-1)*vddd/8} {period/2+0.5n} {(8-2)*vddd/8} {period/2+0.75n} {(8-3)*vddd/8} {period/2+1n} {(8-4)*vddd/8} {period/2+1.25n} {(8-5)*vddd/8} {period/2+1.5n} {(8-6)*vddd/8} {period/2+1.75n} {(8-7)*vddd/8} {period/2+2n} {(8-8)*vddd/8} {period-10n} 0 {period} 0) r=0
rclk clk_drive clk 100
ven_source en_drive 0 pwl(0 0 {enable_time-10n} 0 {enable_time} 0 {enable_time+0.25n} {1*vddd/8} {enable_time+0.5n} {2*vddd/8} {enable_time+0.75n} {3*vddd/8} {enable_time+1n} {4*vddd/8} {enable_time+1.25n} {5*vddd/8} {enable_time+1.5n} {6*vddd/8} {enable_time+1.75n} {7*vddd/8} {enable_time+2n} {8*vddd/8})
ren en_drive en 100

* bitstream load, one kit inverter in place of the decimator's input flip-flop
* its gates are 1.86 um wide against the 0.84 um of the flip-flop's d pin, and the runs carry 30 fewer mosfets
xload bs_load bs vddd 0 sg13g2_inv_1

xmod inp inn refp refn vcm vcmo ibias clk en bs vdd vddd 0 modulator
