.subckt pimro_inv A VGND VNB VPB VPWR Y
* 0.165 um keeps every length shift (4 global sigmas plus 3 sigmas of twice the nominal
* mismatch) inside the 0.15-0.18 um model bin and above the eta0 kink at 0.150 um.
XN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=4 l=0.165
XP Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=12 l=0.165
.ends pimro_inv
