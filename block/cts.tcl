# ------------------------------------------------------------------------------
# cts.tcl
# Leaves clock-tree synthesis out of the flow
# ------------------------------------------------------------------------------

set clock_sinks [llength [all_registers -clock_pins]]
puts "undel: $clock_sinks clock sinks"

# The block's tree is the netlist's own undel__clkbuf_4 tree. The command
# would stop on the missing data buffer with or without sinks, so it is
# replaced until the library has one.
rename clock_tree_synthesis undel_clock_tree_synthesis
proc clock_tree_synthesis { args } {
  puts "undel: clock_tree_synthesis not run, the library has no data buffer"
}
