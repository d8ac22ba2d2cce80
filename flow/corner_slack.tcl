# SLACK BY CORNER
# The final report gives the worst slack over all corners together, so the
# worst path of each group is written again for each corner on its own.
set corner_report $::env(REPORTS_DIR)/6_corner_slack.rpt
set channel [open $corner_report w]
close $channel

foreach corner $::env(CORNERS) {
  set channel [open $corner_report a]
  puts $channel "Corner: $corner"
  close $channel
  report_checks -path_delay max -scenes $corner -format end -group_path_count 1 -digits 3 >> $corner_report
  report_checks -path_delay min -scenes $corner -format end -group_path_count 1 -digits 3 >> $corner_report
}
