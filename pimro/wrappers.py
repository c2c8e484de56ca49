import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import roles as roles_module
from .bias import GENERATORS, BiasPoint
from .configure import DATA, LEVELS, TAGS, Assignment, ConfigureError, read_data, stage_tables
from .corners import STAGE_CORNERS
from .corners import corner as get_corner
from .netlist import read_cell
from .roles import Roles, RoleError

ROOT = Path(__file__).resolve().parent.parent
STAGES = ROOT / "stages"
FOLDER = STAGES / "wrappers"
SIGNOFF = ROOT / "signoff"
CONFIGURATION = "monitor_stages"
FULL = SIGNOFF / f"{CONFIGURATION}.full.toml"
GENERATOR_FILE = SIGNOFF / f"{CONFIGURATION}.generators.toml"
BENCH_DECK = "signoff/generators.sp"

# Each analog port of a wrapper, the level its pins take, and the generator that drives it
ANALOG = {"VBN": "VBN", "VBP": "VBP"}
DRIVER = {"VBN": "pimro_vbn_gen", "VBP": "pimro_vbp_gen"}
TAG_LEVELS = {tag: level for level, tag in TAGS.items()}
SUPPLY_COPY = "GENPWR"      # the generators' own copy of VPWR in a fixture

# A generator level that configure measured is written to 0.1 mV. One that moves by ten times that means the
# generator or its models changed since the candidates were settled at it.
LEVEL_TOLERANCE = 0.001    # V


class WrapperError(Exception):
    pass


@dataclass(frozen=True)
class Wrapper(Assignment):
    """One configuration of a stage: a level (VPWR, VGND, VBN or VBP) for each bias pin, in the order of
    stages/ports.toml."""

    @property
    def analog(self):
        """Ports that the wrapper brings out, each once however many pins share it."""
        return tuple(port for port in ANALOG if ANALOG[port] in self.levels)


# NAMES

def _bias_pins(stage, tables):
    table = tables.get(stage)
    if not isinstance(table, dict) or not table.get("output"):
        known = ", ".join(name for name, found in tables.items() if found.get("output"))
        raise WrapperError(f"{roles_module.STAGE_FILE}: no stage {stage} with an output (stages: {known})")
    return tuple(table.get("bias", ()))


def name_of(stage, levels, path=None):
    """The cell name of STAGE with LEVELS (VPWR, VGND, VBN or VBP) on its bias pins, in pin order."""
    pins = _bias_pins(stage, _tables(path))
    levels = tuple(levels)
    unknown = [level for level in levels if level not in LEVELS]
    if unknown:
        raise WrapperError(f"{stage}: level {unknown[0]!r} is not one of {', '.join(LEVELS)}")
    if len(levels) != len(pins):
        raise WrapperError(f"{stage}: {len(levels)} levels given for the bias pins {', '.join(pins) or '(none)'}")
    return Wrapper(stage, pins, levels).name


def parse(name, path=None):
    """The stage of a cell name and the level of each of its bias pins, checked against the port file."""
    tables = _tables(path)
    if not isinstance(name, str) or not re.fullmatch(r"[a-z][a-z0-9]*(_[a-z0-9]+)*", name):
        raise WrapperError(f"{name!r} is not a cell name (lower-case words joined by single underscores)")
    stages = [stage for stage, table in tables.items() if table.get("output")
              and (name == stage or name.startswith(stage + "_"))]
    if not stages:
        known = ", ".join(stage for stage, table in tables.items() if table.get("output"))
        raise WrapperError(f"{name} begins with no stage of {roles_module.STAGE_FILE} (stages: {known})")
    found, errors = [], []
    for stage in sorted(stages, key=len, reverse=True):
        pins = _bias_pins(stage, tables)
        tags = name[len(stage):].split("_")[1:]
        if len(tags) != len(pins):
            errors.append(f"{name}: {stage} has {len(pins)} bias pins ({', '.join(pins) or 'none'}), the name gives "
                          f"{len(tags)} levels")
            continue
        unknown = [tag for tag in tags if tag not in TAG_LEVELS]
        if unknown:
            errors.append(f"{name}: {unknown[0]!r} is not a level tag ({', '.join(TAG_LEVELS)}) for "
                          f"{pins[tags.index(unknown[0])]} of {stage}")
            continue
        found.append(Wrapper(stage, pins, tuple(TAG_LEVELS[tag] for tag in tags)))
    if len(found) > 1:
        raise WrapperError(f"{name} reads as a configuration of {' and of '.join(w.stage for w in found)}")
    if not found:
        raise WrapperError(errors[0])
    return found[0]


def _tables(path=None):
    try:
        return stage_tables(path)
    except ConfigureError as error:
        raise WrapperError(str(error)) from None


# WRAPPER NETLISTS

def netlist_path(name):
    return FOLDER / f"{name}.spice"


def ports(wrapper, stage_ports):
    """Ports of the wrapper: the stage's, less its bias pins, with VBN and VBP where used, in sorted order."""
    kept = [port for port in stage_ports if port not in wrapper.pins]
    return sorted(kept + list(wrapper.analog))


def text(wrapper, stage_ports, source=None):
    """The wrapper subcircuit of one configuration, which includes its stage by a path relative to itself.

    A stage with no bias pin is its own cell, and its file only includes the stage.
    """
    include = f'.include "../{wrapper.stage}.spice"'
    origin = f" from {source}" if source else ""
    if not wrapper.pins:
        return "\n".join([f"* Generated by `pimro wrappers` (pimro/wrappers.py){origin}: {wrapper.stage} has no bias "
                          f"pin, so the stage is the cell", include, ""])
    missing = [pin for pin in wrapper.pins if pin not in stage_ports]
    if missing:
        raise WrapperError(f"{wrapper.stage}: bias pin {', '.join(missing)} is not a port of the stage netlist "
                           f"(ports {' '.join(stage_ports)})")
    # Each level is also the name of the net that carries it (VPWR, VGND, VBN, VBP)
    nodes = [wrapper.bias.get(port, port) for port in stage_ports]
    settings = " ".join(f"{pin}={TAGS[level]}" for pin, level in wrapper.bias.items())
    own = ports(wrapper, stage_ports)
    return "\n".join([
        f"* Generated by `pimro wrappers` (pimro/wrappers.py){origin}: {wrapper.stage} with {settings}",
        include,
        f".subckt {wrapper.name} {' '.join(own)}",
        f"XSTAGE {' '.join(nodes)} {wrapper.stage}",
        f".ends {wrapper.name}",
        "",
    ])


def read_stage_ports(stage):
    path = STAGES / f"{stage}.spice"
    if not path.is_file():
        raise WrapperError(f"{path}: no netlist of stage {stage}")
    return list(read_cell(path, stage).ports)


# ROLES

def roles(cell, path=None):
    """Roles of a monitor cell: a stage's from the port file, and a wrapper's from its stage's, with VBN and
    VBP as bias pins."""
    path = path or roles_module.STAGE_FILE
    tables = _tables(path)
    if cell.name in tables:
        return roles_module.from_stage_file(cell, path)
    wrapper = parse(cell.name, path)
    stage = read_cell(STAGES / f"{wrapper.stage}.spice", wrapper.stage)
    own = roles_module.from_stage_file(stage, path)
    expected = ports(wrapper, stage.ports)
    if sorted(cell.ports) != expected:
        raise RoleError(f"{cell.file}:{cell.line}: {cell.name} has ports {' '.join(cell.ports)}, and its "
                        f"configuration gives {' '.join(expected)}")
    supplies = tuple((pin, kind) for port in cell.ports for pin, kind in own.supplies if pin == port)
    return Roles(supplies, wrapper.analog, own.signals, f"{own.source} (wrapper {cell.name})", own.inputs,
                 own.outputs)


def levels(wrapper_roles):
    """The bias level of each analog port, as recognise takes it."""
    return {port: ANALOG[port] for port in wrapper_roles.bias}


# BIAS LEVELS OF THE DATA FILE

def bias_points(path=DATA):
    """Generator levels and thresholds by corner, as `pimro configure` measured them."""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise WrapperError(f"{path}: cannot read ({error})") from None
    tables = data.get("bias")
    if not isinstance(tables, dict):
        raise WrapperError(f"{path}: no [bias.CORNER] tables")
    points = {}
    for corner_name in STAGE_CORNERS:
        table = tables.get(corner_name)
        fields = ("vdd", "vbn", "vbp", "vthn", "vthp")
        if not isinstance(table, dict) or not all(isinstance(table.get(key), (int, float)) for key in fields):
            raise WrapperError(f"{path}: [bias.{corner_name}] needs {', '.join(fields)} as numbers")
        if abs(table["vdd"] - get_corner(corner_name).vdd) > 1e-9:
            raise WrapperError(f"{path}: [bias.{corner_name}] has vdd {table['vdd']:g}, the corner "
                               f"{get_corner(corner_name).vdd:g}")
        points[corner_name] = BiasPoint(corner_name, *(float(table[key]) for key in fields))
    return points


# FIXTURES

def fixture(analog):
    """The fixture of a cell with the analog ports ANALOG: one generator for each, on a copy of VPWR.

    The copy keeps the generator's own current out of the cell's supplies, in signoff's runs and in ours,
    because the generator serves a whole ring and is no part of the cell's leakage or energy.
    """
    if not analog:
        return ""
    lines = [f"EGEN {SUPPLY_COPY} VGND VPWR VGND 1"]
    if "VBN" in analog:
        lines.append(f"XVBN VBN VGND VNB {SUPPLY_COPY} {DRIVER['VBN']}")
    if "VBP" in analog:
        lines.append(f"XVBP VBP VGND {SUPPLY_COPY} {SUPPLY_COPY} {DRIVER['VBP']}")
    return "\n".join(lines) + "\n"


@dataclass(frozen=True)
class Fixture:
    """The checked fixture of one cell: its SPICE lines and the netlists of the generators they place."""
    lines: tuple
    netlists: tuple


def _generator_ports():
    """Ports of each generator and the port it drives, from the netlists and the port file."""
    found = {}
    for name in GENERATORS:
        cell = read_cell(STAGES / f"{name}.spice", name)
        own = roles_module.from_stage_file(cell)
        if len(own.bias_outputs) != 1:
            raise WrapperError(f"{own.source}: generator {name} needs one bias output")
        found[name] = (list(cell.ports), own.bias_outputs[0])
    return found


class _Layout:
    """Lines of the [[cell]] entries of a scope file and of their keys, from a scan of its text."""

    def __init__(self, text):
        self.lines = text.splitlines()
        self.entries = []           # (header line, {key: line})
        self.cells_line = None
        table = None
        for number, line in enumerate(self.lines, 1):
            stripped = line.strip()
            if stripped.startswith("["):
                table = stripped
                if stripped == "[[cell]]":
                    self.entries.append((number, {}))
                continue
            key = re.match(r"([A-Za-z_]+)\s*=", stripped)
            if not key:
                continue
            if table == "[[cell]]" and self.entries:
                self.entries[-1][1].setdefault(key.group(1), number)
            elif table == "[library]" and key.group(1) == "cells":
                self.cells_line = number

    def named(self, name):
        """Line of NAME in [library] cells, else of the cells key."""
        start = self.cells_line or 1
        for number in range(start, len(self.lines) + 1):
            if f'"{name}"' in self.lines[number - 1]:
                return number
        return self.cells_line


def _fixture_lines(value, key_line, raw):
    """(line number, words) of each line of a fixture string; LINE of its key, RAW the file's lines."""
    first = raw[key_line - 1] if key_line else ""
    # A multi-line string opened at the end of the key's line starts on the next line
    offset = 1 if re.search(r'=\s*("""|\'\'\')\s*$', first) else 0
    found = []
    for index, line in enumerate(value.split("\n")):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        found.append((key_line + offset + index if key_line else None, words))
    return found


def check_scope(path, cells, bench_nets=None):
    """The checked fixture of every cell of CELLS ({name: ports}) in the scope file PATH, as {name: Fixture}.

    Every VBN or VBP port must be declared open with the bias key and driven by exactly one instance of its
    generator in the fixture. A fixture may place generators and supply copies (E lines) only, each node of
    an instance must be a port of the cell or a node that the fixture makes, and no line may drive a port
    that the cell does not have. BENCH_NETS maps each port to the net of our bench, and the lines returned
    use those nets.
    """
    path = Path(path)
    try:
        raw = path.read_text()
        data = tomllib.loads(raw)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise WrapperError(f"{path}: cannot read ({error})") from None
    layout = _Layout(raw)
    entries = data.get("cell", [])
    if not isinstance(entries, list) or len(entries) != len(layout.entries):
        raise WrapperError(f"{path}: [[cell]] entries could not be read")
    by_name = {}
    for entry, (header, keys) in zip(entries, layout.entries):
        name = entry.get("name")
        if not isinstance(name, str):
            raise WrapperError(f"{path}:{header}: [[cell]] has no name")
        if name in by_name:
            raise WrapperError(f"{path}:{header}: a second [[cell]] entry of {name}")
        by_name[name] = (entry, header, keys)

    generators = _generator_ports()
    found = {}
    for name, cell_ports in cells.items():
        entry, header, keys = by_name.get(name, ({}, None, {}))

        def place(key=None, line=None):
            number = line or keys.get(key) or header or layout.named(name)
            return f"{path}:{number}" if number else str(path)

        bias = entry.get("bias", {})
        text_value = entry.get("fixture", "")
        if not isinstance(bias, dict) or not isinstance(text_value, str):
            raise WrapperError(f"{place('bias')}: {name}: bias must be a table and fixture a string")
        for port in bias:
            if port not in cell_ports:
                raise WrapperError(f"{place('bias')}: {name}: bias names {port}, which is no port of the cell "
                                   f"(ports {' '.join(cell_ports)})")

        made, driven, netlists = set(), {}, []
        lines = _fixture_lines(text_value, keys.get("fixture"), raw.splitlines())
        for number, words in lines:
            where = place("fixture", number)
            kind = words[0][0].upper()
            if kind == "E":
                if len(words) != 6:
                    raise WrapperError(f"{where}: {name}: cannot read {' '.join(words)} (E NAME OUT REF CTRL+ "
                                       f"CTRL- GAIN)")
                if words[1] in cell_ports:
                    raise WrapperError(f"{where}: {name}: {words[0]} drives the port {words[1]}; a port of the "
                                       f"cell is driven only by its generator")
                strange = [node for node in words[2:5] if node not in cell_ports]
                if strange:
                    raise WrapperError(f"{where}: {name}: {words[0]} copies {strange[0]}, which is no port of the "
                                       f"cell (ports {' '.join(cell_ports)})")
                made.add(words[1])
                continue
            if kind != "X":
                raise WrapperError(f"{where}: {name}: cannot read {' '.join(words)}; a fixture holds generator "
                                   f"instances and supply copies (E lines)")
            subcircuit, nodes = words[-1], words[1:-1]
            if subcircuit not in generators:
                raise WrapperError(f"{where}: {name}: {subcircuit} is not a bias generator "
                                   f"({', '.join(generators)})")
            generator_ports, output = generators[subcircuit]
            if len(nodes) != len(generator_ports):
                raise WrapperError(f"{where}: {name}: {subcircuit} has ports {' '.join(generator_ports)}, and "
                                   f"{len(nodes)} nodes are given")
            target = nodes[generator_ports.index(output)]
            if target not in cell_ports:
                raise WrapperError(f"{where}: {name}: {subcircuit} drives {target}, which is no port of the cell "
                                   f"(ports {' '.join(cell_ports)})")
            if target not in DRIVER or DRIVER[target] != subcircuit:
                raise WrapperError(f"{where}: {name}: {subcircuit} drives {target}, which "
                                   + (f"takes {DRIVER[target]}" if target in DRIVER else "is no bias port"))
            driven.setdefault(target, []).append(number)
            netlists.append(STAGES / f"{subcircuit}.spice")
        for number, words in lines:
            if words[0][0].upper() != "X":
                continue
            strange = [node for node in words[1:-1] if node not in cell_ports and node not in made]
            if strange:
                raise WrapperError(f"{place('fixture', number)}: {name}: {words[0]} names {strange[0]}, which is no "
                                   f"port of the cell and no node that the fixture makes")
        for port in cell_ports:
            if port not in ANALOG:
                continue
            level = bias.get(port)
            if level is None:
                raise WrapperError(f"{place('bias')}: {name}: {port} is not declared with the bias key; declare it "
                                   f'{port} = "open" and drive it by {DRIVER[port]} in the fixture')
            if level != "open":
                raise WrapperError(f"{place('bias')}: {name}: {port} is held at {level!r}; it must be \"open\" and "
                                   f"driven by {DRIVER[port]} in the fixture, never by a fixed voltage")
            count = len(driven.get(port, []))
            if count != 1:
                raise WrapperError(f"{place('fixture')}: {name}: {port} is driven by {count} instances of "
                                   f"{DRIVER[port]} in the fixture, and needs exactly one")
        nets = bench_nets.get(name, {}) if bench_nets else {}
        placed = tuple(" ".join([words[0], *(nets.get(word, word) for word in words[1:-1]), words[-1]])
                       if words[0][0].upper() == "X" else
                       " ".join([words[0], words[1], *(nets.get(word, word) for word in words[2:5]), words[5]])
                       for _, words in lines)
        found[name] = Fixture(placed, tuple(dict.fromkeys(netlists)))
    return found


# GENERATED FILES

def library(path=DATA):
    """Every library assignment of the data file, as a Wrapper, in file order."""
    wrappers = []
    for stage, candidates in read_data(path).items():
        for candidate in candidates:
            if not candidate.in_library():
                continue
            wrapper = parse(candidate.name)
            if wrapper.stage != stage:
                raise WrapperError(f"{path}: {candidate.name} is listed under {stage} and reads as {wrapper.stage}")
            wrappers.append(wrapper)
    if not wrappers:
        raise WrapperError(f"{path}: no assignment is a candidate at every supply")
    return wrappers


def _run_of(path):
    first = Path(path).read_text().split("\n", 1)[0]
    found = re.search(r"\brun (\S+?):", first)
    return found.group(1) if found else None


def _string(value):
    return '"' + value.replace("\\", "\\\\").replace('"', '\\"') + '"'


def cell_entries(wrappers):
    """[[cell]] entries of the cells that have VBN or VBP."""
    lines = []
    for wrapper in wrappers:
        if not wrapper.analog:
            continue
        bias = ", ".join(f'{port} = "open"' for port in wrapper.analog)
        lines += ["[[cell]]", f'name = "{wrapper.name}"', f"bias = {{ {bias} }}",
                  'fixture = """', *fixture(wrapper.analog).splitlines(), '"""', ""]
    return lines


def full_scope(wrappers, run):
    lines = [f"# Generated by `pimro wrappers` (pimro/wrappers.py) from stages/configurations.toml"
             + (f" (run {run})" if run else "") + ":",
             "# every library assignment at every supply, built and judged by `make library`",
             "[library]", "cells = ["]
    lines += [f'  "{wrapper.name}",' for wrapper in wrappers]
    lines += ["]", ""]
    lines += cell_entries(wrappers)
    for corner_name in STAGE_CORNERS:
        lines += ["[[corner]]", f'name = "{corner_name}"', f'lib = ["build/liberty/monitor/*__{corner_name}.lib"]', ""]
    return "\n".join(lines)


def generator_scope(points, run):
    """The generators as cells of every scope, their bench and its rows."""
    reason = "a bias generator has no logic; the generators bench prints its level and overdrive at each supply"
    lines = [f"# Generated by `pimro wrappers` (pimro/wrappers.py) from stages/configurations.toml"
             + (f" (run {run})" if run else "") + ":",
             "# the bias generators, which the fixtures of the monitor cells place, and their bench", ""]
    for name in GENERATORS:
        lines += ["[[cell]]", f'name = "{name}"', f'netlist = "stages/{name}.spice"',
                  f'schematic = ["stages/{name}.spice"]', 'bench = "generators"',
                  f"reason = {_string(reason)}", ""]
    lines += ["[[bench]]", 'name = "generators"', f'deck = "{BENCH_DECK}"', "",
              "# Overdrives of the starving devices at Vbn and Vbp agree within 50 mV at every supply",
              "# (AGREEMENT of pimro/bias.py)", "[[spec]]", 'name = "generator_overdrive_difference"',
              'figure = "generators.overdrive_difference"', "min = -0.05", "max = 0.05", 'unit = "V"', ""]
    lines += ["# Levels at which configure settled every candidate, within ten times the data file's rounding"]
    for corner_name, point in points.items():
        supply = corner_name.rsplit("_", 1)[-1]
        for field in ("vbn", "vbp"):
            level = getattr(point, field)
            reason = f"{field.upper()} differs by supply; configure measured {level:.4f} V at {corner_name}"
            lines += ["[[spec]]", f'name = "{field}_{supply}"', f'figure = "generators.{field}"',
                      f"min = {level - LEVEL_TOLERANCE:.4f}", f"max = {level + LEVEL_TOLERANCE:.4f}", 'unit = "V"',
                      f'corners = ["{corner_name}"]', f"reason = {_string(reason)}", ""]
    return "\n".join(lines)


def generated(data=DATA):
    """Text of every generated file, by path."""
    wrappers = library(data)
    run = _run_of(data)
    source = "stages/configurations.toml" + (f" (run {run})" if run else "")
    files = {}
    known = {}
    for wrapper in wrappers:
        if wrapper.stage not in known:
            known[wrapper.stage] = read_stage_ports(wrapper.stage)
        files[netlist_path(wrapper.name)] = text(wrapper, known[wrapper.stage], source)
    files[FULL] = full_scope(wrappers, run)
    files[GENERATOR_FILE] = generator_scope(bias_points(data), run)
    return files


def differences(files):
    """What differs between FILES and the committed ones, with wrapper netlists that nothing writes."""
    found = []
    for path, wanted in files.items():
        if not path.is_file():
            found.append(f"{path.relative_to(ROOT)} is missing")
        elif path.read_text() != wanted:
            found.append(f"{path.relative_to(ROOT)} differs from what `pimro wrappers` writes")
    for path in sorted(FOLDER.glob("*.spice")) if FOLDER.is_dir() else []:
        if path not in files:
            found.append(f"{path.relative_to(ROOT)} is no library assignment of stages/configurations.toml")
    return found


def main(check=False):
    files = generated()
    if check:
        found = differences(files)
        if found:
            for line in found:
                print(line, file=sys.stderr)
            raise WrapperError(f"{len(found)} generated files differ; run `pimro wrappers` and commit them")
        print(f"{len(files)} generated files agree with stages/configurations.toml")
        return
    FOLDER.mkdir(parents=True, exist_ok=True)
    for path in FOLDER.glob("*.spice"):
        if path not in files:
            path.unlink()
    for path, content in files.items():
        if not path.is_file() or path.read_text() != content:
            path.write_text(content)
    count = sum(1 for path in files if path.parent == FOLDER)
    print(f"wrote {count} wrapper netlists in {FOLDER.relative_to(ROOT)}, {FULL.relative_to(ROOT)} and "
          f"{GENERATOR_FILE.relative_to(ROOT)}")
