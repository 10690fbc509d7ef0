#!/usr/bin/env tclsh
# Replay of the data and enable arcs of three-state outputs in the written libraries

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
            puts "z_replay: usage: z_replay.tcl ?-library FILE? ?-folder RUNS? LIBERTY..."
            return 2
        }
        lappend options $option $value
    }
    if {[llength $argv] == 0} {
        puts "z_replay: no Liberty file given"
        return 1
    }

    set items {}
    set failed 0
    foreach path $argv {
        # Take the corner from the file name
        if {![regexp {^weft__(.+)\.lib$} [file tail $path] -> corner]} {
            puts "z_replay: $path: FAIL: the file name is not weft__CORNER.lib"
            incr failed
            continue
        }
        if {[catch {weft::replay::output_arcs $path $corner {*}$options} found]} {
            puts "z_replay: $path: FAIL: $found"
            incr failed
            continue
        }

        # Print every item of the library
        foreach item $found {
            puts "z_replay: $corner: [weft::replay::line $item]"
            if {[dict get $item verdict] ne "pass"} {
                incr failed
            }
            lappend items [dict replace $item corner $corner]
        }
    }

    # Report the worst share, and fail on a miss, an error or nothing replayed
    if {[llength $items] == 0} {
        puts "z_replay: FAIL: no data or enable arc of a three-state output was replayed"
        return 1
    }
    set worst [weft::replay::worst $items]
    puts [format "z_replay: %d items, worst %.2f of the allowance: %s %s" [llength $items] \
        [dict get $worst share] [dict get $worst corner] [weft::replay::line $worst]]
    if {$failed > 0} {
        puts "z_replay: FAIL: $failed failures"
        return 1
    }
    puts "z_replay: every item within the larger of [format %g [lindex $weft::replay::limit 0]] % and [format %g [expr {[lindex $weft::replay::limit 1] * 1000}]] ps"
    return 0
}

exit [main $argv]
