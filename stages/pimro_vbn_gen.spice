.subckt pimro_vbn_gen VBN VGND VNB VPWR
* A follower from VPWR over a weak pull-down, so VBN falls as the nfet threshold rises. Both devices
* are long, so a length shift moves both currents alike and VBN depends little on it.
XFOLLOW VPWR VPWR VBN VNB sky130_fd_pr__nfet_01v8 w=20 l=0.75
XPULL VBN VPWR VGND VNB sky130_fd_pr__nfet_01v8 w=3 l=6
.ends pimro_vbn_gen
