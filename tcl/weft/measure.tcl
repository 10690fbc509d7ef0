# Bench decks and measurements

namespace eval ::weft::measure {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable models [file join $root corners corners.spi]
    variable power_pins {VPWR vdd VPB vdd VGND 0 VNB 0}
    variable options ".option method=gear reltol=1e-3 trtol=0.15 chgtol=1e-16 klu"
    variable meter 1e-12
    variable t0 50e-12
    variable settle_tries 4
    # Share of the swing where a transition ends, the slew's upper threshold
    variable slew_upper 0.8
    # Output levels, as shares of the swing, where the load current is
    # sampled, the most samples a waveform may hold with the simulated
    # points added between them, and the share of the charge that a
    # segment may miss before a point is added
    variable wave_points 40
    variable wave_tolerance 1e-3
    variable wave_levels {0.01 0.02 0.035 0.05 0.075 0.1 0.15 0.2 0.25 0.3 0.35 0.4 0.45 0.5
        0.55 0.6 0.65 0.7 0.75 0.8 0.85 0.9 0.925 0.95 0.965 0.98 0.99}
}

# Ports of a subcircuit in a netlist
proc ::weft::measure::subckt_ports {netlist cell} {
    if {![file readable $netlist]} {
        error "cannot read the netlist $netlist"
    }
    set channel [open $netlist]
    set text [read $channel]
    close $channel
    # Join continuation lines
    regsub -all {\n\+} $text " " text
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $words 0]] eq ".subckt" && [lindex $words 1] eq $cell} {
            set ports {}
            foreach word [lrange $words 2 end] {
                if {[string first = $word] >= 0} {
                    break
                }
                lappend ports $word
            }
            return $ports
        }
    }
    error "the netlist $netlist holds no .subckt $cell"
}

# Model cards of a process name, from the corners file, with whole include paths
proc ::weft::measure::model_cards {process {kit sky130}} {
    variable models
    if {![file readable $models]} {
        error "cannot read the model sections $models"
    }
    set folder [weft::corners::model_folder $kit]
    set cards {}
    foreach card [weft::corners::section_cards $models $process] {
        lassign $card kind text
        if {$kind eq "include"} {
            set relative [string range $text [string length [file dirname $models]]+1 end]
            set text [file join $folder $relative]
            if {![file readable $text]} {
                error "section $process of $models includes $text, which cannot be read"
            }
            set text ".include $text"
        }
        lappend cards $text
    }
    return $cards
}

# Model cards with the mismatch switch that a corner sets, where it sets one
proc ::weft::measure::switched_cards {cards corner} {
    if {![dict exists $corner switch]} {
        return $cards
    }
    set value [dict get $corner switch]
    if {$value ni {0 1}} {
        error "the mismatch switch [list $value] is not 0 or 1"
    }
    set found [lsearch -all -regexp $cards {^\.param\s+MC_MM_SWITCH\s*=}]
    if {[llength $found] != 1} {
        error "section [dict get $corner process] holds [llength $found] MC_MM_SWITCH cards, where one is set"
    }
    return [lreplace $cards $found $found ".param MC_MM_SWITCH=$value"]
}

# Bench description of a cell at a corner, read when it is first run
#
# A three-state output gets a precharge switch and a pull resistor, both
# off unless a run sets them.
proc ::weft::measure::bench {cell inputs outputs netlist corner {three_state {}}} {
    foreach pin $three_state {
        if {$pin ni $outputs} {
            error "three-state pin $pin is not an output of the bench for $cell"
        }
    }
    return [dict create cell $cell inputs $inputs outputs $outputs three_state $three_state \
        netlist [file normalize $netlist] corner $corner vdd [dict get $corner vdd]]
}

# Ports of a bench's netlist, checked against its pins and supplies
proc ::weft::measure::ports {bench} {
    variable power_pins
    set cell [dict get $bench cell]
    set netlist [dict get $bench netlist]
    set inputs [dict get $bench inputs]
    set outputs [dict get $bench outputs]
    set ports [subckt_ports $netlist $cell]
    foreach pin [concat $inputs $outputs [dict keys $power_pins]] {
        if {$pin ni $ports} {
            error "pin $pin is not a port of the netlist $netlist ($ports)"
        }
    }
    foreach port $ports {
        if {$port ni $inputs && $port ni $outputs && ![dict exists $power_pins $port]} {
            error "netlist port $port is neither a pin nor a supply"
        }
    }
    return $ports
}

# Load a bench's deck into the session, unless it is loaded already
proc ::weft::measure::prepare {sessionName bench where} {
    upvar 1 $sessionName session
    variable models
    set identity [list [dict get $bench cell] [dict get $bench inputs] [dict get $bench outputs] \
        [dict get $bench three_state] [dict get $bench netlist] [dict get $bench corner] $models]
    if {[dict exists $session bench] && [dict get $session bench] eq $identity} {
        return
    }
    try {
        unload session
        set text [deck $bench [ports $bench]]
        set path [file join [dict get $session folder] [dict get $bench cell].sp]
        set channel [open $path w]
        puts -nonewline $channel $text
        close $channel
        set output [weft::ngspice::send session [list "source [file normalize $path]"]]
        if {[lsearch -glob $output "Circuit: \\* weft bench for [dict get $bench cell] *"] < 0} {
            error "ngspice loaded no circuit from $path: [join [lrange $output end-5 end] {; }]"
        }
    } on error {message} {
        error "$where: $message"
    }
    dict set session bench $identity
}

# Remove the loaded deck from the session
proc ::weft::measure::unload {sessionName} {
    upvar 1 $sessionName session
    if {[dict exists $session bench]} {
        dict unset session bench
        weft::ngspice::send session [list remcirc]
    }
}

# Send commands, naming the point on an error
proc ::weft::measure::run {sessionName commands where} {
    upvar 1 $sessionName session
    if {[catch {weft::ngspice::send session $commands} output]} {
        error "$where: $output"
    }
    return $output
}

# Deck text of a bench, from the template
proc ::weft::measure::deck {bench ports} {
    variable root
    variable power_pins
    variable options
    variable meter
    variable t0
    set channel [open [file join $root templates bench.sp]]
    set template [read $channel]
    close $channel

    set corner [dict get $bench corner]
    set params {}
    set inputs {}
    foreach pin [dict get $bench inputs] {
        set name [string tolower $pin]
        lappend params ".param lo_$name=0 hi_$name=0"
        lappend inputs "v_$name $pin 0 pwl(0 {lo_$name} {t0} {lo_$name} {t0+slew/0.6} {hi_$name})"
    }
    set loads {}
    foreach pin [dict get $bench outputs] {
        set name [string tolower $pin]
        lappend params ".param cl_$name=1f"
        lappend loads "c_$name $pin il_$name {cl_$name}" "v_il_$name il_$name 0 0"
    }

    # Precharge and pull of three-state outputs
    # The precharge switch holds the output at a rail until shortly before
    # the input edge, so an enabled output starts at the other rail.
    foreach pin [dict get $bench three_state] {
        set name [string tolower $pin]
        lappend params ".param pre_$name=0 prev_$name=0 rpull_$name=1e15 vpull_$name=0"
        lappend loads "v_prectl_$name prectl_$name 0 pwl(0 {pre_$name} {t0*0.5} {pre_$name} {t0*0.6} 0)" \
            "s_pre_$name $pin prev_$name prectl_$name 0 sw_weft_precharge" "v_prev_$name prev_$name 0 {prev_$name}" \
            "r_pull_$name $pin pull_$name {rpull_$name}" "v_pull_$name pull_$name 0 {vpull_$name}"
    }
    if {[llength [dict get $bench three_state]] > 0} {
        lappend loads ".model sw_weft_precharge sw vt=0.5 vh=0.1 ron=10 roff=1e15"
    }
    set supplies {}
    set metered [lmap pin [dict get $bench inputs] {string tolower $pin}]
    dict for {pin level} $power_pins {
        lappend supplies "v_[string tolower $pin] $pin 0 [expr {$level eq "vdd" ? "{vdd}" : 0}]"
        if {$level eq "vdd"} {
            lappend metered [string tolower $pin]
        }
    }
    set meters {}
    foreach name $metered {
        lappend meters "f_q_$name 0 q_$name v_$name 1" "c_q_$name q_$name 0 $meter" \
            "r_q_$name q_$name 0 1e12" ".ic v(q_$name)=0"
    }
    lappend params $options
    return [string map [list \
        @CELL@ [dict get $bench cell] \
        @CORNER@ [dict get $corner name] \
        @SECTION@ [dict get $corner process] \
        @MODELS@ [join [switched_cards [model_cards [dict get $corner process]] $corner] \n] \
        @TEMP@ [dict get $corner temp] \
        @VDD@ [dict get $corner vdd] \
        @T0@ $t0 \
        @PARAMS@ [join $params \n] \
        @NETLIST@ [dict get $bench netlist] \
        @SUPPLIES@ [join $supplies \n] \
        @INPUTS@ [join $inputs \n] \
        @PORTS@ $ports \
        @LOADS@ [join $loads \n] \
        @METERS@ [join $meters \n]] $template]
}

# Number as ngspice prints it, checked
proc ::weft::measure::number {values name where} {
    if {![dict exists $values $name]} {
        error "$where: ngspice gave no value for $name"
    }
    set value [dict get $values $name]
    if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
        error "$where: ngspice gave '$value' for $name"
    }
    return [expr {double($value)}]
}

# Parameters of one transient: input levels, slew and loads
proc ::weft::measure::setup {bench levels edges slew loads where {outputs {}}} {
    set vdd [dict get $bench vdd]
    set commands {}
    foreach pin [dict get $bench inputs] {
        if {[dict exists $edges $pin]} {
            set rising [expr {[dict get $edges $pin] eq "rise"}]
            set low [expr {$rising ? 0 : $vdd}]
            set high [expr {$rising ? $vdd : 0}]
        } elseif {[dict exists $levels $pin]} {
            set low [set high [expr {[dict get $levels $pin] ? $vdd : 0}]]
        } else {
            error "$where: input $pin has no level"
        }
        set name [string tolower $pin]
        lappend commands "alterparam lo_$name=$low" "alterparam hi_$name=$high"
    }
    lappend commands "alterparam slew=$slew"
    foreach pin [dict get $bench outputs] {
        lappend commands "alterparam cl_[string tolower $pin]=[dict get $loads $pin]"
    }
    foreach pin [dict get $bench three_state] {
        set name [string tolower $pin]
        set values [dict create pre 0 prev 0 rpull 1e15 vpull 0]
        if {[dict exists $outputs $pin]} {
            set values [dict merge $values [dict get $outputs $pin]]
        }
        dict for {param value} $values {
            lappend commands "alterparam ${param}_$name=$value"
        }
    }

    # Seed a mismatch bench before its reset, which parses the netlist
    # again and draws every AGAUSS anew, so each run takes the same draw
    # for each device
    set corner [dict get $bench corner]
    if {[dict exists $corner seed]} {
        lappend commands "setseed [dict get $corner seed]"
    }
    lappend commands reset
    return $commands
}

# Charge through a metered source from the start of the run to a time, or to its end
proc ::weft::measure::charge_commands {name source {time ""}} {
    variable meter
    if {$time eq ""} {
        set at "v(q_$source)\[length(v(q_$source))-1\]"
        return [list "let $name = $meter*($at-v(q_$source)\[0\])"]
    }
    return [list "meas tran ${name}_at find v(q_$source) at=$time" "let $name = $meter*(${name}_at-v(q_$source)\[0\])"]
}

# Run a transient until every listed node has settled at its rail
#
# The stop time is stretched fourfold up to settle_tries times, because
# energy and charge are integrated to the end of the run. Each run is held
# to the deck bound before it starts, with the RC time of the point's load.
proc ::weft::measure::transient {sessionName bench finals after rc where} {
    upvar 1 $sessionName session
    variable t0
    variable settle_tries
    set vdd [dict get $bench vdd]
    set slew [dict get $bench slew]
    for {set try 0} {$try <= $settle_tries} {incr try} {
        set stop [expr {$t0 + $slew / 0.6 + $after}]
        if {[catch {weft::ngspice::bound $t0 $stop $slew $rc} message]} {
            error "$where: $message"
        }
        set commands [list [format "tran %.6g %.6g 0 %.6g" [expr {$stop / 1000}] $stop [expr {$stop / 200}]]]
        dict for {node level} $finals {
            lappend commands "let end_$node = v($node)\[length(v($node))-1\]" "echo \"@R end_$node \$&end_$node\""
        }
        set values [weft::ngspice::results [run session $commands $where]]
        set settled 1
        dict for {node level} $finals {
            set end [number $values end_$node $where]
            if {abs($end - $level * $vdd) > 1e-3 * $vdd} {
                set settled 0
            }
        }
        if {$settled} {
            return $stop
        }
        run session [list "destroy all"] $where
        set after [expr {$after * 4}]
    }
    error "$where: the outputs had not settled at [format %.4g [expr {$stop * 1e9}]] ns after $settle_tries longer runs"
}

# Values printed by commands that end in echo lines of the names
proc ::weft::measure::values {sessionName commands names where} {
    upvar 1 $sessionName session
    foreach name $names {
        lappend commands "echo \"@R $name \$&$name\""
    }
    lappend commands "destroy all"
    set values [weft::ngspice::results [run session $commands $where]]
    set result [dict create]
    foreach name $names {
        dict set result $name [number $values $name $where]
    }
    return $result
}

# One arc point: delay, transition and internal energy
proc ::weft::measure::arc_point {sessionName bench arc slew load {after 1e-9}} {
    upvar 1 $sessionName session
    variable t0
    set vdd [dict get $bench vdd]
    set related [dict get $arc related]
    set pin [dict get $arc pin]
    set edge [dict get $arc edge]
    set input_edge [dict get $arc input_edge]
    set type [expr {[dict exists $arc type] ? [dict get $arc type] : "combinational"}]
    set offset [expr {[dict exists $arc offset] ? [dict get $arc offset] : 0.0}]
    set when [expr {[dict exists $arc when] && [dict get $arc when] ne "" ? " when '[dict get $arc when]'" : ""}]
    set kind [expr {$type eq "combinational" ? "" : " $type"}]
    set where [format "%s %s->%s%s%s %s at slew %.4g ns, load %.4g pF" [dict get $bench cell] $related $pin $kind $when $edge \
        [expr {$slew * 1e9}] [expr {$load * 1e12}]]
    prepare session $bench $where

    # Load outside the pin: a three-state output's index includes its own capacitance
    set external [expr {$load - $offset}]
    if {$external <= 0} {
        error "$where: the load index lies below the pin's own [format %.4g [expr {$offset * 1e12}]] pF"
    }
    set loads [dict create]
    foreach output [dict get $bench outputs] {
        dict set loads $output [expr {$output eq $pin ? $external : 1e-15}]
    }

    # Precharge an enabled output at the other rail, or pull a disabled one towards it
    set final [expr {$edge eq "rise"}]
    set outputs [dict create]
    set finals [dict create [string tolower $pin] $final]
    switch -- $type {
        three_state_enable {
            dict set outputs $pin [dict create pre 1 prev [expr {$final ? 0 : $vdd}]]
        }
        three_state_disable {
            set pull [dict get $arc pull]
            dict set outputs $pin [dict create rpull $pull vpull [expr {$final ? $vdd : 0}]]
            set finals [dict create]
            set after [expr {max($after, 1e-9 + 3 * $pull * $load)}]
        }
    }
    dict set bench slew $slew
    run session [setup $bench [dict get $arc levels] [dict create $related $input_edge] $slew $loads $where $outputs] $where
    set stop [transient session $bench $finals $after [weft::ngspice::rc_time $load] $where]

    set in [string tolower $related]
    set out [string tolower $pin]
    set half [expr {0.5 * $vdd}]

    # Disable: from the input's 50 % to a tenth of the swing away from the
    # level that the driver held against the pull resistor
    if {$type eq "three_state_disable"} {
        set start [weft::ngspice::results [run session [list "let z_start = v($out)\[0\]" "echo \"@R z_start \$&z_start\""] $where]]
        set driven [number $start z_start $where]
        set level [expr {$driven + ($final ? 0.1 : -0.1) * $vdd}]
        if {$level <= 0 || $level >= $vdd} {
            run session [list "destroy all"] $where
            error "$where: the driver holds the output at [format %.4g $driven] V against the pull, too near the rail it is pulled to"
        }
        set commands [list "meas tran t_in when v($in)=$half $input_edge=1" "meas tran t_out when v($out)=$level $edge=1"]
        set measured [values session $commands {t_in t_out} $where]
        set delay [expr {[dict get $measured t_out] - [dict get $measured t_in]}]
        if {$delay <= -$slew / 0.6 || $delay > $stop} {
            error "$where: disable delay [format %.4g $delay] s is not physical"
        }
        return [dict create delay [expr {$delay * 1e9}] after [expr {$stop - $slew / 0.6 - $t0}]]
    }

    set low [expr {0.2 * $vdd}]
    set high [expr {0.8 * $vdd}]
    set commands [list \
        "meas tran t_in when v($in)=$half $input_edge=1" \
        "meas tran t_out when v($out)=$half $edge=1" \
        "meas tran t_low when v($out)=$low $edge=1" \
        "meas tran t_high when v($out)=$high $edge=1"]
    variable wave_levels
    set wave_file [file join [dict get $session folder] wave.data]
    file delete $wave_file
    lappend commands "wrdata $wave_file v($out) i(v_il_$out)"
    set currents {}
    foreach supply {vpwr vpb} {
        lappend commands {*}[charge_commands q_$supply $supply] \
            "let i_start_$supply = i(v_$supply)\[0\]" \
            "let i_end_$supply = i(v_$supply)\[length(i(v_$supply))-1\]"
        lappend currents q_$supply i_start_$supply i_end_$supply
    }
    set measured [values session $commands [concat {t_in t_out t_low t_high} $currents] $where]
    dict with measured {}

    # Load current from 1 to 99 % of the swing, in ns and mA
    # A three-state output's current is scaled to the whole index, because a
    # CCS reader integrates it on the index and the pin's own capacitance
    # is charged inside the cell.
    lassign [sample_wave $wave_file $wave_levels $edge $vdd $where] times amperes
    set scale [expr {$load / $external}]
    set times [lmap time $times {expr {$time * 1e9}}]
    set amperes [lmap current $amperes {expr {$current * 1e3 * $scale}}]
    wave_check $times $amperes $edge $where

    set delay [expr {$t_out - $t_in}]
    set transition [expr {abs($t_high - $t_low)}]
    # Energy from the supplies less leakage, and less the external load's
    # CV2 on a rising output
    set supplied [expr {-$vdd * ($q_vpwr + $q_vpb)}]
    set leakage [expr {-$vdd * 0.5 * ($i_start_vpwr + $i_end_vpwr + $i_start_vpb + $i_end_vpb) * $stop}]
    set energy [expr {$supplied - $leakage - ($edge eq "rise" ? $external * $vdd * $vdd : 0)}]

    if {$transition <= 0 || $delay <= -$slew / 0.6 || $delay > $stop} {
        error "$where: delay [format %.4g $delay] s and transition [format %.4g $transition] s are not physical"
    }
    return [dict create delay [expr {$delay * 1e9}] transition [expr {$transition * 1e9}] \
        energy [expr {$energy * 1e12}] after [expr {$stop - $slew / 0.6 - $t0}] \
        reference [expr {$t_in * 1e9}] wave [list $times $amperes]]
}

# Load current of an edge from its level crossings, with the long gaps filled
proc ::weft::measure::sample_wave {path shares edge vdd where} {
    return [fill_gaps {*}[level_crossings $path $shares $edge $vdd $where]]
}

# Sample times and currents of an output edge, and the points simulated
# between the first and last sample
#
# The samples are the first crossing of the lowest level and the last
# crossing of every level on the way to the final rail. A fast input
# couples into the output before the cell switches: the three-state
# buffer's output dips by a tenth of the swing as TE_B falls, and bumps and
# dips before it rises. The first crossing keeps that part of the current,
# so the vector still carries the load's charge from 1 to 99 % of the
# swing, and the last crossings sample the edge itself. The file holds
# time, output voltage and load current in columns, as wrdata writes them
# with one scale. Both values are interpolated linearly between the two
# points around a crossing, as meas does.
proc ::weft::measure::level_crossings {path shares edge vdd where} {
    if {![file readable $path]} {
        error "$where: ngspice wrote no waveform file $path"
    }
    set channel [open $path]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set sign [expr {$edge eq "rise" ? 1.0 : -1.0}]
    set start [expr {$edge eq "rise" ? 0.0 : $vdd}]
    set crossings [dict create]
    set points {}
    set previous {}
    foreach line $lines {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 3 || ![string is double -strict [lindex $fields 0]]} {
            if {$previous eq "" && [string match -nocase *time* $line]} {
                continue
            }
            error "$where: unreadable waveform line '$line' in $path"
        }
        foreach field $fields {
            if {![string is double -strict $field] || [regexp -nocase {nan|inf} $field]} {
                error "$where: unreadable waveform line '$line' in $path"
            }
        }
        lassign $fields time voltage current
        lappend points $time $current

        # Levels passed towards the final rail in this step
        if {$previous ne ""} {
            lassign $previous time0 voltage0 current0
            set share0 [expr {$sign * ($voltage0 - $start) / $vdd}]
            set share1 [expr {$sign * ($voltage - $start) / $vdd}]
            if {$share1 > $share0} {
                set index [expr {[lsearch -sorted -real -bisect $shares $share0] + 1}]
                while {$index < [llength $shares] && [lindex $shares $index] <= $share1} {
                    if {[lindex $shares $index] > $share0} {
                        set part [expr {([lindex $shares $index] - $share0) / ($share1 - $share0)}]
                        set crossing [list [expr {$time0 + $part * ($time - $time0)}] \
                            [expr {$current0 + $part * ($current - $current0)}]]
                        if {$index == 0 && ![info exists first]} {
                            set first $crossing
                        }
                        dict set crossings $index $crossing
                    }
                    incr index
                }
            }
        }
        set previous [list $time $voltage $current]
    }
    set times {}
    set currents {}
    for {set index 0} {$index < [llength $shares]} {incr index} {
        if {![dict exists $crossings $index]} {
            error "$where: the output never reaches [format %.4g [lindex $shares $index]] of its swing in $path"
        }
        lassign [dict get $crossings $index] time current
        if {$index == 0 && [lindex $first 0] < $time} {
            lappend times [lindex $first 0]
            lappend currents [lindex $first 1]
        }
        # A level crossed last before a lower one lies in a bump, and the
        # fill between the crossings samples it
        if {[llength $times] > 0 && $time <= [lindex $times end]} {
            continue
        }
        lappend times $time
        lappend currents $current
    }

    # Points simulated between the first and last crossing
    set samples {}
    foreach {time current} $points {
        if {$time > [lindex $times 0] && $time < [lindex $times end]} {
            lappend samples $time $current
        }
    }
    return [list $times $currents $samples]
}

# Add simulated points between the level crossings where trapezoids on
# the crossings alone miss the charge
#
# Where the input ramp ends as the output nears the rail, the current falls
# steeply and then levels off between two crossings, and a coupled bump
# before the edge swings the current both ways between the first two
# samples. Either misses the load's charge by 1 to 14 %. The segment whose
# trapezoid misses the charge of the simulated points most is split at the
# point farthest from its straight line, until every segment is within
# wave_tolerance of the whole charge or the waveform holds wave_points.
proc ::weft::measure::fill_gaps {times currents samples} {
    variable wave_points
    variable wave_tolerance

    # Join the crossings and the simulated points into one line
    set points {}
    foreach time $times current $currents {
        lappend points [list $time $current 1]
    }
    foreach {time current} $samples {
        lappend points [list $time $current 0]
    }
    set points [lsort -real -index 0 $points]
    set line_times [lmap point $points {lindex $point 0}]
    set line_currents [lmap point $points {lindex $point 1}]
    set chosen {}
    set index 0
    foreach point $points {
        if {[lindex $point 2]} {
            lappend chosen $index
        }
        incr index
    }
    set total [expr {abs([segment_charge $line_times $line_currents 0 [expr {[llength $points] - 1}]])}]

    while {[llength $chosen] < $wave_points} {
        # Find the segment that misses most
        set worst 0
        set split -1
        foreach a [lrange $chosen 0 end-1] b [lrange $chosen 1 end] {
            if {$b - $a < 2} {
                continue
            }
            set ta [lindex $line_times $a]
            set tb [lindex $line_times $b]
            set ia [lindex $line_currents $a]
            set ib [lindex $line_currents $b]
            set miss [expr {abs([segment_charge $line_times $line_currents $a $b] - 0.5 * ($ia + $ib) * ($tb - $ta))}]
            if {$miss > $worst} {
                set worst $miss
                set farthest 0
                for {set k [expr {$a + 1}]} {$k < $b} {incr k} {
                    set on_line [expr {$ia + ($ib - $ia) * ([lindex $line_times $k] - $ta) / ($tb - $ta)}]
                    set distance [expr {abs([lindex $line_currents $k] - $on_line)}]
                    if {$distance >= $farthest} {
                        set farthest $distance
                        set split $k
                    }
                }
            }
        }
        if {$split < 0 || $worst <= $wave_tolerance * $total} {
            break
        }
        set chosen [lsort -integer [concat $chosen $split]]
    }
    return [list [lmap k $chosen {lindex $line_times $k}] [lmap k $chosen {lindex $line_currents $k}]]
}

# Charge of the points a to b of a line, by trapezoids
proc ::weft::measure::segment_charge {times currents a b} {
    set charge 0.0
    for {set k $a} {$k < $b} {incr k} {
        set charge [expr {$charge + 0.5 * ([lindex $currents $k] + [lindex $currents $k+1]) * ([lindex $times $k+1] - [lindex $times $k])}]
    }
    return $charge
}

# Check a sampled load current: rising times, a first and last sample that
# drive the edge, and a charge that moves the load towards the final rail
#
# Samples between may carry the current of a coupled bump.
proc ::weft::measure::wave_check {times currents edge where} {
    set sign [expr {$edge eq "rise" ? 1 : -1}]
    set last -Inf
    foreach time $times {
        if {$time <= $last} {
            error "$where: the output current samples are not in time order ($times)"
        }
        set last $time
    }
    foreach index {0 end} {
        set current [lindex $currents $index]
        if {$sign * $current <= 0} {
            error "$where: the load current [format %.4g $current] mA at [format %.4g [lindex $times $index]] ns does not drive the $edge"
        }
    }
    set charge 0.0
    foreach t0 [lrange $times 0 end-1] t1 [lrange $times 1 end] i0 [lrange $currents 0 end-1] i1 [lrange $currents 1 end] {
        set charge [expr {$charge + 0.5 * ($i0 + $i1) * ($t1 - $t0)}]
    }
    if {$sign * $charge <= 0} {
        error "$where: the load current carries [format %.4g $charge] pC, which does not drive the $edge"
    }
}

# Input charge to the delay threshold, from it to the end of the transition
# at the slew's upper threshold, and over the full swing
#
# The charge from the threshold to the rail is not the second capacitance,
# because a gate's input takes much of it past the transition: on
# weft_nor2_1's A at GtKttTtVt it is 2.36 fF over the second half against
# 1.89 fF from 50 to 80 %, and a receiver played back with the former
# makes the load pin's transition 5 % slow.
proc ::weft::measure::receiver {sessionName bench pin edge levels slew loads {after 1e-9}} {
    upvar 1 $sessionName session
    variable slew_upper
    set vdd [dict get $bench vdd]
    set load [tcl::mathfunc::max 0 {*}[dict values $loads]]
    set where [format "%s pin %s %s at slew %.4g ns, load %.4g pF" [dict get $bench cell] $pin $edge \
        [expr {$slew * 1e9}] [expr {$load * 1e12}]]
    prepare session $bench $where
    dict set bench slew $slew
    run session [setup $bench $levels [dict create $pin $edge] $slew $loads $where] $where
    set finals [dict create [string tolower $pin] [expr {$edge eq "rise"}]]
    transient session $bench $finals $after [weft::ngspice::rc_time $load] $where

    set node [string tolower $pin]
    set half [expr {0.5 * $vdd}]
    set end_share [expr {$edge eq "rise" ? $slew_upper : 1.0 - $slew_upper}]
    set commands [list "meas tran t_half when v($node)=$half $edge=1" \
        "meas tran t_end when v($node)=[expr {$end_share * $vdd}] $edge=1"]
    lappend commands {*}[charge_commands q_first $node {$&t_half}] {*}[charge_commands q_end $node {$&t_end}] \
        {*}[charge_commands q_full $node]
    set measured [values session $commands {t_half t_end q_first q_end q_full} $where]
    dict with measured {}

    # Charge into the pin over the change of its voltage
    set swing [expr {$edge eq "rise" ? $vdd : -$vdd}]
    set first [expr {-$q_first / (0.5 * $swing)}]
    set second [expr {-($q_end - $q_first) / (($slew_upper - 0.5) * $swing)}]
    set full [expr {-$q_full / $swing}]
    foreach name {first second full} {
        if {[set $name] <= 0} {
            error "$where: input capacitance [format %.4g [set $name]] F is not physical"
        }
    }
    return [dict create first [expr {$first * 1e12}] second [expr {$second * 1e12}] full [expr {$full * 1e12}]]
}

# Capacitance over the full swing, the mean of the rise and fall charges
proc ::weft::measure::swing_capacitance {charges where} {
    set values {}
    foreach edge {rise fall} {
        if {![dict exists $charges $edge full]} {
            error "$where: no full-swing charge of the $edge edge"
        }
        set value [dict get $charges $edge full]
        if {![string is double -strict $value] || !($value > 0 && $value < Inf)} {
            error "$where: the $edge full-swing capacitance [list $value] pF is not physical"
        }
        lappend values $value
    }
    return [expr {0.5 * ([lindex $values 0] + [lindex $values 1])}]
}

# Static power of an input state at two values of gmin, the given one and
# a tenfold smaller one, in nW
proc ::weft::measure::leakage {sessionName bench levels gmin} {
    upvar 1 $sessionName session
    return [dict create power [leakage_at session $bench $levels $gmin] \
        power_finer [leakage_at session $bench $levels [expr {$gmin / 10}]]]
}

# Static power of an input state at one value of gmin, in nW: every supply
# and every input held high, from an operating point
proc ::weft::measure::leakage_at {sessionName bench levels gmin} {
    upvar 1 $sessionName session
    variable power_pins
    set vdd [dict get $bench vdd]
    set where "[dict get $bench cell] leakage when [state_text $levels]"
    prepare session $bench $where
    set loads [dict create]
    foreach output [dict get $bench outputs] {
        dict set loads $output 1e-15
    }
    run session [setup $bench $levels {} 1e-10 $loads $where] $where

    set terms {}
    dict for {pin level} $power_pins {
        if {$level eq "vdd"} {
            lappend terms "$vdd*i(v_[string tolower $pin])"
        }
    }
    foreach pin [dict get $bench inputs] {
        if {[dict get $levels $pin]} {
            lappend terms "$vdd*i(v_[string tolower $pin])"
        }
    }
    set commands [list "option gmin=$gmin" op "let power = -([join $terms +])"]
    if {[catch {values session $commands power $where} found]} {
        if {![regexp -nocase {source stepping failed|singular matrix} $found]} {
            error $found
        }
        # KLU found no operating point. Sparse 1.3, with its own pivoting,
        # solves the floating node of an off stack at femtoampere currents
        # where KLU does not (weft_nor2_1 with both inputs high at -40 C);
        # KLU is taken back for the runs that follow.
        try {
            set found [values session [list "option sparse" {*}$commands] power $where]
        } finally {
            run session [list "option klu"] $where
        }
    }
    return [expr {[dict get $found power] * 1e9}]
}

# Input state as Liberty writes a when condition
proc ::weft::measure::state_text {levels} {
    set terms {}
    dict for {pin level} $levels {
        lappend terms [expr {$level ? $pin : "!$pin"}]
    }
    return [join $terms &]
}
