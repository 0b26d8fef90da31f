# ------------------------------------------------------------------------------
# paths.tcl
# Divider and reset paths of the routed block
# ------------------------------------------------------------------------------

set ::paths_report $::env(REPORTS_DIR)/6_paths.rpt

proc paths_title { title } {
  set stream [open $::paths_report a]
  puts $stream "\n=========================================================================="
  puts $stream $title
  puts $stream "--------------------------------------------------------------------------"
  close $stream
}

proc net_of { pin } {
  return [get_full_name [get_nets -of_objects [get_pins $pin]]]
}

# Dividers
set dividers [lsort [lmap cell [get_cells -filter "ref_name == undel__div2_1" *] { get_full_name $cell }]]
if { [llength $dividers] == 0 } {
  utl::error FLW 9002 "undel: the block has no undel__div2_1 for the paths report"
}
close [open $::paths_report w]
puts "undel: paths of [llength $dividers] dividers in $::paths_report"

# Each Q is the source of a generated clock, so OpenSTA starts these paths at
# Q and counts the tree and CLK to Q as the clock's source latency. They are
# reported in the default format, because full_clock_expanded ends this
# OpenROAD with a segmentation fault on the source path of clk_div8, the
# third generated clock of the chain.
foreach divider $dividers {
  foreach kind { max min } {
    paths_title "divider $divider $kind"
    report_checks -path_delay $kind -through [get_pins $divider/Q] >> $::paths_report
  }

  foreach next $dividers {
    if { [net_of $next/CLK] eq [net_of $divider/Q] } {
      paths_title "divider $divider next $next"
      report_checks -path_delay max -through [get_pins $divider/Q] \
        -rise_to [get_pins $next/CLK] -unconstrained >> $::paths_report
    }
  }
}

# Reset, against each divider's recovery and removal checks
set reset_pins [get_pins [lmap divider $dividers { string cat $divider/RESET_B }]]
foreach kind { max min } {
  paths_title "reset $kind"
  report_checks -path_delay $kind -to $reset_pins \
    -group_path_count [llength $dividers] >> $::paths_report
}
