* Inverter with a second pull-down, sized by arithmetic of .param names
.param wn=0.65 lx=150000u half={1/2}
.param wp='wn*2 - lx/0.5' rk={-2*-3k}
.subckt param_arith A Y VGND VNB VPB VPWR
.param wk={wn + lx*2}
XN Y A VGND VNB sky130_fd_pr__nfet_01v8 w={ wn * (1 + half) } l={lx}
XP Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w='wp' l={2*lx - lx}
XK Y A VGND VNB sky130_fd_pr__nfet_01v8 w={wk} l={-(-lx)*(4 - 2)/2}
RL Y VGND {rk/2}
CL Y VGND '2f*(1 + half)'
RA A VGND 4e9mil
.ends
