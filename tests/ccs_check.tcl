#!/usr/bin/env tclsh
# CCS groups of the written libraries against their NLDM tables and pins

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require weft

if {[llength $argv] == 0} {
    puts "ccs_check: no Liberty file given"
    exit 1
}
set failed 0
foreach path $argv {
    if {[catch {weft::ccs::check [weft::libread::read $path]} result]} {
        puts "ccs_check: $path: $result"
        incr failed
        continue
    }
    foreach problem [dict get $result problems] {
        puts "ccs_check: $path: $problem"
        incr failed
    }

    # Require CCS groups, since a library without them would pass unread
    if {[dict get $result vectors] == 0 || [dict get $result receivers] == 0} {
        puts "ccs_check: $path: [dict get $result vectors] current vectors and [dict get $result receivers] receiver pins"
        incr failed
        continue
    }
    puts [format "ccs_check: %s: %d vectors, worst charge %.2f %% of the load's, worst 50 %% crossing %.2f of its bound; %d receiver pins agree with their capacitances" \
        $path [dict get $result vectors] [expr {100 * [dict get $result worst_charge]}] \
        [dict get $result worst_crossing] [dict get $result receivers]]
}
exit [expr {$failed > 0}]
