import hashlib
import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
import tomllib
import traceback
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass, field, replace
from datetime import datetime, timezone
from pathlib import Path

from . import arcs as arcs_module
from . import characterise as ch
from . import roles
from . import spice
from . import wrappers
from .configure import read_data as read_configurations
from .corners import corner as get_corner
from .bias import GENERATORS
from .liberty import lef_area, write_generator, write_liberty
from .logic import recognise
from .netlist import read_cell
from .spice import SpiceError, pdk_root, run_batch
from .sweep import Sweep
from .text import plural

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"
CONFIGURATIONS = {"hd": "hd_cells", "monitor": "monitor_stages"}
TYPICAL = "tt_025C_1v80"
# Stages whose configurations, with every bias pin at a rail, are characterised with the stage edge
EDGE_STAGES = ("pimro_inv", "pimro_cmos_load_inv", "pimro_starved_inv")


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
    netlist = wrappers.netlist_path(name)
    if not netlist.is_file():
        raise FlowError(f"no netlist of a monitor cell named {name}: {netlist} does not exist; `pimro wrappers` "
                        f"writes one for every library assignment of stages/configurations.toml, and for a "
                        f"netlist of your own use `pimro characterise NETLIST --cell NAME`")
    return netlist


def kit_lef():
    return pdk_root() / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lef" / "sky130_fd_sc_hd.lef"


def cell_roles(subcircuit, library):
    """Port roles: the kit's LEF for hd cells, stages/ports.toml for our stages and their wrappers."""
    if library == "hd":
        return roles.from_lef(subcircuit, kit_lef())
    return wrappers.roles(subcircuit)


def scope_file(library, scope):
    return ROOT / "signoff" / f"{CONFIGURATIONS[library]}.{scope}.toml"


def cell_spec(name, library, scope="ci"):
    """The cell as our benches place it. A monitor cell takes the fixture of its [[cell]] entry in the scope
    file, which drives VBN and VBP by their generators as signoff does."""
    netlist = netlist_path(name, library)
    subcircuit = read_cell(netlist, name)
    declared = cell_roles(subcircuit, library)
    if library == "hd":
        recognition = recognise(subcircuit, roles=declared, static="fail")
        return ch.CellSpec(name, library, str(netlist), tuple(subcircuit.ports), tuple(recognition.inputs),
                           tuple(recognition.outputs), declared.supplies,
                           three_state=three_state_outputs(recognition)), recognition

    # A stage configuration may be ratioed; `pimro configure` settled each one in ngspice at every supply.
    # VBN and VBP take the levels that configure measured at the typical corner, where the switch model
    # decides every library assignment, so no sweep with an undriven bias port is run.
    levels = wrappers.levels(declared)
    point = wrappers.bias_points()[TYPICAL] if levels else None
    recognition = recognise(subcircuit, levels, declared, sweep=False if levels else None, point=point,
                            static="accept")
    undecided = [vector for table in recognition.truth.values() for vector, level in table.items() if level == "X"]
    if undecided:
        raise FlowError(f"{netlist}: the switch model leaves {name} undecided at {len(undecided)} input vectors "
                        f"with VBN and VBP at their levels of {TYPICAL}")
    partial = ch.CellSpec(name, library, str(netlist), tuple(subcircuit.ports), tuple(recognition.inputs),
                          tuple(recognition.outputs), declared.supplies, three_state=three_state_outputs(recognition))
    nets = {name: dict(zip(partial.ports, partial.bench_ports()))}
    try:
        found = wrappers.check_scope(scope_file(library, scope), {name: list(subcircuit.ports)}, nets)[name]
    except wrappers.WrapperError as error:
        raise FlowError(str(error)) from None
    # A plain stage is driven by the edge of its own kind in a ring, and its input takes the charge to the delay
    # threshold. A channel input or a bias generator gives other edges, so those cells keep a straight ramp, and
    # so does the custom stage, whose threshold charge lies outside signoff's capacitance check.
    try:
        stage = wrappers.parse(name).stage
    except wrappers.WrapperError as error:
        raise FlowError(str(error)) from None
    plain = stage in EDGE_STAGES and not found.lines and not declared.signals
    spec = replace(partial, fixture=found.lines, fixture_netlists=tuple(str(path) for path in found.netlists),
                   waveform=ch.STAGE_WAVEFORM if plain else None)
    return spec, recognition


def analog_pins(spec):
    """Ports that are neither a signal nor a supply: VBN and VBP of a wrapper."""
    supplies = {pin for pin, _ in spec.supplies}
    return tuple(port for port in spec.ports if port not in spec.inputs + spec.outputs and port not in supplies)


def three_state_outputs(recognition):
    return tuple(pin for pin in recognition.outputs if recognition.three_state.get(pin))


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
    endings: dict = field(default_factory=dict)     # run: spice.Ending


@dataclass
class Tally:
    label: str = "pimro"       # progress lines start with this
    processes: int = 0
    reused: int = 0
    transients: int = 0
    seconds_load: float = 0.0
    seconds_total: float = 0.0
    stops_as_iterations: int = 0
    batches: list = field(default_factory=list)
    simulated: list = field(default_factory=list)   # (cell, kind, seconds from mark to mark, seconds of analysis)

    def transient_costs(self, kind="nldm", part=2):
        """Mean seconds per run of KIND for each cell, over its simulated runs: the whole run from its mark to
        the next (PART 2) or ngspice's own analysis time (PART 3)."""
        sums = {}
        for entry in self.simulated:
            if entry[1] == kind and entry[part] is not None:
                seconds, count = sums.get(entry[0], (0.0, 0))
                sums[entry[0]] = (seconds + entry[part], count + 1)
        return {cell: round(seconds / count, 4) for cell, (seconds, count) in sums.items() if count}

    def costs(self):
        """Record fields of the ngspice time: the share of model load and the cost of a run and of an NLDM
        transient, each against ngspice's own analysis time."""
        timed = [entry[3] for entry in self.simulated if entry[3] is not None]
        return {
            "seconds_model_load": round(self.seconds_load, 2), "seconds_ngspice": round(self.seconds_total, 2),
            "seconds_analyses": round(self.seconds_total - self.seconds_load, 2),
            "model_load_share": round(self.seconds_load / self.seconds_total, 4) if self.seconds_total else None,
            "seconds_transient_analysis": round(sum(timed), 2),
            "seconds_per_run": round((self.seconds_total - self.seconds_load) / len(self.simulated), 4)
            if self.simulated else None,
            "seconds_per_transient_analysis": round(sum(timed) / len(timed), 4) if timed else None,
            "seconds_per_nldm_transient": self.transient_costs(),
            "seconds_per_nldm_analysis": self.transient_costs(part=3),
        }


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
        result = run_batch(batch.deck, folder / batch.name, [run.id for run in batch.runs], endings=batch.endings)
    except SpiceError as error:
        return batch.name, None, ch.failing(batch.cell, batch.runs, error)
    rows = {str(row["run"]): row for row in result.rows}
    stored.parent.mkdir(parents=True, exist_ok=True)
    stored.write_text(json.dumps(rows))
    return batch.name, rows, result


def execute(batches, run_folder, jobs, tally):
    """Run or reuse every batch, one thread per batch, and print a line to stderr as each one ends.

    On an interrupt the queued batches are cancelled and the live ones killed, and it returns without waiting
    for them.
    """
    cache = BUILD / "cache"
    results, errors = {}, []
    by_name = {batch.name: batch for batch in batches}
    pool = ThreadPoolExecutor(max_workers=jobs)
    try:
        # The largest batches go first, so that the last ones to end are short.
        order = sorted(batches, key=lambda batch: -len(batch.runs))
        futures = [pool.submit(run_one, batch, run_folder / "batches", cache) for batch in order]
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
                    tally.seconds_load += info.seconds_load
                    tally.seconds_total += info.seconds_total
                    tally.transients += info.transients
                    tally.stops_as_iterations += info.stops_as_iterations
                    batch = by_name[name]
                    tally.simulated += [(batch.cell.name, run.kind, info.seconds_runs.get(run.id),
                                         rows[run.id].get("seconds_analysis")) for run in batch.runs]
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


PART_FLOOR = 100       # runs; a smaller part would spend about as long loading the models as simulating


def parts(units, jobs):
    """(unit index, name, runs) of every batch. A unit (name, runs) is cut into parts of about equal run count
    only as far as JOBS processes need it, and never by time."""
    total = sum(len(runs) for _, runs in units)
    size = max(PART_FLOOR, math.ceil(total / jobs))
    found = []
    for index, (name, runs) in enumerate(units):
        count = max(1, math.ceil(len(runs) / size))
        step = math.ceil(len(runs) / count)
        found += [(index, name if count == 1 else f"{name}_part{k + 1}", runs[k * step:(k + 1) * step])
                  for k in range(count)]
    return found


def run_units(units, step, run_folder, jobs, tally):
    """Run every unit (spec, corner, name, runs) in one ngspice process or a few, and return the rows of each
    unit merged over its parts."""
    batches, owners = [], []
    for index, name, runs in parts([(name, runs) for _, _, name, runs in units], jobs):
        spec, corner = units[index][:2]
        batches.append(Batch(name, spec, runs, ch.deck(spec, corner, step, runs),
                             {run.id: ch.ending(spec, run, corner) for run in runs}))
        owners.append(index)
    results = execute(batches, run_folder, jobs, tally)
    merged = [{} for _ in units]
    for index, batch in zip(owners, batches):
        merged[index] |= results[batch.name]
    return merged


def confirm(cells, run_folder, jobs, tally):
    """One transient per arc, state and edge at the typical corner; any failure stops the cell."""
    corner = get_corner(TYPICAL)
    units = []
    for spec, states in cells:
        runs = ch.confirm_runs(spec, states)
        if not runs:
            raise FlowError(f"cell {spec.name}: no arc to confirm")
        units.append((spec, corner, f"confirm_{spec.name}", runs))
    confirmed = {}
    for (spec, _, _, runs), rows, (_, states) in zip(units, run_units(units, "confirm", run_folder, jobs, tally),
                                                     cells):
        ch.check_levels(spec, runs, rows, corner.vdd)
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

    They come from its settle transient and from runs of its own: the charge over the swing at no load first,
    then the confirming runs and the transition at eight loads, which sets the largest slew. The capacitance
    that is written sets the loads: the charge over the swing, or for a plain stage the charge to the delay
    threshold under its own edge at one load. The capacitance runs and rows are returned too, by (cell, corner),
    because the tables reuse them.
    """
    for spec, states in cells:
        if not any(state.edges for state in states):
            raise FlowError(f"cell {spec.name}: no arc to confirm")
    timings = settle_timings([spec for spec, _ in cells], corners)
    points = [(spec, states, corner_name) for spec, states in cells for corner_name in corners[spec.library]]

    # Pin capacitance at no load and 0.1 ns. A gate input's charge does not depend on the load; a channel input's
    # falling charge grows with load and input transition, as the restorer's current flows through A until Y switches
    units = [(spec, get_corner(corner_name), f"pincap_{spec.name}_{corner_name}",
              ch.pincap_runs(spec, states, None, ch.settle_expected(states, timings[(spec.name, corner_name)]),
                             load=0.0))
             for spec, states, corner_name in points]
    measured = run_units(units, "pincap", run_folder, jobs, tally)
    capacitance, written, taken = {}, {}, {}
    for (spec, corner, _, runs), rows in zip(units, measured):
        values = ch.pin_capacitance(spec, runs, rows, corner.vdd)
        capacitance[(spec.name, corner.name)] = max(max(edges.values()) for edges in values.values())
        written[(spec.name, corner.name)] = values
        taken[(spec.name, corner.name)] = (runs, rows)

    # Confirming runs, the transition at eight loads and the charge to the delay threshold
    timed, units = {}, []
    for spec, states, corner_name in points:
        key = (spec.name, corner_name)
        timed[key] = ch.settle_expected(states, timings[key], capacitance[key])
        runs = ch.confirm_runs(spec, states, timed[key]) + ch.eight_load_runs(spec, states, timed[key],
                                                                               capacitance[key])
        if spec.waveform is not None:
            runs += ch.threshold_runs(spec, states, timed[key], capacitance[key])
        units.append((spec, get_corner(corner_name), f"span_{spec.name}_{corner_name}", runs))
    grids = {}
    for (spec, corner, _, runs), rows in zip(units, run_units(units, "span", run_folder, jobs, tally)):
        key = (spec.name, corner.name)
        ch.check_levels(spec, runs, rows, corner.vdd)
        eight = [rows[run.id]["transition"] for run in runs if run.kind == "nldm"]
        threshold = [run for run in runs if run.kind == "threshold"]
        if threshold:
            written[key] = ch.threshold_capacitance(spec, threshold, rows, corner.vdd)
            before_runs, before_rows = taken[key]
            taken[key] = (before_runs + threshold, {**before_rows, **{run.id: rows[run.id] for run in threshold}})
        values = written[key]
        timing = timings[key]
        grids[key] = ch.stage_grid((timing.rise_edge, timing.fall_edge), eight,
                                   max(max(edges.values()) for edges in values.values()),
                                   min(min(edges.values()) for edges in values.values()))
    return grids, timed, taken


def characterise(cells, corners, confirmed, grids, run_folder, jobs, tally, taken=None):
    """Every run of each cell at each corner, one unit per cell and corner; returns (runs, rows) by (cell,
    corner). CONFIRMED and GRIDS are by (cell, corner), and TAKEN holds the pin-capacitance runs and rows
    already made, by (cell, corner)."""
    taken = taken or {}
    units = []
    for spec, states, recognition in cells:
        for corner_name in corners[spec.library]:
            key = (spec.name, corner_name)
            grid, timed = grids[key], confirmed[key]
            runs = [run for index, state in enumerate(states)
                    for run in ch.nldm_runs(spec, state, index, grid, timed)]
            if key not in taken:
                runs += ch.pincap_runs(spec, states, grid, timed)
            runs += ch.outcap_runs(spec, recognition) + ch.leakage_runs(spec)
            units.append((spec, get_corner(corner_name), f"characterise_{spec.name}_{corner_name}", ch.order(runs)))
    merged = run_units(units, "characterise", run_folder, jobs, tally)
    found = {}
    for (spec, corner, _, runs), rows in zip(units, merged):
        before_runs, before_rows = taken.get((spec.name, corner.name), ([], {}))
        found[(spec.name, corner.name)] = (list(before_runs) + runs, {**before_rows, **rows})
    return found


def assemble(spec, states, corner_name, grid, runs, rows, run_id):
    corner = get_corner(corner_name)
    entries, off_rail = [], {}
    of_kind = {kind: [run for run in runs if run.kind == kind]
               for kind in ("nldm", "pincap", "threshold", "outcap", "leakage")}
    for index, state in enumerate(states):
        mine = [run for run in of_kind["nldm"] if run.state == index]
        ch.check_levels(spec, mine, rows, corner.vdd)
        for bench, share in ch.fixture_offsets(mine, rows, corner.vdd).items():
            off_rail[bench] = max(off_rail.get(bench, 0.0), share)
        edges = {}
        for related_edge, table_edge in state.edges:
            edge_runs = [run for run in mine if run.related_edge == related_edge]
            edges[table_edge] = {
                "related_edge": related_edge,
                "delay": ch.table(edge_runs, rows, grid, "delay").tolist(),
                "transition": None if state.timing_type == "three_state_disable"
                else ch.table(edge_runs, rows, grid, "transition").tolist(),
            }
        entries.append({
            "related_pin": state.related_pin, "pin": state.pin, "timing_type": state.timing_type,
            "timing_sense": state.timing_sense, "when": state.when, "side": dict(state.side),
            "tables": edges,
        })
    if spec.waveform is not None:
        capacitance = ch.threshold_capacitance(spec, of_kind["threshold"], rows, corner.vdd)
    else:
        capacitance = ch.pin_capacitance(spec, of_kind["pincap"], rows, corner.vdd)
    if spec.library == "monitor":
        ch.check_fanout(spec.name, grid, capacitance)
    leakage = ch.leakage_power(spec, of_kind["leakage"], rows, corner.vdd)
    return {
        "cell": spec.name, "corner": corner_name, "run": run_id, "grid": grid.to_json(),
        "states": entries, "pin_capacitance": capacitance,
        "waveform": None if spec.waveform is None else [list(point) for point in spec.waveform],
        "output_capacitance": ch.output_capacitance(spec, of_kind["outcap"], rows, corner.vdd),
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
    left_out = left_out_cells() if "monitor" in libraries else {}
    skipped = {}
    for library in libraries:
        names, corner_names, written_corners[library] = scope_cells(library, scope)
        corners[library] = corner_names
        for name in names:
            if library == "monitor" and name in left_out:
                remove_left_out(name, (out, BUILD / "liberty"))
                skipped[name] = left_out[name]
                print(f"pimro library: {name} left out, its ring missed the prediction by "
                      f"{100 * left_out[name].error:+.1f}% (run {left_out[name].run})", file=sys.stderr)
                continue
            spec, recognition = cell_spec(name, library, scope)
            states = prepare(spec, recognition)
            cells.append((spec, states, recognition))

    tally = Tally("pimro library")
    grids, timed, taken = {}, {}, {}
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
    measured_runs = characterise(cells, corners, timed, grids, folder, jobs, tally, taken)

    # Every locked corner is measured into build/liberty; only the scope's corners are written to OUT.
    measured, written = {}, {}
    for spec, states, recognition in cells:
        groups = arcs_module.group_states(states)
        area = cell_area(spec)
        for corner_name in corners[spec.library]:
            tables = assemble(spec, states, corner_name, grids[(spec.name, corner_name)],
                              *measured_runs[(spec.name, corner_name)], run_id)
            ch.write_json(BUILD / "tables" / f"{spec.name}__{corner_name}.json", tables)
            name = f"{spec.library}/{spec.name}__{corner_name}.lib"
            path = write_liberty(folder / "liberty" / name, spec.name, get_corner(corner_name), recognition,
                                 groups, tables, area, "pimro library", analog_pins(spec))
            measured[name] = path
            if corner_name in written_corners[spec.library]:
                written[name] = path
    # The generators are cells of every monitor scope, so that a ring that places one can be linked.
    generators = GENERATORS if "monitor" in libraries else ()
    for generator in generators:
        subcircuit = read_cell(ROOT / "stages" / f"{generator}.spice", generator)
        declared = roles.from_stage_file(subcircuit)
        area = sum(device.w * device.l for device in subcircuit.mosfets)
        for corner_name in corners["monitor"]:
            name = f"monitor/{generator}__{corner_name}.lib"
            path = write_generator(folder / "liberty" / name, generator, get_corner(corner_name), declared.supplies,
                                   declared.bias_outputs[0], area, "pimro library", run_id)
            measured[name] = path
            if corner_name in written_corners["monitor"]:
                written[name] = path
    measured_paths = publish(BUILD / "liberty", measured)
    written_paths = publish(out, written) if Path(out).resolve() != (BUILD / "liberty").resolve() \
        else [str(BUILD / "liberty" / name) for name in written]

    record = write_record(
        folder, command=command, run=run_id, scope=scope, seeds=[],
        corners={library: corners[library] for library in corners},
        cells=[spec.name for spec, _, _ in cells], generators=list(generators),
        left_out={name: {"error": round(entry.error, 4), "run": entry.run} for name, entry in skipped.items()},
        counts={"cells": len(cells), "states": sum(len(states) for _, states, _ in cells),
                "libraries": len(written)},
        ngspice_processes=tally.processes, batches_reused=tally.reused, transients=tally.transients,
        stops_read_as_iterations=tally.stops_as_iterations,
        **tally.costs(), seconds_wall=round(time.monotonic() - started, 2), jobs=jobs, written=written_paths,
        measured=[str(Path(path).relative_to(ROOT)) for path in measured_paths],
        written_corners=written_corners,
    )
    return record


def left_out_cells():
    """Monitor configurations whose rings missed the prediction gate, by cell, from stages/rings.toml."""
    from .rings import read_rings
    return {entry.ring.cell: entry for entry in read_rings()[1]}


def remove_left_out(cell, folders):
    """Take the Liberty of a left-out configuration out of every library folder, so that no earlier build of
    it is read."""
    for folder in folders:
        for path in (Path(folder) / "monitor").glob(f"{cell}__*.lib"):
            path.unlink()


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
                       tuple(recognition.inputs), tuple(recognition.outputs), declared.supplies, rests,
                       three_state=three_state_outputs(recognition))
    states = arcs_module.enumerate_arcs(recognition)
    if not states:
        raise FlowError(f"{subcircuit.file}:{subcircuit.line}: cell {subcircuit.name} has no arc (no output "
                        f"follows an input), so there is nothing to characterise")

    tally = Tally("pimro characterise")
    confirmed = confirm([(spec, states)], folder, jobs, tally)
    key = (spec.name, corner_name)
    measured = characterise([(spec, states, recognition)], {"user": [corner_name]}, {key: confirmed[spec.name]},
                            {key: grid}, folder, jobs, tally)
    tables = assemble(spec, states, corner_name, grid, *measured[key], run_id)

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
        transients=tally.transients, stops_read_as_iterations=tally.stops_as_iterations, **tally.costs(),
        seconds_wall=round(time.monotonic() - started, 2), jobs=jobs, written=placed)
