* Two-input NAND whose device lines spell the port and internal nodes in other cases than the .subckt line
.subckt node_case A B Y VGND VNB VPB VPWR
XN1 y a N1 vnb sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN2 n1 b vgnd VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP1 Y A vpwr vpb sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XP2 y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends
