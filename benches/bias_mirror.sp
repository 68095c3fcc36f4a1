bias mirror currents, one finger of each output's copies against the 1 uA reference

* supply
vdd vdd_source 0 {vdd}
rdd vdd_source vdd 0.5

* 1 uA drawn out of ibias, enabled through 100 ohm
iibias ibias_drive 0 1u
ribias ibias ibias_drive 1k
vhigh high 0 {vdd}
vlow low 0 0
rens high ens 100
rensb low ensb 100

xbias ibias vbp vbn vcmn ens ensb vdd 0 bias

* one finger of each copy, its drain held by a buffer at the voltage of the diode that it copies
* vbp: an ota tail or source finger, 0.125 uA
ehold_p hold_p 0 ibias 0 1
vsense_p hold_p drain_p 0
xcopy_p drain_p vbp vdd vdd sg13_lv_pmos w=2u l=1u ng=1
* vbn: an ota first-stage load finger, 0.25 uA
ehold_n hold_n 0 vbn 0 1
vsense_n drain_n hold_n 0
xcopy_n drain_n vbn 0 0 sg13_lv_nmos w=1.5u l=4u ng=1
* vcmn: a cmfb control finger, 0.25 uA
ehold_cm hold_cm 0 vcmn 0 1
vsense_cm drain_cm hold_cm 0
xcopy_cm drain_cm vcmn 0 0 sg13_lv_nmos w=1u l=2u ng=1

.control
set num_threads=1
optran 1 1 1 0 1u 0
op
let reference_ua = 1
let copy_p_ua = 1e6 * abs(i(vsense_p))
let copy_n_ua = 1e6 * abs(i(vsense_n))
let copy_cm_ua = 1e6 * abs(i(vsense_cm))
let error_p = 100 * abs(copy_p_ua / 0.125 - 1)
let error_n = 100 * abs(copy_n_ua / 0.25 - 1)
let error_cm = 100 * abs(copy_cm_ua / 0.25 - 1)
let worst = error_p
if error_n > worst
  let worst = error_n
end
if error_cm > worst
  let worst = error_cm
end
let vbp_v = v(vbp)
let vbn_v = v(vbn)
let vcmn_v = v(vcmn)
let ibias_v = v(ibias)
echo "ibias_v = $&ibias_v"
echo "vbp_v = $&vbp_v"
echo "vbn_v = $&vbn_v"
echo "vcmn_v = $&vcmn_v"
echo "copy_p_ua = $&copy_p_ua"
echo "copy_n_ua = $&copy_n_ua"
echo "copy_cm_ua = $&copy_cm_ua"
echo "error_p_pct = $&error_p"
echo "error_n_pct = $&error_n"
echo "error_cm_pct = $&error_cm"
echo "error_pct = $&worst"
.endc
.end
