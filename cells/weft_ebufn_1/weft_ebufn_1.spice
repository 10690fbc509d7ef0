* Three-state buffer, enable active low

.subckt weft_ebufn_1 A TE_B Z VPWR VGND VPB VNB
XN0 a_n A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP0 a_n A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XN1 te TE_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP1 te TE_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XN2 n_mid a_n VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN3 Z te n_mid VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP2 p_mid a_n VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.94 l=0.15
XP3 Z TE_B p_mid VPB sky130_fd_pr__pfet_01v8_hvt w=0.94 l=0.15
.ends
