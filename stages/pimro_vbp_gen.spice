.subckt pimro_vbp_gen VBP VGND VPB VPWR
* Complement of pimro_vbn_gen
XFOLLOW VGND VGND VBP VPB sky130_fd_pr__pfet_01v8 w=20 l=0.75
XPULL VBP VGND VPWR VPB sky130_fd_pr__pfet_01v8 w=3 l=6
.ends pimro_vbp_gen
