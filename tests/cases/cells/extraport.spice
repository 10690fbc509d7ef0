* Test cell extraport: a port EN that is neither a pin nor a supply
.subckt extraport A Y EN VPWR VGND VPB VNB
c_in A VGND 2f
e_out Y VGND VPWR A 1
r_en EN VGND 1meg
.ends extraport
