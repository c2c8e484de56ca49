import os
from dataclasses import dataclass
from pathlib import Path

from . import flow
from . import table as lib
from .corners import corner as get_corner
from .netlist import read_cell
from .spice import OPTIONS, SpiceError, header, render, run_batch

SHARE = 0.05                   # allowance: this share of the ngspice value, or FLOOR where that is larger
FLOOR = 0.002                  # ns
TDEL = 50e-12                  # s, input held at its start level before the ramp
STEPS = 100                    # time steps over the shorter of the input ramp and the expected output edge
BOUND = 20                     # stop time is the ramp plus this many of the largest expected delay or edge
SETTLED = 0.02                 # output within this share of the supply from its rail at the stop time
KINDS = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
# Thresholds that the deck measures at, which are also Liberty's defaults
THRESHOLDS = {f"{kind}_{edge}": value for edge in ("rise", "fall")
              for kind, value in (("input_threshold_pct", 50.0), ("output_threshold_pct", 50.0),
                                  ("slew_lower_threshold_pct", 20.0), ("slew_upper_threshold_pct", 80.0))}
LEVELS = {"primary_power": 1.0, "nwell": 1.0, "primary_ground": 0.0, "pwell": 0.0}


class PointError(flow.FlowError):
    pass


@dataclass(frozen=True)
class Point:
    """One point of a cell's tables: the output edges of its one arc at one input transition, each output
    loaded by its own input's capacitance of that edge."""
    cell: str
    corner: str
    vdd: float
    related: str
    pin: str
    sense: str                 # positive_unate or negative_unate
    slew: float                # ns, 20-80% of the input ramp
    loads: dict                # pF by output edge
    table: dict                # ns by table kind
    supplies: dict             # volts by pg_pin
    waveform: tuple = None     # (ns from the start, share of the swing) of the input edge; None for a straight ramp


def allowance(spice_ns):
    return max(SHARE * abs(spice_ns), FLOOR)


def share(table_ns, spice_ns):
    """Distance of the table from ngspice as a share of the allowance; 1 is the limit."""
    return abs(table_ns - spice_ns) / allowance(spice_ns)


def number(group, name):
    value = group.value(name)
    if value is None:
        return None
    try:
        return float(value)
    except ValueError:
        raise PointError(f"{group.path}:{group.attribute_line(name)}: {name} {value!r} is not a number") from None


def declared_slew(library, pin):
    """The input's max_transition, else the library's default_max_transition."""
    for holder, name in ((pin, "max_transition"), (library, "default_max_transition")):
        value = number(holder, name)
        if value is not None:
            if value <= 0:
                raise PointError(f"{holder.path}:{holder.attribute_line(name)}: {name} {value:g} is not positive")
            return value
    raise PointError(f"{pin.where()}: pin {pin.names[0]} has no max_transition and the library no "
                     f"default_max_transition")


def driver_waveform(library, slew):
    """(ns, share of the swing) of the library's normalized_driver_waveform at SLEW ns, linear in the slew
    between its rows and past its end rows, as OpenSTA reads tables; None when the library declares none."""
    groups = library.children("normalized_driver_waveform")
    if not groups:
        return None
    if len(groups) > 1:
        raise PointError(f"{groups[1].where()}: a second normalized_driver_waveform; this bench drives one edge")
    table = lib.read_table(groups[0], library)
    if table.variables != ("input_net_transition", "normalized_voltage"):
        raise PointError(f"{table.where}: normalized_driver_waveform has axes {', '.join(table.variables)}, not "
                         f"input_net_transition and normalized_voltage")
    slews, shares = table.indices
    if shares[0] != 0.0 or shares[-1] != 1.0:
        raise PointError(f"{table.where}: normalized_voltage runs from {shares[0]:g} to {shares[-1]:g}, not 0 to 1")
    times = [lib.interpolate_1d(slews, [row[column] for row in table.values], slew)
             for column in range(len(shares))]
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise PointError(f"{table.where}: the times of normalized_driver_waveform do not rise at {slew:g} ns")
    return tuple(zip(times, shares))


def plan(path, cell, corner_name, slew=None):
    """The point at SLEW (ns, default the declared max_transition of the input) in the Liberty at PATH."""
    library = lib.read_liberty(path)
    lib.check_units(library)
    corner = get_corner(corner_name)
    voltage = number(library, "nom_voltage")
    if voltage is None or abs(voltage - corner.vdd) > 1e-6:
        raise PointError(f"{library.where()}: nom_voltage {voltage} is not the supply of {corner.name} "
                         f"({corner.vdd:g} V)")
    for name, expected in THRESHOLDS.items():
        value = number(library, name)
        if value is not None and value != expected:
            raise PointError(f"{path}:{library.attribute_line(name)}: {name} is {value:g}, and this bench measures "
                             f"at {expected:g}")
    group = lib.cell_group(library, cell)
    pins = {pin.names[0]: pin for pin in group.children("pin") if pin.names}
    outputs = [name for name, pin in pins.items() if pin.value("direction") == "output"]
    timed = {timing.value("related_pin") for name in outputs for timing in pins[name].children("timing")}
    if len(outputs) != 1 or len(timed) != 1:
        raise PointError(f"{group.where()}: cell {cell} has {len(outputs)} outputs and {len(timed)} timed inputs; "
                         f"this bench takes one of each")
    pin, related = outputs[0], timed.pop()
    if related not in pins:
        raise PointError(f"{group.where()}: cell {cell} times {pin} from {related}, which is no pin of it")
    senses = lib.arc_senses(library, cell, related, pin)
    if len(senses) != 1 or senses[0] not in ("positive_unate", "negative_unate"):
        raise PointError(f"{pins[pin].where()}: cell {cell} has timing senses {senses} from {related} to {pin}; "
                         f"this bench takes one unate arc")
    tables = lib.timing_tables(library, cell, related, pin, senses[0])
    slew = declared_slew(library, pins[related]) if slew is None else slew
    if slew <= 0:
        raise PointError(f"an input transition of {slew:g} ns is no point of a table")
    loads = {edge: lib.pin_capacitance(library, cell, related, edge) for edge in ("rise", "fall")}
    values = {kind: tables[kind].lookup(slew, loads[edge_of(kind)]) for kind in KINDS}
    if min(values["rise_transition"], values["fall_transition"]) <= 0:
        raise PointError(f"{path}: cell {cell} tables give a transition of "
                         f"{min(values['rise_transition'], values['fall_transition']):.4g} ns at {slew:g} ns")
    supplies = {}
    for pg in group.children("pg_pin"):
        kind = pg.value("pg_type")
        if kind not in LEVELS:
            raise PointError(f"{pg.where()}: pg_pin {pg.names[0]} has pg_type {kind!r}, which this bench cannot "
                             f"drive")
        supplies[pg.names[0]] = LEVELS[kind] * corner.vdd
    return Point(cell, corner.name, corner.vdd, related, pin, senses[0], slew, loads, values, supplies,
                 driver_waveform(library, slew))


def edge_of(kind):
    return "rise" if kind in ("cell_rise", "rise_transition") else "fall"


def input_edge(point, output_edge):
    if point.sense == "positive_unate":
        return output_edge
    return "fall" if output_edge == "rise" else "rise"


def ramp(point, output_edge):
    """The input source of the instance whose output makes OUTPUT_EDGE: the library's driver waveform, or a
    straight ramp."""
    low, high = (0.0, point.vdd) if input_edge(point, output_edge) == "rise" else (point.vdd, 0.0)
    shape = point.waveform or ((0.0, 0.0), (point.slew / 0.6, 1.0))
    points = " ".join(f"{TDEL + time * 1e-9!r} {low + share * (high - low):g}" for time, share in shape)
    return f"pwl(0 {low:g} {points})"


def instance_ports(ports, point, output_edge):
    suffix = output_edge.upper()
    nets = []
    for port in ports:
        if port.upper() == point.related.upper():
            nets.append(f"IN_{suffix}")
        elif port.upper() == point.pin.upper():
            nets.append(f"OUT_{suffix}")
        elif port.upper() in {name.upper() for name in point.supplies}:
            nets.append(port.upper())
        else:
            raise PointError(f"cell {point.cell}: port {port} is neither its input, its output nor a pg_pin of "
                             f"its Liberty, and this bench drives nothing else")
    return " ".join(nets)


def point_deck(point, ports, lines):
    """ngspice deck of POINT, with LINES (models, options, netlist) as its header."""
    ramp_ns = point.slew / 0.6
    length = point.waveform[-1][0] if point.waveform else ramp_ns
    expected = max(abs(value) for value in point.table.values())
    step = min(ramp_ns, point.table["rise_transition"], point.table["fall_transition"]) / STEPS
    stop = TDEL / 1e-9 + length + BOUND * max(expected, ramp_ns)
    supplies = "\n".join(f"V{name} {name} 0 {level:g}" for name, level in sorted(point.supplies.items()))
    return render("point.sp", cell=point.cell, corner=point.corner, slew=f"{point.slew:g}", header=lines,
                  supplies=supplies, wave_rise=ramp(point, "rise"), wave_fall=ramp(point, "fall"),
                  ports_rise=instance_ports(ports, point, "rise"), ports_fall=instance_ports(ports, point, "fall"),
                  load_rise=f"{point.loads['rise']:.9g}p", load_fall=f"{point.loads['fall']:.9g}p",
                  step=f"{step:.6g}n", stop=f"{stop:.6g}n", half=f"{point.vdd / 2:g}",
                  low=f"{0.2 * point.vdd:g}", high=f"{0.8 * point.vdd:g}",
                  edge_rise=input_edge(point, "rise"), edge_fall=input_edge(point, "fall"))


def measured(point, row):
    """Delays and transitions (ns) of ngspice's row, by table kind, once both outputs have settled."""
    for edge, rail in (("rise", point.vdd), ("fall", 0.0)):
        level = row.get(f"{edge}_end")
        if not isinstance(level, float) or abs(level - rail) > SETTLED * point.vdd:
            raise PointError(f"cell {point.cell} at {point.corner}: the {edge} output ends at {level} V, not "
                             f"within {SETTLED:.0%} of the supply from {rail:g} V")
    found = {}
    for kind in KINDS:
        name = f"{edge_of(kind)}_{'delay' if kind.startswith('cell') else 'transition'}"
        value = row.get(name)
        if not isinstance(value, float):
            raise PointError(f"cell {point.cell} at {point.corner}: ngspice gave no {name}")
        found[kind] = value * 1e9
    return found


def figures(point, spice_ns):
    """Every printed figure by name: the point, and each table's value, ngspice's and their share."""
    values = {"slew_ns": point.slew, "load_rise_ff": point.loads["rise"] * 1e3,
              "load_fall_ff": point.loads["fall"] * 1e3}
    for kind in KINDS:
        values[f"{kind}_table_ps"] = point.table[kind] * 1e3
        values[f"{kind}_spice_ps"] = spice_ns[kind] * 1e3
        values[f"{kind}_share"] = share(point.table[kind], spice_ns[kind])
    return values


def simulate(point, netlist, folder, models=None):
    """ngspice delays and transitions of POINT, with the cell from NETLIST and the models of MODELS (a header
    file that includes them, as signoff writes one) or of our own header."""
    ports = read_cell(netlist, point.cell).ports
    if models is None:
        lines = header(get_corner(point.corner), [netlist])
    else:
        lines = "\n".join([f".include {Path(models).resolve()}", OPTIONS, f".include {Path(netlist).resolve()}"])
    result = run_batch(point_deck(point, ports, lines), folder, ["point"])
    return measured(point, result.rows[0])


def main(args):
    """`pimro point`: figures as NAME = VALUE lines, which a signoff bench reads."""
    corner_name = args.corner or os.environ.get("SIGNOFF_CORNER")
    if not corner_name:
        raise PointError("no corner: give --corner, or run under signoff, which sets SIGNOFF_CORNER")
    supply = os.environ.get("SIGNOFF_VDD")
    if supply is not None and abs(float(supply) - get_corner(corner_name).vdd) > 1e-6:
        raise PointError(f"SIGNOFF_VDD is {supply} V, and corner {corner_name} is at {get_corner(corner_name).vdd:g} V")
    liberty = Path(args.liberty)
    if liberty.is_dir():
        liberty = liberty / f"{args.cell}__{corner_name}.lib"
    try:
        point = plan(liberty, args.cell, corner_name, args.slew)
    except lib.LibertyError as error:
        raise PointError(str(error)) from None
    netlist = os.environ.get("SIGNOFF_NETLIST") or flow.netlist_path(args.cell, "monitor")
    folder = Path(os.environ.get("SIGNOFF_DIR") or flow.BUILD / "point" / f"{args.cell}__{corner_name}")
    spice_ns = simulate(point, netlist, folder, os.environ.get("SIGNOFF_HEADER"))
    for name, value in figures(point, spice_ns).items():
        print(f"{name} = {value:.6g}")
