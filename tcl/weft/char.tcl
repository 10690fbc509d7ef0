# Corner characterisation with grid refinement

namespace eval ::weft::char {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    # Refinement target and limit: percent of the simulated value, or ns
    variable target {2.5 0.001}
    variable limit {5.0 0.002}
    variable axis_limit 24
    # Leakage: the gmin ladder starts at gmin and takes gmin_steps tenfold
    # smaller values at most; a value stands when the next two lie within
    # gmin_change percent of it
    variable gmin 1e-16
    variable gmin_steps 4
    variable gmin_change 5.0
    variable quantities {delay transition}
    # Pull resistor of a disabled three-state output (ohm), and the least
    # load outside a three-state pin at the smallest index (pF). The pull
    # must be weak beside the drivers, whose stacks measure 4 and 24 kohm in
    # the three-state buffer, or the driven level sags towards its rail.
    variable pull 100e3
    variable smallest_outside 0.0005
    variable session {}
}

# Read a cache file
proc ::weft::char::read_cache {path} {
    if {![file readable $path]} {
        error "no measurement cache $path: characterise the corner first"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {[catch {dict size $text}] || ![dict exists $text key] || ![dict exists $text cells]} {
        error "measurement cache $path is not readable"
    }
    return $text
}

# Write a cache file in one step
proc ::weft::char::write_cache {path cache} {
    file mkdir [file dirname $path]
    set channel [open $path.part w]
    puts $channel $cache
    close $channel
    file rename -force $path.part $path
}

# Netlist of a cell
proc ::weft::char::netlist {cell settings} {
    variable root
    if {[dict exists $settings netlist]} {
        return [dict get $settings netlist]
    }
    return [file join $root build extracted $cell.spice]
}

# Whether a netlist holds a PDK resistor or capacitor
proc ::weft::char::holds_passives {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return [regexp -nocase {sky130_fd_pr__(res|cap)_} $text]
}

# Characterise cells at a corner into the cache
proc ::weft::char::char_corner {corner args} {
    variable root
    set folder [file join $root build char]
    set only {}
    foreach {option value} $args {
        switch -- $option {
            -folder {set folder $value}
            -cells {set only $value}
            default {error "char_corner: unknown option $option"}
        }
    }
    set parts [weft::corners::parse $corner]
    set cells [weft::lib::selected $only]

    set rc_matters 0
    foreach cell $cells {
        set path [netlist $cell [dict get $weft::lib::cells $cell]]
        if {![file readable $path]} {
            error "$cell: no netlist $path (extract the cells first)"
        }
        set rc_matters [expr {$rc_matters || [holds_passives $path]}]
    }
    set key [weft::corners::key $corner $rc_matters]
    set run [file join $folder $key]
    file mkdir $run
    puts "char $corner: cache $key, [llength $cells] cells"

    variable session
    set session [weft::ngspice::open_session $run]
    set cache [dict create key $key corner $corner section [dict get $parts process] \
        temp [dict get $parts temp] vdd [dict get $parts vdd] cells {}]
    try {
        foreach cell $cells {
            dict set cache cells $cell [char_cell $cell $parts]
        }
    } finally {
        dict set cache commands [dict get $session commands]
        weft::ngspice::close_session session
    }
    write_cache [file join $run cache.dict] $cache
    puts "char $corner: wrote [file join $run cache.dict]"
    return $key
}

# One cell: receivers, arcs and leakage, on the template's grid or at its
# middle point alone
proc ::weft::char::char_cell {cell parts {points grid}} {
    variable session
    variable gmin
    variable gmin_change
    variable smallest_outside
    set settings [dict get $weft::lib::cells $cell]
    set inputs [dict get $settings input]
    set outputs [dict get $settings output]
    set three_state [dict get $settings three_state]
    set bench [cell_bench $cell $parts]

    set template [dict get $weft::lib::templates [dict get $settings delay]]
    set slews [dict get $template index_1]
    set loads [dict get $template index_2]
    set middle_slew [middle $slews]
    set middle_load [middle $loads]
    switch -- $points {
        grid {}
        middle {
            set slews [list $middle_slew]
            set loads [list $middle_load]
        }
        default {error "char_cell: points are grid or middle, not $points"}
    }
    set result [dict create status ok problems {} pins {} arcs {} leakage {}]

    # Receivers at every slew of the template and the middle load, whose
    # middle slew gives the pin capacitances
    foreach pin $inputs {
        set levels [dict create]
        foreach other $inputs {
            if {$other ne $pin} {
                dict set levels $other 0
            }
        }
        foreach arc [dict get $settings arcs] {
            if {[dict get $arc related_pin] eq $pin} {
                set levels [dict get $arc levels]
                break
            }
        }
        set output_loads [dict create]
        foreach output $outputs {
            dict set output_loads $output [expr {$middle_load * 1e-12}]
        }
        foreach edge {rise fall} {
            set table [dict create index_1 $slews first {} second {} full {}]
            foreach slew $slews {
                set charges [weft::measure::receiver session $bench $pin $edge $levels [expr {$slew * 1e-9}] $output_loads]
                foreach part {first second full} {
                    dict lappend table $part [dict get $charges $part]
                }
                if {$slew == $middle_slew} {
                    dict set result pins $pin $edge $charges
                }
            }
            dict set result pins $pin $edge receiver $table
        }
        dict set result pins $pin slew $middle_slew
        dict set result pins $pin load $middle_load
        puts "  $cell $pin: rise [format %.4g [dict get $result pins $pin rise first]] pF, fall [format %.4g [dict get $result pins $pin fall first]] pF to the threshold"
    }

    # Capacitance of each three-state output with its driver disabled, as
    # charge over swing from a ramp on the pin
    dict set result outputs {}
    foreach {pin expression} $three_state {
        set levels [disabled_levels $cell $inputs $expression]
        set others [lmap output $outputs {expr {$output eq $pin ? [continue] : $output}}]
        set pin_bench [weft::measure::bench $cell [concat $inputs $pin] $others [netlist $cell $settings] $parts]
        set charges [dict create]
        foreach edge {rise fall} {
            dict set charges $edge [weft::measure::receiver session $pin_bench $pin $edge $levels \
                [expr {$middle_slew * 1e-9}] [dict create]]
        }
        set capacitance [weft::measure::swing_capacitance $charges "$cell pin $pin"]
        dict set result outputs $pin [dict merge $charges [dict create capacitance $capacitance levels $levels]]
        puts "  $cell $pin: [format %.4g $capacitance] pF with the driver disabled"

        # The smallest total load must leave room for a load outside the pin
        if {[lindex $loads 0] < $capacitance + $smallest_outside} {
            dict set result status failed
            dict lappend result problems [format "the smallest load index %s pF of %s is less than %s's own %.4g pF and %.4g pF outside it" \
                [lindex $loads 0] [dict get $settings delay] $pin $capacitance $smallest_outside]
        }
    }
    if {[dict get $result status] ne "ok"} {
        weft::measure::unload session
        return $result
    }

    # Arcs, each output edge refined on its own grid
    foreach arc [dict get $settings arcs] {
        foreach edge {rise fall} {
            set measured [arc_edge $arc $edge [dict get $result outputs]]
            set quantities $::weft::char::quantities
            if {[dict get $arc type] eq "three_state_disable"} {
                set quantities {delay}
            }
            set table [refine [list ::weft::char::arc_point $bench $measured] $slews $loads $quantities]
            set name [weft::lib::arc_name $arc $edge]
            dict set result arcs [weft::lib::arc_key $arc $edge] $table
            puts [format "  %s %s: %dx%d points, %d runs, worst centre %.2f of the target" $cell $name \
                [llength [dict get $table index_1]] [llength [dict get $table index_2]] \
                [dict get $table runs] [dict get $table worst]]
            if {[dict get $table status] ne "ok"} {
                dict set result status failed
                dict lappend result problems "$name: [dict get $table status]"
            }
        }
    }

    # Leakage of each listed state, down the gmin ladder. A state that no
    # gmin of the ladder confirms leaves the cell out of the corner's
    # library, with its values named.
    foreach state [dict get $settings leakage] {
        set where "$cell leakage when [dict get $state when]"
        set found [leakage_state session $bench [dict get $state levels] $where]
        if {[dict exists $found problem]} {
            puts "  $where: [dict get $found problem]"
            dict set result status failed
            dict lappend result problems "leakage when [dict get $state when]: [dict get $found problem]"
        } else {
            dict set result leakage [dict get $state when] $found
        }
    }
    weft::measure::unload session
    return $result
}

# Middle value of a template's axis
proc ::weft::char::middle {axis} {
    return [lindex $axis [expr {[llength $axis] / 2}]]
}

# Bench of a cell's outputs at a corner
proc ::weft::char::cell_bench {cell parts} {
    set settings [dict get $weft::lib::cells $cell]
    return [weft::measure::bench $cell [dict get $settings input] [dict get $settings output] \
        [netlist $cell $settings] $parts [dict keys [dict get $settings three_state]]]
}

# Arc edge as measure::arc_point takes it. A three-state output's own
# capacitance (outputs, in pF) is left outside the load, and a disable
# arc pulls its output to the opposite rail.
proc ::weft::char::arc_edge {arc edge outputs} {
    variable pull
    set pin [dict get $arc pin]
    set measured [dict create related [dict get $arc related_pin] pin $pin type [dict get $arc type] \
        when [dict get $arc when] edge $edge input_edge [dict get $arc edges $edge input_edge] \
        levels [dict get $arc edges $edge levels]]
    if {[dict exists $outputs $pin]} {
        dict set measured offset [expr {[dict get $outputs $pin capacitance] * 1e-12}]
    }
    if {[dict get $arc type] eq "three_state_disable"} {
        dict set measured pull $pull
    }
    return $measured
}

# Input levels at which an output is disabled, the first in counting order
proc ::weft::char::disabled_levels {cell inputs expression} {
    for {set code 0} {$code < (1 << [llength $inputs])} {incr code} {
        set levels [dict create]
        for {set index 0} {$index < [llength $inputs]} {incr index} {
            dict set levels [lindex $inputs $index] [expr {($code >> $index) & 1}]
        }
        if {[weft::lib::evaluate $expression $levels]} {
            return $levels
        }
    }
    error "$cell: no input state disables the output ($expression)"
}

# Grid of one arc edge, refined until every cell centre interpolates within the target
proc ::weft::char::refine {simulator slews loads {quantities ""}} {
    variable axis_limit
    if {$quantities eq ""} {
        set quantities $::weft::char::quantities
    }
    set slews [lmap value $slews {format %.6g $value}]
    set loads [lmap value $loads {format %.6g $value}]
    set known [dict create]
    set runs 0
    while {1} {
        # Grid and cell centres
        foreach s $slews {
            foreach l $loads {
                simulate known runs $s $l
            }
        }
        set tables [tables $known $slews $loads]
        set centres {}
        set failing {}
        for {set i 0} {$i < [llength $slews] - 1} {incr i} {
            for {set j 0} {$j < [llength $loads] - 1} {incr j} {
                set s [weft::interp::midpoint [lindex $slews $i] [lindex $slews $i+1]]
                set l [weft::interp::midpoint [lindex $loads $j] [lindex $loads $j+1]]
                simulate known runs $s $l
                set centre [centre_error $known $tables $slews $loads $s $l $quantities]
                lappend centres $centre
                if {[dict get $centre target] > 1} {
                    lappend failing [list $i $j [dict get $centre target]]
                }
            }
        }
        if {[llength $failing] == 0} {
            break
        }

        # Axis of each failing cell, from its edge midpoints
        set wanted [dict create slew {} load {}]
        foreach cell $failing {
            lassign $cell i j miss
            lassign [lrange $slews $i $i+1] s1 s2
            lassign [lrange $loads $j $j+1] l1 l2
            set s [weft::interp::midpoint $s1 $s2]
            set l [weft::interp::midpoint $l1 $l2]
            set slew_miss 0
            set load_miss 0
            foreach {point ends} [list [list $s $l1] [list $s1 $l1 $s2 $l1] [list $s $l2] [list $s1 $l2 $s2 $l2]] {
                simulate known runs {*}$point
                set slew_miss [expr {max($slew_miss, [edge_error $known $point $ends $quantities])}]
            }
            foreach {point ends} [list [list $s1 $l] [list $s1 $l1 $s1 $l2] [list $s2 $l] [list $s2 $l1 $s2 $l2]] {
                simulate known runs {*}$point
                set load_miss [expr {max($load_miss, [edge_error $known $point $ends $quantities])}]
            }
            # Keep to axes with room, and take either where neither edge explains the miss
            set open {}
            if {[llength $slews] < $axis_limit && [splittable $s1 $s2]} {
                lappend open slew
            }
            if {[llength $loads] < $axis_limit && [splittable $l1 $l2]} {
                lappend open load
            }
            set axes [lmap axis [weft::interp::split_choice $slew_miss $load_miss] {
                expr {$axis in $open ? $axis : [continue]}
            }]
            if {[llength $axes] == 0 && max($slew_miss, $load_miss) < 0.5} {
                set axes $open
            }
            foreach axis $axes {
                set interval [expr {$axis eq "slew" ? $i : $j}]
                if {![dict exists $wanted $axis $interval] || [dict get $wanted $axis $interval] < $miss} {
                    dict set wanted $axis $interval $miss
                }
            }
        }

        # Split the worst-missing intervals that fit under the axis limit
        set split_slews [worst_intervals [dict get $wanted slew] [expr {$axis_limit - [llength $slews]}]]
        set split_loads [worst_intervals [dict get $wanted load] [expr {$axis_limit - [llength $loads]}]]
        if {[llength $split_slews] == 0 && [llength $split_loads] == 0} {
            # At the axis limit, judge the centres against the hard limit
            break
        }
        set slews [weft::interp::split_axis $slews $split_slews]
        set loads [weft::interp::split_axis $loads $split_loads]
    }

    # Worst centre, and the worst one beyond the limit
    set worst 0
    set beyond {}
    foreach centre $centres {
        set worst [expr {max($worst, [dict get $centre target])}]
        if {[dict get $centre limit] > 1 && ($beyond eq "" || [dict get $centre limit] > [dict get $beyond limit])} {
            set beyond $centre
        }
    }
    set status ok
    if {$beyond ne ""} {
        set status [format "a centre misses interpolation by %.3g ps (%.3g %%) at slew %s ns, load %s pF, with %d and %d points" \
            [expr {[dict get $beyond error] * 1000}] [dict get $beyond percent] \
            [dict get $beyond slew] [dict get $beyond load] [llength $slews] [llength $loads]]
    }
    set result [tables $known $slews $loads]
    dict set result index_1 $slews
    dict set result index_2 $loads
    dict set result centres $centres
    dict set result worst $worst
    dict set result runs $runs
    dict set result status $status
    return $result
}

# Intervals to split, worst miss first, as many as there is room for
proc ::weft::char::worst_intervals {misses room} {
    set ranked [lsort -real -decreasing -stride 2 -index 1 [lsort -integer -stride 2 -index 0 $misses]]
    set chosen {}
    foreach {interval miss} [lrange $ranked 0 [expr {2 * max(0, $room) - 1}]] {
        lappend chosen $interval
    }
    return [lsort -integer $chosen]
}

# Whether an interval splits into halves that have midpoints at six digits
proc ::weft::char::splittable {low high} {
    if {[catch {weft::interp::midpoint $low $high} middle]} {
        return 0
    }
    return [expr {![catch {weft::interp::midpoint $low $middle}] && ![catch {weft::interp::midpoint $middle $high}]}]
}

# Simulate a point once
proc ::weft::char::simulate {knownName runsName slew load} {
    upvar 1 $knownName known $runsName runs simulator simulator
    set point [list $slew $load]
    if {[dict exists $known $point]} {
        return [dict get $known $point]
    }
    set values [{*}$simulator $slew $load $known]
    incr runs
    dict set known $point $values
    return $values
}

# One arc point in the corner's session
proc ::weft::char::arc_point {bench arc slew load known} {
    variable session
    return [weft::measure::arc_point session $bench $arc [expr {$slew * 1e-9}] [expr {$load * 1e-12}] \
        [settle_time $slew $load $known]]
}

# Time to run after the input ramp, from the nearest point already run
#
# The estimate is the delay and ten output transitions of that point, scaled
# up for a heavier load. It is not taken from that point's own run time,
# because a padded run time grows with every column, and the step limit of a
# run grows with its length.
proc ::weft::char::settle_time {slew load known} {
    set best {}
    dict for {other values} $known {
        lassign $other other_slew other_load
        set distance [list [expr {abs($other_load - $load)}] [expr {abs($other_slew - $slew)}]]
        if {$best eq "" || [lindex $distance 0] < [lindex $best 0 0]
            || ([lindex $distance 0] == [lindex $best 0 0] && [lindex $distance 1] < [lindex $best 0 1])} {
            set best [list $distance $other_load $values]
        }
    }
    if {$best eq ""} {
        return 1e-9
    }
    lassign $best distance other_load values
    set transition [expr {[dict exists $values transition] ? [dict get $values transition] : [dict get $values delay]}]
    set settle [expr {1e-9 * (max(0.0, [dict get $values delay]) + 10 * $transition)}]
    return [expr {max(2e-10, $settle * max(1.0, double($load) / $other_load))}]
}

# Change of a leakage power at a tenfold smaller gmin, in percent; a value
# that is not a positive number fails
proc ::weft::char::power_change {where power finer} {
    # Compare so that NaN fails too, since string is double takes it
    if {![string is double -strict $power] || ![string is double -strict $finer]
        || !($power > 0 && $power < Inf) || !($finer > 0 && $finer < Inf)} {
        error "$where: leakage [list $power] and [list $finer] nW are not physical"
    }
    return [expr {100.0 * abs($finer - $power) / $power}]
}

# Change of a leakage power at a tenfold smaller gmin, which must be less
# than gmin_change percent
proc ::weft::char::gmin_change {where power finer {at ""}} {
    variable gmin
    variable gmin_change
    if {$at eq ""} {
        set at $gmin
    }
    set change [power_change $where $power $finer]
    if {$change >= $gmin_change} {
        error "$where: [format %.4g $power] nW at gmin $at moves [format %.3g $change] % at a tenfold smaller gmin"
    }
    return $change
}

# The first value of a gmin ladder (gmin, then tenfold smaller ones) that
# the next two values confirm: both lie within gmin_change percent of it.
# Gives the gmin, the power, the power at the next gmin and the larger of
# the two changes, or "" while no value is confirmed yet.
proc ::weft::char::gmin_pick {where gmins powers} {
    variable gmin_change
    if {[llength $gmins] < [llength $powers]} {
        error "$where: [llength $powers] leakage values for [llength $gmins] values of gmin"
    }
    foreach power $powers {
        power_change $where $power $power
    }
    for {set index 0} {$index + 2 < [llength $powers]} {incr index} {
        set power [lindex $powers $index]
        set changes [list [power_change $where $power [lindex $powers $index+1]] \
            [power_change $where $power [lindex $powers $index+2]]]
        if {[tcl::mathfunc::max {*}$changes] < $gmin_change} {
            return [dict create gmin [lindex $gmins $index] power $power power_finer [lindex $powers $index+1] \
                change [tcl::mathfunc::max {*}$changes]]
        }
    }
    return ""
}

# Leakage of one input state down the gmin ladder: gmin, then tenfold
# smaller values, gmin_steps of them at most, until gmin_pick confirms a
# value. Gives gmin_pick's dictionary, or a problem when no value is
# confirmed, a value is not a positive number, or an operating point does
# not converge with either linear solver.
proc ::weft::char::leakage_state {sessionName bench levels where} {
    upvar 1 $sessionName session
    variable gmin
    variable gmin_steps
    variable gmin_change
    set gmins {}
    set powers {}
    for {set step 0} {$step <= $gmin_steps} {incr step} {
        set value [format %.0e [expr {$gmin / 10.0 ** $step}]]
        if {[catch {weft::measure::leakage_at session $bench $levels $value} power]} {
            if {![regexp -nocase {stepping failed|singular matrix|iteration limit|no convergence} $power]} {
                error $power
            }
            return [dict create problem "the operating point at gmin $value does not converge ([lindex [split $power \n] 0]); values before it: [values_text $gmins $powers]"]
        }
        lappend gmins $value
        lappend powers $power
        if {[catch {gmin_pick $where $gmins $powers} found]} {
            return [dict create problem "[string range $found [string length "$where: "] end] at gmin $value; values before it: [values_text [lrange $gmins 0 end-1] [lrange $powers 0 end-1]]"]
        }
        if {$found ne ""} {
            return $found
        }
    }
    return [dict create problem "no gmin from $gmin to [lindex $gmins end] gives a value that the next two confirm within $gmin_change %: [values_text $gmins $powers]"]
}

# Leakage values of a ladder as text
proc ::weft::char::values_text {gmins powers} {
    if {[llength $powers] == 0} {
        return none
    }
    return [join [lmap value $gmins power $powers {format "%.4g nW at %s" $power $value}] ", "]
}

# Tables of every quantity on a grid
proc ::weft::char::tables {known slews loads} {
    set result [dict create]
    set first [dict get $known [list [lindex $slews 0] [lindex $loads 0]]]
    set quantities {}
    foreach quantity {delay transition energy reference wave} {
        if {[dict exists $first $quantity]} {
            lappend quantities $quantity
        }
    }
    foreach quantity $quantities {
        set rows {}
        foreach s $slews {
            set row {}
            foreach l $loads {
                lappend row [dict get $known [list $s $l] $quantity]
            }
            lappend rows $row
        }
        dict set result $quantity $rows
    }
    return $result
}

# Worst interpolation error at a centre, against the target and the limit
proc ::weft::char::centre_error {known tables slews loads s l quantities} {
    variable target
    variable limit
    set worst [dict create target 0 limit 0 slew $s load $l error 0 percent 0 quantity delay]
    foreach quantity $quantities {
        set simulated [dict get $known [list $s $l] $quantity]
        set interpolated [weft::interp::bilinear $slews $loads [dict get $tables $quantity] $s $l]
        set against_target [expr {abs([weft::interp::miss $simulated $interpolated {*}$target])}]
        set against_limit [expr {abs([weft::interp::miss $simulated $interpolated {*}$limit])}]
        if {$against_target > [dict get $worst target]} {
            set worst [dict create target $against_target limit $against_limit slew $s load $l \
                error [expr {$interpolated - $simulated}] \
                percent [expr {100.0 * ($interpolated - $simulated) / abs($simulated)}] quantity $quantity]
        }
    }
    return $worst
}

# Error of linear interpolation along one edge, over the target
proc ::weft::char::edge_error {known point ends quantities} {
    variable target
    lassign $ends s1 l1 s2 l2
    lassign $point s l
    set share [expr {$s1 == $s2 ? double($l - $l1) / ($l2 - $l1) : double($s - $s1) / ($s2 - $s1)}]
    set worst 0
    foreach quantity $quantities {
        set v1 [dict get $known [list $s1 $l1] $quantity]
        set v2 [dict get $known [list $s2 $l2] $quantity]
        set simulated [dict get $known $point $quantity]
        set interpolated [expr {$v1 + $share * ($v2 - $v1)}]
        set worst [expr {max($worst, abs([weft::interp::miss $simulated $interpolated {*}$target]))}]
    }
    return $worst
}
