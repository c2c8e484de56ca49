from pathlib import Path

import pytest

from pimro import characterise as ch
from pimro.corners import corner
from pimro.spice import SpiceError, run_batch

CASES = Path(__file__).parent / "cases"
TT = corner("tt_025C_1v80")
VDD = TT.vdd
CELL = ch.CellSpec("switch_tristate", "hd", str(CASES / "switch_tristate.spice"),
                   ("A", "TE_B", "VGND", "VNB", "VPB", "VPWR", "Z"), ("A", "TE_B"), ("Z",), three_state=("Z",))
PULL = 200e3                   # ohm, decks/pull.sp


def three_state_run(identifier, bench, table_edge, a, devices=()):
    related_edge = "rise" if bench == "disable" else "fall"
    return ch.Run(identifier, "nldm", "TE_B", "Z", related_edge, table_edge, (("A", a),), 0.1, 0.005,
                  "A" if a else "!A", 100e-12, 100e-12, bench, 0, devices)


def disable_run(identifier, knobs):
    """TE_B rises with A high: Z leaves its driven 1 towards the pull at 0 V. The run sets the stage's ron and
    rkeep by alter, and the deck makes every later run set both again."""
    ron, rkeep = knobs[identifier]
    return three_state_run(identifier, "disable", "fall", 1,
                           (("@r.xdut.rdrive[resistance]", ron), ("@r.xdut.rkeep[resistance]", rkeep)))


def disable_deck(runs):
    return ch.deck(CELL, TT, "characterise", runs), {run.id: ch.ending(CELL, run, TT) for run in runs}


# LEVEL CHECKS ON MEASURED ROWS

@pytest.mark.parametrize("a, edge, rail", [(1, "rise", 0.0), (0, "fall", VDD)])
def test_held_output_just_inside_and_just_past(a, edge, rail):
    run = three_state_run("e", "enable", edge, a)
    off = 1 if rail == 0.0 else -1
    ch.check_levels(CELL, [run], {"e": {"held": rail + off * 0.0099 * VDD}}, VDD)
    with pytest.raises(SpiceError, match=r"output held at .* more than 1% of the supply off"):
        ch.check_levels(CELL, [run], {"e": {"held": rail + off * 0.0101 * VDD}}, VDD)


@pytest.mark.parametrize("a, edge, rail", [(1, "fall", VDD), (0, "rise", 0.0)])
def test_driven_output_just_inside_and_just_past(a, edge, rail):
    run = three_state_run("d", "disable", edge, a)
    off = -1 if rail == VDD else 1
    ch.check_levels(CELL, [run], {"d": {"start": rail + off * 0.0499 * VDD}}, VDD)
    with pytest.raises(SpiceError, match=r"output driven at .* more than 5% of the supply off"):
        ch.check_levels(CELL, [run], {"d": {"start": rail + off * 0.0501 * VDD}}, VDD)


def test_charge_window_of_a_disable_run_must_see_the_driver_let_go():
    run = ch.Run("p", "pincap", "TE_B", "Z", "rise", "fall", (("A", 1),), 0.1, 0.005, "A", bench="disable")
    ch.settled(CELL, run, {"settled": 0.9499 * VDD}, VDD)
    with pytest.raises(SpiceError, match="still driven"):
        ch.settled(CELL, run, {"settled": 0.9501 * VDD}, VDD)


# THE DISABLE BENCH IN NGSPICE

@pytest.fixture(scope="module")
def disable_rows(tmp_path_factory):
    # Start levels of 4.90% and 5.10% off the rail (RDRIVE against the pull), and a final level 10.5% off it
    knobs = {"inside": (PULL * 0.049 / 0.951, 1e12), "droop": (PULL * 0.051 / 0.949, 1e12),
             "moved": (100, PULL * 0.105 / 0.895)}
    runs = [disable_run(name, knobs) for name in knobs]
    deck, endings = disable_deck(runs)
    result = run_batch(deck, tmp_path_factory.mktemp("disable") / "run", list(knobs), endings=endings)
    return runs, {row["run"]: row for row in result.rows}


@pytest.mark.spice
def test_pull_just_past_its_limit_fails(disable_rows):
    runs, rows = disable_rows
    inside, droop, moved = runs
    ch.check_levels(CELL, [inside, moved], rows, VDD)
    assert rows["inside"]["start"] == pytest.approx(0.951 * VDD, rel=1e-3)
    with pytest.raises(SpiceError, match="output driven at 1.708 V"):
        ch.check_levels(CELL, [droop], rows, VDD)


@pytest.mark.spice
def test_output_moving_just_past_ten_percent_has_a_delay(disable_rows):
    _, rows = disable_rows
    assert 0 < rows["moved"]["delay"] < 1e-9
    assert 0 < rows["inside"]["delay"] < 1e-9
    assert rows["moved"]["readback"] == rows["moved"]["ask"] == pytest.approx(100)


@pytest.mark.spice
def test_output_moving_just_short_of_ten_percent_fails(tmp_path):
    knobs = {"short": (100, PULL * 0.095 / 0.905)}
    deck, endings = disable_deck([disable_run("short", knobs)])
    with pytest.raises(SpiceError) as error:
        run_batch(deck, tmp_path / "run", list(knobs), endings=endings)
    assert set(error.value.runs) == {"short"}
    assert "delay" in str(error.value)
