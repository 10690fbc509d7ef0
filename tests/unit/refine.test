# Grid refinement on synthetic surfaces

namespace eval ::refine_test {
    variable slews {0.01 0.05 0.2}
    variable loads {0.001 0.004 0.012}
}

# Simulate a synthetic surface
#
# Delay is a + b*s + c*l + p*s^2 + q*l^2 in ns, plus an extra expression in
# s and l, and transition and energy are bilinear, so only the delay terms
# and the marks can miss. A mark {quantity slew load factor} multiplies a
# quantity at one slew, one load or one point, where * stands for any value.
proc ::refine_test::surface {settings slew load known} {
    set settings [dict merge {a 0.2 b 0.5 c 5.0 p 0 q 0 extra 0 marks {}} $settings]
    dict with settings {}
    set s [expr {double($slew)}]
    set l [expr {double($load)}]
    set values [dict create \
        delay [expr {$a + $b * $s + $c * $l + $p * $s * $s + $q * $l * $l + [expr $extra]}] \
        transition [expr {0.05 + 0.3 * $s + 1.5 * $l + 0.7 * $s * $l}] \
        energy [expr {0.01 + 0.001 * $s + $l}] \
        after 1e-9]
    foreach mark $marks {
        lassign $mark quantity at_slew at_load factor
        if {($at_slew eq "*" || abs($at_slew - $s) < 1e-12) && ($at_load eq "*" || abs($at_load - $l) < 1e-12)} {
            dict set values $quantity [expr {[dict get $values $quantity] * $factor}]
        }
    }
    return $values
}

# Refine a surface and report the result
proc ::refine_test::refine {settings {slews ""} {loads ""}} {
    if {$slews eq ""} {
        set slews $::refine_test::slews
    }
    if {$loads eq ""} {
        set loads $::refine_test::loads
    }
    set result [weft::char::refine [list ::refine_test::surface $settings] $slews $loads]
    puts [format "  refine: %d x %d points, %d runs, worst %.4f, %s" [llength [dict get $result index_1]] \
        [llength [dict get $result index_2]] [dict get $result runs] [dict get $result worst] [dict get $result status]]
    return $result
}

# Slew curvature that puts the worst first-pass centre at a share of the target
#
# The worst centre is at slew 0.125 (interval 0.05 to 0.2) and load 0.0025,
# where the delay is least. A quadratic term misses linear interpolation at a
# midpoint by p*h^2/4, against 2.5 % of the delay there or 1 ps.
proc ::refine_test::curvature {ratio {a 0.2} {b 0.5} {c 5.0}} {
    set h 0.15
    set s 0.125
    set l 0.0025
    set rest [expr {$a + $b * $s + $c * $l}]
    set p [expr {$ratio * 0.025 * $rest / ($h * $h / 4 - $ratio * 0.025 * $s * $s)}]
    if {0.025 * ($rest + $p * $s * $s) >= 0.001} {
        return $p
    }
    return [expr {$ratio * 0.001 / ($h * $h / 4)}]
}

# Centre of a status line, checked to be a centre beyond the limit
proc ::refine_test::named_centre {result} {
    if {![regexp {at slew (\S+) ns, load (\S+) pF} [dict get $result status] -> slew load]} {
        return "status names no point: [dict get $result status]"
    }
    foreach centre [dict get $result centres] {
        if {[dict get $centre slew] == $slew && [dict get $centre load] == $load} {
            return [list $slew $load [format %.3f [dict get $centre limit]]]
        }
    }
    return "no centre at slew $slew, load $load"
}

# Target of 2.5 %, just past it on both sides
tcltest::test refine-1 {a centre 1 % over the 2.5 % target splits its slew interval and then meets it} -body {
    set result [refine_test::refine [dict create p [refine_test::curvature 1.01]]]
    list [dict get $result index_1] [dict get $result index_2] [expr {[dict get $result worst] < 1}] [dict get $result status]
} -result {{0.01 0.05 0.125 0.2} {0.001 0.004 0.012} 1 ok}

tcltest::test refine-2 {a centre 1 % inside the 2.5 % target is not split} -body {
    set result [refine_test::refine [dict create p [refine_test::curvature 0.99]]]
    list [dict get $result index_1] [dict get $result index_2] [format %.4f [dict get $result worst]] \
        [dict get $result runs] [dict get $result status]
} -result {{0.01 0.05 0.2} {0.001 0.004 0.012} 0.9900 13 ok}

# Floor of 1 ps on a surface of about 15 ps, just past it on both sides
tcltest::test refine-3 {a centre 1 % over the 1 ps floor splits and then meets it} -body {
    set result [refine_test::refine [dict create a 0.01 b 0.02 c 0.5 p [refine_test::curvature 1.01 0.01 0.02 0.5]]]
    list [dict get $result index_1] [dict get $result index_2] [expr {[dict get $result worst] < 1}] [dict get $result status]
} -result {{0.01 0.05 0.125 0.2} {0.001 0.004 0.012} 1 ok}

tcltest::test refine-4 {a centre 1 % inside the 1 ps floor is not split} -body {
    set result [refine_test::refine [dict create a 0.01 b 0.02 c 0.5 p [refine_test::curvature 0.99 0.01 0.02 0.5]]]
    list [dict get $result index_1] [format %.4f [dict get $result worst]] [dict get $result status]
} -result {{0.01 0.05 0.2} 0.9900 ok}

# Axis choice from the edge midpoints
tcltest::test refine-5 {a surface curved only in slew splits only the slew axis} -body {
    set result [refine_test::refine [dict create p 20.0]]
    list [expr {[llength [dict get $result index_1]] > 4}] [dict get $result index_2] \
        [expr {[dict get $result worst] <= 1}] [dict get $result status]
} -result {1 {0.001 0.004 0.012} 1 ok}

tcltest::test refine-6 {a surface curved only in load splits only the load axis} -body {
    set result [refine_test::refine [dict create q 20000.0]]
    list [dict get $result index_1] [expr {[llength [dict get $result index_2]] > 4}] \
        [expr {[dict get $result worst] <= 1}] [dict get $result status]
} -result {{0.01 0.05 0.2} 1 1 ok}

# Axis of evenly spaced values
proc ::refine_test::even_axis {count first step} {
    set axis {}
    for {set i 0} {$i < $count} {incr i} {
        lappend axis [format %.6g [expr {$first + $step * $i}]]
    }
    return $axis
}

# Axis limit: a spike on the grid slew 0.03 that every split keeps
#
# The centres either side of the spiked slew miss by half the spike, however
# narrow the intervals get. From 17 slews the axis grows by 2 a pass, so it
# reaches 23 with room for one point and two intervals to split. Few halvings
# keep the rounded midpoints exact.
tcltest::test refine-7 {a 6 % centre error that no split removes fills the slew axis to 24 and fails naming the point} -body {
    set result [refine_test::refine [dict create b 0 c 5.0 marks {{delay 0.03 * 1.12}}] [refine_test::even_axis 17 0.01 0.02]]
    set slews [dict get $result index_1]
    set at [lsearch -real $slews 0.03]
    lassign [refine_test::named_centre $result] slew load limit
    list [llength $slews] [llength [dict get $result index_2]] \
        [string match "a centre misses interpolation by * (6 %) at slew * ns, load * pF, with 24 and 3 points" [dict get $result status]] \
        [expr {$slew in [list [weft::interp::midpoint [lindex $slews $at-1] 0.03] [weft::interp::midpoint 0.03 [lindex $slews $at+1]]]}] \
        [expr {$load in {0.0025 0.008}}] $limit
} -result {24 3 1 1 1 1.200}

tcltest::test refine-8 {a 4.9 % centre error at the axis limit gives status ok} -body {
    set result [refine_test::refine [dict create b 0 c 5.0 marks {{delay 0.03 * 1.098}}] [refine_test::even_axis 17 0.01 0.02]]
    list [llength [dict get $result index_1]] [llength [dict get $result index_2]] \
        [format %.3f [dict get $result worst]] [dict get $result status]
} -result {24 3 1.960 ok}

tcltest::test refine-9 {spikes on a grid slew and a grid load fill both axes to 24 and no further} -body {
    set result [refine_test::refine [dict create marks {{delay 0.03 * 1.12} {delay * 0.004 1.12}}] \
        [refine_test::even_axis 17 0.01 0.02] [refine_test::even_axis 17 0.001 0.003]]
    list [llength [dict get $result index_1]] [llength [dict get $result index_2]] \
        [llength [lsort -unique -real [dict get $result index_1]]] [llength [lsort -unique -real [dict get $result index_2]]] \
        [string match "a centre misses*with 24 and 24 points" [dict get $result status]]
} -result {24 24 24 24 1}

# Slew axis with room for one split of two, on a full load axis
#
# A dip at a centre alone leaves every edge midpoint on the surface, so either
# axis may take the split, and only the slew axis has room.
tcltest::test refine-10 {with room for one split, the worse of two failing intervals is split, worse first} -body {
    set slews [refine_test::even_axis 23 0.01 0.02]
    set worse [weft::interp::midpoint [lindex $slews 2] [lindex $slews 3]]
    set other [weft::interp::midpoint [lindex $slews 15] [lindex $slews 16]]
    set result [refine_test::refine [dict create marks [list [list delay $worse 0.002 [expr {1 / 1.04}]] \
        [list delay $other 0.002 [expr {1 / 1.03}]]]] $slews [refine_test::even_axis 24 0.001 0.002]]
    list [llength [dict get $result index_1]] [expr {$worse in [dict get $result index_1]}] \
        [expr {$other in [dict get $result index_1]}] [format %.3f [dict get $result worst]] [dict get $result status]
} -result {24 1 0 1.200 ok}

tcltest::test refine-11 {with room for one split, the worse of two failing intervals is split, worse last} -body {
    set slews [refine_test::even_axis 23 0.01 0.02]
    set other [weft::interp::midpoint [lindex $slews 2] [lindex $slews 3]]
    set worse [weft::interp::midpoint [lindex $slews 15] [lindex $slews 16]]
    set result [refine_test::refine [dict create marks [list [list delay $other 0.002 [expr {1 / 1.03}]] \
        [list delay $worse 0.002 [expr {1 / 1.04}]]]] $slews [refine_test::even_axis 24 0.001 0.002]]
    list [llength [dict get $result index_1]] [expr {$worse in [dict get $result index_1]}] \
        [expr {$other in [dict get $result index_1]}] [format %.3f [dict get $result worst]] [dict get $result status]
} -result {24 1 0 1.200 ok}

# Worst centre on full axes, where nothing can be split
proc ::refine_test::full_axis {{first 0.01} {step 0.02}} {
    return [refine_test::even_axis 24 $first $step]
}

tcltest::test refine-12 {the worst of two centres beyond the limit is named when it comes first} -body {
    set slews [refine_test::full_axis]
    set worse [weft::interp::midpoint [lindex $slews 1] [lindex $slews 2]]
    set other [weft::interp::midpoint [lindex $slews 20] [lindex $slews 21]]
    set result [refine_test::refine [dict create marks [list [list delay $worse 0.002 [expr {1 / 1.08}]] \
        [list delay $other 0.002 [expr {1 / 1.06}]]]] $slews [refine_test::full_axis 0.001 0.002]]
    list [expr {[lindex [refine_test::named_centre $result] 0] == $worse}] [lindex [refine_test::named_centre $result] 2] \
        [format %.3f [dict get $result worst]] [llength [dict get $result index_2]]
} -result {1 1.600 3.200 24}

tcltest::test refine-13 {the worst of two centres beyond the limit is named when it comes last} -body {
    set slews [refine_test::full_axis]
    set other [weft::interp::midpoint [lindex $slews 1] [lindex $slews 2]]
    set worse [weft::interp::midpoint [lindex $slews 20] [lindex $slews 21]]
    set result [refine_test::refine [dict create marks [list [list delay $other 0.002 [expr {1 / 1.06}]] \
        [list delay $worse 0.002 [expr {1 / 1.08}]]]] $slews [refine_test::full_axis 0.001 0.002]]
    list [expr {[lindex [refine_test::named_centre $result] 0] == $worse}] [lindex [refine_test::named_centre $result] 2] \
        [format %.3f [dict get $result worst]] [llength [dict get $result index_2]]
} -result {1 1.600 3.200 24}

# Worst quantity at one centre, in both orders
proc ::refine_test::centre_quantity {delay transition} {
    set slews [refine_test::full_axis]
    set centre [weft::interp::midpoint [lindex $slews 5] [lindex $slews 6]]
    set result [refine_test::refine [dict create marks [list [list delay $centre 0.002 [expr {1 / $delay}]] \
        [list transition $centre 0.002 [expr {1 / $transition}]]]] $slews [refine_test::full_axis 0.001 0.002]]
    foreach entry [dict get $result centres] {
        if {[dict get $entry slew] == $centre} {
            return [list [dict get $entry quantity] [format %.3f [dict get $entry target]] [format %.2f [dict get $entry percent]]]
        }
    }
    return "no centre at slew $centre"
}

tcltest::test refine-14 {a centre is judged by its worse quantity, delay worse} -body {
    refine_test::centre_quantity 1.08 1.06
} -result {delay 3.200 8.00}

tcltest::test refine-15 {a centre is judged by its worse quantity, transition worse} -body {
    refine_test::centre_quantity 1.06 1.08
} -result {transition 3.200 8.00}

# Intervals that six digits cannot split further
tcltest::test refine-16 {a spike between intervals too short to split stops short of 24 points and fails naming the point} -body {
    set result [refine_test::refine [dict create b 0 marks {{delay 0.03 * 1.12}}] {0.0299 0.03 0.0301}]
    set slews [dict get $result index_1]
    set narrowest [tcl::mathfunc::min {*}[lmap low [lrange $slews 0 end-1] high [lrange $slews 1 end] {expr {$high - $low}}]]
    list [expr {[llength $slews] < 24}] [expr {[llength [lsort -unique -real $slews]] == [llength $slews]}] \
        [expr {$narrowest < 5e-6}] \
        [string match "a centre misses interpolation by * (6 %) at slew * ns, load * pF, with * and 3 points" [dict get $result status]]
} -result {1 1 1 1}

# Axis choice from the worse of a cell's two edges, in both orders
#
# The curvature along one axis grows from zero at one edge of the failing
# cells, and a weaker curvature along the other axis, under half the target,
# would take the split if the curved edge were missed.
tcltest::test refine-17 {slew curvature only on the upper load edge of a cell splits only the slew axis} -body {
    set result [refine_test::refine [dict create q 100.0 extra {20.0 * $s * $s * max(0.0, $l - 0.004) / 0.008}]]
    list [expr {[llength [dict get $result index_1]] > 3}] [dict get $result index_2] [dict get $result status]
} -result {1 {0.001 0.004 0.012} ok}

tcltest::test refine-18 {slew curvature only on the lower load edge of a cell splits only the slew axis} -body {
    set result [refine_test::refine [dict create q 100.0 extra {20.0 * $s * $s * max(0.0, 0.004 - $l) / 0.003}]]
    list [expr {[llength [dict get $result index_1]] > 3}] [dict get $result index_2] [dict get $result status]
} -result {1 {0.001 0.004 0.012} ok}

tcltest::test refine-19 {load curvature only on the upper slew edge of a cell splits only the load axis} -body {
    set result [refine_test::refine [dict create p 0.5 extra {5000.0 * $l * $l * max(0.0, $s - 0.05) / 0.15}]]
    list [dict get $result index_1] [expr {[llength [dict get $result index_2]] > 3}] [dict get $result status]
} -result {{0.01 0.05 0.2} 1 ok}

tcltest::test refine-20 {load curvature only on the lower slew edge of a cell splits only the load axis} -body {
    set result [refine_test::refine [dict create p 0.5 extra {5000.0 * $l * $l * max(0.0, 0.05 - $s) / 0.04}]]
    list [dict get $result index_1] [expr {[llength [dict get $result index_2]] > 3}] [dict get $result status]
} -result {{0.01 0.05 0.2} 1 ok}
