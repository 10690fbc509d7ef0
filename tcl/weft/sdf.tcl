# SDF round trip

namespace eval ::weft::sdf {
    variable script [file normalize [file join [file dirname [info script]] .. .. sta sdf.tcl]]
    variable options {-liberty LIBERTY -verilog VERILOG -top TOP -load LOAD -slew SLEW -calculator CALCULATOR}

    # Largest difference between the two sessions' arrivals, in ps
    variable limit 0.01

    # Rows of report_annotated_delay, each of which must be read back whole
    variable annotations {cell_arcs internal_net_arcs net_arcs_from_primary_inputs net_arcs_to_primary_outputs}

    # Position of each output transition among the six values of an IOPATH
    variable slots {^ 0 v 1 0Z 2 Z1 3 1Z 4 Z0 5}

    # Three-state pin pairs of each Liberty file read, with its modification time
    variable three_state_cache [dict create]
}

# Lines of OpenSTA output that hold Warning or Error anywhere
proc ::weft::sdf::problems {text} {
    return [lmap line [split $text \n] {expr {[regexp {Warning|Error} $line] ? [string trim $line] : [continue]}}]
}

# Result lines of sta/sdf.tcl
#
# An arrival is a number in ns or none. Every pin must be given on both
# edges for both path delays, and the done line must count every result
# line. Arcs are kept under their digits, instance and pins as lists of
# from edge, to edge, min and max.
proc ::weft::sdf::results {text {where log}} {
    variable slots
    set number 0
    set count 0
    set done -1
    set arrival [dict create]
    set cells [dict create]
    set arcs [dict create]
    set annotated [dict create]
    set unannotated {}
    set written {}
    foreach line [split $text \n] {
        incr number
        if {![regexp {^weft:} $line]} {
            continue
        }
        if {$done >= 0} {
            error "$where line $number follows the done line: $line"
        }
        if {[regexp {^weft: arrival (\S+) (rise|fall) (min|max) (\S+)$} $line -> pin edge delay value]} {
            if {$value ne "none" && ![number $value]} {
                error "$where line $number holds no number: $line"
            }
            if {[dict exists $arrival $pin $edge $delay]} {
                error "$where line $number gives the $delay $edge arrival of $pin twice"
            }
            dict set arrival $pin $edge $delay $value
        } elseif {[regexp {^weft: cell (\S+) (\S+)$} $line -> instance cell]} {
            if {[dict exists $cells $instance]} {
                error "$where line $number gives the cell of $instance twice"
            }
            dict set cells $instance $cell
        } elseif {[regexp {^weft: arc (\d+|default) (\S+) (\S+) (\S+) (\S+) (\S+) (\S+) (\S+)$} $line -> \
                       digits instance from to from_edge to_edge min max]} {
            if {![dict exists $slots $from_edge] || ![dict exists $slots $to_edge]} {
                error "$where line $number gives an arc edge that is no SDF transition: $line"
            }
            if {![number $min] || ![number $max]} {
                error "$where line $number holds no number: $line"
            }
            dict lappend arcs [list $digits $instance $from $to] [list $from_edge $to_edge $min $max]
        } elseif {[regexp {^weft: annotated (\S+) (\d+) (\d+)$} $line -> kind total done_arcs]} {
            dict set annotated $kind [list $total $done_arcs]
        } elseif {[regexp {^weft: unannotated (\S+) (\S+)$} $line -> from to]} {
            lappend unannotated "$from -> $to"
        } elseif {[regexp {^weft: wrote (\d+|default) (\S.*)$} $line -> digits path]} {
            lappend written $path $digits
        } elseif {[regexp {^weft: done (\d+)$} $line -> done]} {
            continue
        } else {
            error "$where line $number is not a result line: $line"
        }
        incr count
    }

    # Check that every line arrived
    weft::sta::lines_arrived $where $done $count
    if {[dict size $arrival] == 0} {
        error "$where holds no arrival"
    }
    dict for {pin edges} $arrival {
        foreach edge {rise fall} {
            foreach delay {min max} {
                if {![dict exists $edges $edge $delay]} {
                    error "$where holds no $delay $edge arrival of $pin"
                }
            }
        }
    }
    return [dict create arrival $arrival cell $cells arcs $arcs annotated $annotated unannotated $unannotated \
        written $written]
}

# Whether a word is a finite number
proc ::weft::sdf::number {word} {
    return [expr {[string is double -strict $word] && ![regexp -nocase {nan|inf} $word]}]
}

# Differences between the arrivals of two sessions, in ps
#
# Both sessions must give the same pins, edges and path delays, and an
# arrival that one session gives as none must be none in the other. Returns
# the count of arrivals compared, the count of none on both sides, the
# largest difference with its pin, edge and path delay, the same for min
# and max apart, and the difference of each arrival.
proc ::weft::sdf::differences {first second} {
    if {[dict size $first] == 0} {
        error "the first session gives no arrival"
    }
    if {[dict size $second] == 0} {
        error "the second session gives no arrival"
    }
    foreach {one other name} [list $first $second second $second $first first] {
        set missing [lmap pin [dict keys $one] {expr {[dict exists $other $pin] ? [continue] : $pin}}]
        if {[llength $missing] > 0} {
            error "the $name session gives no arrival of [llength $missing] pins: [join [lrange [lsort $missing] 0 4] {, }]"
        }
    }

    set count 0
    set absent 0
    set worst [dict create all [list -1.0 {}] min [list -1.0 {}] max [list -1.0 {}]]
    set counts [dict create min 0 max 0]
    set values [dict create]
    foreach pin [lsort [dict keys $first]] {
        foreach edge {rise fall} {
            foreach delay {min max} {
                foreach {arrivals name} [list $first first $second second] {
                    if {![dict exists $arrivals $pin $edge $delay]} {
                        error "the $name session gives no $delay $edge arrival of $pin"
                    }
                    set value [dict get $arrivals $pin $edge $delay]
                    if {$value ne "none" && ![number $value]} {
                        error "the $name session gives the $delay $edge arrival of $pin as '$value', not a number"
                    }
                }
                set a [dict get $first $pin $edge $delay]
                set b [dict get $second $pin $edge $delay]
                if {$a eq "none" && $b eq "none"} {
                    incr absent
                    dict set values $pin $edge $delay none
                    continue
                }
                if {$a eq "none" || $b eq "none"} {
                    error "$pin has a $delay $edge arrival of $a ns in the first session and $b ns in the second"
                }
                set difference [expr {abs($b - $a) * 1e3}]
                dict set values $pin $edge $delay $difference
                incr count
                dict incr counts $delay
                foreach key [list all $delay] {
                    if {$difference > [lindex [dict get $worst $key] 0]} {
                        dict set worst $key [list $difference [list $pin $edge $delay]]
                    }
                }
            }
        }
    }
    if {$count == 0} {
        error "neither session gives an arrival to compare"
    }
    lassign [dict get $worst all] largest location
    set comparison [dict create count $count absent $absent worst $largest pin [lindex $location 0] \
        edge [lindex $location 1] delay [lindex $location 2] values $values]
    foreach delay {min max} {
        lassign [dict get $worst $delay] largest location
        dict set comparison $delay [dict create count [dict get $counts $delay] worst $largest \
            pin [lindex $location 0] edge [lindex $location 1]]
    }
    return $comparison
}

# Arrivals of a comparison past the limit, largest first
proc ::weft::sdf::past_limit {comparison} {
    variable limit
    set found {}
    dict for {pin edges} [dict get $comparison values] {
        dict for {edge delays} $edges {
            dict for {delay difference} $delays {
                if {$difference ne "none" && $difference > $limit} {
                    lappend found [list $pin $edge $delay $difference]
                }
            }
        }
    }
    return [lsort -real -decreasing -index 3 $found]
}

# Check that the second session agrees with the first
#
# Every arrival must lie within the limit, and the second session must
# have read a delay for every arc of the block from the SDF. Returns the
# comparison.
proc ::weft::sdf::compare {first second} {
    variable limit
    set comparison [differences [dict get $first arrival] [dict get $second arrival]]
    set faults {}
    set unannotated [expect_annotation $second]
    if {[llength $unannotated] > 0} {
        set counts [dict create]
        foreach arc $unannotated {
            dict incr counts $arc
        }
        set named [lmap {arc times} [lrange $counts 0 9] {expr {$times > 1 ? "$arc ($times edges)" : $arc}}]
        if {[dict size $counts] > 5} {
            lappend named "and [expr {[dict size $counts] - 5}] more pin pairs"
        }
        lappend faults "[llength $unannotated] timing edges have no delay from the SDF: [join $named {, }]"
    }
    if {[dict get $comparison worst] > $limit} {
        set past [past_limit $comparison]
        lappend faults [format "the largest difference, %.6g ps at %s %s %s, exceeds %g ps, and %d of %d arrivals differ by more than %g ps" \
            [dict get $comparison worst] [dict get $comparison pin] [dict get $comparison edge] [dict get $comparison delay] $limit \
            [llength $past] [dict get $comparison count] $limit]
    }
    if {[llength $faults] > 0} {
        error [join $faults "; "]
    }
    return $comparison
}

# Arcs that the second session left without an SDF delay, once its report
# of annotation is known to be whole
proc ::weft::sdf::expect_annotation {second} {
    variable annotations
    set annotated [dict get $second annotated]
    foreach kind $annotations {
        if {![dict exists $annotated $kind]} {
            error "the second session reports no annotation of [string map {_ { }} $kind]"
        }
    }
    set missing 0
    foreach kind $annotations {
        lassign [dict get $annotated $kind] total done
        incr missing [expr {$total - $done}]
    }
    set unannotated [dict get $second unannotated]
    if {$missing != [llength $unannotated]} {
        error "the second session counts $missing arcs without an SDF delay but names [llength $unannotated]"
    }
    return $unannotated
}

# Check that a file written with fewer digits is caught
#
# Its comparison must exceed the limit at an arrival that the reference
# file holds within it, so that the rounding is caught apart from any fault
# the two files share. Returns the comparison with those arrivals.
proc ::weft::sdf::caught {first second reference} {
    variable limit
    set comparison [differences [dict get $first arrival] [dict get $second arrival]]
    set caught [within [past_limit $comparison] $reference]
    if {[dict get $comparison worst] <= $limit || [llength $caught] == 0} {
        error [format "a file written with the default digits is not caught: the largest difference is %.6g ps at %s %s %s,\
            with %d arrivals past %g ps where the reference file holds them within it" \
            [dict get $comparison worst] [dict get $comparison pin] [dict get $comparison edge] \
            [dict get $comparison delay] [llength $caught] $limit]
    }
    dict set comparison caught $caught
    return $comparison
}

# Arrivals of a list that the reference comparison holds within the limit
proc ::weft::sdf::within {items reference} {
    variable limit
    set held [dict get $reference values]
    set found {}
    foreach item $items {
        lassign $item pin edge delay
        if {![dict exists $held $pin $edge $delay]} {
            error "the reference comparison holds no $delay $edge arrival of $pin"
        }
        set other [dict get $held $pin $edge $delay]
        if {$other ne "none" && $other <= $limit} {
            lappend found $item
        }
    }
    return $found
}

# Check that the SDF as OpenSTA wrote it fails at the three-state arcs alone
#
# Its second session must leave arcs without a delay, each of them a
# three-state arc of its cell, and must exceed the limit at arrivals that
# the completed file holds within it and nowhere else. Returns the
# comparison with the arrivals past the limit and the arcs left out.
proc ::weft::sdf::defect {first second reference pairs} {
    set comparison [differences [dict get $first arrival] [dict get $second arrival]]
    set unannotated [expect_annotation $second]
    set past [past_limit $comparison]
    if {[llength $unannotated] == 0 && [llength $past] == 0} {
        error [format "the SDF as OpenSTA wrote it passes: every arc is annotated and the largest difference is %.6g ps" \
            [dict get $comparison worst]]
    }
    if {[llength $unannotated] == 0} {
        error "the SDF as OpenSTA wrote it annotates every arc, yet [llength $past] arrivals differ by more than $weft::sdf::limit ps"
    }
    if {[llength $past] == 0} {
        error [format "the SDF as OpenSTA wrote it leaves %d arcs without a delay, but its largest difference is only %.6g ps" \
            [llength $unannotated] [dict get $comparison worst]]
    }
    set cells [dict get $first cell]
    foreach arc $unannotated {
        if {![regexp {^(\S+)/([^/\s]+) -> (\S+)/([^/\s]+)$} $arc -> instance from other to] || $other ne $instance} {
            error "the SDF as OpenSTA wrote it leaves $arc without a delay, which is no cell arc"
        }
        if {![dict exists $cells $instance]} {
            error "the SDF as OpenSTA wrote it leaves $arc without a delay, and the netlist lacks $instance"
        }
        set cell [dict get $cells $instance]
        if {![dict exists $pairs $cell] || [list $from $to] ni [dict get $pairs $cell]} {
            error "the SDF as OpenSTA wrote it leaves $arc without a delay, which is no three-state arc of $cell"
        }
    }
    set held [within $past $reference]
    set elsewhere [lmap item $past {expr {$item in $held ? [continue] : $item}}]
    if {[llength $elsewhere] > 0} {
        lassign [lindex $elsewhere 0] pin edge delay difference
        error [format "the SDF as OpenSTA wrote it fails at %d arrivals that the completed file fails too, the largest\
            %.6g ps at %s %s %s" [llength $elsewhere] $difference $pin $edge $delay]
    }
    dict set comparison past $past
    dict set comparison unannotated $unannotated
    return $comparison
}

# Three-state pin pairs of each cell of the Liberty files
#
# A pair is a related pin and an output pin joined by a timing group of
# type three_state_enable or three_state_disable. Returns a dict from cell
# to its list of pairs.
proc ::weft::sdf::three_state {liberties} {
    variable three_state_cache
    set pairs [dict create]
    foreach path $liberties {
        set path [file normalize $path]
        if {![file readable $path]} {
            error "no Liberty file $path"
        }
        set stamp [file mtime $path]
        if {![dict exists $three_state_cache $path] || [lindex [dict get $three_state_cache $path] 0] != $stamp} {
            set found [dict create]
            set library [weft::libread::read $path]
            foreach cell [weft::libread::groups $library cell] {
                set name [weft::libread::unquote [lindex [dict get $cell args] 0]]
                foreach pin [weft::libread::groups $cell pin] {
                    foreach timing [weft::libread::groups $pin timing] {
                        if {![weft::libread::has $timing timing_type] ||
                            ![regexp {^three_state_(enable|disable)(_rise|_fall)?$} \
                                  [weft::libread::attribute $timing timing_type]]} {
                            continue
                        }
                        foreach related [weft::libread::attribute $timing related_pin] {
                            foreach output [dict get $pin args] {
                                set pair [list [weft::libread::unquote $related] [weft::libread::unquote $output]]
                                if {![dict exists $found $name] || $pair ni [dict get $found $name]} {
                                    dict lappend found $name $pair
                                }
                            }
                        }
                    }
                }
            }
            dict set three_state_cache $path [list $stamp $found]
        }
        dict for {cell list} [lindex [dict get $three_state_cache $path] 1] {
            dict set pairs $cell $list
        }
    }
    return $pairs
}

# Write each three-state IOPATH of an SDF text again with all six values
#
# OpenSTA 3.1.0 writes the enable arcs of a three-state output into the
# rise and fall slots of its IOPATH and leaves out the disable arcs, while
# read_sdf places each value by the transition of the arc, so it annotates
# none of the four. Each such IOPATH is written here with 01, 10, 0Z, Z1,
# 1Z and Z0 from the arc delays of the first session at the file's digits,
# as min::max like the rest of the file, and every other line is kept as it
# is. The values that OpenSTA wrote must be the enable delays of the first
# session within one unit of their last digit. Returns the text, the
# rewritten IOPATHs as instance, from pin and to pin, and the count of
# written values that lie one unit off.
proc ::weft::sdf::complete {text first pairs digits {where SDF}} {
    set cells [dict get $first cell]
    set arcs [dict get $first arcs]
    if {![regexp -line {^\s*\(TIMESCALE 1ns\)\s*$} $text]} {
        error "$where gives no TIMESCALE of 1ns, the unit of the arc delays"
    }

    # List the three-state IOPATHs that the netlist needs
    set needed [dict create]
    dict for {instance cell} $cells {
        if {[dict exists $pairs $cell]} {
            foreach pair [dict get $pairs $cell] {
                dict set needed [list $instance {*}$pair] 0
            }
        }
    }

    set lines {}
    set number 0
    set cell ""
    set instance ""
    set rewritten {}
    set off 0
    foreach line [split $text \n] {
        incr number

        # Follow the cell and instance
        if {[regexp {^\s*\(CELL\s*$} $line]} {
            set cell ""
            set instance ""
        } elseif {[string match *CELLTYPE* $line]} {
            if {![regexp {^\s*\(CELLTYPE "([^"]+)"\)\s*$} $line -> cell]} {
                error "$where line $number is no CELLTYPE: $line"
            }
        } elseif {[string match *INSTANCE* $line]} {
            if {![regexp {^\s*\(INSTANCE(?: (\S+))?\)\s*$} $line -> instance]} {
                error "$where line $number is no INSTANCE: $line"
            }
            regsub -all {\\(.)} $instance {\1} instance
            if {$instance ne ""} {
                if {![dict exists $cells $instance]} {
                    error "$where line $number names the instance $instance, which the netlist lacks"
                }
                if {[dict get $cells $instance] ne $cell} {
                    error "$where line $number gives $instance as $cell, but the netlist holds a [dict get $cells $instance]"
                }
            }
        } elseif {[string match *IOPATH* $line]} {
            if {![regexp {^(\s*)\(IOPATH (\S+) (\S+)((?: \([^()]*\))+)\)\s*$} $line -> indent from to values]} {
                error "$where line $number is no IOPATH that can be read: $line"
            }
            if {$instance eq ""} {
                error "$where line $number gives IOPATH $from $to outside an instance"
            }
            set key [list $instance $from $to]
            if {[dict exists $needed $key]} {
                if {[dict get $needed $key]} {
                    error "$where line $number gives IOPATH $from $to of $instance a second time"
                }
                lassign [six $values $arcs $digits $key "$where line $number"] values units
                set line "${indent}(IOPATH $from $to $values)"
                dict set needed $key 1
                lappend rewritten $key
                incr off $units
            }
        }
        lappend lines $line
    }

    # Check that every three-state arc was found
    dict for {key seen} $needed {
        if {!$seen} {
            lassign $key instance from to
            error "$where holds no IOPATH $from $to of $instance, a three-state arc of [dict get $cells $instance]"
        }
    }
    return [dict create text [join $lines \n] rewritten $rewritten off $off]
}

# Six SDF values of a three-state IOPATH from the arcs of the first
# session, and how many units of the last digit the values that OpenSTA
# wrote lie off them
proc ::weft::sdf::six {values arcs digits key where} {
    variable slots
    lassign $key instance from to
    set name "$instance $from -> $to"

    # Read the values that OpenSTA wrote
    set written {}
    set places {}
    foreach value [regexp -all -inline {\([^()]*\)} $values] {
        if {$value eq "()"} {
            lappend written $value
        } elseif {[regexp {^\((-?\d+\.(\d+))::(-?\d+\.(\d+))\)$} $value -> min low max high]} {
            lappend written $value
            lappend places [string length $low] [string length $high]
        } else {
            error "$where gives $name the value $value, not the min::max form of the file"
        }
    }

    # Place each arc of the first session by its transition
    if {![dict exists $arcs [list $digits {*}$key]]} {
        error "$where gives IOPATH $from $to of $instance, but the first session gives no arc $name at $digits digits"
    }
    set six [lrepeat 6 ()]
    set filled [lrepeat 6 0]
    foreach arc [dict get $arcs [list $digits {*}$key]] {
        lassign $arc from_edge to_edge min max
        set slot [dict get $slots $to_edge]
        if {[lindex $filled $slot]} {
            error "$where: the first session gives two arcs $name to the $to_edge transition"
        }
        lset six $slot "(${min}::$max)"
        lset filled $slot 1
        foreach number [list $min $max] {
            if {[regexp {\.(\d+)$} $number -> decimals]} {
                lappend places [string length $decimals]
            }
        }
    }
    if {[lsearch [lrange $filled 2 5] 1] < 0} {
        error "$where: the first session gives no three-state arc $name"
    }
    if {[llength [lsort -unique $places]] != 1} {
        error "$where: the values of $name are written to [join [lsort -unique -integer $places] { and }] decimal places"
    }

    # Check the values that OpenSTA wrote against the enable arcs
    #
    # write_sdf scales a delay by the time unit held in single precision,
    # and report_edges rounds otherwise, so a written value may lie one unit
    # of its last digit off. Such values are counted, and any larger
    # difference fails.
    switch [llength $written] {
        1 {
            set compared [list [lindex $written 0] [lindex $six 3] [lindex $written 0] [lindex $six 5]]
        }
        2 {
            set compared [list [lindex $written 0] [lindex $six 3] [lindex $written 1] [lindex $six 5]]
        }
        6 {
            set compared [concat {*}[lmap a $written b $six {list $a $b}]]
        }
        default {
            error "$where gives $name [llength $written] values, where write_sdf gives 1, 2 or 6"
        }
    }
    set off 0
    foreach {a b} $compared {
        set units [last_digit_units $a $b]
        if {$units > 1} {
            error "$where gives $name as [join $written { }], where the first session gives\
                Z1 [lindex $six 3] and Z0 [lindex $six 5]"
        }
        incr off $units
    }
    return [list [join $six " "] $off]
}

# Largest difference between two SDF values, in units of their last digit
proc ::weft::sdf::last_digit_units {a b} {
    if {$a eq "()" || $b eq "()"} {
        return [expr {$a eq $b ? 0 : 1000000}]
    }
    set largest 0
    foreach x [split [string range $a 1 end-1] :] y [split [string range $b 1 end-1] :] {
        if {$x eq "" && $y eq ""} {
            continue
        }
        if {[scan [string map {. ""} $x] %lld i] != 1 || [scan [string map {. ""} $y] %lld j] != 1} {
            return 1000000
        }
        set largest [expr {max($largest, abs($i - $j))}]
    }
    return $largest
}

# Complete an SDF file into another, returning the rewritten IOPATHs and
# the count of values one unit off
proc ::weft::sdf::complete_file {source target first pairs digits} {
    if {![file isfile $source] || ![file readable $source]} {
        error "no SDF file $source"
    }
    set channel [open $source]
    set text [read $channel]
    close $channel
    set result [complete $text $first $pairs $digits $source]
    set channel [open $target w]
    puts -nonewline $channel [dict get $result text]
    close $channel
    return [dict remove $result text]
}

# Run sta/sdf.tcl once and return its results
proc ::weft::sdf::session {log settings} {
    variable script
    if {[auto_execok sta] eq ""} {
        error "sta is not on PATH"
    }
    file mkdir [file dirname $log]
    file delete $log
    set text [weft::sta::run_script $script $log $settings]
    set found [problems $text]
    if {[llength $found] > 0} {
        error "OpenSTA printed [llength $found] warning or error lines in $log, the first: [lindex $found 0]"
    }
    return [results $text $log]
}

# Options of a session and its WEFT_ settings, with the nets bench's port
# load and input ramp unless given
proc ::weft::sdf::settings {arguments} {
    variable options
    if {[llength $arguments] % 2} {
        error "option [lindex $arguments end] has no value"
    }
    set given [dict create -load [format %.6g [expr {$weft::bench::port_load * 1e12}]] \
        -slew [format %.6g [expr {$weft::bench::slew * 1e9}]] -calculator ccs_ceff]
    set known [concat [dict keys $options] -spef -sdf -write -log]
    foreach {name value} $arguments {
        if {$name ni $known} {
            error "unknown option $name, expected one of [join $known {, }]"
        }
        dict set given $name $value
    }
    foreach name {-liberty -verilog -top -log} {
        if {![dict exists $given $name] || [dict get $given $name] eq ""} {
            error "an SDF session needs $name"
        }
    }
    set settings {}
    foreach {name variable} $options {
        set value [dict get $given $name]
        if {$name in {-liberty -verilog}} {
            set value [lmap path $value {file normalize $path}]
        }
        lappend settings WEFT_$variable $value
    }
    return [list $given $settings]
}

# First session: time the block on its SPEF and write each SDF file
#
# -write holds a path and digits for each file, the digits being default
# for OpenSTA's own. Each file is deleted first and must exist after.
proc ::weft::sdf::first_session {args} {
    lassign [settings $args] given settings
    foreach name {-spef -write} {
        if {![dict exists $given $name] || [dict get $given $name] eq ""} {
            error "the first session needs $name"
        }
    }
    set spef [file normalize [dict get $given -spef]]
    if {![file readable $spef]} {
        error "no SPEF file $spef"
    }
    if {[llength [dict get $given -write]] % 2} {
        error "-write must hold a path and digits for each file"
    }
    set writes {}
    foreach {path digits} [dict get $given -write] {
        if {$digits ne "default" && ![string is integer -strict $digits]} {
            error "SDF digits '$digits' are neither a count nor default"
        }
        set path [file normalize $path]
        file mkdir [file dirname $path]
        file delete $path
        lappend writes $path $digits
    }
    lappend settings WEFT_SPEF $spef WEFT_WRITE $writes

    set result [session [dict get $given -log] $settings]
    foreach {path digits} $writes {
        if {![dict exists [dict get $result written] $path] || [dict get $result written $path] ne $digits} {
            error "[dict get $given -log] names no write of $path with $digits digits"
        }
        if {![file isfile $path] || [file size $path] == 0} {
            error "the first session wrote no SDF file $path"
        }
    }
    return $result
}

# Second session: time the block on an SDF file alone
proc ::weft::sdf::second_session {args} {
    lassign [settings $args] given settings
    if {![dict exists $given -sdf] || [dict get $given -sdf] eq ""} {
        error "the second session needs -sdf"
    }
    set sdf [file normalize [dict get $given -sdf]]
    if {![file isfile $sdf] || ![file readable $sdf]} {
        error "no SDF file $sdf"
    }
    if {[file size $sdf] == 0} {
        error "the SDF file $sdf is empty"
    }
    lappend settings WEFT_SDF $sdf
    return [session [dict get $given -log] $settings]
}

# Both sessions of one block in a folder of its own
#
# OpenSTA writes the SDF with -digits 6 as TOP_opensta.sdf, which is
# completed into TOP.sdf and read back. With -default 1 a second file is
# written with OpenSTA's default digits as TOP_default_opensta.sdf,
# completed into TOP_default.sdf and read back too. With -raw 1 the file
# as OpenSTA wrote it with -digits 6 is read back as well. Returns the
# results of the sessions as first, second, default and raw, the
# three-state pin pairs of each cell as pairs, and the completion of each
# file as completed.
proc ::weft::sdf::run {args} {
    set given [dict create -default 0 -raw 0]
    foreach {name value} $args {
        dict set given $name $value
    }
    foreach name {-folder -top -spef -liberty} {
        if {![dict exists $given $name]} {
            error "an SDF round trip needs $name"
        }
    }
    set folder [file normalize [dict get $given -folder]]
    set top [dict get $given -top]
    set options [dict remove $given -folder -default -raw -spef]
    file mkdir $folder
    set pairs [three_state [dict get $given -liberty]]

    # Time the block and write the files
    set files [list second [file join $folder $top.sdf] 6]
    if {[dict get $given -default]} {
        lappend files default [file join $folder ${top}_default.sdf] default
    }
    set writes {}
    foreach {key path digits} $files {
        set written [file rootname $path]_opensta.sdf
        file delete $path
        lappend writes $written $digits
    }
    set first [first_session {*}$options -spef [dict get $given -spef] -write $writes \
        -log [file join $folder write.log]]
    set report [dict create first $first pairs $pairs completed [dict create]]

    # Complete the files
    foreach {key path digits} $files {
        dict set report completed $key [complete_file [file rootname $path]_opensta.sdf $path $first $pairs $digits]
    }

    # Read each file back
    if {[dict get $given -raw]} {
        lappend files raw [file join $folder ${top}_opensta.sdf] 6
    }
    foreach {key path digits} $files {
        dict set report $key [second_session {*}$options -sdf $path -log [file join $folder read_$key.log]]
    }
    return $report
}
