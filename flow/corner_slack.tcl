# ==============================================================================
# corner_slack.tcl   Worst setup and hold path of each corner
# ==============================================================================

# The flow's own final report gives the worst path over both corners only.
# This one runs after it, on the same extracted parasitics.

set report $::env(REPORTS_DIR)/6_corner_slack.rpt
close [open $report w]

proc corner_title { report title } {
  set stream [open $report a]
  puts $stream "\n=========================================================================="
  puts $stream $title
  puts $stream "--------------------------------------------------------------------------"
  close $stream
}

foreach corner $::env(CORNERS) {
  foreach delay {max min} {
    corner_title $report "finish report_checks -path_delay $delay -corner $corner"
    report_checks -path_delay $delay -corner $corner -format full_clock_expanded -digits 4 >> $report
  }
}

corner_title $report "finish check_setup -verbose"
check_setup -verbose >> $report
