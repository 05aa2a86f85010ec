# Routed muna_ctrl at one corner, with the flow's constraints and the extracted parasitics
set corner $::env(MUNA_CORNER)
foreach library $::env([string toupper $corner]_LIB_FILES) {
    read_liberty $library
}
read_db $::env(RESULTS_DIR)/6_final.odb
read_spef $::env(RESULTS_DIR)/6_final.spef

set ::clock_tree_built 1
source $::env(MUNA_SDC)

# Paths for the record, then the figures
set report $::env(REPORTS_DIR)/timing_$corner.rpt
report_checks -path_delay max -group_path_count 5 -digits 3 > $report
report_checks -path_delay min -group_path_count 5 -digits 3 >> $report
report_checks -path_delay max -from [get_ports ovr] -group_path_count 2 -digits 3 >> $report

# Worst setup slack of the paths between two pin lists
proc worst_setup {from to} {
    set paths [find_timing_paths -path_delay max -sort_by_slack -group_path_count 1 {*}$from {*}$to]
    if {[llength $paths] == 0} {
        error "no setup path from $from to $to"
    }
    return [format %.4f [get_property [lindex $paths 0] slack]]
}

set registers [list -from [all_registers -clock_pins]]
set asynchronous [list -from [get_ports {en rst_n ovr}]]
set register_slack [worst_setup $registers [list -to [all_registers -data_pins]]]
set output_slack [worst_setup $registers [list -to [all_outputs]]]
set async_slack [worst_setup $asynchronous {}]

# Endpoints that check_setup finds unconstrained, none if it writes nothing
set checks $::env(REPORTS_DIR)/check_setup_$corner.txt
check_setup -verbose -unconstrained_endpoints > $checks
set handle [open $checks]
set text [string trim [read $handle]]
close $handle
if {$text eq ""} {
    set unconstrained 0
} elseif {![regexp {There (?:is|are) (\d+) unconstrained endpoints?} $text -> unconstrained]} {
    error "check_setup wrote a report that is not understood: $text"
}

set figures [open $::env(REPORTS_DIR)/timing_$corner.txt w]
puts $figures "corner $corner"
puts $figures "register_slack_ns $register_slack"
puts $figures "output_slack_ns $output_slack"
puts $figures "async_slack_ns $async_slack"
puts $figures "hold_slack_ns [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd min]]]"
puts $figures "unconstrained_endpoints $unconstrained"
close $figures
