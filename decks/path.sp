* PIMRO path: {design} mapped on {cell} at {corner}
{header}
.param slew={slew} tdel={tdel}
.param {levels}
VPWR VPWR 0 {vdd}
VPB VPB 0 {vdd}
VGND VGND 0 0
VNB VNB 0 0
{sources}
{instances}
{loads}
.save {saves}
.control
echo "PIMRO_START"
{runs}
quit
.endc
.end
