# Cell and inverter layout procedures

# Coordinates are integer nanometres, and Magic's internal unit is 5 nm
proc micron {nm} {
    return [format %.3fum [expr {$nm / 1000.0}]]
}

proc internal {args} {
    set units {}
    foreach nm $args {
        lappend units [expr {$nm / 5}]
    }
    return $units
}

proc draw {layer x1 y1 x2 y2} {
    box values [micron $x1] [micron $y1] [micron $x2] [micron $y2]
    paint $layer
}

proc pin {name index class use layer x1 y1 x2 y2} {
    box values [micron $x1] [micron $y1] [micron $x2] [micron $y2]
    label $name center $layer
    port make $index
    port class $class
    port use $use
}

# Open the cell for drawing
proc open_cell {cell} {
    # Keep DRC off while drawing, so no check areas are saved with the cell
    drc off
    load $cell

    # Unlock the standard cell devices, which Magic will not paint otherwise
    tech unlock scnmos
    tech unlock scpmoshvt
}

# Draw the n well over the pfet half and the p well under the nfet half
proc draw_wells {width} {
    draw nwell -190 1305 [expr {$width + 190}] 2910
    draw pwell 70 -85 [expr {$width - 70}] 1015
}

# Draw the supply rails on li1 and metal1 with a via pair on each site
proc draw_rails {width} {
    draw locali 0 -85 $width 85
    draw locali 0 2635 $width 2805
    draw metal1 0 -240 $width 240
    draw metal1 0 2480 $width 2960
    for {set site 0} {$site < $width / 460} {incr site} {
        set x [expr {145 + 460 * $site}]
        draw viali $x -85 [expr {$x + 170}] 85
        draw viali $x 2635 [expr {$x + 170}] 2805
    }
}

# Label the supply ports, numbered on from the last signal port
proc label_supplies {first width} {
    pin VPWR $first bidirectional power metal1 0 2480 $width 2960
    port shape abutment
    pin VGND [expr {$first + 1}] bidirectional ground metal1 0 -240 $width 240
    port shape abutment
    pin VPB [expr {$first + 2}] bidirectional power nwell 145 2635 315 2805
    pin VNB [expr {$first + 3}] bidirectional ground pwell 145 -85 315 85
}

# Set the boundary and implant bands
# The implants run edge to edge as in the kit's cells, so no gap under the
# implant spacing opens beside a neighbour. A cell that needs another p
# implant passes its rectangles in nanometres. Magic drops mask hints given
# as one string, so each corner is passed as its own word.
proc set_boundary {width {psdm {}}} {
    if {$psdm eq ""} {
        set psdm [list 0 1355 $width 2910]
    }
    units internal
    property FIXED_BBOX {*}[internal 0 0 $width 2720]
    property MASKHINTS_NSDM {*}[internal 0 -190 $width 1015]
    property MASKHINTS_PSDM {*}[internal {*}$psdm]
    property MASKHINTS_HVTP {*}[internal 0 1250 $width 2720]
    units lambda
}

# Cover the row of gate contacts with the nitride poly cut
proc set_contact_band {width} {
    units internal
    property MASKHINTS_NPC {*}[internal 0 975 $width 1345]
    units lambda
}

# Set the LEF view
proc set_lef_view {} {
    property LEFclass CORE
    property LEFsite unithd
    property LEFsymmetry "X Y R90"
}

# Device rules and the span of a diffusion of gates in a row, centred in
# the cell on the 5 nm grid: gate, contact, space, enclosure, pitch, left
# and right edge
proc diffusion {width gates} {
    set gate 150
    set contact 170
    set space 55
    set enclosure 40
    set pitch [expr {$gate + $contact + 2 * $space}]
    set diff_width [expr {2 * ($enclosure + $contact + $space) + $gates * $gate + ($gates - 1) * ($contact + 2 * $space)}]
    set left [expr {($width - $diff_width) / 10 * 5}]
    return [list $gate $contact $space $enclosure $pitch $left [expr {$left + $diff_width}]]
}

# Draw an inverter of parallel fingers on unithd
# Contact columns alternate between sources (even) and drains (odd), and the
# input contact is placed between the two diffusions above input_column.
proc draw_inverter {cell fingers sites input_column} {
    set width [expr {460 * $sites}]
    lassign [diffusion $width $fingers] gate contact space enclosure pitch left right

    puts "drawing $cell: fingers $fingers, sites $sites"

    # Open the cell and draw wells
    open_cell $cell
    draw_wells $width

    # Draw diffusion and gates
    draw ndiff $left 250 $right 800
    draw pdiff $left 1600 $right 2450
    set gates {}
    for {set finger 0} {$finger < $fingers} {incr finger} {
        set x [expr {$left + $enclosure + $contact + $space + $pitch * $finger}]
        lappend gates $x
        draw poly $x 120 [expr {$x + $gate}] 2580
        draw scnmos $x 250 [expr {$x + $gate}] 800
        draw scpmoshvt $x 1600 [expr {$x + $gate}] 2450
    }

    # Join the gates and contact them
    set input [expr {$left + $enclosure + $pitch * $input_column}]
    set bar_left [expr {min([lindex $gates 0], $input - 50)}]
    set bar_right [expr {max([lindex $gates end] + $gate, $input + $contact + 50)}]
    draw poly $bar_left 995 $bar_right 1325
    draw pc $input 1075 [expr {$input + $contact}] 1245
    draw locali [expr {$input - 80}] 995 [expr {$input + $contact + 80}] 1245

    # Strap sources to the rails and drains to the output
    set drains {}
    for {set column 0} {$column <= $fingers} {incr column} {
        set x [expr {$left + $enclosure + $pitch * $column}]
        if {$column % 2 == 0} {
            draw locali $x -85 [expr {$x + $contact}] 690
            draw locali $x 1770 [expr {$x + $contact}] 2805
        } else {
            draw locali $x 360 [expr {$x + $contact}] 2440
            lappend drains $x
        }
        draw ndc $x 440 [expr {$x + $contact}] 610
        draw pdc $x 1850 [expr {$x + $contact}] 2020
        draw pdc $x 2190 [expr {$x + $contact}] 2360
    }
    if {[llength $drains] > 1} {
        draw locali [lindex $drains 0] 1420 [expr {[lindex $drains end] + $contact}] 1590
    }

    # Draw rails
    draw_rails $width

    # Label ports in schematic order
    set output [lindex $drains 0]
    pin A 1 input signal locali [expr {$input - 80}] 995 [expr {$input + $contact + 80}] 1245
    pin Y 2 output signal locali $output 995 [expr {$output + $contact}] 1245
    label_supplies 3 $width

    # Set the boundary, implant bands and LEF view
    set_boundary $width
    set_contact_band $width
    set_lef_view
}

# Save and abstract the cell in its own folder, then check it
proc finish_cell {cell} {
    # Fix the timestamp so a rerun writes the same file
    cellname timestamp $cell 1

    # Write from the cell's folder, because a path given to save renames the cell
    set root [pwd]
    cd cells/$cell
    save $cell
    lef write $cell
    cd $root
    puts "$cell: wrote cells/$cell/$cell.mag and $cell.lef"

    # Count violations other than the tap rules
    # The cells are tapless and are checked between tap cells at sign-off.
    drc style drc(full)
    drc on
    select top cell
    drc check
    drc catchup
    set count 0
    foreach {rule boxes} [drc listall why] {
        if {![regexp {\((nwell\.4|LU\.[0-9.]+)\)} $rule]} {
            puts "  $rule: [llength $boxes]"
            incr count [llength $boxes]
        }
    }
    puts "$cell: $count Magic DRC errors besides taps"
}
