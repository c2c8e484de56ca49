import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from pimro import table as lib
from pimro.flow import BUILD
from pimro.spice import models_file, spiceinit_text

pytestmark = pytest.mark.spice

CASES = Path(__file__).parent / "cases"
EBUFN2 = "sky130_fd_sc_hd__ebufn_2"
LIBERTY = BUILD / "liberty" / "hd" / f"{EBUFN2}__tt_025C_1v80.lib"
VDD = 1.8
SLEW = 0.122474               # ns, a point of the hd slew index
LOAD = 0.0005                 # pF, the first point of the hd load index
CURRENT = 12.5e-6             # A, swings about 5 fF over the supply in about 0.7 ns
TDEL = 200e-12                # s, start of the TE_B ramp in the second bench
BOUND = 0.02                  # largest relative difference of a delay or a leakage from the second bench
CAPACITANCE_BOUND = 0.05      # the same for a capacitance, as in tests/test_pincap_second.py


@pytest.fixture(scope="module")
def written():
    if not LIBERTY.is_file():
        pytest.fail(f"{LIBERTY} is missing; run `make build-sample` first")
    library = lib.read_liberty(LIBERTY)
    cell = lib.cell_group(library, EBUFN2)
    (disable,) = [timing for timing in lib.pin_group(library, EBUFN2, "Z").children("timing")
                  if timing.value("timing_type") == "three_state_disable"]
    delays = {edge: lib.read_table(disable.children(f"cell_{edge}")[0], library).lookup(SLEW, LOAD)
              for edge in ("rise", "fall")}
    leakage = {power.value("when"): float(power.value("value")) for power in cell.children("leakage_power")}
    capacitance = float(lib.pin_group(library, EBUFN2, "Z").value("capacitance"))
    return delays, leakage, capacitance


@pytest.fixture(scope="module")
def second(written, tmp_path_factory):
    _, leakage, _ = written
    when = max(leakage, key=leakage.get)
    levels = {pin: "0" if f"!{pin}" in when.split("&") else "1.8" for pin in ("A", "TE_B")}
    folder = tmp_path_factory.mktemp("second")
    (folder / ".spiceinit").write_text(spiceinit_text())
    deck = (CASES / "ebufn_second.sp").read_text().format(
        models=models_file(), netlist=BUILD / "extracted" / f"{EBUFN2}.spice", slew=f"{SLEW}n",
        cload=f"{LOAD}p", current=f"{CURRENT:g}", leak_a=levels["A"], leak_te=levels["TE_B"], folder=folder)
    (folder / "deck.sp").write_text(deck)
    log = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True).stdout
    (folder / "ngspice.log").write_text(log)
    rows = [dict(re.findall(r"(\w+)=(\S+)", line)) for line in log.splitlines() if line.startswith("SECOND")]
    assert len(rows) == 7, f"second bench gave {len(rows)} rows, expected 7 (log {folder}/ngspice.log)"
    swings = [(row["edge"], float(row["swing"])) for row in rows[:4]]
    by_gmin = {row["gmin"]: float(row["leakage"]) / 1e-9 for row in rows[5:]}
    return folder, swings, float(rows[4]["leakage"]) / 1e-9, when, by_gmin


def moved_ten_percent(path, pulled_up):
    """ns from the TE_B 50% point until Z has moved 10% of the supply from its level at the ramp start."""
    time, level = np.loadtxt(path, unpack=True)
    start = np.interp(TDEL, time, level)
    target = start + 0.1 * VDD if pulled_up else start - 0.1 * VDD
    moved = ((level >= target) if pulled_up else (level <= target)) & (time > TDEL)
    if not moved.any():
        pytest.fail(f"{path}: Z never moved 10% of the supply")
    first = np.argmax(moved)
    t0, t1, v0, v1 = time[first - 1], time[first], level[first - 1], level[first]
    crossing = t0 + (target - v0) * (t1 - t0) / (v1 - v0)
    return (crossing - (TDEL + SLEW * 1e-9 / 0.6 / 2)) / 1e-9


def test_disable_delay_agrees_with_a_second_bench(written, second):
    delays, _, _ = written
    folder = second[0]
    measured = {"fall": moved_ten_percent(folder / "fall.txt", False),
                "rise": moved_ten_percent(folder / "rise.txt", True)}
    # Measured when written: Liberty 0.2993 ns rising and 0.2084 ns falling
    for edge in ("rise", "fall"):
        assert abs(delays[edge] / measured[edge] - 1) < BOUND, (edge, delays, measured)
        # A swapped edge or a factor of 2 falls outside the bound
        other = "fall" if edge == "rise" else "rise"
        for wrong in (delays[other], 2 * delays[edge], delays[edge] / 2):
            assert abs(wrong / measured[edge] - 1) >= BOUND


def test_output_capacitance_agrees_with_constant_current(written, second):
    _, _, capacitance = written
    # The current starts over 1 ps at 100 ps, which loses half a picosecond of charge
    values = [CURRENT * (swing - 100.5e-12) / VDD / 1e-12 for _, swing in second[1]]
    # Measured when written: 5.306 fF (A high, rising) against 5.214 fF written
    assert abs(max(values) / capacitance - 1) < CAPACITANCE_BOUND, (values, capacitance)
    for wrong in (2 * capacitance, capacitance / 2):
        assert abs(max(values) / wrong - 1) >= CAPACITANCE_BOUND


def test_leakage_agrees_with_a_held_transient(written, second):
    _, leakage, _ = written
    power, when = second[2], second[3]
    assert abs(leakage[when] / power - 1) < BOUND, (when, leakage[when], power)
    # The compared vector lies apart from every other one, so a value written under the wrong when fails
    for other, value in leakage.items():
        if other != when:
            assert abs(value / power - 1) >= BOUND, (other, value, power)
    assert abs(2 * leakage[when] / power - 1) >= BOUND


def test_leakage_needs_the_lowered_gmin(written, second):
    """ngspice's default gmin adds about as much current as the leakage itself, and a thousand times less changes
    nothing that matters."""
    _, leakage, _ = written
    when, by_gmin = second[3], second[4]
    # Measured when written: 18.48 pW at 1e-12 S, 5.537 pW at 1e-15 S, 5.524 pW at 1e-18 S
    assert by_gmin["1e-12"] > 2 * leakage[when]
    assert abs(by_gmin["1e-18"] / leakage[when] - 1) < 0.01
