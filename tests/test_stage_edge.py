import re
import subprocess
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest
from liberty.parser import parse_liberty

from pimro import characterise as ch
from pimro import flow
from pimro import table as lib
from pimro.arcs import ArcState
from pimro.configure import Timing
from pimro.corners import corner
from pimro.spice import SpiceError, header, run_batch

from test_liberty import design, written  # noqa: F401

ROOT = Path(__file__).resolve().parent.parent
LOW = corner("tt_025C_1v20")
PLAIN = ch.CellSpec("pimro_test_inv", "monitor", "test.spice", ("A", "VGND", "VNB", "VPB", "VPWR", "Y"), ("A",),
                    ("Y",), waveform=ch.STAGE_WAVEFORM)
STATE = ArcState(PLAIN.name, "A", "Y", "combinational", "negative_unate", (), "", (("rise", "fall"), ("fall", "rise")))
# Unequal edges: the rising output slower than the falling one
TIMING = Timing(window=2e-7, rise_delay=80e-12, fall_delay=60e-12, rise_edge=48e-12, fall_edge=25e-12)


def pwl_points(line):
    numbers = [float(word) for word in re.search(r"= \[(.*)\]", line).group(1).split()]
    return list(zip(numbers[0::2], numbers[1::2]))


def related_line(cell, run):
    return next(line for line in ch.source_lines(cell, run, LOW.vdd) if line.startswith("alter @VA[pwl]"))


def crossing(points, level, rising):
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if (v0 <= level <= v1) if rising else (v1 <= level <= v0):
            if v1 != v0:
                return t0 + (level - v0) * (t1 - t0) / (v1 - v0)
    raise AssertionError(f"no crossing of {level}")


# WAVEFORM

@pytest.mark.parametrize("related_edge", ["rise", "fall"])
def test_shaped_edge_has_the_transition_and_half_time_of_its_run(related_edge):
    table_edge = "fall" if related_edge == "rise" else "rise"
    run = ch.state_run("n0x", "nldm", STATE, 0, (related_edge, table_edge), 0.0473, 0.02)
    points = pwl_points(related_line(PLAIN, run))
    rising = related_edge == "rise"
    low, high = (0.2 * LOW.vdd, 0.8 * LOW.vdd)
    first, last = crossing(points, low if rising else high, rising), crossing(points, high if rising else low, rising)
    assert last - first == pytest.approx(0.0473e-9, rel=1e-9)
    values = ch.run_values(PLAIN, run, LOW)
    assert crossing(points, LOW.vdd / 2, rising) == pytest.approx(float(values["t_half"]), rel=1e-5)
    assert points[0] == (0.0, 0.0 if rising else LOW.vdd)
    assert points[-1][1] == (LOW.vdd if rising else 0.0)
    # Every point of the shape, scaled from the first
    assert len(points) == len(ch.STAGE_WAVEFORM) + 1
    # The stop time covers the whole edge, which is longer than the straight ramp of the same transition
    assert float(values["tstop"]) > points[-1][0] > ch.TDEL + 0.0473e-9 / 0.6


def test_a_cell_without_a_waveform_keeps_its_straight_ramp():
    cell = replace(PLAIN, waveform=None)
    run = ch.state_run("n0r", "nldm", STATE, 0, ("rise", "fall"), 0.06, 0.02)
    points = [value for point in pwl_points(related_line(cell, run)) for value in point]
    assert points == pytest.approx([0.0, 0.0, ch.TDEL, 0.0, ch.TDEL + 0.1e-9, LOW.vdd], rel=1e-12)
    assert float(ch.run_values(cell, run, LOW)["t_half"]) == pytest.approx(ch.TDEL + 0.05e-9)


@pytest.mark.parametrize("shape, message", [
    (((0.0, 0.1), (1.0, 1.0)), "must start at"),
    (((0.0, 0.0), (1.0, 0.9)), "end at share 1"),
    (((0.0, 0.0), (1.0, 0.5), (1.0, 1.0)), "time must rise"),
    (((0.0, 0.0), (1.0, 0.6), (2.0, 0.5), (3.0, 1.0)), "share must not fall"),
    (((0.0, 0.0),), "must start at"),
])
def test_garbled_waveform_fails(shape, message):
    run = ch.state_run("n0g", "nldm", STATE, 0, ("rise", "fall"), 0.06, 0.02)
    with pytest.raises(SpiceError, match=message):
        ch.source_lines(replace(PLAIN, waveform=shape), run, LOW.vdd)


def test_stage_waveform_is_well_formed_and_spans_one_transition_from_20_to_80_percent():
    assert ch.check_waveform(ch.STAGE_WAVEFORM) == ch.STAGE_WAVEFORM
    assert ch.share_time(ch.STAGE_WAVEFORM, 0.8) - ch.share_time(ch.STAGE_WAVEFORM, 0.2) == pytest.approx(1.0)


# CHARGE TO THE DELAY THRESHOLD

@pytest.mark.parametrize("rise_edge, fall_edge", [(48e-12, 25e-12), (25e-12, 48e-12)])
def test_threshold_runs_take_the_driver_edge_of_the_same_sense(rise_edge, fall_edge):
    timing = replace(TIMING, rise_edge=rise_edge, fall_edge=fall_edge)
    expected = ch.settle_expected([STATE], timing, 0.018)
    runs = {run.related_edge: run for run in ch.threshold_runs(PLAIN, [STATE], expected, 0.018)}
    # A rising input comes from a like stage's rising output
    assert runs["rise"].slew == pytest.approx(rise_edge * 1e9)
    assert runs["fall"].slew == pytest.approx(fall_edge * 1e9)
    assert {run.kind for run in runs.values()} == {"threshold"} and {run.load for run in runs.values()} == {0.018}
    assert ch.template(runs["rise"]) == "threshold.run"
    deck = ch.deck(PLAIN, LOW, "threshold", list(runs.values()))
    half = ch.run_values(PLAIN, runs["rise"], LOW)["t_half"]
    assert f"meas tran charge_half integ i(VA) from={ch.TDEL:.6g} to={half}" in deck


def rows_of(runs, charges, settled=None):
    rows = {}
    for run in runs:
        level = LOW.vdd if run.table_edge == "rise" else 0.0
        rows[run.id] = {"charge_half": charges[run.related_edge], "settled": level if settled is None else settled}
    return rows


def two_states():
    states = [replace(STATE, when="!B", side=(("B", 0),)), replace(STATE, when="B", side=(("B", 1),))]
    cell = replace(PLAIN, inputs=("A", "B"))
    expected = {(index, edge): ch.Expected(60e-12, 30e-12, 0.018) for index in (0, 1) for edge in ("rise", "fall")}
    return cell, ch.threshold_runs(cell, states, expected, 0.018)


@pytest.mark.parametrize("first, second", [(9e-15, 8e-15), (8e-15, 9e-15)])
def test_threshold_capacitance_is_half_swing_charge_and_the_larger_state(first, second):
    cell, runs = two_states()
    rows = {}
    for run, charge in zip(runs, [first, first, second, second]):
        sign = -1.0 if run.related_edge == "rise" else 1.0
        rows[run.id] = {"charge_half": sign * charge, "settled": LOW.vdd if run.table_edge == "rise" else 0.0}
    values = ch.threshold_capacitance(cell, runs, rows, LOW.vdd)
    # 9 fC over 0.6 V
    assert values["A"]["rise"] == pytest.approx(0.015) and values["A"]["fall"] == pytest.approx(0.015)


@pytest.mark.parametrize("row, message", [
    ({"settled": 0.0}, "no charge to the delay threshold"),
    ({"charge_half": 9e-15, "settled": 0.0}, "wrong sign"),
    ({"charge_half": -9e-15, "settled": 0.5}, "not settled"),
])
def test_threshold_capacitance_fails_on_a_missing_or_garbled_row(row, message):
    run = ch.threshold_runs(PLAIN, [STATE], ch.settle_expected([STATE], TIMING, 0.018), 0.018)[0]
    assert run.related_edge == "rise"
    with pytest.raises(SpiceError, match=message):
        ch.threshold_capacitance(PLAIN, [run], {run.id: row}, LOW.vdd)


# WHICH CELLS TAKE THE EDGE

@pytest.mark.parametrize("name, plain", [
    ("pimro_inv", True), ("pimro_cmos_load_inv_vdd_vdd", True), ("pimro_starved_inv_vdd_vss", True),
    ("pimro_npass_inv_vdd", False), ("pimro_ppass_inv_vss", False),
    ("pimro_custom_inv_vdd_vss_vss_bn", False), ("pimro_starved_inv_bp_vdd", False),
    ("pimro_custom_inv_vdd_vss_vss_vss", False), ("pimro_cmos_load_inv_vss_vdd", True),
])
def test_plain_stages_take_the_stage_edge_and_the_others_a_straight_ramp(name, plain):
    spec, _ = flow.cell_spec(name, "monitor", "full")
    assert spec.waveform == (ch.STAGE_WAVEFORM if plain else None)


# LIBERTY

def test_liberty_declares_the_driver_waveform_at_every_slew_index(tmp_path, design):  # noqa: F811
    shape = [[0.0, 0.0], [0.2, 0.2], [0.6, 0.5], [1.2, 0.8], [2.0, 1.0]]
    content = written(tmp_path, design, tables=dict(design[3], waveform=shape))
    library = parse_liberty(content)
    group = library.get_group("normalized_driver_waveform")
    template = library.get_group("lu_table_template", [text for text in group.args][0])
    assert [str(template[name]).strip('"') for name in ("variable_1", "variable_2")] == [
        "input_net_transition", "normalized_voltage"]
    assert "driver_model" not in content
    path = tmp_path / "written.lib"
    path.write_text(content)
    table = lib.read_table(lib.read_liberty(path).children("normalized_driver_waveform")[0], lib.read_liberty(path))
    slews, shares = table.indices
    assert list(shares) == [0.0, 0.2, 0.5, 0.8, 1.0]
    # One transition from 20% to 80% is 1.0 units of this shape
    for slew, row in zip(slews, table.values):
        assert list(row) == pytest.approx([time * slew for time, _ in shape], rel=1e-6, abs=1e-12)


def test_liberty_without_a_waveform_declares_a_ramp(tmp_path, design):  # noqa: F811
    content = written(tmp_path, design)
    assert "normalized_driver_waveform" not in content and 'driver_model : "ramp";' in content


def test_opensta_reads_the_driver_waveform_without_a_message(tmp_path, design):  # noqa: F811
    content = written(tmp_path, design, tables=dict(design[3], waveform=[list(p) for p in ch.STAGE_WAVEFORM]))
    path = tmp_path / "waveform.lib"
    path.write_text(content)
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {path}\nputs read\n")
    found = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], capture_output=True, text=True)
    assert found.returncode == 0
    assert found.stdout.strip().splitlines()[-1] == "read"
    assert "warning" not in (found.stdout + found.stderr).lower()


# AGAINST SECOND SIMULATIONS

def edge_shape(times, volts, vdd, rising, near):
    """Normalised edge of VOLTS through the crossing of half the supply nearest NEAR: the time of each share of
    STAGE_WAVEFORM from the 20% crossing, in 20% to 80% transitions."""
    share = volts / vdd if rising else 1 - volts / vdd

    def at(level):
        found = np.nonzero((share[:-1] < level) & (share[1:] >= level))[0]
        index = found[np.argmin(np.abs(times[found] - near))]
        return times[index] + (level - share[index]) * (times[index + 1] - times[index]) / (
            share[index + 1] - share[index])

    first, last = at(0.2), at(0.8)
    return {level: (at(level) - first) / (last - first) for _, level in ch.STAGE_WAVEFORM[1:-1]}


@pytest.mark.spice
def test_stage_waveform_against_the_inverter_ring_at_1v20(tmp_path):
    """The mean of a rising and a falling edge of the 11-stage pimro_inv ring, run again at a step half the
    runner's, lies within 0.03 transitions of the constant at every inner share up to 95%."""
    from pimro import rings
    plan = rings.plan_ring(rings.Ring("pimro_inv", 11, "tt_025C_1v20"), 0)
    plan = replace(plan, tmax=plan.tmax / 2)
    run_batch(rings.ring_deck([plan]), tmp_path, [plan.run])
    times, volts = rings.read_waveform(tmp_path / f"{plan.run}.txt")
    half = rings.rising_crossings(times, volts, LOW.vdd / 2)[-2]
    after = [time for time in rings.rising_crossings(times, -volts, -LOW.vdd / 2) if time > half][0]
    rising = edge_shape(times, volts, LOW.vdd, True, half)
    falling = edge_shape(times, volts, LOW.vdd, False, after)
    first = ch.share_time(ch.STAGE_WAVEFORM, 0.2)
    for _, level in ch.STAGE_WAVEFORM[1:-1]:
        expected = ch.share_time(ch.STAGE_WAVEFORM, level) - first
        # The tail past 95% differs most between the two supplies that the constant averages
        assert (rising[level] + falling[level]) / 2 == pytest.approx(expected, abs=0.03 if level <= 0.95 else 0.1), \
            level


@pytest.mark.spice
def test_threshold_capacitance_against_a_chain_of_inverters(tmp_path):
    """Charge that a pimro_inv input draws from a pimro_inv driver until the driver's output reaches half the
    supply, over half the supply, in a chain of three at 1.20 V, against the committed Liberty within 5%."""
    path = ROOT / "liberty" / "monitor" / "pimro_inv__tt_025C_1v20.lib"
    library = lib.read_liberty(path)
    written_pf = {edge: lib.pin_capacitance(library, "pimro_inv", "A", edge) for edge in ("rise", "fall")}
    timing = flow.settle_timings([ch.CellSpec("pimro_inv", "monitor", "", (), (), ())],
                                 {"monitor": [LOW.name]})[("pimro_inv", LOW.name)]
    netlist = ROOT / "stages" / "pimro_inv.spice"
    lines = [f"* chain of pimro_inv at {LOW.name}", header(LOW, [netlist]), f"VPWR VPWR 0 {LOW.vdd}",
             f"VPB VPB 0 {LOW.vdd}", "VGND VGND 0 0", "VNB VNB 0 0"]
    # The driver's input rises in one chain and falls in the other, each with the stage's own edge
    for name, rising, edge in (("u", True, timing.rise_edge), ("d", False, timing.fall_edge)):
        low, high = (0.0, LOW.vdd) if rising else (LOW.vdd, 0.0)
        source = ch.shaped_pwl(100e-12, edge, ch.STAGE_WAVEFORM, low, high).strip("[] ")
        lines += [f"V{name} {name}a 0 pwl({source})", f"X{name}1 {name}a VGND VNB VPB VPWR {name}y pimro_inv",
                  f"VM{name} {name}y {name}r 0", f"X{name}2 {name}r VGND VNB VPB VPWR {name}z pimro_inv",
                  f"X{name}3 {name}z VGND VNB VPB VPWR {name}w pimro_inv", f"C{name} {name}w 0 {written_pf['rise']}p"]
    lines += [".control", 'echo "PIMRO_START"', "tran 0.2p 1n 0 0.2p",
              "wrdata chain.txt v(uy) i(VMu) v(dy) i(VMd)", 'echo "PIMRO run=chain"', "quit", ".endc", ".end"]
    run_batch("\n".join(lines) + "\n", tmp_path, ["chain"])
    data = np.loadtxt(tmp_path / "chain.txt")
    times = data[:, 0]
    for column, edge, rising_output in ((1, "fall", False), (5, "rise", True)):
        volts, current = data[:, column], data[:, column + 2]
        share = volts / LOW.vdd if rising_output else 1 - volts / LOW.vdd
        index = int(np.nonzero((share[:-1] < 0.5) & (share[1:] >= 0.5))[0][0])
        charge = np.concatenate([[0.0], np.cumsum(0.5 * (current[1:] + current[:-1]) * np.diff(times))])
        crossed = times[index] + (0.5 - share[index]) * (times[index + 1] - times[index]) / (
            share[index + 1] - share[index])
        measured_pf = abs(np.interp(crossed, times, charge)) / (LOW.vdd / 2) / 1e-12
        # The output of the first stage falls while the second stage's input falls
        assert written_pf[edge] == pytest.approx(measured_pf, rel=0.05), edge
