* The output starts free at its disabled operating point, is held at the rail opposite to its driven level
* from 1 ps on, and is released at the start of the input ramp. How long it is held sets how far the node
* between the series devices of the driver has leaked away, which moves the delay.
.param p_hold=0
VHOLD HOLD 0 'p_hold'
VRELEASE RELEASE 0 pwl(0 0 1p 1 'tdel' 1 'tdel+1p' 0)
SHOLD {pin} HOLD RELEASE 0 hold
.model hold sw vt=0.5 vh=0.1 ron=1 roff=1e15
