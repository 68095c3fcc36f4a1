* modulator with its bench sources, shared by the modulator decks
.param period=3.90625u
.param enable_time={2.7*period}

* supplies
vdd vdd_source 0 {vdd}
rdd vdd_source vdd 0.5
vddd vddd_source 0 {vddd}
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
vclk_source clk_drive 0 pulse(0 {vddd} 0 2n 2n {period/2-2n} {period})
rclk clk_drive clk 100
ven_source en_drive 0 pwl(0 0 {enable_time} 0 {enable_time+2n} {vddd})
ren en_drive en 100

* bitstream into a kit flip-flop
xload bs_registered clk bs vddd vddd 0 sg13g2_dfrbpq_1

xmod inp inn refp refn vcm vcmo ibias clk en bs vdd vddd 0 modulator
