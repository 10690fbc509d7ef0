* Test cell gminleak: an input capacitor, an ideal inverting output and a
* reverse diode from VPWR to VGND whose own current is far below what gmin
* adds across it
.subckt gminleak A Y VPWR VGND VPB VNB
c_in A VGND 2f
e_out Y VGND VPWR A 1
d_reverse VGND VPWR d_tiny
.model d_tiny d is=1e-22
.ends gminleak
