.subckt ota2 inp inn outp outn vbp vbn vcmn vcmo ph1 ph1b ph2 ph2b vdd vss

* ota1 scaled by k = 1/4 in finger counts and capacitors, with every length kept
* k = cl2/cl1 with each load taken in the charge-transfer phase
* ci2 in series with c1, a2 and the pair (1 pF with 0.57 pF) is 0.36 pF, and with the 75 fF cmfb sense
* capacitors, the comparator and wiring cl2 is 0.46 pF
* ci1 in series with cs1 and the pair (4 pF with 2.28 pF) is 1.45 pF, and with 0.3 pF of sense capacitors
* and 40 fF of wiring cl1 is 1.79 pF
* k = 0.26, and 1/4 is the nearest ratio that keeps every ota1 finger count whole

* tail, 1.125 uA fixed and 0.375 uA steered by the cmfb
xtail tail vbp vdd vdd sg13_lv_pmos w=18u l=1u ng=9 $ k x 36 fingers
xtailcm tail ncm vdd vdd sg13_lv_pmos w=6u l=1u ng=3 $ k x 12 fingers

* input pair in weak inversion, bulk on the tail
xinp d1p inp tail tail sg13_lv_pmos w=40u l=1.6u ng=2 $ k x 8 fingers of 20 um
xinn d1n inn tail tail sg13_lv_pmos w=40u l=1.6u ng=2 $ k x 8 fingers of 20 um

* first-stage loads
xloadp d1p vbn vss vss sg13_lv_nmos w=4.5u l=4u ng=3 $ k x 12 fingers
xloadn d1n vbn vss vss sg13_lv_nmos w=4.5u l=4u ng=3 $ k x 12 fingers

* second stage, 1 uA a side
xdrvp outp d1p vss vss sg13_lv_nmos w=1.5u l=1u ng=1 $ k x 4 fingers
xdrvn outn d1n vss vss sg13_lv_nmos w=1.5u l=1u ng=1 $ k x 4 fingers
xsrcp outp vbp vdd vdd sg13_lv_pmos w=16u l=1u ng=8 $ k x 32 fingers
xsrcn outn vbp vdd vdd sg13_lv_pmos w=16u l=1u ng=8 $ k x 32 fingers

* miller compensation, cc2 = 0.5 pF as one unit
xrzp d1p czp vss rppd w=0.5u l=165u b=0 $ 1/k x resistance, a quarter of ota1's width
xrzn d1n czn vss rppd w=0.5u l=165u b=0 $ 1/k x resistance, a quarter of ota1's width
xccp czp outp cap_cmim w=18.2u l=18.2u $ k x 4 units
xccn czn outn cap_cmim w=18.2u l=18.2u $ k x 4 units

* cmfb control, nmos to pmos mirror into the tail
xcmctl ncm vctl vss vss sg13_lv_nmos w=1u l=2u ng=1 $ k x 4 fingers
xcmdio ncm ncm vdd vdd sg13_lv_pmos w=4u l=1u ng=2 $ k x 8 fingers

* cmfb sense and switched capacitors, one 75 fF unit each
xsensep vctl outp cap_cmim w=7u l=7u $ k x 4 units
xsensen vctl outn cap_cmim w=7u l=7u $ k x 4 units
xcsp sbp sap cap_cmim w=7u l=7u $ k x 4 units
xcsn sbn san cap_cmim w=7u l=7u $ k x 4 units

* cmfb switches
xsoutpn sap ph1 outp vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ k x 4 fingers
xsoutpp sap ph1b outp vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ k x 4 fingers
xsoutnn san ph1 outn vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ k x 4 fingers
xsoutnp san ph1b outn vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ k x 4 fingers
xsctlp sbp ph1 vctl vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ k x 4 fingers
xsctln sbn ph1 vctl vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ k x 4 fingers
xsrefpn sap ph2 vcmo vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ k x 4 fingers
xsrefpp sap ph2b vcmo vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ k x 4 fingers
xsrefnn san ph2 vcmo vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ k x 4 fingers
xsrefnp san ph2b vcmo vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ k x 4 fingers
xsnomp sbp ph2 vcmn vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ k x 4 fingers
xsnomn sbn ph2 vcmn vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ k x 4 fingers
.ends ota2
