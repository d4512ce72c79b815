# Worst setup and hold paths of each corner, after the final report's SPEF

set report $::env(REPORTS_DIR)/6_corner_slack.rpt
set stream [open $report w]
close $stream

foreach corner $::env(CORNERS) {
  foreach delay {max min} {
    set stream [open $report a]
    puts $stream "== corner $corner path_delay $delay"
    close $stream
    report_checks -path_delay $delay -scenes $corner -group_path_count 1 -digits 3 \
      -format full_clock_expanded >> $report
  }
}

set stream [open $report a]
puts $stream "== end"
close $stream
