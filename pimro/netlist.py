import functools
import re
from dataclasses import dataclass, field
from decimal import Decimal, InvalidOperation
from pathlib import Path

from .spice import models_file
from .text import plural

KIT_PREFIX = "sky130_fd_pr__"
SIZE_RANGE = (Decimal("0.1"), Decimal("100"))  # um
SUFFIXES = {"t": "1e12", "g": "1e9", "meg": "1e6", "k": "1e3", "m": "1e-3", "u": "1e-6", "n": "1e-9", "p": "1e-12",
            "f": "1e-15", "a": "1e-18"}
MIL = Decimal("25.4e-6")
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([a-z]*)", re.I)
NAME = re.compile(r"[a-z_]\w*", re.I)
TOKEN = re.compile(r"\s*(?:(?P<number>(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?[a-z]*)|(?P<name>[a-z_]\w*)|"
                   r"(?P<symbol>\*\*|\S))", re.I)
WORD = re.compile(r"(?:[^\s{}']|\{[^{}']*\}|'[^{}']*')+")

# ngspice 45, under the kit's spinit (ngbehavior=hsa), ends a line at ";" or "//" anywhere and at "$" after a
# space, tab or comma. "--" starts no comment.
COMMENT = re.compile(r";|//|(?<=[ \t,])\$")
ACCEPTED = "numbers with SPICE suffixes, .param names, + - * / and parentheses"
IGNORED_KEYS = {"ad", "as", "pd", "ps", "nrd", "nrs", "sa", "sb", "sd", "mult", "m", "nf"}
# Names that ngspice 45 reads as its own functions (an error as a parameter) or variables (silently taken in
# place of the parameter: temper as the temperature, hertz and time as zero at an operating point)
NGSPICE_FUNCTIONS = {"abs", "acos", "acosh", "agauss", "asin", "asinh", "atan", "atanh", "aunif", "ceil", "cos",
                     "cosh", "exp", "floor", "gauss", "int", "limit", "ln", "log", "log10", "max", "min", "nint",
                     "pow", "pwr", "sgn", "sin", "sinh", "sqrt", "tan", "tanh", "ternary_fcn", "unif"}
NGSPICE_VARIABLES = {"temper", "hertz", "time"}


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
class _Param:
    text: str
    card: _Card
    value: Decimal | None = None
    busy: bool = False


@dataclass
class _Block:
    name: str
    ports: list[str]
    file: str
    line: int
    cards: list[_Card] = field(default_factory=list)
    params: dict[str, _Param] = field(default_factory=dict)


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

        words = _words(line[1:] if line.startswith("+") else line, path, number)
        if line.startswith("+"):
            if not cards:
                raise NetlistError(f"{path}:{number}: continuation line with no line before it")
            cards[-1].words += words
        else:
            cards.append(_Card(str(path), number, words))
    return cards


def _split(text):
    return re.sub(r"\s*=\s*", "=", text).split()


def _words(text, path, number):
    """Words of a line, with each {...} and '...' kept whole."""
    text = re.sub(r"\s*=\s*", "=", text)
    left = WORD.sub(" ", text).strip()
    if left:
        raise NetlistError(f"{path}:{number}: unbalanced {left[0]}")
    return WORD.findall(text)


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
            _read_params(card, block.params if block else params)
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


# PARAMETERS AND VALUES

def _read_params(card, target):
    if len(card.words) < 2:
        card.fail("empty .param")
    for word in card.words[1:]:
        name, _, text = word.partition("=")
        if not NAME.fullmatch(name) or not text:
            card.fail(f"cannot read parameter {word!r}")
        if name.lower() in NGSPICE_FUNCTIONS | NGSPICE_VARIABLES:
            kind = "function" if name.lower() in NGSPICE_FUNCTIONS else "variable"
            card.fail(f"parameter {name} has the name of an ngspice {kind}, which ngspice reads in its place; "
                      f"rename it")
        if name.lower() in target:
            first = target[name.lower()].card
            card.fail(f"parameter {name} defined twice (first at {first.file}:{first.line})")
        target[name.lower()] = _Param(text, card)


def _lookup(card, name, scopes):
    """Value of a .param name, from the innermost scope that defines it, evaluated once."""
    for index, scope in enumerate(scopes):
        param = scope.get(name.lower())
        if param is None:
            continue
        if param.value is None:
            if param.busy:
                param.card.fail(f"parameter {name} depends on itself")
            param.busy = True
            param.value = _value(param.card, param.text, scopes[index:])
            param.busy = False
        return param.value
    card.fail(f"unknown name {name} (not a .param)")


def _number(text, mil=False):
    """A SPICE number, or None. Letters after the number or its scale factor are ignored."""
    match = NUMBER.fullmatch(text)
    if not match:
        return None
    try:
        number = Decimal(match[1])
    except InvalidOperation:
        return None
    letters = match[2].lower()
    if letters.startswith("meg"):
        return number * Decimal(SUFFIXES["meg"])
    if mil and letters.startswith("mil"):
        return number * MIL
    return number * Decimal(SUFFIXES[letters[0]]) if letters[:1] in SUFFIXES else number


def _value(card, text, scopes, mil=False):
    """A number, a .param name, or arithmetic in {...} or '...'.

    ngspice reads "mil" as 25.4e-6 in a bare R or C value (mil=True) and as milli everywhere else.
    """
    if len(text) > 1 and (text[0] + text[-1] == "{}" or text[0] == text[-1] == "'"):
        return _Expression(card, text, scopes).value
    if NAME.fullmatch(text):
        return _lookup(card, text, scopes)
    number = _number(text, mil)
    if number is None:
        card.fail(f"cannot read value {text!r}; accepted are a number, a .param name, or arithmetic of {ACCEPTED} "
                  f"in {{...}} or '...'")
    return number


class _Expression:
    """Arithmetic of a {...} or '...' value, parsed as ngspice parses it.

    ngspice refuses a minus sign after an operator unless a number follows (2*-3 but not 2*-wn or 2*-(3)),
    so the sign of a name or a parenthesis is taken only at the start of an expression.
    """

    def __init__(self, card, text, scopes):
        self.card, self.text, self.scopes = card, text, scopes
        self.tokens = []
        for match in TOKEN.finditer(text[1:-1]):
            kind = match.lastgroup
            self.tokens.append((kind, match[kind]))
        self.position = 0
        if not self.tokens:
            self.refuse("it is empty")
        self.value = self.sum()
        if self.peek():
            kind, text = self.peek()
            accepted = kind != "symbol" or text in "+-*/()"
            self.refuse(f"{text} is {'not expected there' if accepted else 'not accepted'}")

    def refuse(self, reason):
        self.card.fail(f"cannot evaluate {self.text}: {reason}; accepted are {ACCEPTED}")

    def peek(self):
        return self.tokens[self.position] if self.position < len(self.tokens) else None

    def take(self, *symbols):
        token = self.peek()
        if token and token[0] == "symbol" and token[1] in symbols:
            self.position += 1
            return token[1]
        return None

    def sum(self):
        sign = self.take("+", "-")
        value = self.product()
        if sign == "-":
            value = -value
        while operator := self.take("+", "-"):
            right = self.product()
            value = value + right if operator == "+" else value - right
        return value

    def product(self):
        value = self.factor()
        while operator := self.take("*", "/"):
            right = self.factor()
            if operator == "/" and right == 0:
                self.refuse("division by zero")
            value = value * right if operator == "*" else value / right
        return value

    def factor(self):
        token = self.peek()
        if token is None:
            self.refuse("it ends early")
        self.position += 1
        kind, text = token
        if kind == "number":
            return _number(text)
        if kind == "name":
            if self.take("("):
                self.refuse(f"function calls such as {text}(...) are not accepted")
            return _lookup(self.card, text, self.scopes)
        if text == "(":
            value = self.sum()
            if not self.take(")"):
                self.refuse("a ) is missing")
            return value
        if text == "-" and (self.peek() or ("",))[0] == "number":
            self.position += 1
            return -_number(self.tokens[self.position - 1][1])
        if text in ("+", "-"):
            self.refuse("a sign after an operator must be followed by a number (write 2*(-x), not 2*-x)")
        self.refuse(f"{text} is not accepted")


# DEVICE LINES

def _mosfet(card, nodes, model, values, scopes):
    sizes = {}
    for key, text in values.items():
        value = _value(card, text, scopes)
        if key in ("w", "l"):
            shown = text if _number(text) is not None else f"{text} ({float(value):g})"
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

    # ngspice ignores the case of node names, so each node keeps the spelling of its port or of its first use.
    spelling = {port.lower(): port for port in block.ports}

    def nodes(words):
        return [spelling.setdefault(word.lower(), word) for word in words]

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
                mosfets.append(_mosfet(card, nodes(plain[1:5]), target, values, [block.params, params]))
            elif target.startswith(KIT_PREFIX):
                card.fail(f"{plain[-1]} is not a MOSFET subcircuit of the kit's model files")
            elif target not in blocks:
                card.fail(f"subcircuit {plain[-1]} is not defined")
            else:
                child = blocks[target]
                if len(plain) - 2 != len(child.ports):
                    card.fail(f"{plain[-1]} has {plural(len(child.ports), 'port')}, "
                              f"{plural(len(plain) - 2, 'node')} given")
                if values:
                    card.fail("instance parameters are not supported")
                if target not in parsed:
                    _parse_block(child, blocks, params, parsed)
                elif parsed[target] is None:
                    card.fail(f"subcircuit {child.name} places itself")
                instances.append((words[0], target, nodes(plain[1:-1])))
        elif letter in "rc":
            if len(plain) != 4 or values:
                card.fail(f"{letter.upper()} line needs two nodes and a value")
            value = _value(card, plain[3], [block.params, params], mil=True)
            passives.append(Passive(words[0], letter.upper(), *nodes(plain[1:3]), float(value), card.file, card.line))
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

    # every parameter evaluated, used or not, as ngspice does
    for name, param in params.items():
        _lookup(param.card, name, [params])
    for block in blocks.values():
        for name, param in block.params.items():
            _lookup(param.card, name, [block.params, params])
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
