* Test cell capstep: an input whose capacitance is 2 fF up to 1.44 V, 80 %
* of 1.8 V, and 6 fF above it, and an ideal inverting output
.subckt capstep A Y VPWR VGND VPB VNB
c_in A VGND q='v(A) < 1.44 ? 2f*v(A) : 2.88f + 6f*(v(A)-1.44)'
e_out Y VGND VPWR A 1
r_leak VPWR VGND 1meg
.ends capstep
