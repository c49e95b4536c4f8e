# ==============================================================================
# corner_slack.tcl                   Worst slack of each corner after routing
# ==============================================================================
set report [file join $::env(REPORTS_DIR) 6_corner_slack.rpt]
set channel [open $report w]

puts $channel [format "%-8s %12s %12s" corner setup_ns hold_ns]
foreach corner $::env(CORNERS) {
  set setup [worst_slack -corner $corner -max]
  set hold  [worst_slack -corner $corner -min]
  puts $channel [format "%-8s %12.4f %12.4f" $corner $setup $hold]
}

close $channel
