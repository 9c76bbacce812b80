# SLACK AT EACH CORNER
# The stock report gives one worst path over both corners, so each corner is reported on its own.
set slack_report $::env(REPORTS_DIR)/6_corner_slack.rpt
close [open $slack_report w]
foreach corner $::env(CORNERS) {
  foreach delay {max min} {
    report_checks -path_delay $delay -corner $corner -format full_clock_expanded -digits 4 >> $slack_report
  }
}
