import functools
import re
from dataclasses import dataclass, field
from decimal import Decimal, InvalidOperation
from pathlib import Path

from .spice import models_file

KIT_PREFIX = "sky130_fd_pr__"
SIZE_RANGE = (Decimal("0.1"), Decimal("100"))  # um
SUFFIXES = {"t": "1e12", "g": "1e9", "meg": "1e6", "k": "1e3", "m": "1e-3", "u": "1e-6", "n": "1e-9", "p": "1e-12",
            "f": "1e-15", "a": "1e-18"}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*", re.I)

# ngspice 45, under the kit's spinit (ngbehavior=hsa), ends a line at ";" or "//" anywhere and at "$" after a
# space, tab or comma. "--" starts no comment.
COMMENT = re.compile(r";|//|(?<=[ \t,])\$")
IGNORED_KEYS = {"ad", "as", "pd", "ps", "nrd", "nrs", "sa", "sb", "sd", "mult", "m", "nf"}


class NetlistError(Exception):
    pass


@dataclass(frozen=True)
class Mosfet:
    name: str
    drain: str
    gate: str
    source: str
    body: str
    model: str
    polarity: str
    w: float
    l: float
    file: str
    line: int


@dataclass(frozen=True)
class Passive:
    name: str
    kind: str
    a: str
    b: str
    value: float
    file: str
    line: int


@dataclass
class Subcircuit:
    name: str
    ports: list[str]
    mosfets: list[Mosfet]
    passives: list[Passive]
    file: str
    line: int


@dataclass
class _Card:
    file: str
    line: int
    words: list[str]

    def fail(self, message):
        raise NetlistError(f"{self.file}:{self.line}: {message}")


@dataclass
class _Block:
    name: str
    ports: list[str]
    file: str
    line: int
    cards: list[_Card] = field(default_factory=list)
    params: dict[str, Decimal] = field(default_factory=dict)


# KIT DEVICES

@functools.cache
def kit_devices(library=None):
    """Polarity ("n" or "p") of every four-terminal MOSFET subcircuit that the kit's model files define.

    The files are those that the tt section of the combined model library includes. A subcircuit takes
    the type of the nmos or pmos models inside it, or of the subcircuits it places.
    """
    library = Path(library or models_file())
    try:
        text = library.read_text()
    except OSError as error:
        raise NetlistError(f"{library}: cannot read the kit's model library ({error.strerror})") from None
    section = re.search(r"^\.lib\s+tt\s*$(.*?)^\.endl", text, re.M | re.S | re.I)
    if not section:
        raise NetlistError(f"{library}: no .lib tt section")
    defined = {}
    for name in re.findall(r"^\.include\s+(\S+)", section.group(1), re.M | re.I):
        path = library.parent / name.strip("'\"")
        try:
            lines = path.read_text().splitlines()
        except OSError as error:
            raise NetlistError(f"{library}: cannot read {path} ({error.strerror})") from None
        current = None
        for line in lines:
            words = _split(line)
            if not words:
                continue
            key = words[0].lower()
            if key == ".subckt" and len(words) > 1:
                ports = [word for word in words[2:] if "=" not in word]
                current = defined.setdefault(words[1].lower(), (len(ports), set(), set()))
            elif key == ".ends":
                current = None
            elif current and key == ".model" and len(words) > 2 and words[2].lower() in ("nmos", "pmos"):
                current[1].add(words[2][0].lower())
            elif current and key[0] == "x":
                placed = [word for word in words[1:] if "=" not in word]
                if placed:
                    current[2].add(placed[-1].lower())

    def polarity(name, seen=()):
        count, types, placed = defined[name]
        found = set(types)
        for child in placed - set(seen):
            if child in defined:
                found |= polarity(child, seen + (name,))
        return found

    devices = {}
    for name, (count, _, _) in defined.items():
        types = polarity(name)
        if count == 4 and len(types) == 1:
            devices[name] = types.pop()
    if not devices:
        raise NetlistError(f"{library}: no MOSFET subcircuit found in the files of its tt section")
    return devices


# READING CARDS

def _cards(path, including=None):
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        where = f"{including.file}:{including.line}" if including else f"{path}"
        raise NetlistError(f"{where}: cannot read {path} ({getattr(error, 'strerror', None) or error})") from None
    cards = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue

        # ngspice warns on a leading "$" and drops the line, which fails the run
        if line.startswith("$"):
            raise NetlistError(f"{path}:{number}: a line may not begin with $ (begin a comment line with *)")
        comment = COMMENT.search(line)
        if comment:
            line = line[:comment.start()].rstrip()
        if not line:
            continue

        if line.startswith("+"):
            if not cards:
                raise NetlistError(f"{path}:{number}: continuation line with no line before it")
            cards[-1].words += _split(line[1:])
        else:
            cards.append(_Card(str(path), number, _split(line)))
    return cards


def _split(text):
    return re.sub(r"\s*=\s*", "=", text).split()


def _scan(path, blocks, params, open_files):
    path = Path(path).resolve()
    block = None
    for card in _cards(path, open_files[-1] if open_files else None):
        key = card.words[0].lower()
        if key == ".subckt":
            if block:
                card.fail(f".subckt inside .subckt {block.name} of line {block.line} (missing .ends)")
            if len(card.words) < 2 or any("=" in word for word in card.words[1:]):
                card.fail("cannot read .subckt line")
            name = card.words[1]
            if name.lower() in blocks:
                first = blocks[name.lower()]
                card.fail(f"subcircuit {name} defined twice (first at {first.file}:{first.line})")
            ports = {}
            for port in card.words[2:]:
                if port.lower() in ports:
                    same = "" if port == ports[port.lower()] else f" (as {ports[port.lower()]}, ngspice ignores case)"
                    card.fail(f"port {port} is listed twice{same}")
                ports[port.lower()] = port
            block = _Block(name, card.words[2:], card.file, card.line)
            blocks[name.lower()] = block
        elif key == ".ends":
            if not block:
                card.fail(".ends with no open .subckt")
            if len(card.words) > 1 and card.words[1].lower() != block.name.lower():
                card.fail(f".ends {card.words[1]} closes .subckt {block.name}")
            block = None
        elif key == ".param":
            _read_params(card, block.params if block else params, block.params if block else {}, params)
        elif key in (".include", ".inc"):
            if block or len(card.words) != 2:
                card.fail("cannot read .include (one file name, outside .subckt)")
            target = (path.parent / card.words[1].strip("'\"")).resolve()
            if target in [Path(open_card.file).resolve() for open_card in open_files] + [path]:
                card.fail(f"{target} includes itself")
            _scan(target, blocks, params, open_files + [card])
        elif key == ".end":
            break
        elif key.startswith("."):
            card.fail(f"unsupported card {card.words[0]}")
        elif block:
            block.cards.append(card)
        else:
            card.fail("device line outside .subckt")
    if block:
        raise NetlistError(f"{block.file}:{block.line}: .subckt {block.name} has no .ends")


def _read_params(card, target, local, common):
    if len(card.words) < 2:
        card.fail("empty .param")
    for word in card.words[1:]:
        name, _, text = word.partition("=")
        if not name or not text:
            card.fail(f"cannot read parameter {word!r}")
        target[name.lower()] = _value(card, text, local, common)


def _value(card, text, local, common):
    bare = text.strip("{}'\"").lower()
    if bare in local:
        return local[bare]
    if bare in common:
        return common[bare]
    match = NUMBER.fullmatch(text)
    if not match:
        card.fail(f"cannot read value {text!r}")
    try:
        number = Decimal(match[1])
    except InvalidOperation:
        card.fail(f"cannot read value {text!r}")
    return number * Decimal(SUFFIXES[match[2].lower()]) if match[2] else number


# DEVICE LINES

def _mosfet(card, nodes, model, values, block, params):
    sizes = {}
    for key, text in values.items():
        value = _value(card, text, block.params, params)
        if key in ("w", "l"):
            shown = text if NUMBER.fullmatch(text) else f"{text} ({float(value):g})"
            if value < 0:
                card.fail(f"{key}={shown} is negative")
            if value == 0:
                card.fail(f"{key}={shown} is zero")
            if not SIZE_RANGE[0] <= value <= SIZE_RANGE[1]:
                card.fail(f"{key}={text} reads as {value} um, outside 0.1 um to 100 um (unit read wrongly?)")
            sizes[key] = float(value)
        elif key in ("m", "mult", "nf") and value != 1:
            card.fail(f"{key}={text} is not supported (one device per line)")
        elif key not in IGNORED_KEYS:
            card.fail(f"unknown device parameter {key}")
    if set(sizes) != {"w", "l"}:
        card.fail("device needs w and l")
    return Mosfet(card.words[0], *nodes, model, kit_devices()[model], sizes["w"], sizes["l"], card.file, card.line)


def _parse_block(block, blocks, params, parsed):
    """Devices of one block and the instances it places, parsing the blocks that it needs."""
    parsed[block.name.lower()] = None
    mosfets, passives, instances = [], [], []
    for card in block.cards:
        words = card.words
        letter = words[0][0].lower()
        plain = [word for word in words if "=" not in word]
        values = {word.partition("=")[0].lower(): word.partition("=")[2] for word in words if "=" in word}
        if any(not key or not text for key, text in values.items()):
            card.fail("cannot read key=value")
        if letter == "m":
            card.fail(f"M card {words[0]}: devices must be X instances of the kit's subcircuits "
                      f"({KIT_PREFIX}nfet_01v8, {KIT_PREFIX}pfet_01v8 and the others its model files define)")
        if letter == "x":
            if len(plain) < 3:
                card.fail("device line needs nodes and a model or subcircuit")
            target = plain[-1].lower()
            if target in kit_devices():
                if len(plain) != 6:
                    card.fail(f"{target} needs 4 nodes, has {len(plain) - 2}")
                mosfets.append(_mosfet(card, plain[1:5], target, values, block, params))
            elif target.startswith(KIT_PREFIX):
                card.fail(f"{plain[-1]} is not a MOSFET subcircuit of the kit's model files")
            elif target not in blocks:
                card.fail(f"subcircuit {plain[-1]} is not defined")
            else:
                child = blocks[target]
                if len(plain) - 2 != len(child.ports):
                    card.fail(f"{plain[-1]} has {len(child.ports)} ports, {len(plain) - 2} nodes given")
                if values:
                    card.fail("instance parameters are not supported")
                if target not in parsed:
                    _parse_block(child, blocks, params, parsed)
                elif parsed[target] is None:
                    card.fail(f"subcircuit {child.name} places itself")
                instances.append((words[0], target, plain[1:-1]))
        elif letter in "rc":
            if len(plain) != 4 or values:
                card.fail(f"{letter.upper()} line needs two nodes and a value")
            value = _value(card, plain[3], block.params, params)
            passives.append(Passive(words[0], letter.upper(), plain[1], plain[2], float(value), card.file, card.line))
        else:
            card.fail(f"cannot read line starting {words[0]!r}")
    parsed[block.name.lower()] = (mosfets, passives, instances)


def _flatten(name, blocks, parsed, prefix, nets, mosfets, passives):
    own, own_passives, instances = parsed[name]

    def net(node):
        return node if not prefix or node == "0" else nets.get(node, prefix + node)

    mosfets += [Mosfet(prefix + m.name, net(m.drain), net(m.gate), net(m.source), net(m.body), m.model, m.polarity,
                       m.w, m.l, m.file, m.line) for m in own]
    passives += [Passive(prefix + p.name, p.kind, net(p.a), net(p.b), p.value, p.file, p.line) for p in own_passives]
    for instance, child, nodes in instances:
        inner = dict(zip(blocks[child].ports, [net(node) for node in nodes]))
        _flatten(child, blocks, parsed, f"{prefix}{instance}_", inner, mosfets, passives)


def _read(path):
    blocks, params = {}, {}
    _scan(path, blocks, params, [])
    return blocks, params


def _build(name, blocks, params, parsed):
    block = blocks[name]
    if name not in parsed:
        _parse_block(block, blocks, params, parsed)
    mosfets, passives = [], []
    _flatten(name, blocks, parsed, "", {}, mosfets, passives)
    return Subcircuit(block.name, list(block.ports), mosfets, passives, block.file, block.line)


def read_netlist(path):
    blocks, params = _read(path)
    parsed = {}
    return {block.name: _build(key, blocks, params, parsed) for key, block in blocks.items()}


def read_cell(path, name):
    blocks, params = _read(path)
    if name.lower() not in blocks:
        found = ", ".join(block.name for block in blocks.values()) or "none"
        raise NetlistError(f"{Path(path).resolve()}: no subcircuit {name} (subcircuits: {found})")
    return _build(name.lower(), blocks, params, {})
