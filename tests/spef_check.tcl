#!/usr/bin/env tclsh
# OpenSTA's reading of the glue block's SPEF files at each CI corner

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require weft

# Text of a file
proc slurp {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Warning and error lines of an OpenSTA log
proc problems {text} {
    return [lmap line [split $text \n] {expr {[regexp -nocase {^\s*(warning|error)} $line] ? $line : [continue]}}]
}

# Run OpenSTA on a script with settings in its environment: exit status and log
proc sta_run {folder name script settings} {
    set log [file join $folder $name.log]
    global env
    set saved [array get env WEFT_*]
    array unset env WEFT_*
    array set env $settings
    try {
        set code [catch {exec sta -no_init -no_splash -exit $script >& $log}]
    } finally {
        array unset env WEFT_*
        array set env $saved
    }
    return [list $code [slurp $log]]
}

# Detailed SPEF: no warning, and each net's wire capacitance the network's
proc detailed {root corner folder liberty verilog} {
    set spef [file join $root build spef $corner glue.spef]
    if {![file readable $spef]} {
        error "no detailed SPEF $spef (make spef)"
    }
    set totals [weft::net::totals [weft::net::glue_networks $root $corner [file join $root build nets]]]
    set script [file join $folder detailed.tcl]
    set channel [open $script w]
    puts $channel "read_liberty $liberty\nread_verilog $verilog\nlink_design glue\nread_spef $spef"
    foreach net $weft::net::glue_nets {
        puts $channel "puts \"weft: net $net\"\nreport_net -digits 9 $net"
    }
    close $channel
    lassign [sta_run $folder detailed $script {}] code text
    if {$code != 0 || [llength [problems $text]] > 0} {
        error "OpenSTA reading $spef: exit $code, [join [lrange [problems $text] 0 2] {; }]"
    }
    set worst 0.0
    set blocks [lrange [split [regsub -all {weft: net } $text \x01] \x01] 1 end]
    set reported [lmap block $blocks {lindex [split $block \n] 0}]
    if {$reported ne $weft::net::glue_nets} {
        error "$corner: OpenSTA reported the nets [list $reported], not [list $weft::net::glue_nets]"
    }
    foreach block $blocks {
        set net [lindex [split $block \n] 0]
        if {![regexp -line {^\s*Wire capacitance: (\S+)\s*$} $block -> value]} {
            error "$corner: report_net of $net gives no wire capacitance"
        }
        set expected [expr {[dict get $totals $net capacitance] * 1e12}]
        foreach end [split $value -] {
            set error [expr {100.0 * abs($end - $expected) / $expected}]
            set worst [expr {max($worst, $error)}]
            if {$error > 0.1} {
                error "$corner: report_net gives $net a wire capacitance of $value pF, the network [format %.9f $expected] pF"
            }
        }
    }
    return $worst
}

# Reduced SPEF of each edge, loaded on both edges by sta/read_reduced.tcl
proc reduced {root corner folder liberty verilog} {
    foreach edge {rise fall} {
        set spef [file join $root build spef $corner glue_$edge.spef]
        if {![file readable $spef]} {
            error "no reduced SPEF $spef (make spef)"
        }
        lassign [sta_run $folder reduced_$edge [file join $root sta read_reduced.tcl] \
            [list WEFT_LIBERTY $liberty WEFT_VERILOG $verilog WEFT_TOP glue WEFT_SPEF $spef]] code text
        if {$code != 0 || [llength [problems $text]] > 0} {
            error "sta/read_reduced.tcl on $spef: exit $code, [join [lrange [concat [problems $text] [lrange [split [string trim $text] \n] end-2 end]] 0 3] {; }]"
        }
    }
}

proc main {root corners} {
    if {[llength $corners] == 0} {
        puts "spef_check: no corner given"
        return 1
    }
    set verilog [file join $root build glue routed.v]
    set failed 0
    foreach corner $corners {
        set folder [file join $root build spef $corner check]
        file mkdir $folder
        set liberty [file join $root build liberty $corner weft__$corner.lib]
        if {[catch {
            set worst [detailed $root $corner $folder $liberty $verilog]
            reduced $root $corner $folder $liberty $verilog
        } message]} {
            puts "spef_check: $corner: FAIL: $message"
            incr failed
            continue
        }
        puts [format "spef_check: %s: detailed SPEF read with no warning, wire capacitance within %.4f %% of the networks; both reduced SPEF files loaded on both edges" \
            $corner $worst]
    }
    return [expr {$failed > 0}]
}

exit [main $root $argv]
