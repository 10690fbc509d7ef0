# Wire networks of a routed block

# Read the settings
# Each comes from a name=value word after the script on Magic's command line,
# or from a global variable extract_NAME set before the script is sourced.
proc extract_setting {name} {
    foreach word $::argv {
        if {[string match $name=* $word]} {
            return [string range $word [string length $name]+1 end]
        }
    }
    if {[info exists ::extract_$name]} {
        return [set ::extract_$name]
    }
    error "no setting $name (give $name=VALUE after the script or set extract_$name)"
}

# Instances, contacts and routing paint of a saved layout
proc read_layout {path} {
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel

    set section ""
    set use ""
    set instances {}
    set cuts {}
    set paint [dict create li {} m1 {} m2 {} m3 {} m4 {} m5 {}]
    foreach line $lines {
        if {[regexp {^<< (\S+) >>$} $line -> section]} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        switch -- [lindex $words 0] {
            use {
                set use [lindex $words 2]
                dict set instances $use cell [lindex $words 1]
            }
            transform {
                dict set instances $use transform [lrange $words 1 6]
            }
            rect {
                set rect [lrange $words 1 4]
                if {[dict exists $weft::net::contacts $section]} {
                    lappend cuts [list $section {*}$rect]
                } elseif {[dict exists $weft::net::paints $section]} {
                    dict lappend paint [dict get $weft::net::paints $section] $rect
                }
            }
        }
    }
    return [list $instances $cuts $paint]
}

# Sides of a rectangle as lines one unit outside it
proc sides {x1 y1 x2 y2} {
    return [list [list [expr {$x1 - 1}] $y1 [expr {$x1 - 1}] $y2] [list [expr {$x2 + 1}] $y1 [expr {$x2 + 1}] $y2] \
        [list $x1 [expr {$y1 - 1}] $x2 [expr {$y1 - 1}]] [list $x1 [expr {$y2 + 1}] $x2 [expr {$y2 + 1}]]]
}

# Middle of the part of a side line that crosses a rectangle, or nothing
proc crossing {side rect} {
    lassign $side sx1 sy1 sx2 sy2
    lassign $rect rx1 ry1 rx2 ry2
    if {$sx1 == $sx2} {
        set low [expr {max($sy1, $ry1)}]
        set high [expr {min($sy2, $ry2)}]
        if {$sx1 > $rx1 && $sx1 < $rx2 && $low < $high} {
            return [list $sx1 [expr {($low + $high) / 2}]]
        }
    } else {
        set low [expr {max($sx1, $rx1)}]
        set high [expr {min($sx2, $rx2)}]
        if {$sy1 > $ry1 && $sy1 < $ry2 && $low < $high} {
            return [list [expr {($low + $high) / 2}] $sy1]
        }
    }
    return {}
}

# Contacts joined into one box where pieces of one type touch
# Magic splits a contact stacked on another into pieces around it.
proc join_contacts {cuts} {
    set boxes {}
    foreach cut $cuts {
        lassign $cut type x1 y1 x2 y2
        set kept {}
        foreach box $boxes {
            lassign $box other bx1 by1 bx2 by2
            if {$other eq $type && $x1 <= $bx2 && $bx1 <= $x2 && $y1 <= $by2 && $by1 <= $y2} {
                set x1 [expr {min($x1, $bx1)}]
                set y1 [expr {min($y1, $by1)}]
                set x2 [expr {max($x2, $bx2)}]
                set y2 [expr {max($y2, $by2)}]
            } else {
                lappend kept $box
            }
        }
        set boxes [linsert $kept end [list $type $x1 $y1 $x2 $y2]]
    }
    return $boxes
}

# Whether a point lies inside a contact that has a given layer
proc on_contact {cuts layer x y} {
    foreach cut $cuts {
        lassign $cut net type x1 y1 x2 y2
        if {$layer in [lrange [dict get $weft::net::contacts $type] 0 1] && $x >= $x1 && $x <= $x2 && $y >= $y1 && $y <= $y2} {
            return 1
        }
    }
    return 0
}

# Run the extraction, leaving Magic with a failure status on any error
# Magic reports an error in a script and ends with status 0, which a make
# rule would take for success.
try {
    set here [file dirname [file normalize [info script]]]
    source [file join [file dirname $here] tcl weft net.tcl]
    set magic_layers {li locali m1 metal1 m2 metal2 m3 metal3 m4 metal4 m5 metal5}

    set input [file normalize [extract_setting input]]
    set top [extract_setting top]
    set variant [extract_setting variant]
    set folder [file normalize [extract_setting folder]]
    set lefs [lmap path [extract_setting lefs] {file normalize $path}]
    set nets [extract_setting nets]
    if {$variant ni {typical hrhc lrlc hrlc lrhc}} {
        error "variant $variant is not one of typical hrhc lrlc hrlc lrhc"
    }
    if {![file readable $input]} {
        error "cannot read $input"
    }
    if {[llength $nets] == 0} {
        error "no nets named"
    }
    file mkdir $folder
    puts "extract: $top from $input, variant $variant, into $folder"

    # Read the cells as abstract views
    # The cells' own netlists hold their insides, so each network must end at
    # the pin shapes. The LEF views give exactly those shapes as ports.
    set pins [weft::net::lef_pins $lefs]
    drc off
    foreach lef $lefs {
        lef read $lef
    }

    # Read the block
    switch -- [file extension $input] {
        .def {
            def read $input -labels
        }
        .mag {
            load [file rootname $input]
        }
        default {
            error "$input is neither a DEF nor a Magic layout"
        }
    }
    load $top
    select top cell
    units internal
    box values 0um 0um 1um 1um
    set per_micron [lindex [box values] 2]
    cd $folder

    # Select each named net in the top cell and keep its contacts and paint
    # The selection holds the top cell's paint alone, without the cells below.
    set net_cuts {}
    set net_paint [dict create li {} m1 {} m2 {} m3 {} m4 {} m5 {}]
    set paint_of {}
    foreach net $nets {
        if {[catch {findlabel $net}]} {
            error "net $net has no label in $top"
        }
        select clear
        select net
        catch {select save [file join $folder net_$net]}
        lassign [read_layout [file join $folder net_$net.mag]] -> cuts paint
        if {[llength $cuts] == 0} {
            puts "extract: net $net has no contact"
        }
        foreach cut [join_contacts $cuts] {
            lappend net_cuts [list $net {*}$cut]
        }
        dict set paint_of $net $paint
        dict for {layer rects} $paint {
            dict lappend net_paint $layer {*}$rects
        }
    }
    select clear

    # Put a collar on each contact side that has no wire of the top cell
    # A contact on a pin has the pin's layer only in the cell below, where no
    # label of the top cell can reach. A collar one unit wide gives that side
    # a wire in the top cell.
    set collars 0
    foreach cut $net_cuts {
        lassign $cut net type x1 y1 x2 y2
        foreach layer [lrange [dict get $weft::net::contacts $type] 0 1] {
            set touching 0
            foreach side [sides $x1 $y1 $x2 $y2] {
                foreach rect [dict get $net_paint $layer] {
                    if {[crossing $side $rect] ne ""} {
                        set touching 1
                        break
                    }
                }
            }
            if {!$touching} {
                set collar [list [expr {$x1 - 2}] [expr {$y1 - 2}] [expr {$x2 + 2}] [expr {$y2 + 2}]]
                box values {*}[lmap value $collar {string cat $value i}]
                paint [dict get $magic_layers $layer]
                dict lappend net_paint $layer $collar
                dict set paint_of $net $layer [linsert [dict get $paint_of $net $layer] end $collar]
                incr collars
            }
        }
    }
    puts "extract: [llength $net_cuts] contacts on the named nets, $collars collars"

    # Mark the layer beside each contact
    # extresist joins resistors in series across contacts, so one resistor could
    # hold several layers. A node label on every wire just outside each contact
    # keeps a node there, and its name gives the layer.
    set count 0
    foreach cut $net_cuts {
        lassign $cut net type x1 y1 x2 y2
        foreach layer [lrange [dict get $weft::net::contacts $type] 0 1] {
            foreach side [sides $x1 $y1 $x2 $y2] {
                foreach rect [dict get $net_paint $layer] {
                    set spot [crossing $side $rect]
                    if {$spot ne "" && ![on_contact $net_cuts $layer {*}$spot]} {
                        lassign $spot x y
                        box values ${x}i ${y}i ${x}i ${y}i
                        label ${layer}_[incr count]@ center [dict get $magic_layers $layer]
                    }
                }
            }
        }
    }
    puts "extract: $count layer labels beside contacts"

    # Put one drive point on an output pin of each named net
    # extresist builds a network only from a drive point, and a block of
    # abstract views has no devices to find one from. The point goes where a
    # wire of the top cell lies on the pin. One point a net keeps the label's
    # node name once in each network.
    save $top
    lassign [read_layout [file join $folder $top.mag]] instances
    set outputs {}
    dict for {instance entry} $instances {
        set cell [dict get $entry cell]
        if {![dict exists $pins $cell]} {
            error "instance $instance is a $cell, which no LEF file describes"
        }
        lassign [dict get $entry transform] a b c d e f
        dict for {pin description} [dict get $pins $cell] {
            if {[dict get $description direction] ne "output" || [dict get $description use] ne "signal"} {
                continue
            }
            foreach shape [dict get $description shapes] {
                lassign $shape layer px1 py1 px2 py2
                if {![dict exists $weft::net::layers $layer]} {
                    continue
                }
                set xs [list [expr {$a * $px1 + $b * $py1}] [expr {$a * $px2 + $b * $py2}]]
                set ys [list [expr {$d * $px1 + $e * $py1}] [expr {$d * $px2 + $e * $py2}]]
                lappend outputs [list $instance/$pin [dict get $weft::net::layers $layer label] \
                    [expr {round([tcl::mathfunc::min {*}$xs] * $per_micron) + $c}] \
                    [expr {round([tcl::mathfunc::min {*}$ys] * $per_micron) + $f}] \
                    [expr {round([tcl::mathfunc::max {*}$xs] * $per_micron) + $c}] \
                    [expr {round([tcl::mathfunc::max {*}$ys] * $per_micron) + $f}]]
            }
        }
    }
    foreach net $nets {
        set spot {}
        foreach output $outputs {
            lassign $output name label qx1 qy1 qx2 qy2
            foreach rect [dict get $paint_of $net $label] {
                lassign $rect x1 y1 x2 y2
                set ox1 [expr {max($x1, $qx1)}]
                set ox2 [expr {min($x2, $qx2)}]
                set oy1 [expr {max($y1, $qy1)}]
                set oy2 [expr {min($y2, $qy2)}]
                if {$ox1 >= $ox2 || $oy1 >= $oy2} {
                    continue
                }
                foreach {x y} [list [expr {($ox1 + $ox2) / 2}] [expr {($oy1 + $oy2) / 2}] [expr {$ox1 + 1}] [expr {$oy1 + 1}] \
                        [expr {$ox2 - 1}] [expr {$oy1 + 1}] [expr {$ox1 + 1}] [expr {$oy2 - 1}] [expr {$ox2 - 1}] [expr {$oy2 - 1}]] {
                    if {![on_contact $net_cuts $label $x $y]} {
                        set spot [list $name [dict get $magic_layers $label] $x $y]
                        break
                    }
                }
                if {$spot ne ""} {
                    break
                }
            }
            if {$spot ne ""} {
                break
            }
        }
        if {$spot eq ""} {
            error "no output pin lies under a wire of net $net"
        }
        lassign $spot name magic_layer x y
        box values ${x}i ${y}i ${x}i ${y}i
        label res:drive@ center $magic_layer
        puts "extract: net $net driven from $name"
    }

    # Extract the block and the wire networks of the named nets
    extract path $folder
    extract style ngspice([expr {$variant eq "typical" ? "" : $variant}])
    extract all
    foreach net $nets {
        extresist include $net
    }
    extresist all
    puts "extract: wrote [file join $folder $top.ext] and $top.res.ext"
} on error {message} {
    puts "extract: $message"
    exit 1
}
quit -noprompt
