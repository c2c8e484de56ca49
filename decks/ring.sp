* PIMRO rings: {names} at {corner}
{header}
VGND VGND 0 0
VNB VNB 0 0
{benches}
.ic {starts}
.save {saves}
.control
echo "PIMRO_START"
{runs}
quit
.endc
.end
