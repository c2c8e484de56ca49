import hashlib
import json
import os
import re
import shutil
import subprocess
import sys
import time
import tomllib
import traceback
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass, field
from datetime import datetime, timezone
from pathlib import Path

from . import arcs as arcs_module
from . import characterise as ch
from . import roles
from . import spice
from .configure import read_data as read_configurations
from .corners import corner as get_corner
from .liberty import lef_area, write_liberty
from .logic import recognise
from .netlist import read_cell
from .spice import SpiceError, pdk_root, run_batch
from .sweep import Sweep
from .text import plural

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"
CONFIGURATIONS = {"hd": "hd_cells", "monitor": "monitor_stages"}
TYPICAL = "tt_025C_1v80"


class FlowError(Exception):
    pass


# SCOPES

def read_toml(path):
    path = Path(path)
    try:
        return tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise FlowError(f"{path}: not found") from None
    except tomllib.TOMLDecodeError as error:
        raise FlowError(f"{path}: {error}") from None


def scope_cells(library, scope):
    """Cells, every locked corner, and the corners that have a `lib` in signoff/NAME.SCOPE.toml."""
    name = CONFIGURATIONS[library]
    path = ROOT / "signoff" / f"{name}.{scope}.toml"
    data = read_toml(path)
    limits = read_toml(ROOT / "signoff" / f"{name}.limits.toml")
    cells = data.get("library", {}).get("cells")
    if not cells:
        raise FlowError(f"{path}: [library] cells is empty or missing")
    locked = [entry["name"] for entry in limits.get("corner", [])]
    if not locked:
        raise FlowError(f"signoff/{name}.limits.toml: no [[corner]]")
    written = [entry["name"] for entry in data.get("corner", []) if entry.get("lib")]
    unknown = sorted(set(written) - set(locked))
    if unknown:
        raise FlowError(f"{path}: corner {', '.join(unknown)} is not in signoff/{name}.limits.toml")
    if not written:
        raise FlowError(f"{path}: no [[corner]] has a lib")
    return cells, locked, [corner for corner in locked if corner in written]


def netlist_path(name, library):
    """The transistor netlist that is characterised and that signoff simulates."""
    if library == "hd":
        netlist = BUILD / "extracted" / f"{name}.spice"
        if netlist.is_file():
            return netlist
        kit = pdk_root() / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"
        if re.search(rf"^\.subckt\s+{re.escape(name)}\s", kit.read_text(), re.M | re.I):
            raise FlowError(f"{netlist}: not found; {name} is a kit cell, and its netlist is written by "
                            f"`signoff extract signoff/hd_cells.toml` (make extract)")
        raise FlowError(f"no netlist of a cell named {name}: not in {netlist.parent} and not a subcircuit of {kit}")
    netlist = ROOT / "stages" / f"{name}.spice"
    if not netlist.is_file():
        stages = sorted(path.stem for path in (ROOT / "stages").glob("*.spice"))
        raise FlowError(f"no netlist of a stage named {name}: {netlist} does not exist (stages: "
                        f"{', '.join(stages) or 'none'}); for a netlist of your own use "
                        f"`pimro characterise NETLIST --cell NAME`")
    return netlist


def kit_lef():
    return pdk_root() / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lef" / "sky130_fd_sc_hd.lef"


def cell_roles(subcircuit, library):
    """Port roles: the kit's LEF for hd cells, stages/ports.toml for our stages."""
    if library == "hd":
        return roles.from_lef(subcircuit, kit_lef())
    return roles.from_stage_file(subcircuit)


def cell_spec(name, library):
    netlist = netlist_path(name, library)
    subcircuit = read_cell(netlist, name)
    declared = cell_roles(subcircuit, library)
    # A stage configuration may be ratioed; `pimro configure` settled each one in ngspice at every supply.
    recognition = recognise(subcircuit, roles=declared, static="accept" if library == "monitor" else "fail")
    spec = ch.CellSpec(name, library, str(netlist), tuple(subcircuit.ports),
                       tuple(recognition.inputs), tuple(recognition.outputs), declared.supplies)
    return spec, recognition


def cell_area(spec):
    if spec.library == "hd":
        return lef_area(spec.name, kit_lef())
    # A stage has no layout yet, so its area is the drawn gate area, in um2.
    subcircuit = read_cell(spec.netlist, spec.name)
    return sum(device.w * device.l for device in subcircuit.mosfets)


# BATCHES

@dataclass
class Batch:
    name: str
    cell: ch.CellSpec
    runs: list
    deck: str


@dataclass
class Tally:
    label: str = "pimro"       # progress lines start with this
    processes: int = 0
    reused: int = 0
    transients: int = 0
    seconds_load: float = 0.0
    seconds_total: float = 0.0
    batches: list = field(default_factory=list)
    simulated: list = field(default_factory=list)   # (cell, kind, seconds_load, seconds_total, transients)

    def transient_costs(self, kind="nldm"):
        """Mean seconds of analysis per transient of each cell, over its simulated batches of KIND."""
        sums = {}
        for cell, batch_kind, load, total, transients in self.simulated:
            if batch_kind == kind:
                seconds, count = sums.get(cell, (0.0, 0))
                sums[cell] = (seconds + total - load, count + transients)
        return {cell: round(seconds / count, 4) for cell, (seconds, count) in sums.items() if count}


INCLUDED = re.compile(r"^\.(include|lib)\s+(\S+)", re.M | re.I)


def cache_key(deck):
    """Digest of the deck, of every netlist it includes (and those include) and of the model library's
    size and time.

    A netlist redrawn under the same name must not return the rows of the old one.
    """
    digest = hashlib.sha256(deck.encode())
    pending, seen = [(kind, Path(name)) for kind, name in INCLUDED.findall(deck)], set()
    while pending:
        kind, path = pending.pop(0)
        if kind.lower() == "include":
            if path.resolve() in seen:
                continue
            seen.add(path.resolve())
            text = path.read_bytes()
            digest.update(text)
            pending += [(inner, path.parent / name.strip("'\""))
                        for inner, name in INCLUDED.findall(text.decode(errors="replace"))]
        else:
            status = path.stat()
            digest.update(f"{status.st_size}:{status.st_mtime_ns}".encode())
    return digest.hexdigest()[:24]


def run_one(batch, folder, cache):
    digest = cache_key(batch.deck)
    stored = cache / digest / "rows.json"
    if stored.is_file():
        return batch.name, json.loads(stored.read_text()), None
    try:
        result = run_batch(batch.deck, folder / batch.name, [run.id for run in batch.runs])
    except SpiceError as error:
        return batch.name, None, ch.failing(batch.cell, batch.runs, error)
    rows = {str(row["run"]): row for row in result.rows}
    stored.parent.mkdir(parents=True, exist_ok=True)
    stored.write_text(json.dumps(rows))
    return batch.name, rows, (result.seconds_load, result.seconds_total, result.transients)


def execute(batches, run_folder, jobs, tally):
    """Run or reuse every batch, one thread per batch, and print a line to stderr as each one ends.

    On an interrupt the queued batches are cancelled and the live ones killed, and it returns without waiting
    for them.
    """
    cache = BUILD / "cache"
    results, errors = {}, []
    cells = {batch.name: batch.cell.name for batch in batches}
    pool = ThreadPoolExecutor(max_workers=jobs)
    try:
        futures = [pool.submit(run_one, batch, run_folder / "batches", cache) for batch in batches]
        for done, future in enumerate(as_completed(futures), 1):
            name, rows, info = future.result()
            if rows is None:
                errors.append(f"batch {name}: {info}")
                state = "failed"
            else:
                results[name] = rows
                if info is None:
                    tally.reused += 1
                    state = "reused"
                else:
                    tally.processes += 1
                    tally.seconds_load += info[0]
                    tally.seconds_total += info[1]
                    tally.transients += info[2]
                    tally.simulated.append((cells[name], name.split("_")[0], *info))
                    state = "done"
                tally.batches.append(name)
            print(f"{tally.label}: batch {name} {state}, {done} of {len(batches)}, "
                  f"{plural(tally.transients, 'transient')} so far", file=sys.stderr, flush=True)
    except BaseException as error:
        interrupted = isinstance(error, KeyboardInterrupt)
        if interrupted:
            spice.interrupt()
        pool.shutdown(wait=not interrupted, cancel_futures=True)
        raise
    pool.shutdown()
    if errors:
        raise FlowError("\n".join(errors))
    return results


# STEPS

def prepare(spec, recognition):
    states = arcs_module.enumerate_arcs(recognition)
    (BUILD / "arcs").mkdir(parents=True, exist_ok=True)
    arcs_module.write_arcs_json(BUILD / "arcs" / f"{spec.name}.json", recognition, states)
    return states


def split(runs):
    """Runs of one kind grouped by output pin and bench, each group one deck."""
    groups = {}
    for run in runs:
        groups.setdefault((run.pin, run.bench), []).append(run)
    return groups


def confirm(cells, run_folder, jobs, tally):
    """One transient per arc, state and edge at the typical corner; any failure stops the cell."""
    corner = get_corner(TYPICAL)
    batches = []
    for spec, states in cells:
        runs = ch.confirm_runs(spec, states)
        if not runs:
            raise FlowError(f"cell {spec.name}: no arc to confirm")
        for (pin, bench), mine in split(runs).items():
            batches.append(Batch(f"confirm_{spec.name}_{pin}_{bench}", spec, mine,
                                 ch.deck(spec, corner, "confirm", mine, pin)))
    results = execute(batches, run_folder, jobs, tally)
    confirmed = {}
    for spec, states in cells:
        rows = {}
        for batch in batches:
            if batch.cell == spec:
                rows |= results[batch.name]
                ch.check_levels(spec, batch.runs, results[batch.name], corner.vdd)
        delays = {}
        for index, state in enumerate(states):
            for related_edge, _ in state.edges:
                delays[(index, related_edge)] = max(rows[f"c{index}{related_edge[0]}"]["delay"], 1e-12)
        confirmed[spec.name] = delays
    return confirmed


# MONITOR GRIDS

def settle_timings(specs, corners):
    """Settle timing of every monitor configuration of SPECS at each of its corners, by (cell, corner)."""
    if not specs:
        return {}
    candidates = read_configurations()
    return {(spec.name, corner_name): ch.settle_timing(spec.name, corner_name, candidates)
            for spec in specs for corner_name in corners[spec.library]}


def monitor_grids(cells, corners, run_folder, jobs, tally):
    """Grid and expected timing of every monitor configuration at each of its corners, by (cell, corner).

    They come from its settle transient and from three kinds of runs of its own: pin capacitance first, which
    sets the loads, then the confirming runs and the transition at eight loads, which sets the largest slew.
    The pin-capacitance plan and results are returned too, because the tables reuse them.
    """
    for spec, states in cells:
        if not any(state.edges for state in states):
            raise FlowError(f"cell {spec.name}: no arc to confirm")
    timings = settle_timings([spec for spec, _ in cells], corners)
    points = [(spec, states, corner_name) for spec, states in cells for corner_name in corners[spec.library]]

    # Pin capacitance, at no load, since the charge drawn depends on where the output settles and not on its way
    batches, plan = [], []
    for spec, states, corner_name in points:
        expected = ch.settle_expected(states, timings[(spec.name, corner_name)])
        for (pin, bench), runs in split(ch.pincap_runs(spec, states, None, expected, load=0.0)).items():
            name = f"pincap_{spec.name}_{corner_name}_{pin}_{bench}"
            batches.append(Batch(name, spec, runs, ch.deck(spec, get_corner(corner_name), "pincap", runs, pin)))
            plan.append((spec.name, corner_name, "pincap", None, name, runs))
    measured = execute(batches, run_folder, jobs, tally)
    capacitance = {}
    for spec, states, corner_name in points:
        runs, rows = [], {}
        for cell, corner_, _, _, name, mine in plan:
            if (cell, corner_) == (spec.name, corner_name):
                runs += mine
                rows |= measured[name]
        values = ch.pin_capacitance(spec, runs, rows, get_corner(corner_name).vdd)
        capacitance[(spec.name, corner_name)] = max(max(edges.values()) for edges in values.values())

    # Confirming runs and the transition at eight loads
    timed, batches, owners = {}, [], {}
    for spec, states, corner_name in points:
        key = (spec.name, corner_name)
        timed[key] = ch.settle_expected(states, timings[key], capacitance[key])
        confirming = ch.confirm_runs(spec, states, timed[key])
        spanning = ch.eight_load_runs(spec, states, timed[key], capacitance[key])
        for kind, prefix, runs in (("confirm", "confirm", confirming), ("nldm", "span", spanning)):
            for (pin, bench), mine in split(runs).items():
                name = f"{prefix}_{spec.name}_{corner_name}_{pin}_{bench}"
                batches.append(Batch(name, spec, mine, ch.deck(spec, get_corner(corner_name), kind, mine, pin)))
                owners[name] = key
    results = execute(batches, run_folder, jobs, tally)
    grids = {}
    for spec, states, corner_name in points:
        key = (spec.name, corner_name)
        eight = []
        for batch in batches:
            if owners[batch.name] == key:
                ch.check_levels(spec, batch.runs, results[batch.name], get_corner(corner_name).vdd)
                if batch.name.startswith("span_"):
                    eight += [results[batch.name][run.id]["transition"] for run in batch.runs]
        timing = timings[key]
        grids[key] = ch.stage_grid((timing.rise_edge, timing.fall_edge), eight, capacitance[key])
    return grids, timed, (plan, measured)


def characterise(cells, corners, confirmed, grids, run_folder, jobs, tally, taken=((), {})):
    """Tables of every cell at each of its corners; CONFIRMED and GRIDS are by (cell, corner), and TAKEN holds
    the plan and results of pin-capacitance runs already made."""
    batches, plan = [], list(taken[0])
    done = {(cell, corner_name) for cell, corner_name, *_ in plan}

    def add(name, spec, corner_name, kind, index, runs, pin):
        batches.append(Batch(name, spec, runs, ch.deck(spec, get_corner(corner_name), kind, runs, pin)))
        plan.append((spec.name, corner_name, kind, index, name, runs))

    for spec, states, recognition in cells:
        for corner_name in corners[spec.library]:
            grid, timed = grids[(spec.name, corner_name)], confirmed[(spec.name, corner_name)]
            for index, state in enumerate(states):
                add(f"nldm_{spec.name}_{corner_name}_{index}", spec, corner_name, "nldm", index,
                    ch.nldm_runs(spec, state, index, grid, timed), state.pin)
            if (spec.name, corner_name) not in done:
                for (pin, bench), runs in split(ch.pincap_runs(spec, states, grid, timed)).items():
                    add(f"pincap_{spec.name}_{corner_name}_{pin}_{bench}", spec, corner_name, "pincap", None,
                        runs, pin)
            for (pin, _), runs in split(ch.outcap_runs(spec, recognition)).items():
                add(f"outcap_{spec.name}_{corner_name}_{pin}", spec, corner_name, "outcap", None, runs, pin)
            add(f"leakage_{spec.name}_{corner_name}", spec, corner_name, "leakage", None, ch.leakage_runs(spec),
                spec.outputs[0])
    results = execute(batches, run_folder, jobs, tally) | taken[1]
    return plan, results


def assemble(spec, states, corner_name, grid, plan, results, run_id):
    corner = get_corner(corner_name)
    entries, off_rail = [], {}
    collected = {"pincap": ([], {}), "outcap": ([], {}), "leakage": ([], {})}
    for cell, corner_, kind, index, name, runs in plan:
        if cell != spec.name or corner_ != corner_name:
            continue
        rows = results[name]
        if kind in collected:
            collected[kind][0].extend(runs)
            collected[kind][1].update(rows)
            continue
        state = states[index]
        ch.check_levels(spec, runs, rows, corner.vdd)
        for bench, share in ch.fixture_offsets(runs, rows, corner.vdd).items():
            off_rail[bench] = max(off_rail.get(bench, 0.0), share)
        edges = {}
        for related_edge, table_edge in state.edges:
            mine = [run for run in runs if run.related_edge == related_edge]
            edges[table_edge] = {
                "related_edge": related_edge,
                "delay": ch.table(mine, rows, grid, "delay").tolist(),
                "transition": None if state.timing_type == "three_state_disable"
                else ch.table(mine, rows, grid, "transition").tolist(),
            }
        entries.append({
            "related_pin": state.related_pin, "pin": state.pin, "timing_type": state.timing_type,
            "timing_sense": state.timing_sense, "when": state.when, "side": dict(state.side),
            "tables": edges,
        })
    capacitance = ch.pin_capacitance(spec, *collected["pincap"], corner.vdd)
    if spec.library == "monitor":
        ch.check_fanout(spec.name, grid, capacitance)
    leakage = ch.leakage_power(spec, *collected["leakage"], corner.vdd)
    return {
        "cell": spec.name, "corner": corner_name, "run": run_id, "grid": grid.to_json(),
        "states": entries, "pin_capacitance": capacitance,
        "output_capacitance": ch.output_capacitance(spec, *collected["outcap"], corner.vdd),
        "leakage": leakage,
        "fixture_off_rail": off_rail,
    }


# RUN RECORDS

def commit_id():
    try:
        return subprocess.run(["git", "rev-parse", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                              check=True).stdout.strip()
    except (subprocess.CalledProcessError, FileNotFoundError):
        return "unknown"


RUNS = []       # (run id, folder) of every run this process has started


def new_run(command):
    stamp = datetime.now(timezone.utc).strftime("%Y%m%dT%H%M%S")
    run_id = base = f"{command.split()[0]}-{stamp}-{os.getpid()}"
    (BUILD / "runs").mkdir(parents=True, exist_ok=True)

    # Two runs of one process within a second would otherwise share a folder and one record.
    for count in range(2, 1000):
        folder = BUILD / "runs" / run_id
        try:
            folder.mkdir()
            break
        except FileExistsError:
            run_id = f"{base}-{count}"
    else:
        raise FlowError(f"{BUILD / 'runs'}: no free folder for run {base}")
    RUNS.append((run_id, folder))
    return run_id, folder


def write_record(folder, **fields):
    record = {"commit": commit_id(), "status": "passed", **fields}
    (folder / "record.json").write_text(json.dumps(record, indent=1, sort_keys=True) + "\n")
    return record


def record_failure(folder, run_id, command, error, **fields):
    """The run record of a failed or interrupted run: the error's text and where it was raised."""
    where = traceback.extract_tb(error.__traceback__)
    raised_at = f"{where[-1].filename}:{where[-1].lineno}" if where else ""
    if isinstance(error, KeyboardInterrupt):
        return record_interrupt(folder, run_id, command, raised_at=raised_at, **fields)
    return write_record(folder, command=command, run=run_id, status="failed", **fields,
                        error=f"{type(error).__name__}: {error}", raised_at=raised_at)


def record_interrupt(folder, run_id, command, **fields):
    return write_record(folder, command=command, run=run_id, status="interrupted", **fields,
                        error="interrupted", ngspice_ended=sorted(spice.ENDED))


def close_interrupted(first, command):
    """Records of the runs from RUNS[FIRST:], writing an interrupted one for each run that has none yet."""
    records = []
    for run_id, folder in RUNS[first:]:
        if not (folder / "record.json").is_file():
            record_interrupt(folder, run_id, command)
        records.append(folder / "record.json")
    return records


# OUTPUT FOLDERS

def writable(folder):
    return os.access(folder, os.W_OK | os.X_OK)


def check_out(out, inside=()):
    """Fail, before any simulation, when OUT cannot take the files that publish will move there.

    OUT must be a writable folder or not exist yet, each existing OUT/NAME of INSIDE a writable folder, and
    the nearest existing folder above OUT writable too, because the files are staged beside OUT.
    """
    out = Path(out)
    try:
        if out.exists() and not out.is_dir():
            raise FlowError(f"{out}: exists and is not a folder")
        above = out.absolute().parent
        while not above.exists():
            above = above.parent
        if not above.is_dir():
            raise FlowError(f"{above}: not a folder, so {out} cannot be made")
        if not writable(above):
            raise FlowError(f"{above}: folder is not writable (the files for {out} are staged there)")
        if out.is_dir() and not writable(out):
            raise FlowError(f"{out}: folder is not writable")
        for name in inside:
            folder = out / name
            if folder.exists() and not folder.is_dir():
                raise FlowError(f"{folder}: exists and is not a folder")
            if folder.is_dir() and not writable(folder):
                raise FlowError(f"{folder}: folder is not writable")
    except OSError as error:
        raise FlowError(f"{out}: cannot be checked ({error.strerror or error})") from None


def publish(out, files):
    """Move FILES (name inside OUT to a finished source file) into OUT once every one of them is ready.

    The files are copied into a folder beside OUT and then renamed into place, so a failure before this
    point leaves OUT as it was and a failure inside it leaves no half-written file.
    """
    out = Path(out)
    staging = out.parent / f".{out.name}.partial-{os.getpid()}"
    shutil.rmtree(staging, ignore_errors=True)
    try:
        for name, source in files.items():
            (staging / name).parent.mkdir(parents=True, exist_ok=True)
            shutil.copyfile(source, staging / name)
        placed = []
        for name in files:
            (out / name).parent.mkdir(parents=True, exist_ok=True)
            os.replace(staging / name, out / name)
            placed.append(str(out / name))
    finally:
        shutil.rmtree(staging, ignore_errors=True)
    return placed


# LIBRARY

def build_library(scope, out, jobs, libraries=("hd", "monitor"), command=None):
    command = command or "pimro " + " ".join(sys.argv[1:])
    run_id, folder = new_run("library")
    try:
        return _build_library(scope, out, jobs, libraries, command, run_id, folder)
    except BaseException as error:
        record_failure(folder, run_id, command, error, scope=scope, out=str(out))
        raise


def _build_library(scope, out, jobs, libraries, command, run_id, folder):
    started = time.monotonic()
    check_out(out, libraries)
    check_out(BUILD / "liberty", libraries)
    cells, corners, written_corners = [], {}, {}
    for library in libraries:
        names, corner_names, written_corners[library] = scope_cells(library, scope)
        corners[library] = corner_names
        for name in names:
            spec, recognition = cell_spec(name, library)
            states = prepare(spec, recognition)
            cells.append((spec, states, recognition))

    tally = Tally("pimro library")
    grids, timed, taken = {}, {}, ((), {})
    kit = [(spec, states) for spec, states, _ in cells if spec.library != "monitor"]
    if kit:
        confirmed = confirm(kit, folder, jobs, tally)
        for spec, _ in kit:
            for corner_name in corners[spec.library]:
                grids[(spec.name, corner_name)] = ch.HD_GRID
                timed[(spec.name, corner_name)] = confirmed[spec.name]
    monitors = [(spec, states) for spec, states, _ in cells if spec.library == "monitor"]
    if monitors:
        monitor_grid, monitor_timed, taken = monitor_grids(monitors, corners, folder, jobs, tally)
        grids |= monitor_grid
        timed |= monitor_timed
    plan, results = characterise(cells, corners, timed, grids, folder, jobs, tally, taken)

    # Every locked corner is measured into build/liberty; only the scope's corners are written to OUT.
    measured, written = {}, {}
    for spec, states, recognition in cells:
        groups = arcs_module.group_states(states)
        area = cell_area(spec)
        for corner_name in corners[spec.library]:
            tables = assemble(spec, states, corner_name, grids[(spec.name, corner_name)], plan, results, run_id)
            ch.write_json(BUILD / "tables" / f"{spec.name}__{corner_name}.json", tables)
            name = f"{spec.library}/{spec.name}__{corner_name}.lib"
            path = write_liberty(folder / "liberty" / name, spec.name, get_corner(corner_name), recognition,
                                 groups, tables, area, "pimro library")
            measured[name] = path
            if corner_name in written_corners[spec.library]:
                written[name] = path
    measured_paths = publish(BUILD / "liberty", measured)
    written_paths = publish(out, written) if Path(out).resolve() != (BUILD / "liberty").resolve() \
        else [str(BUILD / "liberty" / name) for name in written]

    record = write_record(
        folder, command=command, run=run_id, scope=scope, seeds=[],
        corners={library: corners[library] for library in corners},
        cells=[spec.name for spec, _, _ in cells],
        counts={"cells": len(cells), "states": sum(len(states) for _, states, _ in cells),
                "libraries": len(written)},
        ngspice_processes=tally.processes, batches_reused=tally.reused, transients=tally.transients,
        seconds_model_load=round(tally.seconds_load, 2), seconds_ngspice=round(tally.seconds_total, 2),
        seconds_analyses=round(tally.seconds_total - tally.seconds_load, 2),
        seconds_wall=round(time.monotonic() - started, 2), jobs=jobs, written=written_paths,
        measured=[str(Path(path).relative_to(ROOT)) for path in measured_paths],
        seconds_per_nldm_transient=tally.transient_costs(),
        written_corners=written_corners,
    )
    return record


# ONE NETLIST OF THE USER'S OWN

def locked_corners():
    """Corners of the locked limits files, in their order."""
    names = []
    for name in CONFIGURATIONS.values():
        limits = read_toml(ROOT / "signoff" / f"{name}.limits.toml")
        names += [entry["name"] for entry in limits.get("corner", [])]
    return list(dict.fromkeys(names))


def characterise_netlist(netlist, cell_name, corner_name, out, jobs, declared, grid, command, ratioed=False):
    """Confirm and characterise one cell of a netlist at one corner and write its Liberty, arcs and tables
    into OUT."""
    run_id, folder = new_run("characterise")
    try:
        return _characterise_netlist(netlist, cell_name, corner_name, out, jobs, declared, grid, command,
                                     run_id, folder, ratioed)
    except BaseException as error:
        record_failure(folder, run_id, command, error, netlist=str(netlist), cell=cell_name, corner=corner_name,
                       out=str(out))
        raise


def _characterise_netlist(netlist, cell_name, corner_name, out, jobs, declared, grid, command, run_id, folder,
                          ratioed):
    started = time.monotonic()
    check_out(out)
    locked = locked_corners()
    if corner_name not in locked:
        raise FlowError(f"corner {corner_name} is in no locked limits file (corners: {', '.join(locked)})")
    subcircuit = read_cell(netlist, cell_name)
    declared = declared(subcircuit)
    if declared.bias:
        raise FlowError(f"{subcircuit.file}:{subcircuit.line}: {subcircuit.name} has bias pins "
                        f"({', '.join(declared.bias)}); a cell is characterised with every bias pin tied in a "
                        f"wrapper subcircuit, so write one that ties them and characterise that")
    # Fights and static paths are settled at the corner of the run, where a ratioed output rests.
    recognition = recognise(subcircuit, roles=declared, sweep=Sweep(folder / "sweep", corner_name),
                            static="settle" if ratioed else "fail")
    rests = tuple((vector, pin, volts) for vector, path in recognition.static.items() for pin, volts in path.volts)
    spec = ch.CellSpec(subcircuit.name, "user", str(Path(netlist).resolve()), tuple(subcircuit.ports),
                       tuple(recognition.inputs), tuple(recognition.outputs), declared.supplies, rests)
    states = arcs_module.enumerate_arcs(recognition)
    if not states:
        raise FlowError(f"{subcircuit.file}:{subcircuit.line}: cell {subcircuit.name} has no arc (no output "
                        f"follows an input), so there is nothing to characterise")

    tally = Tally("pimro characterise")
    confirmed = confirm([(spec, states)], folder, jobs, tally)
    key = (spec.name, corner_name)
    plan, results = characterise([(spec, states, recognition)], {"user": [corner_name]},
                                 {key: confirmed[spec.name]}, {key: grid}, folder, jobs, tally)
    tables = assemble(spec, states, corner_name, grid, plan, results, run_id)

    stem = f"{spec.name}__{corner_name}"
    files = {
        f"{stem}.lib": write_liberty(folder / "out" / f"{stem}.lib", spec.name, get_corner(corner_name),
                                     recognition, arcs_module.group_states(states), tables, cell_area(spec),
                                     "pimro characterise"),
        f"{spec.name}.arcs.json": folder / "out" / f"{spec.name}.arcs.json",
        f"{stem}.tables.json": folder / "out" / f"{stem}.tables.json",
    }
    arcs_module.write_arcs_json(files[f"{spec.name}.arcs.json"], recognition, states)
    ch.write_json(files[f"{stem}.tables.json"], tables)
    placed = publish(out, files)
    return write_record(
        folder, command=command, run=run_id, seeds=[], netlist=str(netlist), cell=spec.name, corner=corner_name,
        grid=grid.to_json(), roles={"supplies": dict(declared.supplies), "signals": list(declared.signals),
                                    "declared_in": declared.source},
        ratioed=ratioed, static_vectors=len(recognition.static),
        counts={"states": len(states)}, ngspice_processes=tally.processes, batches_reused=tally.reused,
        transients=tally.transients, seconds_model_load=round(tally.seconds_load, 2),
        seconds_ngspice=round(tally.seconds_total, 2), seconds_wall=round(time.monotonic() - started, 2),
        jobs=jobs, written=placed)
