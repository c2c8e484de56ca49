* A NAND pull-up over a NOR pull-down, so A=1 B=0 and A=0 B=1 each pull Y both ways; the devices of A
* and of B differ in size, so the two vectors draw different currents. nand_nor_fight_ba is the same
* cell with its inputs in the other order.
.subckt nand_nor_fight A B Y VGND VNB VPB VPWR
XPA Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XPB Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XNA Y A VGND VNB sky130_fd_pr__nfet_01v8 w=1 l=0.15
XNB Y B VGND VNB sky130_fd_pr__nfet_01v8 w=1.5 l=0.15
.ends
.subckt nand_nor_fight_ba B A Y VGND VNB VPB VPWR
XPA Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XPB Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XNA Y A VGND VNB sky130_fd_pr__nfet_01v8 w=1 l=0.15
XNB Y B VGND VNB sky130_fd_pr__nfet_01v8 w=1.5 l=0.15
.ends
