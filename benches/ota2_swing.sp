ota2 driven into its output limits through the c1 and a2 capacitors and the sw2 switches

* supplies
vdd vdd_source 0 {vdd}
rdd vdd_source vdd 0.5
vddd vddd_source 0 {vddd}
rddd vddd_source vddd 0.5

* common modes and references through 1 kohm
vcm_source vcm_drive 0 0.3
rcm vcm_drive vcm 1k
vcmo_source vcmo_drive 0 0.55
rcmo vcmo_drive vcmo 1k
vrefp_source refp_drive 0 0.45
rrefp refp_drive refp 1k
vrefn_source refn_drive 0 0.15
rrefn refn_drive refn 1k

* bias, 1 uA drawn out of ibias
iibias ibias_drive 0 1u
ribias ibias ibias_drive 1k
xbias ibias vbp vbn vcmn ens ensb vdd 0 bias

* phases as in ota1_step, rst for six clocks while the cmfb settles
.param period=3.90625u
.param width={period/2-22n}
vens ens_drive 0 {vddd}
rens ens_drive ens 100
vensb ensb_drive 0 0
rensb ensb_drive ensb 100
vp1 p1_drive 0 pulse({vddd} 0 {width} 2n 2n {period-width-4n} {period})
rp1 p1_drive p1 100
vp1d p1d_drive 0 pulse({vddd} 0 {width+5n} 2n 2n {period-width-9n} {period})
rp1d p1d_drive p1d 100
vp1db p1db_drive 0 pulse(0 {vddd} {width+5n} 2n 2n {period-width-9n} {period})
rp1db p1db_drive p1db 100
vp2 p2_drive 0 pulse(0 {vddd} {period/2} 2n 2n {width} {period})
rp2 p2_drive p2 100
vp2d p2d_drive 0 pulse(0 {vddd} {period/2} 2n 2n {width+5n} {period})
rp2d p2d_drive p2d 100
vp2db p2db_drive 0 pulse({vddd} 0 {period/2} 2n 2n {width+5n} {period})
rp2db p2db_drive p2db 100
vrst rst_drive 0 pwl(0 {vddd} {6*period+0.5u} {vddd} {6*period+0.5u+2n} 0)
rrst rst_drive rst 100
vrstb rstb_drive 0 pwl(0 0 {6*period+0.5u} 0 {6*period+0.5u+2n} {vddd})
rrstb rstb_drive rstb 100

* drive direction, up on clocks 0 to 6, down on 7 to 15 and up again from 16 to 29
* each clock samples x1 of +-0.6 V through c1 and adds the opposite reference through a2, so x2 moves by
* 0.225 V a clock until it limits. The first clock of each direction starts from a settled, unlimited output
* and gives the slew rate, the last clocks of each run hold the output at its limit.
* x1 changes in mid p2 and the direction in mid p1, where neither is connected
vdirection direction 0 pwl(0 1 {7.25*period} 1 {7.25*period+2n} 0 {16.25*period} 0 {16.25*period+2n} 1)
vdrive drive 0 pwl(0 0.6 {6.75*period} 0.6 {6.75*period+2n} -0.6 {15.75*period} -0.6 {15.75*period+2n} 0.6)
ex1p x1p_drive 0 vol='0.55 + v(drive)/2'
ex1n x1n_drive 0 vol='0.55 - v(drive)/2'
rx1p x1p_drive x1p 1k
rx1n x1n_drive x1n 1k
bseln seln_drive 0 v = v(p2d_drive)*v(direction)
rseln seln_drive seln 100
bselp selp_drive 0 v = v(p2d_drive)*(1 - v(direction))
rselp selp_drive selp 100

* second integrator
xsw2 x1p x1n refp refn vcm ap2 dp2 tp2 gp2 x2p an2 dn2 tn2 gn2 x2n p1 p1d p1db p2 p2d p2db selp seln rst rstb vdd 0 sw2
xcaps2 ap2 dp2 tp2 gp2 x2p an2 dn2 tn2 gn2 x2n 0 caps2
xota2 gn2 gp2 x2p x2n vbp vbn vcmn vcmo p1d p1db p2d p2db vdd 0 ota2

* next stage, the comparator clocked as in the modulator
xcmp x2p x2n p1 rst v vb vddd 0 cmp

* the cmfb control node touches only capacitors and gates, so the operating point starts it near vcmn
.ic v(xota2.vctl)=0.25

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
optran 1 1 1 0 1u 0
save x2p x2n p2 rst direction vddd
* a 20 ns step cap moved the slew rates by under 0.5% and the limits by under 0.1 mV against 5 ns,
* with half the newton iterations
tran 1n 117.18u 23.39u 20n
let out_diff = v(x2p) - v(x2n)
let out_cm = (v(x2p) + v(x2n))/2
let p2_level = v(p2)/v(vddd)
let rst_level = v(rst)/v(vddd)
let direction_level = v(direction)
wrdata swing.txt out_diff out_cm p2_level rst_level direction_level
.endc
.end
