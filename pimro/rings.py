import json
import math
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, dataclass, field, replace
from pathlib import Path

import numpy as np

from . import flow
from . import table as lib
from .corners import CornerError, corner as get_corner
from .netlist import NetlistError, read_cell
from .spice import SpiceError, header, render, run_batch
from .text import plural

ROOT = Path(__file__).resolve().parent.parent
STAGES = ROOT / "stages"
RING_LIST = STAGES / "rings.toml"
CONFIGURATIONS = STAGES / "configurations.toml"

LIMIT = 0.10                   # predicted against measured period, share of the measured
DISCARDED = 2                  # periods after the start that are not averaged
AVERAGED = 5                   # periods averaged after them
NEEDED = DISCARDED + AVERAGED
SWING = 0.10                   # the node must come this close to each rail, share of the supply
WINDOW = 14                    # transient length in periods estimated from the stage's own delays, or in the
                               # periods of the ring's first run where that found too few
STEPS = 20                     # largest time step: the slower estimated output edge over this
ITERATIONS = 50                # slew passes of the prediction before it counts as not settling
SETTLED = 1e-6                 # relative slew change that ends the passes

GENERATORS = {"VBN": "pimro_vbn_gen", "VBP": "pimro_vbp_gen"}
RAILS = {"VGND": "VGND", "VNB": "VNB"}


class RingError(flow.FlowError):
    pass


class ShortWindow(RingError):
    """A window that held fewer than NEEDED whole periods."""


# RING LIST

@dataclass(frozen=True)
class Ring:
    cell: str
    stages: int
    corner: str

    @property
    def name(self):
        return f"{self.cell}_{self.stages}_{self.corner}"


@dataclass(frozen=True)
class LeftOut:
    """A configuration whose ring missed the gate, out of the library, with the figures of the run that missed."""
    ring: Ring
    measured_ns: float
    predicted_ns: float
    run: str

    @property
    def error(self):
        return error_share(self.predicted_ns, self.measured_ns)


def _ring(entry, keys, path, number, what):
    unknown = sorted(set(entry) - {"cell", "stages", "corner"} - set(keys))
    if unknown:
        raise RingError(f"{path}: {what} {number} has unknown keys {', '.join(unknown)}")
    try:
        ring = Ring(str(entry["cell"]), entry["stages"], str(entry["corner"]))
        extra = [entry[key] for key in keys]
    except KeyError as error:
        raise RingError(f"{path}: {what} {number} has no {error.args[0]}") from None
    if not isinstance(ring.stages, int) or isinstance(ring.stages, bool) or ring.stages < 3 or ring.stages % 2 == 0:
        raise RingError(f"{path}: {what} {number} ({ring.cell}) has {ring.stages} stages; a ring needs an odd "
                        f"count of 3 or more")
    try:
        get_corner(ring.corner)
    except CornerError as error:
        raise RingError(f"{path}: {what} {number}: {error}") from None
    return ring, extra


def read_rings(path=RING_LIST):
    """The rings of the library, and the configurations left out of it with their figures."""
    path = Path(path)
    data = flow.read_toml(path)
    unknown = sorted(set(data) - {"ring", "left_out"})
    if unknown:
        raise RingError(f"{path}: unknown tables {', '.join(unknown)}")
    if not data.get("ring"):
        raise RingError(f"{path}: no [[ring]] entry")
    rings = [_ring(entry, (), path, number, "ring")[0] for number, entry in enumerate(data["ring"], 1)]
    left_out = []
    for number, entry in enumerate(data.get("left_out", []), 1):
        ring, (measured, predicted, run) = _ring(entry, ("measured_ns", "predicted_ns", "run"), path, number,
                                                 "left_out")
        if not all(isinstance(value, (int, float)) and value > 0 for value in (measured, predicted)):
            raise RingError(f"{path}: left_out {number} ({ring.cell}) needs positive measured_ns and predicted_ns")
        entry = LeftOut(ring, float(measured), float(predicted), str(run))
        if verdict(entry.error) == "pass":
            raise RingError(f"{path}: left_out {number} ({ring.cell}) is predicted {100 * entry.error:+.2f}% off, "
                            f"within {LIMIT:.0%}, so it belongs in the library")
        left_out.append(entry)
    names = [ring.name for ring in rings] + [entry.ring.name for entry in left_out]
    twice = sorted({name for name in names if names.count(name) > 1})
    if twice:
        raise RingError(f"{path}: ring {', '.join(twice)} is listed twice")
    return rings, left_out


def stage_estimate(cell, corner_name, path=CONFIGURATIONS):
    """Delays and output edges (s) of the stage at fan-out one, from the settle transient of pimro configure."""
    data = flow.read_toml(path)
    for stage in data.get("stage", {}).values():
        for row in stage.get("candidates", {}).get(cell, []):
            if row.get("corner") == corner_name:
                return row
    raise RingError(f"{path}: no settled delays of {cell} at {corner_name}, so its ring cannot be timed; "
                    f"run pimro configure")


# DECKS

def netlist_of(cell, folders=()):
    """The netlist holding subcircuit CELL: the first of FOLDERS, stages/wrappers and stages that has CELL.spice."""
    searched = [Path(folder) for folder in folders] + [STAGES / "wrappers", STAGES]
    for folder in searched:
        path = folder / f"{cell}.spice"
        if path.is_file():
            return path
    raise RingError(f"no netlist of {cell}: no {cell}.spice in {', '.join(str(folder) for folder in searched)}")


def cell_ports(path, cell):
    try:
        return list(read_cell(path, cell).ports)
    except NetlistError as error:
        raise RingError(str(error)) from None


def bench_nets(ports, nets, what):
    """Bench net of every port; a port with no net fails."""
    missing = [port for port in ports if port.upper() not in nets]
    if missing:
        raise RingError(f"{what}: port {', '.join(missing)} has no place in a ring (ports A, Y, VBN, VBP and the "
                        f"supplies VPWR, VGND, VPB, VNB)")
    return [nets[port.upper()] for port in ports]


@dataclass
class Plan:
    ring: Ring
    netlist: Path
    node: str                  # measured node, which also takes the starting condition
    run: str
    tstop: float
    tmax: float
    bench: str
    generators: list = field(default_factory=list)


def plan_ring(ring, index, folders=(), configurations=CONFIGURATIONS):
    corner = get_corner(ring.corner)
    netlist = netlist_of(ring.cell, folders)
    ports = cell_ports(netlist, ring.cell)
    upper = [port.upper() for port in ports]
    for pin in ("A", "Y"):
        if pin not in upper:
            raise RingError(f"{netlist}: {ring.cell} has no port {pin}; a ring stage has input A and output Y")
    prefix = f"r{index}"
    supplies = {"VPWR": f"{prefix}_VPWR", "VPB": f"{prefix}_VPB", **RAILS}

    # One generator per bias port for the whole ring
    bias = {port: f"{prefix}_{port}" for port in GENERATORS if port in upper}
    generators, generator_lines = [], []
    for port in bias:
        name = GENERATORS[port]
        path = STAGES / f"{name}.spice"
        own = bench_nets(cell_ports(path, name), supplies | {port: bias[port]}, f"{path}: {name}")
        generator_lines.append(f"X{prefix}_{port.lower()} {' '.join(own)} {name}")
        generators.append((name, path))

    stage_lines = []
    for stage in range(ring.stages):
        nets = supplies | bias | {"A": f"{prefix}_n{stage}", "Y": f"{prefix}_n{(stage + 1) % ring.stages}"}
        stage_lines.append(f"X{prefix}_{stage} {' '.join(bench_nets(ports, nets, f'{netlist}: {ring.cell}'))} "
                           f"{ring.cell}")

    estimate = stage_estimate(ring.cell, ring.corner, configurations)
    period = ring.stages * (estimate["rise_delay"] + estimate["fall_delay"])
    # The step follows the slower edge, as on the monitor grids: the truncation error still cuts it at the fast
    # edge. The near-threshold ring of pimro_starved_inv_bp_vdd at 1.20 V gave 120.004 ns so in 8,408 time points
    # against 120.030 ns in 729,699 with the step of the faster edge (deck of run rings-20261220T181357-10508).
    tmax = max(estimate["rise_edge"], estimate["fall_edge"]) / STEPS
    bench = render("ring.bench", ring=prefix, count=ring.stages, cell=ring.cell, vdd=f"{corner.vdd:g}",
                   generators="\n".join(generator_lines), stages="\n".join(stage_lines))
    return Plan(ring, netlist, f"{prefix}_n0", prefix, float(f"{WINDOW * period:.4g}"), float(f"{tmax:.4g}"), bench,
                generators)


def supply_lines(plans, active, vdd):
    """Every ring's supplies in every run, so that only the active ring oscillates and no run relies on the
    one before."""
    lines = []
    for plan in plans:
        level = vdd if plan is active else 0.0
        lines += [f"alter v{plan.run}_pwr dc = {level:g}", f"alter v{plan.run}_pb dc = {level:g}"]
    return "\n".join(lines)


def ring_deck(plans):
    corners = {plan.ring.corner for plan in plans}
    if len(corners) != 1:
        raise RingError(f"one ring deck holds one corner, not {', '.join(sorted(corners))}")
    corner = get_corner(corners.pop())
    netlists = list(dict.fromkeys([plan.netlist for plan in plans]
                                  + [path for plan in plans for _, path in plan.generators]))
    runs = []
    for plan in plans:
        runs.append(render("ring.run", run=plan.run, supplies=supply_lines(plans, plan, corner.vdd),
                           tstep=f"{plan.tmax:.4g}", tstop=f"{plan.tstop:.4g}", tmax=f"{plan.tmax:.4g}",
                           waveform=f"{plan.run}.txt", node=plan.node))
    return render("ring.sp", names=", ".join(plan.ring.name for plan in plans), corner=corner.name,
                  header=header(corner, netlists), benches="\n".join(plan.bench for plan in plans),
                  starts=" ".join(f"v({plan.node})=0" for plan in plans),
                  saves=" ".join(f"v({plan.node})" for plan in plans), runs="\n".join(runs))


# PERIOD

@dataclass
class Reading:
    period: float              # s, mean of the averaged periods
    periods: list              # s, every whole period found
    low: float                 # V, least and greatest level over the averaged periods
    high: float


def read_waveform(path):
    """Time and voltage columns of an ngspice wrdata file of one vector."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise RingError(f"{path}: cannot read the waveform ({error.strerror or error})") from None
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != 2:
            raise RingError(f"{path}:{number}: {len(words)} columns, a waveform row is time and voltage")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise RingError(f"{path}:{number}: {line.strip()!r} is not a time and a voltage") from None
        if not all(math.isfinite(value) for value in values):
            raise RingError(f"{path}:{number}: {line.strip()!r} is not finite")
        rows.append(values)
    if len(rows) < 2:
        raise RingError(f"{path}: {plural(len(rows), 'time point')}, not a waveform")
    data = np.array(rows)
    if np.any(np.diff(data[:, 0]) <= 0):
        number = int(np.argmax(np.diff(data[:, 0]) <= 0)) + 2
        raise RingError(f"{path}: time does not rise at row {number}")
    return data[:, 0], data[:, 1]


def rising_crossings(times, volts, level):
    """Times at which VOLTS rises through LEVEL, linear between time points."""
    below = volts[:-1] < level
    above = volts[1:] >= level
    index = np.nonzero(below & above)[0]
    share = (level - volts[index]) / (volts[index + 1] - volts[index])
    return times[index] + share * (times[index + 1] - times[index])


def found_period(times, volts, vdd):
    """Mean of the whole periods found between rising crossings of half the supply, or None with fewer than two
    crossings."""
    crossings = rising_crossings(np.asarray(times, dtype=float), np.asarray(volts, dtype=float), vdd / 2)
    return float(np.mean(np.diff(crossings))) if len(crossings) >= 2 else None


def longer_window(plan, period):
    """PLAN again with WINDOW periods of PERIOD s, the ring's own, where its first window held too few."""
    tstop = float(f"{WINDOW * period:.4g}")
    return replace(plan, tstop=tstop) if tstop > plan.tstop else None


def ring_period(name, times, volts, vdd):
    """Mean of the five periods between rising crossings of half the supply that follow the first two."""
    times, volts = np.asarray(times, dtype=float), np.asarray(volts, dtype=float)
    crossings = rising_crossings(times, volts, vdd / 2)
    periods = np.diff(crossings)
    if len(periods) < NEEDED:
        raise ShortWindow(f"ring {name}: {plural(len(periods), 'whole period')} found, {NEEDED} needed "
                          f"({DISCARDED} discarded, {AVERAGED} averaged)")
    start, end = crossings[DISCARDED], crossings[NEEDED]
    inside = (times >= start) & (times <= end)
    low, high = float(np.min(volts[inside])), float(np.max(volts[inside]))
    if low > SWING * vdd or high < (1 - SWING) * vdd:
        raise RingError(f"ring {name}: swings from {low:.4g} to {high:.4g} V, not within {SWING:.0%} of both "
                        f"rails of {vdd:g} V")
    return Reading(float(np.mean(periods[DISCARDED:NEEDED])), [float(value) for value in periods], low, high)


# PREDICTION

@dataclass
class Prediction:
    period: float              # ns
    rise_delay: float          # ns, at the settled slews
    fall_delay: float
    rise_slew: float           # ns, output transitions once settled
    fall_slew: float
    rise_load: float           # pF, rise and fall capacitance of A
    fall_load: float
    passes: int
    off_table: list            # lookups outside a table's index range


def outside(table, slew, load):
    names = []
    for variable, axis in zip(table.variables, table.indices):
        value = slew if variable in lib.SLEW_AXES else load
        if value < axis[0] or value > axis[-1]:
            names.append(f"{table.kind} {variable} {value:.4g} outside {axis[0]:g} to {axis[-1]:g}")
    return names


def predict(path, cell, stages, pin="A", output="Y"):
    """Ring period from the cell's own tables, each stage loaded by the next stage's input."""
    try:
        library = lib.read_liberty(path)
        lib.check_units(library)
        tables = lib.timing_tables(library, cell, pin, output, "negative_unate")
        rise_load = lib.pin_capacitance(library, cell, pin, "rise")
        fall_load = lib.pin_capacitance(library, cell, pin, "fall")
    except lib.LibertyError as error:
        raise RingError(f"cell {cell}: {error}") from None

    # An output rise of one stage is the input rise of the next, so each edge takes the slew of the other.
    rise_slew = fall_slew = tables["rise_transition"].indices[0][0]
    for passes in range(1, ITERATIONS + 1):
        new_rise = tables["rise_transition"].lookup(fall_slew, rise_load)
        new_fall = tables["fall_transition"].lookup(rise_slew, fall_load)
        if new_rise <= 0 or new_fall <= 0:
            raise RingError(f"cell {cell}: tables give a transition of {min(new_rise, new_fall):.4g} ns")
        change = max(abs(new_rise - rise_slew) / new_rise, abs(new_fall - fall_slew) / new_fall)
        rise_slew, fall_slew = new_rise, new_fall
        if change < SETTLED:
            break
    else:
        raise RingError(f"cell {cell}: slews not settled after {ITERATIONS} passes (last {rise_slew:.4g} ns "
                        f"rise, {fall_slew:.4g} ns fall)")

    rise_delay = tables["cell_rise"].lookup(fall_slew, rise_load)
    fall_delay = tables["cell_fall"].lookup(rise_slew, fall_load)
    off = outside(tables["cell_rise"], fall_slew, rise_load) + outside(tables["rise_transition"], fall_slew, rise_load)
    off += outside(tables["cell_fall"], rise_slew, fall_load) + outside(tables["fall_transition"], rise_slew, fall_load)
    return Prediction(stages * (rise_delay + fall_delay), rise_delay, fall_delay, rise_slew, fall_slew, rise_load,
                      fall_load, passes, list(dict.fromkeys(off)))


def liberty_of(cell, corner_name, folders):
    searched = [Path(folder) for folder in folders]
    for folder in searched:
        path = folder / f"{cell}__{corner_name}.lib"
        if path.is_file():
            return path
    raise RingError(f"no Liberty of {cell} at {corner_name}: no {cell}__{corner_name}.lib in "
                    f"{', '.join(str(folder) for folder in searched)}")


def error_share(predicted, measured):
    return (predicted - measured) / measured


def verdict(share, limit=LIMIT):
    return "pass" if abs(share) <= limit else "miss"


# RUNS

def split(plans):
    """One deck per ring.

    A deck can hold several rings, each run in turn with the others unpowered, but the unpowered rings are still
    evaluated at every time point. In runs that were not kept, the inverter and PMOS-pass rings took 21.0 s of
    analysis together against 3.7 and 6.2 s alone, more than the 6 s of model load that a shared process saves.
    """
    return [[plan] for plan in plans]


def measure(plans, folder, jobs):
    """Reading or error text for every planned ring, with the cost of each deck. A ring whose window, estimated
    from its stage's settle delays, held fewer than NEEDED periods is run once more over WINDOW of the periods
    that it did show."""
    results, costs = {}, []

    def run(name, group):
        where = Path(folder) / f"deck{name}"
        try:
            result = run_batch(ring_deck(group), where, [plan.run for plan in group])
        except (SpiceError, RingError) as error:
            return name, group, None, str(error)
        return name, group, result, None

    def read(name, group, result, error, first=True):
        """Reading or error text of each ring of GROUP, and, after a FIRST run, the decks (name, plans) to run
        again over a longer window."""
        again = []
        if result is None:
            return {plan.ring.name: error for plan in group}, again
        costs.append({"deck": name, "rings": [plan.ring.name for plan in group],
                      "seconds_model_load": round(result.seconds_load, 2),
                      "seconds_ngspice": round(result.seconds_total, 2)})
        rows = {str(row["run"]): row for row in result.rows}
        found = {}
        for plan in group:
            row = rows[plan.run]
            vdd = get_corner(plan.ring.corner).vdd
            try:
                if row["last"] < plan.tstop * (1 - 1e-6):
                    raise RingError(f"ring {plan.ring.name}: transient ended at {row['last']:.4g} s, "
                                    f"before {plan.tstop:.4g} s")
                times, volts = read_waveform(Path(folder) / f"deck{name}" / f"{plan.run}.txt")
                try:
                    found[plan.ring.name] = ring_period(plan.ring.name, times, volts, vdd)
                except ShortWindow as short:
                    if not first:
                        raise RingError(f"{short}, in a window of {plan.tstop:.4g} s, {WINDOW} of the periods "
                                        f"that its first run showed") from None
                    period = found_period(times, volts, vdd)
                    longer = None if period is None else longer_window(plan, period)
                    if longer is None:
                        raise
                    again.append((f"{name}_longer", [longer]))
            except RingError as error:
                found[plan.ring.name] = str(error)
        return found, again

    groups = split(plans)
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        done = list(pool.map(lambda item: run(*item), enumerate(groups)))
    again = []
    for item in done:
        found, longer = read(*item)
        results.update(found)
        again += longer
    if again:
        with ThreadPoolExecutor(max_workers=jobs) as pool:
            done = list(pool.map(lambda item: run(*item), again))
        for item in done:
            found, _ = read(*item, first=False)
            results.update(found)
    return results, costs


def check_rings(rings, liberty_folders, netlist_folders, folder, jobs, configurations=CONFIGURATIONS):
    """Measured and predicted period of every ring; a ring that cannot be planned, run or predicted gets its
    error in place of figures."""
    rows, plans = [], []
    for index, ring in enumerate(rings):
        row = {"ring": ring.name, "cell": ring.cell, "stages": ring.stages, "corner": ring.corner}
        try:
            plan = plan_ring(ring, index, netlist_folders, configurations)
            row["netlist"] = str(plan.netlist)
            row["generators"] = [name for name, _ in plan.generators]
            row["window_ns"] = plan.tstop * 1e9
            plans.append(plan)
        except RingError as error:
            row["error"] = str(error)
        rows.append(row)
    readings, costs = measure(plans, folder, jobs) if plans else ({}, [])

    for ring, row in zip(rings, rows):
        if "error" in row:
            continue
        reading = readings[ring.name]
        if isinstance(reading, str):
            row["error"] = reading
            continue
        row["measured_ns"] = reading.period * 1e9
        row["periods_ns"] = [value * 1e9 for value in reading.periods]
        row["swing_v"] = [reading.low, reading.high]
        try:
            path = liberty_of(ring.cell, ring.corner, liberty_folders)
            prediction = predict(path, ring.cell, ring.stages)
        except RingError as error:
            row["error"] = str(error)
            continue
        row["liberty"] = str(path)
        row["prediction"] = asdict(prediction)
        row["predicted_ns"] = prediction.period
        row["error_pct"] = 100 * error_share(prediction.period, row["measured_ns"])
        row["verdict"] = verdict(error_share(prediction.period, row["measured_ns"]))
    return rows, costs


# REPORT

def relative(path):
    try:
        return str(Path(path).resolve().relative_to(ROOT))
    except ValueError:
        return str(path)


def write_report(path, rows, run_id, command, costs, left_out=()):
    misses = [row for row in rows if row.get("verdict") != "pass"]
    lines = [
        f"Written by `pimro rings` (run `{run_id}`, `{command}`, commit {flow.commit_id()[:12]}).",
        "",
        "# Ring oscillators",
        "",
        f"Each ring is a loop of identical stage cells, each driving only the input A of the next, with one bias "
        f"generator per ring for each of VBN and VBP that the cell uses. One node starts at 0 V. The period is "
        f"read from that node's rising crossings of half the supply: the first {DISCARDED} periods are discarded "
        f"and the next {AVERAGED} averaged. The prediction takes two stage delays per period from the cell's "
        f"Liberty, each stage loaded by the rise or fall capacitance of A and driven with the other edge's output "
        f"transition, passed round until the slews settle. A ring passes when the prediction is within "
        f"{LIMIT:.0%} of the measured period.",
        "",
        "| ring | stages | corner | measured ns | predicted ns | error % | verdict |",
        "|---|---|---|---|---|---|---|",
    ]
    for row in rows:
        if "error" in row:
            lines.append(f"| {row['cell']} | {row['stages']} | {row['corner']} | | | | cannot be judged |")
        else:
            lines.append(f"| {row['cell']} | {row['stages']} | {row['corner']} | {row['measured_ns']:.4f} | "
                         f"{row['predicted_ns']:.4f} | {row['error_pct']:+.2f} | {row['verdict']} |")
    lines += ["", "## Prediction at the settled slews", "",
              "| ring | A rise pF | A fall pF | rise slew ns | fall slew ns | rise delay ns | fall delay ns | "
              "slew passes | Liberty |",
              "|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        if "prediction" not in row:
            continue
        p = row["prediction"]
        lines.append(f"| {row['cell']} | {p['rise_load']:.5f} | {p['fall_load']:.5f} | {p['rise_slew']:.4f} | "
                     f"{p['fall_slew']:.4f} | {p['rise_delay']:.4f} | {p['fall_delay']:.4f} | {p['passes']} | "
                     f"`{relative(row['liberty'])}` |")
    off = [(row["cell"], note) for row in rows for note in row.get("prediction", {}).get("off_table", [])]
    if off:
        lines += ["", "Lookups outside a table's index range, extrapolated as OpenSTA does:", ""]
        lines += [f"- {cell}: {note}" for cell, note in off]
    if left_out:
        lines += ["", "## Left out of the library", "",
                  "These configurations missed the gate in the runs named, so they are out of the monitor library "
                  "and their rings are not run here.", "",
                  "| ring | stages | corner | measured ns | predicted ns | error % | run |",
                  "|---|---|---|---|---|---|---|"]
        for entry in left_out:
            lines.append(f"| {entry.ring.cell} | {entry.ring.stages} | {entry.ring.corner} | {entry.measured_ns:.4f} | "
                         f"{entry.predicted_ns:.4f} | {100 * entry.error:+.2f} | `{entry.run}` |")
    if misses:
        lines += ["", "## Misses", ""]
        for row in misses:
            reason = row.get("error") or f"predicted {row['error_pct']:+.2f}% off the measured period"
            lines.append(f"- {row['cell']} ({row['stages']} stages, {row['corner']}): {reason.splitlines()[0]}")
    seconds = sum(cost["seconds_ngspice"] for cost in costs)
    lines += ["", "## Cost", "",
              f"{plural(len(costs), 'ngspice process', 'ngspice processes')}, {seconds:.1f} s of ngspice time, "
              f"{sum(cost['seconds_model_load'] for cost in costs):.1f} s of it loading the models."]
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines) + "\n")


def main(args):
    command = "pimro " + " ".join(sys.argv[1:])
    started = time.monotonic()
    run_id, folder = flow.new_run("rings")
    try:
        rings, left_out = read_rings(args.rings)
        rows, costs = check_rings(rings, args.liberty, args.netlists, folder, args.jobs)
        (folder / "rings.json").write_text(json.dumps({"run": run_id, "rows": rows}, indent=1) + "\n")
        write_report(args.out, rows, run_id, command, costs, left_out)
    except BaseException as error:
        flow.record_failure(folder, run_id, command, error)
        raise
    misses = [row for row in rows if row.get("verdict") != "pass"]
    flow.write_record(folder, command=command, run=run_id, seeds=[], corners=sorted({ring.corner for ring in rings}),
                      rings=[row["ring"] for row in rows], left_out=[entry.ring.name for entry in left_out],
                      counts={"rings": len(rows), "misses": len(misses), "left_out": len(left_out)},
                      ngspice_processes=len(costs), decks=costs,
                      seconds_ngspice=round(sum(cost["seconds_ngspice"] for cost in costs), 2),
                      seconds_wall=round(time.monotonic() - started, 2), jobs=args.jobs, report=str(args.out),
                      status="failed" if misses else "passed")
    for row in rows:
        if "error" in row:
            print(f"{row['ring']}: {row['error'].splitlines()[0]}")
        else:
            print(f"{row['ring']}: measured {row['measured_ns']:.4f} ns, predicted {row['predicted_ns']:.4f} ns, "
                  f"{row['error_pct']:+.2f}% {row['verdict']}")
    print(f"wrote {args.out} (run {run_id})")
    if misses:
        raise RingError(f"{plural(len(misses), 'ring')} of {len(rows)} missed {LIMIT:.0%} or could not be judged: "
                        f"{', '.join(row['cell'] for row in misses)} (run {run_id})")
