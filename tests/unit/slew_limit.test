# Slews past the end of the slew axes, in OpenSTA on the committed NLDM sample
#
# A weft_inv_1 drives a second one through an RC line of four equal
# sections. The second one's input slew lies past the end of the slew axes,
# so the library must make OpenSTA report it as a max slew violation.

namespace eval ::slew_limit_test {
    variable folder [file join $::root build unit slew_limit]
    variable cases [file join $::root tests cases slew_limit]
    variable library [file join $::root liberty weft__GtKttTtVt.lib]
}
file delete -force $::slew_limit_test::folder
file mkdir $::slew_limit_test::folder

# Write the SPEF of slew_past.v with an RC line on n1: R in kohm and C in pF
# in equal sections, the last node at u2/A
proc ::slew_limit_test::spef {name resistance capacitance sections} {
    variable folder
    set path [file join $folder $name.spef]
    set lines {
        {*SPEF "IEEE 1481-1998"} {*DESIGN "slew_past"} {*DATE "0"} {*VENDOR "weft-drive"}
        {*PROGRAM "slew_limit.test"} {*VERSION "1"} {*DESIGN_FLOW "PIN_CAP NONE"} {*DIVIDER /}
        {*DELIMITER :} {*BUS_DELIMITER [ ]} {*T_UNIT 1 NS} {*C_UNIT 1 PF} {*R_UNIT 1 KOHM}
        {*L_UNIT 1 HENRY} {} {*PORTS} {in I} {out O} {}
    }
    set nodes [lmap i [lrange [lsearch -all [lrepeat $sections x] x] 1 end] {string cat n1: $i}]
    set nodes [concat u1:Y $nodes u2:A]
    lappend lines "*D_NET n1 [format %.6g $capacitance]" "*CONN" "*I u1:Y O" "*I u2:A I" "*CAP"
    set count 0
    foreach node [lrange $nodes 1 end] {
        lappend lines "[incr count] $node [format %.6g [expr {double($capacitance) / $sections}]]"
    }
    lappend lines "*RES"
    set count 0
    foreach from [lrange $nodes 0 end-1] to [lrange $nodes 1 end] {
        lappend lines "[incr count] $from $to [format %.6g [expr {double($resistance) / $sections}]]"
    }
    lappend lines "*END"
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}

# Slews and violating pins of an OpenSTA log of check.tcl
proc ::slew_limit_test::parse {text} {
    set result [dict create slews {} max_slew {} max_capacitance {}]
    set section ""
    set done -1
    set count 0
    foreach line [split $text \n] {
        if {[regexp {^(max slew|max capacitance)$} $line -> name]} {
            set section [string map {" " _} $name]
        } elseif {[regexp {^(\S+)\s+\S+\s+\S+\s+\S+ \(VIOLATED\)$} $line -> pin]} {
            if {$section eq ""} {
                error "violation line outside a section: $line"
            }
            dict lappend result $section $pin
        } elseif {[string match "weft: slew *" $line]} {
            if {![regexp {^weft: slew (\S+) (\S+) (\S+)$} $line -> pin rise fall]
                    || ![string is double -strict $rise] || ![string is double -strict $fall]} {
                error "garbled slew line: $line"
            }
            dict set result slews $pin [list $rise $fall]
            incr count
        } else {
            regexp {^weft: done (\d+)$} $line -> done
        }
    }
    weft::sta::lines_arrived "the slew_past log" $done $count
    return $result
}

# Run check.tcl on a library and a SPEF
proc ::slew_limit_test::run {name library spef} {
    variable folder
    variable cases
    set log [file join $folder $name.log]
    set text [weft::sta::run_script [file join $cases check.tcl] $log \
        [list WEFT_LIBERTY $library WEFT_VERILOG [file join $cases slew_past.v] WEFT_SPEF $spef]]
    return [parse $text]
}

# The library's max_capacitance of weft_inv_1's Y, its A's capacitance and
# the end of the slew axes of its tables
proc ::slew_limit_test::facts {library} {
    set cell [weft::libread::group [weft::libread::read $library] cell weft_inv_1]
    set result [dict create]
    dict set result max_capacitance [weft::libread::attribute [weft::libread::group $cell pin Y] max_capacitance]
    dict set result capacitance [weft::libread::attribute [weft::libread::group $cell pin A] capacitance]
    set ends {}
    foreach timing [weft::libread::groups [weft::libread::group $cell pin Y] timing] {
        foreach table [dict get $timing groups] {
            if {[weft::libread::has $table index_1]} {
                lappend ends [lindex [dict get [weft::libread::table $table] index_1] end]
            }
        }
    }
    if {[llength $ends] == 0} {
        error "weft_inv_1 in $library has no timing table"
    }
    dict set result slew_end [tcl::mathfunc::max {*}$ends]
    return $result
}

# What a case must show: u2/A's slew past the axes' end and reported
proc ::slew_limit_test::judge {result facts} {
    set slew [tcl::mathfunc::max {*}[dict get $result slews u2/A]]
    set end [dict get $facts slew_end]
    return [list [expr {$slew > $end}] [expr {"u2/A" in [dict get $result max_slew]}]]
}

tcltest::test slew_limit-1 {100 ohm and 450 fF after weft_inv_1: u2/A's slew past the axes is a violation} -body {
    set spef [::slew_limit_test::spef line_450f 0.1 0.45 4]
    set result [::slew_limit_test::run line_450f $::slew_limit_test::library $spef]
    set facts [::slew_limit_test::facts $::slew_limit_test::library]
    puts "  u2/A slews [dict get $result slews u2/A] ns, axes end [dict get $facts slew_end] ns, max slew violations: [dict get $result max_slew]"
    ::slew_limit_test::judge $result $facts
} -result {1 1}

tcltest::test slew_limit-2 {a line within weft_inv_1's max_capacitance through 10 kohm: u2/A's slew past the axes is a violation} -body {
    set library $::slew_limit_test::library
    set facts [::slew_limit_test::facts $library]
    set wire [expr {0.9 * [dict get $facts max_capacitance] - [dict get $facts capacitance]}]
    set spef [::slew_limit_test::spef line_inside 10.0 $wire 4]
    set result [::slew_limit_test::run line_inside $library $spef]
    puts "  wire [format %.4f $wire] pF, u2/A slews [dict get $result slews u2/A] ns, max slew violations: [dict get $result max_slew], max capacitance violations: [dict get $result max_capacitance]"
    list {*}[::slew_limit_test::judge $result $facts] [expr {"u1/Y" ni [dict get $result max_capacitance]}]
} -result {1 1 1}

tcltest::test slew_limit-3 {a log whose slew line is garbled fails} -body {
    ::slew_limit_test::parse "weft: slew u2/A 6.0 fast\nweft: done 1\n"
} -returnCodes error -match glob -result {garbled slew line: *}

tcltest::test slew_limit-4 {a log cut before its done line fails} -body {
    ::slew_limit_test::parse "weft: slew u2/A 6.0 2.5\n"
} -returnCodes error -match glob -result {*holds no done line*}

tcltest::test slew_limit-5 {violations are taken by section} -body {
    set text [join {
        "max slew" "" "Pin Limit Slew Slack" "u2/A 3.00 6.02 -3.02 (VIOLATED)" ""
        "max capacitance" "" "Pin Limit Cap Slack" "u1/Y 0.20 0.45 -0.25 (VIOLATED)" ""
        "weft: slew u2/A 6.02 2.5" "weft: done 1"
    } \n]
    set result [::slew_limit_test::parse $text]
    list [dict get $result max_slew] [dict get $result max_capacitance] [dict get $result slews]
} -result {u2/A u1/Y {u2/A {6.02 2.5}}}
