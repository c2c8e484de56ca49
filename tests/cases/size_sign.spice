* Pull-downs whose sizes are negative or zero, written plainly, by name and as arithmetic
.param wneg=-0.35 wn=0.65
.subckt negative_width A Y VGND VNB
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=-1 l=0.15
.ends
.subckt zero_length A Y VGND VNB
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0
.ends
.subckt negative_name A Y VGND VNB
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=wneg l=0.15
.ends
.subckt negative_arithmetic A Y VGND VNB
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w={wn - 1} l=0.15
.ends
