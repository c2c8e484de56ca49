#!/usr/bin/env python3
import argparse
import contextlib
import json
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass
from datetime import datetime, timezone
from pathlib import Path
from unittest import mock

import numpy as np

from pimro import arcs
from pimro import characterise as ch
from pimro import flow, spice
from pimro.corners import corner as get_corner

ROOT = Path(__file__).resolve().parent.parent
CORNER = get_corner("tt_025C_1v80")
FOLDER = ROOT / "build" / "study" / "deck_options"
REPORT = ROOT / "reports" / "deck_options.md"
COMMAND = ".venv/bin/python tools/deck_options.py"
JOBS = 3
LOADS = []                     # 1-minute load average as each batch ends
REPEATS = 2                    # extra timing passes of the former and the chosen setting

LIMIT_PS = 1.0                 # a point passes within this many ps
LIMIT_SHARE = 0.01             # or within this share of the reference

# CI
CI_CORNERS = 3                 # each cell of the sample runs these same benches at three corners
CI_CORES = 2
CI_SECONDS = 816               # clean CI with the former decks
CI_LIMIT = 45 * 60
COST_RUN = "library-20261219T225021-13016"
COST_MS = {"sky130_fd_sc_hd__xnor2_1": 63, "sky130_fd_sc_hd__ebufn_2": 113, "pimro_inv": 36}  # 8 jobs, 8 cores


@dataclass(frozen=True)
class Cell:
    name: str
    library: str
    grid: ch.Grid


STAGE_GRID = ch.Grid(ch.geometric(0.01, 1.5, 9), ch.geometric(0.015, 0.2, 7))   # one grid for every stage then

CELLS = (
    Cell("sky130_fd_sc_hd__xnor2_1", "hd", ch.HD_GRID),
    Cell("sky130_fd_sc_hd__ebufn_2", "hd", ch.HD_GRID),
    Cell("pimro_inv", "monitor", STAGE_GRID),
)

# xnor2_1 fall_transition at 0.80 ns and 62.7 fF: cell, related pin, when, output edge, slew, load
ISSUE_POINT = ("sky130_fd_sc_hd__xnor2_1", "A", "!B", "fall", ch.HD_GRID.slews[7], ch.HD_GRID.loads[7])


@dataclass(frozen=True)
class Setting:
    name: str
    options: str = "method=gear reltol=1e-3 trtol=0.15"
    steps: int = 20            # over the shorter of input ramp and output edge
    edge_steps: int = 0        # when set, also at least this many over the output edge
    fixed: float = 0.0         # s, one largest step for every run

    def step_text(self):
        if self.fixed:
            return f"{self.fixed * 1e12:g} ps"
        text = f"1/{self.steps} of ramp or edge"
        return text + f", 1/{self.edge_steps} of edge" if self.edge_steps else text


GEAR_FINE = "method=gear reltol=1e-4 trtol=0.15"
FORMER = Setting("reltol 1e-3 (former)")  # the decks before issue 7
SETTINGS = (
    FORMER,
    Setting("steps 40", steps=40),
    Setting("steps 80", steps=80),
    Setting("reltol 1e-4", options=GEAR_FINE),
    Setting("trtol 7", options="method=gear reltol=1e-3"),
    Setting("trtol 1", options="method=gear reltol=1e-3 trtol=1"),
    Setting("trap", options="method=trap reltol=1e-3 trtol=0.15"),
    Setting("edge 40", edge_steps=40),
    Setting("edge 80", edge_steps=80),
    Setting("reltol 1e-4, steps 40", options=GEAR_FINE, steps=40),
    Setting("reltol 1e-4, edge 40", options=GEAR_FINE, edge_steps=40),
    Setting("trap, reltol 1e-4", options="method=trap reltol=1e-4 trtol=0.15"),
    Setting("trap, steps 40", options="method=trap reltol=1e-3 trtol=0.15", steps=40),
    Setting("trap, edge 80", options="method=trap reltol=1e-3 trtol=0.15", edge_steps=80),
)
FINE = Setting("1 ps", options=GEAR_FINE, fixed=1e-12)
REFERENCE = Setting("0.5 ps", options=GEAR_FINE, fixed=0.5e-12)


# DECKS

COUNTERS = {"iterations": re.compile(r"^Transient iterations = (\d+)"),
            "points": re.compile(r"^Transient timepoints = (\d+)"),
            "seconds": re.compile(r"^Transient analysis time = (\S+)")}


def after_tran(deck, line):
    """DECK with LINE after every tran command."""
    lines = []
    for text in deck.splitlines():
        lines.append(text)
        if text.startswith("tran "):
            lines.append(line)
    return "\n".join(lines)


def counters(log):
    """Run -> ngspice's own Newton iterations, time points and analysis time of its transient.

    ngspice prints running totals of the process, so each run takes the step from the run before.
    """
    found, run, totals = {}, None, dict.fromkeys(COUNTERS, 0.0)
    for line in log.splitlines():
        mark = spice.MARK.match(line.strip())
        if mark:
            run = found.setdefault(mark.group(1), {})
            continue
        for name, pattern in COUNTERS.items():
            match = pattern.match(line.strip())
            if match and run is not None and name not in run:
                run[name] = float(match.group(1)) - totals[name]
                totals[name] = float(match.group(1))
    return found


def by_bench(runs):
    groups = {}
    for run in runs:
        groups.setdefault(run.bench, []).append(run)
    return groups


@contextlib.contextmanager
def applied(setting):
    """Deck options and time step of SETTING in every deck that pimro.characterise builds meanwhile."""
    values = ch.run_values

    def header(corner, netlists):
        lines = spice.header(corner, netlists).splitlines()
        options = [index for index, line in enumerate(lines) if line.startswith(".option ")]
        if len(options) != 1:
            raise spice.SpiceError(f"deck header has {len(options)} .option lines, expected 1")
        lines[options[0]] = f".option {setting.options}"
        return "\n".join(lines)

    def run_values(cell, run, corner):
        found = values(cell, run, corner)
        step = float(found["tmax"])
        if setting.fixed:
            step = setting.fixed
        elif setting.edge_steps:
            step = min(step, ch.round_down(max(0.1e-12, run.edge_time / setting.edge_steps)))
        stop = float(found["tstop"])
        return found | {"tstep": f"{step:.6g}", "tmax": f"{step:.6g}", "t_end": f"{stop - step:.6g}"}

    with mock.patch.object(ch, "header", header), mock.patch.object(ch, "STEPS", setting.steps), \
            mock.patch.object(ch, "run_values", run_values):
        yield


@dataclass
class Batch:
    name: str
    setting: Setting
    cell: Cell
    spec: ch.CellSpec
    runs: list
    deck: str
    repeat: int = 0
    result: spice.BatchResult = None


def confirmed_delays(spec, states, folder):
    """Confirming delays with the former decks, so every setting runs a point to the same stop time."""
    runs = ch.confirm_runs(spec, states)
    with applied(FORMER):
        deck = ch.deck(spec, CORNER, "confirm", runs)
    result = spice.run_batch(deck, folder / f"confirm_{spec.name}", [run.id for run in runs])
    delays = {row["run"]: row["delay"] for row in result.rows}
    return {(index, related): max(delays[f"c{index}{related[0]}"], 1e-12)
            for index, state in enumerate(states) for related, _ in state.edges}


def cell_runs(folder, stride):
    """Every NLDM run of every state of each cell (every STRIDE-th one), with the cell's spec."""
    found = []
    for cell in CELLS:
        spec, recognition = flow.cell_spec(cell.name, cell.library)
        states = arcs.enumerate_arcs(recognition)
        confirmed = confirmed_delays(spec, states, folder)
        runs = [run for index, state in enumerate(states)
                for run in ch.nldm_runs(spec, state, index, cell.grid, confirmed)]
        found.append((cell, spec, runs[::stride]))
    return found


FOLDER_NAME = re.compile(r"[^\w.-]+")


def batches_of(settings, runs_of_cells, repeat=0):
    """One batch per setting, cell and bench, as the flow splits them."""
    batches = []
    for setting in settings:
        with applied(setting):
            for cell, spec, runs in runs_of_cells:
                for bench, mine in by_bench(runs).items():
                    name = f"{FOLDER_NAME.sub('_', setting.name).strip('_')}_{cell.name}_{bench}"
                    name += f"_repeat{repeat}" if repeat else ""
                    deck = after_tran(ch.deck(spec, CORNER, "nldm", mine), "rusage traniter tranpoints trantime")
                    batches.append(Batch(name, setting, cell, spec, mine, deck, repeat))
    return batches


def run_all(batches, folder):
    """Every batch on JOBS ngspice processes, the finest fixed steps and the largest batches first.

    The order mixes the settings, so that each one is timed under the same load. Any failure stops the study.
    """
    order = sorted(batches, key=lambda batch: (-(batch.setting.fixed and 1 / batch.setting.fixed),
                                               -len(batch.runs)))
    failures = []
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        futures = {pool.submit(spice.run_batch, batch.deck, folder / "batches" / batch.name,
                               [run.id for run in batch.runs]): batch for batch in order}
        for done, future in enumerate(as_completed(futures), 1):
            batch = futures[future]
            try:
                batch.result = future.result()
            except spice.SpiceError as error:
                failures.append(f"batch {batch.name}: {ch.failing(batch.spec, batch.runs, error)}")
            LOADS.append(os.getloadavg()[0])
            print(f"deck_options: {batch.name} {'failed' if batch.result is None else 'done'}, {done} of "
                  f"{len(batches)}", file=sys.stderr, flush=True)
    if failures:
        raise SystemExit("\n".join(failures))


# COMPARISON

def point_key(cell, run):
    return (cell.name, run.related, run.pin, run.when, run.bench, run.table_edge, run.slew, run.load)


def describe(key, quantity):
    name, related, pin, when, bench, edge, slew, load = key
    table = f"cell_{edge}" if quantity == "delay" else f"{edge}_transition"
    state = f"{related}->{pin} {when}".strip() + ("" if bench == "plain" else f" {bench}")
    return f"{name.removeprefix('sky130_fd_sc_hd__')} {state} {table}, {slew:.3g} ns, {load * 1e3:.3g} fF"


def measured(batches):
    """Setting -> repeat -> point -> {delay, transition} in s, and setting -> repeat -> cell -> totals of
    transients, analysis seconds, Newton iterations, time points and ngspice's transient seconds."""
    values, costs = {}, {}
    for batch in batches:
        rows = {str(row["run"]): row for row in batch.result.rows}
        counted = counters(batch.result.log)
        mine = values.setdefault(batch.setting.name, {}).setdefault(batch.repeat, {})
        spent = costs.setdefault(batch.setting.name, {}).setdefault(batch.repeat, {}).setdefault(
            batch.cell.name, dict.fromkeys(("transients", "wall", "iterations", "points", "seconds"), 0.0))
        for run in batch.runs:
            mine[point_key(batch.cell, run)] = {quantity: rows[run.id][quantity]
                                               for quantity in ("delay", "transition") if quantity in rows[run.id]}
            missing = set(COUNTERS) - set(counted.get(run.id, {}))
            if missing:
                raise SystemExit(f"batch {batch.name} run {run.id}: no {', '.join(sorted(missing))} in the log")
            for name in COUNTERS:
                spent[name] += counted[run.id][name]
        spent["transients"] += batch.result.transients
        spent["wall"] += batch.result.seconds_total - batch.result.seconds_load
    return values, costs


def compare(values, reference, quantity):
    """Largest error in ps and in share, each with its point, the points outside the limit, and the largest
    use of the limit (the smaller of error over LIMIT_PS and share over LIMIT_SHARE)."""
    worst_ps, worst_share, outside, used = (0.0, None), (0.0, None), [], 0.0
    for key, found in values.items():
        if quantity not in found:
            continue
        error = found[quantity] - reference[key][quantity]
        share = error / reference[key][quantity]
        if abs(error * 1e12) > abs(worst_ps[0]):
            worst_ps = (error * 1e12, key)
        if abs(share) > abs(worst_share[0]):
            worst_share = (share, key)
        use = min(abs(error * 1e12) / LIMIT_PS, abs(share) / LIMIT_SHARE)
        used = max(used, use)
        if use > 1:
            outside.append(key)
    return {"worst_ps": worst_ps, "worst_share": worst_share, "outside": outside, "used": used}


def per_transient(costs, what, cell=None):
    """Mean of WHAT per transient over every repeat of a setting, of one cell or of all."""
    totals = [spent[name] for spent in costs.values() for name in spent if cell in (None, name)]
    return sum(total[what] for total in totals) / sum(total["transients"] for total in totals)


def ci_added(costs, name, counts):
    """Seconds that setting NAME adds to CI: the library run's cost of each cell scaled by our ratio of Newton
    iterations of NAME to the former decks, over the CI's transients and cores."""
    return sum(CI_CORNERS * counts[cell] * COST_MS[cell] / 1e3
               * (per_transient(costs[name], "iterations", cell)
                  / per_transient(costs[FORMER.name], "iterations", cell) - 1)
               for cell in COST_MS) / CI_CORES


def largest_change(values, reference, quantity):
    changes = [abs(found[quantity] - reference[key][quantity]) for key, found in values.items() if quantity in found]
    shares = [abs(found[quantity] / reference[key][quantity] - 1) for key, found in values.items() if quantity in found]
    return max(changes) * 1e12, max(shares)


# WAVEFORMS

def crossing(times, volts, level, falling):
    """First crossing of LEVEL in the direction of the edge, linear between points as in meas."""
    above = volts > level if falling else volts < level
    after = np.nonzero(above[:-1] & ~above[1:])[0]
    if not len(after):
        raise SystemExit(f"waveform never crosses {level} V")
    k = after[0]
    return times[k] + (level - volts[k]) * (times[k + 1] - times[k]) / (volts[k + 1] - volts[k])


def edge_times(times, volts, falling):
    first, last = (0.8, 0.2) if falling else (0.2, 0.8)
    return crossing(times, volts, first * CORNER.vdd, falling), crossing(times, volts, last * CORNER.vdd, falling)


def waveform(batches, key, setting, folder):
    """Time points and output voltage of one run of SETTING, rerun alone with its waveform written, with its
    transition and largest step."""
    batch = next(batch for batch in batches if batch.setting == setting and not batch.repeat
                 and any(point_key(batch.cell, run) == key for run in batch.runs))
    run = next(run for run in batch.runs if point_key(batch.cell, run) == key)
    with applied(setting):
        deck = ch.deck(batch.spec, CORNER, "nldm", [run])
        tmax = float(ch.run_values(batch.spec, run, CORNER)["tmax"])
    place = folder / "waves" / f"{batch.name}_{run.id}"
    result = spice.run_batch(after_tran(deck, f"wrdata wave v({run.pin})"), place, [run.id])
    data = np.loadtxt(place / "wave")
    return data[:, 0], data[:, 1], result.rows[0]["transition"], tmax


def decompose(batches, values, key, setting, folder):
    """Transition error of SETTING at one point, split into the share of meas interpolating between its time
    points and the share of its solution itself."""
    falling = key[5] == "fall"
    fine_times, fine_volts, _, _ = waveform(batches, key, REFERENCE, folder)
    times, volts, transition, tmax = waveform(batches, key, setting, folder)
    if abs(transition - values[setting.name][0][key]["transition"]) > 0.01e-12:
        raise SystemExit(f"{describe(key, 'transition')}: {setting.name} run alone gives {transition:g} s, "
                         f"in its batch {values[setting.name][0][key]['transition']:g} s")
    start, end = edge_times(fine_times, fine_volts, falling)
    mine_start, mine_end = edge_times(times, volts, falling)
    sampled = np.interp(times, fine_times, fine_volts)
    sampled_start, sampled_end = edge_times(times, sampled, falling)
    window = slice(np.searchsorted(times, mine_start) - 1, np.searchsorted(times, mine_end) + 1)
    return {
        "reference_ps": (end - start) * 1e12,
        "setting_ps": (mine_end - mine_start) * 1e12,
        "interpolation_ps": ((sampled_end - sampled_start) - (end - start)) * 1e12,
        "solution_ps": ((mine_end - mine_start) - (sampled_end - sampled_start)) * 1e12,
        "points": int(window.stop - window.start - 2),
        "tmax_ps": tmax * 1e12,
        "largest_step_ps": float(np.max(np.diff(times[window]))) * 1e12,
        "solution_mv": float(np.max(np.abs(volts[window] - sampled[window]))) * 1e3,
    }


# REPORT

def error_rows(settings, errors, quantity):
    rows = ["| setting | options | largest step | largest error ps | largest error % | points outside | limit used |",
            "|---|---|---|---|---|---|---|"]
    for setting in settings:
        found = errors[setting.name][quantity]
        ps, share = found["worst_ps"], found["worst_share"]
        rows.append(f"| {setting.name} | `{setting.options}` | {setting.step_text()} "
                    f"| {ps[0]:+.2f} ({describe(ps[1], quantity)}) "
                    f"| {share[0] * 100:+.2f} ({describe(share[1], quantity)}) "
                    f"| {len(found['outside'])} | {found['used']:.2f} |")
    return rows


def report(run_id, commit, seconds, values, errors, costs, counts, convergence, repeats, parts, chosen):
    names = [cell.name.removeprefix("sky130_fd_sc_hd__") for cell in CELLS]
    reference = values[REFERENCE.name][0]
    former = errors[FORMER.name]["transition"]
    longer = sum(values[FORMER.name][0][key]["transition"] > reference[key]["transition"]
                 for key in former["outside"])
    total = sum(counts.values())
    lines = [
        f"Written by `{COMMAND}` (run `{run_id}`, commit {commit[:12]}, {seconds / 60:.0f} min with {JOBS} ngspice "
        f"processes at once).",
        "",
        "# Deck options and transition accuracy",
        "",
        f"We ran every NLDM grid point of every sensitising state of xnor2_1, ebufn_2 (plain, three-state enable "
        f"and disable benches) and `pimro_inv` at {CORNER.name}, {total} transients per setting, under each setting "
        f"below and under a reference with a fixed largest step of {REFERENCE.fixed * 1e12:g} ps and "
        f"`{REFERENCE.options}`. Each point gets the same stop time under every setting, from confirming runs with "
        f"the former decks. The disable bench measures delay only.",
        "",
        f"A point passes when it is within {LIMIT_PS:g} ps or {LIMIT_SHARE:.0%} of the reference. The limit used "
        f"is the largest, over the points, of the smaller of |error| / {LIMIT_PS:g} ps and |error| / "
        f"{LIMIT_SHARE:.0%}, so a value above 1 means a point outside. Errors are ours minus the reference, each "
        f"largest one with its own point. The former decks use `{FORMER.options}`. A largest step of 1/20 of ramp "
        f"or edge is the rule of `pimro/characterise.py` (`STEPS`), the shorter "
        f"of the input ramp (0 to 100%) and the output edge estimate (`edge_time`) over 20, and 1/40 of edge "
        f"adds a cap of that estimate over 40.",
        "",
        "## Reference",
        "",
        f"The fine run of the issue ({FINE.fixed * 1e12:g} ps, reltol 1e-4) is close to converged. Halving its "
        f"step to {REFERENCE.fixed * 1e12:g} ps moved no delay by "
        f"more than {convergence['delay'][0]:.3f} ps ({convergence['delay'][1]:.3%}) and no transition by more than "
        f"{convergence['transition'][0]:.3f} ps ({convergence['transition'][1]:.3%}).",
        "",
        "## Transition error",
        "",
        *error_rows((*SETTINGS, FINE), errors, "transition"),
        "",
        f"Under the former decks {len(former['outside'])} transitions lie outside the limit, and {longer} of them "
        f"are longer than the reference.",
        "",
        "## Delay error",
        "",
        *error_rows((*SETTINGS, FINE), errors, "delay"),
        "",
        "## Cost",
        "",
        f"Wall time per transient is the analysis time of a batch (with `reset` and `stop when`, model load "
        f"excluded) over its transients, with {JOBS} batches at once. The 1-minute load average of the machine "
        f"({os.cpu_count()} cores) was {np.mean(LOADS):.1f} on average and {max(LOADS):.1f} at most as batches ended, "
        f"our own included. "
        + (f"The former and the chosen setting were run {REPEATS} more times, mixed with each other, and their "
           f"figures are the mean over all passes. " if repeats else "")
        + f"Because wall time varies between passes of one setting, settings are compared by ngspice's Newton "
        f"iterations per transient, which do not. The added CI time scales the cost of each cell in run {COST_RUN} ("
        + ", ".join(f"{name} {COST_MS[cell.name]} ms" for name, cell in zip(names, CELLS))
        + f", 8 jobs on 8 cores) by the ratio of iterations of the setting to the former one, over the "
        f"{CI_CORNERS * total} NLDM transients of the CI sample ({CI_CORNERS} corners) on {CI_CORES} cores. The "
        f"`reset` before each transient does not scale with iterations, so this overstates a change.",
        "",
        "ngspice analysis ms is the transient time that ngspice reports itself (`rusage trantime`), without the "
        "`reset`. Iterations and time points are per transient.",
        "",
        "| setting | iterations | time points | ngspice analysis ms | "
        + " | ".join(f"wall ms {name}" for name in names) + " | wall ms all | added to CI s |",
        "|---|---|---|---|" + "---|" * (len(names) + 2),
    ]
    for setting in (*SETTINGS, FINE, REFERENCE):
        mine = costs[setting.name]
        lines.append(
            f"| {setting.name} | {per_transient(mine, 'iterations'):.0f} | {per_transient(mine, 'points'):.0f} "
            f"| {1e3 * per_transient(mine, 'seconds'):.0f} | "
            + " | ".join(f"{1e3 * per_transient(mine, 'wall', cell.name):.0f}" for cell in CELLS)
            + f" | {1e3 * per_transient(mine, 'wall'):.0f} | {ci_added(costs, setting.name, counts):+.0f} |")
    if repeats:
        lines += ["", "Each pass alone:", "",
                  "| setting | pass | iterations | ngspice analysis ms | wall ms all |", "|---|---|---|---|---|"]
        for name, repeat in repeats["passes"]:
            mine = {repeat: costs[name][repeat]}
            lines.append(f"| {name} | {repeat + 1} | {per_transient(mine, 'iterations'):.0f} "
                         f"| {1e3 * per_transient(mine, 'seconds'):.0f} | {1e3 * per_transient(mine, 'wall'):.0f} |")
        lines += ["", f"The repeats gave the same delays and transitions as the first pass within "
                      f"{repeats['change_ps']:.3g} ps."]
    lines += [
        "",
        "## Where the error comes from",
        "",
        "Each point below was rerun alone under the reference and under a setting, with its output waveform written. "
        "Measuring the reference waveform at the setting's time points, linear between them as `meas` does, gives "
        "the part of the error that comes from interpolation. The rest comes from the setting's solution itself, "
        "whose largest voltage error over the edge is shown. Where the largest step over the edge equals tmax, "
        "tmax sets the time points there, and where it is smaller, ngspice's truncation-error control does. The "
        "first point is the one of the issue, and the others are the largest errors of the former decks in ps "
        "and in %.",
        "",
        "| point | setting | reference ps | setting ps | from interpolation ps | from the solution ps "
        "| time points inside the edge | tmax ps | largest step ps | largest voltage error mV |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    for key, name, part in parts:
        lines.append(
            f"| {describe(key, 'transition')} | {name} | {part['reference_ps']:.2f} | {part['setting_ps']:.2f} "
            f"| {part['interpolation_ps']:+.2f} | {part['solution_ps']:+.2f} | {part['points']} "
            f"| {part['tmax_ps']:.1f} | {part['largest_step_ps']:.1f} | {part['solution_mv']:.1f} |")
    lines += ["", "## Choice", ""]
    if chosen is None:
        lines.append("No setting with `method=gear`, which the architecture fixes, brings every point within the "
                     "limit, so the former setting stays.")
    else:
        added = ci_added(costs, chosen.name, counts)
        verdict = "within" if CI_SECONDS + added <= CI_LIMIT else "past"
        lines.append(
            f"The cheapest setting with `method=gear`, which the architecture fixes, and every point within the "
            f"limit is {chosen.name} (`{chosen.options}`, "
            f"{chosen.step_text()}), with {errors[chosen.name]['transition']['used']:.2f} of the limit used on "
            f"transition and {errors[chosen.name]['delay']['used']:.2f} on delay. It adds {added:+.0f} s to the "
            f"{CI_SECONDS} s of the clean CI run with the former decks, {verdict} the {CI_LIMIT // 60} minutes.")
    return "\n".join(lines) + "\n"


# STUDY

def main():
    parser = argparse.ArgumentParser(description="Accuracy and cost of deck option settings against a fine run")
    parser.add_argument("--stride", type=int, default=1, help="take every Nth run of a cell (a quick look)")
    arguments = parser.parse_args()

    started = time.monotonic()
    stamp = datetime.now(timezone.utc).strftime("%Y%m%dT%H%M%S")
    run_id = f"deck-options-{stamp}-{os.getpid()}"
    folder = FOLDER / run_id
    folder.mkdir(parents=True)
    commit = subprocess.run(["git", "rev-parse", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                            check=True).stdout.strip()
    print(f"deck_options: run {run_id}", file=sys.stderr, flush=True)

    # ALL SETTINGS
    runs_of_cells = cell_runs(folder, arguments.stride)
    counts = {cell.name: len(runs) * arguments.stride for cell, _, runs in runs_of_cells}
    batches = batches_of((*SETTINGS, FINE, REFERENCE), runs_of_cells)
    run_all(batches, folder)
    values, costs = measured(batches)
    reference = values[REFERENCE.name][0]
    errors = {name: {quantity: compare(found[0], reference, quantity) for quantity in ("delay", "transition")}
              for name, found in values.items()}
    convergence = {quantity: largest_change(values[FINE.name][0], reference, quantity)
                   for quantity in ("delay", "transition")}
    # The architecture fixes method=gear, so a trap setting is shown but not chosen.
    passing = [setting for setting in SETTINGS if "method=gear" in setting.options
               and not errors[setting.name]["delay"]["outside"] and not errors[setting.name]["transition"]["outside"]]
    chosen = min(passing, key=lambda setting: ci_added(costs, setting.name, counts), default=None)

    # TIMING REPEATS
    repeats = None
    if chosen is not None and chosen != FORMER:
        extra = [batch for repeat in range(1, REPEATS + 1)
                 for batch in batches_of((FORMER, chosen), runs_of_cells, repeat)]
        run_all(extra, folder)
        batches += extra
        values, costs = measured(batches)
        change = max(abs(found[repeat][key][quantity] - found[0][key][quantity])
                     for found in (values[FORMER.name], values[chosen.name]) for repeat in found
                     for key in found[repeat] for quantity in found[repeat][key])
        repeats = {"passes": [(setting.name, repeat) for repeat in range(REPEATS + 1) for setting in (FORMER, chosen)],
                   "change_ps": change * 1e12}

    # WAVEFORMS
    former = errors[FORMER.name]["transition"]
    issue = [key for key in reference if (key[0], key[1], key[3], key[5], key[6], key[7]) == ISSUE_POINT]
    points = dict.fromkeys((*issue, former["worst_ps"][1], former["worst_share"][1]))
    parts = [(key, setting.name, decompose(batches, values, key, setting, folder))
             for key in points for setting in dict.fromkeys((FORMER, chosen or FORMER))]

    seconds = time.monotonic() - started
    record = {
        "run": run_id, "commit": commit, "seconds_wall": round(seconds, 1), "chosen": chosen and chosen.name,
        "load_average": LOADS,
        "settings": {setting.name: {"options": setting.options, "step": setting.step_text()}
                     for setting in (*SETTINGS, FINE, REFERENCE)},
        "costs": {name: {str(repeat): spent for repeat, spent in found.items()} for name, found in costs.items()},
        "values": {name: [[list(key), point] for key, point in found[0].items()] for name, found in values.items()},
        "parts": [[list(key), name, part] for key, name, part in parts],
    }
    (folder / "results.json").write_text(json.dumps(record, indent=1) + "\n")
    text = report(run_id, commit, seconds, values, errors, costs, counts, convergence, repeats, parts, chosen)
    (REPORT if arguments.stride == 1 else folder / "report.md").write_text(text)
    print(text)


if __name__ == "__main__":
    main()
