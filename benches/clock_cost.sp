clock_cost modulator for 32 clocks from enable, timed for the cpu cost of one clock
.include cells/modulator.sp
.include benches/modulator_harness.inc
vin_source vin_drive 0 0.15

.control
set num_threads=1
save clk en bs
tran 10n 0.1377m
wrdata clock_cost.txt clk en bs
.endc
.end
