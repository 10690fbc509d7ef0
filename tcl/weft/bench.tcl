# Nets bench

namespace eval ::weft::bench {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]

    # Proof nets: the driver, its timed input and the input edges taken.
    # bus_enable is taken on the rising input alone, whose falling TE_B
    # enables the buffers; the disabling edge leaves every Z floating and
    # is held by the disable replay. bus is timed again on its reduced model.
    variable cases {
        sense_long  {driver sense_driver input A edges {rise fall} reduced 0}
        sense_tree  {driver sense_repeater input A edges {rise fall} reduced 0}
        bus_enable  {driver enable_driver input A edges rise reduced 0}
        bus         {driver bus_driver input A edges {rise fall} reduced 1}
        logic_short {driver logic_nand input A edges {rise fall} reduced 0}
    }

    # Levels of the block's inputs that no case times, and of inner pins
    # held for one net. Each Z on bus_enable starts at the rail opposite
    # its A, drive_data high and bus_data low, so both edges of Z are made.
    variable levels {logic_b 1 logic_c 0 park_enable_b 1 park_data 0 drive_data 1 bus_data 0}
    variable held {bus {bus_driver/TE_B 0}}

    # External load of every output port: the input of the next block's
    # buffer and a short route to it. 10 fF lies inside the load axis of
    # each cell that drives a port, and above the three-state buffer's
    # first index of 4 fF with Z's own capacitance added.
    variable port_load 10e-15

    # Input ramp, 20 to 80 %
    variable slew 1e-10

    # Allowances: a share of the reference and a floor
    variable allowances {
        sta_delay      {0.05 2e-12}
        prima_delay    {0.10 4e-12}
        receiver_delay {0.05 2e-12}
        receiver_slew  {0.05 2e-12}
        pi_delay       {0.05 2e-12}
        stage_delay    {0.10 2e-12}
        path_delay     {0.10 2e-12}
        reduced_delay  {0.05 2e-12}
    }

    # Simulator options. KLU's pivot ratio is raised from 1e-3 to 1e-2,
    # because the default stopped the playback of bus at GtKssThVl on the
    # falling input with a time step too small at 8 fs, where a contact's
    # 0.004 ohm fragments meet 4 aF nodes; at 1e-2 it gives the default
    # solver's 832.349 ps.
    variable options "$weft::measure::options pivrel=1e-2"

    # Transient settings. The time step is held to 0.2 ps, because at 1 ps
    # a step through 10 kohm into 2 fF crosses its 50 % level 0.21 ps late.
    variable max_step 0.2e-12
    variable t0 50e-12
    variable after 3e-9
    variable settle_tries 4
    variable settle_share 1e-3

    # RC variant of each pair of sign-off res and cap
    variable variants {
        {typ typ} typical
        {high high} hrhc
        {low low} lrlc
        {high low} hrlc
        {low high} lrhc
    }
    variable figure_names {sta_delay prima_delay receiver_delay receiver_slew pi_delay stage_delay}
}

# Figures of a proof net: the common ones, and the reduced delay where the
# net is timed on its reduced model, or the path's figure
proc ::weft::bench::net_figures {name} {
    variable cases
    variable figure_names
    if {$name eq "path"} {
        return path_delay
    }
    if {![dict exists $cases $name]} {
        error "net $name is not a proof net ([join [dict keys $cases] {, }])"
    }
    if {[dict get $cases $name reduced]} {
        return [concat $figure_names reduced_delay]
    }
    return $figure_names
}

# Cells, pins and nets of a flat structural netlist with named connections
#
# Returns {ports {NAME DIRECTION ...} instances {NAME {cell CELL pins {PIN NET ...}} ...}}.
proc ::weft::bench::read_netlist {path} {
    set text [weft::proof::slurp $path netlist]
    regsub -all {//[^\n]*} $text "" text
    regsub -all {/\*.*?\*/} $text "" text
    set ports [dict create]
    set instances [dict create]
    foreach statement [split $text ";"] {
        set statement [string trim $statement]
        if {[regexp {^(input|output)\s+(.*)$} $statement -> direction names]} {
            foreach name [split $names ", "] {
                if {$name ne ""} {
                    dict set ports $name $direction
                }
            }
            continue
        }
        if {![regexp {^([A-Za-z_]\w*)\s+([A-Za-z_]\w*)\s*\((.*)\)$} $statement -> cell instance body]
                || $cell in {module wire assign reg}} {
            continue
        }
        set pins [dict create]
        foreach connection [split $body ","] {
            if {![regexp {^\s*\.(\w+)\s*\(\s*(\S+?)\s*\)\s*$} $connection -> pin net]} {
                error "$path: instance $instance: cannot read the connection '[string trim $connection]'"
            }
            dict set pins $pin $net
        }
        dict set instances $instance [dict create cell $cell pins $pins]
    }
    if {[dict size $instances] == 0} {
        error "the netlist $path holds no instance"
    }
    return [dict create ports $ports instances $instances]
}

# RC variant of the sign-off corner's res and cap
proc ::weft::bench::variant {res cap} {
    variable variants
    if {![dict exists $variants [list $res $cap]]} {
        error "res $res and cap $cap name no RC variant ([join [dict keys $variants] {, }])"
    }
    return [dict get $variants [list $res $cap]]
}

# Share of the allowance that a value misses its reference by
proc ::weft::bench::share {value reference figure} {
    variable allowances
    if {![dict exists $allowances $figure]} {
        error "no allowance for the figure $figure"
    }
    foreach {name number} [list value $value reference $reference] {
        if {![string is double -strict $number] || [regexp -nocase {nan|inf} $number]} {
            error "$figure: the $name '$number' is not a number"
        }
    }
    lassign [dict get $allowances $figure] part floor
    set allowance [expr {max($part * abs($reference), $floor)}]
    return [expr {abs($value - $reference) / $allowance}]
}

# Worst of a figure's items, the first of equal ones
proc ::weft::bench::worst {items what} {
    if {[llength $items] == 0} {
        error "$what has no item to take the worst of"
    }
    set found ""
    foreach item $items {
        if {![dict exists $item share] || ![string is double -strict [dict get $item share]]} {
            error "$what: the item '$item' has no share"
        }
        if {$found eq "" || [dict get $item share] > [dict get $found share]} {
            set found $item
        }
    }
    return $found
}

# Level of a pin in a net's runs: 0, 1, or nothing where it is not held
proc ::weft::bench::level {name instance pin net} {
    variable levels
    variable held
    if {[dict exists $held $name "$instance/$pin"]} {
        return [dict get $held $name "$instance/$pin"]
    }
    if {[dict exists $levels $net]} {
        return [dict get $levels $net]
    }
    return ""
}

# Output pin and edge of a cell for an edge at one input, from its Liberty
#
# A three-state output follows its data input on the enabling edge and has
# no edge on the disabling one. Data levels are PIN -> 0 or 1.
proc ::weft::bench::output_edge {library cell pin edge data} {
    set cells [weft::libread::groups $library cell $cell]
    if {[llength $cells] != 1} {
        error "the Liberty file holds [llength $cells] cells $cell, not one"
    }
    foreach output [weft::libread::groups [lindex $cells 0] pin] {
        if {![weft::libread::has $output direction] || [weft::libread::attribute $output direction] ne "output"} {
            continue
        }
        set name [lindex [dict get $output args] 0]
        foreach timing [weft::libread::groups $output timing] {
            if {![weft::libread::has $timing related_pin] || $pin ni [split [weft::libread::attribute $timing related_pin]]} {
                continue
            }
            set type [expr {[weft::libread::has $timing timing_type] ? [weft::libread::attribute $timing timing_type] : "combinational"}]
            switch -- $type {
                three_state_disable {
                    continue
                }
                three_state_enable {
                    if {$edge ne "fall"} {
                        return [list $name ""]
                    }
                    set function [weft::libread::attribute $output function]
                    if {![dict exists $data $function]} {
                        error "$cell $pin: the level of $name's data input $function is not held"
                    }
                    return [list $name [expr {[dict get $data $function] ? "rise" : "fall"}]]
                }
            }
            switch -- [weft::libread::attribute $timing timing_sense] {
                negative_unate {return [list $name [dict get {rise fall fall rise} $edge]]}
                positive_unate {return [list $name $edge]}
                default {error "$cell $pin->$name is neither positive nor negative unate"}
            }
        }
    }
    error "$cell has no output timed from $pin"
}

# SPICE node names of a network's nodes, each with the net's prefix
proc ::weft::bench::node_names {prefix network} {
    set names [dict create]
    set count 0
    foreach node [dict keys [dict get $network nodes]] {
        dict set names $node ${prefix}_[incr count]
    }
    return $names
}

# Element cards of a network, its capacitance counted to ground as in the
# detailed SPEF, with extra capacitors at nodes
proc ::weft::bench::network_cards {prefix network names {extra {}}} {
    set cards {}
    set count 0
    foreach resistor [dict get $network resistors] {
        lassign $resistor first second ohms
        lappend cards [format "r_%s_%d %s %s %.10g" $prefix [incr count] [dict get $names $first] [dict get $names $second] $ohms]
    }
    set farads [dict create]
    foreach capacitor [dict get $network capacitors] {
        lassign $capacitor node other value
        dict set farads $node [expr {([dict exists $farads $node] ? [dict get $farads $node] : 0.0) + $value}]
    }
    dict for {node value} $extra {
        dict set farads $node [expr {([dict exists $farads $node] ? [dict get $farads $node] : 0.0) + $value}]
    }
    set count 0
    dict for {node value} $farads {
        if {$value > 0} {
            lappend cards [format "c_%s_%d %s 0 %.10g" $prefix [incr count] [dict get $names $node] $value]
        }
    }
    return $cards
}

# Total resistance and capacitance of a network and extra capacitors
proc ::weft::bench::rc_totals {networks extra} {
    set ohms 0.0
    set farads [tcl::mathop::+ 0.0 {*}$extra]
    foreach network $networks {
        foreach resistor [dict get $network resistors] {
            set ohms [expr {$ohms + [lindex $resistor 2]}]
        }
        foreach capacitor [dict get $network capacitors] {
            set farads [expr {$farads + [lindex $capacitor 2]}]
        }
    }
    return [list $ohms $farads]
}

# Description of one net's runs at a corner and input edge
#
# The case holds what every run of the net shares: the network of the net,
# the driver, its load pins with their cells, and for the reference the
# load cells' outputs with the networks they drive. Settings hold name,
# netlist (instances and ports), networks, library (the corner's Liberty
# group), netlists (CELL -> SPICE file) and edge.
proc ::weft::bench::net_case {settings} {
    variable cases
    variable port_load
    set name [dict get $settings name]
    set edge [dict get $settings edge]
    set netlist [dict get $settings netlist]
    set instances [dict get $netlist instances]
    set networks [dict get $settings networks]
    set library [dict get $settings library]
    if {![dict exists $cases $name]} {
        error "net $name is not a proof net ([join [dict keys $cases] {, }])"
    }
    if {![dict exists $networks $name]} {
        error "net $name: the extraction holds no network of it"
    }
    set network [dict get $networks $name]
    set driver [dict get $cases $name driver]
    set input [dict get $cases $name input]
    if {![dict exists $instances $driver]} {
        error "net $name: the netlist holds no driver $driver"
    }
    set driver_cell [dict get $instances $driver cell]
    set driver_pins [dict get $instances $driver pins]
    set input_net [dict get $driver_pins $input]

    # Driver: the timed input on the ramp, side inputs held, output on the net
    set data [dict create]
    set nodes [dict create]
    dict for {pin net} $driver_pins {
        if {$pin eq $input} {
            dict set nodes $pin in
        } elseif {$net eq $name} {
            set driver_output $pin
        } else {
            set held [level $name $driver $pin $net]
            if {$held eq ""} {
                error "net $name: pin $driver/$pin on net $net is neither timed nor held"
            }
            dict set data $pin $held
            dict set nodes $pin [expr {$held ? "vdd" : "0"}]
        }
    }
    if {![info exists driver_output]} {
        error "net $name: the driver $driver has no pin on the net"
    }
    set network_driver [dict get $network driver]
    if {"[dict get $network_driver instance]/[dict get $network_driver pin]" ne "$driver/$driver_output"} {
        error "net $name: the extraction drives it from [dict get $network_driver instance]/[dict get $network_driver pin], not $driver/$driver_output"
    }
    lassign [output_edge $library $driver_cell $input $edge $data] output pin_edge
    if {$output ne $driver_output || $pin_edge eq ""} {
        error "net $name: a $edge edge at $driver/$input makes no edge at $driver/$driver_output"
    }
    set names [node_names n0 $network]
    dict set nodes $driver_output [dict get $names [dict get $network_driver node]]

    # Load pins of the net, each with its cell
    set cell_of [dict map {key entry} $instances {dict get $entry cell}]
    set loads {}
    set cells [dict create]
    foreach pin [dict get $network loads] {
        set instance [dict get $pin instance]
        if {![dict exists $instances $instance]} {
            error "net $name: load pin $instance/[dict get $pin pin] is on no instance of the netlist"
        }
        set cell [dict get $instances $instance cell]
        dict set cells $instance $cell
        lappend loads [dict create instance $instance pin [dict get $pin pin] cell $cell \
            node [dict get $names [dict get $pin node]] network_node [dict get $pin node] \
            direction [dict get $pin direction]]
    }
    if {[llength $loads] == 0} {
        error "net $name has no load pin"
    }

    # Load cells for the reference: side inputs held, outputs on their nets
    set load_cards {}
    set initial [dict create]
    set extra_elements {}
    set extra_farads {}
    set downstream {}
    set count 0
    set index -1
    foreach load $loads {
        incr index
        set instance [dict get $load instance]
        set cell [dict get $load cell]
        set pins [dict get $instances $instance pins]
        set load_nodes [dict create]
        set load_data [dict create]
        foreach {pin net} $pins {
            if {$net eq $name} {
                dict set load_nodes $pin [dict get $load node]
                continue
            }
            set held [level $name $instance $pin $net]
            if {$held ne ""} {
                dict set load_data $pin $held
                dict set load_nodes $pin [expr {$held ? "vdd" : "0"}]
            }
        }
        if {[dict get $load direction] eq "output"} {
            dict set load edge ""
        } else {
            lassign [output_edge $library $cell [dict get $load pin] $pin_edge $load_data] out out_edge
            dict set load output $out
            dict set load output_edge $out_edge
            set out_net [dict get $pins $out]
            if {![dict exists $networks $out_net]} {
                error "net $name: the load $instance drives $out_net, of which the extraction holds no network"
            }
            set out_network [dict get $networks $out_net]
            set prefix n[incr count]
            set out_names [node_names $prefix $out_network]
            dict set load_nodes $out [dict get $out_names [dict get $out_network driver node]]
            dict set load output_node [dict get $load_nodes $out]
            dict set load output_net $out_net
            set driven {}
            foreach pin [dict get $out_network loads] {
                if {[dict get $pin direction] ne "output"} {
                    lappend driven [dict get $pin instance]/[dict get $pin pin]
                }
            }
            dict set load output_loads [concat $driven [dict get $out_network ports]]

            # Pins on the load's output net as their Liberty capacitance for
            # the edge they see, and the port load at each port
            set edge_there [expr {$out_edge eq "" ? $pin_edge : $out_edge}]
            set caps [weft::net::load_pins $out_net $out_network $library $edge_there -cells $cell_of]
            foreach port [dict get $out_network ports] {
                dict set caps $port [expr {([dict exists $caps $port] ? [dict get $caps $port] : 0.0) + $port_load}]
            }
            lappend extra_elements {*}[network_cards $prefix $out_network $out_names $caps]
            lappend extra_farads {*}[dict values $caps]
            lappend downstream $out_network

            # A Z that the edge enables starts at the rail opposite its data
            set out_group [weft::libread::group [weft::libread::group $library cell $cell] pin $out]
            if {[weft::libread::has $out_group three_state]
                    && [dict get $load pin] eq [string trim [weft::libread::attribute $out_group three_state] "!"]} {
                set function [weft::libread::attribute $out_group function]
                if {![dict exists $load_data $function]} {
                    error "net $name: the data input $function of $instance is not held"
                }
                dict set initial [dict get $load_nodes $out] [expr {[dict get $load_data $function] ? 0 : 1}]
            }
        }
        foreach {pin net} $pins {
            if {![dict exists $load_nodes $pin]} {
                error "net $name: pin $instance/$pin on net $net is neither on a net of the run nor held"
            }
        }
        lappend load_cards [list $instance $cell $load_nodes]
        lset loads $index $load
    }

    return [dict create name $name edge $edge pin_edge $pin_edge input_net $input_net \
        driver [dict create instance $driver cell $driver_cell input $input output $driver_output nodes $nodes] \
        network $network names $names loads $loads load_cards $load_cards initial $initial \
        downstream_cards $extra_elements downstream $downstream downstream_farads $extra_farads]
}

# Load pins that receive the edge: the inputs, not the parked outputs
proc ::weft::bench::timed_loads {case} {
    return [lmap load [dict get $case loads] {expr {[dict get $load direction] eq "output" ? [continue] : $load}}]
}

# Load pins whose cell passes the edge on to its output: the second stages
proc ::weft::bench::stage_loads {case} {
    return [lmap load [timed_loads $case] {expr {[dict exists $load output_edge] && [dict get $load output_edge] ne "" ? $load : [continue]}}]
}

# Measure cards of a node's 50, 20 and 80 % crossings and its final level
proc ::weft::bench::crossing_cards {name node edge vdd stop} {
    set cards {}
    foreach {suffix share} {{} 0.5 _low 0.2 _high 0.8} {
        lappend cards [format ".meas tran t_%s%s when v(%s)=%.10g %s=1" $name $suffix $node [expr {$share * $vdd}] $edge]
    }
    lappend cards [format ".meas tran end_%s find v(%s) at=%.10g" $name $node [expr {$stop * (1 - 1e-6)}]]
    return $cards
}

# Deck of one run: reference, playback or pi
#
# Values hold, for playback, the receiver model of each load
# ({c1 C1 c2 C2} or {c C}), and for pi the model {c2 C2 r1 R1 c1 C1}.
proc ::weft::bench::deck {case run settings values stop} {
    variable t0
    variable slew
    variable max_step
    set vdd [dict get $settings vdd]
    set edge [dict get $case edge]
    set pin_edge [dict get $case pin_edge]
    set netlists [dict get $settings netlists]
    set driver [dict get $case driver]
    set driver_node [dict get $driver nodes [dict get $driver output]]
    lassign [expr {$edge eq "rise" ? [list 0 $vdd] : [list $vdd 0]}] low high

    # Cells of the run, each netlist read once
    set cells [list [dict get $driver cell]]
    if {$run eq "reference"} {
        foreach card [dict get $case load_cards] {
            lappend cells [lindex $card 1]
        }
    }
    set includes {}
    set files {}
    foreach cell [lsort -unique $cells] {
        if {![dict exists $netlists $cell]} {
            error "no netlist of cell $cell"
        }
        set path [file normalize [dict get $netlists $cell]]
        if {![file readable $path]} {
            error "cannot read the netlist $path of cell $cell"
        }
        if {$path ni $files} {
            lappend files $path
            lappend includes ".include $path"
        }
    }

    set cards [list [weft::proof::instance_card driver [dict get $driver cell] [dict get $netlists [dict get $driver cell]] [dict get $driver nodes]]]
    set networks {}
    set farads {}
    switch -- $run {
        reference {
            lappend cards {*}[network_cards n0 [dict get $case network] [dict get $case names]]
            foreach card [dict get $case load_cards] {
                lassign $card instance cell nodes
                lappend cards [weft::proof::instance_card $instance $cell [dict get $netlists $cell] $nodes]
            }
            lappend cards {*}[dict get $case downstream_cards]
            set networks [list [dict get $case network] {*}[dict get $case downstream]]
            set farads [dict get $case downstream_farads]
            dict for {node rail} [dict get $case initial] {
                lappend cards [format ".ic v(%s)=%.10g" $node [expr {$rail * $vdd}]]
            }
        }
        playback {
            lappend cards {*}[network_cards n0 [dict get $case network] [dict get $case names]]
            set count 0
            foreach load [dict get $case loads] {
                set model [dict get $values [dict get $load instance]/[dict get $load pin]]
                set node [dict get $load node]
                if {[dict exists $model c]} {
                    lappend cards [format "c_pin_%d %s 0 %.10g" [incr count] $node [dict get $model c]]
                    lappend farads [dict get $model c]
                } else {
                    lappend cards [string map [list c_receiver c_receiver_[incr count]] \
                        [weft::proof::receiver_card $node $pin_edge [dict get $model c1] [dict get $model c2] $vdd]]
                    lappend farads [expr {max([dict get $model c1], [dict get $model c2])}]
                }
            }
            set networks [list [dict get $case network]]
        }
        pi {
            dict with values {}
            set linear [expr {$c1 - $pins}]
            if {$linear < -1e-6 * $c1} {
                error [format "the input pins' %.4g fF exceed the pi's far capacitance of %.4g fF" [expr {$pins * 1e15}] [expr {$c1 * 1e15}]]
            }
            lappend cards [format "c_pi_2 %s 0 %.10g" $driver_node $c2] [format "r_pi_1 %s pi_far %.10g" $driver_node $r1]
            if {$linear > 0} {
                lappend cards [format "c_pi_1 pi_far 0 %.10g" $linear]
            }
            set count 0
            dict for {key model} $receivers {
                lappend cards [string map [list c_receiver c_receiver_[incr count]] \
                    [weft::proof::receiver_card pi_far $pin_edge [dict get $model c1] [dict get $model c2] $vdd]]
            }
            set farads [list $c1 $c2]
            set networks [list [dict create resistors [list [list a b $r1]] capacitors {}]]
        }
        default {
            error "run $run is not reference, playback or pi"
        }
    }
    lassign [rc_totals $networks $farads] ohms capacitance
    weft::ngspice::bound $t0 $stop $slew [weft::ngspice::rc_time $capacitance $ohms]

    # Crossings at the input, the driver pin and, but for pi, each load pin
    set measures [list [format ".meas tran t_in when v(in)=%.10g %s=1" [expr {0.5 * $vdd}] $edge]]
    lappend measures {*}[crossing_cards drv $driver_node $pin_edge $vdd $stop]
    if {$run ne "pi"} {
        set count 0
        foreach load [timed_loads $case] {
            lappend measures {*}[crossing_cards l[incr count] [dict get $load node] $pin_edge $vdd $stop]
        }
    }

    # Measure each load cell's output in the reference
    if {$run eq "reference"} {
        set count 0
        foreach load [stage_loads $case] {
            lappend measures {*}[crossing_cards s[incr count] [dict get $load output_node] [dict get $load output_edge] $vdd $stop]
        }
    }

    set lines [list "* weft nets bench: [dict get $case name] at [dict get $settings corner], $run run, [dict get {rise rising fall falling} $edge] input" \
        ".include [file normalize [dict get $settings header]]" \
        [format ".param t0=%.10g slew=%.10g" $t0 $slew] $weft::bench::options {*}$includes "" \
        "v_vdd vdd 0 [format %.10g $vdd]" \
        [format "v_in in 0 pwl(0 %s {t0} %s {t0+slew/0.6} %s)" $low $low $high] "" {*}$cards "" \
        [format ".tran %.6g %.10g 0 %.6g" [expr {$stop / 4000}] $stop [expr {min($stop / 2000, $max_step)}]] \
        {*}$measures ".end"]
    return [join $lines \n]
}

# Measures of one batch run of a deck in a folder, which fails with the
# first error lines of ngspice, or its last lines where it names none
proc ::weft::bench::measured_run {folder name text} {
    lassign [weft::proof::batch $folder $name $text] status lines
    set found [weft::proof::errors $lines]
    if {$status != 0 || [llength $found] > 0} {
        if {[llength $found] == 0} {
            set found [lrange [lmap line $lines {expr {[string trim $line] eq "" ? [continue] : [string trim $line]}}] end-3 end]
        }
        error "ngspice failed on [file join $folder $name.sp] with exit status $status: [join [lrange $found 0 2] {; }]"
    }
    return [weft::proof::measures $lines]
}

# Measures of a run stretched until every node named in finals ends within
# the settle share of its final level, after the input and every such node
# have crossed their 20, 50 and 80 % levels
#
# The deck is a command prefix that takes the stop time. Each longer run
# waits growth times as long after the ramp, at most tries times.
proc ::weft::bench::settled_run {folder name deck finals vdd after growth tries} {
    variable t0
    variable slew
    variable settle_share
    set waiting $after
    for {set try 0} {$try <= $tries} {incr try} {
        set stop [expr {$t0 + $slew / 0.6 + $waiting}]
        set measured [measured_run $folder $name [{*}$deck $stop]]
        set settled 1
        dict for {node final} $finals {
            if {![dict exists $measured end_$node] || abs([dict get $measured end_$node] - $final) > $settle_share * $vdd} {
                set settled 0
            }
        }
        if {$settled} {
            break
        }
        set waiting [expr {$waiting * $growth}]
    }
    if {!$settled} {
        error [format "the run had not settled at %.4g ns after %d longer runs" [expr {$stop * 1e9}] $tries]
    }
    foreach node [concat in [dict keys $finals]] {
        foreach suffix [expr {$node eq "in" ? {{}} : {{} _low _high}}] {
            if {![dict exists $measured t_$node$suffix]} {
                error "no crossing t_$node$suffix in [format %.4g [expr {$stop * 1e9}]] ns"
            }
        }
    }
    return $measured
}

# One run, stretched fourfold until the driver pin, every load pin and each
# load cell's output settle
#
# Returns delays and 20 to 80 % transitions in s: drv {delay T transition T},
# but for pi loads {INSTANCE/PIN {delay T transition T} ...}, and for the
# reference stages {INSTANCE/OUTPUT {delay T transition T} ...} at each load
# cell's output, delays from the input.
proc ::weft::bench::simulate {case run settings folder {values {}}} {
    variable after
    variable settle_tries
    set vdd [dict get $settings vdd]
    set edge [dict get $case edge]
    set where "net [dict get $case name] at [dict get $settings corner], [dict get {rise rising fall falling} $edge] input, $run run"
    set pin_final [expr {[dict get $case pin_edge] eq "rise" ? $vdd : 0.0}]
    set names [list drv]
    set finals [dict create drv $pin_final]
    if {$run ne "pi"} {
        set count 0
        foreach load [timed_loads $case] {
            lappend names l[incr count]
            dict set finals l$count $pin_final
        }
    }
    if {$run eq "reference"} {
        set count 0
        foreach load [stage_loads $case] {
            lappend names s[incr count]
            dict set finals s$count [expr {[dict get $load output_edge] eq "rise" ? $vdd : 0.0}]
        }
    }
    try {
        set measured [settled_run $folder ${run}_$edge [list ::weft::bench::deck $case $run $settings $values] \
            $finals $vdd $after 4 $settle_tries]
    } on error {message} {
        error "$where: $message"
    }

    set t_in [dict get $measured t_in]
    set result [dict create]
    set loads [timed_loads $case]
    set stages [stage_loads $case]
    foreach name $names {
        set timing [dict create delay [expr {[dict get $measured t_$name] - $t_in}] \
            transition [expr {abs([dict get $measured t_${name}_high] - [dict get $measured t_${name}_low])}]]
        if {$name eq "drv"} {
            dict set result drv $timing
            continue
        }
        set index [expr {[string range $name 1 end] - 1}]
        switch -- [string index $name 0] {
            l {
                set load [lindex $loads $index]
                dict set result loads [dict get $load instance]/[dict get $load pin] $timing
            }
            s {
                set load [lindex $stages $index]
                dict set result stages [dict get $load instance]/[dict get $load output] $timing
            }
        }
    }
    return $result
}

# Receiver model of each load pin at the slew that the reference gives it:
# C1 and C2 of an input, the capacitance of a parked three-state output
proc ::weft::bench::receivers {case liberty library reference} {
    set result [dict create]
    foreach load [dict get $case loads] {
        set key [dict get $load instance]/[dict get $load pin]
        if {[dict get $load direction] eq "output"} {
            set group [weft::libread::group [weft::libread::group $library cell [dict get $load cell]] pin [dict get $load pin]]
            set value [weft::libread::attribute $group capacitance]
            if {![string is double -strict $value] || !($value > 0)} {
                error "$liberty: [dict get $load cell] pin [dict get $load pin] has capacitance '$value'"
            }
            dict set result $key [dict create c [expr {$value * 1e-12}]]
            continue
        }
        dict set result $key [weft::proof::receiver_values $liberty [dict get $load cell] [dict get $load pin] \
            [dict get $case pin_edge] [dict get $reference loads $key transition]]
    }
    return $result
}

# Pi model of the net for the edge at its load pins, C_Z left out, since
# the transistor driver brings its own
#
# The reduction takes each input pin as its capacitance to the threshold,
# which holds the delay but not the slew where receivers make most of the
# load (the third review's R3: one capacitance for each pin and edge holds
# both only on a plain capacitor). The run therefore hangs each input's
# receiver model at the far node in place of that share of C1, so the
# figure holds the reduction. Returns c2 r1 c1, the input pins' share of
# C1 as pins, and the receivers.
proc ::weft::bench::pi_model {case library instances receivers} {
    set network [dict get $case network]
    set pins [weft::net::load_pins [dict get $case name] $network $library [dict get $case pin_edge] \
        -cells [dict map {key entry} $instances {dict get $entry cell}]]
    set reduced [weft::net::reduce [dict get $case name] $network $pins]
    set inputs 0.0
    set models [dict create]
    foreach load [timed_loads $case] {
        set key [dict get $load instance]/[dict get $load pin]
        set inputs [expr {$inputs + [dict get $pins [dict get $load network_node]]}]
        dict set models $key [dict get $receivers $key]
    }
    return [dict create c2 [dict get $reduced c2] r1 [dict get $reduced r1] c1 [dict get $reduced c1] \
        pins $inputs receivers $models]
}

# Figures of a net from its runs
#
# Runs hold, for each input edge, reference, playback, pi, the OpenSTA
# delays of ccs_ceff and prima (INSTANCE/PIN -> s), the two-stage delays of
# ccs_ceff as ccs_ceff_stage (INSTANCE/OUTPUT -> s) and, where the net is
# timed on its reduced model, those delays as reduced. Names are the
# figures to give. Returns each figure's items and worst.
proc ::weft::bench::figures {runs {names ""}} {
    variable figure_names
    if {$names eq ""} {
        set names $figure_names
    }
    set items [dict create]
    foreach figure $names {
        dict set items $figure {}
    }
    set sources {
        sta_delay ccs_ceff delay
        prima_delay prima delay
        receiver_delay playback delay
        receiver_slew playback transition
        reduced_delay reduced delay
    }
    dict for {edge run} $runs {
        set reference [dict get $run reference]
        dict for {pin timing} [dict get $reference loads] {
            foreach {figure source quantity} $sources {
                if {$figure ni $names} {
                    continue
                }
                if {$source in {ccs_ceff prima reduced}} {
                    if {![dict exists $run $source $pin]} {
                        error "$edge input: OpenSTA $source gives no delay to $pin"
                    }
                    set value [dict get $run $source $pin]
                } else {
                    if {![dict exists $run $source loads $pin]} {
                        error "$edge input: the $source run gives no $quantity at $pin"
                    }
                    set value [dict get $run $source loads $pin $quantity]
                }
                set base [dict get $timing $quantity]
                dict lappend items $figure [dict create edge $edge pin $pin quantity $quantity \
                    reference $base value $value share [share $value $base $figure]]
            }
        }
        if {"pi_delay" in $names} {
            foreach quantity {delay transition} {
                set base [dict get $reference drv $quantity]
                set value [dict get $run pi drv $quantity]
                dict lappend items pi_delay [dict create edge $edge pin driver quantity $quantity \
                    reference $base value $value share [share $value $base pi_delay]]
            }
        }

        # Two stages, from the driver's input to each load cell's output
        if {"stage_delay" in $names} {
            if {![dict exists $reference stages]} {
                error "$edge input: the reference run gives no load cell's output"
            }
            dict for {pin timing} [dict get $reference stages] {
                if {![dict exists $run ccs_ceff_stage $pin]} {
                    error "$edge input: OpenSTA ccs_ceff gives no delay through two stages to $pin"
                }
                set value [dict get $run ccs_ceff_stage $pin]
                set base [dict get $timing delay]
                dict lappend items stage_delay [dict create edge $edge pin $pin quantity delay \
                    reference $base value $value share [share $value $base stage_delay]]
            }
        }
    }
    set result [dict create]
    dict for {figure list} $items {
        dict set result $figure [dict create items $list worst [worst $list $figure]]
    }
    return $result
}

# Printed line of a figure's item
proc ::weft::bench::item_line {name figure item} {
    dict with item {}
    return [format "%s %s, %s input, %s %s: reference %.2f ps, %.2f ps (%+.2f %%), %.3f of the allowance" \
        $name $figure $edge $pin $quantity [expr {$reference * 1e12}] [expr {$value * 1e12}] \
        [expr {100.0 * ($value - $reference) / $reference}] $share]
}

# Check that a calculator timed the driver's edge on its CCS tables: a block
# of the driver's cell and edge whose load lines name exactly the net's
# load pins, and under prima a pin node line of the driver's pin
#
# ccs_ceff prints no load line for a pin whose Elmore delay lies below a
# thousandth of the driver's slew, and then takes the Elmore delay as the
# wire's delay and the driver's slew at that pin. A block whose load lines
# name only some of the net's pins, or none, stands for the net only where
# it names no other pin, its final gate delay and driver slew are
# OpenSTA's own for this driver, and every pin it leaves out has the
# driver's slew. A strict check takes load lines alone. Timing is
# {delay NS slew NS loads {PIN NS ...}} from the run's arrivals. Returns
# how the block was found: loads or values.
proc ::weft::bench::evidence {blocks calculator cell edge driver loads timing where {strict 0}} {
    set wanted [lsort -unique $loads]
    foreach block $blocks {
        if {[dict get $block cell] ne $cell || [dict get $block edge] ne $edge} {
            continue
        }
        if {$calculator eq "prima" && ($driver ni [dict get $block pins] || ![dict get $block complete])} {
            continue
        }
        if {[lsort -unique [dict get $block loads]] eq $wanted} {
            return loads
        }
    }
    if {$calculator eq "ccs_ceff" && !$strict} {
        foreach block $blocks {
            if {[dict get $block cell] ne $cell || [dict get $block edge] ne $edge || [dict get $block gate_delay] eq ""} {
                continue
            }
            set named [lsort -unique [dict get $block loads]]
            if {[llength [lmap pin $named {expr {$pin in $wanted ? [continue] : $pin}}]] > 0} {
                continue
            }
            if {abs([dict get $block gate_delay] - [dict get $timing delay]) > 0.0005 + 1e-9
                    || abs([dict get $block drvr_slew] - [dict get $timing slew]) > 0.0005 + 1e-9} {
                continue
            }
            set same 1
            foreach pin $wanted {
                if {$pin in $named} {
                    continue
                }
                if {![dict exists $timing loads $pin]
                        || abs([dict get $timing loads $pin] - [dict get $timing slew]) > 1e-6 * [dict get $timing slew]} {
                    set same 0
                }
            }
            if {$same} {
                return values
            }
        }
    }
    error "$where: the ccs_dcalc trace names no $cell [dict get {rise ^ fall v} $edge] with load lines of exactly\
        [join $wanted {, }][expr {$calculator eq "prima" ? " and the pin node of $driver" : ""}], so $calculator did not time $driver on CCS"
}

# Check that an arc's input slew and load, as the OpenSTA log prints them
# for its driver pin, lie inside the axes of its output current tables
proc ::weft::bench::arc_axes {text log library cell pin related output edge {input_edge ""}} {
    set axes [weft::sta::ccs_axes [list $library] $cell $related $output $edge]
    set arc "$cell $related->$output $edge at $pin"
    set found 0
    foreach line [split $text \n] {
        if {[regexp {^weft: arc (\S+) \S+ (\S+) \S+ (rise|fall) (rise|fall) (\S+) (\S+)$} $line \
                -> at from from_edge to_edge input_slew load]
                && $at eq $pin && $from eq $related && $to_edge eq $edge && ($input_edge eq "" || $from_edge eq $input_edge)} {
            weft::sta::within $input_slew [dict get $axes slew] "$from_edge input slew" $arc ns
            weft::sta::within $load [dict get $axes load] load $arc pF
            incr found
        }
    }
    if {$found == 0} {
        error "$log gives no slew and load of $arc"
    }
    return $found
}

# Settings of OpenSTA that every run of a net shares: the port loads, the
# held pins, the driver's pins and the timed loads. A slew in the settings,
# in s, takes the place of the bench's ramp at the driver's input.
proc ::weft::bench::sta_settings {case settings calculator} {
    variable slew
    variable levels
    variable held
    variable port_load
    set name [dict get $case name]
    set driver [dict get $case driver]
    set constants {}
    dict for {port level} $levels {
        if {$port ne [dict get $case input_net]} {
            lappend constants $port $level
        }
    }
    if {[dict exists $held $name]} {
        lappend constants {*}[dict get $held $name]
    }
    set loads {}
    dict for {port direction} [dict get $settings netlist ports] {
        if {$direction eq "output"} {
            lappend loads $port [format %.6g [expr {$port_load * 1e12}]]
        }
    }
    set watched [lmap load [timed_loads $case] {expr {"[dict get $load instance]/[dict get $load pin]"}}]
    return [list WEFT_LIBERTY [file normalize [dict get $settings liberty]] \
        WEFT_VERILOG [file normalize [dict get $settings verilog]] WEFT_TOP glue WEFT_CALCULATOR $calculator \
        WEFT_SLEW [format %.7g [expr {([dict exists $settings slew] ? [dict get $settings slew] : $slew) * 1e9}]] WEFT_DRIVER_INPUT [dict get $driver instance]/[dict get $driver input] \
        WEFT_DRIVER_OUTPUT [dict get $driver instance]/[dict get $driver output] WEFT_WATCH $watched \
        WEFT_LOADS $loads WEFT_CASES $constants]
}

# Check a driver's arc on one edge: CCS in the trace, and its input slew
# and load inside the axes of its output current tables. Returns how the
# trace was found, as evidence does.
proc ::weft::bench::driver_check {case result blocks text log library calculator where {strict 0}} {
    set driver [dict get $case driver]
    set driver_input [dict get $driver instance]/[dict get $driver input]
    set driver_output [dict get $driver instance]/[dict get $driver output]
    set pin_edge [dict get $case pin_edge]
    set watched [lmap load [timed_loads $case] {expr {"[dict get $load instance]/[dict get $load pin]"}}]
    set timing [dict create delay [expr {[dict get $result arrival $driver_output $pin_edge] \
        - [dict get $result arrival $driver_input [dict get $case edge]]}] slew [dict get $result slew $driver_output $pin_edge] \
        loads [dict map {pin entry} [dict filter [dict get $result slew] key {*}$watched] {dict get $entry $pin_edge}]]
    set found [evidence $blocks $calculator [dict get $driver cell] $pin_edge $driver_output $watched $timing $where $strict]
    arc_axes $text $log $library [dict get $driver cell] $driver_output [dict get $driver input] [dict get $driver output] $pin_edge
    return $found
}

# OpenSTA run of a net under one calculator
#
# The cases are the net's, one for each input edge. Returns arrivals,
# slews, loads and arcs of weft::sta::results and the trace's blocks, after
# the checks of evidence and axes. Under ccs_ceff it also times the two
# stages from the driver's input to each load cell's output, each found
# through the edges of the case, and holds each load cell's arc to the
# same evidence and axes as the driver's.
proc ::weft::bench::sta_run {cases settings calculator} {
    variable root
    set case [lindex $cases 0]
    set name [dict get $case name]
    set folder [dict get $settings folder]
    set log [file join $folder sta_$calculator.log]
    set where "net $name at [dict get $settings corner], OpenSTA $calculator"
    if {[auto_execok sta] eq ""} {
        error "$where: sta is not on PATH"
    }
    set driver [dict get $case driver]
    set driver_input [dict get $driver instance]/[dict get $driver input]
    set environment [sta_settings $case $settings $calculator]
    lappend environment WEFT_SPEF [file normalize [dict get $settings spef]]

    # Stages of each input edge, and the pins that each load cell drives
    set stages {}
    set stage_watched {}
    if {$calculator eq "ccs_ceff"} {
        foreach edge_case $cases {
            foreach load [stage_loads $edge_case] {
                lappend stages $driver_input [dict get $edge_case edge] [dict get $load instance]/[dict get $load pin] \
                    [dict get $edge_case pin_edge] [dict get $load instance]/[dict get $load output] [dict get $load output_edge]
                foreach pin [dict get $load output_loads] {
                    if {$pin ni $stage_watched} {
                        lappend stage_watched $pin
                    }
                }
            }
        }
        lappend environment WEFT_STAGES $stages WEFT_STAGE_WATCH $stage_watched
    }

    try {
        set text [weft::sta::run_script [file join $root sta bench_net.tcl] $log $environment]
        set result [weft::sta::results $text $log]
        set blocks [weft::sta::trace $text $log $calculator]
        set library [dict get $settings library]
        foreach edge_case $cases {
            set pin_edge [dict get $edge_case pin_edge]
            set input_edge [dict get $edge_case edge]
            dict set result evidence $pin_edge [driver_check $edge_case $result $blocks $text $log $library $calculator $where]

            # Each load pin's slew inside the slew axis of the arcs it drives
            foreach load [stage_loads $edge_case] {
                set pin [dict get $load instance]/[dict get $load pin]
                set axes [weft::sta::ccs_axes [list $library] [dict get $load cell] [dict get $load pin] \
                    [dict get $load output] [dict get $load output_edge]]
                weft::sta::within [dict get $result slew $pin $pin_edge] [dict get $axes slew] \
                    "$pin_edge slew at the load pin $pin" "[dict get $load cell] [dict get $load pin]->[dict get $load output]" ns
            }
            if {$calculator ne "ccs_ceff"} {
                continue
            }

            # Each load cell's arc on CCS, as the driver's
            foreach load [stage_loads $edge_case] {
                set pin [dict get $load instance]/[dict get $load pin]
                set output [dict get $load instance]/[dict get $load output]
                set output_edge [dict get $load output_edge]
                if {![dict exists $result stage $output $input_edge]} {
                    error "$log gives no stage to $output on the $input_edge input"
                }
                set stage [dict get $result stage $output $input_edge]
                set timing [dict create delay [expr {[dict get $stage output_time] - [dict get $stage load_time]}] \
                    slew [dict get $result slew $output $output_edge] \
                    loads [dict map {key entry} [dict filter [dict get $result slew] key {*}[dict get $load output_loads]] {
                        dict get $entry $output_edge
                    }]]
                dict set result stage_evidence $input_edge $output [evidence $blocks $calculator [dict get $load cell] $output_edge \
                    $output [dict get $load output_loads] $timing "$where, the stage through $pin"]
                arc_axes $text $log $library [dict get $load cell] $output [dict get $load pin] [dict get $load output] \
                    $output_edge $pin_edge
            }
        }
    } on error {message} {
        error "$where: $message"
    }
    dict set result blocks $blocks
    return $result
}

# OpenSTA run of a net on its reduced model, one session for each input
# edge, because the reduced SPEF of an edge holds the receivers of that
# edge at the load pins
#
# sta/read_reduced.tcl loads the net alone from the edge's reduced SPEF
# with set_pi_model and set_elmore, and times it under ccs_ceff. The
# trace's load lines must name exactly the net's load pins. Returns, for
# each input edge, the delay from the driver's input to each load pin in s.
proc ::weft::bench::reduced_run {cases settings} {
    variable root
    set result [dict create]
    foreach case $cases {
        set name [dict get $case name]
        set input_edge [dict get $case edge]
        set pin_edge [dict get $case pin_edge]
        set where "net $name at [dict get $settings corner], OpenSTA ccs_ceff on the reduced model, [dict get {rise rising fall falling} $input_edge] input"
        try {
            if {[auto_execok sta] eq ""} {
                error "sta is not on PATH"
            }
            set spef [file join [dict get $settings reduced] glue_$pin_edge.spef]
            if {![file readable $spef]} {
                error "cannot read the reduced SPEF $spef"
            }
            set log [file join [dict get $settings folder] sta_reduced_$input_edge.log]
            set environment [sta_settings $case $settings ccs_ceff]
            lappend environment WEFT_SPEF [file normalize $spef] WEFT_NETS $name
            set text [weft::sta::run_script [file join $root sta read_reduced.tcl] $log $environment]
            set timed [weft::sta::results $text $log]
            set blocks [weft::sta::trace $text $log ccs_ceff]
            driver_check $case $timed $blocks $text $log [dict get $settings library] ccs_ceff $where 1
            set driver [dict get $case driver]
            set start [dict get $timed arrival [dict get $driver instance]/[dict get $driver input] $input_edge]
            foreach load [timed_loads $case] {
                set pin [dict get $load instance]/[dict get $load pin]
                dict set result $input_edge $pin [expr {([dict get $timed arrival $pin $pin_edge] - $start) * 1e-9}]
            }
        } on error {message} {
            error "$where: $message"
        }
    }
    return $result
}

# Settings of a bench run from the sign-off's environment
proc ::weft::bench::environment {name} {
    variable root
    foreach key {CORNER HEADER NETLIST RES CAP TEMP VDD DIR} {
        if {![info exists ::env(SIGNOFF_$key)] || $::env(SIGNOFF_$key) eq ""} {
            error "net $name: SIGNOFF_$key is not set, so the bench has no corner to run"
        }
    }
    set corner $::env(SIGNOFF_CORNER)
    return [dict create name $name corner $corner header $::env(SIGNOFF_HEADER) netlist_path $::env(SIGNOFF_NETLIST) \
        res $::env(SIGNOFF_RES) cap $::env(SIGNOFF_CAP) temp $::env(SIGNOFF_TEMP) vdd $::env(SIGNOFF_VDD) \
        folder $::env(SIGNOFF_DIR) extractions [file join $root build nets] \
        liberty [file join $root build liberty $corner weft__$corner.lib] \
        spef [file join $root build spef $corner glue.spef] reduced [file join $root build spef $corner] \
        verilog [file join $root nets glue.v] cells [file join $root build extracted]]
}

# Settings of the runs at a corner: the networks of its RC variant at its
# temperature, the Liberty group, the block's netlist and each cell's SPICE
# netlist, the driver's cell from the sign-off and the others extracted.
# Each net given must stand in the detailed SPEF, driven from its driver.
proc ::weft::bench::prepare {settings where driver nets} {
    variable root

    # Read the networks of the corner's variant
    set variant [variant [dict get $settings res] [dict get $settings cap]]
    set extraction [file join [dict get $settings extractions] $variant]
    if {![file readable [file join $extraction glue.res.ext]]} {
        error "$where: no extraction of variant $variant in $extraction (make nets)"
    }
    set networks [weft::net::networks $extraction glue [weft::net::glue_lefs $root] \
        $weft::net::glue_nets -drivers $weft::net::glue_drivers]
    set networks [weft::net::at_temperature $networks [dict get $settings temp] [weft::net::coefficients]]
    foreach key {liberty spef verilog} {
        if {![file readable [dict get $settings $key]]} {
            error "$where: cannot read the $key file [dict get $settings $key]"
        }
    }
    set library [weft::proof::library [dict get $settings liberty]]
    set netlist [read_netlist [dict get $settings verilog]]
    set instances [dict get $netlist instances]
    if {![dict exists $instances $driver]} {
        error "$where: the netlist [dict get $settings verilog] holds no driver $driver"
    }

    # Check each net in the detailed SPEF
    foreach net $nets {
        if {![dict exists $networks $net]} {
            error "$where: the extraction holds no network of $net"
        }
        set source [dict get $networks $net driver]
        try {
            weft::proof::read_spef [dict get $settings spef] $net [dict get $source instance]:[dict get $source pin]
        } on error {message} {
            error "$where: $message"
        }
    }

    # Take the driver's netlist from the sign-off
    set driver_cell [dict get $instances $driver cell]
    set netlists [dict create $driver_cell [dict get $settings netlist_path]]
    foreach cell [lsort -unique [lmap {key entry} $instances {dict get $entry cell}]] {
        if {$cell ne $driver_cell} {
            dict set netlists $cell [file join [dict get $settings cells] $cell.spice]
        }
    }
    return [dict merge $settings [dict create netlist $netlist networks $networks library $library \
        netlists $netlists variant $variant]]
}

# Every run of one net at one corner, its figures printed and its results
# written to nets.dict in the run folder
#
# Settings are those of environment; the driver's cell comes from
# netlist_path and the other cells from the extracted folder cells.
proc ::weft::bench::run {settings} {
    variable cases
    set name [dict get $settings name]
    if {![dict exists $cases $name]} {
        error "net $name is not a proof net ([join [dict keys $cases] {, }])"
    }
    set corner [dict get $settings corner]
    set folder [dict get $settings folder]
    file mkdir $folder
    foreach {key value} [list temp [dict get $settings temp] vdd [dict get $settings vdd]] {
        if {![string is double -strict $value]} {
            error "net $name at $corner: the $key '$value' is not a number"
        }
    }

    set run_settings [prepare $settings "net $name at $corner" [dict get $cases $name driver] [list $name]]
    set variant [dict get $run_settings variant]
    set library [dict get $run_settings library]
    set instances [dict get $run_settings netlist instances]

    # ngspice: reference, receiver playback and pi for each input edge
    set edge_cases {}
    set runs [dict create]
    foreach edge [dict get $cases $name edges] {
        set case [net_case [dict merge $run_settings [dict create edge $edge]]]
        lappend edge_cases $case
        puts "$name $corner: [dict get {rise rising fall falling} $edge] input, reference run"
        set reference [simulate $case reference $run_settings $folder]
        set receivers [receivers $case [dict get $settings liberty] $library $reference]
        puts "$name $corner: [dict get {rise rising fall falling} $edge] input, receiver playback"
        set playback [simulate $case playback $run_settings $folder $receivers]
        set pi [pi_model $case $library $instances $receivers]
        puts [format "%s %s: %s input, pi of C2 %.3f fF, R1 %.1f ohm, C1 %.3f fF" $name $corner \
            [dict get {rise rising fall falling} $edge] [expr {[dict get $pi c2] * 1e15}] [dict get $pi r1] [expr {[dict get $pi c1] * 1e15}]]
        set pi_run [simulate $case pi $run_settings $folder $pi]
        dict set runs $edge [dict create pin_edge [dict get $case pin_edge] reference $reference playback $playback \
            pi $pi_run receivers $receivers pi_model $pi]
    }

    # OpenSTA under both calculators, delays from the driver's input
    set sta_settings [dict merge $run_settings [dict create edges [dict get $cases $name edges]]]
    foreach calculator {ccs_ceff prima} {
        puts "$name $corner: OpenSTA $calculator"
        set timed [sta_run $edge_cases $sta_settings $calculator]
        set case [lindex $edge_cases 0]
        set input [dict get $case driver instance]/[dict get $case driver input]
        dict for {edge run} $runs {
            set start [dict get $timed arrival $input $edge]
            foreach load [timed_loads $case] {
                set pin [dict get $load instance]/[dict get $load pin]
                set pin_edge [dict get $run pin_edge]
                dict set runs $edge $calculator $pin [expr {([dict get $timed arrival $pin $pin_edge] - $start) * 1e-9}]
                dict set runs $edge ${calculator}_slew $pin [expr {[dict get $timed slew $pin $pin_edge] * 1e-9}]
            }
            if {$calculator eq "ccs_ceff"} {
                dict for {output stage} [dict get $timed stage] {
                    if {[dict exists $stage $edge]} {
                        set times [dict get $stage $edge]
                        dict set runs $edge ccs_ceff_stage $output \
                            [expr {([dict get $times output_time] - [dict get $times input_time]) * 1e-9}]
                    }
                }
            }
        }
    }

    # OpenSTA on the reduced model, where the net has one
    if {[dict get $cases $name reduced]} {
        puts "$name $corner: OpenSTA ccs_ceff on the reduced model"
        dict for {edge delays} [reduced_run $edge_cases $sta_settings] {
            dict set runs $edge reduced $delays
        }
    }

    # Figures, each item printed and the worst as the figure
    set names [net_figures $name]
    set figures [figures [dict map {edge run} $runs {
        dict filter $run key reference playback pi ccs_ceff prima ccs_ceff_stage reduced
    }] $names]
    foreach figure $names {
        foreach item [dict get $figures $figure items] {
            puts [item_line $name $figure $item]
        }
    }
    if {$name eq "bus_enable"} {
        puts "$name $corner: falling input, TE_B rising: the disabling edge leaves each Z floating and is held by the disable replay (tests/replay.tcl disable), not by this bench"
    }
    set commit [expr {[dict exists $settings commit] ? [dict get $settings commit] : ""}]
    set result [dict create net $name corner $corner variant $variant temp [dict get $settings temp] \
        commit $commit runs $runs figures $figures]
    set channel [open [file join $folder nets.dict] w]
    puts $channel $result
    close $channel
    foreach figure $names {
        set worst [dict get $figures $figure worst]
        puts [format "%s %s worst: %s input, %s %s" $name $figure [dict get $worst edge] [dict get $worst pin] [dict get $worst quantity]]
        puts [format "%s = %.4f" $figure [dict get $worst share]]
    }
    return $result
}

# Results of one net and corner from the nets.dict of a bench run, with
# the keys given present and the net and corner its own
proc ::weft::bench::read_result {path net corner keys} {
    set where "net $net at $corner"
    if {![file isfile $path] || ![file readable $path]} {
        error "$where: no nets bench result $path"
    }
    set channel [open $path]
    set held [read $channel]
    close $channel
    if {[catch {dict size $held}]} {
        error "$where: $path is not a readable dict"
    }
    foreach key [concat net corner $keys] {
        if {![dict exists $held $key]} {
            error "$where: $path holds no $key"
        }
    }
    if {[dict get $held net] ne $net || [dict get $held corner] ne $corner} {
        error "$where: $path holds net [dict get $held net] at [dict get $held corner]"
    }
    return $held
}

# Each glue net's pi against the load axes of its driver's CCS arcs
#
# ccs_ceff leaves CCS for the NLDM tables unless the pi's near capacitance
# C2 and the total load lie inside the axis. An enabled three-state
# driver's own capacitance counts in C2, as OpenSTA adds it, and each port
# carries the port load. Returns one item for each net, arc and output
# edge: net cell input pin edge c2 total first last (pF) inside (0 or 1),
# each at the worse of the net's two edges.
proc ::weft::bench::axes {library networks cells} {
    variable port_load
    if {[catch {dict size $networks} size] || $size == 0} {
        error "no network to hold against the load axes"
    }
    set items {}
    dict for {net network} $networks {
        set driver [dict get $network driver]
        if {![dict exists $cells [dict get $driver instance]]} {
            error "net $net: the cell of the driver [dict get $driver instance] is not known"
        }
        set cell [dict get $cells [dict get $driver instance]]
        set pin [dict get $driver pin]
        set output [weft::libread::group [weft::libread::group $library cell $cell] pin $pin]
        set c_z 0.0
        if {[weft::libread::has $output three_state]} {
            set c_z [expr {[weft::libread::attribute $output capacitance] * 1e-12}]
        }
        set related {}
        foreach timing [weft::libread::groups $output timing] {
            if {![weft::libread::has $timing timing_type] || [weft::libread::attribute $timing timing_type] ne "three_state_disable"} {
                lappend related {*}[split [weft::libread::attribute $timing related_pin]]
            }
        }
        if {[llength $related] == 0} {
            error "net $net: $cell $pin has no arc with current tables to hold its load against"
        }
        set models {}
        foreach edge {rise fall} {
            set pins [weft::net::load_pins $net $network $library $edge -cells $cells]
            foreach port [dict get $network ports] {
                dict set pins $port [expr {([dict exists $pins $port] ? [dict get $pins $port] : 0.0) + $port_load}]
            }
            set reduced [weft::net::reduce $net $network $pins -c_z $c_z]
            lappend models [list [expr {[dict get $reduced c2] * 1e12}] [expr {([dict get $reduced c2] + [dict get $reduced c1]) * 1e12}]]
        }
        set c2 [tcl::mathfunc::min {*}[lmap model $models {lindex $model 0}]]
        set total [tcl::mathfunc::max {*}[lmap model $models {lindex $model 1}]]
        foreach input [lsort -unique $related] {
            foreach edge {rise fall} {
                lassign [dict get [weft::sta::ccs_axes [list $library] $cell $input $pin $edge] load] first last
                lappend items [dict create net $net cell $cell input $input pin $pin edge $edge c2 $c2 total $total \
                    first $first last $last inside [expr {$c2 >= $first && $total <= $last}]]
            }
        }
    }
    return $items
}
