* Two-input NAND, nfet stack 0.65/0.15 each, pfet 0.85/0.15 each

.subckt weft_nand2_1 A B Y VPWR VGND VPB VNB
XN0 stack A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN1 Y B stack VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.85 l=0.15
XP1 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.85 l=0.15
.ends
