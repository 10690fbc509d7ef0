# Slew and load limits of a read library

namespace eval ::limits_test {
    variable folder [file join $::root build unit limits]
    variable case [file join $::root tests cases liberty limits.lib]
    file delete -force $folder
    file mkdir $folder
}

# Check the case library with its text changed, each pair once
proc ::limits_test::check {name {changes {}}} {
    variable folder
    variable case
    set channel [open $case]
    set text [read $channel]
    close $channel
    foreach {old new} $changes {
        if {[string first $old $text] < 0} {
            error "the case library holds no '$old'"
        }
        set text [string map [list $old $new] $text]
    }
    set path [file join $folder $name.lib]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    set result [weft::liberty::check_limits [weft::libread::read $path]]
    puts "  $name: [dict get $result problems]"
    return $result
}

# Problems of a check, each cut to the words before its first number
proc ::limits_test::problems {result} {
    return [lmap problem [dict get $result problems] {regsub {\s*[-0-9.]+.*$} $problem ""}]
}

tcltest::test limits-1 {at 0.09 pF the rise slew at 1 ns input is 0.6 + 0.8 * 0.5 = 1.0 ns, the limit, and the case passes} -body {
    set result [::limits_test::check exact]
    list [dict get $result problems] [dict get $result inputs] [dict get $result outputs] \
        [format %.6f [dict get $result worst]] [dict get $result limit]
} -result {{} 1 1 1.000000 1}

tcltest::test limits-2 {a max_capacitance just past the crossing fails} -body {
    ::limits_test::problems [::limits_test::check past {"max_capacitance : 0.09;" "max_capacitance : 0.0901;"}]
} -result {{limits_inv pin Y: at max_capacitance}}

tcltest::test limits-3 {a max_capacitance short of the crossing by 1e-3 fails and by 5e-5 passes} -body {
    list [::limits_test::problems [::limits_test::check low {"max_capacitance : 0.09;" "max_capacitance : 0.0899;"}]] \
        [::limits_test::problems [::limits_test::check near {"max_capacitance : 0.09;" "max_capacitance : 0.089995;"}]]
} -result {{{limits_inv pin Y: at max_capacitance}} {}}

tcltest::test limits-4 {the crossing rows picked the same with the rise and fall slews swapped} -body {
    set result [::limits_test::check swapped {"rise_transition (" "swap_transition (" "fall_transition (" "rise_transition ("
        "swap_transition (" "fall_transition ("}]
    list [dict get $result problems] [format %.6f [dict get $result worst]]
} -result {{} 1.000000}

tcltest::test limits-5 {a slew limit just past the end of the slew axis fails, for the library and for the pin} -body {
    list [::limits_test::problems [::limits_test::check library_past {"default_max_transition : 1;" "default_max_transition : 1.001;"
            "max_capacitance : 0.09;" "max_capacitance : 0.0900999;"}]] \
        [::limits_test::problems [::limits_test::check pin_past {" max_transition : 1;\n" " max_transition : 1.001;\n"}]]
} -result {{{limits_inv: default_max_transition}} {{limits_inv pin A: max_transition}}}

tcltest::test limits-6 {a max_capacitance past the last load index fails where no slew reaches the limit} -body {
    set lower {"default_max_transition : 1;" "default_max_transition : 1.2;" " max_transition : 1;\n" " max_transition : 1.2;\n"
        "index_1 (\"0.1, 0.5, 1\");" "index_1 (\"0.1, 0.5, 1.2\");"}
    list [::limits_test::problems [::limits_test::check last [concat $lower {"max_capacitance : 0.09;" "max_capacitance : 0.1;"}]]] \
        [::limits_test::problems [::limits_test::check beyond [concat $lower {"max_capacitance : 0.09;" "max_capacitance : 0.1001;"}]]]
} -result {{} {{limits_inv pin Y: max_capacitance}}}

tcltest::test limits-7 {a missing or garbled limit fails} -body {
    set results {}
    foreach {name changes} {
        no_default {"default_max_transition : 1;" ""}
        no_pin {" max_transition : 1;\n" "\n"}
        no_load {"max_capacitance : 0.09;" ""}
        garbled {"max_capacitance : 0.09;" "max_capacitance : fast;"}
        negative {"default_max_transition : 1;" "default_max_transition : -1;"}
    } {
        lappend results [catch {::limits_test::check $name $changes} message] $message
    }
    set results
} -result {1 {the library has no default_max_transition} 1 {limits_inv pin A has no max_transition} 1 {limits_inv pin Y has no max_capacitance} 1 {limits_inv pin Y: max_capacitance fast is not a positive number} 1 {the library: default_max_transition -1 is not a positive number}}
