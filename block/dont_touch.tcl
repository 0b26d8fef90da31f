# ------------------------------------------------------------------------------
# dont_touch.tcl
# Marks every Undel instance do not touch
# ------------------------------------------------------------------------------

set undel_instances [get_cells -filter "ref_name =~ undel__*" *]
puts "undel: [llength $undel_instances] instances marked do not touch"
set_dont_touch $undel_instances
