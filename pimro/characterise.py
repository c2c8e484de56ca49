import itertools
import json
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .logic import when_string
from .roles import Roles
from .spice import Ending, SpiceError, header, render

NS = 1e-9
PF = 1e-12
NW = 1e-9

# Bench constants
TDEL = 50e-12                  # input held at its start level before the ramp
HOLD_TIME = 1e-9               # an enable run holds its output at the opposite rail this long before the ramp
FIRST_ESTIMATE = 100e-12       # expected delay at CONFIRM_SLEW and CONFIRM_LOAD before any run
BOUND = 20                     # stop time is the ramp plus BOUND expected delays
CONFIRM_SLEW = 0.1             # ns
CONFIRM_LOAD = 0.005           # pF
PINCAP_SLEW = 0.1              # ns
STOP_PAST = 0.05               # a transient stops this share of the supply past the last threshold
SETTLED = 0.02                 # output within this share of its rail at the end of a charge run
DISABLE_STOP = 0.25            # a disable run stops this share of the supply off its driven rail
STEPS = 20                     # time steps over the input ramp or the output edge, whichever is shorter
HOLD_LIMIT = 0.01              # a held three-state output sits this close to its rail when released
PULL_LIMIT = 0.05              # a pulled three-state output sits this close to its driven rail before the edge
LEAKAGE_GMIN = 1e-15          # S, the gmin of decks/leakage.run
OUTCAP_SETTLE = 1e-9           # s after the ramp of a three-state output, for the inner nodes to settle
PULL = 200e3                   # ohm, the pull of a disable run
OFF = 1e18                     # ohm, an open fixture: the hold switch and the pull when not in use
HOLD_OPEN = 1e15               # ohm, the hold switch of an enable run after its release

# Input edge of a plain stage (flow.EDGE_STAGES, bias pins at rails): (time, share of the swing), time in 20% to
# 80% transitions. It is the mean of the 44 edges at the 11 nodes of the pimro_inv ring at tt_025C_1v80 and
# tt_025C_1v20, rising and falling, with the 0.5% and 99% points taken as the rails; tests/test_stage_edge.py runs
# the ring again. A straight ramp lacks its tails outside 20% to 80%. The Liberty declares it as the library's
# normalized_driver_waveform, by which signoff drives the cell too.
STAGE_WAVEFORM = ((0.0, 0.0), (0.01, 0.01), (0.031, 0.02), (0.088, 0.05), (0.177, 0.1), (0.339, 0.2), (0.491, 0.3),
                  (0.641, 0.4), (0.793, 0.5), (0.953, 0.6), (1.129, 0.7), (1.339, 0.8), (1.673, 0.9),
                  (2.059, 0.95), (2.712, 0.98), (3.407, 1.0))

# Bench of each timing type; enable and disable runs switch on a fixture of the output (decks/hold.sp,
# decks/pull.sp)
BENCHES = {"combinational": "plain", "three_state_enable": "enable", "three_state_disable": "disable"}


@dataclass(frozen=True)
class Grid:
    slews: tuple               # ns, 20-80% of the input ramp
    loads: tuple               # pF

    def to_json(self):
        return {"slews": list(self.slews), "loads": list(self.loads)}


def geometric(low, high, count):
    return tuple(float(f"{value:.6g}") for value in np.geomspace(low, high, count))


HD_GRID = Grid(geometric(0.01, 1.5, 9), geometric(0.0005, 0.125, 9))
STAGE_FANOUT = (1, 8)          # a stage's load index spans one to eight monitor inputs

# Monitor grids
SLEW_SPAN = (0.1, 2.0)         # slews from this share of the transition at one load to this share of it at eight
LEAST_TOP_SLEW = HD_GRID.slews[-1]   # ns; no slew index ends below the hd one, so an hd edge drives any stage
SLEW_RATIO = 1.5               # largest ratio of neighbouring slews
LOAD_RATIO = 1.5               # largest ratio of neighbouring loads


def spread(low, high, ratio):
    """Geometric series from LOW to HIGH with neighbours at most RATIO apart, rounded outwards at both ends
    so that the series still covers the range."""
    count = max(2, math.ceil(math.log(high / low) / math.log(ratio) - 1e-9) + 1)
    values = np.geomspace(low, high, count)
    inner = [float(f"{value:.6g}") for value in values[1:-1]]
    return (round_down(low), *inner, round_up(high))


def stage_grid(one_load, eight_loads, capacitance, least=None):
    """Grid of a monitor configuration at one supply.

    Loads run from one of its own inputs to eight (CAPACITANCE, pF, the larger edge), and slews from a tenth of
    the faster of its output transitions at one load (ONE_LOAD, s) to twice the slower at eight (EIGHT_LOADS, s),
    or to LEAST_TOP_SLEW where that is longer. A channel input takes less charge on one edge than on the other
    (LEAST, pF), and a ring loads each stage with the capacitance of the edge it drives, so the loads start
    there.
    """
    low = SLEW_SPAN[0] * min(one_load) / NS
    high = max(SLEW_SPAN[1] * max(eight_loads) / NS, LEAST_TOP_SLEW)
    first = capacitance if least is None else min(least, capacitance)
    return Grid(spread(low, high, SLEW_RATIO),
                spread(STAGE_FANOUT[0] * first, STAGE_FANOUT[1] * capacitance, LOAD_RATIO))


def check_fanout(cell, grid, capacitance):
    """The load index of a stage must span STAGE_FANOUT times its own largest input capacitance."""
    if not any(capacitance.values()):
        raise SpiceError(f"cell {cell}: no input capacitance measured, so the fan-out of its load index cannot "
                         f"be checked")
    largest = max(max(edges.values()) for edges in capacitance.values() if edges)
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
    supplies: tuple = ()       # (pin, pg_type); empty for the kit's VPWR, VGND, VPB and VNB
    rests: tuple = ()          # (input vector, output pin, volts) where a ratioed output rests off its rail
    fixture: tuple = ()        # SPICE lines around the cell on every bench, as signoff places them
    fixture_netlists: tuple = ()   # netlists of the subcircuits that the fixture places
    three_state: tuple = ()    # outputs with a three_state condition, each with a hold and a pull fixture
    waveform: tuple = None     # normalised input edge (STAGE_WAVEFORM), or None for a straight ramp

    def bench_ports(self):
        """The bench net of each port: a supply goes to the bench rail of its type."""
        return Roles(self.supplies, (), (), "").bench_ports(self.ports) if self.supplies else self.ports


@dataclass(frozen=True)
class Run:
    """One transient of a batch, with what it stands for."""
    id: str
    kind: str                  # confirm, nldm, pincap, threshold, outcap or leakage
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
    bench: str = "plain"       # plain, enable or disable
    state: int = None          # index of the sensitising state
    devices: tuple = ()        # (instance parameter, value) of every device the run alters

    def describe(self, cell):
        state = self.when or "no side input"
        if self.kind == "leakage":
            return f"cell {cell} leakage at {self.when or 'no input'}"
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


def driven_level(run, vdd):
    """Rail that a three-state output is driven to: after an enabling edge, or before a disabling one."""
    if run.bench == "enable":
        return vdd if run.table_edge == "rise" else 0.0
    return vdd if run.table_edge == "fall" else 0.0


def pwl(start, ramp, low, high):
    # The corners are written with every digit, because a breakpoint that moves by a part in 10^7 moves the
    # time points of the edge and a transition by up to 0.1%.
    return f"[ 0 {low:g} {start!r} {low:g} {start + ramp!r} {high:g} ]"


def waveform(cell):
    """Normalised input edge of CELL's runs, or None for a straight ramp."""
    return None if cell.waveform is None else check_waveform(cell.waveform)


def share_time(shape, share):
    """Time at which SHAPE reaches SHARE of the swing, linear between its points."""
    for (t0, v0), (t1, v1) in zip(shape, shape[1:]):
        if v0 <= share <= v1 and v1 > v0:
            return t0 + (share - v0) * (t1 - t0) / (v1 - v0)
    raise SpiceError(f"input waveform {shape} never reaches {share:g} of the swing")


def check_waveform(shape):
    """A waveform starts at 0 and time 0, rises strictly in time and never falls in share, and ends at 1."""
    if len(shape) < 2 or tuple(shape[0]) != (0.0, 0.0) or shape[-1][1] != 1.0:
        raise SpiceError(f"input waveform {shape}: must start at (0, 0) and end at share 1")
    for (t0, v0), (t1, v1) in zip(shape, shape[1:]):
        if t1 <= t0 or v1 < v0:
            raise SpiceError(f"input waveform {shape}: time must rise and share must not fall, at {t1:g}")
    return shape


def edge_scale(shape, slew):
    """Seconds per waveform time unit for a 20% to 80% transition of SLEW s."""
    return slew / (share_time(shape, 0.8) - share_time(shape, 0.2))


def shaped_pwl(start, slew, shape, low, high):
    """Points of SHAPE from START with a 20% to 80% transition of SLEW s, from LOW to HIGH volts."""
    scale = edge_scale(shape, slew)
    points = " ".join(f"{start + time * scale!r} {low + share * (high - low):g}" for time, share in shape)
    return f"[ 0 {low:g} {points} ]"


def input_edge(cell, slew):
    """Length of the input edge and its time to half the swing (s) for a 20% to 80% transition of SLEW s."""
    shape = waveform(cell)
    if shape is None:
        ramp = slew / 0.6
        return ramp, ramp / 2
    scale = edge_scale(shape, slew)
    return shape[-1][0] * scale, share_time(shape, 0.5) * scale


def source_lines(cell, run, vdd):
    """Every source, load and fixture of the bench set for RUN, so that nothing is left from the run before."""
    start = edge_start(run.bench)
    ramp = float(f"{run.slew * NS:.6g}") / 0.6 or NS
    low = 0.0 if run.related_edge == "rise" else vdd
    sides = dict(run.side)
    lines = []
    shape = waveform(cell)
    for pin in cell.inputs:
        if pin == run.related and shape is not None:
            slew = float(f"{run.slew * NS:.6g}") or NS
            lines.append(f"alter @V{pin}[pwl] = {shaped_pwl(start, slew, shape, low, vdd - low)}")
        elif pin == run.related:
            lines.append(f"alter @V{pin}[pwl] = {pwl(start, ramp, low, vdd - low)}")
        else:
            lines.append(f"alter @V{pin}[pwl] = {pwl(start, ramp, vdd * sides[pin], vdd * sides[pin])}")
    for pin in cell.outputs:
        load = run.load * PF if pin == run.pin and run.kind not in ("outcap", "leakage") else 0.0
        lines.append(f"alter @CLOAD_{pin}[capacitance] = {load:.6g}")
    for pin in cell.three_state:
        mine = pin == run.pin
        if mine and run.kind == "outcap":
            # The hold switch stays closed from the operating point on and ramps the disabled output.
            hold, release = pwl(start, ramp, low, vdd - low), pwl(start, ramp, 1, 1)
        elif mine and run.bench == "enable":
            level = vdd - driven_level(run, vdd)
            hold, release = pwl(start, ramp, level, level), f"[ 0 0 1p 1 {start!r} 1 {start + 1e-12!r} 0 ]"
        else:
            hold, release = pwl(start, ramp, 0, 0), pwl(start, ramp, 0, 0)
        pulled = mine and run.bench == "disable"
        # An enable run opens the hold switch to 1e15 Ohm as its own bench did, because 1e18 Ohm moved one
        # of its transitions by 0.13% (run library-20261220T163044-23549). Every other run opens both
        # fixtures to OFF, because at 1e15 Ohm they added 0.22% to a leakage of 3 pW of ebufn_2 (run
        # library-20261220T162615-20305).
        roff = HOLD_OPEN if mine and run.bench == "enable" else OFF
        lines += [f"alter @VHOLD_{pin}[pwl] = {hold}", f"alter @VRELEASE_{pin}[pwl] = {release}",
                  f"altermod hold_{pin} roff={roff:g}",
                  f"alter VPULL_{pin} dc = {vdd - driven_level(run, vdd) if pulled else 0.0:g}",
                  f"alter @RPULL_{pin}[resistance] = {PULL if pulled else OFF:g}"]
    return lines


def device_lines(run):
    """Alters of the devices that RUN shifts, and the read-back of the first.

    Without reset an altered device keeps its value into the next run, so a run must set every device that
    an earlier run of its deck altered (the deck checks this), from its parse-time value plus its own shift.
    """
    lines = [f"alter {parameter} = {value:.9g}" for parameter, value in run.devices]
    if run.devices:
        parameter, value = run.devices[0]
        lines += [f"let ask = {value:.9g}", f"let readback = {parameter}"]
    return lines


def saves(cell, run):
    """Vectors that RUN saves: the sources' levels, the output, and the currents that a charge is taken from."""
    if run.kind == "leakage":
        return [f"i({source})" for source in leakage_sources(cell)]
    found = [f"v({name})" for name in cell.inputs] + [f"v({run.pin})"]
    if run.kind in ("pincap", "threshold"):
        found += [f"i(V{name})" for name in cell.inputs]
    elif run.kind == "outcap":
        found += [f"i(V{name})" for name in cell.inputs] + [f"i(VHOLD_{run.pin})"]
    return found


def setup(cell, run, vdd):
    # Without reset the stops of earlier runs stay armed, and delete all also drops the save list, so every
    # run deletes both and saves its own vectors again.
    return "\n".join(["delete all", "save " + " ".join(saves(cell, run))] + source_lines(cell, run, vdd)
                     + device_lines(run))


def status(run, pin=None):
    """Vector count and transient time of RUN, then its last time point and output level."""
    if pin is None:
        return render("status.op", run=run.id).rstrip("\n")
    return render("status.tran", run=run.id, pin=pin).rstrip("\n")


def printed(run, transient=True):
    """Fields of a run's row besides its measurements."""
    fields = ["last_time=$&last_time last_level=$&last_level"] if transient else []
    if run.devices:
        fields.append("ask=$&ask readback=$&readback")
    return " ".join(fields)


def round_down(value, digits=6):
    """VALUE to DIGITS significant digits, never above VALUE, so that a written step stays a bound."""
    near = float(f"{value:.{digits}g}")
    if near > value:
        near = float(f"{near - 10.0 ** (math.floor(math.log10(value)) - digits + 1):.{digits}g}")
    return near


def round_up(value, digits=6):
    """VALUE to DIGITS significant digits, never below VALUE."""
    near = float(f"{value:.{digits}g}")
    if near < value:
        near = float(f"{near + 10.0 ** (math.floor(math.log10(value)) - digits + 1):.{digits}g}")
    return near


def stop_level(vdd, rising):
    """Output level just past the last slew threshold, where a transient may stop."""
    return (0.8 + STOP_PAST) * vdd if rising else (0.2 - STOP_PAST) * vdd


def run_stop(run, vdd):
    """Output level at which RUN stops; a disable run stops DISABLE_STOP of the supply off its driven rail."""
    if run.bench != "disable":
        return stop_level(vdd, run.table_edge == "rise")
    driven = driven_level(run, vdd)
    return driven - DISABLE_STOP * vdd if driven > 0 else driven + DISABLE_STOP * vdd


def input_sources(names):
    """One ramp source per input; each run sets its points with alter."""
    return "\n".join(f"V{name} {name} 0 pwl(0 0 1 0)" for name in names)


def edge_start(bench):
    """Start of the input ramp: an enable run first holds its output at the opposite rail for HOLD_TIME."""
    return HOLD_TIME if bench == "enable" else TDEL


def run_values(cell, run, corner):
    vdd = corner.vdd
    if run.kind == "leakage":
        return dict(run=run.id, setup=setup(cell, run, vdd), status=status(run), fields=printed(run, False),
                    currents=current_fields(cell))
    # A shaped edge is longer than the straight ramp of its transition, which still sets the time step.
    ramp = run.slew * NS / 0.6
    span, half = input_edge(cell, run.slew * NS)
    start = edge_start(run.bench)
    half_time = start + half
    rising = run.table_edge == "rise"
    if run.kind == "confirm":
        stop_time = half_time + BOUND * run.estimate
    elif run.kind == "outcap":
        stop_time = start + span + OUTCAP_SETTLE
    else:
        stop_time = start + span + BOUND * run.estimate
    step = round_down(max(0.1e-12, largest_step(cell, ramp, run.edge_time)))
    low, high = 0.2 * vdd, 0.8 * vdd
    driven = driven_level(run, vdd)
    return dict(
        run=run.id,
        setup=setup(cell, run, vdd),
        status=status(run, run.pin),
        fields=printed(run),
        pin=run.pin,
        related=run.related,
        stop_test=">" if rising else "<",
        stop_level=f"{run_stop(run, vdd):.6g}",
        t_half=f"{half_time:.6g}",
        t_edge=f"{start:.6g}",
        tstep=f"{step:.6g}",
        tstop=f"{stop_time:.6g}",
        t_end=f"{stop_time - step:.6g}",
        tmax=f"{step:.6g}",
        half=f"{vdd / 2:.6g}",
        in_edge=run.related_edge,
        out_edge=run.table_edge,
        first=f"{low if rising else high:.6g}",
        last=f"{high if rising else low:.6g}",
        toward="-" if driven > 0 else "+",
        vdd=f"{vdd:g}",
    )


def ending(cell, run, corner):
    """Where RUN must end: its own stop, or its stop time when it has none or the stop is never met."""
    count = len(saves(cell, run))
    if run.kind == "leakage":
        return Ending(count)
    values = run_values(cell, run, corner)
    stop_time = float(values["tstop"])
    if run.kind in ("pincap", "threshold", "outcap"):
        return Ending(count, stop_time)
    return Ending(count, stop_time, float(values["stop_level"]), run.table_edge == "rise", float(values["t_half"]))


def leakage_sources(cell):
    return ["VPWR", "VPB", "VGND", "VNB"] + [f"V{name}" for name in cell.inputs]


def largest_step(cell, ramp, edge_time):
    """Largest time step of a run with an input ramp of RAMP s and an expected output edge of EDGE_TIME s.

    A slow input can drive a fast output edge, so the step follows the faster of the two. A monitor
    configuration's edge and its input ramp can be ten thousand times apart, and there the step follows the
    slower of the two, which keeps the run to about two hundred time points. A ramp much shorter than the edge is
    still resolved, because its pwl corners are breakpoints at which ngspice cuts its step to a tenth of the
    ramp. An output edge much shorter than the ramp falls inside it, where the truncation error sets the step.
    """
    if cell.library == "monitor":
        return max(ramp, edge_time) / STEPS
    return min(ramp, edge_time) / STEPS


def current_fields(cell):
    """Echo fields of every source current of the bench, which leakage_power sums."""
    return " ".join(f"i_{source}=$&i({source})" for source in leakage_sources(cell))


def template(run):
    if run.kind in ("confirm", "nldm") and run.bench != "plain":
        return f"{run.bench}.run"
    return f"{run.kind}.run"


def check_order(cell, runs):
    """Runs that a deck cannot hold in this order: a three-state bench on an output without fixtures, a
    repeated id, a transient after the leakage operating points (which lower gmin and reltol for good), or a
    run that leaves a device of an earlier run altered."""
    seen, altered, leakage = set(), set(), False
    for run in runs:
        where = f"cell {cell.name} run {run.id}"
        if (run.bench != "plain" or run.kind == "outcap") and run.pin not in cell.three_state:
            raise SpiceError(f"{where}: needs the fixtures of a three-state output, and {run.pin} is none")
        if run.id in seen:
            raise SpiceError(f"{where}: the deck holds a second run of this id")
        seen.add(run.id)
        if leakage and run.kind != "leakage":
            raise SpiceError(f"{where}: comes after the leakage operating points, which change gmin and reltol")
        leakage = leakage or run.kind == "leakage"
        missing = sorted(altered - {parameter for parameter, _ in run.devices})
        if missing:
            raise SpiceError(f"{where}: leaves {', '.join(missing)} at the value of an earlier run")
        altered |= {parameter for parameter, _ in run.devices}


def order(runs):
    """Transients first, then the leakage operating points."""
    return sorted(runs, key=lambda run: run.kind == "leakage")


def fixtures(cell):
    """The hold and pull fixtures of every three-state output, and the cell's own fixture lines (its
    generators)."""
    lines = [render(name, pin=pin, off=f"{OFF:g}") for pin in cell.three_state for name in ("hold.sp", "pull.sp")]
    return "\n".join(lines + list(cell.fixture))


def deck(cell, corner, step, runs):
    """One ngspice deck for RUNS of CELL at CORNER, of any kind and bench, with no reset between them.

    Every output has a load capacitor and every three-state output a hold and a pull fixture, which each run
    sets by alter.
    """
    check_order(cell, runs)
    blocks = [render(template(run), **run_values(cell, run, corner)) for run in runs]
    return render(
        "bench.sp", step=step, cell=cell.name, corner=corner.name,
        header=header(corner, [cell.netlist, *cell.fixture_netlists]),
        vdd=f"{corner.vdd:g}", inputs=input_sources(cell.inputs), ports=" ".join(cell.bench_ports()),
        loads="\n".join(f"CLOAD_{pin} {pin} 0 0" for pin in cell.outputs), fixtures=fixtures(cell),
        runs="\n".join(blocks))


# RUN LISTS

def estimate(confirmed, slew, load):
    """Expected delay at a grid point, scaled from the confirming run by load and input ramp."""
    return confirmed * max(1.0, load / CONFIRM_LOAD) + 0.5 * slew * NS / 0.6


def output_scale(confirmed, load):
    """Time scale of the output edge alone, which sets the largest time step."""
    return confirmed * max(1.0, load / CONFIRM_LOAD)


@dataclass(frozen=True)
class Expected:
    """Delay and output edge (s) of a monitor configuration's settle transient, which drove one of its own
    inputs (LOAD, pF, None until measured)."""
    delay: float
    edge: float
    load: float | None = None

    def scale(self, load):
        if not load:
            return 1.0
        if self.load is None:
            raise SpiceError(f"a run at {load:g} pF is timed from a settle transient whose load is not measured")
        return max(1.0, load / self.load)


def settle_timing(name, corner_name, candidates):
    """Settle timing of configuration NAME at CORNER_NAME from `pimro configure`'s candidates by stage."""
    found = [candidate for pool in candidates.values() for candidate in pool if candidate.name == name]
    if not found:
        raise SpiceError(f"configuration {name}: no candidate of that name in the configuration data, so its "
                         f"delays and edges are unknown")
    timing = found[0].timings.get(corner_name)
    if timing is None:
        raise SpiceError(f"configuration {name}: no settle timing at {corner_name} (it settled at "
                         f"{', '.join(found[0].timings) or 'no corner'})")
    values = [getattr(timing, key, None) for key in ("rise_delay", "fall_delay", "rise_edge", "fall_edge")]
    if not all(isinstance(value, float) and math.isfinite(value) and value > 0 for value in values):
        raise SpiceError(f"configuration {name} at {corner_name}: settle delays and edges {values} are not all "
                         f"positive numbers")
    return timing


def settle_expected(states, timing, capacitance=None):
    """Expected timing of every state and input edge of a monitor configuration, by the output edge it drives."""
    expected = {}
    for index, state in enumerate(states):
        for related_edge, table_edge in state.edges:
            if table_edge == "rise":
                expected[(index, related_edge)] = Expected(timing.rise_delay, timing.rise_edge, capacitance)
            else:
                expected[(index, related_edge)] = Expected(timing.fall_delay, timing.fall_edge, capacitance)
    return expected


def expected_at(confirmed, slew, load):
    """Expected delay and output edge at a point, from a confirmed delay (a float) or a settle timing."""
    if isinstance(confirmed, Expected):
        scale = confirmed.scale(load)
        return {"estimate": confirmed.delay * scale + 0.5 * slew * NS / 0.6, "edge_time": confirmed.edge * scale}
    return {"estimate": estimate(confirmed, slew, load), "edge_time": output_scale(confirmed, load)}


def state_run(identifier, kind, state, index, edges, slew, load, confirmed=None):
    """One run of sensitising state INDEX on the bench of its timing type, timed from its confirmed delay or its
    settle timing."""
    related_edge, table_edge = edges
    timing = {} if confirmed is None else expected_at(confirmed, slew, load)
    return Run(identifier, kind, state.related_pin, state.pin, related_edge, table_edge, state.side, slew, load,
               state.when, bench=BENCHES[state.timing_type], state=index, **timing)


def confirm_runs(cell, states, expected=None):
    """One run per state and input edge, bounded by a first estimate or by EXPECTED by (state, edge)."""
    runs = []
    for index, state in enumerate(states):
        check_state(cell, state)
        for edges in state.edges:
            timing = None if expected is None else expected[(index, edges[0])]
            runs.append(state_run(f"c{index}{edges[0][0]}", "confirm", state, index, edges, CONFIRM_SLEW,
                                  CONFIRM_LOAD, timing))
    return runs


def nldm_runs(cell, state, index, grid, confirmed):
    check_state(cell, state)
    runs = []
    for edges in state.edges:
        for i, slew in enumerate(grid.slews):
            for j, load in enumerate(grid.loads):
                runs.append(state_run(f"n{index}{edges[0][0]}_{i}_{j}", "nldm", state, index, edges, slew, load,
                                      confirmed[(index, edges[0])]))
    return runs


def pincap_runs(cell, states, grid, confirmed, load=None):
    """Every sensitising state of every input, both edges, at one slew and a mid-grid load or LOAD.

    A three-state arc is run on its own bench, so an enable pin gets its falling and rising edge from the
    enable and disable states.
    """
    if load is None:
        load = grid.loads[len(grid.loads) // 2]
    runs = []
    for index, state in enumerate(states):
        check_state(cell, state)
        for edges in state.edges:
            runs.append(state_run(f"p{index}{edges[0][0]}", "pincap", state, index, edges, PINCAP_SLEW, load,
                                  confirmed[(index, edges[0])]))
    return runs


def threshold_runs(cell, states, expected, load):
    """Every sensitising state of every input, both edges, driven by the configuration's own output edge of the
    same sense (EXPECTED, from its settle transient) and loaded by one input (LOAD, pF): the charge that a like
    stage draws from its driver until the driver's output reaches half the swing."""
    runs = []
    for index, state in enumerate(states):
        check_state(cell, state)
        related_of = {table_edge: related_edge for related_edge, table_edge in state.edges}
        for edges in state.edges:
            driver = expected[(index, related_of[edges[0]])]
            runs.append(state_run(f"q{index}{edges[0][0]}", "threshold", state, index, edges, driver.edge / NS, load,
                                  expected[(index, edges[0])]))
    return runs


def eight_load_runs(cell, states, expected, capacitance):
    """Transition of every state and output edge at eight loads of CAPACITANCE pF, driven by the configuration's
    own transition at one load of the edge that drives it (the other output edge)."""
    runs = []
    for index, state in enumerate(states):
        check_state(cell, state)
        related_of = {table_edge: related_edge for related_edge, table_edge in state.edges}
        for related_edge, table_edge in state.edges:
            driver = expected[(index, related_of[related_edge])]
            runs.append(state_run(f"e{index}{related_edge[0]}", "nldm", state, index, (related_edge, table_edge),
                                  driver.edge / NS, STAGE_FANOUT[1] * capacitance, expected[(index, related_edge)]))
    return runs


def outcap_runs(cell, recognition):
    """Both edges of a ramp on each three-state output at every input vector that disables it."""
    runs = []
    for pin in cell.outputs:
        for vector, level in sorted(recognition.truth[pin].items()):
            if level != "Z":
                continue
            side = tuple(zip(cell.inputs, vector))
            # One deck holds every output's runs, so a cell with two of them names the pin.
            named = f"_{pin}" if len(cell.outputs) > 1 else ""
            for edge in ("rise", "fall"):
                runs.append(Run(f"z{''.join(map(str, vector))}{edge[0]}{named}", "outcap", pin, pin, edge, edge,
                                side, PINCAP_SLEW, 0.0, when_string(side), edge_time=PINCAP_SLEW * NS / 0.6))
    return runs


def leakage_runs(cell):
    """One operating point per input vector."""
    runs = []
    for vector in itertools.product((0, 1), repeat=len(cell.inputs)):
        side = tuple(zip(cell.inputs, vector))
        runs.append(Run(f"l{''.join(map(str, vector))}", "leakage", "", "", "", "", side, 0.0, 0.0,
                        when_string(side)))
    return runs


# RESULTS

def failing(cell, runs, error):
    by_id = {run.id: run for run in runs}
    named = [by_id[run].describe(cell.name) for run in dict.fromkeys(error.runs) if run in by_id]
    if not named:
        return str(error)
    return "failed: " + "; ".join(named) + f"\n{error}"


def fixture_level(run, row, vdd):
    """Measured level of a three-state output at the input edge, the rail that its fixture puts it at, and the
    largest distance allowed, or None on a plain bench."""
    if run.bench == "enable":
        return "held", row["held"], vdd - driven_level(run, vdd), HOLD_LIMIT
    if run.bench == "disable":
        return "driven", row["start"], driven_level(run, vdd), PULL_LIMIT
    return None


def check_levels(cell, runs, rows, vdd):
    """A three-state output must start where its fixture puts it: held at the opposite rail when an enable
    run releases it, and within PULL_LIMIT of its driven rail under the pull before a disable run."""
    for run in runs:
        found = fixture_level(run, rows[run.id], vdd)
        if found is None:
            continue
        what, level, rail, limit = found
        if abs(level - rail) > limit * vdd:
            raise SpiceError(f"{run.describe(cell.name)}: output {what} at {level:.4g} V, more than "
                             f"{limit:.0%} of the supply off {rail:g} V at the input edge")


def fixture_offsets(runs, rows, vdd):
    """Largest distance of a three-state output from its fixture's rail at the input edge, as a share of the
    supply, per bench."""
    offsets = {}
    for run in runs:
        found = fixture_level(run, rows[run.id], vdd)
        if found is not None:
            offsets[run.bench] = max(offsets.get(run.bench, 0.0), abs(found[1] - found[2]) / vdd)
    return offsets


def settled(cell, run, row, vdd):
    """The charge window must cover the output's whole response to the input edge."""
    level = row["settled"]
    if run.bench == "disable":
        # A disabled output drifts towards the pull for tens of ns, so the window only has to see the
        # driver let go: the output off its driven rail by more than the pull alone can move it.
        if abs(level - driven_level(run, vdd)) <= PULL_LIMIT * vdd:
            raise SpiceError(f"{run.describe(cell.name)}: output at {level:g} V, still driven at the end of "
                             f"the charge window")
        return
    target = vdd if run.table_edge == "rise" else 0.0
    if cell.rests:
        sides = dict(run.side) | {run.related: 1 if run.related_edge == "rise" else 0}
        vector = tuple(sides.get(pin) for pin in cell.inputs)
        target = next((volts for rest, pin, volts in cell.rests if rest == vector and pin == run.pin), target)
    if abs(level - target) > SETTLED * vdd:
        raise SpiceError(f"{run.describe(cell.name)}: output at {level:g} V, not settled "
                         f"at the end of the charge window")


def charge_capacitance(cell, run, charge, vdd):
    # A rising source delivers current out of its + node, so ngspice reports it negative.
    expected_sign = -1.0 if run.related_edge == "rise" else 1.0
    if charge * expected_sign <= 0:
        raise SpiceError(f"{run.describe(cell.name)}: charge {charge:g} C from the ramped pin has the wrong sign")
    return abs(charge) / vdd / PF


def larger_per_edge(cell, runs, values_of):
    values = {}
    for run in runs:
        pin = values.setdefault(run.related, {})
        pin[run.related_edge] = max(pin.get(run.related_edge, 0.0), values_of(run))
    for name, edges in values.items():
        missing = {"rise", "fall"} - set(edges)
        if missing:
            raise SpiceError(f"cell {cell.name} pin {name}: no {' or '.join(sorted(missing))} edge measured")
    return values


def pin_capacitance(cell, runs, rows, vdd):
    """Charge over swing for each run; per pin, the larger over states of each edge."""
    def value(run):
        settled(cell, run, rows[run.id], vdd)
        return charge_capacitance(cell, run, rows[run.id]["charge"], vdd)

    return larger_per_edge(cell, runs, value)


def threshold_capacitance(cell, runs, rows, vdd):
    """Charge to the delay threshold over half the swing for each run; per pin, the larger over states of each
    edge."""
    def value(run):
        row = rows[run.id]
        if "charge_half" not in row:
            raise SpiceError(f"{run.describe(cell.name)}: no charge to the delay threshold in its row")
        settled(cell, run, row, vdd)
        return charge_capacitance(cell, run, row["charge_half"], vdd / 2)

    return larger_per_edge(cell, runs, value)


def output_capacitance(cell, runs, rows, vdd):
    """Capacitance of each three-state output with its driver off, the larger over the vectors for each edge."""
    return larger_per_edge(cell, runs, lambda run: charge_capacitance(cell, run, rows[run.id]["charge"], vdd))


def leakage_power(cell, runs, rows, vdd):
    """Static power per input vector in nW: every source's voltage times the current it delivers."""
    values = []
    for run in runs:
        row = rows[run.id]
        levels = {"VPWR": vdd, "VPB": vdd, "VGND": 0.0, "VNB": 0.0}
        levels |= {f"V{pin}": vdd * level for pin, level in run.side}
        missing = [source for source in levels if f"i_{source}" not in row]
        if missing:
            raise SpiceError(f"cell {cell.name} leakage at {run.when or 'no input'}: no current of "
                             f"{', '.join(missing)}")
        power = -sum(level * row[f"i_{source}"] for source, level in levels.items())
        # A vector that leaves no path from supply to ground (a floating output of a pull-up alone) draws
        # nothing but the currents of gmin, which can sum to either sign. Within that resolution the
        # power is written as zero, with the sum kept beside it.
        floor = LEAKAGE_GMIN * vdd ** 2
        if power < -floor:
            raise SpiceError(f"cell {cell.name} leakage at {run.when or 'no input'}: the sources deliver "
                             f"{power:g} W, a negative power beyond the {floor:g} W that gmin can make")
        entry = {"when": run.when, "value": max(power, 0.0) / NW}
        if power < 0:
            entry["summed"] = power / NW
        values.append(entry)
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
    """Per grid point, the delay of the slowest state and the transition of that same state.

    A disable arc has no transition (None), and then none is returned.
    """
    delays = np.stack([delay for delay, _ in tables])
    pick = np.argmax(delays, axis=0)
    rows_, columns = np.indices(pick.shape)
    if any(transition is None for _, transition in tables):
        if not all(transition is None for _, transition in tables):
            raise SpiceError("slowest state: some states have a transition table and some do not")
        return delays[pick, rows_, columns], None, pick
    transitions = np.stack([transition for _, transition in tables])
    return delays[pick, rows_, columns], transitions[pick, rows_, columns], pick


def write_json(path, data):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(data, indent=1, sort_keys=True) + "\n")
