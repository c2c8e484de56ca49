* PIMRO bias levels and thresholds: {corners}
{header}
* One pair of generators per supply
{benches}
* Minimum devices for the thresholds, each at |Vds| {vds} V
VDN DN 0 {vds}
VGN GN 0 0
XMINN DN GN 0 0 sky130_fd_pr__nfet_01v8 w={width} l={length}
VDP DP 0 -{vds}
VGP GP 0 0
XMINP DP GP 0 0 sky130_fd_pr__pfet_01v8 w={width} l={length}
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
