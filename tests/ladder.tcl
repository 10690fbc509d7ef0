#!/usr/bin/env tclsh
# Net proof on the ladder net

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require weft

set corners [expr {[llength $argv] > 0 ? $argv : {GtKttTtVt GtKssThVl GtKhlTtVl GtKlhTtVl}}]
set case [file join $root tests cases nets ladder]
set folder [file join $root build nets ladder]
set out_load 5e-15
set net [weft::proof::net_case wire -spef [file join $case ladder.spef] -spice [file join $case ladder.spice] \
    -subckt ladder_wire -out_load $out_load -slew 1e-10]
set failures {}

# Error of a figure against the reference, in % and ps, with its share of the allowance
proc miss {value reference percent} {
    set error [expr {$value - $reference}]
    set allowance [expr {max(abs($reference) * $percent / 100.0, 2e-12)}]
    return [list [expr {100.0 * $error / $reference}] [expr {$error * 1e12}] [expr {abs($error) / $allowance}]]
}

# Table row: a figure, its reference, and each model with its error
proc row {figure reference models} {
    set text [format "  %-22s %9.2f" $figure [expr {$reference * 1e12}]]
    foreach {value bound} $models {
        if {$value eq ""} {
            append text [format " %9s %-26s" - ""]
            continue
        }
        lassign [miss $value $reference [lindex $bound 0]] percent picoseconds share
        set verdict [expr {[lindex $bound 1] ? ($share > 1 ? "FAIL" : "ok") : "shown"}]
        append text [format " %9.2f %+7.2f %% %+7.2f ps %-5s" [expr {$value * 1e12}] $percent $picoseconds $verdict]
    }
    return $text
}

foreach corner $corners {
    set liberty [file join $root build liberty $corner weft__$corner.lib]
    puts "ladder $corner: reference and receiver playback runs in [file join $folder $corner]"
    if {[catch {weft::proof::prove $net $corner $folder $liberty} proof]} {
        puts "ladder $corner: FAIL: $proof"
        lappend failures "$corner reference and playback"
        continue
    }

    # Time the net with OpenSTA under prima on the corner's CCS Liberty
    puts "ladder $corner: OpenSTA prima on $liberty"
    set log [file join $folder $corner sta.log]
    if {[catch {weft::sta::time_net -liberty $liberty -verilog [file join $case ladder.v] -top ladder \
            -spef [file join $case ladder.spef] -input in -slew [expr {[dict get $net slew] * 1e9}] \
            -loads [list out [expr {$out_load * 1e12}]] -calculator prima -log $log} sta]} {
        puts "ladder $corner: FAIL: OpenSTA: $sta"
        lappend failures "$corner OpenSTA"
        set sta ""
    }

    # Print each input edge against the reference run
    foreach edge {rise fall} {
        set result [dict get $proof $edge]
        set pin [dict get $result pin_edge]
        set reference [dict get $result reference]
        set playback [dict get $result playback]
        set receiver [dict get $result receiver]
        set sta_delay ""
        set sta_slew ""
        set sta_out ""
        if {$sta ne ""} {
            set sta_delay [expr {[dict get $sta arrival u2/A $pin] * 1e-9}]
            set sta_slew [expr {[dict get $sta slew u2/A $pin] * 1e-9}]
            set sta_out [expr {[dict get $sta arrival out $edge] * 1e-9}]
        }
        puts [format "ladder %s, %s input, u2/A %s: C1 %.4f fF and C2 %.4f fF at a slew of %.4f ns" $corner \
            [dict get {rise rising fall falling} $edge] $pin [expr {[dict get $receiver c1] * 1e15}] \
            [expr {[dict get $receiver c2] * 1e15}] [expr {[dict get $receiver slew] * 1e9}]]
        puts [format "  %-22s %9s %9s %-26s %9s %-26s" figure reference OpenSTA "  error" playback "  error"]
        set rows [list \
            [list "delay in to u2/A (ps)" [dict get $reference delay] [list $sta_delay {5 1} [dict get $playback delay] {5 1}]] \
            [list "slew at u2/A (ps)" [dict get $reference transition] [list $sta_slew {5 0} [dict get $playback transition] {5 1}]] \
            [list "delay in to out (ps)" [dict get $reference out_delay] [list $sta_out {5 1} "" {}]]]
        foreach item $rows {
            lassign $item figure value models
            set text [row $figure $value $models]
            puts $text
            if {[string match "*FAIL*" $text]} {
                lappend failures "$corner $edge $figure"
            }
        }
    }
}

if {[llength $failures] > 0} {
    puts "ladder: [llength $failures] failures: [join $failures {; }]"
    exit 1
}
puts "ladder: every figure within its allowance at [join $corners {, }]"
