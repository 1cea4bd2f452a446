# SLACK AT EACH CORNER
# The flow's own metrics keep only the worst over both corners.
set report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
puts $report "time_unit_s [sta::unit_scale time]"
foreach corner $::env(CORNERS) {
  puts $report "$corner setup [sta::worst_slack -max -corner $corner]"
  puts $report "$corner hold [sta::worst_slack -min -corner $corner]"
}
close $report
