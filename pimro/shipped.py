import itertools
import re
from pathlib import Path

from liberty.parser import parse_liberty
from liberty.types import EscapedString

from .logic import LogicError, liberty_ones

TOKENS = re.compile(r'"(?:\\.|[^"\\])*"|/\*.*?\*/|//[^\n]*|[{}]', re.S)


class ShippedError(Exception):
    pass


def _text(value):
    return value.value if isinstance(value, EscapedString) else str(value)


def read_shipped_cell(path, cell):
    """The cell group of a shipped Liberty file, parsed alone because the whole file is about 13 MB."""
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise ShippedError(f"{path}:0: cannot read shipped Liberty ({error})") from None
    start = re.search(r'\bcell\s*\(\s*"?' + re.escape(cell) + r'"?\s*\)\s*\{', text)
    if not start:
        raise ShippedError(f"{path}:0: no cell {cell}")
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
        return library.get_groups("cell")[0]
    except Exception as error:  # liberty-parser raises several unrelated types
        raise ShippedError(f"{path}:{line}: cannot parse cell {cell} ({error})") from None


# TRUTH TABLES

def _vectors(names, expression, where):
    """Input vectors for which a Liberty expression holds."""
    try:
        return liberty_ones(names, expression)
    except LogicError as error:
        raise ShippedError(f"{where}: {error}") from None


def _show(names, vectors):
    return ", ".join("".join(map(str, vector)) for vector in sorted(vectors)) + f" ({''.join(names)})"


# COMPARISON

def compare_structure(recognition, groups, shipped_lib_path, cell, leakage_whens=None, check_leakage=False):
    """Differences between our recognition and arcs and the shipped Liberty cell; empty when the structure agrees.

    Leakage whens are compared when given. When they are None, leakage is skipped, unless check_leakage
    asks for it, which gives the line "leakage_power: not built".
    """
    group = read_shipped_cell(shipped_lib_path, cell)
    names = recognition.inputs
    all_vectors = frozenset(itertools.product((0, 1), repeat=len(names)))
    where = f"{shipped_lib_path}: cell {cell}"
    differences = []

    def holds(expression, side):
        vectors, unknown = _vectors(names, expression, where)
        if unknown:
            differences.append(f"{side} expression {expression!r} names {', '.join(unknown)}, not inputs here")
        return vectors

    shipped_pins = {}
    for pin in group.get_groups("pin"):
        for name in pin.args:
            shipped_pins[_text(name)] = pin
    ours = {name: "input" for name in names} | {name: "output" for name in recognition.outputs}
    for name in sorted(set(ours) | set(shipped_pins)):
        direction = _text(shipped_pins[name]["direction"]) if name in shipped_pins else None
        if ours.get(name) != direction:
            differences.append(f"pin {name}: direction {ours.get(name)} here, {direction} in shipped")

    for name in recognition.outputs:
        if name not in shipped_pins:
            continue
        pin = shipped_pins[name]
        undecided = [v for v, level in recognition.truth[name].items() if level == "X"]
        if undecided:
            differences.append(f"pin {name}: X (fight) at {_show(names, undecided)}")

        ours_state = holds(recognition.three_state[name], "our three_state") \
            if recognition.three_state[name] else frozenset()
        shipped_state = holds(_text(pin["three_state"]), "shipped three_state") \
            if pin.get("three_state") is not None else frozenset()
        if ours_state is not None and shipped_state is not None and ours_state != shipped_state:
            differences.append(f"pin {name}: three_state {recognition.three_state[name]!r} here, "
                               f"{_text(pin['three_state']) if pin.get('three_state') else None!r} in shipped")

        if pin.get("function") is None:
            differences.append(f"pin {name}: no function in shipped")
            continue
        ours_ones = holds(recognition.function[name], "our function")
        shipped_ones = holds(_text(pin["function"]), "shipped function")
        if None in (ours_ones, shipped_ones, ours_state, shipped_state):
            continue
        driven = all_vectors - ours_state - shipped_state
        if ours_ones & driven != shipped_ones & driven:
            differences.append(f"pin {name}: function {recognition.function[name]!r} here, "
                               f"{_text(pin['function'])!r} in shipped, they differ at "
                               f"{_show(names, (ours_ones ^ shipped_ones) & driven)}")

    ours_arcs = {(g.related_pin, g.pin, g.timing_type, g.timing_sense) for g in groups}
    shipped_arcs = set()
    for name, pin in shipped_pins.items():
        for timing in pin.get_groups("timing"):
            kind = _text(timing["timing_type"]) if timing.get("timing_type") is not None else "combinational"
            sense = _text(timing["timing_sense"]) if timing.get("timing_sense") is not None else None
            shipped_arcs.add((_text(timing["related_pin"]), name, kind, sense))
    for arc in sorted(ours_arcs - shipped_arcs, key=str):
        differences.append(f"timing {arc[0]}->{arc[1]} {arc[2]} {arc[3]}: not in shipped")
    for arc in sorted(shipped_arcs - ours_arcs, key=str):
        differences.append(f"timing {arc[0]}->{arc[1]} {arc[2]} {arc[3]}: in shipped only")

    if leakage_whens is None:
        if check_leakage:
            differences.append("leakage_power: not built")
        return differences
    shipped_whens = [_text(g["when"]) if g.get("when") is not None else "1" for g in group.get_groups("leakage_power")]
    ours_sets = sorted(sorted(holds(when, "our leakage when") or ()) for when in leakage_whens)
    shipped_sets = sorted(sorted(holds(when, "shipped leakage when") or ()) for when in shipped_whens)
    if ours_sets != shipped_sets:
        differences.append(f"leakage_power: whens {sorted(leakage_whens)} here, {sorted(shipped_whens)} in shipped")
    return differences
