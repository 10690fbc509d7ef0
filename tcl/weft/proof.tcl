# Net proof runs

namespace eval ::weft::proof {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable t0 50e-12
    variable after 3e-9
    variable settle_tries 4
    variable settle_share 1e-3
    variable match 1e-9
    variable libraries [dict create]
    variable spiceinit {
        set num_threads=1
        set ng_nomodcheck
        set norefvalue
        set numdgt=10
        set ngbehavior=hsa
    }
}

# Net description, with the cells' extracted netlists unless others are given
proc ::weft::proof::net_case {name args} {
    variable root
    set net [dict create name $name input in output out out_load 5e-15 slew 1e-10 port "" precharge 0 \
        driver {instance u1 cell weft_inv_1 input A output Y ties {} edges {rise fall fall rise}} \
        load {instance u2 cell weft_inv_4 input A output Y ties {}}]
    set keys {spef spice subckt input output out_load slew driver load port precharge}
    if {[llength $args] % 2 != 0} {
        error "net $name: options come in pairs"
    }
    foreach {option value} $args {
        set key [string range $option 1 end]
        if {[string index $option 0] ne "-" || $key ni $keys} {
            error "net $name: unknown option $option (takes -[join $keys {, -}])"
        }
        if {$key in {driver load}} {
            set value [dict merge [dict get $net $key] $value]
        }
        dict set net $key $value
    }
    foreach key {spef spice subckt} {
        if {![dict exists $net $key]} {
            error "net $name: -$key is required"
        }
    }
    foreach key {out_load slew} {
        set value [dict get $net $key]
        if {![string is double -strict $value] || !($value >= 0) || ($key eq "slew" && $value == 0)} {
            error "net $name: -$key $value is not a positive number"
        }
    }
    if {![string is boolean -strict [dict get $net precharge]]} {
        error "net $name: -precharge [dict get $net precharge] is not a boolean"
    }
    if {[llength [dict get $net port]] > 1} {
        error "net $name: -port [dict get $net port] is not one port name"
    }

    # Ties of side inputs to supplies
    foreach side {driver load} {
        set ties [dict get $net $side ties]
        if {[llength $ties] % 2 != 0} {
            error "net $name: the $side ties '$ties' do not come in pin and supply pairs"
        }
        foreach {pin supply} $ties {
            if {$pin in [list [dict get $net $side input] [dict get $net $side output]]} {
                error "net $name: the $side pin $pin is on the net and cannot be tied"
            }
            if {![dict exists $weft::measure::power_pins $supply]} {
                error "net $name: the $side pin $pin is tied to $supply, which is not a supply\
                    ([join [dict keys $weft::measure::power_pins] {, }])"
            }
        }
    }

    # Output edge of each input edge
    set edges [dict get $net driver edges]
    if {[llength $edges] % 2 != 0 || [llength $edges] == 0} {
        error "net $name: the driver edges '$edges' do not map input edges to output edges"
    }
    foreach {in out} $edges {
        if {$in ni {rise fall} || $out ni {rise fall} || [dict size $edges] * 2 != [llength $edges]} {
            error "net $name: the driver edges '$edges' do not map input edges to output edges"
        }
    }
    foreach side {driver load} {
        if {![dict exists $net $side netlist]} {
            dict set net $side netlist [file join $root build extracted [dict get $net $side cell].spice]
        }
    }
    return $net
}

# Text of a file, or an error naming it
proc ::weft::proof::slurp {path what} {
    if {![file readable $path]} {
        error "cannot read the $what $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Positive number of a file, or zero where allowed, or an error naming its line
proc ::weft::proof::positive {text where {zero 0}} {
    if {![string is double -strict $text] || [regexp -nocase {nan|inf} $text] || !($text > 0 || ($zero && $text == 0))} {
        error "$where: '$text' is not a [expr {$zero ? "number of zero or more" : "positive number"}]"
    }
    return [expr {double($text)}]
}

# One net of a detailed SPEF: connections, ground capacitors and resistors in F and ohm
proc ::weft::proof::read_spef {path name {driver ""}} {
    set lines [split [slurp $path "SPEF file"] \n]
    set scales [dict create]
    set delimiter :
    set nets [dict create]
    set current ""
    set section ""
    set number 0
    foreach line $lines {
        incr number
        set where "$path line $number"
        regsub {//.*$} $line "" line
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0} {
            continue
        }
        set keyword [lindex $words 0]
        if {![dict exists $scales SPEF] && $keyword ne "*SPEF"} {
            error "$where: the file does not begin with *SPEF"
        }

        # Header
        if {$current eq ""} {
            switch -- $keyword {
                *SPEF - *DESIGN - *DATE - *VENDOR - *PROGRAM - *VERSION - *DESIGN_FLOW {
                    if {![regexp {^\S+(\s+"[^"]*")+$} [string trim $line]]} {
                        error "$where: $keyword takes quoted strings"
                    }
                    dict set scales [string range $keyword 1 end] 1
                }
                *DIVIDER - *BUS_DELIMITER {}
                *PORTS {
                    set section *PORTS
                }
                *DELIMITER {
                    set delimiter [lindex $words 1]
                    if {[string length $delimiter] != 1} {
                        error "$where: *DELIMITER takes one character"
                    }
                }
                *T_UNIT - *L_UNIT {
                    positive [lindex $words 1] $where
                }
                *C_UNIT - *R_UNIT {
                    set units [expr {$keyword eq "*C_UNIT" ? {FF 1e-15 PF 1e-12} : {OHM 1 KOHM 1e3}}]
                    set unit [string toupper [lindex $words 2]]
                    if {[llength $words] != 3 || ![dict exists $units $unit]} {
                        error "$where: $keyword takes a number and one of [join [dict keys $units] {, }]"
                    }
                    dict set scales $keyword [expr {[positive [lindex $words 1] $where] * [dict get $units $unit]}]
                }
                *D_NET {
                    foreach unit {*C_UNIT *R_UNIT} {
                        if {![dict exists $scales $unit]} {
                            error "$where: *D_NET before $unit"
                        }
                    }
                    if {[llength $words] != 3} {
                        error "$where: *D_NET takes a net name and its total capacitance"
                    }
                    set current [lindex $words 1]
                    if {[dict exists $nets $current]} {
                        error "$where: net $current is given twice"
                    }
                    set total [expr {[positive [lindex $words 2] $where 1] * [dict get $scales *C_UNIT]}]
                    dict set nets $current [dict create total $total conns {} ports {} caps {} resistors {}]
                    set section ""
                }
                default {
                    if {$section eq "*PORTS" && [llength $words] == 2 && [lindex $words 1] in {I O B}} {
                        continue
                    }
                    error "$where: cannot read the line '[string trim $line]'"
                }
            }
            continue
        }

        # Net sections
        switch -- $keyword {
            *CONN - *CAP - *RES {
                set section $keyword
                continue
            }
            *END {
                set current ""
                continue
            }
            *D_NET {
                error "$where: *D_NET [lindex $words 1] begins inside net $current, which has no *END"
            }
        }
        switch -- $section {
            *CONN {
                if {$keyword ni {*I *P} || [lindex $words 2] ni {I O B}
                    || !([llength $words] == 3 || ([llength $words] == 5 && [lindex $words 3] eq "*D"))} {
                    error "$where: cannot read the connection '[string trim $line]'"
                }
                dict set nets $current conns [lindex $words 1] [lindex $words 2]
                if {$keyword eq "*P"} {
                    dict with nets $current {
                        lappend ports [lindex $words 1]
                    }
                }
            }
            *CAP {
                if {[llength $words] == 4} {
                    error "$where: coupling capacitance is not read, only capacitance to ground"
                }
                if {[llength $words] != 3} {
                    error "$where: cannot read the capacitor '[string trim $line]'"
                }
                set value [expr {[positive [lindex $words 2] $where] * [dict get $scales *C_UNIT]}]
                dict set nets $current caps [lindex $words 1] \
                    [expr {[dict exists $nets $current caps [lindex $words 1]] ? [dict get $nets $current caps [lindex $words 1]] + $value : $value}]
            }
            *RES {
                if {[llength $words] != 4} {
                    error "$where: cannot read the resistor '[string trim $line]'"
                }
                set value [expr {[positive [lindex $words 3] $where] * [dict get $scales *R_UNIT]}]
                dict with nets $current {
                    lappend resistors [list [lindex $words 1] [lindex $words 2] $value]
                }
            }
            default {
                error "$where: '[string trim $line]' stands outside *CONN, *CAP and *RES"
            }
        }
    }
    if {$current ne ""} {
        error "$path: net $current has no *END"
    }
    if {![dict exists $nets $name]} {
        error "$path holds no *D_NET $name"
    }
    set result [dict get $nets $name]
    check_spef_net $result "$path, net $name" $name $delimiter $driver
    dict set result delimiter $delimiter
    return $result
}

# Check a SPEF net: total, node names, its driver, every node reached
#
# A port drives the net when it is an input of the design, and an instance
# pin when it is an output of its cell. A net of several outputs, such as a
# bus with parked three-state drivers, needs its driving pin named, which
# must then be one of those outputs; with none named the net must have
# exactly one.
proc ::weft::proof::check_spef_net {net where name delimiter {driver ""}} {
    set sum 0.0
    foreach value [dict values [dict get $net caps]] {
        set sum [expr {$sum + $value}]
    }
    # A value written to six digits is off by up to 5e-6 of itself, so the
    # capacitors may miss the total by that share of both
    if {abs($sum - [dict get $net total]) > 5e-6 * ($sum + [dict get $net total])} {
        error "$where: the capacitors add up to [format %.6g [expr {$sum * 1e15}]] fF, not the total [format %.6g [expr {[dict get $net total] * 1e15}]] fF"
    }

    set conns [dict get $net conns]
    set ports [expr {[dict exists $net ports] ? [dict get $net ports] : {}}]
    set drivers [lmap {pin direction} $conns {
        expr {$direction eq ($pin in $ports ? "I" : "O") ? $pin : [continue]}
    }]
    if {$driver ne ""} {
        if {$driver ni $drivers} {
            error "$where: the driving pin $driver is not an output on the net ([expr {[llength $drivers] == 0 ? "it has none" : [join $drivers {, }]}])"
        }
        set drivers [list $driver]
    } elseif {[llength $drivers] != 1} {
        error "$where: [llength $drivers] driving connections, not one"
    }
    set neighbours [dict create]
    foreach resistor [dict get $net resistors] {
        lassign $resistor a b
        dict lappend neighbours $a $b
        dict lappend neighbours $b $a
    }
    set nodes [lsort -unique [concat [dict keys [dict get $net caps]] [dict keys $neighbours]]]
    foreach node $nodes {
        if {![dict exists $conns $node] && ![regexp "^[regsub -all {\W} $name {\\&}][regsub -all {\W} $delimiter {\\&}]\\d+\$" $node]} {
            error "$where: node $node is neither a connection nor an internal node of the net"
        }
    }

    # Walk the resistors from the driver
    set reached [dict create [lindex $drivers 0] 1]
    set queue [list [lindex $drivers 0]]
    while {[llength $queue] > 0} {
        set queue [lassign $queue node]
        if {![dict exists $neighbours $node]} {
            continue
        }
        foreach next [dict get $neighbours $node] {
            if {![dict exists $reached $next]} {
                dict set reached $next 1
                lappend queue $next
            }
        }
    }
    foreach node [lsort -unique [concat $nodes [dict keys $conns]]] {
        if {![dict exists $reached $node]} {
            error "$where: node $node is not connected to the driver [lindex $drivers 0]"
        }
    }
}

# SPICE number with a scale suffix
proc ::weft::proof::spice_number {text where} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {![regexp -nocase {^([0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)(t|g|meg|k|m|u|n|p|f)?$} $text -> mantissa suffix]} {
        error "$where: '$text' is not a number"
    }
    set value [expr {double($mantissa) * ($suffix eq "" ? 1 : [dict get $scales [string tolower $suffix]])}]
    return [positive $value $where]
}

# Ports, ground capacitors and resistors of a wire subcircuit, in F and ohm
proc ::weft::proof::read_wire {path subckt} {
    set text [slurp $path "SPICE file"]
    regsub -all {\n\+} $text " " text
    set inside 0
    set ports {}
    set caps [dict create]
    set resistors {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set where "$path, .subckt $subckt, line $number"
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {!$inside} {
            if {$first eq ".subckt" && [lindex $words 1] eq $subckt} {
                set inside 1
                set ports [lrange $words 2 end]
            }
            continue
        }
        if {[llength $words] == 0 || [string index $first 0] eq "*"} {
            continue
        }
        if {$first eq ".ends"} {
            return [dict create ports $ports caps $caps resistors $resistors]
        }
        if {[llength $words] != 4} {
            error "$where: cannot read the line '[string trim $line]'"
        }
        lassign $words element a b value
        switch -- [string index $first 0] {
            r {
                lappend resistors [list $a $b [spice_number $value $where]]
            }
            c {
                if {$b ne "0"} {
                    error "$where: capacitor $element is not to ground"
                }
                set value [spice_number $value $where]
                dict set caps $a [expr {[dict exists $caps $a] ? [dict get $caps $a] + $value : $value}]
            }
            default {
                error "$where: cannot read the line '[string trim $line]'"
            }
        }
    }
    if {$inside} {
        error "$path: .subckt $subckt has no .ends"
    }
    error "$path holds no .subckt $subckt"
}

# SPICE node of a SPEF node name
proc ::weft::proof::node {name delimiter} {
    return [string map [list $delimiter _] $name]
}

# Resistors by their node pair, each pair with its sorted values
proc ::weft::proof::resistor_table {resistors} {
    set table [dict create]
    foreach resistor $resistors {
        lassign $resistor a b value
        dict lappend table [lsort [list $a $b]] $value
    }
    dict for {pair values} $table {
        dict set table $pair [lsort -real $values]
    }
    return $table
}

# Hold the SPEF net and the wire subcircuit to the same R and C
proc ::weft::proof::check_wire {net} {
    variable match
    set spef_path [dict get $net spef]
    set spice_path [dict get $net spice]
    set name [dict get $net name]
    set spef [read_spef $spef_path $name]
    set wire [read_wire $spice_path [dict get $net subckt]]
    set delimiter [dict get $spef delimiter]
    set differ "the SPEF $spef_path and the SPICE $spice_path differ"

    # Ports: the driver pin, then the load pin or the design's output port
    set pins {}
    set port [dict get $net port]
    foreach {side pin direction} {driver output O load input I} {
        if {$side eq "load" && $port ne ""} {
            if {$port ni [dict get $spef ports] || [dict get $spef conns $port] ne "O"} {
                error "$spef_path, net $name: no *CONN of the port $port with direction O"
            }
            lappend pins [node $port $delimiter]
            continue
        }
        set spef_pin [dict get $net $side instance]$delimiter[dict get $net $side $pin]
        if {![dict exists $spef conns $spef_pin] || [dict get $spef conns $spef_pin] ne $direction
            || $spef_pin in [dict get $spef ports]} {
            error "$spef_path, net $name: no *CONN of $spef_pin with direction $direction"
        }
        lappend pins [node $spef_pin $delimiter]
    }
    if {[dict get $wire ports] ne $pins} {
        error "$differ: the subcircuit's ports are '[dict get $wire ports]', not '$pins'"
    }

    # Resistors and capacitors, node by node
    set spef_resistors [resistor_table [lmap resistor [dict get $spef resistors] {
        lassign $resistor a b value
        list [node $a $delimiter] [node $b $delimiter] $value
    }]]
    set spice_resistors [resistor_table [dict get $wire resistors]]
    foreach pair [lsort -unique [concat [dict keys $spef_resistors] [dict keys $spice_resistors]]] {
        set one [expr {[dict exists $spef_resistors $pair] ? [dict get $spef_resistors $pair] : {}}]
        set two [expr {[dict exists $spice_resistors $pair] ? [dict get $spice_resistors $pair] : {}}]
        if {[llength $one] != [llength $two] || [lsearch -exact [lmap a $one b $two {expr {abs($a - $b) <= $match * $a}}] 0] >= 0} {
            error "$differ: the resistors from [join $pair { to }] are '$one' ohm in the SPEF and '$two' ohm in the SPICE"
        }
    }
    set spef_caps [dict create]
    dict for {spef_node value} [dict get $spef caps] {
        dict set spef_caps [node $spef_node $delimiter] $value
    }
    set spice_caps [dict get $wire caps]
    foreach spice_node [lsort -unique [concat [dict keys $spef_caps] [dict keys $spice_caps]]] {
        set one [expr {[dict exists $spef_caps $spice_node] ? [dict get $spef_caps $spice_node] : 0}]
        set two [expr {[dict exists $spice_caps $spice_node] ? [dict get $spice_caps $spice_node] : 0}]
        if {abs($one - $two) > $match * max($one, $two)} {
            error "$differ: the capacitance at $spice_node is [format %.6g [expr {$one * 1e15}]] fF in the SPEF and [format %.6g [expr {$two * 1e15}]] fF in the SPICE"
        }
    }
    return [dict create near [lindex $pins 0] far [lindex $pins 1] spef $spef wire $wire]
}

# Instance card of a cell, each port on a node of the net, a tie or a supply
proc ::weft::proof::instance {side net nodes} {
    set settings [dict get $net $side]
    set cell [dict get $settings cell]
    set netlist [dict get $settings netlist]
    set ports [weft::measure::subckt_ports $netlist $cell]
    set ties [expr {[dict exists $settings ties] ? [dict get $settings ties] : {}}]
    foreach {pin supply} $ties {
        if {$pin ni $ports} {
            error "tied pin $pin is not a port of $cell in $netlist ($ports)"
        }
        dict set nodes $pin [dict get $weft::measure::power_pins $supply]
    }
    return [instance_card [dict get $settings instance] $cell $netlist $nodes]
}

# Instance card x_NAME of a cell, each port on its node or its supply
proc ::weft::proof::instance_card {name cell netlist nodes} {
    set ports [weft::measure::subckt_ports $netlist $cell]
    foreach pin [dict keys $nodes] {
        if {$pin ni $ports} {
            error "pin $pin is not a port of $cell in $netlist ($ports)"
        }
    }
    set cards {}
    foreach port $ports {
        if {[dict exists $nodes $port]} {
            lappend cards [dict get $nodes $port]
        } elseif {[dict exists $weft::measure::power_pins $port]} {
            lappend cards [dict get $weft::measure::power_pins $port]
        } else {
            error "port $port of $cell in $netlist is neither a pin of the net nor a supply"
        }
    }
    return "x_$name [join $cards] $cell"
}

# Edge at the load pin, behind the driver of a net or an inverting one
proc ::weft::proof::pin_edge {edge {net {}}} {
    if {$net eq ""} {
        return [dict get {rise fall fall rise} $edge]
    }
    return [dict get $net driver edges $edge]
}

# Charge card of a receiver model: C1 from the starting rail to the 50 %
# crossing, C2 beyond it, as a charge that is continuous at the crossing
proc ::weft::proof::receiver_card {node edge c1 c2 vdd} {
    set half [expr {0.5 * $vdd}]
    set v "v($node)"
    if {$edge eq "rise"} {
        set low $c1
        set high $c2
    } else {
        set low $c2
        set high $c1
    }
    return [format "c_receiver %s 0 q='%s < %.10g ? %.10g*%s : %.10g + %.10g*(%s-%.10g)'" \
        $node $v $half $low $v [expr {$low * $half}] $high $v $half]
}

# Deck text of one run
proc ::weft::proof::deck {net corner parts edge run values stop cards} {
    variable root
    variable t0
    set ports [check_wire $net]
    set near [dict get $ports near]
    set far [dict get $ports far]
    set vdd [dict get $parts vdd]
    set input [dict get $net input]
    set output [dict get $net output]
    lassign [expr {$edge eq "rise" ? [list 0 $vdd] : [list $vdd 0]}] lo hi
    set pin [pin_edge $edge $net]
    set port [expr {[dict get $net port] ne ""}]

    set includes [list ".include [file normalize [dict get $net driver netlist]]" \
        ".include [file normalize [dict get $net spice]]"]
    set driver [instance driver $net [dict create [dict get $net driver input] $input [dict get $net driver output] $near]]
    switch -- $run {
        reference {
            if {$port} {
                set load [list "c_out $far 0 [format %.10g [dict get $net out_load]]"]
            } else {
                lappend includes ".include [file normalize [dict get $net load netlist]]"
                set load [list [instance load $net [dict create [dict get $net load input] $far [dict get $net load output] $output]] \
                    "c_out $output 0 [format %.10g [dict get $net out_load]]"]
            }
        }
        playback {
            if {$port} {
                error "the net ends at the port [dict get $net port], so it has no receiver to play back"
            }
            set load [list [receiver_card $far $pin [dict get $values c1] [dict get $values c2] $vdd]]
        }
        capacitor {
            set load [list "c_pin $far 0 [format %.10g [dict get $values c]]"]
        }
        default {
            error "run $run is not one of reference, playback and capacitor"
        }
    }

    # Hold a three-state output at the other rail until shortly before the
    # edge, so that the enabled driver has a full swing to make
    if {[dict get $net precharge]} {
        lappend load "v_precharge_control precharge_control 0 pwl(0 1 {t0*0.5} 1 {t0*0.6} 0)" \
            "s_precharge $near precharge_level precharge_control 0 sw_weft_precharge" \
            "v_precharge_level precharge_level 0 [expr {$pin eq "rise" ? 0 : $vdd}]" \
            ".model sw_weft_precharge sw vt=0.5 vh=0.1 ron=10 roff=1e15"
    }

    # Hold the run to the deck bound, with the RC time of the whole wire
    # and the loads outside it
    set wire [dict get $ports wire]
    set capacitance [tcl::mathop::+ [dict get $net out_load] {*}[dict values [dict get $wire caps]]]
    switch -- $run {
        playback {set capacitance [expr {$capacitance + max([dict get $values c1], [dict get $values c2])}]}
        capacitor {set capacitance [expr {$capacitance + [dict get $values c]}]}
    }
    set resistance [tcl::mathop::+ 0.0 {*}[lmap resistor [dict get $wire resistors] {lindex $resistor 2}]]
    weft::ngspice::bound $t0 $stop [dict get $net slew] [weft::ngspice::rc_time $capacitance $resistance]

    set half [expr {0.5 * $vdd}]
    set measures [list ".meas tran t_in when v($input)=$half $edge=1"]
    # Read the final levels just inside the stop time, because ngspice finds
    # no point at the stop time itself
    set watched [list pin $far $pin]
    if {$run eq "reference" && !$port} {
        lappend watched out $output [pin_edge $pin]
    }
    foreach {name node node_edge} $watched {
        foreach {suffix share} {{} 0.5 _low 0.2 _high 0.8} {
            lappend measures ".meas tran t_$name$suffix when v($node)=[expr {$share * $vdd}] $node_edge=1"
        }
        lappend measures ".meas tran end_$name find v($node) at=[format %.10g [expr {$stop * (1 - 1e-6)}]]"
    }

    set template [slurp [file join $root templates net.sp] "deck template"]
    return [string map [list \
        @NET@ [dict get $net name] \
        @CORNER@ $corner \
        @SECTION@ [dict get $parts process] \
        @RUN@ $run \
        @EDGE@ [dict get {rise rising fall falling} $edge] \
        @MODELS@ [join $cards \n] \
        @TEMP@ [dict get $parts temp] \
        @VDD@ $vdd \
        @T0@ $t0 \
        @SLEW@ [format %.10g [dict get $net slew]] \
        @OPTIONS@ $weft::measure::options \
        @INCLUDES@ [join $includes \n] \
        @INPUT@ $input \
        @LO@ $lo \
        @HI@ $hi \
        @DRIVER@ $driver \
        @NEAR@ $near \
        @FAR@ $far \
        @WIRE@ [dict get $net subckt] \
        @LOAD@ [join $load \n] \
        @STEP@ [format %.6g [expr {$stop / 2000}]] \
        @STOP@ [format %.10g $stop] \
        @MAXSTEP@ [format %.6g [expr {$stop / 1000}]] \
        @MEASURES@ [join $measures \n]] $template]
}

# Run ngspice in batch mode on a deck in a run folder: exit status and log lines
proc ::weft::proof::batch {folder name text} {
    variable spiceinit
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not on PATH"
    }
    file mkdir $folder
    set folder [file normalize $folder]
    set channel [open [file join $folder .spiceinit] w]
    puts $channel [join [lmap line [split [string trim $spiceinit] \n] {string trim $line}] \n]
    close $channel
    set deck [file join $folder $name.sp]
    set log [file join $folder $name.log]
    set channel [open $deck w]
    puts -nonewline $channel $text
    close $channel

    global env
    set saved [array get env SPICE_USERINIT_DIR]
    set env(SPICE_USERINIT_DIR) $folder
    set here [pwd]
    cd $folder
    try {
        set status 0
        if {[catch {exec ngspice -b $deck >& $log}]} {
            set status 1
            if {[lindex $::errorCode 0] eq "CHILDSTATUS"} {
                set status [lindex $::errorCode 2]
            }
        }
    } finally {
        cd $here
        unset env(SPICE_USERINIT_DIR)
        array set env $saved
    }
    return [list $status [split [slurp $log "ngspice log"] \n]]
}

# Measured values of a batch log; a failed measure is left out
proc ::weft::proof::measures {lines} {
    set values [dict create]
    set inside 0
    foreach line $lines {
        if {[string match "*Measurements for Transient Analysis*" $line]} {
            set inside 1
            continue
        }
        if {$inside && [regexp {^\s*(\w+)\s*=\s*(\S+)} $line -> name value]} {
            if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
                error "ngspice gave '$value' for $name"
            }
            dict set values $name [expr {double($value)}]
        }
    }
    return $values
}

# Lines of a batch log that report an error other than a failed measure
proc ::weft::proof::errors {lines} {
    set found {}
    foreach line $lines {
        if {[regexp -nocase {\mmeas(ure)?\M|^\s*\.meas} $line]} {
            continue
        }
        if {[regexp $weft::ngspice::error_pattern $line]} {
            lappend found [string trim $line]
        }
    }
    return $found
}

# Net, corner, input edge and run, for messages
proc ::weft::proof::where {net corner edge run} {
    set edge_text [expr {[dict exists {rise rising fall falling} $edge] ? [dict get {rise rising fall falling} $edge] : $edge}]
    return "net [dict get $net name] at $corner, $edge_text input, $run run"
}

# One run of a net at a corner and input edge, stretched until it settles
#
# Values are C1 and C2 of the receiver model for a playback run, or c of a
# plain load capacitor. Times come back in s.
proc ::weft::proof::simulate {net corner folder edge run {values {}} {kit sky130}} {
    variable t0
    variable after
    variable settle_tries
    variable settle_share
    set where [where $net $corner $edge $run]
    try {
        if {$edge ni {rise fall}} {
            error "edge $edge is not rise or fall"
        }
        if {![dict exists $net driver edges $edge]} {
            error "the driver takes no $edge input edge, only [join [dict keys [dict get $net driver edges]] { and }]"
        }
        set port [expr {[dict get $net port] ne ""}]
        set parts [weft::corners::parse $corner]
        set cards [weft::measure::model_cards [dict get $parts process] $kit]
        set vdd [dict get $parts vdd]
        set slew [dict get $net slew]
        set waiting $after
        set input [dict get $net input]
        set far [expr {$port ? [dict get $net port] : "[dict get $net load instance]_[dict get $net load input]"}]
        set crossings [dict create t_in [list $input 50]]
        set pin [pin_edge $edge $net]
        set finals [dict create pin [expr {$pin eq "rise" ? $vdd : 0}]]
        set watched [list t_pin $far]
        if {$run eq "reference" && !$port} {
            lappend watched t_out [dict get $net output]
            dict set finals out [expr {[pin_edge $pin] eq "rise" ? $vdd : 0}]
        }
        foreach {name node} $watched {
            foreach {suffix share} {{} 50 _low 20 _high 80} {
                dict set crossings $name$suffix [list $node $share]
            }
        }

        # Stretch the run fourfold until every watched node is at its rail
        for {set try 0} {$try <= $settle_tries} {incr try} {
            set stop [expr {$t0 + $slew / 0.6 + $waiting}]
            set text [deck $net $corner $parts $edge $run $values $stop $cards]
            lassign [batch $folder ${run}_$edge $text] status lines
            set found [errors $lines]
            set deck_path [file join $folder ${run}_$edge.sp]
            if {$status != 0 || [llength $found] > 0} {
                if {[llength $found] == 0} {
                    set found [lrange [lmap line $lines {expr {[string trim $line] eq "" ? [continue] : [string trim $line]}}] end-3 end]
                }
                error "ngspice failed on $deck_path with exit status $status: [join [lrange $found 0 2] {; }]"
            }
            set measured [measures $lines]
            set settled 1
            dict for {name level} $finals {
                if {![dict exists $measured end_$name] || abs([dict get $measured end_$name] - $level) > $settle_share * $vdd} {
                    set settled 0
                }
            }
            if {$settled} {
                break
            }
            set waiting [expr {$waiting * 4}]
        }

        # Crossings, then settling
        dict for {name crossing} $crossings {
            if {![dict exists $measured $name]} {
                lassign $crossing node share
                error "no crossing of $node at $share % in [format %.4g [expr {$stop * 1e9}]] ns"
            }
        }
        if {!$settled} {
            set levels [lmap name [dict keys $finals] {
                expr {[dict exists $measured end_$name] ? [format "%s at %.4g V" $name [dict get $measured end_$name]] : "$name not found"}
            }]
            error "the run had not settled at [format %.4g [expr {$stop * 1e9}]] ns after $settle_tries longer runs ([join $levels {, }])"
        }
    } on error {message} {
        error "$where: $message"
    }

    dict with measured {}
    set result [dict create delay [expr {$t_pin - $t_in}] transition [expr {abs($t_pin_high - $t_pin_low)}] stop $stop]
    if {$run eq "reference" && !$port} {
        dict set result out_delay [expr {$t_out - $t_in}]
        dict set result out_transition [expr {abs($t_out_high - $t_out_low)}]
    }
    return $result
}

# Library group of a Liberty file, read once while the file is unchanged
proc ::weft::proof::library {path} {
    variable libraries
    if {![file readable $path]} {
        error "cannot read the Liberty file $path"
    }
    set stamp [list [file mtime $path] [file size $path]]
    if {![dict exists $libraries $path] || [dict get $libraries $path stamp] ne $stamp} {
        dict set libraries $path [dict create stamp $stamp group [weft::libread::read $path]]
    }
    return [dict get $libraries $path group]
}

# Linear interpolation on a rising axis, inside it only
proc ::weft::proof::interpolate {axis values x what} {
    if {[llength $axis] < 2 || [llength $axis] != [llength $values]} {
        error "$what has [llength $values] values on [llength $axis] index points"
    }
    for {set i 1} {$i < [llength $axis]} {incr i} {
        if {!([lindex $axis $i] > [lindex $axis $i-1])} {
            error "$what: the index does not rise ([join $axis {, }])"
        }
    }
    set first [lindex $axis 0]
    set last [lindex $axis end]
    if {$x < $first || $x > $last} {
        error [format "%s: the slew %.6g ns lies outside its index from %.6g to %.6g ns" $what $x $first $last]
    }
    for {set i 0} {$i < [llength $axis] - 2} {incr i} {
        if {$x < [lindex $axis $i+1]} {
            break
        }
    }
    set x1 [lindex $axis $i]
    set x2 [lindex $axis $i+1]
    set u [expr {($x - $x1) / ($x2 - $x1)}]
    return [expr {(1 - $u) * [lindex $values $i] + $u * [lindex $values $i+1]}]
}

# Receiver capacitances of a pin for the edge at the pin, at a slew in s:
# C1 and C2 in F
proc ::weft::proof::receiver_values {liberty cell pin edge slew} {
    set where "$liberty, $cell pin $pin"
    try {
        set library [library $liberty]
        if {[string map {" " ""} [weft::libread::attribute $library time_unit]] ne "1ns"} {
            error "time_unit is [weft::libread::attribute $library time_unit], not 1ns"
        }
        if {[string tolower [weft::libread::attribute $library capacitive_load_unit]] ne {1 pf}} {
            error "capacitive_load_unit is ([join [weft::libread::attribute $library capacitive_load_unit] {, }]), not (1, pf)"
        }
        set receiver [weft::libread::group [weft::libread::group [weft::libread::group $library cell $cell] pin $pin] receiver_capacitance]
        set result [dict create slew $slew]
        foreach half {1 2} {
            set type receiver_capacitance${half}_$edge
            set group [weft::libread::group $receiver $type]
            set template [lindex [dict get $group args] 0]
            set template_group [weft::libread::group $library lu_table_template $template]
            if {[weft::libread::attribute $template_group variable_1] ne "input_net_transition"
                || [weft::libread::has $template_group variable_2]} {
                error "$type: the template $template is not indexed by input_net_transition alone"
            }
            set table [weft::libread::table $group]
            if {![dict exists $table index_1] || [llength [dict get $table values]] != 1} {
                error "$type is not a table with its own index_1 and one row of values"
            }
            set value [interpolate [dict get $table index_1] [lindex [dict get $table values] 0] [expr {$slew * 1e9}] $type]
            if {!($value > 0)} {
                error "$type: [format %.6g $value] pF is not a capacitance"
            }
            dict set result c$half [expr {$value * 1e-12}]
        }
    } on error {message} {
        error "$where: $message"
    }
    return $result
}

# Reference and receiver playback of each input edge in one run folder
#
# A net that ends at a port has no receiver, so it has the reference alone.
proc ::weft::proof::prove {net corner folder liberty {kit sky130}} {
    set run [file join $folder $corner]
    file mkdir $run
    set result [dict create]
    foreach edge [dict keys [dict get $net driver edges]] {
        set reference [simulate $net $corner $run $edge reference {} $kit]
        set pin [pin_edge $edge $net]
        if {[dict get $net port] ne ""} {
            dict set result $edge [dict create pin_edge $pin reference $reference receiver {} playback {}]
            continue
        }
        try {
            set values [receiver_values $liberty [dict get $net load cell] [dict get $net load input] $pin [dict get $reference transition]]
        } on error {message} {
            error "[where $net $corner $edge playback]: $message"
        }
        set playback [simulate $net $corner $run $edge playback $values $kit]
        dict set result $edge [dict create pin_edge $pin reference $reference receiver $values playback $playback]
    }
    return $result
}
