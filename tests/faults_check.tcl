#!/usr/bin/env tclsh
# Patches of the planted faults against the tree

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require weft

proc main {root argv} {
    if {[llength $argv] > 1} {
        puts "usage: faults_check.tcl ?CONFIG?"
        return 2
    }
    set config [expr {[llength $argv] == 1 ? [lindex $argv 0] : [file join $root signoff weft.toml]}]

    # Check every fault, and print each result or every failure
    if {[catch {weft::faults::check $root $config} results]} {
        foreach line [split $results \n] {
            puts "faults_check: FAIL: $line"
        }
        return 1
    }
    foreach line $results {
        puts "faults_check: $line"
    }
    return 0
}

exit [main $root $argv]
