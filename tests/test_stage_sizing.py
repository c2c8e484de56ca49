import math
import os
import re
import subprocess
from pathlib import Path

import pytest

from pimro.corners import CORNERS, STAGE_CORNERS
from pimro.netlist import read_netlist
from pimro.sizing import (KINK_LENGTH, SLOPE_AGREEMENT, SLOPE_STEP, SizingError, check_length, length_bin,
                          length_range, length_shift, mismatch_sigma, slope_difference, slopes_agree)

ROOT = Path(__file__).parent.parent
STAGES = sorted((ROOT / "stages").glob("*.spice"))
NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"
PARTNER = {"n": PFET, "p": NFET}
LOAD_PER_UM = 2.0  # fF per um of width under test
STEPS = (-1, 0, 1)
POINTS = ("lmin", "nominal", "lmax")

# Devices from this length on switch in tens of nanoseconds at 1.20 V (the pfet_01v8 at 3/6 takes 47 ns),
# so their benches run in a deck of their own with every time stretched by LONG_SCALE.
LONG_LENGTH = 0.5
LONG_SCALE = 300

# R7 CONTROL
# Fall delay slopes (ps/nm) of a 0.65/0.15 nfet_01v8 below and above 0.150 um as the design review
# reports them. Its bench is not given. In a one-off run of this bench the slope difference moved by
# a factor of 2.1 (1.80 V) and 1.6 (1.20 V) between loads of 0.5 fF and 10 fF, so the control is held
# to R7 within a factor of 2.
CONTROL = (NFET, "n", 0.65, 0.15)
CONTROL_LENGTHS = {-1: 0.149, 0: 0.150, 1: 0.151}
R7_SLOPES = {1.80: (0.136, 0.077), 1.20: (0.21, 0.073)}
R7_FACTOR = 2.0

FAILURE = re.compile(r"error|warning|fatal|fail|abort|cannot|can't|not found|singular|too small|"
                     r"no convergence|undefined|\bnan\b", re.IGNORECASE)
NO_MODEL = re.compile(r"^Error: no model available for w=\s*(\S+) l=\s*(\S+?)\.?$")
CHECKING = re.compile(r"^Checking parameters for BSIM [\d.]+ model (x\d+):")
ETA0 = re.compile(r"^Warning: Eta0 = (\S+) is negative\.$")
DELAY = re.compile(r"^delay(\d+) = (\S+)$")
SHOWMOD = re.compile(r"^\s*model\s+(x\d+):(\S+)$")
BOUND = re.compile(r"^\s*(lmin|lmax|wmin|wmax)\s+(\S+)$")


def stage_sizes():
    sizes = set()
    for path in STAGES:
        for cell in read_netlist(path).values():
            sizes |= {(device.model, device.polarity, device.w, device.l) for device in cell.mosfets}
    return sorted(sizes)


def size_id(size):
    return f"{size[0].split('__')[-1]}-w{size[2]:g}-l{size[3]:g}"


SIZES = stage_sizes()


# SIZING RULE

def test_stage_devices_exist():
    assert STAGES, "no stage netlists under stages/"
    assert SIZES, "no devices in the stage netlists"
    assert (ROOT / "stages/pimro_inv.spice") in STAGES
    assert read_netlist(ROOT / "stages/pimro_inv.spice")["pimro_inv"].ports == ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]


@pytest.mark.parametrize("size", SIZES, ids=size_id)
def test_stage_device_range_inside_bin(size):
    model, _, w, l = size
    low, high = length_bin(model, l)
    lmin, lmax = check_length(model, w, l)
    assert max(low, KINK_LENGTH) < lmin < l < lmax < high


def test_inverter_range():
    assert mismatch_sigma(4, 0.165) == pytest.approx(0.0007687, abs=1e-7)
    assert length_shift(4, 0.165) == pytest.approx(0.012612, abs=1e-6)
    assert length_range(4, 0.165) == pytest.approx((0.152388, 0.177612), abs=1e-6)
    assert length_range(12, 0.165) == pytest.approx((0.154337, 0.175663), abs=1e-6)
    assert mismatch_sigma(0.65, 0.15) == pytest.approx(0.002)


@pytest.mark.parametrize("w, fits", [(1.74, True), (1.73, False)])
def test_width_just_past_limit(w, fits):
    if fits:
        assert check_length(NFET, w, 0.165)[0] > KINK_LENGTH
    else:
        with pytest.raises(SizingError, match="leaves"):
            check_length(NFET, w, 0.165)


@pytest.mark.parametrize("l, fits", [(0.1627, True), (0.1626, False), (0.1674, True), (0.1675, False)])
def test_length_just_past_either_end(l, fits):
    if fits:
        check_length(NFET, 4, l)
    else:
        with pytest.raises(SizingError, match="leaves"):
            check_length(NFET, 4, l)


@pytest.mark.parametrize("w, l", [(0, 0.165), (-4, 0.165), (4, float("nan")), ("4", 0.165), (None, 0.165),
                                  (4, math.inf)])
def test_garbled_size_fails(w, l):
    with pytest.raises(SizingError, match="not a positive size"):
        length_range(w, l)


@pytest.mark.parametrize("l, fits", [(0.2618, True), (0.2616, False), (0.4892, True), (0.4894, False)])
def test_longer_bin_just_past_either_end(l, fits):
    assert length_bin(NFET, l) == (0.25, 0.5)
    if fits:
        check_length(NFET, 4, l)
    else:
        with pytest.raises(SizingError, match="leaves"):
            check_length(NFET, 4, l)


@pytest.mark.parametrize("model, l, words", [("sky130_fd_pr__nfet_01v8_lvt", 0.165, "no length bins"),
                                             (NFET, 0.149, "outside every length bin"),
                                             (PFET, 20.2, "outside every length bin")])
def test_unknown_model_or_length_fails(model, l, words):
    with pytest.raises(SizingError, match=words):
        check_length(model, 4, l)


# SLOPE COMPARISON

@pytest.mark.parametrize("low, high, agree", [(0.95, 1.0498, True), (0.95, 1.0502, False)])
def test_slopes_just_past_limit_both_orders(low, high, agree):
    assert slopes_agree(low, high) is agree
    assert slopes_agree(high, low) is agree
    assert slope_difference(low, high) == -slope_difference(high, low)


@pytest.mark.parametrize("backward, forward", [(0.1, -0.1), (0.0, 0.1), (float("nan"), 0.1), (0.1, None)])
def test_garbled_slopes_fail(backward, forward):
    with pytest.raises(SizingError):
        slopes_agree(backward, forward)


# NGSPICE BENCH

def benches():
    """One inverter per (supply, size, point, step); the device under test drives its own edge."""
    corners = [CORNERS[name] for name in STAGE_CORNERS]
    assert len({(corner.process, corner.temp) for corner in corners}) == 1, "stage corners must share process and temp"
    rows = []
    for corner in corners:
        for size in SIZES:
            lmin, lmax = check_length(size[0], size[2], size[3])
            for point, centre in zip(POINTS, (lmin, size[3], lmax)):
                for step in STEPS:
                    rows.append(dict(vdd=corner.vdd, size=size, point=point, step=step,
                                     length=round(centre + step * SLOPE_STEP, 6), parsed=None,
                                     scale=LONG_SCALE if size[3] >= LONG_LENGTH else 1))
        for step in STEPS:
            rows.append(dict(vdd=corner.vdd, size=CONTROL, point="control", step=step,
                             length=CONTROL_LENGTHS[step], parsed=CONTROL[3], scale=1))
    return corners[0], rows


def deck(corner, rows, scale=1):
    models = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined/sky130.lib.spice"
    lines = ["* PIMRO stage sizing: delay slopes and model bins at the ends of each length range",
             f".lib {models} {corner.process}", f".temp {corner.temp:g}", ".option method=gear"]
    saves, alters, measures, bins = [], [], [], []
    for vdd in sorted({row["vdd"] for row in rows}):
        supply = f"{round(vdd * 100)}"
        times = [f"{time * scale:g}p" for time in (100, 180, 600, 680)]
        lines += [f"VDD{supply} vdd{supply} 0 {vdd}",
                  f"VIN{supply} in{supply} 0 PWL(0 0 {times[0]} 0 {times[1]} {vdd} {times[2]} {vdd} {times[3]} 0)"]
        saves.append(f"v(in{supply})")

    for index, row in enumerate(rows):
        model, polarity, w, l = row["size"]
        supply = f"{round(row['vdd'] * 100)}"
        rail, partner_rail = ("0", f"vdd{supply}") if polarity == "n" else (f"vdd{supply}", "0")
        drawn = row["parsed"] or row["length"]
        lines += [f"X{index} y{index} in{supply} {rail} {rail} {model} w={w:g} l={drawn:g}",
                  f"X{index}q y{index} in{supply} {partner_rail} {partner_rail} {PARTNER[polarity]} w={w:g} l={l:g}",
                  f"C{index} y{index} 0 {LOAD_PER_UM * w:g}f"]
        saves.append(f"v(y{index})")
        if row["parsed"] is not None and row["length"] != row["parsed"]:
            alters.append(f"alter m.x{index}.m{model} l={row['length']:g}")
        half = row["vdd"] / 2
        edge, output = ("rise", "fall") if polarity == "n" else ("fall", "rise")
        measures += [f"meas tran d{index} trig v(in{supply}) val={half:g} {edge}=1 "
                     f"targ v(y{index}) val={half:g} {output}=1",
                     f"let delay{index} = d{index}", f"print delay{index}"]
        bins.append(f"showmod m.x{index}.m{model} : lmin lmax wmin wmax")

    # Only the control devices are altered. ngspice keeps their parse-time bin and prints "no model
    # available" for each of them, which the warning test expects.
    # print under numdgt keeps 12 digits, where echo keeps 6, which on a 47 ns delay is 0.1 ps of a 1 ps step.
    control = ["set num_threads=1", "set numdgt=12", *alters,
               f"tran {0.1 * scale:g}p {1100 * scale:g}p 0 {0.2 * scale:g}p",
               *measures, *bins, "quit"]
    return "\n".join(lines + [".save " + " ".join(saves), ".control", *control, ".endc", ".end", ""])


def spiceinit():
    # The kit's spinit sets ng_nomodcheck, which turns off the BSIM4 parameter check that prints the
    # eta0 warning, so that warning could never appear. It is left out here.
    source = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined/spinit"
    kept = [line for line in source.read_text().splitlines()
            if line.startswith("set ") and line.split()[1] != "ng_nomodcheck"]
    return "\n".join(kept + [""])


def parse(text, rows):
    delays, bins, eta0, no_model, unexpected = {}, {}, {}, [], []
    checking = current = None
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if match := DELAY.match(line):
            delays[int(match[1])] = float(match[2]) * 1e12
        elif match := CHECKING.match(line):
            checking = int(match[1][1:])
        elif match := ETA0.match(line):
            eta0.setdefault(checking, []).append(float(match[1]))
        elif match := NO_MODEL.match(line):
            no_model.append((float(match[1]) * 1e6, float(match[2])))
        elif match := SHOWMOD.match(raw):
            current = int(match[1][1:])
            bins[current] = {"name": match[2]}
        elif (match := BOUND.match(raw)) and current is not None:
            bins[current][match[1]] = float(match[2]) * 1e6
        elif FAILURE.search(line):
            unexpected.append(f"line {number}: {line}")
    missing = [index for index in range(len(rows)) if index not in delays or index not in bins]
    return dict(delays=delays, bins=bins, eta0=eta0, no_model=no_model, unexpected=unexpected, missing=missing)


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    """Both decks at once, one ngspice process each, with their results under the index of the whole list."""
    corner, rows = benches()
    started = []
    for scale in sorted({row["scale"] for row in rows}):
        folder = tmp_path_factory.mktemp(f"stage_sizing_{scale}")
        chosen = [index for index, row in enumerate(rows) if row["scale"] == scale]
        (folder / ".spiceinit").write_text(spiceinit())
        (folder / "deck.sp").write_text(deck(corner, [rows[index] for index in chosen], scale))
        process = subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, text=True, env=dict(os.environ, OMP_NUM_THREADS="1"))
        started.append((folder, chosen, process))
    result = dict(delays={}, bins={}, eta0={}, no_model=[], unexpected=[], missing=[])
    for folder, chosen, process in started:
        output, _ = process.communicate(timeout=900)
        (folder / "ngspice.log").write_text(output)
        assert process.returncode == 0, f"ngspice exit status {process.returncode}, log {folder / 'ngspice.log'}"
        part = parse(output, [rows[index] for index in chosen])
        assert not part["missing"], f"no delay or bin for benches {part['missing']}, log {folder / 'ngspice.log'}"
        for key in ("delays", "bins", "eta0"):
            result[key] |= {chosen[local]: value for local, value in part[key].items()}
        result["no_model"] += part["no_model"]
        result["unexpected"] += [f"{folder.name} {line}" for line in part["unexpected"]]
    result.update(rows=rows, folder=started[0][0].parent)
    return result


def select(result, size, vdd, point):
    found = {row["step"]: index for index, row in enumerate(result["rows"])
             if row["size"] == size and row["vdd"] == vdd and row["point"] == point}
    assert sorted(found) == list(STEPS)
    return [result["delays"][found[step]] for step in STEPS], [found[step] for step in STEPS]


def slopes(delays):
    per_nm = SLOPE_STEP * 1000
    return (delays[1] - delays[0]) / per_nm, (delays[2] - delays[1]) / per_nm


@pytest.mark.spice
@pytest.mark.parametrize("size", SIZES, ids=size_id)
def test_range_ends_share_the_model_bin(bench, size):
    model, _, w, l = size
    for vdd in sorted({row["vdd"] for row in bench["rows"]}):
        chosen = []
        for point in POINTS:
            _, indices = select(bench, size, vdd, point)
            chosen += [bench["bins"][index] for index in indices]
        bounds = {(entry["name"], entry["lmin"], entry["lmax"], entry["wmin"], entry["wmax"]) for entry in chosen}
        assert len(bounds) == 1, f"{size_id(size)} at {vdd} V reads into {len(bounds)} bins: {sorted(bounds)}"
        _, lmin, lmax, wmin, wmax = bounds.pop()
        assert (lmin, lmax) == pytest.approx(length_bin(model, l))
        assert wmin <= w < wmax


@pytest.mark.spice
def test_no_warning_outside_the_control(bench):
    assert not bench["unexpected"], "\n".join(bench["unexpected"][:10])
    altered = {index for index, row in enumerate(bench["rows"])
               if row["parsed"] is not None and row["length"] < KINK_LENGTH}
    assert set(bench["eta0"]) == altered, \
        f"eta0 warnings for benches {sorted(bench['eta0'], key=str)}, expected {sorted(altered)}"
    assert all(value < 0 for values in bench["eta0"].values() for value in values)
    expected = sorted((CONTROL[2], row["length"]) for row in bench["rows"]
                      if row["parsed"] is not None and row["length"] != row["parsed"])
    assert sorted((round(w, 6), round(l, 6)) for w, l in bench["no_model"]) == expected


@pytest.mark.spice
@pytest.mark.parametrize("size", SIZES, ids=size_id)
def test_forward_and_backward_slopes_agree(bench, size):
    misses = []
    for vdd in sorted({row["vdd"] for row in bench["rows"]}):
        for point in POINTS:
            backward, forward = slopes(select(bench, size, vdd, point)[0])
            if not slopes_agree(backward, forward):
                misses.append(f"{vdd} V at {point}: backward {backward:.4f}, forward {forward:.4f} ps/nm "
                              f"({slope_difference(backward, forward):+.3f})")
    assert not misses, f"{size_id(size)}: " + "; ".join(misses)


@pytest.mark.spice
def test_control_shows_the_kink(bench):
    for vdd in sorted({row["vdd"] for row in bench["rows"]}):
        backward, forward = slopes(select(bench, CONTROL, vdd, "control")[0])
        measured = slope_difference(backward, forward)
        assert measured < -SLOPE_AGREEMENT, f"{vdd} V: slopes {backward:.4f} and {forward:.4f} ps/nm agree"
        if vdd in R7_SLOPES:
            reported = slope_difference(*R7_SLOPES[vdd])
            assert 1 / R7_FACTOR <= measured / reported <= R7_FACTOR, \
                f"{vdd} V: backward {backward:.4f}, forward {forward:.4f} ps/nm, difference {measured:+.3f}, " \
                f"R7 {reported:+.3f}"
