#!/usr/bin/env tclsh
# Disable arc replay of the written libraries

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require weft

# Replay each library, with the library description sourced at global
# level kept clear of the names used here
proc main {argv} {
    # Options before the Liberty files
    set options {}
    while {[string match -* [lindex $argv 0]]} {
        set argv [lassign $argv option value]
        if {$option ni {-library -folder} || $value eq ""} {
            puts "disable_replay: usage: disable_replay.tcl ?-library FILE? ?-folder RUNS? LIBERTY..."
            return 2
        }
        lappend options $option $value
    }
    if {[llength $argv] == 0} {
        puts "disable_replay: no Liberty file given"
        return 1
    }

    set items {}
    set failed 0
    foreach path $argv {
        # Take the corner from the file name
        if {![regexp {^weft__(.+)\.lib$} [file tail $path] -> corner]} {
            puts "disable_replay: $path: FAIL: the file name is not weft__CORNER.lib"
            incr failed
            continue
        }
        if {[catch {weft::replay::disable_arcs $path $corner {*}$options} found]} {
            puts "disable_replay: $path: FAIL: $found"
            incr failed
            continue
        }

        # Print every item of the library
        foreach item $found {
            puts "disable_replay: $corner: [weft::replay::line $item]"
            if {[dict get $item verdict] ne "pass"} {
                incr failed
            }
            lappend items [dict replace $item corner $corner]
        }
    }

    # Report the worst share, and fail on a miss, an error or nothing replayed
    if {[llength $items] == 0} {
        puts "disable_replay: FAIL: no disable arc was replayed"
        return 1
    }
    set worst [weft::replay::worst $items]
    puts [format "disable_replay: %d items, worst %.2f of the allowance: %s %s" [llength $items] \
        [dict get $worst share] [dict get $worst corner] [weft::replay::line $worst]]
    if {$failed > 0} {
        puts "disable_replay: FAIL: $failed failures"
        return 1
    }
    puts "disable_replay: every item within the larger of [format %g [lindex $weft::replay::limit 0]] % and [format %g [expr {[lindex $weft::replay::limit 1] * 1000}]] ps"
    return 0
}

exit [main $argv]
