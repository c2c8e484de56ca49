import itertools
import os

from .arcs import ArcError, enumerate_arcs
from .logic import LogicError, _components, _vector_text, amps_text, recognise
from .netlist import read_cell, read_netlist
from .roles import STAGE_FILE, from_options, from_stage_file
from .spice import DECKS
from .text import plural

ROOT = DECKS.parent

BIAS_LEVELS = ("VPWR", "VGND")     # a netlist of the user's own has no generator levels


def describe(netlist, cell_name=None, supplies=None, bias=(), signals=(), ratioed=False):
    """Lines that `pimro read` prints: the subcircuits of NETLIST, or one cell's components, functions
    and arcs, and with bias pins every assignment of them. With RATIOED, a vector that leaves a conducting
    path from a supply to ground is settled in ngspice and shown with its level and current."""
    static = "settle" if ratioed else "fail"
    if not cell_name:
        cells = read_netlist(netlist)
        if len(cells) == 1 and not (supplies or bias or signals) and next(iter(cells)) in declared_cells():
            return _stage(next(iter(cells.values())))
        lines = [f"{plural(len(cells), 'subcircuit')} in {netlist}:"]
        for cell in cells.values():
            lines.append(f"  {cell.name} ({cell.file}:{cell.line}): ports {' '.join(cell.ports)}, "
                         f"{plural(len(cell.mosfets), 'device')}")
        return lines

    cell = read_cell(netlist, cell_name)
    if not (supplies or bias or signals) and cell.name in declared_cells():
        return _stage(cell)
    roles = from_options(cell, supplies, bias, signals, "command line")
    lines = [f"cell {cell.name} ({cell.file}:{cell.line}), {plural(len(cell.mosfets), 'device')}",
             "ports: " + ", ".join(f"{pin} {kind}" for pin, kind in roles.supplies)
             + "".join(f", {pin} bias" for pin in roles.bias) + "".join(f", {pin} channel input"
                                                                      for pin in roles.signals)]
    fixed = roles.rails() | {pin: "bias" for pin in roles.bias}
    components, _ = _components(cell, fixed)
    lines.append(f"channel-connected components: {len(components)}")
    for index, component in enumerate(components):
        lines.append(f"  {index}: nets {' '.join(sorted(component.nets))}; gates "
                     f"{' '.join(sorted(component.inputs)) or '-'}; devices "
                     f"{' '.join(device.name for device in component.devices)}")
    if not roles.bias:
        return lines + _function_and_arcs(cell, {}, roles, static=static)

    lines.append(f"bias assignments ({' '.join(roles.bias)} at VPWR or VGND; Vbn and Vbp apply to the stages of "
                 f"stages/ports.toml):")
    failures = []
    for levels in itertools.product(BIAS_LEVELS, repeat=len(roles.bias)):
        assignment = dict(zip(roles.bias, levels))
        title = " ".join(f"{pin}={level}" for pin, level in assignment.items())
        try:
            recognition = recognise(cell, assignment, roles, static=static)
        except LogicError as error:
            failures.append(str(error))
            lines.append(f"  {title}: dropped, {error}")
            continue
        reason = _dropped(recognition)
        if reason:
            lines.append(f"  {title}: dropped, {reason}")
            continue
        lines.append(f"  {title}: proposed")
        lines += ["    " + line for line in _function_and_arcs(cell, assignment, roles, recognition)]
    # The same error under every assignment belongs to the cell, not to a configuration.
    if len(failures) == len(BIAS_LEVELS) ** len(roles.bias) and len(set(failures)) == 1:
        raise LogicError(failures[0])
    return lines


def declared_cells():
    """Stages and generators whose port roles stages/ports.toml declares."""
    from .configure import stage_tables
    return list(stage_tables()) if STAGE_FILE.is_file() else []


def _stage(cell):
    """A stage of stages/ports.toml: its roles from there, and with bias pins every assignment of Vdd, Vss,
    Vbn and Vbp as the switch model judges it at each supply of the specification."""
    from .bias import measure_all
    from .configure import propose
    from .corners import STAGE_CORNERS
    roles = from_stage_file(cell)
    lines = [f"cell {cell.name} ({cell.file}:{cell.line}), {plural(len(cell.mosfets), 'device')}, ports from "
             f"{roles.source}",
             "ports: " + ", ".join([f"{pin} {kind}" for pin, kind in roles.supplies]
                                   + [f"{pin} bias" for pin in roles.bias]
                                   + [f"{pin} input" for pin in roles.inputs]
                                   + [f"{pin} channel input" for pin in roles.signals]
                                   + [f"{pin} output" for pin in roles.outputs]
                                   + [f"{pin} bias output" for pin in roles.bias_outputs])]
    if not roles.bias and not roles.bias_outputs:
        return lines + _function_and_arcs(cell, {}, roles)
    points = measure_all(list(STAGE_CORNERS), ROOT / "build" / "read" / f"{cell.name}-{os.getpid()}", "pimro read")
    if roles.bias_outputs:
        (pin,) = roles.bias_outputs
        return lines + ["a bias generator with no logic; " + pin + " at " + ", ".join(
            f"{point.vdd:.2f} V: {point.level(pin):.3f} V" for point in points.values())]
    lines.append("bias levels: " + "; ".join(f"{point.vdd:.2f} V: Vbn {point.vbn:.3f} V, Vbp {point.vbp:.3f} V"
                                            for point in points.values()))
    proposals = propose(cell, roles, points)
    lines.append(f"assignments of {' '.join(roles.bias)} (in this order):")
    for proposal in proposals:
        title = proposal.assignment.text()
        if proposal.proposed:
            dropped = proposal.reason()
            lines.append(f"  {proposal.assignment.name} ({title}): proposed, "
                         + ", ".join([proposal.function, *proposal.arcs])
                         + (f"; dropped where {dropped}" if dropped else ""))
        else:
            lines.append(f"  {proposal.assignment.name} ({title}): dropped, {proposal.reason()}")
    count = sum(proposal.proposed for proposal in proposals)
    lines.append(f"{count} of {plural(len(proposals), 'assignment')} proposed; `pimro configure` settles them in "
                 f"ngspice")
    return lines


def _dropped(recognition):
    """Why the switch model drops an assignment, or None when it proposes it."""
    for pin in recognition.outputs:
        fights = [vector for vector, level in recognition.truth[pin].items() if level == "X"]
        if fights:
            return f"{pin} is X at {plural(len(fights), 'input vector')}"
    try:
        if not enumerate_arcs(recognition):
            return "no output depends on a signal input"
    except ArcError as error:
        return str(error)
    return None


def _function_and_arcs(cell, assignment, roles, recognition=None, static="fail"):
    recognition = recognition or recognise(cell, assignment, roles, static=static)
    lines = [f"inputs: {' '.join(recognition.inputs) or '-'}; outputs: {' '.join(recognition.outputs)}"]
    for pin in recognition.outputs:
        three_state = recognition.three_state.get(pin)
        lines.append(f"function {pin} = {recognition.function[pin]}"
                     + (f", three_state {three_state}" if three_state else ""))
    if recognition.static:
        lines.append(f"static current at {plural(len(recognition.static), 'input vector')} (accepted with "
                     f"--ratioed; ngspice at tt, 25 C, 1.80 V):")
        for vector, path in recognition.static.items():
            levels = ", ".join(f"{pin} at {volts:.3f} V" for pin, volts in path.volts)
            lines.append(f"  {_vector_text(recognition.inputs, vector)}: {levels}, {amps_text(path.amps)} from "
                         f"{path.power} through {' '.join(path.devices)}")
    states = enumerate_arcs(recognition)
    lines.append(f"arcs: {plural(len(states), 'sensitising state')}")
    for state in states:
        lines.append(f"  {state.related_pin} -> {state.pin} {state.timing_type} {state.timing_sense} "
                     f"when \"{state.when}\"")
    return lines
