# Parasitics come from the global routes here, as the flow estimated them for its repair.
set corner_slack_report 5_1_corner_slack.rpt
source [file join [file dirname [info script]] corner_slack.tcl]
