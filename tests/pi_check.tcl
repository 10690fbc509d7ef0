#!/usr/bin/env tclsh
# First pi check: sense_long's driver pin into the full net and into its pi

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require weft

# Deck of the driver into a load network, given as element lines on the
# node drv, with the load cell's input on the node load where it is there,
# held to the deck bound with the network's RC time
proc deck {parts driver load wire rc edge} {
    set t0 50e-12
    set slew 1e-10
    set stop 6e-9
    weft::ngspice::bound $t0 $stop $slew $rc
    set vdd [dict get $parts vdd]
    lassign [expr {$edge eq "rise" ? [list 0 $vdd] : [list $vdd 0]}] low high
    set lines [list "* sense_long driver pin, $edge input" {*}[weft::measure::model_cards [dict get $parts process]] \
        ".temp [dict get $parts temp]" ".param vdd=$vdd slew=$slew t0=$t0" \
        ".option method=gear reltol=1e-4" ".include [dict get $driver netlist]"]
    if {$load ne ""} {
        lappend lines ".include [dict get $load netlist]"
    }
    lappend lines "v_vdd vdd 0 {vdd}" "v_in in 0 pwl(0 $low {t0} $low {t0+slew/0.6} $high)"
    lappend lines [instance x_drv $driver {A in Y drv}]
    if {$load ne ""} {
        lappend lines [instance x_load $load {A load Y out}] "c_out out 0 1f"
    }
    lappend lines {*}$wire
    set out_edge [expr {$edge eq "rise" ? "fall" : "rise"}]
    lappend lines ".tran 1p $stop" \
        ".meas tran t_in when v(in)={vdd/2} $edge=1" \
        ".meas tran t_mid when v(drv)={vdd/2} $out_edge=1" \
        ".meas tran t_20 when v(drv)={[expr {$out_edge eq "rise" ? 0.2 : 0.8}]*vdd} $out_edge=1" \
        ".meas tran t_80 when v(drv)={[expr {$out_edge eq "rise" ? 0.8 : 0.2}]*vdd} $out_edge=1" ".end"
    return [join $lines \n]
}

# Instance of a cell with its signal pins on nodes and its supplies on the rails
proc instance {name cell pins} {
    set nodes {}
    foreach port [weft::measure::subckt_ports [dict get $cell netlist] [dict get $cell cell]] {
        if {[dict exists $pins $port]} {
            lappend nodes [dict get $pins $port]
        } elseif {$port in {VPWR VPB}} {
            lappend nodes vdd
        } elseif {$port in {VGND VNB}} {
            lappend nodes 0
        } else {
            error "$name: port $port of [dict get $cell cell] has no node"
        }
    }
    return "$name [join $nodes] [dict get $cell cell]"
}

# Element lines of the full network, its nodes renamed for ngspice
proc network_lines {network} {
    set names [dict create [dict get $network driver node] drv]
    foreach pin [dict get $network loads] {
        dict set names [dict get $pin node] load
    }
    set count 0
    foreach node [dict keys [dict get $network nodes]] {
        if {![dict exists $names $node]} {
            dict set names $node n[incr count]
        }
    }
    set lines {}
    set index 0
    foreach resistor [dict get $network resistors] {
        lassign $resistor first second ohms
        lappend lines "r_[incr index] [dict get $names $first] [dict get $names $second] $ohms"
    }
    foreach capacitor [dict get $network capacitors] {
        lassign $capacitor node other farads
        lappend lines "c_[incr index] [dict get $names $node] 0 $farads"
    }
    return $lines
}

# Run one deck and give its driver-pin delay and slew in ps
proc run {folder name text} {
    lassign [weft::proof::batch $folder $name $text] status lines
    set errors [weft::proof::errors $lines]
    if {$status != 0 || [llength $errors] > 0} {
        error "$name: ngspice exit $status: [join [lrange $errors 0 2] {; }]"
    }
    set values [weft::proof::measures $lines]
    foreach name {t_in t_mid t_20 t_80} {
        if {![dict exists $values $name]} {
            error "$name: no $name in the log of $folder"
        }
    }
    dict with values {}
    return [list [expr {($t_mid - $t_in) * 1e12}] [expr {abs($t_80 - $t_20) * 1e12}]]
}

proc main {root} {
    set corner GtKttTtVt
    set parts [weft::corners::parse $corner]
    set run [file join $root build nets [dict get $parts extraction]]
    if {![file readable [file join $run glue.res.ext]]} {
        puts "pi_check: FAIL: no extraction in $run (make nets)"
        return 1
    }
    set networks [weft::net::networks $run glue [weft::net::glue_lefs $root] sense_long]
    set network [dict get [weft::net::at_temperature $networks $corner [weft::net::coefficients]] sense_long]
    set liberty [weft::libread::read [file join $root build liberty $corner weft__$corner.lib]]
    set driver [dict create cell weft_inv_1 netlist [file join $root build extracted weft_inv_1.spice]]
    set load [dict create cell weft_inv_4 netlist [file join $root build extracted weft_inv_4.spice]]
    set folder [file join $root build nets pi_check]
    set resistance [tcl::mathop::+ 0.0 {*}[lmap resistor [dict get $network resistors] {lindex $resistor 2}]]
    set capacitance [tcl::mathop::+ 0.0 {*}[lmap capacitor [dict get $network capacitors] {lindex $capacitor 2}]]
    set full_rc [weft::ngspice::rc_time $capacitance $resistance]
    set failed 0
    foreach edge {rise fall} {
        # The receiver's capacitance for the edge at the load pin, which the
        # driver's inversion makes the other edge
        set pin_edge [expr {$edge eq "rise" ? "fall" : "rise"}]
        set pins [weft::net::load_pins sense_long $network $liberty $pin_edge]
        set pi [weft::net::reduce sense_long $network $pins]
        dict with pi {}
        set pi_lines [list "c_2 drv 0 $c2" "r_1 drv far $r1" "c_1 far 0 $c1"]
        set full [run $folder full_$edge [deck $parts $driver $load [network_lines $network] $full_rc $edge]]
        set reduced [run $folder pi_$edge [deck $parts $driver "" $pi_lines [weft::ngspice::rc_time [expr {$c1 + $c2}] $r1] $edge]]
        lassign $full full_delay full_slew
        lassign $reduced pi_delay pi_slew
        puts [format "pi_check: %s sense_long, %s input: pi C2 %.2f fF, R1 %.1f ohm, C1 %.2f fF" \
            $corner $edge [expr {$c2 * 1e15}] $r1 [expr {$c1 * 1e15}]]
        puts [format "pi_check:   driver pin delay %.2f ps full, %.2f ps pi (%+.2f %%); slew %.2f ps full, %.2f ps pi (%+.2f %%)" \
            $full_delay $pi_delay [expr {100 * ($pi_delay - $full_delay) / $full_delay}] \
            $full_slew $pi_slew [expr {100 * ($pi_slew - $full_slew) / $full_slew}]]
    }
    return 0
}

if {[catch {main $root} code]} {
    puts "pi_check: FAIL: $code"
    exit 1
}
exit $code
