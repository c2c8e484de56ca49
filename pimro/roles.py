import functools
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

DEFAULT_SUPPLIES = {"VPWR": "power", "VGND": "ground", "VPB": "nwell", "VNB": "pwell"}
PG_TYPES = {"power": "primary_power", "ground": "primary_ground", "nwell": "nwell", "pwell": "pwell"}
RAIL = {"primary_power": "1", "nwell": "1", "primary_ground": "0", "pwell": "0"}
BENCH_NET = {"primary_power": "VPWR", "nwell": "VPB", "primary_ground": "VGND", "pwell": "VNB"}
STAGE_FILE = Path(__file__).resolve().parent.parent / "stages" / "ports.toml"


class RoleError(Exception):
    pass


@dataclass(frozen=True)
class Roles:
    supplies: tuple            # (pin, pg_type) in port order
    bias: tuple                # pins that take a fixed level per configuration
    signals: tuple             # channel inputs, declared because no terminal rule finds them
    source: str                # where the roles were declared
    inputs: tuple = ()         # signal inputs on gates
    outputs: tuple = ()
    bias_outputs: tuple = ()   # analog outputs of a bias generator

    def supply(self, pg_type):
        """The pin of PG_TYPE, or None."""
        return next((pin for pin, kind in self.supplies if kind == pg_type), None)

    def rails(self):
        return {pin: RAIL[kind] for pin, kind in self.supplies}

    def bench_ports(self, ports):
        """Nets of the bench for the cell's ports: each supply on the bench rail of its type."""
        nets = dict((pin, BENCH_NET[kind]) for pin, kind in self.supplies)
        return tuple(nets.get(port, port) for port in ports)


# SUPPLY TYPES

def _supply_type(cell, pin, source, use=None):
    """pg_type of a supply pin; USE (power or ground, as the LEF gives it) or else the terminals it reaches.

    A pin that reaches device bodies alone is a well pin.
    """
    channel, body = set(), set()
    for device in cell.mosfets:
        if pin in (device.drain, device.source):
            channel.add(device.polarity)
        if pin == device.body:
            body.add(device.polarity)
    if use:
        if channel or not body:
            return PG_TYPES[use]
        return "nwell" if use == "power" else "pwell"
    if not channel | body:
        raise RoleError(f"{source}: supply {pin} of {cell.name} reaches no device, so its type cannot be told; "
                        f"declare it as {pin}=power, {pin}=ground, {pin}=nwell or {pin}=pwell")
    polarities = channel or body
    if len(polarities) > 1 or (channel and body and channel != body):
        raise RoleError(f"{source}: supply {pin} of {cell.name} reaches both nfet and pfet terminals, so its "
                        f"type cannot be told; declare it as {pin}=power, {pin}=ground, {pin}=nwell or {pin}=pwell")
    polarity = next(iter(polarities))
    if channel:
        return "primary_power" if polarity == "p" else "primary_ground"
    return "nwell" if polarity == "p" else "pwell"


def _supplies(cell, declared, source, uses=False):
    """(pin, pg_type) for each declared supply, in port order; DECLARED maps a pin to a type or None.

    With USES, power and ground are the LEF's USE, which a pin on bodies alone turns into a well type.
    """
    ports = {port.lower(): port for port in cell.ports}
    found = {}
    for name, kind in declared.items():
        pin = ports.get(name.lower())
        if pin is None:
            raise RoleError(f"{source}: supply {name} is not a port of {cell.name} "
                            f"(ports {' '.join(cell.ports)})")
        if kind in ("power", "ground") and uses:
            found[pin] = _supply_type(cell, pin, source, kind)
        else:
            found[pin] = PG_TYPES[kind] if kind else _supply_type(cell, pin, source)
    kinds = [kind for kind in found.values()]
    for kind in ("primary_power", "primary_ground"):
        if kinds.count(kind) != 1:
            raise RoleError(f"{source}: {cell.name} needs exactly one {kind.split('_')[1]} supply, "
                            f"found {kinds.count(kind)} ({', '.join(sorted(found)) or 'no supply'})")
    for kind in ("nwell", "pwell"):
        if kinds.count(kind) > 1:
            raise RoleError(f"{source}: {cell.name} has {kinds.count(kind)} {kind} pins")
    return tuple((port, found[port]) for port in cell.ports if port in found)


def _pins(cell, names, what, source):
    ports = {port.lower(): port for port in cell.ports}
    pins = []
    for name in names:
        if name.lower() not in ports:
            raise RoleError(f"{source}: {what} {name} is not a port of {cell.name} (ports {' '.join(cell.ports)})")
        pins.append(ports[name.lower()])
    return tuple(pins)


def _roles(cell, supplies, bias, signals, source, uses=False):
    rails = _supplies(cell, supplies, source, uses)
    bias_pins, signal_pins = _pins(cell, bias, "bias pin", source), _pins(cell, signals, "signal", source)
    taken = [pin for pin, _ in rails] + list(bias_pins) + list(signal_pins)
    twice = sorted({pin for pin in taken if taken.count(pin) > 1})
    if twice:
        raise RoleError(f"{source}: {', '.join(twice)} of {cell.name} declared in more than one role")
    return Roles(rails, bias_pins, signal_pins, source)


# DECLARATIONS

def parse_supply(text, source="--supply"):
    """PIN or PIN=TYPE (power, ground, nwell, pwell), as --supply takes it."""
    name, _, kind = text.partition("=")
    if not re.fullmatch(r"[A-Za-z_][\w\[\]]*", name) or (kind and kind not in PG_TYPES):
        raise RoleError(f"{source} {text}: write PIN or PIN=TYPE with TYPE one of {', '.join(PG_TYPES)}")
    return name, kind or None


def from_options(cell, supplies=None, bias=(), signals=(), source="options"):
    """Roles of a netlist of the user's own; the default supplies are those of the four that are ports."""
    if supplies:
        declared = dict(parse_supply(text) for text in supplies)
    else:
        present = {port.lower() for port in cell.ports}
        declared = {name: kind for name, kind in DEFAULT_SUPPLIES.items() if name.lower() in present}
        missing = [name for name in ("VPWR", "VGND") if name not in declared]
        if missing:
            taken = {name.lower() for name in declared} | {pin.lower() for pin in [*bias, *signals]}
            found = [port for port in supply_candidates(cell) if port.lower() not in taken]
            names = ", ".join(found[:-1]) + " and " + found[-1] if len(found) > 1 else "".join(found)
            hint = (f"{names} could be {'a supply' if len(found) == 1 else 'supplies'}, so declare "
                    f"{'it' if len(found) == 1 else 'them'} with --supply {' '.join(found)}" if found
                    else "declare the supply pins with --supply")
            where = f"{cell.file}:{cell.line}" if cell.file else source
            raise RoleError(f"{where}: {cell.name} has no port {' or '.join(missing)}, the default supply names "
                            f"(VPWR, VGND, VPB, VNB); {hint}")
    return _roles(cell, declared, bias, signals, source)


def supply_candidates(cell):
    """Ports that reach no gate and only terminals of one device type, as a supply or well pin does."""
    found = []
    for port in cell.ports:
        if any(device.gate == port for device in cell.mosfets):
            continue
        types = {device.polarity for device in cell.mosfets if port in (device.drain, device.source, device.body)}
        if len(types) == 1:
            found.append(port)
    return found


@functools.cache
def _lef_text(path, stamp):
    return Path(path).read_text()


def lef_macro(cell_name, lef):
    """Body of MACRO CELL_NAME in a LEF file and the line the MACRO starts on, or None and 0 when the file
    has no such MACRO; the file is read once."""
    lef = Path(lef)
    try:
        status = lef.stat()
        text = _lef_text(str(lef), (status.st_size, status.st_mtime_ns))
    except OSError as error:
        raise RoleError(f"{lef}: cannot read ({error.strerror})") from None
    block = re.search(rf"^\s*MACRO {re.escape(cell_name)}\s*$(.*?)^\s*END {re.escape(cell_name)}\s*$",
                      text, re.S | re.M)
    if not block:
        return None, 0
    return block.group(1), text.count("\n", 0, block.start()) + 1


def lef_supplies(cell_name, lef):
    """Pins that the kit's LEF marks USE POWER or USE GROUND (power or ground), and where the MACRO is."""
    body, line = lef_macro(cell_name, lef)
    if body is None:
        raise RoleError(f"{lef}: no MACRO {cell_name}")
    pins = re.findall(r"^\s*PIN (\S+)\s*$(.*?)^\s*END \1\s*$", body, re.S | re.M)
    supplies = {}
    for name, pin_body in pins:
        use = re.search(r"^\s*USE (POWER|GROUND)\s*;", pin_body, re.M)
        if use:
            supplies[name] = use.group(1).lower()
    if not supplies:
        raise RoleError(f"{lef}:{line}: MACRO {cell_name} has no pin with USE POWER or USE GROUND")
    return supplies, f"{lef}:{line}"


def from_lef(cell, lef):
    supplies, source = lef_supplies(cell.name, lef)
    return _roles(cell, supplies, (), (), source, uses=True)


# STAGE DATA FILE

STAGE_KEYS = {"supply": "supply", "bias": "bias pin", "input": "input", "channel_input": "channel input",
              "output": "output", "bias_output": "bias output"}
TOML_STRING = re.compile(r'"(?:[^"\\\n]|\\.)*"|\'[^\'\n]*\'|#.*')


def _stage_layout(text):
    """Line of each table header, and of each key of a table with the lines of the strings of its value.

    tomllib keeps no positions, so this scans the text: a header is a line [NAME], a key a line KEY =, and a
    value runs on to the next key or header.
    """
    tables, strings = {}, None
    for number, line in enumerate(text.splitlines(), 1):
        header = re.fullmatch(r"\s*\[\s*([^\[\]]+?)\s*\]\s*(#.*)?", line)
        if header:
            keys = {}
            tables[header.group(1).strip("\"'")] = (number, keys)
            strings = None
            continue
        key = re.match(r"\s*([\w-]+|\"[^\"]*\")\s*=", line)
        if key and tables:
            strings = []
            keys[key.group(1).strip('"')] = (number, strings)
            line = line[key.end():]
        if strings is not None:
            strings += [number for token in TOML_STRING.findall(line) if token[0] != "#"]
    return tables


def from_stage_file(cell, path=STAGE_FILE):
    """Roles of a stage or generator from its table in the stage data file, which declares every port."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise RoleError(f"{path}: stage data file not found") from None
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        found = re.fullmatch(r"(.*) \(at (?:line (\d+), column \d+|end of document)\)", str(error), re.S)
        message, number = (found.group(1), found.group(2) or text.count("\n") + 1) if found else (error, None)
        raise RoleError(f"{path}{f':{number}' if number else ''}: {message}") from None

    table = data.get(cell.name)
    if not isinstance(table, dict):
        cells = sorted(name for name, value in data.items() if isinstance(value, dict))
        raise RoleError(f"{path}: no table [{cell.name}] (cells {', '.join(cells) or 'none'})")
    header, keys = _stage_layout(text).get(cell.name, (None, {}))

    def place(number):
        return f"{path}:{number}" if number else str(path)

    def line(key, index=None):
        number, strings = keys.get(key, (header, []))
        return strings[index] if index is not None and index < len(strings) else number

    # Keys in file order, so that of two roles of a pin the second is the one refused.
    ports = {port.lower(): port for port in cell.ports}
    declared, roles = {}, {key: [] for key in STAGE_KEYS}
    for key, value in table.items():
        if key not in STAGE_KEYS:
            raise RoleError(f"{place(line(key))}: unknown key {key} in [{cell.name}] (keys {', '.join(STAGE_KEYS)})")
        if not isinstance(value, list) or not all(isinstance(item, str) for item in value):
            raise RoleError(f"{place(line(key))}: {key} of [{cell.name}] is not a list of strings")
        for index, item in enumerate(value):
            name, kind = parse_supply(item, f"{place(line(key, index))}: supply") if key == "supply" else (item, None)
            pin = ports.get(name.lower())
            if pin is None:
                raise RoleError(f"{place(line(key, index))}: {STAGE_KEYS[key]} {name} is not a port of {cell.name} "
                                f"(ports {' '.join(cell.ports)})")
            if pin in declared:
                first_key, first_index = declared[pin]
                first = line(first_key, first_index)
                raise RoleError(f"{place(line(key, index))}: {pin} of {cell.name} is declared {STAGE_KEYS[key]} "
                                f"here and {STAGE_KEYS[first_key]}" + (f" on line {first}" if first else " before"))
            declared[pin] = key, index
            roles[key].append((pin, kind) if key == "supply" else pin)

    if "supply" not in table:
        raise RoleError(f"{place(header)}: [{cell.name}] has no supply list")
    missing = [port for port in cell.ports if port not in declared]
    if missing:
        raise RoleError(f"{place(header)}: {' '.join(missing)} of {cell.name} declared in no role "
                        f"(keys {', '.join(STAGE_KEYS)})")
    rails = _supplies(cell, dict(roles["supply"]), place(line("supply")))
    return Roles(rails, tuple(roles["bias"]), tuple(roles["channel_input"]), place(header),
                 tuple(roles["input"]), tuple(roles["output"]), tuple(roles["bias_output"]))
