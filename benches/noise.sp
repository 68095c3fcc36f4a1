ota1 noise in its integrator, held in the charge-transfer phase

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

* logic levels held for p2 with the reference switches on selp, each through 100 ohm
vhigh high 0 {vddd}
vlow low 0 0
rens high ens 100
rensb low ensb 100
rp1 low p1 100
rp1d low p1d 100
rp1db high p1db 100
rp2 high p2 100
rp2d high p2d 100
rp2db low p2db 100
rselp high selp 100
rseln low seln 100
rrst low rst 100
rrstb high rstb 100

* first integrator
xsw1 inp inn refp refn vcm bp tp gp x1p bn tn gn x1n p1 p1d p2 selp seln rst rstb vdd 0 sw1
xcaps1 bp tp gp x1p bn tn gn x1n 0 caps1

* a 0 V source in series with the ota's inn input is the noise input
* the pair's gate capacitance sits behind it, so its gain leaves that capacitance out and ngspice's input-referred
* density reads high by the pair's share of the noise gain, and only the output density is taken from this run
vnoise_in ogp gp dc 0 ac 1
vdd_meter vdd vdd_ota 0
xota1 gn ogp x1p x1n vbp vbn vcmn vcmo p1d p1db p2d p2db vdd_ota 0 ota1

* a differential ac current into the first-stage outputs stands in for the ota's own noise, for the divider from
* the output to the summing node, which a source in series with the gate cannot see through the pair's capacitance
iprobe xota1.d1n xota1.d1p dc 0 ac 0

* a second one into the outputs, for the second-stage sources, which also reach the summing node through the
* miller capacitors and the pair's gate-drain capacitance
iprobe_out x1n x1p dc 0 ac 0

* next stage, the second integrator's switches and capacitors with its summing side held
xsw2 x1p x1n refp refn vcm ap2 dp2 tp2 gp2 x2p an2 dn2 tn2 gn2 x2n p1 p1d p1db p2 p2d p2db selp seln rst rstb vdd 0 sw2
xcaps2 ap2 dp2 tp2 gp2 x2p an2 dn2 tn2 gn2 x2n 0 caps2
rx2p vcmo_drive x2p 1k
rx2n vcmo_drive x2n 1k

* capacitor-only nodes held without noise
* the input pair draws tens of pA of gate current, which would move a node held through 1 Tohm by volts,
* so each node is held through 1e15 H instead, a short at the operating point and above 6e15 ohm from 1 Hz
* the summing nodes settle at vcm, and the cmfb control node at vcmn plus the output common-mode error,
* which is where the switched capacitors leave it once the ph1 and ph2 charges balance
vhold_cm hold_cm 0 0.3
vhold_cmo hold_cmo 0 0.55
bhold_ctl hold_ctl 0 v = v(vcmn) + (v(x1p) + v(x1n))/2 - v(vcmo)
lhold_gp gp hold_cm 1e15
lhold_gn gn hold_cm 1e15
lhold_ctl xota1.vctl hold_ctl 1e15
lhold_gp2 gp2 hold_cm 1e15
lhold_gn2 gn2 hold_cm 1e15
lhold_ap2 ap2 hold_cmo 1e15

* replicas of ota1's current sources for the schematic's vdsat at this corner
* each takes its terminal voltages from labelled nets through a vcvs, so the cell is neither loaded nor probed by
* device name, which a drawn and extracted ota1 no longer has
erep_vdd rep_vdd 0 vdd 0 1
erep_bp rep_bp 0 vbp 0 1
erep_bn rep_bn 0 vbn 0 1
erep_tail rep_tail 0 xota1.tail 0 1
erep_ncm rep_ncm 0 xota1.ncm 0 1
erep_vctl rep_vctl 0 xota1.vctl 0 1
erep_d1p rep_d1p 0 xota1.d1p 0 1
erep_d1n rep_d1n 0 xota1.d1n 0 1
erep_outp rep_outp 0 x1p 0 1
erep_outn rep_outn 0 x1n 0 1
xrtail rep_tail rep_bp rep_vdd rep_vdd sg13_lv_pmos w=72u l=1u ng=36
xrtailcm rep_tail rep_ncm rep_vdd rep_vdd sg13_lv_pmos w=24u l=1u ng=12
xrloadp rep_d1p rep_bn 0 0 sg13_lv_nmos w=18u l=4u ng=12
xrloadn rep_d1n rep_bn 0 0 sg13_lv_nmos w=18u l=4u ng=12
xrsrcp rep_outp rep_bp rep_vdd rep_vdd sg13_lv_pmos w=64u l=1u ng=32
xrsrcn rep_outn rep_bp rep_vdd rep_vdd sg13_lv_pmos w=64u l=1u ng=32
xrcmctl rep_ncm rep_vctl 0 0 sg13_lv_nmos w=4u l=2u ng=4

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
optran 1 1 1 0 1u 0

* operating point, no transient fallback
op
let vocm_v = (v(x1p) + v(x1n))/2
let vdiff_v = v(x1p) - v(x1n)
let vctl_v = v(xota1.vctl)
let headroom_tail_v = v(vdd) - v(xota1.tail) - abs(@n.xrtail.nsg13_lv_pmos[vdss])
let headroom_tailcm_v = v(vdd) - v(xota1.tail) - abs(@n.xrtailcm.nsg13_lv_pmos[vdss])
let headroom_loadp_v = v(xota1.d1p) - @n.xrloadp.nsg13_lv_nmos[vdss]
let headroom_loadn_v = v(xota1.d1n) - @n.xrloadn.nsg13_lv_nmos[vdss]
let headroom_srcp_v = v(vdd) - v(x1p) - abs(@n.xrsrcp.nsg13_lv_pmos[vdss])
let headroom_srcn_v = v(vdd) - v(x1n) - abs(@n.xrsrcn.nsg13_lv_pmos[vdss])
let headroom_cmctl_v = v(xota1.ncm) - @n.xrcmctl.nsg13_lv_nmos[vdss]
let idd_ota_ua = 1e6*i(vdd_meter)
wrdata op_point.txt vocm_v vdiff_v vctl_v headroom_tail_v headroom_tailcm_v headroom_loadp_v headroom_loadn_v headroom_srcp_v headroom_srcn_v headroom_cmctl_v idd_ota_ua

echo "note: noise figures are an estimate from .noise in the held p2 state plus kT/C at 85 C, not a transient figure"

* feedback divider, summing node over output, for a source inside the ota
alter vnoise_in acmag = 0
alter iprobe acmag = 1
ac dec 10 1 1g
let divider_re = real(v(gp, gn)/v(x1p, x1n))
let divider_im = imag(v(gp, gn)/v(x1p, x1n))
wrdata divider.txt divider_re divider_im
alter iprobe acmag = 0
alter vnoise_in acmag = 1

* noise from 1 Hz to 1 GHz with every device's sources written out
* the sweep goes past 100 MHz because ota1's own noise at the summing node falls only about as 1/f up there
* the gate and junction leakage shot noise integrates on the held summing nodes without limit, which the clocked
* integrator resets every period, so the estimate keeps these sources apart
noise v(x1p, x1n) vnoise_in dec 10 1 1g 1
setplot noise1
wrdata noise_density.txt all

* the summing node itself, for the cross-check of the terms
noise v(gp, gn) vnoise_in dec 10 1 1g 1
setplot noise3
wrdata summing_density.txt all

* the same divider for a current into the outputs, run last, since a third ac run would renumber the noise plots
alter vnoise_in acmag = 0
alter iprobe_out acmag = 1
ac dec 10 1 1g
let divider_re = real(v(gp, gn)/v(x1p, x1n))
let divider_im = imag(v(gp, gn)/v(x1p, x1n))
wrdata divider_out.txt divider_re divider_im
alter iprobe_out acmag = 0
.endc
.end
