# Three-state arc replay

namespace eval ::weft::replay {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    # Allowance of a replayed delay: percent of the simulated value, or ns
    variable limit {5.0 0.002}
}

# Replay every three_state_disable arc of a Liberty file at one grid point
# and one point between grid points of each table
proc ::weft::replay::disable_arcs {liberty corner args} {
    return [arcs $liberty $corner three_state_disable {*}$args]
}

# Replay the data and enable arcs of every three-state output, at the index
# less the pin's own capacitance outside it, as the characteriser ran them
proc ::weft::replay::output_arcs {liberty corner args} {
    return [arcs $liberty $corner {combinational three_state_enable} {*}$args]
}

# Replay the arcs of some types that end on a three-state output
proc ::weft::replay::arcs {liberty corner types args} {
    variable root
    set library [file join $root char weft.tcl]
    set folder [file join $root build replay]
    if {[llength $args] % 2 != 0} {
        error "disable_arcs: option [lindex $args end] has no value"
    }
    foreach {option value} $args {
        switch -- $option {
            -library {set library $value}
            -folder {set folder $value}
            default {error "disable_arcs: unknown option $option (takes -library, -folder)"}
        }
    }
    set parts [weft::corners::parse $corner]
    set group [weft::libread::read $liberty]
    check_corner $group $parts $liberty

    # Arcs of the Liberty, checked against the library description
    set described [describe $library]
    if {[file tail $liberty] ne "[dict get $described library]__$corner.lib"} {
        error "$liberty is not the file [dict get $described library]__$corner.lib that the description $library writes"
    }
    set arcs [find_arcs $group [dict get $described cells] $types]
    if {[llength $arcs] == 0} {
        error "$liberty holds no [join $types { or }] arc of a three-state output to replay"
    }

    set items {}
    foreach found $arcs {
        dict with found {}
        set settings [dict get $described cells $cell]
        set bench [weft::measure::bench $cell [dict get $settings input] [dict get $settings output] \
            [weft::char::netlist $cell $settings] $parts [dict keys [dict get $settings three_state]]]
        foreach {edge quantities} $tables {
            set name "$cell [weft::lib::arc_name $arc $edge]"
            set measured [dict create related [dict get $arc related_pin] pin [dict get $arc pin] \
                type [dict get $arc type] when [dict get $arc when] edge $edge \
                input_edge [dict get $arc edges $edge input_edge] levels [dict get $arc edges $edge levels] \
                offset [expr {$capacitance * 1e-12}] pull $weft::char::pull]
            # Take the data and enable arcs at the smallest loads, where the
            # pin's own capacitance weighs most
            set points [points [dict get $quantities delay] $name \
                [expr {[dict get $arc type] eq "three_state_disable" ? "middle" : "first"}]]

            # Run both points in a fresh session of their own
            set run [file join $folder $corner $cell [run_name $arc $edge]]
            file delete -force $run
            puts "replay $corner: $name in $run"
            set session [weft::ngspice::open_session $run]
            try {
                foreach {kind slew load} $points {
                    set values [weft::measure::arc_point session $bench $measured \
                        [expr {$slew * 1e-9}] [expr {$load * 1e-12}]]
                    dict for {quantity table} $quantities {
                        set item [compare $table $slew $load [dict get $values $quantity]]
                        lappend items [dict merge [dict create cell $cell arc [string trimright [weft::lib::arc_name $arc {}]] \
                            edge $edge quantity $quantity point $kind] $item]
                    }
                }
            } finally {
                weft::ngspice::close_session session
            }
        }
    }
    return $items
}

# Check that the library was written at the corner
proc ::weft::replay::check_corner {group parts liberty} {
    set corner [dict get $parts name]
    if {![weft::libread::has $group default_operating_conditions]} {
        error "$liberty names no default_operating_conditions to hold against $corner"
    }
    set named [weft::libread::attribute $group default_operating_conditions]
    if {$named ne $corner} {
        error "$liberty was written at $named, not at $corner"
    }
    foreach {attribute key} {nom_voltage vdd nom_temperature temp} {
        set value [weft::libread::attribute $group $attribute]
        if {![string is double -strict $value] || $value != [dict get $parts $key]} {
            error "$liberty gives $attribute $value, but $corner is at [dict get $parts $key]"
        }
    }
}

# Cells of a library description, with the description left as it was
proc ::weft::replay::describe {path} {
    if {![file readable $path]} {
        error "cannot read the library description $path"
    }
    set saved [list $weft::lib::library $weft::lib::templates $weft::lib::cells $weft::lib::order]
    try {
        weft::lib::clear
        uplevel #0 [list source $path]
        return [dict create library $weft::lib::library cells $weft::lib::cells]
    } finally {
        lassign $saved weft::lib::library weft::lib::templates weft::lib::cells weft::lib::order
    }
}

# Arcs of some types to three-state outputs of a library group, each with
# its description arc, the pin's capacitance and its tables by edge and
# quantity
proc ::weft::replay::find_arcs {group cells {types three_state_disable}} {
    set result {}
    foreach cell_group [weft::libread::groups $group cell] {
        set cell [lindex [dict get $cell_group args] 0]
        foreach pin_group [weft::libread::groups $cell_group pin] {
            set pin [lindex [dict get $pin_group args] 0]
            set timings [lmap timing [weft::libread::groups $pin_group timing] {
                set type [expr {[weft::libread::has $timing timing_type] ? [weft::libread::attribute $timing timing_type] : "combinational"}]
                expr {$type in $types ? $timing : [continue]}
            }]
            set expected [expected_arcs $cells $cell $pin $types]
            if {![weft::libread::has $pin_group three_state] && [llength $expected] == 0} {
                continue
            }
            if {[llength $timings] == 0 && [llength $expected] == 0} {
                continue
            }
            if {![dict exists $cells $cell]} {
                error "$cell: the library description has no such cell for its three-state arcs"
            }
            set settings [dict get $cells $cell]
            check_pin $cell $pin $pin_group $settings
            if {![weft::libread::has $pin_group capacitance]} {
                error "$cell pin $pin has no capacitance to take C_Z from"
            }
            set capacitance [weft::libread::attribute $pin_group capacitance]
            if {![string is double -strict $capacitance] || !($capacitance > 0 && $capacitance < Inf)} {
                error "$cell pin $pin capacitance [list $capacitance] is not a positive number"
            }

            # Each Liberty timing group against an arc of the description
            set matched {}
            foreach timing $timings {
                set related [weft::libread::attribute $timing related_pin]
                set when [expr {[weft::libread::has $timing when] ? [weft::libread::attribute $timing when] : ""}]
                set type [expr {[weft::libread::has $timing timing_type] ? [weft::libread::attribute $timing timing_type] : "combinational"}]
                set name "$cell $related->$pin $type when '$when'"
                set arc {}
                foreach candidate $expected {
                    if {[dict get $candidate related_pin] eq $related && [dict get $candidate when] eq $when
                            && [dict get $candidate type] eq $type} {
                        set arc $candidate
                    }
                }
                if {$arc eq ""} {
                    error "$name: the library description has no such arc"
                }
                if {[list $related $when $type] in $matched} {
                    error "$name: the Liberty holds it twice"
                }
                lappend matched [list $related $when $type]
                set sense [weft::libread::attribute $timing timing_sense]
                if {$sense ne [dict get $arc sense]} {
                    error "$name: timing_sense $sense, but the description makes it [dict get $arc sense]"
                }
                set tables [dict create]
                set groups {cell_rise rise delay cell_fall fall delay}
                if {$type ne "three_state_disable"} {
                    lappend groups rise_transition rise transition fall_transition fall transition
                }
                foreach {table_group edge quantity} $groups {
                    set found [weft::libread::groups $timing $table_group]
                    if {[llength $found] != 1} {
                        error "$name: [llength $found] $table_group tables, not one"
                    }
                    if {[catch {weft::libread::table [lindex $found 0]} table]} {
                        error "$name $edge: $table"
                    }
                    dict set tables $edge $quantity $table
                }
                lappend result [dict create cell $cell arc $arc capacitance $capacitance tables $tables]
            }

            # Every such arc of the description must stand in the Liberty
            foreach arc $expected {
                if {[list [dict get $arc related_pin] [dict get $arc when] [dict get $arc type]] ni $matched} {
                    error "$cell [string trimright [weft::lib::arc_name $arc {}]]: the Liberty holds no table of it"
                }
            }
        }
    }
    return $result
}

# Arcs of some types to a cell's three-state output in the description
proc ::weft::replay::expected_arcs {cells cell pin {types three_state_disable}} {
    if {![dict exists $cells $cell] || ![dict exists [dict get $cells $cell three_state] $pin]} {
        return {}
    }
    return [lmap arc [dict get $cells $cell arcs] {
        expr {[dict get $arc type] in $types && [dict get $arc pin] eq $pin ? $arc : [continue]}
    }]
}

# Check a Liberty pin against the description of its cell
proc ::weft::replay::check_pin {cell pin pin_group settings} {
    if {![dict exists $settings three_state $pin]} {
        error "$cell pin $pin has no three_state in the library description"
    }
    foreach {attribute expected} [list function [dict get $settings function $pin] \
            three_state [dict get $settings three_state $pin]] {
        if {![weft::libread::has $pin_group $attribute]} {
            error "$cell pin $pin has no $attribute"
        }
        set value [weft::libread::attribute $pin_group $attribute]
        if {$value ne $expected} {
            error "$cell pin $pin: $attribute \"$value\", but the description gives \"$expected\""
        }
    }
}

# Grid point and point between of a table, slew and load in ns and pF
#
# The grid point is the middle of each axis. The point between is the
# centre of the interval that starts at index (n - 1) / 2, which touches
# the middle and is the last interval of a three-point axis. With load_at
# first, the load is the first index and the centre of the first interval.
proc ::weft::replay::points {table name {load_at middle}} {
    foreach axis {index_1 index_2} {
        if {![dict exists $table $axis]} {
            error "$name: the table has no $axis"
        }
        if {[catch {weft::lib::check_axis "$name $axis" [dict get $table $axis]} message]} {
            error $message
        }
    }
    if {[dict exists $table index_3]} {
        error "$name: the table has an index_3"
    }
    set grid {}
    set between {}
    foreach axis {index_1 index_2} {
        set values [dict get $table $axis]
        set count [llength $values]
        if {$axis eq "index_2" && $load_at eq "first"} {
            lappend grid [lindex $values 0]
            set low 0
        } else {
            lappend grid [lindex $values [expr {$count / 2}]]
            set low [expr {($count - 1) / 2}]
        }
        if {[catch {weft::interp::midpoint [lindex $values $low] [lindex $values $low+1]} middle]} {
            error "$name $axis: $middle"
        }
        lappend between $middle
    }
    set result [list grid {*}$grid between {*}$between]
    foreach {kind slew load} $result {
        inside $table $slew $load "$name $kind point"
    }
    return $result
}

# Fail a point that lies outside a table's axes
proc ::weft::replay::inside {table slew load what} {
    foreach {axis value unit} [list index_1 $slew ns index_2 $load pF] {
        set values [dict get $table $axis]
        if {!($value >= [lindex $values 0] && $value <= [lindex $values end])} {
            error "$what: $value $unit lies outside $axis from [lindex $values 0] to [lindex $values end]"
        }
    }
}

# Item of one point: the table by bilinear interpolation against the simulation
proc ::weft::replay::compare {table slew load simulated} {
    variable limit
    inside $table $slew $load "point at slew $slew ns, load $load pF"
    set value [weft::interp::bilinear [dict get $table index_1] [dict get $table index_2] \
        [dict get $table values] $slew $load]
    set share [expr {abs([weft::interp::miss $simulated $value {*}$limit])}]
    set error [expr {$simulated == 0 ? Inf : 100.0 * ($value - $simulated) / abs($simulated)}]
    return [dict create slew $slew load $load table $value simulated $simulated error $error share $share \
        verdict [expr {$share <= 1 ? "pass" : "fail"}]]
}

# Folder name of an arc edge's run
proc ::weft::replay::run_name {arc edge} {
    set when [dict get $arc when]
    set name "[dict get $arc related_pin]_[dict get $arc pin]_[string map {three_state_ {}} [dict get $arc type]]"
    if {$when ne ""} {
        append name _[regsub -all {[^A-Za-z0-9_]} [string map {! not_ & _and_} $when] _]
    }
    return ${name}_$edge
}

# Item with the greatest share of its allowance
proc ::weft::replay::worst {items} {
    set result {}
    foreach item $items {
        if {$result eq "" || [dict get $item share] > [dict get $result share]} {
            set result $item
        }
    }
    return $result
}

# One item as a line
proc ::weft::replay::line {item} {
    dict with item {}
    set what [expr {[info exists quantity] ? "$edge $quantity" : $edge}]
    return [format "%s %s %s %-7s slew %8.4f ns load %8.5f pF table %9.5f ns simulated %9.5f ns %+7.2f %% %.2f of the allowance %s" \
        $cell $arc $what $point $slew $load $table $simulated $error $share [string toupper $verdict]]
}
