#!/usr/bin/env tclsh
# Second simulation of a proof net's stage delays at one CI corner

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require weft

# Line of one edge's delays in ps and shares of the allowance
proc edge_line {net corner edge numbers} {
    dict with numbers {}
    return [format "stage_check: %s %s, %s input, %s: second simulation %.2f ps, bench reference %.2f ps (%.3f), OpenSTA ccs_ceff %.2f ps (%.3f)" \
        $net $corner [weft::stage::edge_word $edge] $pin [expr {$second * 1e12}] [expr {$reference * 1e12}] $reference_share \
        [expr {$ccs_ceff * 1e12}] $ccs_ceff_share]
}

proc main {root argv} {
    if {[llength $argv] > 3} {
        puts "usage: stage_check.tcl ?CORNER? ?NET? ?FOLDER?"
        return 2
    }
    lassign $argv corner net folder
    if {$corner eq ""} {
        set corner GtKttTtVt
    }
    if {$net eq ""} {
        set net logic_short
    }
    if {$folder eq ""} {
        set folder [file join $root build signoff weft spec $net $corner]
    }
    set folder [file normalize $folder]
    set run [file join $root build stage_check $net $corner]
    puts "stage_check: $net $corner: second simulation of both input edges on $folder, ngspice in $run"

    # Print each edge's numbers, also when a share fails
    if {[catch {weft::stage::check $folder $corner $net $run} result options]} {
        set code [dict get $options -errorcode]
        if {[lrange $code 0 1] eq {WEFT STAGE}} {
            dict for {edge numbers} [lindex $code 2] {
                puts [edge_line $net $corner $edge $numbers]
            }
        }
        foreach line [split $result \n] {
            puts "stage_check: FAIL: $line"
        }
        return 1
    }
    dict for {edge numbers} $result {
        puts [edge_line $net $corner $edge $numbers]
    }
    puts "stage_check: $net $corner: both stage delays within the allowance of the second simulation"
    return 0
}

exit [main $root $argv]
