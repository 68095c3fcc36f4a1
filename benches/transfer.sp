transfer modulator on a staircase of 0, +0.2 and -0.2 V
.include cells/modulator.sp
.include benches/modulator_harness.inc

* each level holds 160 clocks from the first clock after enable
vin_source vin_drive 0 pwl(0 0 0.636719m 0 0.636721m 0.2 1.261719m 0.2 1.261721m -0.2)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save clk en bs xmod.rst
tran 10n 1.8877m 0 100n
let rst = v(xmod.rst)
wrdata modulator.txt clk en bs rst
.endc
.end
