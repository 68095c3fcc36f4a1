foreach liberty $::env(CORNER_LIBERTY) {
  read_liberty $liberty
}
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(RESULTS_DIR)/6_final.sdc
read_spef $::env(RESULTS_DIR)/6_final.spef

set report $::env(CORNER_REPORT)
report_worst_slack -max -digits 4 > $report
report_worst_slack -min -digits 4 >> $report
report_checks -path_delay max -digits 4 > $report.max_path
report_checks -path_delay min -digits 4 > $report.min_path
