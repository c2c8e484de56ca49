* PIMRO point: {cell} at {corner}, input transition {slew} ns
{header}
{supplies}
VIN_RISE IN_RISE 0 {wave_rise}
VIN_FALL IN_FALL 0 {wave_fall}
XRISE {ports_rise} {cell}
XFALL {ports_fall} {cell}
CRISE OUT_RISE 0 {load_rise}
CFALL OUT_FALL 0 {load_fall}
.save v(in_rise) v(out_rise) v(in_fall) v(out_fall)
.control
echo "PIMRO_START"
tran {step} {stop} 0 {step}
meas tran rise_delay trig v(in_rise) val={half} {edge_rise}=1 targ v(out_rise) val={half} rise=1
meas tran rise_transition trig v(out_rise) val={low} rise=1 targ v(out_rise) val={high} rise=1
meas tran fall_delay trig v(in_fall) val={half} {edge_fall}=1 targ v(out_fall) val={half} fall=1
meas tran fall_transition trig v(out_fall) val={high} fall=1 targ v(out_fall) val={low} fall=1
let rise_end = v(out_rise)[length(time) - 1]
let fall_end = v(out_fall)[length(time) - 1]
echo "PIMRO run=point rise_delay=$&rise_delay rise_transition=$&rise_transition fall_delay=$&fall_delay fall_transition=$&fall_transition rise_end=$&rise_end fall_end=$&fall_end"
quit
.endc
.end
