# Time the path through the glue block

source [file join [file dirname [file normalize [info script]]] common.tcl]

set liberties [weft_setting LIBERTY]
set verilog [weft_setting VERILOG]
set top [weft_setting TOP]
set spef [weft_setting SPEF]
set calculator [weft_setting CALCULATOR]
set slew [weft_setting SLEW]
set input [weft_setting INPUT]
set input_edge [weft_setting INPUT_EDGE]
set output [weft_setting OUTPUT]
set output_edge [weft_setting OUTPUT_EDGE]
set through [weft_setting THROUGH]
set arcs [weft_setting ARCS]
set watched [weft_setting WATCH]
set loads [weft_setting LOADS]
set cases [weft_setting CASES]
if {[llength $through] % 2 || [llength $arcs] % 2} {
    error "WEFT_THROUGH and WEFT_ARCS must hold pairs"
}

# Read the design and its detailed parasitics
weft_read_design $liberties $verilog $top $spef

# Load the ports, hold the side inputs and ramp the path's input
weft_load_and_hold $loads $cases
set input_port [get_ports $input]
if {$input_port eq ""} {
    error "the design $top has no port $input"
}
set_input_transition $slew $input_port

# Time with the delay calculator traced at level 2
set_delay_calculator $calculator
sta::set_debug ccs_dcalc 2
sta::find_timing_cmd 1
sta::set_debug ccs_dcalc 0
set scene [lindex [sta::scenes] 0]

# Print each cell's arc on the path with its input slew and load
set lines {}
foreach {from to} $arcs {
    lappend lines {*}[weft_arc_lines [get_pins $from] [get_pins $to] $to]
}

# Find the path through the edge at every pin, since a three-state Z is
# reached on the enabling arc and on the disabling arc alike
set options [list -unconstrained -path_delay max -${input_edge}_from $input_port -${output_edge}_to [get_ports $output]]
foreach {pin edge} $through {
    lappend options -${edge}_through [get_pins $pin]
}
set ends [find_timing_paths {*}$options]
if {[llength $ends] == 0} {
    error "no path from $input $input_edge to $output $output_edge through [join $through { }]"
}

# Print each point of the path with its edge, arrival and slew
set symbols {^ rise v fall}
foreach point [get_property [lindex $ends 0] points] {
    set pin [$point pin]
    set edge [$point edge]
    if {![dict exists $symbols $edge]} {
        error "the path point [get_full_name $pin] has the edge $edge"
    }
    set edge [dict get $symbols $edge]
    set vertex [lindex [$pin vertices] 0]
    lappend lines [format "weft: point %s %s %.7g %.7g" [get_full_name $pin] $edge \
        [expr {[$point arrival] * 1e9}] [expr {[$vertex slew $edge max] * 1e9}]]
}

# Print the worst arrival and slew of the pins that the path's nets drive
lappend lines {*}[weft_arrival_lines [lmap pin $watched {weft_pin $pin}] $watched]
foreach line $lines {
    puts $line
}
puts "weft: done [llength $lines]"
