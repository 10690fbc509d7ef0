# Second simulation of stage delays

namespace eval ::weft::stage {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]

    # Nets whose stage through the load cell is simulated a second time.
    # Held pins go to vdd or ground. Finals are the load pin's and the load
    # output's levels after each input edge, as a share of the supply.
    variable cases {
        logic_short {
            driver {instance logic_nand cell weft_nand2_1 input A output Y held {B vdd}}
            load {instance logic_nor cell weft_nor2_1 input A output Y held {B 0}}
            output_net logic_out
            finals {rise {load 0 out 1} fall {load 1 out 0}}
        }
    }
    variable edges {rise fall}
    variable supplies {VPWR vdd VGND 0 VPB vdd VNB 0}

    # External load of an output port, and the input ramp from 20 to 80 %
    variable port_load 10e-15
    variable slew 1e-10
    variable t0 50e-12

    # Transient settings. The charge tolerance is set well below the
    # default of 10 fC, which is larger than the charge of a few fF at 1.8 V.
    variable options ".option reltol=1e-4 chgtol=1e-16"
    variable max_step 0.2e-12
    variable after 3e-9
    variable settle_tries 3
    variable settle_share 1e-3
}

# Input edge as a word for messages
proc ::weft::stage::edge_word {edge} {
    if {[dict exists {rise rising fall falling} $edge]} {
        return [dict get {rise rising fall falling} $edge]
    }
    return $edge
}

# Instance card of a cell, its pins in the order of its .subckt line
proc ::weft::stage::instance_card {name cell netlist nodes} {
    variable supplies
    set cards {}
    foreach pin [weft::measure::subckt_ports $netlist $cell] {
        if {[dict exists $nodes $pin]} {
            lappend cards [dict get $nodes $pin]
        } elseif {[dict exists $supplies $pin]} {
            lappend cards [dict get $supplies $pin]
        } else {
            error "pin $pin of $cell in $netlist is neither connected nor a supply"
        }
    }
    return "x_$name [join $cards] $cell"
}

# Pin of a SPEF net with its direction checked
proc ::weft::stage::spef_pin {spef name wire instance pin direction} {
    set key $instance[dict get $wire delimiter]$pin
    if {![dict exists $wire conns $key]} {
        error "$spef: net $name has no connection $key"
    }
    if {[dict get $wire conns $key] ne $direction} {
        error "$spef: net $name connects $key as [dict get $wire conns $key], not $direction"
    }
    return $key
}

# Deck of the two stages from the driver's input to the load cell's output
#
# Settings hold name, corner, header, vdd, spef and cells (CELL -> netlist).
proc ::weft::stage::deck {settings edge stop} {
    variable cases
    variable port_load
    variable slew
    variable t0
    variable options
    variable max_step
    set name [dict get $settings name]
    if {![dict exists $cases $name]} {
        error "net $name has no second simulation ([join [dict keys $cases] {, }])"
    }
    if {$edge ni {rise fall}} {
        error "edge $edge is not rise or fall"
    }
    set case [dict get $cases $name]
    set driver [dict get $case driver]
    set load [dict get $case load]
    set vdd [dict get $settings vdd]
    if {![string is double -strict $vdd] || !($vdd > 0)} {
        error "the supply '$vdd' is not a positive number"
    }

    # Net and output net from the detailed SPEF
    set spef [dict get $settings spef]
    set wire [weft::proof::read_spef $spef $name]
    set driver_pin [spef_pin $spef $name $wire [dict get $driver instance] [dict get $driver output] O]
    set load_pin [spef_pin $spef $name $wire [dict get $load instance] [dict get $load input] I]
    set output_net [dict get $case output_net]
    set output_wire [weft::proof::read_spef $spef $output_net]
    spef_pin $spef $output_net $output_wire [dict get $load instance] [dict get $load output] O

    # Node names of the net
    set nodes [dict create $driver_pin net_driver $load_pin net_load]
    set count 0
    set found [dict keys [dict get $wire caps]]
    foreach resistor [dict get $wire resistors] {
        lappend found {*}[lrange $resistor 0 1]
    }
    foreach node [lsort -dictionary -unique $found] {
        if {![dict exists $nodes $node]} {
            dict set nodes $node net_[incr count]
        }
    }

    # Resistors and ground capacitors of the net
    set cards {}
    set ohms 0.0
    set count 0
    foreach resistor [dict get $wire resistors] {
        lassign $resistor first second value
        lappend cards [format "r_net_%d %s %s %.10g" [incr count] [dict get $nodes $first] [dict get $nodes $second] $value]
        set ohms [expr {$ohms + $value}]
    }
    set count 0
    dict for {node value} [dict get $wire caps] {
        lappend cards [format "c_net_%d %s 0 %.10g" [incr count] [dict get $nodes $node] $value]
    }
    set output_farads [expr {[dict get $output_wire total] + $port_load}]

    # Cells: the timed input on the ramp, held pins on the rails
    set netlists [dict get $settings cells]
    set includes {}
    set instances {}
    foreach {part input_node output_node} [list $driver in net_driver $load net_load out] {
        set cell [dict get $part cell]
        if {![dict exists $netlists $cell]} {
            error "no netlist of cell $cell"
        }
        set netlist [file normalize [dict get $netlists $cell]]
        if {![file readable $netlist]} {
            error "cannot read the netlist $netlist of cell $cell"
        }
        if {".include $netlist" ni $includes} {
            lappend includes ".include $netlist"
        }
        set pins [dict merge [dict create [dict get $part input] $input_node [dict get $part output] $output_node] \
            [dict get $part held]]
        lappend instances [instance_card [dict get $part instance] $cell $netlist $pins]
    }

    # Keep the run inside the project's bound on time points
    set ramp [expr {$slew / 0.6}]
    set farads [tcl::mathop::+ $output_farads {*}[dict values [dict get $wire caps]]]
    weft::ngspice::bound $t0 $stop $slew [weft::ngspice::rc_time $farads $ohms]

    # Crossings at 50 % and final levels just inside the stop time
    lassign [expr {$edge eq "rise" ? [list 0 $vdd] : [list $vdd 0]}] low high
    set finals [dict get $case finals $edge]
    set half [format %.10g [expr {0.5 * $vdd}]]
    set end [format %.10g [expr {$stop * (1 - 1e-6)}]]
    set measures [list ".meas tran t_in when v(in)=$half $edge=1" \
        ".meas tran t_out when v(out)=$half [expr {[dict get $finals out] ? "rise" : "fall"}]=1" \
        ".meas tran end_load find v(net_load) at=$end" \
        ".meas tran end_out find v(out) at=$end"]

    set lines [list "* weft stage check: $name at [dict get $settings corner], [edge_word $edge] input" \
        ".include [file normalize [dict get $settings header]]" $options {*}$includes "" \
        "v_vdd vdd 0 [format %.10g $vdd]" \
        [format "v_in in 0 pwl(0 %.10g %.10g %.10g %.10g %.10g)" $low $t0 $low [expr {$t0 + $ramp}] $high] "" \
        [lindex $instances 0] {*}$cards [lindex $instances 1] \
        [format "c_out out 0 %.10g" $output_farads] "" \
        [format ".tran %.6g %.10g 0 %.6g" [expr {$stop / 4000}] $stop $max_step] \
        {*}$measures ".end"]
    return [join $lines \n]
}

# Stage delay of one input edge in s, the run stretched fourfold until the
# load pin and the load output are at their rails
proc ::weft::stage::simulate {settings edge folder} {
    variable cases
    variable slew
    variable t0
    variable after
    variable settle_tries
    variable settle_share
    set name [dict get $settings name]
    set where "net $name at [dict get $settings corner], [edge_word $edge] input"
    foreach key {after settle_tries} {
        if {[dict exists $settings $key]} {
            set $key [dict get $settings $key]
        }
    }
    try {
        if {![dict exists $cases $name]} {
            error "no second simulation of this net ([join [dict keys $cases] {, }])"
        }
        if {$edge ni {rise fall}} {
            error "edge $edge is not rise or fall"
        }
        set vdd [dict get $settings vdd]
        set finals [dict get $cases $name finals $edge]
        set waiting $after
        for {set try 0} {$try <= $settle_tries} {incr try} {
            set stop [expr {$t0 + $slew / 0.6 + $waiting}]
            set text [deck $settings $edge $stop]
            lassign [weft::proof::batch $folder stage_$edge $text] status lines
            set found [weft::proof::errors $lines]
            if {$status != 0 || [llength $found] > 0} {
                if {[llength $found] == 0} {
                    set found [lrange [lmap line $lines {expr {[string trim $line] eq "" ? [continue] : [string trim $line]}}] end-3 end]
                }
                error "ngspice failed on [file join $folder stage_$edge.sp] with exit status $status: [join [lrange $found 0 2] {; }]"
            }
            set measured [weft::proof::measures $lines]
            set settled 1
            dict for {node level} $finals {
                if {![dict exists $measured end_$node] || abs([dict get $measured end_$node] - $level * $vdd) > $settle_share * $vdd} {
                    set settled 0
                }
            }
            if {$settled} {
                break
            }
            set waiting [expr {$waiting * 4}]
        }
        if {!$settled} {
            set levels [lmap node [dict keys $finals] {
                expr {[dict exists $measured end_$node] ? [format "%s at %.4g V" $node [dict get $measured end_$node]] : "$node not found"}
            }]
            error [format "the run had not settled at %.4g ns after %d longer runs (%s)" [expr {$stop * 1e9}] $settle_tries [join $levels {, }]]
        }
        foreach crossing {t_in t_out} {
            if {![dict exists $measured $crossing]} {
                error [format "no crossing %s in %.4g ns" $crossing [expr {$stop * 1e9}]]
            }
        }
    } on error {message} {
        error "$where: $message"
    }
    return [dict create delay [expr {[dict get $measured t_out] - [dict get $measured t_in]}] stop $stop runs [expr {$try + 1}]]
}

# Positive number of a nets.dict item, or an error naming it
proc ::weft::stage::item {data keys where path} {
    if {[catch {dict exists $data {*}$keys} exists] || !$exists} {
        error "$where: $path gives no [join $keys { }]"
    }
    set value [dict get $data {*}$keys]
    if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value] || !($value > 0)} {
        error "$where: $path gives [join $keys { }] as '$value', not a positive number"
    }
    return [expr {double($value)}]
}

# The bench's reference stage delay and OpenSTA's ccs_ceff stage delay of
# each input edge, with the net's temperature, from a run folder's nets.dict
proc ::weft::stage::bench_delays {folder corner net} {
    variable cases
    variable edges
    set where "net $net at $corner"
    if {![dict exists $cases $net]} {
        error "$where: no second simulation of this net ([join [dict keys $cases] {, }])"
    }
    set path [file join $folder nets.dict]
    set data [weft::bench::read_result $path $net $corner {temp runs}]
    set temp [dict get $data temp]
    if {![string is double -strict $temp]} {
        error "$where: $path gives temp as '$temp', not a number"
    }

    # Stage items of each edge
    set load [dict get $cases $net load]
    set pin [dict get $load instance]/[dict get $load output]
    set result [dict create net $net corner $corner temp $temp pin $pin edges {}]
    set runs [dict get $data runs]
    foreach edge $edges {
        set edge_where "$where, [edge_word $edge] input"
        dict set result edges $edge reference [item $runs [list $edge reference stages $pin delay] $edge_where $path]
        dict set result edges $edge ccs_ceff [item $runs [list $edge ccs_ceff_stage $pin] $edge_where $path]
    }
    return $result
}

# Supply of a corner's model header, checked against the corner and the
# temperature of its runs
proc ::weft::stage::header_vdd {path corner temp where} {
    if {![file isfile $path] || ![file readable $path]} {
        error "$where: cannot read the model header $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set supplies [regexp -all -inline -line -nocase {^\s*\.param\s+vdd\s*=\s*(\S+)\s*$} $text]
    set temperatures [regexp -all -inline -line -nocase {^\s*\.temp\s+(\S+)\s*$} $text]
    if {[llength $supplies] != 2 || ![string is double -strict [lindex $supplies 1]]} {
        error "$where: the header $path sets no single numeric .param vdd"
    }
    if {[llength $temperatures] != 2 || ![string is double -strict [lindex $temperatures 1]]} {
        error "$where: the header $path sets no single numeric .temp"
    }
    set vdd [expr {double([lindex $supplies 1])}]
    set expected [dict get [weft::corners::parse $corner] vdd]
    if {abs($vdd - $expected) > 1e-9} {
        error "$where: the header $path sets vdd=$vdd, but the corner's supply is $expected V"
    }
    if {abs([lindex $temperatures 1] - $temp) > 1e-9} {
        error "$where: the header $path sets .temp [lindex $temperatures 1], but nets.dict has temp $temp"
    }
    return $vdd
}

# Shares of the allowance of each edge's bench delays against the second
# simulation's, which is the reference of both
#
# A share past 1.0 fails with one line for each miss, and the error code
# WEFT STAGE RESULT carries every edge's numbers.
proc ::weft::stage::judge {bench seconds} {
    variable edges
    set where "net [dict get $bench net] at [dict get $bench corner]"
    set result [dict create]
    set misses {}
    foreach edge $edges {
        set edge_where "$where, [edge_word $edge] input"
        if {![dict exists $seconds $edge]} {
            error "$edge_where: no second simulation"
        }
        set second [dict get $seconds $edge]
        set numbers [dict create pin [dict get $bench pin] second $second]
        foreach source {reference ccs_ceff} {
            set value [dict get $bench edges $edge $source]
            set share [weft::bench::share $value $second stage_delay]
            dict set numbers $source $value
            dict set numbers ${source}_share $share
            if {$share > 1.0} {
                lappend misses [format "%s, %s: the bench's %s stage delay of %.2f ps is %.3f of the allowance from the second simulation's %.2f ps" \
                    $edge_where [dict get $bench pin] [dict get {reference reference ccs_ceff "OpenSTA ccs_ceff"} $source] \
                    [expr {$value * 1e12}] $share [expr {$second * 1e12}]]
            }
        }
        dict set result $edge $numbers
    }
    if {[llength $misses] > 0} {
        error [join $misses \n] "" [list WEFT STAGE $result]
    }
    return $result
}

# Second simulation of a net's stages against the bench's run folder
#
# The folder holds the bench's nets.dict and the sign-off's header.spice.
# ngspice runs in its own folder, by default under build/stage_check.
proc ::weft::stage::check {folder corner net {run ""}} {
    variable root
    variable cases
    variable edges
    if {$run eq ""} {
        set run [file join $root build stage_check $net $corner]
    }
    set bench [bench_delays $folder $corner $net]
    set where "net $net at $corner"
    set vdd [header_vdd [file join $folder header.spice] $corner [dict get $bench temp] $where]

    # Extracted cells and the corner's detailed SPEF
    set cells [dict create]
    foreach side {driver load} {
        set cell [dict get $cases $net $side cell]
        dict set cells $cell [file join $root build extracted $cell.spice]
    }
    set settings [dict create name $net corner $corner header [file join $folder header.spice] vdd $vdd \
        spef [file join $root build spef $corner glue.spef] cells $cells]
    foreach path [list [dict get $settings spef] {*}[dict values $cells]] {
        if {![file readable $path]} {
            error "$where: cannot read $path"
        }
    }

    file mkdir $run
    set seconds [dict create]
    foreach edge $edges {
        dict set seconds $edge [dict get [simulate $settings $edge $run] delay]
    }
    return [judge $bench $seconds]
}
