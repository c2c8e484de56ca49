* PIMRO bias levels and thresholds: {corners}
{header}
* One pair of generators per supply
{benches}
* Starving devices for the thresholds, each at |Vds| {vds} V
VDN DN 0 {vds}
VGN GN 0 0
XSTARVEN DN GN 0 0 {nmodel} w={nwidth} l={nlength}
VDP DP 0 -{vds}
VGP GP 0 0
XSTARVEP DP GP 0 0 {pmodel} w={pwidth} l={plength}
.control
echo "PIMRO_START"
echo "PIMRO_RUN op"
op
echo "PIMRO run=op {fields}"
destroy all
echo "PIMRO_RUN nfet"
dc VGN 0 {sweep} {step}
wrdata nfet.txt -i(VDN)
destroy all
echo "PIMRO_RUN pfet"
dc VGP 0 -{sweep} -{step}
wrdata pfet.txt i(VDP)
quit
.endc
.end
