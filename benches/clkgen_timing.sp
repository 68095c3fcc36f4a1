* clock generator timing with the switch gates as load

.param period=3.90625u

* supplies and inputs
vdd vdd 0 dc {vdd}
vddd vddd 0 dc {vddd}
* clock edges in eight straight pieces, as in the modulator harness, since a plain 2 ns ramp aborted at the
* start of a clock edge at sf, -20 C, 1.08 V, and with a 1 ns step cap at ff, -20 C, 1.32 V
vclk clk_src 0 pwl(0 0 {period/2-10n} 0 {period/2} 0 {period/2+0.25n} {1*vddd/8} {period/2+0.5n} {2*vddd/8} {period/2+0.75n} {3*vddd/8} {period/2+1n} {4*vddd/8} {period/2+1.25n} {5*vddd/8} {period/2+1.5n} {6*vddd/8} {period/2+1.75n} {7*vddd/8} {period/2+2n} {8*vddd/8} {period-10n} {vddd} {period} {vddd} {period+0.25n} {7*vddd/8} {period+0.5n} {6*vddd/8} {period+0.75n} {5*vddd/8} {period+1n} {4*vddd/8} {period+1.25n} {3*vddd/8} {period+1.5n} {2*vddd/8} {period+1.75n} {1*vddd/8} {period+2n} {0*vddd/8} {3*period/2-10n} 0 {3*period/2} 0) r={period/2}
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
