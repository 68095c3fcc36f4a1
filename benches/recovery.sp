recovery modulator overloaded at 1.0 FS from enable, then converting 0.5 FS
.include cells/modulator.sp
.include benches/modulator_harness.inc

* +0.3 V for cycles 0 to 63, +0.15 V from cycle 64, changed in mid p2 of cycle 63
vin_source vin_drive 0 pwl(0 0.3 {66.75*period} 0.3 {66.75*period+2n} 0.15)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save clk en bs xmod.x1p xmod.x1n xmod.x2p xmod.x2n xmod.rst
tran 10n 0.8877m 0 100n
let x1p = v(xmod.x1p)
let x1n = v(xmod.x1n)
let x2p = v(xmod.x2p)
let x2n = v(xmod.x2n)
let rst = v(xmod.rst)
wrdata modulator.txt clk en bs x1p x1n x2p x2n rst
.endc
.end
