* Inverter beside an nfet whose gate is on VPWR, from VPWR to VGND: a short at every input vector
.subckt short_inv A Y VGND VNB VPB VPWR
XP Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XS VPWR VPWR VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
