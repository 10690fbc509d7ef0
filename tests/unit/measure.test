# Measurements with ngspice at GtKttTtVt on the test cells

namespace eval ::measure_test {
    variable folder [file join $::root build unit measure]
    variable cells [file join $::root tests cases cells]
    variable corner [weft::corners::parse GtKttTtVt]
    variable runs 0
}
file delete -force $::measure_test::folder
file mkdir $::measure_test::folder

# Run a script with a session of its own in a fresh run folder
proc ::measure_test::in_session {script {folder ""}} {
    variable runs
    if {$folder eq ""} {
        set folder [file join $::measure_test::folder run[incr runs]]
    }
    upvar 1 session session
    set session [weft::ngspice::open_session $folder]
    try {
        return [uplevel 1 $script]
    } finally {
        weft::ngspice::close_session session
    }
}

# Bench of a test cell with one input A and one output Y
proc ::measure_test::bench {cell {netlist ""} {inputs A}} {
    variable cells
    variable corner
    if {$netlist eq ""} {
        set netlist [file join $cells $cell.spice]
    }
    return [weft::measure::bench $cell $inputs Y $netlist $corner]
}

# One arc point of A to Y, slew in ns and load in pF
proc ::measure_test::arc {bench edge input_edge slew load} {
    set arc [dict create related A pin Y when "" edge $edge input_edge $input_edge levels {}]
    in_session {
        weft::measure::arc_point session $bench $arc [expr {$slew * 1e-9}] [expr {$load * 1e-12}]
    }
}

# Receiver of pin A, slew in ns and load in pF
proc ::measure_test::receiver {bench edge slew load} {
    in_session {
        weft::measure::receiver session $bench A $edge {} [expr {$slew * 1e-9}] [dict create Y [expr {$load * 1e-12}]]
    }
}

# Whether a value is within a share of an expected one
proc ::measure_test::near {value expected share} {
    expr {abs($value - $expected) <= $share * abs($expected)}
}

# Copy of corners.spi with one change, used as the model sections
proc ::measure_test::models {name map} {
    variable folder
    set channel [open [file join $::root corners corners.spi]]
    set text [read $channel]
    close $channel
    set path [file join $folder $name.spi]
    set channel [open $path w]
    puts -nonewline $channel [string map $map $text]
    close $channel
    return $path
}

# Run a script with other model sections
proc ::measure_test::with_models {path script} {
    set saved $weft::measure::models
    set weft::measure::models $path
    try {
        return [uplevel 1 $script]
    } finally {
        set weft::measure::models $saved
    }
}

# Receiver hand check: capin's input is a plain 2 fF capacitor
foreach {number edge} {1 rise 2 fall} {
    tcltest::test measure-$number "capin receiver $edge: charge to, from and over the full swing is 2 fF within 1 %" -body {
        set result [measure_test::receiver [measure_test::bench capin] $edge 0.05 0.004]
        puts [format "  capin A %s: %.5f fF to the threshold, %.5f fF from it, %.5f fF over the full swing, expected 2 fF" $edge \
            [expr {[dict get $result first] * 1000}] [expr {[dict get $result second] * 1000}] [expr {[dict get $result full] * 1000}]]
        lmap name {first second full} {measure_test::near [dict get $result $name] 0.002 0.01}
    } -result {1 1 1}
}

# Receiver hand check: capstep's input is 2 fF up to 80 % of the swing and 6 fF
# above it, so the charge from the threshold to 80 % is 2 fF, and over the
# full swing (2 * 1.44 + 6 * 0.36) / 1.8 = 2.8 fF. A second capacitance
# taken to the rail would be (2 * 0.54 + 6 * 0.36) / 0.9 = 3.6 fF on the
# rise.
tcltest::test measure-2b "capstep receiver rise: 2 fF to and from the threshold to 80 %, 2.8 fF over the full swing" -body {
    set result [measure_test::receiver [measure_test::bench capstep] rise 0.05 0.004]
    puts [format "  capstep A rise: %.5f fF to the threshold, %.5f fF from it to 80 %%, %.5f fF over the full swing" \
        [expr {[dict get $result first] * 1000}] [expr {[dict get $result second] * 1000}] [expr {[dict get $result full] * 1000}]]
    lmap name {first second full} expected {0.002 0.002 0.0028} {measure_test::near [dict get $result $name] $expected 0.01}
} -result {1 1 1}

# Arc hand check: capin's output is an ideal inverter of its input
foreach {number edge input_edge slew load} {3 fall rise 0.05 0.004 4 rise fall 0.2 0.012 5 fall rise 0.01 0.001} {
    tcltest::test measure-$number "capin $edge output from a $input_edge input at $slew ns, $load pF: delay 0 within 1 ps, transition the input slew within 1 %" -body {
        set result [measure_test::arc [measure_test::bench capin] $edge $input_edge $slew $load]
        puts [format "  capin A->Y %s at %s ns, %s pF: delay %.4f ps, transition %.5f ns against a slew of %s ns" $edge $slew $load \
            [expr {[dict get $result delay] * 1000}] [dict get $result transition] $slew]
        list [expr {abs([dict get $result delay]) <= 0.001}] [measure_test::near [dict get $result transition] $slew 0.01]
    } -result {1 1}
}

# Edges of an inverting arc, as the characteriser picks them
tcltest::test measure-6 {a negative unate arc takes a rising input for a falling output and the reverse} -body {
    weft::lib::clear
    define_template -type delay -index_1 {0.01 0.1} -index_2 {0.001 0.01} delay_edges
    define_template -type power -index_1 {0.01 0.1} -index_2 {0.001 0.01} power_edges
    foreach {cell function} {inverter "!A" buffer "A"} {
        define_cell -input {A} -output {Y} -pinlist {A Y VPWR VGND VPB VNB} -function [list Y $function] \
            -delay delay_edges -power power_edges $cell
        define_arc -type combinational -related_pin A -pin Y $cell
    }
    set result {}
    foreach cell {inverter buffer} {
        set arc [lindex [dict get $weft::lib::cells $cell arcs] 0]
        lappend result [dict get $arc edges fall input_edge] [dict get $arc edges rise input_edge]
    }
    weft::lib::clear
    set result
} -result {rise fall fall rise}

tcltest::test measure-7 {a swapped edge on capin fails naming the cell, the arc and the point} -body {
    measure_test::arc [measure_test::bench capin] fall fall 0.05 0.004
} -returnCodes error -match glob -result {capin A->Y fall at slew 0.05 ns, load 0.004 pF: the outputs had not settled at * ns after 4 longer runs}

# Internal energy hand check on swinv
#
# A rising output takes (C + 5 fF) * vdd^2 from VPWR, of which the load's
# C * vdd^2 is taken out, and a falling output takes nothing from VPWR. The
# 1 Mohm from VPB to VGND puts 3.2 fJ a nanosecond of leakage into the supply
# energy, which must come out too. The output settles to within 0.1 % of vdd,
# so the charge left is below 0.1 % of 17 fF times vdd, 0.34 % of 16.2 fJ at
# the heaviest load. The bound of 1 % of 16.2 fJ (0.162 fJ) holds that with
# room and catches half or double the energy, a swapped edge and the leakage.
foreach {number slew load} {8 0.05 0.004 9 0.2 0.012} {
    tcltest::test measure-$number "swinv internal energy at $slew ns, $load pF: 5 fF times vdd squared rising, zero falling" -body {
        set bench [measure_test::bench swinv]
        set rise [dict get [measure_test::arc $bench rise fall $slew $load] energy]
        set fall [dict get [measure_test::arc $bench fall rise $slew $load] energy]
        puts [format "  swinv A->Y at %s ns, %s pF: %.5f fJ rising against 16.2 fJ, %.5f fJ falling against 0" \
            $slew $load [expr {$rise * 1000}] [expr {$fall * 1000}]]
        list [measure_test::near $rise 0.0162 0.01] [expr {abs($fall) <= 0.01 * 0.0162}]
    } -result {1 1}
}

# Settling: slow drives Y through 1 Mohm into 5 fF, so with a 4 fF load the
# time constant is 9 ns and the output settles only in stretched runs
tcltest::test measure-10 {slow output: delay ln 2 and transition ln 4 times 9 ns within 0.5 %, after stretched runs} -body {
    set result [measure_test::arc [measure_test::bench slow] fall rise 0.05 0.004]
    puts [format "  slow A->Y fall: delay %.5f ns against %.5f, transition %.5f ns against %.5f, run to %.4g ns after the ramp" \
        [dict get $result delay] [expr {log(2) * 9}] [dict get $result transition] [expr {log(4) * 9}] [expr {[dict get $result after] * 1e9}]]
    list [measure_test::near [dict get $result delay] [expr {log(2) * 9}] 0.005] \
        [measure_test::near [dict get $result transition] [expr {log(4) * 9}] 0.005] [expr {[dict get $result after] > 9e-9}]
} -result {1 1 1}

# Missing and garbled netlists
tcltest::test measure-11 {an arc on a netlist path that does not exist fails naming the cell, the arc and the point} -body {
    measure_test::arc [measure_test::bench capin [file join $::measure_test::folder none.spice]] fall rise 0.05 0.004
} -returnCodes error -match glob -result {capin A->Y fall at slew 0.05 ns, load 0.004 pF: cannot read the netlist */build/unit/measure/none.spice}

tcltest::test measure-12 {a receiver on a netlist path that does not exist fails naming the cell, the pin and the point} -body {
    measure_test::receiver [measure_test::bench capin [file join $::measure_test::folder none.spice]] rise 0.05 0.004
} -returnCodes error -match glob -result {capin pin A rise at slew 0.05 ns, load 0.004 pF: cannot read the netlist */none.spice}

tcltest::test measure-13 {a leakage state on a netlist path that does not exist fails naming the cell and the state} -body {
    set bench [measure_test::bench capin [file join $::measure_test::folder none.spice]]
    measure_test::in_session {
        weft::measure::leakage session $bench {A 1} 1e-15
    }
} -returnCodes error -match glob -result {capin leakage when A: cannot read the netlist */none.spice}

tcltest::test measure-14 {a netlist with no .subckt of the cell fails naming the cell, the arc and the point} -body {
    measure_test::arc [measure_test::bench capin [file join $::measure_test::cells swinv.spice]] rise fall 0.2 0.012
} -returnCodes error -match glob -result {capin A->Y rise at slew 0.2 ns, load 0.012 pF: the netlist */tests/cases/cells/swinv.spice holds no .subckt capin}

tcltest::test measure-15 {a port that is neither a pin nor a supply fails naming the cell, the arc and the point} -body {
    measure_test::arc [measure_test::bench extraport] fall rise 0.05 0.004
} -returnCodes error -match glob -result {extraport A->Y fall at slew 0.05 ns, load 0.004 pF: netlist port EN is neither a pin nor a supply}

tcltest::test measure-16 {a pin that is not a port fails naming the cell, the arc and the point} -body {
    set arc [dict create related A pin Y when "" edge fall input_edge rise levels {B 0}]
    set bench [measure_test::bench capin "" {A B}]
    measure_test::in_session {
        weft::measure::arc_point session $bench $arc 5e-11 4e-15
    }
} -returnCodes error -match glob -result {capin A->Y fall at slew 0.05 ns, load 0.004 pF: pin B is not a port of the netlist */capin.spice (A Y VPWR VGND VPB VNB)}

tcltest::test measure-17 {a netlist that ngspice cannot expand fails naming the cell, the arc and the point} -body {
    measure_test::arc [measure_test::bench garbled] fall rise 0.05 0.004
} -returnCodes error -match glob -result {garbled A->Y fall at slew 0.05 ns, load 0.004 pF: ngspice: *unknown subckt*}

# Model sections
tcltest::test measure-18 {a process section that the model file lacks fails naming the cell, the arc and the point} -body {
    set path [measure_test::models no_ktt {".lib Ktt" ".lib Kxx" ".endl Ktt" ".endl Kxx"}]
    measure_test::with_models $path {
        measure_test::arc [measure_test::bench capin] fall rise 0.05 0.004
    }
} -returnCodes error -match glob -result {capin A->Y fall at slew 0.05 ns, load 0.004 pF: model library */build/unit/measure/no_ktt.spi has no complete section Ktt}

tcltest::test measure-19 {a model include that cannot be read fails naming the cell, the arc and the point} -body {
    set path [measure_test::models no_include {continuous/parameters_fet_tt.spice continuous/parameters_fet_none.spice}]
    measure_test::with_models $path {
        measure_test::arc [measure_test::bench capin] fall rise 0.05 0.004
    }
} -returnCodes error -match glob -result {capin A->Y fall at slew 0.05 ns, load 0.004 pF: section Ktt of */no_include.spi includes */continuous/parameters_fet_none.spice, which cannot be read}

tcltest::test measure-20 {a model file that does not exist fails naming the cell, the pin and the point} -body {
    measure_test::with_models [file join $::measure_test::folder none.spi] {
        measure_test::receiver [measure_test::bench capin] fall 0.05 0.004
    }
} -returnCodes error -match glob -result {capin pin A fall at slew 0.05 ns, load 0.004 pF: cannot read the model sections */none.spi}

# Measures and runs that ngspice cannot complete
tcltest::test measure-21 {an output that never switches fails the crossing naming the cell, the arc and the point} -body {
    measure_test::arc [measure_test::bench stuck] rise fall 0.05 0.004
} -returnCodes error -match glob -result {stuck A->Y rise at slew 0.05 ns, load 0.004 pF: ngspice: Error: measure  t_out  when(WHEN) : out of interval*}

tcltest::test measure-22 {an output that never reaches its rail fails naming the cell, the arc and the point} -body {
    measure_test::arc [measure_test::bench stuck] fall rise 0.2 0.012
} -returnCodes error -match glob -result {stuck A->Y fall at slew 0.2 ns, load 0.012 pF: the outputs had not settled at * ns after 4 longer runs}

tcltest::test measure-23 {a deck that ngspice does not load fails naming the cell, the arc and the point} -body {
    set arc [dict create related A pin Y when "" edge fall input_edge rise levels {}]
    set bench [measure_test::bench capin]
    measure_test::in_session {
        weft::measure::arc_point session $bench $arc 5e-11 4e-15
    } [file join $::measure_test::folder history!expanded]
} -returnCodes error -match glob -result {capin A->Y fall at slew 0.05 ns, load 0.004 pF: ngspice: *event not found*}

# Full-swing capacitance of a pin from both edges: (2.36 + 1.18) / 2 = 1.77 fF
tcltest::test measure-24 {the full-swing capacitance is the mean of unequal rise and fall charges, as a hand calculation gives} -body {
    set charges [dict create rise [dict create first 2.51e-3 full 2.36e-3] fall [dict create first 1.73e-3 full 1.18e-3]]
    format %.6g [weft::measure::swing_capacitance $charges "cell pin Z"]
} -result 0.00177

tcltest::test measure-25 {the full-swing capacitance is the same with the edges given in the other order} -body {
    set charges [dict create fall [dict create full 1.18e-3] rise [dict create full 2.36e-3]]
    format %.6g [weft::measure::swing_capacitance $charges "cell pin Z"]
} -result 0.00177

tcltest::test measure-26 {a missing edge or a garbled or zero charge fails naming the pin} -body {
    set result {}
    foreach charges [list [dict create rise [dict create full 2.36e-3]] \
        [dict create rise [dict create full 2.36e-3] fall [dict create full abc]] \
        [dict create rise [dict create full 0.0] fall [dict create full 1.18e-3]]] {
        catch {weft::measure::swing_capacitance $charges "cell pin Z"} message
        lappend result $message
    }
    set result
} -result {{cell pin Z: no full-swing charge of the fall edge} {cell pin Z: the fall full-swing capacitance abc pF is not physical} {cell pin Z: the rise full-swing capacitance 0.0 pF is not physical}}
