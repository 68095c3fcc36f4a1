comparator offset from a slow differential ramp up and down

* supplies
vdd vdd_source 0 {vdd}
rdd vdd_source vdd 0.5
vddd vddd_source 0 {vddd}
rddd vddd_source vddd 0.5

* phases as in ota1_step, rst clears the sr latch for two clocks
.param period=3.90625u
.param width={period/2-22n}
vp1 p1_drive 0 pulse({vddd} 0 {width} 2n 2n {period-width-4n} {period})
rp1 p1_drive p1 100
vp2 p2_drive 0 pulse(0 {vddd} {period/2} 2n 2n {width} {period})
rp2 p2_drive p2 100
vp2db p2db_drive 0 pulse({vddd} 0 {period/2} 2n 2n {width+5n} {period})
rp2db p2db_drive p2db 100
vrst rst_drive 0 pwl(0 {vddd} {1.75*period} {vddd} {1.75*period+2n} 0)
rrst rst_drive rst 100

* differential input about vcmo through 1 kohm, -5 mV to +5 mV and back in steps of 0.25 mV a clock
* the corners sit in p1 after a decision, so no two decisions see the same input and none sees exactly 0 V
vdrive drive 0 pwl(0 -5m {2.25*period} -5m {42.25*period} 5m {82.25*period} -5m)
einp inp_drive 0 vol='0.55 + v(drive)/2'
einn inn_drive 0 vol='0.55 - v(drive)/2'
rinp inp_drive x2p 1k
rinn inn_drive x2n 1k
xwx2p x2p 0 cparasitic c=10f
xwx2n x2n 0 cparasitic c=10f

xcmp x2p x2n p1 rst v vb vddd 0 cmp

* next stage, the dac select gates and the bs latch of clkgen
xselp selp p2db vb vddd 0 sg13g2_nor2_1
xseln seln p2db v vddd 0 sg13g2_nor2_1
xbs bs v p2 vddd 0 sg13g2_dlhq_1

* the latch starts cleared, as rst leaves it
.nodeset v(v)=0 v(vb)={vddd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
optran 1 1 1 0 1u 0
save p1 v rst drive vddd
* the latch's regeneration at the rise of p1 aborted the run with a 20 ns step cap at ff_hot and with 5 ns at tt,
* and a 2 ns cap ran at all four corners
tran 0.5n 322.6u 6u 2n
let p1_level = v(p1)/v(vddd)
let v_level = v(v)/v(vddd)
let rst_level = v(rst)/v(vddd)
let input_v = v(drive)
wrdata comparator.txt p1_level v_level rst_level input_v
.endc
.end
