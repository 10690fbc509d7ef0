#!/usr/bin/env tclsh
# Unit test runner

package require tcltest 2
set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
lappend auto_path [file join $root tcl]
package require weft

# Keep the runner's state out of reach of the test files, which run at
# global level
namespace eval ::runner {
    variable failed {}
    variable ran {}
}

# Note each failing test by name
rename tcltest::test tcltest::original_test
proc tcltest::test {name args} {
    lappend ::runner::ran $name
    set before $::tcltest::numTests(Failed)
    uplevel 1 [list tcltest::original_test $name {*}$args]
    if {$::tcltest::numTests(Failed) > $before} {
        lappend ::runner::failed $name
    }
}

proc ::runner::main {argv} {
    set here $::here
    # Options: another test folder (for the runner's own tests) and file names
    set folder $here
    set names {}
    for {set i 0} {$i < [llength $argv]} {incr i} {
        set word [lindex $argv $i]
        if {$word eq "-dir"} {
            set folder [file normalize [lindex $argv [incr i]]]
        } else {
            lappend names $word
        }
    }
    if {![file isdirectory $folder]} {
        puts "no test folder $folder"
        exit 1
    }
    set ::test_folder $folder
    tcltest::configure -verbose {start pass error skip} -testdir $folder

    # Listed misses: failing cases that stay in and do not fail the run
    set misses {}
    set problems {}
    set path [file join $folder misses.txt]
    if {[file readable $path]} {
        set channel [open $path]
        set number 0
        foreach line [split [read $channel] \n] {
            incr number
            if {[regexp {^\s*([^#\s]\S*)\s+(\S.*)$} $line -> name reason]} {
                dict set misses $name $reason
            } elseif {[regexp {^\s*[^#\s]} $line]} {
                lappend problems "misses.txt line $number is not a test name and a reason: $line"
            }
        }
        close $channel
    }

    set files [lsort [glob -nocomplain -directory $folder *.test]]
    if {[llength $names] > 0} {
        foreach name $names {
            if {![file exists [file join $folder $name.test]]} {
                lappend problems "no test file $name.test in $folder"
            }
        }
        set files [lmap file $files {expr {[file rootname [file tail $file]] in $names ? $file : [continue]}}]
    }
    if {[llength $files] == 0} {
        lappend problems "no test file in $folder"
    }
    foreach file $files {
        puts "== [file tail $file]"
        set before $tcltest::numTests(Total)
        # Turn an exit in a test file into an error, since it would end the run with its own status
        rename ::exit ::runner::exit
        proc ::exit {{status 0}} {
            error "the test file called exit $status"
        }
        set code [catch {uplevel #0 [list source $file]} message]
        rename ::exit {}
        rename ::runner::exit ::exit
        if {$code} {
            puts "error in [file tail $file]: $message"
            lappend ::runner::failed "[file tail $file] (file)"
        }
        set count [expr {$tcltest::numTests(Total) - $before}]
        puts "== [file tail $file]: $count tests"
        if {$count == 0} {
            lappend problems "[file tail $file] defines no test"
        }
    }

    set total $tcltest::numTests(Total)
    set passed $tcltest::numTests(Passed)
    set skipped $tcltest::numTests(Skipped)
    set listed [lmap name $::runner::failed {expr {[dict exists $misses $name] ? $name : [continue]}}]
    set unlisted [lmap name $::runner::failed {expr {[dict exists $misses $name] ? [continue] : $name}}]
    # Judge a miss of a file that did not run only when every file ran
    set stale {}
    foreach name [dict keys $misses] {
        if {$name ni $::runner::failed && ($name in $::runner::ran || [llength $names] == 0)} {
            lappend stale $name
        }
    }
    foreach name $listed {
        puts "listed miss: $name: [dict get $misses $name]"
    }
    foreach name $stale {
        lappend problems "listed miss $name now passes or is gone: take it out of misses.txt"
    }
    foreach name $unlisted {
        puts "failed: $name"
    }

    # A skipped test is not a pass, and every test must pass or be a listed miss
    if {$skipped > 0} {
        lappend problems "$skipped tests were skipped"
    }
    if {$passed + [llength $listed] != $total} {
        lappend problems "$total tests ran, but $passed passed and [llength $listed] are listed misses"
    }
    foreach problem $problems {
        puts "runner: $problem"
    }
    puts "[llength $listed] listed misses"
    set file_errors [llength [lsearch -all $unlisted "* (file)"]]
    puts "$passed passed, [expr {$total - $passed - [llength $listed] + $file_errors}] failed"
    return [expr {[llength $unlisted] + [llength $problems] > 0}]
}

exit [::runner::main $argv]
