Written by `pimro report --monitor` from run `library-20261221T034555-10108` and the signoff run that followed it.

# Monitor library, full scope

Run `library-20261221T034555-10108` (`pimro library --scope full --library monitor --jobs 6`, commit 630f616d674e) characterised 174 configurations at tt_025C_1v80, tt_025C_1v50, tt_025C_1v20 and wrote 528 Liberty files, the bias generators included.

| figure | value |
|---|---|
| configurations characterised | 174 |
| configurations left out by their rings | 1 |
| transients | 145,628 |
| ngspice processes | 1,512 |
| batches reused from earlier runs of the same decks | 54 |
| ngspice time, s | 15,129 |
| model load, s | 12,291 (81%) |
| transient analysis that ngspice reports, s | 2,387 |
| wall, s (6 jobs) | 2,629 |

Left out of the written library, with the error of the ring that missed:

- pimro_ppass_inv_vss: +35.4% (run rings-20261220T165813-31324)

## Signoff

`signoff run signoff/monitor_stages.toml -D scope=full`: SIGNOFF FAIL monitor_stages (not signed off): 3 passed; failed: arcs; open: liberty; not applicable: reference, rebuilt, goals, faults

| check | item | text |
|---|---|---|
| liberty | pimro_ppass_inv_vss/tt_025C_1v80/present | pimro_ppass_inv_vss is not in the lib of corner tt_025C_1v80 |
| liberty | pimro_ppass_inv_vss/tt_025C_1v50/present | pimro_ppass_inv_vss is not in the lib of corner tt_025C_1v50 |
| liberty | pimro_ppass_inv_vss/tt_025C_1v20/present | pimro_ppass_inv_vss is not in the lib of corner tt_025C_1v20 |
| arcs | pimro_custom_inv_vdd_bn_vdd_bn/tt_025C_1v50/delay/A-Y/fall/between | the table gives -32.29 ps at slew 2.163e+04 ps (a straight ramp), load 33.43 fF; ngspice -9.268 ps (+248.4%, allowed 2 ps) from A=0; if the entries around it are right, the index needs more points |
| arcs | pimro_custom_inv_vdd_bp_vss_vdd/tt_025C_1v80/delay/A-Y/fall/between | the table gives -181.5 ps at slew 9648 ps (a straight ramp), load 70.42 fF; ngspice -170.4 ps (+6.5%, allowed 8.52 ps) from A=0; if the entries around it are right, the index needs more points |
| arcs | pimro_custom_inv_vdd_bp_vss_vdd/tt_025C_1v20/delay/A-Y/fall/between | the table gives -5926 ps at slew 3.005e+05 ps (a straight ramp), load 21.82 fF; ngspice -5576 ps (+6.3%, allowed 279 ps) from A=0; if the entries around it are right, the index needs more points |
| arcs | pimro_custom_inv_vdd_bp_vss_bp/tt_025C_1v80/delay/A-Y/fall/between | the table gives 29.35 ps at slew 2876 ps (a straight ramp), load 24.89 fF; ngspice 32.83 ps (-10.6%, allowed 2 ps) from A=0; if the entries around it are right, the index needs more points |
| arcs | pimro_custom_inv_vdd_bp_bp_vdd/tt_025C_1v80/delay/A-Y/fall/between | the table gives 21.48 ps at slew 2902 ps (a straight ramp), load 24.89 fF; ngspice 25.04 ps (-14.2%, allowed 2 ps) from A=0; if the entries around it are right, the index needs more points |
| arcs | pimro_custom_inv_vdd_bp_bp_vss/tt_025C_1v80/delay/A-Y/fall/between | the table gives -71.06 ps at slew 6829 ps (a straight ramp), load 49.79 fF; ngspice -62.98 ps (+12.8%, allowed 3.15 ps) from A=0; if the entries around it are right, the index needs more points |
| arcs | pimro_custom_inv_vdd_bp_bp_bp/tt_025C_1v50/delay/A-Y/fall/between | the table gives -626.7 ps at slew 3.48e+04 ps (a straight ramp), load 47.28 fF; ngspice -580.8 ps (+7.9%, allowed 29 ps) from A=0; if the entries around it are right, the index needs more points |
| arcs | pimro_custom_inv_vdd_bp_bp_bp/tt_025C_1v20/delay/A-Y/fall/between | the table gives 7897 ps at slew 3.024e+05 ps (a straight ramp), load 61.79 fF; ngspice 8357 ps (-5.5%, allowed 418 ps) from A=0; if the entries around it are right, the index needs more points |
| arcs | pimro_custom_inv_bn_vss_vdd_vss/tt_025C_1v20/delay/A-Y/rise/between | the table gives -2.904e+04 ps at slew 1.106e+06 ps (a straight ramp), load 61.8 fF; ngspice -2.666e+04 ps (+8.9%, allowed 1.33e+03 ps) from A=1; if the entries around it are right, the index needs more points |
| arcs | pimro_custom_inv_bn_vss_vss_vdd/tt_025C_1v20/delay/A-Y/rise/between | the table gives -7543 ps at slew 4.94e+05 ps (a straight ramp), load 30.88 fF; ngspice -6564 ps (+14.9%, allowed 328 ps) from A=1; if the entries around it are right, the index needs more points |
| arcs | pimro_custom_inv_bn_vss_vss_bp/tt_025C_1v20/delay/A-Y/rise/between | the table gives 4153 ps at slew 6.864e+05 ps (a straight ramp), load 61.78 fF; ngspice 5656 ps (-26.6%, allowed 283 ps) from A=1; if the entries around it are right, the index needs more points |
| arcs | pimro_custom_inv_bn_bn_vdd_vss/tt_025C_1v80/delay/A-Y/fall/between | the table gives -563.6 ps at slew 2.235e+04 ps (a straight ramp), load 99.63 fF; ngspice -535.2 ps (+5.3%, allowed 26.8 ps) from A=0; if the entries around it are right, the index needs more points |
| arcs | pimro_custom_inv_bn_bn_vss_bn/tt_025C_1v20/delay/A-Y/rise/between | the table gives 1.578e+04 ps at slew 1.116e+06 ps (a straight ramp), load 87.39 fF; ngspice 1.794e+04 ps (-12.1%, allowed 897 ps) from A=1; if the entries around it are right, the index needs more points |
| arcs | pimro_custom_inv_bn_bn_bn_vdd/tt_025C_1v20/delay/A-Y/rise/between | the table gives -2.796e+04 ps at slew 1.542e+06 ps (a straight ramp), load 87.38 fF; ngspice -2.476e+04 ps (+12.9%, allowed 1.24e+03 ps) from A=1; if the entries around it are right, the index needs more points |
| arcs | pimro_custom_inv_bn_bn_bn_bp/tt_025C_1v80/delay/A-Y/fall/between | the table gives 114.2 ps at slew 2.071e+04 ps (a straight ramp), load 140.9 fF; ngspice 144.6 ps (-21.0%, allowed 7.23 ps) from A=0; if the entries around it are right, the index needs more points |
| arcs | pimro_custom_inv_bn_bn_bn_bp/tt_025C_1v20/delay/A-Y/rise | the table gives -410.2 ps at slew 8.249e+05 ps (a straight ramp), load 51.19 fF; ngspice -617 ps (-33.5%, allowed 30.9 ps) from A=1 |
| arcs | pimro_custom_inv_bn_bn_bp_bp/tt_025C_1v80/delay/A-Y/fall/between | the table gives 228.9 ps at slew 9233 ps (a straight ramp), load 70.46 fF; ngspice 242.9 ps (-5.8%, allowed 12.1 ps) from A=0; if the entries around it are right, the index needs more points |
| arcs | pimro_custom_inv_bp_bn_vss_vss/tt_025C_1v80/delay/A-Y/fall/between | the table gives -42.04 ps at slew 9684 ps (a straight ramp), load 24.91 fF; ngspice -32.73 ps (+28.5%, allowed 2 ps) from A=0; if the entries around it are right, the index needs more points |
| arcs | pimro_custom_inv_bp_bp_vdd_vdd/tt_025C_1v50/delay/A-Y/fall/between | the table gives -997.1 ps at slew 5.343e+04 ps (a straight ramp), load 33.44 fF; ngspice -943.1 ps (+5.7%, allowed 47.2 ps) from A=0; if the entries around it are right, the index needs more points |
