# Worst slack of every path group at each corner, with the derates of the constraints

set slack_report $::env(REPORTS_DIR)/6_corner_slack.rpt
file delete -force $slack_report

foreach corner $::env(CORNERS) {
  foreach check {max min} {
    set channel [open $slack_report a]
    puts $channel "corner $corner"
    puts $channel $check
    close $channel
    report_checks -path_delay $check -corner $corner -format slack_only -digits 4 >> $slack_report
  }
}
