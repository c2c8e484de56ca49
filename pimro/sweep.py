import sys
from dataclasses import dataclass, field
from pathlib import Path

from .corners import corner as get_corner
from .spice import DECKS, SpiceError, header, render, run_batch
from .text import plural

TYPICAL = "tt_025C_1v80"
FOLDER = DECKS.parent / "build" / "sweep"

# Each ramp and hold lasts about a hundred cell delays, so every node follows its DC level while the
# node capacitances keep the state of a loop.
SEGMENT = 10e-9                # s
STEPS = 100                    # time steps per segment


@dataclass(frozen=True)
class Readings:
    vdd: float
    volts: dict                # vector to output pin to readings: at the start, then after each input's round trip
    amps: dict = field(default_factory=dict)   # vector to the current drawn from VPWR at the first reading


@dataclass(frozen=True)
class Sweep:
    """Output levels of a cell at some input vectors after different input histories, from ngspice.

    Each vector is one run. The inputs start at the vector and are held for a segment, then each input in
    turn ramps to its other level, is held, ramps back and is held again. Every output is read at the
    start and after each round trip, so a cell that holds state shows two levels at one vector. The
    current drawn from VPWR is read at the start. The run is a slow transient and not a DC sweep up and
    down, because ngspice's .dc does not keep a latch's state:
    on nor_latch, with S swept from 1.8 V down to 0 V and R at 0 V, Q left the set level near S = 0.78 V
    and ended on the metastable level of 0.785 V, with steps of 0.1, 0.01 and 0.001 V alike.
    """
    folder: Path
    corner: str = TYPICAL

    def __call__(self, cell, nets, inputs, outputs, vectors):
        """Readings of OUTPUTS at VECTORS of INPUTS; NETS gives the bench net of each port of CELL."""
        netlist = Path(cell.file) if cell.file else None
        if netlist is None or not netlist.is_file():
            raise SpiceError(f"cell {cell.name}: netlist {cell.file!r} not found, so the sweep cannot run")
        corner = get_corner(self.corner)
        runs = [f"v{index}" for index in range(len(vectors))]
        params = ".param " + " ".join(f"p{index}=0" for index in range(len(inputs))) if inputs else ""
        deck = render(
            "sweep.sp", cell=cell.name, corner=corner.name, header=header(corner, [netlist]), params=params,
            vdd=f"{corner.vdd:g}", inputs=_sources(inputs, corner.vdd), ports=" ".join(nets),
            saves=" ".join([f"v({pin})" for pin in outputs] + ["i(VPWR)"]),
            runs="\n".join(_run(run, vector, outputs) for run, vector in zip(runs, vectors)))
        result = run_batch(deck, self.folder, runs)
        print(f"pimro: batch sweep_{cell.name} done, 1 of 1, {plural(result.transients, 'transient')}",
              file=sys.stderr, flush=True)
        volts, amps = read_rows(cell.name, result.rows, vectors, outputs, len(inputs))
        return Readings(corner.vdd, volts, amps)


def _sources(inputs, vdd):
    """One source per input, away from its vector level and back in its own window."""
    lines = []
    for index, pin in enumerate(inputs):
        start = SEGMENT * (1 + 4 * index)
        own, other = f"'{vdd:g}*p{index}'", f"'{vdd:g}*(1-p{index})'"
        points = [(0, own), (start, own), (start + SEGMENT, other), (start + 2 * SEGMENT, other),
                  (start + 3 * SEGMENT, own)]
        lines.append(f"V{index} {pin} 0 pwl(" + " ".join(f"{time:g} {level}" for time, level in points) + ")")
    return "\n".join(lines)


def _run(run, vector, outputs):
    stop = SEGMENT * (1 + 4 * len(vector))
    readings = [f"meas tran supply find i(VPWR) at={SEGMENT:g}"]
    fields = ["supply=$&supply"]
    for step in range(len(vector) + 1):
        for position, pin in enumerate(outputs):
            name = f"r{step}_{position}"
            readings.append(f"meas tran {name} find v({pin}) at={SEGMENT * (1 + 4 * step):g}")
            fields.append(f"{name}=$&{name}")
    return render(
        "sweep.run", run=run, levels="\n".join(f"alterparam p{index}={bit}" for index, bit in enumerate(vector)),
        tstep=f"{SEGMENT / STEPS:g}", tstop=f"{stop + SEGMENT / 10:g}", tmax=f"{SEGMENT / 20:g}",
        readings="\n".join(readings), fields=" ".join(fields))


def read_rows(cell, rows, vectors, outputs, count):
    """Readings per vector and output, and the current drawn from VPWR per vector, from the result rows; a
    missing or unreadable reading fails."""
    by_run = {str(row.get("run")): row for row in rows}
    volts, amps = {}, {}
    for index, vector in enumerate(vectors):
        row = by_run.get(f"v{index}")
        if row is None:
            raise SpiceError(f"cell {cell}: sweep run v{index} gave no result row")
        supply = row.get("supply")
        if not isinstance(supply, float):
            raise SpiceError(f"cell {cell}: sweep run v{index} current from VPWR is {supply!r}, not a number")
        amps[vector] = -supply   # a source that delivers current reads negative
        volts[vector] = {}
        for position, pin in enumerate(outputs):
            values = []
            for step in range(count + 1):
                value = row.get(f"r{step}_{position}")
                if not isinstance(value, float):
                    raise SpiceError(f"cell {cell}: sweep run v{index} reading r{step}_{position} of {pin} "
                                     f"is {value!r}, not a number")
                values.append(value)
            volts[vector][pin] = tuple(values)
    return volts, amps
