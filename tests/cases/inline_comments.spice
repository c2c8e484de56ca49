* Inverter with a second pull-down and a divider on A, commented in the forms that ngspice 45 takes
.subckt inline_comments A Y VGND VNB VPB VPWR $ ports in the order of the kit
XN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ; pull-down
XP Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 // pull-up
XK Y A VGND VNB sky130_fd_pr__nfet_01v8	$second pull-down, tab before the dollar
+ w=0.42 l=0.15 $ comment on a continuation line
   ; a line of comment only
R1 A n$1 10k $ the dollar inside n$1 is part of the node name
R2 n$1 VGND 20k;5k the semicolon ends the line even inside a word
.ends
