from dataclasses import dataclass
from pathlib import Path

from . import sizing
from .corners import corner as get_corner
from .spice import header, run_batch

# GLOBAL SHIFTS
GLOBAL_SIGMA_VTH = 0.020    # V, of the threshold magnitude
PARAMETERS = ("vthn", "vthp", "ln", "lp")
SIDES = ("high", "low")     # output level whose devices the mismatch weakens


class ExtremeError(Exception):
    pass


@dataclass(frozen=True)
class Extreme:
    """One corner of the training range: one global parameter at plus or minus GLOBAL_SIGMAS, with the
    devices that hold the output at SIDE weakened by MISMATCH_SIGMAS of MISMATCH_SCALE times their
    nominal mismatch."""
    parameter: str
    sign: int
    side: str

    @property
    def name(self):
        return f"{self.parameter}{'+' if self.sign > 0 else '-'}{sizing.GLOBAL_SIGMAS}s/{self.side}"

    @property
    def shift(self):
        """The global shift in volts (threshold magnitude) or um (length)."""
        sigma = GLOBAL_SIGMA_VTH if self.parameter.startswith("vth") else sizing.GLOBAL_SIGMA_L
        return self.sign * sizing.GLOBAL_SIGMAS * sigma

    @property
    def polarity(self):
        return self.parameter[-1]

    @property
    def global_name(self):
        return self.name.split("/")[0]


EXTREMES = tuple(Extreme(parameter, sign, side) for parameter in PARAMETERS for sign in (1, -1) for side in SIDES)


# DEVICES THAT SET THE OUTPUT CURRENT

def _paths(cell, net, terminals):
    """Devices on a channel path from NET to a terminal net, each with the terminal kind it reaches.

    A path ends at the first terminal net; it never passes through one, nor back through NET.
    """
    found = set()

    def walk(here, used, visited):
        for device in cell.mosfets:
            if device.name in used or here not in (device.drain, device.source) or device.drain == device.source:
                continue
            other = device.source if here == device.drain else device.drain
            if other in visited:
                continue
            if other in terminals:
                found.update((name, terminals[other]) for name in used | {device.name})
            else:
                walk(other, used | {device.name}, visited | {other})

    walk(net, frozenset(), {net})
    return found


def current_devices(cell, roles, output):
    """Device names that hold OUTPUT high and those that hold it low.

    A device on a channel path from the output to the power rail holds it high, one to the ground rail
    holds it low, and one to a channel input does both. The paths of each internal net that gates such a
    device are followed with the sense that the gate has through it, so that the pass device and the
    restorer of a pass stage are found. Load switches, whose far node reaches no rail, are left out.
    """
    rails = roles.rails()
    terminals = {pin: ("power" if level == "1" else "ground") for pin, level in rails.items()}
    terminals |= {pin: "input" for pin in (*roles.signals, *roles.inputs)}
    devices = {device.name: device for device in cell.mosfets}
    sides = {"high": set(), "low": set()}
    frontier, seen = [(output, 1)], set()
    while frontier:
        net, parity = frontier.pop()
        if (net, parity) in seen:
            continue
        seen.add((net, parity))
        for name, kind in sorted(_paths(cell, net, terminals)):
            device = devices[name]
            if kind == "input":
                sides["high"].add(name)
                sides["low"].add(name)
                gate_parities = (1, -1)
            else:
                sides["high" if (kind == "power") == (parity > 0) else "low"].add(name)
                # An nfet to power or a pfet to ground turns on with its gate at the level it drives
                follows = (device.polarity == "n") == (kind == "power")
                gate_parities = (parity if follows else -parity,)
            if device.gate not in cell.ports:
                frontier += [(device.gate, gate_parity) for gate_parity in gate_parities]
    return {side: frozenset(names) for side, names in sides.items()}


# SHIFTED NETLISTS

def device_shifts(device, extreme, weakened, sigmas):
    """(threshold magnitude shift in V, length shift in um) of DEVICE at EXTREME.

    WEAKENED names the devices that take the mismatch, and SIGMAS gives the nominal threshold mismatch
    sigma of each (model, w, l).
    """
    vth = length = 0.0
    if extreme.polarity == device.polarity:
        if extreme.parameter.startswith("vth"):
            vth += extreme.shift
        else:
            length += extreme.shift
    if device.name in weakened:
        key = (device.model, device.w, device.l)
        if key not in sigmas:
            raise ExtremeError(f"{device.file}:{device.line}: no threshold mismatch sigma for {device.model} "
                               f"w={device.w:g} l={device.l:g}")
        factor = sizing.MISMATCH_SIGMAS * sizing.MISMATCH_SCALE
        vth += factor * sigmas[key]
        length += factor * sizing.mismatch_sigma(device.w, device.l)
    return vth, length


def variant(cell, name, shifts):
    """Subcircuit text of CELL renamed NAME, with each device's (threshold, length) shift of SHIFTS.

    A threshold shift is a DC source in series with the gate: an nfet gate sits lower by the shift and a
    pfet gate higher, because the shift is one of the threshold magnitude. Every shifted length must stay
    inside the range that pimro/sizing.py allows the device.
    """
    lines = [f".subckt {name} {' '.join(cell.ports)}"]
    for device in cell.mosfets:
        vth, length = shifts.get(device.name, (0.0, 0.0))
        low, high = sizing.check_length(device.model, device.w, device.l)
        shifted = device.l + length
        if not low - 1e-9 <= shifted <= high + 1e-9:
            raise ExtremeError(f"{device.file}:{device.line}: {device.name} shifted to l={shifted:.6f} um, outside "
                               f"its range {low:.6f} to {high:.6f} um")
        gate = device.gate
        if vth:
            gate = f"{device.gate}__{device.name}"
            sign = -1 if device.polarity == "n" else 1
            lines.append(f"V{device.name}__vth {gate} {device.gate} dc {sign * vth:.6g}")
        lines.append(f"{device.name} {device.drain} {gate} {device.source} {device.body} {device.model} "
                     f"w={device.w:g} l={shifted:.6f}")
    lines += [f"{passive.name} {passive.a} {passive.b} {passive.value:g}" for passive in cell.passives]
    lines.append(f".ends {name}")
    return "\n".join(lines)


def variant_name(cell, label):
    """Subcircuit name of a shifted copy; LABEL is an extreme's name or its global part."""
    return f"{cell.name}__{label.replace('+', 'p').replace('-', 'm').replace('/', '_')}"


# GENERATOR LEVELS AT THE EXTREMES

def generator_levels(generators, corner_names, folder):
    """Vbn and Vbp at every global shift of the extremes and every corner, from one ngspice process.

    GENERATORS maps VBN and VBP to (cell, roles) of their generators. Returns {(global name, corner):
    {"VBN": volts, "VBP": volts}}. The generators take the global shift alone, because their devices are
    at least 21 times the area of the stage devices whose current they set.
    """
    corners = [get_corner(name) for name in corner_names]
    if len({(corner.process, corner.temp) for corner in corners}) != 1:
        raise ExtremeError(f"corners {', '.join(corner_names)} differ in process or temperature")
    globals_ = sorted({extreme.global_name: extreme for extreme in EXTREMES}.items())
    texts, lines, fields = [], [], []
    for label, extreme in globals_:
        for pin, (cell, _) in generators.items():
            shifts = {device.name: device_shifts(device, extreme, (), {}) for device in cell.mosfets}
            texts.append(variant(cell, variant_name(cell, label), shifts))
    for index, (label, extreme) in enumerate(globals_):
        for k, corner in enumerate(corners):
            lines.append(f"VPWR_{index}_{k} VPWR_{index}_{k} 0 {corner.vdd:g}")
            for pin, (cell, roles) in generators.items():
                bench = {"VPWR": f"VPWR_{index}_{k}", "VPB": f"VPWR_{index}_{k}", "VGND": "0", "VNB": "0"}
                nets = [bench.get(net, f"{pin}_{index}_{k}") for net in roles.bench_ports(cell.ports)]
                lines.append(f"X{pin}_{index}_{k} {' '.join(nets)} {variant_name(cell, label)}")
                fields.append(f"{pin}_{index}_{k}=$&v({pin}_{index}_{k})")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "variants.spice").write_text("\n".join(texts) + "\n")
    deck = "\n".join([f"* PIMRO generator levels at the extremes of the training range: {', '.join(corner_names)}",
                      header(corners[0], [folder / "variants.spice"]), *lines, ".control", 'echo "PIMRO_START"',
                      'echo "PIMRO_RUN op"', "op", f'echo "PIMRO run=op {" ".join(fields)}"', "quit", ".endc",
                      ".end", ""])
    row = run_batch(deck, folder, ["op"]).rows[0]
    levels = {}
    for index, (label, _) in enumerate(globals_):
        for k, corner in enumerate(corners):
            levels[(label, corner.name)] = {pin: row[f"{pin}_{index}_{k}"] for pin in generators}
    return levels


def weakened_sizes(cell, sides):
    """(model, w, l) of every device of CELL that takes the mismatch on either side."""
    names = sides["high"] | sides["low"]
    return {(device.model, device.w, device.l) for device in cell.mosfets if device.name in names}
