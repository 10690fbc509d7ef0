# SPEF of routed nets and reduced nets in OpenSTA


namespace eval ::spef_test {
    variable folder [file join $::root build unit spef]
    variable cases [file join $::root tests cases spef]
    variable library [file join $::root tests cases sta tiny_ccs.lib]
    variable verilog [file join $::root tests cases sta tiny.v]
    variable script [file join $::root sta read_reduced.tcl]
}
file delete -force $::spef_test::folder
file mkdir $::spef_test::folder

# Three-node network of n1 and a port net, by hand
#
# n1 runs from u1/Y through 100 ohm to its inner node and 200 ohm on to
# u2/A. The inner node holds 2 fF to ground and 0.5 fF to net out, which
# counts to ground, so n1 holds 1 + 2.5 + 3 = 6.5 fF of wire.
proc ::spef_test::networks {} {
    set n1 [dict create driver {instance u1 pin Y node u1/Y direction output} \
        loads {{instance u2 pin A node u2/A direction input}} ports {} \
        nodes {u1/Y {} n1.n3 {} u2/A {}} \
        resistors {{u1/Y n1.n3 100.0 m1} {n1.n3 u2/A 200.0 m2}} \
        capacitors {{u1/Y {} 1e-15} {n1.n3 {} 2e-15} {n1.n3 out 0.5e-15} {u2/A {} 3e-15}}]
    set out [dict create driver {instance u2 pin Y node u2/Y direction output} loads {} ports {out} \
        nodes {u2/Y {} out {}} resistors {{u2/Y out 50.0 m1}} capacitors {{out {} 4e-15}}]
    return [dict create n1 $n1 out $out]
}

# Network of n1 that is the pi of tests/cases/spef/pi.spef
# 12 fF at u1/Y, 600 ohm, and 8 fF at u2/A, whose 2 fF pin makes C1 10 fF.
proc ::spef_test::pi_network {} {
    return [dict create driver {instance u1 pin Y node u1/Y direction output} \
        loads {{instance u2 pin A node u2/A direction input}} ports {} \
        nodes {u1/Y {} u2/A {}} resistors {{u1/Y u2/A 600.0 m1}} \
        capacitors {{u1/Y {} 12e-15} {u2/A {} 8e-15}}]
}

# Text of a file
proc ::spef_test::read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Run an OpenSTA script on the tiny netlist, returning its exit status and log
proc ::spef_test::sta_script {name body} {
    variable folder
    variable library
    variable verilog
    set path [file join $folder $name.tcl]
    set channel [open $path w]
    puts $channel "read_liberty $library\nread_verilog $verilog\nlink_design tiny\n$body"
    close $channel
    set log [file join $folder $name.log]
    set code [catch {exec sta -no_init -no_splash -exit $path >& $log}]
    return [list $code [read_text $log]]
}

# Run sta/read_reduced.tcl on the tiny netlist with settings
proc ::spef_test::read_reduced {name spef args} {
    variable folder
    variable library
    variable verilog
    variable script
    global env
    set saved [array get env WEFT_*]
    array unset env WEFT_*
    array set env [list WEFT_LIBERTY $library WEFT_VERILOG $verilog WEFT_TOP tiny WEFT_SPEF $spef {*}$args]
    set log [file join $folder $name.log]
    try {
        set code [catch {exec sta -no_init -no_splash -exit $script >& $log}]
    } finally {
        array unset env WEFT_*
        array set env $saved
    }
    return [list $code [read_text $log]]
}

# Values of the weft lines of a log: KIND -> list of the words after it
proc ::spef_test::weft_lines {text} {
    set result [dict create]
    foreach line [split $text \n] {
        if {[regexp {^weft: (\S+) (.*)$} $line -> kind rest]} {
            dict lappend result $kind $rest
        }
    }
    return $result
}

# Warning and Error lines of an OpenSTA log
proc ::spef_test::problems {text} {
    return [lmap line [split $text \n] {expr {[regexp {^\s*(Warning|Error)} $line] ? $line : [continue]}}]
}

# Capacitance lines of report_net, in fF from pF
proc ::spef_test::report_caps {text caption} {
    if {![regexp -line "^\\s*$caption capacitance: (\\S+)\\s*\$" $text -> value]} {
        error "report_net gives no $caption capacitance"
    }
    return [lmap end [split $value -] {expr {$end * 1e3}}]
}

tcltest::test spef-1 {the detailed SPEF of a hand network, coupling counted to ground} -body {
    puts "  writing the detailed SPEF of n1 and out"
    set path [weft::spef::detailed [file join $::spef_test::folder hand.spef] [spef_test::networks] tiny]
    spef_test::read_text $path
} -result {*SPEF "IEEE 1481-1998"
*DESIGN "tiny"
*DATE ""
*VENDOR "weft-drive"
*PROGRAM "weft::spef"
*VERSION "1"
*DESIGN_FLOW "PIN_CAP NONE"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 NS
*C_UNIT 1 FF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*PORTS
out O

*D_NET n1 6.5
*CONN
*I u1:Y O
*I u2:A I
*CAP
1 u1:Y 1
2 n1:1 2.5
3 u2:A 3
*RES
1 u1:Y n1:1 100
2 n1:1 u2:A 200
*END

*D_NET out 4
*CONN
*P out O
*I u2:Y O
*CAP
1 out 4
*RES
1 u2:Y out 50
*END

}

tcltest::test spef-2 {the reduced SPEF of a hand pi is the committed one-net case} -body {
    puts "  writing the reduced SPEF of a 12 fF, 600 ohm, 10 fF pi"
    set path [weft::spef::reduced [file join $::spef_test::folder pi.spef] [dict create n1 [spef_test::pi_network]] \
        [dict create n1 {c2 12e-15 r1 600.0 c1 10e-15 elmore {u2/A 6e-12}}] tiny -cells {u1 tiny_inv}]
    expr {[spef_test::read_text $path] eq [spef_test::read_text [file join $::spef_test::cases pi.spef]]}
} -result 1

tcltest::test spef-3 {the reduced SPEF's pi and Elmore lines for one net} -body {
    # C_Z of 1.31 fF is already in C2, 13.31 fF, and the total is C2 + C1
    set path [weft::spef::reduced [file join $::spef_test::folder cz.spef] [dict create n1 [spef_test::pi_network]] \
        [dict create n1 {c2 13.31e-15 r1 250.0 c1 4.5e-15 elmore {u2/A 1.125e-12} c_z 1.31e-15}] tiny -cells {u1 tiny_inv}]
    lrange [split [spef_test::read_text $path] \n] 15 end-1
} -result {{*R_NET n1 17.81} {*DRIVER u1:Y} {*CELL tiny_inv} {*C2_R1_C1 13.31 250 4.5} *LOADS {*RC u2:A 0.001125} *END {}}

tcltest::test spef-4 {OpenSTA reads the detailed SPEF with no warning, and its wire capacitance is the network's} -body {
    puts "  reading the detailed SPEF in OpenSTA"
    set path [file join $::spef_test::folder hand.spef]
    weft::spef::detailed $path [spef_test::networks] tiny
    lassign [spef_test::sta_script detailed "read_spef $path\nreport_net -digits 9 n1\nreport_net -digits 9 out"] code text
    set blocks [split [string map {"Net out" \x01} $text] \x01]
    set result [list $code [spef_test::problems $text]]
    # Wire 6.5 and 4 fF by hand, and the 2 fF input pin of u2 apart from it on n1
    foreach block $blocks wire {6.5 4.0} pin {2.0 0.0} {
        foreach value [spef_test::report_caps $block Wire] {
            lappend result [expr {abs($value - $wire) <= 1e-3 * $wire}]
        }
        lappend result [expr {abs([lindex [spef_test::report_caps $block Pin] 0] - $pin) <= 1e-6}]
    }
    set result
} -result {0 {} 1 1 1 1}

tcltest::test spef-5 {OpenSTA reads the reduced SPEF with no warning} -body {
    puts "  reading the reduced SPEF in OpenSTA"
    lassign [spef_test::sta_script reduced "read_spef [file join $::spef_test::cases pi.spef]\nputs read"] code text
    list $code [spef_test::problems $text] [string match *read* $text]
} -result {0 {} 1}

tcltest::test spef-6 {a network without a driver fails naming the net} -body {
    set networks [spef_test::networks]
    dict set networks out driver {}
    weft::spef::detailed [file join $::spef_test::folder none.spef] $networks tiny
} -returnCodes error -result {net out has no driver}

tcltest::test spef-7 {a driver that is an input fails naming the net} -body {
    set networks [spef_test::networks]
    dict set networks n1 driver direction input
    weft::spef::detailed [file join $::spef_test::folder none.spef] $networks tiny
} -returnCodes error -result {net n1: the driver u1/Y is an input}

tcltest::test spef-8 {an empty network fails naming the net} -body {
    set networks [spef_test::networks]
    dict set networks out resistors {}
    dict set networks out capacitors {}
    weft::spef::detailed [file join $::spef_test::folder none.spef] $networks tiny
} -returnCodes error -result {net out: the network holds neither a resistor nor a capacitor}

tcltest::test spef-9 {a network with no nodes or no map of its parts fails naming the net} -body {
    set networks [spef_test::networks]
    dict set networks out nodes {}
    set first [catch {weft::spef::detailed [file join $::spef_test::folder none.spef] $networks tiny} message]
    set networks [spef_test::networks]
    dict unset networks n1 capacitors
    catch {weft::spef::detailed [file join $::spef_test::folder none.spef] $networks tiny} second
    list $first $message $second [file exists [file join $::spef_test::folder none.spef]]
} -result {1 {net out: the network has no nodes} {net n1: the network has no capacitors} 0}

tcltest::test spef-10 {a zero capacitor passes, a negative one and a zero resistor fail} -body {
    set networks [spef_test::networks]
    dict set networks out capacitors {{out {} 4e-15} {u2/Y {} 0.0}}
    set path [weft::spef::detailed [file join $::spef_test::folder zero.spef] $networks tiny]
    set result [list [string match "*\n1 out 4\n*RES*" [spef_test::read_text $path]]]
    dict set networks out capacitors {{out {} 4e-15} {u2/Y n1 -1e-18}}
    lappend result [catch {weft::spef::detailed $path $networks tiny} message] $message
    set networks [spef_test::networks]
    dict set networks n1 resistors {{u1/Y n1.n3 0.0 m1} {n1.n3 u2/A 200.0 m2}}
    lappend result [catch {weft::spef::detailed $path $networks tiny} message] $message
} -result {1 1 {net out: the capacitor at u2/Y to n1 is '-1e-18', not a number of zero or more} 1 {net n1: the resistor between u1/Y and n1.n3 is '0.0', not a number above zero}}

tcltest::test spef-11 {a load pin or a resistor end off the network fails naming the net} -body {
    set networks [spef_test::networks]
    dict set networks n1 resistors {{u1/Y n1.n9 100.0 m1} {n1.n3 u2/A 200.0 m2}}
    set result [list [catch {weft::spef::detailed [file join $::spef_test::folder none.spef] $networks tiny} message] $message]
    set networks [spef_test::networks]
    dict set networks n1 loads {{instance u3 pin A node u3/A direction input}}
    lappend result [catch {weft::spef::detailed [file join $::spef_test::folder none.spef] $networks tiny} message] $message
} -result {1 {net n1: the resistor between u1/Y and n1.n9 ends at n1.n9, which is not a node of the network} 1 {net n1: pin node u3/A is not a node of the network}}

tcltest::test spef-12 {a reduced net without its reduction, an Elmore delay or its cell fails naming the net} -body {
    set path [file join $::spef_test::folder none.spef]
    set networks [dict create n1 [spef_test::pi_network]]
    set result {}
    lappend result [catch {weft::spef::reduced $path $networks {} tiny -cells {u1 tiny_inv}} message] $message
    lappend result [catch {weft::spef::reduced $path $networks {n1 {c2 12e-15 r1 600.0 c1 10e-15 elmore {}}} tiny \
        -cells {u1 tiny_inv}} message] $message
    lappend result [catch {weft::spef::reduced $path $networks {n1 {c2 12e-15 r1 600.0 c1 10e-15 elmore {u2/A 6e-12}}} tiny} message] $message
    lappend result [catch {weft::spef::reduced $path $networks {n1 {c2 12e-15 r1 -1.0 c1 10e-15 elmore {u2/A 6e-12}}} tiny \
        -cells {u1 tiny_inv}} message] $message
} -result {1 {net n1 has no reduction} 1 {net n1: the reduction has no Elmore delay to u2/A} 1 {net n1: the cell of the driver u1/Y is not known} 1 {net n1: the reduction's r1 is '-1.0', not a number of zero or more}}

tcltest::test spef-13 {the cells of a structural netlist, and a missing one failing} -body {
    set result [list [weft::spef::instance_cells $::spef_test::verilog]]
    lappend result [catch {weft::spef::instance_cells [file join $::spef_test::folder missing.v]} message] $message
} -result [list {u1 tiny_inv u2 tiny_inv} 1 "cannot read the netlist [file join $::spef_test::folder missing.v]"]

tcltest::test spef-14 {read_reduced loads the whole pi on both edges, and both edges time as the same pi written out in full} -body {
    puts "  loading the one-net reduced SPEF with sta/read_reduced.tcl"
    lassign [spef_test::read_reduced own [file join $::spef_test::cases pi.spef] WEFT_INPUT in WEFT_SLEW 0.05] code text
    set lines [spef_test::weft_lines $text]
    set result [list $code [spef_test::problems $text] [dict get $lines pi] [dict get $lines caps]]

    # The same pi as a detailed network, reduced by OpenSTA itself under ccs_ceff
    puts "  timing the same pi written out in full"
    set detailed [weft::spef::detailed [file join $::spef_test::folder pi_detailed.spef] [dict create n1 [spef_test::pi_network]] tiny]
    set full [weft::sta::time_net -liberty $::spef_test::library -verilog $::spef_test::verilog -top tiny -spef $detailed \
        -input in -slew 0.05 -calculator ccs_ceff -log [file join $::spef_test::folder pi_detailed.log]]
    foreach entry [dict get $lines arrival] {
        lassign $entry pin edge value
        set wanted [dict get $full arrival $pin $edge]
        puts "    $pin $edge: [format %.6g $value] ns, in full [format %.6g $wanted] ns"
        lappend result $pin $edge [expr {abs($value - $wanted) <= max(1e-3 * $wanted, 1e-5)}]
    }
    set result
} -result {0 {} {{n1 u1/Y rise 12 600 10} {n1 u1/Y fall 12 600 10}} {{n1 pin 2 2 wire 20 20 pi 22}} u2/A rise 1 u2/A fall 1}

tcltest::test spef-15 {plain read_spef keeps the pi on the rising output only, and read_reduced fails on its range} -body {
    puts "  reading the one-net reduced SPEF with plain read_spef"
    set spef [file join $::spef_test::cases pi.spef]
    lassign [spef_test::read_reduced plain $spef WEFT_LOADER read_spef] code text
    set result [list $code [lindex [spef_test::problems $text] 0]]
    lappend result [spef_test::report_caps $text Wire]

    # The falling output of u1 sees the 2 fF pin alone, so u2/A falls far early
    set plain [weft::sta::time_net -liberty $::spef_test::library -verilog $::spef_test::verilog -top tiny -spef $spef \
        -input in -slew 0.05 -calculator ccs_ceff -log [file join $::spef_test::folder plain_time.log]]
    lassign [spef_test::read_reduced timed $spef WEFT_INPUT in WEFT_SLEW 0.05] code text
    foreach entry [dict get [spef_test::weft_lines $text] arrival] {
        lassign $entry pin edge value
        set ratio [expr {[dict get $plain arrival $pin $edge] / $value}]
        puts "    $pin $edge: read_spef [format %.6g [dict get $plain arrival $pin $edge]] ns, read_reduced [format %.6g $value] ns"
        lappend result $edge [expr {$ratio > 0.999 && $ratio < 1.001 ? "same" : $ratio < 0.5 ? "early" : [format %.3g $ratio]}]
    }
    set result
} -match glob -result {1 {Error: *net n1: report_net still shows a wire capacitance range of 0 to 20 fF beside pins of 2 to 2 fF*} {0.0 20.0} rise same fall early}

tcltest::test spef-16 {a garbled, truncated, detailed or missing reduced SPEF fails with its line, and a port section is read} -body {
    set text [spef_test::read_text [file join $::spef_test::cases pi.spef]]
    set result {}
    foreach {name from to} {
        garbled "*C2_R1_C1 12 600 10" "*C2_R1_C1 12 600"
        truncated "*END" ""
        detailed "*R_NET n1 22" "*D_NET n1 22"
        bad_number "*RC u2:A 0.006" "*RC u2:A 6ps"
        ports "*L_UNIT 1 HENRY\n" "*L_UNIT 1 HENRY\n\n*PORTS\nout O\n"
        bad_port "*L_UNIT 1 HENRY\n" "*L_UNIT 1 HENRY\n\n*PORTS\nout X\n"
    } {
        set path [file join $::spef_test::folder $name.spef]
        set channel [open $path w]
        puts -nonewline $channel [string map [list $from $to] $text]
        close $channel
        lassign [spef_test::read_reduced $name $path] code log
        lappend result $name $code [regsub {^Error: read_reduced.tcl, \d+ \S+/} [lindex [spef_test::problems $log] 0] ""]
    }
    lassign [spef_test::read_reduced missing [file join $::spef_test::folder missing.spef]] code log
    lappend result missing $code [string match "*cannot read the reduced SPEF*missing.spef" [lindex [spef_test::problems $log] 0]]
} -result {garbled 1 {garbled.spef line 19: *C2_R1_C1 takes three numbers} truncated 1 {truncated.spef: net n1 has no *END} detailed 1 {detailed.spef line 16: cannot read the line '*D_NET n1 22'} bad_number 1 {bad_number.spef line 21: '6ps' is not a number of zero or more} ports 0 {} bad_port 1 {bad_port.spef line 17: cannot read the line 'out X'} missing 1 1}
