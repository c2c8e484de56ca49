* A pull-up network alone: Y is driven high when A is low and floats when A is high
.subckt pullup_only A Y VGND VNB VPB VPWR
XP Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends
