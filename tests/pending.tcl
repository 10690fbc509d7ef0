#!/usr/bin/env tclsh
# Pending list: print it and hold it to its rules

set root [file dirname [file dirname [file normalize [info script]]]]
if {$argc > 1} {
    puts stderr "usage: tclsh tests/pending.tcl ?ROOT?"
    exit 2
}
if {$argc == 1} {
    set root [file normalize [lindex $argv 0]]
}
set path [file join $root signoff pending]
set configurations [lmap file [glob -nocomplain -directory [file join $root signoff] *.toml] {
    expr {[string match *.limits.toml $file] ? [continue] : [file rootname [file tail $file]]}
}]

# Whether an accuracy figure stands behind a row
proc accuracy {name check item} {
    switch -- $check {
        arcs {
            return [expr {![regexp {/(capacitance|leakage|energy)(/|$)} $item] || [regexp {delay|slew} $item]}]
        }
        reference {
            return 1
        }
        spec {
            return [expr {$item eq "" || [regexp {_(delay|slew)$|\*} $item]}]
        }
    }
    return 0
}

# Whether a row on an accuracy figure is the sign-off command's own fault,
# with a check of the project's standing in: its reason starts with tool:
# and names a stand-in script that the flow runs
proc stand_in {reason root} {
    if {![string match "tool:*" $reason] || ![regexp {stand-in: (tests/[A-Za-z0-9_./-]+\.tcl)} $reason -> script]} {
        return ""
    }
    set flow [file join $root tests flow.sh]
    if {![file readable [file join $root $script]] || ![file readable $flow]} {
        return "$script is not in the project"
    }
    set channel [open $flow]
    set text [read $channel]
    close $channel
    if {![regexp -line "^step \\S+ tclsh [string map {. \\.} $script]( |$)" $text]} {
        return "$script is not a step of tests/flow.sh"
    }
    return ok
}

# Whether a row's name, which may hold *, covers a configuration or one of its variants
proc ours {name configurations} {
    foreach configuration $configurations {
        if {[string match $name $configuration] || [string match $configuration-* $name]} {
            return 1
        }
    }
    return 0
}

if {[llength $configurations] == 0} {
    puts "pending: no sign-off configuration in [file join $root signoff]"
    exit 1
}
if {![file readable $path]} {
    puts "pending: no $path"
    exit 1
}
set channel [open $path]
set lines [split [read $channel] \n]
close $channel

set problems {}
set rows {}
puts "signoff/pending:"
foreach line $lines {
    if {[string trim $line] eq "" || [string match #* [string trimleft $line]]} {
        continue
    }
    puts "  $line"
    set key [lindex [regexp -inline {^\S+} $line] 0]
    set reason [string trim [string range $line [string length $key] end]]
    if {![regexp {^([A-Za-z0-9_*-]+):([A-Za-z0-9_]+)(?::(\S+))?$} $key -> name check item]} {
        lappend problems "[string trim $line]: a row starts with NAME:CHECK or NAME:CHECK:ITEM"
        continue
    }
    if {[llength [regexp -all -inline {\S+} $reason]] < 3} {
        lappend problems "$key: the reason needs three words or more"
    }
    lappend rows [list $name $check $item $key $reason]
}
puts "[llength $rows] rows"

# Whether a row on the arcs run of a cell stands beside the row that
# leaves that cell out of the corner's library, under a name that covers
# the run row's: the run has no Liberty cell to simulate, and no figure
# stands behind it
proc left_out_run {name check item rows} {
    if {$check ne "arcs" || ![regexp {^([A-Za-z0-9_]+)/([A-Za-z0-9]+)/run$} $item -> cell corner]} {
        return 0
    }
    foreach row $rows {
        lassign $row other other_check other_item
        if {[string match $other $name] && $other_check eq "liberty" && $other_item eq "$cell/$corner/present"} {
            return 1
        }
    }
    return 0
}

foreach row $rows {
    lassign $row name check item key reason
    if {[ours $name $configurations] && [accuracy $name $check $item] && ![left_out_run $name $check $item $rows]} {
        set stand_in [stand_in $reason $root]
        if {$stand_in eq ""} {
            lappend problems "$key: an accuracy figure can't stand on the pending list, unless the sign-off command is at fault (tool:) and a stand-in check of the flow is named"
        } elseif {$stand_in ne "ok"} {
            lappend problems "$key: $stand_in"
        }
    }
}

# Every written library has its list of left-out cells
foreach library [lsort [glob -nocomplain [file join $root build liberty * *.lib]]] {
    if {![file exists [file join [file dirname $library] left_out.txt]]} {
        lappend problems "$library has no left_out.txt beside it"
    }
}

# Every cell left out of a written library stands on the list by name
foreach list [lsort [glob -nocomplain [file join $root build liberty * left_out.txt]]] {
    set folder [file tail [file dirname $list]]
    set channel [open $list]
    set text [read $channel]
    close $channel
    foreach line [split $text \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^([A-Za-z0-9_]+)/([A-Za-z0-9]+): (\S.*)$} $line -> cell corner problem] || $corner ne $folder} {
            lappend problems "$list: cannot read '$line'"
            continue
        }
        set found 0
        foreach row $rows {
            lassign $row name check item
            if {[ours $name $configurations] && $check eq "liberty" && $item eq "$cell/$corner/present"} {
                set found 1
            }
        }
        if {$found} {
            puts "left out $cell at $corner, on the list: $problem"
        } else {
            lappend problems "$cell is left out of the library at $corner ($problem) but has no pending row NAME:liberty:$cell/$corner/present"
        }
    }
}

foreach problem $problems {
    puts "pending: $problem"
}
exit [expr {[llength $problems] > 0}]
