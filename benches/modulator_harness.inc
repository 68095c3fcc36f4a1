* modulator with its bench sources, shared by the modulator decks

* trapezoidal integration for the modulator runs alone
* a truncation-error allowance of 15 against ngspice's 7 moved x1 by 24 uV and x2 by 55 uV at most over 16 clocks at tt
.option method=trap trtol=15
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
* each edge is drawn as two straight pieces, whose middle breakpoint keeps the step short across the edge, and a
* breakpoint 10 ns ahead of each edge shortens the step that reaches it from the decks' 400 ns cap. Over 13 clocks
* at tt, two pieces took 11% fewer newton iterations than a plain ramp and 5% fewer than eight pieces. NaN aborts
* early in a clock edge still occur, and olive/transient.py restarts them.
vclk_source clk_drive 0 pwl(0 0 1n {vddd/2} 2n {vddd} {period/2-10n} {vddd} {period/2} {vddd} {period/2+1n} {vddd/2} {period/2+2n} 0 {period-10n} 0 {period} 0) r=0
rclk clk_drive clk 100
ven_source en_drive 0 pwl(0 0 {enable_time-10n} 0 {enable_time} 0 {enable_time+1n} {vddd/2} {enable_time+2n} {vddd})
ren en_drive en 100

* bitstream load, one kit inverter in place of the decimator's input flip-flop
* its gates are 1.86 um wide against the 0.84 um of the flip-flop's d pin, and the runs carry 30 fewer mosfets
xload bs_load bs vddd 0 sg13g2_inv_1

xmod inp inn refp refn vcm vcmo ibias clk en bs vdd vddd 0 modulator
