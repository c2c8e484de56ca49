import itertools
import os
from collections import deque
from dataclasses import dataclass, field, replace

import networkx as nx
import numpy as np
import sympy
from liberty.parser import parse_boolean_function
from sympy.logic import SOPform
from sympy.logic.boolalg import And, Not, Or

from .roles import from_options
from .sweep import FOLDER, Sweep

BIAS_LEVELS = {"VPWR": "1", "VGND": "0"}
ANALOG_LEVELS = ("VBN", "VBP")   # generator outputs, real voltages of a BiasPoint
STRONG, DEGRADED, WEAK = 3, 2, 1
UNDECIDED_LIMIT = 12  # gate nets at X, Z or U in one CCC, each tried at 0 and 1
RELAX_LIMIT = 64      # rounds over one loop group

# Drain current of nfet_01v8 over pfet_01v8 at W/L 1/0.15, |Vgs| 1.8 V and |Vds| 0.1 V, tt, 25 C
# (114.7 uA over 26.3 uA in ngspice; 4.33 at W/L 1/1).
MOBILITY_RATIO = 4.36

# A fight between strong drives is decided when one side conducts this many times more. At this ratio
# the fought node of twelve nfet and pfet pairs sat 7.5% to 11.9% of the supply from the winning rail.
RATIO_LIMIT = 4

# Sweep levels, as shares of the supply
RAIL_BAND = 0.1       # a reading this close to a rail is a logic level
HYSTERESIS = 0.1      # readings of one vector further apart than this mean the cell holds state


STATIC_RULES = ("fail", "settle", "accept")


class LogicError(Exception):
    pass


@dataclass(frozen=True)
class StaticPath:
    """A conducting path from a power net to a ground net at one settled input vector."""
    devices: tuple             # device names, from the power net to the ground net
    power: str
    ground: str
    amps: float | None = None  # drawn from VPWR in ngspice at the vector
    volts: tuple = ()          # (output pin, settled level) in ngspice


@dataclass
class Recognition:
    cell: str
    inputs: list[str]
    outputs: list[str]
    truth: dict[str, dict[tuple[int, ...], str]]
    function: dict[str, str]
    three_state: dict[str, str | None]
    supplies: dict[str, str] = field(default_factory=dict)   # pin to pg_type
    swept: list = field(default_factory=list)                 # vectors settled by ngspice
    static: dict = field(default_factory=dict)                # vector to StaticPath


@dataclass
class Component:
    nets: set[str]
    devices: list  # Mosfet
    sources: set[str]  # input pins driven into the channels
    inputs: set[str]  # gate nets


# LIBERTY EXPRESSIONS

def liberty_sop(names, ones, dontcares=()):
    """Sum of products over names for the vectors in ones, in the syntax of the shipped hd Liberty."""
    symbols = sympy.symbols([f"v{index}" for index in range(len(names))])
    if not ones:
        return "0"
    # simplify_logic(form="dnf") returns a lone product unchanged and drops its dontcare, so the
    # Quine-McCluskey step under it (SOPform) is called directly.
    expression = SOPform(symbols, [list(vector) for vector in ones], [list(vector) for vector in dontcares])
    if expression is sympy.true:
        return "1"
    terms = expression.args if isinstance(expression, Or) else (expression,)
    position = {symbol: index for index, symbol in enumerate(symbols)}

    def literals(term):
        parts = term.args if isinstance(term, And) else (term,)
        return sorted(((position[p.args[0]], False) if isinstance(p, Not) else (position[p], True) for p in parts))

    written = sorted(literals(term) for term in terms)
    if len(written) == 1 and len(written[0]) == 1:
        index, positive = written[0][0]
        return f"({names[index]})" if positive else f"!{names[index]}"
    return " | ".join("(" + "&".join(("" if positive else "!") + names[index] for index, positive in term) + ")"
                      for term in written)


def liberty_ones(names, expression):
    """Input vectors, in the order of NAMES, for which a Liberty boolean expression holds.

    Returns the vectors and the names that the expression uses outside NAMES; an expression that
    cannot be read raises LogicError.
    """
    try:
        parsed = sympy.sympify(parse_boolean_function(expression))
    except Exception as error:  # liberty-parser raises several unrelated types
        raise LogicError(f"cannot read expression {expression!r} ({error})") from None
    symbols = {str(symbol): symbol for symbol in parsed.free_symbols}
    unknown = sorted(set(symbols) - set(names))
    if unknown:
        return None, unknown
    ones = set()
    for vector in itertools.product((0, 1), repeat=len(names)):
        levels = {symbols[name]: sympy.true if bit else sympy.false
                  for name, bit in zip(names, vector) if name in symbols}
        value = parsed.xreplace(levels)
        if value not in (sympy.true, sympy.false):
            raise LogicError(f"expression {expression!r} does not evaluate at {vector}")
        if value == sympy.true:
            ones.add(vector)
    return frozenset(ones), []


def when_string(pairs):
    return "&".join(name if level else f"!{name}" for name, level in pairs)


# CHANNEL-CONNECTED COMPONENTS

def _components(cell, fixed):
    graph = nx.Graph()
    for device in cell.mosfets:
        ends = [net for net in (device.drain, device.source) if net not in fixed]
        graph.add_nodes_from(ends)
        if len(ends) == 2:
            graph.add_edge(*ends, device=device.name)
    components, owner = [], {}
    for nets in nx.connected_components(graph):
        devices = [d for d in cell.mosfets if d.drain in nets or d.source in nets]
        component = Component(set(nets), devices, set(), {d.gate for d in devices} - set(fixed))
        for net in nets:
            owner[net] = len(components)
        components.append(component)
    return components, owner


def _classify(cell, fixed, components, owner, signals):
    """Inputs and outputs among the signal ports.

    A port on a channel that reaches a rail is an output. A port on a channel alone is a channel input
    only when it is declared, because a ground pin sits on one source or drain in the same way.
    """
    gates = {device.gate for device in cell.mosfets}
    pins = [port for port in cell.ports if port not in fixed]
    inputs, outputs = [], []
    for pin in pins:
        on_channel = pin in owner
        railed = on_channel and any({d.drain, d.source} & set(fixed) for d in components[owner[pin]].devices)
        if not on_channel and pin not in gates:
            raise LogicError(f"{cell.name}: port {pin} touches no device")
        if railed and pin not in signals:
            outputs.append(pin)
            continue
        if on_channel and pin not in gates and pin not in signals:
            raise LogicError(f"{cell.name}: port {pin} reaches no gate and no rail, and is not declared; declare "
                             f"it as a supply, a bias pin or a signal (a channel input, --signal {pin})")
        inputs.append(pin)
        if on_channel:
            components[owner[pin]].sources.add(pin)
    return inputs, outputs


def _groups(components, owner):
    """CCCs in evaluation order as (members, loop) groups; a loop group's members gate each other.

    A loop group is evaluated from a member that a gate or a driven source outside the group reaches,
    following the gate connections, so that a round mostly sees levels found earlier in it.
    """
    graph = nx.DiGraph()
    graph.add_nodes_from(range(len(components)))
    for index, component in enumerate(components):
        for net in component.inputs:
            if net in owner and net not in components[owner[net]].sources:
                graph.add_edge(owner[net], index)
    condensed = nx.condensation(graph)
    groups = []
    for node in nx.topological_sort(condensed):
        members = condensed.nodes[node]["members"]
        if len(members) == 1 and not graph.has_edge(*members, *members):
            groups.append((list(members), False))
            continue
        entered = [index for index in sorted(members) if components[index].sources
                   or any(owner.get(net) not in members for net in components[index].inputs)]
        start = entered[0] if entered else min(members)
        groups.append((list(nx.dfs_preorder_nodes(graph.subgraph(members), start)), True))
    return groups


# SWITCH-LEVEL EVALUATION

def _passes(device, value, scale):
    if scale.get(device.name) == 0:
        return WEAK
    return STRONG if (device.polarity == "n") == (value == "0") else DEGRADED


def _conducts(device, gates, scale):
    if device.name in scale:
        return True
    return (gates[device.gate] == "1") == (device.polarity == "n")


def _analog_scale(cell, analog, point):
    """Share of full gate drive of each device whose gate sits at an analog bias level.

    Every such device conducts. Past the threshold of its type its conductance in a fight is its
    overdrive over the overdrive at a full gate. Below it the share is zero and the device drives
    weakly: it sets a node that nothing else drives and loses every fight, because a starving device
    under its threshold still switches a stage, only slowly.
    """
    scale = {}
    for device in cell.mosfets:
        if device.gate not in analog:
            continue
        volts = analog[device.gate]
        if device.polarity == "n":
            drive, threshold = volts, point.vthn
        else:
            drive, threshold = point.vdd - volts, point.vthp
        scale[device.name] = max(0.0, (drive - threshold) / (point.vdd - threshold))
    return scale


def _settle(component, levels, on, scale):
    """Value of every net of one CCC from the strongest conducting path to a rail or a driven source."""
    reach = {}
    for value in "01":
        best = {net: STRONG for net, level in levels.items()
                if level == value and (net in component.sources or net not in component.nets)}
        frontier = list(best)
        while frontier:
            net = frontier.pop()
            for device in on:
                if net not in (device.drain, device.source):
                    continue
                other = device.source if net == device.drain else device.drain
                if other not in component.nets or other in component.sources:
                    continue
                strength = min(best[net], _passes(device, value, scale))
                if strength > best.get(other, 0):
                    best[other] = strength
                    frontier.append(other)
        reach[value] = best
    result, fought = {}, []
    for net in component.nets - component.sources:
        one, zero = reach["1"].get(net, 0), reach["0"].get(net, 0)
        if one == zero == STRONG:
            fought.append(net)
        else:
            result[net] = "Z" if one == zero == 0 else "X" if one == zero else "1" if one > zero else "0"
    if fought:
        result |= _divide(component, levels, on, fought, scale)
    return result


def _divide(component, levels, on, fought, scale):
    """Levels of the nets in FOUGHT, each reached strongly from both values, from a resistive divider.

    Every conducting channel is a conductance of W/L, divided by MOBILITY_RATIO for a PMOS, so series
    devices add as resistances and parallel paths as conductances. Every net at 1 is tied to 1 and every
    net at 0 to 0. A net is decided when its divider voltage puts one side RATIO_LIMIT times stronger than
    the other, and is X otherwise. Fights of degraded drives never come here, because each is a source
    follower whose current falls away before its rail, whatever its size.
    """
    terminal = {"0": ("terminal", "0"), "1": ("terminal", "1")}

    def node(net):
        return net if net in component.nets and net not in component.sources else terminal[levels[net]]

    graph = nx.Graph()
    for device in on:
        ends = node(device.drain), node(device.source)
        if ends[0] == ends[1]:
            continue
        conductance = device.w / device.l / (1.0 if device.polarity == "n" else MOBILITY_RATIO)
        conductance *= scale.get(device.name, 1.0)
        if conductance == 0:
            continue
        if graph.has_edge(*ends):
            graph.edges[ends]["conductance"] += conductance
        else:
            graph.add_edge(*ends, conductance=conductance)

    result = {}
    for net in fought:
        if net in result:
            continue
        part = nx.node_connected_component(graph, net)
        free = sorted(part - set(terminal.values()))
        index = {name: position for position, name in enumerate(free)}
        matrix, drive = np.zeros((len(free), len(free))), np.zeros(len(free))
        for a, b, conductance in graph.subgraph(part).edges(data="conductance"):
            for here, there in ((a, b), (b, a)):
                if here not in index:
                    continue
                matrix[index[here], index[here]] += conductance
                if there in index:
                    matrix[index[here], index[there]] -= conductance
                elif there == terminal["1"]:
                    drive[index[here]] += conductance
        for name, voltage in zip(free, np.linalg.solve(matrix, drive)):
            if name in fought:
                result[name] = ("1" if voltage >= RATIO_LIMIT / (RATIO_LIMIT + 1) else
                                "0" if voltage <= 1 / (RATIO_LIMIT + 1) else "X")
    return result


def _evaluate(cell, component, levels, scale):
    """Levels of the nets of one CCC, with every gate net at X, Z or U tried at 0 and at 1.

    A net that differs between the tries is X, or U when a try leaves it floating or a floating gate
    takes part. U reads as X in the truth table but is never swept, because a floating node's DC level
    comes from leakage.
    """
    undecided = sorted({device.gate for device in component.devices if levels[device.gate] in "XZU"})
    if len(undecided) > UNDECIDED_LIMIT:
        raise LogicError(f"{cell.name}: {len(undecided)} gate nets at X or Z in one component, too many to try")
    floating = any(levels[net] in "ZU" for net in undecided)
    outcomes = []
    for pattern in itertools.product("01", repeat=len(undecided)):
        gates = levels | dict(zip(undecided, pattern))
        on = [device for device in component.devices if _conducts(device, gates, scale)]
        outcomes.append(_settle(component, levels, on, scale))
    result = {}
    for net in outcomes[0]:
        seen = {outcome[net] for outcome in outcomes}
        result[net] = seen.pop() if len(seen) == 1 else "U" if floating or "Z" in seen else "X"
    return result


def _relax(cell, components, members, levels, inputs, vector, scale):
    """Levels of a loop group of CCCs, relaxed to a fixed point with every net of the group first at X.

    X stands for every state at once. A round can only turn an X into a level, because a gate that
    leaves X takes one of the two settings that were both tried, so the rounds end at the least fixed
    point, and every stable state of the loop agrees with each level found there. Two starts, all 0 and
    all 1, would not be sound: a state that neither start falls into goes unseen, and the order of
    evaluation picks the state that each start falls into.
    """
    state = {net: "X" for index in members for net in components[index].nets - components[index].sources}
    for _ in range(RELAX_LIMIT):
        changed = set()
        for index in members:
            result = _evaluate(cell, components[index], levels | state, scale)
            changed |= {net for net, level in result.items() if state[net] != level}
            state |= result
        if not changed:
            return state
    raise LogicError(f"{cell.name}: loop through {', '.join(sorted(changed))} does not settle in {RELAX_LIMIT} "
                     f"round{'' if RELAX_LIMIT == 1 else 's'} at {_vector_text(inputs, vector)}")


def input_reaches(cell, fixed, pin, output):
    """Whether PIN can move OUTPUT at all: a net reached from PIN through the gate of a device or along a
    channel that no rail-level gate holds off. FIXED maps supplies and bias pins to "0", "1" or an analog
    level, and a device at an analog level counts as conducting."""
    held_off = {device.name for device in cell.mosfets
                if fixed.get(device.gate) in ("0", "1") and (fixed[device.gate] == "1") != (device.polarity == "n")}
    reached, frontier = {pin}, [pin]
    while frontier:
        net = frontier.pop()
        for device in cell.mosfets:
            if device.gate == net:
                ends = (device.drain, device.source)
            elif net in (device.drain, device.source) and device.name not in held_off:
                ends = (device.source if net == device.drain else device.drain,)
            else:
                continue
            for end in ends:
                if end not in fixed and end not in reached:
                    reached.add(end)
                    frontier.append(end)
    return output in reached


def _static_path(cell, levels, fixed, inputs, scale):
    """The shortest path of conducting devices from a net fixed at 1 to a net fixed at 0, or None.

    FIXED holds the supplies and the bias pins tied to a rail. The path runs through internal nets only,
    because an input pin is held by its own driver, so a restorer that fights an input is not a path.
    A device conducts when its gate is at its on level or at an analog bias level.
    """
    conducting = [device for device in cell.mosfets if device.name in scale
                  or levels.get(device.gate) == ("1" if device.polarity == "n" else "0")]
    starts = sorted(net for net, level in fixed.items() if level == "1")
    parent = {net: None for net in starts}
    frontier = deque(starts)
    while frontier:
        net = frontier.popleft()
        for device in conducting:
            if net not in (device.drain, device.source):
                continue
            other = device.source if net == device.drain else device.drain
            if other in parent:
                continue
            parent[other] = (net, device.name)
            if fixed.get(other) == "0":
                devices, end = [], other
                while parent[end]:
                    end, name = parent[end]
                    devices.append(name)
                return StaticPath(tuple(reversed(devices)), end, other)
            if other not in fixed and other not in inputs:
                frontier.append(other)
    return None


def _static_text(cell, inputs, static, vdd=None, amps=None):
    """Why a cell fails the static path rule, at its first static vector."""
    vector, path = next(iter(static.items()))
    drawn = (f"ngspice draws {amps_text(amps)} from {path.power} there at {vdd:.2f} V" if amps is not None
             else "its current was not measured (no ngspice run was allowed)")
    return (f"{cell.name}: at {_vector_text(inputs, vector)} a conducting path joins {path.power} to {path.ground} "
            f"through {' '.join(path.devices)}, and {drawn}; {len(static)} of {2 ** len(inputs)} input vectors "
            f"{'has' if len(static) == 1 else 'have'} such a path. A cell that is ratioed by design is read "
            f"with --ratioed")


def amps_text(amps):
    return f"{amps * 1e6:.3g} uA" if abs(amps) >= 1e-6 else f"{amps * 1e9:.3g} nA"


def _swept_level(cell, pin, inputs, vector, volts, vdd):
    """Truth entry from the readings of one output at one vector after different input histories."""
    if max(volts) - min(volts) > HYSTERESIS * vdd:
        shown = ", ".join(f"{value:.3f}" for value in volts)
        raise LogicError(f"{cell.name}: {pin} reads {shown} V at {_vector_text(inputs, vector)} after different "
                         f"input histories (hysteresis), the cell is sequential")
    if min(volts) >= (1 - RAIL_BAND) * vdd:
        return "1"
    if max(volts) <= RAIL_BAND * vdd:
        return "0"
    return "X"


def _vector_text(inputs, vector):
    return " ".join(f"{pin}={bit}" for pin, bit in zip(inputs, vector)) or "no input"


def recognise(cell, bias={}, roles=None, sweep=None, point=None, static="fail"):
    """Truth table, function and three-state condition of every output pin of a combinational cell.

    BIAS gives each bias pin its level: VPWR or VGND, or VBN or VBP, the generator outputs that POINT
    (a bias.BiasPoint) gives in volts. ROLES default to the supplies VPWR, VGND, VPB and VNB among the
    ports, with the pins of BIAS as bias pins. Z vectors are don't-cares of the function. X vectors
    (fights) are left out of it, so a caller that needs a working cell checks truth for X.

    Vectors at which the switch model leaves an output at X, from an undecided fight or a loop whose
    level depends on its state, are settled by SWEEP, called as sweep(cell, nets, inputs, outputs,
    vectors) and returning Readings. The default runs ngspice in build/sweep/CELL-PID at tt. With SWEEP
    False those vectors stay X. A cell that needs no sweep runs no ngspice.

    STATIC says what happens at a vector whose settled state leaves a conducting path from a supply or
    tied bias pin at 1 to one at 0. "fail" raises, naming the vector, the devices of the path and the
    current that SWEEP reads there. "settle" accepts ratioed logic: every such vector is settled by SWEEP,
    and each output that is not floating must read within RAIL_BAND of a rail. "accept" keeps the levels
    of the switch model, for stages whose configurations are settled in ngspice later.
    """
    if static not in STATIC_RULES:
        raise LogicError(f"{cell.name}: static path rule {static!r} is not one of {', '.join(STATIC_RULES)}")
    roles = roles or from_options(cell, bias=tuple(bias))
    rails = roles.rails()
    analog = {}
    for pin, level in bias.items():
        if level not in BIAS_LEVELS and level not in ANALOG_LEVELS:
            raise LogicError(f"{cell.name}: bias level {level} on {pin} is not one of "
                             f"{', '.join([*BIAS_LEVELS, *ANALOG_LEVELS])}")
        if pin not in cell.ports or pin in rails:
            raise LogicError(f"{cell.name}: bias pin {pin} is not a signal port")
        if pin not in roles.bias:
            raise LogicError(f"{cell.name}: {pin} takes a bias level but is not declared a bias pin ({roles.source})")
        if level in ANALOG_LEVELS:
            if point is None:
                raise LogicError(f"{cell.name}: {pin} at {level} needs the generator levels of a supply")
            if any(pin in (device.drain, device.source) for device in cell.mosfets):
                raise LogicError(f"{cell.name}: bias pin {pin} reaches a channel, so it cannot take the "
                                 f"generator level {level}")
            analog[pin] = point.level(level)
    unset = [pin for pin in roles.bias if pin not in bias]
    if unset:
        raise LogicError(f"{cell.name}: bias pin {', '.join(unset)} has no level; give each bias pin one of "
                         f"{', '.join([*BIAS_LEVELS, *ANALOG_LEVELS])}")
    fixed = rails | {pin: BIAS_LEVELS.get(level, "A") for pin, level in bias.items()}
    scale = _analog_scale(cell, analog, point) if analog else {}

    components, owner = _components(cell, fixed)
    for device in cell.mosfets:
        if device.gate not in owner and device.gate not in fixed and device.gate not in cell.ports:
            raise LogicError(f"{cell.name}: net {device.gate} is the gate of {device.name} ({device.file}:"
                             f"{device.line}) and nothing drives it (it is no port and reaches no channel)")
    inputs, outputs = _classify(cell, fixed, components, owner, set(roles.signals))
    if not outputs:
        raise LogicError(f"{cell.name}: no output pin driven from a rail")
    groups = _groups(components, owner)

    # SWITCH MODEL
    truth = {pin: {} for pin in outputs}
    paths = {}
    for vector in itertools.product((0, 1), repeat=len(inputs)):
        levels = dict(fixed) | {pin: str(bit) for pin, bit in zip(inputs, vector)}
        for members, loop in groups:
            if loop:
                levels |= _relax(cell, components, members, levels, inputs, vector, scale)
            else:
                levels |= _evaluate(cell, components[members[0]], levels, scale)
        for pin in outputs:
            truth[pin][vector] = levels[pin]
        path = _static_path(cell, levels, {net: level for net, level in fixed.items() if level in "01"},
                            set(inputs), scale)
        if path:
            paths[vector] = path

    if sweep is None:
        sweep = Sweep(FOLDER / f"{cell.name}-{os.getpid()}")
    nets = [bias.get(port, net) for port, net in zip(cell.ports, roles.bench_ports(cell.ports))]

    # STATIC PATHS
    if paths and static == "fail":
        if sweep is False:
            raise LogicError(_static_text(cell, inputs, paths))
        first = next(iter(paths))
        readings = sweep(cell, nets, inputs, outputs, [first])
        raise LogicError(_static_text(cell, inputs, paths, readings.vdd, _current(cell, readings, first)))

    # SWEEP
    settled = list(paths) if static == "settle" else []
    swept = [vector for vector in truth[outputs[0]]
             if vector in settled or any(truth[pin][vector] == "X" for pin in outputs)]
    if swept and sweep is not False:
        readings = sweep(cell, nets, inputs, outputs, swept)
        for vector in swept:
            for pin in outputs:
                if truth[pin][vector] == "X" or (vector in settled and truth[pin][vector] != "Z"):
                    truth[pin][vector] = _swept_level(cell, pin, inputs, vector, readings.volts[vector][pin],
                                                      readings.vdd)
        for vector in settled:
            volts = tuple((pin, readings.volts[vector][pin][0]) for pin in outputs if truth[pin][vector] != "Z")
            amps = _current(cell, readings, vector)
            for pin, level in volts:
                if truth[pin][vector] == "X":
                    raise LogicError(f"{cell.name}: at {_vector_text(inputs, vector)}, where a conducting path "
                                     f"joins {paths[vector].power} to {paths[vector].ground}, {pin} settles at "
                                     f"{level:.3f} V with {amps_text(amps)} from VPWR, further than "
                                     f"{RAIL_BAND:.0%} of {readings.vdd:.2f} V from a rail, so it is no logic level")
            paths[vector] = replace(paths[vector], amps=amps, volts=volts)
    elif settled:
        raise LogicError(f"{cell.name}: vectors with a conducting path from a supply to ground must be settled "
                         f"in ngspice, and no sweep was allowed")
    truth = {pin: {vector: "X" if level == "U" else level for vector, level in table.items()}
             for pin, table in truth.items()}

    function, three_state = {}, {}
    for pin in outputs:
        ones = [v for v, level in truth[pin].items() if level == "1"]
        floating = [v for v, level in truth[pin].items() if level == "Z"]
        function[pin] = liberty_sop(inputs, ones, floating)
        three_state[pin] = liberty_sop(inputs, floating) if floating else None
    return Recognition(cell.name, inputs, outputs, truth, function, three_state, dict(roles.supplies), swept,
                       paths)


def _current(cell, readings, vector):
    amps = readings.amps.get(vector)
    if not isinstance(amps, float):
        raise LogicError(f"{cell.name}: the sweep gave no current from VPWR at {vector}")
    return amps
