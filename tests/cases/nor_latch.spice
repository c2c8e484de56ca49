* Set-reset latch of two cross-coupled NOR gates
.subckt nor2 A B Y VGND VNB VPB VPWR
XN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN2 Y B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP1 mid A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XP2 Y B mid VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends nor2
.subckt nor_latch S R Q VGND VNB VPB VPWR
x1 R QB Q VGND VNB VPB VPWR nor2
x2 S Q QB VGND VNB VPB VPWR nor2
.ends nor_latch
