* NMOS pass device into an inverter, with a PMOS level restorer from VPWR to the pass node gated by Y.
* The pass device conducts 3.94 (W/L) against the restorer's W/L over the mobility ratio of 4.36:
* 40.9 times for the long restorer, 4.21 times in restore_past and 3.78 times in restore_inside.
.subckt npass_restore A NGATE Y VGND VNB VPB VPWR
Xpass A NGATE n1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.165
Xn Y n1 VGND VNB sky130_fd_pr__nfet_01v8 w=1 l=0.165
Xp Y n1 VPWR VPB sky130_fd_pr__pfet_01v8 w=2 l=0.165
Xr n1 Y VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=1
.ends npass_restore
.subckt restore_past A NGATE Y VGND VNB VPB VPWR
Xpass A NGATE n1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.165
Xn Y n1 VGND VNB sky130_fd_pr__nfet_01v8 w=1 l=0.165
Xp Y n1 VPWR VPB sky130_fd_pr__pfet_01v8 w=2 l=0.165
Xr n1 Y VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.245
.ends restore_past
.subckt restore_inside A NGATE Y VGND VNB VPB VPWR
Xpass A NGATE n1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.165
Xn Y n1 VGND VNB sky130_fd_pr__nfet_01v8 w=1 l=0.165
Xp Y n1 VPWR VPB sky130_fd_pr__pfet_01v8 w=2 l=0.165
Xr n1 Y VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.22
.ends restore_inside
