# hooks of the stock flow: after the clock tree (POST_CTS_TCL) and after the final report
# (POST_FINAL_REPORT_TCL), told apart by the final database, which the flow writes first

if {![file exists $::env(RESULTS_DIR)/6_final.odb]} {
  # the port budgets count from the built tree, so the SDC is read again before the repair
  set ::clock_tree_built 1
  read_sdc $::env(RX_LOGIC_SDC)
  estimate_parasitics -placement
  repair_timing_helper
  detailed_placement
} else {
  # worst slacks corner by corner; the flow's own report gives only the worst of both
  set file [open $::env(REPORTS_DIR)/6_corners.rpt w]
  foreach corner $::env(CORNERS) {
    puts $file "corner $corner"
    puts $file [format "worst slack max %.2f" [worst_slack -scene $corner -max]]
    puts $file [format "worst slack min %.2f" [worst_slack -scene $corner -min]]
  }
  close $file
}
