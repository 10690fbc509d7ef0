#!/usr/bin/env tclsh
# Timed path against the nets bench along it at one CI corner

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require weft

proc main {root argv} {
    if {[llength $argv] > 2} {
        puts "usage: path_check.tcl ?CORNER? ?SPEC_FOLDER?"
        return 2
    }
    lassign $argv corner spec
    if {$corner eq ""} {
        set corner GtKttTtVt
    }
    if {$spec eq ""} {
        set spec [file join $root build signoff weft spec]
    }
    set spec [file normalize $spec]
    set run [file join $root build path_check $corner]
    file delete -force $run
    file mkdir $run
    puts "path_check: $corner: the path's results in [file join $spec path $corner], OpenSTA in $run"

    # Settings of the corner, as the bench takes them
    set parts [weft::corners::parse $corner]
    set settings [dict create corner $corner res [dict get $parts res] cap [dict get $parts cap] temp [dict get $parts temp] \
        vdd [dict get $parts vdd] folder $run extractions [file join $root build nets] \
        liberty [file join $root build liberty $corner weft__$corner.lib] spef [file join $root build spef $corner glue.spef] \
        verilog [file join $root nets glue.v] cells [file join $root build extracted] \
        netlist_path [file join $root build extracted weft_inv_1.spice]]
    set result [weft::bench::read_result [file join $spec path $corner nets.dict] path $corner runs]
    set sense_long [weft::bench::read_result [file join $spec sense_long $corner nets.dict] sense_long $corner runs]
    set failed 0
    try {
        set settings [weft::bench::prepare $settings "the path at $corner" sense_driver {sense_long sense_tree bus_enable}]

        # Reference at the first load against the nets bench's reference
        set path_run [dict get $result runs [lindex [dict keys [dict get $result runs]] 0]]
        set first [dict get $weft::bench::cases sense_long driver]/[dict get $weft::bench::cases sense_long input]
        set edge [lindex [dict get $path_run points] 0 1]
        set load [lindex [dict get $path_run points] 2 0]
        set ours [dict get $path_run reference $load delay]
        if {![dict exists $sense_long runs $edge reference loads $load delay]} {
            error "the nets bench's sense_long holds no reference delay to $load on the $edge input"
        }
        set theirs [dict get $sense_long runs $edge reference loads $load delay]
        set error [expr {100.0 * ($ours - $theirs) / $theirs}]
        set verdict [expr {[weft::path::agree $ours $theirs 0.01] ? "PASS" : "FAIL"}]
        puts [format "path_check: %s: reference from %s %s to %s: path %.2f ps, nets bench sense_long %.2f ps (%+.3f %%, within 1 %%) %s" \
            $corner $first $edge $load [expr {$ours * 1e12}] [expr {$theirs * 1e12}] $error $verdict]
        if {$verdict ne "PASS"} {
            incr failed
        }

        # OpenSTA's arrival against the sum of the nets along it
        if {[catch {weft::path::sum_check $settings $result} numbers options]} {
            set code [dict get $options -errorcode]
            if {[lrange $code 0 1] ne {WEFT PATH}} {
                return -options $options $numbers
            }
            puts "path_check: FAIL: $numbers"
            set numbers [lindex $code 2]
            incr failed
        }
        dict for {net delay} [dict get $numbers delays] {
            puts [format "path_check: %s: OpenSTA ccs_ceff on %s at the path's slew: %.2f ps" $corner $net [expr {$delay * 1e3}]]
        }
        set arrival [dict get $numbers arrival]
        set sum [dict get $numbers sum]
        puts [format "path_check: %s: OpenSTA path arrival at %s %.2f ps, the nets' sum %.2f ps (%+.4f %%, within 1 %%)" \
            $corner [dict get $numbers load] [expr {$arrival * 1e3}] [expr {$sum * 1e3}] [expr {100.0 * ($sum - $arrival) / $arrival}]]
    } on error {message} {
        puts "path_check: FAIL: $message"
        return 1
    }
    if {$failed} {
        return 1
    }
    puts "path_check: $corner: the path agrees with the nets bench along it"
    return 0
}

exit [main $root $argv]
