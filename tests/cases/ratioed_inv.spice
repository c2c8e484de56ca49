* A starved pull-down against an always-on pfet load: the low level holds at nominal and near the
* training range's edge, and gives way when the nfet threshold rises by four sigmas on a weakened device.
.subckt ratioed_inv A INVN LOAD VGND VNB VPB VPWR Y
XL Y LOAD VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.75
XN Y A NS VNB sky130_fd_pr__nfet_01v8 w=4 l=0.165
XS NS INVN VGND VNB sky130_fd_pr__nfet_01v8 w=4 l=0.165
.ends ratioed_inv
