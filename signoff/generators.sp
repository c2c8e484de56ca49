* PIMRO bias generators: VBN, VBP and the overdrive of a starving device at each
VPWR VPWR 0 {vdd}
XVBN VBN 0 0 VPWR pimro_vbn_gen
XVBP VBP 0 VPWR VPWR pimro_vbp_gen

* STARVING DEVICES
* The devices that the levels bias (pimro/bias.py STARVING), at |Vds| 50 mV, swept to 1.80 V at every supply
* as pimro configure sweeps them
VDN DN 0 0.05
VGN GN 0 0
XSN DN GN 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.165
VDP DP 0 -0.05
VGP GP 0 0
XSP DP GP 0 0 sky130_fd_pr__pfet_01v8 w=4 l=0.165

.control
op
let supply = v(VPWR)
let vbn = v(VBN)
let vbp = v(VBP)
echo "vbn = $&vbn"
echo "vbp = $&vbp"
set supply = "$&supply"
set vbn = "$&vbn"
set vbp = "$&vbp"

* Threshold magnitude: the tangent at the largest transconductance meets zero current, less half of Vds
dc VGN 0 1.8 0.001
let gate = abs(v(GN))
let amps = abs(i(VDN))
let slope = deriv(amps) / deriv(gate)
let peak = vecmax(slope)
let top = slope >= peak
let vthn = vecmax(gate * top) - vecmax(amps * top) / peak - 0.025
set vthn = "$&vthn"
dc VGP 0 -1.8 -0.001
let gate = abs(v(GP))
let amps = abs(i(VDP))
let slope = deriv(amps) / deriv(gate)
let peak = vecmax(slope)
let top = slope >= peak
let vthp = vecmax(gate * top) - vecmax(amps * top) / peak - 0.025
set vthp = "$&vthp"

let overdrive_n = $vbn - $vthn
let overdrive_p = $supply - $vbp - $vthp
let overdrive_difference = overdrive_n - overdrive_p
echo "vthn = $vthn"
echo "vthp = $vthp"
echo "overdrive_n = $&overdrive_n"
echo "overdrive_p = $&overdrive_p"
echo "overdrive_difference = $&overdrive_difference"
.endc
.end
