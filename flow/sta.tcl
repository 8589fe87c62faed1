# ------------------------------------------------------------------------------
# sta.tcl - routed timing of cal_search at one corner
# ------------------------------------------------------------------------------

foreach lib $::env(LIB_FILES) {
  read_liberty $lib
}
read_db   $::env(ODB)
read_sdc  $::env(SDC)
set_propagated_clock [all_clocks]
read_spef $::env(SPEF)

set report [open $::env(REPORT) w]
puts $report "corner $::env(CORNER)"
close $report

# Paths
report_checks -path_delay max -group_path_count 3 -fields {slew cap fanout} \
  -format full_clock_expanded >> $::env(REPORT)
report_checks -path_delay min -group_path_count 3 -fields {slew cap fanout} \
  -format full_clock_expanded >> $::env(REPORT)

# Constraint gaps
# check_setup writes nothing when every port has its delay and every
# endpoint a clock, so anything between the markers is a gap.
set report [open $::env(REPORT) a]
puts $report "check_setup begin"
close $report
check_setup -verbose >> $::env(REPORT)
set report [open $::env(REPORT) a]
puts $report "check_setup end"
close $report

# Summary
set report [open $::env(REPORT) a]
puts $report "setup_slack_ns [sta::format_time [sta::worst_slack_cmd max] 4]"
puts $report "hold_slack_ns [sta::format_time [sta::worst_slack_cmd min] 4]"
close $report
