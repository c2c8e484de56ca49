* Two-to-one transmission-gate multiplexer into an output inverter: Y is !A0 while S is low and !A1 while S is high
.subckt tg_mux A0 A1 S Y VGND VNB VPB VPWR
Xsn SB S VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
Xsp SB S VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
Xn0 A0 SB m VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
Xp0 A0 S m VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
Xn1 A1 S m VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
Xp1 A1 SB m VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
Xyn Y m VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
Xyp Y m VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
.ends tg_mux
