#!/usr/bin/env tclsh
# Checks of the mismatch samples

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require weft

namespace eval ::check {
    variable corner GtKttmmTtVt
    variable failed 0
    variable missed 0
    # The sample rerun alone, and the seeds whose device draws are read
    variable rerun {37 38}
    variable draws {5 6}
    variable within 0.1
    # Listed misses: failing checks that stay in and do not fail the step
    variable listed {
        switch_off_typical "the transition at the middle point moves with the run's length, because the step limit is a two-hundredth of the stop time: weft_inv_1's fall transition at 0.4 ns and 40 fF is 266.39 ps with 1 ns after the ramp, 266.79 ps with 4 ns and 267.27 ps with 8 ns at GtKttTtVt, and the sample and the cache ran it for different lengths"
    }
}

proc ::check::result {name passed text} {
    variable failed
    variable listed
    if {[dict exists $listed $name]} {
        if {$passed} {
            puts "mc_check $name: FAIL: the listed miss now passes, so take it off the list: $text"
            incr failed
        } else {
            variable missed
            incr missed
            puts "mc_check $name: listed miss: $text ([dict get $listed $name])"
        }
        return
    }
    puts "mc_check $name: [expr {$passed ? "PASS" : "FAIL"}]: $text"
    if {!$passed} {
        incr failed
    }
}

# Run one sample's enable fall of weft_ebufn_1 again in a session of its own
proc ::check::rerun {seed sample} {
    variable corner
    set parts [weft::corners::parse $corner]
    dict set parts switch [dict get $sample switch]
    dict set parts seed $seed
    set measured [dict get $sample cells weft_ebufn_1]
    set found ""
    foreach arc [dict get $weft::lib::cells weft_ebufn_1 arcs] {
        if {[dict get $arc type] eq "three_state_enable"} {
            set found $arc
        }
    }
    if {$found eq ""} {
        error "weft_ebufn_1 has no three_state_enable arc"
    }
    set arc [weft::char::arc_edge $found fall [dict get $measured outputs]]
    set table [dict get $measured arcs [weft::lib::arc_key $found fall]]
    set slew [lindex [dict get $table index_1] 0]
    set load [lindex [dict get $table index_2] 0]
    set session [weft::ngspice::open_session [file join $::root build mc_check rerun_$seed]]
    try {
        set values [weft::measure::arc_point session [weft::char::cell_bench weft_ebufn_1 $parts] $arc \
            [expr {$slew * 1e-9}] [expr {$load * 1e-12}]]
    } finally {
        weft::ngspice::close_session session
    }
    return [list [dict get $values delay] [lindex [dict get $table delay] 0 0] $slew $load]
}

# Vth shift of every device of a bench, at the seed that its corner carries
proc ::check::shifts {bench folder} {
    set netlist [dict get $bench netlist]
    set channel [open $netlist]
    set text [read $channel]
    close $channel
    set session [weft::ngspice::open_session $folder]
    set result {}
    try {
        weft::measure::prepare session $bench draws
        set levels [dict create]
        foreach pin [dict get $bench inputs] {
            dict set levels $pin 0
        }
        set loads [dict create]
        foreach pin [dict get $bench outputs] {
            dict set loads $pin 1e-15
        }
        weft::ngspice::send session [weft::measure::setup $bench $levels {} 1e-10 $loads draws]
        foreach {line device model} [regexp -all -inline -line {^(X\d+) .* sky130_fd_pr__(\w+) } $text] {
            set output [weft::ngspice::send session [list "show m.xdut.[string tolower $device].msky130_fd_pr__$model : delvto"]]
            set found [lsearch -inline -regexp $output {^\s+delvto\s}]
            if {$found eq "" || ![string is double -strict [lindex $found 1]]} {
                error "ngspice gave no delvto of $device: [join [lrange $output end-3 end] {; }]"
            }
            lappend result $device [lindex $found 1]
        }
    } finally {
        weft::ngspice::close_session session
    }
    if {[llength $result] == 0} {
        error "$netlist holds no device"
    }
    return $result
}

proc ::check::main {} {
    variable corner
    variable rerun
    variable draws
    variable within
    weft::lib::clear
    uplevel #0 [list source [file join $::root char weft.tcl]]
    set cells [weft::lib::selected]
    file delete -force [file join $::root build mc_check]

    # The set, and one point of two samples run again alone
    set samples [weft::mc::read_set [file join $::root build mc $corner] $corner $cells]
    set switch [dict get [lindex $samples 0] switch]
    result set [expr {[llength $samples] == 50 && $switch == 1}] "[llength $samples] samples at $corner with MC_MM_SWITCH=$switch"
    set alone {}
    foreach seed $rerun {
        lassign [rerun $seed [lindex $samples $seed-1]] value set_value slew load
        set change [expr {100.0 * abs($value - $set_value) / abs($set_value)}]
        lappend alone $value
        result rerun_$seed [expr {$change <= $within}] [format "weft_ebufn_1 TE_B->Z three_state_enable fall at %s ns, %s pF: %.6g ps alone, %.6g ps in the set, %.4f %% apart (at most %s %%)" \
            $slew $load [expr {$value * 1000}] [expr {$set_value * 1000}] $change $within]
    }
    lassign $alone first second
    set apart [expr {100.0 * abs($first - $second) / abs($first)}]
    result seeds_apart [expr {$apart > $within}] [format "seeds %s give values %.4f %% apart, so a seed that is not taken is seen" [join $rerun " and "] $apart]

    # Each device's draw: the same in both benches of the buffer at one
    # seed, another at the next seed
    lassign $draws one other
    set netlist [weft::char::netlist weft_ebufn_1 [dict get $weft::lib::cells weft_ebufn_1]]
    set benches {}
    foreach seed $draws {
        set parts [weft::corners::parse $corner]
        dict set parts switch 1
        dict set parts seed $seed
        dict set benches $seed [list [weft::char::cell_bench weft_ebufn_1 $parts] \
            [weft::measure::bench weft_ebufn_1 {A TE_B Z} {} $netlist $parts]]
    }
    lassign [dict get $benches $one] main pin
    set in_main [shifts $main [file join $::root build mc_check draws_main]]
    set in_pin [shifts $pin [file join $::root build mc_check draws_pin]]
    set next [shifts [lindex [dict get $benches $other] 0] [file join $::root build mc_check draws_next]]
    set same [expr {$in_main eq $in_pin}]
    set differ 1
    foreach {device shift} $in_main {
        if {[dict get $next $device] == $shift} {
            set differ 0
        }
    }
    result draws_bench $same "seed $one gives every device of weft_ebufn_1 the same Vth shift in the output bench and the pin bench: $in_main"
    result draws_seed $differ "seed $other gives every device another shift: $next"

    # The set with the switch off: fifty equal samples, each equal to the
    # typical cache's middle point
    set off_folder [file join $::root build mc_off $corner]
    set off [weft::mc::read_set $off_folder $corner weft_inv_1]
    set off_figures [dict get [weft::report::load_samples $off] weft_inv_1]
    set rows [weft::report::summary_rows weft_inv_1 {} {} $off_figures]
    set unequal {}
    foreach row $rows {
        lassign [weft::report::spread_text $row] text
        if {[lindex [dict get $row mc] 1] != 0 || ![string match "*σ = 0: the 50 samples are equal" $text]} {
            lappend unequal "[dict get $row name]: $text"
        }
    }
    result switch_off [expr {[llength $off] == 50 && [dict get [lindex $off 0] switch] == 0 && [llength $unequal] == 0}] \
        "[llength $off] samples of weft_inv_1 with MC_MM_SWITCH=0, [llength $rows] figures, [expr {[llength $unequal] == 0 ? "each with σ = 0 and said so" : "unequal: [join $unequal {; }]"}]"
    set cache [weft::char::read_cache [file join $::root build char [weft::corners::key GtKttTtVt] cache.dict]]
    set typical [weft::report::cell_figures weft_inv_1 [dict get $weft::lib::cells weft_inv_1] [dict get $cache cells weft_inv_1]]
    set worst {0 ""}
    foreach figure $typical {
        lassign $figure name value
        set sampled [lindex [lsearch -inline -exact -index 0 [lindex $off_figures 0] $name] 1]
        set change [expr {100.0 * abs($sampled - $value) / abs($value)}]
        if {$change >= [lindex $worst 0]} {
            set worst [list $change $name $sampled $value]
        }
    }
    lassign $worst change name sampled value
    result switch_off_typical [expr {$change <= $within}] [format "the furthest figure from GtKttTtVt's cache, %s, is %.6g against %.6g, %.4f %% apart (at most %s %%)" \
        $name $sampled $value $change $within]

    # The summary's typical figures against the Liberty's tables
    set liberty [weft::libread::read [file join $::root build liberty GtKttTtVt weft__GtKttTtVt.lib]]
    set cell_group [weft::libread::group $liberty cell weft_inv_1]
    set timing [weft::libread::group [weft::libread::group $cell_group pin Y] timing]
    set rows [weft::report::summary_rows weft_inv_1 GtKttTtVt [dict create GtKttTtVt $typical] {}]
    foreach {table name} {cell_fall "A→Y cell_fall" rise_transition "A→Y rise_transition"} {
        set read [weft::libread::table [weft::libread::group $timing $table]]
        set row [lsearch [dict get $read index_1] 0.4]
        set column [lsearch [dict get $read index_2] 0.04]
        set expected [expr {1000 * [lindex [dict get $read values] $row $column]}]
        set typ [dict get [lsearch -inline -index 1 $rows $name] typ]
        result liberty_$table [expr {$row >= 0 && $column >= 0 && abs($typ - $expected) <= 1e-3 * abs($expected)}] \
            [format "typ of weft_inv_1 %s is %.6g ps, and the Liberty's %s at 0.4 ns, 0.04 pF is %.6g ps" $name $typ $table $expected]
    }

    variable failed
    variable missed
    puts "mc_check: [expr {$failed == 0 ? "every check passed" : "$failed checks failed"}], $missed listed misses"
    return [expr {$failed == 0 ? 0 : 1}]
}

if {[catch {::check::main} status]} {
    puts "mc_check: FAIL: $status"
    exit 1
}
exit $status
