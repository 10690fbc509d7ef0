* Test cell capin: a plain input capacitor and an ideal inverting output
.subckt capin A Y VPWR VGND VPB VNB
c_in A VGND 2f
e_out Y VGND VPWR A 1
r_leak VPWR VGND 1meg
.ends capin
