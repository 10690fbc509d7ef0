# Routed net networks from Magic's extraction

namespace eval ::net_test {
    variable folder [file join $::root build unit net]
    variable cases [file join $::root tests cases nets_extract]
    variable inverter [file join $::root cells weft_inv_1 weft_inv_1.lef]
    variable lefs [lmap cell {weft_inv_1 weft_inv_2 weft_inv_4} {file join $::root cells $cell $cell.lef}]
    variable copies 0
    variable kit_runs {}
}
file delete -force $::net_test::folder
file mkdir $::net_test::folder

# Copy of a case's extraction and network file with changes, as TOP.ext
# and TOP.res.ext in the scratch folder
proc ::net_test::case_copy {case top network network_map extraction_map} {
    variable folder
    variable cases
    variable copies
    set target [file join $folder $case[incr copies]]
    file mkdir $target
    foreach {source name map} [list $network $top.res.ext $network_map $top.ext $top.ext $extraction_map] {
        set channel [open [file join $cases $case $source]]
        set text [read $channel]
        close $channel
        set changed [string map $map $text]
        if {$map ne {} && $changed eq $text} {
            error "the change [lindex $map 0] matches nothing in $source"
        }
        set channel [open [file join $target $name] w]
        puts -nonewline $channel $changed
        close $channel
    }
    return $target
}

# Copy of the ladder case with changes to its files, in the scratch folder
proc ::net_test::ladder_copy {{network_map {}} {extraction_map {}}} {
    return [case_copy ladder ladder ladder.res.ext $network_map $extraction_map]
}

# Network of net wire in a ladder folder
proc ::net_test::ladder {{target ""} args} {
    variable cases
    variable inverter
    if {$target eq ""} {
        set target [file join $cases ladder]
    }
    return [dict get [weft::net::networks $target ladder [list $inverter] wire {*}$args] wire]
}

# Resistance and layers along the path between two nodes of a tree network
proc ::net_test::path {network from to} {
    set links {}
    foreach resistor [dict get $network resistors] {
        lassign $resistor first second ohms layer
        dict lappend links $first [list $second $ohms $layer]
        dict lappend links $second [list $first $ohms $layer]
    }
    set stack [list [list $from 0.0 {} [list $from]]]
    while {[llength $stack] > 0} {
        lassign [lindex $stack end] node ohms layers seen
        set stack [lrange $stack 0 end-1]
        if {$node eq $to} {
            return [list $ohms $layers]
        }
        foreach link [dict get $links $node] {
            lassign $link next step layer
            if {$next ni $seen} {
                lappend stack [list $next [expr {$ohms + $step}] [linsert $layers end $layer] [linsert $seen end $next]]
            }
        }
    }
    error "no path from $from to $to"
}

# Capacitance of a network to ground or to one other net, in farads
proc ::net_test::capacitance {network {other ""} {node ""}} {
    set total 0.0
    foreach capacitor [dict get $network capacitors] {
        lassign $capacitor at to farads
        if {$to eq $other && ($node eq "" || $at eq $node)} {
            set total [expr {$total + $farads}]
        }
    }
    return $total
}

# Whether two numbers agree to a relative tolerance
proc ::net_test::near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance * abs($expected)}]
}

# Kit met1 wire resistance in ngspice at -40, 30 and 125 degrees, run once
# The deck takes the model section Ktt as a cell deck does and runs the kit's
# own model card, whose tref ngspice ignores.
proc ::net_test::kit_wire {width length} {
    variable folder
    variable kit_runs
    set key [list $width $length]
    if {![dict exists $kit_runs $key]} {
        dict set kit_runs $key [weft::net::kit_wire [file join $folder kit_wire] sky130_fd_pr__res_generic_m1 \
            $width $length {-40 30 125}]
    }
    return [dict get $kit_runs $key]
}

# Met1 wire of the try layout: the resistors between its two via labels
proc ::net_test::try_wire {} {
    variable cases
    variable lefs
    set network [dict get [weft::net::networks [file join $cases try_typical] net_try $lefs sense] sense]
    lassign [path $network m1_28@ m1_34@] ohms layers
    if {[lsort -unique $layers] ne "m1"} {
        error "the try wire holds layers $layers"
    }
    set nodes [dict get $network nodes]
    set length [expr {[dict get $nodes m1_34@ x] - [dict get $nodes m1_28@ x]}]
    return [list $network $ohms $length]
}

tcltest::test net-1 {ladder: the driver and load pins come from the LEF directions, and the nodes on the pins join them} -body {
    puts "net: ladder pins"
    set network [net_test::ladder]
    list [dict get $network driver] [dict get $network loads] [lsort [dict keys [dict get $network nodes]]]
} -result {{instance u_drv cell weft_inv_1 pin Y node u_drv/Y direction output} {{instance u_load cell weft_inv_1 pin A node u_load/A direction input}} {m1_2@ m1_5@ u_drv/Y u_load/A wire wire.n0 wire.split1.1 wire.split2.1 wire.split3.1 wire.split3.2}}

tcltest::test net-2 {ladder: driver to load is 10 + 3 x 200 + 10 ohms through two contacts, the pin shapes left out, the wires of 99.1, 100 and 100.5 um in 2, 2 and 3 segments} -body {
    puts "net: ladder resistance"
    set network [net_test::ladder]
    lassign [net_test::path $network u_drv/Y u_load/A] ohms layers
    list [format %.6f $ohms] $layers [llength [dict get $network resistors]]
} -result {620.000000 {mcon m1 m1 m1 m1 m1 m1 m1 mcon} 9}

tcltest::test net-3 {ladder: 31 fF to ground and 3 fF to net other, shared 1:2:2:1 over the wire nodes, and wire.n0's part after the split} -body {
    puts "net: ladder capacitance"
    set results {}
    foreach segment {0 50} {
        set network [net_test::ladder "" -segment $segment]
        set ground [net_test::capacitance $network]
        set other [net_test::capacitance $network other]
        set middle [net_test::capacitance $network "" wire.n0]
        set middle_other [net_test::capacitance $network other wire.n0]
        set pin [expr {[net_test::capacitance $network "" u_drv/Y] + [net_test::capacitance $network "" u_load/A]}]
        lappend results $segment [format %.6f [expr {$ground * 1e15}]] [format %.6f [expr {$other * 1e15}]] \
            [format %.6f [expr {($ground + $other) * 1e15}]] [format %.6f [expr {$middle * 1e15}]] \
            [format %.6f [expr {$middle_other * 1e15}]] $pin
    }
    set results
} -result {0 31.000000 3.000000 34.000000 10.333333 1.000000 0.0 50 31.000000 3.000000 34.000000 5.184595 0.501735 0.0}

tcltest::test net-4 {ladder: a node one unit beyond the load pin's edge joins the pin, two units beyond it stays with its 5 ohm} -body {
    puts "net: pin edge"
    set results {}
    foreach x {60129 60130} {
        set network [net_test::ladder [net_test::ladder_copy [list {"li_6@" 0 0 60095 206} "\"li_6@\" 0 0 $x 206"]]]
        lassign [net_test::path $network u_drv/Y u_load/A] ohms layers
        lappend results $x [format %.3f $ohms] $layers
    }
    set results
} -result {60129 620.000 {mcon m1 m1 m1 m1 m1 m1 m1 mcon} 60130 625.000 {mcon m1 m1 m1 m1 m1 m1 m1 mcon li}}

tcltest::test net-5 {a net whose driver pin has no node in the network fails with the net named} -body {
    puts "net: missing driver"
    net_test::ladder [net_test::ladder_copy {{rnode "u_drv/Y" 0 -1 164 72 0} {} {resist "u_drv/Y" "li_1@" 40} {}}]
} -returnCodes error -match glob -result {net wire: driver u_drv/Y is missing from the network}

tcltest::test net-6 {a net whose load pin has no node in the network fails with the net named} -body {
    puts "net: missing load pin"
    net_test::ladder [net_test::ladder_copy {{rnode "u_load/A" 0 0 60062 199 0} {} {resist "li_6@" "u_load/A" 5} {}}]
} -returnCodes error -match glob -result {net wire: load pin u_load/A is missing from the network}

tcltest::test net-7 {a network line that cannot be read fails with the net named} -body {
    puts "net: garbled line"
    net_test::ladder [net_test::ladder_copy {{resist "wire.n0" "wire" 200} {resist "wire.n0" "wire" 2OO}}]
} -returnCodes error -match glob -result {net wire: *ladder.res.ext line 13 cannot be read: resist "wire.n0" "wire" 2OO}

tcltest::test net-8 {a resistor whose layer can't be found fails with the net named} -body {
    puts "net: resistor of unknown layer"
    # The wire's last node is labelled li, with no contact to m1 beside it
    net_test::ladder [net_test::ladder_copy {m1_5@ li_5@}]
} -returnCodes error -match glob -result {net wire: the layer of the resistor between * can't be found*}

tcltest::test net-9 {a net with two outputs needs its driver named, and takes the named one} -body {
    puts "net: two outputs"
    set target [net_test::ladder_copy \
        [list {resist "li_6@" "u_load/A" 5} "resist \"li_6@\" \"u_load/A\" 5\nresist \"m1_5@\" \"u_load/Y\" 10"\
            {rnode "u_load/A" 0 0 60062 199 0} "rnode \"u_load/A\" 0 0 60062 199 0\nrnode \"u_load/Y\" 0 0 60164 200 0"] \
        [list {merge "u_drv/Y" "wire"} "merge \"u_drv/Y\" \"wire\"\nmerge \"u_load/Y\" \"wire\""]]
    set failure [catch {net_test::ladder $target} message]
    set network [net_test::ladder $target -drivers {wire u_load/Y}]
    list $failure $message [dict get $network driver node] [lsort [lmap pin [dict get $network loads] {dict get $pin node}]]
} -result {1 {net wire has 2 output pins (u_drv/Y, u_load/Y), name the driving one with -drivers} u_load/Y {u_drv/Y u_load/A}}

tcltest::test net-10 {temperature: a 100 ohm met1 segment and a 10 ohm contact against the hand formula at 125 and -40 C} -body {
    puts "net: temperature scaling"
    set coefficients [weft::net::coefficients [file join $net_test::cases models.spice]]
    set network [dict create wire [net_test::ladder]]
    set results {}
    foreach temperature {125 GtKssTlVl} celsius {125 -40} {
        set resistors [dict get [weft::net::at_temperature $network $temperature $coefficients] wire resistors]
        lassign [lsearch -index 3 -inline $resistors m1] -> -> metal
        lassign [lsearch -index 3 -inline $resistors mcon] -> -> contact
        # met1: tc1 3e-3, tc2 1e-5 from 30 C; contact: tc1 1e-3, tc2 -5e-6 from 25 C
        set metal_hand [expr {100 * (1 + 3e-3 * ($celsius - 30) + 1e-5 * ($celsius - 30) ** 2)}]
        set contact_hand [expr {10 * (1 + 1e-3 * ($celsius - 25) - 5e-6 * ($celsius - 25) ** 2)}]
        lappend results $celsius [format %.4f $metal] [net_test::near $metal $metal_hand 1e-12] \
            [format %.5f $contact] [net_test::near $contact $contact_hand 1e-12]
    }
    set results
} -result {125 137.5250 1 10.50000 1 -40 83.9000 1 9.13875 1}

tcltest::test net-11 {temperature: a model file without one layer's model fails with the layer named} -body {
    puts "net: model file without via1"
    set channel [open [file join $net_test::cases models.spice]]
    set text [read $channel]
    close $channel
    set path [file join $net_test::folder no_via1.spice]
    set channel [open $path w]
    puts $channel [regsub -line {^\.model mrcvia .*$} $text {}]
    close $channel
    weft::net::coefficients $path
} -returnCodes error -match glob -result {*has no resistor model mrcvia for layer via1}

tcltest::test net-12 {temperature: a coefficient that no .param sets fails with the layer named} -body {
    puts "net: model file with an unset coefficient"
    set channel [open [file join $net_test::cases models.spice]]
    set text [read $channel]
    close $channel
    set path [file join $net_test::folder unset.spice]
    set channel [open $path w]
    puts $channel [string map {"tc2 = {tc2_m1}" "tc2 = {tc2_m9}"} $text]
    close $channel
    weft::net::coefficients $path
} -returnCodes error -match glob -result {*model sky130_fd_pr__res_generic_m1 of layer m1 takes tc2 from tc2_m9, which no .param sets}

tcltest::test net-13 {temperature: a resistor of a layer without coefficients fails with the net and layer named} -body {
    puts "net: layer without coefficients"
    set coefficients [weft::net::coefficients [file join $net_test::cases models.spice]]
    dict unset coefficients m1
    weft::net::at_temperature [dict create wire [net_test::ladder]] 125 $coefficients
} -returnCodes error -match glob -result {net wire: no temperature coefficients for layer m1 of the resistor between *}

tcltest::test net-14 {try layout: Magic's typical network has its pins, three mcon and five via1, and 125 mohm/sq on the 0.14 um met1 wire within 0.1 %, its pad ends being wider} -body {
    puts "net: try layout network"
    lassign [net_test::try_wire] network ohms length
    set counts {}
    foreach resistor [dict get $network resistors] {
        dict incr counts [lindex $resistor 3]
    }
    list [dict get $network driver node] [lsort [lmap pin [dict get $network loads] {dict get $pin node}]] \
        [dict get $counts mcon] [dict get $counts via1] [format %.3f $length] \
        [net_test::near $ohms [expr {0.125 * $length / 0.14}] 1e-3]
} -result {u_drv/Y {u_load1/A u_load2/A} 3 5 100.255 1}

tcltest::test net-15 {try layout: the met1 wire scaled to 125 and -40 C against the kit's met1 model in ngspice, within 1 %} -body {
    puts "net: met1 wire against the kit model"
    lassign [net_test::try_wire] network ohms length
    set coefficients [weft::net::coefficients]
    set kit [net_test::kit_wire 0.14 $length]
    set results {}
    foreach celsius {125 -40} {
        set scaled [expr {$ohms * [weft::net::temperature_factor $coefficients m1 $celsius]}]
        set reference [dict get $kit $celsius]
        puts "net: $celsius C: extraction $scaled ohm, kit model $reference ohm"
        lappend results $celsius [net_test::near $scaled $reference 0.01]
    }
    set results
} -result {125 1 -40 1}

tcltest::test net-16 {try layout: the same wire relative to 30 C, where both hold their nominal values, within 1 %} -body {
    puts "net: met1 wire temperature ratio against the kit model"
    lassign [net_test::try_wire] network ohms length
    set coefficients [weft::net::coefficients]
    set kit [net_test::kit_wire 0.14 $length]
    set results {}
    foreach celsius {125 -40} {
        set ratio [weft::net::temperature_factor $coefficients m1 $celsius]
        set reference [expr {[dict get $kit $celsius] / [dict get $kit 30]}]
        puts "net: $celsius C: extraction ratio $ratio, kit model ratio $reference"
        lappend results $celsius [net_test::near $ratio $reference 0.01]
    }
    set results
} -result {125 1 -40 1}

tcltest::test net-17 {a junction beside a contact, with two li neighbours and one m1, takes li in both line orders} -body {
    puts "net: junction beside a contact"
    set via {resist "m1_5@" "wire.n5" 10}
    set wires "resist \"wire.n5\" \"li_6@\" 1\nresist \"wire.n5\" \"li_8@\" 1"
    set results {}
    foreach lines [list "$via\n$wires" "$wires\n$via"] {
        set network [net_test::ladder [net_test::ladder_copy [list {resist "m1_5@" "li_6@" 10} $lines \
            {rnode "li_6@" 0 0 60095 206 0} "rnode \"li_6@\" 0 0 60095 206 0\nrnode \"wire.n5\" 0 0 60095 150 0\nrnode \"li_8@\" 0 0 60060 150 0"]]]
        lassign [net_test::path $network u_drv/Y u_load/A] ohms layers
        lappend results [format %.3f $ohms] $layers [dict get $network nodes wire.n5 layer]
    }
    set results
} -result {621.000 {mcon m1 m1 m1 m1 m1 m1 m1 mcon li} li 621.000 {mcon m1 m1 m1 m1 m1 m1 m1 mcon li} li}

tcltest::test net-18 {an extraction line that cannot be read fails with the line, which names the net} -body {
    puts "net: garbled extraction line"
    net_test::ladder [net_test::ladder_copy {} {{cap "wire" "other" 2000} {cap "wire" "other" 2e-15F}}]
} -returnCodes error -match glob -result {*ladder.ext line 14: '2e-15F' is not a number: cap "wire" "other" 2e-15F}

tcltest::test net-19 {totals give the ladder's 620 ohm and 34 fF, coupling included, and a net with no element fails} -body {
    puts "  totals of the ladder"
    set network [net_test::ladder]
    set totals [dict get [weft::net::totals [dict create wire $network]] wire]
    set empty [dict replace $network resistors {} capacitors {}]
    list [format %.3f [dict get $totals resistance]] [format %.3f [expr {[dict get $totals capacitance] * 1e15}]] \
        [dict get $totals loads] [catch {weft::net::totals [dict create wire $empty]} message] $message
} -result {620.000 34.000 1 1 {net wire has neither a resistor nor a capacitor}}

# Longest wire of a layer
proc ::net_test::two_wires {first second} {
    dict create nodes {a {x 0 y 0 layer m1} b {x 100 y 0.2 layer m1} c {x 100 y 30 layer m1}} \
        resistors [list $first $second {a c 9.3 mcon}]
}

tcltest::test net-20 {longest_wire takes the larger of two m1 resistors in either order, with its length on its track} -body {
    set long {a b 90.0 m1}
    set short {b c 26.0 m1}
    list [weft::net::longest_wire w [net_test::two_wires $long $short] m1] \
        [weft::net::longest_wire w [net_test::two_wires $short $long] m1]
} -result {{from a to b ohms 90.0 length 100} {from a to b ohms 90.0 length 100}}

tcltest::test net-21 {longest_wire fails on a resistor off one track, and on a net with no resistor of the layer} -body {
    set network [dict create nodes {a {x 0 y 0 layer m1} b {x 100 y 0.6 layer m1}} resistors {{a b 90.0 m1}}]
    list [catch {weft::net::longest_wire w $network m1} first] $first \
        [catch {weft::net::longest_wire w $network m2} second] $second
} -result {1 {net w: its longest m1 resistor runs from a to b off one track (100 by 0.6 um)} 1 {net w has no m2 resistor}}

tcltest::test net-21b {a jog of a thousandth of a long wire counts in its length, and one just past that fails} -body {
    set results {}
    foreach y {1.5 1.51} {
        set network [dict create nodes [list a {x 0 y 0 layer m1} b [list x 1500 y $y layer m1]] resistors {{a b 90.0 m1}}]
        lappend results [catch {dict get [weft::net::longest_wire w $network m1] length} value] $value
    }
    set results
} -result {0 1501.5 1 {net w: its longest m1 resistor runs from a to b off one track (1500 by 1.51 um)}}

tcltest::test net-22 {a coupling whose lines cancel is dropped, and one that adds up below zero fails naming the net and the other} -body {
    puts "  couplings that cancel and that go below zero"
    set cancel [net_test::ladder [net_test::ladder_copy {} {"cap \"u_load/A\" \"other\" 1000" "cap \"u_load/A\" \"other\" -2000"}]]
    set others [lsort -unique [lmap capacitor [dict get $cancel capacitors] {lindex $capacitor 1}]]
    set below [net_test::ladder_copy {} {"cap \"u_load/A\" \"other\" 1000" "cap \"u_load/A\" \"other\" -2001"}]
    list $others [catch {net_test::ladder $below} message] [string match "net wire: its coupling to other adds up to -* F, below zero" $message]
} -result {{{}} 1 1}

tcltest::test net-22b {lines that cancel up to a rounding residue are dropped, and a residue past a millionth of their magnitudes fails} -body {
    puts "  couplings that cancel with a rounding residue"
    set residue [net_test::ladder [net_test::ladder_copy {} {"cap \"u_load/A\" \"other\" 1000" "cap \"u_load/A\" \"other\" -2000.0000001"}]]
    set others [lsort -unique [lmap capacitor [dict get $residue capacitors] {lindex $capacitor 1}]]
    set past [net_test::ladder_copy {} {"cap \"u_load/A\" \"other\" 1000" "cap \"u_load/A\" \"other\" -2000.01"}]
    list $others [catch {net_test::ladder $past} message] [string match "net wire: its coupling to other adds up to -* F, below zero" $message]
} -result {{{}} 1 1}

# Network of one straight m1 wire from a to b, with capacitors at its ends
proc ::net_test::straight {length ohms capacitors {extra_nodes {}} {extra_resistors {}}} {
    dict create driver {} loads {} ports {} \
        nodes [dict merge [list a {x 0.0 y 0.0 layer m1} b [list x $length y 0.0 layer m1]] $extra_nodes] \
        resistors [list [list a b $ohms m1 $length] {*}$extra_resistors] capacitors $capacitors
}

# Elmore delay and second moment from one node of a tree network to another
# The capacitance of each node counts its coupling to ground.
proc ::net_test::moments {network from to} {
    set links {}
    foreach resistor [dict get $network resistors] {
        lassign $resistor first second ohms
        dict lappend links $first [list $second $ohms]
        dict lappend links $second [list $first $ohms]
    }
    set farads {}
    foreach capacitor [dict get $network capacitors] {
        lassign $capacitor node other value
        dict set farads $node [expr {([dict exists $farads $node] ? [dict get $farads $node] : 0.0) + $value}]
    }

    # Order the nodes from the source outwards
    set order [list $from]
    set parent [dict create $from {}]
    for {set i 0} {$i < [llength $order]} {incr i} {
        set node [lindex $order $i]
        foreach link [dict get $links $node] {
            lassign $link next ohms
            if {![dict exists $parent $next]} {
                dict set parent $next [list $node $ohms]
                lappend order $next
            }
        }
    }

    # Add up the capacitance beyond each node, then the Elmore delays
    set beyond {}
    foreach node $order {
        dict set beyond $node [expr {[dict exists $farads $node] ? [dict get $farads $node] : 0.0}]
    }
    foreach node [lreverse [lrange $order 1 end]] {
        set up [lindex [dict get $parent $node] 0]
        dict set beyond $up [expr {[dict get $beyond $up] + [dict get $beyond $node]}]
    }
    set elmore [dict create $from 0.0]
    foreach node [lrange $order 1 end] {
        lassign [dict get $parent $node] up ohms
        dict set elmore $node [expr {[dict get $elmore $up] + $ohms * [dict get $beyond $node]}]
    }

    # Second moment: the same walk with each capacitance weighted by its delay
    set weighted {}
    foreach node $order {
        dict set weighted $node [expr {([dict exists $farads $node] ? [dict get $farads $node] : 0.0) * [dict get $elmore $node]}]
    }
    foreach node [lreverse [lrange $order 1 end]] {
        set up [lindex [dict get $parent $node] 0]
        dict set weighted $up [expr {[dict get $weighted $up] + [dict get $weighted $node]}]
    }
    set second [dict create $from 0.0]
    foreach node [lrange $order 1 end] {
        lassign [dict get $parent $node] up ohms
        dict set second $node [expr {[dict get $second $up] + $ohms * [dict get $weighted $node]}]
    }
    return [list [dict get $elmore $to] [dict get $second $to]]
}

tcltest::test net-23 {try layout: the split keeps the net's total R, its C to ground and to each other net within 0.01 %, at 50 and 25 um} -body {
    puts "net: split totals of the try layout"
    set lumped [dict get [weft::net::networks [file join $net_test::cases try_typical] net_try $net_test::lefs sense -segment 0] sense]
    set others [lsort -unique [lmap capacitor [dict get $lumped capacitors] {lindex $capacitor 1}]]
    set results [list [llength [dict get $lumped resistors]]]
    foreach segment {50 25} {
        set split [dict get [weft::net::networks [file join $net_test::cases try_typical] net_try $net_test::lefs sense -segment $segment] sense]
        set ohms [tcl::mathop::+ {*}[lmap resistor [dict get $split resistors] {lindex $resistor 2}]]
        set lumped_ohms [tcl::mathop::+ {*}[lmap resistor [dict get $lumped resistors] {lindex $resistor 2}]]
        set kept [net_test::near $ohms $lumped_ohms 1e-4]
        foreach other $others {
            set kept [expr {$kept && [net_test::near [net_test::capacitance $split $other] [net_test::capacitance $lumped $other] 1e-4]}]
        }
        puts [format "net: %s um: %d resistors, %.6f ohm and %.6f fF, lumped %.6f ohm and %.6f fF" $segment \
            [llength [dict get $split resistors]] $ohms [expr {[dict get [weft::net::totals [dict create sense $split]] sense capacitance] * 1e15}] \
            $lumped_ohms [expr {[dict get [weft::net::totals [dict create sense $lumped]] sense capacitance] * 1e15}]]
        lappend results $segment [llength [dict get $split resistors]] $kept
    }
    set results
} -result {26 50 28 1 25 31 1}

tcltest::test net-24 {a straight wire split into n segments keeps the Elmore delay R C / 2 exactly, and its second moment R^2 C^2 (5 + 1/n^2) / 24 tends to the line's 5 R^2 C^2 / 24} -body {
    puts "net: moments of a split straight wire"
    # Ends C/2n and inner nodes C/n give Elmore sum (R/n) C (n - k + 1/2) / n
    # over k = 1..n, which is R C / 2 for every n, and a second moment of
    # R^2 C^2 (5 + 1/n^2) / 24, so 1/4 for the lumped wire
    set ohms 1000.0
    set farads 100e-15
    set rc [expr {$ohms * $farads}]
    set results {}
    foreach segment {0 50 5} count {1 3 30} {
        set network [weft::net::split_wires w [net_test::straight 150.0 $ohms \
            [list [list a "" [expr {$farads / 2}]] [list b "" [expr {$farads / 2}]]]] $segment]
        lassign [net_test::moments $network a b] elmore second
        set hand [expr {$rc * $rc * (5.0 + 1.0 / ($count * $count)) / 24}]
        lappend results $count [llength [dict get $network resistors]] [net_test::near $elmore [expr {$rc / 2}] 1e-12] \
            [net_test::near $second $hand 1e-12] [format %.4f [expr {100 * ($second - 5 * $rc * $rc / 24) / (5 * $rc * $rc / 24)}]]
    }
    set results
} -result {1 1 1 1 20.0000 3 3 1 1 2.2222 30 30 1 1 0.0222}

tcltest::test net-25 {a resistor with no length fails with the net named: an end without a place, a missing length and a garbled one} -body {
    puts "net: resistors without a length"
    set results {}
    lappend results [catch {weft::net::resistor_length w {a {weight 1.0 x 0 y 0} b {weight 1.0}} a b 0.005} message] $message
    set network [net_test::straight 150.0 100.0 {{a "" 1e-15} {b "" 1e-15}}]
    dict set network resistors {{a b 100.0 m1}}
    lappend results [catch {weft::net::split_wires w $network 50} message] $message
    dict set network resistors {{a b 100.0 m1 15O.0}}
    lappend results [catch {weft::net::split_wires w $network 50} message] $message
} -result {1 {net w: node b at an end of the resistor between a and b has no place} 1 {net w: the resistor between a and b has no length} 1 {net w: the resistor between a and b has the length '15O.0', not a number of zero or more microns}}

tcltest::test net-26 {a garbled place on a long wire's end node fails with the net named} -body {
    puts "net: garbled wire end"
    net_test::ladder [net_test::ladder_copy {{rnode "wire" 0 2 40000 243 0} {rnode "wire" 0 2 4OOOO 243 0}}]
} -returnCodes error -match glob -result {net wire: *ladder.res.ext line 6 cannot be read: rnode "wire" 0 2 4OOOO 243 0}

tcltest::test net-27 {a wire of 50.01 um splits into 2 and one of exactly 50 um stays whole, in the network file and in a network} -body {
    puts "net: the 50 um limit"
    set results {}
    # The first wire runs from x 181 to wire.n0, in units of 0.005 um
    foreach x {10181 10183} {
        set network [net_test::ladder [net_test::ladder_copy [list {"wire.n0" 0 2 20000 243 0} "\"wire.n0\" 0 2 $x 243 0"]]]
        lassign [net_test::path $network m1_2@ wire.n0] ohms layers
        lappend results $x [llength $layers]
    }
    foreach length {50.0 50.01} {
        set network [weft::net::split_wires w [net_test::straight $length 100.0 {{a "" 1e-15} {b "" 1e-15}}] 50]
        lappend results $length [llength [dict get $network resistors]]
    }
    set results
} -result {10181 1 10183 2 50.0 1 50.01 2}

tcltest::test net-28 {a missing network file, a garbled or negative segment length and a network without resistors fail} -body {
    puts "net: missing and garbled input"
    set target [net_test::ladder_copy]
    file delete [file join $target ladder.res.ext]
    set results {}
    lappend results [catch {net_test::ladder $target} message] [string match {cannot read the network file *ladder.res.ext} $message]
    foreach segment {fifty -25} {
        lappend results [catch {net_test::ladder "" -segment $segment} message] $message
    }
    lappend results [catch {weft::net::split_wires w {nodes {} capacitors {}} 50} message] $message
} -result {1 1 1 {the segment length 'fifty' is not a number of zero or more microns} 1 {the segment length '-25' is not a number of zero or more microns} 1 {net w: the network has no resistors}}

tcltest::test net-29 {a wire takes the smaller of its two ends' estimates at both ends, the larger end in either place, each capacitor moving in proportion} -body {
    puts "net: smaller end share"
    # End a holds 10 fF of the wire alone, end b 12 fF to ground and 2 fF to
    # net o, so the wire takes 10 fF at each end and 10/14 of b's capacitors
    set results {}
    foreach {near far} {a b b a} {
        set network [weft::net::split_wires w [net_test::straight 100.0 100.0 \
            [list [list $near "" 10e-15] [list $far "" 12e-15] [list $far o 2e-15]]] 50]
        set values {}
        foreach node [list a w.split1.1 b] {
            foreach other {"" o} {
                lappend values [format %.4f [expr {[net_test::capacitance $network $other $node] * 1e15}]]
            }
        }
        lappend results $near $values
    }
    set results
} -result {a {4.6429 0.3571 9.2857 0.7143 8.0714 0.9286} b {8.0714 0.9286 9.2857 0.7143 4.6429 0.3571}}

tcltest::test net-30 {two wires share their common node by length, a contact adding none, and the net's capacitance is kept} -body {
    puts "net: wires sharing a node"
    set network [net_test::straight 100.0 100.0 {{a "" 5e-15} {b "" 20e-15} {c "" 15e-15} {d "" 1e-15}} \
        {c {x 400.0 y 0.0 layer m1} d {x 100.0 y 0.5 layer li}} {{b c 300.0 m1 300.0} {b d 10.0 mcon 0.5}}]
    set network [weft::net::split_wires w $network 50]
    set values {}
    foreach node {a w.split1.1 b w.split2.1 w.split2.5 c d} {
        lappend values $node [format %.4f [expr {[net_test::capacitance $network "" $node] * 1e15}]]
    }
    list $values [llength [dict get $network resistors]] [format %.4f [expr {[net_test::capacitance $network] * 1e15}]]
} -result {{a 2.5000 w.split1.1 5.0000 b 5.0000 w.split2.1 5.0000 w.split2.5 5.0000 c 2.5000 d 1.0000} 9 41.0000}

tcltest::test net-31 {the new nodes keep their names unique through the temperature scaling, the SPEF check and the bench's node names} -body {
    puts "net: new node names"
    set coefficients [weft::net::coefficients [file join $net_test::cases models.spice]]
    set network [dict get [weft::net::at_temperature [dict create wire [net_test::ladder]] 125 $coefficients] wire]
    set checked [weft::spef::network wire $network]
    set spef_names [dict values [dict get $checked names]]
    set bench_names [dict values [weft::bench::node_names n0 $network]]
    list [dict size [dict get $network nodes]] [llength [lsort -unique $spef_names]] [llength [lsort -unique $bench_names]] \
        [llength [dict get $checked resistors]] [lsort -unique [lmap resistor [dict get $network resistors] {llength $resistor}]]
} -result {10 10 10 9 4}

# Port net of the port case with one of its network files
# The port case holds a driver, an m1 route through the net's label and a
# via1 up to an m2 wire into the port at the top edge, in units of 0.005 um.
proc ::net_test::port_net {network {network_map {}} args} {
    variable inverter
    set target [case_copy port port $network $network_map {}]
    return [dict get [weft::net::networks $target port [list $inverter] out {*}$args] out]
}

# Independent loops of a network's resistors
proc ::net_test::loops {network} {
    set parents {}
    set count 0
    foreach resistor [dict get $network resistors] {
        lassign $resistor first second
        foreach node [list $first $second] {
            if {![dict exists $parents $node]} {
                dict set parents $node $node
            }
        }
        set a [weft::net::root parents $first]
        set b [weft::net::root parents $second]
        if {$a eq $b} {
            incr count
        } else {
            dict set parents $a $b
        }
    }
    return $count
}

# Resistors of a network at one node, each as {OTHER OHMS LAYER}
proc ::net_test::resistors_at {network node} {
    set result {}
    foreach resistor [dict get $network resistors] {
        lassign $resistor first second ohms layer
        if {$first eq $node} {
            lappend result [list $second $ohms $layer]
        } elseif {$second eq $node} {
            lappend result [list $first $ohms $layer]
        }
    }
    return [lsort $result]
}

tcltest::test net-32 {port case: the port keeps its name at the port, the route label becomes a node of its own, and the port ends on the m2 wire without a loop} -body {
    puts "net: port at two places"
    # m2_4@ lies 42 units off the label's m1 track and 120 off the port's
    # corner, so the layers settle where the m2 wire ends
    set network [net_test::port_net port.res.ext]
    lassign [net_test::path $network u_drv/Y out] ohms layers
    list [dict get $network ports] [lsort [dict keys [dict get $network nodes]]] [net_test::resistors_at $network out] \
        [net_test::resistors_at $network out.place2] [format %.3f $ohms] $layers [net_test::loops $network]
} -result {out {m1_2@ m1_3@ m2_4@ out out.place2 u_drv/Y} {{m2_4@ 88.0 m2}} {{m1_2@ 90.0 m1} {m1_3@ 90.0 m1}} 282.500 {mcon m1 m1 via1 m2} 0}

tcltest::test net-33 {port case: the m2 wire keeps its 49.175 um, with the 0.6 um jog into the port, and splits into five m2 segments at 10 um} -body {
    puts "net: m2 wire into the port"
    set network [net_test::port_net port.res.ext {} -segment 10]
    set nodes [dict get $network nodes]
    set length [expr {abs([dict get $nodes out x] - [dict get $nodes m2_4@ x]) + abs([dict get $nodes out y] - [dict get $nodes m2_4@ y])}]
    lassign [net_test::path $network m2_4@ out] ohms layers
    list [format %.3f $length] [format %.3f $ohms] $layers [net_test::loops $network]
} -result {49.175 88.000 {m2 m2 m2 m2 m2} 0}

tcltest::test net-34 {joined case: the resistor between the port and the label beside it is kept, and the m2 wire ends at the label} -body {
    puts "net: port and label joined"
    set network [net_test::port_net joined.res.ext]
    lassign [net_test::path $network u_drv/Y out] ohms layers
    list [net_test::resistors_at $network out] [net_test::resistors_at $network out.place2] [format %.3f $ohms] \
        [format %.3f [dict get [weft::net::totals [dict create out $network]] out resistance]] [net_test::loops $network]
} -result {{{out.place2 1.0 m2}} {{m2_4@ 88.0 m2} {out 1.0 m2}} 283.500 283.500 0}

tcltest::test net-35 {along case: a label on the m2 wire between its end and the port takes the end, the port hanging from the label} -body {
    puts "net: label along the wire to the port"
    set network [net_test::port_net along.res.ext]
    list [net_test::resistors_at $network out] [net_test::resistors_at $network out.place1] [net_test::loops $network]
} -result {{{out.place1 44.0 m2}} {{m2_4@ 44.0 m2} {out 44.0 m2}} 0}

tcltest::test net-36 {a resistor end as near the track of the port as of the label fails naming the net} -body {
    puts "net: ambiguous place"
    net_test::port_net joined.res.ext {{"out" 0 600 19940 10132} {"out" 0 600 20120 10132}}
} -returnCodes error -result {net out: the resistor between m2_4@ and out on line 14 lies as near one track from m2_4@ to out as from m2_4@ to out.place2}

tcltest::test net-37 {a resistor whose other end has no place, or lies on no track of a place, fails naming the net} -body {
    puts "net: resistor end without a place"
    set results {}
    lappend results [catch {net_test::port_net port.res.ext {{rnode "m1_3@" 0 300 20027 238 0} {}}} message] $message
    lappend results [catch {net_test::port_net port.res.ext {{"m2_4@" 0 300 20000 285} {"m2_4@" 0 300 20600 285}}} message] $message
} -result {1 {net out: the resistor between out and m1_3@ on line 12 ends at m1_3@, which has no place in the network file} 1 {net out: no place of out lies on one track with the resistor between m2_4@ and out on line 14}}

tcltest::test net-38 {a pin node given at two places stays one node with both weights, the port net's places kept apart} -body {
    puts "net: pin at two places"
    set network [net_test::port_net port.res.ext {{rnode "u_drv/Y" 0 1 164 72 0} "rnode \"u_drv/Y\" 0 1 164 72 0\nrnode \"u_drv/Y\" 0 2 181 400 0"}]
    # The pin holds its two places and li_1@ on its shape, 4 of the 1505
    # weight units, of 20 fF to ground and 1 fF to VPWR
    list [lsort [dict keys [dict get $network nodes]]] [format %.6f [expr {[net_test::capacitance $network "" u_drv/Y] * 1e15}]] \
        [format %.6f [expr {4.0 / 1505 * 21}]]
} -result {{m1_2@ m1_3@ m2_4@ out out.place2 u_drv/Y} 0.055814 0.055814}
