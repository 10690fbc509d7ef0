# Leakage: the gmin check and a hand check with ngspice

namespace eval ::leakage_test {
    variable folder [file join $::root build unit leakage]
    variable cells [file join $::root tests cases cells]
}
file delete -force $::leakage_test::folder
file mkdir $::leakage_test::folder

# Change at a tenfold smaller gmin, just past 5 % on both sides and in both directions
tcltest::test leakage-1 {a finer value 4.9 % above passes} -body {
    format %.2f [weft::char::gmin_change "capin leakage when !A" 1000.0 1049.0]
} -result 4.90

tcltest::test leakage-2 {a finer value 4.9 % below passes} -body {
    format %.2f [weft::char::gmin_change "capin leakage when !A" 1000.0 951.0]
} -result 4.90

tcltest::test leakage-3 {a finer value 5.1 % above fails naming the state} -body {
    weft::char::gmin_change "capin leakage when !A" 1000.0 1051.0
} -returnCodes error -match glob -result {capin leakage when !A: 1000 nW at gmin 1e-16 moves 5.1 % at a tenfold smaller gmin}

tcltest::test leakage-4 {a finer value 5.1 % below fails naming the state} -body {
    weft::char::gmin_change "capin leakage when A" 1000.0 949.0
} -returnCodes error -match glob -result {capin leakage when A: 1000 nW at gmin 1e-16 moves 5.1 % at a tenfold smaller gmin}

tcltest::test leakage-5 {a change of exactly 5 % fails} -body {
    weft::char::gmin_change "capin leakage when A" 1000.0 1050.0
} -returnCodes error -match glob -result {capin leakage when A: * moves 5 % *}

# Values that are not a leakage
tcltest::test leakage-6 {a value that is not a number fails naming the state} -body {
    weft::char::gmin_change "capin leakage when !A" nan? 1000.0
} -returnCodes error -match glob -result {capin leakage when !A: leakage nan? and 1000.0 nW are not physical}

tcltest::test leakage-7 {a finer value that is not a number fails naming the state} -body {
    weft::char::gmin_change "capin leakage when !A" 1000.0 {}
} -returnCodes error -match glob -result {capin leakage when !A: leakage 1000.0 and {} nW are not physical}

tcltest::test leakage-8 {NaN fails naming the state} -body {
    weft::char::gmin_change "capin leakage when !A" NaN 1000.0
} -returnCodes error -match glob -result {capin leakage when !A: leakage NaN and 1000.0 nW are not physical}

tcltest::test leakage-9 {an infinite finer value fails naming the state} -body {
    weft::char::gmin_change "capin leakage when !A" 1000.0 Inf
} -returnCodes error -match glob -result {capin leakage when !A: leakage 1000.0 and Inf nW are not physical}

tcltest::test leakage-10 {a zero leakage fails naming the state} -body {
    weft::char::gmin_change "capin leakage when A" 0.0 0.0
} -returnCodes error -match glob -result {capin leakage when A: leakage 0.0 and 0.0 nW are not physical}

tcltest::test leakage-11 {a zero finer value fails naming the state} -body {
    weft::char::gmin_change "capin leakage when A" 1000.0 0
} -returnCodes error -match glob -result {capin leakage when A: leakage 1000.0 and 0 nW are not physical}

tcltest::test leakage-12 {a negative leakage fails naming the state} -body {
    weft::char::gmin_change "capin leakage when A" -1000.0 -1000.0
} -returnCodes error -match glob -result {capin leakage when A: leakage -1000.0 and -1000.0 nW are not physical}

tcltest::test leakage-13 {a negative finer value fails naming the state} -body {
    weft::char::gmin_change "capin leakage when !A" 1000.0 -1000.0
} -returnCodes error -match glob -result {capin leakage when !A: leakage 1000.0 and -1000.0 nW are not physical}

# Hand check: 1.8 V across 1 Mohm is 3240 nW in either input state
proc ::leakage_test::capin {state} {
    variable folder
    variable cells
    set levels [dict create A [expr {$state eq "A"}]]
    set bench [weft::measure::bench capin A Y [file join $cells capin.spice] [weft::corners::parse GtKttTtVt]]
    set session [weft::ngspice::open_session [file join $folder [expr {$state eq "A" ? "capin_high" : "capin_low"}]]]
    try {
        set powers [weft::measure::leakage session $bench $levels $weft::char::gmin]
    } finally {
        weft::ngspice::close_session session
    }
    set change [weft::char::gmin_change "capin leakage when $state" [dict get $powers power] [dict get $powers power_finer]]
    puts [format "  capin leakage when %s: %.6g nW, %.6g nW at a tenfold smaller gmin, expected 3240 nW" \
        $state [dict get $powers power] [dict get $powers power_finer]]
    return [list [expr {abs([dict get $powers power] - 3240.0) <= 3.24}] [expr {$change < 0.1}]]
}

tcltest::test leakage-14 {capin leakage when !A is 1.8 V squared over 1 Mohm within 0.1 %} -body {
    leakage_test::capin !A
} -result {1 1}

tcltest::test leakage-15 {capin leakage when A is 1.8 V squared over 1 Mohm within 0.1 %} -body {
    leakage_test::capin A
} -result {1 1}

# Leakage that gmin makes: a reverse diode of 1e-22 A carries gmin times 1.8 V
tcltest::test leakage-16 {a leakage that gmin dominates fails the corner naming the state} -body {
    set bench [weft::measure::bench gminleak A Y [file join $::leakage_test::cells gminleak.spice] [weft::corners::parse GtKttTtVt]]
    set session [weft::ngspice::open_session [file join $::leakage_test::folder gminleak]]
    try {
        set powers [weft::measure::leakage session $bench {A 0} $weft::char::gmin]
    } finally {
        weft::ngspice::close_session session
    }
    puts [format "  gminleak leakage when !A: %.4g nW, %.4g nW at a tenfold smaller gmin, expected 1.8 V times gmin times 1.8 V" \
        [dict get $powers power] [dict get $powers power_finer]]
    weft::char::gmin_change "gminleak leakage when !A" [dict get $powers power] [dict get $powers power_finer]
} -returnCodes error -match glob -result {gminleak leakage when !A: 3.24e-07 nW at gmin 1e-16 moves 90 % at a tenfold smaller gmin}

# The gmin ladder. By hand: 1049 and 951 nW lie 4.9 % from 1000 nW.
tcltest::test leakage-17 {a value that the next two confirm within 5 % stands, with the larger change} -body {
    set found [weft::char::gmin_pick "capin leakage when !A" {1e-16 1e-17 1e-18} {1000.0 1049.0 951.0}]
    list [dict get $found gmin] [dict get $found power] [dict get $found power_finer] [format %.2f [dict get $found change]]
} -result {1e-16 1000.0 1049.0 4.90}

# The cold NAND2 of the release run's probe: 1.627 and 1.689 agree, 2.503
# does not (53.8 %); 2.503, 2.517 and 2.517 agree (0.559 %)
tcltest::test leakage-18 {a value that only the next one confirms gives way to a later one that the next two confirm} -body {
    set found [weft::char::gmin_pick "nand leakage when !A&B" {1e-16 1e-17 1e-18 1e-19 1e-20} {1.627e-6 1.689e-6 2.503e-6 2.517e-6 2.517e-6}]
    list [dict get $found gmin] [dict get $found power] [format %.3f [dict get $found change]]
} -result {1e-18 2.503e-6 0.559}

tcltest::test leakage-19 {a second step just past 5 % leaves the value unconfirmed, in either order of the two steps} -body {
    list [weft::char::gmin_pick "capin leakage when !A" {1e-16 1e-17 1e-18} {1000.0 1049.0 1051.0}] \
        [weft::char::gmin_pick "capin leakage when !A" {1e-16 1e-17 1e-18} {1000.0 1051.0 1049.0}] \
        [weft::char::gmin_pick "capin leakage when !A" {1e-16 1e-17 1e-18} {1000.0 949.0 1000.0}]
} -result {{} {} {}}

tcltest::test leakage-20 {fewer than three values confirm nothing yet} -body {
    list [weft::char::gmin_pick "capin leakage when !A" {1e-16} {1000.0}] \
        [weft::char::gmin_pick "capin leakage when !A" {1e-16 1e-17} {1000.0 1000.0}]
} -result {{} {}}

tcltest::test leakage-21 {a negative, zero or garbled value anywhere on the ladder fails naming the state} -body {
    set results {}
    foreach powers {{1000.0 1000.0 -4.3e-6} {0.0 1000.0 1000.0} {1000.0 nan? 1000.0}} {
        catch {weft::char::gmin_pick "ebuf leakage when !A&!TE_B" {1e-16 1e-17 1e-18} $powers} message
        lappend results $message
    }
    join $results \n
} -result {ebuf leakage when !A&!TE_B: leakage -4.3e-6 and -4.3e-6 nW are not physical
ebuf leakage when !A&!TE_B: leakage 0.0 and 0.0 nW are not physical
ebuf leakage when !A&!TE_B: leakage nan? and nan? nW are not physical}

tcltest::test leakage-22 {more values than gmins fail} -body {
    weft::char::gmin_pick "capin leakage when !A" {1e-16 1e-17} {1000.0 1000.0 1000.0}
} -returnCodes error -result {capin leakage when !A: 3 leakage values for 2 values of gmin}

# The ladder on simulated cells: capin's 1 Mohm gives 1.8 V squared over
# 1 Mohm, 3240 nW, at the first gmin; gminleak's leakage is gmin times
# 1.8 V squared at every gmin, 3.24e-7 nW at 1e-16, and is never confirmed
proc ::leakage_test::ladder {cell levels} {
    variable folder
    variable cells
    set bench [weft::measure::bench $cell A Y [file join $cells $cell.spice] [weft::corners::parse GtKttTtVt]]
    set session [weft::ngspice::open_session [file join $folder ladder_$cell]]
    try {
        return [weft::char::leakage_state session $bench $levels "$cell leakage when [weft::measure::state_text $levels]"]
    } finally {
        weft::ngspice::close_session session
    }
}

tcltest::test leakage-23 {capin's leakage stands at the first gmin, 3240 nW within 0.1 %} -body {
    set found [leakage_test::ladder capin {A 0}]
    list [dict get $found gmin] [expr {abs([dict get $found power] - 3240.0) <= 3.24}] [expr {[dict get $found change] < 0.1}]
} -result {1e-16 1 1}

tcltest::test leakage-24 {a leakage that gmin makes at every step of the ladder is a problem that names its values} -body {
    dict get [leakage_test::ladder gminleak {A 0}] problem
} -match glob -result {no gmin from 1e-16 to 1e-20 gives a value that the next two confirm within 5.0 %: 3.24e-07 nW at 1e-16, 3.24e-08 nW at 1e-17, 3.24e-09 nW at 1e-18, 3.24*e-10 nW at 1e-19, 3.2*e-11 nW at 1e-20}
