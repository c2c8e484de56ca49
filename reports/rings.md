Written by `pimro rings` (run `rings-20261221T034457-9990`, `pimro rings --jobs 4`, commit 39fc52a2fe4e).

# Ring oscillators

Each ring is a loop of identical stage cells, each driving only the input A of the next, with one bias generator per ring for each of VBN and VBP that the cell uses. One node starts at 0 V. The period is read from that node's rising crossings of half the supply: the first 2 periods are discarded and the next 5 averaged. The prediction takes two stage delays per period from the cell's Liberty, each stage loaded by the rise or fall capacitance of A and driven with the other edge's output transition, passed round until the slews settle. A ring passes when the prediction is within 10% of the measured period.

| ring | stages | corner | measured ns | predicted ns | error % | verdict |
|---|---|---|---|---|---|---|
| pimro_inv | 11 | tt_025C_1v80 | 0.5546 | 0.5383 | -2.93 | pass |
| pimro_npass_inv_vdd | 11 | tt_025C_1v80 | 3.2729 | 3.0475 | -6.89 | pass |
| pimro_cmos_load_inv_vdd_vdd | 11 | tt_025C_1v80 | 0.6192 | 0.5811 | -6.17 | pass |
| pimro_starved_inv_vdd_vss | 11 | tt_025C_1v80 | 0.7651 | 0.7491 | -2.09 | pass |
| pimro_custom_inv_vdd_vss_vss_bn | 11 | tt_025C_1v80 | 1.5228 | 1.5966 | +4.85 | pass |
| pimro_starved_inv_bp_vdd | 11 | tt_025C_1v80 | 5.1051 | 4.9033 | -3.95 | pass |
| pimro_starved_inv_bp_vdd | 11 | tt_025C_1v50 | 14.1631 | 13.2649 | -6.34 | pass |
| pimro_starved_inv_bp_vdd | 11 | tt_025C_1v20 | 120.0039 | 114.9421 | -4.22 | pass |

## Prediction at the settled slews

| ring | A rise pF | A fall pF | rise slew ns | fall slew ns | rise delay ns | fall delay ns | slew passes | Liberty |
|---|---|---|---|---|---|---|---|---|
| pimro_inv | 0.02063 | 0.02062 | 0.0184 | 0.0167 | 0.0239 | 0.0250 | 4 | `build/liberty/monitor/pimro_inv__tt_025C_1v80.lib` |
| pimro_npass_inv_vdd | 0.00952 | 0.01618 | 0.1422 | 0.0960 | 0.1833 | 0.0938 | 5 | `build/liberty/monitor/pimro_npass_inv_vdd__tt_025C_1v80.lib` |
| pimro_cmos_load_inv_vdd_vdd | 0.02063 | 0.02062 | 0.0212 | 0.0180 | 0.0265 | 0.0263 | 5 | `build/liberty/monitor/pimro_cmos_load_inv_vdd_vdd__tt_025C_1v80.lib` |
| pimro_starved_inv_vdd_vss | 0.02062 | 0.02062 | 0.0199 | 0.0308 | 0.0306 | 0.0375 | 5 | `build/liberty/monitor/pimro_starved_inv_vdd_vss__tt_025C_1v80.lib` |
| pimro_custom_inv_vdd_vss_vss_bn | 0.02062 | 0.02062 | 0.0946 | 0.0375 | 0.0837 | 0.0615 | 5 | `build/liberty/monitor/pimro_custom_inv_vdd_vss_vss_bn__tt_025C_1v80.lib` |
| pimro_starved_inv_bp_vdd | 0.02063 | 0.02063 | 0.0841 | 0.4258 | 0.1102 | 0.3356 | 7 | `build/liberty/monitor/pimro_starved_inv_bp_vdd__tt_025C_1v80.lib` |
| pimro_starved_inv_bp_vdd | 0.01959 | 0.01958 | 0.1955 | 1.1397 | 0.3236 | 0.8823 | 7 | `build/liberty/monitor/pimro_starved_inv_bp_vdd__tt_025C_1v50.lib` |
| pimro_starved_inv_bp_vdd | 0.01809 | 0.01809 | 1.5731 | 10.2655 | 2.9468 | 7.5024 | 9 | `build/liberty/monitor/pimro_starved_inv_bp_vdd__tt_025C_1v20.lib` |

## Left out of the library

These configurations missed the gate in the runs named, so they are out of the monitor library and their rings are not run here.

| ring | stages | corner | measured ns | predicted ns | error % | run |
|---|---|---|---|---|---|---|
| pimro_ppass_inv_vss | 11 | tt_025C_1v80 | 10.4536 | 14.1551 | +35.41 | `rings-20261220T165813-31324` |

## Cost

8 ngspice processes, 168.1 s of ngspice time, 74.8 s of it loading the models.
