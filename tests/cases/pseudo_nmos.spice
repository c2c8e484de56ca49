* Pseudo-NMOS inverters: a pfet load with its gate on VGND against an nfet pull-down. The low level at
* A=1 (tt, 25 C, 1.80 V) sits just inside 10% of the supply in pseudo_inside and just past it in
* pseudo_past.
.subckt pseudo_inside A Y VGND VNB VPB VPWR
XL Y VGND VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.45 l=0.15
.ends
.subckt pseudo_past A Y VGND VNB VPB VPWR
XL Y VGND VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.43 l=0.15
.ends
