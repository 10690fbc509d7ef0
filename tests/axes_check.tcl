#!/usr/bin/env tclsh
# Load axes against the glue nets' pi models at each CI corner

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require weft

# Check every glue net of a corner against its driver's load axes
proc check_corner {root corner} {
    set liberty [file join $root build liberty $corner weft__$corner.lib]
    if {![file readable $liberty]} {
        error "no Liberty $liberty (make libs)"
    }
    set library [weft::libread::read $liberty]
    set networks [weft::net::glue_networks $root $corner [file join $root build nets]]
    set cells [weft::spef::instance_cells [file join $root nets glue.v]]
    set lines {}
    set failures {}
    foreach item [weft::bench::axes $library $networks $cells] {
        dict with item {
            set text [format "%s %s: %s %s->%s %s, C2 %.4f pF and total %.4f pF on the axis %.4g to %.4g pF" \
                $corner $net $cell $input $pin $edge $c2 $total $first $last]
        }
        if {![dict get $item inside]} {
            lappend failures $text
        } elseif {[dict get $item edge] eq "rise"} {
            lappend lines [format "%s, C2 %.2f times the first index" $text [expr {[dict get $item c2] / [dict get $item first]}]]
        }
    }
    return [list [lsort -unique $lines] $failures]
}

set corners [expr {[llength $argv] > 0 ? $argv : {GtKttTtVt GtKssThVl GtKhlTtVl GtKlhTtVl}}]
set failed 0
foreach corner $corners {
    if {[catch {check_corner $root $corner} result]} {
        puts "axes_check: FAIL: $corner: $result"
        set failed 1
        continue
    }
    lassign $result lines failures
    foreach line $lines {
        puts "axes_check: $line"
    }
    foreach line $failures {
        puts "axes_check: FAIL: $line"
        set failed 1
    }
}
puts [expr {$failed ? "axes_check: FAIL" : "axes_check: every glue net's C2 and total load lie inside its driver's load axes"}]
exit $failed
