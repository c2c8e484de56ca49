* PIMRO threshold mismatch at {corner}, {temp} C, seed {seed}
.lib {models} {corner}
.temp {temp}
* The seed is a deck option because ngspice draws the kit's AGAUSS terms while it reads the netlist,
* and set rndseed in .spiceinit does not reach those draws.
.option seed={seed}
* Shared gate and drain sources, pfet gate at minus the swept voltage
VG GN 0 0
EGP GP 0 GN 0 -1
VDN DN 0 {vds}
VDP DP 0 -{vds}
* One current sense source per instance
{devices}
{saves}
.control
set wr_singlescale
set wr_vecnames
echo "PIMRO_START"
echo "PIMRO_RUN sweep"
dc VG 0 {sweep} {step}
{writes}
echo "PIMRO run=sweep"
destroy all
echo "PIMRO_RUN shifts"
{prints}
echo "PIMRO run=shifts"
quit
.endc
.end
