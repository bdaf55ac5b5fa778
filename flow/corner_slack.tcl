# ---------------------------------------------------------------------------
# corner_slack.tcl    worst slack of each corner after the final report
# ---------------------------------------------------------------------------

set report [file join $::env(REPORTS_DIR) 6_corner_slack.rpt]
set stream [open $report w]
foreach corner $::env(CORNERS) {
  set setup [worst_slack -corner $corner -max]
  set hold  [worst_slack -corner $corner -min]
  puts $stream [format "corner %-6s setup %.4f hold %.4f" $corner $setup $hold]
}
close $stream
