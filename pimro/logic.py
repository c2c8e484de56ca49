import itertools
from dataclasses import dataclass, field

import networkx as nx
import sympy
from liberty.parser import parse_boolean_function
from sympy.logic import SOPform
from sympy.logic.boolalg import And, Not, Or

from .roles import from_options

BIAS_LEVELS = {"VPWR": "1", "VGND": "0"}
STRONG, DEGRADED = 2, 1
UNDECIDED_LIMIT = 12  # gates at X or Z inside one CCC, each tried on and off


class LogicError(Exception):
    pass


@dataclass
class Recognition:
    cell: str
    inputs: list[str]
    outputs: list[str]
    truth: dict[str, dict[tuple[int, ...], str]]
    function: dict[str, str]
    three_state: dict[str, str | None]
    supplies: dict[str, str] = field(default_factory=dict)   # pin to pg_type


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


def _order(cell, components, owner):
    graph = nx.DiGraph()
    graph.add_nodes_from(range(len(components)))
    for index, component in enumerate(components):
        for net in component.inputs:
            if net in owner and net not in components[owner[net]].sources:
                graph.add_edge(owner[net], index)
    try:
        return list(nx.topological_sort(graph))
    except nx.NetworkXUnfeasible:
        loop = nx.find_cycle(graph)
        nets = sorted({net for edge in loop for net in components[edge[0]].nets & components[edge[1]].inputs})
        raise LogicError(f"{cell.name}: loop through gates at {', '.join(nets)}, the cell is sequential") from None


# SWITCH-LEVEL EVALUATION

def _passes(device, value):
    return STRONG if (device.polarity == "n") == (value == "0") else DEGRADED


def _settle(component, levels, on):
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
                strength = min(best[net], _passes(device, value))
                if strength > best.get(other, 0):
                    best[other] = strength
                    frontier.append(other)
        reach[value] = best
    result = {}
    for net in component.nets - component.sources:
        one, zero = reach["1"].get(net, 0), reach["0"].get(net, 0)
        result[net] = "Z" if one == zero == 0 else "X" if one == zero else "1" if one > zero else "0"
    return result


def _evaluate(cell, component, levels):
    decided, undecided = [], []
    for device in component.devices:
        gate = levels[device.gate]
        if gate in "XZ":
            undecided.append(device)
        elif (gate == "1") == (device.polarity == "n"):
            decided.append(device)
    if len(undecided) > UNDECIDED_LIMIT:
        raise LogicError(f"{cell.name}: {len(undecided)} gates at X or Z in one component, too many to try")
    outcomes = [_settle(component, levels, decided + [d for d, on in zip(undecided, pattern) if on])
                for pattern in itertools.product((0, 1), repeat=len(undecided))]
    return {net: outcomes[0][net] if all(o[net] == outcomes[0][net] for o in outcomes) else "X"
            for net in outcomes[0]}


def recognise(cell, bias={}, roles=None):
    """Truth table, function and three-state condition of every output pin of a combinational cell.

    BIAS gives each bias pin its level (VPWR or VGND). ROLES default to the supplies VPWR, VGND, VPB
    and VNB among the ports, with the pins of BIAS as bias pins. Z vectors are don't-cares of the
    function. X vectors (fights) are left out of it, so a caller that needs a working cell checks truth
    for X.
    """
    roles = roles or from_options(cell, bias=tuple(bias))
    rails = roles.rails()
    for pin, level in bias.items():
        if level not in BIAS_LEVELS:
            raise LogicError(f"{cell.name}: bias level {level} on {pin} is not built (only VPWR and VGND, not Vbn or Vbp)")
        if pin not in cell.ports or pin in rails:
            raise LogicError(f"{cell.name}: bias pin {pin} is not a signal port")
        if pin not in roles.bias:
            raise LogicError(f"{cell.name}: {pin} takes a bias level but is not declared a bias pin ({roles.source})")
    unset = [pin for pin in roles.bias if pin not in bias]
    if unset:
        raise LogicError(f"{cell.name}: bias pin {', '.join(unset)} has no level; give each bias pin VPWR or VGND")
    fixed = rails | {pin: BIAS_LEVELS[level] for pin, level in bias.items()}

    components, owner = _components(cell, fixed)
    inputs, outputs = _classify(cell, fixed, components, owner, set(roles.signals))
    if not outputs:
        raise LogicError(f"{cell.name}: no output pin driven from a rail")
    order = _order(cell, components, owner)

    truth = {pin: {} for pin in outputs}
    for vector in itertools.product((0, 1), repeat=len(inputs)):
        levels = dict(fixed) | {pin: str(bit) for pin, bit in zip(inputs, vector)}
        for index in order:
            levels |= _evaluate(cell, components[index], levels | _floating(components[index], levels))
        for pin in outputs:
            truth[pin][vector] = levels[pin]

    function, three_state = {}, {}
    for pin in outputs:
        ones = [v for v, level in truth[pin].items() if level == "1"]
        floating = [v for v, level in truth[pin].items() if level == "Z"]
        function[pin] = liberty_sop(inputs, ones, floating)
        three_state[pin] = liberty_sop(inputs, floating) if floating else None
    return Recognition(cell.name, inputs, outputs, truth, function, three_state, dict(roles.supplies))


def _floating(component, levels):
    """Gates driven by no component (an internal net with no channel) count as floating."""
    return {net: "Z" for net in component.inputs if net not in levels}
