import math
from pathlib import Path

import pytest

from pimro import characterise as ch
from pimro import flow
from pimro.arcs import ArcState
from pimro.configure import Candidate, Timing
from pimro.corners import corner
from pimro.spice import SpiceError, run_batch

LOW = corner("tt_025C_1v20")
MONITOR = ch.CellSpec("pimro_test_inv_bn", "monitor", "test.spice", ("A", "VGND", "VNB", "VPB", "VPWR", "Y"),
                      ("A",), ("Y",))
KIT = ch.CellSpec("sky130_fd_sc_hd__inv_1", "hd", "inv.spice", MONITOR.ports, ("A",), ("Y",))
STATE = ArcState(MONITOR.name, "A", "Y", "combinational", "negative_unate", (), "", (("rise", "fall"), ("fall", "rise")))

# A near-threshold pull-down: fast rise, slow fall
TIMING = Timing(window=2e-6, rise_delay=80e-12, fall_delay=440e-9, rise_edge=40e-12, fall_edge=560e-9)


def pool(timings=None, name=MONITOR.name):
    return {"pimro_test_inv": [Candidate(name, "pimro_test_inv", {"INVN": "VBN"},
                                         timings or {"tt_025C_1v20": TIMING})]}


# SETTLE TIMINGS

def test_settle_timing_is_that_of_the_named_configuration_and_supply():
    other = Timing(2e-7, 1e-10, 2e-10, 3e-10, 4e-10)
    candidates = pool({"tt_025C_1v80": other, "tt_025C_1v20": TIMING})
    assert ch.settle_timing(MONITOR.name, "tt_025C_1v20", candidates) == TIMING
    assert ch.settle_timing(MONITOR.name, "tt_025C_1v80", candidates) == other


def test_configuration_with_no_candidate_fails_by_name():
    with pytest.raises(SpiceError, match="configuration pimro_test_inv_bp: no candidate of that name"):
        ch.settle_timing("pimro_test_inv_bp", "tt_025C_1v20", pool())


def test_supply_the_configuration_did_not_settle_at_fails():
    with pytest.raises(SpiceError, match=r"no settle timing at tt_025C_1v50 \(it settled at tt_025C_1v20\)"):
        ch.settle_timing(MONITOR.name, "tt_025C_1v50", pool())


@pytest.mark.parametrize("field, value", [("fall_edge", 0.0), ("rise_delay", -8e-11), ("fall_delay", math.nan),
                                          ("rise_edge", math.inf), ("fall_edge", "5.6e-7"), ("rise_delay", None)])
def test_garbled_settle_timing_fails(field, value):
    garbled = Timing(**{**TIMING.__dict__, field: value})
    with pytest.raises(SpiceError, match="are not all positive numbers"):
        ch.settle_timing(MONITOR.name, "tt_025C_1v20", pool({"tt_025C_1v20": garbled}))


def test_flow_fails_on_a_configuration_missing_from_the_data(monkeypatch):
    monkeypatch.setattr(flow, "read_configurations", lambda: pool(name="pimro_test_inv_vdd"))
    with pytest.raises(SpiceError, match=f"configuration {MONITOR.name}: no candidate"):
        flow.settle_timings([MONITOR], {"monitor": ["tt_025C_1v20"]})


def test_expected_timing_follows_the_output_edge():
    expected = ch.settle_expected([STATE], TIMING, 0.02)
    assert expected[(0, "rise")] == ch.Expected(TIMING.fall_delay, TIMING.fall_edge, 0.02)
    assert expected[(0, "fall")] == ch.Expected(TIMING.rise_delay, TIMING.rise_edge, 0.02)


def test_expected_timing_scales_from_one_input():
    expected = ch.Expected(440e-9, 560e-9, 0.02)
    assert ch.expected_at(expected, 1.0, 0.0) == {"estimate": pytest.approx(440e-9 + 0.5e-9 / 0.6),
                                                  "edge_time": pytest.approx(560e-9)}
    assert ch.expected_at(expected, 1.0, 0.16)["edge_time"] == pytest.approx(8 * 560e-9)
    assert ch.expected_at(expected, 1.0, 0.16)["estimate"] == pytest.approx(8 * 440e-9 + 0.5e-9 / 0.6)
    with pytest.raises(SpiceError, match="load is not measured"):
        ch.expected_at(ch.Expected(440e-9, 560e-9), 1.0, 0.02)


# GRID

def test_grid_from_settle_timings_and_capacitance():
    # Slews from a tenth of the faster edge at one load (40 ps) to twice the slower at eight (3.2 ns): a span of
    # 1600, which at most 1.5 per step covers in 19 steps (1.5^18 = 1478) of 1600^(1/19) = 1.4745. Loads from
    # 20 fF to 160 fF take 6 steps (1.5^5 = 7.6) of the square root of 2.
    assert (ch.SLEW_RATIO, ch.LOAD_RATIO) == (1.5, 1.5)
    grid = ch.stage_grid((40e-12, 560e-12), (150e-12, 3.2e-9), 0.02)
    assert len(grid.slews) == 20
    assert grid.slews[0] == pytest.approx(0.004) and grid.slews[-1] == pytest.approx(6.4)
    for low, high in zip(grid.slews, grid.slews[1:]):
        assert high / low == pytest.approx(1.4745, rel=1e-4)
    assert grid.loads == pytest.approx((0.02, 0.0282843, 0.04, 0.0565685, 0.08, 0.113137, 0.16), rel=1e-5)


@pytest.mark.parametrize("one_load, eight_loads", [((40e-12, 560e-12), (150e-12, 3.2e-9)),
                                                   ((560e-12, 40e-12), (3.2e-9, 150e-12))])
def test_grid_ends_take_the_faster_and_the_slower_edge_in_either_order(one_load, eight_loads):
    grid = ch.stage_grid(one_load, eight_loads, 0.02)
    assert (grid.slews[0], grid.slews[-1]) == (0.004, 6.4)


@pytest.mark.parametrize("eight_loads, top", [((150e-12, 0.7499e-9), 1.5), ((150e-12, 0.7501e-9), 1.5002)])
def test_slews_reach_the_top_of_the_hd_index_at_least(eight_loads, top):
    # A fast configuration (20 ps at one load) whose slower edge at eight loads is just either side of 0.75 ns
    assert ch.LEAST_TOP_SLEW == ch.HD_GRID.slews[-1] == 1.5
    grid = ch.stage_grid((20e-12, 30e-12), eight_loads, 0.02)
    assert (grid.slews[0], grid.slews[-1]) == (0.002, top)
    for low, high in zip(grid.slews, grid.slews[1:]):
        assert high / low <= ch.SLEW_RATIO


@pytest.mark.parametrize("least, first", [(0.01, 0.01), (0.02, 0.02), (0.03, 0.02)])
def test_loads_start_at_the_lesser_edge_capacitance_of_a_channel_input(least, first):
    # 10 fF on one edge and 20 fF on the other: from 10 to 160 fF in 7 steps (1.5^6 = 11.4) of 16^(1/7)
    grid = ch.stage_grid((40e-12, 560e-12), (150e-12, 3.2e-9), 0.02, least)
    assert grid.loads[0] == pytest.approx(first) and grid.loads[-1] == pytest.approx(0.16)
    if least == 0.01:
        assert len(grid.loads) == 8
        for low, high in zip(grid.loads, grid.loads[1:]):
            assert high / low == pytest.approx(16 ** (1 / 7), rel=1e-4)


def test_grid_covers_one_to_eight_inputs_of_an_unrounded_capacitance():
    capacitance = 0.0181234567
    grid = ch.stage_grid((40e-12, 560e-12), (150e-12, 3.2e-9), capacitance)
    assert grid.loads[0] <= capacitance < grid.loads[0] * (1 + 1e-5)
    assert 8 * capacitance <= grid.loads[-1] < 8 * capacitance * (1 + 1e-5)
    ch.check_fanout(MONITOR.name, grid, {"A": {"rise": capacitance, "fall": 0.017}})


def test_a_span_just_past_a_power_of_the_ratio_takes_one_more_point():
    assert len(ch.spread(1.0, 8.0, 2.0)) == 4
    assert len(ch.spread(1.0, 8.0001, 2.0)) == 5


def test_eight_load_runs_are_driven_by_the_edge_of_a_like_stage():
    expected = ch.settle_expected([STATE], TIMING, 0.02)
    runs = {run.related_edge: run for run in ch.eight_load_runs(MONITOR, [STATE], expected, 0.02)}
    # A rising input comes from a rising output of a like stage, so it has the rise transition.
    assert runs["rise"].slew == pytest.approx(TIMING.rise_edge / ch.NS)
    assert runs["fall"].slew == pytest.approx(TIMING.fall_edge / ch.NS)
    assert [run.load for run in runs.values()] == pytest.approx([0.16, 0.16])
    assert runs["rise"].table_edge == "fall" and runs["rise"].edge_time == pytest.approx(8 * TIMING.fall_edge)


# TIME STEP

def monitor_run(slew, load, related_edge="rise", kind="nldm"):
    table_edge = "fall" if related_edge == "rise" else "rise"
    expected = ch.settle_expected([STATE], TIMING, 0.02)
    return ch.state_run("n0", kind, STATE, 0, (related_edge, table_edge), slew, load, expected[(0, related_edge)])


def test_step_at_a_slow_point_follows_the_output_edge():
    # Smallest slew at eight loads on the slow fall: a 6.7 ps ramp into an edge of 8 x 560 ns
    run = monitor_run(0.004, 0.16)
    values = ch.run_values(MONITOR, run, LOW)
    assert float(values["tmax"]) == pytest.approx(8 * 560e-9 / ch.STEPS, rel=1e-5)
    ramp = 0.004e-9 / 0.6
    assert float(values["tstop"]) == pytest.approx(ch.TDEL + ramp + ch.BOUND * (8 * 440e-9 + ramp / 2), rel=1e-5)
    # The hd rule would take the ramp's twentieth through the whole edge
    assert float(ch.run_values(KIT, run, LOW)["tmax"]) == pytest.approx(ramp / ch.STEPS, rel=1e-5)


def test_step_at_a_fast_point_follows_the_input_ramp():
    # Largest slew into the fast rise at one load: a 10.7 ns ramp into an edge of 40 ps
    run = monitor_run(6.4, 0.02, related_edge="fall")
    ramp = 6.4e-9 / 0.6
    assert float(ch.run_values(MONITOR, run, LOW)["tmax"]) == pytest.approx(ramp / ch.STEPS, rel=1e-5)
    assert float(ch.run_values(KIT, run, LOW)["tmax"]) == pytest.approx(40e-12 / ch.STEPS, rel=1e-5)


@pytest.mark.parametrize("share, follows", [(0.999, "edge"), (1.001, "ramp")])
def test_step_just_either_side_of_an_edge_as_long_as_the_ramp(share, follows):
    edge = 4.0e-9
    ramp = share * edge
    step = ch.largest_step(MONITOR, ramp, edge)
    assert step == pytest.approx((edge if follows == "edge" else ramp) / ch.STEPS)


def test_monitor_confirm_is_bounded_by_its_own_settle_delay():
    expected = ch.settle_expected([STATE], TIMING, 0.02)
    runs = {run.related_edge: run for run in ch.confirm_runs(MONITOR, [STATE], expected)}
    ramp = ch.CONFIRM_SLEW * ch.NS / 0.6
    half = ch.TDEL + ramp / 2
    for related_edge, delay in (("rise", TIMING.fall_delay), ("fall", TIMING.rise_delay)):
        values = ch.run_values(MONITOR, runs[related_edge], LOW)
        assert float(values["tstop"]) == pytest.approx(half + ch.BOUND * (delay + ramp / 2), rel=1e-5)


# ONE GRID POINT AGAINST A FINER STEP

CASES = Path(__file__).parent / "cases"
NEAR = "pimro_custom_inv_bn_bp_vss_vdd"


@pytest.mark.spice
def test_near_threshold_point_agrees_with_a_ten_times_finer_step(tmp_path, monkeypatch):
    """Grid of a near-threshold configuration at 1.20 V as the flow makes it, and its smallest slew at its
    largest load on the slow falling output, where the step follows the edge, run again with a step ten times
    finer than the shorter of ramp and edge over 20, which resolves the ramp without the breakpoints."""
    monkeypatch.setattr(flow, "BUILD", tmp_path / "build")
    spec = ch.CellSpec(NEAR, "monitor", str(CASES / f"{NEAR}.spice"), MONITOR.ports, ("A",), ("Y",))
    state = ArcState(NEAR, "A", "Y", "combinational", "negative_unate", (), "", STATE.edges)
    grids, timed, _ = flow.monitor_grids([(spec, [state])], {"monitor": [LOW.name]}, tmp_path / "span", 2,
                                         flow.Tally())
    grid = grids[(NEAR, LOW.name)]
    run = next(run for run in ch.nldm_runs(spec, state, 0, grid, timed[(NEAR, LOW.name)])
               if run.related_edge == "rise" and run.slew == grid.slews[0] and run.load == grid.loads[-1])
    ramp = run.slew * ch.NS / 0.6
    assert run.edge_time > 50 * ramp

    result = run_batch(ch.deck(spec, LOW, "nldm", [run]), tmp_path / "rule", [run.id])
    monkeypatch.setattr(ch, "largest_step", lambda cell, ramp, edge: min(ramp, edge) / ch.STEPS / 10)
    finer = run_batch(ch.deck(spec, LOW, "nldm", [run]), tmp_path / "finer", [run.id])
    for quantity in ("delay", "transition"):
        assert result.rows[0][quantity] == pytest.approx(finer.rows[0][quantity], rel=0.01)
