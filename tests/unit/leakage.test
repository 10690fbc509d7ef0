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
