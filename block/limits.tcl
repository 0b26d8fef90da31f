# ------------------------------------------------------------------------------
# limits.tcl
# Slew and capacitance check in place of repair_design
# ------------------------------------------------------------------------------

proc repair_design_helper { } {
  set slew [sta::max_slew_violation_count]
  set capacitance [sta::max_capacitance_violation_count]
  puts "undel: repair_design not run, max_slew violations $slew, max_capacitance violations $capacitance"
  if { $slew + $capacitance > 0 } {
    utl::error FLW 9001 "undel: the block breaks a slew or capacitance limit and has no data buffer to repair it"
  }
}
