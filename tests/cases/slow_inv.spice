* Inverters loaded so heavily that their edges need the later settling windows
.subckt slow_inv A VGND VNB VPB VPWR Y
XN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
C1 Y VGND 0.5n
.ends slow_inv
.subckt stuck_inv A VGND VNB VPB VPWR Y
XN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
C1 Y VGND 10u
.ends stuck_inv
