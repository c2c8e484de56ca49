* Set-reset latch drawn with pfet_01v8_lvt at 0.15 um, a length for which the kit has no model bin, so ngspice stops
.subckt broken_latch S R Q VGND VNB VPB VPWR
XN1 Q R VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN2 Q QB VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP1 m1 R VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=1 l=0.15
XP2 Q QB m1 VPB sky130_fd_pr__pfet_01v8_lvt w=1 l=0.15
XN3 QB S VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN4 QB Q VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP3 m2 S VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=1 l=0.15
XP4 QB Q m2 VPB sky130_fd_pr__pfet_01v8_lvt w=1 l=0.15
.ends broken_latch
