import math
import re
import sys
from pathlib import Path

import numpy as np

from .bias import DRAIN, STEP, threshold
from .spice import SpiceError, models_file, render, run_batch

POLARITY = {"sky130_fd_pr__nfet_01v8": "n", "sky130_fd_pr__pfet_01v8": "p"}
CORNER = "tt_mm"
TEMPERATURE = 25.0
SWEEP = 1.8          # largest |Vgs|, V
COUNT = 200
SEED = 1

# Without mismatch every instance of a size reads the same threshold. The floor sits below the kit's smallest
# sigma inside the netlist reader's size range, 32 uV for an nfet_01v8 of 100 um by 100 um.
FLOOR = 1e-5         # V

SHIFT = re.compile(r"^@m\.x(\d+)_(\d+)\.m\S+\[delvto\] = (\S+)$")


def _name(size):
    model, w, l = size
    return f"{model.split('__')[-1]}_w{w:g}_l{l:g}"


def _check_sizes(sizes, count, seed):
    if not sizes:
        raise ValueError("no device sizes to measure")
    for size in sizes:
        model, w, l = size
        if model not in POLARITY:
            raise ValueError(f"{model}: no mismatch bench for this device type (known: {', '.join(POLARITY)})")
        if not (0.1 <= w <= 100 and 0.1 <= l <= 100):
            raise ValueError(f"{_name(size)}: size outside 0.1 um to 100 um")
    if isinstance(count, bool) or not isinstance(count, int) or count < 2:
        raise ValueError(f"count {count!r}: a sigma needs at least 2 instances")
    if isinstance(seed, bool) or not isinstance(seed, int) or seed < 1:
        raise ValueError(f"seed {seed!r}: ngspice takes a positive integer")


def _deck(sizes, count, seed):
    devices, saves, writes, prints = [], [], [], []
    for index, (model, w, l) in enumerate(sizes):
        side = POLARITY[model].upper()
        currents = [f"i(vs{index}_{k})" for k in range(count)]
        for k in range(count):
            devices += [f"VS{index}_{k} D{side} D{index}_{k} 0",
                        f"X{index}_{k} D{index}_{k} G{side} 0 0 {model} w={w:g} l={l:g}"]
        saves += currents
        writes.append(f"wrdata {_name((model, w, l))}.txt " + " ".join(currents))
        prints.append("print " + " ".join(f"@m.x{index}_{k}.m{model}[delvto]" for k in range(count)))
    saves = [(".save " if k == 0 else "+ ") + " ".join(saves[k:k + 10]) for k in range(0, len(saves), 10)]
    return render("mismatch.sp", corner=CORNER, temp=f"{TEMPERATURE:g}", seed=seed, models=models_file(),
                  vds=f"{DRAIN:g}", sweep=f"{SWEEP:g}", step=f"{STEP:g}", devices="\n".join(devices),
                  saves="\n".join(saves), writes="\n".join(writes), prints="\n".join(prints))


def _read_sweep(path, index, count):
    """Gate voltages and the drain currents of every instance of one size, one column per instance."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise SpiceError(f"{path}: cannot read the threshold sweep ({error.strerror})") from None
    if not lines:
        raise SpiceError(f"{path}: empty threshold sweep")
    names = lines[0].split()
    expected = [f"i(vs{index}_{k})" for k in range(count)]
    if names[:1] != ["v-sweep"] or any(name not in expected for name in names[1:]):
        raise SpiceError(f"{path}: header is not the sweep and the sense sources of size {index}")
    if names[1:] != expected[:len(names) - 1]:
        raise SpiceError(f"{path}: sense sources out of order")
    if len(names) - 1 < count:
        raise SpiceError(f"{path}: {len(names) - 1} thresholds read, expected {count}")
    points = round(SWEEP / STEP) + 1
    rows = []
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise SpiceError(f"{path}:{number}: a value is not a number") from None
        if len(values) != len(names):
            raise SpiceError(f"{path}:{number}: {len(values)} values, expected {len(names)}")
        if not all(map(math.isfinite, values)):
            raise SpiceError(f"{path}:{number}: a value is not finite")
        rows.append(values)
    if len(rows) != points:
        raise SpiceError(f"{path}: {len(rows)} sweep points, expected {points}")
    data = np.array(rows)
    if not np.allclose(data[:, 0], np.linspace(0, SWEEP, points), rtol=0, atol=STEP / 100):
        raise SpiceError(f"{path}: gate voltages are not 0 to {SWEEP:g} V in steps of {STEP:g} V")
    return data[:, 0], data[:, 1:]


def _read_shifts(log, sizes, count, where):
    shifts = np.full((len(sizes), count), np.nan)
    seen = np.zeros((len(sizes), count), int)
    for line in log.splitlines():
        match = SHIFT.match(line.strip())
        if match:
            index, k = int(match.group(1)), int(match.group(2))
            if index < len(sizes) and k < count:
                shifts[index, k] = float(match.group(3))
                seen[index, k] += 1
    if np.any(seen != 1):
        index, k = np.argwhere(seen != 1)[0]
        raise SpiceError(f"{where}: delvto of instance {k} of {_name(sizes[index])} printed {seen[index, k]} times")
    return shifts


def _threshold(volts, amps, where):
    try:
        value = threshold(volts, amps)
    except SpiceError as error:
        raise SpiceError(f"{where}: {error}") from None
    # A flat sweep has a transconductance of rounding noise, whose tangent lands anywhere.
    if not 0 < value < SWEEP:
        raise SpiceError(f"{where}: threshold {value:.4g} V is outside the sweep, 0 to {SWEEP:g} V")
    return value


def _sigma(values, count, where):
    values = np.asarray(values, float)
    if values.size < count:
        raise SpiceError(f"{where}: {values.size} thresholds read, expected {count}")
    sigma = float(np.std(values, ddof=1))
    if not math.isfinite(sigma):
        raise SpiceError(f"{where}: threshold sigma is not a number")
    if sigma < FLOOR:
        raise SpiceError(f"{where}: threshold sigma {sigma:.3g} V is below {FLOOR:g} V, so no mismatch was applied")
    return sigma


def threshold_sigmas(sizes, folder, count=COUNT, seed=SEED):
    """Threshold mismatch sigma in volts of each (model, w, l), sizes in um, by the kit's own mismatch model.

    COUNT instances of every size sit in one deck at tt_mm and 25 C, and one ngspice process takes one DC sweep of
    all of them. Each threshold is the magnitude that bias.threshold extracts from the instance's own sweep. The
    draws and the thresholds of every instance are kept in FOLDER/thresholds.tsv.
    """
    sizes = list(dict.fromkeys(tuple(size) for size in sizes))
    _check_sizes(sizes, count, seed)
    folder = Path(folder)
    batch = run_batch(_deck(sizes, count, seed), folder, ["sweep", "shifts"])
    shifts = _read_shifts(batch.log, sizes, count, f"{folder}/ngspice.log")

    sigmas, table = {}, ["model\tw\tl\tinstance\tdelvto\tthreshold"]
    for index, size in enumerate(sizes):
        path = folder / f"{_name(size)}.txt"
        volts, currents = _read_sweep(path, index, count)
        values = []
        for k in range(currents.shape[1]):
            values.append(_threshold(volts, currents[:, k], f"{path}: instance {k}"))
            table.append(f"{size[0]}\t{size[1]:g}\t{size[2]:g}\t{k}\t{shifts[index, k]:.6g}\t{values[-1]:.6f}")
        sigmas[size] = _sigma(values, count, path)
    (folder / "thresholds.tsv").write_text("\n".join(table) + "\n")

    print(f"pimro: threshold mismatch of {len(sizes)} sizes x {count} at {CORNER}, seed {seed}: model load "
          f"{batch.seconds_load:.1f} s, sweep {batch.seconds_total - batch.seconds_load:.1f} s ({folder})",
          file=sys.stderr, flush=True)
    return sigmas
