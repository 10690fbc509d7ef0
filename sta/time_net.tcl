# Time the nets of one input

source [file join [file dirname [file normalize [info script]]] common.tcl]

set liberties [weft_setting LIBERTY]
set verilog [weft_setting VERILOG]
set top [weft_setting TOP]
set input [weft_setting INPUT]
set slew [weft_setting SLEW]
set calculator [weft_setting CALCULATOR prima]
set spef [expr {[info exists ::env(WEFT_SPEF)] ? $::env(WEFT_SPEF) : ""}]
set loads [expr {[info exists ::env(WEFT_LOADS)] ? $::env(WEFT_LOADS) : ""}]

# Read the design
foreach liberty $liberties {
    read_liberty $liberty
}
read_verilog $verilog
link_design $top
if {$spef ne ""} {
    read_spef $spef
}

# Set the input edge and the output loads
set_cmd_units -time ns -capacitance pF
set input_port [get_ports $input]
if {$input_port eq ""} {
    error "the design $top has no port $input"
}
set_input_transition $slew $input_port
foreach {port load} $loads {
    set_load $load [get_ports $port]
}

# Disable the other inputs, since their unclocked arrivals would merge with this one's
foreach port [all_inputs] {
    if {[get_full_name $port] ne $input} {
        set_disable_timing $port
    }
}

# Time with the delay calculator traced
#
# Level 1 of ccs_dcalc names the driver cell, edge and pin nodes of each
# prima run, and level 2 adds prima's own delay and slew.
set_delay_calculator $calculator
sta::set_debug ccs_dcalc 2
sta::find_timing_cmd 1
sta::set_debug ccs_dcalc 0

# Walk the nets from the input, driver by driver
set scene [lindex [sta::scenes] 0]
set drivers [list [[sta::top_instance] find_pin $input]]
set done {}
set load_pins {}
set lines {}
while {[llength $drivers] > 0} {
    set drivers [lassign $drivers driver]
    set net [expr {[$driver is_top_level_port] ? [[$driver term] net] : [$driver net]}]
    if {$net eq "NULL" || [get_full_name $net] in $done} {
        continue
    }
    lappend done [get_full_name $net]
    if {![$driver is_top_level_port]} {
        lappend lines [format "weft: load %s %s %.7g" [get_full_name $driver] [get_full_name $net] \
            [expr {[$net capacitance $scene max] * 1e12}]]
    }
    foreach load_pin [sta::net_load_pins $net] {
        lappend load_pins $load_pin
        if {[$load_pin is_top_level_port]} {
            continue
        }
        set instance [$load_pin instance]
        set cell [[$instance liberty_cell] name]
        foreach edge [get_timing_edges -from $load_pin] {
            if {[$edge role] ni {combinational "tristate enable"}} {
                continue
            }
            set output_pin [$edge to_pin]
            set inputs [arc_inputs $load_pin $output_pin]
            foreach arc [$edge timing_arcs] {
                set key "[[$arc from] name] [$arc from_edge_name] [[$arc to] name] [$arc to_edge_name]"
                if {![dict exists $inputs $key]} {
                    error "report_dcalc gives no slew and load for $cell $key at [get_full_name $output_pin]"
                }
                lappend lines [format "weft: arc %s %s %s %s %s %s %s %s" [get_full_name $output_pin] $cell \
                    [[$arc from] name] [[$arc to] name] [$arc from_edge_name] [$arc to_edge_name] \
                    {*}[dict get $inputs $key]]
            }
            lappend drivers $output_pin
        }
    }
}

# Print the arrival and slew of every load pin and edge
lappend lines {*}[weft_arrival_lines $load_pins [lmap load_pin $load_pins {get_full_name $load_pin}]]
foreach line $lines {
    puts $line
}
puts "weft: done [llength $lines]"
