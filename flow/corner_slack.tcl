# ==============================================================================
# corner_slack.tcl : worst slack of the routed design at each corner
# ==============================================================================
set summary [open $::env(REPORTS_DIR)/6_finish_corners.rpt w]
foreach corner $::env(CORNERS) {
  puts $summary [format "worst slack setup %-6s %.4f" $corner [worst_slack -max -scene $corner]]
  puts $summary [format "worst slack hold  %-6s %.4f" $corner [worst_slack -min -scene $corner]]
}
close $summary

# Worst paths of each corner
foreach corner $::env(CORNERS) {
  report_checks -path_delay min_max -scenes $corner -format full_clock_expanded \
    >> $::env(REPORTS_DIR)/6_finish_corners.rpt
}
