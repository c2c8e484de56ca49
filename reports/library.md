Written by `pimro report`.

# First cells

Run `library-20261219T203140-23839` (`pimro library --scope full --jobs 8`, commit fcf50812a411) characterised sky130_fd_sc_hd__xnor2_1, pimro_inv. The signoff runs below followed it on the same build.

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

| corner | median error % | in the written library |
|---|---|---|
| ff_n40C_1v95 | 13.72 | no, listed in signoff/pending |
| ss_100C_1v60 | 10.30 | no, listed in signoff/pending |
| tt_025C_1v80 | 1.91 | yes |

## Timed paths

Run `paths-20261219T203221-23919` compared 22 arrivals between OpenSTA and ngspice at the written corners (limit 10%). The worst is +8.85% (hd tt_025C_1v80 parity4 c->y rise to fall: STA 0.2642 ns, ngspice 0.2427 ns).

## ngspice time

| processes | transients | model load s | analyses s | share in model load |
|---|---|---|---|---|
| 18 | 2346 | 133.1 | 120.6 | 52% |
