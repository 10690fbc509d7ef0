# Mismatch samples and their reductions

namespace eval ::mc_test {
    variable folder [file join $::root build unit mc]
    variable cells [file join $::root tests cases cells]
}
file delete -force $::mc_test::folder
file mkdir $::mc_test::folder

# Write a text to a scratch file
proc ::mc_test::write {name text} {
    variable folder
    set path [file join $folder $name]
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Load the test library, with extra definitions where asked
proc ::mc_test::library {{extra ""}} {
    variable cells
    weft::lib::clear
    foreach path [lsort [glob -directory $cells *.tcl]] {
        uplevel #0 [list source $path]
    }
    if {$extra ne ""} {
        uplevel #0 $extra
    }
}

# Two values of a deck's resistor, each after a reset, with the seed set
# before each reset where one is given
proc ::mc_test::resistor_draws {seed} {
    variable folder
    set deck [write seed/deck.sp "* seed test\n.param rv=\{1k*(1+0.1*agauss(0,1,1))\}\nv1 a 0 1\nr1 a 0 \{rv\}\n.end\n"]
    set session [weft::ngspice::open_session [file join $folder seed run]]
    set values {}
    try {
        weft::ngspice::send session [list "source $deck"]
        foreach run {1 2} {
            set commands [expr {$seed eq "" ? {reset} : [list "setseed $seed" reset]}]
            set output [weft::ngspice::send session [concat $commands [list op "let r = -1/i(v1)" {echo "@R r $&r"}]]]
            lappend values [format %.6g [dict get [weft::ngspice::results $output] r]]
        }
    } finally {
        weft::ngspice::close_session session
    }
    return $values
}

tcltest::test mc-1 {the median of an odd count is the middle value, of an even count the mean of the middle two, in either order} -body {
    list [weft::report::median {5 1 3}] [weft::report::median {1 3 5}] \
        [weft::report::median {4 1 3 2}] [weft::report::median {2 3 1 4}] [weft::report::median {7}]
} -result {3 3 2.5 2.5 7}

tcltest::test mc-2 {a median of no value or of a value that is not a number fails} -body {
    set results {}
    foreach values {{} {1 x 3} {1 NaN}} {
        catch {weft::report::median $values} message
        lappend results $message
    }
    set results
} -result {{no values for the median} {x is not a number, for the median} {NaN is not a number, for the median}}

tcltest::test mc-3 {the real min and max are found from unequal values in both orders, each with its corner, the first of equal ones} -body {
    list [weft::report::extremes {GtKssThVl 3 GtKffTlVh 1 GtKttTtVt 2}] \
        [weft::report::extremes {GtKttTtVt 2 GtKffTlVh 1 GtKssThVl 3}] \
        [weft::report::extremes {GtKhlTtVl 2 GtKlhTtVl 2}]
} -result {{GtKffTlVh 1 GtKssThVl 3} {GtKffTlVh 1 GtKssThVl 3} {GtKhlTtVl 2 GtKhlTtVl 2}}

# 1, 2, 3, 4 and 10: mean 4, deviations -3, -2, -1, 0 and 6, squares 50,
# variance 50 / 4 = 12.5, sigma 3.5355, three sigma 10.607
tcltest::test mc-4 {mean and sigma of five unequal values match the hand calculation in two orders} -body {
    set one [weft::report::spread {1 2 3 4 10}]
    set two [weft::report::spread {10 4 3 2 1}]
    set row [dict create unit ps mc $one samples 5 typ 5.0]
    list [format "%.6g %.6g" {*}$one] [format "%.6g %.6g" {*}$two] [weft::report::spread_text $row]
} -result {{4 3.53553} {4 3.53553} {{4 ± 10.6 ps (σ 88.4 %)} {+0.28 σ}}}

tcltest::test mc-5 {fifty equal samples give a sigma of exactly zero, which the text says, and no offset in sigma} -body {
    set values [lrepeat 50 0.1]
    set spread [weft::report::spread $values]
    set row [dict create unit ps mc $spread samples 50 typ 0.2]
    list [lindex $spread 1] [expr {[lindex $spread 1] == 0}] [weft::report::spread_text $row]
} -result {0.0 1 {{0.1 ps, σ = 0: the 50 samples are equal} {σ = 0}}}

tcltest::test mc-6 {a spread of one value, of none or of a garbled value fails} -body {
    set results {}
    foreach values {{1.5} {} {1 2 oops}} {
        catch {weft::report::spread $values} message
        lappend results $message
    }
    set results
} -result {{a spread needs two values or more, not 1} {no values for the spread} {oops is not a number, for the spread}}

tcltest::test mc-7 {ngspice draws the same value at every reset after one seed, another value after another seed, and a new value each time without one} -body {
    set three [mc_test::resistor_draws 3]
    set again [mc_test::resistor_draws 3]
    set four [mc_test::resistor_draws 4]
    set none [mc_test::resistor_draws ""]
    list [expr {[lindex $three 0] == [lindex $three 1]}] [expr {$three eq $again}] \
        [expr {[lindex $four 0] == [lindex $four 1] && [lindex $four 0] != [lindex $three 0]}] \
        [expr {[lindex $none 0] != [lindex $none 1]}]
} -result {1 1 1 1}

tcltest::test mc-7b {a bench whose corner carries a seed sets it just before its reset, and a bench without one does not} -body {
    mc_test::library
    set parts [weft::corners::parse GtKttmmTtVt]
    set plain [weft::measure::bench swinv A Y [file join $::mc_test::cells swinv.spice] $parts]
    dict set parts seed 9
    set seeded [weft::measure::bench swinv A Y [file join $::mc_test::cells swinv.spice] $parts]
    set levels [dict create A 0]
    set loads [dict create Y 1e-15]
    list [lrange [weft::measure::setup $seeded $levels {} 1e-10 $loads test] end-1 end] \
        [lsearch -all -inline [weft::measure::setup $plain $levels {} 1e-10 $loads test] setseed*]
} -result {{{setseed 9} reset} {}}

tcltest::test mc-8 {the mismatch switch replaces the section's one MC_MM_SWITCH card, and a garbled switch or a section without the card fails} -body {
    set cards {{.param MC_MM_SWITCH=1} {.param MC_PR_SWITCH=0} {.include models.spice}}
    set results [list [weft::measure::switched_cards $cards [dict create process Kttmm switch 0]] \
        [weft::measure::switched_cards $cards [dict create process Kttmm]]]
    foreach {cards corner} [list $cards [dict create process Kttmm switch 2] \
            {{.param MC_PR_SWITCH=0}} [dict create process Knokit switch 0] \
            {{.param MC_MM_SWITCH=1} {.param MC_MM_SWITCH=1}} [dict create process Kttmm switch 0]] {
        catch {weft::measure::switched_cards $cards $corner} message
        lappend results $message
    }
    set results
} -result {{{.param MC_MM_SWITCH=0} {.param MC_PR_SWITCH=0} {.include models.spice}} {{.param MC_MM_SWITCH=1} {.param MC_PR_SWITCH=0} {.include models.spice}} {the mismatch switch 2 is not 0 or 1} {section Knokit holds 0 MC_MM_SWITCH cards, where one is set} {section Kttmm holds 2 MC_MM_SWITCH cards, where one is set}}

tcltest::test mc-9 {a sample measures each cell once at the middle of its template and is written with its seed, switch and commit} -body {
    mc_test::library
    set folder [file join $::mc_test::folder set]
    set sample [weft::mc::sample GtKttmmTtVt 7 -cells swinv -switch 0 -folder $folder -commit 0123456789ab]
    set read [weft::mc::read_sample $folder 7 GtKttmmTtVt swinv]
    set table [dict get $read cells swinv arcs {A Y {} fall}]
    list [dict get $read seed] [dict get $read switch] [dict get $read commit] [dict get $read section] \
        [dict get $table index_1] [dict get $table index_2] [dict get $table runs] [dict get $read cells swinv pins A slew] \
        [expr {[dict get $sample cells swinv arcs {A Y {} fall} delay] == [dict get $table delay]}]
} -result {7 0 0123456789ab Kttmm 0.05 0.004 1 0.05 1}

tcltest::test mc-10 {a sample whose measure finds no crossing fails with the seed, cell, arc and point named, and is not written} -body {
    mc_test::library {
        define_cell -input {A} -output {Y} -pinlist {A Y VPWR VGND VPB VNB} -function {Y "!A"} \
            -delay delay_test -power power_test -area 1.5 \
            -netlist [file join $::mc_test::cells stuck.spice] stuck
        define_arc -type combinational -related_pin A -pin Y stuck
    }
    set folder [file join $::mc_test::folder failed]
    set code [catch {weft::mc::sample GtKttmmTtVt 12 -cells stuck -folder $folder} message]
    list $code $message [file exists [file join $folder seed_12 sample.dict]]
} -match glob -result {1 {seed 12: stuck A->Y rise at slew 0.05 ns, load 0.004 pF: ngspice: Error: measure  t_out  when(WHEN) : out of interval*} 0}

tcltest::test mc-11 {a sample at a corner without mismatch, with a seed that is not a whole number from 1 or with a garbled switch fails} -body {
    mc_test::library
    set results {}
    foreach {corner seed switch} {GtKttTtVt 1 1 GtKttmmTtVt 0 1 GtKttmmTtVt x 1 GtKttmmTtVt 1 on GtKnokitTtVt 1 1} {
        catch {weft::mc::sample $corner $seed -cells swinv -switch $switch -folder [file join $::mc_test::folder refused]} message
        lappend results $message
    }
    join $results \n
} -result {corner GtKttTtVt has no mismatch section: mismatch samples run at a corner such as GtKttmmTtVt
the seed 0 is not a whole number from 1
the seed x is not a whole number from 1
the mismatch switch on is not 0 or 1
corner GtKnokitTtVt: Knokit is not a process name}

# A folder of samples for read_set, with one changed where asked
proc ::mc_test::set_folder {name seeds {change ""}} {
    variable folder
    set path [file join $folder $name]
    foreach seed $seeds {
        set sample [dict create corner GtKttmmTtVt seed $seed switch 1 commit 0123456789ab cells {swinv {}}]
        if {$change ne ""} {
            set sample [apply [list {seed sample} $change] $seed $sample]
        }
        if {$sample ne "skip"} {
            write [file join $name seed_$seed sample.dict] $sample
        }
    }
    return $path
}

tcltest::test mc-12 {a set fails on a missing or garbled sample, another seed or corner in a sample, a missing cell and samples of two commits or switches, each named} -body {
    set results {}
    foreach {name change} {
        missing {expr {$seed == 2 ? "skip" : $sample}}
        garbled {expr {$seed == 3 ? "corner GtKttmmTtVt seed" : $sample}}
        nokey {expr {$seed == 1 ? [dict remove $sample commit] : $sample}}
        seed {expr {$seed == 2 ? [dict replace $sample seed 5] : $sample}}
        corner {expr {$seed == 1 ? [dict replace $sample corner GtKttTtVt] : $sample}}
        cell {expr {$seed == 3 ? [dict replace $sample cells {}] : $sample}}
        commit {expr {$seed == 3 ? [dict replace $sample commit fedcba987654] : $sample}}
        switch {expr {$seed == 1 ? [dict replace $sample switch 0] : $sample}}
    } {
        set path [mc_test::set_folder $name {1 2 3} $change]
        catch {weft::mc::read_set $path GtKttmmTtVt swinv {1 2 3}} message
        lappend results [string map [list $path FOLDER] $message]
    }
    set good [weft::mc::read_set [mc_test::set_folder good {1 2 3}] GtKttmmTtVt swinv {1 2 3}]
    lappend results [llength $good]
    join $results \n
} -result {seed 2: no sample FOLDER/seed_2/sample.dict
seed 3: the sample FOLDER/seed_3/sample.dict is not readable
seed 1: the sample FOLDER/seed_1/sample.dict holds no commit
seed 2: the sample FOLDER/seed_2/sample.dict holds seed 5 at GtKttmmTtVt, not seed 2 at GtKttmmTtVt
seed 1: the sample FOLDER/seed_1/sample.dict holds seed 1 at GtKttTtVt, not seed 1 at GtKttmmTtVt
seed 3: the sample FOLDER/seed_3/sample.dict holds no swinv
the samples in FOLDER differ in commit: 0123456789ab, fedcba987654
the samples in FOLDER differ in switch: 0, 1
3}

tcltest::test mc-13 {a set of fifty seeds is read in full, and one sample short of it fails with the seed named} -body {
    set seeds $weft::mc::seeds
    set path [mc_test::set_folder fifty $seeds]
    set full [llength [weft::mc::read_set $path GtKttmmTtVt swinv]]
    file delete -force [file join $path seed_50]
    catch {weft::mc::read_set $path GtKttmmTtVt swinv} message
    list [llength $seeds] [lindex $seeds 0] [lindex $seeds end] $full [string map [list $path FOLDER] $message]
} -result {50 1 50 50 {seed 50: no sample FOLDER/seed_50/sample.dict}}
