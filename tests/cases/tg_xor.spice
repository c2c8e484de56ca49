* Exclusive OR of transmission gates: Y takes B while A is low and the inverse of B while A is high
.subckt tg_xor A B Y VGND VNB VPB VPWR
Xan AB A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
Xap AB A VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
Xbn BB B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
Xbp BB B VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
Xn0 B AB Y VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
Xp0 B A Y VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
Xn1 BB A Y VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
Xp1 BB AB Y VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
.ends tg_xor
