# Two-input gate layout procedures

source [file join [file dirname [info script]] draw.tcl]

# Draw the contacts of one diffusion column and their local interconnect
# Role rail_low and rail_high strap the column to VGND or VPWR, role wide
# widens the strap sideways so it can end flush with its outer contacts
# near a rail, and role none leaves the column uncontacted.
proc draw_column {role type x bottom top reach} {
    set contact 170
    set count [expr {($top - $bottom - 120 + $contact) / 340}]
    set first [expr {$bottom + ($top - $bottom - 340 * $count + $contact) / 2}]
    set last [expr {$first + 340 * ($count - 1) + $contact}]

    # Place contacts on a 340 pitch, centred in the diffusion
    if {$role ne "none"} {
        for {set index 0} {$index < $count} {incr index} {
            set y [expr {$first + 340 * $index}]
            draw $type $x $y [expr {$x + $contact}] [expr {$y + $contact}]
        }
    }

    # Strap the contacts
    switch -- $role {
        rail_low {
            draw locali $x -85 [expr {$x + $contact}] [expr {$last + 80}]
        }
        rail_high {
            draw locali $x [expr {$first - 80}] [expr {$x + $contact}] 2805
        }
        middle {
            set low [expr {min($first - 80, $reach)}]
            set high [expr {max($last + 80, $reach)}]
            draw locali $x $low [expr {$x + $contact}] $high
        }
        wide {
            set low [expr {min($first, $reach)}]
            set high [expr {max($last, $reach)}]
            draw locali [expr {$x - 80}] $low [expr {$x + $contact + 80}] $high
        }
    }
}

# Draw a NAND2 or NOR2 on three unithd sites
# Gate A sits beside the rail column and gate B beside the output column, so
# the series stack runs rail, A, stack node, B, output. The output crosses
# from the middle column of the parallel pair to the outer column of the
# series stack on a bar that passes on the series side of the gate contacts.
proc draw_two_input {cell function nwidth pwidth} {
    set sites 3
    set width [expr {460 * $sites}]
    lassign [diffusion $width 2] gate contact space enclosure pitch left right
    set columns {}
    for {set column 0} {$column < 3} {incr column} {
        lappend columns [expr {$left + $enclosure + $pitch * $column}]
    }

    # Hold the diffusion edges where the implant, well and poly end rules of a row allow
    set nbottom 235
    set ntop [expr {$nbottom + $nwidth}]
    set pbottom 1485
    set ptop [expr {$pbottom + $pwidth}]
    if {$ntop > 885 || $ptop > 2485} {
        error "$cell: diffusion widths $nwidth and $pwidth do not fit the site height"
    }

    puts "drawing $cell: $function, nfet $nwidth nm, pfet $pwidth nm, sites $sites"

    # Open the cell and draw wells
    open_cell $cell
    draw_wells $width

    # Draw diffusion and gates
    draw ndiff $left $nbottom $right $ntop
    draw pdiff $left $pbottom $right $ptop
    set gates {}
    for {set finger 0} {$finger < 2} {incr finger} {
        set x [expr {[lindex $columns $finger] + $contact + $space}]
        lappend gates $x
        draw poly $x [expr {$nbottom - 130}] [expr {$x + $gate}] [expr {$ptop + 130}]
        draw scnmos $x $nbottom [expr {$x + $gate}] $ntop
        draw scpmoshvt $x $pbottom [expr {$x + $gate}] $ptop
    }

    # Contact each gate on a pad outside the pair
    set inputs [list [lindex $columns 0] [lindex $columns 2]]
    lassign $inputs input_a input_b
    draw poly [expr {$input_a - 50}] 995 [expr {[lindex $gates 0] + $gate}] 1325
    draw poly [lindex $gates 1] 995 [expr {$input_b + $contact + 50}] 1325
    foreach x $inputs {
        draw pc $x 1075 [expr {$x + $contact}] 1245
        draw locali [expr {$x - 80}] 1075 [expr {$x + $contact + 80}] 1245
    }

    # Strap the columns, with the output bar on the side of the series stack
    lassign $columns outer middle output
    if {$function eq "nand"} {
        set bar_low 735
        set bar_high 905
        set parallel [list pdc $pbottom $ptop rail_high middle $bar_low]
        set series [list ndc $nbottom $ntop rail_low $bar_high]
    } else {
        set bar_low 1415
        set bar_high 1585
        set parallel [list ndc $nbottom $ntop rail_low middle $bar_high]
        set series [list pdc $pbottom $ptop rail_high $bar_low]
    }
    lassign $parallel type bottom top rail role reach
    draw_column $rail $type $outer $bottom $top 0
    draw_column $role $type $middle $bottom $top $reach
    draw_column $rail $type $output $bottom $top 0
    lassign $series type bottom top rail reach
    draw_column $rail $type $outer $bottom $top 0
    draw_column none $type $middle $bottom $top 0
    draw_column wide $type $output $bottom $top $reach
    draw locali $middle $bar_low [expr {$output + $contact + 80}] $bar_high

    # Draw rails
    draw_rails $width

    # Label ports in schematic order
    pin A 1 input signal locali [expr {$input_a - 80}] 1075 [expr {$input_a + $contact + 80}] 1245
    pin B 2 input signal locali [expr {$input_b - 80}] 1075 [expr {$input_b + $contact + 80}] 1245
    pin Y 3 output signal locali $middle $bar_low [expr {$middle + $contact}] $bar_high
    label_supplies 4 $width

    # Set the boundary, implant bands and LEF view
    set_boundary $width
    set_contact_band $width
    set_lef_view
}
