.subckt pimro_npass_inv A NGATE VGND VNB VPB VPWR Y
* Pass device drawn like the inverter pull-down. At 1/0.215 it set more of the stage delay, but the ring then
* ran 15% off its prediction, because the pass device took A's load only late in A's fall (doc/stages.rst, Rings).
XPASS A NGATE N1 VNB sky130_fd_pr__nfet_01v8 w=4 l=0.165
* Inverter skewed low, so that it trips on the degraded high level of N1 at 1.20 V
XN Y N1 VGND VNB sky130_fd_pr__nfet_01v8 w=4 l=0.165
XP Y N1 VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.215
* Level restorer, about a fiftieth of the pass device's strength
XR N1 Y VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.215
.ends pimro_npass_inv
