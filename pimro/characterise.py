import json
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .spice import SpiceError, header, render

NS = 1e-9
PF = 1e-12

# Bench constants
TDEL = 50e-12                  # input held at its start level before the ramp
FIRST_ESTIMATE = 100e-12       # expected delay at CONFIRM_SLEW and CONFIRM_LOAD before any run
BOUND = 20                     # stop time is the ramp plus BOUND expected delays
CONFIRM_SLEW = 0.1             # ns
CONFIRM_LOAD = 0.005           # pF
PINCAP_SLEW = 0.1              # ns
STOP_PAST = 0.05               # a transient stops this share of the supply past the last threshold
SETTLED = 0.02                 # output within this share of its rail at the end of a charge run
STEPS = 20                     # time steps over the input ramp or the output edge, whichever is shorter


@dataclass(frozen=True)
class Grid:
    slews: tuple               # ns, 20-80% of the input ramp
    loads: tuple               # pF

    def to_json(self):
        return {"slews": list(self.slews), "loads": list(self.loads)}


def geometric(low, high, count):
    return tuple(float(f"{value:.6g}") for value in np.geomspace(low, high, count))


HD_GRID = Grid(geometric(0.01, 1.5, 9), geometric(0.0005, 0.125, 9))
STAGE_GRID = Grid(geometric(0.01, 1.5, 9), geometric(0.015, 0.2, 7))
STAGE_FANOUT = (1, 8)          # a stage's load index spans one to eight monitor inputs


def check_fanout(cell, grid, capacitance):
    """The load index of a stage must span STAGE_FANOUT times its own largest input capacitance."""
    largest = max(max(edges.values()) for edges in capacitance.values())
    low, high = STAGE_FANOUT[0] * largest, STAGE_FANOUT[1] * largest
    if grid.loads[0] > low or grid.loads[-1] < high:
        raise SpiceError(f"cell {cell}: load index {grid.loads[0]:g} to {grid.loads[-1]:g} pF does not span "
                         f"{low:.4g} to {high:.4g} pF ({STAGE_FANOUT[0]} to {STAGE_FANOUT[1]} inputs)")


@dataclass(frozen=True)
class CellSpec:
    name: str
    library: str               # hd or monitor
    netlist: str
    ports: tuple
    inputs: tuple
    outputs: tuple


@dataclass(frozen=True)
class Run:
    """One transient of a batch, with what it stands for."""
    id: str
    kind: str                  # confirm, nldm or pincap
    related: str
    pin: str
    related_edge: str
    table_edge: str            # rise or fall of the output (Liberty table name)
    side: tuple
    slew: float                # ns
    load: float                # pF
    when: str = ""
    estimate: float = FIRST_ESTIMATE
    edge_time: float = FIRST_ESTIMATE

    def describe(self, cell):
        state = self.when or "no side input"
        return (f"cell {cell} arc {self.related}->{self.pin} ({self.related_edge} in, {self.table_edge} out) "
                f"state {state} slew {self.slew:g} ns load {self.load:g} pF")


def side_levels(state):
    return dict(state.side)


def check_state(cell, state):
    """Every input other than the related pin must have a level in the state."""
    driven = {state.related_pin, *side_levels(state)}
    missing = [pin for pin in cell.inputs if pin not in driven]
    if missing:
        raise SpiceError(f"cell {cell.name} arc {state.related_pin}->{state.pin} state "
                         f"'{state.when}' leaves {', '.join(missing)} undriven")


def level_lines(cell, run, vdd):
    start = 0.0 if run.related_edge == "rise" else vdd
    end = vdd - start
    sides = dict(run.side)
    lines = []
    for pin in cell.inputs:
        if pin == run.related:
            low, high = start, end
        else:
            low = high = vdd * sides[pin]
        lines.append(f"alterparam p_{pin}_0={low:g}")
        lines.append(f"alterparam p_{pin}_1={high:g}")
    return "\n".join(lines)


def round_down(value, digits=6):
    """VALUE cut to DIGITS significant digits, never above VALUE, so that a written step stays a bound."""
    factor = 10.0 ** (math.floor(math.log10(value)) - digits + 1)
    return math.floor(value / factor) * factor


def stop_level(vdd, rising):
    """Output level just past the last slew threshold, where a transient may stop."""
    return (0.8 + STOP_PAST) * vdd if rising else (0.2 - STOP_PAST) * vdd


def input_params(names):
    return " ".join(f"p_{name}_0=0 p_{name}_1=0" for name in names)


def input_sources(names):
    """One ramp source per input; each run sets its start and end level with alterparam."""
    return "\n".join(f"V{name} {name} 0 pwl(0 'p_{name}_0' 'tdel' 'p_{name}_0' 'tdel+slew/0.6' 'p_{name}_1')"
                     for name in names)


def run_values(cell, run, corner):
    vdd = corner.vdd
    ramp = run.slew * NS / 0.6
    half_time = TDEL + ramp / 2
    rising = run.table_edge == "rise"
    if run.kind == "confirm":
        stop_time = half_time + BOUND * FIRST_ESTIMATE
    else:
        stop_time = TDEL + ramp + BOUND * run.estimate
    # A slow input can drive a fast output edge, so the step follows the faster of the two.
    step = round_down(max(0.1e-12, min(ramp, run.edge_time) / STEPS))
    low, high = 0.2 * vdd, 0.8 * vdd
    return dict(
        run=run.id,
        levels=level_lines(cell, run, vdd),
        slew=f"{run.slew * NS:.6g}",
        cload=f"{run.load * PF:.6g}",
        pin=run.pin,
        related=run.related,
        stop_test=">" if rising else "<",
        stop_level=f"{stop_level(vdd, rising):.6g}",
        t_half=f"{half_time:.6g}",
        tstep=f"{step:.6g}",
        tstop=f"{stop_time:.6g}",
        t_end=f"{stop_time - step:.6g}",
        tmax=f"{step:.6g}",
        half=f"{vdd / 2:.6g}",
        in_edge=run.related_edge,
        out_edge=run.table_edge,
        first=f"{low if rising else high:.6g}",
        last=f"{high if rising else low:.6g}",
    )


def deck(cell, corner, kind, runs, pin):
    levels = input_params(cell.inputs)
    sources = input_sources(cell.inputs)
    saves = [f"v({name})" for name in cell.inputs] + [f"v({pin})"]
    if kind == "pincap":
        saves += [f"i(V{name})" for name in cell.inputs]
    blocks = [render(f"{kind}.run", **run_values(cell, run, corner)) for run in runs]
    return render(
        "bench.sp", kind=kind, cell=cell.name, corner=corner.name,
        header=header(corner, [cell.netlist]), tdel=f"{TDEL:g}", levels=levels, vdd=f"{corner.vdd:g}",
        inputs=sources, ports=" ".join(cell.ports), pin=pin, saves=" ".join(saves),
        runs="\n".join(blocks))


# RUN LISTS

def confirm_runs(cell, states):
    runs = []
    for index, state in enumerate(states):
        check_state(cell, state)
        for related_edge, table_edge in state.edges:
            runs.append(Run(f"c{index}{related_edge[0]}", "confirm", state.related_pin, state.pin,
                            related_edge, table_edge, state.side, CONFIRM_SLEW, CONFIRM_LOAD, state.when))
    return runs


def estimate(confirmed, slew, load):
    """Expected delay at a grid point, scaled from the confirming run by load and input ramp."""
    return confirmed * max(1.0, load / CONFIRM_LOAD) + 0.5 * slew * NS / 0.6


def output_scale(confirmed, load):
    """Time scale of the output edge alone, which sets the largest time step."""
    return confirmed * max(1.0, load / CONFIRM_LOAD)


def nldm_runs(cell, state, index, grid, confirmed):
    check_state(cell, state)
    runs = []
    for related_edge, table_edge in state.edges:
        for i, slew in enumerate(grid.slews):
            for j, load in enumerate(grid.loads):
                runs.append(Run(f"n{index}{related_edge[0]}_{i}_{j}", "nldm", state.related_pin, state.pin,
                                related_edge, table_edge, state.side, slew, load, state.when,
                                estimate(confirmed[(index, related_edge)], slew, load),
                                output_scale(confirmed[(index, related_edge)], load)))
    return runs


def pincap_runs(cell, states, grid, confirmed):
    """Every sensitising state of every input, both edges, at one slew and a mid-grid load."""
    load = grid.loads[len(grid.loads) // 2]
    runs = []
    for index, state in enumerate(states):
        if state.timing_type != "combinational":
            continue
        check_state(cell, state)
        for related_edge, table_edge in state.edges:
            runs.append(Run(f"p{index}{related_edge[0]}", "pincap", state.related_pin, state.pin,
                            related_edge, table_edge, state.side, PINCAP_SLEW, load, state.when,
                            estimate(confirmed[(index, related_edge)], PINCAP_SLEW, load),
                            output_scale(confirmed[(index, related_edge)], load)))
    return runs


# RESULTS

def failing(cell, runs, error):
    by_id = {run.id: run for run in runs}
    named = [by_id[run].describe(cell.name) for run in dict.fromkeys(error.runs) if run in by_id]
    if not named:
        return str(error)
    return "failed: " + "; ".join(named) + f"\n{error}"


def pin_capacitance(cell, runs, rows, vdd):
    """Charge over swing for each run; per pin, the larger over states of each edge."""
    values = {}
    for run in runs:
        row = rows[run.id]
        charge = row["charge"]
        # A rising input draws current out of the source's + node, so ngspice reports it negative.
        expected_sign = -1.0 if run.related_edge == "rise" else 1.0
        if charge * expected_sign <= 0:
            raise SpiceError(f"{run.describe(cell.name)}: input charge {charge:g} C has the wrong sign")
        target = vdd if run.table_edge == "rise" else 0.0
        if abs(row["settled"] - target) > SETTLED * vdd:
            raise SpiceError(f"{run.describe(cell.name)}: output at {row['settled']:g} V, not settled "
                             f"at the end of the charge window")
        capacitance = abs(charge) / vdd / PF
        pin = values.setdefault(run.related, {})
        pin[run.related_edge] = max(pin.get(run.related_edge, 0.0), capacitance)
    for name, edges in values.items():
        missing = {"rise", "fall"} - set(edges)
        if missing:
            raise SpiceError(f"cell {cell.name} pin {name}: no {' or '.join(sorted(missing))} edge measured")
    return values


def table(runs, rows, grid, quantity):
    values = np.full((len(grid.slews), len(grid.loads)), np.nan)
    for run in runs:
        i = grid.slews.index(run.slew)
        j = grid.loads.index(run.load)
        values[i, j] = rows[run.id][quantity] / NS
    if np.isnan(values).any():
        raise SpiceError(f"table {quantity} has points with no run")
    return values


def slowest(tables):
    """Per grid point, the delay of the slowest state and the transition of that same state."""
    delays = np.stack([delay for delay, _ in tables])
    transitions = np.stack([transition for _, transition in tables])
    pick = np.argmax(delays, axis=0)
    rows_, columns = np.indices(pick.shape)
    return delays[pick, rows_, columns], transitions[pick, rows_, columns], pick


def write_json(path, data):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(data, indent=1, sort_keys=True) + "\n")
