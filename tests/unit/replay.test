# Disable arc replay on the switch cell swtri


namespace eval ::replay_test {
    variable folder [file join $::root build unit replay]
    variable liberty [file join $::root tests cases liberty replay_swtri.lib]
    variable library [file join $folder swtri.tcl]
    variable runs 0
    variable clean {}
}
file delete -force $::replay_test::folder
file mkdir $::replay_test::folder

# Write the library description of swtri
apply {{path netlist} {
    set channel [open $path w]
    puts $channel "define_template -type delay -index_1 {0.005 0.01 0.02} -index_2 {0.004 0.011 0.02} delay_tri"
    puts $channel "define_template -type power -index_1 {0.005 0.01 0.02} -index_2 {0.004 0.011 0.02} power_tri"
    puts $channel [list define_cell -input {A TE_B} -output {Z} -pinlist {A TE_B Z VPWR VGND VPB VNB} -function {Z "A"} \
        -three_state {Z "TE_B"} -delay delay_tri -power power_tri -area 3.75 -netlist $netlist swtri]
    puts $channel "define_arc -type combinational -related_pin A -pin Z swtri"
    puts $channel "define_arc -type three_state_enable -related_pin TE_B -pin Z swtri"
    puts $channel "define_arc -type three_state_disable -related_pin TE_B -pin Z swtri"
    close $channel
}} $::replay_test::library [file join $::root tests cases cells swtri.spice]

# Replay a Liberty of swtri in a run folder of its own
proc ::replay_test::replay {path {corner GtKttTtVt} {library ""}} {
    variable folder
    variable runs
    if {$library eq ""} {
        set library $::replay_test::library
    }
    return [weft::replay::disable_arcs $path $corner -library $library -folder [file join $folder runs[incr runs]]]
}

# Text of the test Liberty
proc ::replay_test::text {} {
    variable liberty
    set channel [open $liberty]
    set text [read $channel]
    close $channel
    return $text
}

# Write a Liberty text as a corner's library in a folder of its own
proc ::replay_test::write {name text {corner GtKttTtVt}} {
    variable folder
    set path [file join $folder $name $corner weft__$corner.lib]
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Text with one entry of a disable table set to a value
proc ::replay_test::plant {text edge row column value} {
    set start [string first "timing_type : three_state_disable;" $text]
    set group [string first "cell_$edge (" $text $start]
    regexp -start $group -indices {values \(([^;]*)\);} $text -> span
    lassign $span first last
    set rows [lmap quoted [regexp -all -inline {"[^"]*"} [string range $text $first $last]] {
        split [string trim $quoted \"] ,
    }]
    lset rows $row $column " $value"
    set values [join [lmap values $rows {string cat \" [string trimleft [join $values ,]] \"}] ", "]
    return [string replace $text $first $last $values]
}

# Items of the clean test Liberty, replayed once
proc ::replay_test::clean {} {
    variable clean
    if {$clean eq ""} {
        set clean [replay [write clean [text]]]
    }
    return $clean
}

# The item of an edge and point
proc ::replay_test::item {items edge point} {
    foreach item $items {
        if {[dict get $item edge] eq $edge && [dict get $item point] eq $point} {
            return $item
        }
    }
    error "no $edge $point item"
}

# Whether a value is within a share of an expected one
proc ::replay_test::near {value expected share} {
    expr {abs($value - $expected) <= $share * abs($expected)}
}

tcltest::test replay-1 {the clean Liberty replays each edge at the middle grid point and the centre of the last interval, all within the allowance} -body {
    lmap item [replay_test::clean] {
        dict with item {}
        list $cell $arc $edge $point $slew $load $verdict
    }
} -result {{swtri {TE_B->Z three_state_disable when ''} rise grid 0.01 0.011 pass} {swtri {TE_B->Z three_state_disable when ''} rise between 0.015 0.0155 pass} {swtri {TE_B->Z three_state_disable when ''} fall grid 0.01 0.011 pass} {swtri {TE_B->Z three_state_disable when ''} fall between 0.015 0.0155 pass}}

# Hand calculation of a swtri disable delay
#
# The enabled path holds Z at a 101st of the swing from its rail against the
# 100 kohm pull. The enable switch opens as TE_B passes 0.8 V, which lies
# (0.8 / 1.8 - 0.5) times the ramp's 0 to 100 % time slew / 0.6 from its 50 %
# point. The pull then charges the whole index, 1 fF of c_int and the rest
# outside the pin, and moves Z a tenth of the swing in 100 kohm times the
# index times ln (100 / 89.9).
proc ::replay_test::hand {slew load} {
    expr {(0.8 / 1.8 - 0.5) * $slew / 0.6 + 100.0 * log(100 / 89.9) * $load}
}

tcltest::test replay-2 {the simulated delays of both edges are the hand calculation within 0.5 %, 0.11619 ns on the grid and 0.16364 ns between} -body {
    lmap item [replay_test::clean] {
        list [dict get $item edge] [dict get $item point] [format %.5f [replay_test::hand [dict get $item slew] [dict get $item load]]] \
            [replay_test::near [dict get $item simulated] [replay_test::hand [dict get $item slew] [dict get $item load]] 0.005]
    }
} -result {{rise grid 0.11619 1} {rise between 0.16364 1} {fall grid 0.11619 1} {fall between 0.16364 1}}

tcltest::test replay-3 {the point between takes the four corners of the last interval, one of them raised off the plane, as a hand calculation gives} -body {
    set path [replay_test::write raised [replay_test::plant [replay_test::text] rise 2 2 0.25]]
    set items [replay_test::replay $path]
    # Centre of the interval: the mean of its corners
    set rise [expr {(0.116194 + 0.212019 + 0.115268 + 0.25) / 4}]
    set fall [expr {(0.116194 + 0.212019 + 0.115268 + 0.211093) / 4}]
    list [expr {abs([dict get [replay_test::item $items rise between] table] - $rise) < 1e-9}] \
        [expr {abs([dict get [replay_test::item $items fall between] table] - $fall) < 1e-9}] \
        [format %.6f $rise] [dict get [replay_test::item $items rise between] verdict] \
        [lmap item $items {dict get $item verdict}]
} -result {1 1 0.173370 fail {pass fail pass pass}}

# A grid entry planted off the simulated delay, above and below, past and inside 5 %
set number 3
foreach edge {rise fall} {
    foreach {factor verdicts} {
        1.06 {fail pass pass pass}
        0.94 {fail pass pass pass}
        1.04 {pass pass pass pass}
        0.96 {pass pass pass pass}
    } {
        set expected [expr {$edge eq "rise" ? $verdicts : [concat [lrange $verdicts 2 3] [lrange $verdicts 0 1]]}]
        set percent [format %+.2f [expr {($factor - 1) * 100}]]
        set share [format %.3f [expr {abs($factor - 1) / 0.05}]]
        tcltest::test replay-[incr number] "a $edge grid entry at $factor times the simulated delay gives $percent % and $share of the allowance" -body {
            set simulated [dict get [replay_test::item [replay_test::clean] $edge grid] simulated]
            set planted [format %.6g [expr {$simulated * $factor}]]
            set path [replay_test::write planted_${edge}_$factor [replay_test::plant [replay_test::text] $edge 1 1 $planted]]
            set items [replay_test::replay $path]
            set item [replay_test::item $items $edge grid]
            list [lmap each $items {dict get $each verdict}] [format %+.2f [dict get $item error]] [format %.3f [dict get $item share]]
        } -result [list $expected $percent $share]
    }
}

tcltest::test replay-12 {the comparison passes just inside 5 % of a long delay and fails just past it, above and below} -body {
    lmap table_value {1.049 1.051 0.951 0.949} {
        set table [dict create index_1 {0.01 0.02} index_2 {0.001 0.002} values [list [list $table_value 2.0] {3.0 4.0}]]
        dict get [weft::replay::compare $table 0.01 0.001 1.0] verdict
    }
} -result {pass fail pass fail}

tcltest::test replay-13 {the comparison passes just inside 2 ps of a short delay and fails just past it, above and below} -body {
    lmap table_value {0.0319 0.0321 0.0281 0.0279} {
        set table [dict create index_1 {0.01 0.02} index_2 {0.001 0.002} values [list [list $table_value 2.0] {3.0 4.0}]]
        set item [weft::replay::compare $table 0.01 0.001 0.03]
        list [dict get $item verdict] [format %.2f [dict get $item share]]
    }
} -result {{pass 0.95} {fail 1.05} {pass 0.95} {fail 1.05}}

tcltest::test replay-14 {a point a quarter into the last slew interval and three quarters into the last load interval interpolates as a hand calculation gives} -body {
    set table [dict create index_1 {0.01 0.05 0.2} index_2 {0.001 0.004 0.012} \
        values {{0.1 0.2 0.4} {0.3 0.5 0.8} {0.6 0.9 1.7}}]
    set item [weft::replay::compare $table 0.0875 0.01 0.5]
    # Weights 0.75 and 0.25 on the slews, 0.25 and 0.75 on the loads
    set hand [expr {0.75 * 0.25 * 0.5 + 0.75 * 0.75 * 0.8 + 0.25 * 0.25 * 0.9 + 0.25 * 0.75 * 1.7}]
    list [expr {abs([dict get $item table] - $hand) < 1e-12}] [format %.6f $hand] [format %+.2f [dict get $item error]]
} -result {1 0.918750 +83.75}

tcltest::test replay-15 {the points of an eight-point axis are its fifth value and the centre of the fourth interval, and of a two-point axis its last value and its centre} -body {
    set table [dict create index_1 {0.005 0.02 0.06 0.15 0.4 1.0 1.75 2.5} index_2 {0.004 0.6} values {}]
    weft::replay::points $table test
} -result {grid 0.4 0.6 between 0.275 0.302}

tcltest::test replay-16 {a point outside the axes fails at either end of either axis, and one on the ends passes} -body {
    set table [dict create index_1 {0.01 0.2} index_2 {0.001 0.012} values {{0.1 0.2} {0.3 0.4}}]
    set result {}
    foreach {slew load} {0.0099 0.005 0.21 0.005 0.1 0.0009 0.1 0.0121 0.01 0.001 0.2 0.012} {
        lappend result [catch {weft::replay::compare $table $slew $load 0.2} message]
    }
    list $result $message
} -result {{1 1 1 1 0 0} {slew 0.2 load 0.012 table 0.4 simulated 0.2 error 100.0 share 20.0 verdict fail}}

tcltest::test replay-17 {a disable table whose slews do not rise fails naming the cell, the arc and the edge} -body {
    set text [replay_test::text]
    set start [string first "timing_type : three_state_disable;" $text]
    set at [string first {index_1 ("0.005, 0.01, 0.02");} $text [string first "cell_fall (" $text $start]]
    set path [replay_test::write falling_axis [string replace $text $at [expr {$at + [string length {index_1 ("0.005, 0.01, 0.02");}] - 1}] {index_1 ("0.005, 0.02, 0.01");}]]
    replay_test::replay $path
} -returnCodes error -match glob -result {swtri TE_B->Z three_state_disable when '' fall index_1 must rise*}

tcltest::test replay-18 {a library with no disable arc fails} -body {
    set text [replay_test::text]
    set start [string first "      timing () \{\n        related_pin : \"TE_B\";\n        timing_sense : positive_unate;" $text]
    set end [string first "    \}\n  \}\n\}" $text]
    set path [replay_test::write no_disable [string replace $text $start $end-1]]
    replay_test::replay $path GtKttTtVt [file join $::root tests cases cells swinv.tcl]
} -returnCodes error -match glob -result {*no_disable/GtKttTtVt/weft__GtKttTtVt.lib holds no three_state_disable arc of a three-state output to replay}

tcltest::test replay-19 {a library without the disable arc of its description fails naming the cell and the arc} -body {
    set text [replay_test::text]
    set start [string first "      timing () \{\n        related_pin : \"TE_B\";\n        timing_sense : positive_unate;" $text]
    set end [string first "    \}\n  \}\n\}" $text]
    replay_test::replay [replay_test::write no_table [string replace $text $start $end-1]]
} -returnCodes error -result {swtri TE_B->Z three_state_disable when '': the Liberty holds no table of it}

tcltest::test replay-20 {a missing Liberty file fails} -body {
    replay_test::replay [file join $replay_test::folder nowhere weft__GtKttTtVt.lib]
} -returnCodes error -match glob -result {cannot read the Liberty file */nowhere/weft__GtKttTtVt.lib}

tcltest::test replay-21 {a disable arc without its cell_fall table fails naming the cell and the arc} -body {
    set text [replay_test::text]
    set start [string first "timing_type : three_state_disable;" $text]
    set at [string first "cell_fall (" $text $start]
    set path [replay_test::write no_fall [string replace $text $at [expr {$at + 8}] "cell_none"]]
    replay_test::replay $path
} -returnCodes error -result {swtri TE_B->Z three_state_disable when '': 0 cell_fall tables, not one}

tcltest::test replay-22 {a simulation that stops fails naming the cell, the arc and the point} -body {
    set path [replay_test::write large_pin [string map {"capacitance : 0.001;" "capacitance : 0.012;"} [replay_test::text]]]
    replay_test::replay $path
} -returnCodes error -match glob -result {swtri TE_B->Z three_state_disable rise at slew 0.01 ns, load 0.011 pF: the load index lies below the pin's own 0.012 pF}

tcltest::test replay-23 {a missing netlist fails naming the cell, the arc and the point} -body {
    set library [file join $replay_test::folder nonetlist.tcl]
    set channel [open $library w]
    set source [open $replay_test::library]
    set text [string map [list [file join $::root tests cases cells swtri.spice] [file join $replay_test::folder nowhere.spice]] [read $source]]
    close $source
    puts $channel $text
    close $channel
    replay_test::replay [replay_test::write nonetlist [replay_test::text]] GtKttTtVt $library
} -returnCodes error -match glob -result {swtri TE_B->Z three_state_disable rise at slew 0.01 ns, load 0.011 pF: cannot read the netlist */nowhere.spice}

tcltest::test replay-24 {a Z pin without capacitance fails naming the cell and the pin} -body {
    replay_test::replay [replay_test::write no_capacitance [string map {"      capacitance : 0.001;\n" ""} [replay_test::text]]]
} -returnCodes error -result {swtri pin Z has no capacitance to take C_Z from}

tcltest::test replay-25 {a library written at another corner, or of another supply, fails} -body {
    set other [catch {replay_test::replay [replay_test::write other [replay_test::text]] GtKhlTtVl} message]
    set supply [catch {replay_test::replay [replay_test::write supply [string map {"nom_voltage : 1.8;" "nom_voltage : 1.7;"} [replay_test::text]]]} supply_message]
    list $other $message $supply $supply_message
} -match glob -result {1 {*weft__GtKttTtVt.lib was written at GtKttTtVt, not at GtKhlTtVl} 1 {*weft__GtKttTtVt.lib gives nom_voltage 1.7, but GtKttTtVt is at 1.8}}

tcltest::test replay-26 {a disable arc of the wrong sense fails naming the cell and the arc} -body {
    set text [replay_test::text]
    set at [string first "timing_sense : positive_unate;\n        timing_type : three_state_disable;" $text]
    replay_test::replay [replay_test::write sense [string replace $text $at [expr {$at + [string length "timing_sense : positive_unate;"] - 1}] "timing_sense : negative_unate;"]]
} -returnCodes error -result {swtri TE_B->Z three_state_disable when '': timing_sense negative_unate, but the description makes it positive_unate}

tcltest::test replay-27 {a missing library description fails} -body {
    replay_test::replay [replay_test::write described [replay_test::text]] GtKttTtVt [file join $replay_test::folder nowhere.tcl]
} -returnCodes error -match glob -result {cannot read the library description */nowhere.tcl}

tcltest::test replay-28 {the worst item is the one with the greatest share, in either order} -body {
    set low [dict create share 0.4 edge rise]
    set high [dict create share 0.7 edge fall]
    list [dict get [weft::replay::worst [list $low $high]] edge] [dict get [weft::replay::worst [list $high $low]] edge]
} -result {fall fall}

tcltest::test replay-29 {the replay leaves the library description of the caller as it was} -body {
    weft::lib::clear
    uplevel #0 [list source [file join $::root tests cases cells swinv.tcl]]
    set before [list $weft::lib::templates $weft::lib::cells $weft::lib::order]
    replay_test::replay [replay_test::write kept [replay_test::text]]
    set after [list $weft::lib::templates $weft::lib::cells $weft::lib::order]
    list [expr {$before eq $after}] $weft::lib::order
} -result {1 swinv}

# The flow script on written libraries
proc ::replay_test::script {args} {
    set script [file join $::root tests replay.tcl]
    set status [catch {exec [info nameofexecutable] $script disable -library $::replay_test::library \
        -folder [file join $::replay_test::folder script] {*}$args 2>@1} output]
    # Drop the line that exec adds for a status other than zero
    set lines [split $output \n]
    if {[lindex $lines end] eq "child process exited abnormally"} {
        set lines [lrange $lines 0 end-1]
    }
    return [list $status [lindex $lines end]]
}

tcltest::test replay-30 {the script passes the clean library, fails a planted one, one with no disable arc and none at all} -body {
    set clean [replay_test::write script_clean [replay_test::text]]
    set simulated [dict get [replay_test::item [replay_test::clean] fall grid] simulated]
    set planted [replay_test::write script_planted [replay_test::plant [replay_test::text] fall 1 1 [format %.6g [expr {$simulated * 0.94}]]]]
    set text [replay_test::text]
    set start [string first "      timing () \{\n        related_pin : \"TE_B\";\n        timing_sense : positive_unate;" $text]
    set end [string first "    \}\n  \}\n\}" $text]
    set none [replay_test::write script_none [string replace $text $start $end-1]]
    list [replay_test::script $clean] [replay_test::script $planted] [lindex [replay_test::script $none] 0] \
        [replay_test::script]
} -result {{0 {replay disable: every item within the larger of 5 % and 2 ps}} {1 {replay disable: FAIL: 1 failures}} 1 {1 {replay disable: no Liberty file given}}}

tcltest::test replay-34 {the script refuses an unknown kind of arc} -body {
    list [catch {exec [info nameofexecutable] [file join $::root tests replay.tcl] enable x.lib} output] $output
} -match glob -result {1 {replay: usage: replay.tcl disable|output *}}

# Data and enable arcs of swtri, characterised and written by the kit, then
# replayed at the first load index and the centre of the first interval
proc ::replay_test::characterised {} {
    variable folder
    variable library
    set path [file join $folder output GtKttTtVt weft__GtKttTtVt.lib]
    if {![file exists $path]} {
        weft::lib::clear
        uplevel #0 [list source $library]
        set key [weft::char::char_corner GtKttTtVt -folder [file join $folder output char]]
        weft::liberty::write_library -ccs $path GtKttTtVt [weft::char::read_cache [file join $folder output char $key cache.dict]]
        weft::lib::clear
    }
    return $path
}

tcltest::test replay-31 {the data and enable arcs of a written library replay within their allowance, at the smallest loads} -body {
    set items [weft::replay::output_arcs [::replay_test::characterised] GtKttTtVt -library $::replay_test::library \
        -folder [file join $::replay_test::folder output runs]]
    list [llength $items] [lsort -unique [lmap item $items {dict get $item verdict}]] \
        [lsort -unique [lmap item $items {expr {[dict get $item point] eq "grid" ? [dict get $item load] : [continue]}}]]
} -result {16 pass 0.004}

# The delays of swtri at the smallest loads are a few ps, under the 2 ps
# floor's 40 ps, so the planted change is in ps
proc ::replay_test::planted_output {name added} {
    ::replay_test::characterised
    set cache [weft::char::read_cache [file join $::replay_test::folder output char tt_Tt_Vt cache.dict]]
    set table [dict get $cache cells swtri arcs {A Z {} rise}]
    set rows [dict get $table delay]
    set row [expr {[llength [dict get $table index_1]] / 2}]
    lset rows $row 0 [expr {[lindex $rows $row 0] + $added}]
    dict set cache cells swtri arcs {A Z {} rise} delay $rows
    set path [file join $::replay_test::folder $name GtKttTtVt weft__GtKttTtVt.lib]
    weft::lib::clear
    uplevel #0 [list source $::replay_test::library]
    weft::liberty::write_library -ccs $path GtKttTtVt $cache
    weft::lib::clear
    set items [weft::replay::output_arcs $path GtKttTtVt -library $::replay_test::library \
        -folder [file join $::replay_test::folder $name runs]]
    return [lmap item $items {expr {[dict get $item verdict] eq "fail" ? "[dict get $item arc] [dict get $item edge] [dict get $item quantity] [dict get $item point]" : [continue]}}]
}

tcltest::test replay-32 {an A to Z rise delay 2.2 ps long at the first load fails, and only that item} -body {
    ::replay_test::planted_output planted_long 0.0022
} -result {{A->Z when '' rise delay grid}}

tcltest::test replay-33 {an A to Z rise delay 1.8 ps short at the first load passes} -body {
    ::replay_test::planted_output planted_short -0.0018
} -result {}

tcltest::test replay-35 {a Liberty file named for another library than the description's fails naming the file it expects} -body {
    set path [file join $replay_test::folder other_name GtKttTtVt kit__GtKttTtVt.lib]
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel [replay_test::text]
    close $channel
    replay_test::replay $path
} -returnCodes error -match glob -result {*/other_name/GtKttTtVt/kit__GtKttTtVt.lib is not the file weft__GtKttTtVt.lib that the description */swtri.tcl writes}
