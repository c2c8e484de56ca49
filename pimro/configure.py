import itertools
import math
import re
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from . import extremes as extremes_module
from . import roles as roles_module
from .arcs import ArcError, enumerate_arcs
from .bias import AGREEMENT, GENERATORS, check_complementary, measure_all, starving_device
from .corners import STAGE_CORNERS
from .corners import corner as get_corner
from .logic import BIAS_LEVELS, LogicError, input_reaches, recognise
from .mismatch import threshold_sigmas
from .netlist import read_cell
from .spice import DECKS, SpiceError, header, render, run_batch
from .text import plural

ROOT = DECKS.parent
STAGES = ROOT / "stages"
DATA = STAGES / "configurations.toml"
REPORT = ROOT / "reports" / "configurations.md"

LEVELS = ("VPWR", "VGND", "VBN", "VBP")
TAGS = {"VPWR": "vdd", "VGND": "vss", "VBN": "bn", "VBP": "bp"}

# SETTLING LIMITS
RAIL_SHARE = 0.1            # DC output within this share of the supply from each rail
LOW, HIGH = 0.2, 0.8        # a transient edge crosses both, and 50% between them
DC_POINTS = 10          # the rule reads the two ends of the sweep

# SETTLING WINDOWS
# The input rises at FIRST and falls one window later, and each output edge has one window to cross.
# Near-threshold stages take from tens of picoseconds to tens of microseconds per edge, so the window
# grows by decades until both edges have crossed, each window with a largest step of a thousandth of it.
FIRST = 1e-9
EDGE = 100e-12
WINDOWS = (200e-9, 2e-6, 20e-6, 200e-6, 2e-3)
STEPS = 1000

# Assignments of one stage per ngspice process
CHUNK = 48


class ConfigureError(Exception):
    pass


@dataclass(frozen=True)
class Assignment:
    stage: str
    pins: tuple
    levels: tuple

    @property
    def name(self):
        return "_".join([self.stage, *(TAGS[level] for level in self.levels)])

    @property
    def bias(self):
        return dict(zip(self.pins, self.levels))

    def text(self):
        return " ".join(f"{pin}={TAGS[level]}" for pin, level in zip(self.pins, self.levels)) or "no bias pin"


@dataclass
class Proposal:
    assignment: Assignment
    reasons: dict                       # corner to the switch model's reason, None where it proposes
    function: str = ""
    arcs: list = field(default_factory=list)
    inverting: bool | None = None       # None where the switch model leaves the output at X throughout

    def proposed_at(self, corner_name):
        return corner_name in self.reasons and self.reasons[corner_name] is None

    @property
    def proposed(self):
        return any(reason is None for reason in self.reasons.values())

    def reason(self):
        """The switch model's reasons, each with the supplies it holds at."""
        grouped = {}
        for corner_name, reason in self.reasons.items():
            if reason is not None:
                grouped.setdefault(reason, []).append(supply_text(corner_name))
        return "; ".join(f"{reason} at {', '.join(supplies)}" for reason, supplies in grouped.items())


@dataclass(frozen=True)
class Levels:
    """Output readings of one settling window, in volts."""
    dc_low: float           # input at 0 V
    dc_high: float          # input at the supply
    before: float           # just before the input rises
    first_min: float
    first_max: float
    between: float          # just before the input falls
    second_min: float
    second_max: float

    FIELDS = ("dc_low", "dc_high", "before", "first_min", "first_max", "between", "second_min", "second_max")


@dataclass(frozen=True)
class Timing:
    """Stage delay (input 50% to output 50%) and output edge (20% to 80%) of the settle transient, in
    seconds, and the window it crossed in."""
    window: float
    rise_delay: float
    fall_delay: float
    rise_edge: float
    fall_edge: float

    FIELDS = ("window", "rise_delay", "fall_delay", "rise_edge", "fall_edge")

    @property
    def slowest(self):
        return max(self.rise_delay, self.fall_delay)


@dataclass(frozen=True)
class Settled:
    """Verdict of one (assignment, supply) pair at its nominal levels."""
    levels: Levels          # readings of the window that decided, or of the last window run
    window: float | None    # None where the DC rule failed, which no window can change
    reason: str | None
    timing: Timing | None


@dataclass(frozen=True)
class Bench:
    """One stage under test with its load at one supply and one set of shifts."""
    label: str              # suffix of the bench's nets and sources
    corner: str
    vdd: float
    stage: str              # subcircuit under test
    load: str               # subcircuit of its load, a copy of the stage


def supply_text(corner_name):
    return f"{get_corner(corner_name).vdd:.2f} V"


def window_text(window):
    for unit, scale in (("ms", 1e-3), ("us", 1e-6), ("ns", 1e-9)):
        if window >= scale * (1 - 1e-9):
            return f"{window / scale:g} {unit}"
    return f"{window:g} s"


def window_times(window):
    """Start of the falling input edge and the stop time of a window."""
    second = FIRST + EDGE + window
    return second, second + EDGE + window


# PORT ROLES

def stage_tables(path=None):
    """Table of each stage and generator of the port file, in file order."""
    path = Path(path or roles_module.STAGE_FILE)
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ConfigureError(f"{path}: cannot read ({error})") from None
    return {name: table for name, table in data.items() if isinstance(table, dict)}


def stage_names(path=None):
    """Stages of the port file that have a signal output, in file order."""
    return [name for name, table in stage_tables(path).items() if table.get("output")]


def stage_cell(name):
    netlist = STAGES / f"{name}.spice"
    if not netlist.is_file():
        raise ConfigureError(f"{netlist}: no netlist of stage {name}")
    cell = read_cell(netlist, name)
    roles = roles_module.from_stage_file(cell)
    return cell, roles


# SWITCH MODEL

def assignments(stage, roles):
    return [Assignment(stage, tuple(roles.bias), levels) for levels in itertools.product(LEVELS, repeat=len(roles.bias))]


def switch_reason(recognition, reaches=True):
    """Why the switch model drops an assignment at one supply, or None when it proposes it.

    Every device gated at a generator level conducts in the switch model, weakly below its threshold,
    so a drop names only what no level can rescue: an output that the input cannot reach, one that
    floats at some input vector, or one that takes one level whatever the input. An output left at X
    by a fight or a loop is proposed, and ngspice decides it.
    """
    if len(recognition.inputs) != 1 or len(recognition.outputs) != 1:
        return (f"{plural(len(recognition.inputs), 'signal input')} and {plural(len(recognition.outputs), 'output')}"
                f", a monitor stage has one of each")
    (pin,), (related,) = recognition.outputs, recognition.inputs
    if not reaches:
        return f"{pin} does not depend on {related}, whose every channel a bias pin at a rail holds off"
    truth = recognition.truth[pin]
    floating = [vector for vector, value in truth.items() if value == "Z"]
    if floating:
        return f"{pin} floats at {related}={floating[0][0]}"
    if "X" in truth.values():
        return None
    try:
        if not enumerate_arcs(recognition):
            return f"{pin} does not depend on {related}"
    except ArcError as error:
        return str(error)
    return None


def _sense(truth):
    """True for an inverting output, False for a following one, None when every vector is X."""
    if truth.get((0,)) == "1" or truth.get((1,)) == "0":
        return True
    if truth.get((0,)) == "0" or truth.get((1,)) == "1":
        return False
    return None


def propose(cell, roles, points):
    """Every assignment of the bias pins, judged by the switch model at the supply of each bias point.

    An output left at X stays X and is proposed; the recognition sweep is not run.
    """
    declared = (sorted(roles.inputs + roles.signals), sorted(roles.outputs))
    proposals = []
    for assignment in assignments(cell.name, roles):
        proposal = Proposal(assignment, {})
        fixed = roles.rails() | {pin: BIAS_LEVELS.get(level, "A") for pin, level in assignment.bias.items()}
        reaches = (len(declared[0]) != 1 or len(declared[1]) != 1
                   or input_reaches(cell, fixed, declared[0][0], declared[1][0]))
        for corner_name, point in points.items():
            try:
                recognition = recognise(cell, assignment.bias, roles, False, point, static="accept")
            except LogicError as error:
                proposal.reasons[corner_name] = str(error).removeprefix(f"{cell.name}: ")
                continue
            if (sorted(recognition.inputs), sorted(recognition.outputs)) != declared:
                raise ConfigureError(f"{roles.source}: {cell.name} is declared with inputs {declared[0]} and outputs "
                                     f"{declared[1]}, but its devices give inputs {recognition.inputs} and outputs "
                                     f"{recognition.outputs}")
            reason = switch_reason(recognition, reaches)
            proposal.reasons[corner_name] = reason
            if reason is None:
                _describe(proposal, recognition)
        proposals.append(proposal)
    return proposals


def _describe(proposal, recognition):
    """Function, arcs and sense of a proposal, from the first supply that decides every vector."""
    (pin,), (related,) = recognition.outputs, recognition.inputs
    truth = recognition.truth[pin]
    unsettled = [vector for vector, value in truth.items() if value == "X"]
    if proposal.function and (unsettled or proposal.arcs):
        return
    if unsettled:
        shown = ", ".join(f"{related}={vector[0]}" for vector in unsettled)
        proposal.function = f"{pin} is X at {shown} (ngspice settles it)"
        proposal.inverting = _sense(truth)
        return
    proposal.function = f"{pin} = {recognition.function[pin]}"
    proposal.arcs = [f"{state.related_pin} -> {state.pin} {state.timing_type} {state.timing_sense}"
                     for state in enumerate_arcs(recognition)]
    proposal.inverting = _sense(truth)


# SETTLING LIMITS

def _numbers(values):
    if not all(isinstance(value, float) and math.isfinite(value) for value in values):
        raise ConfigureError(f"settling readings {list(values)} are not all numbers")


def judge_dc(vdd, inverting, dc_low, dc_high, output="Y", input_pin="A"):
    """Why the DC levels fail the rail rule, or None. INVERTING None takes the sense from the levels."""
    _numbers((dc_low, dc_high))
    if inverting is None:
        inverting = dc_low > dc_high
    high, low = (dc_low, dc_high) if inverting else (dc_high, dc_low)
    at_high, at_low = ("0 V", f"{vdd:.2f} V") if inverting else (f"{vdd:.2f} V", "0 V")
    if high < (1 - RAIL_SHARE) * vdd:
        return f"DC: {output} {high:.3f} V at {input_pin} {at_high}, below {(1 - RAIL_SHARE) * vdd:.3f} V"
    if low > RAIL_SHARE * vdd:
        return f"DC: {output} {low:.3f} V at {input_pin} {at_low}, above {RAIL_SHARE * vdd:.3f} V"
    return None


def rail_margin(vdd, inverting, dc_low, dc_high):
    """How far, in volts, the nearer of the two DC levels lies inside its limit; negative past it."""
    high, low = (dc_low, dc_high) if inverting else (dc_high, dc_low)
    return min(high - (1 - RAIL_SHARE) * vdd, RAIL_SHARE * vdd - low)


def judge(vdd, inverting, levels, output="Y", input_pin="A"):
    """Why a settled configuration fails, or None when it works.

    The DC sweep must bring the output within RAIL_SHARE of each rail, and each transient edge must
    start beyond one of LOW and HIGH and reach beyond the other. INVERTING None takes the sense from
    the DC levels.
    """
    _numbers([getattr(levels, name) for name in Levels.FIELDS])
    if inverting is None:
        inverting = levels.dc_low > levels.dc_high
    reason = judge_dc(vdd, inverting, levels.dc_low, levels.dc_high, output, input_pin)
    if reason:
        return reason
    edges = (("rose", levels.before, levels.first_min, levels.first_max),
             ("fell", levels.between, levels.second_min, levels.second_max))
    for (moved, start, lowest, highest), falling in zip(edges, (inverting, not inverting)):
        if falling:
            if start < HIGH * vdd or lowest > LOW * vdd:
                return (f"transient: {output} from {start:.3f} V fell only to {lowest:.3f} V after {input_pin} "
                        f"{moved}, past {HIGH * vdd:.3f} V and {LOW * vdd:.3f} V needed")
        elif start > LOW * vdd or highest < HIGH * vdd:
            return (f"transient: {output} from {start:.3f} V rose only to {highest:.3f} V after {input_pin} "
                    f"{moved}, past {LOW * vdd:.3f} V and {HIGH * vdd:.3f} V needed")
    return None


def crossed(vdd, levels):
    """Whether both edges crossed LOW and HIGH in either sense; the test that ends the windows of a deck."""
    hi, lo = HIGH * vdd, LOW * vdd
    return ((levels.before >= hi and levels.first_min <= lo and levels.between <= lo and levels.second_max >= hi)
            or (levels.before <= lo and levels.first_max >= hi and levels.between >= hi and levels.second_min <= lo))


# SETTLING DECKS

def _ports(cell, roles, label, into, out):
    (input_pin,), (output,) = roles.inputs + roles.signals, roles.outputs
    nets = {input_pin: f"{into}{label}", output: f"{out}{label}"} | {pin: f"{pin}{label}" for pin in roles.bias}
    bench = {"VPWR": f"VPWR{label}", "VPB": f"VPB{label}", "VGND": f"VGND{label}", "VNB": f"VNB{label}"}
    return " ".join(nets.get(port, bench.get(net, net)) for port, net in zip(cell.ports, roles.bench_ports(cell.ports)))


def _window(run, benches, index):
    """Control text of window INDEX and, nested in it, of every later window that a bench still needs."""
    window = WINDOWS[index]
    second, stop = window_times(window)
    readings, fields, timings, done = [], [], [], []
    for bench in benches:
        k, out = bench.label, f"v(OUT{bench.label})"
        lo, mid, hi = LOW * bench.vdd, bench.vdd / 2, HIGH * bench.vdd
        readings += [f"meas tran before_{k} find {out} at={FIRST:.12g}",
                     f"meas tran first_min_{k} min {out} from={FIRST:.12g} to={second:.12g}",
                     f"meas tran first_max_{k} max {out} from={FIRST:.12g} to={second:.12g}",
                     f"meas tran between_{k} find {out} at={second:.12g}",
                     f"meas tran second_min_{k} min {out} from={second:.12g} to={stop:.12g}",
                     f"meas tran second_max_{k} max {out} from={second:.12g} to={stop:.12g}"]
        fields += [f"{name}_{k}=$&{name}_{k}" for name in Levels.FIELDS[2:]]
        cross = (f"((before_{k} ge {hi:g}) and (first_min_{k} le {lo:g}) and (between_{k} le {lo:g}) and "
                 f"(second_max_{k} ge {hi:g})) or ((before_{k} le {lo:g}) and (first_max_{k} ge {hi:g}) and "
                 f"(between_{k} ge {hi:g}) and (second_min_{k} le {lo:g}))")
        timings += [f"let crossed_{k} = {cross}", f"if crossed_{k}"]
        # Differences taken by meas itself keep their digits; a crossing time of meas has seven.
        for edge, start in (("first", FIRST), ("second", second)):
            after = f"cross=1 td={start:.12g}"
            timings += [f"meas tran {edge}_delay_{k} trig at={start + EDGE / 2:.12g} targ {out} val={mid:g} {after}",
                        f"meas tran {edge}_span_{k} trig {out} val={lo:g} {after} targ {out} val={hi:g} {after}",
                        f"let {edge}_edge_{k} = abs({edge}_span_{k})"]
        timings += [f'echo "PIMRO run={run}w{index + 1}b{k} first_delay=$&first_delay_{k} '
                    f'second_delay=$&second_delay_{k} first_edge=$&first_edge_{k} second_edge=$&second_edge_{k}"',
                    "end"]
        rail_high, rail_low = (1 - RAIL_SHARE) * bench.vdd, RAIL_SHARE * bench.vdd
        dc_ok = (f"(($dc_low_{k} ge {rail_high:g}) and ($dc_high_{k} le {rail_low:g})) or "
                 f"(($dc_high_{k} ge {rail_high:g}) and ($dc_low_{k} le {rail_low:g}))")
        done.append(f"(crossed_{k} or not ({dc_ok}))")
    inner = _window(run, benches, index + 1) if index + 1 < len(WINDOWS) else ""
    return render("settle.window", first=f"{FIRST:.12g}", first_end=f"{FIRST + EDGE:.12g}", second=f"{second:.12g}",
                  second_end=f"{second + EDGE:.12g}", step=f"{window / STEPS:.12g}", stop=f"{stop:.12g}",
                  readings="\n".join(readings), run=f"{run}w{index + 1}", fields=" ".join(fields),
                  timings="\n".join(timings), going="not (" + " and ".join(done) + ")", inner=inner)


def settle_deck(cell, roles, benches, runs, netlists, windows=True, title=None):
    """One ngspice deck that settles the stage on every bench, once per run, without reset.

    RUNS holds (name, levels) with the levels of the bias pins, in volts, per bench label. With WINDOWS
    False only the DC sweep runs.
    """
    corners = [get_corner(bench.corner) for bench in benches]
    if len({(corner.process, corner.temp) for corner in corners}) != 1:
        raise ConfigureError(f"corners {', '.join(sorted({bench.corner for bench in benches}))} differ in process "
                             f"or temperature, so one deck cannot settle them")
    texts = []
    for bench in benches:
        sources = "\n".join(f"VB{bench.label}_{index} {pin}{bench.label} 0 dc 0"
                            for index, pin in enumerate(roles.bias))
        texts.append(render("settle.bench", k=bench.label, vdd=f"{bench.vdd:g}", bias=sources, stage=bench.stage,
                            load_stage=bench.load, dut=_ports(cell, roles, bench.label, "IN", "OUT"),
                            load=_ports(cell, roles, bench.label, "OUT", "LOAD")))
    blocks = []
    for run, levels in runs:
        alters = [f"alter VB{bench.label}_{index} dc={volts:.6g}"
                  for bench in benches for index, volts in enumerate(levels[bench.label])]
        readings, fields = [], []
        for bench in benches:
            k, out = bench.label, f"v(OUT{bench.label})"
            readings += [f"let dc_low_{k} = {out}[0]", f"let dc_high_{k} = {out}[length({out}) - 1]",
                         f'set dc_low_{k} = "$&dc_low_{k}"', f'set dc_high_{k} = "$&dc_high_{k}"']
            fields += [f"dc_low_{k}=$dc_low_{k}", f"dc_high_{k}=$dc_high_{k}"]
        blocks.append(render("settle.run", run=run, levels="\n".join(alters), dc_step=f"{1 / DC_POINTS:g}",
                             dc_readings="\n".join(readings), dc_fields=" ".join(fields),
                             windows=_window(run, benches, 0) if windows else ""))
    second, _ = window_times(WINDOWS[0])
    return render("settle.sp", stage=title or cell.name, corners=", ".join(sorted({b.corner for b in benches})),
                  header=header(corners[0], netlists), first=f"{FIRST:.12g}", first_end=f"{FIRST + EDGE:.12g}",
                  second=f"{second:.12g}", second_end=f"{second + EDGE:.12g}", benches="\n".join(texts),
                  saves=" ".join(f"v(OUT{bench.label})" for bench in benches), runs="\n".join(blocks))


# SETTLED READINGS

def _row_numbers(row, names, where):
    values = [row.get(name) for name in names]
    if not all(isinstance(value, float) for value in values):
        raise ConfigureError(f"{where}: readings are not all numbers: "
                             + ", ".join(f"{name}={value}" for name, value in zip(names, values)))
    return values


def read_dc(rows, runs, benches, folder):
    """DC readings (low, high) by (run, bench label); a missing or unreadable one fails."""
    by_run = {str(row.get("run")): row for row in rows}
    found = {}
    for run in runs:
        row = by_run.get(run)
        if row is None:
            raise ConfigureError(f"{folder}/deck.sp: no DC result row for run {run}")
        for bench in benches:
            names = (f"dc_low_{bench.label}", f"dc_high_{bench.label}")
            found[(run, bench.label)] = tuple(_row_numbers(row, names, f"{folder}/deck.sp run {run}"))
    return found


def read_settled(rows, chosen, benches, folder):
    """Verdict of every assignment of CHOSEN (Proposal) on every bench, as {(name, label): Settled}.

    Each run has its DC row, its window rows from the first on, each ended at its stop time, and a
    timing row for each bench in each window in which it crossed. The deck ends the windows once every
    bench has crossed or failed its DC rule, and a run that ended sooner fails here.
    """
    by_run = {str(row.get("run")): row for row in rows}
    dc = read_dc(rows, [f"r{number}" for number in range(len(chosen))], benches, folder)
    found = {}
    for number, proposal in enumerate(chosen):
        run, name = f"r{number}", proposal.assignment.name
        where = f"{folder}/deck.sp run {run} ({name})"
        windows = []
        for index, window in enumerate(WINDOWS):
            row = by_run.get(f"{run}w{index + 1}")
            if row is None:
                break
            _, stop = window_times(window)
            end = row.get("last_time")
            # The end time is printed with six digits
            if not isinstance(end, float) or end < stop * (1 - 1e-5):
                raise ConfigureError(f"{where}: the transient of window {index + 1} ended at {end} s, before its "
                                     f"stop time {stop:g} s")
            windows.append(row)
        if not windows:
            raise ConfigureError(f"{where}: no transient result row")
        extra = [key for key in by_run if (found_window := re.fullmatch(rf"{run}w(\d+)(b.*)?", key))
                 and int(found_window.group(1)) > len(windows)]
        if extra:
            raise ConfigureError(f"{where}: result rows {', '.join(extra)} follow a missing window")

        for bench in benches:
            low, high = dc[(run, bench.label)]
            inverting = proposal.inverting if proposal.inverting is not None else low > high
            settled = None
            reason = judge_dc(bench.vdd, inverting, low, high)
            if reason:
                names = [f"{field}_{bench.label}" for field in Levels.FIELDS[2:]]
                levels = Levels(low, high, *_row_numbers(windows[0], names, f"{where} window 1"))
                found[(name, bench.label)] = Settled(levels, None, reason, None)
                continue
            for index, row in enumerate(windows):
                names = [f"{field}_{bench.label}" for field in Levels.FIELDS[2:]]
                levels = Levels(low, high, *_row_numbers(row, names, f"{where} window {index + 1}"))
                reason = judge(bench.vdd, inverting, levels)
                if reason is None:
                    settled = Settled(levels, WINDOWS[index], None,
                                      _timing(by_run, f"{run}w{index + 1}b{bench.label}", WINDOWS[index],
                                              inverting, where))
                    break
            if settled is None:
                last = len(windows) - 1
                if last + 1 < len(WINDOWS) and not crossed(bench.vdd, levels):
                    raise ConfigureError(f"{where}: the windows ended at window {last + 1} while the bench at "
                                         f"{bench.corner} had neither crossed nor failed its DC rule")
                if reason.startswith("transient") and last + 1 == len(WINDOWS):
                    reason += f", by the end of the last window ({window_text(WINDOWS[last])})"
                settled = Settled(levels, WINDOWS[last], reason, None)
            found[(name, bench.label)] = settled
    return found


def _timing(by_run, key, window, inverting, where):
    row = by_run.get(key)
    if row is None:
        raise ConfigureError(f"{where}: no timing row {key}, though the bench crossed in that window")
    first_delay, second_delay, first_edge, second_edge = _row_numbers(
        row, ("first_delay", "second_delay", "first_edge", "second_edge"), f"{where} timing {key}")
    if min(first_delay, second_delay, first_edge, second_edge) <= 0:
        raise ConfigureError(f"{where}: timing {key} has a delay or edge that is not positive: {row}")
    # The first edge follows the rising input, so an inverting stage falls first
    if inverting:
        return Timing(window, second_delay, first_delay, second_edge, first_edge)
    return Timing(window, first_delay, second_delay, first_edge, second_edge)


def nominal_benches(cell, points):
    return [Bench(str(k), point.corner, point.vdd, cell.name, cell.name) for k, point in enumerate(points)]


def settle(cell, roles, points, chosen, folder):
    """Settled verdict of every proposal of CHOSEN at every bias point of POINTS, from one ngspice process,
    as {(name, corner): Settled}."""
    if not chosen:
        return {}, None
    benches = nominal_benches(cell, points)
    runs = [(f"r{number}", {bench.label: [point.level(level) for level in proposal.assignment.levels]
                            for bench, point in zip(benches, points)})
            for number, proposal in enumerate(chosen)]
    result = run_batch(settle_deck(cell, roles, benches, runs, [cell.file]), folder)
    found = read_settled(result.rows, chosen, benches, folder)
    corners = {bench.label: bench.corner for bench in benches}
    return {(name, corners[label]): settled for (name, label), settled in found.items()}, result


# TRAINING RANGE

def extreme_benches(cell, points):
    benches = []
    for k, point in enumerate(points):
        for index, extreme in enumerate(extremes_module.EXTREMES):
            benches.append(Bench(f"{k}_{index}", point.corner, point.vdd,
                                 extremes_module.variant_name(cell, extreme.name),
                                 extremes_module.variant_name(cell, extreme.global_name)))
    return benches


def extreme_netlist(cell, sides, sigmas, path):
    """Shifted copies of the stage for every extreme: the stage under test with its global shift and the
    weakened devices of one output level (SIDES, from extremes.current_devices), and its load with the
    global shift alone."""
    texts, loads = [], {}
    for extreme in extremes_module.EXTREMES:
        weakened = sides[extreme.side]
        shifts = {device.name: extremes_module.device_shifts(device, extreme, weakened, sigmas)
                  for device in cell.mosfets}
        texts.append(extremes_module.variant(cell, extremes_module.variant_name(cell, extreme.name), shifts))
        if extreme.global_name not in loads:
            shifts = {device.name: extremes_module.device_shifts(device, extreme, (), sigmas)
                      for device in cell.mosfets}
            loads[extreme.global_name] = extremes_module.variant(
                cell, extremes_module.variant_name(cell, extreme.global_name), shifts)
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(texts + list(loads.values())) + "\n")


def run_failures(error, runs):
    """First failure line of each run of RUNS that a SpiceError names, as {run: text}."""
    named = [run for run in runs if run in error.runs]
    found = {}
    for run in named:
        match = re.search(rf"^\s*run {re.escape(run)}: (.*)$", str(error), re.M)
        found[run] = match.group(1) if match else "failed, past the lines shown"
    return found


def settle_extremes(cell, roles, sides, points, chosen, sigmas, generator_levels, folder):
    """DC readings of every proposal of CHOSEN at every extreme of the training range, at every bias point,
    from one ngspice process, as {(name, corner, extreme name): (low, high)}.

    A proposal whose run ngspice cannot solve gets the failure text in place of each reading, and the others
    are settled again without it in a second process. A failure that names no run, or every run, is raised.
    """
    if not chosen:
        return {}, None
    try:
        return _settle_extremes(cell, roles, sides, points, chosen, sigmas, generator_levels, folder)
    except SpiceError as error:
        failed = run_failures(error, [f"r{number}" for number in range(len(chosen))])
        if not failed or len(failed) == len(chosen):
            raise
    kept = [proposal for number, proposal in enumerate(chosen) if f"r{number}" not in failed]
    found, result = _settle_extremes(cell, roles, sides, points, kept, sigmas, generator_levels,
                                     Path(folder) / "without_failed")
    for number, proposal in enumerate(chosen):
        if f"r{number}" in failed:
            reason = f"ngspice run failed: {failed[f'r{number}']}"
            found |= {(proposal.assignment.name, point.corner, extreme.name): reason
                      for point in points for extreme in extremes_module.EXTREMES}
    return found, result


def settled_pairs(found):
    """Readings of SETTLE_EXTREMES that ngspice gave, leaving out the failure texts."""
    return sum(not isinstance(reading, str) for reading in found.values())


def _settle_extremes(cell, roles, sides, points, chosen, sigmas, generator_levels, folder):
    folder = Path(folder)
    netlist = folder / "extremes.spice"
    extreme_netlist(cell, sides, sigmas, netlist)
    benches = extreme_benches(cell, points)
    extreme_of = {bench.label: extremes_module.EXTREMES[int(bench.label.split("_")[1])] for bench in benches}
    runs = []
    for number, proposal in enumerate(chosen):
        levels = {}
        for bench in benches:
            at = generator_levels[(extreme_of[bench.label].global_name, bench.corner)]
            volts = {"VPWR": bench.vdd, "VGND": 0.0, **at}
            levels[bench.label] = [volts[level] for level in proposal.assignment.levels]
        runs.append((f"r{number}", levels))
    deck = settle_deck(cell, roles, benches, runs, [netlist], windows=False,
                       title=f"{cell.name} at the extremes of the training range")
    result = run_batch(deck, folder, [run for run, _ in runs])
    dc = read_dc(result.rows, [run for run, _ in runs], benches, folder)
    return {(proposal.assignment.name, bench.corner, extreme_of[bench.label].name): dc[(f"r{number}", bench.label)]
            for number, proposal in enumerate(chosen) for bench in benches}, result


# WHOLE STEP

@dataclass
class StageResult:
    stage: str
    pins: tuple
    proposals: list
    settled: dict = field(default_factory=dict)     # (configuration, corner) to Settled
    extremes: dict = field(default_factory=dict)    # (configuration, corner) to [(extreme, reason)] that fail
    sides: dict = field(default_factory=dict)       # output level to the devices the mismatch weakens
    margins: dict = field(default_factory=dict)     # (configuration, corner) to (least rail margin, extreme)

    def proposal(self, name):
        return next(proposal for proposal in self.proposals if proposal.assignment.name == name)

    def settles(self, name, corner_name):
        settled = self.settled.get((name, corner_name))
        return (self.proposal(name).proposed_at(corner_name) and settled is not None
                and settled.reason is None)

    def candidate(self, name, corner_name):
        return self.settles(name, corner_name) and self.extremes.get((name, corner_name)) == []

    def candidates(self):
        """Candidate pairs as {configuration: [corners]}, in assignment and corner order."""
        found = {}
        for proposal in self.proposals:
            name = proposal.assignment.name
            corners = [corner_name for corner_name in proposal.reasons if self.candidate(name, corner_name)]
            if corners:
                found[name] = corners
        return found

    def library(self, corner_names):
        return [name for name, corners in self.candidates().items() if set(corner_names) <= set(corners)]


class Tally:
    def __init__(self, label, total):
        self.label, self.total, self.done = label, total, 0
        self.load = self.seconds = 0.0
        self.processes = self.pairs = 0

    def add(self, batch, result, pairs):
        self.done += 1
        if result is not None:
            self.load += result.seconds_load
            self.seconds += result.seconds_total
            self.processes += 1
            self.pairs += pairs
        print(f"{self.label}: batch {batch} done, {self.done} of {self.total}", file=sys.stderr, flush=True)


def _chunks(items):
    return [items[start:start + CHUNK] for start in range(0, len(items), CHUNK)] if items else []


def configure(names, corner_names, folder, jobs=1, label="pimro configure", training=True):
    """Proposals, settled readings and training-range verdicts of every stage of NAMES at every corner of
    CORNER_NAMES. Returns the bias points, the results by stage and the costs."""
    folder = Path(folder)
    points = measure_all(corner_names, folder, label)
    check_complementary(points)
    point_list = list(points.values())
    results, cells = {}, {}
    for name in names:
        cell, roles = stage_cell(name)
        cells[name] = (cell, roles)
        results[name] = StageResult(name, tuple(roles.bias), propose(cell, roles, points))

    batches = [(name, index, chunk) for name in names
               for index, chunk in enumerate(_chunks([p for p in results[name].proposals if p.proposed]))]
    nominal = Tally(label, len(batches) + (2 if training else 0))
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [(name, index, chunk, pool.submit(settle, *cells[name], point_list, chunk,
                                                    folder / f"settle_{name}_{index}"))
                   for name, index, chunk in batches]
        if training:
            generators = {pin: _generator(name) for pin, name in zip(("VBN", "VBP"), GENERATORS)}
            levels_future = pool.submit(extremes_module.generator_levels, generators, corner_names,
                                        folder / "generators")
            sizes = set()
            for name, (cell, roles) in cells.items():
                (output,) = roles.outputs
                results[name].sides = extremes_module.current_devices(cell, roles, output)
                sizes |= extremes_module.weakened_sizes(cell, results[name].sides)
            sigmas_future = pool.submit(threshold_sigmas, sorted(sizes), folder / "mismatch")
        for name, index, chunk, future in futures:
            found, result = future.result()
            results[name].settled |= found
            nominal.add(f"settle_{name}_{index}", result, len(chunk) * len(point_list))
        if not training:
            return points, results, {"nominal": nominal}
        generator_levels = levels_future.result()
        nominal.add("generators", None, 0)
        sigmas = sigmas_future.result()
        nominal.add("mismatch", None, 0)

        pending = []
        for name in names:
            chosen = [p for p in results[name].proposals
                      if any(results[name].settles(p.assignment.name, corner_name) for corner_name in corner_names)]
            pending += [(name, index, chunk) for index, chunk in enumerate(_chunks(chosen))]
        training_tally = Tally(f"{label} (training range)", len(pending))
        futures = [(name, index, chunk, pool.submit(settle_extremes, *cells[name], results[name].sides,
                                                    point_list, chunk, sigmas, generator_levels,
                                                    folder / f"extremes_{name}_{index}"))
                   for name, index, chunk in pending]
        for name, index, chunk, future in futures:
            found, result = future.result()
            _judge_extremes(results[name], chunk, found, points)
            training_tally.add(f"extremes_{name}_{index}", result, settled_pairs(found))
    return points, results, {"nominal": nominal, "training": training_tally, "sigmas": sigmas,
                             "generator_levels": generator_levels}


def _generator(name):
    cell = read_cell(STAGES / f"{name}.spice", name)
    return cell, roles_module.from_stage_file(cell)


def _judge_extremes(result, chosen, found, points):
    for proposal in chosen:
        name = proposal.assignment.name
        for corner_name, point in points.items():
            if not result.settles(name, corner_name):
                continue
            inverting = proposal.inverting
            if inverting is None:
                levels = result.settled[(name, corner_name)].levels
                inverting = levels.dc_low > levels.dc_high
            failures, margins = [], []
            for extreme in extremes_module.EXTREMES:
                reading = found[(name, corner_name, extreme.name)]
                if isinstance(reading, str):
                    failures.append((extreme.name, reading))
                    continue
                low, high = reading
                reason = judge_dc(point.vdd, inverting, low, high)
                if reason:
                    failures.append((extreme.name, reason))
                margins.append((rail_margin(point.vdd, inverting, low, high), extreme.name))
            result.extremes[(name, corner_name)] = failures
            if margins:
                result.margins[(name, corner_name)] = min(margins)


# DATA FILE

def write_data(path, run_id, points, results):
    """The candidate monitors of each stage, which the stage library and the sensitivity step read."""
    lines = [f"# Generated by `pimro configure` (pimro/configure.py) in run {run_id}: every assignment and supply",
             "# pair that settled there and at every extreme of its training range, with the window it crossed in,",
             "# and its delays and output edges in seconds. Bias levels in volts as the run measured them.", ""]
    for point in points.values():
        lines += [f"[bias.{point.corner}]", f"vdd = {point.vdd:g}", f"vbn = {point.vbn:.4f}", f"vbp = {point.vbp:.4f}",
                  f"vthn = {point.vthn:.4f}", f"vthp = {point.vthp:.4f}", ""]
    for result in results.values():
        lines += [f"[stage.{result.stage}]", "pins = [" + ", ".join(f'"{pin}"' for pin in result.pins) + "]", ""]
        candidates = result.candidates()
        if not candidates:
            continue
        lines.append(f"[stage.{result.stage}.candidates]")
        for name, corners in candidates.items():
            lines.append(f"{name} = [")
            for corner_name in corners:
                timing = result.settled[(name, corner_name)].timing
                values = ", ".join(f"{key} = {getattr(timing, key):.4e}" for key in Timing.FIELDS)
                lines.append(f'  {{ corner = "{corner_name}", {values} }},')
            lines.append("]")
        lines.append("")
    Path(path).write_text("\n".join(lines))


@dataclass(frozen=True)
class Candidate:
    name: str
    stage: str
    bias: dict              # pin to level (VPWR, VGND, VBN, VBP)
    timings: dict           # corner to Timing

    @property
    def corners(self):
        return list(self.timings)

    def in_library(self, corner_names=STAGE_CORNERS):
        return set(corner_names) <= set(self.timings)


def read_data(path=DATA):
    """Candidates by stage, in file order; a garbled file fails with its line."""
    path = Path(path)
    try:
        text = path.read_text()
        data = tomllib.loads(text)
    except FileNotFoundError:
        raise ConfigureError(f"{path}: configuration data file not found; `pimro configure` writes it") from None
    except tomllib.TOMLDecodeError as error:
        line = re.search(r"line (\d+)|end of document", str(error))
        number = line and (line.group(1) or text.count("\n") + 1)
        raise ConfigureError(f"{path}{f':{number}' if number else ''}: {error}") from None
    lines = text.splitlines()

    def line_of(pattern, after=None):
        for number, line in enumerate(lines[after or 0:], (after or 0) + 1):
            if re.search(pattern, line):
                return number
        return None

    def place(number):
        return f"{path}:{number}" if number else str(path)

    stages = data.get("stage")
    if not isinstance(stages, dict) or not stages:
        raise ConfigureError(f"{path}: no [stage.NAME] table")
    tags = {tag: level for level, tag in TAGS.items()}
    found = {}
    for stage, table in stages.items():
        head = line_of(rf"^\[stage\.{re.escape(stage)}\]")
        pins, candidates = table.get("pins"), table.get("candidates", {})
        if not isinstance(pins, list) or not all(isinstance(pin, str) for pin in pins):
            raise ConfigureError(f"{place(head)}: [stage.{stage}] needs pins, a list of names")
        unknown = sorted(set(table) - {"pins", "candidates"})
        if unknown or not isinstance(candidates, dict):
            raise ConfigureError(f"{place(head)}: [stage.{stage}] has {', '.join(unknown) or 'candidates'} that is "
                                 f"not pins or a table of candidates")
        found[stage] = []
        for name, entries in candidates.items():
            where = line_of(rf"^{re.escape(name)} = \[", head)
            parts = name.removeprefix(stage).split("_")[1:]
            if not name.startswith(stage) or len(parts) != len(pins) or any(part not in tags for part in parts):
                raise ConfigureError(f"{place(where)}: {name} is not {stage} followed by one of "
                                     f"{', '.join(tags)} for each of {', '.join(pins) or 'no pin'}")
            if not isinstance(entries, list) or not entries:
                raise ConfigureError(f"{place(where)}: {name} needs a list of one table per supply")
            timings = {}
            for offset, entry in enumerate(entries, 1):
                at = where + offset if where else None
                if not isinstance(entry, dict) or set(entry) != {"corner", *Timing.FIELDS}:
                    raise ConfigureError(f"{place(at)}: {name} needs corner and {', '.join(Timing.FIELDS)}")
                corner_name = entry["corner"]
                if corner_name not in STAGE_CORNERS:
                    raise ConfigureError(f"{place(at)}: {name}: {corner_name!r} is not one of "
                                         f"{', '.join(STAGE_CORNERS)}")
                if corner_name in timings:
                    raise ConfigureError(f"{place(at)}: {name} lists {corner_name} twice")
                values = [entry[key] for key in Timing.FIELDS]
                if not all(isinstance(value, float) and math.isfinite(value) and value > 0 for value in values):
                    raise ConfigureError(f"{place(at)}: {name} at {corner_name}: {values} are not all positive "
                                         f"numbers")
                timings[corner_name] = Timing(*values)
            found[stage].append(Candidate(name, stage, {pin: tags[part] for pin, part in zip(pins, parts)}, timings))
    return found


# REPORT

def _pattern(members):
    """Assignments as one pattern (PIN=level|level, with any level written `any`) when they are exactly the
    product of their levels per pin, and as a list of names otherwise."""
    pins = members[0].pins
    sets = [sorted({member.levels[index] for member in members}, key=LEVELS.index) for index in range(len(pins))]
    product = 1
    for levels in sets:
        product *= len(levels)
    if product != len(members):
        return ", ".join(f"`{member.name}`" for member in members)
    parts = [f"{pin}=" + ("any" if len(levels) == len(LEVELS) else "\\|".join(TAGS[level] for level in levels))
             for pin, levels in zip(pins, sets)]
    return f"{len(members)} of {members[0].stage}: " + ", ".join(parts)


def _levels_text(levels):
    return (f"DC {levels.dc_low:.3f}/{levels.dc_high:.3f}, transient {levels.first_min:.3f}/"
            f"{levels.first_max:.3f} and {levels.second_min:.3f}/{levels.second_max:.3f}")


def _dropped_rows(result, corner_names):
    """(pairs, reason, levels, window) of each dropped pair. Switch-model drops that share a reason and
    span every level of some pins are written as one row."""
    rows, by_reason = [], {}
    for proposal in result.proposals:
        for corner_name in corner_names:
            reason = proposal.reasons.get(corner_name)
            if reason is not None:
                by_reason.setdefault((reason, corner_name), []).append(proposal.assignment)
    grouped = {}
    for (reason, corner_name), members in by_reason.items():
        grouped.setdefault((reason, tuple(m.name for m in members)), (members, []))[1].append(corner_name)
    for (reason, _), (members, corners) in grouped.items():
        rows.append((_pattern(members), ", ".join(supply_text(c) for c in corners), f"switch model: {reason}",
                     "not settled", "-"))
    for proposal in result.proposals:
        name = proposal.assignment.name
        for corner_name in corner_names:
            settled = result.settled.get((name, corner_name))
            if not proposal.proposed_at(corner_name) or settled is None:
                continue
            if settled.reason:
                rows.append((f"`{name}`", supply_text(corner_name), f"ngspice: {settled.reason}",
                             _levels_text(settled.levels),
                             window_text(settled.window) if settled.window else "DC, before any window"))
                continue
            failures = result.extremes.get((name, corner_name))
            if failures:
                shown = "; ".join(f"{extreme}: {reason}" for extreme, reason in failures[:3])
                more = f"; {len(failures) - 3} more" if len(failures) > 3 else ""
                if len(failures) > 1 and len({reason for _, reason in failures}) == 1:
                    shown, more = f"all: {failures[0][1]}", ""
                rows.append((f"`{name}`", supply_text(corner_name), f"training range, {len(failures)} of "
                             f"{len(extremes_module.EXTREMES)} extremes: {shown}{more}",
                             _levels_text(settled.levels), window_text(settled.window)))
    return rows


def write_report(path, run_id, points, results, costs):
    corner_names = list(points)
    sigmas = costs["sigmas"]
    starving = {kind: starving_device(kind) for kind in "np"}
    lines = ["# Monitor stage configurations", "",
             f"Run {run_id} (`pimro configure`). Each assignment of Vdd, Vss, Vbn and Vbp to the bias pins of a "
             "stage is judged by the switch model at each supply, in which every device gated at a generator level "
             "conducts, weakly below its threshold. It drops only an output that the input cannot reach, that "
             "floats at some input, or that does not depend on the input. Every proposal is settled by ngspice at "
             f"each supply: a DC sweep of the input must bring the output within {RAIL_SHARE:.0%} of each rail, and "
             f"a transient must cross {LOW:.0%}, 50% and {HIGH:.0%} on both edges. The transient window grows by "
             f"decades from {window_text(WINDOWS[0])} to {window_text(WINDOWS[-1])}, with a largest step of a "
             f"thousandth of the window, until both edges have crossed. A pair that settles is settled again at "
             f"each of the {len(extremes_module.EXTREMES)} extremes of its training range (one global parameter at "
             f"plus or minus four sigmas, with the devices that hold one output level at three sigmas of twice "
             f"their nominal mismatch in the weakening direction) against the same rail rule on a DC sweep. A pair "
             f"that passes everywhere is a candidate monitor at its supply, and an assignment that is a candidate "
             f"at every supply goes into the Liberty library.", "",
             "## Bias levels", "",
             "Generator outputs from one operating point per supply, and the thresholds of the starving devices "
             f"({', '.join(f'{kind}fet {device.w:g}/{device.l:g} um' for kind, device in starving.items())}, "
             "|Vds| 50 mV, extrapolated from the largest transconductance). The overdrive is the "
             "gate-source voltage of a starving device at its generator level less its threshold, and the two "
             f"must agree within {AGREEMENT * 1e3:.0f} mV at every supply.", "",
             "| supply | Vbn | Vbp | Vthn | Vthp | nfet at Vbn | pfet at Vbp |", "|---|---|---|---|---|---|---|"]
    for point in points.values():
        lines.append(f"| {point.vdd:.2f} V | {point.vbn:.3f} V | {point.vbp:.3f} V | {point.vthn:.3f} V | "
                     f"{point.vthp:.3f} V | {point.overdrive_n * 1e3:+.0f} mV | {point.overdrive_p * 1e3:+.0f} mV |")
    lines += ["", "## Candidates", "",
              "Pairs kept at each supply, with the assignments that are candidates at every supply (the library) "
              "and the slowest kept stage delay at each supply (the larger of the rise and fall delay at fan-out "
              "one).", "",
              "| stage | assignments | proposed | " + " | ".join(f"kept at {supply_text(c)}" for c in corner_names)
              + " | library | " + " | ".join(f"slowest at {supply_text(c)}" for c in corner_names) + " |",
              "|---" * (4 + 2 * len(corner_names)) + "|"]
    totals = [0] * len(corner_names)
    for result in results.values():
        candidates = result.candidates()
        kept, slowest = [], []
        for position, corner_name in enumerate(corner_names):
            names = [name for name, corners in candidates.items() if corner_name in corners]
            kept.append(len(names))
            totals[position] += len(names)
            if names:
                worst = max(names, key=lambda name: result.settled[(name, corner_name)].timing.slowest)
                delay = result.settled[(worst, corner_name)].timing.slowest
                slowest.append(f"{_time_text(delay)} (`{worst}`)")
            else:
                slowest.append("-")
        lines.append(f"| `{result.stage}` | {len(result.proposals)} | {sum(p.proposed for p in result.proposals)} | "
                     + " | ".join(str(count) for count in kept) + f" | {len(result.library(corner_names))} | "
                     + " | ".join(slowest) + " |")
    lines += [f"| all | | | " + " | ".join(str(count) for count in totals) + " | "
              f"{sum(len(r.library(corner_names)) for r in results.values())} | " + " | ".join("" for _ in corner_names)
              + " |", "",
              "## Training range", "",
              "The devices that hold each output level take the mismatch. Their nominal threshold mismatch sigma "
              "comes from the kit's tt_mm section, and their length mismatch sigma from pimro/sizing.py. The "
              "generators take the global shift only.", "",
              "| stage | holds the output high | holds it low |", "|---|---|---|"]
    for result in results.values():
        if result.sides:
            lines.append(f"| `{result.stage}` | {' '.join(sorted(result.sides['high']))} | "
                         f"{' '.join(sorted(result.sides['low']))} |")
    lines += ["", "The least margin to the rail rule over the extremes of every candidate at each supply, and the "
              "pair and extreme where it falls:", "", "| supply | least margin | pair | extreme |", "|---|---|---|---|"]
    for corner_name in corner_names:
        found = [(margin, extreme, name) for result in results.values()
                 for (name, corner), (margin, extreme) in result.margins.items()
                 if corner == corner_name and result.candidate(name, corner)]
        if found:
            margin, extreme, name = min(found)
            lines.append(f"| {supply_text(corner_name)} | {margin * 1e3:.0f} mV | `{name}` | {extreme} |")
    generator_levels = costs["generator_levels"]
    lines += ["", "Generator levels at each global shift, which the stage under test and its load also take:", "",
              "| shift | " + " | ".join(f"Vbn at {supply_text(c)} | Vbp at {supply_text(c)}" for c in corner_names)
              + " |", "|---" * (1 + 2 * len(corner_names)) + "|"]
    for label in sorted({extreme.global_name for extreme in extremes_module.EXTREMES}):
        lines.append(f"| {label} | " + " | ".join(f"{generator_levels[(label, c)]['VBN']:.3f} V | "
                                                  f"{generator_levels[(label, c)]['VBP']:.3f} V"
                                                  for c in corner_names) + " |")
    lines += ["", "| device | threshold mismatch sigma |", "|---|---|"]
    for (model, w, l), sigma in sorted(sigmas.items()):
        lines.append(f"| {model.removeprefix('sky130_fd_pr__')} {w:g}/{l:g} | {sigma * 1e3:.2f} mV |")
    lines += ["", "## Dropped pairs", "",
              "Levels are the output in volts with the input at 0 V and at the supply (DC), and its lowest and "
              "highest points after the input rises and after it falls (transient), in the window named.", "",
              "| assignments | supply | reason | levels | window |", "|---|---|---|---|---|"]
    for result in results.values():
        for row in _dropped_rows(result, corner_names):
            lines.append("| " + " | ".join(row) + " |")
    nominal, training = costs["nominal"], costs["training"]
    lines += ["", "## Cost", "",
              f"Settling: {nominal.processes} ngspice processes settled {nominal.pairs} assignment and supply pairs "
              f"in {nominal.seconds:.0f} s of ngspice time, {nominal.load:.0f} s of it loading the models. Training "
              f"range: {training.processes} processes settled {training.pairs} pairs at extremes in "
              f"{training.seconds:.0f} s, {training.load:.0f} s of it loading the models.", ""]
    Path(path).write_text("\n".join(lines))


def _time_text(seconds):
    for unit, scale in (("us", 1e-6), ("ns", 1e-9), ("ps", 1e-12)):
        if seconds >= scale:
            return f"{seconds / scale:.3g} {unit}"
    return f"{seconds:.3g} s"


def compare_data(path, results):
    """Differences between the candidate pairs of a run and those of the data file."""
    committed = {stage: {(candidate.name, corner_name) for candidate in candidates
                         for corner_name in candidate.corners}
                 for stage, candidates in read_data(path).items()}
    differences = []
    for stage, result in results.items():
        now = {(name, corner_name) for name, corners in result.candidates().items() for corner_name in corners}
        before = committed.get(stage, set())
        for name, corner_name in sorted(now - before):
            differences.append(f"{name} at {corner_name} is a candidate now and not in {path}")
        for name, corner_name in sorted(before - now):
            differences.append(f"{name} at {corner_name} is in {path} and not a candidate now")
    return differences


# COMMAND

def main(stages, jobs, check=False, command="pimro configure"):
    """Settle the stages (every stage of the port file when STAGES is empty) and write the data file and
    report, or with CHECK compare the candidates with the committed data file."""
    from . import flow
    known = stage_names()
    names = list(stages) or known
    unknown = [name for name in names if name not in known]
    if unknown:
        raise ConfigureError(f"{roles_module.STAGE_FILE}: no stage {', '.join(unknown)} with an output "
                             f"(stages: {', '.join(known)})")
    run_id, folder = flow.new_run("configure")
    start = time.monotonic()
    try:
        points, results, costs = configure(names, list(STAGE_CORNERS), folder, jobs)
        whole = set(names) == set(known)
        write_data(folder / DATA.name, run_id, points, results)
        write_report(folder / REPORT.name, run_id, points, results, costs)
        differences = compare_data(DATA, results) if check else []
        if whole and not check:
            flow.publish(DATA.parent, {DATA.name: folder / DATA.name})
            flow.publish(REPORT.parent, {REPORT.name: folder / REPORT.name})
    except BaseException as error:
        flow.record_failure(folder, run_id, command, error, stages=names)
        raise
    counts = {}
    for name, result in results.items():
        candidates = result.candidates()
        counts[name] = {"assignments": len(result.proposals),
                        "proposed": sum(proposal.proposed for proposal in result.proposals),
                        "candidates": {corner_name: sum(corner_name in corners for corners in candidates.values())
                                       for corner_name in STAGE_CORNERS},
                        "library": len(result.library(STAGE_CORNERS))}
    nominal, training = costs["nominal"], costs["training"]
    flow.write_record(folder, command=command, run=run_id, corners=list(STAGE_CORNERS), stages=names,
                      counts=counts, ngspice_processes=nominal.processes + training.processes,
                      settled=nominal.pairs, settled_at_extremes=training.pairs,
                      seconds_model_load=round(nominal.load + training.load, 2),
                      seconds_ngspice=round(nominal.seconds + training.seconds, 2),
                      seconds_wall=round(time.monotonic() - start, 2),
                      status="failed" if differences else "passed", differences=differences)
    for name, count in counts.items():
        kept = ", ".join(f"{count['candidates'][c]} at {supply_text(c)}" for c in STAGE_CORNERS)
        print(f"{name}: {plural(count['assignments'], 'assignment')}, {count['proposed']} proposed, candidates {kept}, "
              f"{count['library']} in the library")
    if differences:
        for line in differences:
            print(line)
        raise ConfigureError(f"{len(differences)} candidate pairs differ from {DATA} (run {run_id})")
    if check:
        print(f"candidate pairs agree with {DATA} (run {run_id})")
    elif whole:
        print(f"wrote {DATA}\nwrote {REPORT}")
    else:
        print(f"wrote {folder / DATA.name} and {folder / REPORT.name} (not every stage, so not published)")
    return run_id
