# Monitor stage configurations

Run configure-20261220T054130-13489 (`pimro configure`). Each assignment of Vdd, Vss, Vbn and Vbp to the bias pins of a stage is first judged by the switch model at each supply. Every proposal is then settled by ngspice at each supply: a DC sweep of the input must bring the output within 10% of each rail, and a transient must cross 20%, 50% and 80% on both edges, each within 200 ns. A configuration is kept when it works at every supply.

## Bias levels

Generator outputs from one operating point per supply, and the thresholds of a minimum device (0.42/0.15 um, |Vds| 50 mV, extrapolated from the largest transconductance).

| supply | Vbn | Vbp | Vthn | Vthp |
|---|---|---|---|---|
| 1.80 V | 0.901 V | 1.211 V | 0.744 V | 0.715 V |
| 1.50 V | 0.673 V | 1.112 V | 0.744 V | 0.715 V |
| 1.20 V | 0.454 V | 0.973 V | 0.744 V | 0.715 V |

## Counts

| stage | bias pins | assignments | proposed | kept | dropped by the switch model | dropped by ngspice |
|---|---|---|---|---|---|---|
| `pimro_inv` | - | 1 | 1 | 1 | 0 | 0 |
| `pimro_npass_inv` | NGATE | 4 | 2 | 1 | 2 | 1 |
| `pimro_ppass_inv` | PGATE | 4 | 1 | 1 | 3 | 0 |
| `pimro_cmos_load_inv` | CAPN CAPP | 16 | 16 | 16 | 0 | 0 |
| `pimro_starved_inv` | INVN CAPP | 16 | 8 | 8 | 8 | 0 |
| `pimro_custom_inv` | INVN INVP CAPN CAPP | 256 | 64 | 64 | 192 | 0 |

## Dropped assignments

Levels are the output in volts with the input at 0 V and at the supply (DC), and its lowest point after the input rises and highest after it falls (transient).

| assignments | reason | levels |
|---|---|---|
| 2 of pimro_npass_inv: NGATE=vss\|bn | switch model: Y is X at A=0 at 1.80 V, 1.50 V, 1.20 V | not settled |
| `pimro_npass_inv_bp` | ngspice: 1.80 V: transient: Y from 1.800 V fell only to 1.545 V after A rose, past 1.440 V and 0.360 V needed; 1.50 V: transient: Y from 1.500 V fell only to 1.341 V after A rose, past 1.200 V and 0.300 V needed; 1.20 V: transient: Y from 1.200 V fell only to 1.115 V after A rose, past 0.960 V and 0.240 V needed | 1.80 V: DC 1.800/0.000, transient 1.545/1.800; 1.50 V: DC 1.500/0.000, transient 1.341/1.500; 1.20 V: DC 1.200/0.000, transient 1.115/1.200 |
| 2 of pimro_ppass_inv: PGATE=vdd\|bp | switch model: Y is X at A=0 at 1.80 V, 1.50 V, 1.20 V | not settled |
| 1 of pimro_ppass_inv: PGATE=bn | switch model: Y is X at A=1 at 1.80 V, 1.50 V, 1.20 V | not settled |
| 4 of pimro_starved_inv: INVN=vss, CAPP=any | switch model: Y floats at A=1 at 1.80 V, 1.50 V, 1.20 V | not settled |
| 4 of pimro_starved_inv: INVN=bn, CAPP=any | switch model: Y floats at A=1 at 1.50 V, 1.20 V | not settled |
| 128 of pimro_custom_inv: INVN=any, INVP=vdd\|bp, CAPN=any, CAPP=any | switch model: Y floats at A=0 at 1.80 V, 1.50 V, 1.20 V | not settled |
| 32 of pimro_custom_inv: INVN=vss, INVP=vss\|bn, CAPN=any, CAPP=any | switch model: Y floats at A=1 at 1.80 V, 1.50 V, 1.20 V | not settled |
| 32 of pimro_custom_inv: INVN=bn, INVP=vss\|bn, CAPN=any, CAPP=any | switch model: Y floats at A=1 at 1.50 V, 1.20 V | not settled |

## Cost

6 ngspice processes settled 276 assignment and supply pairs (a DC sweep and a 400 ns transient each) in 120 s of ngspice time, 45 s of it loading the models.
