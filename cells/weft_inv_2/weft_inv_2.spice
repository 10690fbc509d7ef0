* Inverter, two fingers

.subckt weft_inv_2 A Y VPWR VGND VPB VNB
XN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
XN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
XP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.85 l=0.15
XP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.85 l=0.15
.ends
