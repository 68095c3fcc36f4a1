.subckt ota1 inp inn outp outn vbp vbn vcmn vcmo ph1 ph1b ph2 ph2b vdd vss

* tail, 4.5 uA fixed and 1.5 uA steered by the cmfb
* 2 um by 1 um fingers at 0.125 uA each copy the bias diode, and leave about 0.1 V of vdsat at the tail
xtail tail vbp vdd vdd sg13_lv_pmos w=72u l=1u ng=36
xtailcm tail ncm vdd vdd sg13_lv_pmos w=24u l=1u ng=12

* input pair in weak inversion, bulk on the tail for headroom at ss_cold
* 160 um by 1.6 um gives 256 um2 a device against flicker noise, and a gbw of 6.5 MHz at tt, 4.9 MHz at ss_hot
* in the ota1_loop schematic runs
* each device with its gate wiring adds 0.99 pF at its summing node at tt, 0.94 to 1.01 pF over the corners
* (noise bench, extracted), so the integrator's noise gain is 1.81 where cs1, ci1 and the switches alone give 1.56
xinp d1p inp tail tail sg13_lv_pmos w=160u l=1.6u ng=8
xinn d1n inn tail tail sg13_lv_pmos w=160u l=1.6u ng=8

* first-stage loads, 12 fingers of the bias diode's 1.5 um by 4 um finger
* w is the total of all fingers, so each load is 18 um by 4 um, 72 um2, long against flicker noise
* and with a vdsat under the second-stage vgs at ff_hot
xloadp d1p vbn vss vss sg13_lv_nmos w=18u l=4u ng=12
xloadn d1n vbn vss vss sg13_lv_nmos w=18u l=4u ng=12

* second stage, 4 uA a side
* four 1.5 um by 1 um fingers, long enough for a vgs that keeps the loads 46 mV inside saturation at ff_hot
* in the ota1_loop schematic run
xdrvp outp d1p vss vss sg13_lv_nmos w=6u l=1u ng=4
xdrvn outn d1n vss vss sg13_lv_nmos w=6u l=1u ng=4
xsrcp outp vbp vdd vdd sg13_lv_pmos w=64u l=1u ng=32
xsrcn outn vbp vdd vdd sg13_lv_pmos w=64u l=1u ng=32

* miller compensation, cc1 = 2 pF as four 0.5 pF units
* the nulling resistor, near 22 kohm, puts the zero in the left half plane above the loop crossover
* 165 um rather than 150 um lifts the p1 phase margin (ci1 alone) at ff_hot from 58.0 to 61.8 deg, extracted, ota1_loop
xrzp d1p czp vss rppd w=2u l=165u b=0
xrzn d1n czn vss rppd w=2u l=165u b=0
xccp1 czp outp cap_cmim w=18.2u l=18.2u
xccp2 czp outp cap_cmim w=18.2u l=18.2u
xccp3 czp outp cap_cmim w=18.2u l=18.2u
xccp4 czp outp cap_cmim w=18.2u l=18.2u
xccn1 czn outn cap_cmim w=18.2u l=18.2u
xccn2 czn outn cap_cmim w=18.2u l=18.2u
xccn3 czn outn cap_cmim w=18.2u l=18.2u
xccn4 czn outn cap_cmim w=18.2u l=18.2u

* cmfb control, an nmos to pmos mirror into the tail
* vctl at vcmn gives 1 uA in the diode and 1.5 uA into the tail, a quarter of it
xcmctl ncm vctl vss vss sg13_lv_nmos w=4u l=2u ng=4
xcmdio ncm ncm vdd vdd sg13_lv_pmos w=16u l=1u ng=8

* cmfb sense capacitors, four 75 fF units a side
xsensep vctl outp cap_cmim w=7u l=7u
xsensep2 vctl outp cap_cmim w=7u l=7u
xsensep3 vctl outp cap_cmim w=7u l=7u
xsensep4 vctl outp cap_cmim w=7u l=7u
xsensen vctl outn cap_cmim w=7u l=7u
xsensen2 vctl outn cap_cmim w=7u l=7u
xsensen3 vctl outn cap_cmim w=7u l=7u
xsensen4 vctl outn cap_cmim w=7u l=7u

* cmfb switched capacitors, refreshed to vcmo and vcmn in ph2, across outputs and vctl in ph1
* equal to the sense capacitors, so an error halves every clock
xcsp1 sbp sap cap_cmim w=7u l=7u
xcsp2 sbp sap cap_cmim w=7u l=7u
xcsp3 sbp sap cap_cmim w=7u l=7u
xcsp4 sbp sap cap_cmim w=7u l=7u
xcsn1 sbn san cap_cmim w=7u l=7u
xcsn2 sbn san cap_cmim w=7u l=7u
xcsn3 sbn san cap_cmim w=7u l=7u
xcsn4 sbn san cap_cmim w=7u l=7u

* cmfb switches, transmission gates at the mid-rail outputs and vcmo, nmos at vctl and vcmn
* four fingers each, so the switch time constants match ota2's single fingers
xsoutpn sap ph1 outp vss sg13_lv_nmos w=2u l=0.13u ng=4
xsoutpp sap ph1b outp vdd sg13_lv_pmos w=4u l=0.13u ng=4
xsoutnn san ph1 outn vss sg13_lv_nmos w=2u l=0.13u ng=4
xsoutnp san ph1b outn vdd sg13_lv_pmos w=4u l=0.13u ng=4
xsctlp sbp ph1 vctl vss sg13_lv_nmos w=2u l=0.13u ng=4
xsctln sbn ph1 vctl vss sg13_lv_nmos w=2u l=0.13u ng=4
xsrefpn sap ph2 vcmo vss sg13_lv_nmos w=2u l=0.13u ng=4
xsrefpp sap ph2b vcmo vdd sg13_lv_pmos w=4u l=0.13u ng=4
xsrefnn san ph2 vcmo vss sg13_lv_nmos w=2u l=0.13u ng=4
xsrefnp san ph2b vcmo vdd sg13_lv_pmos w=4u l=0.13u ng=4
xsnomp sbp ph2 vcmn vss sg13_lv_nmos w=2u l=0.13u ng=4
xsnomn sbn ph2 vcmn vss sg13_lv_nmos w=2u l=0.13u ng=4
.ends ota1
