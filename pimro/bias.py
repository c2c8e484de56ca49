import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .corners import corner as get_corner
from .netlist import read_cell
from .spice import DECKS, SpiceError, header, render, run_batch

GENERATORS = ("pimro_vbn_gen", "pimro_vbp_gen")
STAGES = DECKS.parent / "stages"

# Thresholds by the largest-transconductance extrapolation in the linear region, taken on the starving
# devices that the generator levels bias
STARVING = {
    "n": (("pimro_starved_inv", "XSTARVE"), ("pimro_custom_inv", "XSTARVEN")),
    "p": (("pimro_custom_inv", "XSTARVEP"),),
}
DRAIN = 0.05             # |Vds|, V
STEP = 0.005             # V
AGREEMENT = 0.050        # V, largest difference of the two overdrives at one supply


@dataclass(frozen=True)
class BiasPoint:
    """Analog levels of one supply: the generator outputs and the device thresholds, in volts."""
    corner: str
    vdd: float
    vbn: float
    vbp: float
    vthn: float
    vthp: float              # magnitude

    def level(self, name):
        return {"VPWR": self.vdd, "VGND": 0.0, "VBN": self.vbn, "VBP": self.vbp}[name]

    @property
    def overdrive_n(self):
        """Gate-source voltage of a starving nfet at VBN less its threshold."""
        return self.vbn - self.vthn

    @property
    def overdrive_p(self):
        """Source-gate voltage of a starving pfet at VBP less its threshold magnitude."""
        return self.vdd - self.vbp - self.vthp


def starving_device(kind, devices=None):
    """The starving device of polarity KIND ("n" or "p"), once every device named for it has the same model
    and size."""
    found = []
    for stage, name in (devices or STARVING)[kind]:
        cell = read_cell(STAGES / f"{stage}.spice", stage)
        device = next((device for device in cell.mosfets if device.name.upper() == name.upper()), None)
        if device is None:
            raise SpiceError(f"{cell.file}: {stage} has no device {name}")
        if device.polarity != kind:
            named = {"n": "an nfet", "p": "a pfet"}
            raise SpiceError(f"{device.file}:{device.line}: {stage} {name} is {named[device.polarity]}, not "
                             f"{named[kind]}")
        found.append(device)
    if not found:
        raise SpiceError(f"no starving {kind}fet named")
    sizes = {(device.model, device.w, device.l) for device in found}
    if len(sizes) != 1:
        listed = ", ".join(f"{device.name} {device.w:g}/{device.l:g}" for device in found)
        raise SpiceError(f"starving {kind}fets differ in model or size ({listed}), so they have no one threshold")
    return found[0]


def threshold(volts, amps, drain=DRAIN):
    """Threshold magnitude from |Vgs| and |Id| of a linear-region sweep: the tangent at the largest
    transconductance meets zero current, less half the drain voltage."""
    volts, amps = np.abs(np.asarray(volts, float)), np.abs(np.asarray(amps, float))
    if volts.ndim != 1 or volts.size < 5 or volts.size != amps.size or not np.all(np.isfinite(volts * amps)):
        raise SpiceError(f"threshold sweep has {volts.size} points or values that are not numbers")
    if np.any(np.diff(volts) <= 0):
        raise SpiceError("threshold sweep does not rise in gate voltage")
    slope = np.gradient(amps, volts)
    peak = int(np.argmax(slope))
    if peak in (0, volts.size - 1) or slope[peak] <= 0:
        raise SpiceError(f"threshold sweep has its largest transconductance at its end ({volts[peak]:g} V)")
    return float(volts[peak] - amps[peak] / slope[peak] - drain / 2)


def read_sweep(path):
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise SpiceError(f"{path}: cannot read the threshold sweep ({error})") from None
    if data.shape[1] != 2:
        raise SpiceError(f"{path}: {data.shape[1]} columns, expected gate voltage and current")
    return data[:, 0], data[:, 1]


def measure(corner_names, folder):
    """Bias points of corners that share process and temperature, from one ngspice process: one operating
    point of a pair of generators per supply, and one sweep of each starving device."""
    corners = [get_corner(name) for name in corner_names]
    if len({(corner.process, corner.temp) for corner in corners}) != 1:
        raise SpiceError(f"corners {', '.join(corner_names)} differ in process or temperature")
    benches, fields = [], []
    for k, corner in enumerate(corners):
        benches += [f"VPWR{k} VPWR{k} 0 {corner.vdd:g}",
                    f"XVBN{k} VBN{k} 0 0 VPWR{k} pimro_vbn_gen", f"XVBP{k} VBP{k} 0 VPWR{k} VPWR{k} pimro_vbp_gen"]
        fields += [f"vbn{k}=$&v(VBN{k})", f"vbp{k}=$&v(VBP{k})"]
    starving = {kind: starving_device(kind) for kind in "np"}
    sizes = {f"{kind}{key}": value for kind, device in starving.items()
             for key, value in (("model", device.model), ("width", f"{device.w:g}"), ("length", f"{device.l:g}"))}
    netlists = [STAGES / f"{name}.spice" for name in GENERATORS]
    deck = render("bias.sp", corners=", ".join(corner_names), header=header(corners[0], netlists),
                  benches="\n".join(benches), fields=" ".join(fields), vds=f"{DRAIN:g}",
                  sweep=f"{max(corner.vdd for corner in corners):g}", step=f"{STEP:g}", **sizes)
    folder = Path(folder)
    row = run_batch(deck, folder, ["op"]).rows[0]
    thresholds = {kind: threshold(*read_sweep(folder / f"{kind}fet.txt")) for kind in "np"}
    return {corner.name: BiasPoint(corner.name, corner.vdd, row[f"vbn{k}"], row[f"vbp{k}"], thresholds["n"],
                                   thresholds["p"]) for k, corner in enumerate(corners)}


def measure_all(corner_names, folder, label="pimro"):
    """Bias points by corner name, one ngspice process per process and temperature."""
    groups = {}
    for name in corner_names:
        corner = get_corner(name)
        groups.setdefault((corner.process, corner.temp), []).append(name)
    points = {}
    for done, names in enumerate(groups.values(), 1):
        points |= measure(names, Path(folder) / f"bias_{names[0]}")
        print(f"{label}: batch bias_{names[0]} done, {done} of {len(groups)}", file=sys.stderr, flush=True)
    return {name: points[name] for name in corner_names}


# COMPLEMENTARY GENERATORS

def overdrive_difference(point):
    """Overdrive of a starving nfet at Vbn less that of a starving pfet at Vbp, in volts."""
    for name in ("vdd", "vbn", "vbp", "vthn", "vthp"):
        value = getattr(point, name, None)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise SpiceError(f"bias point {getattr(point, 'corner', None)}: {name}={value!r} is not a number")
    return point.overdrive_n - point.overdrive_p


def check_complementary(points):
    """Fail, naming every supply, where the overdrives at Vbn and Vbp differ by more than AGREEMENT."""
    points = list(points.values() if isinstance(points, dict) else points)
    if not points:
        raise SpiceError("no bias point to compare the generators at")
    misses = []
    for point in points:
        difference = overdrive_difference(point)
        if abs(difference) > AGREEMENT:
            misses.append(f"{point.corner}: nfet at Vbn {point.overdrive_n:+.4f} V, pfet at Vbp "
                          f"{point.overdrive_p:+.4f} V, {difference * 1000:+.1f} mV apart")
    if misses:
        raise SpiceError(f"bias generators differ in overdrive by more than {AGREEMENT * 1000:g} mV: "
                         + "; ".join(misses))
