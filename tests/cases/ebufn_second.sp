* Second benches of ebufn_2: disable waveforms under a pull, Z charged by a constant current with the
* driver off, and leakage as the mean source power of a held transient
.lib {models} tt
.temp 25
.option method=gear reltol=1e-4 gmin=1e-15
.include {netlist}
.param p_a=0 p_pull=0 cload=0.5f p_hold=0 idrive=0
VPWR VPWR 0 1.8
VPB VPB 0 1.8
VGND VGND 0 0
VNB VNB 0 0

* Disable
VA A 0 'p_a'
VTE_B TE_B 0 pwl(0 0 200p 0 '200p+{slew}/0.6' 1.8)
XDUT A TE_B VGND VNB VPB VPWR Z sky130_fd_sc_hd__ebufn_2
CLOAD Z 0 'cload'
RPULL Z PULL 200k
VPULL PULL 0 'p_pull'

* Output capacitance with the driver off
VA2 A2 0 'p_a'
VTE_B2 TE_B2 0 1.8
XDUT2 A2 TE_B2 VGND VNB VPB VPWR Z2 sky130_fd_sc_hd__ebufn_2
VHOLD HOLD 0 'p_hold'
RHOLD Z2 HOLD 1e9
IDRIVE 0 Z2 pwl(0 0 100p 0 101p 'idrive')

* Leakage, on supplies of its own
VPWR3 VPWR3 0 1.8
VPB3 VPB3 0 1.8
VA3 A3 0 {leak_a}
VTE_B3 TE_B3 0 {leak_te}
XDUT3 A3 TE_B3 VGND VNB VPB3 VPWR3 Z3 sky130_fd_sc_hd__ebufn_2

.control
alterparam cload={cload}
alterparam p_a=1.8
alterparam p_pull=0
reset
tran 0.2p 6n 0 0.2p
wrdata {folder}/fall.txt v(z)
destroy all
alterparam p_a=0
alterparam p_pull=1.8
reset
tran 0.2p 6n 0 0.2p
wrdata {folder}/rise.txt v(z)
destroy all

foreach a 0 1.8
  alterparam p_a=$a
  alterparam p_hold=0
  alterparam idrive={current}
  reset
  tran 1p 3n 0 1p
  meas tran up when v(z2)=1.8 rise=1
  echo "SECOND a=$a edge=rise swing=$&up"
  destroy all
  alterparam p_hold=1.8
  alterparam idrive=-{current}
  reset
  tran 1p 3n 0 1p
  meas tran down when v(z2)=0 fall=1
  echo "SECOND a=$a edge=fall swing=$&down"
  destroy all
end

tran 10p 20n 0 10p
let power = -(1.8*(i(vpwr3)+i(vpb3)) + {leak_a}*i(va3) + {leak_te}*i(vte_b3))
meas tran mean avg power from=1n to=20n
echo "SECOND leakage=$&mean"
destroy all

* The same vector at an operating point with other values of gmin
foreach g 1e-12 1e-18
  option gmin=$g
  op
  let power = -(1.8*(i(vpwr3)+i(vpb3)) + {leak_a}*i(va3) + {leak_te}*i(vte_b3))
  echo "SECOND gmin=$g leakage=$&power"
  destroy all
end
quit
.endc
.end
