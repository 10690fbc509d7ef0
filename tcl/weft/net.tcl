# Routed net networks

namespace eval ::weft::net {
    # Nets of the glue block: the proof nets, then the nets from each load
    # cell's output to its port, and the driver of the net that several drive
    variable proof_nets {sense_long sense_tree bus_enable bus logic_short}
    variable port_nets {sense_out bus_out bus_copy drive_1 drive_2 drive_3 drive_4 drive_5 drive_6 drive_7 logic_out}
    variable glue_nets [concat $proof_nets $port_nets]
    variable glue_drivers {bus bus_driver/Z}
    # Magic paint layer and node label prefix of each LEF routing layer
    variable layers {
        li1  {paint locali label li}
        met1 {paint metal1 label m1}
        met2 {paint metal2 label m2}
        met3 {paint metal3 label m3}
        met4 {paint metal4 label m4}
        met5 {paint metal5 label m5}
    }
    # Node label prefix of each Magic paint type
    variable paints {locali li metal1 m1 metal2 m2 metal3 m3 metal4 m4 metal5 m5}
    # Routing layers from the bottom up, with a contact between each pair
    variable stack {li m1 m2 m3 m4 m5}
    # Farthest, in microns, that a resistor's end may lie off the track of
    # a place of a name given at several places. A wire into a port can
    # jog along the block's edge before it turns, and one resistor holds
    # both legs. The glue routes need 1.98 um for the met2 jog into the
    # drive_7 port.
    variable track_bound 2.5
    # Kit resistor model of each layer, for its temperature coefficients
    variable models {
        li   sky130_fd_pr__res_generic_l1
        m1   sky130_fd_pr__res_generic_m1
        m2   sky130_fd_pr__res_generic_m2
        m3   sky130_fd_pr__res_generic_m3
        m4   sky130_fd_pr__res_generic_m4
        m5   sky130_fd_pr__res_generic_m5
        mcon mrcl1
        via1 mrcvia
        via2 mrcvia2
        via3 mrcvia3
        via4 mrcvia4
    }
    # Contact types of a saved Magic layout, with the layers they join
    variable contacts {
        viali {li m1 mcon}
        mcon  {li m1 mcon}
        via1  {m1 m2 via1}
        via2  {m2 m3 via2}
        via3  {m3 m4 via3}
        via4  {m4 m5 via4}
    }
}

# Pins of the macros in LEF files
#
# Returns macro -> pin -> {direction DIR use USE shapes {{layer x1 y1 x2 y2} ...}}
# in microns. DIRECTION OUTPUT TRISTATE reads as output.
proc ::weft::net::lef_pins {paths} {
    set macros {}
    foreach path $paths {
        if {![file readable $path]} {
            error "cannot read the LEF file $path"
        }
        set channel [open $path]
        set text [::read $channel]
        close $channel

        set macro ""
        set pin ""
        set layer ""
        set skip ""
        set number 0
        foreach line [split $text \n] {
            incr number
            set words [regexp -all -inline {[^\s;]+} $line]
            if {[llength $words] == 0 || [string index [lindex $words 0] 0] eq "#"} {
                continue
            }
            set key [string toupper [lindex $words 0]]

            # Skip obstructions and property blocks
            if {$skip ne ""} {
                if {$key eq "END" && [llength $words] == 1 && $skip eq "OBS"} {
                    set skip ""
                } elseif {$key eq "END" && [lindex $words 1] eq $skip} {
                    set skip ""
                }
                continue
            }
            if {$macro eq ""} {
                if {$key eq "MACRO"} {
                    set macro [lindex $words 1]
                    dict set macros $macro {}
                } elseif {$key in {PROPERTYDEFINITIONS}} {
                    set skip $key
                }
                continue
            }
            if {$pin eq ""} {
                switch -- $key {
                    ORIGIN {
                        if {[lindex $words 1] != 0 || [lindex $words 2] != 0} {
                            error "LEF file $path line $number: macro $macro has ORIGIN [lrange $words 1 2], and its pin shapes are read as placed at 0 0"
                        }
                    }
                    PIN {
                        set pin [lindex $words 1]
                        dict set macros $macro $pin [dict create direction "" use signal shapes {}]
                        set layer ""
                    }
                    OBS {
                        set skip OBS
                    }
                    END {
                        if {[lindex $words 1] eq $macro} {
                            set macro ""
                        }
                    }
                }
                continue
            }
            switch -- $key {
                DIRECTION {
                    dict set macros $macro $pin direction [string tolower [lindex $words 1]]
                }
                USE {
                    dict set macros $macro $pin use [string tolower [lindex $words 1]]
                }
                LAYER {
                    set layer [lindex $words 1]
                }
                RECT {
                    set numbers [lrange $words 1 end]
                    if {[string toupper [lindex $numbers 0]] eq "MASK"} {
                        set numbers [lrange $numbers 2 end]
                    }
                    if {[llength $numbers] != 4 || [catch {lmap value $numbers {expr {double($value)}}} numbers]} {
                        error "LEF file $path line $number: macro $macro pin $pin has a RECT that is not four numbers: [string trim $line]"
                    }
                    if {$layer eq ""} {
                        error "LEF file $path line $number: macro $macro pin $pin has a RECT before any LAYER"
                    }
                    dict with macros $macro $pin {
                        lappend shapes [list $layer {*}$numbers]
                    }
                }
                END {
                    if {[lindex $words 1] eq $pin} {
                        if {[dict get $macros $macro $pin direction] eq ""} {
                            error "LEF file $path: macro $macro pin $pin has no DIRECTION"
                        }
                        set pin ""
                    }
                }
            }
        }
        if {$macro ne ""} {
            error "LEF file $path ends inside macro $macro"
        }
    }
    return $macros
}

# Words of an extraction file line, quotes removed
proc ::weft::net::words {line} {
    set words {}
    foreach {-> quoted plain} [regexp -all -inline {"([^"]*)"|(\S+)} $line] {
        lappend words [expr {$quoted ne "" ? $quoted : $plain}]
    }
    return $words
}

# Checked number of an extraction file
proc ::weft::net::number {value} {
    if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
        error "'$value' is not a number"
    }
    return [expr {double($value)}]
}

# Root of a name in the merged-name table
proc ::weft::net::root {parentsName name} {
    upvar 1 $parentsName parents
    set path {}
    while {[dict exists $parents $name] && [dict get $parents $name] ne $name} {
        lappend path $name
        set name [dict get $parents $name]
    }
    foreach step $path {
        dict set parents $step $name
    }
    return $name
}

# Block extraction: instances, ports, names merged into nets, capacitances
#
# Reads TOP.ext as Magic writes it. Capacitances are in farads, lengths in
# microns. Every name that Magic merges into a net maps to the net's root
# name in the parents table. The shapes table holds each port's rectangles
# as {X1 Y1 X2 Y2 LAYER} in extraction units.
proc ::weft::net::read_ext {path} {
    if {![file readable $path]} {
        error "cannot read the extraction $path"
    }
    set channel [open $path]
    set lines [split [::read $channel] \n]
    close $channel

    set result [dict create unit {} farad {} instances {} ports {} shapes {} nodes {} merges {} caps {} substrate {} parents {}]
    set parents {}
    set number 0
    foreach line $lines {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        set words [words $line]
        set key [lindex $words 0]
        try {
            switch -- $key {
                scale {
                    lassign [lrange $words 1 3] rscale cscale lscale
                    # The third number is the length unit in 1e-8 of the
                    # style's output unit, which is the micron except in
                    # the si variant
                    dict set result farad [expr {[number $cscale] * 1e-18}]
                    dict set result unit [expr {[number $lscale] * 1e-8}]
                }
                style {
                    if {[string match *(si)* [lindex $words 1]]} {
                        error "style [lindex $words 1] gives lengths in metres, use a micron style"
                    }
                }
                use {
                    if {[llength $words] != 9} {
                        error "a use needs a cell, an instance and six transform numbers"
                    }
                    dict set result instances [lindex $words 2] [dict create cell [lindex $words 1] \
                        transform [lmap value [lrange $words 3 8] {number $value}]]
                }
                port {
                    if {[llength $words] != 8} {
                        error "a port needs a name, a number, a rectangle and a layer"
                    }
                    set name [lindex $words 1]
                    if {$name ni [dict get $result ports]} {
                        dict lappend result ports $name
                    }
                    set shape [list {*}[lmap value [lrange $words 3 6] {number $value}] [lindex $words 7]]
                    set shapes [expr {[dict exists $result shapes $name] ? [dict get $result shapes $name] : {}}]
                    dict set result shapes $name [linsert $shapes end $shape]
                }
                node - substrate {
                    if {[llength $words] < 6} {
                        error "a $key needs a name, a resistance, a capacitance and a place"
                    }
                    set name [lindex $words 1]
                    dict set result nodes $name [number [lindex $words 3]]
                    if {![dict exists $parents $name]} {
                        dict set parents $name $name
                    }
                    if {$key eq "substrate"} {
                        dict set result substrate $name
                    }
                }
                merge {
                    if {[llength $words] < 3} {
                        error "a merge needs two names"
                    }
                    lassign $words -> first second delta
                    foreach name [list $first $second] {
                        if {![dict exists $parents $name]} {
                            dict set parents $name $name
                        }
                    }
                    set a [root parents $first]
                    set b [root parents $second]
                    if {$a ne $b} {
                        dict set parents $a $b
                    }
                    if {$delta ne ""} {
                        dict lappend result merges [list $first [number $delta]]
                    }
                }
                cap {
                    if {[llength $words] != 4} {
                        error "a cap needs two names and a value"
                    }
                    dict lappend result caps [list [lindex $words 1] [lindex $words 2] [number [lindex $words 3]]]
                }
                timestamp - version - tech - resistclasses - attr - abstract - parameters - equiv {}
                default {
                    error "unknown record $key"
                }
            }
        } on error {message} {
            error "$path line $number: $message: [string trim $line]"
        }
    }
    if {[dict get $result unit] eq ""} {
        error "$path has no scale line"
    }

    # Point every name straight at its net's root
    foreach name [dict keys $parents] {
        dict set parents $name [root parents $name]
    }
    dict set result parents $parents
    return $result
}

# Network file: nodes, resistors and the lines that cannot be read
#
# Reads TOP.res.ext as extresist writes it. A node named twice is one node
# in the nodes table, at its first place, and the places table keeps every
# place of each name as {WEIGHT X Y LINE}. The node values are kept as
# weights for sharing out the capacitance.
proc ::weft::net::read_res {path} {
    if {![file readable $path]} {
        error "cannot read the network file $path"
    }
    set channel [open $path]
    set lines [split [::read $channel] \n]
    close $channel

    set nodes {}
    set places {}
    set resistors {}
    set garbled {}
    set order {}
    set number 0
    set block 0
    set previous ""
    foreach line $lines {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        set words [words $line]
        set fine 0
        set key [lindex $words 0]
        if {$key eq "rnode" && $previous ne "rnode"} {
            incr block
        }
        set previous $key

        # Keep a drive point's node apart from those of other networks
        # Every network names its drive point res:drive@.
        foreach i {1 2} {
            if {$key in {rnode resist} && [lindex $words $i] eq "res:drive@"} {
                lset words $i "res:drive@$block"
            }
        }
        switch -- $key {
            rnode {
                if {[llength $words] == 7 && [string is double -strict [lindex $words 3]]
                        && [string is integer -strict [lindex $words 4]] && [string is integer -strict [lindex $words 5]]} {
                    lassign $words -> name -> weight x y
                    if {[dict exists $nodes $name]} {
                        dict set nodes $name weight [expr {[dict get $nodes $name weight] + $weight}]
                    } else {
                        dict set nodes $name [dict create weight [expr {double($weight)}] x $x y $y]
                    }
                    dict lappend places $name [list [expr {double($weight)}] $x $y $number]
                    lappend order [list $number $name]
                    set fine 1
                }
            }
            resist {
                if {[llength $words] == 4 && ![catch {number [lindex $words 3]} ohms] && $ohms >= 0} {
                    lappend resistors [list [lindex $words 1] [lindex $words 2] $ohms $number]
                    lappend order [list $number [lindex $words 1]]
                    set fine 1
                }
            }
            scale - killnode {
                set fine 1
            }
        }
        if {!$fine} {
            lappend garbled [list $number [string trim $line]]
        }
    }
    return [dict create nodes $nodes places $places resistors $resistors garbled $garbled order $order]
}

# Net name that a network node carries, or nothing for a label node
proc ::weft::net::base_name {node} {
    if {[regexp {@[0-9]*$} $node]} {
        return ""
    }
    if {[regexp {^(.*)\.(?:[nt]|place)[0-9]+$} $node -> base]} {
        return $base
    }
    return $node
}

# Layer of a label node's name, or nothing
proc ::weft::net::label_layer {node} {
    if {[regexp {^(li|m[1-5])_[0-9]+@$} $node -> layer]} {
        return $layer
    }
    return ""
}

# Resistor layer from the layers of its two ends, or nothing
proc ::weft::net::resistor_layer {first second} {
    variable stack
    if {$first eq $second} {
        return $first
    }
    set i [lsearch -exact $stack $first]
    set j [lsearch -exact $stack $second]
    if {$i < 0 || $j < 0 || abs($i - $j) != 1} {
        return ""
    }
    return [lindex {mcon via1 via2 via3 via4} [expr {min($i, $j)}]]
}

# Checked options of networks
proc ::weft::net::network_options {arguments} {
    set options [dict create -drivers {} -supplies {VPWR VGND VPB VNB} -segment 50]
    foreach {key value} $arguments {
        if {![dict exists $options $key]} {
            error "unknown option $key (the options are [join [dict keys $options] {, }])"
        }
        dict set options $key $value
    }
    set segment [dict get $options -segment]
    if {![string is double -strict $segment] || [regexp -nocase {nan|inf} $segment] || $segment < 0} {
        error "the segment length '$segment' is not a number of zero or more microns"
    }
    return $options
}

# Extraction, network file and LEF pins of a block
proc ::weft::net::read_block {folder top lefs} {
    set ext_path [file join $folder $top.ext]
    set ext [read_ext $ext_path]
    set path [file join $folder $top.res.ext]
    set network [read_res $path]
    return [dict create ext $ext ext_path $ext_path path $path network $network macros [lef_pins $lefs] \
        parents [dict get $ext parents] instances [dict get $ext instances] unit [dict get $ext unit] \
        nodes [dict get $network nodes] resistors [dict get $network resistors]]
}

# Places of a name that the network file gives more than once
#
# A place inside, or within one unit of, one of the name's port rectangles
# is the port's node and keeps the name, with the port's layer. Every
# other place becomes a node NAME.placeK of its own, K counting the name's
# places in file order, with its layer unknown. Where no place lies at a
# port, the first place keeps the name. Returns {NODE LAYER X Y WEIGHT}
# for each place.
proc ::weft::net::name_places {block name} {
    variable paints
    variable stack
    set shapes [dict get $block ext shapes]
    set result {}
    set index 0
    foreach place [dict get $block network places $name] {
        lassign $place weight x y
        incr index
        set node $name.place$index
        set layer ""
        if {[dict exists $shapes $name]} {
            foreach shape [dict get $shapes $name] {
                lassign $shape x1 y1 x2 y2 shape_layer
                if {$x >= $x1 - 1 && $x <= $x2 + 1 && $y >= $y1 - 1 && $y <= $y2 + 1} {
                    set node $name
                    set layer [expr {[dict exists $paints $shape_layer] ? [dict get $paints $shape_layer] : $shape_layer}]
                    if {$layer ni $stack} {
                        set layer ""
                    }
                    break
                }
            }
        }
        lappend result [list $node $layer $x $y $weight]
    }
    if {[lsearch -exact -index 0 $result $name] < 0} {
        lset result 0 0 $name
    }
    return $result
}

# Layer of a node from its name, a label's prefix or a pin's shape
proc ::weft::net::end_layer {block node} {
    variable layers
    set layer [label_layer $node]
    if {$layer eq "" && [regexp {^([^/]+)/([^/]+)$} $node -> instance pin]
            && [dict exists $block instances $instance]} {
        set cell [dict get $block instances $instance cell]
        if {[dict exists $block macros $cell $pin shapes]} {
            set shape [lindex [dict get $block macros $cell $pin shapes] 0]
            if {[dict exists $layers [lindex $shape 0]]} {
                set layer [dict get $layers [lindex $shape 0] label]
            }
        }
    }
    return $layer
}

# Pairs of places that a resistor can join, with their distances
#
# Each end is one of its name's places, or the end's own node. A resistor
# whose ends name one node joins two different places of it. Returns
# {NODE NODE OFF RUN}, with OFF the smaller and RUN the larger of the two
# distances along the axes, in extraction units.
proc ::weft::net::resistor_pairs {block spread first second line} {
    set ends {}
    foreach node [list $first $second] {
        if {[dict exists $spread $node]} {
            lappend ends [dict get $spread $node]
        } elseif {[dict exists $block nodes $node]} {
            set entry [dict get $block nodes $node]
            lappend ends [list [list $node [end_layer $block $node] [dict get $entry x] [dict get $entry y]]]
        } else {
            set name [expr {[dict exists $spread $first] ? $first : $second}]
            error "net $name: the resistor between $first and $second on line $line ends at $node, which has no place in the network file"
        }
    }
    lassign $ends starts stops
    set pairs {}
    for {set i 0} {$i < [llength $starts]} {incr i} {
        for {set j [expr {$first eq $second ? $i + 1 : 0}]} {$j < [llength $stops]} {incr j} {
            lassign [lindex $starts $i] a -> ax ay
            lassign [lindex $stops $j] b -> bx by
            set dx [expr {abs($ax - $bx)}]
            set dy [expr {abs($ay - $by)}]
            lappend pairs [list $a $b [expr {min($dx, $dy)}] [expr {max($dx, $dy)}]]
        }
    }
    return $pairs
}

# Resistors with each end at a name of several places moved to one place
#
# A resistor runs along one track, so an end goes to the place on the
# track of its other end, within the bound. Where a contact stands at the
# corner of a route, geometry alone can't tell the places apart: on the
# glue port nets the met2 wire up to the port and the met1 route both
# start at the via1. A wire keeps one layer, so a pair of places on two
# known layers is passed over unless they lie within the bound of each
# other, as across a contact. Ends with one pair left are settled first,
# and a place of unknown layer takes the layer of a wire settled on it.
# An end with several pairs left then takes the one least off its track,
# in file order, and fails when two are equally near.
proc ::weft::net::settle_ends {block spread bound} {
    set resistors [dict get $block resistors]
    set layer {}
    set open {}
    set index 0
    foreach resistor $resistors {
        lassign $resistor first second ohms line
        if {[dict exists $spread $first] || [dict exists $spread $second]} {
            foreach node [list $first $second] {
                if {[dict exists $spread $node]} {
                    foreach place [dict get $spread $node] {
                        dict set layer [lindex $place 0] [lindex $place 1]
                    }
                } elseif {[dict exists $block nodes $node]} {
                    dict set layer $node [end_layer $block $node]
                }
            }
            dict set open $index [resistor_pairs $block $spread $first $second $line]
        }
        incr index
    }

    while {[dict size $open] > 0} {
        # Keep the pairs on track whose layers agree
        set chosen ""
        dict for {index pairs} $open {
            set fitting {}
            foreach pair $pairs {
                lassign $pair a b off run
                set la [dict get $layer $a]
                set lb [dict get $layer $b]
                if {$off <= $bound && ($la eq "" || $lb eq "" || $la eq $lb || $run <= $bound)} {
                    lappend fitting $pair
                }
            }
            if {[llength $fitting] == 0} {
                lassign [lindex $resistors $index] first second ohms line
                set name [expr {[dict exists $spread $first] ? $first : $second}]
                error "net $name: no place of $name lies on one track with the resistor between $first and $second on line $line"
            }
            dict set open $index $fitting
            if {[llength $fitting] == 1 && $chosen eq ""} {
                set chosen $index
            }
        }

        # Least off track where no end has a single pair
        if {$chosen eq ""} {
            set chosen [lindex [dict keys $open] 0]
            set pairs [lsort -integer -index 2 [dict get $open $chosen]]
            if {[lindex $pairs 0 2] == [lindex $pairs 1 2]} {
                lassign [lindex $resistors $chosen] first second ohms line
                set name [expr {[dict exists $spread $first] ? $first : $second}]
                set tracks [lmap pair [lrange $pairs 0 1] {join [lrange $pair 0 1] { to }}]
                error "net $name: the resistor between $first and $second on line $line lies as near one track from [join $tracks { as from }]"
            }
            dict set open $chosen [lrange $pairs 0 0]
        }

        # Settle the end, and give a wire's layer to a place without one
        lassign [lindex [dict get $open $chosen] 0] a b off run
        lset resistors $chosen 0 $a
        lset resistors $chosen 1 $b
        if {$run > $bound} {
            if {[dict get $layer $a] eq ""} {
                dict set layer $a [dict get $layer $b]
            } elseif {[dict get $layer $b] eq ""} {
                dict set layer $b [dict get $layer $a]
            }
        }
        dict unset open $chosen
    }
    return $resistors
}

# Block with each place of a named node that is no pin kept apart
#
# Magic gives a port net's name both to the port and to the net's label on
# its route. Joining the two would land the port on the route and close a
# loop through the wire up to it. The places of a pin node stay joined,
# since its shapes are gathered into the pin anyway.
proc ::weft::net::separate_places {block} {
    variable track_bound
    set spread {}
    dict for {name places} [dict get $block network places] {
        if {[llength $places] < 2 || ([regexp {^([^/]+)/([^/]+)$} $name -> instance]
                && [dict exists $block instances $instance])} {
            continue
        }
        dict set spread $name [name_places $block $name]
    }
    if {[dict size $spread] == 0} {
        return $block
    }

    # Replace each name's node by its places
    set nodes [dict get $block nodes]
    dict for {name places} $spread {
        dict unset nodes $name
        foreach place $places {
            lassign $place node layer x y weight
            if {[dict exists $nodes $node]} {
                if {$node ne $name} {
                    error "net $name: the place $node is already a node of the network"
                }
                dict set nodes $node weight [expr {[dict get $nodes $node weight] + $weight}]
            } else {
                dict set nodes $node [dict create weight $weight x $x y $y]
            }
        }
    }
    set resistors [settle_ends $block $spread [expr {$track_bound / [dict get $block unit]}]]
    return [dict replace $block nodes $nodes resistors $resistors]
}

# Network nodes joined into parts by their resistors
#
# Returns the parts table and the resistors that end at no node, each as
# {LINE TEXT}.
proc ::weft::net::join_parts {block} {
    set nodes [dict get $block nodes]
    set parts {}
    dict for {node entry} $nodes {
        dict set parts $node $node
    }
    set bad {}
    foreach resistor [dict get $block resistors] {
        lassign $resistor first second ohms line
        foreach node [list $first $second] {
            if {![dict exists $nodes $node]} {
                lappend bad [list $line "resistor on line $line ends at $node, which is no node"]
            }
        }
        if {[dict exists $nodes $first] && [dict exists $nodes $second]} {
            set a [root parts $first]
            set b [root parts $second]
            if {$a ne $b} {
                dict set parts $a $b
            }
        }
    }
    return [list $parts $bad]
}

# Net of each network node, from the names that the nodes of its part carry
proc ::weft::net::find_nets {block parts} {
    set nodes [dict get $block nodes]
    set parents [dict get $block parents]
    set part_net {}
    dict for {node entry} $nodes {
        set base [base_name $node]
        if {$base ne "" && [dict exists $parents $base]} {
            set part [root parts $node]
            set net [dict get $parents $base]
            if {[dict exists $part_net $part] && [dict get $part_net $part] ne $net} {
                error "[dict get $block path] joins nets [dict get $part_net $part] and $net in one network"
            }
            dict set part_net $part $net
        }
    }
    set node_net {}
    dict for {node entry} $nodes {
        set part [root parts $node]
        dict set node_net $node [expr {[dict exists $part_net $part] ? [dict get $part_net $part] : ""}]
    }
    return $node_net
}

# Failure on a line that cannot be read, naming the net around it
proc ::weft::net::report_garbled {block node_net bad} {
    set network [dict get $block network]
    foreach entry [concat [dict get $network garbled] $bad] {
        lassign $entry line text
        set near ""
        foreach step [dict get $network order] {
            lassign $step number node
            if {[dict exists $node_net $node] && [dict get $node_net $node] ne ""} {
                set near [dict get $node_net $node]
                if {$number > $line} {
                    break
                }
            }
        }
        set name [expr {$near eq "" ? "an unknown net" : "net $near"}]
        error "$name: [dict get $block path] line $line cannot be read: $text"
    }
}

# Names of each net asked for, the supplies, and the name each net shows
#
# Returns members (ROOT -> names), supplies (ROOT -> 1) and shown
# (ROOT -> the first name with a node in the extraction).
proc ::weft::net::gather_names {block nets supply_names} {
    set ext [dict get $block ext]
    set parents [dict get $block parents]
    set instances [dict get $block instances]
    set macros [dict get $block macros]
    set roots {}
    foreach net $nets {
        if {![dict exists $parents $net]} {
            error "net $net is not in [dict get $block ext_path]"
        }
        dict set roots [dict get $parents $net] $net
    }
    set members {}
    set supplies {}
    foreach name $supply_names {
        if {[dict exists $parents $name]} {
            dict set supplies [dict get $parents $name] 1
        }
    }
    if {[dict get $ext substrate] ne ""} {
        dict set supplies [dict get $parents [dict get $ext substrate]] 1
    }
    set shown {}
    dict for {name net} $parents {
        if {[dict exists $roots $net]} {
            dict lappend members $net $name
        }
        if {[dict exists [dict get $ext nodes] $name] && ![dict exists $shown $net]} {
            dict set shown $net $name
        }
        if {[regexp {^([^/]+)/([^/]+)$} $name -> instance pin] && [dict exists $instances $instance]} {
            set cell [dict get $instances $instance cell]
            if {[dict exists $macros $cell $pin] && [dict get $macros $cell $pin use] in {power ground}} {
                dict set supplies $net 1
            }
        }
    }
    return [dict create members $members supplies $supplies shown $shown]
}

# Pins and ports of a net, with its driver and loads
proc ::weft::net::gather_pins {block net names node_net root drivers} {
    set ext [dict get $block ext]
    set nodes [dict get $block nodes]
    set instances [dict get $block instances]
    set macros [dict get $block macros]
    set pins {}
    set ports {}
    foreach name $names {
        if {$name in [dict get $ext ports]} {
            if {![dict exists $nodes $name]} {
                error "net $net: port $name is missing from the network"
            }
            lappend ports $name
        }
        if {![regexp {^([^/]+)/([^/]+)$} $name -> instance pin] || ![dict exists $instances $instance]} {
            continue
        }
        set cell [dict get $instances $instance cell]
        if {![dict exists $macros $cell $pin]} {
            error "net $net: $cell has no pin $pin in the LEF files"
        }
        if {[dict get $macros $cell $pin use] ne "signal"} {
            continue
        }
        lappend pins [dict create instance $instance cell $cell pin $pin node $name \
            direction [dict get $macros $cell $pin direction]]
    }
    set outputs [lmap pin $pins {expr {[dict get $pin direction] eq "output" ? [dict get $pin node] : [continue]}}]
    if {[dict exists $drivers $net]} {
        set driver [dict get $drivers $net]
        if {$driver ni $outputs} {
            error "net $net: $driver is not an output pin of the net ([join $outputs {, }])"
        }
    } elseif {[llength $outputs] == 1} {
        set driver [lindex $outputs 0]
    } elseif {[llength $outputs] == 0} {
        error "net $net has no output pin to drive it"
    } else {
        error "net $net has [llength $outputs] output pins ([join $outputs {, }]), name the driving one with -drivers"
    }
    set loads {}
    foreach pin $pins {
        set node [dict get $pin node]
        set role [expr {$node eq $driver ? "driver" : "load pin"}]
        if {![dict exists $nodes $node] || [dict get $node_net $node] ne $root} {
            error "net $net: $role $node is missing from the network"
        }
        if {$node eq $driver} {
            set driving $pin
        } else {
            lappend loads $pin
        }
    }
    if {[llength $loads] == 0 && [llength $ports] == 0} {
        error "net $net has no load pin"
    }
    return [dict create pins $pins ports $ports driver $driving loads $loads]
}

# Layer of each node of a net
#
# A label node names its layer and a pin node has its pin's layer. Any
# other node takes the layer that most of its neighbours have, once at
# least two have one, since a node beside a contact has only one neighbour
# across it. Where that settles no more nodes, one node whose placed
# neighbours all share a layer takes it, and the count starts again.
# Placing one at a time keeps two nodes on either side of a missing
# contact label from each taking a different layer.
proc ::weft::net::place_layers {block own pins resistors} {
    variable layers
    set instances [dict get $block instances]
    set macros [dict get $block macros]
    set layer {}
    set neighbours {}
    foreach node $own {
        dict set neighbours $node {}
        set known [label_layer $node]
        if {$known ne ""} {
            dict set layer $node $known
        }
    }
    foreach pin $pins {
        set cell [dict get $instances [dict get $pin instance] cell]
        set shape [lindex [dict get $macros $cell [dict get $pin pin] shapes] 0]
        dict set layer [dict get $pin node] [dict get $layers [lindex $shape 0] label]
    }
    foreach resistor $resistors {
        lassign $resistor first second
        dict lappend neighbours $first $second
        dict lappend neighbours $second $first
    }
    foreach node $own {
        dict set neighbours $node [lsort -unique [dict get $neighbours $node]]
    }
    set relaxed 0
    while {1} {
        set placed {}
        foreach node $own {
            if {[dict exists $layer $node]} {
                continue
            }
            set counts {}
            foreach other [dict get $neighbours $node] {
                if {[dict exists $layer $other]} {
                    dict incr counts [dict get $layer $other]
                }
            }
            lassign [lsort -stride 2 -index 1 -integer -decreasing $counts] best most -> next
            if {$best eq ""} {
                continue
            }
            if {$relaxed ? [dict size $counts] == 1 : $most >= 2 && ($next eq "" || $most > $next)} {
                lappend placed $node $best
                if {$relaxed} {
                    break
                }
            }
        }
        if {[llength $placed] > 0} {
            dict for {node best} $placed {
                dict set layer $node $best
            }
            set relaxed 0
        } elseif {$relaxed} {
            break
        } else {
            set relaxed 1
        }
    }
    return $layer
}

# Node of a net that each node is gathered into
#
# The nodes on a pin's shapes join the pin's node. The cell's own netlist
# holds the pin shape from its port inwards, so the network ends where the
# wire reaches the pin. A node within one unit of the shape joins it, since
# the labels beside a contact stand one unit outside it.
proc ::weft::net::gather_pin_nodes {block own pins layer} {
    variable layers
    set nodes [dict get $block nodes]
    set instances [dict get $block instances]
    set macros [dict get $block macros]
    set unit [dict get $block unit]
    set merged {}
    foreach node $own {
        dict set merged $node $node
    }
    foreach pin $pins {
        set instance [dict get $pin instance]
        set cell [dict get $instances $instance cell]
        lassign [dict get $instances $instance transform] a b c d e f
        foreach shape [dict get $macros $cell [dict get $pin pin] shapes] {
            lassign $shape shape_layer px1 py1 px2 py2
            if {![dict exists $layers $shape_layer]} {
                continue
            }
            set label [dict get $layers $shape_layer label]
            set xs [list [expr {($a * $px1 + $b * $py1) / $unit + $c}] [expr {($a * $px2 + $b * $py2) / $unit + $c}]]
            set ys [list [expr {($d * $px1 + $e * $py1) / $unit + $f}] [expr {($d * $px2 + $e * $py2) / $unit + $f}]]
            set x1 [tcl::mathfunc::min {*}$xs]
            set x2 [tcl::mathfunc::max {*}$xs]
            set y1 [tcl::mathfunc::min {*}$ys]
            set y2 [tcl::mathfunc::max {*}$ys]
            foreach node $own {
                set x [dict get $nodes $node x]
                set y [dict get $nodes $node y]
                if {[dict exists $layer $node] && [dict get $layer $node] eq $label
                        && $x >= $x1 - 1 && $x <= $x2 + 1 && $y >= $y1 - 1 && $y <= $y2 + 1} {
                    dict set merged $node [dict get $pin node]
                }
            }
        }
    }
    return $merged
}

# Length of a resistor in microns, from the places of its two end nodes in
# the network file
#
# The length runs along the routing grid, so a resistor whose ends are off
# one track counts both legs.
proc ::weft::net::resistor_length {net nodes first second unit} {
    foreach node [list $first $second] {
        foreach key {x y} {
            if {![dict exists $nodes $node $key] || ![string is double -strict [dict get $nodes $node $key]]} {
                error "net $net: node $node at an end of the resistor between $first and $second has no place"
            }
        }
    }
    set dx [expr {abs([dict get $nodes $first x] - [dict get $nodes $second x])}]
    set dy [expr {abs([dict get $nodes $first y] - [dict get $nodes $second y])}]
    return [expr {($dx + $dy) * $unit}]
}

# Resistors of a net between gathered nodes, each with its layer and length
#
# Returns {NODE NODE OHMS LAYER LENGTH} for each resistor whose two ends are
# not gathered into one node. The length comes from the resistor's own end
# nodes, before they are gathered.
proc ::weft::net::layer_resistors {block net resistors merged layer} {
    set nodes [dict get $block nodes]
    set result {}
    foreach resistor $resistors {
        lassign $resistor first second ohms line
        set ends [list [dict get $merged $first] [dict get $merged $second]]
        if {[lindex $ends 0] eq [lindex $ends 1]} {
            continue
        }
        foreach node [list $first $second] {
            if {![dict exists $layer $node]} {
                error "net $net: the layer of the resistor between $first and $second (line $line) can't be found, $node has no layer"
            }
        }
        set kind [resistor_layer [dict get $layer $first] [dict get $layer $second]]
        if {$kind eq ""} {
            error "net $net: the resistor between $first ([dict get $layer $first]) and $second ([dict get $layer $second]) on line $line joins layers that no contact joins"
        }
        set length [resistor_length $net $nodes $first $second [dict get $block unit]]
        lappend result [list {*}$ends $ohms $kind $length]
    }
    return $result
}

# Weight of each gathered node, and the total weight of the net
proc ::weft::net::add_weights {block own merged} {
    set nodes [dict get $block nodes]
    set weights {}
    set total 0.0
    foreach node $own {
        set target [dict get $merged $node]
        if {![dict exists $weights $target]} {
            dict set weights $target 0.0
        }
        dict set weights $target [expr {[dict get $weights $target] + [dict get $nodes $node weight]}]
        set total [expr {$total + [dict get $nodes $node weight]}]
    }
    return [list $weights $total]
}

# Label nodes at the ends of branches dropped
#
# A label beside a contact can sit on a pad's margin or on a collar beyond
# the pin, a stub that carries no current. Its weight moves to the node it
# hangs from. Returns the nodes kept, the resistors and the weights.
proc ::weft::net::drop_leaves {merged resistors weights} {
    set kept [lsort -unique [dict values $merged]]
    while {1} {
        set links {}
        foreach resistor $resistors {
            lassign $resistor first second
            dict lappend links $first $second
            dict lappend links $second $first
        }
        set leaf ""
        foreach node $kept {
            if {[regexp {@[0-9]*$} $node] && [dict exists $links $node]
                    && [llength [lsort -unique [dict get $links $node]]] == 1} {
                set leaf $node
                break
            }
        }
        if {$leaf eq ""} {
            break
        }
        set stem [lindex [dict get $links $leaf] 0]
        dict set weights $stem [expr {[dict get $weights $stem] + [dict get $weights $leaf]}]
        dict unset weights $leaf
        set kept [lsearch -all -inline -exact -not $kept $leaf]
        set resistors [lmap resistor $resistors {
            expr {$leaf in [lrange $resistor 0 1] ? [continue] : $resistor}
        }]
    }
    return [list $kept $resistors $weights]
}

# Place and layer of each node kept, in microns
proc ::weft::net::place_nodes {block kept layer} {
    set nodes [dict get $block nodes]
    set unit [dict get $block unit]
    set result {}
    foreach node $kept {
        dict set result $node [dict create x [expr {[dict get $nodes $node x] * $unit}] \
            y [expr {[dict get $nodes $node y] * $unit}] layer [dict get $layer $node]]
    }
    return $result
}

# Capacitance of a net to ground and to each other net, shared out over
# its nodes by weight
#
# Magic gives each node a weight in proportion to its area, and the weights
# of a net add up to its coupling alone. The totals therefore come from
# TOP.ext and the weights only share them out.
proc ::weft::net::share_capacitance {block net names root gathered weights total} {
    set ext [dict get $block ext]
    set parents [dict get $block parents]
    set supplies [dict get $gathered supplies]
    set shown [dict get $gathered shown]
    set ground 0.0
    set coupling {}
    set magnitude {}
    set names_set {}
    foreach name $names {
        dict set names_set $name 1
        if {[dict exists [dict get $ext nodes] $name]} {
            set ground [expr {$ground + [dict get $ext nodes $name]}]
        }
    }
    foreach merge [dict get $ext merges] {
        lassign $merge name delta
        if {[dict exists $names_set $name]} {
            set ground [expr {$ground + $delta}]
        }
    }
    foreach cap [dict get $ext caps] {
        lassign $cap first second value
        set a [dict get $parents $first]
        set b [dict get $parents $second]
        if {$a eq $b || ($a ne $root && $b ne $root)} {
            continue
        }
        set other [expr {$a eq $root ? $b : $a}]
        if {[dict exists $supplies $other]} {
            set ground [expr {$ground + $value}]
        } else {
            set shown_name [expr {[dict exists $shown $other] ? [dict get $shown $other] : $other}]
            if {![dict exists $coupling $shown_name]} {
                dict set coupling $shown_name 0.0
                dict set magnitude $shown_name 0.0
            }
            dict set coupling $shown_name [expr {[dict get $coupling $shown_name] + $value}]
            dict set magnitude $shown_name [expr {[dict get $magnitude $shown_name] + abs($value)}]
        }
    }
    if {$total <= 0} {
        error "net $net: the network's node weights add up to $total, so its capacitance can't be shared out"
    }

    # Drop a coupling whose lines cancel, as Magic writes some in pairs of
    # opposite sign, and refuse one that adds up below zero. Lines that
    # cancel can leave a rounding residue of either sign, so a sum within a
    # millionth of the lines' magnitudes counts as zero.
    dict for {other value} $coupling {
        if {abs($value) <= 1e-6 * [dict get $magnitude $other]} {
            dict unset coupling $other
        } elseif {$value < 0} {
            error "net $net: its coupling to $other adds up to [expr {$value * [dict get $ext farad]}] F, below zero"
        }
    }
    set farad [dict get $ext farad]
    set capacitors {}
    dict for {node weight} $weights {
        if {$weight == 0} {
            continue
        }
        set share [expr {$weight / $total}]
        lappend capacitors [list $node "" [expr {$ground * $share * $farad}]]
        dict for {other value} $coupling {
            lappend capacitors [list $node $other [expr {$value * $share * $farad}]]
        }
    }
    return $capacitors
}

# Network with every long wire resistor split into equal segments
#
# The resistors come in as {NODE NODE OHMS LAYER LENGTH}, with the length in
# microns, and go out as {NODE NODE OHMS LAYER}. A wire resistor (li, m1 to
# m5) longer than the segment becomes n = ceil(length / segment) equal
# resistors through n - 1 new nodes named NET.splitK.I. Its capacitance is
# spread along them, C/n at each new node and C/2n at each end, each
# capacitor at an end moving in the same proportion. A segment of 0 splits
# nothing.
#
# Magic's extresist lumps half of each wire's capacitance at each of its
# ends, so a wire holds the same share at both ends. That share is
# estimated at each end as the node's capacitance times the wire's part of
# the total length of the wire resistors meeting there, and the smaller of
# the two estimates is taken at both ends. On the typical glue extraction
# the two estimates agree within 0.02 % on the six wires over 50 um whose
# ends are both label nodes (sense_long, sense_tree, bus, bus_out and
# logic_out), and within 0.43 % on the eleven that end at the route label
# of a port net. On the eight met2 wires into a port (bus_copy and drive_1
# to drive_7) the estimate at the port is 5.2 to 7.5 % the larger. The
# smaller estimate never moves capacitance that another wire put at a
# node, and what it leaves stays lumped at the end, as in the extraction.
proc ::weft::net::split_wires {net network segment} {
    variable stack
    if {![string is double -strict $segment] || [regexp -nocase {nan|inf} $segment] || $segment < 0} {
        error "net $net: the segment length '$segment' is not a number of zero or more microns"
    }
    foreach key {nodes resistors capacitors} {
        if {[catch {dict exists $network $key} found] || !$found} {
            error "net $net: the network has no $key"
        }
    }
    set nodes [dict get $network nodes]
    set resistors [dict get $network resistors]

    # Check each length and add up the wire lengths at each node
    set lengths {}
    foreach resistor $resistors {
        lassign $resistor first second ohms layer length
        if {[llength $resistor] < 5} {
            error "net $net: the resistor between $first and $second has no length"
        }
        if {[llength $resistor] > 5 || ![string is double -strict $length] || [regexp -nocase {nan|inf} $length]
                || $length < 0} {
            error "net $net: the resistor between $first and $second has the length '[lrange $resistor 4 end]', not a number of zero or more microns"
        }
        if {$layer in $stack} {
            foreach node [list $first $second] {
                dict set lengths $node [expr {([dict exists $lengths $node] ? [dict get $lengths $node] : 0.0) + $length}]
            }
        }
    }

    # Group the capacitors by node and add them up
    set held {}
    set node_farads {}
    foreach capacitor [dict get $network capacitors] {
        lassign $capacitor node other farads
        dict lappend held $node [list $other $farads]
        dict set node_farads $node [expr {([dict exists $node_farads $node] ? [dict get $node_farads $node] : 0.0) + $farads}]
    }

    # Split each long wire
    # A length is a whole number of extraction units times the unit, which
    # can land a rounding error above an exact multiple of the segment. A
    # relative 1e-12 is taken off before the ceiling, so that such a wire
    # keeps its count.
    set split_resistors {}
    set kept {}
    set added {}
    set inner {}
    set wire 0
    foreach resistor $resistors {
        lassign $resistor first second ohms layer length
        set count 1
        if {$segment > 0 && $layer in $stack} {
            set count [expr {max(1, int(ceil($length / $segment * (1 - 1e-12))))}]
        }
        if {$count == 1} {
            lappend split_resistors [list $first $second $ohms $layer]
            continue
        }

        # Take the wire's share of each capacitor at its ends
        set estimates {}
        foreach node [list $first $second] {
            set farads [expr {[dict exists $node_farads $node] ? [dict get $node_farads $node] : 0.0}]
            lappend estimates [expr {max(0.0, $farads) * $length / [dict get $lengths $node]}]
        }
        set taken [tcl::mathfunc::min {*}$estimates]
        set share {}
        foreach node [list $first $second] {
            if {$taken <= 0} {
                continue
            }
            set fraction [expr {$taken / [dict get $node_farads $node]}]
            dict set kept $node [expr {([dict exists $kept $node] ? [dict get $kept $node] : 1.0) - $fraction}]
            foreach entry [dict get $held $node] {
                lassign $entry other farads
                dict set share $other [expr {([dict exists $share $other] ? [dict get $share $other] : 0.0) + $farads * $fraction}]
            }
        }

        # Place the new nodes evenly along the wire
        incr wire
        foreach node [list $first $second] {
            foreach key {x y} {
                if {![dict exists $nodes $node $key] || ![string is double -strict [dict get $nodes $node $key]]} {
                    error "net $net: node $node at an end of the wire between $first and $second has no place"
                }
            }
        }
        set names {}
        for {set i 1} {$i < $count} {incr i} {
            set name $net.split$wire.$i
            if {[dict exists $nodes $name]} {
                error "net $net: the new node $name of the wire between $first and $second is already a node of the network"
            }
            set place [expr {double($i) / $count}]
            dict set nodes $name [dict create \
                x [expr {[dict get $nodes $first x] + $place * ([dict get $nodes $second x] - [dict get $nodes $first x])}] \
                y [expr {[dict get $nodes $first y] + $place * ([dict get $nodes $second y] - [dict get $nodes $first y])}] \
                layer $layer]
            lappend names $name
        }

        # Chain the segments and spread the share along them
        set previous $first
        foreach name [concat $names [list $second]] {
            lappend split_resistors [list $previous $name [expr {$ohms / $count}] $layer]
            set previous $name
        }
        dict for {other farads} $share {
            foreach node [list $first $second] {
                dict set added $node $other [expr {([dict exists $added $node $other] ? [dict get $added $node $other] : 0.0)
                    + $farads / (2.0 * $count)}]
            }
            foreach name $names {
                lappend inner [list $name $other [expr {$farads / $count}]]
            }
        }
    }

    # Keep what each end held besides its wires, with their ends' shares
    # A node whose wires take all of it keeps a rounding residue, which is
    # held at zero.
    set capacitors {}
    set placed {}
    foreach capacitor [dict get $network capacitors] {
        lassign $capacitor node other farads
        if {[dict exists $kept $node]} {
            set farads [expr {$farads * max(0.0, [dict get $kept $node])}]
        }
        if {[dict exists $added $node $other] && ![dict exists $placed $node $other]} {
            set farads [expr {$farads + [dict get $added $node $other]}]
            dict set placed $node $other 1
        }
        lappend capacitors [list $node $other $farads]
    }
    dict for {node entries} $added {
        dict for {other farads} $entries {
            if {![dict exists $placed $node $other]} {
                lappend capacitors [list $node $other $farads]
            }
        }
    }
    lappend capacitors {*}$inner
    return [dict replace $network nodes $nodes resistors $split_resistors capacitors $capacitors]
}

# Networks of named nets from a Magic extraction
#
# The folder holds TOP.ext and TOP.res.ext from nets/extract.tcl. The LEF
# files give each cell's pin directions and shapes. Options:
#   -drivers {NET INSTANCE/PIN ...}  the driving pin of a net with several outputs
#   -supplies NAMES                  nets whose coupling counts as ground
#   -segment UM                      the longest wire segment, 50 by default,
#                                    0 for the extraction's own resistors
# Returns NET -> {driver PIN loads {PIN ...} ports NAMES nodes {NODE {x X y Y layer L} ...}
#   resistors {{NODE NODE OHMS LAYER} ...} capacitors {{NODE OTHER FARADS} ...}}
# where a PIN is {instance I pin P node N direction D} and OTHER is another
# net's name, or empty for ground.
proc ::weft::net::networks {folder top lefs nets args} {
    set options [network_options $args]
    set block [separate_places [read_block $folder $top $lefs]]
    lassign [join_parts $block] parts bad
    set node_net [find_nets $block $parts]
    report_garbled $block $node_net $bad
    set gathered [gather_names $block $nets [dict get $options -supplies]]

    set result {}
    foreach net $nets {
        set root [dict get $block parents $net]
        set names [dict get $gathered members $root]
        set own [lmap node [dict keys [dict get $block nodes]] {expr {[dict get $node_net $node] eq $root ? $node : [continue]}}]
        if {[llength $own] == 0} {
            error "net $net has no network in [dict get $block path]"
        }
        set own_resistors [lmap resistor [dict get $block resistors] {
            expr {[dict get $node_net [lindex $resistor 0]] eq $root ? $resistor : [continue]}
        }]

        set found [gather_pins $block $net $names $node_net $root [dict get $options -drivers]]
        set layer [place_layers $block $own [dict get $found pins] $own_resistors]
        set merged [gather_pin_nodes $block $own [dict get $found pins] $layer]
        set resistors [layer_resistors $block $net $own_resistors $merged $layer]
        lassign [add_weights $block $own $merged] weights total
        lassign [drop_leaves $merged $resistors $weights] kept resistors weights
        set capacitors [share_capacitance $block $net $names $root $gathered $weights $total]

        set network [dict create driver [dict get $found driver] loads [dict get $found loads] \
            ports [dict get $found ports] nodes [place_nodes $block $kept $layer] resistors $resistors \
            capacitors $capacitors]
        dict set result $net [split_wires $net $network [dict get $options -segment]]
    }
    return $result
}

# Temperature coefficients of each layer from the kit's resistor models
#
# Reads models_resistors.spice of the kit's combined models at run time.
# Returns LAYER -> {model NAME tc1 TC1 tc2 TC2 tref TREF}.
proc ::weft::net::coefficients {{path ""}} {
    variable models
    if {$path eq ""} {
        set path [file join [weft::corners::model_folder] continuous models_resistors.spice]
    }
    if {![file readable $path]} {
        error "cannot read the resistor models $path"
    }
    set channel [open $path]
    set text [::read $channel]
    close $channel
    regsub -all {\n\+} $text " " text

    set params {}
    set cards {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[regexp -nocase {^\.param\s+(.*)$} $line -> rest]} {
            foreach {-> name value} [regexp -all -inline {([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\{[^\}]*\}|[^\s=]+)} $rest] {
                dict set params [string tolower $name] $value
            }
        } elseif {[regexp -nocase {^\.model\s+(\S+)\s+r\s+(.*)$} $line -> name rest]} {
            set card {}
            foreach {-> key value} [regexp -all -inline {([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\{[^\}]*\}|[^\s=]+)} $rest] {
                dict set card [string tolower $key] $value
            }
            dict set cards [string tolower $name] $card
        }
    }

    set result {}
    dict for {layer model} $models {
        if {![dict exists $cards $model]} {
            error "$path has no resistor model $model for layer $layer"
        }
        set card [dict get $cards $model]
        set entry [dict create model $model]
        foreach key {tc1 tc2 tref} {
            if {![dict exists $card $key]} {
                error "$path: model $model of layer $layer has no $key"
            }
            set value [string trim [dict get $card $key] "{}\" "]
            if {![string is double -strict $value]} {
                set name [string tolower $value]
                if {![dict exists $params $name]} {
                    error "$path: model $model of layer $layer takes $key from $value, which no .param sets"
                }
                set value [string trim [dict get $params $name] "{}\" "]
            }
            if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
                error "$path: model $model of layer $layer has $key '$value', which is not a number"
            }
            dict set entry $key [expr {double($value)}]
        }
        dict set result $layer $entry
    }
    return $result
}

# Factor of a layer's resistance at a temperature in degrees Celsius
#
# Magic's sheet and contact resistances are the kit's nominal values, which
# the kit's model cards state at their tref, so tref is the nominal
# temperature.
proc ::weft::net::temperature_factor {coefficients layer celsius} {
    if {![dict exists $coefficients $layer]} {
        error "no temperature coefficients for layer $layer"
    }
    dict with coefficients $layer {
        set delta [expr {double($celsius) - $tref}]
        return [expr {1.0 + $tc1 * $delta + $tc2 * $delta * $delta}]
    }
}

# Networks with every resistor scaled to a corner's temperature
#
# The temperature is a corner name or degrees Celsius.
proc ::weft::net::at_temperature {networks temperature coefficients} {
    if {![string is double -strict $temperature]} {
        set temperature [dict get [weft::corners::parse $temperature] temp]
    }
    dict for {net network} $networks {
        set scaled {}
        foreach resistor [dict get $network resistors] {
            lassign $resistor first second ohms layer
            if {![dict exists $coefficients $layer]} {
                error "net $net: no temperature coefficients for layer $layer of the resistor between $first and $second"
            }
            lappend scaled [list $first $second [expr {$ohms * [temperature_factor $coefficients $layer $temperature]}] $layer]
        }
        dict set networks $net resistors $scaled
    }
    return $networks
}

# Total wire resistance and capacitance of each net, in ohms and farads
# The capacitance counts coupling to other nets as well as to ground.
proc ::weft::net::totals {networks} {
    set result [dict create]
    dict for {net network} $networks {
        set ohms 0.0
        foreach resistor [dict get $network resistors] {
            set ohms [expr {$ohms + [lindex $resistor 2]}]
        }
        set farads 0.0
        foreach capacitor [dict get $network capacitors] {
            set farads [expr {$farads + [lindex $capacitor 2]}]
        }
        if {[llength [dict get $network resistors]] == 0 && [llength [dict get $network capacitors]] == 0} {
            error "net $net has neither a resistor nor a capacitor"
        }
        dict set result $net [dict create resistance $ohms capacitance $farads \
            loads [llength [dict get $network loads]] resistors [llength [dict get $network resistors]]]
    }
    return $result
}

# LEF files that the glue block's extraction reads
proc ::weft::net::glue_lefs {root} {
    set kit [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd]
    set lefs [list [file join $kit techlef sky130_fd_sc_hd__nom.tlef] [file join $kit lef sky130_fd_sc_hd.lef]]
    foreach path [lsort [glob -directory [file join $root cells] */*.lef]] {
        lappend lefs $path
    }
    return $lefs
}

# Lines of each glue net's totals at a corner, from its variant's extraction
proc ::weft::net::glue_lines {root corner folder} {
    variable glue_nets
    set parts [weft::corners::parse $corner]
    set variant [dict get $parts extraction]
    set networks [glue_networks $root $corner $folder]
    set totals [totals $networks]
    set lines {}
    foreach net $glue_nets {
        set driver [dict get $networks $net driver]
        dict with totals $net {
            lappend lines [format "%-10s %-8s %4g C  %-12s %-28s %2d loads  R %8.1f ohm in %3d resistors  C %7.2f fF" \
                $corner $variant [dict get $parts temp] $net "[dict get $driver instance]/[dict get $driver pin]" $loads \
                $resistance $resistors [expr {$capacitance * 1e15}]]
        }
    }
    return $lines
}

# Longest resistor of a layer in a network, with its length from its end
# nodes, which must lie on one straight track
proc ::weft::net::longest_wire {net network layer} {
    set found {}
    foreach resistor [dict get $network resistors] {
        if {[lindex $resistor 3] eq $layer && ($found eq "" || [lindex $resistor 2] > [lindex $found 2])} {
            set found $resistor
        }
    }
    if {$found eq ""} {
        error "net $net has no $layer resistor"
    }
    lassign $found first second ohms
    foreach node [list $first $second] {
        if {![dict exists $network nodes $node x]} {
            error "net $net: node $node of its longest $layer resistor has no place"
        }
    }
    set dx [expr {abs([dict get $network nodes $first x] - [dict get $network nodes $second x])}]
    set dy [expr {abs([dict get $network nodes $first y] - [dict get $network nodes $second y])}]

    # Take a jog of at most a thousandth of the run, which the router makes
    # on a long wire, as part of its length
    set run [expr {max($dx, $dy)}]
    set jog [expr {min($dx, $dy)}]
    if {$jog > 0.5 && $jog > 1e-3 * $run} {
        error "net $net: its longest $layer resistor runs from $first to $second off one track ($dx by $dy um)"
    }
    return [dict create from $first to $second ohms $ohms length [expr {$jog > 0.5 ? $run + $jog : $run}]]
}

# Resistance of a wire of the kit's resistor model at temperatures, in a
# batch ngspice run of its own in a folder
proc ::weft::net::kit_wire {run model width length temperatures} {
    file mkdir $run
    set channel [open [file join $run .spiceinit] w]
    puts $channel "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1"
    close $channel
    set lines [list "* Kit wire $model of $width by $length um" {*}[weft::measure::model_cards Ktt] \
        "rwire a 0 $model w=$width l=$length" "vsense a 0 1" ".control" "foreach celsius $temperatures" \
        "  option temp = \$celsius" "  op" "  let ohms = -1 / i(vsense)" "  echo \"@R \$celsius \$&ohms\"" \
        "end" "quit" ".endc" ".end"]
    set channel [open [file join $run wire.sp] w]
    puts $channel [join $lines \n]
    close $channel
    global env
    set saved [array get env SPICE_USERINIT_DIR]
    set env(SPICE_USERINIT_DIR) $run
    set here [pwd]
    cd $run
    try {
        set output [exec ngspice -b wire.sp 2>@1]
    } finally {
        unset env(SPICE_USERINIT_DIR)
        array set env $saved
        cd $here
    }
    set values [weft::ngspice::results [split $output \n]]
    set result [dict create]
    foreach celsius $temperatures {
        dict set result $celsius [weft::measure::number $values $celsius "kit wire $model"]
    }
    return $result
}

# Glue networks of a corner, at its RC variant and temperature
proc ::weft::net::glue_networks {root corner folder} {
    variable glue_nets
    variable glue_drivers
    set variant [dict get [weft::corners::parse $corner] extraction]
    set run [file join $folder $variant]
    if {![file readable [file join $run glue.res.ext]]} {
        error "$corner: no extraction of variant $variant in $run (make nets)"
    }
    set networks [networks $run glue [glue_lefs $root] $glue_nets -drivers $glue_drivers]
    return [at_temperature $networks $corner [coefficients]]
}

# Reductions of networks for the edge at the load pins, with the receivers'
# capacitance from a measurement cache, and an enabled three-state
# driver's own capacitance added to C2
proc ::weft::net::glue_reductions {networks cache edge} {
    set library [cache_library $cache]
    set result [dict create]
    dict for {net network} $networks {
        set pins [load_pins $net $network $library $edge]
        set driver [dict get $network driver]
        set c_z 0.0
        set cell [dict get $driver cell]
        if {[dict exists $cache cells $cell outputs [dict get $driver pin] capacitance]} {
            set c_z [expr {[dict get $cache cells $cell outputs [dict get $driver pin] capacitance] * 1e-12}]
        }
        dict set result $net [reduce $net $network $pins -c_z $c_z]
    }
    return $result
}
