.subckt sw2 x1p x1n refp refn vcm ap dp tp gp op an dn tn gn on p1 p1d p1db p2 p2d p2db selp seln rst rstb vdd vss

* x1 sampling on p1d
* x1 crosses mid-rail, where both devices are near threshold at ss, -20 C, 1.08 V, so 2 um and 8 um hold the gate near 22 kohm there
xsapn ap p1d x1p vss sg13_lv_nmos w=2u l=0.13u ng=1
xsapp ap p1db x1p vdd sg13_lv_pmos w=8u l=0.13u ng=1
xsann an p1d x1n vss sg13_lv_nmos w=2u l=0.13u ng=1
xsanp an p1db x1n vdd sg13_lv_pmos w=8u l=0.13u ng=1

* c1 input plates shorted on p2d
* same sizes as the x1 gates, since the short settles at x1's common mode
xshan ap p2d an vss sg13_lv_nmos w=2u l=0.13u ng=1
xshap ap p2db an vdd sg13_lv_pmos w=8u l=0.13u ng=1

* top plates to vcm on p1
* 0.5 um gives 11.6 kohm at 0.35 V into 0.5 pF at ss, -20 C, 1.08 V, as every figure below
xtopp tp p1 vcm vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xtopn tn p1 vcm vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* charge transfer on p2
* 1 um gives 4.7 kohm at 0.35 V
xtrp tp p2 gp vss sg13_lv_nmos w=1u l=0.13u ng=1
xtrn tn p2 gn vss sg13_lv_nmos w=1u l=0.13u ng=1

* a2 plates to vcm on p1d
* 1 um, since dp may still sit at a reference level when the switch opens
xdcmp dp p1d vcm vss sg13_lv_nmos w=1u l=0.13u ng=1
xdcmn dn p1d vcm vss sg13_lv_nmos w=1u l=0.13u ng=1

* a2 reference by v
* 1 um gives 19.5 kohm at 0.45 V into 0.25 pF
xrefpp dp selp refp vss sg13_lv_nmos w=1u l=0.13u ng=1
xrefnn dn selp refn vss sg13_lv_nmos w=1u l=0.13u ng=1
xrefpn dp seln refn vss sg13_lv_nmos w=1u l=0.13u ng=1
xrefnp dn seln refp vss sg13_lv_nmos w=1u l=0.13u ng=1

* summing nodes to vcm on rst
* 0.5 um gives 11.6 kohm at 0.35 V into 1 pF
xrstp gp rst vcm vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xrstn gn rst vcm vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* outputs shorted on rst
* sized as the x1 gates
xshn op rst on vss sg13_lv_nmos w=2u l=0.13u ng=1
xshp op rstb on vdd sg13_lv_pmos w=8u l=0.13u ng=1
.ends sw2
