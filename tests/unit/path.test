# Timed path

namespace eval ::path_test {
    variable folder [file join $::root build unit path]
    variable sample [file join $::root liberty weft__GtKttTtVt.lib]
    variable ladder [file join $::root tests cases nets ladder]

    # Four cells from in to out through an enabled buffer, with a parked
    # one beside it on z
    variable block {
        input in
        edge fall
        cells {u1 {A Y} u2 {A Y} u3 {TE_B Z} u4 {A Y}}
        output out
    }
}
file delete -force $::path_test::folder
file mkdir $::path_test::folder

# Write a text to a scratch file
proc ::path_test::write {name text} {
    variable folder
    set path [file join $folder $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Error message of a script, or its result
proc ::path_test::failure {script} {
    catch {uplevel 1 $script} message
    return $message
}

# Network of one wire from a driver to loads and ports
proc ::path_test::network {driver loads {ports {}} {outputs {}}} {
    lassign $driver instance pin
    set nodes [dict create $instance/$pin {}]
    set pins {}
    set resistors {}
    foreach {load load_pin} $loads {
        dict set nodes $load/$load_pin {}
        lappend pins [dict create instance $load pin $load_pin node $load/$load_pin direction input]
        lappend resistors [list $instance/$pin $load/$load_pin 100.0 m1]
    }
    foreach {load load_pin} $outputs {
        dict set nodes $load/$load_pin {}
        lappend pins [dict create instance $load pin $load_pin node $load/$load_pin direction output]
        lappend resistors [list $instance/$pin $load/$load_pin 100.0 m1]
    }
    foreach port $ports {
        dict set nodes $port {}
        lappend resistors [list $instance/$pin $port 100.0 m1]
    }
    set capacitors [lmap node [dict keys $nodes] {list $node {} 1e-15}]
    return [dict create driver [dict create instance $instance pin $pin node $instance/$pin direction output] \
        loads $pins ports $ports nodes $nodes resistors $resistors capacitors $capacitors]
}

# Settings of the four-cell block on the schematic netlists
proc ::path_test::block_settings {{text ""}} {
    variable sample
    if {$text eq ""} {
        set text "module block (in, data, park, out);\n  input in, data, park;\n  output out;\n  wire a, en, z;\n\
            weft_inv_1 u1 (.A(in), .Y(a));\n  weft_inv_2 u2 (.A(a), .Y(en));\n\
            weft_ebufn_1 u3 (.A(data), .TE_B(en), .Z(z));\n  weft_ebufn_1 u5 (.A(data), .TE_B(park), .Z(z));\n\
            weft_inv_1 u4 (.A(z), .Y(out));\nendmodule\n"
    }
    set networks [dict create \
        a [network {u1 Y} {u2 A}] \
        en [network {u2 Y} {u3 TE_B}] \
        z [network {u3 Z} {u4 A} {} {u5 Z}] \
        out [network {u4 Y} {} out]]
    set netlists [dict create]
    foreach cell {weft_inv_1 weft_inv_2 weft_ebufn_1} {
        dict set netlists $cell [file join $::root cells $cell $cell.spice]
    }
    return [dict create corner GtKttTtVt vdd 1.8 netlist [weft::bench::read_netlist [write block.v $text]] \
        networks $networks library [weft::proof::library $sample] netlists $netlists]
}

tcltest::test path-1 {a path delay 9.9 % off its reference is within the allowance and 10.1 % is past it, early or late} -body {
    puts "path: shares of the path allowance"
    lmap value {1.099e-9 0.901e-9 1.101e-9 0.899e-9} {
        format %.3f [weft::bench::share $value 1e-9 path_delay]
    }
} -result {0.990 0.990 1.010 1.010}

tcltest::test path-2 {the path follows each cell's edge, through the enabling edge of the buffer to its data level, and starts the enabled Z opposite its data} -body {
    puts "path: points, cells and initial levels of the four-cell block"
    set settings [path_test::block_settings]
    set results {}
    foreach data {0 1} {
        set case [weft::path::path_case $settings [dict create data $data park 1] $path_test::block]
        lappend results [dict get $case points] [dict get $case simulated] [dict get $case initial] [dict get $case nodes out]
    }
    set results
} -result {{{u1/A fall} {u1/Y rise} {u2/A rise} {u2/Y fall} {u3/TE_B fall} {u3/Z fall} {u4/A fall} {u4/Y rise} {out rise}} {u1 u2 u3 u5 u4} {p3_1 1} p4_2 {{u1/A fall} {u1/Y rise} {u2/A rise} {u2/Y fall} {u3/TE_B fall} {u3/Z rise} {u4/A rise} {u4/Y fall} {out fall}} {u1 u2 u3 u5 u4} {p3_1 0} p4_2}

tcltest::test path-3 {a cell off the previous net, a missing cell, the disabling edge, an input held, a pin on no network and a port the path does not reach each fail naming it} -body {
    puts "path: broken paths"
    set settings [path_test::block_settings]
    set levels {data 0 park 1}
    set results {}
    set path $path_test::block
    dict set path cells {u1 {A Y} u3 {TE_B Z} u4 {A Y}}
    lappend results [path_test::failure {weft::path::path_case $settings $levels $path}]
    dict set path cells {u1 {A Y} u2 {A Y} u9 {TE_B Z}}
    lappend results [path_test::failure {weft::path::path_case $settings $levels $path}]
    set path $path_test::block
    dict set path edge rise
    lappend results [path_test::failure {weft::path::path_case $settings $levels $path}]
    lappend results [path_test::failure {weft::path::path_case $settings {in 0 data 0 park 1} $path_test::block}]
    lappend results [path_test::failure {weft::path::path_case $settings {data 0} $path_test::block}]
    set path $path_test::block
    dict set path output data
    lappend results [path_test::failure {weft::path::path_case $settings $levels $path}]
} -result {{the path from in to out: u3/TE_B is on en, not on a} {the path from in to out: the netlist holds no u9} {the path from in to out: a rise edge at u3/TE_B makes no edge at u3/Z} {the path from in to out: the input in is held at 0} {the path from in to out: pin u5/TE_B on net park is neither on a network of the run nor held} {the path from in to data: the netlist has no output port data}}

tcltest::test path-4 {OpenSTA's points are taken on the path's edges in order, and a missing point, another edge, a point out of order or one given twice fails naming it} -body {
    puts "path: OpenSTA points against the case"
    set case [dict create points {{u1/A fall} {u1/Y rise} {out rise}}]
    set good [dict create points {{in fall 0 0.1} {u1/A fall 0 0.1} {u1/Y rise 0.05 0.2} {out rise 0.06 0.21}}]
    set results [list [dict get [weft::path::timed_points $case $good log] out]]
    foreach points {
        {{u1/A fall 0 0.1} {out rise 0.06 0.21}}
        {{u1/A fall 0 0.1} {u1/Y fall 0.05 0.2} {out rise 0.06 0.21}}
        {{u1/A fall 0 0.1} {out rise 0.06 0.21} {u1/Y rise 0.05 0.2}}
        {{u1/A fall 0 0.1} {u1/Y rise 0.05 0.2} {u1/Y rise 0.05 0.2} {out rise 0.06 0.21}}
    } {
        lappend results [path_test::failure {weft::path::timed_points $case [dict create points $points] log}]
    }
    set results
} -result {{edge rise arrival 0.06 slew 0.21} {log: the path names no point u1/Y} {log: the path takes the fall edge at u1/Y, not the rise edge} {log: the path reaches out out of order} {log: the path passes u1/Y twice}}

tcltest::test path-5 {the OpenSTA results keep the path's points in order, and a garbled arrival fails naming its line} -body {
    puts "path: point lines of the OpenSTA log"
    set lines {
        "weft: point in fall 0 0.1"
        "weft: point u1/A fall 0 0.1"
        "weft: point u1/Y rise 0.0512 0.2"
        "weft: arrival u1/Y rise 0.0512"
        "weft: slew u1/Y rise 0.2"
        "weft: arrival u1/Y fall 0.04"
        "weft: slew u1/Y fall 0.3"
    }
    set text "[join $lines \n]\nweft: done [llength $lines]\n"
    set results [list [dict get [weft::sta::results $text log] points]]
    foreach {from to} {"0.0512 0.2" "0.05x2 0.2" "rise 0.0512" "up 0.0512" "0.0512 0.2" "0.0512"} {
        lappend results [path_test::failure {weft::sta::results [string map [list $from $to] $text] log}]
    }
    set results
} -result {{{in fall 0 0.1} {u1/A fall 0 0.1} {u1/Y rise 0.0512 0.2}} {log line 3 holds no number: weft: point u1/Y rise 0.05x2 0.2} {log line 3 is not a result line: weft: point u1/Y up 0.0512 0.2} {log line 3 is not a result line: weft: point u1/Y rise 0.0512}}

tcltest::test path-6 {the path item is OpenSTA's arrival at the port from the first input against the reference, and a missing arrival or reference fails} -body {
    puts "path: the item against a hand calculation"
    set case [dict create edge fall points {{u1/A fall} {u1/Y rise} {out rise}}]
    set reference {u1/A {delay 0} out {delay 1.0e-9}}
    set timed {u1/A {edge fall arrival 0.2 slew 0.1} out {edge rise arrival 1.299 slew 0.3}}
    set item [weft::path::item $case $reference $timed "data 0"]
    list [dict get $item edge] [dict get $item pin] [dict get $item output_edge] [format %.4g [dict get $item value]] \
        [format %.3f [dict get $item share]] \
        [path_test::failure {weft::path::item $case $reference [dict remove $timed out] "data 0"}] \
        [path_test::failure {weft::path::item $case [dict remove $reference out] $timed "data 0"}]
} -result {fall {out (data 0)} rise 1.099e-09 0.990 {data 0: OpenSTA gives no arrival at out} {data 0: the reference run gives no delay at out}}

tcltest::test path-7 {the path's reference deck of a two-cell path agrees with the nets bench's reference of its net within 0.2 %, at the load pin and the second cell's output, both edges} -body {
    puts "path: a two-cell path against the nets bench's reference"
    set verilog [path_test::write rung.v "module rung (in, out);\n  input in;\n  output out;\n  wire rung;\n  weft_inv_1 u1 (.A(in), .Y(rung));\n  weft_inv_4 u2 (.A(rung), .Y(out));\nendmodule\n"]
    set spef [weft::proof::read_spef [file join $path_test::ladder ladder.spef] wire]
    set nodes [dict create]
    set resistors {}
    foreach resistor [dict get $spef resistors] {
        lassign $resistor first second ohms
        dict set nodes $first {}
        dict set nodes $second {}
        lappend resistors [list $first $second $ohms m1]
    }
    set capacitors [lmap {node farads} [dict get $spef caps] {list $node {} $farads}]
    set rung [dict create driver {instance u1 pin Y node u1:Y direction output} loads {{instance u2 pin A node u2:A direction input}} \
        ports {} nodes $nodes resistors $resistors capacitors $capacitors]
    set out [dict create driver {instance u2 pin Y node u2:Y direction output} loads {} ports out \
        nodes {u2:Y {} out {}} resistors {{u2:Y out 0.001 m1}} capacitors {}]
    set parts [weft::corners::parse GtKttTtVt]
    set header [path_test::write header.spice "[join [weft::measure::model_cards [dict get $parts process]] \n]\n.temp [dict get $parts temp]\n.param vdd=[dict get $parts vdd]\n"]
    set settings [dict create name rung corner GtKttTtVt vdd 1.8 header $header \
        netlist [weft::bench::read_netlist $verilog] networks [dict create rung $rung out $out] \
        library [weft::proof::library $path_test::sample] \
        netlists [dict create weft_inv_1 [file join $::root cells weft_inv_1 weft_inv_1.spice] \
            weft_inv_4 [file join $::root cells weft_inv_4 weft_inv_4.spice]]]
    set results {}
    set saved $weft::bench::cases
    dict set weft::bench::cases rung {driver u1 input A edges {rise fall}}
    try {
        foreach edge {rise fall} {
            set path [dict create input in edge $edge cells {u1 {A Y} u2 {A Y}} output out]
            set case [weft::path::path_case $settings {} $path]
            set ours [weft::path::simulate $case $settings $path_test::folder path_$edge]
            set net_case [weft::bench::net_case [dict merge $settings [dict create edge $edge]]]
            set theirs [weft::bench::simulate $net_case reference $settings [file join $path_test::folder bench]]
            foreach {pin other} {u2/A {loads u2/A} u2/Y {stages u2/Y}} {
                set a [dict get $ours $pin delay]
                set b [dict get $theirs {*}$other delay]
                puts [format "  %s input, %s: path %.3f ps, nets bench %.3f ps" $edge $pin [expr {$a * 1e12}] [expr {$b * 1e12}]]
                lappend results [expr {abs($a / $b - 1) < 0.002}]
            }
        }
    } finally {
        set weft::bench::cases $saved
    }
    set results
} -result {1 1 1 1}

tcltest::test path-8 {the path and the nets bench's sum agree at 0.99 % and not at 1.01 %, either way, and a garbled number or a delay of zero fails} -body {
    puts "path: agreement within 1 %"
    list [weft::path::agree 1.0099 1.0 0.01] [weft::path::agree 0.9901 1.0 0.01] \
        [weft::path::agree 1.0101 1.0 0.01] [weft::path::agree 0.9899 1.0 0.01] \
        [path_test::failure {weft::path::agree nan 1.0 0.01}] [path_test::failure {weft::path::agree 1.0 x 0.01}] \
        [path_test::failure {weft::path::agree 0.0 0.0 0.01}]
} -result {1 1 0 0 {the value 'nan' is not a number} {the reference 'x' is not a number} {the reference 0.0 is not a positive delay}}

tcltest::test path-9 {the nets along the path are those that the nets bench times from the cell of the path, up to the first it does not, and a path whose first net it does not time fails} -body {
    puts "path: nets of the four-cell block that a bench would time"
    set settings [path_test::block_settings]
    set case [weft::path::path_case $settings {data 0 park 1} $path_test::block]
    set saved $weft::bench::cases
    set results {}
    try {
        dict set weft::bench::cases a {driver u1 input A edges {rise fall}}
        dict set weft::bench::cases en {driver u2 input A edges rise}
        dict set weft::bench::cases z {driver u3 input A edges {rise fall}}
        lappend results [weft::path::bench_nets $case]
        dict set weft::bench::cases en {driver u2 input A edges fall}
        lappend results [weft::path::bench_nets $case]
        set weft::bench::cases $saved
        lappend results [path_test::failure {weft::path::bench_nets $case}]
    } finally {
        set weft::bench::cases $saved
    }
    set results
} -result {{{net a input u1/A edge fall load u2/A} {net en input u2/A edge rise load u3/TE_B}} {{net a input u1/A edge fall load u2/A}} {the path's first net is not one that the nets bench times}}

namespace delete ::path_test
