# Timed path of the glue block

namespace eval ::weft::path {
    # The path: its input port and edge, each cell's input and output in
    # order, and its output port. A rising sense_in makes bus_enable fall,
    # which enables bus_driver.
    variable path {
        input sense_in
        edge rise
        cells {
            sense_driver   {A Y}
            sense_repeater {A Y}
            enable_driver  {A Y}
            bus_driver     {TE_B Z}
            bus_load_1     {A Y}
        }
        output bus_out
    }

    # Data of the enabled buffer, one case each: Z falls with bus_data low
    # and rises with it high
    variable data_net bus_data
    variable data_levels {0 1}

    # Wait after the ramp before the first run, and its growth until every
    # point settles. The path takes 3.0 ns at GtKttTtVt, past a net's 3 ns.
    variable after 5e-9
    variable growth 2
    variable settle_tries 3

    # Longest time step. The nets bench's 0.2 ps serves a short net's
    # picoseconds; on the path at GtKttTtVt 1 ps moves no crossing by more
    # than 0.07 ps, and the run takes 6.3 s in place of 28.4 s.
    variable max_step 1e-12
}

# Level of each pin of an instance on a held net
proc ::weft::path::held_pins {pins levels} {
    set data [dict create]
    dict for {pin net} $pins {
        if {[dict exists $levels $net]} {
            dict set data $pin [dict get $levels $net]
        }
    }
    return $data
}

# Description of the path's runs for one set of held levels
#
# Settings are those of weft::bench::prepare. Every instance with a pin on
# a net between two cells of the path is simulated, with the full network
# of each net that it touches and the port load at each port. Returns the
# points of the path (PIN EDGE), its stages, the instance and network
# cards, the initial levels of the enabled three-state outputs and the
# node of each point.
proc ::weft::path::path_case {settings levels {path ""}} {
    if {$path eq ""} {
        set path $::weft::path::path
    }
    foreach key {input edge cells output} {
        if {![dict exists $path $key]} {
            error "the path names no $key"
        }
        set $key [dict get $path $key]
    }
    set instances [dict get $settings netlist instances]
    set ports [dict get $settings netlist ports]
    set networks [dict get $settings networks]
    set library [dict get $settings library]
    set netlists [dict get $settings netlists]
    set where "the path from $input to $output"
    if {![dict exists $ports $input] || [dict get $ports $input] ne "input"} {
        error "$where: the netlist has no input port $input"
    }
    if {![dict exists $ports $output] || [dict get $ports $output] ne "output"} {
        error "$where: the netlist has no output port $output"
    }
    if {[dict exists $levels $input]} {
        error "$where: the input $input is held at [dict get $levels $input]"
    }

    # Follow the edge from cell to cell
    set points {}
    set stages {}
    set net $input
    set pin_edge $edge
    foreach {instance arc} $cells {
        lassign $arc from to
        if {![dict exists $instances $instance]} {
            error "$where: the netlist holds no $instance"
        }
        set pins [dict get $instances $instance pins]
        foreach pin [list $from $to] {
            if {![dict exists $pins $pin]} {
                error "$where: $instance has no pin $pin"
            }
        }
        if {[dict get $pins $from] ne $net} {
            error "$where: $instance/$from is on [dict get $pins $from], not on $net"
        }
        set cell [dict get $instances $instance cell]
        lassign [weft::bench::output_edge $library $cell $from $pin_edge [held_pins $pins $levels]] out out_edge
        if {$out ne $to || $out_edge eq ""} {
            error "$where: a $pin_edge edge at $instance/$from makes no edge at $instance/$to"
        }
        lappend points [list $instance/$from $pin_edge] [list $instance/$to $out_edge]
        set net [dict get $pins $to]
        lappend stages [dict create instance $instance cell $cell from $from to $to input_edge $pin_edge \
            edge $out_edge net $net]
        set pin_edge $out_edge
    }
    set last $net
    if {![dict exists $networks $last] || $output ni [dict get $networks $last ports]} {
        error "$where: the last cell's net $last does not reach the port $output"
    }
    lappend points [list $output $pin_edge]

    # Instances on the nets between the cells
    set inner [lrange [lmap stage $stages {dict get $stage net}] 0 end-1]
    set simulated {}
    dict for {instance entry} $instances {
        foreach net [dict values [dict get $entry pins]] {
            if {$net in $inner && $instance ni $simulated} {
                lappend simulated $instance
            }
        }
    }

    # Nodes of every pin: the ramp, a rail or a node of its net's network
    set nodes [dict create]
    set names [dict create]
    set prefixes [dict create]
    set count 0
    foreach instance $simulated {
        dict for {pin net} [dict get $instances $instance pins] {
            if {$net eq $input} {
                dict set nodes $instance/$pin in
            } elseif {[dict exists $levels $net]} {
                dict set nodes $instance/$pin [expr {[dict get $levels $net] ? "vdd" : "0"}]
            } elseif {[dict exists $networks $net]} {
                if {![dict exists $names $net]} {
                    dict set prefixes $net p[incr count]
                    dict set names $net [weft::bench::node_names [dict get $prefixes $net] [dict get $networks $net]]
                }
                set network [dict get $networks $net]
                set node ""
                foreach entry [concat [list [dict get $network driver]] [dict get $network loads]] {
                    if {[dict get $entry instance] eq $instance && [dict get $entry pin] eq $pin} {
                        set node [dict get $entry node]
                    }
                }
                if {$node eq ""} {
                    error "$where: the network of $net holds no pin $instance/$pin"
                }
                dict set nodes $instance/$pin [dict get $names $net $node]
            } else {
                error "$where: pin $instance/$pin on net $net is neither on a network of the run nor held"
            }
        }
    }

    # Networks, each with the port load at its ports
    set network_cards {}
    set farads {}
    dict for {net net_names} $names {
        set network [dict get $networks $net]
        foreach entry [concat [list [dict get $network driver]] [dict get $network loads]] {
            if {[dict get $entry instance] ni $simulated} {
                error "$where: $net reaches [dict get $entry instance]/[dict get $entry pin], which is not simulated"
            }
        }
        set caps [dict create]
        foreach port [dict get $network ports] {
            dict set caps $port $weft::bench::port_load
            lappend farads $weft::bench::port_load
        }
        lappend network_cards {*}[weft::bench::network_cards [dict get $prefixes $net] $network $net_names $caps]
    }

    # Instance cards, and each output that the edge enables starting at
    # the rail opposite its data
    set instance_cards {}
    set initial [dict create]
    foreach instance $simulated {
        set cell [dict get $instances $instance cell]
        if {![dict exists $netlists $cell]} {
            error "$where: no netlist of cell $cell"
        }
        set pins [dict get $instances $instance pins]
        set card_nodes [dict create]
        dict for {pin net} $pins {
            dict set card_nodes $pin [dict get $nodes $instance/$pin]
        }
        lappend instance_cards [weft::proof::instance_card $instance $cell [dict get $netlists $cell] $card_nodes]
        dict for {pin net} $pins {
            set group [weft::libread::group [weft::libread::group $library cell $cell] pin $pin]
            if {![weft::libread::has $group three_state]} {
                continue
            }
            set enable [string trim [weft::libread::attribute $group three_state] "!"]
            if {[dict exists $levels [dict get $pins $enable]]} {
                continue
            }
            set function [weft::libread::attribute $group function]
            if {![dict exists $pins $function] || ![dict exists $levels [dict get $pins $function]]} {
                error "$where: the data input $function of $instance is not held"
            }
            dict set initial [dict get $nodes $instance/$pin] [expr {[dict get $levels [dict get $pins $function]] ? 0 : 1}]
        }
    }

    # Node of each point
    set point_nodes [dict create]
    foreach point [lrange $points 0 end-1] {
        dict set point_nodes [lindex $point 0] [dict get $nodes [lindex $point 0]]
    }
    dict set point_nodes $output [dict get $names $last $output]

    return [dict create input $input edge $edge output $output points $points stages $stages simulated $simulated \
        instance_cards $instance_cards network_cards $network_cards farads $farads \
        networks [lmap net [dict keys $names] {dict get $networks $net}] initial $initial nodes $point_nodes \
        levels $levels cells [lsort -unique [lmap instance $simulated {dict get $instances $instance cell}]]]
}

# Deck of the path's run
proc ::weft::path::deck {case settings stop} {
    set vdd [dict get $settings vdd]
    set netlists [dict get $settings netlists]
    set edge [dict get $case edge]
    lassign [expr {$edge eq "rise" ? [list 0 $vdd] : [list $vdd 0]}] low high

    # Include each cell's netlist once
    set includes {}
    foreach cell [dict get $case cells] {
        set path [file normalize [dict get $netlists $cell]]
        if {![file readable $path]} {
            error "cannot read the netlist $path of cell $cell"
        }
        set line ".include $path"
        if {$line ni $includes} {
            lappend includes $line
        }
    }
    set initial {}
    dict for {node rail} [dict get $case initial] {
        lappend initial [format ".ic v(%s)=%.10g" $node [expr {$rail * $vdd}]]
    }
    lassign [weft::bench::rc_totals [dict get $case networks] [dict get $case farads]] ohms capacitance
    weft::ngspice::bound $weft::bench::t0 $stop $weft::bench::slew [weft::ngspice::rc_time $capacitance $ohms]

    # Measure the input and every point of the path
    set measures [list [format ".meas tran t_in when v(in)=%.10g %s=1" [expr {0.5 * $vdd}] $edge]]
    set count 0
    foreach point [dict get $case points] {
        lassign $point pin point_edge
        lappend measures {*}[weft::bench::crossing_cards q[incr count] [dict get $case nodes $pin] $point_edge $vdd $stop]
    }

    set levels [join [lmap {net level} [dict get $case levels] {expr {"$net $level"}}] ", "]
    set lines [list "* weft timed path: [dict get $case input] to [dict get $case output] at [dict get $settings corner], $levels" \
        ".include [file normalize [dict get $settings header]]" \
        [format ".param t0=%.10g slew=%.10g" $weft::bench::t0 $weft::bench::slew] $weft::bench::options {*}$includes "" \
        "v_vdd vdd 0 [format %.10g $vdd]" \
        [format "v_in in 0 pwl(0 %s {t0} %s {t0+slew/0.6} %s)" $low $low $high] "" \
        {*}[dict get $case instance_cards] "" {*}[dict get $case network_cards] "" {*}$initial "" \
        [format ".tran %.6g %.10g 0 %.6g" [expr {$stop / 4000}] $stop [expr {min($stop / 2000, $::weft::path::max_step)}]] \
        {*}$measures ".end"]
    return [join $lines \n]
}

# Reference run of the path, stretched until every point settles
#
# Returns each point's delay from the input's 50 % crossing and its 20 to
# 80 % transition, in s: {PIN {delay T transition T} ...}.
proc ::weft::path::simulate {case settings folder name} {
    variable after
    variable growth
    variable settle_tries
    set vdd [dict get $settings vdd]
    set where "the path at [dict get $settings corner], $name"
    set points [dict get $case points]
    set finals [dict create]
    set count 0
    foreach point $points {
        dict set finals q[incr count] [expr {[lindex $point 1] eq "rise" ? $vdd : 0.0}]
    }
    try {
        set measured [weft::bench::settled_run $folder $name [list ::weft::path::deck $case $settings] \
            $finals $vdd $after $growth $settle_tries]
    } on error {message} {
        error "$where: $message"
    }

    set t_in [dict get $measured t_in]
    set result [dict create]
    set count 0
    foreach point $points {
        incr count
        dict set result [lindex $point 0] [dict create edge [lindex $point 1] \
            delay [expr {[dict get $measured t_q$count] - $t_in}] \
            transition [expr {abs([dict get $measured t_q${count}_high] - [dict get $measured t_q${count}_low])}]]
    }
    return $result
}

# Pins that a stage's output drives: the input pins of its net and its ports
proc ::weft::path::driven {network} {
    set pins {}
    foreach load [dict get $network loads] {
        if {[dict get $load direction] ne "output"} {
            lappend pins [dict get $load instance]/[dict get $load pin]
        }
    }
    return [concat $pins [dict get $network ports]]
}

# Arrival and slew of each point of a case from OpenSTA's results, in ns,
# after checking that the path takes every point on its edge and in order
proc ::weft::path::timed_points {case result where} {
    set timed [dict create]
    set order {}
    foreach point [dict get $result points] {
        lassign $point pin edge arrival slew
        if {[dict exists $timed $pin]} {
            error "$where: the path passes $pin twice"
        }
        dict set timed $pin [dict create edge $edge arrival $arrival slew $slew]
        lappend order $pin
    }
    set previous -1
    foreach point [dict get $case points] {
        lassign $point pin edge
        if {![dict exists $timed $pin]} {
            error "$where: the path names no point $pin"
        }
        if {[dict get $timed $pin edge] ne $edge} {
            error "$where: the path takes the [dict get $timed $pin edge] edge at $pin, not the $edge edge"
        }
        set index [lsearch -exact $order $pin]
        if {$index <= $previous} {
            error "$where: the path reaches $pin out of order"
        }
        set previous $index
    }
    return $timed
}

# Item of the path figure: OpenSTA's arrival at the output port from the
# first cell's input against the reference run's delay, in s, under the
# input edge and with the case's label beside the port
proc ::weft::path::item {case reference timed label} {
    set first [lindex [dict get $case points] 0 0]
    lassign [lindex [dict get $case points] end] output edge
    foreach pin [list $first $output] {
        if {![dict exists $timed $pin arrival]} {
            error "$label: OpenSTA gives no arrival at $pin"
        }
    }
    if {![dict exists $reference $output delay]} {
        error "$label: the reference run gives no delay at $output"
    }
    set base [dict get $reference $output delay]
    set value [expr {([dict get $timed $output arrival] - [dict get $timed $first arrival]) * 1e-9}]
    return [dict create edge [dict get $case edge] pin "$output ($label)" output_edge $edge quantity delay case $label \
        reference $base value $value share [weft::bench::share $value $base path_delay]]
}

# OpenSTA run of the path under ccs_ceff
#
# Returns the arrival and slew of each point in ns ({PIN {edge E arrival
# A slew S} ...}) and the evidence of each stage, after checking that the
# path takes every point on its edge, that each cell's arc was timed on
# its current tables and that its input slew and load lie inside their
# axes.
proc ::weft::path::sta_run {case settings folder name} {
    set root $weft::bench::root
    set where "the path at [dict get $settings corner], OpenSTA ccs_ceff, $name"
    set log [file join $folder sta_$name.log]
    set networks [dict get $settings networks]
    set library [dict get $settings library]
    try {
        if {[auto_execok sta] eq ""} {
            error "sta is not on PATH"
        }

        # Settings of the run
        set constants {}
        dict for {net level} [dict get $case levels] {
            lappend constants $net $level
        }
        set loads {}
        dict for {port direction} [dict get $settings netlist ports] {
            if {$direction eq "output"} {
                lappend loads $port [format %.6g [expr {$weft::bench::port_load * 1e12}]]
            }
        }
        set through {}
        foreach point [lrange [dict get $case points] 0 end-1] {
            lappend through {*}$point
        }
        set arcs {}
        set watched {}
        foreach stage [dict get $case stages] {
            set instance [dict get $stage instance]
            lappend arcs $instance/[dict get $stage from] $instance/[dict get $stage to]
            foreach pin [driven [dict get $networks [dict get $stage net]]] {
                if {$pin ni $watched} {
                    lappend watched $pin
                }
            }
        }
        set environment [list WEFT_LIBERTY [file normalize [dict get $settings liberty]] \
            WEFT_VERILOG [file normalize [dict get $settings verilog]] WEFT_TOP glue \
            WEFT_SPEF [file normalize [dict get $settings spef]] WEFT_CALCULATOR ccs_ceff \
            WEFT_SLEW [format %.6g [expr {$weft::bench::slew * 1e9}]] \
            WEFT_INPUT [dict get $case input] WEFT_INPUT_EDGE [dict get $case edge] \
            WEFT_OUTPUT [dict get $case output] WEFT_OUTPUT_EDGE [lindex [dict get $case points] end 1] \
            WEFT_THROUGH $through WEFT_ARCS $arcs WEFT_WATCH $watched WEFT_LOADS $loads WEFT_CASES $constants]
        set text [weft::sta::run_script [file join $root sta bench_path.tcl] $log $environment]
        set result [weft::sta::results $text $log]
        set blocks [weft::sta::trace $text $log ccs_ceff]

        set timed [timed_points $case $result $log]

        # Each cell's arc on its current tables and inside its axes
        set evidence [dict create]
        foreach stage [dict get $case stages] {
            set instance [dict get $stage instance]
            set from $instance/[dict get $stage from]
            set to $instance/[dict get $stage to]
            set edge [dict get $stage edge]
            set pins [driven [dict get $networks [dict get $stage net]]]
            set timing [dict create delay [expr {[dict get $timed $to arrival] - [dict get $timed $from arrival]}] \
                slew [dict get $timed $to slew] \
                loads [dict map {pin entry} [dict filter [dict get $result slew] key {*}$pins] {dict get $entry $edge}]]
            dict set evidence $to [weft::bench::evidence $blocks ccs_ceff [dict get $stage cell] $edge $to $pins $timing \
                "$where, the arc $from to $to"]
            weft::bench::arc_axes $text $log $library [dict get $stage cell] $to [dict get $stage from] [dict get $stage to] \
                $edge [dict get $stage input_edge]
        }
    } on error {message} {
        error "$where: $message"
    }
    return [dict create points $timed evidence $evidence]
}

# Every run of the path at one corner, its figure printed and its results
# written to nets.dict in the run folder, as the nets bench writes its own
proc ::weft::path::run {settings} {
    variable path
    variable data_net
    variable data_levels
    set corner [dict get $settings corner]
    set folder [dict get $settings folder]
    file mkdir $folder
    set where "the path at $corner"
    foreach {key value} [list temp [dict get $settings temp] vdd [dict get $settings vdd]] {
        if {![string is double -strict $value]} {
            error "$where: the $key '$value' is not a number"
        }
    }

    # Read the corner's networks, and check each net of the path in the SPEF
    set cells [dict get $path cells]
    set output [dict get $path output]
    set nets {}
    set netlist [weft::bench::read_netlist [dict get $settings verilog]]
    foreach {instance arc} $cells {
        if {![dict exists $netlist instances $instance pins [lindex $arc 1]]} {
            error "$where: the netlist holds no pin $instance/[lindex $arc 1]"
        }
        lappend nets [dict get $netlist instances $instance pins [lindex $arc 1]]
    }
    set run_settings [weft::bench::prepare $settings $where [lindex $cells 0] $nets]

    # Reference and OpenSTA for each level of the enabled buffer's data
    set items {}
    set runs [dict create]
    foreach level $data_levels {
        set name ${data_net}_$level
        set case [path_case $run_settings [dict merge $weft::bench::levels [dict create $data_net $level]]]
        set output_edge [lindex [dict get $case points] end 1]
        puts "path $corner: $data_net $level, $output $output_edge, reference run of [llength [dict get $case simulated]] cells"
        set reference [simulate $case $run_settings $folder reference_$name]
        puts "path $corner: $data_net $level, OpenSTA ccs_ceff"
        set timed [sta_run $case $run_settings $folder $name]

        # Compare every point, from the first cell's input
        set first [lindex [dict get $case points] 0 0]
        set start [dict get $timed points $first arrival]
        foreach point [dict get $case points] {
            set pin [lindex $point 0]
            set base [dict get $reference $pin delay]
            set value [expr {([dict get $timed points $pin arrival] - $start) * 1e-9}]
            puts [format "path %s: %s %s, %s %s: reference %.2f ps, OpenSTA %.2f ps, transition %.2f ps and %.2f ps" \
                $corner $data_net $level $pin [lindex $point 1] [expr {$base * 1e12}] [expr {$value * 1e12}] \
                [expr {[dict get $reference $pin transition] * 1e12}] [expr {[dict get $timed points $pin slew] * 1e3}]]
        }
        set item [item $case $reference [dict get $timed points] "$data_net $level"]
        lappend items $item
        dict set runs $name [dict create case_levels [dict get $case levels] points [dict get $case points] \
            reference $reference sta $timed item $item]
    }

    # Figure, each item printed and the worst as the figure
    foreach item $items {
        dict with item {}
        puts [format "path path_delay, %s input, %s %s %s: reference %.2f ps, %.2f ps (%+.2f %%), %.3f of the allowance" \
            $edge $pin $output_edge $quantity [expr {$reference * 1e12}] [expr {$value * 1e12}] \
            [expr {100.0 * ($value - $reference) / $reference}] $share]
    }
    set worst [weft::bench::worst $items path_delay]
    set commit [expr {[dict exists $settings commit] ? [dict get $settings commit] : ""}]
    set result [dict create net path corner $corner variant [dict get $run_settings variant] temp [dict get $settings temp] \
        commit $commit runs $runs figures [dict create path_delay [dict create items $items worst $worst]]]
    set channel [open [file join $folder nets.dict] w]
    puts $channel $result
    close $channel
    puts [format "path path_delay worst: %s %s" [dict get $worst pin] [dict get $worst output_edge]]
    puts [format "delay = %.4f" [dict get $worst share]]
    return $result
}

# Nets of the path that the nets bench times, in order, up to the first it
# does not: each with its driver's input, the next cell's input on it and
# the edge at the driver's input
proc ::weft::path::bench_nets {case} {
    set nets {}
    set stages [dict get $case stages]
    foreach stage [lrange $stages 0 end-1] next [lrange $stages 1 end] {
        set net [dict get $stage net]
        set instance [dict get $stage instance]
        if {![dict exists $weft::bench::cases $net]
                || [dict get $weft::bench::cases $net driver] ne $instance
                || [dict get $weft::bench::cases $net input] ne [dict get $stage from]
                || [dict get $stage input_edge] ni [dict get $weft::bench::cases $net edges]} {
            break
        }
        lappend nets [dict create net $net input $instance/[dict get $stage from] edge [dict get $stage input_edge] \
            load [dict get $next instance]/[dict get $next from]]
    }
    if {[llength $nets] == 0} {
        error "the path's first net is not one that the nets bench times"
    }
    return $nets
}

# Path arrival against the sum of the nets bench's delays along it
#
# The nets bench times each net from a ramp at its driver's input, so each
# net is timed again in its own OpenSTA session with the slew that the path
# gives that input. Their input-to-load delays must add up to the path's
# arrival at the last of their loads within the limit. Settings are those
# of weft::bench::prepare, the path's result that of run. Returns the
# arrival, the sum and each net's delay in ns.
proc ::weft::path::sum_check {settings result {limit 0.01}} {
    set corner [dict get $settings corner]
    set where "the path at $corner"
    set levels [dict merge $weft::bench::levels [dict get $result runs [lindex [dict keys [dict get $result runs]] 0] case_levels]]
    set case [path_case $settings $levels]
    set run [dict get $result runs [lindex [dict keys [dict get $result runs]] 0]]
    set points [dict get $run sta points]
    set delays [dict create]
    set total 0.0
    foreach entry [bench_nets $case] {
        dict with entry {}
        if {![dict exists $points $input slew] || ![dict exists $points $load arrival]} {
            error "$where: the path's result holds no slew at $input or no arrival at $load"
        }
        set net_settings [dict merge $settings [dict create name $net edge $edge slew [expr {[dict get $points $input slew] * 1e-9}] \
            folder [file join [dict get $settings folder] $net]]]
        file mkdir [dict get $net_settings folder]
        set net_case [weft::bench::net_case $net_settings]
        set timed [weft::bench::sta_run [list $net_case] $net_settings ccs_ceff]
        set pin_edge [dict get $net_case pin_edge]
        if {[dict get $points $load edge] ne $pin_edge} {
            error "$where: the path takes the [dict get $points $load edge] edge at $load, where $net makes the $pin_edge edge"
        }
        set delay [expr {[dict get $timed arrival $load $pin_edge] - [dict get $timed arrival $input $edge]}]
        dict set delays $net $delay
        set total [expr {$total + $delay}]
        set last $load
    }
    set first [lindex [dict get $case points] 0 0]
    set arrival [expr {[dict get $points $last arrival] - [dict get $points $first arrival]}]
    set numbers [dict create arrival $arrival sum $total load $last delays $delays]
    if {![agree $total $arrival $limit]} {
        return -code error -errorcode [list WEFT PATH $numbers] [format \
            "%s: the path reaches %s at %.4f ns, and the nets bench's delays along it add up to %.4f ns (%+.3f %%, past %.3g %%)" \
            $where $last $arrival $total [expr {100.0 * ($total - $arrival) / $arrival}] [expr {100.0 * $limit}]]
    }
    return $numbers
}

# Whether a value lies within a share of a positive reference
proc ::weft::path::agree {value reference limit} {
    foreach {name number} [list value $value reference $reference limit $limit] {
        if {![string is double -strict $number] || [regexp -nocase {nan|inf} $number]} {
            error "the $name '$number' is not a number"
        }
    }
    if {!($reference > 0)} {
        error "the reference $reference is not a positive delay"
    }
    return [expr {abs($value - $reference) <= $limit * $reference}]
}
