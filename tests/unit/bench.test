# Nets bench

namespace eval ::bench_test {
    variable folder [file join $::root build unit bench]
    variable cells [file join $::root tests cases cells]
    variable sample [file join $::root liberty weft__GtKttTtVt.lib]
    variable ladder [file join $::root tests cases nets ladder]
}
file delete -force $::bench_test::folder
file mkdir $::bench_test::folder

# Write a text to a scratch file
proc ::bench_test::write {name text} {
    variable folder
    set path [file join $folder $name]
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Error message of a script, or its result
proc ::bench_test::failure {script} {
    catch {uplevel 1 $script} message
    return $message
}

# Item of a figure with its share
proc ::bench_test::item {edge pin share} {
    dict create edge $edge pin $pin quantity delay reference 1e-10 value 1e-10 share $share
}

# Header of a corner's devices, temperature and supply, as the sign-off gives it
proc ::bench_test::header {corner} {
    set parts [weft::corners::parse $corner]
    write $corner.header.spice "[join [weft::measure::model_cards [dict get $parts process]] \n]\n.temp [dict get $parts temp]\n.param vdd=[dict get $parts vdd]\n"
}

# Network of a bench net from one net of a detailed SPEF
proc ::bench_test::spef_network {path net driver loads} {
    set spef [weft::proof::read_spef $path $net]
    set nodes [dict create]
    set resistors {}
    foreach resistor [dict get $spef resistors] {
        lassign $resistor a b ohms
        dict set nodes $a {}
        dict set nodes $b {}
        lappend resistors [list $a $b $ohms m1]
    }
    set capacitors {}
    dict for {node farads} [dict get $spef caps] {
        dict set nodes $node {}
        lappend capacitors [list $node {} $farads]
    }
    set pins {}
    foreach {instance pin} $loads {
        lappend pins [dict create instance $instance pin $pin node $instance:$pin direction input]
    }
    lassign $driver instance pin
    return [dict create driver [dict create instance $instance pin $pin node $instance:$pin direction output] \
        loads $pins ports {} nodes $nodes resistors $resistors capacitors $capacitors]
}

# Settings and case of the ladder net rung, from u1 (weft_inv_1) to u2
# (weft_inv_4) and on to the port out, on the schematic netlists
proc ::bench_test::ladder_case {edge} {
    variable ladder
    variable sample
    set network [spef_network [file join $ladder ladder.spef] wire {u1 Y} {u2 A}]
    set out [dict create driver {instance u2 pin Y node u2:Y direction output} loads {} ports out \
        nodes {u2:Y {} out {}} resistors {{u2:Y out 0.001 m1}} capacitors {}]
    set verilog [write rung.v "module rung (in, out);\n  input in;\n  output out;\n  wire rung;\n  weft_inv_1 u1 (.A(in), .Y(rung));\n  weft_inv_4 u2 (.A(rung), .Y(out));\nendmodule\n"]
    set settings [dict create name rung corner GtKttTtVt vdd 1.8 header [header GtKttTtVt] \
        netlist [weft::bench::read_netlist $verilog] networks [dict create rung $network out $out] \
        library [weft::proof::library $sample] \
        netlists [dict create weft_inv_1 [file join $::root cells weft_inv_1 weft_inv_1.spice] \
            weft_inv_4 [file join $::root cells weft_inv_4 weft_inv_4.spice]] edge $edge]
    return [list $settings [weft::bench::net_case $settings]]
}

# Run a script with the ladder net among the bench's cases and a port load
# of 5 fF, as the net proof's ladder has
proc ::bench_test::with_ladder {script} {
    set saved [list $weft::bench::cases $weft::bench::port_load]
    dict set weft::bench::cases rung {driver u1 input A edges {rise fall}}
    set weft::bench::port_load 5e-15
    try {
        uplevel 1 $script
    } finally {
        lassign $saved weft::bench::cases weft::bench::port_load
    }
}

tcltest::test bench-1 {a miss of 0.99 allowance stays below one and 1.01 goes past it, for each figure, on the share and on the floor, either way} -body {
    puts "bench: shares at the allowance"
    set results {}
    dict for {figure allowance} $weft::bench::allowances {
        lassign $allowance part floor
        foreach reference [list 100e-12 [expr {0.5 * $floor / $part}]] {
            set width [expr {max($part * $reference, $floor)}]
            foreach factor {0.99 1.01 -0.99 -1.01} {
                set share [weft::bench::share [expr {$reference + $factor * $width}] $reference $figure]
                lappend results [expr {abs($factor) < 1 ? $share < 1.0 && $share > 0.98 : $share > 1.0 && $share < 1.02}]
            }
        }
    }
    list [dict keys $weft::bench::allowances] [lsort -unique $results] [llength $results]
} -result {{sta_delay prima_delay receiver_delay receiver_slew pi_delay stage_delay path_delay reduced_delay} 1 64}

tcltest::test bench-1b {the prima allowance is 10 % or 4 ps, twice the others' 5 % or 2 ps} -body {
    lmap share [list [weft::bench::share 110e-12 100e-12 prima_delay] [weft::bench::share 105e-12 100e-12 sta_delay] \
        [weft::bench::share 14e-12 10e-12 prima_delay] [weft::bench::share 12e-12 10e-12 receiver_slew] \
        [weft::bench::share 105e-12 100e-12 prima_delay]] {format %.4f $share}
} -result {1.0000 1.0000 1.0000 1.0000 0.5000}

tcltest::test bench-2 {a garbled value, a garbled reference or an unknown figure fails naming the figure} -body {
    list [bench_test::failure {weft::bench::share nan 1e-10 sta_delay}] \
        [bench_test::failure {weft::bench::share 1e-10 x pi_delay}] \
        [bench_test::failure {weft::bench::share 1e-10 1e-10 nokit_delay}]
} -result {{sta_delay: the value 'nan' is not a number} {pi_delay: the reference 'x' is not a number} {no allowance for the figure nokit_delay}}

tcltest::test bench-3 {the worst item is the greatest share in either order, the first of equal ones, and no item or no share fails} -body {
    puts "bench: worst items"
    set a [bench_test::item rise u/A 0.4]
    set b [bench_test::item fall u/A 0.7]
    set c [bench_test::item fall v/A 0.7]
    list [dict get [weft::bench::worst [list $a $b] w] share] [dict get [weft::bench::worst [list $b $a] w] share] \
        [dict get [weft::bench::worst [list $b $c] w] pin] [dict get [weft::bench::worst [list $c $b] w] pin] \
        [bench_test::failure {weft::bench::worst {} sta_delay}] \
        [bench_test::failure {weft::bench::worst [list {edge rise}] sta_delay}]
} -result {0.7 0.7 u/A v/A {sta_delay has no item to take the worst of} {sta_delay: the item 'edge rise' has no share}}

# Runs of one input edge: reference, playback and pi at the driver and at
# two load pins, OpenSTA's delays, the two stages through u and v, and the
# reduced model's delays, in ps
proc ::bench_test::edge_run {delays {stages {500 500 400 400}} {reduced {100 100}}} {
    lassign $delays reference playback sta prima
    lassign $stages reference_u sta_u reference_v sta_v
    lassign $reduced reduced_u reduced_v
    dict create reference [dict create drv {delay 5e-11 transition 8e-11} \
            loads [dict create u/A [dict create delay [expr {$reference * 1e-12}] transition 1e-10] \
                v/A [dict create delay 1e-10 transition 1e-10]] \
            stages [dict create u/Y [dict create delay [expr {$reference_u * 1e-12}] transition 2e-10] \
                v/Y [dict create delay [expr {$reference_v * 1e-12}] transition 2e-10]]] \
        playback [dict create drv {delay 5e-11 transition 8e-11} \
            loads [dict create u/A [dict create delay [expr {$playback * 1e-12}] transition 1e-10] \
                v/A [dict create delay 1e-10 transition 1.03e-10]]] \
        pi {drv {delay 5.1e-11 transition 8e-11}} \
        ccs_ceff [dict create u/A [expr {$sta * 1e-12}] v/A 1e-10] prima [dict create u/A [expr {$prima * 1e-12}] v/A 1e-10] \
        ccs_ceff_stage [dict create u/Y [expr {$sta_u * 1e-12}] v/Y [expr {$sta_v * 1e-12}]] \
        reduced [dict create u/A [expr {$reduced_u * 1e-12}] v/A [expr {$reduced_v * 1e-12}]]
}

tcltest::test bench-4 {each figure takes its worst over edges and load pins, whichever edge comes first} -body {
    puts "bench: figures over two edges"
    set rise [bench_test::edge_run {100 100 104 100} {500 520 400 400} {103 100}]
    set fall [bench_test::edge_run {100 103 100 108} {500 500 400 428} {100 100}]
    set results {}
    foreach runs [list [dict create rise $rise fall $fall] [dict create fall $fall rise $rise]] {
        set figures [weft::bench::figures $runs [weft::bench::net_figures bus]]
        lappend results [lmap figure {sta_delay prima_delay receiver_delay receiver_slew pi_delay stage_delay reduced_delay} {
            set worst [dict get $figures $figure worst]
            list [dict get $worst edge] [dict get $worst pin] [format %.2f [dict get $worst share]]
        }]
    }
    set results
} -result {{{rise u/A 0.80} {fall u/A 0.80} {fall u/A 0.60} {rise v/A 0.60} {rise driver 0.40} {fall v/Y 0.70} {rise u/A 0.60}} {{rise u/A 0.80} {fall u/A 0.80} {fall u/A 0.60} {fall v/A 0.60} {fall driver 0.40} {fall v/Y 0.70} {rise u/A 0.60}}}

tcltest::test bench-4c {the stage figure takes the worst of unequal stages in both orders, and the first of equal ones} -body {
    puts "bench: worst of two stages"
    set results {}
    foreach stages {{500 530 400 412} {500 510 400 424} {500 540 500 540} {500 460 500 540}} {
        set figures [weft::bench::figures [dict create rise [bench_test::edge_run {100 100 100 100} $stages]]]
        set worst [dict get $figures stage_delay worst]
        lappend results [dict get $worst pin] [format %.2f [dict get $worst share]]
    }
    set results
} -result {u/Y 0.60 v/Y 0.60 u/Y 0.80 u/Y 0.80}

tcltest::test bench-4d {a two-stage delay 9.9 % off its reference is within the stage allowance and 10.1 % is past it, either way} -body {
    puts "bench: the stage allowance"
    set results {}
    foreach sta {549.5 550.5 450.5 449.5} {
        set figures [weft::bench::figures [dict create fall [bench_test::edge_run {100 100 100 100} [list 500 $sta 400 400]]]]
        lappend results [format %.3f [dict get $figures stage_delay worst share]]
    }
    set results
} -result {0.990 1.010 0.990 1.010}

tcltest::test bench-4e {a net gives the stage figure, bus the reduced delay besides, and a stage or reduced delay that OpenSTA leaves out fails naming the edge and the pin} -body {
    puts "bench: stage and reduced delays present"
    set run [bench_test::edge_run {100 100 100 100}]
    set no_stage [dict remove $run ccs_ceff_stage]
    dict set no_stage ccs_ceff_stage [dict create u/Y 5e-10]
    set no_reduced $run
    dict unset no_reduced reduced v/A
    set no_reference $run
    dict unset no_reference reference stages
    list [weft::bench::net_figures sense_long] [weft::bench::net_figures bus] \
        [dict keys [weft::bench::figures [dict create rise $run] [weft::bench::net_figures logic_short]]] \
        [bench_test::failure {weft::bench::figures [dict create rise $no_stage]}] \
        [bench_test::failure {weft::bench::figures [dict create fall $no_reduced] [weft::bench::net_figures bus]}] \
        [bench_test::failure {weft::bench::figures [dict create fall $no_reference]}] \
        [bench_test::failure {weft::bench::net_figures nokit_net}]
} -result {{sta_delay prima_delay receiver_delay receiver_slew pi_delay stage_delay} {sta_delay prima_delay receiver_delay receiver_slew pi_delay stage_delay reduced_delay} {sta_delay prima_delay receiver_delay receiver_slew pi_delay stage_delay} {rise input: OpenSTA ccs_ceff gives no delay through two stages to v/Y} {fall input: OpenSTA reduced gives no delay to v/A} {fall input: the reference run gives no load cell's output} {net nokit_net is not a proof net (sense_long, sense_tree, bus_enable, bus, logic_short)}}

tcltest::test bench-4b {a load pin that OpenSTA or the playback leaves without a value fails naming the edge and the pin} -body {
    set run [bench_test::edge_run {100 100 100 100}]
    dict unset run ccs_ceff v/A
    set other [bench_test::edge_run {100 100 100 100}]
    dict unset other playback loads u/A
    list [bench_test::failure {weft::bench::figures [dict create rise $run]}] \
        [bench_test::failure {weft::bench::figures [dict create fall $other]}]
} -result {{rise input: OpenSTA ccs_ceff gives no delay to v/A} {fall input: the playback run gives no delay at u/A}}

tcltest::test bench-5 {the sign-off res and cap name the RC variant, and a pair that names none fails} -body {
    list [weft::bench::variant typ typ] [weft::bench::variant high high] [weft::bench::variant low low] \
        [weft::bench::variant high low] [weft::bench::variant low high] [bench_test::failure {weft::bench::variant typ high}]
} -result {typical hrhc lrlc hrlc lrhc {res typ and cap high name no RC variant (typ typ, high high, low low, high low, low high)}}

tcltest::test bench-6 {the glue netlist gives every instance with its cell and nets, and a garbled connection fails naming the instance} -body {
    puts "bench: glue netlist"
    set netlist [weft::bench::read_netlist [file join $::root nets glue.v]]
    set garbled [bench_test::write garbled.v "module g (a);\n  input a;\n  weft_inv_1 u1 (.A(a), Y(b));\nendmodule\n"]
    list [dict size [dict get $netlist instances]] [dict get $netlist instances bus_driver] \
        [dict get $netlist ports drive_7] [bench_test::failure {weft::bench::read_netlist $garbled}]
} -match glob -result {19 {cell weft_ebufn_1 pins {A bus_data TE_B bus_enable Z bus}} output {*garbled.v: instance u1: cannot read the connection 'Y(b)'}}

# Trace of ccs_ceff and prima, as OpenSTA 3.1.0 prints them at level 2
set ::bench_test::trace_text {ccs_dcalc: weft_inv_2 v
ccs_dcalc: gate_delay 0.040 drvr_slew 0.060 (initial)
ccs_dcalc: iteration 0
ccs_dcalc: ceff 0.003
ccs_dcalc: gate_delay 0.041 drvr_slew 0.061
ccs_dcalc: load u1/TE_B delay 0.001 slew 0.062
ccs_dcalc: load u2/TE_B delay 0.002 slew 0.063
ccs_dcalc: weft_inv_2 v
ccs_dcalc: gate_delay 0.050 drvr_slew 0.070 (initial)
ccs_dcalc: load x/A delay 0.001 slew 0.071
ccs_dcalc: weft_nand2_1 ^
ccs_dcalc: gate_delay 0.106 drvr_slew 0.069 (initial)
ccs_dcalc: iteration 0
ccs_dcalc: ceff 0.003
ccs_dcalc: gate_delay 0.106 drvr_slew 0.069
ccs_dcalc: weft_inv_2 ^
ccs_dcalc: gate_delay 0.020 drvr_slew 0.030 (initial)
ccs_dcalc: gate_delay 0.021 drvr_slew 0.031
ccs_dcalc: load e2/TE_B delay 0.001 slew 0.032
}
set ::bench_test::prima_text {ccs_dcalc: weft_inv_1 ^
ccs_dcalc: pin u9/Y node 0
ccs_dcalc: pin u3/A node 1
ccs_dcalc: time step 0.001
ccs_dcalc: u9/Y gate delay 0.033 slew 0.043
ccs_dcalc: load u3/A ^ delay 0.003 slew 0.043
}

tcltest::test bench-7 {the trace reader keeps each block's cell, edge, pins, loads and last gate delay under each calculator, and a garbled line, an early line or the other calculator's line fails naming its line} -body {
    puts "bench: trace blocks"
    set blocks [weft::sta::trace $::bench_test::trace_text net_log ccs_ceff]
    set prima [weft::sta::trace $::bench_test::prima_text net_log prima]
    list [llength $blocks] [lmap block $blocks {list [dict get $block cell] [dict get $block edge] [dict get $block loads]}] \
        [dict get [lindex $blocks 2] gate_delay] [dict get [lindex $prima 0] pins] [dict get [lindex $prima 0] loads] \
        [bench_test::failure {weft::sta::trace "ccs_dcalc: weft_inv_1 ^\nccs_dcalc: load u3/A delay 0.0x1 slew 0.043" "net bus_enable, log" ccs_ceff}] \
        [bench_test::failure {weft::sta::trace "ccs_dcalc: load u3/A delay 0.001 slew 0.043" "net bus_enable, log" ccs_ceff}] \
        [bench_test::failure {weft::sta::trace $::bench_test::prima_text "net sense_long, log" ccs_ceff}] \
        [bench_test::failure {weft::sta::trace $::bench_test::trace_text "net bus_enable, log" prima}]
} -result {4 {{weft_inv_2 fall {u1/TE_B u2/TE_B}} {weft_inv_2 fall x/A} {weft_nand2_1 rise {}} {weft_inv_2 rise e2/TE_B}} 0.106 {u9/Y u3/A} u3/A {net bus_enable, log line 2 is garbled: ccs_dcalc: load u3/A delay 0.0x1 slew 0.043} {net bus_enable, log line 1 comes before any driver line of the trace: ccs_dcalc: load u3/A delay 0.001 slew 0.043} {net sense_long, log line 2 is garbled: ccs_dcalc: pin u9/Y node 0} {net bus_enable, log line 2 is garbled: ccs_dcalc: gate_delay 0.040 drvr_slew 0.060 (initial)}}

tcltest::test bench-8 {the evidence takes a block whose load lines name exactly the net's pins, and fails on another net's pins, a part of them or prima without the driver's pin node, naming the net} -body {
    puts "bench: evidence from load lines"
    set blocks [concat [weft::sta::trace $::bench_test::trace_text log ccs_ceff] [weft::sta::trace $::bench_test::prima_text log prima]]
    set timing {delay 0 slew 0 loads {}}
    list [weft::bench::evidence $blocks ccs_ceff weft_inv_2 fall d/Y {u2/TE_B u1/TE_B} $timing "net bus_enable"] \
        [bench_test::failure {weft::bench::evidence $blocks ccs_ceff weft_inv_2 fall d/Y {y/A} $timing "net bus_enable"}] \
        [bench_test::failure {weft::bench::evidence $blocks ccs_ceff weft_inv_2 fall d/Y {u1/TE_B} $timing "net bus_enable"}] \
        [weft::bench::evidence $blocks prima weft_inv_1 rise u9/Y {u3/A} $timing "net sense_long"] \
        [bench_test::failure {weft::bench::evidence $blocks prima weft_inv_1 rise u8/Y {u3/A} $timing "net sense_long"}] \
        [bench_test::failure {weft::bench::evidence $blocks ccs_ceff weft_inv_2 rise d/Y {u1/TE_B u2/TE_B} $timing "net bus_enable"}]
} -result {loads {net bus_enable: the ccs_dcalc trace names no weft_inv_2 v with load lines of exactly y/A, so ccs_ceff did not time d/Y on CCS} {net bus_enable: the ccs_dcalc trace names no weft_inv_2 v with load lines of exactly u1/TE_B, so ccs_ceff did not time d/Y on CCS} loads {net sense_long: the ccs_dcalc trace names no weft_inv_1 ^ with load lines of exactly u3/A and the pin node of u8/Y, so prima did not time u8/Y on CCS} {net bus_enable: the ccs_dcalc trace names no weft_inv_2 ^ with load lines of exactly u1/TE_B, u2/TE_B, so ccs_ceff did not time d/Y on CCS}}

tcltest::test bench-9 {a ccs_ceff block with some or no load lines stands for the net where it names no other pin, its gate delay and driver slew are OpenSTA's own within the printed digit and every load takes the driver's slew} -body {
    puts "bench: evidence from values"
    set blocks [weft::sta::trace $::bench_test::trace_text log ccs_ceff]
    set results {}
    foreach {delay slew load} {0.1064 0.0686 0.0686  0.1066 0.069 0.069  0.106 0.0696 0.0696  0.106 0.069 0.0691} {
        set timing [dict create delay $delay slew $slew loads [dict create n/A $load]]
        lappend results [bench_test::failure {weft::bench::evidence $blocks ccs_ceff weft_nand2_1 rise d/Y {n/A} $timing "net logic_short"}]
    }

    # A block that names one of two pins, the other at the driver's slew
    foreach {slew_e1 pins} {0.031 {e1/TE_B e2/TE_B}  0.0315 {e1/TE_B e2/TE_B}  0.031 {e1/TE_B e3/TE_B}} {
        set timing [dict create delay 0.021 slew 0.031 loads [dict create e1/TE_B $slew_e1 e2/TE_B 0.032 e3/TE_B 0.031]]
        lappend results [bench_test::failure {weft::bench::evidence $blocks ccs_ceff weft_inv_2 rise d/Y $pins $timing "net bus_enable"}]
    }
    set results
} -result {values {net logic_short: the ccs_dcalc trace names no weft_nand2_1 ^ with load lines of exactly n/A, so ccs_ceff did not time d/Y on CCS} {net logic_short: the ccs_dcalc trace names no weft_nand2_1 ^ with load lines of exactly n/A, so ccs_ceff did not time d/Y on CCS} {net logic_short: the ccs_dcalc trace names no weft_nand2_1 ^ with load lines of exactly n/A, so ccs_ceff did not time d/Y on CCS} values {net bus_enable: the ccs_dcalc trace names no weft_inv_2 ^ with load lines of exactly e1/TE_B, e2/TE_B, so ccs_ceff did not time d/Y on CCS} {net bus_enable: the ccs_dcalc trace names no weft_inv_2 ^ with load lines of exactly e1/TE_B, e3/TE_B, so ccs_ceff did not time d/Y on CCS}}

tcltest::test bench-10 {the output edge follows each arc's sense, a three-state output its data level on the enabling edge and none on the disabling one} -body {
    puts "bench: output edges from the Liberty sample"
    set library [weft::proof::library $::bench_test::sample]
    list [weft::bench::output_edge $library weft_inv_1 A rise {}] [weft::bench::output_edge $library weft_ebufn_1 A fall {TE_B 0}] \
        [weft::bench::output_edge $library weft_ebufn_1 TE_B fall {A 1}] [weft::bench::output_edge $library weft_ebufn_1 TE_B fall {A 0}] \
        [weft::bench::output_edge $library weft_ebufn_1 TE_B rise {A 1}] [bench_test::failure {weft::bench::output_edge $library weft_ebufn_1 TE_B fall {}}] \
        [bench_test::failure {weft::bench::output_edge $library weft_inv_1 Y rise {}}] [bench_test::failure {weft::bench::output_edge $library nokit_inv A rise {}}]
} -result {{Y fall} {Z fall} {Z rise} {Z fall} {Z {}} {weft_ebufn_1 TE_B: the level of Z's data input A is not held} {weft_inv_1 has no output timed from Y} {the Liberty file holds 0 cells nokit_inv, not one}}

tcltest::test bench-11 {a SPEF net of several outputs, after a port section, is read with its driving pin named, and fails without it or with a pin that is not an output on it} -body {
    puts "bench: driving pin of a bus"
    set text "*SPEF \"IEEE 1481-1998\"\n*DESIGN \"b\"\n*DIVIDER /\n*DELIMITER :\n*T_UNIT 1 NS\n*C_UNIT 1 FF\n*R_UNIT 1 OHM\n\n*PORTS\nout O\n\n*D_NET bus 3\n*CONN\n*I d1:Z O\n*I d2:Z O\n*I l1:A I\n*CAP\n1 d1:Z 1\n2 d2:Z 1\n3 l1:A 1\n*RES\n1 d1:Z l1:A 10\n2 d2:Z l1:A 10\n*END\n"
    set path [bench_test::write bus.spef $text]
    list [dict get [weft::proof::read_spef $path bus d1:Z] conns] \
        [bench_test::failure {weft::proof::read_spef $path bus}] \
        [bench_test::failure {weft::proof::read_spef $path bus l1:A}] \
        [bench_test::failure {weft::proof::read_spef $path logic_short d1:Z}] \
        [bench_test::failure {weft::proof::read_spef [bench_test::write port.spef [string map {"out O" "out X"} $text]] bus d1:Z}]
} -match glob -result {{d1:Z O d2:Z O l1:A I} {*bus.spef, net bus: 2 driving connections, not one} {*bus.spef, net bus: the driving pin l1:A is not an output on the net (d1:Z, d2:Z)} {*bus.spef holds no *D_NET logic_short} {*port.spef line 10: cannot read the line 'out X'}}

# Case of a step through 10 kohm into one load pin, with a wire of 1 mohm
proc ::bench_test::step_case {} {
    set network [dict create driver {instance d pin Y node d:Y direction output} \
        loads {{instance u2 pin A node u2:A direction input}} ports {} nodes {d:Y {} u2:A {}} \
        resistors {{d:Y u2:A 0.001 m1}} capacitors {}]
    set names [weft::bench::node_names n0 $network]
    return [dict create name step edge rise pin_edge rise input_net in \
        driver [dict create instance d cell rdrive input A output Y nodes [dict create A in Y [dict get $names d:Y]]] \
        network $network names $names \
        loads [list [dict create instance u2 pin A cell capin node [dict get $names u2:A] direction input output Y output_edge fall]] \
        load_cards {} initial {} downstream_cards {} downstream {} downstream_farads {}]
}

tcltest::test bench-12 {receiver playback against a hand calculation: a step through 10 kohm into 2 fF to the threshold and 5 fF beyond it} -body {
    puts "bench: receiver playback of a two-valued capacitor"
    set saved $weft::bench::slew
    set weft::bench::slew 1e-13
    try {
        set netlist [bench_test::write rdrive.spice "* step through 10 kohm\n.subckt rdrive A Y VPWR VGND VPB VNB\ne_in n VGND A VGND 1\nr_out n Y 10k\n.ends rdrive\n"]
        set settings [dict create corner GtKttTtVt vdd 1.8 header [bench_test::header GtKttTtVt] netlists [dict create rdrive $netlist]]
        set result [weft::bench::simulate [bench_test::step_case] playback $settings [file join $bench_test::folder step] \
            {u2/A {c1 2e-15 c2 5e-15}}]
    } finally {
        set weft::bench::slew $saved
    }

    # v = 1.8 (1 - exp(-t / RC)) below 0.9 V with C1 and above it with C2:
    # 50 % at R C1 ln 2, 20 % at R C1 ln 1.25 and 80 % at 50 % + R C2 ln 2.5
    set delay [expr {10e3 * 2e-15 * log(2)}]
    set transition [expr {10e3 * 2e-15 * (log(2) - log(1.25)) + 10e3 * 5e-15 * log(2.5)}]
    set measured [dict get $result loads u2/A]
    puts [format "  delay %.3f ps against %.3f ps, transition %.3f ps against %.3f ps" [expr {[dict get $measured delay] * 1e12}] \
        [expr {$delay * 1e12}] [expr {[dict get $measured transition] * 1e12}] [expr {$transition * 1e12}]]
    list [expr {abs([dict get $measured delay] / $delay - 1) < 0.01}] [expr {abs([dict get $measured transition] / $transition - 1) < 0.01}]
} -result {1 1}

tcltest::test bench-13 {the reference deck of the ladder agrees with the net proof's own deck within 0.5 % on delay and transition, both edges} -body {
    puts "bench: ladder reference against the net proof's run"
    set results {}
    bench_test::with_ladder {
        foreach edge {rise fall} {
            lassign [bench_test::ladder_case $edge] settings case
            set bench [dict get [weft::bench::simulate $case reference $settings [file join $bench_test::folder ladder]] loads u2/A]
            set old_net [weft::proof::net_case wire -spef [file join $bench_test::ladder ladder.spef] \
                -spice [file join $bench_test::ladder ladder.spice] -subckt ladder_wire -out_load 5e-15 -slew 1e-10 \
                -driver [list netlist [file join $::root cells weft_inv_1 weft_inv_1.spice]] \
                -load [list netlist [file join $::root cells weft_inv_4 weft_inv_4.spice]]]
            set old [weft::proof::simulate $old_net GtKttTtVt [file join $bench_test::folder proof] $edge reference]
            puts [format "  %s input: delay %.3f ps and %.3f ps, transition %.3f ps and %.3f ps" $edge \
                [expr {[dict get $bench delay] * 1e12}] [expr {[dict get $old delay] * 1e12}] \
                [expr {[dict get $bench transition] * 1e12}] [expr {[dict get $old transition] * 1e12}]]
            foreach quantity {delay transition} {
                lappend results [expr {abs([dict get $bench $quantity] / [dict get $old $quantity] - 1) < 0.005}]
            }
        }
    }
    set results
} -result {1 1 1 1}

tcltest::test bench-14 {a failed ngspice run and a missing cell netlist fail with the net named} -body {
    puts "bench: failed runs"
    set results {}
    bench_test::with_ladder {
        lassign [bench_test::ladder_case rise] settings case
        dict set settings netlists weft_inv_4 [file join $::bench_test::cells garbled.spice]
        lappend results [bench_test::failure {weft::bench::simulate $case reference $settings [file join $bench_test::folder garbled]}]
        dict set settings netlists weft_inv_4 [file join $::bench_test::folder none.spice]
        lappend results [bench_test::failure {weft::bench::simulate $case reference $settings [file join $bench_test::folder none]}]
    }
    set results
} -match glob -result {{net rung at GtKttTtVt, rising input, reference run: *} {net rung at GtKttTtVt, rising input, reference run: cannot read the netlist *none.spice of cell weft_inv_4}}

# Net from u1/Y (weft_inv_1) through 100 ohm to u2/A, with a near and a far
# capacitor in fF
proc ::bench_test::axes_net {near far} {
    dict create driver {instance u1 pin Y node u1:Y direction output} \
        loads {{instance u2 pin A node u2:A direction input}} ports {} nodes {u1:Y {} u2:A {}} \
        resistors {{u1:Y u2:A 100.0 m1}} capacitors [list [list u1:Y {} [expr {$near * 1e-15}]] [list u2:A {} [expr {$far * 1e-15}]]]
}

tcltest::test bench-15 {a pi whose C2 lies just below the first load index, or whose total lies just past the last, is outside the axes on every arc} -body {
    puts "bench: load axes of the CCS sample"
    set library [weft::proof::library [file join $::root liberty weft_ccs__GtKttTtVt.lib]]
    set cells {u1 weft_inv_1 u2 weft_inv_1}
    set pin_fall [weft::libread::attribute [weft::libread::group [weft::libread::group $library cell weft_inv_1] pin A] fall_capacitance]
    set pin_rise [weft::libread::attribute [weft::libread::group [weft::libread::group $library cell weft_inv_1] pin A] rise_capacitance]
    set results {}
    foreach {near far} [list 0.199 5.0 0.201 5.0 0.201 [expr {599.9 - 0.201 - 1000 * max($pin_rise, $pin_fall)}] \
            0.201 [expr {600.1 - 0.201 - 1000 * min($pin_rise, $pin_fall)}]] {
        set items [weft::bench::axes $library [dict create n [bench_test::axes_net $near $far]] $cells]
        lappend results [llength $items] [lsort -unique [lmap item $items {dict get $item inside}]]
    }
    set results
} -result {2 0 2 1 2 1 2 0}

tcltest::test bench-16 {the capacitors of a SPEF net may miss its total by the rounding of six digits, 5e-6 of both, and not past it} -body {
    puts "bench: SPEF total against its capacitors"
    set results {}
    foreach total {45.00044 45.00046} {
        set path [bench_test::write total_$total.spef "*SPEF \"IEEE 1481-1998\"\n*DESIGN \"t\"\n*DELIMITER :\n*T_UNIT 1 NS\n*C_UNIT 1 FF\n*R_UNIT 1 OHM\n\n*D_NET n $total\n*CONN\n*I d:Y O\n*I l:A I\n*CAP\n1 d:Y 20\n2 l:A 25\n*RES\n1 d:Y l:A 10\n*END\n"]
        lappend results [bench_test::failure {dict get [weft::proof::read_spef $path n] total}]
    }
    set results
} -match glob -result {4.500044e-14 {*, net n: the capacitors add up to 45 fF, not the total 45.0005 fF}}

tcltest::test bench-17 {the two stages through a three-state buffer take the enabling arc from the falling TE_B, where the pin's own worst rise comes from the disabling arc of the rising one} -body {
    puts "bench: stage path through TE_B on the Liberty sample"
    set case [file join $::root tests cases nets stage]
    set text [weft::sta::run_script [file join $::root sta bench_net.tcl] [file join $::bench_test::folder stage.log] \
        [list WEFT_LIBERTY $::bench_test::sample WEFT_VERILOG [file join $case stage.v] WEFT_TOP stage \
            WEFT_SPEF [file join $case stage.spef] WEFT_CALCULATOR ccs_ceff WEFT_SLEW 0.1 WEFT_DRIVER_INPUT u1/A \
            WEFT_DRIVER_OUTPUT u1/Y WEFT_WATCH u2/TE_B WEFT_LOADS {out 0.01} WEFT_CASES {data 1} \
            WEFT_STAGES {u1/A rise u2/TE_B fall u2/Z rise} WEFT_STAGE_WATCH out]]
    set result [weft::sta::results $text stage.log]
    set stage [dict get $result stage u2/Z rise]
    set worst [dict get $result arrival u2/Z rise]
    puts [format "  Z rises at %.2f ps through the falling TE_B, and at worst at %.2f ps" \
        [expr {[dict get $stage output_time] * 1e3}] [expr {$worst * 1e3}]]
    list [dict get $stage load_edge] [dict get $stage output_edge] \
        [expr {[dict get $stage load_time] == [dict get $result arrival u2/TE_B fall]}] \
        [expr {[dict get $stage output_time] < $worst - 0.01}] [dict keys [dict get $result stage]]
} -result {fall rise 1 1 u2/Z}

tcltest::test bench-18 {the OpenSTA results take stage, reduced-net and pi lines, and fail on a stage without a number, a stage given twice or a pi without a number, naming the line} -body {
    puts "bench: result lines of stages and reduced nets"
    set lines {
        "weft: read 1 reduced nets from /a/b.spef"
        "weft: caps n1 pin 2 2 wire 20 20 pi 22"
        "weft: pi n1 u1/Y rise 12 600 10"
        "weft: arrival u1/A rise 0"
        "weft: slew u1/A rise 0.1"
        "weft: arrival u1/A fall 0"
        "weft: slew u1/A fall 0.1"
        "weft: stage u2/Y fall u1/A rise 0 u2/A rise 0.05 0.09"
    }
    set text "[join $lines \n]\nweft: done [llength $lines]\n"
    set good [weft::sta::results $text log]
    set results [list [dict get $good stage u2/Y rise]]
    foreach {from to} {"0.05 0.09" "0.05 nan" "rise 0 u2/A" "up 0 u2/A" "12 600 10" "12 600 x"} {
        lappend results [bench_test::failure {weft::sta::results [string map [list $from $to] $text] log}]
    }
    set twice "[join [linsert $lines end [lindex $lines end]] \n]\nweft: done [expr {[llength $lines] + 1}]\n"
    lappend results [bench_test::failure {weft::sta::results $twice log}]
} -result {{output_edge fall input u1/A input_time 0 load u2/A load_edge rise load_time 0.05 output_time 0.09} {log line 8 holds no number: weft: stage u2/Y fall u1/A rise 0 u2/A rise 0.05 nan} {log line 8 is not a result line: weft: stage u2/Y fall u1/A up 0 u2/A rise 0.05 0.09} {log line 3 holds no number: weft: pi n1 u1/Y rise 12 600 x} {log line 9 gives the stage to u2/Y on the rise input twice}}

tcltest::test bench-19 {a strict check takes load lines alone, so a block that stands for the net by its values fails it} -body {
    puts "bench: strict evidence"
    set blocks [weft::sta::trace $::bench_test::trace_text log ccs_ceff]
    set timing [dict create delay 0.1064 slew 0.0686 loads [dict create n/A 0.0686]]
    set loads {delay 0 slew 0 loads {}}
    list [weft::bench::evidence $blocks ccs_ceff weft_nand2_1 rise d/Y {n/A} $timing "net logic_short"] \
        [bench_test::failure {weft::bench::evidence $blocks ccs_ceff weft_nand2_1 rise d/Y {n/A} $timing "net logic_short" 1}] \
        [weft::bench::evidence $blocks ccs_ceff weft_inv_2 fall d/Y {u1/TE_B u2/TE_B} $loads "net bus" 1] \
        [bench_test::failure {weft::bench::evidence $blocks ccs_ceff weft_inv_2 fall d/Y {u1/TE_B u2/TE_B x/A} $loads "net bus" 1}]
} -result {values {net logic_short: the ccs_dcalc trace names no weft_nand2_1 ^ with load lines of exactly n/A, so ccs_ceff did not time d/Y on CCS} loads {net bus: the ccs_dcalc trace names no weft_inv_2 v with load lines of exactly u1/TE_B, u2/TE_B, x/A, so ccs_ceff did not time d/Y on CCS}}

# Run sta/read_reduced.tcl on the tiny netlist of two inverters
proc ::bench_test::read_reduced {name settings} {
    set base [list WEFT_LIBERTY [file join $::root tests cases sta tiny_ccs.lib] \
        WEFT_VERILOG [file join $::root tests cases sta tiny.v] WEFT_TOP tiny \
        WEFT_SPEF [file join $::root tests cases spef pi.spef]]
    weft::sta::run_script [file join $::root sta read_reduced.tcl] [file join $::bench_test::folder $name.log] [concat $base $settings]
}

tcltest::test bench-20 {read_reduced times one named net from a driver's input under ccs_ceff, with the load lines of its pins traced, and fails on a net the SPEF lacks or two inputs} -body {
    puts "bench: a reduced net timed from the driver's input"
    set timing {WEFT_CALCULATOR ccs_ceff WEFT_SLEW 0.05 WEFT_DRIVER_INPUT u1/A WEFT_DRIVER_OUTPUT u1/Y WEFT_WATCH u2/A
        WEFT_LOADS {out 0.002}}
    set text [bench_test::read_reduced reduced_timed [concat $timing WEFT_NETS n1]]
    set result [weft::sta::results $text reduced_timed.log]
    set blocks [weft::sta::trace $text reduced_timed.log ccs_ceff]
    set found [weft::bench::evidence $blocks ccs_ceff tiny_inv rise u1/Y {u2/A} {delay 0 slew 0 loads {}} "net n1" 1]
    set delay [expr {[dict get $result arrival u2/A rise] - [dict get $result arrival u1/A fall]}]
    list $found [expr {$delay > 0}] [lsort [dict keys [dict get $result arrival]]] \
        [bench_test::failure {bench_test::read_reduced reduced_missing [concat $timing WEFT_NETS nokit_net]}] \
        [bench_test::failure {bench_test::read_reduced reduced_both [concat $timing WEFT_INPUT in]}] \
        [lmap name {reduced_missing reduced_both} {
            regsub {^Error: read_reduced.tcl, \d+ } [lindex [weft::sta::problems [weft::proof::slurp [file join $::bench_test::folder $name.log] log]] 0] ""
        }]
} -match glob -result {loads 1 {u1/A u1/Y u2/A} {OpenSTA exited with status 1, see *reduced_missing.log} {OpenSTA exited with status 1, see *reduced_both.log} {{net nokit_net is not in */pi.spef} {WEFT_INPUT and WEFT_DRIVER_INPUT are both set}}}

# A deck of a ramp into an RC of the given time constant, measured at out
# and at a node held at ground
proc ::bench_test::rc_deck {tau stop} {
    set lines [list "* settle test" ".param t0=5e-11 slew=1e-10" "v_in in 0 pwl(0 0 {t0} 0 {t0+slew/0.6} 1.8)" \
        [format "r_1 in out %.10g" [expr {$tau / 1e-12}]] "c_1 out 0 1e-12" \
        "r_2 flat 0 1" [format ".tran %.6g %.10g 0 %.6g" [expr {$stop / 4000}] $stop [expr {$stop / 2000}]] \
        ".meas tran t_in when v(in)=0.9 rise=1" {*}[weft::bench::crossing_cards out out rise 1.8 $stop] \
        {*}[weft::bench::crossing_cards flat flat rise 1.8 $stop] ".end"]
    return [join $lines \n]
}

tcltest::test bench-21 {a run settles in a longer run where the first ends too soon, and one that never settles, settles off its final level or never crosses fails naming it} -body {
    puts "bench: settling runs of an RC"
    set folder [file join $bench_test::folder settle]
    set results {}
    # 1 ns settles within a 3 ns wait only on its second, 12 ns run
    set measured [weft::bench::settled_run $folder slow [list bench_test::rc_deck 1e-9] {out 1.8} 1.8 3e-9 4 2]
    lappend results [expr {abs([dict get $measured end_out] - 1.8) < 1.8e-3}] [expr {[dict get $measured t_out] > 0}]
    lappend results [bench_test::failure {weft::bench::settled_run $folder slow [list bench_test::rc_deck 1e-9] {out 1.8} 1.8 3e-9 4 0}]
    lappend results [bench_test::failure {weft::bench::settled_run $folder low [list bench_test::rc_deck 1e-12] {out 0.0} 1.8 3e-9 4 0}]
    lappend results [bench_test::failure {weft::bench::settled_run $folder flat [list bench_test::rc_deck 1e-12] {out 1.8 flat 0.0} 1.8 3e-9 4 0}]
} -result {1 1 {the run had not settled at 3.217 ns after 0 longer runs} {the run had not settled at 3.217 ns after 0 longer runs} {no crossing t_flat in 3.217 ns}}
