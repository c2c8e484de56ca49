Written by `.venv/bin/python tools/deck_options.py` (run `deck-options-20261220T024729-3739`, commit dd12595b7ddc, 27 min with 3 ngspice processes at once).

# Deck options and transition accuracy

We ran every NLDM grid point of every sensitising state of xnor2_1, ebufn_2 (plain, three-state enable and disable benches) and `pimro_inv` at tt_025C_1v80, 1260 transients per setting, under each setting below and under a reference with a fixed largest step of 0.5 ps and `method=gear reltol=1e-4 trtol=0.15`. Each point gets the same stop time under every setting, from confirming runs with the former decks. The disable bench measures delay only.

A point passes when it is within 1 ps or 1% of the reference. The limit used is the largest, over the points, of the smaller of |error| / 1 ps and |error| / 1%, so a value above 1 means a point outside. Errors are ours minus the reference, each largest one with its own point. The former decks use `method=gear reltol=1e-3 trtol=0.15`. A largest step of 1/20 of ramp or edge is the rule of `pimro/characterise.py` (`STEPS`), the shorter of the input ramp (0 to 100%) and the output edge estimate (`edge_time`) over 20, and 1/40 of edge adds a cap of that estimate over 40.

## Reference

The fine run of the issue (1 ps, reltol 1e-4) is close to converged. Halving its step to 0.5 ps moved no delay by more than 0.120 ps (0.068%) and no transition by more than 0.033 ps (0.171%).

## Transition error

| setting | options | largest step | largest error ps | largest error % | points outside | limit used |
|---|---|---|---|---|---|---|
| reltol 1e-3 (former) | `method=gear reltol=1e-3 trtol=0.15` | 1/20 of ramp or edge | +9.52 (xnor2_1 A->Y !B fall_transition, 1.5 ns, 125 fF) | +7.48 (ebufn_2 TE_B->Z !A enable fall_transition, 0.122 ns, 0.5 fF) | 75 | 2.13 |
| steps 40 | `method=gear reltol=1e-3 trtol=0.15` | 1/40 of ramp or edge | +3.19 (ebufn_2 A->Z !TE_B fall_transition, 1.5 ns, 62.7 fF) | +2.46 (ebufn_2 TE_B->Z !A enable fall_transition, 0.122 ns, 0.5 fF) | 8 | 1.82 |
| steps 80 | `method=gear reltol=1e-3 trtol=0.15` | 1/80 of ramp or edge | +2.74 (ebufn_2 A->Z !TE_B fall_transition, 1.5 ns, 62.7 fF) | +1.08 (ebufn_2 A->Z !TE_B fall_transition, 1.5 ns, 62.7 fF) | 1 | 1.08 |
| reltol 1e-4 | `method=gear reltol=1e-4 trtol=0.15` | 1/20 of ramp or edge | +4.01 (xnor2_1 B->Y !A rise_transition, 1.5 ns, 62.7 fF) | +1.96 (xnor2_1 A->Y B rise_transition, 0.802 ns, 0.5 fF) | 0 | 0.80 |
| trtol 7 | `method=gear reltol=1e-3` | 1/20 of ramp or edge | +35.15 (ebufn_2 A->Z !TE_B fall_transition, 1.5 ns, 62.7 fF) | +13.87 (ebufn_2 A->Z !TE_B fall_transition, 1.5 ns, 62.7 fF) | 161 | 13.87 |
| trtol 1 | `method=gear reltol=1e-3 trtol=1` | 1/20 of ramp or edge | +15.79 (ebufn_2 TE_B->Z !A enable fall_transition, 1.5 ns, 125 fF) | +9.71 (ebufn_2 TE_B->Z !A enable fall_transition, 0.122 ns, 0.5 fF) | 156 | 6.31 |
| trap | `method=trap reltol=1e-3 trtol=0.15` | 1/20 of ramp or edge | +5.09 (xnor2_1 B->Y !A fall_transition, 1.5 ns, 125 fF) | +5.92 (ebufn_2 TE_B->Z !A enable fall_transition, 0.122 ns, 0.5 fF) | 18 | 1.72 |
| edge 40 | `method=gear reltol=1e-3 trtol=0.15` | 1/20 of ramp or edge, 1/40 of edge | +3.85 (xnor2_1 A->Y B fall_transition, 1.5 ns, 125 fF) | +2.46 (ebufn_2 TE_B->Z !A enable fall_transition, 0.122 ns, 0.5 fF) | 8 | 1.82 |
| edge 80 | `method=gear reltol=1e-3 trtol=0.15` | 1/20 of ramp or edge, 1/80 of edge | +3.23 (ebufn_2 A->Z !TE_B fall_transition, 1.5 ns, 125 fF) | +1.08 (ebufn_2 A->Z !TE_B fall_transition, 1.5 ns, 62.7 fF) | 1 | 1.08 |
| reltol 1e-4, steps 40 | `method=gear reltol=1e-4 trtol=0.15` | 1/40 of ramp or edge | +2.54 (xnor2_1 A->Y !B fall_transition, 1.5 ns, 125 fF) | +1.20 (ebufn_2 TE_B->Z !A enable fall_transition, 0.122 ns, 0.5 fF) | 0 | 0.47 |
| reltol 1e-4, edge 40 | `method=gear reltol=1e-4 trtol=0.15` | 1/20 of ramp or edge, 1/40 of edge | +2.70 (xnor2_1 A->Y !B rise_transition, 1.5 ns, 125 fF) | +1.27 (xnor2_1 A->Y B fall_transition, 0.0655 ns, 0.5 fF) | 0 | 0.47 |
| trap, reltol 1e-4 | `method=trap reltol=1e-4 trtol=0.15` | 1/20 of ramp or edge | +3.32 (ebufn_2 TE_B->Z A enable rise_transition, 1.5 ns, 125 fF) | +1.83 (xnor2_1 A->Y B rise_transition, 0.429 ns, 0.5 fF) | 0 | 0.81 |
| trap, steps 40 | `method=trap reltol=1e-3 trtol=0.15` | 1/40 of ramp or edge | +2.22 (ebufn_2 TE_B->Z !A enable fall_transition, 1.5 ns, 125 fF) | +1.27 (xnor2_1 A->Y B fall_transition, 0.122 ns, 0.5 fF) | 0 | 0.94 |
| trap, edge 80 | `method=trap reltol=1e-3 trtol=0.15` | 1/20 of ramp or edge, 1/80 of edge | +1.84 (ebufn_2 A->Z !TE_B fall_transition, 1.5 ns, 125 fF) | +0.49 (pimro_inv A->Y rise_transition, 0.229 ns, 200 fF) | 0 | 0.49 |
| 1 ps | `method=gear reltol=1e-4 trtol=0.15` | 1 ps | +0.03 (ebufn_2 TE_B->Z !A enable fall_transition, 0.0187 ns, 0.5 fF) | +0.17 (ebufn_2 TE_B->Z !A enable fall_transition, 0.0187 ns, 0.5 fF) | 0 | 0.03 |

Under the former decks 75 transitions lie outside the limit, and 75 of them are longer than the reference.

## Delay error

| setting | options | largest step | largest error ps | largest error % | points outside | limit used |
|---|---|---|---|---|---|---|
| reltol 1e-3 (former) | `method=gear reltol=1e-3 trtol=0.15` | 1/20 of ramp or edge | -5.62 (ebufn_2 TE_B->Z !A disable cell_rise, 1.5 ns, 125 fF) | +0.80 (ebufn_2 TE_B->Z A disable cell_fall, 0.429 ns, 0.997 fF) | 0 | 0.80 |
| steps 40 | `method=gear reltol=1e-3 trtol=0.15` | 1/40 of ramp or edge | -2.30 (xnor2_1 A->Y B cell_rise, 1.5 ns, 125 fF) | +0.22 (ebufn_2 TE_B->Z A disable cell_fall, 0.429 ns, 0.997 fF) | 0 | 0.22 |
| steps 80 | `method=gear reltol=1e-3 trtol=0.15` | 1/80 of ramp or edge | +1.17 (ebufn_2 TE_B->Z !A enable cell_fall, 1.5 ns, 125 fF) | +0.14 (ebufn_2 TE_B->Z !A enable cell_fall, 1.5 ns, 125 fF) | 0 | 0.14 |
| reltol 1e-4 | `method=gear reltol=1e-4 trtol=0.15` | 1/20 of ramp or edge | +1.16 (ebufn_2 TE_B->Z !A disable cell_rise, 0.0655 ns, 1.99 fF) | +0.35 (ebufn_2 TE_B->Z !A disable cell_rise, 0.0655 ns, 0.997 fF) | 0 | 0.35 |
| trtol 7 | `method=gear reltol=1e-3` | 1/20 of ramp or edge | +8.63 (ebufn_2 TE_B->Z !A enable cell_fall, 1.5 ns, 125 fF) | +1.02 (ebufn_2 TE_B->Z !A enable cell_fall, 1.5 ns, 125 fF) | 2 | 1.02 |
| trtol 1 | `method=gear reltol=1e-3 trtol=1` | 1/20 of ramp or edge | -10.08 (xnor2_1 A->Y B cell_rise, 1.5 ns, 125 fF) | -0.90 (xnor2_1 A->Y B cell_rise, 1.5 ns, 125 fF) | 0 | 0.90 |
| trap | `method=trap reltol=1e-3 trtol=0.15` | 1/20 of ramp or edge | -4.04 (xnor2_1 A->Y B cell_fall, 1.5 ns, 125 fF) | +0.53 (ebufn_2 TE_B->Z A disable cell_fall, 0.429 ns, 0.997 fF) | 0 | 0.53 |
| edge 40 | `method=gear reltol=1e-3 trtol=0.15` | 1/20 of ramp or edge, 1/40 of edge | -5.62 (ebufn_2 TE_B->Z !A disable cell_rise, 1.5 ns, 125 fF) | +0.47 (ebufn_2 TE_B->Z !A disable cell_rise, 0.0655 ns, 0.5 fF) | 0 | 0.47 |
| edge 80 | `method=gear reltol=1e-3 trtol=0.15` | 1/20 of ramp or edge, 1/80 of edge | -5.62 (ebufn_2 TE_B->Z !A disable cell_rise, 1.5 ns, 125 fF) | +0.45 (ebufn_2 TE_B->Z !A disable cell_rise, 0.0655 ns, 0.5 fF) | 0 | 0.45 |
| reltol 1e-4, steps 40 | `method=gear reltol=1e-4 trtol=0.15` | 1/40 of ramp or edge | -0.80 (ebufn_2 TE_B->Z !A disable cell_rise, 1.5 ns, 125 fF) | +0.17 (ebufn_2 TE_B->Z !A disable cell_rise, 0.229 ns, 1.99 fF) | 0 | 0.17 |
| reltol 1e-4, edge 40 | `method=gear reltol=1e-4 trtol=0.15` | 1/20 of ramp or edge, 1/40 of edge | +1.16 (ebufn_2 TE_B->Z !A disable cell_rise, 0.0655 ns, 1.99 fF) | +0.35 (ebufn_2 TE_B->Z !A disable cell_rise, 0.0655 ns, 0.997 fF) | 0 | 0.35 |
| trap, reltol 1e-4 | `method=trap reltol=1e-4 trtol=0.15` | 1/20 of ramp or edge | +0.59 (ebufn_2 TE_B->Z !A disable cell_rise, 0.122 ns, 1.99 fF) | +0.20 (ebufn_2 TE_B->Z A disable cell_fall, 0.429 ns, 0.997 fF) | 0 | 0.20 |
| trap, steps 40 | `method=trap reltol=1e-3 trtol=0.15` | 1/40 of ramp or edge | +1.30 (ebufn_2 TE_B->Z !A disable cell_rise, 1.5 ns, 31.4 fF) | +0.13 (ebufn_2 TE_B->Z !A disable cell_rise, 1.5 ns, 31.4 fF) | 0 | 0.13 |
| trap, edge 80 | `method=trap reltol=1e-3 trtol=0.15` | 1/20 of ramp or edge, 1/80 of edge | -2.09 (ebufn_2 TE_B->Z !A disable cell_rise, 1.5 ns, 125 fF) | +0.09 (ebufn_2 TE_B->Z !A disable cell_rise, 0.0655 ns, 7.91 fF) | 0 | 0.09 |
| 1 ps | `method=gear reltol=1e-4 trtol=0.15` | 1 ps | +0.12 (ebufn_2 TE_B->Z A disable cell_fall, 0.01 ns, 0.5 fF) | -0.07 (ebufn_2 TE_B->Z A enable cell_rise, 0.01 ns, 0.997 fF) | 0 | 0.04 |

## Cost

Wall time per transient is the analysis time of a batch (with `reset` and `stop when`, model load excluded) over its transients, with 3 batches at once. The 1-minute load average of the machine (8 cores) was 3.4 on average and 4.9 at most as batches ended, our own included. The former and the chosen setting were run 2 more times, mixed with each other, and their figures are the mean over all passes. Because wall time varies between passes of one setting, settings are compared by ngspice's Newton iterations per transient, which do not. The added CI time scales the cost of each cell in run library-20261219T225021-13016 (xnor2_1 63 ms, ebufn_2 113 ms, pimro_inv 36 ms, 8 jobs on 8 cores) by the ratio of iterations of the setting to the former one, over the 3780 NLDM transients of the CI sample (3 corners) on 2 cores. The `reset` before each transient does not scale with iterations, so this overstates a change.

ngspice analysis ms is the transient time that ngspice reports itself (`rusage trantime`), without the `reset`. Iterations and time points are per transient.

| setting | iterations | time points | ngspice analysis ms | wall ms xnor2_1 | wall ms ebufn_2 | wall ms pimro_inv | wall ms all | added to CI s |
|---|---|---|---|---|---|---|---|---|
| reltol 1e-3 (former) | 778 | 304 | 45 | 72 | 131 | 36 | 91 | +0 |
| steps 40 | 1416 | 579 | 77 | 100 | 176 | 38 | 123 | +123 |
| steps 80 | 2653 | 1134 | 151 | 152 | 297 | 44 | 197 | +362 |
| reltol 1e-4 | 927 | 334 | 54 | 81 | 146 | 42 | 102 | +29 |
| trtol 7 | 751 | 296 | 43 | 86 | 113 | 25 | 90 | -5 |
| trtol 1 | 758 | 298 | 41 | 79 | 113 | 24 | 87 | -4 |
| trap | 762 | 301 | 41 | 81 | 109 | 28 | 87 | -3 |
| edge 40 | 892 | 346 | 49 | 85 | 121 | 37 | 94 | +23 |
| edge 80 | 1138 | 441 | 65 | 91 | 159 | 34 | 112 | +71 |
| reltol 1e-4, steps 40 | 1585 | 596 | 96 | 122 | 212 | 32 | 148 | +156 |
| reltol 1e-4, edge 40 | 1028 | 370 | 55 | 91 | 133 | 25 | 101 | +49 |
| trap, reltol 1e-4 | 888 | 319 | 45 | 79 | 123 | 39 | 92 | +22 |
| trap, steps 40 | 1412 | 577 | 70 | 90 | 167 | 27 | 113 | +123 |
| trap, edge 80 | 1124 | 439 | 56 | 85 | 144 | 43 | 103 | +68 |
| 1 ps | 3359 | 1224 | 180 | 199 | 310 | 55 | 227 | +504 |
| 0.5 ps | 6409 | 2417 | 337 | 308 | 565 | 71 | 383 | +1097 |

Each pass alone:

| setting | pass | iterations | ngspice analysis ms | wall ms all |
|---|---|---|---|---|
| reltol 1e-3 (former) | 1 | 778 | 44 | 88 |
| reltol 1e-4 | 1 | 927 | 53 | 99 |
| reltol 1e-3 (former) | 2 | 778 | 44 | 89 |
| reltol 1e-4 | 2 | 927 | 51 | 96 |
| reltol 1e-3 (former) | 3 | 778 | 46 | 96 |
| reltol 1e-4 | 3 | 927 | 57 | 111 |

The repeats gave the same delays and transitions as the first pass within 0 ps.

## Where the error comes from

Each point below was rerun alone under the reference and under a setting, with its output waveform written. Measuring the reference waveform at the setting's time points, linear between them as `meas` does, gives the part of the error that comes from interpolation. The rest comes from the setting's solution itself, whose largest voltage error over the edge is shown. Where the largest step over the edge equals tmax, tmax sets the time points there, and where it is smaller, ngspice's truncation-error control does. The first point is the one of the issue, and the others are the largest errors of the former decks in ps and in %.

| point | setting | reference ps | setting ps | from interpolation ps | from the solution ps | time points inside the edge | tmax ps | largest step ps | largest voltage error mV |
|---|---|---|---|---|---|---|---|---|---|
| xnor2_1 A->Y !B fall_transition, 0.802 ns, 62.7 fF | reltol 1e-3 (former) | 505.24 | 510.15 | +1.87 | +3.03 | 12 | 57.0 | 57.0 | 3.0 |
| xnor2_1 A->Y !B fall_transition, 0.802 ns, 62.7 fF | reltol 1e-4 | 505.24 | 506.33 | +0.33 | +0.76 | 25 | 57.0 | 35.7 | 1.1 |
| xnor2_1 A->Y !B fall_transition, 1.5 ns, 125 fF | reltol 1e-3 (former) | 980.83 | 990.34 | +3.39 | +6.13 | 12 | 113.7 | 113.7 | 3.1 |
| xnor2_1 A->Y !B fall_transition, 1.5 ns, 125 fF | reltol 1e-4 | 980.83 | 982.83 | +0.46 | +1.54 | 24 | 113.7 | 64.2 | 0.9 |
| ebufn_2 TE_B->Z !A enable fall_transition, 0.122 ns, 0.5 fF | reltol 1e-3 (former) | 19.15 | 20.58 | +1.09 | +0.34 | 3 | 7.1 | 7.1 | 23.2 |
| ebufn_2 TE_B->Z !A enable fall_transition, 0.122 ns, 0.5 fF | reltol 1e-4 | 19.15 | 19.32 | +0.05 | +0.12 | 7 | 7.1 | 3.5 | 6.9 |

## Choice

The cheapest setting with `method=gear`, which the architecture fixes, and every point within the limit is reltol 1e-4 (`method=gear reltol=1e-4 trtol=0.15`, 1/20 of ramp or edge), with 0.80 of the limit used on transition and 0.35 on delay. It adds +29 s to the 816 s of the clean CI run with the former decks, within the 45 minutes.
