# Shared procedures of the OpenSTA scripts

# Read a setting, or its default where one is given
proc weft_setting {name {default ""}} {
    if {[info exists ::env(WEFT_$name)] && $::env(WEFT_$name) ne ""} {
        return $::env(WEFT_$name)
    }
    if {$default eq ""} {
        error "WEFT_$name is not set"
    }
    return $default
}

# Read the Liberty files, link the design and read its detailed SPEF
proc weft_read_design {liberties verilog top spef} {
    foreach liberty $liberties {
        read_liberty $liberty
    }
    read_verilog $verilog
    link_design $top
    read_spef $spef
    set_cmd_units -time ns -capacitance pF
}

# Load each port given and hold each port or pin given at its level
proc weft_load_and_hold {loads cases} {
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
}

# Lines of the worst arrival and slew of each pin and edge, in ns, under a
# name for each pin
proc weft_arrival_lines {pins names} {
    set lines {}
    foreach pin $pins name $names {
        set vertex [lindex [$pin vertices] 0]
        foreach edge {rise fall} {
            set path [sta::vertex_worst_arrival_path_rf $vertex $edge max]
            if {$path eq "NULL" || $path eq ""} {
                error "$name has no $edge arrival"
            }
            lappend lines [format "weft: arrival %s %s %.7g" $name $edge [expr {[$path arrival] * 1e9}]]
            lappend lines [format "weft: slew %s %s %.7g" $name $edge [expr {[$vertex slew $edge max] * 1e9}]]
        }
    }
    return $lines
}

# Read the input slew and load of each arc of a cell from report_dcalc
#
# These are the arguments that the delay calculator got, and the load is that
# of the edge, since rise and fall pin capacitances may differ.
proc arc_inputs {from_pin to_pin} {
    set inputs [dict create]

    # Take the pin slew and the larger net capacitance under ccs_ceff, whose
    # report_dcalc crashes OpenSTA 3.1.0
    if {$::calculator eq "ccs_ceff"} {
        set vertex [lindex [$from_pin vertices] 0]
        set load [[$to_pin net] capacitance $::scene max]
        foreach edge [get_timing_edges -from $from_pin -to $to_pin] {
            foreach arc [$edge timing_arcs] {
                dict set inputs "[[$arc from] name] [$arc from_edge_name] [[$arc to] name] [$arc to_edge_name]" \
                    [list [format %.8f [expr {[$vertex slew [$arc from_edge_name] max] * 1e9}]] \
                        [format %.8f [expr {$load * 1e12}]]]
            }
        }
        return $inputs
    }

    # Pass the command as a list, since the body runs in a frame of its own
    # and an error in it is caught and lost
    sta::with_output_to_variable text [list report_dcalc -from $from_pin -to $to_pin -digits 8]
    set key ""
    foreach line [split $text \n] {
        if {[regexp {^(\S+) ([v^]) -> (\S+) ([v^]|Z1|Z0)$} $line -> from from_edge to to_edge]} {
            set key "$from [string map {^ rise v fall} $from_edge] $to [string map {^ rise v fall Z1 rise Z0 fall} $to_edge]"
            set slew ""
        } elseif {$key ne "" && ![dict exists $inputs $key]} {
            if {[regexp {input_net_transition = (\S+)$} $line -> value]} {
                set slew $value
            } elseif {[regexp {total_output_net_capacitance = (\S+)$} $line -> value] && $slew ne ""} {
                dict set inputs $key [list $slew $value]
            }
        }
    }
    return $inputs
}

# Lines of each arc of a cell from one input pin to its output, with the
# arc's input slew and load
proc weft_arc_lines {from_pin to_pin name} {
    set lines {}
    set inputs [arc_inputs $from_pin $to_pin]
    set cell [[[$to_pin instance] liberty_cell] name]
    foreach edge [get_timing_edges -from $from_pin -to $to_pin] {
        foreach arc [$edge timing_arcs] {
            set key "[[$arc from] name] [$arc from_edge_name] [[$arc to] name] [$arc to_edge_name]"
            if {![dict exists $inputs $key]} {
                error "no slew and load for $cell $key at $name"
            }
            lappend lines [format "weft: arc %s %s %s %s %s %s %s %s" $name $cell \
                [[$arc from] name] [[$arc to] name] [$arc from_edge_name] [$arc to_edge_name] {*}[dict get $inputs $key]]
        }
    }
    set net [$to_pin net]
    lappend lines [format "weft: load %s %s %.7g" $name [get_full_name $net] [expr {[$net capacitance $::scene max] * 1e12}]]
    return $lines
}

# A pin of an instance, or the pin of a port, by name
proc weft_pin {name} {
    return [sta::get_port_pin_error pin $name]
}
