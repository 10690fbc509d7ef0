# Deck bound: stop time and time points, checked before ngspice runs

namespace eval ::bound_test {
    variable folder [file join $::root build unit bound]
    variable cells [file join $::root tests cases cells]
    variable nets [file join $::root tests cases nets]
    variable runs 0
}
file delete -force $::bound_test::folder
file mkdir $::bound_test::folder

# One arc point of a test cell in a fresh session: its result or error, and
# the number of transients that the session sent to ngspice
proc ::bound_test::arc {cell edge input_edge slew load {after 1e-9}} {
    variable folder
    variable cells
    variable runs
    set run [file join $folder run[incr runs]]
    set bench [weft::measure::bench $cell A Y [file join $cells $cell.spice] [weft::corners::parse GtKttTtVt]]
    set arc [dict create related A pin Y when "" edge $edge input_edge $input_edge levels {}]
    set session [weft::ngspice::open_session $run]
    try {
        set code [catch {weft::measure::arc_point session $bench $arc $slew $load $after} result]
    } finally {
        weft::ngspice::close_session session
    }
    return [list $code $result [transients [file join $run session.log]]]
}

# Transients sent in a session log
proc ::bound_test::transients {log} {
    set channel [open $log]
    set text [read $channel]
    close $channel
    return [llength [regexp -all -inline -line {^tran } $text]]
}

# Ladder net of the proof tests, driven by the kit-free step test cell
proc ::bound_test::net {args} {
    variable nets
    set ladder [file join $nets ladder]
    return [weft::proof::net_case wire -spef [file join $ladder ladder.spef] -spice [file join $ladder ladder.spice] \
        -subckt ladder_wire -driver [list cell step netlist [file join $nets step.spice]] \
        -load [list netlist [file join $::root cells weft_inv_4 weft_inv_4.spice]] {*}$args]
}

# 0.06 ns slew and 0.1 ns RC time: 0.2 ns, so the longest stop is
# 50 ps + 10000 x 0.2 ns = 2000.05 ns
tcltest::test bound-1 {a stop time just inside the multiple of the ramp and RC time passes, one just past it fails} -body {
    set longest [expr {50e-12 + 10000 * (0.06e-9 / 0.6 + 0.1e-9)}]
    list [expr {[weft::ngspice::bound 50e-12 [expr {0.999 * $longest}] 0.06e-9 0.1e-9] > 0}] \
        [catch {weft::ngspice::bound 50e-12 [expr {1.001 * $longest}] 0.06e-9 0.1e-9} message] $message
} -result {1 1 {the run would stop at 2002 ns, past 10000 times the input ramp and RC time of 0.2 ns, so it is not run}}

# 0.6 ns slew and 1 ns RC time allow 20 us, so the count binds at 4 us
tcltest::test bound-2 {a run just inside 4e6 time points of 1 ps passes and gives its count, one just past fails} -body {
    list [format %.0f [weft::ngspice::bound 50e-12 3.99e-6 0.6e-9 1e-9]] \
        [catch {weft::ngspice::bound 50e-12 4.01e-6 0.6e-9 1e-9} message] $message
} -result {3990000 1 {the run would take 4.01e+06 time points of 1 ps, past the bound of 4000000, so it is not run}}

tcltest::test bound-3 {an RC time past the count fails even with a short stop time, and one just inside passes} -body {
    list [catch {weft::ngspice::bound 50e-12 1e-9 0.06e-9 4.1e-6} message] $message \
        [expr {[weft::ngspice::bound 50e-12 1e-9 0.06e-9 3.8e-6] > 0}]
} -result {1 {the run would take 4.1e+06 time points of 1 ps, past the bound of 4000000, so it is not run} 1}

tcltest::test bound-4 {a garbled, missing, negative or endless time fails naming it} -body {
    lmap arguments {{50e-12 1e-9 abc 1e-10} {50e-12 {} 1e-10 1e-10} {50e-12 1e-9 1e-10 -1e-12} {50e-12 Inf 1e-10 1e-10} {50e-12 1e-9 1e-10 NaN}} {
        catch {weft::ngspice::bound {*}$arguments} message
        set message
    }
} -result {{the deck's slew abc is not a time in s} {the deck's stop time {} is not a time in s} {the deck's RC time -1e-12 is not a time in s} {the deck's stop time Inf is not a time in s} {the deck's RC time NaN is not a time in s}}

# (100 kohm + 200 ohm) x 4 fF = 400.8 ps
tcltest::test bound-5 {the RC time of a load is its capacitance through 100 kohm and the wire, as a hand calculation gives} -body {
    list [format %.6g [weft::ngspice::rc_time 4e-15 200]] [format %.6g [weft::ngspice::rc_time 4e-15]]
} -result {4.008e-10 4e-10}

# The replay once divided a slew in ns by 1e-9 where it meant to multiply,
# and the deck then ran without end
tcltest::test bound-6 {a slew given in the wrong unit fails naming the cell, the arc and the point, and no transient runs} -body {
    set result {}
    foreach slew [list [expr {0.06 / 1e-9}] 0.06] {
        lassign [bound_test::arc swinv fall rise $slew 4e-15] code message count
        lappend result $code [string match "swinv A->Y fall at slew * ns, load 0.004 pF: the run would take * time points of 1 ps, past the bound of 4000000, so it is not run" $message] $count
    }
    set result
} -result {1 1 0 1 1 0}

tcltest::test bound-7 {a load given in the wrong unit fails naming the cell, the arc and the point, and no transient runs} -body {
    lassign [bound_test::arc swinv rise fall 6e-11 0.004] code message count
    list $code $message $count
} -result {1 {swinv A->Y rise at slew 0.06 ns, load 4e+09 pF: the run would take 4e+14 time points of 1 ps, past the bound of 4000000, so it is not run} 0}

# 0.2 ns slew and 12 fF: the multiple allows 7.7 us, so the count binds.
# 3.96 us after the ramp runs and gives the swinv delay of ccs-10's kind.
tcltest::test bound-8 {an arc point just inside the count runs to its end, one just past it fails before its transient} -body {
    set ramp [expr {0.2e-9 / 0.6}]
    lassign [bound_test::arc swinv fall rise 0.2e-9 12e-15 [expr {3.96e-6 - 50e-12 - $ramp}]] code values count
    set inside [list $code $count [expr {[dict get $values delay] > 0 && [dict get $values delay] < 1}] \
        [format %.4g [expr {[dict get $values after] * 1e9}]]]
    lassign [bound_test::arc swinv fall rise 0.2e-9 12e-15 [expr {4.04e-6 - 50e-12 - $ramp}]] code message count
    list $inside $code [string match {*past the bound of 4000000, so it is not run} $message] $count
} -result {{0 1 1 3960} 1 1 0}

# 5 ps slew and 0.2 fF: 8.33 ps + 20 ps = 28.33 ps, so the longest stop is
# 50 ps + 283.3 ns, past the 1 ns and four fourfold stretches (257 ns) of a
# run that settles late
tcltest::test bound-9 {the smallest grid point runs just inside the multiple and fails just past it} -body {
    set ramp [expr {5e-12 / 0.6}]
    set longest [expr {50e-12 + 10000 * ($ramp + 100e3 * 0.2e-15)}]
    lassign [bound_test::arc swinv fall rise 5e-12 0.2e-15 [expr {0.99 * $longest - 50e-12 - $ramp}]] code values count
    set inside [list $code $count]
    lassign [bound_test::arc swinv fall rise 5e-12 0.2e-15 [expr {1.01 * $longest - 50e-12 - $ramp}]] code message count
    list $inside $code [string match {*past 10000 times the input ramp and RC time of 0.02833 ns, so it is not run} $message] $count
} -result {{0 1} 1 1 0}

tcltest::test bound-10 {a receiver run with a load in the wrong unit fails naming the cell, the pin and the point} -body {
    set bench [weft::measure::bench capin A Y [file join $::bound_test::cells capin.spice] [weft::corners::parse GtKttTtVt]]
    set session [weft::ngspice::open_session [file join $::bound_test::folder receiver]]
    try {
        catch {weft::measure::receiver session $bench A rise {} 5e-11 [dict create Y 0.004]} message
    } finally {
        weft::ngspice::close_session session
    }
    set message
} -result {capin pin A rise at slew 0.05 ns, load 4e+09 pF: the run would take 4e+14 time points of 1 ps, past the bound of 4000000, so it is not run}

# Net decks: the ladder of the proof tests, 600 ohm and 45 fF of wire
tcltest::test bound-11 {a net whose slew or load is given in the wrong unit fails naming the net and the run, and writes no deck} -body {
    set result {}
    foreach {name option} {slew {-slew 0.1} load {-out_load 5}} {
        set folder [file join $::bound_test::folder net_$name]
        catch {weft::proof::simulate [bound_test::net {*}$option] GtKttTtVt $folder rise reference} message
        lappend result [string match "net wire at GtKttTtVt, rising input, reference run: the run would take * time points of 1 ps, past the bound of 4000000, so it is not run" $message] \
            [llength [glob -nocomplain -directory $folder *.sp]]
    }
    set result
} -result {1 0 1 0}

tcltest::test bound-12 {a net run inside the bound runs} -body {
    set result [weft::proof::simulate [bound_test::net -slew 1e-10] GtKttTtVt [file join $::bound_test::folder net_clean] rise reference]
    expr {[dict get $result delay] > 0}
} -result 1

tcltest::test bound-13 {a playback run fails when either receiver capacitance is given in F, in both orders, and so does a capacitor run} -body {
    set result {}
    foreach {run values} {playback {c1 2e-3 c2 2e-15} playback {c1 2e-15 c2 2e-3} capacitor {c 2e-3}} {
        set folder [file join $::bound_test::folder ${run}_[llength $result]]
        catch {weft::proof::simulate [bound_test::net] GtKttTtVt $folder fall $run $values} message
        lappend result [string match "net wire at GtKttTtVt, falling input, $run run: the run would take * time points of 1 ps, past the bound of 4000000, so it is not run" $message]
    }
    set result
} -result {1 1 1}
