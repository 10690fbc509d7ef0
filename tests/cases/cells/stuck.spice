* Test cell stuck: an input capacitor and an output held at VPWR, which never switches
.subckt stuck A Y VPWR VGND VPB VNB
c_in A VGND 2f
r_hold Y VPWR 1
.ends stuck
