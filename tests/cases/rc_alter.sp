* RC batch whose run r2 alters a device that does not exist
V1 in 0 pwl(0 0 1n 0 1.1n 1)
R1 in out 'rvalue'
C1 out 0 1p
.param rvalue=1k
.control
echo "PIMRO_START"
echo "PIMRO_RUN r1"
alterparam rvalue=1k
reset
tran 10p 5n
meas tran delay trig v(in) val=0.5 rise=1 targ v(out) val=0.5 rise=1
echo "PIMRO run=r1 delay=$&delay"
destroy all
echo "PIMRO_RUN r2"
alterparam rvalue=1k
reset
alter @r9[resistance] = 2k
tran 10p 5n
meas tran delay trig v(in) val=0.5 rise=1 targ v(out) val=0.5 rise=1
echo "PIMRO run=r2 delay=$&delay"
destroy all
echo "PIMRO_RUN r3"
alterparam rvalue=1k
reset
tran 10p 5n
meas tran delay trig v(in) val=0.5 rise=1 targ v(out) val=0.5 rise=1
echo "PIMRO run=r3 delay=$&delay"
destroy all
quit
.endc
.end
