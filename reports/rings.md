Written by `pimro rings` (run `rings-20261220T174907-6204`, `pimro rings --liberty build/liberty/monitor build/npass/lib --netlists build/npass/wrappers --jobs 2`, commit 38e551ccf259).

# Ring oscillators

Each ring is a loop of identical stage cells, each driving only the input A of the next, with one bias generator per ring for each of VBN and VBP that the cell uses. One node starts at 0 V. The period is read from that node's rising crossings of half the supply: the first 2 periods are discarded and the next 5 averaged. The prediction takes two stage delays per period from the cell's Liberty, each stage loaded by the rise or fall capacitance of A and driven with the other edge's output transition, passed round until the slews settle. A ring passes when the prediction is within 10% of the measured period.

| ring | stages | corner | measured ns | predicted ns | error % | verdict |
|---|---|---|---|---|---|---|
| pimro_inv | 11 | tt_025C_1v80 | 0.5546 | 0.5381 | -2.98 | pass |
| pimro_npass_inv_vdd | 11 | tt_025C_1v80 | 3.2730 | 3.0838 | -5.78 | pass |

## Prediction at the settled slews

| ring | A rise pF | A fall pF | rise slew ns | fall slew ns | rise delay ns | fall delay ns | slew passes | Liberty |
|---|---|---|---|---|---|---|---|---|
| pimro_inv | 0.02063 | 0.02062 | 0.0184 | 0.0167 | 0.0239 | 0.0250 | 3 | `build/liberty/monitor/pimro_inv__tt_025C_1v80.lib` |
| pimro_npass_inv_vdd | 0.00958 | 0.01673 | 0.1429 | 0.0981 | 0.1848 | 0.0956 | 5 | `build/npass/lib/pimro_npass_inv_vdd__tt_025C_1v80.lib` |

## Left out of the library

These configurations missed the gate in the runs named, so they are out of the monitor library and their rings are not run here.

| ring | stages | corner | measured ns | predicted ns | error % | run |
|---|---|---|---|---|---|---|
| pimro_ppass_inv_vss | 11 | tt_025C_1v80 | 10.4536 | 14.1551 | +35.41 | `rings-20261220T165813-31324` |

## Cost

2 ngspice processes, 25.2 s of ngspice time, 13.7 s of it loading the models.
