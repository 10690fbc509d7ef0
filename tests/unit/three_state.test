# Three-state measurements with ngspice at GtKttTtVt on the switch buffer

namespace eval ::three_state_test {
    variable folder [file join $::root build unit three_state]
    variable netlist [file join $::root tests cases cells swtri.spice]
    variable script [file join $::root tests cases cells swtri.tcl]
    variable corner [weft::corners::parse GtKttTtVt]
    variable runs 0
    # Supply, each driving path and the pin's own capacitor of swtri
    variable vdd 1.8
    variable path 1000.0
    variable own 1e-15
}
file delete -force $::three_state_test::folder
file mkdir $::three_state_test::folder

# Run a script with a session of its own in a fresh run folder
proc ::three_state_test::in_session {script} {
    variable runs
    upvar 1 session session folder folder
    set folder [file join $::three_state_test::folder run[incr runs]]
    set session [weft::ngspice::open_session $folder]
    try {
        return [uplevel 1 $script]
    } finally {
        weft::ngspice::close_session session
    }
}

# Bench of swtri with Z as a three-state output
proc ::three_state_test::bench {} {
    variable netlist
    variable corner
    return [weft::measure::bench swtri {A TE_B} Z $netlist $corner Z]
}

# Arc dict of TE_B to Z as char_cell builds it, with the pin's own 1 fF
proc ::three_state_test::arc {type edge input_edge a} {
    variable own
    return [dict create related TE_B pin Z type $type when "" edge $edge input_edge $input_edge \
        levels [list A $a] offset $own]
}

# One arc point, slew in ns and index in pF, with Z at the start of the run
proc ::three_state_test::point {arc slew index} {
    set bench [bench]
    in_session {
        set result [weft::measure::arc_point session $bench $arc [expr {$slew * 1e-9}] [expr {$index * 1e-12}]]
        dict set result start [start [file join $folder wave.data]]
    }
    return $result
}

# Output voltage of the first line of a waveform file
proc ::three_state_test::start {path} {
    if {![file readable $path]} {
        return {}
    }
    set channel [open $path]
    gets $channel
    gets $channel line
    close $channel
    return [lindex [regexp -all -inline {\S+} $line] 1]
}

# Written load current at a time, linear between samples
proc ::three_state_test::current_at {wave time} {
    lassign $wave times currents
    foreach t0 [lrange $times 0 end-1] t1 [lrange $times 1 end] i0 [lrange $currents 0 end-1] i1 [lrange $currents 1 end] {
        if {$time >= $t0 && $time <= $t1} {
            return [expr {$i0 + ($i1 - $i0) * ($time - $t0) / ($t1 - $t0)}]
        }
    }
    error "no current sample around $time ns"
}

# Current at the output's 50 % crossing, which lies the delay after the reference
proc ::three_state_test::half_current {result} {
    current_at [dict get $result wave] [expr {[dict get $result reference] + [dict get $result delay]}]
}

# Whether a value is within a share of an expected one
proc ::three_state_test::near {value expected share} {
    expr {abs($value - $expected) <= $share * abs($expected)}
}

# Run a script with swtri as the whole library and the caller's library kept
proc ::three_state_test::with_library {script {loads ""}} {
    set saved [list $weft::lib::templates $weft::lib::cells $weft::lib::order]
    weft::lib::clear
    try {
        uplevel #0 [list source $::three_state_test::script]
        if {$loads ne ""} {
            dict set weft::lib::templates delay_tri index_2 $loads
        }
        return [uplevel 1 $script]
    } finally {
        lassign $saved weft::lib::templates weft::lib::cells weft::lib::order
    }
}

# Characterise swtri in a session of its own
proc ::three_state_test::char {{loads ""}} {
    variable corner
    with_library {
        set saved $weft::char::session
        in_session {
            set weft::char::session $session
            try {
                set result [weft::char::char_cell swtri $corner]
            } finally {
                set session $weft::char::session
                set weft::char::session $saved
            }
        }
    } $loads
    return $result
}

# Hand timing of the enable switch
#
# Each switch sees its input times 100 against vt 110 V and vh 10 V, so the
# enable switch closes once VPWR less TE_B passes 1.2 V and opens once it
# falls below 1.0 V. On a falling TE_B it closes at 0.6 V, two thirds of the
# way down a ramp of slew / 0.6 from rail to rail, which is a sixth of the
# ramp after TE_B's 50 %. On a rising TE_B it opens at 0.8 V, four ninths
# of the way up, an eighteenth of the ramp before the 50 %.
proc ::three_state_test::closes {slew} {
    expr {$slew / 0.6 / 6.0}
}
proc ::three_state_test::opens {slew} {
    expr {-$slew / 0.6 / 18.0}
}

# Enable delay in ns: the switch closes, then 1 kohm charges the index
proc ::three_state_test::enable_delay {slew index} {
    variable path
    expr {[closes $slew] + $path * $index * 1e-3 * log(2)}
}

# Disable delay in ns
#
# The driver holds Z at v0 = vdd R / (R + Rpull) from its rail against the
# pull. Once the switch opens, the pull moves the whole index towards the
# other rail, and the distance to it, vdd - v0, decays with Rpull C. A tenth
# of the swing away from v0 the distance is 0.9 vdd - v0, which is reached
# Rpull C ln ((vdd - v0) / (0.9 vdd - v0)) after the switch opens.
proc ::three_state_test::disable_delay {slew index pull} {
    variable vdd
    variable path
    set v0 [expr {$vdd * $path / ($path + $pull)}]
    expr {[opens $slew] + $pull * $index * 1e-3 * log(($vdd - $v0) / (0.9 * $vdd - $v0))}
}

# Arcs of swtri from its library script
#
# Z = A when TE_B is low, so the data arc is positive_unate with TE_B held
# at 0. A falling TE_B enables Z, to 1 with A high and to 0 with A low, and
# a rising TE_B disables it, leaving 0 (the disable rise) with A low and 1
# (the fall) with A high.
tcltest::test three_state-1 {define_arc on swtri gives each arc's sense, input edges and side levels} -body {
    three_state_test::with_library {
        set result {}
        foreach arc [dict get $weft::lib::cells swtri arcs] {
            set row [list [dict get $arc type] [dict get $arc sense]]
            foreach edge {rise fall} {
                lappend row $edge [dict get $arc edges $edge input_edge] [dict get $arc edges $edge levels]
            }
            lappend result $row
        }
        lappend result [weft::char::disabled_levels swtri {A TE_B} [dict get $weft::lib::cells swtri three_state Z]]
    }
} -result {{combinational positive_unate rise rise {TE_B 0} fall fall {TE_B 0}} {three_state_enable negative_unate rise fall {A 1} fall fall {A 0}} {three_state_disable positive_unate rise rise {A 0} fall rise {A 1}} {A 0 TE_B 1}}

# C_Z hand check
#
# With A low and TE_B high both enable switches are open. Ideal switches
# hold no charge, so the pin's capacitance is c_int's 1 fF and what the
# switches add is their leakage: Z sees VPWR through two open switches, 2e12
# ohm, and VGND through one, 1e12 + 500 ohm. The receiver runs 50 ps at the
# first level, the ramp T = 0.1 ns / 0.6, and 1 ns at the last. On the rise
# the leakage carries (1.8 (T/2 + 1 ns) / 1e12 - 1.8 (50 ps + T/2) / 2e12)
# = 1.83e-21 C, which adds 1.0167e-21 F over the 1.8 V swing. On the fall it
# carries 1.8 (50 ps + T/2) / 1e12 - 1.8 (T/2 + 1 ns) / 2e12 = -7.35e-22 C
# over a -1.8 V swing, and adds 4.083e-22 F. The switches thus add 1.0e-6
# and 4.1e-7 of the 1 fF, and the bound of 0.01 % catches half or double.
tcltest::test three_state-2 {C_Z with the driver disabled is c_int's 1 fF and the switches' leakage, on both edges within 0.01 %} -body {
    set bench [weft::measure::bench swtri {A TE_B Z} {} $three_state_test::netlist $three_state_test::corner]
    set ramp [expr {0.1e-9 / 0.6}]
    set rise_leak [expr {(1.8 * ($ramp / 2 + 1e-9) / (1e12 + 500) - 1.8 * (50e-12 + $ramp / 2) / 2e12) / 1.8}]
    set fall_leak [expr {-(1.8 * (50e-12 + $ramp / 2) / (1e12 + 500) - 1.8 * ($ramp / 2 + 1e-9) / 2e12) / 1.8}]
    set result {}
    foreach {edge leak} [list rise $rise_leak fall $fall_leak] {
        set full [three_state_test::in_session {
            dict get [weft::measure::receiver session $bench Z $edge {A 0 TE_B 1} 1e-10 {}] full
        }]
        set expected [expr {(1e-15 + $leak) * 1e12}]
        puts [format "  swtri Z %s: %.7f fF against %.7f fF" $edge [expr {$full * 1000}] [expr {$expected * 1000}]]
        lappend result [three_state_test::near $full $expected 1e-4]
    }
    set result
} -result {1 1}

# The characteriser on swtri: C_Z as above, passed on as the arcs' offset,
# and the kit's pull on the disable arcs, so the tables at 0.1 ns and 11 fF
# hold the hand delays of three_state-6, -7, -9 and -10. Without the offset the enable
# delay would grow by 1 kohm times 1 fF times ln 2, 0.69 ps, past the 0.5 ps
# bound.
tcltest::test three_state-3 {char_cell on swtri measures C_Z at the disabled levels and refines the enable and disable arcs to the hand delays} -body {
    set result [three_state_test::char]
    set expected_capacitance [expr {1e-3 * (1 + 7.1e-7)}]
    set checks [list [dict get $result status] [dict get $result outputs Z levels] \
        [three_state_test::near [dict get $result outputs Z capacitance] $expected_capacitance 1e-4]]
    foreach {type edge hand} [list \
        three_state_enable rise [three_state_test::enable_delay 0.1 0.011] \
        three_state_enable fall [three_state_test::enable_delay 0.1 0.011] \
        three_state_disable rise [three_state_test::disable_delay 0.1 0.011 $weft::char::pull] \
        three_state_disable fall [three_state_test::disable_delay 0.1 0.011 $weft::char::pull]] {
        set table [dict get $result arcs [list TE_B Z {} $edge $type]]
        set delay [lindex [dict get $table delay] 1 1]
        puts [format "  swtri %s %s at 0.1 ns, 0.011 pF: %.3f ps against %.3f ps" $type $edge [expr {$delay * 1000}] [expr {$hand * 1000}]]
        lappend checks [expr {abs($delay - $hand) <= 0.0005}]
    }
    set checks
} -result {ok {A 0 TE_B 1} 1 1 1 1 1}

# Smallest index against C_Z and the least outside load, 0.001 + 0.0005 pF
tcltest::test three_state-4 {a smallest index just below C_Z and the least outside load fails the cell naming the template and the pin} -body {
    set result [three_state_test::char {0.00149 0.011 0.02}]
    list [dict get $result status] [dict get $result problems] [dict get $result arcs]
} -result {failed {{the smallest load index 0.00149 pF of delay_tri is less than Z's own 0.001 pF and 0.0005 pF outside it}} {}}

tcltest::test three_state-5 {a smallest index just above C_Z and the least outside load is characterised} -body {
    set result [three_state_test::char {0.00151 0.011 0.02}]
    list [dict get $result status] [dict get $result problems] [llength [dict keys [dict get $result arcs]]]
} -result {ok {} 6}

# Enable hand check at 0.1 ns and an index of 11 fF, 1 fF of it the pin's own
#
# The precharge holds Z at the other rail until 28 ps, before the ramp
# starts at 50 ps. The switch closes a sixth of the ramp, 27.778 ps, after
# TE_B's 50 %, and 1 kohm then moves 11 fF, an 11 ps time constant, so Z
# crosses 50 % after 11 ln 2 = 7.624 ps more, 35.402 ps in all, and goes
# from 20 to 80 % in 11 ln 4 = 15.249 ps. The load outside, 10 fF, takes
# 10/11 of the 0.9 mA that flows at 50 %, and the scale of 11/10 gives back
# 0.9 mA. The supply gives 11 fF times 1.8 V squared on the rise, of which
# the load outside is taken out, which leaves c_int's 3.24 fJ, and nothing
# on the fall. A closing at vt alone would move the delay by 9.3 ps, and a
# factor of 2 in R or C moves it by 7.6 ps.
foreach {number edge a sign start} {6 rise 1 1.0 0.0 7 fall 0 -1.0 1.8} {
    tcltest::test three_state-$number "enable $edge at 0.1 ns and 11 fF: precharged start, delay, transition, current at 50 % and energy by hand" -body {
        set result [three_state_test::point [three_state_test::arc three_state_enable $edge fall $a] 0.1 0.011]
        set delay [three_state_test::enable_delay 0.1 0.011]
        set transition [expr {1000 * 0.011e-3 * log(4)}]
        set current [three_state_test::half_current $result]
        set energy [expr {$edge eq "rise" ? 1e-15 * 1.8 * 1.8 * 1e12 : 0.0}]
        puts [format "  swtri enable %s: start %.4g V against %s, delay %.3f ps against %.3f, transition %.3f ps against %.3f, %.5f mA at 50 %% against %.1f, energy %.5f fJ against %.3f" \
            $edge [dict get $result start] $start [expr {[dict get $result delay] * 1000}] [expr {$delay * 1000}] \
            [expr {[dict get $result transition] * 1000}] [expr {$transition * 1000}] $current [expr {$sign * 0.9}] \
            [expr {[dict get $result energy] * 1000}] [expr {$energy * 1000}]]
        list [expr {abs([dict get $result start] - $start) < 1e-3}] \
            [expr {abs([dict get $result delay] - $delay) <= 0.0005}] \
            [three_state_test::near [dict get $result transition] $transition 0.015] \
            [three_state_test::near $current [expr {$sign * 0.9}] 0.001] \
            [expr {abs([dict get $result energy] - $energy) <= 0.01 * 0.00324}]
    } -result {1 1 1 1 1}
}

# The scaled current at 50 % is 0.9 mA whatever the load outside: at 3 fF
# the load outside takes 2/3 of it (0.6 mA) and at 1.001 fF a thousandth
# (0.9 uA), and the scales of 3/2 and 1001 give back 0.9 mA
tcltest::test three_state-8 {the enable current at 50 % is vdd / 2R after scaling at 3 fF and 1.001 fF, on both edges, within 0.1 %} -body {
    set result {}
    foreach index {0.003 0.001001} {
        foreach {edge a sign} {rise 1 1.0 fall 0 -1.0} {
            set point [three_state_test::point [three_state_test::arc three_state_enable $edge fall $a] 0.1 $index]
            set current [three_state_test::half_current $point]
            puts [format "  swtri enable %s at %s pF: %.5f mA at 50 %% against %.1f, delay %.3f ps against %.3f" $edge $index $current \
                [expr {$sign * 0.9}] [expr {[dict get $point delay] * 1000}] [expr {[three_state_test::enable_delay 0.1 $index] * 1000}]]
            lappend result [three_state_test::near $current [expr {$sign * 0.9}] 0.001] \
                [expr {abs([dict get $point delay] - [three_state_test::enable_delay 0.1 $index]) <= 0.0005}]
        }
    }
    set result
} -result {1 1 1 1 1 1 1 1}

# Disable hand check at 0.1 ns and 11 fF with the kit's 100 kohm pull
#
# The driver holds Z 1.8 / 101 = 17.82 mV from its rail. The switch opens
# 9.259 ps before TE_B's 50 %, and the pull moves 11 fF with a 1.1 ns time
# constant, a tenth of the swing in 1.1 ln (1.78218 / 1.60218) = 117.119 ps,
# so the delay is 107.860 ps. Taking v0 as the rail would give 106.64 ps,
# and the closing threshold instead of the opening one 144.9 ps.
foreach {number edge a} {9 rise 0 10 fall 1} {
    tcltest::test three_state-$number "disable $edge at 0.1 ns and 11 fF with the kit's pull: the delay to a tenth of the swing from the driven level by hand within 0.5 ps" -body {
        set arc [dict replace [three_state_test::arc three_state_disable $edge rise $a] pull $weft::char::pull]
        set result [three_state_test::point $arc 0.1 0.011]
        set delay [three_state_test::disable_delay 0.1 0.011 $weft::char::pull]
        puts [format "  swtri disable %s: delay %.3f ps against %.3f" $edge [expr {[dict get $result delay] * 1000}] [expr {$delay * 1000}]]
        list [expr {abs([dict get $result delay] - $delay) <= 0.0005}] [dict keys $result]
    } -result {1 {delay after start}}
}

# The same with a 10 kohm pull, where the driven level lies 1.8 / 11 =
# 163.6 mV from the rail: 10 kohm and 11 fF move a tenth of the swing in
# 110 ln (1.63636 / 1.45636) = 12.819 ps, and the delay is 3.560 ps, against
# 2.331 ps for a driven level at the rail
tcltest::test three_state-11 {disable at a 10 kohm pull, on both edges: the driven level's sag by hand within 0.5 ps} -body {
    set result {}
    foreach {edge a} {rise 0 fall 1} {
        set arc [dict replace [three_state_test::arc three_state_disable $edge rise $a] pull 10e3]
        set point [three_state_test::point $arc 0.1 0.011]
        set delay [three_state_test::disable_delay 0.1 0.011 10e3]
        puts [format "  swtri disable %s at 10 kohm: delay %.3f ps against %.3f" $edge [expr {[dict get $point delay] * 1000}] [expr {$delay * 1000}]]
        lappend result [expr {abs([dict get $point delay] - $delay) <= 0.0005}]
    }
    set result
} -result {1 1}

# Driven level against the pull at the limit: the level a tenth of the
# swing on must lie inside the rails, so v0 = 1.8 R / (R + Rpull) must stay
# below 0.9 of the swing, Rpull above 111.1 ohm. At 125 ohm v0 is 1.6 V and
# the pull moves 11 fF with a 1.375 ps time constant from 0.2 V to 0.02 V
# short of the rail, in 1.375 ln 10 = 3.166 ps, so the delay is -6.093 ps.
# At 100 ohm v0 is 1.636 V and the level lies past the rail.
tcltest::test three_state-12 {disable at a 125 ohm pull, just inside the limit, gives the hand delay on both edges} -body {
    set result {}
    foreach {edge a} {rise 0 fall 1} {
        set arc [dict replace [three_state_test::arc three_state_disable $edge rise $a] pull 125]
        set point [three_state_test::point $arc 0.1 0.011]
        set delay [three_state_test::disable_delay 0.1 0.011 125]
        puts [format "  swtri disable %s at 125 ohm: delay %.3f ps against %.3f" $edge [expr {[dict get $point delay] * 1000}] [expr {$delay * 1000}]]
        lappend result [expr {abs([dict get $point delay] - $delay) <= 0.0005}]
    }
    set result
} -result {1 1}

foreach {number edge a level} {13 rise 0 1.636 14 fall 1 0.1636} {
    tcltest::test three_state-$number "disable $edge at a 100 ohm pull, just past the limit, fails naming the cell, the arc and the point" -body {
        set arc [dict replace [three_state_test::arc three_state_disable $edge rise $a] pull 100]
        three_state_test::point $arc 0.1 0.011
    } -returnCodes error -result "swtri TE_B->Z three_state_disable $edge at slew 0.1 ns, load 0.011 pF: the driver holds the output at $level V against the pull, too near the rail it is pulled to"
}

# Index at and below the pin's own capacitance; 1.001 fF runs in three_state-8
foreach {number index} {15 0.001 16 0.0009} {
    tcltest::test three_state-$number "an enable index of $index pF against a C_Z of 0.001 pF fails naming the cell, the arc and the point" -body {
        three_state_test::point [three_state_test::arc three_state_enable rise fall 1] 0.1 $index
    } -returnCodes error -result "swtri TE_B->Z three_state_enable rise at slew 0.1 ns, load $index pF: the load index lies below the pin's own 0.001 pF"
}

tcltest::test three_state-17 {a three-state bench takes an output and refuses an input or an unknown pin} -body {
    set bench [three_state_test::bench]
    list [dict get $bench three_state] \
        [catch {weft::measure::bench swtri {A TE_B} Z $three_state_test::netlist $three_state_test::corner A} input] $input \
        [catch {weft::measure::bench swtri {A TE_B} Z $three_state_test::netlist $three_state_test::corner {Z Y}} unknown] $unknown
} -result {Z 1 {three-state pin A is not an output of the bench for swtri} 1 {three-state pin Y is not an output of the bench for swtri}}

# Enable without the precharge: an arc dict without its type runs as
# combinational, the precharge stays off, and Z starts where the open
# switches divide the supply. With A high Z sees VPWR through 1e12 + 500
# ohm and VGND through 2e12, so it sits at 1.2 V, past the 0.9 V it must
# rise through; with A low it sits at 0.6 V, below the 0.9 V it must fall
# through. Neither edge crosses its 50 %.
foreach {number edge a} {18 rise 1 19 fall 0} {
    tcltest::test three_state-$number "an enable $edge run with no precharge fails naming the cell, the arc and the point" -body {
        three_state_test::point [dict remove [three_state_test::arc three_state_enable $edge fall $a] type] 0.1 0.011
    } -returnCodes error -match glob -result "swtri TE_B->Z $edge at slew 0.1 ns, load 0.011 pF: ngspice: Error: measure  t_out  when(WHEN) : out of interval*"
}
