* clock generator run well past the end of its count, with the modulator runs' integration and clock edges

.param period=3.90625u
* en rises while clk is high, where the modulator runs and clkgen_timing do not raise it
.param enable_time={2.2*period}

* gear integration and a 100 ns step cap, as in the modulator runs
.option method=gear

* supplies, ramped up from zero in 1 us
vdd vdd_source 0 pwl(0 0 1u {vdd})
rdd vdd_source vdd 0.5
vddd vddd_source 0 pwl(0 0 1u {vddd})
rddd vddd_source vddd 0.5

* clock and enable through 100 ohm, edges in eight pieces with a breakpoint 10 ns ahead, as in the modulator runs
vclk_source clk_drive 0 pwl(0 0 0.25n {1*vddd/8} 0.5n {2*vddd/8} 0.75n {3*vddd/8} 1n {4*vddd/8} 1.25n {5*vddd/8} 1.5n {6*vddd/8} 1.75n {7*vddd/8} 2n {8*vddd/8} {period/2-10n} {vddd} {period/2} {vddd} {period/2+0.25n} {(8-1)*vddd/8} {period/2+0.5n} {(8-2)*vddd/8} {period/2+0.75n} {(8-3)*vddd/8} {period/2+1n} {(8-4)*vddd/8} {period/2+1.25n} {(8-5)*vddd/8} {period/2+1.5n} {(8-6)*vddd/8} {period/2+1.75n} {(8-7)*vddd/8} {period/2+2n} {(8-8)*vddd/8} {period-10n} 0 {period} 0) r=0
rclk clk_drive clk 100
ven_source en_drive 0 pwl(0 0 {enable_time-10n} 0 {enable_time} 0 {enable_time+0.25n} {1*vddd/8} {enable_time+0.5n} {2*vddd/8} {enable_time+0.75n} {3*vddd/8} {enable_time+1n} {4*vddd/8} {enable_time+1.25n} {5*vddd/8} {enable_time+1.5n} {6*vddd/8} {enable_time+1.75n} {7*vddd/8} {enable_time+2n} {8*vddd/8})
ren en_drive en 100

.include benches/clkgen_loads.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vddd) v(clk) v(en) v(rst)
tran 10n 183.59375u 0 100n uic
wrdata reset.txt v(vddd) v(clk) v(en) v(rst)
.endc
.end
