* PMOS pass device from pin A into an inverter, complement of npass_inv
.param wn=1.0 wp=2.0 lc=0.165
.subckt ppass_inv A PGATE Y VGND VNB VPB VPWR
Xpass A PGATE n1 VPB sky130_fd_pr__pfet_01v8 w=1.3 l=lc
Xn Y n1 VGND VNB sky130_fd_pr__nfet_01v8 w=wn l={lc}
Xp Y n1 VPWR VPB sky130_fd_pr__pfet_01v8 w=wp l={lc}
.ends ppass_inv
