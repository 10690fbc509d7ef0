# weft library

source [file join [file dirname [info script]] grids.tcl]

# Inverters
foreach strength {1 2 4} {
    set cell weft_inv_$strength
    define_cell -input {A} -output {Y} -pinlist {A Y VPWR VGND VPB VNB} -function {Y "!A"} \
        -delay delay_x$strength -power power_x$strength $cell
    define_arc -type combinational -related_pin A -pin Y $cell
    define_leakage -when "!A" $cell
    define_leakage -when "A" $cell
}

# Two-input NAND and NOR, each arc at the one side state that sensitises it
define_cell -input {A B} -output {Y} -pinlist {A B Y VPWR VGND VPB VNB} -function {Y "!(A&B)"} \
    -delay delay_x1 -power power_x1 weft_nand2_1
define_arc -type combinational -related_pin A -pin Y -when "B" weft_nand2_1
define_arc -type combinational -related_pin B -pin Y -when "A" weft_nand2_1

define_cell -input {A B} -output {Y} -pinlist {A B Y VPWR VGND VPB VNB} -function {Y "!(A|B)"} \
    -delay delay_x1 -power power_x1 weft_nor2_1
define_arc -type combinational -related_pin A -pin Y -when "!B" weft_nor2_1
define_arc -type combinational -related_pin B -pin Y -when "!A" weft_nor2_1

foreach cell {weft_nand2_1 weft_nor2_1} {
    foreach state {"!A&!B" "!A&B" "A&!B" "A&B"} {
        define_leakage -when $state $cell
    }
}

# Three-state buffer, enabled while TE_B is low
define_cell -input {A TE_B} -output {Z} -pinlist {A TE_B Z VPWR VGND VPB VNB} -function {Z "A"} \
    -three_state {Z "TE_B"} -delay delay_x1z -power power_x1z weft_ebufn_1
define_arc -type combinational -related_pin A -pin Z weft_ebufn_1
define_arc -type three_state_enable -related_pin TE_B -pin Z weft_ebufn_1
define_arc -type three_state_disable -related_pin TE_B -pin Z weft_ebufn_1
foreach state {"!A&!TE_B" "!A&TE_B" "A&!TE_B" "A&TE_B"} {
    define_leakage -when $state weft_ebufn_1
}
