Written by `pimro report`.

# Library

Run `library-20261220T021423-1525` (`pimro library --scope full --jobs 8`, commit 902e85108824) characterised sky130_fd_sc_hd__a2bb2oi_1, sky130_fd_sc_hd__mux2i_2, sky130_fd_sc_hd__xnor2_1, sky130_fd_sc_hd__maj3_1, sky130_fd_sc_hd__fa_1, sky130_fd_sc_hd__ebufn_2, pimro_inv. The signoff runs below followed it on the same build.

## Signoff verdicts

| configuration | scope | verdict |
|---|---|---|
| hd_cells | full | SIGNOFF FAIL hd_cells (not signed off): 3 passed; failed: liberty, reference; not applicable: spec, rebuilt, goals, faults |
| monitor_stages | full | SIGNOFF PASS monitor_stages: 4 passed; not applicable: reference, spec, rebuilt, goals, faults |
| hd_cells | committed | SIGNOFF OPEN hd_cells (not signed off): 6 passed; open: liberty; not applicable: spec, goals |
| monitor_stages | committed | SIGNOFF PASS monitor_stages: 6 passed; not applicable: reference, spec, goals |

The full scope also holds the corners that are left out of the written library, so it shows their misses. The ci and committed scopes hold the written library only.

## Kit median error

Median error of our delay and slew tables against the kit's tables of the same corner, from signoff's reference check in the full scope (limit 10%).

| corner | median error % | furthest cell | in the written library |
|---|---|---|---|
| ff_n40C_1v95 | 19.65 | sky130_fd_sc_hd__fa_1 (29.5%) | no, listed in signoff/pending |
| ss_100C_1v60 | 11.72 | sky130_fd_sc_hd__mux2i_2 (22.9%) | no, listed in signoff/pending |
| tt_025C_1v80 | 6.64 | sky130_fd_sc_hd__mux2i_2 (10.5%) | yes |

## Timed paths

Run `paths-20261220T023154-1995` compared 22 arrivals between OpenSTA and ngspice at the written corners (limit 10%). The worst is +8.83% (hd tt_025C_1v80 parity4 c->y rise to fall: STA 0.2641 ns, ngspice 0.2427 ns).

## ngspice time

| processes | transients | model load s | analyses s | share in model load |
|---|---|---|---|---|
| 220 | 24754 | 3402.2 | 4795.9 | 41% |

## Cost of one transient

Mean analysis time of one NLDM transient (with `stop when`), over every grid point, state and corner that run `library-20261220T021423-1525` simulated, 8 jobs at once.

| cell | ms per transient |
|---|---|
| pimro_inv | 29 |
| sky130_fd_sc_hd__a2bb2oi_1 | 129 |
| sky130_fd_sc_hd__ebufn_2 | 184 |
| sky130_fd_sc_hd__fa_1 | 276 |
| sky130_fd_sc_hd__maj3_1 | 156 |
| sky130_fd_sc_hd__mux2i_2 | 176 |
| sky130_fd_sc_hd__xnor2_1 | 102 |
