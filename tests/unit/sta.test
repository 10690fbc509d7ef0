# OpenSTA runs under prima


namespace eval ::sta_test {
    variable folder [file join $::root build unit sta]
    variable cases [file join $::root tests cases sta]
    variable library [file join $cases tiny_ccs.lib]
    variable verilog [file join $cases tiny.v]
}
file delete -force $::sta_test::folder
file mkdir $::sta_test::folder

# Write a SPEF whose nets are plain capacitors on the driver pins
#
# A link of 1 milliohm joins each load pin to its driver, because prima leaves out
# the capacitance of a pin that is not a node of the network. A link of ""
# leaves n1 as a capacitor alone.
proc ::sta_test::spef {name wire {link 0.000001}} {
    variable folder
    set path [file join $folder $name.spef]
    set lines {
        {*SPEF "IEEE 1481-1998"} {*DESIGN "tiny"} {*DATE "0"} {*VENDOR "weft-drive"}
        {*PROGRAM "sta.test"} {*VERSION "1"} {*DESIGN_FLOW "PIN_CAP NONE"} {*DIVIDER /}
        {*DELIMITER :} {*BUS_DELIMITER [ ]} {*T_UNIT 1 NS} {*C_UNIT 1 PF} {*R_UNIT 1 KOHM}
        {*L_UNIT 1 HENRY} {} {*PORTS} {in I} {out O} {}
    }
    lappend lines "*D_NET n1 $wire" "*CONN" "*I u1:Y O" "*I u2:A I" "*CAP" "1 u1:Y $wire"
    if {$link ne ""} {
        lappend lines "*RES" "1 u1:Y u2:A $link"
    }
    lappend lines "*END" "" "*D_NET out 0.004" "*CONN" "*I u2:Y O" "*P out O" "*CAP" "1 u2:Y 0.004" \
        "*RES" "1 u2:Y out 0.000001" "*END"
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}

# Time the tiny netlist, with the load of u1/Y and the input slew given
proc ::sta_test::run {name slew load args} {
    variable folder
    variable library
    variable verilog
    set spef [spef $name [expr {$load - 0.002}]]
    puts "  timing $name: slew $slew ns, load $load pF"
    return [weft::sta::time_net -liberty $library -verilog $verilog -top tiny -spef $spef \
        -input in -slew $slew -loads {out 0.002} -log [file join $folder $name.log] {*}$args]
}

# Arcs of the first inverter
proc ::sta_test::first_arcs {} {
    return {{tiny_inv A Y fall u1/Y} {tiny_inv A Y rise u1/Y}}
}

# Text of a file, and a new file with a text
proc ::sta_test::read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}
proc ::sta_test::write_text {name text} {
    variable folder
    set path [file join $folder $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Drop the trace blocks of one driver and edge mark from a log
proc ::sta_test::drop_blocks {text mark driver} {
    set kept {}
    set block {}
    foreach line [split $text \n] {
        if {[regexp {^ccs_dcalc: \S+ [v^]$} $line] || ![regexp {^ccs_dcalc:} $line]} {
            if {!([string match "* $mark" [lindex $block 0]] && "ccs_dcalc: pin $driver node 0" in $block)} {
                lappend kept {*}$block
            }
            set block {}
        }
        if {[regexp {^ccs_dcalc:} $line]} {
            lappend block $line
        } else {
            lappend kept $line
        }
    }
    if {!([string match "* $mark" [lindex $block 0]] && "ccs_dcalc: pin $driver node 0" in $block)} {
        lappend kept {*}$block
    }
    return [join $kept \n]
}

# Liberty text with the output_current group of one edge taken out
proc ::sta_test::without_currents {edge} {
    variable library
    set text [read_text $library]
    set start [string first "output_current_$edge () \{" $text]
    set end [string first "\n        \}\n" $text $start]
    return [string replace $text $start [expr {$end + 9}] ""]
}

# Supply of a Liberty library from its VDD voltage map
proc ::sta_test::supply {library} {
    foreach pair [dict get $library attributes] {
        lassign $pair name arguments
        if {$name eq "voltage_map" && [lindex $arguments 0] eq "VDD"} {
            return [lindex $arguments 1]
        }
    }
    error "no VDD voltage map"
}

# Input-to-output 50 % delay of one output_current vector driving a capacitor
#
# The current is taken as straight between samples, so the charge is a sum of
# trapezoids and the crossing is the root of a quadratic in its segment.
proc ::sta_test::vector_delay {edge slew load} {
    variable library
    set parsed [weft::libread::read $library]
    set vdd [supply $parsed]
    set timing [weft::libread::group [weft::libread::group [weft::libread::group $parsed cell tiny_inv] pin Y] timing]
    foreach vector [weft::libread::groups [weft::libread::group $timing output_current_$edge] vector] {
        set table [weft::libread::table $vector]
        if {[dict get $table index_1] == $slew && [dict get $table index_2] == $load} {
            set times [dict get $table index_3]
            set currents [lindex [dict get $table values] 0]
            set reference [weft::libread::attribute $vector reference_time]
            set target [expr {0.5 * $vdd * $load}]
            set charge 0.0
            for {set n 1} {$n < [llength $times]} {incr n} {
                set t0 [lindex $times $n-1]
                set h [expr {[lindex $times $n] - $t0}]
                set i0 [expr {abs([lindex $currents $n-1])}]
                set i1 [expr {abs([lindex $currents $n])}]
                set step [expr {0.5 * ($i0 + $i1) * $h}]
                if {$charge + $step >= $target} {
                    set a [expr {0.5 * ($i1 - $i0) / $h}]
                    set need [expr {$target - $charge}]
                    set tau [expr {abs($a) < 1e-12 ? $need / $i0
                        : (-$i0 + sqrt($i0 * $i0 + 4.0 * $a * $need)) / (2.0 * $a)}]
                    return [expr {$t0 + $tau - $reference}]
                }
                set charge [expr {$charge + $step}]
            }
            error "the $edge vector at $slew ns and $load pF never reaches half the supply"
        }
    }
    error "no $edge vector at $slew ns and $load pF"
}

# Base run on the RC ladder
namespace eval ::sta_test {
    puts "  timing the ladder"
    variable ladder_log [file join $folder ladder.log]
    variable ladder [weft::sta::time_net -liberty $library -verilog $verilog -top tiny \
        -spef [file join $cases ladder.spef] -input in -slew 0.05 -loads {out 0.003} -log $ladder_log]
}

tcltest::test sta-1 {the ladder run gives both edges at every load pin and traces all four driver arcs} -body {
    set result $::sta_test::ladder
    list [lsort [dict keys [dict get $result arrival]]] [lsort [dict keys [dict get $result slew]]] \
        [dict keys [dict get $result arrival u2/A]] [lsort [dict get $result arcs]] \
        [weft::sta::evidence $::sta_test::ladder_log [list $::sta_test::library] [dict get $result arcs]]
} -result {{out u1/A u2/A} {out u1/A u2/A} {rise fall} {{tiny_inv A Y fall u1/Y} {tiny_inv A Y fall u2/Y} {tiny_inv A Y rise u1/Y} {tiny_inv A Y rise u2/Y}} 4}

tcltest::test sta-2 {an input slew 2 % past the last index fails naming the arc, edge, slew and axis end} -body {
    ::sta_test::run slew_above 0.306 0.012
} -returnCodes error -match glob -result {tiny_inv A->Y fall at u1/Y: rise input slew 0.306* ns lies above the last index 0.3 ns*}

tcltest::test sta-3 {a load 2 % past the last index fails naming the arc, edge, load and axis end} -body {
    ::sta_test::run load_above 0.08 0.0306
} -returnCodes error -match glob -result {tiny_inv A->Y fall at u1/Y: load 0.0306* pF lies above the last index 0.03 pF*}

tcltest::test sta-4 {a slew and load just inside the last indices pass} -body {
    set result [::sta_test::run inside_last 0.2985 0.02985]
    list [dict get $result load u1/Y] [dict get $result slew u1/A rise] [llength [dict get $result arcs]]
} -result {0.02985 0.2985 4}

tcltest::test sta-5 {a slew and load just inside the first indices pass} -body {
    set result [::sta_test::run inside_first 0.01005 0.00402]
    list [dict get $result load u1/Y] [dict get $result slew u1/A fall] [llength [dict get $result arcs]]
} -result {0.00402 0.01005 4}

tcltest::test sta-6 {an input slew 2 % below the first index fails naming the arc, edge, slew and axis end} -body {
    ::sta_test::run slew_below 0.0098 0.012
} -returnCodes error -match glob -result {tiny_inv A->Y fall at u1/Y: rise input slew 0.0098* ns lies below the first index 0.01 ns*}

tcltest::test sta-7 {a load 2 % below the first index fails naming the arc, edge, load and axis end} -body {
    ::sta_test::run load_below 0.08 0.00392
} -returnCodes error -match glob -result {tiny_inv A->Y fall at u1/Y: load 0.00392* pF lies below the first index 0.004 pF*}

tcltest::test sta-8 {an empty log fails} -body {
    weft::sta::evidence [::sta_test::write_text empty.log ""] [list $::sta_test::library] [::sta_test::first_arcs]
} -returnCodes error -match glob -result {the log *empty.log is empty}

tcltest::test sta-9 {a pin line cut short in the trace fails as garbled} -body {
    set text [::sta_test::read_text $::sta_test::ladder_log]
    set text [regsub {ccs_dcalc: pin u1/Y node 0} $text {ccs_dcalc: pin u1/Y nod}]
    weft::sta::evidence [::sta_test::write_text cut_pin.log $text] [list $::sta_test::library] [::sta_test::first_arcs]
} -returnCodes error -match glob -result {*cut_pin.log line 2 is garbled: ccs_dcalc: pin u1/Y nod}

tcltest::test sta-10 {a driver line with an unknown edge mark fails as garbled} -body {
    set text [::sta_test::read_text $::sta_test::ladder_log]
    set text [regsub {ccs_dcalc: tiny_inv \^} $text {ccs_dcalc: tiny_inv r}]
    weft::sta::evidence [::sta_test::write_text odd_edge.log $text] [list $::sta_test::library] [::sta_test::first_arcs]
} -returnCodes error -match glob -result {*odd_edge.log line * is garbled: ccs_dcalc: tiny_inv r}

tcltest::test sta-11 {a log without the rising trace of u1/Y fails naming the rise} -body {
    set text [::sta_test::drop_blocks [::sta_test::read_text $::sta_test::ladder_log] ^ u1/Y]
    weft::sta::evidence [::sta_test::write_text no_rise.log $text] [list $::sta_test::library] [::sta_test::first_arcs]
} -returnCodes error -match glob -result {tiny_inv A->Y rise at u1/Y: the ccs_dcalc trace in *no_rise.log names no tiny_inv ^ with the pin node of u1/Y*}

tcltest::test sta-12 {a log without the falling trace of u1/Y fails naming the fall} -body {
    set text [::sta_test::drop_blocks [::sta_test::read_text $::sta_test::ladder_log] v u1/Y]
    weft::sta::evidence [::sta_test::write_text no_fall.log $text] [list $::sta_test::library] [::sta_test::first_arcs]
} -returnCodes error -match glob -result {tiny_inv A->Y fall at u1/Y: the ccs_dcalc trace in *no_fall.log names no tiny_inv v with the pin node of u1/Y*}

tcltest::test sta-13 {a Liberty arc without output_current_rise fails} -body {
    set library [::sta_test::write_text no_rise.lib [::sta_test::without_currents rise]]
    weft::sta::evidence $::sta_test::ladder_log [list $library] [::sta_test::first_arcs]
} -returnCodes error -match glob -result {tiny_inv A->Y rise has 0 output_current_rise groups, not one}

tcltest::test sta-14 {a Liberty arc without output_current_fall fails} -body {
    set library [::sta_test::write_text no_fall.lib [::sta_test::without_currents fall]]
    weft::sta::evidence $::sta_test::ladder_log [list $library] [::sta_test::first_arcs]
} -returnCodes error -match glob -result {tiny_inv A->Y fall has 0 output_current_fall groups, not one}

tcltest::test sta-15 {a rising vector that begins at zero current fails the run} -body {
    set text [::sta_test::read_text $::sta_test::library]
    regexp {output_current_rise \(\) \{.*?values \("([^,]+),} $text -> first
    set start [string first "output_current_rise () \{" $text]
    set at [string first "values (\"$first," $text $start]
    set text [string replace $text $at [expr {$at + [string length "values (\"$first,"] - 1}] {values ("0,}]
    set library [::sta_test::write_text zero_start.lib $text]
    weft::sta::time_net -liberty $library -verilog $::sta_test::verilog -top tiny \
        -spef [file join $::sta_test::cases ladder.spef] -input in -slew 0.05 -loads {out 0.003} \
        -log [file join $::sta_test::folder zero_start.log]
} -returnCodes error -match glob -result {tiny_inv A->Y rise vector at slew 0.01 load 0.004 begins at current 0.0,*}

tcltest::test sta-16 {the axis ends are the same with the vectors in either order} -body {
    set text [::sta_test::read_text $::sta_test::library]
    set reversed $text
    foreach edge {rise fall} {
        set start [string first "output_current_$edge () \{" $reversed]
        set end [expr {[string first "\n        \}\n" $reversed $start] + 9}]
        set body [string range $reversed $start $end]
        set vectors [regexp -all -inline {          vector \(ccs_3x3\) \{.*?\n          \}\n} $body]
        set flipped [string map [list [join $vectors ""] [join [lreverse $vectors] ""]] $body]
        set reversed [string replace $reversed $start $end $flipped]
    }
    set forward [weft::libread::read $::sta_test::library]
    set backward [weft::libread::read [::sta_test::write_text reversed.lib $reversed]]
    list [expr {$reversed ne $text}] \
        [weft::sta::ccs_axes [list $forward] tiny_inv A Y rise] \
        [weft::sta::ccs_axes [list $backward] tiny_inv A Y rise] \
        [weft::sta::ccs_axes [list $backward] tiny_inv A Y fall]
} -result {1 {slew {0.01 0.3} load {0.004 0.03}} {slew {0.01 0.3} load {0.004 0.03}} {slew {0.01 0.3} load {0.004 0.03}}}

tcltest::test sta-17 {an OpenSTA warning fails the run} -body {
    set text [::sta_test::read_text [file join $::sta_test::cases ladder.spef]]
    append text "\n*D_NET ghost 0.001\n*CONN\n*I u9:Y O\n*END\n"
    set spef [::sta_test::write_text ghost.spef $text]
    weft::sta::time_net -liberty $::sta_test::library -verilog $::sta_test::verilog -top tiny \
        -spef $spef -input in -slew 0.05 -loads {out 0.003} -log [file join $::sta_test::folder ghost.log]
} -returnCodes error -match glob -result {OpenSTA reported * problems in *ghost.log, the first: Warning * net ghost not found.}

tcltest::test sta-18 {a missing Liberty file fails the run on its exit status} -body {
    weft::sta::time_net -liberty [file join $::sta_test::folder missing.lib] -verilog $::sta_test::verilog \
        -top tiny -input in -slew 0.05 -log [file join $::sta_test::folder missing.log]
} -returnCodes error -match glob -result {OpenSTA exited with status 1, see *missing.log}

tcltest::test sta-19 {a log missing one slew line fails} -body {
    set text [::sta_test::read_text $::sta_test::ladder_log]
    set text [regsub {weft: slew u2/A fall [^\n]*\n} $text ""]
    weft::sta::results $text short.log
} -returnCodes error -match glob -result {short.log holds 17 result lines, but its done line counts 18}

tcltest::test sta-20 {a result line that does not parse fails} -body {
    set text [::sta_test::read_text $::sta_test::ladder_log]
    set text [regsub {weft: arrival u2/A rise [^\n]*} $text {weft: arrival u2/A rise 0.04x}]
    weft::sta::results $text odd.log
} -returnCodes error -match glob -result {odd.log line * holds no number: weft: arrival u2/A rise 0.04x}

tcltest::test sta-21 {a ccs_ceff log fails the evidence, and so do its level 1 lines of cell and edge alone} -body {
    set result [::sta_test::run ccs_ceff 0.08 0.012 -calculator ccs_ceff]
    set log [file join $::sta_test::folder ccs_ceff.log]
    set text [::sta_test::read_text $log]
    set level_1 [join [lmap line [split $text \n] {
        expr {[regexp {^ccs_dcalc:} $line] && ![regexp {^ccs_dcalc: \S+ [v^]$} $line] ? [continue] : $line}
    }] \n]
    set arcs [dict get $result arcs]
    list [regexp -line {^ccs_dcalc: tiny_inv v$} $text] \
        [catch {weft::sta::evidence $log [list $::sta_test::library] $arcs} message] $message \
        [catch {weft::sta::evidence [::sta_test::write_text ccs_ceff_1.log $level_1] \
                    [list $::sta_test::library] $arcs} message] $message
} -match glob -result {1 1 {*ccs_ceff.log line 2 is garbled: ccs_dcalc: gate_delay * drvr_slew * (initial)} 1 {tiny_inv A->Y fall at u1/Y: the ccs_dcalc trace in *ccs_ceff_1.log names no tiny_inv v with the pin node of u1/Y*}}

# Hand check on a plain capacitor at a grid point of the vectors
namespace eval ::sta_test {
    variable lumped [run lumped 0.08 0.012]
}

tcltest::test sta-22 {the prima rise at u2/A is the rise vector's 50 % crossing into 12 fF within 1 %} -body {
    set prima [dict get $::sta_test::lumped arrival u2/A rise]
    set hand [::sta_test::vector_delay rise 0.08 0.012]
    expr {abs($prima / $hand - 1.0) <= 0.01 ? "within 1 %" : "prima $prima ns against $hand ns"}
} -result {within 1 %}

tcltest::test sta-23 {the prima fall at u2/A is the fall vector's 50 % crossing into 12 fF within 1 %} -body {
    set prima [dict get $::sta_test::lumped arrival u2/A fall]
    set hand [::sta_test::vector_delay fall 0.08 0.012]
    expr {abs($prima / $hand - 1.0) <= 0.01 ? "within 1 %" : "prima $prima ns against $hand ns"}
} -result {within 1 %}

tcltest::test sta-24 {each prima edge at u2/A lies nearer its own vector's crossing than the other edge's} -body {
    set rise [::sta_test::vector_delay rise 0.08 0.012]
    set fall [::sta_test::vector_delay fall 0.08 0.012]
    set prima_rise [dict get $::sta_test::lumped arrival u2/A rise]
    set prima_fall [dict get $::sta_test::lumped arrival u2/A fall]
    list [expr {abs($rise - $fall) > 0.1 * $rise}] \
        [expr {abs($prima_rise - $rise) < abs($prima_rise - $fall)}] \
        [expr {abs($prima_fall - $fall) < abs($prima_fall - $rise)}]
} -result {1 1 1}

tcltest::test sta-25 {a net of capacitance alone keeps its load pin's 2 fF under prima} -body {
    set linked [dict get $::sta_test::lumped arrival u2/A rise]
    set alone [dict get [::sta_test::run capacitor_alone 0.08 0.012 -spef [::sta_test::spef alone 0.010 ""]] arrival u2/A rise]
    expr {abs($alone / $linked - 1.0) <= 0.001 ? "same arrival" : "$alone ns alone against $linked ns linked"}
} -result {same arrival}
