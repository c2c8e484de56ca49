* Inverter written with M cards, which ngspice cannot place: the kit's devices are subcircuits
.subckt m_inv A Y VGND VNB VPB VPWR
M0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
M1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
.ends
