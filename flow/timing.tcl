# Routed muna_ctrl at one corner, with the flow's constraints and the extracted parasitics
set corner $::env(MUNA_CORNER)
foreach library $::env([string toupper $corner]_LIB_FILES) {
    read_liberty $library
}
read_db $::env(RESULTS_DIR)/6_final.odb
read_spef $::env(RESULTS_DIR)/6_final.spef

set ::clock_tree_built 1
source $::env(MUNA_SDC)

# Paths for the record, then the two figures
set report $::env(REPORTS_DIR)/timing_$corner.rpt
report_checks -path_delay max -group_path_count 5 -digits 3 > $report
report_checks -path_delay min -group_path_count 5 -digits 3 >> $report

set figures [open $::env(REPORTS_DIR)/timing_$corner.txt w]
puts $figures "corner $corner"
puts $figures "setup_slack_ns [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd max]]]"
puts $figures "hold_slack_ns [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd min]]]"
close $figures
