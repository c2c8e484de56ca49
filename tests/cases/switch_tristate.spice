* A three-state stage of ideal switches: Z follows A through RDRIVE while TE_B is low, and RKEEP holds Z
* towards VPWR once the switch opens. Tests set ron and rkeep per run to place the output just inside or
* just past the limits of the three-state benches.
.param ron=100 rkeep=1e12
.subckt switch_tristate A TE_B VGND VNB VPB VPWR Z
SDRIVE Z N1 VPWR TE_B drive
RDRIVE N1 A 'ron'
RKEEP Z VPWR 'rkeep'
.model drive sw vt=0.9 vh=0.1 ron=1 roff=1e15
.ends
