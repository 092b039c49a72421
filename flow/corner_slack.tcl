# WORST PATHS AT EACH CORNER
set report $::env(REPORTS_DIR)/seq_corner_slack.rpt
file delete $report
foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    set file [open $report a]
    puts $file "==== corner $corner $check"
    close $file
    report_checks -corner $corner -path_delay $delay -digits 4 >> $report
  }
}
