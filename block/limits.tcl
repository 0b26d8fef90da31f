# ------------------------------------------------------------------------------
# limits.tcl
# Slew and capacitance check in place of repair_design
# ------------------------------------------------------------------------------

# Every net of the tree is a clock net, and an ideal clock's nets are not
# checked against slew limits, so the clocks are propagated for the check.
# The worst slacks are read, because the violation counts pass a pin that is
# over its limit by 1 %.
proc repair_design_helper { } {
  set clocks [all_clocks]
  if { [llength $clocks] > 0 } {
    set_propagated_clock $clocks
  }
  set slew [sta::max_slew_check_slack]
  set capacitance [sta::max_capacitance_check_slack]
  if { [llength $clocks] > 0 } {
    unset_propagated_clock $clocks
  }

  puts "undel: repair_design not run, worst max_slew slack $slew, worst max_capacitance slack $capacitance"
  if { $slew < 0 || $capacitance < 0 } {
    utl::error FLW 9001 "undel: the block breaks a slew or capacitance limit and has no data buffer to repair it"
  }
}
