import itertools
import math
import re
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass, field
from pathlib import Path

from . import roles as roles_module
from .arcs import ArcError, enumerate_arcs
from .bias import measure_all
from .corners import STAGE_CORNERS
from .corners import corner as get_corner
from .logic import LogicError, recognise
from .netlist import read_cell
from .spice import DECKS, header, render, run_batch

ROOT = DECKS.parent
STAGES = ROOT / "stages"
DATA = STAGES / "configurations.toml"
REPORT = ROOT / "reports" / "configurations.md"

LEVELS = ("VPWR", "VGND", "VBN", "VBP")
TAGS = {"VPWR": "vdd", "VGND": "vss", "VBN": "bn", "VBP": "bp"}

# SETTLING LIMITS
RAIL_SHARE = 0.1            # DC output within this share of the supply from each rail
LOW, HIGH = 0.2, 0.8        # a transient edge crosses both, and 50% between them
DC_POINTS = 100

# The input rises at FIRST and falls WINDOW later, and each output edge has WINDOW to cross. The slowest
# kept stage takes tens of nanoseconds per edge at 1.20 V, so WINDOW leaves it several times that.
FIRST = 1e-9
EDGE = 100e-12
WINDOW = 200e-9
STEP = 1e-9                 # largest time step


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
    reasons: dict                       # corner to the switch model's reason, None where it works
    function: str = ""
    arcs: list = field(default_factory=list)
    inverting: bool = True

    @property
    def proposed(self):
        return all(reason is None for reason in self.reasons.values())

    def reason(self):
        """The switch model's reasons, each with the supplies it holds at."""
        grouped = {}
        for corner_name, reason in self.reasons.items():
            if reason is not None:
                grouped.setdefault(reason, []).append(f"{get_corner(corner_name).vdd:.2f} V")
        return "; ".join(f"{reason} at {', '.join(supplies)}" for reason, supplies in grouped.items())


@dataclass(frozen=True)
class Levels:
    """Output readings of one settling run, in volts."""
    dc_low: float           # input at 0 V
    dc_high: float          # input at the supply
    before: float           # just before the input rises
    first_min: float
    first_max: float
    between: float          # just before the input falls
    second_min: float
    second_max: float

    FIELDS = ("dc_low", "dc_high", "before", "first_min", "first_max", "between", "second_min", "second_max")


# PORT ROLES

def stage_tables(path=None):
    """Table of each stage and generator of the port file, in file order."""
    path = Path(path or roles_module.STAGE_FILE)
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ConfigureError(f"{path}:0: cannot read ({error})") from None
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


def switch_reason(recognition):
    """Why the switch model drops an assignment at one supply, or None when it proposes it.

    A monitor stage must drive its output at every input vector, so a floating output drops it as
    surely as an X does.
    """
    if len(recognition.inputs) != 1 or len(recognition.outputs) != 1:
        return (f"{len(recognition.inputs)} signal inputs and {len(recognition.outputs)} outputs, a monitor stage "
                f"has one of each")
    (pin,), (related,) = recognition.outputs, recognition.inputs
    for level, word in (("X", "is X"), ("Z", "floats")):
        vectors = [vector for vector, value in recognition.truth[pin].items() if value == level]
        if vectors:
            return f"{pin} {word} at {related}={vectors[0][0]}"
    try:
        if not enumerate_arcs(recognition):
            return f"{pin} does not depend on {related}"
    except ArcError as error:
        return str(error)
    return None


def propose(cell, roles, points):
    """Every assignment of the bias pins, judged by the switch model at the supply of each bias point.

    An output left at X stays X and drops the assignment; the recognition sweep is not run.
    """
    proposals = []
    for assignment in assignments(cell.name, roles):
        proposal = Proposal(assignment, {})
        for corner_name, point in points.items():
            try:
                recognition = recognise(cell, assignment.bias, roles, False, point)
            except LogicError as error:
                proposal.reasons[corner_name] = str(error).removeprefix(f"{cell.name}: ")
                continue
            declared = (sorted(roles.inputs + roles.signals), sorted(roles.outputs))
            if (sorted(recognition.inputs), sorted(recognition.outputs)) != declared:
                raise ConfigureError(f"{roles.source}: {cell.name} is declared with inputs {declared[0]} and outputs "
                                     f"{declared[1]}, but its devices give inputs {recognition.inputs} and outputs "
                                     f"{recognition.outputs}")
            reason = switch_reason(recognition)
            proposal.reasons[corner_name] = reason
            if reason is None and not proposal.function:
                (pin,), (related,) = recognition.outputs, recognition.inputs
                proposal.function = f"{pin} = {recognition.function[pin]}"
                proposal.arcs = [f"{state.related_pin} -> {state.pin} {state.timing_type} {state.timing_sense}"
                                 for state in enumerate_arcs(recognition)]
                proposal.inverting = recognition.truth[pin][(0,)] == "1"
        proposals.append(proposal)
    return proposals


# SETTLING

def judge(vdd, inverting, levels, output="Y", input_pin="A"):
    """Why a settled configuration fails, or None when it works.

    The DC sweep must bring the output within RAIL_SHARE of each rail, and each transient edge must
    start beyond one of LOW and HIGH and reach beyond the other.
    """
    values = [getattr(levels, name) for name in Levels.FIELDS]
    if not all(isinstance(value, float) and math.isfinite(value) for value in values):
        raise ConfigureError(f"settling readings {values} are not all numbers")
    high, low = (levels.dc_low, levels.dc_high) if inverting else (levels.dc_high, levels.dc_low)
    at_high, at_low = ("0 V", f"{vdd:.2f} V") if inverting else (f"{vdd:.2f} V", "0 V")
    if high < (1 - RAIL_SHARE) * vdd:
        return f"DC: {output} {high:.3f} V at {input_pin} {at_high}, below {(1 - RAIL_SHARE) * vdd:.3f} V"
    if low > RAIL_SHARE * vdd:
        return f"DC: {output} {low:.3f} V at {input_pin} {at_low}, above {RAIL_SHARE * vdd:.3f} V"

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


def settle_deck(cell, roles, points, chosen):
    """One ngspice deck that settles each assignment of CHOSEN in turn at every supply of POINTS, one bench
    per supply, without reset."""
    (input_pin,), (output,) = roles.inputs + roles.signals, roles.outputs
    corners = [get_corner(point.corner) for point in points]
    if len({(corner.process, corner.temp) for corner in corners}) != 1:
        raise ConfigureError(f"corners {', '.join(point.corner for point in points)} differ in process or "
                             f"temperature, so one deck cannot settle them")

    def ports(k, into, out):
        nets = {input_pin: f"{into}{k}", output: f"{out}{k}"} | {pin: f"{pin}{k}" for pin in roles.bias}
        bench = {"VPWR": f"VPWR{k}", "VPB": f"VPB{k}", "VGND": f"VGND{k}", "VNB": f"VNB{k}"}
        return " ".join(nets.get(port, bench.get(net, net))
                        for port, net in zip(cell.ports, roles.bench_ports(cell.ports)))

    benches = []
    for k, point in enumerate(points):
        sources = "\n".join(f"VB{k}_{index} {pin}{k} 0 dc 0" for index, pin in enumerate(roles.bias))
        benches.append(render("settle.bench", k=k, vdd=f"{point.vdd:g}", bias=sources, stage=cell.name,
                              dut=ports(k, "IN", "OUT"), load=ports(k, "OUT", "LOAD")))
    second = FIRST + EDGE + WINDOW
    tstop = second + EDGE + WINDOW
    runs = []
    for number, assignment in enumerate(chosen):
        levels = [f"alter VB{k}_{index} dc={point.level(level):.6g}"
                  for k, point in enumerate(points) for index, level in enumerate(assignment.levels)]
        dc, tran, fields = [], [], []
        for k in range(len(points)):
            out = f"v(OUT{k})"
            dc += [f"let dc_low_{k} = {out}[0]", f"let dc_high_{k} = {out}[last]",
                   f'set dc_low_{k} = "$&dc_low_{k}"', f'set dc_high_{k} = "$&dc_high_{k}"']
            tran += [f"meas tran before_{k} find {out} at={FIRST:g}",
                     f"meas tran first_min_{k} min {out} from={FIRST:g} to={second:g}",
                     f"meas tran first_max_{k} max {out} from={FIRST:g} to={second:g}",
                     f"meas tran between_{k} find {out} at={second:g}",
                     f"meas tran second_min_{k} min {out} from={second:g} to={tstop:g}",
                     f"meas tran second_max_{k} max {out} from={second:g} to={tstop:g}"]
            fields += [f"dc_low_{k}=$dc_low_{k}", f"dc_high_{k}=$dc_high_{k}"]
            fields += [f"{name}_{k}=$&{name}_{k}" for name in Levels.FIELDS[2:]]
        runs.append(render("settle.run", run=f"r{number}", levels="\n".join(levels), dc_step=f"{1 / DC_POINTS:g}",
                           dc_readings="\n".join(dc), tstep=f"{STEP:g}", tstop=f"{tstop:g}",
                           tran_readings="\n".join(tran), fields=" ".join(fields)))
    return render("settle.sp", stage=cell.name, corners=", ".join(point.corner for point in points),
                  header=header(corners[0], [cell.file]), first=f"{FIRST:g}", first_end=f"{FIRST + EDGE:g}",
                  second=f"{second:g}", second_end=f"{second + EDGE:g}", benches="\n".join(benches),
                  saves=" ".join(f"v(OUT{k})" for k in range(len(points))), runs="\n".join(runs))


def read_levels(rows, chosen, points, folder, stop=FIRST + 2 * (EDGE + WINDOW)):
    """Readings by (configuration, corner) from the result rows; a missing or unreadable one fails."""
    by_run = {str(row.get("run")): row for row in rows}
    found = {}
    for number, assignment in enumerate(chosen):
        row = by_run.get(f"r{number}")
        if row is None:
            raise ConfigureError(f"{folder}/deck.sp: no result row for {assignment.name}")
        end = row.get("end")
        if not isinstance(end, float) or end < stop * (1 - 1e-9):
            raise ConfigureError(f"{folder}/deck.sp: the transient of {assignment.name} ended at {end} s, "
                                 f"before its stop time {stop:g} s")
        for k, point in enumerate(points):
            values = [row.get(f"{name}_{k}") for name in Levels.FIELDS]
            if not all(isinstance(value, float) for value in values):
                raise ConfigureError(f"{folder}/deck.sp: readings of {assignment.name} at {point.corner} are not "
                                     f"all numbers: {values}")
            found[(assignment.name, point.corner)] = Levels(*values)
    return found


def settle(cell, roles, points, chosen, folder):
    """Readings of every assignment of CHOSEN at every supply of POINTS, from one ngspice process."""
    if not chosen:
        return {}, None
    result = run_batch(settle_deck(cell, roles, points, chosen), folder,
                       [f"r{number}" for number in range(len(chosen))])
    return read_levels(result.rows, chosen, points, folder), result


# WHOLE STEP

@dataclass
class StageResult:
    stage: str
    pins: tuple
    proposals: list
    settled: dict = field(default_factory=dict)     # (configuration, corner) to (Levels, reason)

    def kept(self):
        return [p.assignment.name for p in self.proposals if p.proposed and self.works(p.assignment.name)]

    def works(self, name):
        readings = [value for (configuration, _), value in self.settled.items() if configuration == name]
        return bool(readings) and all(reason is None for _, reason in readings)


def configure(names, corner_names, folder, jobs=1, label="pimro configure"):
    """Proposals and settled readings of every stage of NAMES at every corner of CORNER_NAMES, one ngspice
    process per stage."""
    folder = Path(folder)
    points = measure_all(corner_names, folder, label)
    results, batches = {}, []
    for name in names:
        cell, roles = stage_cell(name)
        proposals = propose(cell, roles, points)
        results[name] = StageResult(name, tuple(roles.bias), proposals)
        batches.append((name, cell, roles, [proposal for proposal in proposals if proposal.proposed]))

    seconds = {"load": 0.0, "total": 0.0, "runs": 0, "processes": 0}
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(settle, cell, roles, list(points.values()), [p.assignment for p in chosen],
                               folder / f"settle_{name}"): (name, chosen)
                   for name, cell, roles, chosen in batches}
        for done, future in enumerate(as_completed(futures), 1):
            name, chosen = futures[future]
            readings, run = future.result()
            if run is not None:
                seconds["load"] += run.seconds_load
                seconds["total"] += run.seconds_total
                seconds["runs"] += run.transients * len(points)
                seconds["processes"] += 1
            for proposal in chosen:
                for corner_name, point in points.items():
                    levels = readings[(proposal.assignment.name, corner_name)]
                    results[name].settled[(proposal.assignment.name, corner_name)] = (
                        levels, judge(point.vdd, proposal.inverting, levels))
            print(f"{label}: batch settle_{name} done, {done} of {len(futures)}, {seconds['runs']} settled so far",
                  file=sys.stderr, flush=True)
    return points, results, seconds


# DATA FILE

def write_data(path, run_id, points, results):
    """The kept configurations, which the wrapper cells are built from."""
    lines = [f"# Generated by `pimro configure` (pimro/configure.py) in run {run_id}: the configurations of each",
             "# stage that settled at every supply. Bias levels in volts as the run measured them.", ""]
    for point in points.values():
        lines += [f"[bias.{point.corner}]", f"vdd = {point.vdd:g}", f"vbn = {point.vbn:.4f}", f"vbp = {point.vbp:.4f}",
                  f"vthn = {point.vthn:.4f}", f"vthp = {point.vthp:.4f}", ""]
    for result in results.values():
        kept = result.kept()
        lines += [f"[stage.{result.stage}]", "pins = [" + ", ".join(f'"{pin}"' for pin in result.pins) + "]",
                  "kept = [", *(f'  "{name}",' for name in kept), "]", ""]
    Path(path).write_text("\n".join(lines))


def read_data(path=DATA):
    """Kept configurations by stage, each as (name, {pin: level}); a garbled file fails with its line."""
    path = Path(path)
    try:
        text = path.read_text()
        data = tomllib.loads(text)
    except FileNotFoundError:
        raise ConfigureError(f"{path}:0: configuration data file not found; `pimro configure` writes it") from None
    except tomllib.TOMLDecodeError as error:
        line = re.search(r"line (\d+)", str(error))
        raise ConfigureError(f"{path}:{line.group(1) if line else 0}: {error}") from None

    def line_of(word, nth=1):
        seen = 0
        for number, line in enumerate(text.splitlines(), 1):
            seen += word in line
            if seen == nth:
                return number
        return 0

    stages = data.get("stage")
    if not isinstance(stages, dict) or not stages:
        raise ConfigureError(f"{path}:0: no [stage.NAME] table")
    tags = {tag: level for level, tag in TAGS.items()}
    found = {}
    for stage, table in stages.items():
        pins, kept = table.get("pins"), table.get("kept")
        if not isinstance(pins, list) or not isinstance(kept, list) or not all(isinstance(v, str) for v in pins + kept):
            raise ConfigureError(f"{path}:{line_of(f'[stage.{stage}]')}: [stage.{stage}] needs pins and kept, "
                                 f"each a list of names")
        found[stage] = []
        for index, name in enumerate(kept):
            where = line_of(f'"{name}"', kept[:index + 1].count(name))
            parts = name.removeprefix(stage).split("_")[1:]
            if not name.startswith(stage) or len(parts) != len(pins) or any(part not in tags for part in parts):
                raise ConfigureError(f"{path}:{where}: {name} is not {stage} followed by one of "
                                     f"{', '.join(tags)} for each of {', '.join(pins) or 'no pin'}")
            if name in [known for known, _ in found[stage]]:
                raise ConfigureError(f"{path}:{where}: {name} is listed twice")
            found[stage].append((name, {pin: tags[part] for pin, part in zip(pins, parts)}))
    return found


# REPORT

def _dropped_rows(result, corner_names):
    """(configurations, reason, levels) of each dropped assignment; switch-model drops that share a reason
    and span every level of some pins are written as one row."""
    rows, by_reason = [], {}
    for proposal in result.proposals:
        if not proposal.proposed:
            by_reason.setdefault(proposal.reason(), []).append(proposal.assignment)
    for reason, members in by_reason.items():
        rows.append((_pattern(members), f"switch model: {reason}", "not settled"))
    for proposal in result.proposals:
        name = proposal.assignment.name
        if not proposal.proposed or result.works(name):
            continue
        reasons, levels = [], []
        for corner_name in corner_names:
            readings, reason = result.settled[(name, corner_name)]
            supply = f"{get_corner(corner_name).vdd:.2f} V"
            if reason:
                reasons.append(f"{supply}: {reason}")
            levels.append(f"{supply}: DC {readings.dc_low:.3f}/{readings.dc_high:.3f}, transient "
                          f"{readings.first_min:.3f}/{readings.second_max:.3f}")
        rows.append((f"`{name}`", "ngspice: " + "; ".join(reasons), "; ".join(levels)))
    return rows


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


def write_report(path, run_id, points, results, seconds):
    corner_names = list(points)
    lines = ["# Monitor stage configurations", "",
             f"Run {run_id} (`pimro configure`). Each assignment of Vdd, Vss, Vbn and Vbp to the bias pins of a "
             "stage is first judged by the switch model at each supply. Every proposal is then settled by ngspice "
             f"at each supply: a DC sweep of the input must bring the output within {RAIL_SHARE:.0%} of each "
             f"rail, and a transient must cross {LOW:.0%}, 50% and {HIGH:.0%} on both edges, each within "
             f"{WINDOW * 1e9:.0f} ns. A configuration is kept when it works at every supply.", "",
             "## Bias levels", "",
             "Generator outputs from one operating point per supply, and the thresholds of a minimum device "
             "(0.42/0.15 um, |Vds| 50 mV, extrapolated from the largest transconductance).", "",
             "| supply | Vbn | Vbp | Vthn | Vthp |", "|---|---|---|---|---|"]
    for point in points.values():
        lines.append(f"| {point.vdd:.2f} V | {point.vbn:.3f} V | {point.vbp:.3f} V | {point.vthn:.3f} V | "
                     f"{point.vthp:.3f} V |")
    lines += ["", "## Counts", "",
              "| stage | bias pins | assignments | proposed | kept | dropped by the switch model | "
              "dropped by ngspice |", "|---|---|---|---|---|---|---|"]
    for result in results.values():
        proposed = [p for p in result.proposals if p.proposed]
        kept = result.kept()
        lines.append(f"| `{result.stage}` | {' '.join(result.pins) or '-'} | {len(result.proposals)} | "
                     f"{len(proposed)} | {len(kept)} | {len(result.proposals) - len(proposed)} | "
                     f"{len(proposed) - len(kept)} |")
    lines += ["", "## Dropped assignments", "",
              "Levels are the output in volts with the input at 0 V and at the supply (DC), and its lowest point "
              "after the input rises and highest after it falls (transient).", "",
              "| assignments | reason | levels |", "|---|---|---|"]
    for result in results.values():
        for configurations, reason, levels in _dropped_rows(result, corner_names):
            lines.append(f"| {configurations} | {reason} | {levels} |")
    lines += ["", "## Cost", "",
              f"{seconds['processes']} ngspice processes settled {seconds['runs']} assignment and supply pairs "
              f"(a DC sweep and a {2 * WINDOW * 1e9:.0f} ns transient each) in {seconds['total']:.0f} s of ngspice "
              f"time, {seconds['load']:.0f} s of it loading the models.", ""]
    Path(path).write_text("\n".join(lines))


def compare_data(path, results):
    """Differences between the kept configurations of a run and those of the data file."""
    committed = {stage: [name for name, _ in kept] for stage, kept in read_data(path).items()}
    differences = []
    for stage, result in results.items():
        now, before = set(result.kept()), set(committed.get(stage, []))
        for name in sorted(now - before):
            differences.append(f"{name} is kept now and not in {path}")
        for name in sorted(before - now):
            differences.append(f"{name} is in {path} and not kept now")
    return differences


# COMMAND

def main(stages, jobs, check=False, command="pimro configure"):
    """Settle the stages (every stage of the port file when STAGES is empty) and write the data file and
    report, or with CHECK compare the kept configurations with the committed data file."""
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
        points, results, seconds = configure(names, list(STAGE_CORNERS), folder, jobs)
        whole = set(names) == set(known)
        write_data(folder / DATA.name, run_id, points, results)
        write_report(folder / REPORT.name, run_id, points, results, seconds)
        differences = compare_data(DATA, results) if check else []
        if whole and not check:
            flow.publish(DATA.parent, {DATA.name: folder / DATA.name})
            flow.publish(REPORT.parent, {REPORT.name: folder / REPORT.name})
    except Exception as error:
        flow.record_failure(folder, run_id, command, error, stages=names)
        raise
    counts = {name: {"assignments": len(result.proposals),
                     "proposed": sum(proposal.proposed for proposal in result.proposals),
                     "kept": len(result.kept())} for name, result in results.items()}
    flow.write_record(folder, command=command, run=run_id, corners=list(STAGE_CORNERS), stages=names,
                      counts=counts, ngspice_processes=seconds["processes"], settled=seconds["runs"],
                      seconds_model_load=round(seconds["load"], 2), seconds_ngspice=round(seconds["total"], 2),
                      seconds_wall=round(time.monotonic() - start, 2),
                      status="failed" if differences else "passed", differences=differences)
    for name, count in counts.items():
        print(f"{name}: {count['assignments']} assignments, {count['proposed']} proposed, {count['kept']} kept")
    if differences:
        for line in differences:
            print(line)
        raise ConfigureError(f"{len(differences)} kept configurations differ from {DATA} (run {run_id})")
    if check:
        print(f"kept configurations agree with {DATA} (run {run_id})")
    elif whole:
        print(f"wrote {DATA}\nwrote {REPORT}")
    else:
        print(f"wrote {folder / DATA.name} and {folder / REPORT.name} (not every stage, so not published)")
    return run_id
