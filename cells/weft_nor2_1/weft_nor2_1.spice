* Two-input NOR, nfet 0.55/0.15 each, pfet stack 1.0/0.15 each

.subckt weft_nor2_1 A B Y VPWR VGND VPB VNB
XN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
XN1 Y B VGND VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
XP0 stack A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XP1 Y B stack VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
.ends
