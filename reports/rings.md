Written by `pimro rings` (run `rings-20261221T091331-2816`, `pimro rings --liberty liberty/monitor --jobs 4`, commit dd509144dda6).

# Ring oscillators

Each ring is a loop of identical stage cells, each driving only the input A of the next, with one bias generator per ring for each of VBN and VBP that the cell uses. One node starts at 0 V. The period is read from that node's rising crossings of half the supply: the first 2 periods are discarded and the next 5 averaged. The prediction takes two stage delays per period from the cell's Liberty, each stage loaded by the rise or fall capacitance of A and driven with the other edge's output transition, passed round until the slews settle. A ring passes when the prediction is within 10% of the measured period.

| ring | stages | corner | measured ns | predicted ns | error % | verdict |
|---|---|---|---|---|---|---|
| pimro_inv | 11 | tt_025C_1v80 | 0.5546 | 0.5523 | -0.41 | pass |
| pimro_npass_inv_vdd | 11 | tt_025C_1v80 | 3.2729 | 3.0475 | -6.89 | pass |
| pimro_cmos_load_inv_vdd_vdd | 11 | tt_025C_1v80 | 0.6192 | 0.6038 | -2.49 | pass |
| pimro_starved_inv_vdd_vss | 11 | tt_025C_1v80 | 0.7651 | 0.7450 | -2.62 | pass |
| pimro_custom_inv_vdd_vss_vss_bn | 11 | tt_025C_1v80 | 1.5228 | 1.5966 | +4.85 | pass |
| pimro_starved_inv_bp_vdd | 11 | tt_025C_1v80 | 5.1051 | 4.9033 | -3.95 | pass |
| pimro_inv | 11 | tt_025C_1v50 | 0.7740 | 0.7737 | -0.04 | pass |
| pimro_npass_inv_vdd | 11 | tt_025C_1v50 | 10.9003 | 10.6875 | -1.95 | pass |
| pimro_cmos_load_inv_vdd_vdd | 11 | tt_025C_1v50 | 0.8656 | 0.8468 | -2.18 | pass |
| pimro_starved_inv_vdd_vss | 11 | tt_025C_1v50 | 1.0833 | 1.0584 | -2.30 | pass |
| pimro_custom_inv_vdd_vss_vss_bn | 11 | tt_025C_1v50 | 2.3136 | 2.3905 | +3.32 | pass |
| pimro_starved_inv_bp_vdd | 11 | tt_025C_1v50 | 14.1631 | 13.2649 | -6.34 | pass |
| pimro_inv | 11 | tt_025C_1v20 | 1.4511 | 1.4809 | +2.05 | pass |
| pimro_npass_inv_vdd | 11 | tt_025C_1v20 | 156.8253 | 142.6879 | -9.01 | pass |
| pimro_cmos_load_inv_vdd_vdd | 11 | tt_025C_1v20 | 1.6166 | 1.6200 | +0.21 | pass |
| pimro_starved_inv_vdd_vss | 11 | tt_025C_1v20 | 2.0338 | 2.0575 | +1.16 | pass |
| pimro_custom_inv_vdd_vss_vss_bn | 11 | tt_025C_1v20 | 4.9932 | 5.1024 | +2.19 | pass |
| pimro_starved_inv_bp_vdd | 11 | tt_025C_1v20 | 120.0039 | 114.9421 | -4.22 | pass |

## Prediction at the settled slews

| ring | A rise pF | A fall pF | rise slew ns | fall slew ns | rise delay ns | fall delay ns | slew passes | Liberty |
|---|---|---|---|---|---|---|---|---|
| pimro_inv | 0.01966 | 0.01595 | 0.0196 | 0.0155 | 0.0255 | 0.0247 | 9 | `liberty/monitor/pimro_inv__tt_025C_1v80.lib` |
| pimro_npass_inv_vdd | 0.00952 | 0.01618 | 0.1422 | 0.0960 | 0.1833 | 0.0938 | 5 | `liberty/monitor/pimro_npass_inv_vdd__tt_025C_1v80.lib` |
| pimro_cmos_load_inv_vdd_vdd | 0.01971 | 0.01599 | 0.0226 | 0.0173 | 0.0287 | 0.0262 | 9 | `liberty/monitor/pimro_cmos_load_inv_vdd_vdd__tt_025C_1v80.lib` |
| pimro_starved_inv_vdd_vss | 0.01952 | 0.01580 | 0.0221 | 0.0271 | 0.0313 | 0.0364 | 9 | `liberty/monitor/pimro_starved_inv_vdd_vss__tt_025C_1v80.lib` |
| pimro_custom_inv_vdd_vss_vss_bn | 0.02062 | 0.02062 | 0.0946 | 0.0375 | 0.0837 | 0.0615 | 5 | `liberty/monitor/pimro_custom_inv_vdd_vss_vss_bn__tt_025C_1v80.lib` |
| pimro_starved_inv_bp_vdd | 0.02063 | 0.02063 | 0.0841 | 0.4258 | 0.1102 | 0.3356 | 7 | `liberty/monitor/pimro_starved_inv_bp_vdd__tt_025C_1v80.lib` |
| pimro_inv | 0.01842 | 0.01502 | 0.0263 | 0.0191 | 0.0369 | 0.0334 | 9 | `liberty/monitor/pimro_inv__tt_025C_1v50.lib` |
| pimro_npass_inv_vdd | 0.00878 | 0.01561 | 0.2078 | 0.4745 | 0.4602 | 0.5114 | 6 | `liberty/monitor/pimro_npass_inv_vdd__tt_025C_1v50.lib` |
| pimro_cmos_load_inv_vdd_vdd | 0.01850 | 0.01507 | 0.0300 | 0.0210 | 0.0414 | 0.0356 | 9 | `liberty/monitor/pimro_cmos_load_inv_vdd_vdd__tt_025C_1v50.lib` |
| pimro_starved_inv_vdd_vss | 0.01841 | 0.01492 | 0.0299 | 0.0341 | 0.0465 | 0.0498 | 9 | `liberty/monitor/pimro_starved_inv_vdd_vss__tt_025C_1v50.lib` |
| pimro_custom_inv_vdd_vss_vss_bn | 0.01958 | 0.01958 | 0.1304 | 0.0468 | 0.1276 | 0.0898 | 5 | `liberty/monitor/pimro_custom_inv_vdd_vss_vss_bn__tt_025C_1v50.lib` |
| pimro_starved_inv_bp_vdd | 0.01959 | 0.01958 | 0.1955 | 1.1397 | 0.3236 | 0.8823 | 7 | `liberty/monitor/pimro_starved_inv_bp_vdd__tt_025C_1v50.lib` |
| pimro_inv | 0.01677 | 0.01407 | 0.0494 | 0.0301 | 0.0729 | 0.0618 | 10 | `liberty/monitor/pimro_inv__tt_025C_1v20.lib` |
| pimro_npass_inv_vdd | 0.00804 | 0.01505 | 1.0978 | 7.4826 | 4.5861 | 8.3855 | 5 | `liberty/monitor/pimro_npass_inv_vdd__tt_025C_1v20.lib` |
| pimro_cmos_load_inv_vdd_vdd | 0.01684 | 0.01414 | 0.0551 | 0.0326 | 0.0812 | 0.0661 | 10 | `liberty/monitor/pimro_cmos_load_inv_vdd_vdd__tt_025C_1v20.lib` |
| pimro_starved_inv_vdd_vss | 0.01683 | 0.01405 | 0.0566 | 0.0554 | 0.0947 | 0.0924 | 9 | `liberty/monitor/pimro_starved_inv_vdd_vss__tt_025C_1v20.lib` |
| pimro_custom_inv_vdd_vss_vss_bn | 0.01810 | 0.01810 | 0.2581 | 0.0740 | 0.2766 | 0.1873 | 5 | `liberty/monitor/pimro_custom_inv_vdd_vss_vss_bn__tt_025C_1v20.lib` |
| pimro_starved_inv_bp_vdd | 0.01809 | 0.01809 | 1.5731 | 10.2655 | 2.9468 | 7.5024 | 9 | `liberty/monitor/pimro_starved_inv_bp_vdd__tt_025C_1v20.lib` |

## Left out of the library

These configurations missed the gate in the runs named, so they are out of the monitor library and their rings are not run here.

| ring | stages | corner | measured ns | predicted ns | error % | run |
|---|---|---|---|---|---|---|
| pimro_ppass_inv_vss | 11 | tt_025C_1v80 | 10.4536 | 14.1551 | +35.41 | `rings-20261220T165813-31324` |

## Cost

19 ngspice processes, 340.9 s of ngspice time, 157.0 s of it loading the models.
