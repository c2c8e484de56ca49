import dataclasses
import itertools
import math
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

from pimro import bias as bias_module
from pimro import configure, extremes, logic
from pimro.bias import BiasPoint, threshold
from pimro.configure import (DATA, HIGH, LOW, RAIL_SHARE, Assignment, ConfigureError, Levels, judge, propose,
                             read_data, stage_cell)
from pimro.logic import LogicError, recognise
from pimro.mismatch import threshold_sigmas
from pimro.netlist import Mosfet, Subcircuit, read_cell
from pimro.roles import from_options, from_stage_file
from pimro.spice import SpiceError

CASES = Path(__file__).parent / "cases"


# Levels like those the generators give, with the thresholds of the starving devices
POINTS = {
    "tt_025C_1v80": BiasPoint("tt_025C_1v80", 1.80, 0.901, 0.818, 0.711, 0.816),
    "tt_025C_1v50": BiasPoint("tt_025C_1v50", 1.50, 0.673, 0.737, 0.711, 0.816),
    "tt_025C_1v20": BiasPoint("tt_025C_1v20", 1.20, 0.454, 0.618, 0.711, 0.816),
}


def levels(vdd, **changes):
    """Readings of an inverting stage that works, with CHANGES in volts."""
    base = dict(dc_low=vdd, dc_high=0.0, before=vdd, first_min=0.0, first_max=vdd, between=0.0, second_min=0.0,
                second_max=vdd)
    return Levels(**(base | changes))


# SETTLING LIMITS

@pytest.mark.parametrize("vdd", [1.8, 1.2])
def test_dc_just_past_the_rail_limit_on_each_side(vdd):
    edge = 1e-4 * vdd
    assert judge(vdd, True, levels(vdd, dc_low=(1 - RAIL_SHARE) * vdd + edge)) is None
    assert "DC: Y" in judge(vdd, True, levels(vdd, dc_low=(1 - RAIL_SHARE) * vdd - edge))
    assert judge(vdd, True, levels(vdd, dc_high=RAIL_SHARE * vdd - edge)) is None
    assert "DC: Y" in judge(vdd, True, levels(vdd, dc_high=RAIL_SHARE * vdd + edge))


def test_transient_past_half_but_short_of_the_far_threshold_fails():
    vdd = 1.5
    assert "rose only to" in judge(vdd, True, levels(vdd, second_max=0.7 * vdd))
    assert "fell only to" in judge(vdd, True, levels(vdd, first_min=0.3 * vdd))
    assert judge(vdd, True, levels(vdd, second_max=HIGH * vdd + 1e-4, first_min=LOW * vdd - 1e-4)) is None


def test_each_edge_must_start_beyond_its_first_threshold():
    vdd = 1.8
    assert "fell only to" in judge(vdd, True, levels(vdd, before=0.75 * vdd))
    assert "rose only to" in judge(vdd, True, levels(vdd, between=0.25 * vdd))


def test_non_inverting_stage_reads_the_other_extremes():
    vdd = 1.8
    working = Levels(dc_low=0.0, dc_high=vdd, before=0.0, first_min=0.0, first_max=vdd, between=vdd,
                     second_min=0.0, second_max=vdd)
    assert judge(vdd, False, working) is None
    assert judge(vdd, True, working).startswith("DC")
    assert "rose only to" in judge(vdd, False, working.__class__(**(working.__dict__ | {"first_max": 0.7 * vdd})))


@pytest.mark.parametrize("value", [None, "failed", math.nan, math.inf])
def test_garbled_readings_fail(value):
    with pytest.raises(ConfigureError, match="not all numbers"):
        judge(1.8, True, levels(1.8, between=value))


# SWITCH MODEL WITH GENERATOR LEVELS

def test_names_carry_the_levels_in_pin_order():
    cell, roles = stage_cell("pimro_custom_inv")
    assert roles.bias == ("INVN", "INVP", "CAPN", "CAPP")
    assignment = Assignment("pimro_custom_inv", roles.bias, ("VBN", "VBP", "VPWR", "VGND"))
    assert assignment.name == "pimro_custom_inv_bn_bp_vdd_vss"
    assert assignment.text() == "INVN=bn INVP=bp CAPN=vdd CAPP=vss"


def test_custom_stage_proposals():
    """Every starving setting that conducts at all is proposed, at every supply; INVN at Vss or INVP at Vdd
    leaves Y floating, which no level rescues."""
    cell, roles = stage_cell("pimro_custom_inv")
    proposals = propose(cell, roles, POINTS)
    assert len(proposals) == 256
    kept = {tuple(p.assignment.levels[:2]) for p in proposals if p.proposed}
    assert kept == set(itertools.product(("VPWR", "VBN", "VBP"), ("VGND", "VBN", "VBP")))
    assert sum(p.proposed for p in proposals) == 144
    assert all(p.proposed_at(corner) for p in proposals if p.proposed for corner in POINTS)
    dropped = {p.assignment.name: p.reason() for p in proposals if not p.proposed}
    assert dropped["pimro_custom_inv_vss_vss_vdd_vdd"] == "Y floats at A=1 at 1.80 V, 1.50 V, 1.20 V"
    assert dropped["pimro_custom_inv_vdd_vdd_vdd_vdd"] == "Y floats at A=0 at 1.80 V, 1.50 V, 1.20 V"
    assert {p.function for p in proposals if p.proposed} == {"Y = !A"}


def test_near_threshold_stage_is_proposed_at_1v20():
    """INVN at Vbn sits 0.29 V under the nfet threshold at 1.20 V; the starving device still conducts."""
    cell, roles = stage_cell("pimro_starved_inv")
    point = POINTS["tt_025C_1v20"]
    assert point.vbn < point.vthn
    (proposal,) = [p for p in propose(cell, roles, {"tt_025C_1v20": point})
                   if p.assignment.levels == ("VBN", "VPWR")]
    assert proposal.proposed_at("tt_025C_1v20") and proposal.function == "Y = !A" and proposal.inverting


def test_pass_stage_at_a_generator_level_goes_to_ngspice():
    """PGATE at Vbn leaves the restorer fight undecided, which the switch model proposes; PGATE at Vdd
    holds the pass device off, so A reaches nothing."""
    cell, roles = stage_cell("pimro_ppass_inv")
    proposals = {p.assignment.name: p for p in propose(cell, roles, POINTS)}
    weak = proposals["pimro_ppass_inv_bn"]
    assert weak.proposed_at("tt_025C_1v80") and weak.function == "Y is X at A=1 (ngspice settles it)"
    assert weak.inverting is True
    off = proposals["pimro_ppass_inv_vdd"]
    assert not off.proposed and "does not depend on A" in off.reason()


@pytest.mark.parametrize("margin, share", [(1e-3, True), (-1e-3, False)])
def test_generator_level_just_past_the_threshold(margin, share):
    """Past its threshold a starving device drives with a share of a full gate; just under it, it still
    drives Y, weakly."""
    cell, roles = stage_cell("pimro_starved_inv")
    point = BiasPoint("tt_025C_1v50", 1.5, 0.744 + margin, 1.0, 0.744, 0.715)
    recognition = recognise(cell, {"INVN": "VBN", "CAPP": "VPWR"}, roles, False, point)
    assert recognition.truth["Y"] == {(0,): "1", (1,): "0"}
    scale = logic._analog_scale(cell, {"INVN": point.vbn}, point)
    assert (scale["XSTARVE"] > 0) is share


def test_weak_device_loses_a_fight_and_drives_alone():
    """A device under its threshold against a rail-gated device, in both orders of the two rails."""
    point = BiasPoint("tt_025C_1v50", 1.5, 0.5, 1.0, 0.744, 0.715)
    for weak_rail, strong_rail, strong_level in (("VGND", "VPWR", "1"), ("VPWR", "VGND", "0")):
        devices = [Mosfet("XW", "Y", "B", weak_rail if weak_rail == "VGND" else "VPWR", "VNB",
                          "sky130_fd_pr__nfet_01v8", "n", 10.0, 0.15, "", 0),
                   Mosfet("XS", "Y", "A", strong_rail, "VNB" if strong_rail == "VGND" else "VPB",
                          "sky130_fd_pr__nfet_01v8" if strong_rail == "VGND" else "sky130_fd_pr__pfet_01v8",
                          "n" if strong_rail == "VGND" else "p", 0.42, 0.15, "", 0)]
        cell = Subcircuit("weak", ["A", "B", "Y", "VGND", "VNB", "VPB", "VPWR"], devices, [], "", 0)
        roles = from_options(cell, bias=("B",))
        truth = recognise(cell, {"B": "VBN"}, roles, False, point, static="accept").truth["Y"]
        on = (1,) if strong_rail == "VGND" else (0,)
        off = (0,) if strong_rail == "VGND" else (1,)
        assert truth[on] == strong_level
        assert truth[off] == ("0" if weak_rail == "VGND" else "1")


def test_generator_level_needs_a_bias_point_and_a_gate():
    cell, roles = stage_cell("pimro_npass_inv")
    with pytest.raises(LogicError, match="needs the generator levels"):
        recognise(cell, {"NGATE": "VBN"}, roles, False)
    with pytest.raises(LogicError, match="not one of VPWR, VGND, VBN, VBP"):
        recognise(cell, {"NGATE": "Vbn"}, roles, False, POINTS["tt_025C_1v80"])


def test_weak_pass_device_leaves_the_restorer_fight_undecided():
    """At Vbn the PMOS pass device keeps 8% of its drive, 0.84 times the restorer's strength."""
    cell, roles = stage_cell("pimro_ppass_inv")
    recognition = recognise(cell, {"PGATE": "VBN"}, roles, False, POINTS["tt_025C_1v80"])
    assert recognition.truth["Y"][(1,)] == "X"
    recognition = recognise(cell, {"PGATE": "VGND"}, roles, False, POINTS["tt_025C_1v80"])
    assert recognition.truth["Y"] == {(0,): "1", (1,): "0"}


@pytest.mark.parametrize("level, share", [("VBN", 0.1745), ("VBP", 0.0983)])
def test_nmos_pass_device_outweighs_its_restorer_at_a_generator_level(level, share):
    """The 4/0.165 um NMOS pass device keeps 17% of its drive at Vbn and 10% at Vbp, 9.4 and 5.3 times the
    restorer's strength, so the switch model decides both fights."""
    cell, roles = stage_cell("pimro_npass_inv")
    point = POINTS["tt_025C_1v80"]
    scale = logic._analog_scale(cell, {"NGATE": getattr(point, level.lower())}, point)
    assert scale == {"XPASS": pytest.approx(share, abs=1e-4)}
    recognition = recognise(cell, {"NGATE": level}, roles, False, point)
    assert recognition.truth["Y"] == {(0,): "1", (1,): "0"}


@pytest.mark.parametrize("level, reaches", [("VPWR", True), ("VBN", True), ("VGND", False)])
def test_input_reaches_the_output_past_the_pass_device(level, reaches):
    cell, roles = stage_cell("pimro_npass_inv")
    fixed = roles.rails() | {"NGATE": logic.BIAS_LEVELS.get(level, "A")}
    assert logic.input_reaches(cell, fixed, "A", "Y") is reaches


# THRESHOLDS

def test_threshold_of_a_linear_curve():
    volts = np.arange(0, 1.8001, 0.005)
    amps = 2e-4 * np.clip(volts - 0.7 - 0.025, 0, None) * 0.05 + 1e-12
    amps = amps * (1 - 0.2 * np.clip(volts - 1.2, 0, None))
    assert threshold(volts, amps) == pytest.approx(0.7, abs=0.006)
    assert threshold(-volts, -amps) == pytest.approx(0.7, abs=0.006)


@pytest.mark.parametrize("volts, amps, words", [
    ([0, 0.1, 0.2], [0, 1, 2], "points"),
    (np.arange(0, 1, 0.1), np.full(10, math.nan), "not numbers"),
    (np.arange(1, 0, -0.1), np.arange(10) * 1e-6, "does not rise"),
    (np.arange(0, 1, 0.1), (np.arange(10) * 1e-6) ** 2, "at its end"),
])
def test_garbled_threshold_sweep_fails(volts, amps, words):
    with pytest.raises(SpiceError, match=words):
        threshold(volts, amps)


def test_overdrives_of_the_first_generator_levels():
    """Run configure-20261220T054130-13489 at 1.80 V, with the thresholds of the minimum devices it used."""
    point = BiasPoint("tt_025C_1v80", 1.80, 0.901, 1.211, 0.744, 0.715)
    assert point.overdrive_n == pytest.approx(0.157, abs=1e-9)
    assert point.overdrive_p == pytest.approx(-0.126, abs=1e-9)


# SETTLING WINDOWS

def test_windows_grow_by_decades_with_a_thousandth_step():
    assert configure.WINDOWS == (200e-9, 2e-6, 20e-6, 200e-6, 2e-3)
    assert all(b == pytest.approx(10 * a) for a, b in zip(configure.WINDOWS, configure.WINDOWS[1:]))
    assert configure.STEPS == 1000


@pytest.mark.parametrize("inverting", [True, False])
def test_crossing_just_past_each_level_on_each_edge(inverting):
    """Each of the four readings that the window test takes, just short of and just past its level."""
    vdd, edge = 1.2, 1e-4
    hi, lo = HIGH * vdd, LOW * vdd
    if inverting:
        base = dict(before=hi + edge, first_min=lo - edge, first_max=vdd, between=lo - edge, second_min=0.0,
                    second_max=hi + edge)
        short = {"before": hi - edge, "first_min": lo + edge, "between": lo + edge, "second_max": hi - edge}
    else:
        base = dict(before=lo - edge, first_min=0.0, first_max=hi + edge, between=hi + edge, second_min=lo - edge,
                    second_max=vdd)
        short = {"before": lo + edge, "first_max": hi - edge, "between": hi - edge, "second_min": lo + edge}
    dc = dict(dc_low=vdd, dc_high=0.0) if inverting else dict(dc_low=0.0, dc_high=vdd)
    passing = Levels(**dc, **base)
    assert configure.crossed(vdd, passing)
    assert judge(vdd, inverting, passing) is None
    for name, value in short.items():
        failing = Levels(**dc, **(base | {name: value}))
        assert not configure.crossed(vdd, failing), name
        assert judge(vdd, inverting, failing) is not None, name


def test_sense_comes_from_the_dc_levels_when_the_switch_model_left_x():
    vdd = 1.8
    assert judge(vdd, None, levels(vdd)) is None
    assert "DC: Y" in judge(vdd, False, levels(vdd))


# RESULT ROWS

BENCH = configure.Bench("0", "tt_025C_1v80", 1.8, "s", "s")
SWITCHING = dict(before_0=1.8, first_min_0=0.0, first_max_0=1.8, between_0=0.0, second_min_0=0.0,
                 second_max_0=1.8)
SLOW = dict(before_0=1.8, first_min_0=1.0, first_max_0=1.8, between_0=1.0, second_min_0=1.0, second_max_0=1.1)


def window_row(index, readings, **changes):
    _, stop = configure.window_times(configure.WINDOWS[index - 1])
    return {"run": f"r0w{index}", "last_time": stop, **readings, **changes}


def timing_row(index, **changes):
    values = dict(first_delay=2e-9, second_delay=5e-9, first_edge=3e-9, second_edge=7e-9)
    return {"run": f"r0w{index}b0", **values, **changes}


def proposal(inverting=True):
    return configure.Proposal(Assignment("s", (), ()), {"tt_025C_1v80": None}, inverting=inverting)


def settled(rows, inverting=True):
    dc = {"run": "r0", "dc_low_0": 1.8, "dc_high_0": 0.0}
    return configure.read_settled([dc, *rows], [proposal(inverting)], [BENCH], "f")[("s", "0")]


def test_first_crossing_in_the_third_window_is_kept_with_that_window():
    found = settled([window_row(1, SLOW), window_row(2, SLOW), window_row(3, SWITCHING), timing_row(3)])
    assert found.reason is None and found.window == configure.WINDOWS[2]
    # An inverting stage falls on the first edge
    assert found.timing == configure.Timing(20e-6, 5e-9, 2e-9, 7e-9, 3e-9)


def test_following_stage_rises_on_the_first_edge():
    readings = dict(before_0=0.0, first_min_0=0.0, first_max_0=1.8, between_0=1.8, second_min_0=0.0,
                    second_max_0=1.8)
    dc = {"run": "r0", "dc_low_0": 0.0, "dc_high_0": 1.8}
    found = configure.read_settled([dc, window_row(1, readings), timing_row(1)], [proposal(False)], [BENCH],
                                   "f")[("s", "0")]
    assert found.timing == configure.Timing(200e-9, 2e-9, 5e-9, 3e-9, 7e-9)


def test_no_crossing_in_any_window_names_the_last():
    found = settled([window_row(index, SLOW) for index in range(1, 6)])
    assert found.timing is None and found.window == configure.WINDOWS[-1]
    assert found.reason.startswith("transient: Y from 1.800 V fell only to 1.000 V")
    assert found.reason.endswith("by the end of the last window (2 ms)")


def test_dc_failure_ends_the_windows():
    dc = {"run": "r0", "dc_low_0": 1.5, "dc_high_0": 0.0}
    found = configure.read_settled([dc, window_row(1, SLOW)], [proposal()], [BENCH], "f")[("s", "0")]
    assert found.reason.startswith("DC: Y 1.500 V at A 0 V") and found.window is None


@pytest.mark.parametrize("rows, words", [
    ([window_row(1, SLOW)], "windows ended at window 1 while the bench"),
    ([window_row(1, SWITCHING)], "no timing row r0w1b0"),
    ([window_row(1, SWITCHING, last_time=1e-7), timing_row(1)], "window 1 ended at 1e-07 s"),
    ([window_row(1, SWITCHING, last_time="x"), timing_row(1)], "window 1 ended at x s"),
    ([], "no transient result row"),
    ([window_row(1, SLOW), window_row(3, SWITCHING)], "follow a missing window"),
    ([window_row(1, SWITCHING, between_0="failed"), timing_row(1)], "not all numbers"),
    ([window_row(1, SWITCHING), timing_row(1, first_edge=None)], "not all numbers"),
    ([window_row(1, SWITCHING), timing_row(1, first_delay=-1e-12)], "not positive"),
])
def test_short_missing_or_garbled_rows_fail(rows, words):
    with pytest.raises(ConfigureError, match=words):
        settled(rows)


def test_missing_dc_row_fails():
    with pytest.raises(ConfigureError, match="no DC result row for run r0"):
        configure.read_settled([window_row(1, SWITCHING)], [proposal()], [BENCH], "f")


# DATA FILE

TIMING = configure.Timing(2e-7, 4.1e-11, 4.3e-11, 2.5e-11, 3.4e-11)


def result_with(pairs, extremes=None):
    """A stage result whose assignments settle at the supplies of PAIRS, a {levels: [corners]}."""
    pins = ("INVN", "CAPP")
    result = configure.StageResult("pimro_starved_inv", pins, [])
    for bias_levels, corners in pairs.items():
        assignment = Assignment("pimro_starved_inv", pins, bias_levels)
        result.proposals.append(configure.Proposal(assignment, {corner: None for corner in POINTS}, "Y = !A", [], True))
        for corner in POINTS:
            works = corner in corners
            result.settled[(assignment.name, corner)] = configure.Settled(
                levels(1.8), 2e-7, None if works else "transient: slow", TIMING if works else None)
            if works:
                result.extremes[(assignment.name, corner)] = (extremes or {}).get((assignment.name, corner), [])
    return result


def test_pair_kept_at_1v80_only_is_a_candidate_there_and_not_in_the_library(tmp_path):
    result = result_with({("VBN", "VPWR"): ["tt_025C_1v80"], ("VPWR", "VPWR"): list(POINTS)})
    assert result.candidates() == {"pimro_starved_inv_bn_vdd": ["tt_025C_1v80"],
                                   "pimro_starved_inv_vdd_vdd": list(POINTS)}
    assert result.library(list(POINTS)) == ["pimro_starved_inv_vdd_vdd"]
    path = tmp_path / "configurations.toml"
    configure.write_data(path, "run-x", POINTS, {"pimro_starved_inv": result})
    (near, full) = read_data(path)["pimro_starved_inv"]
    assert near.name == "pimro_starved_inv_bn_vdd" and near.corners == ["tt_025C_1v80"]
    assert not near.in_library() and full.in_library()
    assert near.bias == {"INVN": "VBN", "CAPP": "VPWR"}
    assert near.timings["tt_025C_1v80"] == TIMING
    assert configure.compare_data(path, {"pimro_starved_inv": result}) == []


def test_pair_that_fails_one_extreme_is_no_candidate():
    name = "pimro_starved_inv_bn_vdd"
    result = result_with({("VBN", "VPWR"): list(POINTS)},
                         {(name, "tt_025C_1v20"): [("vthp+4s/high", "DC: Y 0.828 V at A 0 V, below 1.080 V")]})
    assert result.candidates() == {name: ["tt_025C_1v80", "tt_025C_1v50"]}
    rows = configure._dropped_rows(result, list(POINTS))
    assert rows == [(f"`{name}`", "1.20 V", "training range, 1 of 16 extremes: vthp+4s/high: DC: Y 0.828 V at A 0 V, "
                     "below 1.080 V", configure._levels_text(levels(1.8)), "200 ns")]



# TRAINING RUNS THAT NGSPICE CANNOT SOLVE

def spice_failure(*runs, shown=None):
    lines = [f"run {run}: line {40 + index}: Warning: True gmin stepping failed"
             for index, run in enumerate(shown if shown is not None else runs)]
    return SpiceError("x/deck.sp failed (log x/ngspice.log):\n  " + "\n  ".join(lines + ["ngspice exit status 1"]),
                      runs=runs)


def test_failure_text_of_each_named_run():
    error = spice_failure("r2", "r0", shown=["r2"])
    assert configure.run_failures(error, ["r0", "r1", "r2"]) == {
        "r0": "failed, past the lines shown", "r2": "line 40: Warning: True gmin stepping failed"}
    assert configure.run_failures(spice_failure(), ["r0", "r1"]) == {}
    assert configure.run_failures(spice_failure("r12"), ["r0", "r1"]) == {}


def proposals(count):
    pins = ("INVN", "CAPP")
    return [configure.Proposal(Assignment("pimro_starved_inv", pins, bias), {corner: None for corner in POINTS},
                               "Y = !A", [], True)
            for bias in itertools.islice(itertools.product(configure.LEVELS, repeat=2), count)]


def failing_batch(monkeypatch, failed):
    """_settle_extremes whose first call fails naming the runs FAILED, and which reads 1.8/0.0 V after it."""
    calls = []

    def fake(cell, roles, sides, points, chosen, sigmas, generator_levels, folder):
        calls.append(([proposal.assignment.name for proposal in chosen], Path(folder).name))
        if len(calls) == 1:
            raise spice_failure(*failed)
        return {(proposal.assignment.name, point.corner, extreme.name): (1.8, 0.0)
                for proposal in chosen for point in points for extreme in extremes.EXTREMES}, "batch"

    monkeypatch.setattr(configure, "_settle_extremes", fake)
    return calls


@pytest.mark.parametrize("failed", ["r0", "r2"])
def test_proposal_whose_training_run_fails_is_dropped_and_the_others_settled_again(monkeypatch, failed):
    chosen = proposals(3)
    calls = failing_batch(monkeypatch, [failed])
    found, batch = configure.settle_extremes(None, None, None, list(POINTS.values()), chosen, None, None,
                                             Path("x/extremes_0"))
    dropped = chosen[int(failed[1:])].assignment.name
    kept = [proposal.assignment.name for proposal in chosen if proposal.assignment.name != dropped]
    assert calls == [([proposal.assignment.name for proposal in chosen], "extremes_0"), (kept, "without_failed")]
    assert batch == "batch"
    assert len(found) == 3 * len(POINTS) * len(extremes.EXTREMES)
    assert configure.settled_pairs(found) == 2 * len(POINTS) * len(extremes.EXTREMES)
    reason = "ngspice run failed: line 40: Warning: True gmin stepping failed"
    assert {value for key, value in found.items() if key[0] == dropped} == {reason}
    assert {value for key, value in found.items() if key[0] != dropped} == {(1.8, 0.0)}

    result = configure.StageResult("pimro_starved_inv", ("INVN", "CAPP"), chosen)
    for proposal in chosen:
        for corner in POINTS:
            result.settled[(proposal.assignment.name, corner)] = configure.Settled(levels(1.8), 2e-7, None, TIMING)
    configure._judge_extremes(result, chosen, found, POINTS)
    assert set(result.candidates()) == set(kept)
    assert len(result.extremes[(dropped, "tt_025C_1v80")]) == len(extremes.EXTREMES)
    assert (dropped, "tt_025C_1v80") not in result.margins
    rows = [row for row in configure._dropped_rows(result, ["tt_025C_1v80"]) if row[0] == f"`{dropped}`"]
    assert [row[2] for row in rows] == [f"training range, 16 of 16 extremes: all: {reason}"]


@pytest.mark.parametrize("failed, shown", [([], ["r1"]), (["r5"], None), (["r0", "r1"], None), (["r1", "r0"], None)])
def test_training_failure_of_no_run_or_every_run_is_raised(monkeypatch, failed, shown):
    calls = []

    def fake(*args):
        calls.append(args)
        raise spice_failure(*failed, shown=shown)

    monkeypatch.setattr(configure, "_settle_extremes", fake)
    with pytest.raises(SpiceError, match="True gmin stepping failed"):
        configure.settle_extremes(None, None, None, list(POINTS.values()), proposals(2), None, None,
                                  Path("x/extremes_0"))
    assert len(calls) == 1

def test_differences_from_the_committed_pool_both_ways(tmp_path):
    path = tmp_path / "configurations.toml"
    configure.write_data(path, "run-x", POINTS, {"pimro_starved_inv": result_with({("VBN", "VPWR"): list(POINTS)})})
    now = result_with({("VBN", "VPWR"): ["tt_025C_1v80", "tt_025C_1v50"], ("VPWR", "VPWR"): ["tt_025C_1v80"]})
    assert configure.compare_data(path, {"pimro_starved_inv": now}) == [
        f"pimro_starved_inv_vdd_vdd at tt_025C_1v80 is a candidate now and not in {path}",
        f"pimro_starved_inv_bn_vdd at tt_025C_1v20 is in {path} and not a candidate now"]


def test_committed_data_file_reads():
    pool = read_data(DATA)
    assert [candidate.name for candidate in pool["pimro_inv"]] == ["pimro_inv"]
    assert pool["pimro_inv"][0].in_library()
    for stage, candidates in pool.items():
        assert candidates, f"{stage} has no candidate"


ENTRY = ('{ corner = "tt_025C_1v80", window = 2.0e-07, rise_delay = 4.1e-11, fall_delay = 4.3e-11, '
         'rise_edge = 2.5e-11, fall_edge = 3.4e-11 }')


@pytest.mark.parametrize("text, expected", [
    (None, r"cf.toml: configuration data file not found"),
    ('[stage.pimro_npass_inv]\npins = ["NGATE"\n', r"cf.toml:\d: "),
    ('[stage.pimro_npass_inv]\npins = "NGATE"\n', r"cf.toml:1: \[stage.pimro_npass_inv\] needs pins"),
    ('[stage.pimro_npass_inv]\npins = ["NGATE"]\nkept = []\n', r"cf.toml:1: .* has kept that is not pins"),
    ('[stage.pimro_npass_inv]\npins = ["NGATE"]\n\n[stage.pimro_npass_inv.candidates]\n'
     f'pimro_npass_inv_hi = [\n  {ENTRY},\n]\n',
     r"cf.toml:5: pimro_npass_inv_hi is not pimro_npass_inv followed by one of vdd, vss, bn, bp"),
    ('[stage.pimro_npass_inv]\npins = ["NGATE"]\n\n[stage.pimro_npass_inv.candidates]\n'
     f'pimro_npass_inv_vdd = [\n  {ENTRY},\n  {ENTRY},\n]\n', r"cf.toml:7: pimro_npass_inv_vdd lists tt_025C_1v80 twice"),
    ('[stage.pimro_npass_inv]\npins = ["NGATE"]\n\n[stage.pimro_npass_inv.candidates]\n'
     f'pimro_npass_inv_vdd = [\n  {ENTRY.replace("1v80", "1v10")},\n]\n', r"cf.toml:6: .*'tt_025C_1v10' is not one of"),
    ('[stage.pimro_npass_inv]\npins = ["NGATE"]\n\n[stage.pimro_npass_inv.candidates]\n'
     f'pimro_npass_inv_vdd = [\n  {ENTRY.replace("4.1e-11", "-4.1e-11")},\n]\n', r"cf.toml:6: .* not all positive"),
    ('[stage.pimro_npass_inv]\npins = ["NGATE"]\n\n[stage.pimro_npass_inv.candidates]\n'
     f'pimro_npass_inv_vdd = [\n  {ENTRY.replace(", fall_edge = 3.4e-11", "")},\n]\n',
     r"cf.toml:6: pimro_npass_inv_vdd needs corner and window"),
    ('[stage.pimro_npass_inv]\npins = ["NGATE"]\n\n[stage.pimro_npass_inv.candidates]\n'
     'pimro_npass_inv_vdd = []\n', r"cf.toml:5: pimro_npass_inv_vdd needs a list of one table per supply"),
    ('[bias.x]\nvdd = 1.8\n', r"cf.toml: no \[stage.NAME\] table"),
    ('stage = { pimro_npass_inv = { pins = "NGATE" } }\n', r"cf.toml: \[stage.pimro_npass_inv\] needs pins"),
])
def test_garbled_data_file_fails_with_its_line(tmp_path, text, expected):
    path = tmp_path / "cf.toml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(ConfigureError, match=expected):
        read_data(path)


# REPORT ROWS

def test_dropped_assignments_group_into_patterns():
    pins = ("INVN", "CAPP")
    members = [Assignment("s", pins, ("VGND", level)) for level in configure.LEVELS]
    assert configure._pattern(members) == "4 of s: INVN=vss, CAPP=any"
    assert configure._pattern(members[:2]) == "2 of s: INVN=vss, CAPP=vdd\\|vss"
    scattered = [members[0], Assignment("s", pins, ("VPWR", "VGND"))]
    assert configure._pattern(scattered) == "`s_vss_vdd`, `s_vdd_vss`"


def test_declared_roles_must_match_the_devices(tmp_path):
    cell, _ = stage_cell("pimro_inv")
    ports = tmp_path / "ports.toml"
    ports.write_text('[pimro_inv]\nsupply = ["VGND=ground", "VNB=pwell", "VPB=nwell", "VPWR=power"]\n'
                     'input = ["Y"]\noutput = ["A"]\n')
    roles = from_stage_file(cell, ports)
    with pytest.raises(ConfigureError, match=r"ports.toml:1: pimro_inv is declared with inputs \['Y'\] and outputs "
                                             r"\['A'\], but its devices give inputs \['A'\] and outputs \['Y'\]"):
        propose(cell, roles, {"tt_025C_1v80": POINTS["tt_025C_1v80"]})


# NGSPICE

def case_stage(name, bias=(), netlist=None):
    cell = read_cell(CASES / f"{netlist or name}.spice", name)
    return cell, dataclasses.replace(from_options(cell, bias=bias), inputs=("A",), outputs=("Y",))


@pytest.mark.spice
def test_windows_name_where_each_bench_crossed(tmp_path):
    """Heavy loads: one inverter first crosses in the third window (20 us), the other in none, which names
    the last window."""
    point = BiasPoint("tt_025C_1v80", 1.8, 0.9, 0.8, 0.71, 0.82)

    def settle(name):
        cell, roles = case_stage(name, netlist="slow_inv")
        proposal = configure.Proposal(Assignment(name, (), ()), {point.corner: None}, inverting=True)
        found, _ = configure.settle(cell, roles, [point], [proposal], tmp_path / name)
        return found[(name, point.corner)]

    with ThreadPoolExecutor(max_workers=2) as pool:
        slow, stuck = pool.map(settle, ("slow_inv", "stuck_inv"))
    assert slow.reason is None and slow.window == configure.WINDOWS[2]
    assert configure.WINDOWS[1] < slow.timing.fall_delay < slow.timing.rise_delay < configure.WINDOWS[2]
    assert stuck.timing is None and stuck.window == configure.WINDOWS[-1]
    assert stuck.reason.startswith("transient: Y from 1.800 V fell only to")
    assert stuck.reason.endswith("by the end of the last window (2 ms)")


@pytest.mark.spice
def test_pair_that_fails_one_extreme_is_dropped_with_it_named(tmp_path):
    """The ratioed case settles at nominal and at every extreme but one: the nfet threshold four sigmas up
    with its weakened low side. Four sigmas down with the same side passes."""
    cell, roles = case_stage("ratioed_inv", bias=("INVN", "LOAD"))
    corner = "tt_025C_1v80"
    generators = {pin: configure._generator(name) for pin, name in zip(("VBN", "VBP"), bias_module.GENERATORS)}
    sides = extremes.current_devices(cell, roles, "Y")
    assert sides == {"high": {"XL"}, "low": {"XN", "XS"}}
    with ThreadPoolExecutor(max_workers=2) as pool:
        points_future = pool.submit(bias_module.measure_all, [corner], tmp_path / "bias")
        levels_future = pool.submit(extremes.generator_levels, generators, [corner], tmp_path / "generators")
        points = points_future.result()
        sigmas_future = pool.submit(threshold_sigmas, sorted(extremes.weakened_sizes(cell, sides)), tmp_path / "mm")
        proposal = configure.Proposal(Assignment("ratioed_inv", roles.bias, ("VBN", "VGND")), {corner: None},
                                      inverting=True)
        settled_future = pool.submit(configure.settle, cell, roles, [points[corner]], [proposal], tmp_path / "settle")
        found, _ = configure.settle_extremes(cell, roles, sides, [points[corner]], [proposal],
                                             sigmas_future.result(), levels_future.result(), tmp_path / "extremes")
        settled, _ = settled_future.result()
    result = configure.StageResult("ratioed_inv", roles.bias, [proposal], settled)
    assert result.settles(proposal.assignment.name, corner)
    configure._judge_extremes(result, [proposal], found, points)
    ((name, reason),) = result.extremes[(proposal.assignment.name, corner)]
    assert name == "vthn+4s/low" and reason.startswith("DC: Y") and "at A 1.80 V, above 0.180 V" in reason
    low, high = found[(proposal.assignment.name, corner, "vthn-4s/low")]
    assert configure.judge_dc(1.8, True, low, high) is None
    assert result.candidates() == {}
    (row,) = configure._dropped_rows(result, [corner])
    assert "training range, 1 of 16 extremes: vthn+4s/low: DC: Y" in row[2]


@pytest.mark.parametrize("inverting, low, high, margin", [
    (True, 1.75, 0.15, 0.18 - 0.15),     # the low level is nearer its limit
    (True, 1.63, 0.02, 1.63 - 1.62),     # the high level is nearer
    (False, 0.02, 1.63, 1.63 - 1.62),
    (True, 1.60, 0.02, 1.60 - 1.62),     # past the limit
])
def test_rail_margin_takes_the_nearer_level(inverting, low, high, margin):
    assert configure.rail_margin(1.8, inverting, low, high) == pytest.approx(margin)
