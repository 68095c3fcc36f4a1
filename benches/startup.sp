startup modulator from enable at a chosen phase of clk
.include cells/modulator.sp
.include benches/modulator_harness.inc
vin_source vin_drive 0 0.15

* enable moved to the phase under test, as a fraction of the period after a rising clk edge
* ngspice takes the last definition of a parameter, so this one replaces the harness's
.param enable_time={(2+enable_phase)*period}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save clk en vcmo vdd xmod.p1 xmod.p2 xmod.rst xmod.x1p xmod.x1n xmod.x2p xmod.x2n xmod.gp1 xmod.gn1 xmod.xota1.tail
tran 10n 0.17285m 0 100n
let p1 = v(xmod.p1)
let p2 = v(xmod.p2)
let rst = v(xmod.rst)
let x1p = v(xmod.x1p)
let x1n = v(xmod.x1n)
let x2p = v(xmod.x2p)
let x2n = v(xmod.x2n)
let gp = v(xmod.gp1)
let gn = v(xmod.gn1)
let tail = v(xmod.xota1.tail)
wrdata modulator.txt clk en p1 p2 rst x1p x1n x2p x2n vcmo gp gn tail vdd
.endc
.end
