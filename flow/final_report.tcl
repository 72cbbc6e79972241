# Worst slack by corner and check
set slack_report $::env(REPORTS_DIR)/6_corner_slack.rpt
close [open $slack_report w]
foreach corner $::env(CORNERS) {
  foreach {check path_delay} {setup max hold min} {
    set channel [open $slack_report a]
    puts $channel "corner $corner $check"
    close $channel
    report_checks -scenes $corner -path_delay $path_delay -format slack_only -digits 3 \
      >> $slack_report
  }
}
