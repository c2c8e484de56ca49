import itertools
import json
import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

from . import characterise as ch
from . import table as lib
from .corners import HD_CORNERS, STAGE_CORNERS, corner as get_corner
from .flow import FlowError, netlist_path
from .logic import LogicError, liberty_ones
from .netlist import NetlistError, read_cell
from .point import PointError, driver_waveform
from .spice import SpiceError, header, render, run_batch

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"
SYNTH = ROOT / "synth"
STA_SCRIPT = ROOT / "sta" / "paths.tcl"

LIMIT = 0.10                   # STA against ngspice, share of the ngspice arrival
TABLE_LIMIT = 0.005            # STA against our own walk through the tables
SUPPLIES = ("VPWR", "VPB", "VGND", "VNB")
EDGES = ("rise", "fall")
MARKS = {"^": "rise", "v": "fall"}
TOOL_TIMEOUT = 600             # s, a hung yosys or sta is a failure
STEPS_PER_DELAY = 40           # time steps per stage delay or ramp; 40 and 160 agree within 0.03%


class PathError(Exception):
    pass


# DESIGNS

@dataclass(frozen=True)
class Gate:
    pins: tuple
    function: object


GATES = {
    "$_XNOR_": Gate(("A", "B"), lambda a, b: 1 - (a ^ b)),
    "$_NOT_": Gate(("A",), lambda a: 1 - a),
}


@dataclass(frozen=True)
class Design:
    top: str
    source: str
    cell: str
    gate: str
    reference: object          # input levels -> output levels
    ends: tuple                # (input port, output port)
    edges: tuple               # (input edge, output edge)
    slew: float                # ns, 20-80% of every input ramp
    load: float                # pF on every output


ALL_EDGES = tuple(itertools.product(EDGES, EDGES))

DESIGNS = {
    "hd": Design("parity4", "parity4.v", "sky130_fd_sc_hd__xnor2_1", "$_XNOR_",
                 lambda v: {"y": 1 - (v["a"] ^ v["b"] ^ v["c"] ^ v["d"])},
                 (("a", "y"), ("b", "y"), ("c", "y"), ("d", "y")), ALL_EDGES, 0.1, 0.01),
    "monitor": Design("chain5", "chain5.v", "pimro_inv", "$_NOT_",
                      lambda v: {"y": 1 - v["a"]},
                      (("a", "y"),), (("rise", "fall"), ("fall", "rise")), 0.1, 0.02),
}

LIBRARY_CORNERS = {"hd": HD_CORNERS, "monitor": STAGE_CORNERS}


# LOGIC

def truth_table(liberty, cell):
    """Output pin and its value for every input vector, from the Liberty function."""
    group = lib.cell_group(liberty, cell)
    inputs, outputs = [], []
    for pin in group.children("pin"):
        direction = pin.value("direction")
        if direction == "input":
            inputs.append(pin.names[0])
        elif direction == "output":
            outputs.append(pin.names[0])
    if len(outputs) != 1:
        raise PathError(f"{group.where()}: cell {cell} has {len(outputs)} outputs, a path cell needs one")
    function = lib.pin_function(liberty, cell, outputs[0])
    try:
        ones, unknown = liberty_ones(inputs, function)
    except LogicError as error:
        raise PathError(f"{group.where()}: cannot read function of {cell}: {error}") from None
    if unknown:
        raise PathError(f"{group.where()}: function of {cell} names {', '.join(unknown)}, not input pins")
    table = {vector: int(vector in ones) for vector in itertools.product((0, 1), repeat=len(inputs))}
    return tuple(inputs), outputs[0], table


def check_gate(design, inputs, table):
    gate = GATES[design.gate]
    if len(inputs) != len(gate.pins):
        raise PathError(f"cell {design.cell} has {len(inputs)} inputs, gate {design.gate} has {len(gate.pins)}")
    for vector, value in table.items():
        if gate.function(*vector) != value:
            raise PathError(f"cell {design.cell} differs from gate {design.gate} at inputs {vector}")


# MAPPING

@dataclass
class Instance:
    name: str
    cell: str
    pins: dict                 # pin -> net


@dataclass
class Mapped:
    top: str
    inputs: list
    outputs: list
    instances: list


def read_mapped(path, top):
    """Ports and instances of the Yosys JSON netlist, with nets named as in its Verilog."""
    try:
        data = json.loads(Path(path).read_text())
        module = data["modules"][top]
    except (OSError, ValueError, KeyError) as error:
        raise PathError(f"{path}: cannot read module {top} ({error!r})") from None

    names = {}
    for name, net in sorted(module.get("netnames", {}).items()):
        for bit in net["bits"]:
            if net.get("hide_name") == 0:
                names.setdefault(bit, name)
    inputs, outputs = [], []
    for name, port in module["ports"].items():
        if len(port["bits"]) != 1:
            raise PathError(f"{path}: port {name} is {len(port['bits'])} bits wide, paths take one-bit ports")
        if port["direction"] not in ("input", "output"):
            raise PathError(f"{path}: port {name} is {port['direction']}, paths take inputs and outputs")
        names[port["bits"][0]] = name
        (inputs if port["direction"] == "input" else outputs).append(name)

    instances = []
    for name, cell in sorted(module["cells"].items()):
        pins = {}
        for pin, bits in cell["connections"].items():
            if len(bits) != 1 or not isinstance(bits[0], int):
                raise PathError(f"{path}: {name}/{pin} is tied to {bits}; the designs hold no constants")
            pins[pin] = names.get(bits[0], f"n{bits[0]}")
        instances.append(Instance(name, cell["type"], pins))
    return Mapped(top, inputs, outputs, instances)


def check_mapped(mapped, design, inputs, output, table, path):
    """Only the intended cell, and the function of the design over every input vector."""
    wrong = sorted({instance.cell for instance in mapped.instances if instance.cell != design.cell})
    if wrong or not mapped.instances:
        raise PathError(f"{path}: mapped {design.top} holds {', '.join(wrong) or 'no cells'}; "
                        f"only {design.cell} is allowed")
    for instance in mapped.instances:
        if set(instance.pins) != set(inputs) | {output}:
            raise PathError(f"{path}: {instance.name} connects {sorted(instance.pins)}, "
                            f"{design.cell} has {sorted(inputs) + [output]}")
    for vector in itertools.product((0, 1), repeat=len(mapped.inputs)):
        levels = dict(zip(mapped.inputs, vector))
        values = evaluate(mapped, inputs, output, table, levels)
        expected = design.reference(levels)
        for port in mapped.outputs:
            if values[port] != expected[port]:
                raise PathError(f"{path}: mapped {design.top} gives {port}={values[port]} at {levels}, "
                                f"the design gives {expected[port]}")


def evaluate(mapped, inputs, output, table, levels):
    values = dict(levels)
    pending = list(mapped.instances)
    while pending:
        ready = [instance for instance in pending if all(instance.pins[pin] in values for pin in inputs)]
        if not ready:
            raise PathError(f"mapped {mapped.top}: nets of {', '.join(i.name for i in pending)} "
                            f"never settle (loop or undriven input)")
        for instance in ready:
            values[instance.pins[output]] = table[tuple(values[instance.pins[pin]] for pin in inputs)]
            pending.remove(instance)
    return values


def run_tool(command, folder, log_name):
    # The abc pass inside synth can hang under a long TMPDIR, so the tools get the system's short one.
    environment = dict(os.environ, TMPDIR="/tmp")
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True, env=environment,
                                timeout=TOOL_TIMEOUT)
    except FileNotFoundError:
        raise PathError(f"{command[0]}: not found on PATH") from None
    except subprocess.TimeoutExpired:
        raise PathError(f"{command[0]} in {folder}: ran past {TOOL_TIMEOUT} s") from None
    text = result.stdout + result.stderr
    (Path(folder) / log_name).write_text(text)
    if result.returncode != 0:
        tail = "\n  ".join(text.strip().splitlines()[-6:])
        raise PathError(f"{command[0]} in {folder} exited {result.returncode} (log {folder}/{log_name}):\n  {tail}")
    return text


def map_design(design, liberty_path, inputs, output, folder):
    gate = GATES[design.gate]
    ports = ", ".join([f"input {pin}" for pin in gate.pins] + ["output Y"])
    connections = ", ".join([f".{cell_pin}({gate_pin})" for cell_pin, gate_pin in zip(inputs, gate.pins)]
                            + [f".{output}(Y)"])
    (folder / "cell_map.v").write_text((SYNTH / "cell_map.v").read_text().format(
        gate=design.gate, ports=ports, cell=design.cell, connections=connections))
    script = (SYNTH / "map.ys").read_text().format(
        liberty=liberty_path, design=SYNTH / design.source, top=design.top, cell_map="cell_map.v",
        stat="mapped.stat", verilog="mapped.v", json="mapped.json")
    (folder / "map.ys").write_text(script)
    text = run_tool(["yosys", "-q", "-s", "map.ys"], folder, "yosys.log")
    warnings = [line for line in text.splitlines() if line.strip()]
    if warnings:
        raise PathError(f"yosys in {folder} printed: {warnings[0]} (log {folder}/yosys.log)")
    return read_mapped(folder / "mapped.json", design.top)


# STA

@dataclass
class Point:
    pin: str                   # port name or instance/pin
    kind: str                  # in, out or the cell
    edge: str
    cap: float | None
    slew: float | None
    delay: float
    time: float


@dataclass
class StaPath:
    name: str
    startpoint: str
    endpoint: str
    points: list
    arrival: float

    def stages(self):
        """(instance, input pin, input edge, output pin, output edge, delay) along the path."""
        cells = [point for point in self.points if "/" in point.pin]
        if len(cells) % 2:
            raise PathError(f"STA path {self.name}: odd number of cell pins")
        result = []
        for into, out in zip(cells[::2], cells[1::2]):
            instance, in_pin = into.pin.split("/")
            instance_out, out_pin = out.pin.split("/")
            if instance != instance_out:
                raise PathError(f"STA path {self.name}: {into.pin} is followed by {out.pin}")
            result.append((instance, in_pin, into.edge, out_pin, out.edge, out.delay))
        return result


NUMBER = r"-?\d+\.\d+"
POINT = re.compile(rf"^\s*((?:{NUMBER}\s+){{2,4}})([\^v])\s+(.+?)\s*$")
ARRIVAL = re.compile(rf"^\s*({NUMBER})\s+data arrival time\s*$")
HEADINGS = (
    re.compile(r"^Startpoint: (\S+) \((.+)\)$"),
    re.compile(r"^Endpoint: (\S+) \((.+)\)$"),
    re.compile(r"^Path Group: unconstrained$"),
    re.compile(r"^Path Type: max$"),
    re.compile(r"^\s*Cap\s+Slew\s+Delay\s+Time\s+Description$"),
    re.compile(r"^-+$"),
    re.compile(r"^\(Path is unconstrained\)$"),
    re.compile(r"^$"),
)


def parse_point(line, where):
    match = POINT.match(line)
    if not match:
        return None
    numbers = [float(text) for text in match.group(1).split()]
    edge = MARKS[match.group(2)]
    description = match.group(3)
    if description == "input external delay":
        if len(numbers) != 2:
            raise PathError(f"{where}: unparsed STA line {line.strip()!r}")
        return Point("", "external", edge, None, None, numbers[0], numbers[1])
    pin = re.match(r"^(\S+) \((\S+)\)$", description)
    if not pin:
        raise PathError(f"{where}: unparsed STA line {line.strip()!r}")
    if len(numbers) == 2:
        raise PathError(f"{where}: STA line has no slew {line.strip()!r}")
    cap = numbers[0] if len(numbers) == 4 else None
    return Point(pin.group(1), pin.group(2), edge, cap, numbers[-3], numbers[-2], numbers[-1])


def parse_sta(text, requests, source="sta.log"):
    """One StaPath per request (name, from, from edge, to, to edge); any line not understood fails."""
    paths, section, lines, start = {}, None, [], 0
    finished = False
    for number, line in enumerate(text.splitlines(), 1):
        where = f"{source}:{number}"
        if line.startswith("PIMRO_PATH "):
            if section is not None:
                raise PathError(f"{where}: section {section} has no end")
            section, lines, start = line.split()[1], [], number
            continue
        if line.startswith("PIMRO_END "):
            if section is None or line.split()[1] != section:
                raise PathError(f"{where}: end of a section that was not opened")
            paths[section] = _read_section(section, lines, f"{source}:{start}")
            section = None
            continue
        if line.strip() == "PIMRO_DONE":
            finished = True
            continue
        if section is None:
            if line.strip():
                raise PathError(f"{where}: unexpected STA output {line.strip()!r}")
            continue
        lines.append((where, line))
    if section is not None:
        raise PathError(f"{source}: section {section} has no end")
    if not finished:
        raise PathError(f"{source}: STA script did not finish (no PIMRO_DONE)")

    for name, start_port, start_edge, end_port, end_edge in requests:
        if name not in paths:
            raise PathError(f"{source}: no STA report section for path {name}")
        found = paths[name]
        if found.startpoint != start_port or found.endpoint != end_port:
            raise PathError(f"{source}: path {name} runs {found.startpoint} to {found.endpoint}, "
                            f"asked {start_port} to {end_port}")
        pins = [point for point in found.points if point.kind != "external"]
        if not pins or pins[0].edge != start_edge or pins[-1].edge != end_edge:
            raise PathError(f"{source}: path {name} edges differ from the request {start_edge}/{end_edge}")
    extra = sorted(set(paths) - {request[0] for request in requests})
    if extra:
        raise PathError(f"{source}: STA sections for unknown paths {', '.join(extra)}")
    return paths


def _read_section(name, lines, where):
    if any(line.strip() == "No paths found." for _, line in lines):
        raise PathError(f"{where}: STA found no path for {name}")
    startpoint = endpoint = None
    points, arrival = [], None
    for place, line in lines:
        point = parse_point(line, place)
        if point is not None:
            points.append(point)
            continue
        match = ARRIVAL.match(line)
        if match:
            if arrival is not None:
                raise PathError(f"{place}: second data arrival time in one path")
            arrival = float(match.group(1))
            continue
        for pattern in HEADINGS:
            heading = pattern.match(line)
            if heading:
                if line.startswith("Startpoint"):
                    if startpoint is not None:
                        raise PathError(f"{place}: second path in one section")
                    startpoint = heading.group(1)
                elif line.startswith("Endpoint"):
                    endpoint = heading.group(1)
                break
        else:
            raise PathError(f"{place}: unparsed STA line {line.strip()!r}")
    if startpoint is None or endpoint is None or arrival is None or not points:
        raise PathError(f"{where}: STA section {name} lacks its startpoint, endpoint, points or arrival")
    if abs(points[-1].time - arrival) > 1e-6:
        raise PathError(f"{where}: path {name} ends at {points[-1].time}, arrival reads {arrival}")
    return StaPath(name, startpoint, endpoint, points, arrival)


def run_sta(design, liberty_path, requests, folder):
    listed = " ".join("{" + " ".join(request) + "}" for request in requests)
    script = "\n".join([
        f"set liberty {liberty_path}",
        "set netlist mapped.v",
        f"set top {design.top}",
        f"set slew {design.slew:g}",
        f"set load {design.load:g}",
        f"set paths {{{listed}}}",
        f"source {STA_SCRIPT}",
        "",
    ])
    (folder / "sta.tcl").write_text(script)
    text = run_tool(["sta", "-no_init", "-no_splash", "-threads", "1", "-exit", "sta.tcl"], folder, "sta.log")
    return parse_sta(text, requests, str(folder / "sta.log"))


# TABLE WALK

def table_walk(liberty, mapped, design, inputs, output, path):
    """The STA arrival again from our own table lookups, and the arrival with the path's own slews.

    The first merges slews as graph-based STA does: every net carries the largest transition over all
    arcs into it, for each edge, and the path delays use those merged slews. The second carries only
    the slew of the path itself from stage to stage, which is what the ngspice run sees.
    """
    loads = {}
    for edge in EDGES:
        for net in set(mapped.inputs) | {instance.pins[output] for instance in mapped.instances}:
            total = design.load if net in mapped.outputs else 0.0
            for instance in mapped.instances:
                for pin in inputs:
                    if instance.pins[pin] == net:
                        total += lib.pin_capacitance(liberty, design.cell, pin, edge)
            loads[(net, edge)] = total

    senses = {}
    for pin in inputs:
        found = lib.arc_senses(liberty, design.cell, pin, output)
        unknown = sorted(set(found) - {"positive_unate", "negative_unate"})
        if unknown or not found:
            raise PathError(f"{liberty.where()}: arc {pin}->{output} of {design.cell} has senses {found}; "
                            f"the walk takes positive_unate and negative_unate")
        for sense in found:
            senses[(pin, sense)] = lib.timing_tables(liberty, design.cell, pin, output, sense)

    slews = {(net, edge): design.slew for net in mapped.inputs for edge in EDGES}
    pending = list(mapped.instances)
    while pending:
        ready = [instance for instance in pending
                 if all((instance.pins[pin], "rise") in slews for pin in inputs)]
        if not ready:
            raise PathError(f"mapped {mapped.top}: slews never settle")
        for instance in ready:
            net = instance.pins[output]
            for (pin, sense), tables in senses.items():
                for in_edge in EDGES:
                    out_edge = in_edge if sense == "positive_unate" else flip(in_edge)
                    value = max(0.0, tables[f"{out_edge}_transition"].lookup(
                        slews[(instance.pins[pin], in_edge)], loads[(net, out_edge)]))
                    slews[(net, out_edge)] = max(slews.get((net, out_edge), 0.0), value)
            pending.remove(instance)

    by_name = {instance.name: instance for instance in mapped.instances}
    merged = own = 0.0
    own_slew = design.slew
    for name, in_pin, in_edge, out_pin, out_edge, _ in path.stages():
        instance = by_name[name]
        sense = "positive_unate" if in_edge == out_edge else "negative_unate"
        if (in_pin, sense) not in senses:
            raise PathError(f"path {path.name}: {design.cell} has no {sense} arc from {in_pin}")
        tables = senses[(in_pin, sense)]
        load = loads[(instance.pins[out_pin], out_edge)]
        merged += tables[f"cell_{out_edge}"].lookup(slews[(instance.pins[in_pin], in_edge)], load)
        own += tables[f"cell_{out_edge}"].lookup(own_slew, load)
        own_slew = max(0.0, tables[f"{out_edge}_transition"].lookup(own_slew, load))
    return merged, own


def flip(edge):
    return "fall" if edge == "rise" else "rise"


# SIDE INPUTS

def side_inputs(mapped, inputs, output, table, path, start, start_edge):
    """Static levels on the other inputs under which exactly the STA path switches.

    ngspice follows the path that STA reports: for every assignment of the other primary inputs,
    in counting order, the netlist is evaluated before and after the start edge, and the first
    assignment is taken under which each net of the path switches with the edge STA gives it and
    no other net switches. No such assignment fails the path.
    """
    by_name = {instance.name: instance for instance in mapped.instances}
    wanted = {start: start_edge}
    previous = start
    for name, in_pin, in_edge, out_pin, out_edge, _ in path.stages():
        instance = by_name.get(name)
        if instance is None:
            raise PathError(f"STA path {path.name}: instance {name} is not in the mapped netlist")
        if instance.pins[in_pin] != previous or wanted[previous] != in_edge:
            raise PathError(f"STA path {path.name}: {name}/{in_pin} does not follow net {previous}")
        previous = instance.pins[out_pin]
        wanted[previous] = out_edge

    others = [port for port in mapped.inputs if port != start]
    for vector in itertools.product((0, 1), repeat=len(others)):
        levels = dict(zip(others, vector))
        before = evaluate(mapped, inputs, output, table, {**levels, start: int(start_edge == "fall")})
        after = evaluate(mapped, inputs, output, table, {**levels, start: int(start_edge == "rise")})
        switched = {net: ("rise" if after[net] else "fall") for net in before if before[net] != after[net]}
        if switched == wanted:
            return levels
    raise PathError(f"STA path {path.name}: no levels on {', '.join(others)} make exactly that path switch")


# NGSPICE

@dataclass
class SpicePath:
    run: str
    request: tuple             # name, from, from edge, to, to edge
    sta: StaPath
    sides: dict
    nets: list                 # (net, edge) after the start, in path order


def input_params(names):
    return " ".join(f"p_{name}_0=0 p_{name}_1=0" for name in names)


def input_sources(names, waveform=None):
    """One source per input, a straight ramp or WAVEFORM ((ns, share of the swing) from the start); each run sets
    its start and end level with alterparam."""
    if waveform is None:
        return "\n".join(f"V{name} {name} 0 pwl(0 'p_{name}_0' 'tdel' 'p_{name}_0' 'tdel+slew/0.6' 'p_{name}_1')"
                         for name in names)
    lines = []
    for name in names:
        points = " ".join(f"'tdel+{time * ch.NS!r}' 'p_{name}_0+(p_{name}_1-p_{name}_0)*{share!r}'"
                          for time, share in waveform)
        lines.append(f"V{name} {name} 0 pwl(0 'p_{name}_0' {points})")
    return "\n".join(lines)


def path_deck(design, corner, mapped, ports, netlist, spice_paths, inputs, output, waveform=None):
    """The deck of every path, its inputs driven by the library's driver WAVEFORM ((ns, share of the swing)) or
    by a straight ramp."""
    vdd = corner.vdd
    ramp = design.slew * ch.NS / 0.6
    if waveform is None:
        length, to_half = ramp, ramp / 2
    else:
        length, to_half = waveform[-1][0] * ch.NS, ch.share_time(waveform, 0.5) * ch.NS
    half = vdd / 2

    lines = []
    for instance in mapped.instances:
        nodes = []
        for port in ports:
            if port in SUPPLIES:
                nodes.append(port)
            elif port in instance.pins:
                nodes.append(instance.pins[port])
            else:
                raise PathError(f"{netlist}: port {port} of {design.cell} is neither a supply nor a mapped pin")
        lines.append(f"X{instance.name} {' '.join(nodes)} {design.cell}")
    loads = [f"C{port} {port} 0 {design.load * ch.PF:g}" for port in mapped.outputs]
    nets = list(mapped.inputs) + [instance.pins[output] for instance in mapped.instances]
    names = [net.lower() for net in nets] + [supply.lower() for supply in SUPPLIES]
    if len(set(names)) != len(names):
        raise PathError(f"mapped {design.top}: net names collide in ngspice (case-insensitive): {sorted(nets)}")

    blocks = []
    for entry in spice_paths:
        _, start, start_edge, end, end_edge = entry.request
        levels = []
        for port in mapped.inputs:
            if port == start:
                low, high = (0.0, vdd) if start_edge == "rise" else (vdd, 0.0)
            else:
                low = high = vdd * entry.sides[port]
            levels += [f"alterparam p_{port}_0={low:g}", f"alterparam p_{port}_1={high:g}"]
        delays = [stage[5] for stage in entry.sta.stages()]
        step = ch.round_down(max(0.1e-12, min([ramp] + [delay * ch.NS for delay in delays]) / STEPS_PER_DELAY))
        measures, printed = [], []
        for index, (net, edge) in enumerate(entry.nets, 1):
            measures.append(f"meas tran arrival{index} trig v({start}) val={half:g} {start_edge}=1 "
                            f"targ v({net}) val={half:g} {edge}=1")
            printed.append(f"arrival{index}=$&arrival{index}")
        rising = end_edge == "rise"
        blocks.append(render(
            "path.run", run=entry.run, levels="\n".join(levels), output=end,
            stop_test=">" if rising else "<", stop_level=f"{ch.stop_level(vdd, rising):.6g}",
            t_half=f"{ch.TDEL + to_half:.6g}", tstep=f"{step:.6g}",
            tstop=f"{ch.TDEL + length + ch.BOUND * entry.sta.arrival * ch.NS:.6g}", tmax=f"{step:.6g}",
            measures="\n".join(measures), printed=" ".join(printed)))

    levels = input_params(mapped.inputs)
    saves = " ".join(f"v({net})" for net in nets)
    return render("path.sp", design=design.top, cell=design.cell, corner=corner.name,
                  header=header(corner, [netlist]), slew=f"{design.slew * ch.NS:.6g}", tdel=f"{ch.TDEL:g}",
                  levels=levels, vdd=f"{vdd:g}", sources=input_sources(mapped.inputs, waveform),
                  instances="\n".join(lines), loads="\n".join(loads), saves=saves, runs="\n\n".join(blocks))


# COMPARISON

def compare(sta_ns, spice_ns, limit=LIMIT):
    """Error of STA against ngspice as a share of the ngspice arrival, and whether it is within the limit."""
    if not spice_ns > 0:
        raise PathError(f"ngspice arrival {spice_ns} ns is not positive")
    error = (sta_ns - spice_ns) / spice_ns
    return error, abs(error) <= limit


def worst(rows):
    """The row with the largest error magnitude."""
    if not rows:
        raise PathError("no timed paths to judge")
    return max(rows, key=lambda row: abs(row["error_pct"]))


# ONE LIBRARY AT ONE CORNER

def liberty_file(library, cell, corner_name, liberty_dir):
    path = Path(liberty_dir) / library / f"{cell}__{corner_name}.lib"
    if not path.is_file():
        raise PathError(f"{path}: Liberty not found; build it with `pimro library`")
    return path


def time_corner(library, corner_name, liberty_dir=BUILD / "liberty", out=BUILD / "paths"):
    design = DESIGNS[library]
    corner = get_corner(corner_name)
    folder = Path(out).resolve() / corner_name / library
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    costs = {}

    # The Liberty is copied first so that every tool reads the same file.
    source = liberty_file(library, design.cell, corner_name, liberty_dir)
    liberty_path = folder / source.name
    shutil.copyfile(source, liberty_path)
    header_line = liberty_path.read_text().split("\n", 1)[0].strip()
    try:
        liberty = lib.read_liberty(liberty_path)
        lib.check_units(liberty)
    except lib.LibertyError as error:
        raise PathError(str(error)) from None
    inputs, output, table = truth_table(liberty, design.cell)
    check_gate(design, inputs, table)
    # A library that declares its driver waveform was characterised with it, so the path's inputs follow it too
    try:
        waveform = driver_waveform(liberty, design.slew)
    except (PointError, lib.LibertyError) as error:
        raise PathError(str(error)) from None

    started = time.monotonic()
    mapped = map_design(design, liberty_path, inputs, output, folder)
    check_mapped(mapped, design, inputs, output, table, folder / "mapped.json")
    costs["yosys"] = time.monotonic() - started

    requests = [(f"p{index}", start, start_edge, end, end_edge)
                for index, ((start, end), (start_edge, end_edge))
                in enumerate(itertools.product(design.ends, design.edges))]
    started = time.monotonic()
    sta_paths = run_sta(design, liberty_path, requests, folder)
    costs["sta"] = time.monotonic() - started

    entries = []
    for request in requests:
        name, start, start_edge, _, _ = request
        path = sta_paths[name]
        sides = side_inputs(mapped, inputs, output, table, path, start, start_edge)
        by_name = {instance.name: instance for instance in mapped.instances}
        nets = [(by_name[stage[0]].pins[stage[3]], stage[4]) for stage in path.stages()]
        entries.append(SpicePath(name, request, path, sides, nets))

    try:
        netlist = netlist_path(design.cell, library)
    except FlowError as error:
        raise PathError(str(error)) from None
    try:
        ports = read_cell(netlist, design.cell).ports
    except NetlistError as error:
        raise PathError(str(error)) from None
    deck = path_deck(design, corner, mapped, ports, netlist, entries, inputs, output, waveform)
    try:
        result = run_batch(deck, folder, [entry.run for entry in entries])
    except SpiceError as error:
        raise PathError(str(error)) from None
    costs["ngspice"] = result.seconds_total
    costs["ngspice_load"] = result.seconds_load
    measured = {str(row["run"]): row for row in result.rows}

    rows = []
    for entry in entries:
        name, start, start_edge, end, end_edge = entry.request
        spice_ns = measured[entry.run][f"arrival{len(entry.nets)}"] / ch.NS
        error, passed = compare(entry.sta.arrival, spice_ns)
        walked, own = table_walk(liberty, mapped, design, inputs, output, entry.sta)
        table_error = (walked - entry.sta.arrival) / entry.sta.arrival
        own_error, _ = compare(own, spice_ns)
        rows.append({
            "library": library, "corner": corner_name, "design": design.top, "cell": design.cell,
            "path": f"{start}->{end}", "through": [f"{stage[0]}/{stage[1]}" for stage in entry.sta.stages()],
            "input_edge": start_edge, "output_edge": end_edge, "sides": entry.sides,
            "slew_ns": design.slew, "load_pf": design.load,
            "sta_ns": entry.sta.arrival, "spice_ns": round(spice_ns, 6), "table_ns": round(walked, 6),
            "stage_sta_ns": [point.time for point in entry.sta.points if "/" in point.pin][1::2],
            "stage_spice_ns": [round(measured[entry.run][f"arrival{index}"] / ch.NS, 6)
                               for index in range(1, len(entry.nets) + 1)],
            "error_pct": round(100 * error, 3), "table_error_pct": round(100 * table_error, 3),
            "own_slew_ns": round(own, 6), "own_slew_error_pct": round(100 * own_error, 3),
            "passed": passed, "walk_passed": abs(table_error) <= TABLE_LIMIT,
            "liberty": str(source), "liberty_header": header_line, "folder": str(folder),
        })
    costs["ngspice_processes"] = 1
    costs["transients"] = result.transients
    return rows, costs


def run_paths(library, corners, jobs, liberty_dir=BUILD / "liberty", out=BUILD / "paths", costs=None):
    """Rows of every timed path of one library at the given corners; a corner that cannot run raises.

    COSTS, when given, receives the tool seconds and ngspice counts of each (library, corner).
    """
    if library not in DESIGNS:
        raise PathError(f"unknown library {library!r}; known: {', '.join(DESIGNS)}")
    for name in corners:
        if name not in LIBRARY_CORNERS[library]:
            raise PathError(f"corner {name} is not a corner of the {library} library")
    outcomes = {}
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(_attempt, library, name, liberty_dir, out): name for name in corners}
        for done, future in enumerate(as_completed(futures), 1):
            name = futures[future]
            outcomes[name] = future.result()
            result, spent, error = outcomes[name]
            print(f"pimro paths: batch {library} {name} {'failed' if error else 'done'}, {done} of {len(corners)}, "
                  f"{spent.get('transients', 0)} transients", file=sys.stderr, flush=True)
    rows, errors = [], []
    for name in corners:
        result, spent, error = outcomes[name]
        if error:
            errors.append(f"{library} {name}: {error}")
            continue
        rows += result
        if costs is not None:
            costs[(library, name)] = spent
    if errors:
        raise PathError("\n".join(errors))
    return rows


def _attempt(library, corner_name, liberty_dir, out):
    try:
        rows, spent = time_corner(library, corner_name, liberty_dir, out)
        return rows, spent, None
    except (PathError, lib.LibertyError, SpiceError, OSError) as error:
        return [], {}, str(error)


# REPORT

def verdict(row):
    if not row["passed"]:
        return "miss"
    return "pass" if row["walk_passed"] else "walk"


def format_table(rows):
    lines = [f"{'corner':14} {'path':16} {'edge':10} {'STA ns':>8} {'ngspice ns':>11} {'error %':>8}  result"]
    for row in rows:
        label = f"{row['design']} {row['path']}"
        edge = f"{row['input_edge']}/{row['output_edge']}"
        lines.append(f"{row['corner']:14} {label:16} {edge:10} {row['sta_ns']:8.4f} {row['spice_ns']:11.4f} "
                     f"{row['error_pct']:8.2f}  {verdict(row)}")
    return "\n".join(lines)


def write_report(path, rows, errors, run_id, command, costs):
    lines = [f"Written by pimro paths (run {run_id}, `{command}`).", "", "# Timed paths", ""]
    lines += [
        "Yosys maps a small design onto one cell of each library, OpenSTA times the mapped netlist with that "
        "Liberty, and ngspice simulates the same netlist from the cell's transistor netlist with the same "
        "input ramp and output load. ngspice holds the other inputs at the levels under which exactly the "
        "path that STA reports switches. A path passes when the two arrivals (input 50% to output 50%) agree "
        f"within {100 * LIMIT:g}% of the ngspice value. The STA arrival must also match our own walk through "
        f"the tables within {100 * TABLE_LIMIT:g}% (result `walk` when it does not).",
        "",
        "OpenSTA gives every net the largest slew over all arcs into it. For a binate cell without `when` "
        "on its timing groups, that is often the slew of the other sense, which the ngspice run never sees. "
        "The column `own slew %` is the error of a walk through our tables with the path's own slews, so "
        "it separates that merging from the tables themselves.",
        "",
        "| library | design | cell | input transition (ns) | output load (pF) |",
        "|---|---|---|---|---|",
    ]
    for library in dict.fromkeys(row["library"] for row in rows):
        design = DESIGNS[library]
        lines.append(f"| {library} | {design.top} | {design.cell} | {design.slew:g} | {design.load:g} |")
    lines += ["", "| corner | path | edge | STA ns | ngspice ns | error % | own slew % | result |",
              "|---|---|---|---|---|---|---|---|"]
    for row in rows:
        lines.append(f"| {row['corner']} | {row['design']} {row['path']} | {row['input_edge']} to "
                     f"{row['output_edge']} | {row['sta_ns']:.4f} | {row['spice_ns']:.4f} | "
                     f"{row['error_pct']:.2f} | {row['own_slew_error_pct']:.2f} | {verdict(row)} |")
    if rows:
        top = worst(rows)
        lines += ["", f"The worst error is {top['error_pct']:.2f}% ({top['corner']}, {top['design']} "
                      f"{top['path']}, {top['input_edge']} to {top['output_edge']})."]
    failing = [row for row in rows if verdict(row) != "pass"]
    lines += ["", "## Misses", ""]
    lines += [f"- {row['corner']} {row['design']} {row['path']} {row['input_edge']} to {row['output_edge']}: "
              f"error {row['error_pct']:.2f}%, own slew {row['own_slew_error_pct']:.2f}%, "
              f"table walk {row['table_error_pct']:.3f}%" for row in failing] or ["None."]
    if errors:
        lines += ["", "## Corners that did not run", ""] + [f"- {error}" for error in errors]
    lines += ["", "## Sources", ""]
    for row in {row["liberty"]: row for row in rows}.values():
        lines.append(f"- `{row['liberty']}`: {row['liberty_header']}")
    lines += ["", "## Run times", "", "| library | corner | yosys s | sta s | ngspice s | model load s |",
              "|---|---|---|---|---|---|"]
    for (library, corner_name), value in sorted(costs.items()):
        lines.append(f"| {library} | {corner_name} | {value['yosys']:.1f} | {value['sta']:.1f} | "
                     f"{value['ngspice']:.1f} | {value['ngspice_load']:.1f} |")
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines) + "\n")


def main(args, command):
    """Time the designs of ARGS (library, corner, liberty, out, jobs, as pimro/cli.py parses them)."""
    from . import flow

    plan = {library: [name for name in (args.corner or LIBRARY_CORNERS[library]) if name in LIBRARY_CORNERS[library]]
            for library in args.library}
    unused = [name for name in args.corner or () if not any(name in names for names in plan.values())]
    if unused:
        print(f"pimro paths: corner {', '.join(unused)} belongs to none of {', '.join(args.library)}",
              file=sys.stderr)
        return 2

    started = time.monotonic()
    run_id, record_folder = flow.new_run("paths")
    rows, errors, costs = [], [], {}
    for library, names in plan.items():
        if not names:
            continue
        try:
            rows += run_paths(library, names, args.jobs, args.liberty, args.out, costs)
        except PathError as error:
            errors.append(str(error))

    # A run that could not time every corner leaves the previous report as it was and writes its own
    # beside its run record.
    out = Path(args.out) if rows and not errors else record_folder
    out.mkdir(parents=True, exist_ok=True)
    (out / "paths.json").write_text(json.dumps({"run": run_id, "command": command, "rows": rows,
                                                "errors": errors}, indent=1) + "\n")
    write_report(out / "report.md", rows, errors, run_id, command, costs)
    failing = [row for row in rows if verdict(row) != "pass"]
    flow.write_record(record_folder, command=command, run=run_id, seeds=[],
                      corners=sorted({name for names in plan.values() for name in names}),
                      paths=len(rows), misses=len(failing), errors=errors,
                      ngspice_processes=sum(value["ngspice_processes"] for value in costs.values()),
                      transients=sum(value["transients"] for value in costs.values()),
                      seconds_model_load=round(sum(value["ngspice_load"] for value in costs.values()), 2),
                      seconds_ngspice=round(sum(value["ngspice"] for value in costs.values()), 2),
                      seconds_wall=round(time.monotonic() - started, 2),
                      status="passed" if rows and not errors and not failing else "failed")

    if rows:
        print(format_table(rows))
        top = worst(rows)
        print(f"worst error {top['error_pct']:.2f}% ({top['corner']} {top['design']} {top['path']} "
              f"{top['input_edge']}/{top['output_edge']}); {len(failing)} of {len(rows)} paths fail")
    for error in errors:
        print(f"pimro paths: {error}", file=sys.stderr)
    if out == record_folder:
        print(f"pimro paths: {args.out}/report.md and paths.json left as they were; this run's are in {out}",
              file=sys.stderr)
    print(f"wrote {out / 'report.md'} and {out / 'paths.json'} (run {run_id})")
    return 1 if failing or errors or not rows else 0


