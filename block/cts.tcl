# ------------------------------------------------------------------------------
# cts.tcl
# Runs clock-tree synthesis only where a clock sink exists
# ------------------------------------------------------------------------------

set clock_sinks [llength [all_registers -clock_pins]]
puts "undel: $clock_sinks clock sinks"

# With no sink there is no tree to build, and the command would stop on the
# missing data buffer before it looked for one
if { $clock_sinks == 0 } {
  rename clock_tree_synthesis undel_clock_tree_synthesis
  proc clock_tree_synthesis { args } {
    puts "undel: clock_tree_synthesis not run, the block has no clock sink"
  }
}
