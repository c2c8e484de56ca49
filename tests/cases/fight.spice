* Inverter with an extra pull-down on Y from B, so A=0 and B=1 pull Y both ways
.subckt fight A B Y VGND VNB VPB VPWR
XP Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XF Y B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends fight
