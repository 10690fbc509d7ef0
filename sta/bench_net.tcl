# Time one proof net of the glue block

source [file join [file dirname [file normalize [info script]]] common.tcl]

set liberties [weft_setting LIBERTY]
set verilog [weft_setting VERILOG]
set top [weft_setting TOP]
set spef [weft_setting SPEF]
set calculator [weft_setting CALCULATOR]
set slew [weft_setting SLEW]
set driver_input [weft_setting DRIVER_INPUT]
set driver_output [weft_setting DRIVER_OUTPUT]
set watched [weft_setting WATCH]
set loads [weft_setting LOADS]
set cases [weft_setting CASES]
set stages [expr {[info exists ::env(WEFT_STAGES)] ? $::env(WEFT_STAGES) : ""}]
set stage_watched [expr {[info exists ::env(WEFT_STAGE_WATCH)] ? $::env(WEFT_STAGE_WATCH) : ""}]
if {[llength $stages] % 6} {
    error "WEFT_STAGES holds [llength $stages] words, not six for each stage"
}

# Read the design and its detailed parasitics
weft_read_design $liberties $verilog $top $spef

# Load the ports, hold the side inputs and give the driver's input its ramp
weft_load_and_hold $loads $cases
set_assigned_transition $slew [get_pins $driver_input]

# Time with the delay calculator traced at level 2
set_delay_calculator $calculator
sta::set_debug ccs_dcalc 2
sta::find_timing_cmd 1
sta::set_debug ccs_dcalc 0
set scene [lindex [sta::scenes] 0]

# Print the driver's arcs with their input slew and load
set lines [weft_arc_lines [get_pins $driver_input] [get_pins $driver_output] $driver_output]

# Print each load cell's arc and the arrivals along the two stages. The
# path is found through the edge at each pin, because an output may be
# reached by more than one arc for an edge: a three-state Z rises on the
# enabling arc from a falling TE_B and on the disabling arc from a rising one.
set symbols {rise ^ fall v}
foreach {input input_edge load load_edge output output_edge} $stages {
    set load_pin [get_pins $load]
    set output_pin [get_pins $output]
    lappend lines {*}[weft_arc_lines $load_pin $output_pin $output]
    set ends [find_timing_paths -unconstrained -path_delay max -${input_edge}_through [get_pins $input] \
        -${load_edge}_through $load_pin -${output_edge}_through $output_pin]
    if {[llength $ends] == 0} {
        error "no path through $input $input_edge, $load $load_edge and $output $output_edge"
    }
    set times [dict create]
    foreach point [get_property [lindex $ends 0] points] {
        set name [get_full_name [$point pin]]
        foreach {pin edge} [list $input $input_edge $load $load_edge $output $output_edge] {
            if {$name eq $pin} {
                if {[$point edge] ne [dict get $symbols $edge]} {
                    error "the path through $pin takes its [$point edge] edge, not $edge"
                }
                dict set times $pin [expr {[$point arrival] * 1e9}]
            }
        }
    }
    foreach pin [list $input $load $output] {
        if {![dict exists $times $pin]} {
            error "the path through $input, $load and $output names no point $pin"
        }
    }
    lappend lines [format "weft: stage %s %s %s %s %.7g %s %s %.7g %.7g" $output $output_edge $input $input_edge \
        [dict get $times $input] $load $load_edge [dict get $times $load] [dict get $times $output]]
}

# Print the arrival and slew of the driver's pins, each watched pin, each
# load cell's output and the pins its net drives
set pins [concat [list $driver_input $driver_output] $watched]
foreach {input input_edge load load_edge output output_edge} $stages {
    if {$output ni $pins} {
        lappend pins $output
    }
}
foreach pin $stage_watched {
    if {$pin ni $pins} {
        lappend pins $pin
    }
}
lappend lines {*}[weft_arrival_lines [lmap pin $pins {weft_pin $pin}] $pins]
foreach line $lines {
    puts $line
}
puts "weft: done [llength $lines]"
