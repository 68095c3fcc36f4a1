clock_cost modulator for 35 clocks from power-up, 32 of them converting, counted for the cost of one clock
.include cells/modulator.sp
.include benches/modulator_harness.inc
vin_source vin_drive 0 0.15

.control
set num_threads=1
save clk en bs
tran 10n 0.1377m 0 100n
wrdata clock_cost.txt clk en bs
.endc
.end
