* Test driver step: an ideal inverting source behind 5 kohm, which the
* near-step input turns into a step through a resistor
.subckt step A Y VPWR VGND VPB VNB
e_drive drive VGND VPWR A 1
r_drive drive Y 5k
.ends step
