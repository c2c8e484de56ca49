* Inverter of 5 V devices, types that the reader takes from the kit's model files
.subckt hv_inv A Y VGND VNB VPB VPWR
X0 Y A VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
X1 Y A VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
.ends
