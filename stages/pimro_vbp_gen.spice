.subckt pimro_vbp_gen VBP VGND VPB VPWR
* Complement of pimro_vbn_gen. A long pfet's threshold sits far above that of the 0.165 um starving pfet,
* so the follower is short and wide, in weak inversion under a long pull-up.
XFOLLOW VGND VGND VBP VPB sky130_fd_pr__pfet_01v8 w=90 l=0.19
XPULL VBP VGND VPWR VPB sky130_fd_pr__pfet_01v8 w=1.2 l=12
.ends pimro_vbp_gen
