* NMOS pass device from pin A into an inverter (pass-stage input on a channel only)
.param wn=1.0 wp=2.0 lc=0.165
.subckt npass_inv A NGATE Y VGND VNB VPB VPWR
Xpass A NGATE n1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=lc
Xn Y n1 VGND VNB sky130_fd_pr__nfet_01v8 w=wn l={lc}
Xp Y n1 VPWR VPB sky130_fd_pr__pfet_01v8 w=wp l={lc}
.ends npass_inv
