#!/usr/bin/env tclsh
# ABC's reading of the written libraries

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require weft

if {[llength $argv] == 0} {
    puts "abc_read: no Liberty file given"
    exit 1
}
set failed 0
foreach path $argv {
    if {[catch {weft::liberty::abc_check $path} result]} {
        puts "abc_read: $result"
        incr failed
    } else {
        lassign $result read three_state
        puts "abc_read: $path: ABC reads all $read cells and skips the $three_state three-state cells, which it can't map"
    }
}
exit [expr {$failed > 0}]
