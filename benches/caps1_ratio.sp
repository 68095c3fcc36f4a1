caps1 ratio of ci1 to cs1 on each side, from the charge each capacitor moves into held summing nodes

* cs1 bottom plates driven differentially through 100 ohm, every other port held at ground through 100 ohm
vbp1 bp1_drive 0 dc 0 ac 0.5
rbp1 bp1_drive bp1 100
vbn1 bn1_drive 0 dc 0 ac 0.5 180
rbn1 bn1_drive bn1 100
rtp1 tp1 0 100
rgp1 gp1 0 100
rop1 op1 0 100
rtn1 tn1 0 100
rgn1 gn1 0 100
ron1 on1 0 100
xcs bp1 tp1 gp1 op1 bn1 tn1 gn1 on1 0 caps1

* ci1 bottom plates, the ota1 outputs, driven the same way in a second copy
vop2 op2_drive 0 dc 0 ac 0.5
rop2 op2_drive op2 100
von2 on2_drive 0 dc 0 ac 0.5 180
ron2 on2_drive on2 100
rbp2 bp2 0 100
rtp2 tp2 0 100
rgp2 gp2 0 100
rbn2 bn2 0 100
rtn2 tn2 0 100
rgn2 gn2 0 100
xci bp2 tp2 gp2 op2 bn2 tn2 gn2 on2 0 caps1

* p-to-n coupling: one p top-plate net driven in each of two more copies, every other port held by a source,
* so that the current into an n source is the coupling between the two nets alone
vbp3 bp3 0 dc 0
vtp3 tp3 0 dc 0
vgp3 gp3 0 dc 0 ac 1
vop3 op3 0 dc 0
vbn3 bn3 0 dc 0
vtn3 tn3 0 dc 0
vgn3 gn3 0 dc 0
von3 on3 0 dc 0
xgp bp3 tp3 gp3 op3 bn3 tn3 gn3 on3 0 caps1
vbp4 bp4 0 dc 0
vtp4 tp4 0 dc 0 ac 1
vgp4 gp4 0 dc 0
vop4 op4 0 dc 0
vbn4 bn4 0 dc 0
vtn4 tn4 0 dc 0
vgn4 gn4 0 dc 0
von4 on4 0 dc 0
xtp bp4 tp4 gp4 op4 bn4 tn4 gn4 on4 0 caps1

* in p2 tp joins gp through its switch, so each summing node's charge is the sum of both sense currents
* 100 kHz puts 800 kohm of cs1 against the 100 ohm senses
.control
set num_threads=1
ac lin 1 100k 100k
let cs_p = mag(v(tp1) + v(gp1))
let cs_n = mag(v(tn1) + v(gn1))
let ci_p = mag(v(tp2) + v(gp2))
let ci_n = mag(v(tn2) + v(gn2))
let ratio_p = ci_p / cs_p
let ratio_n = ci_n / cs_n
let error_p = 100 * abs(ratio_p / 2 - 1)
let error_n = 100 * abs(ratio_n / 2 - 1)
let ratio_error_pct = (error_p + error_n + abs(error_p - error_n)) / 2
print ratio_p ratio_n ratio_error_pct

* summing nodes gp to gn, top plates tp to tn, and the whole p2 coupling of tp and gp to tn and gn
let scale = 1e15 / (2 * pi * 100k)
let summing_coupling_ff = scale * mag(i(vgn3))
let top_coupling_ff = scale * mag(i(vtn4))
let p2_coupling_ff = scale * (mag(i(vgn3)) + mag(i(vtn3)) + mag(i(vgn4)) + mag(i(vtn4)))
print summing_coupling_ff top_coupling_ff p2_coupling_ff
.endc
.end
