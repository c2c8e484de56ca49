* PIMRO {kind}: {cell} at {corner}
{header}
.param slew=0.1n cload=1f tdel={tdel}
.param {levels}
VPWR VPWR 0 {vdd}
VPB VPB 0 {vdd}
VGND VGND 0 0
VNB VNB 0 0
{inputs}
XDUT {ports} {cell}
{load}
{fixture}
.save {saves}
.control
echo "PIMRO_START"
{runs}
quit
.endc
.end
