* PIMRO {step}: {cell} at {corner}
{header}
VPWR VPWR 0 {vdd}
VPB VPB 0 {vdd}
VGND VGND 0 0
VNB VNB 0 0
{inputs}
XDUT {ports} {cell}
{loads}
{fixtures}
.control
echo "PIMRO_START"
{runs}
quit
.endc
.end
