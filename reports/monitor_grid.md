Written by `.venv/bin/python tools/monitor_grid.py` (run `monitor-grid-20261220T175318-6920`, commit adc7c5619300, 14 min with 2 ngspice processes at once).

# Grids and time steps of the monitor configurations

We took, at each supply, the configuration of each stage with the longest settle delay in `stages/configurations.toml` and built its grid as `pimro library` does (`flow.monitor_grids`): pin capacitance of A at no load, then the confirming runs and the transition at eight loads, then the grid of `characterise.stage_grid`. Each configuration is a wrapper of this study that ties its bias pins to a rail or to a generator placed inside it. Every grid point was then run with the flow's decks.

## Time step

The largest step of a monitor run is the longer of the input ramp (0 to 100%) and the expected output edge, over 20 (`characterise.largest_step`). At the four corners of every grid, both output edges, a second run with a step 10 times finer gave delays and transitions within 0.478% (largest: transition of pimro_ppass_inv_vss at tt_025C_1v20, rise, 0.03097 ns, 180.8 fF), against the limit of 1%.

The finer run still takes the ramp from the pwl breakpoints when the ramp is the shorter. The point below, the smallest slew at the largest load of pimro_custom_inv_bn_bn_vdd_vss at tt_025C_1v20 on its falling output, was also run under the former rule of the hd cells (the shorter of ramp and edge over 20) and at a tenth of that, which resolves the ramp by the step alone.

| rule | delay | transition | time points | ngspice analysis s |
|---|---|---|---|---|
| longer of ramp and edge / 20 | 2.502 us | 3.335 us | 180 | 0.0198 |
| shorter of ramp and edge / 20 | 2.501 us | 3.335 us | 36446 | 2.06 |
| shorter of ramp and edge / 200 | 2.501 us | 3.335 us | 364063 | 18.2 |

Against the last row the rule differs by 0.032% in delay and 0.020% in transition (fall, 1.595 ns, 144.8 fF).

## Grid spacing

Signoff's arcs check compares one point between grid points with ngspice, within 2 ps or 5%. We ran each grid again with neighbours at most a given ratio apart, and the middle of every cell of it. The figure is the largest bilinear interpolation error at a middle, in units of that allowance (the smaller of |error| / 2 ps and |error| / 5%), over every configuration, supply and edge. The flow keeps it within 0.5, so that half the allowance is left to the table's own error. Delays are split by table: the delay of a fast edge driven by an input much slower than itself changes sign as the slew grows, because the output has crossed before the input reaches half the supply, and near that crossing 5% of the value is no allowance at all.

| slew ratio | load ratio | transition | delay kept | delay changing |
|---|---|---|---|---|
| 1.5 | 1.5 | 0.41 (pimro_custom_inv_vdd_bp_vdd_vss at tt_025C_1v50, rise, 55.69 ns, 33.45 fF) | 0.44 (pimro_starved_inv_bn_vss at tt_025C_1v50, rise, 42.77 ns, 23.65 fF) | 30.32 (pimro_starved_inv_bn_vss at tt_025C_1v20, rise, 730 ns, 61.82 fF) |
| 1.5 | 2 | 0.39 (pimro_custom_inv_bn_bn_vdd_vss at tt_025C_1v20, rise, 47.53 ns, 24.28 fF) | 0.60 (pimro_starved_inv_bn_vss at tt_025C_1v50, rise, 42.77 ns, 26.27 fF) | 448.50 (pimro_custom_inv_bn_bn_vdd_vss at tt_025C_1v20, rise, 765.9 ns, 40.83 fF) |
| 2 | 2 | 0.61 (pimro_starved_inv_bn_vss at tt_025C_1v20, rise, 0.3542 ns, 40.83 fF) | 1.01 (pimro_starved_inv_bn_vss at tt_025C_1v50, rise, 38.74 ns, 26.27 fF) | 30.65 (pimro_custom_inv_bn_bn_vdd_vss at tt_025C_1v20, rise, 743.2 ns, 40.83 fF) |
| 3 | 3 | 1.53 (pimro_npass_inv_vdd at tt_025C_1v20, rise, 50.78 ns, 22.06 fF) | 2.24 (pimro_starved_inv_bn_vss at tt_025C_1v50, rise, 35.01 ns, 37.51 fF) | 118.28 (pimro_custom_inv_bn_bn_vdd_vss at tt_025C_1v20, rise, 1591 ns, 98.02 fF) |

The flow uses 1.5 for slews and 1.5 for loads. The tables whose delay changes sign are fall of pimro_custom_inv_vdd_bn_vdd_vss at tt_025C_1v80, fall of pimro_custom_inv_vdd_bp_vdd_vss at tt_025C_1v50, rise of pimro_custom_inv_bn_bn_vdd_vss at tt_025C_1v20, rise of pimro_starved_inv_bn_vss at tt_025C_1v20.

## Grids and costs

Capacitance is that of A at no load, the larger edge. Transitions are 20% to 80%, at one load from the settle transient and at eight loads from the flow's own run. Cost is per transient of the grid: wall time is the analysis time of the batch over its transients (model load excluded, with `reset`), and ngspice analysis time and time points are what ngspice reports (`rusage`), mean and largest.

| supply | configuration | capacitance fF | transition at one load (rise, fall) | grid | transients | wall ms | ngspice ms mean, largest | time points mean, largest |
|---|---|---|---|---|---|---|---|---|
| 1.80 V | pimro_custom_inv_vdd_bn_vdd_vss | 20.64 | 3.399 ns, 27.36 ps | 24 slews 0.002736 to 26.8 ns, 7 loads 20.64 to 165.1 fF | 336 | 43 | 15, 24 | 175, 235 |
| 1.80 V | pimro_starved_inv_bp_vss | 20.64 | 21.88 ps, 568.9 ps | 21 slews 0.002188 to 5.863 ns, 7 loads 20.64 to 165.1 fF | 294 | 35 | 9, 15 | 134, 174 |
| 1.80 V | pimro_ppass_inv_vss | 23.18 | 414.4 ps, 224.8 ps | 16 slews 0.02247 to 7.079 ns, 7 loads 23.18 to 185.5 fF | 224 | 31 | 7, 11 | 155, 196 |
| 1.80 V | pimro_cmos_load_inv_vdd_vss | 20.63 | 27.94 ps, 25.81 ps | 13 slews 0.002581 to 0.2526 ns, 7 loads 20.63 to 165 fF | 182 | 31 | 7, 11 | 140, 178 |
| 1.80 V | pimro_inv | 20.63 | 26.6 ps, 23.93 ps | 13 slews 0.002393 to 0.2423 ns, 7 loads 20.63 to 165 fF | 182 | 22 | 3, 5 | 134, 173 |
| 1.50 V | pimro_custom_inv_vdd_bp_vdd_vss | 19.6 | 17.68 ns, 31.73 ps | 28 slews 0.003173 to 147.7 ns, 7 loads 19.6 to 156.8 fF | 392 | 42 | 14, 25 | 166, 230 |
| 1.50 V | pimro_starved_inv_bn_vss | 19.59 | 22.19 ps, 4.859 ns | 26 slews 0.002219 to 51.25 ns, 7 loads 19.59 to 156.8 fF | 364 | 33 | 9, 16 | 132, 200 |
| 1.50 V | pimro_ppass_inv_vss | 22.57 | 1.994 ns, 244.7 ps | 17 slews 0.02447 to 14.22 ns, 7 loads 22.57 to 180.6 fF | 238 | 25 | 6, 11 | 168, 199 |
| 1.50 V | pimro_npass_inv_vdd | 11.63 | 105.9 ps, 809.4 ps | 17 slews 0.01059 to 4.786 ns, 7 loads 11.63 to 93.01 fF | 238 | 32 | 7, 10 | 139, 172 |
| 1.50 V | pimro_cmos_load_inv_vdd_vss | 19.58 | 30.22 ps, 24.67 ps | 14 slews 0.002467 to 0.3443 ns, 7 loads 19.58 to 156.7 fF | 196 | 35 | 9, 11 | 129, 168 |
| 1.50 V | pimro_inv | 19.58 | 27.83 ps, 22.66 ps | 14 slews 0.002266 to 0.3341 ns, 7 loads 19.58 to 156.7 fF | 196 | 24 | 4, 5 | 125, 163 |
| 1.20 V | pimro_custom_inv_bn_bn_vdd_vss | 18.11 | 15.95 ns, 780.9 ns | 22 slews 1.595 to 6670 ns, 7 loads 18.11 to 144.8 fF | 308 | 42 | 13, 20 | 161, 205 |
| 1.20 V | pimro_starved_inv_bn_vss | 18.11 | 40.52 ps, 604.2 ns | 37 slews 0.004052 to 6325 ns, 7 loads 18.11 to 144.9 fF | 518 | 29 | 7, 15 | 127, 207 |
| 1.20 V | pimro_ppass_inv_vss | 22.6 | 14.41 ns, 309.7 ps | 22 slews 0.03097 to 118.9 ns, 7 loads 22.6 to 180.8 fF | 308 | 24 | 6, 10 | 175, 214 |
| 1.20 V | pimro_npass_inv_vdd | 11.53 | 194.7 ps, 11.41 ns | 22 slews 0.01947 to 74.87 ns, 7 loads 11.53 to 92.21 fF | 308 | 22 | 5, 9 | 160, 195 |
| 1.20 V | pimro_cmos_load_inv_vdd_vss | 18.1 | 52.76 ps, 28.38 ps | 15 slews 0.002838 to 0.6639 ns, 7 loads 18.1 to 144.8 fF | 210 | 27 | 6, 10 | 118, 153 |
| 1.20 V | pimro_inv | 18.1 | 47.44 ps, 25.13 ps | 15 slews 0.002513 to 0.6501 ns, 7 loads 18.1 to 144.8 fF | 210 | 20 | 3, 4 | 116, 161 |

These configurations stopped before their grid was made:

- pimro_npass_inv_vdd at tt_025C_1v80: batch span_pimro_npass_inv_vdd_tt_025C_1v80_Y_plain: failed: cell pimro_npass_inv_vdd arc A->Y (fall in, rise out) state no side input slew 0.13651 ns load 0.0960782 pF (run e0f: line 85: doAnalyses: Too many iterations without convergence)
- pimro_npass_inv_vdd at tt_025C_1v80: batch confirm_pimro_npass_inv_vdd_tt_025C_1v80_Y_plain: failed: cell pimro_npass_inv_vdd arc A->Y (fall in, rise out) state no side input slew 0.1 ns load 0.005 pF (run c0f: line 84: doAnalyses: Too many iterations without convergence)

## Pin capacitance and load

The flow measures pin capacitance at no load and 0.1 ns. At a gate input the charge drawn depends on where the output settles, so the load does not enter it. At a channel input the charge of a falling edge grows with the load and the input transition. The same runs at the largest load of the grid:

| supply | configuration | edge | no load fF | eight loads fF |
|---|---|---|---|---|
| 1.20 V | pimro_custom_inv_bn_bn_vdd_vss | rise | 18.1 | 18.12 |
| 1.20 V | pimro_custom_inv_bn_bn_vdd_vss | fall | 18.11 | 18.11 |
| 1.80 V | pimro_inv | rise | 20.63 | 20.63 |
| 1.80 V | pimro_inv | fall | 20.62 | 20.62 |
