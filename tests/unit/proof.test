# Net proof tests at GtKttTtVt


namespace eval ::proof_test {
    variable folder [file join $::root build unit proof]
    variable nets [file join $::root tests cases nets]
    variable ladder [file join $::root tests cases nets ladder]
    variable library [file join $::root tests cases nets receiver.lib]
    variable runs 0
}
file delete -force $::proof_test::folder
file mkdir $::proof_test::folder

# Ladder net, with the cells' schematics as driver and load unless others are given
proc ::proof_test::net {args} {
    variable ladder
    set options [dict create -spef [file join $ladder ladder.spef] -spice [file join $ladder ladder.spice] \
        -subckt ladder_wire \
        -driver [list netlist [file join $::root cells weft_inv_1 weft_inv_1.spice]] \
        -load [list netlist [file join $::root cells weft_inv_4 weft_inv_4.spice]]]
    return [weft::proof::net_case wire {*}[dict merge $options $args]]
}

# Ladder net driven by the step test cell from a 1 ps input edge
proc ::proof_test::step_net {args} {
    variable nets
    set driver [list cell step netlist [file join $nets step.spice]]
    if {[dict exists $args -driver]} {
        set driver [dict merge $driver [dict get $args -driver]]
    }
    return [net -slew 1e-12 {*}$args -driver $driver]
}

# Inverting ideal driver of a gain behind a resistor, written for a test
proc ::proof_test::driver {name gain ohms} {
    variable folder
    set path [file join $folder $name.spice]
    set channel [open $path w]
    puts $channel "* Test driver $name: an inverting source of gain $gain behind $ohms ohm"
    puts $channel ".subckt $name A Y VPWR VGND VPB VNB"
    puts $channel "e_drive drive VGND VPWR A $gain"
    puts $channel "r_drive drive Y $ohms"
    puts $channel ".ends $name"
    close $channel
    return [list cell $name netlist $path]
}

# One run at GtKttTtVt in a fresh folder
proc ::proof_test::run {net edge run {values {}} {kit sky130}} {
    variable folder
    variable runs
    return [weft::proof::simulate $net GtKttTtVt [file join $folder run[incr runs]] $edge $run $values $kit]
}

# Copy of a test file with changes, in the scratch folder
proc ::proof_test::copy {source name map} {
    variable folder
    set channel [open $source]
    set text [read $channel]
    close $channel
    set changed [string map $map $text]
    if {$changed eq $text} {
        error "the changes [list $map] leave $source as it is"
    }
    set path [file join $folder $name]
    set channel [open $path w]
    puts -nonewline $channel $changed
    close $channel
    return $path
}

# Whether a value is within a share of an expected one
proc ::proof_test::near {value expected share} {
    expr {abs($value - $expected) <= $share * abs($expected)}
}

# Value in ps or fF, for the progress lines
proc ::proof_test::ps {seconds} {
    format %.3f [expr {$seconds * 1e12}]
}
proc ::proof_test::ff {farads} {
    format %.4f [expr {$farads * 1e15}]
}

# Wire of the ladder: SPEF against SPICE
tcltest::test proof-1 {the ladder SPEF and SPICE hold the same three 200 ohm and 15 fF segments} -body {
    set wire [weft::proof::check_wire [proof_test::net]]
    set sums {}
    foreach source {spef wire} {
        set ohms 0
        foreach resistor [dict get $wire $source resistors] {
            set ohms [expr {$ohms + [lindex $resistor 2]}]
        }
        set farads 0
        foreach value [dict values [dict get $wire $source caps]] {
            set farads [expr {$farads + $value}]
        }
        lappend sums [format %.6g $ohms] [format %.6g [expr {$farads * 1e15}]] [llength [dict get $wire $source resistors]]
    }
    puts "  ladder: SPEF $sums ohm, fF and resistors, then SPICE, against 600 ohm, 45 fF and 3 resistors"
    list [dict get $wire near] [dict get $wire far] {*}$sums
} -result {u1_Y u2_A 600 45 3 600 45 3}

tcltest::test proof-2 {a SPEF in pF and kohm equals the ladder SPICE in fF and ohm} -body {
    set spef [proof_test::copy [file join $::proof_test::ladder ladder.spef] units.spef {
        "*C_UNIT 1 FF" "*C_UNIT 1 PF" "*R_UNIT 1 OHM" "*R_UNIT 1 KOHM" "wire 45" "wire 0.045"
        " 15\n" " 0.015\n" " 200\n" " 0.2\n"}]
    dict get [weft::proof::check_wire [proof_test::net -spef $spef]] far
} -result u2_A

foreach {number name map message} {
    3 spice_r_high {"r_2 wire_1 wire_2 200" "r_2 wire_1 wire_2 210"}
      {the resistors from wire_1 to wire_2 are '200.0' ohm in the SPEF and '210.0' ohm in the SPICE}
    4 spice_c_moved {"c_1 wire_1 0 15f" "c_1 wire_2 0 15f"}
      {the capacitance at wire_1 is 15 fF in the SPEF and 0 fF in the SPICE}
    5 spice_ports {".subckt ladder_wire u1_Y u2_A" ".subckt ladder_wire u2_A u1_Y"}
      {the subcircuit's ports are 'u2_A u1_Y', not 'u1_Y u2_A'}
    6 spice_parallel {"r_3 wire_2 u2_A 200" "r_3 wire_2 u2_A 200\nr_4 wire_2 u2_A 200"}
      {the resistors from u2_A to wire_2 are '200.0' ohm in the SPEF and '200.0 200.0' ohm in the SPICE}
} {
    tcltest::test proof-$number "a SPICE wire that differs from the SPEF fails naming the element ($name)" -body {
        weft::proof::check_wire [proof_test::net -spice [proof_test::copy [file join $::proof_test::ladder ladder.spice] $name.spice $map]]
    } -returnCodes error -match glob -result "the SPEF */ladder.spef and the SPICE */$name.spice differ: $message"
}

tcltest::test proof-7 {a SPEF resistor above the SPICE one fails, the other order of proof-3} -body {
    weft::proof::check_wire [proof_test::net -spef [proof_test::copy [file join $::proof_test::ladder ladder.spef] spef_r_high.spef \
        {"2 wire:1 wire:2 200" "2 wire:1 wire:2 210"}]]
} -returnCodes error -match glob -result {the SPEF */spef_r_high.spef and the SPICE */ladder.spice differ: the resistors from wire_1 to wire_2 are '210.0' ohm in the SPEF and '200.0' ohm in the SPICE}

# Garbled SPEF files
foreach {number name map message} {
    8 short_resistor {"3 wire:2 u2:A 200" "3 wire:2 u2:A"} {line 28: cannot read the resistor '3 wire:2 u2:A'}
    9 bad_number {"2 wire:2 15" "2 wire:2 1x5"} {line 23: '1x5' is not a positive number}
    10 wrong_total {"*D_NET wire 45" "*D_NET wire 46"} {, net wire: the capacitors add up to 45 fF, not the total 46 fF}
    11 no_end {"1 u2:Y out 0.001\n*END" "1 u2:Y out 0.001"} {: net out has no *END}
    12 other_net {"*D_NET wire 45" "*D_NET route 45" "wire:" "route:"} { holds no *D_NET wire}
    13 coupling {"2 wire:2 15" "2 wire:2 wire:1 15"} {line 23: coupling capacitance is not read, only capacitance to ground}
    14 open_node {"2 wire:1 wire:2 200" "2 wire:1 wire:9 200"} {, net wire: node u2:A is not connected to the driver u1:Y}
    15 foreign_node {"1 wire:1 15" "1 other:1 15"} {, net wire: node other:1 is neither a connection nor an internal node of the net}
    16 no_cap_unit {"*C_UNIT 1 FF" ""} {line 17: *D_NET before *C_UNIT}
    17 bad_unit {"*R_UNIT 1 OHM" "*R_UNIT 1 MOHM"} {line 13: *R_UNIT takes a number and one of OHM, KOHM}
    18 no_header {"*SPEF \"IEEE 1481-1998\"" ""} {line 2: the file does not begin with *SPEF}
    19 bad_section {"*CONN" "*CONNS"} {line 18: '*CONNS' stands outside *CONN, *CAP and *RES}
    20 bad_direction {"*I u2:A I" "*I u2:A X"} {line 20: cannot read the connection '*I u2:A X *D weft_inv_4'}
    21 unknown_header {"*VENDOR" "*SELLER"} {line 4: cannot read the line '*SELLER "weft-drive"'}
    22 unquoted {"*DESIGN \"ladder\"" "*DESIGN ladder"} {line 2: *DESIGN takes quoted strings}
    23 long_delimiter {"*DELIMITER :" "*DELIMITER ::"} {line 9: *DELIMITER takes one character}
    24 no_total {"*D_NET wire 45" "*D_NET wire"} {line 17: *D_NET takes a net name and its total capacitance}
    25 two_drivers {"*I u2:A I" "*I u2:A O"} {, net wire: 2 driving connections, not one}
    26 bad_time_unit {"*T_UNIT 1 NS" "*T_UNIT x NS"} {line 11: 'x' is not a positive number}
    27 long_capacitor {"1 wire:1 15" "1 wire:1 15 16 17"} {line 22: cannot read the capacitor '1 wire:1 15 16 17'}
    28 twice {"*END" "*END\n*D_NET wire 45\n*END"} {line 30: net wire is given twice}
    29 nested {"3 wire:2 u2:A 200\n*END" "3 wire:2 u2:A 200"} {line 33: *D_NET out begins inside net wire, which has no *END}
    30 negative_total {"*D_NET out 0" "*D_NET out -1"} {line 34: '-1' is not a number of zero or more}
} {
    tcltest::test proof-$number "a garbled SPEF fails naming the file and line or net ($name)" -body {
        set path [proof_test::copy [file join $::proof_test::ladder ladder.spef] $name.spef $map]
        weft::proof::read_spef $path wire
    } -returnCodes error -match glob -result "*/$name.spef*$message"
}

tcltest::test proof-31 {a SPEF file that does not exist fails naming it} -body {
    weft::proof::read_spef [file join $::proof_test::folder none.spef] wire
} -returnCodes error -match glob -result {cannot read the SPEF file */build/unit/proof/none.spef}

tcltest::test proof-32 {a run on a garbled SPEF fails naming the net, corner, edge and run} -body {
    set path [proof_test::copy [file join $::proof_test::ladder ladder.spef] run_garbled.spef {"3 wire:2 u2:A 200" "3 wire:2 u2:A"}]
    proof_test::run [proof_test::step_net -spef $path] rise capacitor {c 1e-14}
} -returnCodes error -match glob -result {net wire at GtKttTtVt, rising input, capacitor run: */run_garbled.spef line 28: cannot read the resistor '3 wire:2 u2:A'}

# Garbled SPICE wires
foreach {number name map message} {
    33 inductor {"r_2 wire_1 wire_2 200" "l_2 wire_1 wire_2 200"} {line 8: cannot read the line 'l_2 wire_1 wire_2 200'}
    34 floating_cap {"c_2 wire_2 0 15f" "c_2 wire_2 wire_1 15f"} {line 9: capacitor c_2 is not to ground}
    35 bad_value {"c_2 wire_2 0 15f" "c_2 wire_2 0 15x"} {line 9: '15x' is not a number}
    36 other_name {".subckt ladder_wire" ".subckt other_wire"} { holds no .subckt ladder_wire}
    37 no_ends {".ends ladder_wire" ""} {: .subckt ladder_wire has no .ends}
} {
    tcltest::test proof-$number "a garbled SPICE wire fails naming the file and line ($name)" -body {
        set path [proof_test::copy [file join $::proof_test::ladder ladder.spice] $name.spice $map]
        weft::proof::read_wire $path ladder_wire
    } -returnCodes error -match glob -result "*/$name.spice*$message"
}

tcltest::test proof-38 {SPICE numbers take their scale suffixes} -body {
    lmap text {15f 0.2k 1meg 2.5e-3 1e3p 4.7u 3n 2m 1g 1t} {format %.6g [weft::proof::spice_number $text test]}
} -result {1.5e-14 200 1e+06 0.0025 1e-09 4.7e-06 3e-09 0.002 1e+09 1e+12}

tcltest::test proof-39 {a SPICE value of zero is not taken} -body {
    weft::proof::spice_number 0 test
} -returnCodes error -result {test: '0.0' is not a positive number}

# Receiver tables of the hand-written test library
#
# At 0.4 ns the rise C1 lies halfway from 0.005 to 0.006 pF, at 1.2 ns two
# thirds of the way from 0.006 to 0.0075 pF in the last interval, and at
# 0.1 ns a third of the way from 0.004 to 0.005 pF.
foreach {number slew expected} {
    40 0.4e-9 {5.5 11.75 13.75 3.85}
    41 1.2e-9 {7 13.5 15.5 4.7333}
    42 0.1e-9 {4.3333 10.333 12.333 3.1667}
    43 0.05e-9 {4 10 12 3}
    44 1.5e-9 {7.5 14 16 5}
} {
    tcltest::test proof-$number "receiver C1 and C2 at [expr {$slew * 1e9}] ns, rise then fall, against hand interpolation in fF" -body {
        set result {}
        foreach edge {rise fall} {
            set values [weft::proof::receiver_values $::proof_test::library weft_inv_4 A $edge $slew]
            lappend result [format %.5g [expr {[dict get $values c1] * 1e15}]] [format %.5g [expr {[dict get $values c2] * 1e15}]]
        }
        puts "  receiver at [expr {$slew * 1e9}] ns: C1 rise, C2 rise, C1 fall, C2 fall $result fF against $expected"
        set result
    } -result $expected
}

foreach {number slew end} {45 0.04995e-9 below 46 1.5015e-9 above} {
    tcltest::test proof-$number "a slew 0.1 % $end the receiver index fails naming the library, pin and table" -body {
        weft::proof::receiver_values $::proof_test::library weft_inv_4 A rise $slew
    } -returnCodes error -match glob -result "*/receiver.lib, weft_inv_4 pin A: receiver_capacitance1_rise: the slew [expr {$slew * 1e9}] ns lies outside its index from 0.05 to 1.5 ns"
}

foreach {number name cell map message} {
    47 two_axes.lib two_axes {} {two_axes pin A: receiver_capacitance1_rise: the template receiver_2x2 is not indexed by input_net_transition alone}
    48 no_receiver.lib no_receiver {} {no_receiver pin A: pin (A) holds 0 groups receiver_capacitance, not one}
    49 no_cell.lib nothere {} {nothere pin A: library (receiver_test) holds 0 groups cell (nothere), not one}
    50 picoseconds.lib weft_inv_4 {"\"1ns\"" "\"1ps\""} {weft_inv_4 pin A: time_unit is 1ps, not 1ns}
    51 femtofarads.lib weft_inv_4 {"(1, pf)" "(1, ff)"} {weft_inv_4 pin A: capacitive_load_unit is (1, ff), not (1, pf)}
    52 zero.lib weft_inv_4 {"0.005, 0.006, 0.0075" "0.005, -0.006, 0.0075"} {weft_inv_4 pin A: receiver_capacitance1_rise: -0.0005 pF is not a capacitance}
    53 no_index.lib weft_inv_4 {"index_1 (\"0.05, 0.2, 0.6, 1.5\");\n          values (\"0.004," "values (\"0.004,"} {weft_inv_4 pin A: receiver_capacitance1_rise is not a table with its own index_1 and one row of values}
    54 garbled.lib weft_inv_4 {"values (\"0.004," "values (\"0.004,,"} {* not a number*}
    55 unclosed.lib weft_inv_4 {"  cell (no_receiver) \{" "  cell (no_receiver) "} {weft_inv_4 pin A: */unclosed.lib: unexpected '\}' after the last group}
    56 short_row.lib weft_inv_4 {"0.004, 0.005, 0.006, 0.0075" "0.004, 0.005, 0.006"} {weft_inv_4 pin A: receiver_capacitance1_rise has 3 values on 4 index points}
    57 flat_index.lib weft_inv_4 {"index_1 (\"0.05, 0.2, 0.6, 1.5\");\n          values (\"0.004," "index_1 (\"0.05, 0.2, 0.2, 1.5\");\n          values (\"0.004,"} {weft_inv_4 pin A: receiver_capacitance1_rise: the index does not rise (0.05, 0.2, 0.2, 1.5)}
} {
    tcltest::test proof-$number "a receiver table that cannot be used fails naming the library and pin ($name)" -body {
        set path $::proof_test::library
        if {[llength $map] > 0} {
            set path [proof_test::copy $::proof_test::library $name $map]
        }
        weft::proof::receiver_values $path $cell A rise 0.4e-9
    } -returnCodes error -match glob -result "*/[expr {[llength $map] > 0 ? $name : "receiver.lib"}], $message"
}

tcltest::test proof-58 {a Liberty file that does not exist fails naming it} -body {
    weft::proof::receiver_values [file join $::proof_test::folder none.lib] weft_inv_4 A rise 0.4e-9
} -returnCodes error -match glob -result {*/none.lib, weft_inv_4 pin A: cannot read the Liberty file */build/unit/proof/none.lib}

# Step through a resistor into the ladder and a 10 fF load
#
# The 5 kohm driver and the first 200 ohm see all 55 fF, the second segment
# 40 fF and the third 25 fF, so the Elmore delay is 299 ps. The driver
# dominates, so the far end is nearly one pole: ln 2 and ln 4 times Elmore
# give 207.25 ps to 50 % and 414.50 ps from 20 to 80 %, which the exact
# response of the four-node ladder beats by 0.7 % and 1.6 %.
foreach {number edge} {59 rise 60 fall} {
    tcltest::test proof-$number "step through 5 kohm into the ladder, $edge input: delay ln 2 and transition ln 4 times Elmore, within 1.5 % and 3 %" -body {
        set result [proof_test::run [proof_test::step_net] $edge capacitor {c 10e-15}]
        puts "  step $edge: delay [proof_test::ps [dict get $result delay]] ps against 207.251, transition [proof_test::ps [dict get $result transition]] ps against 414.502"
        list [proof_test::near [dict get $result delay] 207.251e-12 0.015] [proof_test::near [dict get $result transition] 414.502e-12 0.03]
    } -result {1 1}
}

# A 100 kohm driver puts the time constant at 5.5 ns, past the first 3 ns
# run, so the run is stretched. Elmore is then 5.524 ns and ln 2 times it
# 3.829 ns, which the exact response matches within 0.05 %.
tcltest::test proof-61 {step through 100 kohm settles in a stretched run, with a delay of ln 2 times Elmore within 0.5 %} -body {
    set result [proof_test::run [proof_test::step_net -driver [proof_test::driver slow_step 1 100k]] rise capacitor {c 10e-15}]
    puts "  slow step: delay [proof_test::ps [dict get $result delay]] ps against 3828.95, run to [proof_test::ps [dict get $result stop]] ps"
    list [proof_test::near [dict get $result delay] 3828.95e-12 0.005] [expr {[dict get $result stop] > 4e-9}]
} -result {1 1}

# Receiver playback against plain capacitors
foreach {number edge} {62 rise 63 fall} {
    tcltest::test proof-$number "inv_1 into the ladder, $edge input: playback with C1 = C2 = 8 fF equals a plain 8 fF within 0.1 %" -body {
        set net [proof_test::net]
        set plain [proof_test::run $net $edge capacitor {c 8e-15}]
        set playback [proof_test::run $net $edge playback {c1 8e-15 c2 8e-15}]
        puts "  inv_1 $edge: delay [proof_test::ps [dict get $playback delay]] against [proof_test::ps [dict get $plain delay]] ps,\
            transition [proof_test::ps [dict get $playback transition]] against [proof_test::ps [dict get $plain transition]] ps"
        list [proof_test::near [dict get $playback delay] [dict get $plain delay] 0.001] \
            [proof_test::near [dict get $playback transition] [dict get $plain transition] 0.001]
    } -result {1 1}
}

# Up to its first 50 % crossing the pin sees C1 alone, so the delay equals
# that of a plain C1, and the transition lies between those of C1 and C2
foreach {number edge c1 c2} {64 rise 10 3 65 fall 10 3 66 rise 3 10 67 fall 3 10} {
    tcltest::test proof-$number "step into the ladder, $edge input, C1 $c1 fF and C2 $c2 fF: the delay of a plain C1 within 0.1 %, the transition between" -body {
        set net [proof_test::step_net]
        set playback [proof_test::run $net $edge playback [dict create c1 ${c1}e-15 c2 ${c2}e-15]]
        set first [proof_test::run $net $edge capacitor [dict create c ${c1}e-15]]
        set second [proof_test::run $net $edge capacitor [dict create c ${c2}e-15]]
        set transitions [lmap result [list $first $playback $second] {dict get $result transition}]
        puts "  step $edge, C1 $c1 C2 $c2: delay [proof_test::ps [dict get $playback delay]] against [proof_test::ps [dict get $first delay]] ps,\
            transitions of C1, playback and C2 [lmap value $transitions {proof_test::ps $value}] ps"
        list [proof_test::near [dict get $playback delay] [dict get $first delay] 0.001] \
            [expr {[lindex $transitions 1] > min([lindex $transitions 0], [lindex $transitions 2])
                   && [lindex $transitions 1] < max([lindex $transitions 0], [lindex $transitions 2])}]
    } -result {1 1}
}

# Rise and fall tables in the full proof
#
# A rising input makes a falling pin, which must take the fall tables. With
# the tables exchanged, C1 moves from about 14 fF to about 6 fF, which moves
# the 5 kohm driver's delay by far more than 5 %.
tcltest::test proof-68 {prove takes the fall tables for a rising input and the rise tables for a falling one, and exchanged tables move each delay by more than twice 5 %} -body {
    set net [proof_test::step_net]
    set proof [weft::proof::prove $net GtKttTtVt [file join $::proof_test::folder prove] $::proof_test::library]
    set swapped_library [proof_test::copy $::proof_test::library swapped.lib {_rise _fall _fall _rise}]
    set swapped [weft::proof::prove $net GtKttTtVt [file join $::proof_test::folder swapped] $swapped_library]
    set result {}
    foreach edge {rise fall} {
        set pin [weft::proof::pin_edge $edge]
        set slew [dict get $proof $edge reference transition]
        set expected [weft::proof::receiver_values $::proof_test::library weft_inv_4 A $pin $slew]
        set used [dict get $proof $edge receiver]
        set delay [dict get $proof $edge playback delay]
        set moved [dict get $swapped $edge playback delay]
        set shift [expr {abs($moved - $delay) / max(0.05 * $delay, 2e-12)}]
        puts "  prove $edge input: pin $pin at [proof_test::ps $slew] ps, C1 [proof_test::ff [dict get $used c1]] C2 [proof_test::ff [dict get $used c2]] fF,\
            delay [proof_test::ps $delay] ps, exchanged [proof_test::ps $moved] ps, [format %.2f $shift] allowances, reference [proof_test::ps [dict get $proof $edge reference delay]] ps"
        lappend result $pin [expr {$used eq $expected}] [expr {$shift > 2}] [dict exists $proof $edge reference out_delay]
    }
    set result
} -result {fall 1 1 1 rise 1 1 1}

# Hand values of the fall tables at the proof's slew, checked apart from receiver_values
tcltest::test proof-69 {the rising input's C1 and C2 are the fall tables interpolated by hand at the reference slew} -body {
    set proof [weft::proof::prove [proof_test::step_net] GtKttTtVt [file join $::proof_test::folder prove_hand] $::proof_test::library]
    set slew [expr {[dict get $proof rise reference transition] * 1e9}]
    set index {0.05 0.2 0.6 1.5}
    set c1 {0.012 0.013 0.0145 0.016}
    set c2 {0.003 0.0035 0.0042 0.005}
    for {set i 0} {$i < 2 && $slew >= [lindex $index $i+1]} {incr i} {}
    set u [expr {($slew - [lindex $index $i]) / ([lindex $index $i+1] - [lindex $index $i])}]
    set hand1 [expr {((1 - $u) * [lindex $c1 $i] + $u * [lindex $c1 $i+1]) * 1e-12}]
    set hand2 [expr {((1 - $u) * [lindex $c2 $i] + $u * [lindex $c2 $i+1]) * 1e-12}]
    puts "  rising input at [format %.4f $slew] ns: C1 [proof_test::ff [dict get $proof rise receiver c1]] against [proof_test::ff $hand1] fF,\
        C2 [proof_test::ff [dict get $proof rise receiver c2]] against [proof_test::ff $hand2] fF"
    list [proof_test::near [dict get $proof rise receiver c1] $hand1 1e-9] [proof_test::near [dict get $proof rise receiver c2] $hand2 1e-9]
} -result {1 1}

# Missing and garbled inputs
tcltest::test proof-70 {a driver netlist that does not exist fails naming the net, corner, edge and run} -body {
    proof_test::run [proof_test::net -driver [list netlist [file join $::proof_test::folder none.spice]]] rise reference
} -returnCodes error -match glob -result {net wire at GtKttTtVt, rising input, reference run: cannot read the netlist */build/unit/proof/none.spice}

tcltest::test proof-71 {a load netlist that does not exist fails the reference run naming the net, corner, edge and run} -body {
    proof_test::run [proof_test::net -load [list netlist [file join $::proof_test::folder none.spice]]] fall reference
} -returnCodes error -match glob -result {net wire at GtKttTtVt, falling input, reference run: cannot read the netlist */build/unit/proof/none.spice}

tcltest::test proof-72 {a corner of the kit nokit fails naming the net, corner, edge and run} -body {
    proof_test::run [proof_test::step_net] rise capacitor {c 1e-14} nokit
} -returnCodes error -match glob -result {net wire at GtKttTtVt, rising input, capacitor run: kit nokit is unknown*}

tcltest::test proof-73 {a corner name that the table lacks fails naming the net, corner, edge and run} -body {
    weft::proof::simulate [proof_test::step_net] GtKzzTtVt [file join $::proof_test::folder badcorner] fall capacitor {c 1e-14}
} -returnCodes error -result {net wire at GtKzzTtVt, falling input, capacitor run: corner GtKzzTtVt: Kzz is not a process name}

tcltest::test proof-74 {a driver with a port that is neither a pin nor a supply fails naming the port} -body {
    proof_test::run [proof_test::net -driver [list cell extraport netlist [file join $::root tests cases cells extraport.spice]]] rise capacitor {c 1e-14}
} -returnCodes error -match glob -result {net wire at GtKttTtVt, rising input, capacitor run: port EN of extraport in */extraport.spice is neither a pin of the net nor a supply}

tcltest::test proof-75 {a driver that never switches fails the crossing naming the net, corner, edge and run} -body {
    proof_test::run [proof_test::net -driver [list cell stuck netlist [file join $::root tests cases cells stuck.spice]]] rise capacitor {c 1e-14}
} -returnCodes error -match glob -result {net wire at GtKttTtVt, rising input, capacitor run: no crossing of u2_A at 50 % in * ns}

# Settling: a pin that ends 0.15 % of the supply short of its rail has not
# settled, one that ends 0.05 % short has
tcltest::test proof-76 {a pin that ends 0.15 % short of its rail fails naming the net, corner, edge and run} -body {
    proof_test::run [proof_test::step_net -driver [proof_test::driver short_far 0.9985 5k]] fall capacitor {c 1e-14}
} -returnCodes error -match glob -result {net wire at GtKttTtVt, falling input, capacitor run: the run had not settled at * ns after 4 longer runs (pin at 1.797 V)}

tcltest::test proof-77 {a pin that ends 0.05 % short of its rail has settled} -body {
    set result [proof_test::run [proof_test::step_net -driver [proof_test::driver short_near 0.9995 5k]] fall capacitor {c 1e-14}]
    expr {[dict get $result stop] < 4e-9}
} -result 1

tcltest::test proof-78 {a driver netlist that ngspice cannot expand fails with its exit status naming the net, corner, edge and run} -body {
    proof_test::run [proof_test::net -driver [list cell garbled netlist [file join $::root tests cases cells garbled.spice]]] rise capacitor {c 1e-14}
} -returnCodes error -match glob -result {net wire at GtKttTtVt, rising input, capacitor run: ngspice failed on */capacitor_rise.sp with exit status 1: *unknown subckt*}

tcltest::test proof-79 {a measure that ngspice prints as nan fails naming it} -body {
    weft::proof::measures [list "  Measurements for Transient Analysis" "t_in = 1.3e-10" "t_pin = nan"]
} -returnCodes error -result {ngspice gave 'nan' for t_pin}

tcltest::test proof-80 {a failed measure is left out of the values and out of the errors, and another error is kept} -body {
    set lines [list "Error: measure  t_pin  when(WHEN) : out of interval" " .meas tran t_pin when v(u2_a)=0.9 fall=1 failed!" \
        "  Measurements for Transient Analysis" "t_in                =   1.33333e-10" "Error: singular matrix"]
    list [weft::proof::measures $lines] [weft::proof::errors $lines]
} -result {{t_in 1.33333e-10} {{Error: singular matrix}}}

tcltest::test proof-81 {a run that is not reference, playback or capacitor fails naming it} -body {
    proof_test::run [proof_test::step_net] rise other
} -returnCodes error -result {net wire at GtKttTtVt, rising input, other run: run other is not one of reference, playback and capacitor}

tcltest::test proof-82 {an edge that is not rise or fall fails naming it} -body {
    proof_test::run [proof_test::step_net] up capacitor {c 1e-14}
} -returnCodes error -result {net wire at GtKttTtVt, up input, capacitor run: edge up is not rise or fall}

tcltest::test proof-83 {a proof whose Liberty lacks the load's receiver tables fails the playback naming the net, corner, edge and run} -body {
    set path [proof_test::copy $::proof_test::library no_tables.lib {"receiver_capacitance ()" "receiver_table ()"}]
    weft::proof::prove [proof_test::step_net] GtKttTtVt [file join $::proof_test::folder no_tables] $path
} -returnCodes error -match glob -result {net wire at GtKttTtVt, rising input, playback run: */no_tables.lib, weft_inv_4 pin A: pin (A) holds 0 groups receiver_capacitance, not one}

tcltest::test proof-84 {a driver instance that the SPEF does not connect fails naming the pin} -body {
    proof_test::run [proof_test::step_net -driver {instance u9}] rise capacitor {c 1e-14}
} -returnCodes error -match glob -result {net wire at GtKttTtVt, rising input, capacitor run: */ladder.spef, net wire: no *CONN of u9:Y with direction O}

tcltest::test proof-85 {a driver pin that is not a port of its cell fails naming the pin and cell} -body {
    proof_test::run [proof_test::step_net -driver {input B}] rise capacitor {c 1e-14}
} -returnCodes error -match glob -result {net wire at GtKttTtVt, rising input, capacitor run: pin B is not a port of step in */step.spice (A Y VPWR VGND VPB VNB)}

# Fake ngspice on the PATH, which prints a line and exits with a status
proc ::proof_test::with_fake_ngspice {status script} {
    variable folder
    set bin [file join $folder fake_bin]
    file mkdir $bin
    set path [file join $bin ngspice]
    set channel [open $path w]
    puts $channel "#!/bin/sh\necho \"fake ngspice run\"\nexit $status"
    close $channel
    file attributes $path -permissions 0755
    set saved $::env(PATH)
    set ::env(PATH) [expr {$status eq "none" ? $folder : "$bin:$saved"}]
    auto_reset
    try {
        return [uplevel 1 $script]
    } finally {
        set ::env(PATH) $saved
        auto_reset
    }
}

tcltest::test proof-86 {an ngspice that exits with status 3 and prints no error fails with the status and its last line} -body {
    proof_test::with_fake_ngspice 3 {
        proof_test::run [proof_test::step_net] fall capacitor {c 1e-14}
    }
} -returnCodes error -match glob -result {net wire at GtKttTtVt, falling input, capacitor run: ngspice failed on */capacitor_fall.sp with exit status 3: fake ngspice run}

tcltest::test proof-87 {an ngspice that exits with status 0 and prints no measure fails the crossing} -body {
    proof_test::with_fake_ngspice 0 {
        proof_test::run [proof_test::step_net] fall capacitor {c 1e-14}
    }
} -returnCodes error -match glob -result {net wire at GtKttTtVt, falling input, capacitor run: no crossing of in at 50 % in * ns}

tcltest::test proof-88 {a PATH without ngspice fails naming it} -body {
    proof_test::with_fake_ngspice none {
        proof_test::run [proof_test::step_net] fall capacitor {c 1e-14}
    }
} -returnCodes error -result {net wire at GtKttTtVt, falling input, capacitor run: ngspice is not on PATH}

foreach {number options message} {
    89 {-spef a.spef -spice a.spice} {net wire: -subckt is required}
    90 {-spef a.spef -spice a.spice -subckt w -slew 0} {net wire: -slew 0 is not a positive number}
    91 {-spef a.spef -spice a.spice -subckt w -out_load -1e-15} {net wire: -out_load -1e-15 is not a positive number}
    92 {-spef a.spef -spice a.spice -subckt w -colour red} {net wire: unknown option -colour (takes -spef, -spice, -subckt, -input, -output, -out_load, -slew, -driver, -load, -port, -precharge)}
    93 {-spef a.spef -spice} {net wire: options come in pairs}
} {
    tcltest::test proof-$number "a net description that cannot be used fails naming the net ($message)" -body {
        weft::proof::net_case wire {*}$options
    } -returnCodes error -result $message
}

# Ties of side inputs
#
# The gated test driver inverts A behind 5 kohm while B is high and holds
# its output high while B is low, so with B tied high it is the step driver
# of proof-59 and proof-60, with the same hand values.
proc ::proof_test::gated_driver {} {
    variable folder
    set path [file join $folder gated.spice]
    set channel [open $path w]
    puts $channel "* Test driver gated: !(A & B) from ideal sources behind 5 kohm"
    puts $channel ".subckt gated A B Y VPWR VGND VPB VNB"
    puts $channel "b_drive drive VGND v = V(B,VGND) > 0.5*V(VPWR,VGND) ? V(VPWR,A) : V(VPWR,VGND)"
    puts $channel "r_drive drive Y 5k"
    puts $channel ".ends gated"
    close $channel
    return [list cell gated netlist $path]
}

tcltest::test proof-94 {a tie to a pin the driver lacks fails naming the pin, cell and netlist} -body {
    proof_test::run [proof_test::net -driver [list netlist [file join $::root cells weft_inv_1 weft_inv_1.spice] ties {B VPWR}]] rise capacitor {c 1e-14}
} -returnCodes error -match glob -result {net wire at GtKttTtVt, rising input, capacitor run: tied pin B is not a port of weft_inv_1 in */cells/weft_inv_1/weft_inv_1.spice (A Y VPWR VGND VPB VNB)}

tcltest::test proof-95 {a nand2 with B tied low never switches and fails as no crossing} -body {
    proof_test::run [proof_test::net -driver [list cell weft_nand2_1 netlist [file join $::root cells weft_nand2_1 weft_nand2_1.spice] ties {B VGND}]] \
        rise reference
} -returnCodes error -match glob -result {net wire at GtKttTtVt, rising input, reference run: no crossing of u2_A at 50 % in * ns}

tcltest::test proof-96 {a nand2 left with B open fails naming the port} -body {
    proof_test::run [proof_test::net -driver [list cell weft_nand2_1 netlist [file join $::root cells weft_nand2_1 weft_nand2_1.spice]]] \
        rise capacitor {c 1e-14}
} -returnCodes error -match glob -result {net wire at GtKttTtVt, rising input, capacitor run: port B of weft_nand2_1 in */weft_nand2_1.spice is neither a pin of the net nor a supply}

tcltest::test proof-97 {the nand2 card puts B on the supply node of its tie, high then low} -body {
    set result {}
    foreach supply {VPWR VGND} {
        set net [proof_test::net -driver [list cell weft_nand2_1 netlist [file join $::root cells weft_nand2_1 weft_nand2_1.spice] ties [list B $supply]]]
        lappend result [weft::proof::instance driver $net {A in Y u1_Y}]
    }
    set result
} -result {{x_u1 in vdd u1_Y vdd 0 vdd 0 weft_nand2_1} {x_u1 in 0 u1_Y vdd 0 vdd 0 weft_nand2_1}}

foreach {number edge} {98 rise 99 fall} {
    tcltest::test proof-$number "gated driver with B tied high, $edge input: the step's delay ln 2 times Elmore within 1.5 %, and with B tied low no crossing" -body {
        set driver [proof_test::gated_driver]
        set high [proof_test::run [proof_test::step_net -driver [dict merge $driver {ties {B VPWR}}]] $edge capacitor {c 10e-15}]
        set low [catch {proof_test::run [proof_test::step_net -driver [dict merge $driver {ties {B VGND}}]] $edge capacitor {c 10e-15}} message]
        puts "  gated $edge, B high: delay [proof_test::ps [dict get $high delay]] ps against 207.251; B low: $message"
        list [proof_test::near [dict get $high delay] 207.251e-12 0.015] $low [string match "*no crossing of u2_A at 50 %*" $message]
    } -result {1 1 1}
}

foreach {number side ties message} {
    100 driver {B} {net wire: the driver ties 'B' do not come in pin and supply pairs}
    101 driver {A VPWR} {net wire: the driver pin A is on the net and cannot be tied}
    102 driver {Y VGND} {net wire: the driver pin Y is on the net and cannot be tied}
    103 driver {B VDD} {net wire: the driver pin B is tied to VDD, which is not a supply (VPWR, VPB, VGND, VNB)}
    104 load {B 1} {net wire: the load pin B is tied to 1, which is not a supply (VPWR, VPB, VGND, VNB)}
} {
    tcltest::test proof-$number "a tie that cannot be made fails naming the net ($message)" -body {
        weft::proof::net_case wire -spef a.spef -spice a.spice -subckt w -$side [list ties $ties]
    } -returnCodes error -result $message
}

# Driver edges: a buffer keeps the edge
#
# The buffer test driver follows A behind 5 kohm, so it gives the hand
# values of the step driver with the pin edge equal to the input edge. Taken
# as an inverter, its pin never makes the edge that is watched.
proc ::proof_test::buffer_driver {} {
    variable folder
    set path [file join $folder buffer.spice]
    set channel [open $path w]
    puts $channel "* Test driver buffer: A from an ideal source behind 5 kohm"
    puts $channel ".subckt buffer A Y VPWR VGND VPB VNB"
    puts $channel "e_drive drive VGND A VGND 1"
    puts $channel "r_drive drive Y 5k"
    puts $channel ".ends buffer"
    close $channel
    return [list cell buffer netlist $path]
}

foreach {number edge} {105 rise 106 fall} {
    tcltest::test proof-$number "buffer driver with the edges of a buffer, $edge input: pin edge $edge and the step's delay within 1.5 %, and taken as an inverter no crossing" -body {
        set driver [proof_test::buffer_driver]
        set net [proof_test::step_net -driver [dict merge $driver {edges {rise rise fall fall}}]]
        set result [proof_test::run $net $edge capacitor {c 10e-15}]
        set inverted [catch {proof_test::run [proof_test::step_net -driver $driver] $edge capacitor {c 10e-15}} message]
        puts "  buffer $edge: pin [weft::proof::pin_edge $edge $net], delay [proof_test::ps [dict get $result delay]] ps against 207.251; as an inverter: $message"
        list [weft::proof::pin_edge $edge $net] [proof_test::near [dict get $result delay] 207.251e-12 0.015] \
            $inverted [string match "*no crossing of u2_A at 50 %*" $message]
    } -result [list $edge 1 1 1]
}

tcltest::test proof-107 {an input edge that the driver does not take fails naming the edges it takes} -body {
    proof_test::run [proof_test::step_net -driver {edges {rise fall}}] fall capacitor {c 1e-14}
} -returnCodes error -result {net wire at GtKttTtVt, falling input, capacitor run: the driver takes no fall input edge, only rise}

foreach {number edges} {108 {} 109 {rise} 110 {rise up} 111 {up fall} 112 {rise fall rise rise}} {
    tcltest::test proof-$number "driver edges '$edges' fail naming the net" -body {
        weft::proof::net_case wire -spef a.spef -spice a.spice -subckt w -driver [list edges $edges]
    } -returnCodes error -result "net wire: the driver edges '$edges' do not map input edges to output edges"
}

foreach {number option value message} {
    113 -precharge maybe {net wire: -precharge maybe is not a boolean}
    114 -port {out other} {net wire: -port out other is not one port name}
} {
    tcltest::test proof-$number "a net option that cannot be used fails naming the net ($option $value)" -body {
        weft::proof::net_case wire -spef a.spef -spice a.spice -subckt w $option $value
    } -returnCodes error -result $message
}

# Nets that end at a port
#
# The three-state test driver follows A behind 5 kohm through a switch that
# is on while TE_B is below 0.9 V, half the supply of GtKttTtVt. Into 20 fF on the port, with
# the 1 milliohm wire of the buffer case, the delay is ln 2 times 100 ps,
# 69.315 ps, and the transition ln 4 times it, 138.629 ps. The switch sees
# TE_B through a gain of 100, because ngspice applies a switch's new state
# over the whole step in which its control crosses, and the gain shrinks
# that error.
proc ::proof_test::three_state_driver {} {
    variable folder
    set path [file join $folder three_state.spice]
    set channel [open $path w]
    puts $channel "* Test driver three_state: A behind 5 kohm, through a switch on while TE_B is low"
    puts $channel ".subckt three_state A TE_B Z VPWR VGND VPB VNB"
    puts $channel "e_data data VGND A VGND 1"
    puts $channel "r_data data drive 5k"
    puts $channel "e_enable enable VGND VPWR TE_B 100"
    puts $channel "s_enable drive Z enable VGND sw_three_state"
    puts $channel ".model sw_three_state sw vt=90 vh=0 ron=1e-3 roff=1e9"
    puts $channel ".ends three_state"
    close $channel
    return [list cell three_state netlist $path output Z]
}

proc ::proof_test::port_net {args} {
    set buffer [file join $::root tests cases nets ebufn]
    set driver [proof_test::three_state_driver]
    if {[dict exists $args -driver]} {
        set driver [dict merge $driver [dict get $args -driver]]
    }
    set options [dict create -spef [file join $buffer ebufn.spef] -spice [file join $buffer ebufn.spice] \
        -subckt ebufn_wire -port out -out_load 20e-15 -slew 1e-12]
    return [weft::proof::net_case out {*}[dict merge $options $args] -driver $driver]
}

foreach {number edge} {115 rise 116 fall} {
    tcltest::test proof-$number "three-state driver enabled, $edge input into 20 fF on a port: delay ln 2 and transition ln 4 times 100 ps within 1 %" -body {
        set net [proof_test::port_net -driver {ties {TE_B VGND} edges {rise rise fall fall}}]
        set result [proof_test::run $net $edge reference]
        puts "  three-state $edge: delay [proof_test::ps [dict get $result delay]] ps against 69.315,\
            transition [proof_test::ps [dict get $result transition]] ps against 138.629"
        list [proof_test::near [dict get $result delay] 69.315e-12 0.01] [proof_test::near [dict get $result transition] 138.629e-12 0.01] \
            [dict exists $result out_delay]
    } -result {1 1 0}
}

foreach {number level edge} {117 VPWR rise 118 VGND fall} {
    tcltest::test proof-$number "three-state driver enabled by a falling TE_B with A tied to $level and its output precharged: Z $edge after ln 2 times 100 ps within 1 %" -body {
        set net [proof_test::port_net -input te_b -precharge 1 -driver [list input TE_B ties [list A $level] edges [list fall $edge]]]
        set result [proof_test::run $net fall reference]
        puts "  enable to $edge: delay [proof_test::ps [dict get $result delay]] ps against 69.315"
        proof_test::near [dict get $result delay] 69.315e-12 0.01
    } -result 1
}

# Without the precharge the disabled output sits at A's level through the
# switch's off resistance, which is the rail it is enabled to
foreach {number level edge} {119 VPWR rise 120 VGND fall} {
    tcltest::test proof-$number "three-state driver enabled with A tied to $level and no precharge never makes its $edge edge and fails as no crossing" -body {
        set net [proof_test::port_net -input te_b -driver [list input TE_B ties [list A $level] edges [list fall $edge]]]
        proof_test::run $net fall reference
    } -returnCodes error -match glob -result {net out at GtKttTtVt, falling input, reference run: no crossing of out at 50 % in * ns}
}

tcltest::test proof-121 {a net that ends at a port is proven on the reference alone, for the input edges of its driver} -body {
    set net [proof_test::port_net -input te_b -precharge 1 -driver {input TE_B ties {A VPWR} edges {fall rise}}]
    set proof [weft::proof::prove $net GtKttTtVt [file join $::proof_test::folder port_prove] $::proof_test::library]
    list [dict keys $proof] [dict get $proof fall pin_edge] [dict get $proof fall receiver] [dict get $proof fall playback] \
        [proof_test::near [dict get $proof fall reference delay] 69.315e-12 0.01]
} -result {fall rise {} {} 1}

tcltest::test proof-122 {a playback run on a net that ends at a port fails naming the port} -body {
    proof_test::run [proof_test::port_net -driver {ties {TE_B VGND} edges {rise rise fall fall}}] rise playback {c1 1e-15 c2 1e-15}
} -returnCodes error -result {net out at GtKttTtVt, rising input, playback run: the net ends at the port out, so it has no receiver to play back}

tcltest::test proof-123 {a port that the SPEF net does not connect fails naming it} -body {
    proof_test::run [proof_test::port_net -port other -driver {ties {TE_B VGND} edges {rise rise fall fall}}] rise reference
} -returnCodes error -match glob -result {net out at GtKttTtVt, rising input, reference run: */ebufn.spef, net out: no *CONN of the port other with direction O}

# SPEF ports: an output port is a load of its net and an input port drives it
tcltest::test proof-124 {the buffer SPEF net has u1:Z as its one driver and the output port out as a load} -body {
    set spef [weft::proof::read_spef [file join $::root tests cases nets ebufn ebufn.spef] out]
    list [dict get $spef conns] [dict get $spef ports] [dict get $spef resistors]
} -result {{u1:Z O out O} out {{u1:Z out 0.001}}}

tcltest::test proof-125 {the ladder's output net, with u2:Y and the output port out, has one driver} -body {
    dict get [weft::proof::read_spef [file join $::proof_test::ladder ladder.spef] out] ports
} -result out

foreach {number name map message} {
    126 input_port {"*P out O" "*P out I"} {2 driving connections, not one}
    127 input_pin {"*I u1:Z O" "*I u1:Z I"} {0 driving connections, not one}
} {
    tcltest::test proof-$number "a buffer SPEF whose port or pin has the other direction fails ($name)" -body {
        weft::proof::read_spef [proof_test::copy [file join $::root tests cases nets ebufn ebufn.spef] $name.spef $map] out
    } -returnCodes error -match glob -result "*/$name.spef, net out: $message"
}

# Case nets of the gates and the buffer against their SPICE wires
foreach {number name driver far} {
    128 nand2/nand2.spef {cell weft_nand2_1 ties {B VPWR}} u2_A
    129 nor2/nor2.spef {cell weft_nor2_1 ties {B VGND}} u2_A
} {
    tcltest::test proof-$number "the $name net holds the ladder's three 200 ohm and 15 fF segments" -body {
        set net [weft::proof::net_case wire -spef [file join $::root tests cases nets $name] \
            -spice [file join $::proof_test::ladder ladder.spice] -subckt ladder_wire -driver $driver]
        set wire [weft::proof::check_wire $net]
        list [dict get $wire near] [dict get $wire far] [llength [dict get $wire spef resistors]]
    } -result [list u1_Y $far 3]
}

tcltest::test proof-130 {the buffer net joins u1:Z to the port out through 1 milliohm in the SPEF and the SPICE} -body {
    set wire [weft::proof::check_wire [proof_test::port_net]]
    list [dict get $wire near] [dict get $wire far] [dict get $wire wire resistors] [dict get $wire wire caps]
} -result {u1_Z out {{u1_Z out 0.001}} {}}

tcltest::test proof-131 {a buffer SPICE wire of 1 ohm differs from the SPEF and fails naming the resistor} -body {
    weft::proof::check_wire [proof_test::port_net -spice [proof_test::copy [file join $::root tests cases nets ebufn ebufn.spice] \
        wire_1ohm.spice {"out 0.001" "out 1"}]]
} -returnCodes error -match glob -result {the SPEF */ebufn.spef and the SPICE */wire_1ohm.spice differ: the resistors from out to u1_Z are '0.001' ohm in the SPEF and '1.0' ohm in the SPICE}
