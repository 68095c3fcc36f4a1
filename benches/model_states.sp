model_states modulator converting -0.09 V from enable, for the per-cycle states that the model is held to
.include cells/modulator.sp
.include benches/modulator_harness.inc
vin_source vin_drive 0 -0.09

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save clk en bs xmod.x1p xmod.x1n xmod.x2p xmod.x2n xmod.rst
tran 10n 0.2783m 0 100n
let x1p = v(xmod.x1p)
let x1n = v(xmod.x1n)
let x2p = v(xmod.x2p)
let x2n = v(xmod.x2n)
let rst = v(xmod.rst)
wrdata modulator.txt clk en bs x1p x1n x2p x2n rst
.endc
.end
