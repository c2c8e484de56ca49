* nor_latch set at S = 1.8 V, then S swept down to 0 V with R at 0 V by .dc
{header}
.include {netlist}
VPWR VPWR 0 1.8
VPB VPB 0 1.8
VGND VGND 0 0
VNB VNB 0 0
VS S 0 1.8
VR R 0 0
X1 S R Q VGND VNB VPB VPWR nor_latch
.control
echo "PIMRO_START"
echo "PIMRO_RUN dc"
dc VS 1.8 0 -0.01
meas dc q_set find v(q) at=1.8
meas dc q_end find v(q) at=0
echo "PIMRO run=dc q_set=$&q_set q_end=$&q_end"
quit
.endc
.end
