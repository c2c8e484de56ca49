* Two-input NAND whose supplies are named VDD and VSS, with the bodies on the supplies
.subckt nand2_vdd A B Y VDD VSS
XN1 Y A n VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN2 n B VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP1 Y A VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XP2 Y B VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends
