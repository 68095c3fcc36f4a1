foreach liberty $::env(POWER_LIBERTY) {
  read_liberty $liberty
}
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(RESULTS_DIR)/6_final.sdc
read_spef $::env(RESULTS_DIR)/6_final.spef

# the decimator runs at the modulator's clock, not at the 100 ns that the flow times it at
create_clock -name clk -period 3906.25 [get_ports clk]
read_vcd -scope sinc3_power_tb/dut $::env(POWER_VCD)
report_power -digits 6 > $::env(POWER_REPORT)
report_activity_annotation > $::env(POWER_REPORT).annotation
