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

  # what the antenna check after detailed routing can count against: the kit's antenna rules on
  # the routing layers and the gate areas on the input pins of the cells in use
  set layers 0
  set ruled 0
  foreach layer [[ord::get_db_tech] getLayers] {
    if {[$layer getType] == "ROUTING"} {
      incr layers
      if {[$layer hasDefaultAntennaRule]} { incr ruled }
    }
  }
  set masters [dict create]
  foreach inst [[ord::get_db_block] getInsts] {
    dict set masters [[$inst getMaster] getName] [$inst getMaster]
  }
  set pins 0
  set gated 0
  foreach master [dict values $masters] {
    foreach mterm [$master getMTerms] {
      if {[$mterm getIoType] == "INPUT" && [$mterm getSigType] == "SIGNAL"} {
        incr pins
        if {[$mterm hasDefaultAntennaModel]} { incr gated }
      }
    }
  }
  set file [open $::env(REPORTS_DIR)/6_antenna_rules.rpt w]
  puts $file "antenna rules on $ruled of $layers routing layers"
  puts $file "gate area on $gated of $pins input pins of the cells used"
  close $file

  # the stock flow's metric reports are skipped at every step (SKIP_REPORT_METRICS); of the
  # final one the bench reads the power at each corner and the cells' count and area, made here
  # on the final report's extracted parasitics
  set name $::env(REPORTS_DIR)/6_power.rpt
  close [open $name w]
  foreach corner $::env(CORNERS) {
    set file [open $name a]
    puts $file "Corner: $corner"
    close $file
    report_power -corner $corner >> $name
  }
  report_design_area_metrics
}
