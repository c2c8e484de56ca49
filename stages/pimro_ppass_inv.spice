.subckt pimro_ppass_inv A PGATE VGND VNB VPB VPWR Y
XPASS A PGATE N1 VPB sky130_fd_pr__pfet_01v8 w=4 l=0.165
* Inverter skewed high, so that it trips on the degraded low level of N1 at 1.20 V
XN Y N1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.75
XP Y N1 VPWR VPB sky130_fd_pr__pfet_01v8 w=8 l=0.165
* Level restorer, about a tenth of the pass device's strength
XR N1 Y VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.75
.ends pimro_ppass_inv
