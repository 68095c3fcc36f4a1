supply modulator current while converting
.include cells/modulator.sp
.include benches/modulator_harness.inc
vin_source vin_drive 0 0.15

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save clk en vdd#branch vddd#branch xmod.rst
tran 10n 0.3877m 0 100n
let idd = -i(vdd)
let iddd = -i(vddd)
let rst = v(xmod.rst)
wrdata supply.txt clk en idd iddd rst
.endc
.end
