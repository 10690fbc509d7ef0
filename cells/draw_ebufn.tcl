# Three-state buffer layout procedures

source [file join [file dirname [info script]] draw.tcl]

# Draw a column of diffusion contacts centred between low and high
# The contacts stand 170 nm apart, as many as fit, and the span of the
# column is returned.
proc draw_contact_column {layer x low high} {
    set count [expr {max(1, ($high - $low + 170) / 340)}]
    set stack [expr {340 * $count - 170}]
    set y [expr {$low + ($high - $low - $stack) / 2}]
    set first $y
    for {set index 0} {$index < $count} {incr index} {
        draw $layer $x $y [expr {$x + 170}] [expr {$y + 170}]
        incr y 340
    }
    return [list $first [expr {$y - 170}]]
}

# Draw a poly contact with its pad and local interconnect
# The pad's overlaps are given left, bottom, right and top. The local
# interconnect runs vertically, 80 nm past the contact.
proc draw_poly_contact {x y {overlaps {50 80 50 80}}} {
    lassign $overlaps left bottom right top
    draw poly [expr {$x - $left}] [expr {$y - $bottom}] [expr {$x + 170 + $right}] [expr {$y + 170 + $top}]
    draw pc $x $y [expr {$x + 170}] [expr {$y + 170}]
    draw locali $x [expr {$y - 80}] [expr {$x + 170}] [expr {$y + 250}]
}

# Draw a transistor column, poly from bottom to top with the gate painted over each diffusion
proc draw_gate {x bottom top args} {
    draw poly $x $bottom [expr {$x + 150}] $top
    foreach {layer y1 y2} $args {
        draw $layer $x $y1 [expr {$x + 150}] $y2
    }
}

# Draw weft_ebufn_1 on unithd
# Island one holds the input inverter and the output stack, which share a
# rail column, and island two the enable inverter. The output stack's Z
# column is the only neighbour of its enable gate, so the nfet part (te) and
# the pfet part (TE_B) leave that gate as poly necks over the Z diffusion.
# The neck heights set the output pfet to 0.94 um.
proc draw_ebufn {cell sites} {
    set width [expr {460 * $sites}]

    # Diffusion heights
    set n_bottom 235
    set n_small 655
    set n_large 885
    set p_large 1545
    set p_small 2065
    set p_top 2485
    set poly_bottom 105
    set poly_top 2615

    # Columns of island one, from the left
    set island1 150
    set a_n_column [expr {$island1 + 40}]
    set gate_a [expr {$a_n_column + 225}]
    set gate_a_n [expr {$gate_a + 790}]
    set step [expr {$gate_a_n - 265}]
    set rail1_column [expr {$gate_a_n - 225}]
    set gate_enable [expr {$gate_a_n + 360}]
    set z_column [expr {$gate_enable + 205}]
    set island1_end [expr {$z_column + 230}]

    # Columns of island two
    set island2 [expr {$island1_end + 270}]
    set te_column [expr {$island2 + 40}]
    set te_contact [expr {$island1_end + 190}]
    set gate_te_b [expr {$te_contact + 460}]
    set rail2_column [expr {$gate_te_b + 205}]
    set island2_end [expr {$rail2_column + 210}]

    # Neck heights and poly contact rows
    set n_neck [expr {$n_large + 75}]
    set p_neck [expr {$n_neck + 360}]
    set te_row [expr {$n_neck - 70}]
    set a_n_row 1100
    set pin_row 1520

    puts "drawing $cell: sites $sites"

    # Open the cell and draw wells
    open_cell $cell
    draw_wells $width

    # Draw diffusion of both islands
    draw ndiff $island1 $n_bottom $step $n_small
    draw ndiff $step $n_bottom $island1_end $n_large
    draw pdiff $island1 $p_small $step $p_top
    draw pdiff $step $p_large $island1_end $p_top
    draw ndiff $island2 $n_bottom $island2_end $n_small
    draw pdiff $island2 $p_small $island2_end $p_top

    # Draw the input inverter and the a_n gate of the output stack
    draw_gate $gate_a $poly_bottom $poly_top scnmos $n_bottom $n_small scpmoshvt $p_small $p_top
    draw_gate $gate_a_n $poly_bottom $poly_top scnmos $n_bottom $n_large scpmoshvt $p_large $p_top

    # Draw the enable gates of the output stack, split between te and TE_B
    draw poly $gate_enable $poly_bottom [expr {$gate_enable + 150}] [expr {$n_neck + 150}]
    draw scnmos $gate_enable $n_bottom [expr {$gate_enable + 150}] $n_large
    draw poly $gate_enable $p_neck [expr {$gate_enable + 150}] $poly_top
    draw scpmoshvt $gate_enable $p_large [expr {$gate_enable + 150}] $p_top

    # Draw the enable inverter
    draw_gate $gate_te_b $poly_bottom $poly_top scnmos $n_bottom $n_small scpmoshvt $p_small $p_top

    # Run the te neck to its contact and the TE_B neck to the enable inverter
    draw poly $gate_enable $n_neck $te_contact [expr {$n_neck + 150}]
    draw_poly_contact $te_contact $te_row {80 50 80 50}
    draw poly $gate_enable $p_neck [expr {$gate_te_b + 150}] [expr {$p_neck + 150}]

    # Contact the gates of A, a_n and TE_B
    set a_contact [expr {$a_n_column + 340}]
    draw_poly_contact $a_contact $pin_row
    set a_n_contact [expr {$gate_a_n - 70}]
    draw poly [expr {$a_n_contact - 50}] [expr {$a_n_row - 80}] [expr {$gate_a_n + 150}] [expr {$a_n_row + 250}]
    draw pc $a_n_contact $a_n_row [expr {$a_n_contact + 170}] [expr {$a_n_row + 170}]
    set te_b_contact [expr {$te_column + 340}]
    draw_poly_contact $te_b_contact $pin_row

    # Strap the rail columns to the rails
    foreach {column n_top p_bottom} [list $rail1_column $n_large $p_large $rail2_column $n_small $p_small] {
        lassign [draw_contact_column ndc $column [expr {$n_bottom + 60}] [expr {$n_top - 60}]] - top
        draw locali $column -85 [expr {$column + 170}] [expr {$top + 80}]
        lassign [draw_contact_column pdc $column [expr {$p_bottom + 60}] [expr {$p_top - 60}]] bottom
        draw locali $column [expr {$bottom - 80}] [expr {$column + 170}] 2805
    }

    # Strap the drains of each stage
    # The Z contacts are raised to keep the strap clear of the ground rail.
    foreach {column n_low n_high p_low} [list \
            $a_n_column [expr {$n_bottom + 60}] [expr {$n_small - 60}] [expr {$p_small + 60}] \
            $z_column [expr {85 + 170 + 80}] [expr {$n_large - 40}] [expr {$p_large + 60}] \
            $te_column [expr {$n_bottom + 60}] [expr {$n_small - 60}] [expr {$p_small + 60}]] {
        lassign [draw_contact_column ndc $column $n_low $n_high] low
        lassign [draw_contact_column pdc $column $p_low [expr {$p_top - 60}]] - high
        draw locali $column [expr {$low - 80}] [expr {$column + 170}] [expr {$high + 80}]
    }

    # Run a_n to its gate contact
    draw locali $a_n_column $a_n_row [expr {$a_n_contact + 250}] [expr {$a_n_row + 170}]

    # Draw rails
    draw_rails $width

    # Label ports in schematic order
    pin A 1 input signal locali $a_contact [expr {$pin_row - 80}] [expr {$a_contact + 170}] [expr {$pin_row + 250}]
    pin TE_B 2 input signal locali $te_b_contact [expr {$pin_row - 80}] [expr {$te_b_contact + 170}] [expr {$pin_row + 250}]
    pin Z 3 output signal locali $z_column 1000 [expr {$z_column + 170}] 1400
    label_supplies 4 $width

    # Set the boundary, implant bands and LEF view
    # The p implant leaves a gap under the poly contacts, which it must keep
    # 110 nm from, and reaches down to the output pfets alone.
    set psdm [list 0 [expr {$p_small - 125}] $width 2910 \
        [expr {$step - 125}] [expr {$p_large - 125}] [expr {$island1_end + 125}] [expr {$p_small - 125}]]
    set_boundary $width $psdm
    set_lef_view
}
