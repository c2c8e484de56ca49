import itertools
import re
from dataclasses import dataclass, field
from pathlib import Path

from liberty.parser import parse_liberty
from liberty.types import EscapedString

from .logic import LogicError, liberty_ones, when_string

TOKENS = re.compile(r'"(?:\\.|[^"\\])*"|/\*.*?\*/|//[^\n]*|[{}]', re.S)


class ShippedError(Exception):
    pass


def _text(value):
    return value.value if isinstance(value, EscapedString) else str(value)


# READING

def read_cell_group(path, cell, text=None):
    """The cell group of a Liberty file, parsed alone because a shipped file is about 13 MB."""
    if text is None:
        try:
            text = Path(path).read_text()
        except (OSError, UnicodeDecodeError) as error:
            raise ShippedError(f"{path}: cannot read Liberty ({error})") from None
    start = re.search(r'\bcell\s*\(\s*"?' + re.escape(cell) + r'"?\s*\)\s*\{', text)
    if not start:
        raise ShippedError(f"{path}: no cell {cell}")
    line = text.count("\n", 0, start.start()) + 1
    depth, end = 0, None
    for token in TOKENS.finditer(text, start.end() - 1):
        if token[0] == "{":
            depth += 1
        elif token[0] == "}":
            depth -= 1
            if depth == 0:
                end = token.end()
                break
    if end is None:
        raise ShippedError(f"{path}:{line}: cell {cell} has no closing brace")
    try:
        library = parse_liberty('library ("shipped") {\n' + text[start.start():end] + "\n}\n")
        return library.get_groups("cell")[0], line
    except Exception as error:  # liberty-parser raises several unrelated types
        raise ShippedError(f"{path}:{line}: cannot parse cell {cell} ({error})") from None


# STRUCTURE

@dataclass
class Structure:
    """What the comparison looks at: pins, logic, timing groups and the when conditions of power."""
    source: str
    inputs: list
    directions: dict
    function: dict = field(default_factory=dict)       # output -> expression
    three_state: dict = field(default_factory=dict)    # output -> expression or None
    timing: set = field(default_factory=set)           # (related_pin, pin, timing_type, timing_sense)
    leakage: list = field(default_factory=list)        # when of each leakage_power group, "1" for none
    internal_power: set = field(default_factory=set)   # (related_pin, pin, when) of groups that have a when


def from_liberty(path, cell, text=None):
    group, line = read_cell_group(path, cell, text)
    source = f"{path}:{line}"
    directions, function, three_state, timing, internal = {}, {}, {}, set(), set()
    for pin in group.get_groups("pin"):
        for name in map(_text, pin.args):
            if pin.get("direction") is None:
                raise ShippedError(f"{source}: pin {name} of {cell} has no direction")
            directions[name] = _text(pin["direction"])
            if directions[name] != "output":
                continue
            function[name] = _text(pin["function"]) if pin.get("function") is not None else None
            three_state[name] = _text(pin["three_state"]) if pin.get("three_state") is not None else None
            for arc in pin.get_groups("timing"):
                if arc.get("related_pin") is None:
                    raise ShippedError(f"{source}: a timing group of {cell} pin {name} has no related_pin")
                kind = _text(arc["timing_type"]) if arc.get("timing_type") is not None else "combinational"
                sense = _text(arc["timing_sense"]) if arc.get("timing_sense") is not None else None
                timing.add((_text(arc["related_pin"]), name, kind, sense))
            for power in pin.get_groups("internal_power"):
                if power.get("when") is not None:
                    related = _text(power["related_pin"]) if power.get("related_pin") is not None else None
                    internal.add((related, name, _text(power["when"])))
    leakage = [_text(power["when"]) if power.get("when") is not None else "1"
               for power in group.get_groups("leakage_power")]
    inputs = [name for name, direction in directions.items() if direction == "input"]
    return Structure(source, inputs, directions, function, three_state, timing, leakage, internal)


def from_recognition(recognition, groups, source):
    """Our structure from the netlist alone: recognition, arcs and one leakage group per input vector.

    Internal power is not built, so it has no when conditions.
    """
    directions = {name: "input" for name in recognition.inputs} | {name: "output" for name in recognition.outputs}
    leakage = [when_string(zip(recognition.inputs, vector)) or "1"
               for vector in itertools.product((0, 1), repeat=len(recognition.inputs))]
    return Structure(source, list(recognition.inputs), directions, dict(recognition.function),
                     dict(recognition.three_state),
                     {(g.related_pin, g.pin, g.timing_type, g.timing_sense) for g in groups}, leakage, set())


# COMPARISON

def _vectors(names, expression, where):
    """Input vectors over NAMES for which a Liberty expression holds."""
    try:
        ones, unknown = liberty_ones(names, expression)
    except LogicError as error:
        raise ShippedError(f"{where}: {error}") from None
    if unknown:
        raise ShippedError(f"{where}: expression {expression!r} names {', '.join(unknown)}, which is no input")
    return ones


def _show(names, vectors):
    return ", ".join("".join(map(str, vector)) for vector in sorted(vectors)) + f" ({''.join(names)})"


def compare(ours, shipped):
    """Differences between two structures as (item, text), the item being pins, function, three_state, timing,
    leakage or internal_power; empty when they agree."""
    differences = []
    for name in sorted(set(ours.directions) | set(shipped.directions)):
        here, there = ours.directions.get(name), shipped.directions.get(name)
        if here != there:
            differences.append(("pins", f"pin {name}: direction {here} here, {there} in shipped"))
    if differences:
        return differences

    names = sorted(ours.inputs)
    every = frozenset(itertools.product((0, 1), repeat=len(names)))

    def ones(structure, expression):
        return _vectors(names, expression, structure.source) if expression else frozenset()

    for pin in sorted(name for name, direction in ours.directions.items() if direction == "output"):
        state_here = ones(ours, ours.three_state.get(pin))
        state_there = ones(shipped, shipped.three_state.get(pin))
        if state_here != state_there:
            differences.append(("three_state", f"pin {pin}: three_state {ours.three_state.get(pin)!r} here, "
                                               f"{shipped.three_state.get(pin)!r} in shipped"))
        if ours.function.get(pin) is None or shipped.function.get(pin) is None:
            differences.append(("function", f"pin {pin}: function {ours.function.get(pin)!r} here, "
                                            f"{shipped.function.get(pin)!r} in shipped"))
            continue
        driven = every - state_here - state_there
        here = ones(ours, ours.function[pin]) & driven
        there = ones(shipped, shipped.function[pin]) & driven
        if here != there:
            differences.append(("function", f"pin {pin}: function {ours.function[pin]!r} here, "
                                            f"{shipped.function[pin]!r} in shipped, apart at "
                                            f"{_show(names, here ^ there)}"))

    for arc in sorted(ours.timing - shipped.timing, key=str):
        differences.append(("timing", f"timing {arc[0]}->{arc[1]} {arc[2]} {arc[3]}: not in shipped"))
    for arc in sorted(shipped.timing - ours.timing, key=str):
        differences.append(("timing", f"timing {arc[0]}->{arc[1]} {arc[2]} {arc[3]}: in shipped only"))

    def condition_sets(structure, whens):
        return sorted(sorted(ones(structure, when)) for when in whens)

    if condition_sets(ours, ours.leakage) != condition_sets(shipped, shipped.leakage):
        differences.append(("leakage", f"leakage_power: when {sorted(ours.leakage)} here, "
                                       f"{sorted(shipped.leakage)} in shipped"))

    def power_whens(structure):
        return {(related, pin, frozenset(ones(structure, when))) for related, pin, when in structure.internal_power}

    if power_whens(ours) != power_whens(shipped):
        listed = sorted(f"{related}->{pin} when {when}" for related, pin, when in shipped.internal_power)
        differences.append(("internal_power", f"internal_power: {len(ours.internal_power)} groups with a when "
                                              f"here, {len(shipped.internal_power)} in shipped "
                                              f"({'; '.join(listed) or 'none'})"))
    return differences


# SCOPE

def shipped_path(corner_name):
    from .spice import pdk_root
    return pdk_root() / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib" / f"sky130_fd_sc_hd__{corner_name}.lib"


def compare_scope(scope, liberty_folders, pending_path):
    """Every hd cell of SCOPE at every locked corner against the shipped Liberty of that corner.

    Our structure from the netlist is compared, and so is each Liberty file of that cell and corner in
    LIBERTY_FOLDERS. Returns the printed lines; raises ShippedError on a difference that no pending row holds,
    and on a pending row under pimro:shipped that holds no difference.
    """
    from . import arcs as arcs_module
    from .flow import ROOT, cell_spec, scope_cells
    from .pending import read_pending

    cells, corners, _ = scope_cells("hd", scope)
    rows = {key: number for number, key, _ in read_pending(pending_path) if key.startswith("pimro:shipped:")}
    netlists = {}
    for cell in cells:
        spec, recognition = cell_spec(cell, "hd")
        groups = arcs_module.group_states(arcs_module.enumerate_arcs(recognition))
        source = Path(spec.netlist).relative_to(ROOT) if Path(spec.netlist).is_relative_to(ROOT) else spec.netlist
        netlists[cell] = from_recognition(recognition, groups, str(source))

    used, lines, failures = set(), [], []
    for corner_name in corners:
        path = shipped_path(corner_name)
        try:
            text = path.read_text()
        except (OSError, UnicodeDecodeError) as error:
            raise ShippedError(f"{path}: cannot read shipped Liberty ({error})") from None
        for cell in cells:
            shipped = from_liberty(path, cell, text)
            ours = [netlists[cell]]
            for folder in liberty_folders:
                written = Path(folder) / "hd" / f"{cell}__{corner_name}.lib"
                if written.is_file():
                    ours.append(from_liberty(written, cell))
            found = []
            for structure in ours:
                for item, difference in compare(structure, shipped):
                    key = f"pimro:shipped:{cell}:{item}"
                    if key in rows:
                        used.add(key)
                    found.append(("open" if key in rows else "fail", f"{structure.source}: {difference} [{key}]"))
            verdict = "fail" if any(kind == "fail" for kind, _ in found) else "open" if found else "pass"
            compared = " and ".join(structure.source.rsplit(":", 1)[0] for structure in ours)
            lines.append(f"{verdict}  {cell} at {corner_name}: {compared} against {path.name}")
            lines += [f"  {kind}  {text_}" for kind, text_ in found]
            failures += [text_ for kind, text_ in found if kind == "fail"]
    for key in sorted(set(rows) - used):
        failures.append(f"{pending_path}:{rows[key]}: {key} holds no difference, so the row must go")
        lines.append(f"fail  {failures[-1]}")
    if failures:
        raise ShippedError("\n".join(lines))
    return lines
