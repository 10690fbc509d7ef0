# Pi models and Elmore delays of routed nets

namespace eval ::weft::net {
    # Farads of each Liberty capacitive_load_unit
    variable capacitance_units {ff 1e-15 pf 1e-12}
}

# Farads of one unit of a Liberty library's capacitances
proc ::weft::net::capacitance_unit {library} {
    variable capacitance_units
    set name [lindex [dict get $library args] 0]
    if {![weft::libread::has $library capacitive_load_unit]} {
        error "Liberty library $name has no capacitive_load_unit"
    }
    lassign [weft::libread::attribute $library capacitive_load_unit] scale unit
    set unit [string tolower $unit]
    if {![string is double -strict $scale] || $scale <= 0 || ![dict exists $capacitance_units $unit]} {
        error "Liberty library $name has capacitive_load_unit ([join [weft::libread::attribute $library capacitive_load_unit] {, }]), not a number of ff or pf"
    }
    return [expr {$scale * [dict get $capacitance_units $unit]}]
}

# Capacitance of each load pin of a net for an edge, from a corner's Liberty
#
# Returns NODE -> farads. An input takes its rise_capacitance or
# fall_capacitance. A three-state output parked on the net has no edge
# values and takes its capacitance, which holds for both edges. A pin
# takes its cell from the pin's cell key, or else from the option
#   -cells {INSTANCE CELL ...}
proc ::weft::net::load_pins {net network liberty_group edge args} {
    if {[llength $args] % 2} {
        error "net $net: the options $args are not pairs of a name and a value"
    }
    set options [dict create -cells {}]
    foreach {key value} $args {
        if {![dict exists $options $key]} {
            error "unknown option $key (the options are [join [dict keys $options] {, }])"
        }
        dict set options $key $value
    }
    if {$edge ni {rise fall}} {
        error "net $net: the edge is $edge, not rise or fall"
    }
    if {[catch {dict get $network loads} loads]} {
        error "net $net: the network is garbled, it has no loads"
    }
    set library [lindex [dict get $liberty_group args] 0]
    set farad [capacitance_unit $liberty_group]

    set result [dict create]
    foreach pin $loads {
        if {[catch {dict get $pin node} node] || [catch {dict get $pin instance} instance]
                || [catch {dict get $pin pin} name]} {
            error "net $net: the load pin '$pin' is garbled, it needs an instance, a pin and a node"
        }
        set where "net $net: load pin $node"

        # Find the pin's cell and its Liberty pin group
        if {[dict exists $pin cell]} {
            set cell [dict get $pin cell]
        } elseif {[dict exists $options -cells $instance]} {
            set cell [dict get $options -cells $instance]
        } else {
            error "$where: the cell of instance $instance is not known"
        }
        set cells [weft::libread::groups $liberty_group cell $cell]
        if {[llength $cells] != 1} {
            error "$where: Liberty library $library holds [llength $cells] cells $cell, not one"
        }
        set pins [weft::libread::groups [lindex $cells 0] pin $name]
        if {[llength $pins] != 1} {
            error "$where: cell $cell of Liberty library $library holds [llength $pins] pins $name, not one"
        }
        set group [lindex $pins 0]

        # Take the edge's capacitance, or a parked output's own
        if {[weft::libread::has $group ${edge}_capacitance]} {
            set attribute ${edge}_capacitance
        } elseif {[weft::libread::has $group three_state] && [weft::libread::has $group capacitance]} {
            set attribute capacitance
        } else {
            error "$where: pin $name of cell $cell in Liberty library $library has no ${edge}_capacitance"
        }
        set value [weft::libread::attribute $group $attribute]
        if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value] || $value <= 0} {
            error "$where: pin $name of cell $cell in Liberty library $library has $attribute '$value', not a capacitance above zero"
        }
        if {![dict exists $result $node]} {
            dict set result $node 0.0
        }
        dict set result $node [expr {[dict get $result $node] + $value * $farad}]
    }
    return $result
}

# Checked number of a network element, or nothing
proc ::weft::net::element_value {value} {
    if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
        return ""
    }
    return [expr {double($value)}]
}

# Tree of a net from its driver, with the capacitance at each node
#
# Returns order (the nodes from the driver outwards, each after its parent),
# parents (NODE -> {PARENT OHMS}) and farads (NODE -> capacitance at it).
# Coupling capacitors count to ground, the usual grounded-coupling choice,
# and each pin capacitance adds at its node.
proc ::weft::net::rc_tree {net network pin_caps} {
    # Check the network's parts
    if {[catch {dict size $network}]} {
        error "net $net: the network is garbled, it is not a dictionary"
    }
    foreach key {driver loads nodes resistors capacitors} {
        if {![dict exists $network $key]} {
            error "net $net: the network is garbled, it has no $key"
        }
    }
    if {[catch {dict get $network driver node} driver]} {
        error "net $net: the network is garbled, its driver has no node"
    }
    if {[catch {dict size [dict get $network nodes]}] || [catch {dict size $pin_caps}]} {
        error "net $net: the network is garbled, its nodes or pin capacitances are not a dictionary"
    }
    set nodes [dict get $network nodes]
    set loads {}
    foreach pin [dict get $network loads] {
        if {[catch {dict get $pin node} node]} {
            error "net $net: the network is garbled, the load pin '$pin' has no node"
        }
        lappend loads $node
    }
    foreach node [list $driver {*}$loads] {
        if {![dict exists $nodes $node]} {
            error "net $net: pin node $node is not a node of the network"
        }
    }

    # Gather the capacitance at each node
    set farads [dict create]
    dict for {node entry} $nodes {
        dict set farads $node 0.0
    }
    foreach capacitor [dict get $network capacitors] {
        if {[llength $capacitor] != 3 || [set value [element_value [lindex $capacitor 2]]] eq ""} {
            error "net $net: the network is garbled, the capacitor '$capacitor' is not a node, a net and farads"
        }
        lassign $capacitor node other
        if {![dict exists $nodes $node]} {
            error "net $net: the capacitor at $node is not on a node of the network"
        }
        if {$value <= 0} {
            error "net $net: the capacitor at $node[expr {$other eq "" ? "" : " to $other"}] is $value F, not above zero"
        }
        dict set farads $node [expr {[dict get $farads $node] + $value}]
    }
    dict for {node value} $pin_caps {
        if {![dict exists $nodes $node]} {
            error "net $net: the pin capacitance at $node is not on a node of the network"
        }
        set checked [element_value $value]
        if {$checked eq "" || $checked <= 0} {
            error "net $net: the pin capacitance at $node is '$value', not farads above zero"
        }
        dict set farads $node [expr {[dict get $farads $node] + $checked}]
    }

    # Link the nodes by their resistors
    set links [dict create]
    set index 0
    foreach resistor [dict get $network resistors] {
        if {[llength $resistor] != 4 || [set ohms [element_value [lindex $resistor 2]]] eq ""} {
            error "net $net: the network is garbled, the resistor '$resistor' is not two nodes, ohms and a layer"
        }
        lassign $resistor first second
        foreach node [list $first $second] {
            if {![dict exists $nodes $node]} {
                error "net $net: the resistor between $first and $second ends at $node, which is not a node of the network"
            }
        }
        if {$ohms <= 0} {
            error "net $net: the resistor between $first and $second is $ohms ohm, not above zero"
        }
        if {$first eq $second} {
            error "net $net: the resistor between $first and $second ends where it starts"
        }
        dict lappend links $first [list $second $ohms $index]
        dict lappend links $second [list $first $ohms $index]
        incr index
    }

    # Walk the tree from the driver
    # A node met a second time, through another resistor, closes a loop,
    # and the net is then solved node by node.
    set parents [dict create $driver {}]
    set through [dict create $driver -1]
    set order {}
    set loop 0
    set stack [list $driver]
    while {[llength $stack] > 0} {
        set node [lindex $stack end]
        set stack [lrange $stack 0 end-1]
        lappend order $node
        if {![dict exists $links $node]} {
            continue
        }
        foreach link [dict get $links $node] {
            lassign $link next ohms index
            if {$index == [dict get $through $node]} {
                continue
            }
            if {[dict exists $parents $next]} {
                set loop 1
                continue
            }
            dict set parents $next [list $node $ohms]
            dict set through $next $index
            lappend stack $next
        }
    }

    # Fail on any node that the walk did not reach
    foreach node $loads {
        if {![dict exists $parents $node]} {
            error "net $net: load pin $node has no path from the driver $driver"
        }
    }
    dict for {node entry} $nodes {
        if {![dict exists $parents $node]} {
            error "net $net: node $node has no path from the driver $driver"
        }
    }
    set resistors [lmap resistor [dict get $network resistors] {lrange $resistor 0 2}]
    set ports [expr {[dict exists $network ports] ? [dict get $network ports] : {}}]
    foreach port $ports {
        if {![dict exists $parents $port]} {
            error "net $net: port $port has no path from the driver $driver"
        }
    }
    return [dict create order $order parents $parents farads $farads loads $loads ports $ports loop $loop resistors $resistors]
}

# Voltage moments of a network with loops, from its nodal equations
#
# With the driver node held at a unit step, each node's voltage is
# 1 + m1 s + m2 s^2 + ..., and G m(k+1) = -C m(k) on the other nodes.
# Returns moments {y1 y2 y3} and elmore (NODE -> -m1).
proc ::weft::net::nodal {tree} {
    set driver [lindex [dict get $tree order] 0]
    set farads [dict get $tree farads]
    set nodes [lrange [dict get $tree order] 1 end]
    set count [llength $nodes]
    set index [dict create]
    foreach node $nodes {
        dict set index $node [dict size $index]
    }

    # Conductance matrix without the driver's row and column
    set row [lrepeat $count 0.0]
    set matrix [lrepeat $count $row]
    foreach resistor [dict get $tree resistors] {
        lassign $resistor first second ohms
        set conductance [expr {1.0 / $ohms}]
        foreach {a b} [list $first $second $second $first] {
            if {$a eq $driver} {
                continue
            }
            set i [dict get $index $a]
            lset matrix $i $i [expr {[lindex $matrix $i $i] + $conductance}]
            if {$b ne $driver} {
                set j [dict get $index $b]
                lset matrix $i $j [expr {[lindex $matrix $i $j] - $conductance}]
            }
        }
    }

    # Solve for the first two moments by Gaussian elimination
    set y1 [tcl::mathop::+ 0.0 {*}[dict values $farads]]
    set moment [lrepeat $count 1.0]
    set moments [list $y1]
    set first {}
    foreach order {1 2} {
        set right [lmap node $nodes value $moment {expr {-[dict get $farads $node] * $value}}]
        set moment [solve $matrix $right]
        lappend moments [tcl::mathop::+ 0.0 {*}[lmap node $nodes value $moment {expr {[dict get $farads $node] * $value}}]]
        if {$order == 1} {
            set first $moment
        }
    }
    set elmore [dict create $driver 0.0]
    foreach node $nodes value $first {
        dict set elmore $node [expr {-$value}]
    }
    return [dict create moments $moments elmore $elmore]
}

# Solution of a linear system by Gaussian elimination with partial pivoting
proc ::weft::net::solve {matrix right} {
    set count [llength $right]
    for {set column 0} {$column < $count} {incr column} {
        set pivot $column
        for {set i [expr {$column + 1}]} {$i < $count} {incr i} {
            if {abs([lindex $matrix $i $column]) > abs([lindex $matrix $pivot $column])} {
                set pivot $i
            }
        }
        if {[lindex $matrix $pivot $column] == 0} {
            error "the nodal equations are singular"
        }
        if {$pivot != $column} {
            set swap [lindex $matrix $pivot]
            lset matrix $pivot [lindex $matrix $column]
            lset matrix $column $swap
            set swap [lindex $right $pivot]
            lset right $pivot [lindex $right $column]
            lset right $column $swap
        }
        set lead [lindex $matrix $column $column]
        for {set i [expr {$column + 1}]} {$i < $count} {incr i} {
            set factor [expr {[lindex $matrix $i $column] / $lead}]
            if {$factor == 0} {
                continue
            }
            for {set j $column} {$j < $count} {incr j} {
                lset matrix $i $j [expr {[lindex $matrix $i $j] - $factor * [lindex $matrix $column $j]}]
            }
            lset right $i [expr {[lindex $right $i] - $factor * [lindex $right $column]}]
        }
    }
    set result [lrepeat $count 0.0]
    for {set i [expr {$count - 1}]} {$i >= 0} {incr i -1} {
        set sum [lindex $right $i]
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            set sum [expr {$sum - [lindex $matrix $i $j] * [lindex $result $j]}]
        }
        lset result $i [expr {$sum / [lindex $matrix $i $i]}]
    }
    return $result
}

# Moments and downstream capacitance of a net's tree, from the leaves up
#
# Returns moments {y1 y2 y3}, downstream (NODE -> farads at and beyond it)
# and the tree of rc_tree. A net with a loop gives its moments and Elmore
# delays from its nodal equations instead.
proc ::weft::net::fold {net network pin_caps} {
    set tree [rc_tree $net $network $pin_caps]
    if {[dict get $tree loop]} {
        set solved [nodal $tree]
        return [dict create moments [dict get $solved moments] elmore [dict get $solved elmore] tree $tree]
    }
    set first [dict get $tree farads]
    set second [dict create]
    set third [dict create]
    foreach node [dict get $tree order] {
        dict set second $node 0.0
        dict set third $node 0.0
    }

    # Carry each node's admittance through its resistor into its parent
    # Y / (1 + R Y) to third order in s, with Y = a s + b s^2 + c s^3.
    set downstream [dict create]
    foreach node [lreverse [dict get $tree order]] {
        set a [dict get $first $node]
        set b [dict get $second $node]
        set c [dict get $third $node]
        dict set downstream $node $a
        lassign [dict get $tree parents $node] parent ohms
        if {$parent eq ""} {
            continue
        }
        dict set first $parent [expr {[dict get $first $parent] + $a}]
        dict set second $parent [expr {[dict get $second $parent] + $b - $ohms * $a * $a}]
        dict set third $parent [expr {[dict get $third $parent] + $c - 2.0 * $ohms * $a * $b + $ohms * $ohms * $a * $a * $a}]
    }
    set driver [lindex [dict get $tree order] 0]
    return [dict create moments [list [dict get $first $driver] [dict get $second $driver] [dict get $third $driver]] \
        downstream $downstream tree $tree]
}

# First three moments of a net's driving-point admittance
#
# Y(s) = y1 s + y2 s^2 + y3 s^3 + ... seen from the driver node, in F, s F
# and s^2 F. Returns {y1 y2 y3}.
proc ::weft::net::moments {net network pin_caps} {
    return [dict get [fold $net $network $pin_caps] moments]
}

# O'Brien-Savarino pi model of three admittance moments
#
# Returns c2 (at the driver), r1 and c1 (at the far end), as a SPEF
# *C2_R1_C1 orders them. The far capacitor is y2^2 / y3, since a pi of
# those three has y2 = -R1 C1^2 and y3 = R1^2 C1^3. Moments with y2 and y3
# both zero are a lumped capacitor, which sits whole at the driver.
proc ::weft::net::pi_model {y1 y2 y3} {
    foreach name {y1 y2 y3} {
        set value [set $name]
        if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
            error "the moment $name is '$value', not a number"
        }
    }
    if {$y1 <= 0} {
        error "the moment y1 is $y1, not a capacitance above zero"
    }
    if {$y2 == 0 && $y3 == 0} {
        return [dict create c2 [expr {double($y1)}] r1 0.0 c1 0.0]
    }
    if {$y2 >= 0 || $y3 <= 0} {
        error "the moments y2 $y2 and y3 $y3 are not those of an RC tree, which has y2 below zero and y3 above it"
    }
    set c1 [expr {double($y2) * $y2 / $y3}]
    set c2 [expr {$y1 - $c1}]

    # Set a C2 within rounding of zero to zero
    # A net with all of its capacitance beyond the resistor leaves C2 at
    # about 1e-16 of y1 either side of zero, and a SPEF can't hold a
    # capacitor below zero.
    if {abs($c2) <= 1e-12 * $y1} {
        set c2 0.0
    } elseif {$c2 < 0} {
        error "the moments y1 $y1, y2 $y2 and y3 $y3 give C1 [format %.6g $c1] above y1, which no RC tree does"
    }
    return [dict create c2 $c2 r1 [expr {-double($y3) * $y3 / (double($y2) * $y2 * $y2)}] c1 $c1]
}

# Elmore delay from a net's driver to each load pin, in seconds
#
# Each resistor on the path adds its ohms times the capacitance beyond it.
# Returns LOADNODE -> seconds, for every load pin and port.
proc ::weft::net::elmore {net network pin_caps} {
    return [elmore_of [fold $net $network $pin_caps]]
}

# Elmore delays of the load pins of a folded tree
proc ::weft::net::elmore_of {folded} {
    set tree [dict get $folded tree]
    if {[dict exists $folded elmore]} {
        set delays [dict get $folded elmore]
    } else {
        set downstream [dict get $folded downstream]
        set delays [dict create]
        foreach node [dict get $tree order] {
            lassign [dict get $tree parents $node] parent ohms
            if {$parent eq ""} {
                dict set delays $node 0.0
            } else {
                dict set delays $node [expr {[dict get $delays $parent] + $ohms * [dict get $downstream $node]}]
            }
        }
    }
    set result [dict create]
    foreach node [concat [dict get $tree loads] [dict get $tree ports]] {
        dict set result $node [dict get $delays $node]
    }
    return $result
}

# Moments, pi model and Elmore delays of a net
#
# The option -c_z FARADS adds an enabled three-state driver's own
# capacitance to C2, for a reduced SPEF, since OpenSTA adds no pin
# capacitance to a reduced net and the driver's tables count it. It leaves
# the moments and the Elmore delays as they are.
proc ::weft::net::reduce {net network pin_caps args} {
    if {[llength $args] % 2} {
        error "net $net: the options $args are not pairs of a name and a value"
    }
    set options [dict create -c_z 0.0]
    foreach {key value} $args {
        if {![dict exists $options $key]} {
            error "unknown option $key (the options are [join [dict keys $options] {, }])"
        }
        dict set options $key $value
    }
    set c_z [element_value [dict get $options -c_z]]
    if {$c_z eq "" || $c_z < 0} {
        error "net $net: -c_z is '[dict get $options -c_z]', not farads of zero or more"
    }

    set folded [fold $net $network $pin_caps]
    lassign [dict get $folded moments] y1 y2 y3
    try {
        set pi [pi_model $y1 $y2 $y3]
    } on error {message} {
        error "net $net: $message"
    }
    return [dict create y1 $y1 y2 $y2 y3 $y3 c2 [expr {[dict get $pi c2] + $c_z}] r1 [dict get $pi r1] \
        c1 [dict get $pi c1] elmore [elmore_of $folded] c_z $c_z]
}

# Pin capacitances of a measurement cache as a Liberty group for load_pins
#
# The reduced nets take the receivers' capacitance from the cache, as the
# Liberty writer does, so a change to the writer remakes no SPEF. An input
# gets the charge to its threshold of each edge, and a three-state output
# its own capacitance with the driver disabled, in pF.
proc ::weft::net::cache_library {cache} {
    if {![dict exists $cache cells] || ![dict exists $cache key]} {
        error "the measurement cache holds no cells or key"
    }
    set cells {}
    dict for {cell measured} [dict get $cache cells] {
        set pins {}
        if {[dict exists $measured pins]} {
            dict for {pin charges} [dict get $measured pins] {
                set attributes {}
                foreach edge {rise fall} {
                    if {![dict exists $charges $edge first]} {
                        error "cache [dict get $cache key]: $cell pin $pin holds no $edge charge to the threshold"
                    }
                    lappend attributes [list ${edge}_capacitance [dict get $charges $edge first]]
                }
                lappend pins [dict create type pin args [list $pin] attributes $attributes groups {}]
            }
        }
        if {[dict exists $measured outputs]} {
            dict for {pin output} [dict get $measured outputs] {
                if {![dict exists $output capacitance]} {
                    error "cache [dict get $cache key]: $cell pin $pin holds no capacitance"
                }
                lappend pins [dict create type pin args [list $pin] \
                    attributes [list [list three_state cache] [list capacitance [dict get $output capacitance]]] groups {}]
            }
        }
        lappend cells [dict create type cell args [list $cell] attributes {} groups $pins]
    }
    return [dict create type library args [list "cache [dict get $cache key]"] \
        attributes [list [list capacitive_load_unit {1 pf}]] groups $cells]
}
