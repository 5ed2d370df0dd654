# Worst paths at each corner on their own; the stock report gives only the worst over both.
set corner_report $::env(REPORTS_DIR)/6_corner_checks.rpt
set stream [open $corner_report w]
close $stream

foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    set stream [open $corner_report a]
    puts $stream "== $check $corner"
    close $stream
    report_checks -corner $corner -path_delay $delay -digits 4 -format full_clock_expanded >> $corner_report
  }
}
