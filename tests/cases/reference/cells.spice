* Test netlist: three subcircuits for the kit reference tests
.subckt capin_12 A B Y VPWR VGND VPB VNB
c_a A VGND 2f
c_b B VGND 2f
r_y Y VGND 1meg
.ends
.subckt capin_1 A TE_B Z VPWR VGND VPB VNB
c_a A VGND 2f
c_te_b TE_B VGND 1.5f
r_z Z VGND 1meg
.ends capin_1
.SUBCKT capin_2 A Y VPWR VGND VPB VNB
c_a A VGND 2f
.ENDS capin_2
