#!/usr/bin/env python3
import argparse
import dataclasses
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from contextlib import contextmanager
from pathlib import Path
from unittest import mock

import numpy as np

from deck_options import after_tran, counters
from pimro import characterise as ch
from pimro import flow, spice
from pimro.arcs import ArcState
from pimro.configure import read_data
from pimro.corners import STAGE_CORNERS
from pimro.corners import corner as get_corner
from pimro.netlist import read_cell

ROOT = Path(__file__).resolve().parent.parent
FOLDER = ROOT / "build" / "study" / "monitor_grid"
REPORT = ROOT / "reports" / "monitor_grid.md"
COMMAND = ".venv/bin/python tools/monitor_grid.py"
JOBS = 2

RATIOS = ((1.5, 1.5), (1.5, 2.0), (2.0, 2.0), (3.0, 3.0))    # largest neighbour ratios tried, slews and loads
LIMIT_PS = 2.0                 # signoff's arcs check between grid points: 2 ps or 5%
LIMIT_SHARE = 0.05
MARGIN = 0.5                   # the chosen ratio keeps interpolation within this share of that allowance
STEP_LIMIT = 0.01              # delay and transition within 1% of a run at a tenth of the step
FINER = 10
GROUPS = ("transition", "delay kept", "delay changing")

NEGATIVE = (("rise", "fall"), ("fall", "rise"))
PORTS = ("A", "VGND", "VNB", "VPB", "VPWR", "Y")
GENERATORS = {"VBN": "XVBN VBN VGND VNB VPWR pimro_vbn_gen", "VBP": "XVBP VBP VGND VPB VPWR pimro_vbp_gen"}


# CONFIGURATIONS

def slowest(candidates):
    """Per supply, the configuration of each stage with the longest settle delay, slowest stage first."""
    chosen = {}
    for corner_name in STAGE_CORNERS:
        picks = [max((candidate for candidate in pool if candidate.in_library()),
                     key=lambda candidate: candidate.timings[corner_name].slowest)
                 for pool in candidates.values() if any(candidate.in_library() for candidate in pool)]
        chosen[corner_name] = sorted(picks, key=lambda candidate: -candidate.timings[corner_name].slowest)
    return chosen


def wrapper(candidate):
    """A configuration as a cell of its own for this study: bias pins tied to a rail, or to a generator placed
    inside, since the library's wrappers bring VBN and VBP out."""
    stage = read_cell(ROOT / "stages" / f"{candidate.stage}.spice", candidate.stage)
    nets = dict(candidate.bias)
    lines = [f".subckt {candidate.name} {' '.join(PORTS)}"]
    lines += [GENERATORS[level] for level in sorted(set(nets.values())) if level in GENERATORS]
    lines.append(f"XSTAGE {' '.join(nets.get(port, port) for port in stage.ports)} {candidate.stage}")
    lines.append(f".ends {candidate.name}")
    return "\n".join(lines)


def write_wrappers(candidates, path):
    stages = sorted({candidate.stage for candidate in candidates})
    includes = [f".include {ROOT / 'stages' / name}.spice" for name in
                (*stages, "pimro_vbn_gen", "pimro_vbp_gen")]
    path.parent.mkdir(parents=True, exist_ok=True)
    # A stage with no bias pin is its own configuration
    path.write_text("\n".join(includes + [wrapper(candidate) for candidate in candidates if candidate.bias]) + "\n")
    return path


def cell_of(candidate, netlist):
    spec = ch.CellSpec(candidate.name, "monitor", str(netlist), PORTS, ("A",), ("Y",))
    state = ArcState(candidate.name, "A", "Y", "combinational", "negative_unate", (), "", NEGATIVE)
    return spec, [state]


# GRIDS AND RUNS

def midpoints(values):
    return tuple((low + high) / 2 for low, high in zip(values, values[1:]))


def renamed(runs, prefix):
    return [dataclasses.replace(run, id=f"{prefix}{run.id}") for run in runs]


def ratio_grid(grid, ratios):
    """A grid over the same range as GRID with neighbours at most RATIOS (slews, loads) apart."""
    return ch.Grid(ch.spread(grid.slews[0], grid.slews[-1], ratios[0]),
                   ch.spread(grid.loads[0], grid.loads[-1], ratios[1]))


@contextmanager
def finer(factor):
    """Every deck built meanwhile takes a largest step FACTOR times finer than the flow's own."""
    rule = ch.largest_step
    with mock.patch.object(ch, "largest_step", lambda cell, ramp, edge: rule(cell, ramp, edge) / factor):
        yield


@contextmanager
def former():
    """Every deck built meanwhile takes the largest step of the hd cells, the shorter of ramp and edge over 20."""
    with mock.patch.object(ch, "largest_step", lambda cell, ramp, edge: min(ramp, edge) / ch.STEPS):
        yield


def batch(name, spec, corner_name, runs):
    deck = after_tran(ch.deck(spec, get_corner(corner_name), "nldm", runs), "rusage traniter tranpoints trantime")
    return flow.Batch(name, spec, runs, deck)


def run_batches(batches, folder):
    """Run every batch, JOBS at once, and return its rows and ngspice counters by run, and its BatchResult."""
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        futures = {item.name: pool.submit(spice.run_batch, item.deck, folder / item.name, [run.id for run in item.runs])
                   for item in batches}
    found = {}
    for item in batches:
        result = futures[item.name].result()
        rows = {str(row["run"]): row for row in result.rows}
        found[item.name] = (rows, counters(result.log), result)
    return found


def grid_of_runs(runs):
    return {(run.table_edge, run.slew, run.load): run for run in runs}


# ANALYSIS

def allowance(error, value):
    """|ERROR| in units of the check's allowance, the smaller of 2 ps and 5% of VALUE."""
    return min(abs(error) / (LIMIT_PS * 1e-12), abs(error) / (LIMIT_SHARE * abs(value)))


def interpolation(grid, rows, runs, middle_rows, middle_runs):
    """Worst bilinear interpolation error at the middle of every grid cell, in units of the allowance, with its
    point, for transitions, for delays of tables that keep their sign and for delays of tables that change it."""
    corners, middles = grid_of_runs(runs), grid_of_runs(middle_runs)
    worst = {group: (0.0, None, 0.0, 0.0) for group in GROUPS}
    for edge in ("rise", "fall"):
        delays = [rows[run.id]["delay"] for run in runs if run.table_edge == edge]
        for quantity in ("delay", "transition"):
            group = quantity if quantity == "transition" else \
                "delay kept" if min(delays) > 0 or max(delays) < 0 else "delay changing"
            for i in range(len(grid.slews) - 1):
                for j in range(len(grid.loads) - 1):
                    around = [rows[corners[(edge, grid.slews[a], grid.loads[b])].id][quantity]
                              for a in (i, i + 1) for b in (j, j + 1)]
                    point = (edge, (grid.slews[i] + grid.slews[i + 1]) / 2, (grid.loads[j] + grid.loads[j + 1]) / 2)
                    measured = middle_rows[middles[point].id][quantity]
                    error = np.mean(around) - measured
                    share = allowance(error, measured)
                    if share > worst[group][0]:
                        worst[group] = (share, point, error, measured)
    return worst


def step_errors(rows, reference_rows, runs, reference_runs):
    """Largest relative difference of delay and transition from the finer runs, with its point."""
    worst = {}
    for quantity in ("delay", "transition"):
        found = (0.0, None)
        for run, fine in zip(runs, reference_runs):
            value, reference = rows[run.id][quantity], reference_rows[fine.id][quantity]
            share = abs(value - reference) / abs(reference)
            if share >= found[0]:
                found = (share, (run.table_edge, run.slew, run.load), value, reference)
        worst[quantity] = found
    return worst


# TEXT

def seconds_text(value):
    for unit, scale in (("us", 1e-6), ("ns", 1e-9), ("ps", 1e-12)):
        if abs(value) >= scale:
            return f"{value / scale:.4g} {unit}"
    return f"{value / 1e-15:.4g} fs"


def point_text(point):
    edge, slew, load = point
    return f"{edge}, {slew:.4g} ns, {load * 1e3:.4g} fF"


def grid_text(grid):
    return (f"{len(grid.slews)} slews {grid.slews[0]:.4g} to {grid.slews[-1]:.4g} ns, {len(grid.loads)} loads "
            f"{grid.loads[0] * 1e3:.4g} to {grid.loads[-1] * 1e3:.4g} fF")


# STUDY

def study(folder, run_id):
    started = time.monotonic()
    candidates = read_data()
    chosen = slowest(candidates)
    everyone = list({candidate.name: candidate for picks in chosen.values() for candidate in picks}.values())
    netlist = write_wrappers(everyone, folder / "wrappers.spice")
    tally = flow.Tally("monitor grid")
    pairs, failed = {}, {}
    for corner_name, picks in chosen.items():
        for candidate in picks:
            spec, states = cell_of(candidate, netlist)
            key = (spec.name, corner_name)
            try:
                grids, timed, (plan, measured) = flow.monitor_grids([(spec, states)], {"monitor": [corner_name]},
                                                                    folder / "span", JOBS, tally)
            except flow.FlowError as error:
                failed[key] = str(error)
                continue
            pincap = [(runs, measured[name]) for cell, corner_, _, _, name, runs in plan if (cell, corner_) == key]
            pairs[key] = {"candidate": candidate, "spec": spec, "states": states, "grid": grids[key],
                          "timed": timed[key], "pincap": pincap}

    # Product grid, the other ratios with the middle of every cell, and the grid's corners at a tenth of the step
    batches = []
    for (name, corner_name), pair in pairs.items():
        spec, state, timed, grid = pair["spec"], pair["states"][0], pair["timed"], pair["grid"]
        product = renamed(ch.nldm_runs(spec, state, 0, grid, timed), "g")
        pair["runs"] = {"product": product}
        batches.append(batch(f"grid_{name}_{corner_name}", spec, corner_name, product))
        tried = []
        for number, ratios in enumerate(RATIOS):
            coarse = ratio_grid(grid, ratios)
            middle = ch.Grid(midpoints(coarse.slews), midpoints(coarse.loads))
            pair["runs"][ratios] = (coarse, renamed(ch.nldm_runs(spec, state, 0, coarse, timed), f"r{number}"),
                                   renamed(ch.nldm_runs(spec, state, 0, middle, timed), f"m{number}"))
            tried += pair["runs"][ratios][1] + pair["runs"][ratios][2]
        batches.append(batch(f"ratios_{name}_{corner_name}", spec, corner_name, tried))
        ends = [run for run in product if run.slew in (grid.slews[0], grid.slews[-1])
                and run.load in (grid.loads[0], grid.loads[-1])]
        pair["runs"]["ends"] = ends
        with finer(FINER):
            batches.append(batch(f"finer_{name}_{corner_name}", spec, corner_name, renamed(ends, "f")))

    # Slowest configuration at 1.20 V: the shortest ramp into the longest edge under the former rule and at a
    # tenth of it, which resolves the ramp without the breakpoints
    slow_key = (chosen["tt_025C_1v20"][0].name, "tt_025C_1v20")
    slow = pairs[slow_key]
    grid = slow["grid"]
    point = [run for run in slow["runs"]["product"] if run.table_edge == "fall" and run.slew == grid.slews[0]
             and run.load == grid.loads[-1]]
    with former():
        batches.append(batch(f"former_{slow_key[0]}", slow["spec"], slow_key[1], renamed(point, "x")))
        with finer(FINER):
            batches.append(batch(f"former_finer_{slow_key[0]}", slow["spec"], slow_key[1], renamed(point, "x")))

    # Pin capacitance at eight loads against no load
    loaded = {}
    for key in (slow_key, (chosen["tt_025C_1v80"][-1].name, "tt_025C_1v80")):
        pair = pairs[key]
        runs = ch.pincap_runs(pair["spec"], pair["states"], None, pair["timed"], load=pair["grid"].loads[-1])
        deck = ch.deck(pair["spec"], get_corner(key[1]), "pincap", runs)
        loaded[key] = flow.Batch(f"pincap8_{key[0]}_{key[1]}", pair["spec"], runs, deck)
    results = run_batches(batches + list(loaded.values()), folder / "runs")
    return {"pairs": pairs, "failed": failed, "results": results, "slow": slow_key, "point": point, "loaded": loaded,
            "seconds": time.monotonic() - started, "tally": tally}


def analyse(found):
    pairs, results = found["pairs"], found["results"]
    table = {}
    for (name, corner_name), pair in pairs.items():
        rows, counts, result = results[f"grid_{name}_{corner_name}"]
        vdd = get_corner(corner_name).vdd
        product = pair["runs"]["product"]
        entry = {
            "grid": pair["grid"],
            "capacitance": pair["grid"].loads[0],
            "timing": pair["candidate"].timings[corner_name],
            "transients": len(product),
            "wall": (result.seconds_total - result.seconds_load) / len(product),
            "analysis": [counts[run.id]["seconds"] for run in product],
            "points": [counts[run.id]["points"] for run in product],
        }
        ratio_rows, _, _ = results[f"ratios_{name}_{corner_name}"]
        entry["interpolation"] = {}
        for ratios in RATIOS:
            coarse, runs, middle = pair["runs"][ratios]
            entry["interpolation"][ratios] = interpolation(coarse, ratio_rows, runs, ratio_rows, middle)
        entry["changing"] = [edge for edge in ("rise", "fall")
                             if len({rows[run.id]["delay"] > 0 for run in product if run.table_edge == edge}) == 2]
        fine_rows, fine_counts, _ = results[f"finer_{name}_{corner_name}"]
        ends = pair["runs"]["ends"]
        entry["step"] = step_errors(rows, fine_rows, ends, renamed(ends, "f"))
        entry["fine_points"] = [fine_counts[f"f{run.id}"]["points"] for run in ends]
        pincap = {}
        for runs, pin_rows in pair["pincap"]:
            for run in runs:
                pincap[run.related_edge] = ch.charge_capacitance(pair["spec"], run, pin_rows[run.id]["charge"], vdd)
        entry["pincap"] = pincap
        table[(name, corner_name)] = entry

    slow = {}
    for label in ("former", "former_finer"):
        rows, counts, _ = results[f"{label}_{found['slow'][0]}"]
        run = found["point"][0]
        slow[label] = {**{quantity: rows[f"x{run.id}"][quantity] for quantity in ("delay", "transition")},
                       **counts[f"x{run.id}"]}
    rows, counts, _ = results[f"grid_{found['slow'][0]}_{found['slow'][1]}"]
    run = found["point"][0]
    slow["rule"] = {**{quantity: rows[run.id][quantity] for quantity in ("delay", "transition")}, **counts[run.id]}

    loaded = {}
    for key, item in found["loaded"].items():
        rows, _, _ = results[item.name]
        vdd = get_corner(key[1]).vdd
        loaded[key] = {run.related_edge: ch.charge_capacitance(item.cell, run, rows[run.id]["charge"], vdd)
                       for run in item.runs}
    return table, slow, loaded


def report(run_id, commit, found, table, slow, loaded):
    worst = {(ratios, group): max(((entry["interpolation"][ratios][group][0], key) for key, entry in table.items()),
                                  key=lambda item: item[0]) for ratios in RATIOS for group in GROUPS}
    changing = [(key, edge) for key, entry in table.items() for edge in entry["changing"]]
    step_worst = max(((entry["step"][quantity][0], key, quantity) for key, entry in table.items()
                      for quantity in ("delay", "transition")), key=lambda item: item[0])
    slow_key, run = found["slow"], found["point"][0]
    lines = [
        f"Written by `{COMMAND}` (run `{run_id}`, commit {commit[:12]}, {found['seconds'] / 60:.0f} min with "
        f"{JOBS} ngspice processes at once).",
        "",
        "# Grids and time steps of the monitor configurations",
        "",
        "We took, at each supply, the configuration of each stage with the longest settle delay in "
        "`stages/configurations.toml` and built its grid as `pimro library` does (`flow.monitor_grids`): pin "
        "capacitance of A at no load, then the confirming runs and the transition at eight loads, then the grid of "
        "`characterise.stage_grid`. Each configuration is a wrapper of this study that ties its bias pins to a "
        "rail or to a generator placed inside it. Every grid point was then run with the flow's decks.",
        "",
        "## Time step",
        "",
        f"The largest step of a monitor run is the longer of the input ramp (0 to 100%) and the expected output "
        f"edge, over {ch.STEPS} (`characterise.largest_step`). At the four corners of every grid, both output "
        f"edges, a second run with a step {FINER} times finer gave delays and transitions within "
        f"{step_worst[0]:.3%} (largest: {step_worst[2]} of {step_worst[1][0]} at {step_worst[1][1]}, "
        f"{point_text(table[step_worst[1]]['step'][step_worst[2]][1])}), against the limit of {STEP_LIMIT:.0%}.",
        "",
        f"The finer run still takes the ramp from the pwl breakpoints when the ramp is the shorter. The point "
        f"below, the smallest slew at the largest load of {slow_key[0]} at {slow_key[1]} on its falling output, "
        f"was also run under the former rule of the hd cells (the shorter of ramp and edge over {ch.STEPS}) and "
        f"at a tenth of that, which resolves the ramp by the step alone.",
        "",
        "| rule | delay | transition | time points | ngspice analysis s |",
        "|---|---|---|---|---|",
    ]
    for label, text in (("rule", "longer of ramp and edge / 20"), ("former", "shorter of ramp and edge / 20"),
                        ("former_finer", "shorter of ramp and edge / 200")):
        entry = slow[label]
        lines.append(f"| {text} | {seconds_text(entry['delay'])} | {seconds_text(entry['transition'])} "
                     f"| {entry['points']:.0f} | {entry['seconds']:.3g} |")
    reference = slow["former_finer"]
    lines += ["", f"Against the last row the rule differs by {abs(slow['rule']['delay'] / reference['delay'] - 1):.3%} "
                  f"in delay and {abs(slow['rule']['transition'] / reference['transition'] - 1):.3%} in transition "
                  f"({point_text((run.table_edge, run.slew, run.load))}).", ""]

    lines += [
        "## Grid spacing",
        "",
        f"Signoff's arcs check compares one point between grid points with ngspice, within {LIMIT_PS:g} ps or "
        f"{LIMIT_SHARE:.0%}. We ran each grid again with neighbours at most a given ratio apart, and the middle of "
        f"every cell of it. The figure is the largest bilinear interpolation error at a middle, in units of that "
        f"allowance (the smaller of |error| / {LIMIT_PS:g} ps and |error| / {LIMIT_SHARE:.0%}), over every "
        f"configuration, supply and edge. The flow keeps it within {MARGIN:g}, so that half the allowance is left to "
        f"the table's own error. Delays are split by table: the delay of a fast edge driven by an input much slower "
        f"than itself changes sign as the slew grows, because the output has crossed before the input reaches half "
        f"the supply, and near that crossing 5% of the value is no allowance at all.",
        "",
        "| slew ratio | load ratio | " + " | ".join(GROUPS) + " |",
        "|---|---|---|---|---|",
    ]
    for ratios in RATIOS:
        cells = []
        for group in GROUPS:
            share, key = worst[(ratios, group)]
            point = table[key]["interpolation"][ratios][group][1] if key else None
            cells.append(f"{share:.2f}" + (f" ({key[0]} at {key[1]}, {point_text(point)})" if point else ""))
        lines.append(f"| {ratios[0]:g} | {ratios[1]:g} | " + " | ".join(cells) + " |")
    named = ", ".join(f"{edge} of {name} at {corner_name}" for (name, corner_name), edge in changing)
    lines += ["", f"The flow uses {ch.SLEW_RATIO:g} for slews and {ch.LOAD_RATIO:g} for loads. "
              + (f"The tables whose delay changes sign are {named}." if changing else "No delay changes sign."), ""]

    lines += [
        "## Grids and costs",
        "",
        "Capacitance is that of A at no load, the larger edge. Transitions are 20% to 80%, at one load from the "
        "settle transient and at eight loads from the flow's own run. Cost is per transient of the grid: wall time "
        "is the analysis time of the batch over its transients (model load excluded, with `reset`), and ngspice "
        "analysis time and time points are what ngspice reports (`rusage`), mean and largest.",
        "",
        "| supply | configuration | capacitance fF | transition at one load (rise, fall) | grid | transients "
        "| wall ms | ngspice ms mean, largest | time points mean, largest |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for (name, corner_name), entry in table.items():
        timing = entry["timing"]
        lines.append(
            f"| {get_corner(corner_name).vdd:.2f} V | {name} | {entry['capacitance'] * 1e3:.4g} "
            f"| {seconds_text(timing.rise_edge)}, {seconds_text(timing.fall_edge)} | {grid_text(entry['grid'])} "
            f"| {entry['transients']} | {entry['wall'] * 1e3:.0f} "
            f"| {np.mean(entry['analysis']) * 1e3:.0f}, {max(entry['analysis']) * 1e3:.0f} "
            f"| {np.mean(entry['points']):.0f}, {max(entry['points']):.0f} |")
    if found["failed"]:
        lines += ["", "These configurations stopped before their grid was made:", ""]
        for (name, corner_name), error in found["failed"].items():
            text = [line.strip() for line in error.splitlines()]
            for number, line in enumerate(text):
                if line.startswith("batch "):
                    said = next((later for later in text[number + 1:] if later.startswith("run ")), "")
                    lines.append(f"- {name} at {corner_name}: {line} ({said})")
    lines += ["", "## Pin capacitance and load", "",
              "The flow measures pin capacitance at no load and 0.1 ns. At a gate input the charge drawn depends on "
              "where the output settles, so the load does not enter it. At a channel input the charge of a falling "
              "edge grows with the load and the input transition. The same runs at the largest load of the grid:",
              "",
              "| supply | configuration | edge | no load fF | eight loads fF |", "|---|---|---|---|---|"]
    for key, values in loaded.items():
        for edge in ("rise", "fall"):
            lines.append(f"| {get_corner(key[1]).vdd:.2f} V | {key[0]} | {edge} | "
                         f"{table[key]['pincap'][edge] * 1e3:.4g} | {values[edge] * 1e3:.4g} |")
    return "\n".join(lines) + "\n", worst, step_worst


def main():
    parser = argparse.ArgumentParser(description="grids and time steps of the monitor configurations")
    parser.parse_args()
    run_id, folder = flow.new_run("monitor-grid")
    FOLDER.mkdir(parents=True, exist_ok=True)
    found = study(folder, run_id)
    table, slow, loaded = analyse(found)
    commit = flow.commit_id()
    text, worst, step_worst = report(run_id, commit, found, table, slow, loaded)
    REPORT.write_text(text)
    product = (ch.SLEW_RATIO, ch.LOAD_RATIO)
    flow.write_record(folder, command=COMMAND, run=run_id, seeds=[], report=str(REPORT.relative_to(ROOT)),
                      interpolation={f"{ratios[0]:g}/{ratios[1]:g} {group}": round(worst[(ratios, group)][0], 4)
                                     for ratios in RATIOS for group in GROUPS},
                      step_error=round(step_worst[0], 6), seconds_wall=round(found["seconds"], 1),
                      ngspice_processes=len(found["results"]) + found["tally"].processes,
                      costs={f"{name}@{corner_name}": {"wall_ms": round(entry["wall"] * 1e3, 2),
                                                       "points_mean": round(float(np.mean(entry["points"])), 1),
                                                       "grid": entry["grid"].to_json()}
                             for (name, corner_name), entry in table.items()})
    print(f"wrote {REPORT} (run {run_id})")
    failed = []
    if step_worst[0] > STEP_LIMIT:
        failed.append(f"a step {FINER} times finer moved a value by {step_worst[0]:.3%}")
    if product not in RATIOS or max(worst[(product, group)][0] for group in GROUPS[:2]) > MARGIN:
        failed.append(f"the flow's ratios {product} are not among those tried within {MARGIN:g} of the allowance")
    if failed:
        raise SystemExit("; ".join(failed))


if __name__ == "__main__":
    sys.exit(main())
