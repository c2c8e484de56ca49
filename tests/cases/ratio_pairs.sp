* Drain currents at W/L 1/0.15 for the mobility ratio, and two fights sized at the ratio limit
{header}
VPWR VPWR 0 1.8
VGND VGND 0 0
VDN dn 0 0.1
VDP dp 0 1.7
XN dn VPWR VGND VGND sky130_fd_pr__nfet_01v8 w=1 l=0.15
XP dp VGND VPWR VPWR sky130_fd_pr__pfet_01v8 w=1 l=0.15
* nfet wins: W/L 4 times the pfet's conductance over the mobility ratio
XWN yn VPWR VGND VGND sky130_fd_pr__nfet_01v8 w={wn} l=0.15
XLP yn VGND VPWR VPWR sky130_fd_pr__pfet_01v8 w=1 l=0.15
* pfet wins: W/L over the mobility ratio 4 times the nfet's
XWP yp VGND VPWR VPWR sky130_fd_pr__pfet_01v8 w={wp} l=0.15
XLN yp VPWR VGND VGND sky130_fd_pr__nfet_01v8 w=1 l=0.15
.control
echo "PIMRO_START"
echo "PIMRO_RUN op"
op
echo "PIMRO run=op i_n=$&i(VDN) i_p=$&i(VDP) y_n=$&v(yn) y_p=$&v(yp)"
quit
.endc
.end
