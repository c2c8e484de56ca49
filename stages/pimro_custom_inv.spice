.subckt pimro_custom_inv A CAPN CAPP INVN INVP VGND VNB VPB VPWR Y
XSTARVEP PS INVP VPWR VPB sky130_fd_pr__pfet_01v8 w=4 l=0.165
XP Y A PS VPB sky130_fd_pr__pfet_01v8 w=12 l=0.165
XN Y A NS VNB sky130_fd_pr__nfet_01v8 w=4 l=0.165
XSTARVEN NS INVN VGND VNB sky130_fd_pr__nfet_01v8 w=4 l=0.165
* NMOS- and PMOS-switched loads on MOS capacitors
XSN Y CAPN CN VNB sky130_fd_pr__nfet_01v8 w=1 l=0.215
XCN VGND CN VGND VNB sky130_fd_pr__nfet_01v8 w=2 l=0.75
XSP Y CAPP CP VPB sky130_fd_pr__pfet_01v8 w=1 l=0.215
XCP VPWR CP VPWR VPB sky130_fd_pr__pfet_01v8 w=2 l=0.75
.ends pimro_custom_inv
