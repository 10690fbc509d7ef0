# Pi models and Elmore delays of nets


namespace eval ::reduce_test {
    variable folder [file join $::root build unit reduce]
    variable cases [file join $::root tests cases reduce]
}
file delete -force $::reduce_test::folder
file mkdir $::reduce_test::folder

# Network of hand values: a driver node, load nodes, resistors and capacitors
# Each load node N is pin A of instance u_N.
proc ::reduce_test::network {driver loads resistors capacitors} {
    set nodes [dict create $driver {x 0 y 0 layer m1}]
    foreach node $loads {
        dict set nodes $node {x 0 y 0 layer m1}
    }
    foreach resistor $resistors {
        foreach node [lrange $resistor 0 1] {
            dict set nodes $node {x 0 y 0 layer m1}
        }
    }
    foreach capacitor $capacitors {
        dict set nodes [lindex $capacitor 0] {x 0 y 0 layer m1}
    }
    set pins [lmap node $loads {dict create instance u_$node pin A node $node direction input}]
    return [dict create driver [dict create instance u_drv pin Y node $driver direction output] \
        loads $pins ports {} nodes $nodes resistors $resistors capacitors $capacitors]
}

# Three-segment ladder: d -100- n1 -200- n2 -400- n3
# 3 fF at d, 10 fF at n1, 15 fF to ground and 5 fF to net other at n2, 5 fF
# at n3, and a load pin at each of n1, n2 and n3.
proc ::reduce_test::ladder {} {
    network d {n1 n2 n3} {{d n1 100.0 m1} {n1 n2 200.0 m1} {n2 n3 400.0 m2}} \
        {{d {} 3e-15} {n1 {} 10e-15} {n2 {} 15e-15} {n2 other 5e-15} {n3 {} 5e-15}}
}

# Two branches from a junction: d -50- j, j -300- a and j -100- b
# 2 fF at j, 10 fF at a and 4 fF at b, in the order given.
proc ::reduce_test::branches {order} {
    set branch_a {{j a 300.0 m1} {a {} 10e-15} a}
    set branch_b {{j b 100.0 m1} {b {} 4e-15} b}
    set resistors {{d j 50.0 m1}}
    set capacitors {{j {} 2e-15}}
    set loads {}
    foreach branch [expr {$order eq "ab" ? [list $branch_a $branch_b] : [list $branch_b $branch_a]}] {
        lassign $branch resistor capacitor load
        lappend resistors $resistor
        lappend capacitors $capacitor
        lappend loads $load
    }
    network d $loads $resistors $capacitors
}

# Moments in fF, ohm fF^2 and ohm^2 fF^3
proc ::reduce_test::scaled {moments} {
    lassign $moments y1 y2 y3
    list [format %.9g [expr {$y1 * 1e15}]] [format %.9g [expr {$y2 * 1e30}]] [format %.9g [expr {$y3 * 1e45}]]
}

# Elmore delays in ps, by node
proc ::reduce_test::picoseconds {delays} {
    set result {}
    foreach node [lsort [dict keys $delays]] {
        lappend result $node [format %.9g [expr {[dict get $delays $node] * 1e12}]]
    }
    return $result
}

# Pi model in fF, ohm and fF
proc ::reduce_test::pi {model} {
    list [format %.9g [expr {[dict get $model c2] * 1e15}]] [format %.9g [dict get $model r1]] \
        [format %.9g [expr {[dict get $model c1] * 1e15}]]
}

# Liberty group of the load pins, with its text changed by a map
proc ::reduce_test::library {{map {}}} {
    variable cases
    set channel [open [file join $cases loads.lib]]
    set text [read $channel]
    close $channel
    set changed [string map $map $text]
    if {$map ne {} && $changed eq $text} {
        error "the change [lindex $map 0] matches nothing in loads.lib"
    }
    return [weft::libread::parse $changed]
}

# Error message of a script, or a note that it passed
proc ::reduce_test::failure {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "no error"
}

tcltest::test reduce-1 {a lumped 5 fF at the driver, with the load pin on its node, is all C2 with no resistance and no delay} -body {
    puts "reduce: lumped capacitor"
    # y1 = 5 fF, and with no resistor y2 = y3 = 0, where y2^2 / y3 divides
    # by zero, so C2 = y1 = 5 fF, R1 = 0, C1 = 0 and the Elmore delay is 0
    set network [reduce_test::network n0 {n0} {} {{n0 {} 5e-15}}]
    set model [weft::net::reduce lumped $network {}]
    list [reduce_test::scaled [weft::net::moments lumped $network {}]] [reduce_test::pi $model] \
        [reduce_test::picoseconds [dict get $model elmore]]
} -result {{5 0 0} {5 0 0} {n0 0}}

tcltest::test reduce-2 {a resistor with all of its capacitance at the driver is still lumped, and a 2 fF pin at the far end makes it a pi} -body {
    puts "reduce: lumped capacitor behind a resistor"
    # 7 fF at d and none beyond the 300 ohm, so y2 = y3 = 0 exactly and the
    # delay to n1 is 300 x 0 = 0. A 2 fF pin at n1 gives y1 = 9 fF,
    # y2 = -300 x 2^2 = -1200 ohm fF^2, y3 = 300^2 x 2^3 = 720000 ohm^2 fF^3,
    # C1 = 1200^2 / 720000 = 2 fF, C2 = 9 - 2 = 7 fF, R1 = 720000^2 / 1200^3
    # = 300 ohm, and a delay of 300 x 2 fF = 0.6 ps
    set network [reduce_test::network d {n1} {{d n1 300.0 m1}} {{d {} 7e-15}}]
    set bare [weft::net::reduce lumped $network {}]
    set pinned [weft::net::reduce lumped $network {n1 2e-15}]
    list [reduce_test::scaled [dict values [dict filter $bare key y*]]] [reduce_test::pi $bare] \
        [reduce_test::picoseconds [dict get $bare elmore]] \
        [reduce_test::scaled [dict values [dict filter $pinned key y*]]] [reduce_test::pi $pinned] \
        [reduce_test::picoseconds [dict get $pinned elmore]]
} -result {{7 0 0} {7 0 0} {n1 0} {9 -1200 720000} {7 300 2} {n1 0.6}}

tcltest::test reduce-3 {ladder: the three moments against the hand recursion, coupling counted to ground} -body {
    puts "reduce: ladder moments"
    # From the far end, a node's Y = a s + b s^2 + c s^3 seen through R is
    # a s + (b - R a^2) s^2 + (c - 2 R a b + R^2 a^3) s^3, in ohm and fF.
    # n3: 5, 0, 0; through 400: 5, -400 x 25 = -10000, 400^2 x 125 = 2e7
    # n2: 20 + 5 = 25, -10000, 2e7; through 200: 25,
    #   -10000 - 200 x 625 = -135000,
    #   2e7 - 2 x 200 x 25 x -10000 + 200^2 x 15625 = 2e7 + 1e8 + 6.25e8 = 7.45e8
    # n1: 10 + 25 = 35, -135000, 7.45e8; through 100: 35,
    #   -135000 - 100 x 1225 = -257500,
    #   7.45e8 + 2 x 100 x 35 x 135000 + 100^2 x 42875 = 7.45e8 + 9.45e8 + 4.2875e8 = 2.11875e9
    # d: y1 = 3 + 35 = 38 fF, y2 = -257500 ohm fF^2, y3 = 2.11875e9 ohm^2 fF^3
    reduce_test::scaled [weft::net::moments ladder [reduce_test::ladder] {}]
} -result {38 -257500 2.11875e+09}

tcltest::test reduce-4 {ladder: the Elmore delay to each node against the hand sums, and y2 is minus the sum of C times delay} -body {
    puts "reduce: ladder Elmore delays"
    # Capacitance beyond each resistor: 35 fF past the 100, 25 fF past the
    # 200, 5 fF past the 400
    # n1: 100 x 35 = 3500 ohm fF = 3.5 ps
    # n2: 3500 + 200 x 25 = 8500 = 8.5 ps
    # n3: 8500 + 400 x 5 = 10500 = 10.5 ps
    # 10 x 3500 + 20 x 8500 + 5 x 10500 = 257500, which is -y2
    set network [reduce_test::ladder]
    set delays [weft::net::elmore ladder $network {}]
    set sum 0.0
    foreach node {n1 n2 n3} farads {10e-15 20e-15 5e-15} {
        set sum [expr {$sum + $farads * [dict get $delays $node]}]
    }
    lassign [weft::net::moments ladder $network {}] y1 y2 y3
    list [reduce_test::picoseconds $delays] [expr {abs($sum + $y2) <= 1e-12 * abs($y2)}]
} -result {{n1 3.5 n2 8.5 n3 10.5} 1}

tcltest::test reduce-5 {ladder: the pi against the O'Brien-Savarino formulas, and its own moments give the ladder's back} -body {
    puts "reduce: ladder pi"
    # C1 (far) = y2^2 / y3 = 257500^2 / 2.11875e9 = 6.630625e10 / 2.11875e9 = 31.2949853 fF
    # C2 (driver) = y1 - C1 = 38 - 31.2949853 = 6.70501475 fF
    # R1 = -y3^2 / y2^3 = 4.48910156e18 / 1.70738594e16 = 262.922487 ohm
    # A pi has y1 = C2 + C1, y2 = -R1 C1^2 and y3 = R1^2 C1^3.
    set model [weft::net::reduce ladder [reduce_test::ladder] {}]
    dict with model {}
    list [reduce_test::pi $model] [reduce_test::scaled [list [expr {$c2 + $c1}] [expr {-$r1 * $c1 ** 2}] [expr {$r1 ** 2 * $c1 ** 3}]]]
} -result {{6.70501475 262.922487 31.2949853} {38 -257500 2.11875e+09}}

tcltest::test reduce-6 {one 500 ohm, 10 fF segment puts its capacitor at the far end of the pi, none at the driver} -body {
    puts "reduce: one segment"
    # y1 = 10 fF, y2 = -500 x 100 = -50000, y3 = 500^2 x 1000 = 2.5e8, so
    # C1 = 2.5e9 / 2.5e8 = 10 fF, R1 = 6.25e16 / 1.25e14 = 500 ohm and
    # C2 = 10 - 10 = 0, which rounding leaves 1.6e-30 F off and the pi sets
    # to 0
    set model [weft::net::reduce segment [reduce_test::network d {n1} {{d n1 500.0 m1}} {{n1 {} 10e-15}}] {}]
    list [dict get $model c2] [format %.9g [dict get $model r1]] \
        [format %.9g [expr {[dict get $model c1] * 1e15}]] [reduce_test::picoseconds [dict get $model elmore]]
} -result {0.0 500 10 {n1 5}}

tcltest::test reduce-7 {two branches in both orders: moments and delays agree, and the longer branch has the larger delay} -body {
    puts "reduce: two branches"
    # Beyond the 50 ohm: 2 + 10 + 4 = 16 fF, so j is at 50 x 16 = 800 ohm fF
    # a: 800 + 300 x 10 = 3800 = 3.8 ps, b: 800 + 100 x 4 = 1200 = 1.2 ps
    # a through 300: 10, -300 x 100 = -30000, 300^2 x 1000 = 9e7
    # b through 100: 4, -100 x 16 = -1600, 100^2 x 64 = 640000
    # j: 16, -31600, 90640000; through 50: 16, -31600 - 50 x 256 = -44400,
    #   90640000 + 2 x 50 x 16 x 31600 + 2500 x 4096 = 151440000
    # and 2 x 800 + 10 x 3800 + 4 x 1200 = 44400
    set results {}
    foreach order {ab ba} {
        set model [weft::net::reduce tree [reduce_test::branches $order] {}]
        set delays [dict get $model elmore]
        set longest [lindex [lsort -stride 2 -index 1 -real -decreasing $delays] 0]
        lappend results $order [reduce_test::scaled [dict values [dict filter $model key y*]]] \
            [reduce_test::picoseconds $delays] $longest
    }
    set results
} -result {ab {16 -44400 151440000} {a 3.8 b 1.2} a ba {16 -44400 151440000} {a 3.8 b 1.2} a}

tcltest::test reduce-8 {a 2 fF pin at n2 of the ladder adds 2 fF to y1 and R_path x 2 fF to each delay} -body {
    puts "reduce: pin capacitance"
    # y1: 38 + 2 = 40 fF
    # n1 shares 100 ohm of the path to n2: 3.5 + 100 x 2 fF = 3.7 ps
    # n2 and n3 share all 300 ohm: 8.5 + 0.6 = 9.1 ps, 10.5 + 0.6 = 11.1 ps
    set network [reduce_test::ladder]
    set bare [weft::net::reduce ladder $network {}]
    set pinned [weft::net::reduce ladder $network {n2 2e-15}]
    set shifts {}
    foreach node {n1 n2 n3} {
        lappend shifts $node [format %.9g [expr {([dict get $pinned elmore $node] - [dict get $bare elmore $node]) * 1e12}]]
    }
    list [format %.9g [expr {([dict get $pinned y1] - [dict get $bare y1]) * 1e15}]] $shifts \
        [reduce_test::picoseconds [dict get $pinned elmore]]
} -result {2 {n1 0.2 n2 0.6 n3 0.6} {n1 3.7 n2 9.1 n3 11.1}}

tcltest::test reduce-9 {-c_z adds 1.31 fF to C2 and leaves C1, R1, the moments and the delays alone, and its default is 0} -body {
    puts "reduce: three-state driver capacitance"
    # C2 = 6.70501475 + 1.31 = 8.01501475 fF
    set network [reduce_test::ladder]
    set bare [weft::net::reduce ladder $network {}]
    set loaded [weft::net::reduce ladder $network {} -c_z 1.31e-15]
    set same {}
    foreach key {y1 y2 y3 r1 c1 elmore} {
        lappend same $key [expr {[dict get $bare $key] eq [dict get $loaded $key]}]
    }
    list [dict get $bare c_z] [format %.9g [expr {[dict get $loaded c2] * 1e15}]] [dict get $loaded c_z] $same
} -result {0.0 8.01501475 1.31e-15 {y1 1 y2 1 y3 1 r1 1 c1 1 elmore 1}}

tcltest::test reduce-10 {-c_z below zero or not a number fails with the net named, and zero passes} -body {
    puts "reduce: bad -c_z"
    set network [reduce_test::ladder]
    list [reduce_test::failure {weft::net::reduce bus $network {} -c_z -1e-18}] \
        [reduce_test::failure {weft::net::reduce bus $network {} -c_z 1.3fF}] \
        [dict get [weft::net::reduce bus $network {} -c_z 0] c_z]
} -result {{net bus: -c_z is '-1e-18', not farads of zero or more} {net bus: -c_z is '1.3fF', not farads of zero or more} 0.0}

tcltest::test reduce-11 {pi_model: y2 and y3 both zero are lumped, and either one zero alone, a wrong sign or C1 above y1 fails} -body {
    puts "reduce: pi_model limits"
    # y2 = -5e-26 and y3 = 2.5e-37 give C1 = 10 fF, so y1 of 10.001 fF
    # leaves C2 = 0.001 fF and y1 of 9.999 fF can't be
    list [weft::net::pi_model 4e-15 0 0] \
        [format %.6g [expr {[dict get [weft::net::pi_model 10.001e-15 -5e-26 2.5e-37] c2] * 1e15}]] \
        [reduce_test::failure {weft::net::pi_model 9.999e-15 -5e-26 2.5e-37}] \
        [reduce_test::failure {weft::net::pi_model 4e-15 0 1e-37}] \
        [reduce_test::failure {weft::net::pi_model 4e-15 -1e-26 0}] \
        [reduce_test::failure {weft::net::pi_model 4e-15 1e-26 1e-37}] \
        [reduce_test::failure {weft::net::pi_model 0 0 0}] \
        [reduce_test::failure {weft::net::pi_model 4e-15 x 0}]
} -result {{c2 4e-15 r1 0.0 c1 0.0} 0.001 {the moments y1 9.999e-15, y2 -5e-26 and y3 2.5e-37 give C1 1e-14 above y1, which no RC tree does} {the moments y2 0 and y3 1e-37 are not those of an RC tree, which has y2 below zero and y3 above it} {the moments y2 -1e-26 and y3 0 are not those of an RC tree, which has y2 below zero and y3 above it} {the moments y2 1e-26 and y3 1e-37 are not those of an RC tree, which has y2 below zero and y3 above it} {the moment y1 is 0, not a capacitance above zero} {the moment y2 is 'x', not a number}}

tcltest::test reduce-12 {a net with loops is solved from its nodal equations: the tree gives the fold's values, parallel resistors their combination, and a resistor from a node to itself fails} -body {
    puts "reduce: loops"
    set network [reduce_test::ladder]
    set tree [weft::net::rc_tree ladder $network {}]
    set solved [weft::net::nodal $tree]
    set folded [weft::net::fold ladder $network {}]
    set same [expr {[reduce_test::scaled [dict get $solved moments]] eq [reduce_test::scaled [dict get $folded moments]]}]
    set elmore_same [expr {[format %.9g [dict get $solved elmore n3]] eq [format %.9g [dict get [weft::net::elmore ladder $network {}] n3]]}]

    # 200 and 70 ohm in parallel, against one resistor of 51.85 ohm
    set looped [dict replace $network resistors [linsert [dict get $network resistors] end {n2 n1 70.0 m1}]]
    set single [dict replace $network resistors {{d n1 100.0 m1} {n1 n2 51.851851851851855 m1} {n2 n3 400.0 m2}}]
    set parallel [expr {[reduce_test::scaled [weft::net::moments ladder $looped {}]] eq [reduce_test::scaled [weft::net::moments ladder $single {}]]}]

    # Two 100 ohm resistors from d to a with 10 fF at a: y2 = -50 ohm (10 fF)^2
    # and y3 = (50 ohm)^2 (10 fF)^3
    set pair [reduce_test::network d a {{d a 100.0 m1} {a d 100.0 m1}} {{a {} 10e-15}}]
    set pair_moments [reduce_test::scaled [weft::net::moments pair $pair {}]]
    set pair_elmore [format %.6g [dict get [weft::net::elmore pair $pair {}] a]]

    set self [dict replace $network resistors [linsert [dict get $network resistors] end {n2 n2 5.0 m1}]]
    list $same $elmore_same $parallel $pair_moments $pair_elmore [reduce_test::failure {weft::net::reduce ladder $self {}}]
} -result {1 1 1 {10 -5000 2500000} 5e-13 {net ladder: the resistor between n2 and n2 ends where it starts}}

tcltest::test reduce-13 {a load pin or a node with no path from the driver fails with the net named} -body {
    puts "reduce: no path"
    # n8 and n9 are joined to each other but not to the ladder
    set network [reduce_test::ladder]
    set island [dict create resistors [linsert [dict get $network resistors] end {n8 n9 80.0 m1}] \
        capacitors [linsert [dict get $network capacitors] end {n9 {} 1e-15}]]
    dict set island nodes [dict merge [dict get $network nodes] {n8 {x 0 y 0 layer m1} n9 {x 0 y 0 layer m1}}]
    set with_load [dict merge $network $island [dict create loads [linsert [dict get $network loads] end \
        {instance u_n9 pin A node n9 direction input}]]]
    list [reduce_test::failure {weft::net::elmore ladder $with_load {}}] \
        [reduce_test::failure {weft::net::moments ladder [dict merge $network $island] {}}]
} -result {{net ladder: load pin n9 has no path from the driver d} {net ladder: node n8 has no path from the driver d}}

tcltest::test reduce-14 {a zero or negative resistor or capacitor fails with the net named, and a tiny positive one passes} -body {
    puts "reduce: element signs"
    set network [reduce_test::ladder]
    set results {}
    foreach ohms {0 -200.0 1e-9} {
        set changed [dict replace $network resistors [lreplace [dict get $network resistors] 1 1 [list n1 n2 $ohms m1]]]
        lappend results [reduce_test::failure {weft::net::reduce ladder $changed {}}]
    }
    foreach farads {0 -5e-15 1e-24} {
        set changed [dict replace $network capacitors [lreplace [dict get $network capacitors] 4 4 [list n3 {} $farads]]]
        lappend results [reduce_test::failure {weft::net::reduce ladder $changed {}}]
    }
    foreach farads {0 -2e-15} {
        lappend results [reduce_test::failure {weft::net::reduce ladder $network [list n2 $farads]}]
    }
    set results
} -result {{net ladder: the resistor between n1 and n2 is 0.0 ohm, not above zero} {net ladder: the resistor between n1 and n2 is -200.0 ohm, not above zero} {no error} {net ladder: the capacitor at n3 is 0.0 F, not above zero} {net ladder: the capacitor at n3 is -5e-15 F, not above zero} {no error} {net ladder: the pin capacitance at n2 is '0', not farads above zero} {net ladder: the pin capacitance at n2 is '-2e-15', not farads above zero}}

tcltest::test reduce-15 {a garbled network fails with the net named} -body {
    puts "reduce: garbled networks"
    set network [reduce_test::ladder]
    set results {}
    lappend results [reduce_test::failure {weft::net::reduce ladder [dict remove $network resistors] {}}]
    lappend results [reduce_test::failure {weft::net::reduce ladder {resistors} {}}]
    lappend results [reduce_test::failure {weft::net::reduce ladder \
        [dict replace $network resistors {{d n1 100.0 m1} {n1 n2 2OO m1} {n2 n3 400.0 m2}}] {}}]
    lappend results [reduce_test::failure {weft::net::reduce ladder \
        [dict replace $network capacitors {{d {} 3e-15} {n1 10e-15}}] {}}]
    lappend results [reduce_test::failure {weft::net::reduce ladder \
        [dict replace $network resistors {{d n1 100.0 m1} {n1 n2 200.0 m1} {n2 n4 400.0 m2}}] {}}]
    lappend results [reduce_test::failure {weft::net::reduce ladder $network {n7 2e-15}}]
    set results
} -result {{net ladder: the network is garbled, it has no resistors} {net ladder: the network is garbled, it is not a dictionary} {net ladder: the network is garbled, the resistor 'n1 n2 2OO m1' is not two nodes, ohms and a layer} {net ladder: the network is garbled, the capacitor 'n1 10e-15' is not a node, a net and farads} {net ladder: the resistor between n2 and n4 ends at n4, which is not a node of the network} {net ladder: the pin capacitance at n7 is not on a node of the network}}

# Network of three load pins of the Liberty case on a ladder
proc ::reduce_test::pinned_network {} {
    set network [ladder]
    dict set network loads [list \
        {instance u1 pin A node n1 direction input} \
        {instance u2 pin TE_B node n2 direction input} \
        {instance u3 pin Z node n3 direction output}]
    return $network
}
set ::reduce_test::cells {u1 weft_inv_1 u2 weft_ebufn_1 u3 weft_ebufn_1}

tcltest::test reduce-16 {load_pins: rise and fall capacitances in farads, and a parked three-state output's capacitance for both edges} -body {
    puts "reduce: load pin capacitances"
    # weft_inv_1 A 0.002 and 0.0015 pF, weft_ebufn_1 TE_B 0.0029 and
    # 0.0022 pF, and Z 0.0013 pF for both edges
    set results {}
    foreach edge {rise fall} {
        set pins [weft::net::load_pins ladder [reduce_test::pinned_network] [reduce_test::library] $edge -cells $reduce_test::cells]
        lappend results $edge [dict map {node farads} $pins {format %.9g [expr {$farads * 1e15}]}]
    }
    set results
} -result {rise {n1 2 n2 2.9 n3 1.3} fall {n1 1.5 n2 2.2 n3 1.3}}

tcltest::test reduce-17 {load_pins: a library in ff gives the same farads, and one without a unit or in nf fails} -body {
    puts "reduce: capacitance units"
    set network [reduce_test::pinned_network]
    set map {{(1, pf)} {(1, ff)} 0.002; 2 0.0015; 1.5 0.0029; 2.9 0.0022; 2.2 0.0013; 1.3}
    set pins [weft::net::load_pins ladder $network [reduce_test::library $map] fall -cells $reduce_test::cells]
    list [dict map {node farads} $pins {format %.9g [expr {$farads * 1e15}]}] \
        [reduce_test::failure {weft::net::load_pins ladder $network [reduce_test::library {{capacitive_load_unit (1, pf);} {}}] rise -cells $reduce_test::cells}] \
        [reduce_test::failure {weft::net::load_pins ladder $network [reduce_test::library {{(1, pf)} {(1, nf)}}] rise -cells $reduce_test::cells}]
} -result {{n1 1.5 n2 2.2 n3 1.3} {Liberty library reduce_loads has no capacitive_load_unit} {Liberty library reduce_loads has capacitive_load_unit (1, nf), not a number of ff or pf}}

tcltest::test reduce-18 {load_pins: a missing cell, pin or edge capacitance, an unknown instance and a bad edge fail naming the net and the pin} -body {
    puts "reduce: load pin failures"
    set network [reduce_test::pinned_network]
    set cells $reduce_test::cells
    list [reduce_test::failure {weft::net::load_pins ladder $network [reduce_test::library {{cell (weft_inv_1)} {cell (weft_inv_9)}}] rise -cells $cells}] \
        [reduce_test::failure {weft::net::load_pins ladder $network [reduce_test::library {{pin (TE_B)} {pin (TE)}}] rise -cells $cells}] \
        [reduce_test::failure {weft::net::load_pins ladder $network [reduce_test::library {{fall_capacitance : 0.0015;} {}}] fall -cells $cells}] \
        [reduce_test::failure {weft::net::load_pins ladder $network [reduce_test::library {{rise_capacitance : 0.0029;} {rise_capacitance : 0.00x9;}}] rise -cells $cells}] \
        [reduce_test::failure {weft::net::load_pins ladder $network [reduce_test::library] rise -cells {u1 weft_inv_1 u3 weft_ebufn_1}}] \
        [reduce_test::failure {weft::net::load_pins ladder $network [reduce_test::library] rising -cells $cells}]
} -result {{net ladder: load pin n1: Liberty library reduce_loads holds 0 cells weft_inv_1, not one} {net ladder: load pin n2: cell weft_ebufn_1 of Liberty library reduce_loads holds 0 pins TE_B, not one} {net ladder: load pin n1: pin A of cell weft_inv_1 in Liberty library reduce_loads has no fall_capacitance} {net ladder: load pin n2: pin TE_B of cell weft_ebufn_1 in Liberty library reduce_loads has rise_capacitance '0.00x9', not a capacitance above zero} {net ladder: load pin n2: the cell of instance u2 is not known} {net ladder: the edge is rising, not rise or fall}}

tcltest::test reduce-19 {load_pins into reduce: the rising net's y1 is the wire's 38 fF and the pins' 2 + 2.9 + 1.3 fF, the falling net's 1.5 + 2.2 + 1.3 fF} -body {
    puts "reduce: load pins into the reduction"
    set network [reduce_test::pinned_network]
    set results {}
    foreach edge {rise fall} {
        set pins [weft::net::load_pins ladder $network [reduce_test::library] $edge -cells $reduce_test::cells]
        lappend results $edge [format %.9g [expr {[dict get [weft::net::reduce ladder $network $pins] y1] * 1e15}]]
    }
    set results
} -result {rise 44.2 fall 43}

tcltest::test reduce-20 {load_pins on a network from weft::net::networks finds each load pin's cell without -cells} -body {
    puts "reduce: load pin cells from an extracted network"
    set inverter [file join $::root cells weft_inv_1 weft_inv_1.lef]
    set network [dict get [weft::net::networks [file join $::root tests cases nets_extract ladder] ladder [list $inverter] wire] wire]
    weft::net::load_pins wire $network [reduce_test::library] rise
} -result {u_load/A 2e-15}

tcltest::test reduce-21 {a net whose coupling to another net cancels to nothing in Magic's lines reduces on its ground capacitance alone} -body {
    puts "reduce: coupling that cancels"
    # Magic writes +1000 and -1000 aF pairs on merged names of one net, so
    # the ladder's 2000 and 1000 aF to net other and -3000 aF more leave
    # 31 fF to ground and no coupling
    set target [file join $reduce_test::folder cancelled]
    file mkdir $target
    set cases [file join $::root tests cases nets_extract ladder]
    file copy -force [file join $cases ladder.res.ext] $target
    set channel [open [file join $cases ladder.ext]]
    set text [read $channel]
    close $channel
    set channel [open [file join $target ladder.ext] w]
    puts -nonewline $channel [string map [list "cap \"wire\" \"VPWR\" 1500\n" "cap \"wire\" \"VPWR\" 1500\ncap \"u_drv/Y\" \"other\" -3000\n"] $text]
    close $channel
    set inverter [file join $::root cells weft_inv_1 weft_inv_1.lef]
    set network [dict get [weft::net::networks $target ladder [list $inverter] wire] wire]
    format %.9g [expr {[dict get [weft::net::reduce wire $network {}] y1] * 1e15}]
} -result 31

# Receivers from a measurement cache
proc ::reduce_test::cache {} {
    dict create key tt_Tt_Vt cells {
        weft_inv_1 {pins {A {rise {first 0.002 full 0.0021} fall {first 0.0015 full 0.0022}}}}
        weft_ebufn_1 {pins {A {rise {first 0.0017 full 0.0018} fall {first 0.0016 full 0.0017}}
                            TE_B {rise {first 0.0029 full 0.003} fall {first 0.0022 full 0.0031}}}
                      outputs {Z {capacitance 0.0013}}}
    }
}

tcltest::test reduce-22 {cache_library gives load_pins the charge to the threshold of each edge and a parked output's own capacitance} -body {
    puts "reduce: load pins from a measurement cache"
    set library [weft::net::cache_library [reduce_test::cache]]
    set results {}
    foreach edge {rise fall} {
        set pins [weft::net::load_pins ladder [reduce_test::pinned_network] $library $edge -cells $reduce_test::cells]
        lappend results $edge [dict map {node farads} $pins {format %.9g [expr {$farads * 1e15}]}]
    }
    set results
} -result {rise {n1 2 n2 2.9 n3 1.3} fall {n1 1.5 n2 2.2 n3 1.3}}

tcltest::test reduce-23 {cache_library fails on a pin without an edge's charge, an output without its capacitance, and a cache without cells} -body {
    set missing [reduce_test::cache]
    dict unset missing cells weft_inv_1 pins A fall
    set open [reduce_test::cache]
    dict unset open cells weft_ebufn_1 outputs Z capacitance
    list [reduce_test::failure {weft::net::cache_library $missing}] [reduce_test::failure {weft::net::cache_library $open}] \
        [reduce_test::failure {weft::net::cache_library {key x}}]
} -result {{cache tt_Tt_Vt: weft_inv_1 pin A holds no fall charge to the threshold} {cache tt_Tt_Vt: weft_ebufn_1 pin Z holds no capacitance} {the measurement cache holds no cells or key}}

tcltest::test reduce-24 {glue_reductions add the three-state driver's C_Z to C2 and leave an inverter's net as reduce gives it} -body {
    puts "reduce: C_Z of an enabled three-state driver"
    set cache [reduce_test::cache]
    set plain [reduce_test::pinned_network]
    dict set plain driver {instance u0 cell weft_inv_1 pin Y node d direction output}
    set three_state [dict replace $plain driver {instance u0 cell weft_ebufn_1 pin Z node d direction output}]
    foreach name {plain three_state} {
        set network [set $name]
        dict set network loads [lmap pin [dict get $network loads] {dict replace $pin cell [dict get $reduce_test::cells [dict get $pin instance]]}]
        set $name $network
    }
    set reductions [weft::net::glue_reductions [dict create a $plain b $three_state] $cache rise]
    list [format %.6g [expr {([dict get $reductions b c2] - [dict get $reductions a c2]) * 1e15}]] \
        [expr {[dict get $reductions a c1] == [dict get $reductions b c1] && [dict get $reductions a r1] == [dict get $reductions b r1]}] \
        [format %.6g [expr {[dict get $reductions a c_z] * 1e15}]]
} -result {1.3 1 0}
