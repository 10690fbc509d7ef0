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

# Read the design and its detailed parasitics
foreach liberty $liberties {
    read_liberty $liberty
}
read_verilog $verilog
link_design $top
read_spef $spef
set_cmd_units -time ns -capacitance pF

# Load the ports, hold the side inputs and give the driver's input its ramp
foreach {port load} $loads {
    set_load $load [get_ports $port]
}
foreach {name level} $cases {
    set objects [get_ports -quiet $name]
    if {$objects eq ""} {
        set objects [get_pins $name]
    }
    set_case_analysis $level $objects
}
set_assigned_transition $slew [get_pins $driver_input]

# Time with the delay calculator traced at level 2
set_delay_calculator $calculator
sta::set_debug ccs_dcalc 2
sta::find_timing_cmd 1
sta::set_debug ccs_dcalc 0
set scene [lindex [sta::scenes] 0]

# Print the driver's arcs with their input slew and load
set from_pin [get_pins $driver_input]
set to_pin [get_pins $driver_output]
set lines {}
set inputs [arc_inputs $from_pin $to_pin]
set instance [$to_pin instance]
set cell [[$instance liberty_cell] name]
foreach edge [get_timing_edges -from $from_pin -to $to_pin] {
    foreach arc [$edge timing_arcs] {
        set key "[[$arc from] name] [$arc from_edge_name] [[$arc to] name] [$arc to_edge_name]"
        if {![dict exists $inputs $key]} {
            error "no slew and load for $cell $key at $driver_output"
        }
        lappend lines [format "weft: arc %s %s %s %s %s %s %s %s" $driver_output $cell \
            [[$arc from] name] [[$arc to] name] [$arc from_edge_name] [$arc to_edge_name] {*}[dict get $inputs $key]]
    }
}
set net [$to_pin net]
lappend lines [format "weft: load %s %s %.7g" $driver_output [get_full_name $net] [expr {[$net capacitance $scene max] * 1e12}]]

# Print the arrival and slew of the driver's pins and each watched pin
set pins [concat [list $driver_input $driver_output] $watched]
lappend lines {*}[weft_arrival_lines [lmap pin $pins {get_pins $pin}] $pins]
foreach line $lines {
    puts $line
}
puts "weft: done [llength $lines]"
