caps2 ratios of ci2 to c1 and to a2 on each side, from the charge each capacitor moves into held summing nodes

* c1 bottom plates driven differentially through 100 ohm, every other port held at ground through 100 ohm
* ports ap dp tp gp op an dn tn gn on vss
vap1 ap1_drive 0 dc 0 ac 0.5
rap1 ap1_drive ap1 100
van1 an1_drive 0 dc 0 ac 0.5 180
ran1 an1_drive an1 100
rdp1 dp1 0 100
rtp1 tp1 0 100
rgp1 gp1 0 100
rop1 op1 0 100
rdn1 dn1 0 100
rtn1 tn1 0 100
rgn1 gn1 0 100
ron1 on1 0 100
xc1 ap1 dp1 tp1 gp1 op1 an1 dn1 tn1 gn1 on1 0 caps2

* a2 bottom plates driven the same way in a second copy
vdp2 dp2_drive 0 dc 0 ac 0.5
rdp2 dp2_drive dp2 100
vdn2 dn2_drive 0 dc 0 ac 0.5 180
rdn2 dn2_drive dn2 100
rap2 ap2 0 100
rtp2 tp2 0 100
rgp2 gp2 0 100
rop2 op2 0 100
ran2 an2 0 100
rtn2 tn2 0 100
rgn2 gn2 0 100
ron2 on2 0 100
xa2 ap2 dp2 tp2 gp2 op2 an2 dn2 tn2 gn2 on2 0 caps2

* ci2 bottom plates, the ota2 outputs, in a third copy
vop3 op3_drive 0 dc 0 ac 0.5
rop3 op3_drive op3 100
von3 on3_drive 0 dc 0 ac 0.5 180
ron3 on3_drive on3 100
rap3 ap3 0 100
rdp3 dp3 0 100
rtp3 tp3 0 100
rgp3 gp3 0 100
ran3 an3 0 100
rdn3 dn3 0 100
rtn3 tn3 0 100
rgn3 gn3 0 100
xci ap3 dp3 tp3 gp3 op3 an3 dn3 tn3 gn3 on3 0 caps2

* in p2 tp joins gp through its switch, so each summing node's charge is the sum of both sense currents
* 400 kHz puts 1.6 Mohm of one 0.25 pF unit against the 100 ohm senses
.control
set num_threads=1
ac lin 1 400k 400k
let c1_p = mag(v(tp1) + v(gp1))
let c1_n = mag(v(tn1) + v(gn1))
let a2_p = mag(v(tp2) + v(gp2))
let a2_n = mag(v(tn2) + v(gn2))
let ci_p = mag(v(tp3) + v(gp3))
let ci_n = mag(v(tn3) + v(gn3))
let ratio_c1_p = ci_p / c1_p
let ratio_c1_n = ci_n / c1_n
let ratio_a2_p = ci_p / a2_p
let ratio_a2_n = ci_n / a2_n
let error_c1_p = 100 * abs(ratio_c1_p / 4 - 1)
let error_c1_n = 100 * abs(ratio_c1_n / 4 - 1)
let error_a2_p = 100 * abs(ratio_a2_p / 4 - 1)
let error_a2_n = 100 * abs(ratio_a2_n / 4 - 1)
let worse_c1 = (error_c1_p + error_c1_n + abs(error_c1_p - error_c1_n)) / 2
let worse_a2 = (error_a2_p + error_a2_n + abs(error_a2_p - error_a2_n)) / 2
let ratio_error_pct = (worse_c1 + worse_a2 + abs(worse_c1 - worse_a2)) / 2
print ratio_c1_p ratio_c1_n ratio_a2_p ratio_a2_n ratio_error_pct
.endc
.end
