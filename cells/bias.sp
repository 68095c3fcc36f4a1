.subckt bias ibias vbp vbn vcmn ens ensb vdd vss

* reference diode for the 1 uA drawn out of ibias
* 8 fingers of 2 um by 1 um, so one finger of every pmos mirror carries 0.125 uA
xref ibias ibias vdd vdd sg13_lv_pmos w=16u l=1u ng=8

* gate line, disconnected and pulled to vdd while ens is low
* the line sits near 0.65 V at 1.08 V, so a transmission gate keeps it connected at every corner
xpassn ibias ens vbp vss sg13_lv_nmos w=1u l=0.13u ng=1
xpassp ibias ensb vbp vdd sg13_lv_pmos w=2u l=0.13u ng=1
xoffp vbp ens vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* nmos gate line, 1 uA into 4 fingers of 1.5 um by 4 um
* the otas' first-stage loads repeat this finger at 0.25 uA each
xmbn vbn vbp vdd vdd sg13_lv_pmos w=16u l=1u ng=8
xdbn vbn vbn vss vss sg13_lv_nmos w=6u l=4u ng=4
xoffbn vbn ensb vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* cmfb nominal control level, 0.5 uA into 2 fingers of 1 um by 2 um
* the cmfb control devices repeat this finger, so vctl equals vcmn at the nominal split
xmcm vcmn vbp vdd vdd sg13_lv_pmos w=8u l=1u ng=4
xdcm vcmn vcmn vss vss sg13_lv_nmos w=2u l=2u ng=2
xoffcm vcmn ensb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
.ends bias
