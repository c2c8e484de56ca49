# PIMRO

PIMRO (parameter inference from monitor ring oscillators) reads the transistor netlist of a standard cell or a monitor stage, recognises its function and timing arcs (three-state arcs included), confirms every arc in ngspice, characterises it and writes Liberty that OpenSTA and Yosys read: NLDM delay and transition tables, pin capacitance, three-state output capacitance and leakage per input vector. Later steps (internal power, LVF, sensitivities, monitor selection and die estimates) are listed in `signoff/pending` until they are built.

Every number comes from our own ngspice runs on sky130A, with the models of `libs.tech/combined/sky130.lib.spice`.

## Set-up and use

On a fresh machine, from the clone:

```
make sample       # set-up, then the CI sample: characterise, write Liberty, time paths, sign off
bash .ci/run      # set-up, then every test and check that CI runs
```

Both create `.venv` with the Python dependencies (numpy, networkx, sympy, liberty-parser, pytest). ngspice 45, OpenSTA (`sta`), Yosys and sky130A under `$PDK_ROOT` are taken as installed on the machine. `make library` builds every cell at every corner, rewrites the committed Liberty under `liberty/` and writes `reports/library.md`.

`pimro compare` compares the structure of every hd cell (pins, functions, `three_state`, timing groups and the `when` conditions of power) with the shipped sky130_fd_sc_hd Liberty of each corner. CI runs it on the committed scope, and it fails on any difference that is not a `pimro:shipped:CELL:ITEM` row of `signoff/pending`.

`pimro configure` judges every bias assignment of the monitor stages with the switch model, settles each proposal in ngspice at 1.80, 1.50 and 1.20 V in transient windows that grow by decades from 200 ns to 2 ms, and settles each pair that works again at the 16 extremes of its training range. Every (assignment, supply) pair that passes is a candidate monitor, written with the window it crossed in and its delays and output edges to `stages/configurations.toml`, and every dropped pair goes with its reason to `reports/configurations.md`. An assignment that is a candidate at all three supplies goes into the Liberty library. `pimro configure --check` writes nothing outside its run folder and fails when the candidates differ from the committed file, as CI does. The stages, their sizes and their configurations are described in `doc/stages.rst`.

`pimro wrappers` writes a wrapper netlist for every library assignment into `stages/wrappers/`. Each ties the bias pins at Vdd or Vss to a rail and brings those at Vbn or Vbp out as the ports VBN and VBP, which signoff and our benches drive by one bias generator each, placed by the `fixture` of the cell's entry in the scope file. The command also writes the full monitor scope and the generator entries of `signoff/monitor_stages.toml`. `pimro wrappers --check` fails when the committed files differ from what it would write, and `make check` runs it.

`pimro rings` runs the ring oscillators of `stages/rings.toml` in ngspice, one process per ring (and once more over 14 of its own periods where the window estimated from its settle delays held fewer than seven), and predicts each period from the stage's Liberty in `build/liberty/monitor` (`--liberty` gives other folders in its place, and `--netlists` folders that are searched for `CELL.spice` before `stages/wrappers` and `stages`). It writes `reports/rings.md` (or `--out`) and a run record, and fails when a prediction is more than 10% off the measured period or a ring cannot be measured or predicted. Configurations that missed the gate are listed in the same file under `[[left_out]]` with the figures of the run that measured them, and `pimro library` writes no Liberty of them. `make rings`, which CI runs, writes the report to `build/rings.md`. The method and the results are in `doc/stages.rst` (Rings).

`pimro point CELL --liberty DIR --corner CORNER` runs a cell's one arc in a deck of its own at the input's declared `max_transition` (or `--slew`), driven by the Liberty's `normalized_driver_waveform` where it declares one and by a straight ramp elsewhere, each output loaded by its input's capacitance of that edge, and prints the table's value, ngspice's and their distance as a share of 5% or 2 ps for each of the four tables. Signoff runs it on `pimro_inv` at every supply as the bench `max_transition` of the ci and committed monitor scopes. Each monitor Liberty declares the last index of its own slew tables as `max_transition` (`doc/method.rst`, Monitor grids and time steps).

## A netlist of your own

`pimro read` shows what PIMRO makes of a cell, and `pimro characterise` writes its Liberty at one corner. Both work on the two-input NAND of `tests/cases/nand2_cell.spice`:

```
.venv/bin/pimro read tests/cases/nand2_cell.spice                 # the subcircuits of the file
.venv/bin/pimro read tests/cases/nand2_cell.spice --cell nand2    # components, functions and arcs
.venv/bin/pimro characterise tests/cases/nand2_cell.spice --cell nand2 --corner tt_025C_1v80 --out build/nand2
```

`read` prints the port roles, the channel-connected components, the function and `three_state` condition of each output, and every arc with its related pin, timing type, sense and `when`. With `--bias PIN`, every assignment of the bias pins to VPWR and VGND is shown, proposed or dropped with its reason. It runs no simulation unless a fight or a loop of the switch model has to be settled in ngspice, or a static path has to be measured (Method notes, Pass logic and fights).

An input vector whose settled state leaves a conducting path from a power supply to a ground supply fails recognition. The error names the vector, the devices of the path and the current that ngspice draws from the supply there. Ratioed logic (a pseudo-NMOS inverter, a pull-up that a stronger pull-down overrides) is accepted with `--ratioed` on `read` and `characterise`. Each such vector is then settled in ngspice (at tt for `read`, at the corner for `characterise`), every output must rest within 10% of the supply from a rail, and `read` prints the resting level and the static current of each vector. The bias generators of `stages/` draw static current by design and are not recognised as logic.

`characterise` confirms every arc in ngspice, characterises the cell on the hd grid (or the one given by `--slews` and `--loads`) at a corner of the locked limits files, and writes into `--out`:

| file | contents |
|---|---|
| `CELL__CORNER.lib` | Liberty: NLDM tables, pin capacitance, leakage per input vector |
| `CELL.arcs.json` | truth tables and every sensitising state with its `when` |
| `CELL__CORNER.tables.json` | every measured table, per state |

The files are written beside `--out` and moved in only when all of them are ready, so a failed run leaves `--out` as it was. The run record (`build/runs/characterise-.../record.json`) is written for every run, failed ones included, with the error. Each finished ngspice batch prints one progress line to standard error. `--out` is checked before the first simulation, and a path that names a file, or a folder that cannot be written (`--out` itself or the nearest existing folder above it, where the files are staged), stops the run with one line naming it. An interrupt (Ctrl-C or SIGINT) starts no further batch and kills the running ngspice processes by their process ids, then the run record is written with `status: interrupted`, one line naming it is printed and the command exits with status 130, leaving `--out` as it was.

An input netlist must follow these rules:
- Devices are X instances of the kit's MOSFET subcircuits (`sky130_fd_pr__nfet_01v8`, `sky130_fd_pr__pfet_01v8_hvt` and the others that the kit's model files define), not M cards.
- Sizes are written as the kit writes them: `w=0.65 l=0.15` in micrometres, or `w=650000u l=150000u` under the kit's scale. A size outside 0.1 um to 100 um is an error.
- The netlist may use `.subckt`, `.ends`, `.include`, `.param`, R and C lines and `+` continuations.
- A port is listed once on its `.subckt` line. Case does not tell ports apart, as in ngspice, so `A a` is the same port twice and an error. Case does not tell nodes apart either, so `y` on a device line is the port `Y`.
- A size, an R or C value or a `.param` value is a number with an optional scale factor, a `.param` name, or arithmetic in `{...}` or `'...'`. The arithmetic takes numbers with scale factors, `.param` names, `+ - * /` and parentheses. A minus sign may begin an expression or a parenthesis, and after an operator it may only stand before a number (`2*-3`, not `2*-wn`, which ngspice refuses). Function calls, `**` and `^`, unknown names, division by zero and every other expression are errors at their line. A `.param` name may be used before the line that defines it, and a name defined twice in one scope is an error. A `.param` may not take the name of an ngspice function (`ln`, `exp`, `min` and the others that ngspice's expressions know) or variable (`temper`, `hertz`, `time`), because ngspice reads its own in its place. ngspice reads `mil` as 25.4e-6 in a bare R or C value and as milli everywhere else, and so does PIMRO.
- Comments are read as ngspice 45 reads them under the kit's spinit. A line that begins with `*` is a comment. A line ends at `;` or `//`, even inside a word (`a;b` is `a`), and at `$` after a space, tab or comma. A `$` inside a word is part of it (`n$1` is a node), and `--` starts no comment. A line must not begin with `$`, because ngspice warns about it.
- Supply pins are VPWR, VGND, VPB and VNB by default. Other names are declared with `--supply`, for example `--supply VDD VSS`, and a type (`power`, `ground`, `nwell`, `pwell`) is given as `VDD=power` where the devices cannot tell it. A signal pin that reaches a source or drain and no gate (the input of a pass device) is declared with `--signal`.

Every error prints one line, `pimro COMMAND: FILE:LINE: message`, or `pimro COMMAND: FILE: message` where there is no line, and exits with status 1. A netlist error gives FILE as an absolute path, and an error about a whole cell names the cell in place of file and line. `--debug` adds the traceback. `pimro --help` lists every command.

## Sign-off

The project needs the `signoff` command of this machine. It judges the libraries through `signoff/hd_cells.toml` and `signoff/monitor_stages.toml`, each of which includes a locked limits file and a scope file chosen by `-D scope=ci|committed|full`. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`, which CI prints and which also lists every part of the specification not built yet.

## Layout

| folder | contents |
|---|---|
| `pimro/` | the Python package and the `pimro` command |
| `decks/` | ngspice deck templates |
| `stages/` | our monitor stage and bias generator netlists, `ports.toml`, which declares the role of each of their ports, and `wrappers/`, the cell netlist of each library assignment |
| `sta/`, `synth/` | OpenSTA Tcl and Yosys scripts for the timed paths |
| `signoff/` | signoff configurations, locked limits, `pending` |
| `liberty/` | committed Liberty, one file per cell and corner, written by `make library` |
| `reports/` | short reports written by `pimro` or a study in `tools/`, each naming its run |
| `tools/` | studies behind a setting, such as `deck_options.py` for the simulator options and `monitor_grid.py` for the grids and time steps of the monitor configurations |
| `doc/` | method notes, `stages.rst` (monitor stages and bias generators) and `design_review.rst` |
| `tests/` | pytest, with `cases/` (our inputs) and `faults/` (planted faults) |

Run records go to `build/runs/RUN/record.json`.
