#!/usr/bin/env tclsh
# Unit test runner

package require tcltest 2
set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
lappend auto_path [file join $root tcl]
package require weft

tcltest::configure -verbose {start pass error} -testdir $here

# Note each failing test by name
set failed {}
rename tcltest::test tcltest::original_test
proc tcltest::test {name args} {
    set before $::tcltest::numTests(Failed)
    uplevel 1 [list tcltest::original_test $name {*}$args]
    if {$::tcltest::numTests(Failed) > $before} {
        lappend ::failed $name
    }
}

# Listed misses: failing cases that stay in and do not fail the run
set misses {}
set path [file join $here misses.txt]
if {[file readable $path]} {
    set channel [open $path]
    foreach line [split [read $channel] \n] {
        if {[regexp {^\s*([^#\s]\S*)\s+(.*)$} $line -> name reason]} {
            dict set misses $name $reason
        }
    }
    close $channel
}

set files [lsort [glob -nocomplain -directory $here *.test]]
if {[llength $argv] > 0} {
    set files [lmap file $files {expr {[file rootname [file tail $file]] in $argv ? $file : [continue]}}]
}
foreach file $files {
    puts "== [file tail $file]"
    if {[catch {uplevel #0 [list source $file]} message]} {
        puts "error in [file tail $file]: $message"
        lappend failed "[file tail $file] (file)"
        incr tcltest::numTests(Failed)
    }
}

set passed $tcltest::numTests(Passed)
set listed [lmap name $failed {expr {[dict exists $misses $name] ? $name : [continue]}}]
set unlisted [lmap name $failed {expr {[dict exists $misses $name] ? [continue] : $name}}]
set stale [lmap name [dict keys $misses] {expr {$name in $failed ? [continue] : $name}}]
foreach name $listed {
    puts "listed miss: $name: [dict get $misses $name]"
}
foreach name $stale {
    puts "listed miss that now passes or is gone, remove it from misses.txt: $name"
}
foreach name $unlisted {
    puts "failed: $name"
}
puts "[llength $listed] listed misses"
puts "$passed passed, [llength $unlisted] failed"
exit [expr {[llength $unlisted] + [llength $stale] > 0}]
