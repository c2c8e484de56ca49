# Monitor stage configurations

Run configure-20261220T173857-5833 (`pimro configure`). Each assignment of Vdd, Vss, Vbn and Vbp to the bias pins of a stage is judged by the switch model at each supply, in which every device gated at a generator level conducts, weakly below its threshold. It drops only an output that the input cannot reach, that floats at some input, or that does not depend on the input. Every proposal is settled by ngspice at each supply: a DC sweep of the input must bring the output within 10% of each rail, and a transient must cross 20%, 50% and 80% on both edges. The transient window grows by decades from 200 ns to 2 ms, with a largest step of a thousandth of the window, until both edges have crossed. A pair that settles is settled again at each of the 16 extremes of its training range (one global parameter at plus or minus four sigmas, with the devices that hold one output level at three sigmas of twice their nominal mismatch in the weakening direction) against the same rail rule on a DC sweep. A pair that passes everywhere is a candidate monitor at its supply, and an assignment that is a candidate at every supply goes into the Liberty library.

## Bias levels

Generator outputs from one operating point per supply, and the thresholds of the starving devices (nfet 4/0.165 um, pfet 4/0.165 um, |Vds| 50 mV, extrapolated from the largest transconductance). The overdrive is the gate-source voltage of a starving device at its generator level less its threshold, and the two must agree within 50 mV at every supply.

| supply | Vbn | Vbp | Vthn | Vthp | nfet at Vbn | pfet at Vbp |
|---|---|---|---|---|---|---|
| 1.80 V | 0.901 V | 0.818 V | 0.711 V | 0.816 V | +190 mV | +166 mV |
| 1.50 V | 0.673 V | 0.737 V | 0.711 V | 0.816 V | -38 mV | -53 mV |
| 1.20 V | 0.454 V | 0.618 V | 0.711 V | 0.816 V | -258 mV | -235 mV |

## Candidates

Pairs kept at each supply, with the assignments that are candidates at every supply (the library) and the slowest kept stage delay at each supply (the larger of the rise and fall delay at fan-out one).

| stage | assignments | proposed | kept at 1.80 V | kept at 1.50 V | kept at 1.20 V | library | slowest at 1.80 V | slowest at 1.50 V | slowest at 1.20 V |
|---|---|---|---|---|---|---|---|---|---|
| `pimro_inv` | 1 | 1 | 1 | 1 | 1 | 1 | 40.8 ps (`pimro_inv`) | 52 ps (`pimro_inv`) | 76.6 ps (`pimro_inv`) |
| `pimro_npass_inv` | 4 | 3 | 1 | 1 | 1 | 1 | 208 ps (`pimro_npass_inv_vdd`) | 289 ps (`pimro_npass_inv_vdd`) | 4.05 ns (`pimro_npass_inv_vdd`) |
| `pimro_ppass_inv` | 4 | 3 | 1 | 1 | 1 | 1 | 398 ps (`pimro_ppass_inv_vss`) | 2.86 ns (`pimro_ppass_inv_vss`) | 26.8 ns (`pimro_ppass_inv_vss`) |
| `pimro_cmos_load_inv` | 16 | 16 | 16 | 16 | 16 | 16 | 44.1 ps (`pimro_cmos_load_inv_vdd_vss`) | 55.3 ps (`pimro_cmos_load_inv_vdd_vss`) | 83.3 ps (`pimro_cmos_load_inv_vdd_vss`) |
| `pimro_starved_inv` | 16 | 12 | 12 | 12 | 12 | 12 | 420 ps (`pimro_starved_inv_bp_vss`) | 3.7 ns (`pimro_starved_inv_bn_vss`) | 513 ns (`pimro_starved_inv_bn_vss`) |
| `pimro_custom_inv` | 256 | 144 | 144 | 144 | 144 | 144 | 2.22 ns (`pimro_custom_inv_vdd_bn_vdd_vss`) | 12.4 ns (`pimro_custom_inv_vdd_bp_vdd_vss`) | 580 ns (`pimro_custom_inv_bn_bn_vdd_vss`) |
| all | | | 175 | 175 | 175 | 175 |  |  |  |

## Training range

The devices that hold each output level take the mismatch. Their nominal threshold mismatch sigma comes from the kit's tt_mm section, and their length mismatch sigma from pimro/sizing.py. The generators take the global shift only.

| stage | holds the output high | holds it low |
|---|---|---|
| `pimro_inv` | XP | XN |
| `pimro_npass_inv` | XP XPASS | XN XPASS XR |
| `pimro_ppass_inv` | XP XPASS XR | XN XPASS |
| `pimro_cmos_load_inv` | XP | XN |
| `pimro_starved_inv` | XP | XN XSTARVE |
| `pimro_custom_inv` | XP XSTARVEP | XN XSTARVEN |

The least margin to the rail rule over the extremes of every candidate at each supply, and the pair and extreme where it falls:

| supply | least margin | pair | extreme |
|---|---|---|---|
| 1.80 V | 180 mV | `pimro_ppass_inv_vss` | vthp-4s/low |
| 1.50 V | 150 mV | `pimro_starved_inv_bn_vss` | vthn+4s/low |
| 1.20 V | 119 mV | `pimro_starved_inv_bn_vss` | vthn+4s/low |

Generator levels at each global shift, which the stage under test and its load also take:

| shift | Vbn at 1.80 V | Vbp at 1.80 V | Vbn at 1.50 V | Vbp at 1.50 V | Vbn at 1.20 V | Vbp at 1.20 V |
|---|---|---|---|---|---|---|
| ln+4s | 0.900 V | 0.818 V | 0.673 V | 0.737 V | 0.453 V | 0.618 V |
| ln-4s | 0.901 V | 0.818 V | 0.673 V | 0.737 V | 0.454 V | 0.618 V |
| lp+4s | 0.901 V | 0.837 V | 0.673 V | 0.754 V | 0.454 V | 0.636 V |
| lp-4s | 0.901 V | 0.794 V | 0.673 V | 0.716 V | 0.454 V | 0.598 V |
| vthn+4s | 0.840 V | 0.818 V | 0.614 V | 0.737 V | 0.398 V | 0.618 V |
| vthn-4s | 0.962 V | 0.818 V | 0.733 V | 0.737 V | 0.511 V | 0.618 V |
| vthp+4s | 0.901 V | 0.875 V | 0.673 V | 0.788 V | 0.454 V | 0.652 V |
| vthp-4s | 0.901 V | 0.759 V | 0.673 V | 0.684 V | 0.454 V | 0.579 V |

| device | threshold mismatch sigma |
|---|---|
| nfet_01v8 0.42/0.75 | 12.22 mV |
| nfet_01v8 4/0.165 | 6.70 mV |
| pfet_01v8 0.42/0.215 | 17.42 mV |
| pfet_01v8 1/0.215 | 10.87 mV |
| pfet_01v8 4/0.165 | 6.83 mV |
| pfet_01v8 8/0.165 | 5.11 mV |
| pfet_01v8 12/0.165 | 3.63 mV |

## Dropped pairs

Levels are the output in volts with the input at 0 V and at the supply (DC), and its lowest and highest points after the input rises and after it falls (transient), in the window named.

| assignments | supply | reason | levels | window |
|---|---|---|---|---|
| 1 of pimro_npass_inv: NGATE=vss | 1.80 V, 1.50 V, 1.20 V | switch model: Y does not depend on A, whose every channel a bias pin at a rail holds off | not settled | - |
| `pimro_npass_inv_bn` | 1.80 V | training range, 2 of 16 extremes: vthn+4s/high: DC: Y 0.492 V at A 0 V, below 1.620 V; vthn+4s/low: DC: Y 0.348 V at A 0 V, below 1.620 V | DC 1.800/0.000, transient -0.000/1.832 and -0.043/1.800 | 200 us |
| `pimro_npass_inv_bn` | 1.50 V | ngspice: transient: Y from 0.002 V rose only to 0.003 V after A fell, past 0.300 V and 1.200 V needed, by the end of the last window (2 ms) | DC 1.500/0.002, transient 0.002/1.506 and 0.001/0.003 | 2 ms |
| `pimro_npass_inv_bn` | 1.20 V | ngspice: DC: Y 0.000 V at A 0 V, below 1.080 V | DC 0.000/0.000, transient -0.001/0.000 and -0.000/0.001 | DC, before any window |
| `pimro_npass_inv_bp` | 1.80 V | training range, 16 of 16 extremes: all: ngspice run failed: line 131: Warning: Dynamic gmin stepping failed | DC 1.800/0.000, transient -0.000/1.819 and -0.007/1.800 | 200 us |
| `pimro_npass_inv_bp` | 1.50 V | ngspice: transient: Y from 0.005 V rose only to 0.028 V after A fell, past 0.300 V and 1.200 V needed, by the end of the last window (2 ms) | DC 1.500/0.005, transient 0.005/1.511 and 0.003/0.028 | 2 ms |
| `pimro_npass_inv_bp` | 1.20 V | ngspice: transient: Y from 0.001 V rose only to 0.002 V after A fell, past 0.240 V and 0.960 V needed, by the end of the last window (2 ms) | DC 1.200/0.001, transient 0.001/1.204 and 0.001/0.002 | 2 ms |
| 1 of pimro_ppass_inv: PGATE=vdd | 1.80 V, 1.50 V, 1.20 V | switch model: Y does not depend on A, whose every channel a bias pin at a rail holds off | not settled | - |
| `pimro_ppass_inv_bn` | 1.80 V | ngspice: DC: Y 1.786 V at A 1.80 V, above 0.180 V | DC 1.788/1.786, transient 1.786/1.795 and 1.780/1.788 | DC, before any window |
| `pimro_ppass_inv_bn` | 1.50 V | ngspice: DC: Y 1.492 V at A 1.50 V, above 0.150 V | DC 1.493/1.492, transient 1.491/1.497 and 1.489/1.494 | DC, before any window |
| `pimro_ppass_inv_bn` | 1.20 V | ngspice: transient: Y from 1.197 V fell only to 1.193 V after A rose, past 0.960 V and 0.240 V needed, by the end of the last window (2 ms) | DC 1.197/0.000, transient 1.193/1.199 and 1.195/1.198 | 2 ms |
| `pimro_ppass_inv_bp` | 1.80 V | ngspice: DC: Y 1.775 V at A 1.80 V, above 0.180 V | DC 1.781/1.775, transient 1.766/1.791 and 1.757/1.781 | DC, before any window |
| `pimro_ppass_inv_bp` | 1.50 V | ngspice: DC: Y 1.500 V at A 1.50 V, above 0.150 V | DC 1.497/1.500, transient 1.494/1.499 and 1.495/1.499 | DC, before any window |
| `pimro_ppass_inv_bp` | 1.20 V | ngspice: transient: Y from 1.200 V fell only to 1.198 V after A rose, past 0.960 V and 0.240 V needed, by the end of the last window (2 ms) | DC 1.200/0.000, transient 1.198/1.200 and 1.200/1.202 | 2 ms |
| 4 of pimro_starved_inv: INVN=vss, CAPP=any | 1.80 V, 1.50 V, 1.20 V | switch model: Y floats at A=1 | not settled | - |
| 64 of pimro_custom_inv: INVN=any, INVP=vdd, CAPN=any, CAPP=any | 1.80 V, 1.50 V, 1.20 V | switch model: Y floats at A=0 | not settled | - |
| 48 of pimro_custom_inv: INVN=vss, INVP=vss\|bn\|bp, CAPN=any, CAPP=any | 1.80 V, 1.50 V, 1.20 V | switch model: Y floats at A=1 | not settled | - |

## Cost

Settling: 8 ngspice processes settled 537 assignment and supply pairs in 345 s of ngspice time, 45 s of it loading the models. Training range: 8 processes settled 8448 pairs at extremes in 627 s, 64 s of it loading the models.
