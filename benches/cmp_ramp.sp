comparator offset from a differential ramp up and down in 0.5 mV steps

* supplies
vdd vdd_source 0 {vdd}
rdd vdd_source vdd 0.5
vddd vddd_source 0 {vddd}
rddd vddd_source vddd 0.5

* phases as in ota1_step, rst clears the sr latch for two clocks
.param period=3.90625u
.param width={period/2-22n}
* the rise of p1 starts the latch's regeneration, so it is drawn as eight straight pieces with a breakpoint
* 10 ns ahead, as the modulator's clock edges, to keep the time step short there under the 20 ns cap
vp1 p1_drive 0 pwl(0 {vddd} {width} {vddd} {width+2n} 0 {period-12n} 0 {period-2n} 0
+ {period-1.75n} {1*vddd/8} {period-1.5n} {2*vddd/8} {period-1.25n} {3*vddd/8} {period-1n} {4*vddd/8}
+ {period-0.75n} {5*vddd/8} {period-0.5n} {6*vddd/8} {period-0.25n} {7*vddd/8} {period} {vddd}) r=0
rp1 p1_drive p1 100
vp2 p2_drive 0 pulse(0 {vddd} {period/2} 2n 2n {width} {period})
rp2 p2_drive p2 100
vp2db p2db_drive 0 pulse({vddd} 0 {period/2} 2n 2n {width+5n} {period})
rp2db p2db_drive p2db 100
vrst rst_drive 0 pwl(0 {vddd} {1.75*period} {vddd} {1.75*period+2n} 0)
rrst rst_drive rst 100

* differential input about vcmo through 1 kohm, -2 mV to +2 mV and back in steps of 0.5 mV a clock
* the corners sit in p1 after a decision, so no two decisions see the same input and none sees exactly 0 V
vdrive drive 0 pwl(0 -2m {2.25*period} -2m {10.25*period} 2m {18.25*period} -2m)
einp inp_drive 0 vol='0.55 + v(drive)/2'
einn inn_drive 0 vol='0.55 - v(drive)/2'
rinp inp_drive x2p 1k
rinn inn_drive x2n 1k
xwx2p x2p 0 cparasitic c=10f
xwx2n x2n 0 cparasitic c=10f

xcmp x2p x2n p1 rst v vb vddd 0 cmp

* next stage, the dac select gates and the bs latch's pass gate and inverter of clkgen
xselp selp p2db vb vddd 0 sg13g2_nor2_1
xseln seln p2db v vddd 0 sg13g2_nor2_1
xbsnn vb p2 bsn 0 sg13_lv_nmos w=0.42u l=0.13u ng=1 $ size of the bs latch's pass gate in clkgen, which is driven by ck and ckb
xbsnp vb p2db bsn vddd sg13_lv_pmos w=0.42u l=0.13u ng=1 $ size of the bs latch's pass gate in clkgen, which is driven by ck and ckb
xbs bs bsn vddd 0 sg13g2_inv_1

* the latch starts cleared, as rst leaves it
.nodeset v(v)=0 v(vb)={vddd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
optran 1 1 1 0 1u 0
save p1 v rst drive vddd
* with plain 2 ns ramps on p1, the latch's regeneration aborted the run with a 20 ns step cap at ff_hot and with
* 5 ns at tt
tran 0.5n 72.6u 6u 20n
rusage totiter traniter tranpoints
let p1_level = v(p1)/v(vddd)
let v_level = v(v)/v(vddd)
let rst_level = v(rst)/v(vddd)
let input_v = v(drive)
wrdata comparator.txt p1_level v_level rst_level input_v
.endc
.end
