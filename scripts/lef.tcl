# ------------------------------------------------------------------------------
# lef.tcl
# LEF abstract of one row cell from its GDS
# ------------------------------------------------------------------------------

# ==============================================================================
# Pin rules
# ==============================================================================

# Signal pins are written in this order, inputs first. A port in neither list
# stops the script, because its direction would be a guess.
set input_pins      {A A0 A1 S CLK RESET_B}
set output_pins     {Y X Q HI LO}

set supply_use      [dict create VGND ground VNB ground VPB power VPWR power]
set class_supplies  [dict create \
    core    {VGND VNB VPB VPWR} \
    welltap {VGND VPWR}]
set class_lef       [dict create \
    core    "CORE" \
    welltap "CORE WELLTAP"]

set site            unit
set symmetry        "X Y"

set project_root    [file dirname [file dirname [file normalize [info script]]]]

# ==============================================================================
# Procedures
# ==============================================================================

proc setting {name {default ""}} {
    if {[info exists ::env($name)] && $::env($name) ne ""} {
        return $::env($name)
    }
    if {$default ne ""} {
        return $default
    }
    error "$name is not set"
}

# GDS path for the header, relative to the project so that it is the same on
# every machine and from every working folder
proc shown_path {path} {
    set root [file split $::project_root]
    set full [file split [file normalize $path]]
    if {[lrange $full 0 [expr {[llength $root] - 1}]] eq $root} {
        return [file join {*}[lrange $full [llength $root] end]]
    }
    return [file tail $path]
}

proc cell_ports {} {
    set names {}
    set index [port first]
    while {$index ne "" && $index >= 0} {
        set name [port $index name]
        if {$name ne "" && [lsearch -exact $names $name] < 0} {
            lappend names $name
        }
        set index [port $index next]
    }
    return $names
}

proc write_lef {} {
    global input_pins output_pins supply_use class_supplies class_lef
    global site symmetry

    set cell        [setting UNDEL_CELL]
    set gds         [setting UNDEL_GDS]
    set lef         [setting UNDEL_LEF]
    set class       [setting UNDEL_CLASS core]

    if {![dict exists $class_lef $class]} {
        error "UNDEL_CLASS is '$class', not one of: [dict keys $class_lef]"
    }
    if {![file readable $gds]} {
        error "no GDS at $gds"
    }

    # Read the layout
    gds read $gds
    if {[lsearch -exact [cellname list allcells] $cell] < 0} {
        error "$gds holds no cell $cell"
    }
    load $cell
    select top cell
    if {[property FIXED_BBOX] eq ""} {
        error "$cell has neither areaid.sc (81/4) nor prBoundary (235/4), so Magic has no abutment box"
    }

    # Check the ports against the class
    set found    [cell_ports]
    set supplies [dict get $class_supplies $class]
    foreach name $supplies {
        if {[lsearch -exact $found $name] < 0} {
            error "$cell has no $name port, which a $class cell needs"
        }
    }
    set signals {}
    foreach name [concat $input_pins $output_pins] {
        if {[lsearch -exact $found $name] >= 0} {
            lappend signals $name
        }
    }
    foreach name $found {
        if {[lsearch -exact [concat $signals $supplies] $name] < 0} {
            error "$cell has a port $name that no rule gives a direction for a $class cell"
        }
    }

    # Pin directions, uses and order
    set pins [concat $signals $supplies]
    set index 0
    foreach name $pins {
        if {[lsearch -exact $input_pins $name] >= 0} {
            port $name class input
            port $name use signal
        } elseif {[lsearch -exact $output_pins $name] >= 0} {
            port $name class output
            port $name use signal
        } else {
            port $name class inout
            port $name use [dict get $supply_use $name]
        }
        port $name index [incr index]
    }

    # Macro properties
    property LEFclass    [dict get $class_lef $class]
    property LEFsite     $site
    property LEFsymmetry $symmetry

    # Write and check the abstract
    set ::partial $lef.tmp
    file delete -force $::partial
    lef write $::partial
    if {![file exists $::partial]} {
        error "Magic wrote no $lef"
    }
    set channel [open $::partial r]
    set body [read $channel]
    close $channel
    set lines [split $body "\n"]
    foreach line [list "MACRO $cell" "END $cell" "END LIBRARY"] {
        if {[lsearch -exact $lines $line] < 0} {
            error "Magic wrote no line '$line' for $cell"
        }
    }
    foreach name $pins {
        if {[lsearch -exact $lines "  PIN $name"] < 0} {
            error "Magic wrote no PIN $name for $cell"
        }
    }

    # The hs technology LEF defines no nwell or pwell layer, so OpenROAD warns
    # on every well shape. Well geometry is dropped and the pins keep their use.
    # NOWIREEXTENSIONATPIN is obsolete in LEF 5.7 and draws a warning too.
    set kept {}
    set in_well 0
    foreach line $lines {
        if {[string trim $line] eq "NOWIREEXTENSIONATPIN ON ;"} {
            continue
        }
        if {[regexp {^\s+LAYER (nwell|pwell) ;$} $line]} {
            set in_well 1
            continue
        }
        if {$in_well && [regexp {^\s+(RECT|POLYGON) } $line]} {
            continue
        }
        set in_well 0
        lappend kept $line
    }
    set lines {}
    foreach line $kept {
        if {[string trim $line] eq "END" && [string trim [lindex $lines end]] eq "PORT"} {
            set lines [lrange $lines 0 end-1]
            continue
        }
        lappend lines $line
    }
    set body [join $lines "\n"]

    # Generator header
    set channel [open $::partial w]
    fconfigure $channel -translation lf
    puts $channel "# Generated by scripts/lef.tcl (Magic lef write) from [shown_path $gds]"
    puts -nonewline $channel $body
    close $channel
    file rename -force $::partial $lef
}

# ==============================================================================
# Main
# ==============================================================================

# Magic reads commands from its input once a script stops, so every path ends
# in exit. The LEF is written beside the target and renamed only when complete,
# so a failed run leaves the previous LEF as it was.
set partial ""
if {[catch write_lef message]} {
    puts stderr "lef.tcl: $message"
    if {$partial ne ""} {
        file delete -force $partial
    }
    exit 1
}
exit 0
