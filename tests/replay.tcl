#!/usr/bin/env tclsh
# Replay of the three-state arcs of the written libraries

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require weft

# Replay each library, with the library description sourced at global
# level kept clear of the names used here
proc main {argv} {
    # Arcs to replay, then options before the Liberty files
    set argv [lassign $argv kind]
    set kinds {disable {weft::replay::disable_arcs "disable arc"} output {weft::replay::output_arcs "data or enable arc of a three-state output"}}
    if {![dict exists $kinds $kind]} {
        puts "replay: usage: replay.tcl disable|output ?-library FILE? ?-folder RUNS? LIBERTY..."
        return 2
    }
    lassign [dict get $kinds $kind] command what
    set options {}
    while {[string match -* [lindex $argv 0]]} {
        set argv [lassign $argv option value]
        if {$option ni {-library -folder} || $value eq ""} {
            puts "replay: usage: replay.tcl disable|output ?-library FILE? ?-folder RUNS? LIBERTY..."
            return 2
        }
        lappend options $option $value
    }
    if {[llength $argv] == 0} {
        puts "replay $kind: no Liberty file given"
        return 1
    }

    set items {}
    set failed 0
    foreach path $argv {
        # Take the corner from the file name
        if {![regexp {^[a-z][a-z0-9_]*__(.+)\.lib$} [file tail $path] -> corner]} {
            puts "replay $kind: $path: FAIL: the file name is not LIBRARY__CORNER.lib"
            incr failed
            continue
        }
        if {[catch {$command $path $corner {*}$options} found]} {
            puts "replay $kind: $path: FAIL: $found"
            incr failed
            continue
        }

        # Print every item of the library
        foreach item $found {
            puts "replay $kind: $corner: [weft::replay::line $item]"
            if {[dict get $item verdict] ne "pass"} {
                incr failed
            }
            lappend items [dict replace $item corner $corner]
        }
    }

    # Report the worst share, and fail on a miss, an error or nothing replayed
    if {[llength $items] == 0} {
        puts "replay: FAIL: no $what was replayed"
        return 1
    }
    set worst [weft::replay::worst $items]
    puts [format "replay $kind: %d items, worst %.2f of the allowance: %s %s" [llength $items] \
        [dict get $worst share] [dict get $worst corner] [weft::replay::line $worst]]
    if {$failed > 0} {
        puts "replay $kind: FAIL: $failed failures"
        return 1
    }
    puts "replay $kind: every item within the larger of [format %g [lindex $weft::replay::limit 0]] % and [format %g [expr {[lindex $weft::replay::limit 1] * 1000}]] ps"
    return 0
}

exit [main $argv]
