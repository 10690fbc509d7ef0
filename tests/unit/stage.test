# Second simulation of stage delays

namespace eval ::stage_test {
    variable folder [file join $::root build unit stage]
    variable cases [file join $::root tests cases stage]
    variable header [file join $::root tests fixtures headers GtKttTtVt.sp]
    variable cells [dict create \
        weft_nand2_1 [file join $::root cells weft_nand2_1 weft_nand2_1.spice] \
        weft_nor2_1 [file join $::root cells weft_nor2_1 weft_nor2_1.spice]]
}
file delete -force $::stage_test::folder
file mkdir $::stage_test::folder

# Write a text to a scratch file
proc ::stage_test::write {name text} {
    variable folder
    set path [file join $folder $name]
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Text of a file
proc ::stage_test::slurp {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Error message of a script, or its result, with the scratch folder shown
# as SCRATCH
proc ::stage_test::failure {script} {
    variable folder
    catch {uplevel 1 $script} message
    return [string map [list $folder SCRATCH] $message]
}

# Settings of the tiny case: the schematic nand and nor on the tiny SPEF,
# its far capacitor scaled
proc ::stage_test::tiny {{scale 1}} {
    variable cases
    variable header
    variable cells
    set spef [file join $cases tiny.spef]
    if {$scale != 1} {
        set far [expr {8.0 * $scale}]
        set text [string map [list "*D_NET logic_short 9" "*D_NET logic_short [expr {1 + $far}]" \
            "2 logic_nor:A 8" "2 logic_nor:A $far"] [slurp $spef]]
        set spef [write tiny_$scale.spef $text]
    }
    return [dict create name logic_short corner GtKttTtVt header $header vdd 1.8 spef $spef cells $cells]
}

# Delay in s of the tiny case in a deck written out card by card, with
# ngspice's own settings but for the time step
proc ::stage_test::plain {edge} {
    variable folder
    variable header
    variable cells
    lassign [expr {$edge eq "rise" ? {0 1.8} : {1.8 0}}] low high
    set text "* plain deck of the tiny stage, $edge input
.include $header
.include [dict get $cells weft_nand2_1]
.include [dict get $cells weft_nor2_1]
vdd vdd 0 1.8
vin a 0 pwl(0 $low 50p $low 216.6667p $high)
xnand a vdd y1 vdd 0 vdd 0 weft_nand2_1
c1 y1 0 1f
r1 y1 y2 500
c2 y2 0 8f
xnor y2 0 y3 vdd 0 vdd 0 weft_nor2_1
c3 y3 0 12f
.tran 0.1p 2n 0 0.2p
.meas tran tin when v(a)=0.9 $edge=1
.meas tran tout when v(y3)=0.9 $edge=1
.end
"
    lassign [weft::proof::batch [file join $folder plain] plain_$edge $text] status lines
    set values [weft::proof::measures $lines]
    if {$status != 0 || ![dict exists $values tin] || ![dict exists $values tout]} {
        error "the plain deck failed with exit status $status: [join [lrange $lines end-5 end] { | }]"
    }
    return [expr {[dict get $values tout] - [dict get $values tin]}]
}

# Bench delays of the hand-made nets.dict
proc ::stage_test::bench {} {
    variable cases
    weft::stage::bench_delays $cases GtKttTtVt logic_short
}

# Result of judging one edge's figure at a factor of the allowance from
# the second simulation, every other figure equal to it: pass, or the error
proc ::stage_test::judged {edge source factor} {
    set bench [bench]
    set seconds {rise 6e-10 fall 3e-10}
    foreach name {rise fall} {
        foreach figure {reference ccs_ceff} {
            dict set bench edges $name $figure [dict get $seconds $name]
        }
    }
    set second [dict get $seconds $edge]
    dict set bench edges $edge $source [expr {$second * (1 + 0.1 * $factor)}]
    if {[catch {weft::stage::judge $bench $seconds} message]} {
        return $message
    }
    return pass
}

# A dict with one item taken out
proc ::stage_test::without {data args} {
    dict unset data {*}$args
    return $data
}

# Run folder holding a nets.dict, and a header unless it is left out
proc ::stage_test::run_folder {name text {header 1}} {
    variable folder
    variable cases
    set path [file join $folder $name]
    file mkdir $path
    if {$text ne ""} {
        write [file join $name nets.dict] $text
    }
    if {$header} {
        file copy -force $::stage_test::header [file join $path header.spice]
    }
    return $path
}

tcltest::test stage-1 {the deck has the net's resistor and ground capacitors from the SPEF, the held pins on their rails, the output net's capacitance with the port load, and steps of 0.2 ps at most} -body {
    puts "stage: deck of the tiny case"
    set lines [split [weft::stage::deck [stage_test::tiny] rise 2e-9] \n]
    set found {}
    foreach pattern {{^\* weft stage check} {^\.include .*GtKttTtVt.sp$} {^\.include .*weft_nand2_1.spice$} {^\.include .*weft_nor2_1.spice$}
            {^v_in in 0 pwl\(0 0 5e-11 0 2.16666666\d*e-10 1.8\)$} {^x_logic_nand in vdd net_driver vdd 0 vdd 0 weft_nand2_1$}
            {^r_net_1 net_driver net_load 500$} {^c_net_1 net_driver 0 1e-15$} {^c_net_2 net_load 0 8e-15$}
            {^x_logic_nor net_load 0 out vdd 0 vdd 0 weft_nor2_1$} {^c_out out 0 1.2e-14$} {^\.tran \S+ 2e-09 0 2e-13$}
            {^\.meas tran t_in when v\(in\)=0.9 rise=1$} {^\.meas tran t_out when v\(out\)=0.9 rise=1$}} {
        lappend found [llength [lsearch -all -regexp $lines $pattern]]
    }
    list [lindex $lines 0] $found [llength [lsearch -all -regexp $lines {^[rc]_}]] [lsearch -inline -regexp $lines {m=}]
} -result {{* weft stage check: logic_short at GtKttTtVt, rising input} {1 1 1 1 1 1 1 1 1 1 1 1 1 1} 4 {}}

tcltest::test stage-2 {on the tiny case the deck's delay is within 1 % of a plain deck's, on both edges} -body {
    puts "stage: tiny case against a plain deck"
    set results {}
    foreach edge {rise fall} {
        set second [dict get [weft::stage::simulate [stage_test::tiny] $edge [file join $stage_test::folder tiny]] delay]
        set plain [stage_test::plain $edge]
        puts [format "stage: %s input, deck %.2f ps, plain deck %.2f ps" $edge [expr {$second * 1e12}] [expr {$plain * 1e12}]]
        lappend results [expr {$second > 5e-12 && abs($second - $plain) < 0.01 * $plain}]
    }
    set results
} -result {1 1}

tcltest::test stage-3 {halving and doubling the far capacitor of the tiny case move the delay by more than 5 % each way} -body {
    puts "stage: far capacitor halved and doubled"
    set delays {}
    foreach scale {0.5 1 2} {
        lappend delays [dict get [weft::stage::simulate [stage_test::tiny $scale] rise [file join $stage_test::folder far_$scale]] delay]
    }
    lassign $delays half base double
    puts [format "stage: far capacitor 4, 8 and 16 fF: %.2f, %.2f and %.2f ps" {*}[lmap delay $delays {expr {$delay * 1e12}}]]
    list [expr {$half < 0.95 * $base}] [expr {$double > 1.05 * $base}]
} -result {1 1}

tcltest::test stage-4 {the hand-made nets.dict gives unequal stage delays on the two edges for the nor's output} -body {
    puts "stage: bench delays of a nets.dict"
    set bench [stage_test::bench]
    list [dict get $bench pin] [dict get $bench temp] [dict get $bench edges]
} -result {logic_nor/Y 27 {rise {reference 6.1e-10 ccs_ceff 6.18e-10} fall {reference 2.9e-10 ccs_ceff 2.84e-10}}}

tcltest::test stage-5 {the reference stage delay passes at 0.99 of the allowance from the second simulation and fails at 1.01, either way, on each edge} -body {
    puts "stage: reference shares at the allowance"
    set results {}
    foreach edge {rise fall} {
        foreach factor {0.99 -0.99 1.01 -1.01} {
            lappend results [expr {[stage_test::judged $edge reference $factor] eq "pass"}]
        }
    }
    list $results [stage_test::judged fall reference 1.01]
} -result {{1 1 0 0 1 1 0 0} {net logic_short at GtKttTtVt, falling input, logic_nor/Y: the bench's reference stage delay of 330.30 ps is 1.010 of the allowance from the second simulation's 300.00 ps}}

tcltest::test stage-6 {the ccs_ceff stage delay passes at 0.99 of the allowance from the second simulation and fails at 1.01, either way, on each edge} -body {
    puts "stage: ccs_ceff shares at the allowance"
    set results {}
    foreach edge {rise fall} {
        foreach factor {0.99 -0.99 1.01 -1.01} {
            lappend results [expr {[stage_test::judged $edge ccs_ceff $factor] eq "pass"}]
        }
    }
    list $results [stage_test::judged rise ccs_ceff -1.01]
} -result {{1 1 0 0 1 1 0 0} {net logic_short at GtKttTtVt, rising input, logic_nor/Y: the bench's OpenSTA ccs_ceff stage delay of 539.40 ps is 1.010 of the allowance from the second simulation's 600.00 ps}}

tcltest::test stage-7 {rise and fall reference stages exchanged fail on both edges, and the error carries every edge's numbers} -body {
    puts "stage: exchanged edges"
    set data [stage_test::slurp [file join $stage_test::cases nets.dict]]
    set rise [dict get $data runs rise reference stages]
    dict set data runs rise reference stages [dict get $data runs fall reference stages]
    dict set data runs fall reference stages $rise
    set bench [weft::stage::bench_delays [stage_test::run_folder swapped $data] GtKttTtVt logic_short]
    set code [catch {weft::stage::judge $bench {rise 6.1e-10 fall 2.9e-10}} message options]
    set numbers [lindex [dict get $options -errorcode] 2]
    list $code [lmap line [split $message \n] {lindex [split $line :] 0}] [lrange [dict get $options -errorcode] 0 1] \
        [format %.3f [dict get $numbers rise reference_share]] [format %.3f [dict get $numbers fall ccs_ceff_share]] \
        [dict map {edge numbers} [weft::stage::judge [stage_test::bench] {rise 6.1e-10 fall 2.9e-10}] {
            dict map {key value} $numbers {
                if {[string match *_share $key]} {format %.4f $value} else {set value}
            }
        }]
} -result {1 {{net logic_short at GtKttTtVt, rising input, logic_nor/Y} {net logic_short at GtKttTtVt, falling input, logic_nor/Y}} {WEFT STAGE} 5.246 0.207 {rise {pin logic_nor/Y second 6.1e-10 reference 6.1e-10 reference_share 0.0000 ccs_ceff 6.18e-10 ccs_ceff_share 0.1311} fall {pin logic_nor/Y second 2.9e-10 reference 2.9e-10 reference_share 0.0000 ccs_ceff 2.84e-10 ccs_ceff_share 0.2069}}}

tcltest::test stage-8 {a missing, garbled or foreign nets.dict, or one lacking a stage item, fails naming the net before any run} -body {
    puts "stage: nets.dict faults"
    set good [stage_test::slurp [file join $stage_test::cases nets.dict]]
    set folders [list missing [stage_test::run_folder missing ""] \
        garbled [stage_test::run_folder garbled "net logic_short corner \{GtKttTtVt runs"] \
        other_net [stage_test::run_folder other_net [dict replace $good net sense_long]] \
        other_corner [stage_test::run_folder other_corner [dict replace $good corner GtKssThVl]] \
        no_reference [stage_test::run_folder no_reference [stage_test::without $good runs fall reference stages]] \
        no_ccs [stage_test::run_folder no_ccs [stage_test::without $good runs rise ccs_ceff_stage]]]
    set scratch [file join $stage_test::folder runs]
    lmap {name path} $folders {
        stage_test::failure {weft::stage::check $path GtKttTtVt logic_short $scratch}
    }
} -result {{net logic_short at GtKttTtVt: no nets bench result SCRATCH/missing/nets.dict} {net logic_short at GtKttTtVt: SCRATCH/garbled/nets.dict is not a readable dict} {net logic_short at GtKttTtVt: SCRATCH/other_net/nets.dict holds net sense_long at GtKttTtVt} {net logic_short at GtKttTtVt: SCRATCH/other_corner/nets.dict holds net logic_short at GtKssThVl} {net logic_short at GtKttTtVt, falling input: SCRATCH/no_reference/nets.dict gives no fall reference stages logic_nor/Y delay} {net logic_short at GtKttTtVt, rising input: SCRATCH/no_ccs/nets.dict gives no rise ccs_ceff_stage logic_nor/Y}}

tcltest::test stage-9 {a missing header, or one of another supply or temperature, fails naming the net before any run} -body {
    puts "stage: header faults"
    set good [stage_test::slurp [file join $stage_test::cases nets.dict]]
    set header [stage_test::slurp $stage_test::header]
    set supply [stage_test::run_folder supply $good]
    stage_test::write supply/header.spice [string map {vdd=1.8 vdd=1.6} $header]
    set temperature [stage_test::run_folder temperature $good]
    stage_test::write temperature/header.spice [string map {".temp 27" ".temp 85"} $header]
    set scratch [file join $stage_test::folder runs]
    lmap path [list [stage_test::run_folder no_header $good 0] $supply $temperature] {
        stage_test::failure {weft::stage::check $path GtKttTtVt logic_short $scratch}
    }
} -result {{net logic_short at GtKttTtVt: cannot read the model header SCRATCH/no_header/header.spice} {net logic_short at GtKttTtVt: the header SCRATCH/supply/header.spice sets vdd=1.6, but the corner's supply is 1.8 V} {net logic_short at GtKttTtVt: the header SCRATCH/temperature/header.spice sets .temp 85, but nets.dict has temp 27}}

tcltest::test stage-10 {a failed ngspice run and a run that does not settle fail naming the net, corner and edge} -body {
    puts "stage: failed and unsettled runs"
    set broken [stage_test::write broken.spice ".include [file join $stage_test::folder nokit models.spice]\n.temp 27\n.param vdd=1.8\n"]
    set failed [stage_test::failure {
        weft::stage::simulate [dict replace [stage_test::tiny] header $broken] fall [file join $stage_test::folder broken]
    }]
    set unsettled [stage_test::failure {
        weft::stage::simulate [dict replace [stage_test::tiny] after 1e-12 settle_tries 1] rise [file join $stage_test::folder unsettled]
    }]
    list [string range $failed 0 [string first " with exit status" $failed]-1] [regsub {\(.*\)$} $unsettled {(...)}]
} -result {{net logic_short at GtKttTtVt, falling input: ngspice failed on SCRATCH/broken/stage_fall.sp} {net logic_short at GtKttTtVt, rising input: the run had not settled at 0.2207 ns after 1 longer runs (...)}}

tcltest::test stage-11 {a net with no second simulation and an unknown edge fail naming them} -body {
    puts "stage: unknown net and edge"
    list [stage_test::failure {weft::stage::check $stage_test::cases GtKttTtVt bus}] \
        [stage_test::failure {weft::stage::simulate [stage_test::tiny] up [file join $stage_test::folder runs]}]
} -result {{net bus at GtKttTtVt: no second simulation of this net (logic_short)} {net logic_short at GtKttTtVt, up input: edge up is not rise or fall}}
