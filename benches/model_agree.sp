model_agree modulator converting +0.15 V from enable, for the window that the model is held to
.include cells/modulator.sp
.include benches/modulator_harness.inc
vin_source vin_drive 0 0.15

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save clk en bs xmod.rst
tran 10n 0.6377m 0 100n
let rst = v(xmod.rst)
wrdata modulator.txt clk en bs rst
.endc
.end
