# SLACK BY CORNER
# The stock report gives the worst over both corners only, so each corner is written apart.
set corner_report [file join $::env(REPORTS_DIR) 6_corner_slack.rpt]
set report_file [open $corner_report w]
foreach corner $::env(CORNERS) {
  puts $report_file "corner $corner"
  puts $report_file "setup_slack_ns [format %.4f [sta::worst_slack -corner $corner -max]]"
  puts $report_file "hold_slack_ns [format %.4f [sta::worst_slack -corner $corner -min]]"
}
close $report_file
