* A pull-down whose length parameter has the name of an ngspice function
.param ln=0.15
.subckt param_reserved A Y VGND VNB
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l={ln}
.ends
