.subckt sw1 inp inn refp refn vcm bp tp gp op bn tn gn on p1 p1d p2 selp seln rst rstb vdd vss

* input sampling on p1d
* 1 um gives 11.0 kohm at 0.42 V at ss, -20 C, 1.08 V, where every figure below is taken
xinp bp p1d inp vss sg13_lv_nmos w=1u l=0.13u ng=1
xinn bn p1d inn vss sg13_lv_nmos w=1u l=0.13u ng=1

* top plates to vcm on p1
* 1 um gives 4.7 kohm at 0.35 V with little charge injection
xtopp tp p1 vcm vss sg13_lv_nmos w=1u l=0.13u ng=1
xtopn tn p1 vcm vss sg13_lv_nmos w=1u l=0.13u ng=1

* charge transfer on p2
* 2 um gives 2.0 kohm at 0.35 V, well inside the 10 kohm transfer budget
xtrp tp p2 gp vss sg13_lv_nmos w=2u l=0.13u ng=1
xtrn tn p2 gn vss sg13_lv_nmos w=2u l=0.13u ng=1

* reference by v
* 3 um gives 3.8 kohm at 0.45 V, so a reference and a transfer switch in series stay under 6 kohm
xrefpp bp selp refp vss sg13_lv_nmos w=3u l=0.13u ng=1
xrefnn bn selp refn vss sg13_lv_nmos w=3u l=0.13u ng=1
xrefpn bp seln refn vss sg13_lv_nmos w=3u l=0.13u ng=1
xrefnp bn seln refp vss sg13_lv_nmos w=3u l=0.13u ng=1

* summing nodes to vcm on rst
* 1 um gives 4.7 kohm at 0.35 V
xrstp gp rst vcm vss sg13_lv_nmos w=1u l=0.13u ng=1
xrstn gn rst vcm vss sg13_lv_nmos w=1u l=0.13u ng=1

* outputs shorted on rst
* near 0.52 V both devices are close to threshold at ss, -20 C, 1.08 V, so 2 um and 8 um hold the gate near 22 kohm there
xshn op rst on vss sg13_lv_nmos w=2u l=0.13u ng=1
xshp op rstb on vdd sg13_lv_pmos w=8u l=0.13u ng=1
.ends sw1
