* Test cell garbled: an instance of a subcircuit that no file defines
.subckt garbled A Y VPWR VGND VPB VNB
c_in A VGND 2f
x_missing A Y VPWR VGND nothere
.ends garbled
