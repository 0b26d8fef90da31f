# ------------------------------------------------------------------------------
# openroad_cells.tcl
# Port buffers, hold repair and buffer list with hs and Undel
# ------------------------------------------------------------------------------

set case_folder [file dirname [file normalize [info script]]]

# ==============================================================================
# Libraries and design
# ==============================================================================

read_lef $::env(UNDEL_HS_TLEF)
read_lef $::env(UNDEL_HS_LEF)
foreach lef $::env(UNDEL_LEFS) {
  read_lef $lef
}
read_liberty $::env(UNDEL_HS_LIBERTY)
read_liberty $::env(UNDEL_LIBERTY)

read_verilog $case_folder/openroad_cells.v
link_design openroad_cells
read_sdc $case_folder/openroad_cells.sdc

# ==============================================================================
# Helpers
# ==============================================================================

proc instance_masters {} {
  set masters [dict create]
  foreach instance [get_cells *] {
    dict set masters [get_full_name $instance] [get_property $instance ref_name]
  }
  return $masters
}

# Instances added since the snapshot, as master=count words
proc added_since { before } {
  set counts [dict create]
  dict for {name master} [instance_masters] {
    if { ![dict exists $before $name] } {
      dict incr counts $master
    }
  }
  set words {}
  foreach master [lsort [dict keys $counts]] {
    lappend words $master=[dict get $counts $master]
  }
  return $words
}

# ==============================================================================
# Outcomes
# ==============================================================================

set before [instance_masters]
buffer_ports -buffer_cell $::env(UNDEL_PORT_BUFFER)
puts "OUTCOME port_buffers [join [added_since $before]]"

set before [instance_masters]
repair_timing -hold
puts "OUTCOME hold_buffers [join [added_since $before]]"

# report_buffers is the only way to the list that repair_design draws from.
# Its filtered section announces a count, which the rows read must match.
utl::redirectStringBegin
report_buffers -filtered
set report [utl::redirectStringEnd]

set section [string first "Filtered Buffer Report:" $report]
set section_end [string first "Hold Buffer Report:" $report]
if { $section < 0 || $section_end < $section } {
  error "report_buffers printed no filtered section"
}
set listed {}
set announced -1
foreach line [split [string range $report $section $section_end] "\n"] {
  if { [regexp {^There are (\d+) buffers after filtering} $line -> count] } {
    set announced $count
  }
  set word [lindex $line 0]
  if { $word ne "" && [llength [get_lib_cells -quiet */$word]] == 1 } {
    lappend listed $word
  }
}
if { $announced != [llength $listed] } {
  error "report_buffers announced $announced filtered buffers, [llength $listed] read"
}
puts "OUTCOME buffer_list [join $listed]"
