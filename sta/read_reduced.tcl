# Load reduced nets on both edges

source [file join [file dirname [file normalize [info script]]] common.tcl]

# Number of a reduced SPEF line, or an error naming the line
proc spef_number {text where} {
    if {![string is double -strict $text] || [regexp -nocase {nan|inf} $text] || $text < 0} {
        error "$where: '$text' is not a number of zero or more"
    }
    return [expr {double($text)}]
}

# OpenSTA name of a SPEF pin, INSTANCE:PIN or a port
proc spef_pin {text} {
    set text [regsub -all {\\(.)} [regsub {^(.*[^\\]):([^:]+)$} $text {\1/\2}] {\1}]
    return $text
}

# Reduced nets of a SPEF file as weft::spef::reduced writes it
#
# Returns a list of {net NAME line N driver PIN cell CELL c2 F r1 OHMS c1 F
# loads {PIN SECONDS ...}}. Any line outside that subset fails.
proc read_reduced {path} {
    if {![file readable $path]} {
        error "cannot read the reduced SPEF $path"
    }
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel

    set scales [dict create]
    set units {T_UNIT {NS 1e-9 PS 1e-12} C_UNIT {FF 1e-15 PF 1e-12} R_UNIT {OHM 1.0 KOHM 1e3} L_UNIT {HENRY 1.0}}
    set nets {}
    set net {}
    set expect header
    set number 0
    foreach line $lines {
        incr number
        set where "$path line $number"
        set line [string trim $line]
        if {$line eq "" || [string match //* $line]} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        set keyword [lindex $words 0]
        set count [llength $words]

        # Header
        if {$expect eq "header"} {
            switch -- $keyword {
                *SPEF - *DESIGN - *DATE - *VENDOR - *PROGRAM - *VERSION - *DESIGN_FLOW {
                    if {![regexp {^\S+(\s+"[^"]*")+$} $line]} {
                        error "$where: $keyword takes quoted strings"
                    }
                    dict set scales $keyword 1
                    continue
                }
                *DIVIDER - *DELIMITER - *BUS_DELIMITER {
                    set wanted [dict get {*DIVIDER / *DELIMITER : *BUS_DELIMITER {[ ]}} $keyword]
                    if {[join [lrange $words 1 end]] ne $wanted} {
                        error "$where: $keyword is '[join [lrange $words 1 end]]', not '$wanted'"
                    }
                    dict set scales $keyword 1
                    continue
                }
                *T_UNIT - *C_UNIT - *R_UNIT - *L_UNIT {
                    set choices [dict get $units [string range $keyword 1 end]]
                    set unit [string toupper [lindex $words 2]]
                    if {$count != 3 || ![dict exists $choices $unit]} {
                        error "$where: $keyword takes a number and one of [join [dict keys $choices] {, }]"
                    }
                    dict set scales $keyword [expr {[spef_number [lindex $words 1] $where] * [dict get $choices $unit]}]
                    continue
                }
                *PORTS {
                    set ports 1
                    continue
                }
                *R_NET {
                    foreach key {*SPEF *DESIGN *DIVIDER *DELIMITER *T_UNIT *C_UNIT *R_UNIT} {
                        if {![dict exists $scales $key]} {
                            error "$where: *R_NET before $key"
                        }
                    }
                    set expect net
                }
                default {
                    if {[info exists ports] && $count == 2 && [lindex $words 1] in {I O B}} {
                        continue
                    }
                    error "$where: cannot read the line '$line'"
                }
            }
        }

        # Nets
        switch -- $expect/$keyword {
            net/*R_NET - end/*R_NET {
                if {$count != 3} {
                    error "$where: *R_NET takes a net name and its total capacitance"
                }
                spef_number [lindex $words 2] $where
                set net [dict create net [spef_pin [lindex $words 1]] line $number loads {}]
                set expect driver
            }
            driver/*DRIVER {
                if {$count != 2} {
                    error "$where: *DRIVER takes one pin"
                }
                dict set net driver [spef_pin [lindex $words 1]]
                set expect cell
            }
            cell/*CELL {
                if {$count != 2} {
                    error "$where: *CELL takes one cell"
                }
                dict set net cell [spef_pin [lindex $words 1]]
                set expect pi
            }
            pi/*C2_R1_C1 {
                if {$count != 4} {
                    error "$where: *C2_R1_C1 takes three numbers"
                }
                dict set net c2 [expr {[spef_number [lindex $words 1] $where] * [dict get $scales *C_UNIT]}]
                dict set net r1 [expr {[spef_number [lindex $words 2] $where] * [dict get $scales *R_UNIT]}]
                dict set net c1 [expr {[spef_number [lindex $words 3] $where] * [dict get $scales *C_UNIT]}]
                set expect loads
            }
            loads/*LOADS {
                if {$count != 1} {
                    error "$where: *LOADS stands alone on its line"
                }
                set expect rc
            }
            rc/*RC - more/*RC {
                if {$count != 3} {
                    error "$where: *RC takes a pin and its Elmore delay"
                }
                dict lappend net loads [spef_pin [lindex $words 1]] \
                    [expr {[spef_number [lindex $words 2] $where] * [dict get $scales *T_UNIT]}]
                set expect more
            }
            more/*END {
                lappend nets $net
                set net {}
                set expect end
            }
            default {
                error "$where: cannot read the line '$line' [expr {$net eq "" ? "" : "in net [dict get $net net]"}]"
            }
        }
    }
    if {$net ne ""} {
        error "$path: net [dict get $net net] has no *END"
    }
    if {[llength $nets] == 0} {
        error "$path holds no *R_NET"
    }
    return $nets
}

# Capacitance range of a report_net line in farads
proc report_range {text caption net} {
    set scale [sta::unit_scale capacitance]
    set number {-?[0-9.]+(?:[eE][-+]?[0-9]+)?}
    if {![regexp -line "^\\s*$caption capacitance: ($number)(?:-($number))?\\s*\$" $text -> low high]} {
        error "net $net: report_net gives no $caption capacitance"
    }
    if {$high eq ""} {
        set high $low
    }
    return [list [expr {$low * $scale}] [expr {$high * $scale}]]
}

set liberties [weft_setting LIBERTY]
set verilog [weft_setting VERILOG]
set top [weft_setting TOP]
set spef [weft_setting SPEF]
set loader [weft_setting LOADER own]
set input [expr {[info exists ::env(WEFT_INPUT)] ? $::env(WEFT_INPUT) : ""}]
set driver_input [expr {[info exists ::env(WEFT_DRIVER_INPUT)] ? $::env(WEFT_DRIVER_INPUT) : ""}]
set only [expr {[info exists ::env(WEFT_NETS)] ? $::env(WEFT_NETS) : ""}]
if {$loader ni {own read_spef}} {
    error "WEFT_LOADER is $loader, not own or read_spef"
}
if {$input ne "" && $driver_input ne ""} {
    error "WEFT_INPUT and WEFT_DRIVER_INPUT are both set"
}

# Read the design and the reduced nets
foreach liberty $liberties {
    read_liberty $liberty
}
read_verilog $verilog
link_design $top
set nets [read_reduced $spef]
set lines [list "weft: read [llength $nets] reduced nets from $spef"]

# Keep the named nets alone, where some are named
if {$only ne ""} {
    foreach name $only {
        if {[lsearch -exact [lmap net $nets {dict get $net net}] $name] < 0} {
            error "net $name is not in $spef"
        }
    }
    set nets [lmap net $nets {expr {[dict get $net net] in $only ? $net : [continue]}}]
}

# Load each net's pi and Elmore delays on both edges
# read_spef stores an *R_NET pi under the rising output only, so a falling
# output would see the pin capacitance alone. set_pi_model and set_elmore
# set both edges.
if {$loader eq "read_spef"} {
    read_spef $spef
}
set scene [lindex [sta::scenes] 0]
set capacitance [sta::unit_scale capacitance]
set resistance [sta::unit_scale resistance]
set time [sta::unit_scale time]
foreach net $nets {
    set name [dict get $net net]
    set net_object [get_nets -quiet $name]
    if {$net_object eq ""} {
        error "net $name of $spef line [dict get $net line] is not in the design $top"
    }
    set driver [dict get $net driver]
    set driver_pin [sta::get_port_pin_error driver $driver]
    if {[get_full_name [$driver_pin net]] ne $name && ![$driver_pin is_top_level_port]} {
        error "net $name: its driver $driver is on net [get_full_name [$driver_pin net]]"
    }
    if {$loader eq "own"} {
        sta::set_pi_model $driver [expr {[dict get $net c2] / $capacitance}] \
            [expr {[dict get $net r1] / $resistance}] [expr {[dict get $net c1] / $capacitance}]
        foreach {load seconds} [dict get $net loads] {
            sta::get_port_pin_error load $load
            sta::set_elmore $driver $load [expr {$seconds / $time}]
        }
    }
}

# Check that report_net shows the whole pi on both edges
# OpenSTA gives a reduced net's wire capacitance as the pi less the edge's
# pin capacitance, and no less than zero, so unequal rise and fall pin
# capacitances make a range of their own. Only a range past that one fails.
foreach net $nets {
    set name [dict get $net net]
    set total [expr {[dict get $net c2] + [dict get $net c1]}]
    sta::with_output_to_variable text [list report_net -digits 9 $name]
    puts -nonewline $text
    lassign [report_range $text Pin $name] pin_low pin_high
    lassign [report_range $text Wire $name] wire_low wire_high
    set bound [expr {1e-5 * $total + 2e-9 * $capacitance}]
    set low [expr {max(0.0, $total - $pin_high)}]
    set high [expr {max(0.0, $total - $pin_low)}]
    if {abs($wire_low - $low) > $bound || abs($wire_high - $high) > $bound} {
        error [format "net %s: report_net still shows a wire capacitance range of %.6g to %.6g fF beside pins of %.6g to %.6g fF, so an edge is not loaded with the whole %.6g fF pi" \
            $name [expr {$wire_low * 1e15}] [expr {$wire_high * 1e15}] [expr {$pin_low * 1e15}] [expr {$pin_high * 1e15}] [expr {$total * 1e15}]]
    }
    lappend lines [format "weft: caps %s pin %.7g %.7g wire %.7g %.7g pi %.7g" $name \
        [expr {$pin_low * 1e15}] [expr {$pin_high * 1e15}] [expr {$wire_low * 1e15}] [expr {$wire_high * 1e15}] [expr {$total * 1e15}]]

    # Read back each edge's pi and Elmore delays
    set driver_pin [sta::get_port_pin_error driver [dict get $net driver]]
    foreach edge {rise fall} {
        foreach min_max {min max} {
            set stored [sta::find_pi_elmore $driver_pin $edge $min_max]
            if {[llength $stored] != 3} {
                error "net $name: the $edge output of [dict get $net driver] holds no $min_max pi model"
            }
            foreach key {c2 r1 c1} value $stored {
                set wanted [dict get $net $key]
                if {abs($value - $wanted) > 1e-6 * $wanted + 1e-24} {
                    error "net $name: the $edge output's $min_max $key is $value, not $wanted"
                }
            }
            foreach {load seconds} [dict get $net loads] {
                set value [sta::find_elmore $driver_pin [sta::get_port_pin_error load $load] $edge $min_max]
                if {$value eq "" || abs($value - $seconds) > 1e-6 * $seconds + 1e-18} {
                    error "net $name: the $edge Elmore delay to $load is '$value' s, not $seconds s"
                }
            }
        }
        lassign [sta::find_pi_elmore $driver_pin $edge max] c2 r1 c1
        lappend lines [format "weft: pi %s %s %s %.7g %.7g %.7g" $name [dict get $net driver] $edge \
            [expr {$c2 * 1e15}] $r1 [expr {$c1 * 1e15}]]
    }
}

# Time from an input where one is given
if {$input ne ""} {
    set_delay_calculator [weft_setting CALCULATOR ccs_ceff]
    set input_port [get_ports $input]
    if {$input_port eq ""} {
        error "the design $top has no port $input"
    }
    set_input_transition [expr {[weft_setting SLEW] * 1e-9 / $time}] $input_port
    foreach port [all_inputs] {
        if {[get_full_name $port] ne $input} {
            set_disable_timing $port
        }
    }
    sta::find_timing_cmd 1
    foreach net $nets {
        set names [dict keys [dict get $net loads]]
        set pins [lmap load $names {sta::get_port_pin_error load $load}]
        if {[catch {weft_arrival_lines $pins $names} found]} {
            error "net [dict get $net net]: $found"
        }
        lappend lines {*}$found
    }
}
# Time from a driver's input pin where one is given, as the nets bench
# times a net on its detailed SPEF, with the delay calculator traced
if {$driver_input ne ""} {
    set calculator [weft_setting CALCULATOR]
    set driver_output [weft_setting DRIVER_OUTPUT]
    set watched [weft_setting WATCH]
    foreach {port load} [weft_setting LOADS] {
        set_load [expr {$load * 1e-12 / $capacitance}] [get_ports $port]
    }
    foreach {name level} [expr {[info exists ::env(WEFT_CASES)] ? $::env(WEFT_CASES) : ""}] {
        set objects [get_ports -quiet $name]
        if {$objects eq ""} {
            set objects [get_pins $name]
        }
        set_case_analysis $level $objects
    }
    set_assigned_transition [expr {[weft_setting SLEW] * 1e-9 / $time}] [get_pins $driver_input]
    set_delay_calculator $calculator
    sta::set_debug ccs_dcalc 2
    sta::find_timing_cmd 1
    sta::set_debug ccs_dcalc 0
    lappend lines {*}[weft_arc_lines [get_pins $driver_input] [get_pins $driver_output] $driver_output]
    set pins [concat [list $driver_input $driver_output] $watched]
    lappend lines {*}[weft_arrival_lines [lmap pin $pins {weft_pin $pin}] $pins]
}
foreach line $lines {
    puts $line
}
puts "weft: done [llength $lines]"
