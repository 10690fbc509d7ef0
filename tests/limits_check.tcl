#!/usr/bin/env tclsh
# Slew and load limits of the written libraries

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require weft

if {[llength $argv] == 0} {
    puts "limits_check: no Liberty file given"
    exit 1
}
set failed 0
foreach path $argv {
    if {[catch {weft::liberty::check_limits [weft::libread::read $path]} result]} {
        puts "limits_check: FAIL: $path: $result"
        incr failed
        continue
    }
    foreach problem [dict get $result problems] {
        puts "limits_check: FAIL: $path: $problem"
        incr failed
    }
    puts [format "limits_check: %s: %d inputs limited to the slew axes, %d outputs reach at most %.4f of the %s ns slew limit at max_capacitance" \
        $path [dict get $result inputs] [dict get $result outputs] [dict get $result worst] [dict get $result limit]]
}
puts [expr {$failed ? "limits_check: FAIL" : "limits_check: every library keeps its slews inside its slew axes"}]
exit [expr {$failed > 0}]
