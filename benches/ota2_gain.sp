ota2 differential gain alone, into 0.5 pF a side, held in the charge-transfer phase

* supply
vdd vdd_source 0 {vdd}
rdd vdd_source vdd 0.5

* bias, 1 uA drawn out of ibias
iibias ibias_drive 0 1u
ribias ibias ibias_drive 1k
xbias ibias vbp vbn vcmn ens ensb vdd 0 bias

* logic levels for p2, each through 100 ohm
vhigh high 0 {vdd}
vlow low 0 0
rens high ens 100
rensb low ensb 100
rph1 low ph1 100
rph1b high ph1b 100
rph2 high ph2 100
rph2b low ph2b 100

* inputs at 0.30 V through 1 kohm, in antiphase for ac, and the output common mode
vinp_source inp_drive 0 dc 0.3 ac 0.5
rinp inp_drive inp 1k
vinn_source inn_drive 0 dc 0.3 ac 0.5 180
rinn inn_drive inn 1k
vcmo_source vcmo_drive 0 0.55
rcmo vcmo_drive vcmo 1k

xota2 inp inn outp outn vbp vbn vcmn vcmo ph1 ph1b ph2 ph2b vdd 0 ota2

* 0.5 pF of mim a side, the 18.2 um unit
xloadp outp 0 cap_cmim w=18.2u l=18.2u
xloadn outn 0 cap_cmim w=18.2u l=18.2u

* cmfb control node held without noise at the level where the switched capacitors' charges balance,
* through 1e15 H, a short at the operating point and open at 1 Hz
bhold_ctl hold_ctl 0 v = v(vcmn) + (v(outp) + v(outn))/2 - v(vcmo)
lhold_ctl xota2.vctl hold_ctl 1e15

.control
set num_threads=1
optran 1 1 1 0 1u 0

* operating point, no transient fallback
op
let vocm_v = (v(outp) + v(outn))/2
let vdiff_v = v(outp) - v(outn)
echo "output_cm_v = $&vocm_v"
echo "output_diff_v = $&vdiff_v"

ac dec 10 1 10
let gain_db = db(v(outp) - v(outn))
let dc_gain_db = gain_db[0]
echo "dc_gain_db = $&dc_gain_db"
.endc
.end
