# SPEF of routed nets

namespace eval ::weft::spef {
    # Units of the written files, with the SI value of each
    variable units {T_UNIT {NS 1e-9} C_UNIT {FF 1e-15} R_UNIT {OHM 1.0} L_UNIT {HENRY 1.0}}
    variable directions {input I output O inout B}
}

# SPEF name of a design object
# Characters other than letters, digits, underscores and bus brackets are
# escaped, since the reader takes them as dividers, delimiters or operators.
proc ::weft::spef::name {text} {
    return [regsub -all {[^A-Za-z0-9_\[\]]} $text {\\&}]
}

# Number in a file unit
proc ::weft::spef::number {value unit} {
    variable units
    return [format %.6g [expr {$value / [lindex [dict get $units $unit] 1]}]]
}

# Header lines of a file
proc ::weft::spef::header {design flow} {
    variable units
    set lines [list {*SPEF "IEEE 1481-1998"} "*DESIGN \"$design\"" {*DATE ""} {*VENDOR "weft-drive"} \
        {*PROGRAM "weft::spef"} {*VERSION "1"} "*DESIGN_FLOW \"$flow\"" {*DIVIDER /} {*DELIMITER :} \
        {*BUS_DELIMITER [ ]}]
    dict for {keyword entry} $units {
        lappend lines "*$keyword 1 [lindex $entry 0]"
    }
    return $lines
}

# Checked number of a network, or an error naming the net
proc ::weft::spef::checked {net value what {zero 0}} {
    if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]
            || !($value > 0 || ($zero && $value == 0))} {
        error "net $net: $what is '$value', not a number [expr {$zero ? "of zero or more" : "above zero"}]"
    }
    return [expr {double($value)}]
}

# Pin of a network checked, with its SPEF name and direction letter
proc ::weft::spef::pin {net pin role} {
    variable directions
    foreach key {instance pin node direction} {
        if {[catch {dict get $pin $key} value] || $value eq ""} {
            error "net $net: the $role '$pin' has no $key"
        }
    }
    set direction [dict get $pin direction]
    if {![dict exists $directions $direction]} {
        error "net $net: the $role [dict get $pin node] has direction $direction, not one of [join [dict keys $directions] {, }]"
    }
    return [list [dict get $pin node] "[name [dict get $pin instance]]:[name [dict get $pin pin]]" \
        [dict get $directions $direction]]
}

# Network of a net checked, with its nodes' SPEF names
#
# Returns driver and loads ({NODE NAME LETTER} each), ports, names
# (NODE -> SPEF name), order (the nodes in the network's order), farads
# (NODE -> capacitance at it) and resistors
# ({NAME NAME OHMS} each). Pin nodes take INSTANCE:PIN, ports their own
# name and every other node NET:N in the network's order.
proc ::weft::spef::network {net network} {
    if {[catch {dict size $network}]} {
        error "net $net: the network is not a dictionary"
    }
    foreach key {driver loads ports nodes resistors capacitors} {
        if {![dict exists $network $key]} {
            error "net $net: the network has no $key"
        }
    }
    if {[dict size [dict get $network driver]] == 0} {
        error "net $net has no driver"
    }
    set nodes [dict get $network nodes]
    if {[catch {dict size $nodes}] || [dict size $nodes] == 0} {
        error "net $net: the network has no nodes"
    }
    if {[llength [dict get $network resistors]] == 0 && [llength [dict get $network capacitors]] == 0} {
        error "net $net: the network holds neither a resistor nor a capacitor"
    }

    # Name the pins, then the ports, then the inner nodes
    set names [dict create]
    set driver [pin $net [dict get $network driver] driver]
    if {[lindex $driver 2] eq "I"} {
        error "net $net: the driver [lindex $driver 0] is an input"
    }
    set loads {}
    foreach load [dict get $network loads] {
        lappend loads [pin $net $load "load pin"]
    }
    foreach entry [list $driver {*}$loads] {
        lassign $entry node spef_name
        if {![dict exists $nodes $node]} {
            error "net $net: pin node $node is not a node of the network"
        }
        if {[dict exists $names $node]} {
            error "net $net: pin node $node is given twice"
        }
        dict set names $node $spef_name
    }
    foreach port [dict get $network ports] {
        if {![dict exists $nodes $port]} {
            error "net $net: port $port is not a node of the network"
        }
        dict set names $port [name $port]
    }
    set count 0
    foreach node [dict keys $nodes] {
        if {![dict exists $names $node]} {
            dict set names $node "[name $net]:[incr count]"
        }
    }

    # Add up the capacitance at each node
    # Coupling capacitors count to ground at their own node, because the
    # network names only the other net and not its node.
    set farads [dict create]
    foreach capacitor [dict get $network capacitors] {
        if {[llength $capacitor] != 3} {
            error "net $net: the capacitor '$capacitor' is not a node, another net and farads"
        }
        lassign $capacitor node other value
        if {![dict exists $nodes $node]} {
            error "net $net: the capacitor at $node is not on a node of the network"
        }
        set value [checked $net $value "the capacitor at $node[expr {$other eq "" ? "" : " to $other"}]" 1]
        if {[dict exists $farads $node]} {
            set value [expr {[dict get $farads $node] + $value}]
        }
        dict set farads $node $value
    }

    # Name each resistor's ends
    set resistors {}
    foreach resistor [dict get $network resistors] {
        if {[llength $resistor] < 3} {
            error "net $net: the resistor '$resistor' is not two nodes and ohms"
        }
        lassign $resistor first second ohms
        foreach node [list $first $second] {
            if {![dict exists $nodes $node]} {
                error "net $net: the resistor between $first and $second ends at $node, which is not a node of the network"
            }
        }
        set ohms [checked $net $ohms "the resistor between $first and $second"]
        lappend resistors [list [dict get $names $first] [dict get $names $second] $ohms]
    }
    return [dict create driver $driver loads $loads ports [dict get $network ports] names $names \
        order [dict keys $nodes] farads $farads resistors $resistors]
}

# Connection lines of a checked network
#
# A port on a net that a cell drives is an output of the design.
proc ::weft::spef::connections {checked} {
    set lines [list *CONN]
    foreach port [dict get $checked ports] {
        lappend lines "*P [name $port] O"
    }
    foreach entry [list [dict get $checked driver] {*}[dict get $checked loads]] {
        lassign $entry node spef_name letter
        lappend lines "*I $spef_name $letter"
    }
    return $lines
}

# Lines of a file, written whole or not at all
proc ::weft::spef::write {path lines} {
    file mkdir [file dirname $path]
    set channel [open $path.part w]
    try {
        puts $channel [join $lines \n]
    } finally {
        close $channel
    }
    file rename -force $path.part $path
    return $path
}

# Ports of the nets, for the file's port section
proc ::weft::spef::port_lines {networks} {
    set ports {}
    dict for {net network} $networks {
        if {[dict exists $network ports]} {
            lappend ports {*}[dict get $network ports]
        }
    }
    if {[llength $ports] == 0} {
        return {}
    }
    return [list *PORTS {*}[lmap port [lsort -unique $ports] {list [name $port] O}] ""]
}

# Detailed SPEF of a corner's networks, wire only
#
# The networks must already be at the corner's temperature. OpenSTA adds
# each pin's capacitance from Liberty.
proc ::weft::spef::detailed {path networks design} {
    if {[catch {dict size $networks} size] || $size == 0} {
        error "no networks to write to $path"
    }
    set lines [header $design "PIN_CAP NONE"]
    lappend lines "" {*}[port_lines $networks]
    dict for {net network} $networks {
        set checked [network $net $network]

        # Write the capacitors in the order of the nodes
        set capacitors {}
        set total 0.0
        foreach node [dict get $checked order] {
            if {[dict exists $checked farads $node] && [dict get $checked farads $node] > 0} {
                set value [dict get $checked farads $node]
                lappend capacitors "[expr {[llength $capacitors] + 1}] [dict get $checked names $node] [number $value C_UNIT]"
                set total [expr {$total + $value}]
            }
        }
        lappend lines "*D_NET [name $net] [number $total C_UNIT]" {*}[connections $checked]
        if {[llength $capacitors] > 0} {
            lappend lines *CAP {*}$capacitors
        }
        if {[llength [dict get $checked resistors]] > 0} {
            lappend lines *RES
            set count 0
            foreach resistor [dict get $checked resistors] {
                lassign $resistor first second ohms
                lappend lines "[incr count] $first $second [number $ohms R_UNIT]"
            }
        }
        lappend lines *END ""
    }
    return [write $path $lines]
}

# Reduced SPEF of a corner and edge, receivers included
#
# The reductions hold NET -> {c2 C2 r1 R1 c1 C1 elmore {LOADNODE SECONDS ...}}
# in farads, ohms and seconds, with an enabled three-state driver's C_Z
# already in C2. The driver's cell is its pin's cell key, or else comes from
# the option
#   -cells {INSTANCE CELL ...}
proc ::weft::spef::reduced {path networks reductions design args} {
    if {[llength $args] % 2} {
        error "the options $args are not pairs of a name and a value"
    }
    set options [dict create -cells {}]
    foreach {key value} $args {
        if {![dict exists $options $key]} {
            error "unknown option $key (the options are [join [dict keys $options] {, }])"
        }
        dict set options $key $value
    }
    if {[catch {dict size $networks} size] || $size == 0} {
        error "no networks to write to $path"
    }
    set lines [header $design "PIN_CAP INPUT_OUTPUT"]
    lappend lines "" {*}[port_lines $networks]
    dict for {net network} $networks {
        set checked [network $net $network]
        if {[catch {dict exists $reductions $net} found] || !$found} {
            error "net $net has no reduction"
        }
        set reduction [dict get $reductions $net]

        # Check the pi and the driver's cell
        foreach key {c2 r1 c1 elmore} {
            if {[catch {dict exists $reduction $key} found] || !$found} {
                error "net $net: the reduction has no $key"
            }
        }
        set c2 [checked $net [dict get $reduction c2] "the reduction's c2" 1]
        set r1 [checked $net [dict get $reduction r1] "the reduction's r1" 1]
        set c1 [checked $net [dict get $reduction c1] "the reduction's c1" 1]
        if {$c2 + $c1 <= 0} {
            error "net $net: the reduction holds no capacitance"
        }
        set driver [dict get $network driver]
        if {[dict exists $driver cell]} {
            set cell [dict get $driver cell]
        } elseif {[dict exists $options -cells [dict get $driver instance]]} {
            set cell [dict get $options -cells [dict get $driver instance]]
        } else {
            error "net $net: the cell of the driver [dict get $driver node] is not known"
        }

        # Take an Elmore delay for every load pin and port
        set elmore [dict get $reduction elmore]
        set loads {}
        foreach node [concat [lmap entry [dict get $checked loads] {lindex $entry 0}] [dict get $checked ports]] {
            if {[catch {dict exists $elmore $node} found] || !$found} {
                error "net $net: the reduction has no Elmore delay to $node"
            }
            set seconds [checked $net [dict get $elmore $node] "the Elmore delay to $node" 1]
            lappend loads "*RC [dict get $checked names $node] [number $seconds T_UNIT]"
        }
        lappend lines "*R_NET [name $net] [number [expr {$c2 + $c1}] C_UNIT]" \
            "*DRIVER [lindex [dict get $checked driver] 1]" "*CELL [name $cell]" \
            "*C2_R1_C1 [number $c2 C_UNIT] [number $r1 R_UNIT] [number $c1 C_UNIT]" *LOADS {*}$loads *END ""
    }
    return [write $path $lines]
}

# Cell of each instance of a flat structural Verilog netlist
proc ::weft::spef::instance_cells {path} {
    set text [weft::proof::slurp $path netlist]
    regsub -all {//[^\n]*} $text "" text
    regsub -all {/\*.*?\*/} $text "" text

    set cells [dict create]
    foreach statement [split $text ";"] {
        if {[regexp {^\s*(\\\S+|[A-Za-z_][A-Za-z0-9_$]*)\s+(\\\S+|[A-Za-z_][A-Za-z0-9_$]*)\s*\(} $statement -> cell instance]
                && $cell ni {module input output inout wire assign reg supply0 supply1 tri}} {
            dict set cells [string trimleft $instance \\] [string trimleft $cell \\]
        }
    }
    if {[dict size $cells] == 0} {
        error "the netlist $path holds no instance"
    }
    return $cells
}
