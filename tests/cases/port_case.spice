* Two-input NAND whose .subckt line lists A twice, the second time as a
.subckt port_case A B a Y VGND VNB VPB VPWR
XN1 Y A n VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN2 n B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XP2 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends
