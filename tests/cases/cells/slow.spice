* Test cell slow: an ideal inverting source behind 1 Mohm into an internal 5 fF,
* which settles only after several stretched runs
.subckt slow A Y VPWR VGND VPB VNB
c_in A VGND 2f
e_drive drive VGND VPWR A 1
r_out drive Y 1meg
c_int Y VGND 5f
.ends slow
