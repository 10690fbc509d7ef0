# SDF round trip

namespace eval ::sdf_test {
    variable folder [file join $::root build unit sdf]
    variable cases [file join $::root tests cases sdf]
    variable library [file join $::root liberty weft__GtKttTtVt.lib]
    variable verilog [file join $cases tiny.v]
    variable annotated {
        "weft: annotated cell_arcs 3 3" "weft: annotated internal_net_arcs 2 2"
        "weft: annotated net_arcs_from_primary_inputs 2 2" "weft: annotated net_arcs_to_primary_outputs 1 1"
    }
}
file delete -force $::sdf_test::folder
file mkdir $::sdf_test::folder

# Session text from arrival lines, with a done line and, for a second
# session, a whole annotation
proc ::sdf_test::text {arrivals {second 0}} {
    variable annotated
    set lines [lmap {pin edge delay value} $arrivals {join [list weft: arrival $pin $edge $delay $value]}]
    if {$second} {
        lappend lines {*}$annotated
    }
    lappend lines "weft: done [llength $lines]"
    return [join $lines \n]
}

# Session text with more result lines before its done line
proc ::sdf_test::extend {text lines} {
    regexp {weft: done (\d+)$} $text -> count
    set head [string range $text 0 [string last "weft: done" $text]-1]
    return "$head[join $lines \n]\nweft: done [expr {$count + [llength $lines]}]"
}

# Results of a session from its arrivals
proc ::sdf_test::session {arrivals {second 0}} {
    return [weft::sdf::results [text $arrivals $second] [expr {$second ? "second" : "first"}]]
}

# Arrivals of two pins, with one arrival of u2/Y on the rise given
proc ::sdf_test::pins {rise {delay max}} {
    set arrivals {
        u1/A rise min 0 u1/A rise max 0 u1/A fall min 0 u1/A fall max 0
        u2/Y rise min 0.161207 u2/Y rise max 0.183470 u2/Y fall min 0.0712033 u2/Y fall max 0.0941207
    }
    set index [expr {[lsearch -exact [lmap {pin edge kind value} $arrivals {list $pin $edge $kind}] \
        [list u2/Y rise $delay]] * 4 + 3}]
    return [lreplace $arrivals $index $index $rise]
}

# Arrivals without those of one pin
proc ::sdf_test::without {arrivals name} {
    return [concat {*}[lmap {pin edge delay value} $arrivals {
        expr {$pin eq $name ? [continue] : [list $pin $edge $delay $value]}
    }]]
}

# Compare two sessions that differ in one arrival of u2/Y on the rise
proc ::sdf_test::compare {first second {delay max}} {
    set comparison [weft::sdf::compare [session [pins $first $delay]] [session [pins $second $delay] 1]]
    return [list [dict get $comparison count] [format %.4f [dict get $comparison worst]] \
        [dict get $comparison pin] [dict get $comparison edge] [dict get $comparison delay]]
}

# SDF text of tiny_bus with the values that OpenSTA writes for TE_B to Z
proc ::sdf_test::sdf {enable} {
    return [join [list "(DELAYFILE" { (SDFVERSION "3.0")} { (DESIGN "tiny_bus")} " (DIVIDER /)" " (TIMESCALE 1ns)" \
        " (CELL" {  (CELLTYPE "tiny_bus")} "  (INSTANCE)" "  (DELAY" "   (ABSOLUTE" \
        "    (INTERCONNECT u1/Z u2/A (0.002600::0.002603) (0.002449::0.002456))" "   )" "  )" " )" \
        " (CELL" {  (CELLTYPE "weft_ebufn_1")} "  (INSTANCE u1)" "  (DELAY" "   (ABSOLUTE" \
        "    (IOPATH A Z (0.271599::0.271599) (0.217385::0.217385))" "    (IOPATH TE_B Z $enable)" "   )" "  )" " )" \
        " (CELL" {  (CELLTYPE "weft_inv_1")} "  (INSTANCE u2)" "  (DELAY" "   (ABSOLUTE" \
        "    (IOPATH A Y (0.132018::0.169519) (0.062072::0.144652))" "   )" "  )" " )" ")" ""] \n]
}

# First session of tiny_bus with the given arcs of u1 TE_B to Z, each as
# from edge, to edge, min and max
proc ::sdf_test::first {arcs} {
    set lines {"weft: cell u1 weft_ebufn_1" "weft: cell u2 weft_inv_1"}
    foreach arc {{^ ^ 0.271599 0.271599} {v v 0.217385 0.217385}} {
        lappend lines "weft: arc 6 u1 A Z $arc"
    }
    foreach arc $arcs {
        lappend lines "weft: arc 6 u1 TE_B Z $arc"
    }
    lappend lines "weft: arc 6 u2 A Y ^ v 0.062072 0.144652" "weft: arc 6 u2 A Y v ^ 0.132018 0.169519"
    return [weft::sdf::results [extend [text [pins 0.18]] $lines]]
}

# Complete the SDF text of tiny_bus, returning the lines that differ, the
# rewritten IOPATHs, the count of values one unit off and whether the line
# count is kept
proc ::sdf_test::complete {enable arcs} {
    set original [sdf $enable]
    set result [weft::sdf::complete $original [first $arcs] {weft_ebufn_1 {{TE_B Z}}} 6]
    set changed {}
    foreach old [split $original \n] new [split [dict get $result text] \n] {
        if {$old ne $new} {
            lappend changed $new
        }
    }
    set same [expr {[llength [split $original \n]] == [llength [split [dict get $result text] \n]]}]
    return [list $changed [dict get $result rewritten] [dict get $result off] $same]
}

# Run sessions on a stand-in for OpenSTA that runs a shell script
proc ::sdf_test::with_sta {body script} {
    variable folder
    set bin [file join $folder bin_[incr ::sdf_test::stand_in]]
    file mkdir $bin
    set path [file join $bin sta]
    set channel [open $path w]
    puts $channel "#!/bin/sh\n$body"
    close $channel
    file attributes $path -permissions 0755
    set saved $::env(PATH)
    set ::env(PATH) "$bin:$saved"
    try {
        return [uplevel 1 $script]
    } finally {
        set ::env(PATH) $saved
    }
}
set ::sdf_test::stand_in 0

# Second session on the stand-in, reading a file that exists
proc ::sdf_test::second {} {
    variable folder
    variable library
    variable verilog
    set sdf [file join $folder stand_in.sdf]
    set channel [open $sdf w]
    puts $channel "(DELAYFILE)"
    close $channel
    return [weft::sdf::second_session -top tiny -liberty $library -verilog $verilog -sdf $sdf \
        -log [file join $folder stand_in_[incr ::sdf_test::stand_in].log]]
}

# Round trips of the small blocks
namespace eval ::sdf_test {
    puts "  round trip of tiny, with -digits 6 and the default digits"
    variable tiny [weft::sdf::run -folder [file join $folder tiny] -top tiny -liberty $library -verilog $verilog \
        -spef [file join $cases tiny.spef] -default 1]
    puts "  round trip of tiny_bus, with -digits 6 and the file as OpenSTA wrote it"
    variable tiny_bus [weft::sdf::run -folder [file join $folder tiny_bus] -top tiny_bus -liberty $library \
        -verilog $verilog -spef [file join $cases tiny_bus.spef] -raw 1]
}


tcltest::test sdf-1 {a difference of 0.0099 ps passes with the second session later} -body {
    ::sdf_test::compare 0.183470 0.1834799
} -result {8 0.0099 u2/Y rise max}

tcltest::test sdf-2 {a difference of 0.0099 ps passes with the second session earlier} -body {
    ::sdf_test::compare 0.1834799 0.183470
} -result {8 0.0099 u2/Y rise max}

tcltest::test sdf-3 {a difference of 0.0101 ps fails with the second session later} -body {
    ::sdf_test::compare 0.183470 0.1834801
} -returnCodes error -result {the largest difference, 0.0101 ps at u2/Y rise max, exceeds 0.01 ps, and 1 of 8 arrivals differ by more than 0.01 ps}

tcltest::test sdf-4 {a difference of 0.0101 ps fails with the second session earlier} -body {
    ::sdf_test::compare 0.1834801 0.183470
} -returnCodes error -result {the largest difference, 0.0101 ps at u2/Y rise max, exceeds 0.01 ps, and 1 of 8 arrivals differ by more than 0.01 ps}

tcltest::test sdf-5 {a pin missing in the second session fails} -body {
    weft::sdf::compare [::sdf_test::session [::sdf_test::pins 0.18]] \
        [::sdf_test::session [::sdf_test::without [::sdf_test::pins 0.18] u1/A] 1]
} -returnCodes error -result {the second session gives no arrival of 1 pins: u1/A}

tcltest::test sdf-6 {a pin missing in the first session fails} -body {
    weft::sdf::compare [::sdf_test::session [::sdf_test::without [::sdf_test::pins 0.18] u2/Y]] \
        [::sdf_test::session [concat [::sdf_test::pins 0.18] \
            {u3/A rise min 0.2 u3/A rise max 0.2 u3/A fall min 0.1 u3/A fall max 0.1}] 1]
} -returnCodes error -result {the first session gives no arrival of 2 pins: u2/Y, u3/A}

tcltest::test sdf-7 {a pin given on one edge alone fails} -body {
    ::sdf_test::session [lrange [::sdf_test::pins 0.18] 0 23]
} -returnCodes error -result {first holds no min fall arrival of u2/Y}

tcltest::test sdf-8 {an edge missing from a comparison's input fails} -body {
    weft::sdf::differences {u1/A {rise {min 0 max 0} fall {min 0 max 0}}} {u1/A {rise {min 0 max 0}}}
} -returnCodes error -result {the second session gives no min fall arrival of u1/A}

tcltest::test sdf-9 {a garbled arrival fails} -body {
    weft::sdf::results [string map {0.0941207 0.094.207} [::sdf_test::text [::sdf_test::pins 0.18]]]
} -returnCodes error -result {log line 8 holds no number: weft: arrival u2/Y fall max 0.094.207}

tcltest::test sdf-10 {an arrival line cut short fails} -body {
    weft::sdf::results [string map {"u2/Y fall max 0.0941207" "u2/Y fall max"} [::sdf_test::text [::sdf_test::pins 0.18]]]
} -returnCodes error -result {log line 8 is not a result line: weft: arrival u2/Y fall max}

tcltest::test sdf-11 {an arrival given as nan fails} -body {
    weft::sdf::results [::sdf_test::text {u1/A rise min nan u1/A rise max 0 u1/A fall min 0 u1/A fall max 0}]
} -returnCodes error -result {log line 1 holds no number: weft: arrival u1/A rise min nan}

tcltest::test sdf-12 {an empty log fails} -body {
    weft::sdf::results ""
} -returnCodes error -result {log holds no done line, so its results are cut short}

tcltest::test sdf-13 {a log with no arrival fails} -body {
    weft::sdf::results "weft: done 0"
} -returnCodes error -result {log holds no arrival}

tcltest::test sdf-14 {an empty arrival list fails the comparison} -body {
    weft::sdf::differences {} {u1/A {rise {min 0 max 0} fall {min 0 max 0}}}
} -returnCodes error -result {the first session gives no arrival}

tcltest::test sdf-15 {a log cut short before its last result fails} -body {
    weft::sdf::results [regsub {weft: arrival u2/Y fall max \S+\n} [::sdf_test::text [::sdf_test::pins 0.18]] ""]
} -returnCodes error -result {log holds 7 result lines, but its done line counts 8}

tcltest::test sdf-16 {an arrival that both sessions give as none is counted apart} -body {
    set arrivals [concat [::sdf_test::pins 0.18] {u3/A rise min none u3/A rise max none u3/A fall min 0.1 u3/A fall max 0.2}]
    set comparison [weft::sdf::compare [::sdf_test::session $arrivals] [::sdf_test::session $arrivals 1]]
    list [dict get $comparison count] [dict get $comparison absent]
} -result {10 2}

tcltest::test sdf-17 {an arrival that one session gives as none fails} -body {
    weft::sdf::compare [::sdf_test::session [::sdf_test::pins 0.18]] [::sdf_test::session [::sdf_test::pins none] 1]
} -returnCodes error -result {u2/Y has a max rise arrival of 0.18 ns in the first session and none ns in the second}

tcltest::test sdf-18 {an arc without an SDF delay fails with equal arrivals} -body {
    set text [string map {"cell_arcs 3 3" "cell_arcs 3 2"} [::sdf_test::text [::sdf_test::pins 0.18] 1]]
    set text [::sdf_test::extend $text {"weft: unannotated u1/TE_B u1/Z"}]
    weft::sdf::compare [::sdf_test::session [::sdf_test::pins 0.18]] [weft::sdf::results $text]
} -returnCodes error -result {1 timing edges have no delay from the SDF: u1/TE_B -> u1/Z}

tcltest::test sdf-19 {a second session without its annotation report fails} -body {
    weft::sdf::compare [::sdf_test::session [::sdf_test::pins 0.18]] [::sdf_test::session [::sdf_test::pins 0.18]]
} -returnCodes error -result {the second session reports no annotation of cell arcs}

tcltest::test sdf-20 {an OpenSTA line that starts with Warning fails the session and is quoted} -body {
    ::sdf_test::with_sta "echo 'Warning 1547: tiny.sdf line 9, INTERCONNECT from u1/Y to u2/A not found.'
printf '%s\\n' '[::sdf_test::text [::sdf_test::pins 0.18] 1]'" {::sdf_test::second}
} -returnCodes error -match glob -result {OpenSTA reported 1 problems in *, the first: Warning 1547: tiny.sdf line 9, INTERCONNECT from u1/Y to u2/A not found.}

tcltest::test sdf-21 {an OpenSTA line that holds Error past its start fails the session and is quoted} -body {
    ::sdf_test::with_sta "echo 'read_sdf: Error 190 in tiny.sdf line 12'
printf '%s\\n' '[::sdf_test::text [::sdf_test::pins 0.18] 1]'" {::sdf_test::second}
} -returnCodes error -match glob -result {OpenSTA printed 1 warning or error lines in *, the first: read_sdf: Error 190 in tiny.sdf line 12}

tcltest::test sdf-22 {a session that crashes fails} -body {
    ::sdf_test::with_sta {kill -SEGV $$} {::sdf_test::second}
} -returnCodes error -match glob -result {OpenSTA was killed by SIGSEGV, see *}

tcltest::test sdf-23 {a session that prints its results but exits with an error status fails} -body {
    ::sdf_test::with_sta "printf '%s\\n' '[::sdf_test::text [::sdf_test::pins 0.18] 1]'; exit 1" {::sdf_test::second}
} -returnCodes error -match glob -result {OpenSTA exited with status 1, see *}

tcltest::test sdf-24 {a missing SDF file fails before OpenSTA runs} -body {
    weft::sdf::second_session -top tiny -liberty $::sdf_test::library -verilog $::sdf_test::verilog \
        -sdf [file join $::sdf_test::folder missing.sdf] -log [file join $::sdf_test::folder missing.log]
} -returnCodes error -match glob -result {no SDF file */missing.sdf}

tcltest::test sdf-25 {a file that matches the reference is not taken as caught} -body {
    set first [::sdf_test::session [::sdf_test::pins 0.18]]
    set second [::sdf_test::session [::sdf_test::pins 0.18] 1]
    weft::sdf::caught $first $second [weft::sdf::differences [dict get $first arrival] [dict get $second arrival]]
} -returnCodes error -result {a file written with the default digits is not caught: the largest difference is 0 ps at u1/A rise min, with 0 arrivals past 0.01 ps where the reference file holds them within it}

tcltest::test sdf-26 {OpenSTA gives every arrival of tiny back within 0.01 ps from a file written with -digits 6} -body {
    set comparison [weft::sdf::compare [dict get $::sdf_test::tiny first] [dict get $::sdf_test::tiny second]]
    list [dict get $comparison count] [expr {[dict get $comparison worst] <= $weft::sdf::limit}]
} -result {40 1}

tcltest::test sdf-27 {a file of tiny written with the default digits fails the comparison and is caught} -body {
    set first [dict get $::sdf_test::tiny first]
    set reference [weft::sdf::differences [dict get $first arrival] [dict get $::sdf_test::tiny second arrival]]
    set caught [weft::sdf::caught $first [dict get $::sdf_test::tiny default] $reference]
    list [catch {weft::sdf::compare $first [dict get $::sdf_test::tiny default]} message] \
        [string match "the largest difference, * ps at *, exceeds 0.01 ps, and * of 40 arrivals differ*" $message] \
        [expr {[llength [dict get $caught caught]] > 0}]
} -result {1 1 1}

tcltest::test sdf-28 {the tiny_bus file as OpenSTA wrote it leaves TE_B to Z without a delay and is caught} -body {
    set first [dict get $::sdf_test::tiny_bus first]
    set raw [dict get $::sdf_test::tiny_bus raw]
    set reference [weft::sdf::differences [dict get $first arrival] [dict get $::sdf_test::tiny_bus second arrival]]
    set defect [weft::sdf::defect $first $raw $reference [dict get $::sdf_test::tiny_bus pairs]]
    list [catch {weft::sdf::compare $first $raw} message] \
        [string match "2 timing edges have no delay from the SDF: u1/TE_B -> u1/Z (2 edges); the largest difference,\
            * exceeds 0.01 ps, and * of 40 arrivals differ by more than 0.01 ps" $message] \
        [dict get $defect unannotated] [expr {[llength [dict get $defect past]] > 0}]
} -result {1 1 {{u1/TE_B -> u1/Z} {u1/TE_B -> u1/Z}} 1}

tcltest::test sdf-29 {OpenSTA gives every arrival of tiny_bus back within 0.01 ps from the completed -digits 6 file} -body {
    set comparison [weft::sdf::compare [dict get $::sdf_test::tiny_bus first] [dict get $::sdf_test::tiny_bus second]]
    list [dict get $comparison count] [expr {[dict get $comparison worst] <= $weft::sdf::limit}] \
        [dict get $::sdf_test::tiny_bus completed second rewritten]
} -result {40 1 {{u1 TE_B Z}}}

tcltest::test sdf-30 {a min difference of 0.0099 ps passes with the second session later} -body {
    ::sdf_test::compare 0.161207 0.1612169 min
} -result {8 0.0099 u2/Y rise min}

tcltest::test sdf-31 {a min difference of 0.0099 ps passes with the second session earlier} -body {
    ::sdf_test::compare 0.1612169 0.161207 min
} -result {8 0.0099 u2/Y rise min}

tcltest::test sdf-32 {a min difference of 0.0101 ps fails with the second session later} -body {
    ::sdf_test::compare 0.161207 0.1612171 min
} -returnCodes error -result {the largest difference, 0.0101 ps at u2/Y rise min, exceeds 0.01 ps, and 1 of 8 arrivals differ by more than 0.01 ps}

tcltest::test sdf-33 {a min difference of 0.0101 ps fails with the second session earlier} -body {
    ::sdf_test::compare 0.1612171 0.161207 min
} -returnCodes error -result {the largest difference, 0.0101 ps at u2/Y rise min, exceeds 0.01 ps, and 1 of 8 arrivals differ by more than 0.01 ps}

tcltest::test sdf-34 {a three-state IOPATH is written with six values, enable arcs first and rise above fall} -body {
    ::sdf_test::complete {(0.176351::0.176402) (0.150684::0.150699)} {
        {v Z1 0.176351 0.176402} {v Z0 0.150684 0.150699} {^ 0Z 0.184372 0.184390} {^ 1Z 0.085614 0.085630}
    }
} -result {{{    (IOPATH TE_B Z () () (0.184372::0.184390) (0.176351::0.176402) (0.085614::0.085630) (0.150684::0.150699))}} {{u1 TE_B Z}} 0 1}

tcltest::test sdf-35 {a three-state IOPATH is written with six values, disable arcs first and fall above rise} -body {
    ::sdf_test::complete {(0.150684::0.150699) (0.176351::0.176402)} {
        {^ 1Z 0.184372 0.184390} {^ 0Z 0.085614 0.085630} {v Z0 0.176351 0.176402} {v Z1 0.150684 0.150699}
    }
} -result {{{    (IOPATH TE_B Z () () (0.085614::0.085630) (0.150684::0.150699) (0.184372::0.184390) (0.176351::0.176402))}} {{u1 TE_B Z}} 0 1}

tcltest::test sdf-36 {the tiny file, which holds no three-state arc, is kept byte for byte} -body {
    set folder [file join $::sdf_test::folder tiny]
    list [dict get $::sdf_test::tiny completed second rewritten] \
        [expr {[::weft::sta::slurp [file join $folder tiny_opensta.sdf]] eq [::weft::sta::slurp [file join $folder tiny.sdf]]}] \
        [expr {[::weft::sta::slurp [file join $folder tiny_default_opensta.sdf]] eq \
            [::weft::sta::slurp [file join $folder tiny_default.sdf]]}]
} -result {{} 1 1}

tcltest::test sdf-37 {the completed tiny_bus file differs from OpenSTA's in the TE_B to Z line alone, which holds the first session's arcs} -body {
    set folder [file join $::sdf_test::folder tiny_bus]
    set arcs [dict get $::sdf_test::tiny_bus first arcs {6 u1 TE_B Z}]
    set values {}
    foreach edge {0Z Z1 1Z Z0} {
        set arc [lsearch -inline -index 1 $arcs $edge]
        lappend values "([lindex $arc 2]::[lindex $arc 3])"
    }
    set changed {}
    foreach old [split [::weft::sta::slurp [file join $folder tiny_bus_opensta.sdf]] \n] \
        new [split [::weft::sta::slurp [file join $folder tiny_bus.sdf]] \n] {
        if {$old ne $new} {
            lappend changed $new
        }
    }
    expr {$changed eq [list "    (IOPATH TE_B Z () () [join $values { }])"]}
} -result 1

tcltest::test sdf-38 {a three-state IOPATH whose arcs the first session does not give fails} -body {
    weft::sdf::complete [::sdf_test::sdf {(0.176351::0.176351) (0.150684::0.150684)}] \
        [::sdf_test::first {}] {weft_ebufn_1 {{TE_B Z}}} 6 tiny_bus.sdf
} -returnCodes error -result {tiny_bus.sdf line 21 gives IOPATH TE_B Z of u1, but the first session gives no arc u1 TE_B -> Z at 6 digits}

tcltest::test sdf-39 {a garbled IOPATH line fails} -body {
    weft::sdf::complete [string map {"(IOPATH A Y (0.132018::0.169519)" "(IOPATH A Y (0.132018::0.169519"} \
        [::sdf_test::sdf {(0.176351::0.176351) (0.150684::0.150684)}]] \
        [::sdf_test::first {{v Z1 0.176351 0.176351} {v Z0 0.150684 0.150684}}] {weft_ebufn_1 {{TE_B Z}}} 6 tiny_bus.sdf
} -returnCodes error -result {tiny_bus.sdf line 30 is no IOPATH that can be read:     (IOPATH A Y (0.132018::0.169519 (0.062072::0.144652))}

tcltest::test sdf-40 {a missing SDF file fails the completion} -body {
    weft::sdf::complete_file [file join $::sdf_test::folder missing.sdf] [file join $::sdf_test::folder completed.sdf] \
        [::sdf_test::first {}] {weft_ebufn_1 {{TE_B Z}}} 6
} -returnCodes error -match glob -result {no SDF file */missing.sdf}

tcltest::test sdf-41 {an SDF instance that the netlist lacks fails} -body {
    weft::sdf::complete [string map {"(INSTANCE u2)" "(INSTANCE u9)"} \
        [::sdf_test::sdf {(0.176351::0.176351) (0.150684::0.150684)}]] \
        [::sdf_test::first {{v Z1 0.176351 0.176351} {v Z0 0.150684 0.150684}}] {weft_ebufn_1 {{TE_B Z}}} 6 tiny_bus.sdf
} -returnCodes error -result {tiny_bus.sdf line 27 names the instance u9, which the netlist lacks}

tcltest::test sdf-42 {an SDF without the IOPATH of a three-state arc fails} -body {
    weft::sdf::complete [string map {"    (IOPATH TE_B Z (0.176351::0.176351) (0.150684::0.150684))\n" ""} \
        [::sdf_test::sdf {(0.176351::0.176351) (0.150684::0.150684)}]] \
        [::sdf_test::first {{v Z1 0.176351 0.176351} {v Z0 0.150684 0.150684}}] {weft_ebufn_1 {{TE_B Z}}} 6 tiny_bus.sdf
} -returnCodes error -result {tiny_bus.sdf holds no IOPATH TE_B Z of u1, a three-state arc of weft_ebufn_1}

tcltest::test sdf-43 {an enable value that OpenSTA wrote one unit of its last digit off is counted} -body {
    lindex [::sdf_test::complete {(0.176352::0.176402) (0.150684::0.150699)} {
        {v Z1 0.176351 0.176402} {v Z0 0.150684 0.150699} {^ 0Z 0.184372 0.184390} {^ 1Z 0.085614 0.085630}
    }] 2
} -result 1

tcltest::test sdf-44 {an enable value that OpenSTA wrote two units of its last digit off fails} -body {
    ::sdf_test::complete {(0.176351::0.176402) (0.150686::0.150699)} {
        {v Z1 0.176351 0.176402} {v Z0 0.150684 0.150699} {^ 0Z 0.184372 0.184390} {^ 1Z 0.085614 0.085630}
    }
} -returnCodes error -result {SDF line 21 gives u1 TE_B -> Z as (0.176351::0.176402) (0.150686::0.150699), where the first session gives Z1 (0.176351::0.176402) and Z0 (0.150684::0.150699)}

tcltest::test sdf-45 {the three-state pin pairs come from the Liberty timing types} -body {
    weft::sdf::three_state [list $::sdf_test::library]
} -result {weft_ebufn_1 {{TE_B Z}}}

tcltest::test sdf-46 {a file as OpenSTA wrote it that leaves a combinational arc without a delay is not taken for the defect} -body {
    set first [::sdf_test::extend [::sdf_test::text [::sdf_test::pins 0.18]] {"weft: cell u2 weft_inv_1"}]
    set text [string map {"cell_arcs 3 3" "cell_arcs 3 2"} [::sdf_test::text [::sdf_test::pins 0.19] 1]]
    set second [weft::sdf::results [::sdf_test::extend $text {"weft: unannotated u2/A u2/Y"}]]
    set reference [::sdf_test::session [::sdf_test::pins 0.18] 1]
    weft::sdf::defect [weft::sdf::results $first] $second \
        [weft::sdf::differences [dict get $reference arrival] [dict get $reference arrival]] {weft_ebufn_1 {{TE_B Z}}}
} -returnCodes error -result {the SDF as OpenSTA wrote it leaves u2/A -> u2/Y without a delay, which is no three-state arc of weft_inv_1}

tcltest::test sdf-47 {a file as OpenSTA wrote it that passes fails the defect check} -body {
    set first [::sdf_test::session [::sdf_test::pins 0.18]]
    set second [::sdf_test::session [::sdf_test::pins 0.18] 1]
    weft::sdf::defect $first $second [weft::sdf::differences [dict get $first arrival] [dict get $second arrival]] \
        {weft_ebufn_1 {{TE_B Z}}}
} -returnCodes error -result {the SDF as OpenSTA wrote it passes: every arc is annotated and the largest difference is 0 ps}
