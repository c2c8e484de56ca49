import math
import re
from pathlib import Path

import numpy as np
import pytest

from pimro import mismatch, spice
from pimro.mismatch import COUNT, FLOOR, SEED, threshold_sigmas
from pimro.netlist import read_netlist
from pimro.spice import BatchResult, SpiceError, models_file, run_batch

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"
INVERTER = [(NFET, 4.0, 0.165), (PFET, 12.0, 0.165)]


def stage_sizes():
    sizes = set()
    for path in sorted((ROOT / "stages").glob("*.spice")):
        for cell in read_netlist(path).values():
            sizes |= {(device.model, device.w, device.l) for device in cell.mosfets}
    return sorted(sizes)


def size_id(size):
    return f"{size[0].split('__')[-1]}-w{size[1]:g}-l{size[2]:g}"


# FAKE NGSPICE

def current(volts, vth):
    """Linear-region drain current of a smooth model whose extrapolated threshold moves with VTH."""
    slope = 0.04
    overdrive = slope * np.logaddexp(0, (volts - vth) / slope)
    return 5e-6 * overdrive / (1 + 0.5 * overdrive)


class Fake:
    """Stands in for ngspice: writes every sweep that the deck asks for, with thresholds 0.6 V plus OFFSETS,
    prints one delvto per instance, and lets SPOIL change the folder afterwards."""

    def __init__(self, offsets, spoil=None, log=None):
        self.offsets = offsets
        self.spoil = spoil
        self.edit_log = log
        self.deck = None

    def __call__(self, deck, folder, expect_runs=None, timeout=3600):
        self.deck = deck
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        volts = np.linspace(0, mismatch.SWEEP, round(mismatch.SWEEP / mismatch.STEP) + 1)
        log = []
        for line in deck.splitlines():
            words = line.split()
            if words[:1] == ["wrdata"]:
                columns = [volts] + [current(volts, 0.6 + self.offsets[k]) for k in range(len(words) - 2)]
                rows = [" ".join(f"{value:.8e}" for value in row) for row in zip(*columns)]
                (folder / words[1]).write_text("\n".join([" ".join(["v-sweep"] + words[2:])] + rows) + "\n")
            if words[:1] == ["print"]:
                for name in words[1:]:
                    instance = int(re.match(r"@m\.x\d+_(\d+)\.", name).group(1))
                    log.append(f"{name} = {self.offsets[instance]:.6e}")
        log = "\n".join(log)
        if self.spoil:
            self.spoil(folder)
        if self.edit_log:
            log = self.edit_log(log)
        return BatchResult([{"run": "sweep"}, {"run": "shifts"}], 1.0, 2.0, 2, log)


def spread(count, sigma):
    offsets = np.random.default_rng(5).normal(0, sigma, count)
    return offsets, float(np.std(offsets, ddof=1))


def sweep_file(folder, size=INVERTER[0]):
    return Path(folder) / f"{mismatch._name(size)}.txt"


def rewrite(change, size=INVERTER[0]):
    def spoil(folder):
        path = sweep_file(folder, size)
        path.write_text(change(path.read_text()))
    return spoil


def each_row(change):
    """CHANGE applied to every data line of a sweep, the header kept."""
    def apply(text):
        lines = text.splitlines()
        return "\n".join(lines[:1] + [change(line) for line in lines[1:]]) + "\n"
    return apply


# READING AND REDUCTION

def test_fake_sweeps_give_their_own_sigma(monkeypatch, tmp_path):
    offsets, sigma = spread(20, 0.005)
    fake = Fake(offsets)
    monkeypatch.setattr(mismatch, "run_batch", fake)
    sigmas = threshold_sigmas(INVERTER, tmp_path, count=20, seed=7)
    assert list(sigmas) == INVERTER
    for value in sigmas.values():
        assert value == pytest.approx(sigma, rel=1e-3)
    assert ".option seed=7" in fake.deck
    assert ".lib " in fake.deck and " tt_mm" in fake.deck and ".temp 25" in fake.deck
    table = (tmp_path / "thresholds.tsv").read_text().splitlines()
    assert len(table) == 1 + 2 * 20
    assert table[1].split("\t")[:4] == [NFET, "4", "0.165", "0"]


def test_every_instance_gets_a_sense_source_on_the_shared_nodes(monkeypatch, tmp_path):
    fake = Fake(spread(3, 0.005)[0])
    monkeypatch.setattr(mismatch, "run_batch", fake)
    threshold_sigmas(INVERTER, tmp_path, count=3)
    lines = fake.deck.splitlines()
    assert [line for line in lines if line.startswith("VS")] == [
        f"VS{i}_{k} D{side} D{i}_{k} 0" for i, side in enumerate("NP") for k in range(3)]
    assert "X1_2 D1_2 GP 0 0 sky130_fd_pr__pfet_01v8 w=12 l=0.165" in lines
    assert "EGP GP 0 GN 0 -1" in lines
    assert [line for line in lines if line.startswith("dc ")] == ["dc VG 0 1.8 0.005"]


@pytest.mark.parametrize("change, words", [
    (each_row(lambda line: line.replace("e-", "x-", 1)), ":2: a value is not a number"),
    (lambda text: "\n".join(text.splitlines()[:-5]) + "\n", "356 sweep points, expected 361"),
    (each_row(lambda line: re.sub(r"^(\S+ \S+) \S+", r"\1 nan", line)), ":2: a value is not finite"),
    (lambda text: re.sub(r"(?m)^(0\.0{8}e\+00 .*) \S+$", r"\1", text), ":2: 20 values, expected 21"),
    (lambda text: re.sub(r"(?m) \S+$", "", text), "19 thresholds read, expected 20"),
    (lambda text: text.replace("i(vs0_3)", "i(vs0_4)", 1), "out of order"),
    (lambda text: text.replace("v-sweep", "i-sweep", 1), "header is not the sweep"),
    (lambda text: "", "empty threshold sweep"),
    (each_row(lambda line: re.sub(r"^(\S+)", lambda m: f"{float(m.group(1)) * 2:.8e}", line)), "gate voltages"),
], ids=["garbled", "short-sweep", "nan", "ragged", "short-count", "order", "header", "empty", "gate"])
def test_garbled_or_short_sweep_fails(monkeypatch, tmp_path, change, words):
    monkeypatch.setattr(mismatch, "run_batch", Fake(spread(20, 0.005)[0], rewrite(change)))
    with pytest.raises(SpiceError, match=re.escape(words)) as caught:
        threshold_sigmas(INVERTER, tmp_path, count=20)
    assert str(sweep_file(tmp_path)) in str(caught.value)


def test_missing_sweep_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(mismatch, "run_batch", Fake(spread(20, 0.005)[0], lambda folder: sweep_file(folder).unlink()))
    with pytest.raises(SpiceError, match=re.escape(f"{sweep_file(tmp_path)}: cannot read")):
        threshold_sigmas(INVERTER, tmp_path, count=20)


@pytest.mark.parametrize("current, words", [
    (1e-9, r"instance 0: threshold \S+ V is outside the sweep, 0 to 1\.8 V"),
    (None, r"instance 0: threshold sweep has its largest transconductance at its end"),
], ids=["flat", "rising"])
def test_sweep_without_a_threshold_names_the_instance(monkeypatch, tmp_path, current, words):
    def replace(line):
        gate = line.split()[0]
        return re.sub(r"^(\S+) \S+", rf"\1 {current or 1e-5 * float(gate) ** 3:.8e}", line)
    monkeypatch.setattr(mismatch, "run_batch", Fake(spread(20, 0.005)[0], rewrite(each_row(replace))))
    with pytest.raises(SpiceError, match=words):
        threshold_sigmas(INVERTER, tmp_path, count=20)


@pytest.mark.parametrize("value, passes", [
    (-1e-6, False), (1e-6, True), (mismatch.SWEEP - 1e-6, True), (mismatch.SWEEP + 1e-6, False)])
def test_threshold_inside_the_sweep(monkeypatch, value, passes):
    monkeypatch.setattr(mismatch, "threshold", lambda volts, amps: value)
    if passes:
        assert mismatch._threshold([], [], "here") == value
    else:
        with pytest.raises(SpiceError, match="here: threshold .* is outside the sweep"):
            mismatch._threshold([], [], "here")


@pytest.mark.parametrize("edit, words", [
    (lambda log: "\n".join(line for line in log.splitlines() if not line.startswith("@m.x1_4.")), "printed 0 times"),
    (lambda log: log + "\n@m.x0_2.msky130_fd_pr__nfet_01v8[delvto] = 1.0e-03", "printed 2 times"),
])
def test_missing_or_repeated_draw_fails(monkeypatch, tmp_path, edit, words):
    monkeypatch.setattr(mismatch, "run_batch", Fake(spread(20, 0.005)[0], log=edit))
    with pytest.raises(SpiceError, match=re.escape(words)):
        threshold_sigmas(INVERTER, tmp_path, count=20)


def test_identical_devices_fail(monkeypatch, tmp_path):
    monkeypatch.setattr(mismatch, "run_batch", Fake(np.zeros(20)))
    with pytest.raises(SpiceError, match="no mismatch was applied"):
        threshold_sigmas(INVERTER, tmp_path, count=20)


@pytest.mark.parametrize("factor, passes", [(0.99, False), (1.01, True)])
def test_sigma_floor(factor, passes):
    values = [0.0, FLOOR * factor * math.sqrt(2)]
    if passes:
        assert mismatch._sigma(values, 2, "here") == pytest.approx(FLOOR * factor)
    else:
        with pytest.raises(SpiceError, match="here: threshold sigma .* below"):
            mismatch._sigma(values, 2, "here")


@pytest.mark.parametrize("values, words", [
    ([0.6, float("nan"), 0.61], "not a number"),
    ([0.6, 0.61], "2 thresholds read, expected 3"),
])
def test_sigma_not_a_number_or_short(values, words):
    with pytest.raises(SpiceError, match=words):
        mismatch._sigma(values, 3, "here")


@pytest.mark.parametrize("sizes, count, seed, words", [
    ([], 200, 1, "no device sizes"),
    ([("sky130_fd_pr__pfet_01v8_hvt", 1.0, 0.15)], 200, 1, "no mismatch bench"),
    ([(NFET, 4.0, 0.05)], 200, 1, "outside"),
    (INVERTER, 1, 1, "at least 2"),
    (INVERTER, 200, 0, "positive integer"),
])
def test_bad_request_fails(tmp_path, sizes, count, seed, words):
    with pytest.raises(ValueError, match=words):
        threshold_sigmas(sizes, tmp_path, count=count, seed=seed)


# HAND CALCULATION FROM THE KIT

KIT = Path(models_file()).parent / "continuous"


def kit_delvto_sigma(model, w, l):
    """Sigma of delvto by the kit's own mismatch model: the subcircuit's delvto at the AGAUSS draw 1 less at 0.

    The matching constant sw_mm_vth0_<model> is read from continuous/models_global.spice, and the delvto
    expression (with swx_vth for the nfet, whose geometry factor also scales the mismatch term) from the
    subcircuit in continuous/models_fet.spice. The tt values of sw_vth0_<model> and its _mc twin are zero."""
    constants = (KIT / "models_global.spice").read_text()
    matching = float(re.search(rf"^\+\s*sw_mm_vth0_{model}\s*=\s*(\S+)", constants, re.M).group(1))
    text = (KIT / "models_fet.spice").read_text()
    block = re.search(rf"^\.subckt\s+{model}\s.*?^\.ends", text, re.M | re.S).group(0)
    block = "\n".join(line for line in block.splitlines() if not line.startswith("*"))
    expressions = dict(re.findall(r"\b(swx_vth|delvto)\s*=\s*\{([^}]*)\}", block))

    def delvto(draw):
        names = {"w": w, "l": l, "mult": 1.0, "mismatch_factor": 1.0, "MC_MM_SWITCH": 1.0, "sqrt": math.sqrt,
                 f"sw_mm_vth0_{model}": matching, f"sw_vth0_{model}": 0.0, f"sw_vth0_{model}_mc": 0.0}
        for name in ("swx_vth", "delvto"):
            if name in expressions:
                names[name] = eval(expressions[name].replace("AGAUSS(0,1.0,1)", repr(draw)), {}, names)
        return names["delvto"]

    return delvto(1.0) - delvto(0.0)


def test_kit_hand_calculation():
    assert kit_delvto_sigma(PFET, 12.0, 0.165) == pytest.approx(5.856e-3 / math.sqrt(12 * 0.165))
    factor = (0.008 * 8 / 0.165 + 0.992) * (0.035 * 7 / 4 + 0.965) * (0.001 * 56 / (4 * 0.165) + 0.999)
    assert kit_delvto_sigma(NFET, 4.0, 0.165) == pytest.approx(3.356e-3 / math.sqrt(4 * 0.165) * factor)


# STAGE DEVICE SIZES IN NGSPICE

# The extrapolated threshold moves by 0.873 to 0.990 of delvto over the stage sizes, with nothing else
# drawn per instance (test_threshold_follows_the_draw). SLOPE brackets that, and three sampling errors
# of a sigma from COUNT instances widen it into the bound of the hand calculation, which still fails a
# halved or doubled sigma at every size.
SLOPE = (0.85, 1.0)
SAMPLING = 1 / math.sqrt(2 * (COUNT - 1))
HAND_BOUND = (SLOPE[0] * (1 - 3 * SAMPLING), SLOPE[1] * (1 + 3 * SAMPLING))


@pytest.fixture(scope="module")
def stages(tmp_path_factory):
    folder = tmp_path_factory.mktemp("mismatch_stages")
    sizes = stage_sizes()
    return threshold_sigmas(sizes, folder, count=COUNT, seed=SEED), folder


def draws(folder):
    table = {}
    for line in (folder / "thresholds.tsv").read_text().splitlines()[1:]:
        model, w, l, _, shift, value = line.split("\t")
        table.setdefault((model, float(w), float(l)), []).append((float(shift), float(value)))
    return {size: np.array(rows) for size, rows in table.items()}


@pytest.mark.spice
def test_every_stage_size_measured(stages):
    sigmas, folder = stages
    assert list(sigmas) == stage_sizes()
    for size, sigma in sigmas.items():
        print(f"{size_id(size)}: {sigma * 1e3:.3f} mV")
    for size, rows in draws(folder).items():
        assert len(set(rows[:, 0])) == COUNT, f"{size_id(size)}: instances share a draw"


@pytest.mark.spice
@pytest.mark.parametrize("size", stage_sizes(), ids=size_id)
def test_threshold_follows_the_draw(stages, size):
    rows = draws(stages[1])[size]
    slope, offset = np.polyfit(rows[:, 0], rows[:, 1], 1)
    rest = rows[:, 1] - (slope * rows[:, 0] + offset)
    sense = 1 if size[0] == NFET else -1
    assert SLOPE[0] <= sense * slope <= SLOPE[1]
    assert np.std(rest) < 0.01 * np.std(rows[:, 1])


@pytest.mark.spice
@pytest.mark.parametrize("size", stage_sizes(), ids=size_id)
def test_sigma_against_kit_hand_calculation(stages, size):
    ratio = stages[0][size] / kit_delvto_sigma(*size)
    assert HAND_BOUND[0] <= ratio <= HAND_BOUND[1]
    assert not HAND_BOUND[0] <= 0.5 * ratio and not 2 * ratio <= HAND_BOUND[1]


# SEEDS

@pytest.mark.spice
def test_same_seed_same_sigma_other_seed_other_sigma(tmp_path):
    first = threshold_sigmas(INVERTER, tmp_path / "first", count=10, seed=11)
    again = threshold_sigmas(INVERTER, tmp_path / "again", count=10, seed=11)
    other = threshold_sigmas(INVERTER, tmp_path / "other", count=10, seed=12)
    assert first == again
    assert (tmp_path / "first/thresholds.tsv").read_text() == (tmp_path / "again/thresholds.tsv").read_text()
    assert all(other[size] != first[size] for size in INVERTER)


def agauss_draws(folder, option=""):
    deck = (CASES / "agauss_draws.sp").read_text().replace("V1 1 0 1", f"{option}\nV1 1 0 1")
    row = run_batch(deck, folder, ["draws"]).rows[0]
    return row["first"], row["second"]


@pytest.mark.spice
def test_spiceinit_rndseed_does_not_fix_the_draws(monkeypatch, tmp_path):
    plain = spice.spiceinit_text
    monkeypatch.setattr(spice, "spiceinit_text", lambda: plain() + "set rndseed=5\n")
    first, again = agauss_draws(tmp_path / "first"), agauss_draws(tmp_path / "again")
    assert first[0] != first[1]
    assert first != again


@pytest.mark.spice
def test_option_seed_fixes_the_draws(tmp_path):
    first = agauss_draws(tmp_path / "first", ".option seed=5")
    again = agauss_draws(tmp_path / "again", ".option seed=5")
    other = agauss_draws(tmp_path / "other", ".option seed=6")
    assert first[0] != first[1]
    assert first == again != other


@pytest.mark.spice
def test_corner_without_mismatch_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(mismatch, "CORNER", "tt")
    with pytest.raises(SpiceError, match="no mismatch was applied"):
        threshold_sigmas(INVERTER[:1], tmp_path, count=3)
