# Bench decks and measurements

namespace eval ::weft::measure {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable power_pins {VPWR vdd VPB vdd VGND 0 VNB 0}
    variable options ".option method=gear reltol=1e-3 trtol=0.15 chgtol=1e-16 klu"
    variable t0 50e-12
    variable settle_tries 4
}

# Ports of a subcircuit in a netlist
proc ::weft::measure::subckt_ports {netlist cell} {
    if {![file readable $netlist]} {
        error "$cell: cannot read netlist $netlist"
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
    error "$cell: netlist $netlist holds no .subckt $cell"
}

# Model cards of a process name, from corners.spi, with whole include paths
proc ::weft::measure::model_cards {process {kit sky130}} {
    variable root
    set path [file join $root corners corners.spi]
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set folder [weft::corners::model_folder $kit]
    set cards {}
    foreach card [weft::corners::section_cards $path $process] {
        lassign $card kind text
        if {$kind eq "include"} {
            set relative [string range $text [string length [file dirname $path]]+1 end]
            set text ".include [file join $folder $relative]"
        }
        lappend cards $text
    }
    return $cards
}

# Bench description of a cell at a corner
proc ::weft::measure::bench {cell inputs outputs netlist corner} {
    variable power_pins
    set ports [subckt_ports $netlist $cell]
    foreach pin [concat $inputs $outputs [dict keys $power_pins]] {
        if {$pin ni $ports} {
            error "$cell: pin $pin is not a port of the netlist $netlist ($ports)"
        }
    }
    foreach port $ports {
        if {$port ni $inputs && $port ni $outputs && ![dict exists $power_pins $port]} {
            error "$cell: netlist port $port is neither a pin nor a supply"
        }
    }
    return [dict create cell $cell inputs $inputs outputs $outputs ports $ports \
        netlist [file normalize $netlist] corner $corner vdd [dict get $corner vdd]]
}

# Deck text of a bench, from the template
proc ::weft::measure::deck {bench} {
    variable root
    variable power_pins
    variable options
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
        lappend loads "c_$name $pin 0 {cl_$name}"
    }
    set supplies {}
    dict for {pin level} $power_pins {
        lappend supplies "v_[string tolower $pin] $pin 0 [expr {$level eq "vdd" ? "{vdd}" : 0}]"
    }
    lappend params $options
    return [string map [list \
        @CELL@ [dict get $bench cell] \
        @CORNER@ [dict get $corner name] \
        @SECTION@ [dict get $corner process] \
        @MODELS@ [join [model_cards [dict get $corner process]] \n] \
        @TEMP@ [dict get $corner temp] \
        @VDD@ [dict get $corner vdd] \
        @T0@ $t0 \
        @PARAMS@ [join $params \n] \
        @NETLIST@ [dict get $bench netlist] \
        @SUPPLIES@ [join $supplies \n] \
        @INPUTS@ [join $inputs \n] \
        @PORTS@ [dict get $bench ports] \
        @LOADS@ [join $loads \n]] $template]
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
proc ::weft::measure::setup {bench levels edges slew loads} {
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
            error "[dict get $bench cell]: input $pin has no level"
        }
        set name [string tolower $pin]
        lappend commands "alterparam lo_$name=$low" "alterparam hi_$name=$high"
    }
    lappend commands "alterparam slew=$slew"
    foreach pin [dict get $bench outputs] {
        lappend commands "alterparam cl_[string tolower $pin]=[dict get $loads $pin]"
    }
    lappend commands reset
    return $commands
}

# Run a transient until every listed node has settled at its rail
#
# The stop time is stretched fourfold up to settle_tries times, because
# energy and charge are integrated to the end of the run.
proc ::weft::measure::transient {sessionName bench finals after where} {
    upvar 1 $sessionName session
    variable t0
    variable settle_tries
    set vdd [dict get $bench vdd]
    set slew [dict get $bench slew]
    for {set try 0} {$try <= $settle_tries} {incr try} {
        set stop [expr {$t0 + $slew / 0.6 + $after}]
        set commands [list [format "tran %.6g %.6g 0 %.6g" [expr {$stop / 1000}] $stop [expr {$stop / 200}]]]
        dict for {node level} $finals {
            lappend commands "let end_$node = v($node)\[length(v($node))-1\]" "echo \"@R end_$node \$&end_$node\""
        }
        set values [weft::ngspice::results [weft::ngspice::send session $commands]]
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
        weft::ngspice::send session {destroy all}
        set after [expr {$after * 4}]
    }
    error "$where: the outputs had not settled at [format %.4g [expr {$stop * 1e9}]] ns after $settle_tries longer runs"
}

# One arc point: delay, transition and internal energy
proc ::weft::measure::arc_point {sessionName bench arc slew load {after 1e-9}} {
    upvar 1 $sessionName session
    set vdd [dict get $bench vdd]
    set related [dict get $arc related]
    set pin [dict get $arc pin]
    set edge [dict get $arc edge]
    set input_edge [dict get $arc input_edge]
    set where "[dict get $bench cell] $related->$pin $edge at slew [format %.4g [expr {$slew * 1e9}]] ns, load [format %.4g [expr {$load * 1e12}]] pF"

    set loads [dict create]
    foreach output [dict get $bench outputs] {
        dict set loads $output [expr {$output eq $pin ? $load : 1e-15}]
    }
    dict set bench slew $slew
    weft::ngspice::send session [setup $bench [dict get $arc levels] [dict create $related $input_edge] $slew $loads]
    set final [expr {$edge eq "rise"}]
    set stop [transient session $bench [dict create [string tolower $pin] $final] $after $where]

    set in [string tolower $related]
    set out [string tolower $pin]
    set half [expr {0.5 * $vdd}]
    set low [expr {0.2 * $vdd}]
    set high [expr {0.8 * $vdd}]
    set commands [list \
        "meas tran t_in when v($in)=$half $input_edge=1" \
        "meas tran t_out when v($out)=$half $edge=1" \
        "meas tran t_low when v($out)=$low $edge=1" \
        "meas tran t_high when v($out)=$high $edge=1" \
        "meas tran q_vpwr integ i(v_vpwr) from=0 to=$stop" \
        "meas tran q_vpb integ i(v_vpb) from=0 to=$stop" \
        "meas tran i_start find i(v_vpwr) at=0" \
        "let i_end = i(v_vpwr)\[length(i(v_vpwr))-1\]"]
    foreach name {t_in t_out t_low t_high q_vpwr q_vpb i_start i_end} {
        lappend commands "echo \"@R $name \$&$name\""
    }
    lappend commands "destroy all"
    if {[catch {weft::ngspice::results [weft::ngspice::send session $commands]} values]} {
        error "$where: $values"
    }
    foreach name {t_in t_out t_low t_high q_vpwr q_vpb i_start i_end} {
        set $name [number $values $name $where]
    }

    set delay [expr {$t_out - $t_in}]
    set transition [expr {abs($t_high - $t_low)}]
    # Energy from the supplies less leakage, and less the load's CV2 on a rising output
    set supplied [expr {-$vdd * ($q_vpwr + $q_vpb)}]
    set leakage [expr {-$vdd * 0.5 * ($i_start + $i_end) * $stop}]
    set energy [expr {$supplied - $leakage - ($edge eq "rise" ? $load * $vdd * $vdd : 0)}]

    if {$transition <= 0 || $delay <= -$slew / 0.6 || $delay > $stop} {
        error "$where: delay [format %.4g $delay] s and transition [format %.4g $transition] s are not physical"
    }
    return [dict create delay [expr {$delay * 1e9}] transition [expr {$transition * 1e9}] \
        energy [expr {$energy * 1e12}] after [expr {$stop - $slew / 0.6 - $::weft::measure::t0}]]
}

# Input charge to and from the delay threshold, and over the full swing
proc ::weft::measure::receiver {sessionName bench pin edge levels slew loads {after 1e-9}} {
    upvar 1 $sessionName session
    set vdd [dict get $bench vdd]
    set where "[dict get $bench cell] pin $pin $edge at slew [format %.4g [expr {$slew * 1e9}]] ns"
    dict set bench slew $slew
    weft::ngspice::send session [setup $bench $levels [dict create $pin $edge] $slew $loads]
    set finals [dict create [string tolower $pin] [expr {$edge eq "rise"}]]
    set stop [transient session $bench $finals $after $where]

    set node [string tolower $pin]
    set half [expr {0.5 * $vdd}]
    set commands [list "meas tran t_half when v($node)=$half $edge=1" "echo \"@R t_half \$&t_half\""]
    if {[catch {weft::ngspice::results [weft::ngspice::send session $commands]} values]} {
        error "$where: $values"
    }
    set t_half [number $values t_half $where]
    set commands [list \
        "meas tran q_first integ i(v_$node) from=0 to=$t_half" \
        "meas tran q_second integ i(v_$node) from=$t_half to=$stop"]
    foreach name {q_first q_second} {
        lappend commands "echo \"@R $name \$&$name\""
    }
    lappend commands "destroy all"
    if {[catch {weft::ngspice::results [weft::ngspice::send session $commands]} values]} {
        error "$where: $values"
    }
    foreach name {q_first q_second} {
        set $name [number $values $name $where]
    }
    # Charge into the pin over the change of its voltage
    set swing [expr {$edge eq "rise" ? $vdd : -$vdd}]
    set first [expr {-$q_first / (0.5 * $swing)}]
    set second [expr {-$q_second / (0.5 * $swing)}]
    set full [expr {-($q_first + $q_second) / $swing}]
    foreach name {first second full} {
        if {[set $name] <= 0} {
            error "$where: input capacitance [format %.4g [set $name]] F is not physical"
        }
    }
    return [dict create first [expr {$first * 1e12}] second [expr {$second * 1e12}] full [expr {$full * 1e12}]]
}

# Static power of an input state at two values of gmin
proc ::weft::measure::leakage {sessionName bench levels gmin} {
    upvar 1 $sessionName session
    variable power_pins
    set vdd [dict get $bench vdd]
    set where "[dict get $bench cell] leakage when [weft::measure::state_text $levels]"
    set loads [dict create]
    foreach output [dict get $bench outputs] {
        dict set loads $output 1e-15
    }
    weft::ngspice::send session [setup $bench $levels {} 1e-10 $loads]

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
    set result {}
    foreach {name value} [list power $gmin power_finer [expr {$gmin / 10}]] {
        set commands [list "option gmin=$value" op "let $name = -([join $terms +])" "echo \"@R $name \$&$name\"" "destroy all"]
        if {[catch {weft::ngspice::results [weft::ngspice::send session $commands]} values]} {
            error "$where: $values"
        }
        dict set result $name [expr {[number $values $name $where] * 1e9}]
    }
    return $result
}

# Input state as Liberty writes a when condition
proc ::weft::measure::state_text {levels} {
    set terms {}
    dict for {pin level} $levels {
        lappend terms [expr {$level ? $pin : "!$pin"}]
    }
    return [join $terms &]
}
