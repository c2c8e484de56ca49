* Inverter whose .subckt line lists A twice
.subckt port_twice A Y VGND VNB VPB VPWR A
XN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends
