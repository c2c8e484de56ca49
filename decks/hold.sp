* The output starts free at its disabled operating point, is held at the rail opposite to its driven level
* from 1 ps on, and is released at the start of the input ramp. How long it is held sets how far the node
* between the series devices of the driver has leaked away, which moves the delay. An output capacitance run
* keeps the switch closed and ramps VHOLD instead.
VHOLD_{pin} HOLD_{pin} 0 pwl(0 0 1 0)
VRELEASE_{pin} RELEASE_{pin} 0 pwl(0 0 1 0)
SHOLD_{pin} {pin} HOLD_{pin} RELEASE_{pin} 0 hold_{pin}
.model hold_{pin} sw vt=0.5 vh=0.1 ron=1 roff={off}
