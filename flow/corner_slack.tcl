# SLACK AT EACH CORNER
# The flow's own metrics keep only the worst over both corners. flow/grt_slack.tcl names the
# report of global routing before it sources this file.
if {![info exists corner_slack_report]} {
  set corner_slack_report 6_corner_slack.rpt
}
set report [open $::env(REPORTS_DIR)/$corner_slack_report w]
puts $report "time_unit_s [sta::unit_scale time]"
foreach corner $::env(CORNERS) {
  puts $report "$corner setup [sta::worst_slack -max -corner $corner]"
  puts $report "$corner hold [sta::worst_slack -min -corner $corner]"
}
close $report
