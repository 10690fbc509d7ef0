# The kit's cells, described for the characteriser as the own cells are
#
# Pin names and functions are those of the kit's Verilog models, areas come
# from the kit's LEF, and grids are the project's own. The arcs carry no
# when condition where a single side state sensitises them, as in the kit's
# Liberty. No number is taken from a kit Liberty.

define_library kit
source [file join [file dirname [info script]] grids.tcl]
set lef [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lef sky130_fd_sc_hd.lef]

# Inverters
foreach strength {1 2 4} {
    set cell sky130_fd_sc_hd__inv_$strength
    define_cell -input {A} -output {Y} -pinlist {A Y VPWR VGND VPB VNB} -function {Y "!A"} \
        -delay delay_x$strength -power power_x$strength -lef $lef $cell
    define_arc -type combinational -related_pin A -pin Y $cell
    define_leakage -when "!A" $cell
    define_leakage -when "A" $cell
}

# Two-input NAND and NOR
define_cell -input {A B} -output {Y} -pinlist {A B Y VPWR VGND VPB VNB} -function {Y "!(A&B)"} \
    -delay delay_x1 -power power_x1 -lef $lef sky130_fd_sc_hd__nand2_1
define_cell -input {A B} -output {Y} -pinlist {A B Y VPWR VGND VPB VNB} -function {Y "!(A|B)"} \
    -delay delay_x1 -power power_x1 -lef $lef sky130_fd_sc_hd__nor2_1
foreach cell {sky130_fd_sc_hd__nand2_1 sky130_fd_sc_hd__nor2_1} {
    define_arc -type combinational -related_pin A -pin Y $cell
    define_arc -type combinational -related_pin B -pin Y $cell
    foreach state {"!A&!B" "!A&B" "A&!B" "A&B"} {
        define_leakage -when $state $cell
    }
}

# Three-state buffer, enabled while TE_B is low (the kit's bufif0)
set cell sky130_fd_sc_hd__ebufn_1
define_cell -input {A TE_B} -output {Z} -pinlist {A TE_B Z VPWR VGND VPB VNB} -function {Z "A"} \
    -three_state {Z "TE_B"} -delay delay_x1z_kit -power power_x1z_kit -lef $lef $cell
define_arc -type combinational -related_pin A -pin Z $cell
define_arc -type three_state_enable -related_pin TE_B -pin Z $cell
define_arc -type three_state_disable -related_pin TE_B -pin Z $cell
foreach state {"!A&!TE_B" "!A&TE_B" "A&!TE_B" "A&TE_B"} {
    define_leakage -when $state $cell
}
