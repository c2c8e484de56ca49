.subckt pimro_starved_inv A CAPP INVN VGND VNB VPB VPWR Y
XP Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=12 l=0.165
XN Y A NS VNB sky130_fd_pr__nfet_01v8 w=4 l=0.165
XSTARVE NS INVN VGND VNB sky130_fd_pr__nfet_01v8 w=4 l=0.165
* PMOS-switched load on a MOS capacitor
XSP Y CAPP CP VPB sky130_fd_pr__pfet_01v8 w=1 l=0.215
XCP VPWR CP VPWR VPB sky130_fd_pr__pfet_01v8 w=2 l=0.75
.ends pimro_starved_inv
