# Worst slack of every path group at each corner, on the extracted and derated layout.
set report $::env(REPORTS_DIR)/6_corners.rpt
set channel [open $report w]
close $channel

foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    set channel [open $report a]
    puts $channel "corner $corner $check"
    close $channel
    report_checks -scenes $corner -path_delay $delay -format slack_only -digits 4 >> $report
  }
}
