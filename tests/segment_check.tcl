#!/usr/bin/env tclsh
# Segment check: sense_long's reference delay against the wire segment

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require weft

namespace eval ::segment {
    variable net sense_long
    variable segments {lumped 0 segment50 50 segment25 25}

    # Largest move of the load pin's delay from 50 to 25 um segments, in %
    variable limit 0.2
}

# Corner settings of the nets bench's reference run, less the networks
proc ::segment::settings {root corner} {
    set parts [weft::corners::parse $corner]
    set header [file join $root tests fixtures headers $corner.sp]
    set vdd [weft::stage::header_vdd $header $corner [dict get $parts temp] "corner $corner"]
    set variant [weft::bench::variant [dict get $parts res] [dict get $parts cap]]
    set extraction [file join $root build nets $variant]
    if {![file readable [file join $extraction glue.res.ext]]} {
        error "no extraction of variant $variant in $extraction (make nets)"
    }
    set library [weft::proof::library [file join $root build liberty $corner weft__$corner.lib]]
    set netlist [weft::bench::read_netlist [file join $root nets glue.v]]

    # Take every cell from its extracted netlist
    set netlists [dict create]
    foreach cell [lsort -unique [lmap {key entry} [dict get $netlist instances] {dict get $entry cell}]] {
        set path [file join $root build extracted $cell.spice]
        if {![file readable $path]} {
            error "cannot read the extracted netlist $path of cell $cell"
        }
        dict set netlists $cell $path
    }
    return [dict create corner $corner temp [dict get $parts temp] vdd $vdd header $header \
        extraction $extraction library $library netlist $netlist netlists $netlists]
}

# Networks of the glue nets at a segment length and the corner's temperature
proc ::segment::networks {root settings segment} {
    set networks [weft::net::networks [dict get $settings extraction] glue [weft::net::glue_lefs $root] \
        $weft::net::glue_nets -drivers $weft::net::glue_drivers -segment $segment]
    return [weft::net::at_temperature $networks [dict get $settings temp] [weft::net::coefficients]]
}

# Reference delay from the driver's input to the load pin, in seconds
proc ::segment::reference {settings edge folder} {
    variable net
    set run_settings [dict merge $settings [dict create name $net edge $edge]]
    set case [weft::bench::net_case $run_settings]
    set loads [weft::bench::timed_loads $case]
    if {[llength $loads] != 1} {
        error "$net has [llength $loads] timed load pins, not one"
    }
    set pin [dict get [lindex $loads 0] instance]/[dict get [lindex $loads 0] pin]
    set result [weft::bench::simulate $case reference $run_settings $folder]
    if {![dict exists $result loads $pin delay]} {
        error "the reference run gives no delay at $pin"
    }
    set delay [dict get $result loads $pin delay]
    if {![string is double -strict $delay] || !($delay > 0)} {
        error "the reference run gives the delay '$delay' at $pin"
    }
    return [list $pin $delay]
}

# Delays of one corner at each segment length and edge, and the verdict of
# each edge
proc ::segment::check_corner {root corner} {
    variable net
    variable segments
    variable limit
    set settings [settings $root $corner]
    puts "segment_check: $corner: $net from [dict get $settings extraction], header [dict get $settings header]"

    # Run the reference at each segment length
    set delays [dict create]
    set sizes {}
    dict for {label segment} $segments {
        set networks [networks $root $settings $segment]
        set network [dict get $networks $net]
        set totals [dict get [weft::net::totals [dict create $net $network]] $net]
        lappend sizes [llength [dict get $network resistors]]
        puts [format "segment_check: %s %s %s: %d resistors, %d nodes, R %.3f ohm, C %.4f fF" $corner $net $label \
            [llength [dict get $network resistors]] [dict size [dict get $network nodes]] \
            [dict get $totals resistance] [expr {[dict get $totals capacitance] * 1e15}]]
        set run_settings [dict merge $settings [dict create networks $networks]]
        foreach edge {rise fall} {
            set folder [file join $root build segment_check $corner $label $edge]
            file delete -force $folder
            lassign [reference $run_settings $edge $folder] pin delay
            dict set delays $edge $label $delay
            puts [format "segment_check: %s %s, %s input, %s: %.3f ps at %s" $corner $net \
                [weft::stage::edge_word $edge] $label [expr {$delay * 1e12}] $pin]
        }
    }
    lassign $sizes lumped_count fifty_count quarter_count
    if {!($lumped_count < $fifty_count && $fifty_count < $quarter_count)} {
        error "$net holds $lumped_count, $fifty_count and $quarter_count resistors lumped, at 50 um and at 25 um, so the split did not take place"
    }

    # Judge the move from 50 to 25 um on each edge
    set verdicts {}
    foreach edge {rise fall} {
        set lumped [dict get $delays $edge lumped]
        set fifty [dict get $delays $edge segment50]
        set quarter [dict get $delays $edge segment25]
        set split_move [expr {100.0 * ($fifty - $lumped) / $lumped}]
        set move [expr {100.0 * ($quarter - $fifty) / $fifty}]
        set verdict [expr {abs($move) < $limit ? "PASS" : "FAIL"}]
        puts [format "segment_check: %s %s, %s input: lumped %.3f ps, 50 um %.3f ps (%+.3f %%), 25 um %.3f ps (%+.4f %% from 50 um, below %g %%) %s" \
            $corner $net [weft::stage::edge_word $edge] [expr {$lumped * 1e12}] [expr {$fifty * 1e12}] $split_move \
            [expr {$quarter * 1e12}] $move $limit $verdict]
        lappend verdicts $verdict
    }
    return $verdicts
}

proc ::segment::main {root corners} {
    if {[llength $corners] == 0} {
        puts "usage: segment_check.tcl CORNER ..."
        return 2
    }
    set passed 0
    set failed 0
    foreach corner $corners {
        if {[catch {check_corner $root $corner} verdicts]} {
            foreach line [split $verdicts \n] {
                puts "segment_check: $corner: FAIL: $line"
            }
            incr failed 2
            continue
        }
        foreach verdict $verdicts {
            if {$verdict eq "PASS"} {
                incr passed
            } else {
                incr failed
            }
        }
    }
    puts "segment_check: $passed passed, $failed failed"
    if {$passed + $failed != 2 * [llength $corners]} {
        puts "segment_check: FAIL: [expr {$passed + $failed}] verdicts for [llength $corners] corners, not one for each edge"
        return 1
    }
    return [expr {$failed > 0}]
}

exit [segment::main $root $argv]
