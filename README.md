# PIMRO

PIMRO (parameter inference from monitor ring oscillators) reads the transistor netlist of a standard cell or a monitor stage, recognises its function and timing arcs (three-state arcs included), confirms every arc in ngspice, characterises it and writes Liberty that OpenSTA and Yosys read: NLDM delay and transition tables, pin capacitance, three-state output capacitance and leakage per input vector. Later steps (internal power, LVF, sensitivities, monitor selection and die estimates) are listed in `signoff/pending` until they are built.

Every number comes from our own ngspice runs on sky130A, with the models of `libs.tech/combined/sky130.lib.spice`.

## Set-up and use

On a fresh machine, from the clone:

```
make sample       # set-up, then the CI sample: characterise, write Liberty, time paths, sign off
bash .ci/run      # set-up, then every test and check that CI runs
```

Both create `.venv` with the Python dependencies (numpy, scipy, networkx, sympy, liberty-parser, joblib, pytest). ngspice 45, OpenSTA (`sta`), Yosys and sky130A under `$PDK_ROOT` are taken as installed on the machine. `make library` builds every cell at every corner, rewrites the committed Liberty under `liberty/` and writes `reports/library.md`.

`pimro compare` compares the structure of every hd cell (pins, functions, `three_state`, timing groups and the `when` conditions of power) with the shipped sky130_fd_sc_hd Liberty of each corner. CI runs it on the committed scope, and it fails on any difference that is not a `pimro:shipped:CELL:ITEM` row of `signoff/pending`.

## Sign-off

The project needs the `signoff` command of this machine. It judges the libraries through `signoff/hd_cells.toml` and `signoff/monitor_stages.toml`, each of which includes a locked limits file and a scope file chosen by `-D scope=ci|committed|full`. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`, which CI prints and which also lists every part of the specification not built yet.

## Layout

| folder | contents |
|---|---|
| `pimro/` | the Python package and the `pimro` command |
| `decks/` | ngspice deck templates |
| `stages/` | our monitor stage netlists |
| `sta/`, `synth/` | OpenSTA Tcl and Yosys scripts for the timed paths |
| `signoff/` | signoff configurations, locked limits, `pending` |
| `liberty/` | committed Liberty, one file per cell and corner, written by `make library` |
| `reports/` | short reports written by `pimro`, each naming its run |
| `doc/` | method notes and `design_review.rst` |
| `tests/` | pytest, with `cases/` (our inputs) and `faults/` (planted faults) |

Run records go to `build/runs/RUN/record.json`.
