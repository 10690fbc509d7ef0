#!/usr/bin/env tclsh
# Net proofs of the ladder and the gate cells

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require weft

set corners [expr {[llength $argv] > 0 ? $argv : {GtKttTtVt GtKssThVl GtKhlTtVl GtKlhTtVl}}]
set cases_folder [file join $root tests cases nets]
set folder [file join $root build nets]
set ladder_spice [file join $cases_folder ladder ladder.spice]
set ebufn [file join $cases_folder ebufn]
set failures {}

# Cases: the net, then the OpenSTA run that times it
#
# The gates drive the ladder with the side input held at its sensitising
# level. The three-state buffer drives 20 fF on a port, through A with TE_B
# low, and through TE_B's enabling edge with A high and with A low, its
# output precharged to the other rail.
set cases {}
lappend cases ladder [dict create \
    net [weft::proof::net_case wire -spef [file join $cases_folder ladder ladder.spef] -spice $ladder_spice \
        -subckt ladder_wire -out_load 5e-15 -slew 1e-10] \
    verilog [file join $cases_folder ladder ladder.v] top ladder spef [file join $cases_folder ladder ladder.spef]]
foreach {gate level} {nand2 VPWR nor2 VGND} {
    lappend cases $gate [dict create \
        net [weft::proof::net_case wire -spef [file join $cases_folder $gate $gate.spef] -spice $ladder_spice \
            -subckt ladder_wire -out_load 5e-15 -slew 1e-10 -driver [list cell weft_${gate}_1 ties [list B $level]]] \
        verilog [file join $cases_folder $gate $gate.v] top ${gate}_ladder spef [file join $cases_folder $gate $gate.spef]]
}
set ebufn_net [list -spef [file join $ebufn ebufn.spef] -spice [file join $ebufn ebufn.spice] -subckt ebufn_wire \
    -port out -out_load 20e-15 -slew 1e-10]
set ebufn_sta [list verilog [file join $ebufn ebufn.v] top ebufn_load spef [file join $ebufn ebufn.spef]]
lappend cases ebufn_data [dict create \
    net [weft::proof::net_case out {*}$ebufn_net \
        -driver {cell weft_ebufn_1 output Z ties {TE_B VGND} edges {rise rise fall fall}}] \
    {*}$ebufn_sta]
foreach {name level edge} {ebufn_enable_high VPWR rise ebufn_enable_low VGND fall} {
    lappend cases $name [dict create \
        net [weft::proof::net_case out {*}$ebufn_net -input te_b -precharge 1 \
            -driver [list cell weft_ebufn_1 input TE_B output Z ties [list A $level] edges [list fall $edge]]] \
        {*}$ebufn_sta]
}

# Error of a figure against the reference, in % and ps, with its share of the allowance
proc miss {value reference percent} {
    set error [expr {$value - $reference}]
    set allowance [expr {max(abs($reference) * $percent / 100.0, 2e-12)}]
    return [list [expr {100.0 * $error / $reference}] [expr {$error * 1e12}] [expr {abs($error) / $allowance}]]
}

# Table row: a figure, its reference, and each model with its error
proc row {figure reference models} {
    set text [format "  %-24s %9.2f" $figure [expr {$reference * 1e12}]]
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

# Value of an OpenSTA result in s, or nothing without a run
proc sta_value {sta kind pin edge} {
    if {$sta eq ""} {
        return ""
    }
    return [expr {[dict get $sta $kind $pin $edge] * 1e-9}]
}

foreach corner $corners {
    set liberty [file join $root build liberty $corner weft__$corner.lib]
    set timed [dict create]
    foreach {name case} $cases {
        set net [dict get $case net]
        set input [dict get $net input]
        set port [dict get $net port]

        # Run the reference and the receiver playback
        puts "nets $corner $name: reference[expr {$port eq "" ? " and receiver playback" : ""}] runs in [file join $folder $name $corner]"
        if {[catch {weft::proof::prove $net $corner [file join $folder $name] $liberty} proof]} {
            puts "nets $corner $name: FAIL: $proof"
            lappend failures "$corner $name reference and playback"
            continue
        }

        # Time the net with OpenSTA under prima on the corner's CCS Liberty,
        # once for each netlist and input
        set key [list [dict get $case verilog] $input]
        if {![dict exists $timed $key]} {
            set log [file join $folder $name $corner sta_$input.log]
            puts "nets $corner $name: OpenSTA prima from $input on $liberty"
            set loads [list [expr {$port eq "" ? "out" : $port}] [expr {[dict get $net out_load] * 1e12}]]
            if {[catch {weft::sta::time_net -liberty $liberty -verilog [dict get $case verilog] -top [dict get $case top] \
                    -spef [dict get $case spef] -input $input -slew [expr {[dict get $net slew] * 1e9}] \
                    -loads $loads -calculator prima -log $log} sta]} {
                puts "nets $corner $name: FAIL: OpenSTA: $sta"
                set sta ""
            }
            dict set timed $key $sta
        }
        set sta [dict get $timed $key]
        if {$sta eq ""} {
            lappend failures "$corner $name OpenSTA"
        }

        # Print each input edge against the reference run
        dict for {edge result} $proof {
            set pin [dict get $result pin_edge]
            set reference [dict get $result reference]
            set playback [dict get $result playback]
            set receiver [dict get $result receiver]
            set edge_text "[dict get {rise rising fall falling} $edge] $input"
            if {$port ne ""} {
                puts [format "nets %s %s, %s, %s %s into %.4g fF" $corner $name $edge_text $port $pin \
                    [expr {[dict get $net out_load] * 1e15}]]
                puts [format "  %-24s %9s %9s %-26s" figure reference OpenSTA "  error"]
                set rows [list \
                    [list "delay $input to $port (ps)" [dict get $reference delay] [list [sta_value $sta arrival $port $pin] {5 1}]] \
                    [list "slew at $port (ps)" [dict get $reference transition] [list [sta_value $sta slew $port $pin] {5 0}]]]
            } else {
                set load_pin [dict get $net load instance]/[dict get $net load input]
                puts [format "nets %s %s, %s, %s %s: C1 %.4f fF and C2 %.4f fF at a slew of %.4f ns" $corner $name \
                    $edge_text $load_pin $pin [expr {[dict get $receiver c1] * 1e15}] \
                    [expr {[dict get $receiver c2] * 1e15}] [expr {[dict get $receiver slew] * 1e9}]]
                puts [format "  %-24s %9s %9s %-26s %9s %-26s" figure reference OpenSTA "  error" playback "  error"]
                set rows [list \
                    [list "delay $input to $load_pin (ps)" [dict get $reference delay] \
                        [list [sta_value $sta arrival $load_pin $pin] {5 1} [dict get $playback delay] {5 1}]] \
                    [list "slew at $load_pin (ps)" [dict get $reference transition] \
                        [list [sta_value $sta slew $load_pin $pin] {5 0} [dict get $playback transition] {5 1}]] \
                    [list "delay $input to out (ps)" [dict get $reference out_delay] \
                        [list [sta_value $sta arrival out [weft::proof::pin_edge $pin]] {5 1} "" {}]]]
            }
            foreach item $rows {
                lassign $item figure value models
                set text [row $figure $value $models]
                puts $text
                if {[string match "*FAIL*" $text]} {
                    lappend failures "$corner $name $edge $figure"
                }
            }
        }
    }
}

if {[llength $failures] > 0} {
    puts "nets: [llength $failures] failures: [join $failures {; }]"
    exit 1
}
puts "nets: every figure within its allowance at [join $corners {, }]"
