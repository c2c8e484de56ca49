import numpy as np
import pytest

from pimro import characterise as ch
from pimro.arcs import ArcState
from pimro.corners import corner
from pimro.logic import when_string
from pimro.spice import SpiceError

TT = corner("tt_025C_1v80")
VDD = TT.vdd
CELL = ch.CellSpec("nand3_test", "hd", "nand3_test.spice", ("A", "B", "C", "VGND", "VNB", "VPB", "VPWR", "Y"),
                   ("A", "B", "C"), ("Y",))
NEGATIVE = (("rise", "fall"), ("fall", "rise"))


def arc_state(side, related="A"):
    return ArcState(CELL.name, related, "Y", "combinational", "negative_unate", tuple(side), when_string(side),
                    NEGATIVE)


def run(identifier, related_edge="rise", table_edge="fall", side=(("B", 1), ("C", 1)), slew=0.1, load=0.005,
        kind="nldm", estimate=100e-12, edge_time=100e-12):
    return ch.Run(identifier, kind, "A", "Y", related_edge, table_edge, tuple(side), slew, load, when_string(side),
                  estimate, edge_time)


# SLOWEST STATE

def test_slowest_takes_delay_and_transition_of_one_state():
    first = (np.array([[1.0, 4.0], [2.0, 3.0]]), np.array([[30.0, 40.0], [20.0, 30.0]]))
    second = (np.array([[2.0, 3.0], [1.0, 5.0]]), np.array([[25.0, 90.0], [95.0, 55.0]]))
    for tables, picks in (([first, second], [[1, 0], [0, 1]]), ([second, first], [[0, 1], [1, 0]])):
        delay, transition, pick = ch.slowest(tables)
        assert delay.tolist() == [[2.0, 4.0], [2.0, 5.0]]
        assert transition.tolist() == [[25.0, 40.0], [20.0, 55.0]]
        assert pick.tolist() == picks


# TABLES

def test_table_fills_every_point():
    grid = ch.Grid((0.01, 0.1), (0.001, 0.01))
    runs = [run(f"n{i}{j}", slew=slew, load=load) for i, slew in enumerate(grid.slews)
            for j, load in enumerate(grid.loads)]
    rows = {item.id: {"delay": 1e-11 * (index + 1)} for index, item in enumerate(runs)}
    assert ch.table(runs, rows, grid, "delay") == pytest.approx(np.array([[0.01, 0.02], [0.03, 0.04]]))
    with pytest.raises(SpiceError, match="delay has points with no run"):
        ch.table(runs[:-1], rows, grid, "delay")


# PIN CAPACITANCE

def charge_run(identifier, related_edge, side):
    table_edge = "fall" if related_edge == "rise" else "rise"
    return run(identifier, related_edge, table_edge, side, kind="pincap")


def charge_row(capacitance_ff, related_edge, settled=None, table_edge=None):
    table_edge = table_edge or ("fall" if related_edge == "rise" else "rise")
    sign = -1.0 if related_edge == "rise" else 1.0
    if settled is None:
        settled = VDD if table_edge == "rise" else 0.0
    return {"charge": sign * capacitance_ff * 1e-15 * VDD, "settled": settled}


def test_pin_capacitance_takes_larger_state_per_edge():
    runs = [charge_run("p0r", "rise", (("B", 1), ("C", 1))), charge_run("p0f", "fall", (("B", 1), ("C", 1))),
            charge_run("p1r", "rise", (("B", 1), ("C", 0))), charge_run("p1f", "fall", (("B", 1), ("C", 0)))]
    rows = {"p0r": charge_row(4.0, "rise"), "p0f": charge_row(3.0, "fall"),
            "p1r": charge_row(3.5, "rise"), "p1f": charge_row(3.2, "fall")}
    for ordered in (runs, runs[::-1]):
        values = ch.pin_capacitance(CELL, ordered, rows, VDD)
        assert values["A"]["rise"] == pytest.approx(0.0040)
        assert values["A"]["fall"] == pytest.approx(0.0032)


def test_pin_capacitance_fails_on_swapped_edge():
    side = (("B", 1), ("C", 1))
    for related_edge in ("rise", "fall"):
        other = "fall" if related_edge == "rise" else "rise"
        row = charge_row(4.0, other, table_edge=other)
        with pytest.raises(SpiceError, match=rf"cell nand3_test arc A->Y \({related_edge} in.*state B&C.*wrong sign"):
            ch.pin_capacitance(CELL, [charge_run("p0", related_edge, side)], {"p0": row}, VDD)


def test_pin_capacitance_fails_when_output_not_settled():
    side = (("B", 1), ("C", 1))
    runs = [charge_run("p0r", "rise", side), charge_run("p0f", "fall", side)]
    margin = ch.SETTLED * VDD
    for related_edge, target, away in (("rise", 0.0, 1.0), ("fall", VDD, -1.0)):
        name = f"p0{related_edge[0]}"
        rows = {"p0r": charge_row(4.0, "rise"), "p0f": charge_row(4.0, "fall")}
        rows[name] = charge_row(4.0, related_edge, settled=target + away * (margin - 1e-4))
        assert ch.pin_capacitance(CELL, runs, rows, VDD)["A"][related_edge] == pytest.approx(0.004)
        rows[name] = charge_row(4.0, related_edge, settled=target + away * (margin + 1e-4))
        with pytest.raises(SpiceError, match="state B&C.*not settled"):
            ch.pin_capacitance(CELL, runs, rows, VDD)


def test_pin_capacitance_fails_on_missing_edge():
    item = charge_run("p0r", "rise", (("B", 1), ("C", 1)))
    with pytest.raises(SpiceError, match="cell nand3_test pin A: no fall edge measured"):
        ch.pin_capacitance(CELL, [item], {"p0r": charge_row(4.0, "rise")}, VDD)


# STATES AND FAILED RUNS

def test_check_state_names_undriven_input():
    ch.check_state(CELL, arc_state((("B", 1), ("C", 1))))
    with pytest.raises(SpiceError, match=r"cell nand3_test arc A->Y state 'B' leaves C undriven"):
        ch.check_state(CELL, arc_state((("B", 1),)))
    with pytest.raises(SpiceError, match="leaves C undriven"):
        ch.confirm_runs(CELL, [arc_state((("B", 1),))])


def test_failing_names_cell_arc_and_state():
    runs = [run("n0r_0_0"), run("n0r_0_1", load=0.01), run("n1r_0_0", side=(("B", 0), ("C", 1)))]
    error = SpiceError("deck failed", runs=("n1r_0_0", "n1r_0_0", "elsewhere"))
    message = ch.failing(CELL, runs, error)
    assert message.startswith("failed: cell nand3_test arc A->Y (rise in, fall out) state !B&C slew 0.1 ns")
    assert message.count("cell nand3_test") == 1
    assert message.endswith("deck failed")
    assert ch.failing(CELL, runs, SpiceError("no marks", runs=("elsewhere",))) == "no marks"


# RUN VALUES

def test_stop_level_is_past_last_threshold():
    for related_edge, table_edge in (("rise", "fall"), ("fall", "rise"), ("rise", "rise"), ("fall", "fall")):
        values = ch.run_values(CELL, run("n0", related_edge, table_edge), TT)
        stop, last = float(values["stop_level"]), float(values["last"])
        if table_edge == "rise":
            assert values["stop_test"] == ">" and last == pytest.approx(0.8 * VDD) and stop > last
        else:
            assert values["stop_test"] == "<" and last == pytest.approx(0.2 * VDD) and stop < last
        assert stop == pytest.approx(last + (ch.STOP_PAST * VDD if table_edge == "rise" else -ch.STOP_PAST * VDD))
        assert float(values["t_half"]) < float(values["tstop"])


def test_step_follows_faster_of_ramp_and_output_edge():
    ramp = 0.1e-9 / 0.6
    for edge_time, expected in ((ramp / 4, ramp / 4), (ramp * 4, ramp)):
        values = ch.run_values(CELL, run("n0", edge_time=edge_time), TT)
        assert float(values["tmax"]) == pytest.approx(expected / ch.STEPS, rel=5e-4)
        assert values["tstep"] == values["tmax"]


def grid_runs():
    states = [arc_state((("B", 1), ("C", 1))), arc_state((("B", 0), ("C", 1)))]
    runs = ch.confirm_runs(CELL, states)
    for confirmed in (15e-12, 60e-12, 250e-12):
        delays = {(index, edge): confirmed for index in range(2) for edge in ("rise", "fall")}
        for index, state in enumerate(states):
            runs += ch.nldm_runs(CELL, state, index, ch.HD_GRID, delays)
        runs += ch.pincap_runs(CELL, states, ch.HD_GRID, delays)
    return runs


def test_step_never_exceeds_ramp_or_edge_share():
    over = []
    for item in grid_runs():
        values = ch.run_values(CELL, item, TT)
        limit = min(item.slew * ch.NS / 0.6, item.edge_time) / ch.STEPS
        if max(float(values["tstep"]), float(values["tmax"])) > limit:
            over.append(item.id)
    assert over == []


# THREE-STATE OUTPUT CAPACITANCE, LEAKAGE, FIXTURE LEVELS

TRISTATE = ch.CellSpec("ebuf_test", "hd", "ebuf_test.spice", ("A", "EN", "VGND", "VNB", "VPB", "VPWR", "Z"),
                       ("A", "EN"), ("Z",))


def test_output_capacitance_takes_larger_vector_per_edge():
    from pimro.logic import Recognition
    recognition = Recognition("ebuf_test", ["A", "EN"], ["Z"],
                              {"Z": {(0, 0): "Z", (0, 1): "0", (1, 0): "Z", (1, 1): "1"}}, {"Z": "(A)"}, {"Z": "!EN"})
    runs = ch.outcap_runs(TRISTATE, recognition)
    assert [(r.id, r.side, r.related_edge) for r in runs] == [
        ("z00r", (("A", 0), ("EN", 0)), "rise"), ("z00f", (("A", 0), ("EN", 0)), "fall"),
        ("z10r", (("A", 1), ("EN", 0)), "rise"), ("z10f", (("A", 1), ("EN", 0)), "fall")]
    rows = {"z00r": {"charge": -5.0e-15 * VDD}, "z00f": {"charge": 4.0e-15 * VDD},
            "z10r": {"charge": -4.5e-15 * VDD}, "z10f": {"charge": 4.6e-15 * VDD}}
    for ordered in (runs, runs[::-1]):
        assert ch.output_capacitance(TRISTATE, ordered, rows, VDD)["Z"] == {
            "rise": pytest.approx(0.005), "fall": pytest.approx(0.0046)}
    rows["z10f"] = {"charge": -4.6e-15 * VDD}
    with pytest.raises(SpiceError, match="wrong sign"):
        ch.output_capacitance(TRISTATE, runs, rows, VDD)


def leakage_row(vpwr, vpb, inputs):
    row = {"i_VPWR": -vpwr, "i_VPB": -vpb, "i_VGND": vpwr + vpb, "i_VNB": 0.0}
    return row | {f"i_V{pin}": -current for pin, current in inputs.items()}


def test_leakage_sums_every_source_at_its_level():
    runs = ch.leakage_runs(TRISTATE)
    assert [(r.id, r.when) for r in runs] == [("l00", "!A&!EN"), ("l01", "!A&EN"), ("l10", "A&!EN"), ("l11", "A&EN")]
    rows = {"l00": leakage_row(1e-12, 2e-12, {"A": 1e-13, "EN": 1e-13}),
            "l01": leakage_row(1e-12, 2e-12, {"A": 0.0, "EN": 1e-13}),
            "l10": leakage_row(3e-12, 1e-12, {"A": 2e-13, "EN": 0.0}),
            "l11": leakage_row(1e-12, 1e-12, {"A": -1e-13, "EN": 1e-13})}
    values = ch.leakage_power(TRISTATE, runs, rows, VDD)
    # Inputs at 0 V deliver no power, and an input at the supply adds its current times the supply
    expected = [3e-12 * VDD, (3e-12 + 1e-13) * VDD, (4e-12 + 2e-13) * VDD, 2e-12 * VDD]
    assert [entry["when"] for entry in values] == ["!A&!EN", "!A&EN", "A&!EN", "A&EN"]
    assert [entry["value"] for entry in values] == pytest.approx([value / 1e-9 for value in expected])


def test_leakage_fails_on_missing_current_or_negative_power():
    (run,) = [r for r in ch.leakage_runs(TRISTATE) if r.id == "l00"]
    row = leakage_row(1e-12, 2e-12, {"A": 0.0, "EN": 0.0})
    del row["i_VEN"]
    with pytest.raises(SpiceError, match="leakage at !A&!EN: no current of VEN"):
        ch.leakage_power(TRISTATE, [run], {"l00": row}, VDD)
    with pytest.raises(SpiceError, match="a negative power"):
        ch.leakage_power(TRISTATE, [run], {"l00": leakage_row(-1e-12, -2e-12, {"A": 0.0, "EN": 0.0})}, VDD)
    floor = ch.LEAKAGE_GMIN * VDD ** 2
    with pytest.raises(SpiceError, match="a negative power beyond"):
        ch.leakage_power(TRISTATE, [run], {"l00": leakage_row(-1.01 * floor / VDD, 0.0, {"A": 0.0, "EN": 0.0})},
                         VDD)


def test_leakage_within_the_gmin_floor_is_zero():
    (run,) = [r for r in ch.leakage_runs(TRISTATE) if r.id == "l00"]
    floor = ch.LEAKAGE_GMIN * VDD ** 2
    (entry,) = ch.leakage_power(TRISTATE, [run], {"l00": leakage_row(-0.99 * floor / VDD, 0.0,
                                                                     {"A": 0.0, "EN": 0.0})}, VDD)
    assert entry["value"] == 0.0 and entry["summed"] == pytest.approx(-0.99 * floor / 1e-9)
    (entry,) = ch.leakage_power(TRISTATE, [run], {"l00": leakage_row(0.0, 0.0, {"A": 0.0, "EN": 0.0})}, VDD)
    assert entry == {"when": "!A&!EN", "value": 0.0}


def test_fixture_offsets_take_the_largest_in_either_order():
    runs = [ch.Run(f"d{k}", "nldm", "EN", "Z", "fall", "fall", (("A", 1),), 0.1, 0.005, "A", bench="disable")
            for k in range(2)]
    rows = {"d0": {"start": 0.97 * VDD}, "d1": {"start": 0.98 * VDD}}
    for ordered in (runs, runs[::-1]):
        assert ch.fixture_offsets(ordered, rows, VDD) == {"disable": pytest.approx(0.03)}


def test_slowest_of_disable_tables_has_no_transition():
    first, second = np.array([[1.0, 4.0]]), np.array([[2.0, 3.0]])
    for tables in ([(first, None), (second, None)], [(second, None), (first, None)]):
        delay, transition, _ = ch.slowest(tables)
        assert delay.tolist() == [[2.0, 4.0]] and transition is None
    with pytest.raises(SpiceError, match="some states have a transition table"):
        ch.slowest([(first, None), (second, np.array([[0.1, 0.2]]))])
