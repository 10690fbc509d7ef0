# SDF round trip of a block

source [file join [file dirname [file normalize [info script]]] common.tcl]

set liberties [weft_setting LIBERTY]
set verilog [weft_setting VERILOG]
set top [weft_setting TOP]
set load [weft_setting LOAD]
set slew [weft_setting SLEW]
set calculator [weft_setting CALCULATOR]
set spef [expr {[info exists ::env(WEFT_SPEF)] ? $::env(WEFT_SPEF) : ""}]
set sdf [expr {[info exists ::env(WEFT_SDF)] ? $::env(WEFT_SDF) : ""}]
set writes [expr {[info exists ::env(WEFT_WRITE)] ? $::env(WEFT_WRITE) : ""}]
if {($spef eq "") == ($sdf eq "")} {
    error "give exactly one of WEFT_SPEF and WEFT_SDF"
}
if {[llength $writes] % 2} {
    error "WEFT_WRITE holds [llength $writes] words, not a path and digits for each file"
}

# Read the design and its delays
foreach liberty $liberties {
    read_liberty $liberty
}
read_verilog $verilog
link_design $top
if {$spef ne ""} {
    read_spef $spef
} else {
    read_sdf $sdf
}

# Load the outputs and ramp the inputs
set_cmd_units -time ns -capacitance pF
set_load $load [all_outputs]
set_input_transition $slew [all_inputs]

# Time the block
set_delay_calculator $calculator
sta::find_timing_cmd 1

# Print the worst arrival of every pin on both edges for both path delays,
# or none where the search reached no arrival
set names [lsort [concat [lmap pin [get_pins -hierarchical *] {get_full_name $pin}] \
    [lmap port [get_ports *] {get_full_name $port}]]]
set lines {}
foreach name $names {
    set vertex [lindex [[weft_pin $name] vertices] 0]
    foreach edge {rise fall} {
        foreach delay {min max} {
            set path [sta::vertex_worst_arrival_path_rf $vertex $edge $delay]
            if {$path eq "NULL" || $path eq ""} {
                lappend lines "weft: arrival $name $edge $delay none"
            } else {
                lappend lines [format "weft: arrival %s %s %s %.9g" $name $edge $delay [expr {[$path arrival] * 1e9}]]
            }
        }
    }
}

# Print the cell of every instance
set instances [get_cells *]
foreach instance $instances {
    lappend lines "weft: cell [get_full_name $instance] [get_property $instance ref_name]"
}

# Print the delay of every cell arc as report_edges does, at the digits of
# each SDF file
#
# write_sdf writes 3 digits unless given -digits, so the arcs of a file with
# the default digits are printed at 3.
if {$spef ne ""} {
    set scene [sta::cmd_scene]
    foreach digits [lsort -unique [lmap {path digits} $writes {set digits}]] {
        set places [expr {$digits eq "default" ? 3 : $digits}]
        foreach instance $instances {
            foreach edge [sta::instance_edges $instance] {
                set from [get_property [$edge from_pin] lib_pin_name]
                set to [get_property [$edge to_pin] lib_pin_name]
                foreach arc [$edge timing_arcs] {
                    lappend lines [join [list weft: arc $digits [get_full_name $instance] $from $to \
                        [$arc from_edge] [$arc to_edge] [sta::format_time [$edge arc_delay $arc $scene min] $places] \
                        [sta::format_time [$edge arc_delay $arc $scene max] $places]]]
                }
            }
        }
    }
}

# Print how many arcs the SDF annotated, and each arc it left out
if {$sdf ne ""} {
    sta::with_output_to_variable report {report_annotated_delay -report_unannotated -max_lines 1000000}
    foreach line [split $report \n] {
        if {[regexp {^(cell arcs|internal net arcs|net arcs from primary inputs|net arcs to primary outputs)\s+(\d+)\s+(\d+)\s+(\d+)\s*$} \
                 $line -> kind total annotated missing]} {
            lappend lines "weft: annotated [string map {{ } _} $kind] $total $annotated"
        } elseif {[regexp {^\s*delay\s+(\S+) -> (\S+)\s*$} $line -> from to]} {
            lappend lines "weft: unannotated $from $to"
        }
    }
}

# Write the SDF files
foreach {path digits} $writes {
    if {$digits eq "default"} {
        write_sdf -no_timestamp -no_version $path
    } else {
        write_sdf -digits $digits -no_timestamp -no_version $path
    }
    lappend lines "weft: wrote $digits $path"
}

foreach line $lines {
    puts $line
}
puts "weft: done [llength $lines]"
