* One pull-down written in the three size forms
.PARAM wn=0.65 lmin=0.15
.SUBCKT kit_form A Y VGND VNB
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ENDS
.subckt extracted_form A Y VGND VNB
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82
+ as=0.169 ps=1.82 w=0.65 l=0.15
.ends
.subckt stage_form A Y VGND VNB
X0 Y A VGND VNB SKY130_FD_PR__NFET_01V8 W = wn L={lmin}
.ends
