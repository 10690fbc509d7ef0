#!/usr/bin/env tclsh
# Pending list: print it and hold it to its rules

set root [file dirname [file dirname [file normalize [info script]]]]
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
            return [expr {$item eq "" || [regexp {_(sta|receiver|pi)_delay|path_delay|\*} $item]}]
        }
    }
    return 0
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
    lassign [split $key :] name check
    set item [join [lrange [split $key :] 2 end] :]
    if {[llength [regexp -all -inline {\S+} $reason]] < 3} {
        lappend problems "$key: the reason needs three words or more"
    }
    set ours 0
    foreach configuration $configurations {
        if {[string match $name $configuration]} {
            set ours 1
        }
    }
    if {$ours && [accuracy $name $check $item]} {
        lappend problems "$key: an accuracy figure can't stand on the pending list"
    }
    lappend rows $key
}
puts "[llength $rows] rows"

# Every cell left out of a written library stands on the list by name
foreach list [glob -nocomplain [file join $root build liberty * left_out.txt]] {
    set channel [open $list]
    foreach line [split [read $channel] \n] {
        if {![regexp {^(\S+)/(\S+): (.*)$} $line -> cell corner problem]} {
            if {[string trim $line] ne ""} {
                lappend problems "$list: cannot read '$line'"
            }
            continue
        }
        set found 0
        foreach key $rows {
            lassign [split $key :] name check
            set item [join [lrange [split $key :] 2 end] :]
            if {$check eq "liberty" && [string match $item $cell/$corner/present]} {
                set found 1
            }
        }
        if {!$found} {
            lappend problems "$cell is left out of the library at $corner ($problem) but has no pending row NAME:liberty:$cell/$corner/present"
        }
    }
    close $channel
}

foreach problem $problems {
    puts "pending: $problem"
}
exit [expr {[llength $problems] > 0}]
