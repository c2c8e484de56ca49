import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .corners import corner as get_corner
from .spice import DECKS, SpiceError, header, render, run_batch

GENERATORS = ("pimro_vbn_gen", "pimro_vbp_gen")

# Thresholds by the largest-transconductance extrapolation on a minimum device in its linear region
MINIMUM = (0.42, 0.15)   # W, L in um
DRAIN = 0.05             # |Vds|, V
STEP = 0.005             # V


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
    point of a pair of generators per supply, and one sweep of a minimum nfet and pfet."""
    corners = [get_corner(name) for name in corner_names]
    if len({(corner.process, corner.temp) for corner in corners}) != 1:
        raise SpiceError(f"corners {', '.join(corner_names)} differ in process or temperature")
    benches, fields = [], []
    for k, corner in enumerate(corners):
        benches += [f"VPWR{k} VPWR{k} 0 {corner.vdd:g}",
                    f"XVBN{k} VBN{k} 0 0 VPWR{k} pimro_vbn_gen", f"XVBP{k} VBP{k} 0 VPWR{k} VPWR{k} pimro_vbp_gen"]
        fields += [f"vbn{k}=$&v(VBN{k})", f"vbp{k}=$&v(VBP{k})"]
    netlists = [DECKS.parent / "stages" / f"{name}.spice" for name in GENERATORS]
    deck = render("bias.sp", corners=", ".join(corner_names), header=header(corners[0], netlists),
                  benches="\n".join(benches), fields=" ".join(fields), vds=f"{DRAIN:g}", width=f"{MINIMUM[0]:g}",
                  length=f"{MINIMUM[1]:g}", sweep=f"{max(corner.vdd for corner in corners):g}", step=f"{STEP:g}")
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
