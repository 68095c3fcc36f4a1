* clock generator timing with the switch gates as load

.param period=3.90625u

* supplies and inputs
vdd vdd 0 dc {vdd}
vddd vddd 0 dc {vddd}
vclk clk_src 0 pulse(0 {vddd} {period/2} 2n 2n {period/2-2n} {period})
rclk clk_src clk 100
ven en_src 0 pwl(0 0 {1.3*period} 0 {1.3*period+2n} {vddd})
ren en_src en 100

.include benches/clkgen_loads.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vddd) v(clk) v(en) v(p1) v(p1d) v(p1db) v(p2) v(p2d) v(p2db) v(selp) v(seln) v(rst) v(ens) v(v) v(bs)
tran 0.1n 26.95u 0 10n
wrdata clock_timing.txt v(vddd) v(clk) v(en) v(p1) v(p1d) v(p1db) v(p2) v(p2d) v(p2db) v(selp) v(seln) v(rst) v(ens) v(v) v(bs)
.endc
.end
