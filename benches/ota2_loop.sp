ota2 loop gain in its integrator with the comparator, held in the charge-transfer phase and then in the sampling phase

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
rinp vcm_drive inp 1k
rinn vcm_drive inn 1k

* bias, 1 uA drawn out of ibias
iibias ibias_drive 0 1u
ribias ibias ibias_drive 1k
xbias ibias vbp vbn vcmn ens ensb vdd 0 bias

* logic levels each through 100 ohm, held for p2 with the reference switches on selp, or for p1 with sampling = 1
.param sampling = 0
vhigh high 0 {vddd}
vlow low 0 0
vphase1 phase1 0 {sampling*vddd}
vphase2 phase2 0 {(1 - sampling)*vddd}
rens high ens 100
rensb low ensb 100
rp1 phase1 p1 100
rp1d phase1 p1d 100
rp1db phase2 p1db 100
rp2 phase2 p2 100
rp2d phase2 p2d 100
rp2db phase1 p2db 100
rselp phase2 selp 100
rseln low seln 100
rrst low rst 100
rrstb high rstb 100

* first integrator outputs, which sw2 leaves unconnected in p2 and samples onto c1 in p1
rx1p vcmo_drive x1p 1k
rx1n vcmo_drive x1n 1k

* second integrator
xsw2 x1p x1n refp refn vcm ap2 dp2 tp2 gp2 x2p an2 dn2 tn2 gn2 x2n p1 p1d p1db p2 p2d p2db selp seln rst rstb vdd 0 sw2
xcaps2 ap2 dp2 tp2 gp2 x2p an2 dn2 tn2 gn2 x2n 0 caps2

* differential loop by tian's double injection at the ota inputs, a series voltage and then a shunt current
* on each side in antiphase, which needs no replica of the input load
vbreakp ogp gp2 dc 0 ac 0
vbreakn ogn gn2 dc 0 ac 0
ibreakp 0 ogp dc 0 ac 0
ibreakn 0 ogn dc 0 ac 0
vdd_meter vdd vdd_ota 0
xota2 ogn ogp x2p x2n vbp vbn vcmn vcmo p1d p1db p2d p2db vdd_ota 0 ota2

* next stage, the comparator in its p2 reset, or decided in p1
* balanced inputs would leave the latch at its metastable balance, so in p1 outa is held low, where a decision
* leaves it with both input devices in triode, through 1e15 H as the capacitor-only nodes are; in p2 the hold
* sits at the precharge level
xcmp x2p x2n p1 rst v vb vddd 0 cmp
bhold_cmp hold_cmp 0 v = (1 - {sampling})*v(vddd)
lhold_cmp xcmp.outa hold_cmp 1e15

* capacitor-only nodes held without noise
* the input pair draws tens of pA of gate current, which would move a node held through 1 Tohm by volts,
* so each node is held through 1e15 H instead, a short at the operating point and above 6e15 ohm from 1 Hz
* the summing nodes settle at vcm, and the cmfb control node at vcmn plus the output common-mode error,
* which is where the switched capacitors leave it once the ph1 and ph2 charges balance
vhold_cm hold_cm 0 0.3
vhold_cmo hold_cmo 0 0.55
bhold_ctl hold_ctl 0 v = v(vcmn) + (v(x2p) + v(x2n))/2 - v(vcmo)
lhold_gp gp2 hold_cm 1e15
lhold_gn gn2 hold_cm 1e15
lhold_ctl xota2.vctl hold_ctl 1e15
* the c1 plates float in p2, and in p1 sw2 ties them to x1, which sits at the same 0.55 V
lhold_ap2 ap2 hold_cmo 1e15

* cmfb loop from the impedance at vctl, a gate-only node: current is injected live, then with the mirror node
* shorted to ground by 1 F, which kills the loop without moving the operating point, and t = z_dead / z_live - 1
icm_probe 0 xota2.vctl dc 0 ac 0
ccm_kill xota2.ncm 0 1e-21

* replicas of ota2's current sources for the schematic's vdsat at this corner
* each takes its terminal voltages from labelled nets through a vcvs, so the cell is neither loaded nor probed by
* device name, which a drawn and extracted ota2 no longer has
erep_vdd rep_vdd 0 vdd 0 1
erep_bp rep_bp 0 vbp 0 1
erep_bn rep_bn 0 vbn 0 1
erep_tail rep_tail 0 xota2.tail 0 1
erep_ncm rep_ncm 0 xota2.ncm 0 1
erep_vctl rep_vctl 0 xota2.vctl 0 1
erep_d1p rep_d1p 0 xota2.d1p 0 1
erep_d1n rep_d1n 0 xota2.d1n 0 1
erep_outp rep_outp 0 x2p 0 1
erep_outn rep_outn 0 x2n 0 1
xrtail rep_tail rep_bp rep_vdd rep_vdd sg13_lv_pmos w=18u l=1u ng=9
xrtailcm rep_tail rep_ncm rep_vdd rep_vdd sg13_lv_pmos w=6u l=1u ng=3
xrloadp rep_d1p rep_bn 0 0 sg13_lv_nmos w=4.5u l=4u ng=3
xrloadn rep_d1n rep_bn 0 0 sg13_lv_nmos w=4.5u l=4u ng=3
xrsrcp rep_outp rep_bp rep_vdd rep_vdd sg13_lv_pmos w=16u l=1u ng=8
xrsrcn rep_outn rep_bp rep_vdd rep_vdd sg13_lv_pmos w=16u l=1u ng=8
xrcmctl rep_ncm rep_vctl 0 0 sg13_lv_nmos w=1u l=2u ng=1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
optran 1 1 1 0 1u 0

* charge-transfer phase, operating point with no transient fallback
op
let vocm_v = (v(x2p) + v(x2n))/2
let vdiff_v = v(x2p) - v(x2n)
let vctl_v = v(xota2.vctl)
let headroom_tail_v = v(vdd) - v(xota2.tail) - abs(@n.xrtail.nsg13_lv_pmos[vdss])
let headroom_tailcm_v = v(vdd) - v(xota2.tail) - abs(@n.xrtailcm.nsg13_lv_pmos[vdss])
let headroom_loadp_v = v(xota2.d1p) - @n.xrloadp.nsg13_lv_nmos[vdss]
let headroom_loadn_v = v(xota2.d1n) - @n.xrloadn.nsg13_lv_nmos[vdss]
let headroom_srcp_v = v(vdd) - v(x2p) - abs(@n.xrsrcp.nsg13_lv_pmos[vdss])
let headroom_srcn_v = v(vdd) - v(x2n) - abs(@n.xrsrcn.nsg13_lv_pmos[vdss])
let headroom_cmctl_v = v(xota2.ncm) - @n.xrcmctl.nsg13_lv_nmos[vdss]
let idd_ota_ua = 1e6*i(vdd_meter)
let p1_level = v(p1)/v(vddd)
let p2_level = v(p2)/v(vddd)
let cmp_split = abs(v(xcmp.outa) - v(xcmp.outb))/v(vddd)
wrdata op_point.txt vocm_v vdiff_v vctl_v headroom_tail_v headroom_tailcm_v headroom_loadp_v headroom_loadn_v headroom_srcp_v headroom_srcn_v headroom_cmctl_v idd_ota_ua p1_level p2_level cmp_split

* differential loop, voltage injection then current injection
alter @vbreakp[acmag] = 1
alter @vbreakn[acmag] = 1
alter @vbreakn[acphase] = 180
ac dec 20 1 1g
let vx = (v(gp2) - v(gn2))/2
let vy = (v(ogp) - v(ogn))/2
let ixy = -(i(vbreakp) - i(vbreakn))/2
let vout = v(x2p) - v(x2n)
let vx_re = real(vx)
let vx_im = imag(vx)
let vy_re = real(vy)
let vy_im = imag(vy)
let i_re = real(ixy)
let i_im = imag(ixy)
let vout_re = real(vout)
let vout_im = imag(vout)
wrdata dm_voltage.txt vx_re vx_im vy_re vy_im i_re i_im vout_re vout_im

alter @vbreakp[acmag] = 0
alter @vbreakn[acmag] = 0
alter @ibreakp[acmag] = 1
alter @ibreakn[acmag] = 1
alter @ibreakn[acphase] = 180
ac dec 20 1 1g
let vx = (v(gp2) - v(gn2))/2
let vy = (v(ogp) - v(ogn))/2
let ixy = -(i(vbreakp) - i(vbreakn))/2
let vx_re = real(vx)
let vx_im = imag(vx)
let vy_re = real(vy)
let vy_im = imag(vy)
let i_re = real(ixy)
let i_im = imag(ixy)
wrdata dm_current.txt vx_re vx_im vy_re vy_im i_re i_im

* common-mode loop, impedance at vctl live and with the mirror node shorted
alter @ibreakp[acmag] = 0
alter @ibreakn[acmag] = 0
alter @icm_probe[acmag] = 1
ac dec 20 1 1g
let z_re = real(v(xota2.vctl))
let z_im = imag(v(xota2.vctl))
wrdata cm_live.txt z_re z_im
alter ccm_kill capacitance = 1
ac dec 20 1 1g
let z_re = real(v(xota2.vctl))
let z_im = imag(v(xota2.vctl))
wrdata cm_dead.txt z_re z_im

* sampling phase
* reset parses the netlist again with sampling = 1, and the options and injections are set again after it
alterparam sampling = 1
reset
optran 1 1 1 0 1u 0
op
let vocm_v = (v(x2p) + v(x2n))/2
let vdiff_v = v(x2p) - v(x2n)
let vctl_v = v(xota2.vctl)
let headroom_tail_v = v(vdd) - v(xota2.tail) - abs(@n.xrtail.nsg13_lv_pmos[vdss])
let headroom_tailcm_v = v(vdd) - v(xota2.tail) - abs(@n.xrtailcm.nsg13_lv_pmos[vdss])
let headroom_loadp_v = v(xota2.d1p) - @n.xrloadp.nsg13_lv_nmos[vdss]
let headroom_loadn_v = v(xota2.d1n) - @n.xrloadn.nsg13_lv_nmos[vdss]
let headroom_srcp_v = v(vdd) - v(x2p) - abs(@n.xrsrcp.nsg13_lv_pmos[vdss])
let headroom_srcn_v = v(vdd) - v(x2n) - abs(@n.xrsrcn.nsg13_lv_pmos[vdss])
let headroom_cmctl_v = v(xota2.ncm) - @n.xrcmctl.nsg13_lv_nmos[vdss]
let idd_ota_ua = 1e6*i(vdd_meter)
let p1_level = v(p1)/v(vddd)
let p2_level = v(p2)/v(vddd)
let cmp_split = abs(v(xcmp.outa) - v(xcmp.outb))/v(vddd)
wrdata p1_op_point.txt vocm_v vdiff_v vctl_v headroom_tail_v headroom_tailcm_v headroom_loadp_v headroom_loadn_v headroom_srcp_v headroom_srcn_v headroom_cmctl_v idd_ota_ua p1_level p2_level cmp_split

* differential loop, voltage injection then current injection
alter @icm_probe[acmag] = 0
alter ccm_kill capacitance = 1e-21
alter @ibreakp[acmag] = 0
alter @ibreakn[acmag] = 0
alter @vbreakp[acmag] = 1
alter @vbreakn[acmag] = 1
alter @vbreakn[acphase] = 180
ac dec 20 1 1g
let vx = (v(gp2) - v(gn2))/2
let vy = (v(ogp) - v(ogn))/2
let ixy = -(i(vbreakp) - i(vbreakn))/2
let vout = v(x2p) - v(x2n)
let vx_re = real(vx)
let vx_im = imag(vx)
let vy_re = real(vy)
let vy_im = imag(vy)
let i_re = real(ixy)
let i_im = imag(ixy)
let vout_re = real(vout)
let vout_im = imag(vout)
wrdata p1_dm_voltage.txt vx_re vx_im vy_re vy_im i_re i_im vout_re vout_im

alter @vbreakp[acmag] = 0
alter @vbreakn[acmag] = 0
alter @ibreakp[acmag] = 1
alter @ibreakn[acmag] = 1
alter @ibreakn[acphase] = 180
ac dec 20 1 1g
let vx = (v(gp2) - v(gn2))/2
let vy = (v(ogp) - v(ogn))/2
let ixy = -(i(vbreakp) - i(vbreakn))/2
let vx_re = real(vx)
let vx_im = imag(vx)
let vy_re = real(vy)
let vy_im = imag(vy)
let i_re = real(ixy)
let i_im = imag(ixy)
wrdata p1_dm_current.txt vx_re vx_im vy_re vy_im i_re i_im

* common-mode loop, impedance at vctl live and with the mirror node shorted
alter @ibreakp[acmag] = 0
alter @ibreakn[acmag] = 0
alter @icm_probe[acmag] = 1
ac dec 20 1 1g
let z_re = real(v(xota2.vctl))
let z_im = imag(v(xota2.vctl))
wrdata p1_cm_live.txt z_re z_im
alter ccm_kill capacitance = 1
ac dec 20 1 1g
let z_re = real(v(xota2.vctl))
let z_im = imag(v(xota2.vctl))
wrdata p1_cm_dead.txt z_re z_im
.endc
.end
