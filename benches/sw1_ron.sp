sw1 on-resistance of the p2 charge-transfer and reference switches, extracted

* levels: summing nodes and vcm at 0.35 V, both references at 0.45 V, the highest reference level
vsum sum 0 dc 0.35
vref ref 0 dc 0.45
vout out 0 dc 0.6
vdd vdd 0 dc {vdd}
von on 0 dc {vddd}

* copy a with p2 and selp on, copy b with p2 and seln on
* ports inp inn refp refn vcm bp tp gp op bn tn gn on p1 p1d p2 selp seln rst rstb vdd vss
xa sum sum ref ref sum a_bp a_tp sum out a_bn a_tn sum out 0 0 on on 0 0 on vdd 0 sw1
xb sum sum ref ref sum b_bp b_tp sum out b_bn b_tn sum out 0 0 on 0 on 0 on vdd 0 sw1

* 1 uA into each plate, whose only path is the switch under test
ia_tp 0 a_tp dc 1u
ia_tn 0 a_tn dc 1u
ia_bp 0 a_bp dc 1u
ia_bn 0 a_bn dc 1u
ib_tp 0 b_tp dc 1u
ib_tn 0 b_tn dc 1u
ib_bp 0 b_bp dc 1u
ib_bn 0 b_bn dc 1u

.control
set num_threads=1
op
let r_trp = (v(a_tp) - v(sum)) / 1e-6 / 1000
let r_trn = (v(a_tn) - v(sum)) / 1e-6 / 1000
let r_refpp = (v(a_bp) - v(ref)) / 1e-6 / 1000
let r_refnn = (v(a_bn) - v(ref)) / 1e-6 / 1000
let r_refpn = (v(b_bp) - v(ref)) / 1e-6 / 1000
let r_refnp = (v(b_bn) - v(ref)) / 1e-6 / 1000
let worst = abs(r_trp)
if abs(r_trn) > worst
  let worst = abs(r_trn)
end
if abs(r_refpp) > worst
  let worst = abs(r_refpp)
end
if abs(r_refnn) > worst
  let worst = abs(r_refnn)
end
if abs(r_refpn) > worst
  let worst = abs(r_refpn)
end
if abs(r_refnp) > worst
  let worst = abs(r_refnp)
end
let ron_transfer_max_kohm = worst
print r_trp r_trn r_refpp r_refnn r_refpn r_refnp ron_transfer_max_kohm
.endc
.end
