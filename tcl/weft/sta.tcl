# OpenSTA runs

namespace eval ::weft::sta {
    variable script [file normalize [file join [file dirname [info script]] .. .. sta time_net.tcl]]
    variable settings {-liberty LIBERTY -verilog VERILOG -top TOP -spef SPEF -input INPUT
        -slew SLEW -loads LOADS -calculator CALCULATOR}
    variable edge_names {^ rise v fall}
    # Floats in OpenSTA are single precision, so a value read back from the
    # log may sit a few parts in 10^8 past an axis end it equals
    variable tolerance 1e-6
}

# Time the nets of one input with OpenSTA and return arrivals, slews and loads
proc ::weft::sta::time_net {args} {
    variable script
    variable settings
    if {[llength $args] % 2} {
        error "option [lindex $args end] has no value"
    }
    set options [dict create -spef "" -loads "" -calculator prima]
    foreach {name value} $args {
        if {![dict exists $settings $name] && $name ne "-log"} {
            error "unknown option $name, expected one of [join [dict keys $settings] {, }] or -log"
        }
        dict set options $name $value
    }
    foreach name {-liberty -verilog -top -input -slew -log} {
        if {![dict exists $options $name] || [dict get $options $name] eq ""} {
            error "time_net needs $name"
        }
    }
    if {[auto_execok sta] eq ""} {
        error "sta is not on PATH"
    }
    set log [dict get $options -log]
    file mkdir [file dirname $log]

    # Run OpenSTA with the settings in its environment
    set environment {}
    foreach {name variable} $settings {
        set value [dict get $options $name]
        if {$name in {-liberty -verilog -spef}} {
            set value [lmap path $value {file normalize $path}]
        }
        lappend environment WEFT_$variable $value
    }
    set text [run_script $script $log $environment]

    # Read the results, then the evidence of CCS under prima
    set result [results $text $log]
    if {[dict get $options -calculator] eq "prima"} {
        evidence $log [dict get $options -liberty] [dict get $result arcs]
    }
    return $result
}

# Run an OpenSTA script with WEFT_ settings in its environment, putting
# the old ones back, and return its log once it holds no warning or error
proc ::weft::sta::run_script {script log settings} {
    global env
    set saved [array get env WEFT_*]
    array unset env WEFT_*
    array set env $settings
    try {
        set code [catch {exec sta -no_init -no_splash -exit $script >& $log} message options]
    } finally {
        array unset env WEFT_*
        array set env $saved
    }
    if {$code} {
        lassign [dict get $options -errorcode] kind pid status
        if {$kind eq "CHILDSTATUS"} {
            error "OpenSTA exited with status $status, see $log"
        } elseif {$kind eq "CHILDKILLED"} {
            error "OpenSTA was killed by $status, see $log"
        }
        error "OpenSTA did not run: $message"
    }
    set text [slurp $log]
    set problems [problems $text]
    if {[llength $problems] > 0} {
        error "OpenSTA reported [llength $problems] problems in $log, the first: [lindex $problems 0]"
    }
    return $text
}

# Text of a file
proc ::weft::sta::slurp {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Warning and Error lines of OpenSTA
proc ::weft::sta::problems {text} {
    set found {}
    foreach line [split $text \n] {
        if {[regexp {^\s*(Warning|Error)\M} $line]} {
            lappend found [string trim $line]
        }
    }
    return $found
}

# Check a log's result lines against the count of its done line, where a
# done line of -1 means none was found
proc ::weft::sta::lines_arrived {where done count} {
    if {$done < 0} {
        error "$where holds no done line, so its results are cut short"
    }
    if {$done != $count} {
        error "$where holds $count result lines, but its done line counts $done"
    }
}

# Result lines of the time_net script, checked for completeness
proc ::weft::sta::results {text {where log}} {
    set number 0
    set count 0
    set done -1
    set arrival [dict create]
    set slew [dict create]
    set load [dict create]
    set stage [dict create]
    set arcs {}
    set points {}
    foreach line [split $text \n] {
        incr number
        if {![regexp {^weft:} $line]} {
            continue
        }
        if {$done >= 0} {
            error "$where line $number follows the done line: $line"
        }
        set value ""
        if {[regexp {^weft: (arrival|slew) (\S+) (rise|fall) (\S+)$} $line -> kind pin edge value]} {
            dict set $kind $pin $edge $value
        } elseif {[regexp {^weft: load (\S+) (\S+) (\S+)$} $line -> pin net value]} {
            dict set load $pin $value
        } elseif {[regexp {^weft: arc (\S+) (\S+) (\S+) (\S+) (rise|fall) (rise|fall) (\S+) (\S+)$} $line \
                       -> pin cell related output input_edge edge input_slew value]} {
            if {![string is double -strict $input_slew] || [regexp -nocase {nan|inf} $input_slew]} {
                error "$where line $number holds no number: $line"
            }
            if {[list $cell $related $output $edge $pin] ni $arcs} {
                lappend arcs [list $cell $related $output $edge $pin]
            }
        } elseif {[regexp {^weft: stage (\S+) (rise|fall) (\S+) (rise|fall) (\S+) (\S+) (rise|fall) (\S+) (\S+)$} $line \
                       -> output output_edge input input_edge input_time load_pin load_edge load_time output_time]} {
            foreach time [list $input_time $load_time $output_time] {
                if {![string is double -strict $time] || [regexp -nocase {nan|inf} $time]} {
                    error "$where line $number holds no number: $line"
                }
            }
            if {[dict exists $stage $output $input_edge]} {
                error "$where line $number gives the stage to $output on the $input_edge input twice"
            }
            dict set stage $output $input_edge [dict create output_edge $output_edge input $input input_time $input_time \
                load $load_pin load_edge $load_edge load_time $load_time output_time $output_time]
        } elseif {[regexp {^weft: point (\S+) (rise|fall) (\S+) (\S+)$} $line -> pin edge time value]} {
            if {![string is double -strict $time] || [regexp -nocase {nan|inf} $time]} {
                error "$where line $number holds no number: $line"
            }
            lappend points [list $pin $edge $time $value]
        } elseif {[regexp {^weft: read (\d+) reduced nets from \S+$} $line]} {
        } elseif {[regexp {^weft: caps \S+ pin (\S+) (\S+) wire (\S+) (\S+) pi (\S+)$} $line -> {*}{a b c d e}]
                  || [regexp {^weft: pi \S+ \S+ (?:rise|fall) (\S+) (\S+) (\S+)$} $line -> a b c]} {
            foreach value [regexp -all -inline {\S+} [regsub {^weft: (caps \S+|pi \S+ \S+ \S+) } $line ""]] {
                if {$value ni {pin wire pi} && (![string is double -strict $value] || [regexp -nocase {nan|inf} $value])} {
                    error "$where line $number holds no number: $line"
                }
            }
            set value ""
        } elseif {[regexp {^weft: done (\d+)$} $line -> done]} {
            continue
        } else {
            error "$where line $number is not a result line: $line"
        }
        if {$value ne "" && (![string is double -strict $value] || [regexp -nocase {nan|inf} $value])} {
            error "$where line $number holds no number: $line"
        }
        incr count
    }

    # Check that every line arrived
    lines_arrived $where $done $count
    if {[dict size $arrival] == 0} {
        error "$where holds no arrival"
    }
    foreach pin [lsort -unique [concat [dict keys $arrival] [dict keys $slew]]] {
        foreach kind {arrival slew} {
            foreach edge {rise fall} {
                if {![dict exists [set $kind] $pin $edge]} {
                    error "$where holds no $edge $kind of $pin"
                }
            }
        }
    }
    foreach arc $arcs {
        if {![dict exists $load [lindex $arc 4]]} {
            error "$where holds no load of the driver [lindex $arc 4]"
        }
    }
    return [dict create arrival $arrival slew $slew load $load arcs $arcs stage $stage points $points]
}

# Blocks of the level-2 ccs_dcalc trace in OpenSTA 3.1.0
#
# Each block begins with the driver's cell and edge. Under prima it then
# names each pin of the net's network with its node and the time step, and
# gives the driver's gate delay and each load's delay after them. Under
# ccs_ceff it gives the gate delay and driver slew of each iteration, each
# region's effective capacitance and each load's delay. A block holds cell,
# edge, pins, loads, the last gate_delay and drvr_slew of ccs_ceff, and
# complete once prima's time step is read. Any other ccs_dcalc line is
# garbled.
proc ::weft::sta::trace {text where {calculator prima}} {
    variable edge_names
    if {$calculator ni {prima ccs_ceff}} {
        error "$where: no trace grammar for the calculator $calculator"
    }
    set number {-?[0-9]+(?:\.[0-9]+)?(?:e[-+]?[0-9]+)?}
    set blocks {}
    set block {}
    set count 0
    foreach line [split $text \n] {
        incr count
        if {![regexp {^ccs_dcalc:} $line]} {
            continue
        }
        if {[regexp {^ccs_dcalc: (\S+) ([v^])$} $line -> cell symbol]} {
            if {[dict size $block] > 0} {
                lappend blocks $block
            }
            set block [dict create cell $cell edge [dict get $edge_names $symbol] pins {} loads {} \
                gate_delay {} drvr_slew {} complete [expr {$calculator eq "ccs_ceff"}]]
            continue
        }
        if {[dict size $block] == 0} {
            error "$where line $count comes before any driver line of the trace: $line"
        }
        if {$calculator eq "prima"} {
            if {[regexp {^ccs_dcalc: pin (\S+) node ([0-9]+)$} $line -> pin node]} {
                if {[dict get $block complete]} {
                    error "$where line $count names a pin after the time step: $line"
                }
                dict lappend block pins $pin
            } elseif {[regexp "^ccs_dcalc: time step ${number}\$" $line]} {
                dict set block complete 1
            } elseif {[regexp "^ccs_dcalc: \\S+ gate delay ${number} slew ${number}\$" $line]
                      || [regexp "^ccs_dcalc: load (\\S+) \[v^\] delay ${number} slew ${number}\$" $line -> load]} {
                if {![dict get $block complete]} {
                    error "$where line $count gives a delay before the time step: $line"
                }
                if {[string match "ccs_dcalc: load *" $line]} {
                    dict lappend block loads $load
                }
            } else {
                error "$where line $count is garbled: $line"
            }
            continue
        }
        if {[regexp "^ccs_dcalc: gate_delay (${number}) drvr_slew (${number})(?: \\(initial\\))?\$" $line -> delay slew]} {
            dict set block gate_delay $delay
            dict set block drvr_slew $slew
        } elseif {[regexp "^ccs_dcalc: load (\\S+) delay ${number} slew ${number}\$" $line -> pin]} {
            dict lappend block loads $pin
        } elseif {![regexp "^ccs_dcalc: (?:iteration \[0-9\]+|ceff ${number})\$" $line]} {
            error "$where line $count is garbled: $line"
        }
    }
    if {[dict size $block] > 0} {
        lappend blocks $block
    }
    return $blocks
}

# Slew and load axes of an arc's output_current tables
proc ::weft::sta::ccs_axes {libraries cell related pin edge} {
    set found {}
    foreach library $libraries {
        set found [weft::libread::groups $library cell $cell]
        if {[llength $found] > 0} {
            break
        }
    }
    if {[llength $found] != 1} {
        error "the Liberty files hold [llength $found] cells $cell, not one"
    }
    set output [weft::libread::group [lindex $found 0] pin $pin]
    set timings {}
    foreach timing [weft::libread::groups $output timing] {
        if {[weft::libread::has $timing related_pin]
            && $related in [split [weft::libread::attribute $timing related_pin]]
            && !([weft::libread::has $timing timing_type]
                 && [weft::libread::attribute $timing timing_type] eq "three_state_disable")} {
            lappend timings $timing
        }
    }
    if {[llength $timings] == 0} {
        error "$cell $related->$pin has no timing group in the Liberty files"
    }

    # Gather every vector, since any may be picked for a slew and load
    set slews {}
    set loads {}
    foreach timing $timings {
        set currents [weft::libread::groups $timing output_current_$edge]
        if {[llength $currents] != 1} {
            error "$cell $related->$pin $edge has [llength $currents] output_current_$edge groups, not one"
        }
        set vectors [weft::libread::groups [lindex $currents 0] vector]
        if {[llength $vectors] == 0} {
            error "$cell $related->$pin $edge has no output_current_$edge vector"
        }
        foreach vector $vectors {
            set table [weft::libread::table $vector]
            foreach axis {index_1 index_2 index_3} {
                if {![dict exists $table $axis]} {
                    error "$cell $related->$pin $edge has a vector without $axis"
                }
            }
            set slew [dict get $table index_1]
            set load [dict get $table index_2]
            set times [dict get $table index_3]
            set values [dict get $table values]
            if {[llength $slew] != 1 || [llength $load] != 1 || [llength $values] != 1
                || [llength [lindex $values 0]] != [llength $times]} {
                error "$cell $related->$pin $edge has a vector of the wrong shape at slew $slew load $load"
            }

            # Require a current at the rail, because prima in OpenSTA 3.1.0
            # starts the node from the current at the rail voltage, and a vector
            # that begins at zero never leaves it
            set first [lindex $values 0 0]
            if {($edge eq "rise" && $first <= 0.0) || ($edge eq "fall" && $first >= 0.0)} {
                error "$cell $related->$pin $edge vector at slew $slew load $load begins at current $first,\
                    so prima cannot start the edge"
            }
            lappend slews $slew
            lappend loads $load
        }
    }
    set slews [lsort -real -unique $slews]
    set loads [lsort -real -unique $loads]
    return [dict create slew [list [lindex $slews 0] [lindex $slews end]] load [list [lindex $loads 0] [lindex $loads end]]]
}

# Check that a value lies within an axis, naming the arc and the end it passes
proc ::weft::sta::within {value axis what arc unit} {
    variable tolerance
    lassign $axis first last
    if {$value < $first * (1.0 - $tolerance)} {
        error "$arc: $what $value $unit lies below the first index $first $unit of its output_current tables"
    }
    if {$value > $last * (1.0 + $tolerance)} {
        error "$arc: $what $value $unit lies above the last index $last $unit of its output_current tables"
    }
}

# Check that prima timed each arc and edge on its CCS tables
#
# An arc is a list of cell, related pin, pin, output edge and driver pin.
proc ::weft::sta::evidence {log liberties arcs} {
    set text [slurp $log]
    if {[string trim $text] eq ""} {
        error "the log $log is empty"
    }
    if {[llength $arcs] == 0} {
        error "no arc to check in $log"
    }
    set blocks [trace $text $log]
    set libraries [lmap path $liberties {weft::libread::read $path}]

    # Input slews and loads of the arcs that the run printed
    set inputs [dict create]
    foreach line [split $text \n] {
        if {[regexp {^weft: arc (\S+) (\S+) (\S+) (\S+) (rise|fall) (rise|fall) (\S+) (\S+)$} $line \
                 -> driver cell related pin input_edge edge slew load]} {
            dict lappend inputs [list $cell $related $pin $edge $driver] [list $input_edge $slew $load]
        }
    }

    foreach arc $arcs {
        if {[llength $arc] != 5} {
            error "an arc is a cell, related pin, pin, edge and driver pin, not '$arc'"
        }
        lassign $arc cell related pin edge driver
        set name "$cell $related->$pin $edge at $driver"
        set axes [ccs_axes $libraries $cell $related $pin $edge]

        # Check the slew and load of each input edge that drives this one
        if {![dict exists $inputs $arc]} {
            error "$name: $log holds no slew and load of this arc"
        }
        foreach item [dict get $inputs $arc] {
            lassign $item input_edge slew load
            within $slew [dict get $axes slew] "$input_edge input slew" $name ns
            within $load [dict get $axes load] load $name pF
        }

        # Find the trace of the driver and edge
        set traced 0
        foreach block $blocks {
            if {[dict get $block cell] eq $cell && [dict get $block edge] eq $edge
                && [dict get $block complete] && $driver in [dict get $block pins]} {
                set traced 1
                break
            }
        }
        if {!$traced} {
            error "$name: the ccs_dcalc trace in $log names no $cell [string map {rise ^ fall v} $edge]\
                with the pin node of $driver, so prima did not time it on CCS"
        }
    }
    return [llength $arcs]
}
