# ==============================================================================
# corner_slack.tcl   Worst paths of each corner and unconstrained pins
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

# ------------------------------------------------------------------------------
# Setup, hold, recovery and removal
# ------------------------------------------------------------------------------

foreach corner $::env(CORNERS) {
  foreach delay {max min} {
    corner_title $report "finish report_checks -path_delay $delay -corner $corner"
    report_checks -path_delay $delay -corner $corner -format full_clock_expanded -digits 4 >> $report
  }
}

# recovery (max) and removal (min) of each domain's reset release
foreach corner $::env(CORNERS) {
  foreach clock {clk ck250 rx_ck250} {
    foreach delay {max min} {
      corner_title $report "finish report_checks -path_group asynchronous -path_delay $delay -corner $corner -to $clock"
      report_checks -path_group asynchronous -path_delay $delay -corner $corner -to [get_clocks $clock] \
        -format full_clock_expanded -digits 4 >> $report
    }
  }
}

# ------------------------------------------------------------------------------
# Unconstrained pins
# ------------------------------------------------------------------------------

# A pin is unconstrained when no max check reaches it (setup, recovery, max
# delay or output delay), so its max slack is infinite. Pins held at a constant
# carry no path and are left out. OpenSTA's check_setup differs: it passes a
# pin whose check comes from a clock alone and flags one reached only by an
# unclocked max delay, such as u_cal_sync's first flop.
proc unconstrained { report title pins } {
  set found {}
  foreach pin $pins {
    if { [sta::pin_sim_logic_value $pin] ne "X" } {
      continue
    }
    if { [get_property $pin slack_max] eq "INF" } {
      lappend found [get_full_name $pin]
    }
  }
  corner_title $report $title
  set stream [open $report a]
  puts $stream "checked [llength $pins]"
  puts $stream "unconstrained [llength $found]"
  foreach name [lsort $found] {
    puts $stream "  $name"
  }
  close $stream
}

# The clock tree's dummy loads leave outputs open, which the timing graph
# counts as endpoints, so only cell inputs and output ports are checked.
set end_pins {}
foreach pin [sta::endpoints] {
  if { [get_property $pin direction] ne "output" || [get_property $pin is_port] } {
    lappend end_pins $pin
  }
}

# An open pin's net reads NULL.
set launch_pins {}
foreach pin [all_registers -output_pins] {
  set net [get_nets -quiet -of_objects $pin]
  if { [llength $net] > 0 && $net ne "NULL" } {
    lappend launch_pins $pin
  }
}

unconstrained $report "finish unconstrained endpoints" $end_pins
unconstrained $report "finish unconstrained startpoints" $launch_pins

corner_title $report "finish check_setup -verbose"
check_setup -verbose >> $report
