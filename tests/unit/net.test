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

# Copy of the ladder case with changes to its files, in the scratch folder
proc ::net_test::ladder_copy {{network_map {}} {extraction_map {}}} {
    variable folder
    variable cases
    variable copies
    set target [file join $folder ladder[incr copies]]
    file mkdir $target
    foreach {name map} [list ladder.res.ext $network_map ladder.ext $extraction_map] {
        set channel [open [file join $cases ladder $name]]
        set text [read $channel]
        close $channel
        set changed [string map $map $text]
        if {$map ne {} && $changed eq $text} {
            error "the change [lindex $map 0] matches nothing in $name"
        }
        set channel [open [file join $target $name] w]
        puts -nonewline $channel $changed
        close $channel
    }
    return $target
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
} -result {{instance u_drv cell weft_inv_1 pin Y node u_drv/Y direction output} {{instance u_load cell weft_inv_1 pin A node u_load/A direction input}} {m1_2@ m1_5@ u_drv/Y u_load/A wire wire.n0}}

tcltest::test net-2 {ladder: driver to load is 10 + 3 x 200 + 10 ohms through two contacts, the pin shapes left out} -body {
    puts "net: ladder resistance"
    set network [net_test::ladder]
    lassign [net_test::path $network u_drv/Y u_load/A] ohms layers
    list [format %.6f $ohms] $layers [llength [dict get $network resistors]]
} -result {620.000000 {mcon m1 m1 m1 mcon} 5}

tcltest::test net-3 {ladder: 31 fF to ground and 3 fF to net other, shared 1:2:2:1 over the wire nodes} -body {
    puts "net: ladder capacitance"
    set network [net_test::ladder]
    set ground [net_test::capacitance $network]
    set other [net_test::capacitance $network other]
    set middle [net_test::capacitance $network "" wire.n0]
    set middle_other [net_test::capacitance $network other wire.n0]
    set pin [expr {[net_test::capacitance $network "" u_drv/Y] + [net_test::capacitance $network "" u_load/A]}]
    list [format %.6f [expr {$ground * 1e15}]] [format %.6f [expr {$other * 1e15}]] \
        [format %.6f [expr {($ground + $other) * 1e15}]] [format %.6f [expr {$middle * 1e15}]] \
        [format %.6f [expr {$middle_other * 1e15}]] $pin
} -result {31.000000 3.000000 34.000000 10.333333 1.000000 0.0}

tcltest::test net-4 {ladder: a node one unit beyond the load pin's edge joins the pin, two units beyond it stays with its 5 ohm} -body {
    puts "net: pin edge"
    set results {}
    foreach x {60129 60130} {
        set network [net_test::ladder [net_test::ladder_copy [list {"li_6@" 0 0 60095 206} "\"li_6@\" 0 0 $x 206"]]]
        lassign [net_test::path $network u_drv/Y u_load/A] ohms layers
        lappend results $x [format %.3f $ohms] $layers
    }
    set results
} -result {60129 620.000 {mcon m1 m1 m1 mcon} 60130 625.000 {mcon m1 m1 m1 mcon li}}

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

tcltest::test net-10 {temperature: a 200 ohm met1 and a 10 ohm contact against the hand formula at 125 and -40 C} -body {
    puts "net: temperature scaling"
    set coefficients [weft::net::coefficients [file join $net_test::cases models.spice]]
    set network [dict create wire [net_test::ladder]]
    set results {}
    foreach temperature {125 GtKssTlVl} celsius {125 -40} {
        set resistors [dict get [weft::net::at_temperature $network $temperature $coefficients] wire resistors]
        lassign [lsearch -index 3 -inline $resistors m1] -> -> metal
        lassign [lsearch -index 3 -inline $resistors mcon] -> -> contact
        # met1: tc1 3e-3, tc2 1e-5 from 30 C; contact: tc1 1e-3, tc2 -5e-6 from 25 C
        set metal_hand [expr {200 * (1 + 3e-3 * ($celsius - 30) + 1e-5 * ($celsius - 30) ** 2)}]
        set contact_hand [expr {10 * (1 + 1e-3 * ($celsius - 25) - 5e-6 * ($celsius - 25) ** 2)}]
        lappend results $celsius [format %.4f $metal] [net_test::near $metal $metal_hand 1e-12] \
            [format %.5f $contact] [net_test::near $contact $contact_hand 1e-12]
    }
    set results
} -result {125 275.0500 1 10.50000 1 -40 167.8000 1 9.13875 1}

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
} -result {621.000 {mcon m1 m1 m1 mcon li} li 621.000 {mcon m1 m1 m1 mcon li} li}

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
