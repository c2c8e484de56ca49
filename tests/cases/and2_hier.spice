* AND of a NAND instance and an inverter instance, the NAND read through .include
.include nand2_cell.spice
.subckt inv A Y VGND VNB VPB VPWR
XN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends
.subckt and2_hier A B X VGND VNB VPB VPWR
x1 A B nx VGND VNB VPB VPWR nand2
x2 nx X VGND VNB VPB VPWR inv
Cload X VGND 2f
.ends
