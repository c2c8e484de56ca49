* PIMRO per-instance AGAUSS draws
.subckt part a b
.param draw = {agauss(0, 1, 1)}
R1 a b {1000 * (1 + 0.1 * draw)}
.ends part
V1 1 0 1
X1 1 0 part
X2 1 0 part
.control
echo "PIMRO_START"
let first = @r.x1.r1[resistance]
let second = @r.x2.r1[resistance]
echo "PIMRO run=draws first=$&first second=$&second"
quit
.endc
.end
