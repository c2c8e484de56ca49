import re
from dataclasses import replace

import pytest

from pimro import characterise as ch
from pimro import flow
from pimro.corners import corner
from pimro.spice import Ending, SpiceError, check_endings, excuse_stops, parse_output, run_batch

TT = corner("tt_025C_1v80")
VDD = TT.vdd
INV = ch.CellSpec("inv_test", "hd", "inv_test.spice", ("A", "VGND", "VNB", "VPB", "VPWR", "Y"), ("A",), ("Y",))

STATUS = """PIMRO_STATUS {run}
Here are the vectors currently active:

Title: * PIMRO characterise: pimro_inv at tt_025C_1v80
Name: tran3 (Transient Analysis)
Date: Sun Dec 20 16:16:05  2026

    a                   : voltage, real, 239 long
    time                : time, real, 239 long [default scale]
    y                   : voltage, real, 239 long
{extra}Transient analysis time = {analysis}
PIMRO_STATUS_END
"""


def log(first="", second="", row="last_time=2e-09 last_level=0.25"):
    return ("PIMRO_START\nPIMRO_RUN r1\n" + STATUS.format(run="r1", extra=first, analysis="0.5")
            + f"PIMRO run=r1 delay=1e-10 {row}\n"
            + "PIMRO_RUN r2\n" + STATUS.format(run="r2", extra=second, analysis="0.75")
            + "PIMRO run=r2 delay=1e-10 last_time=2e-09 last_level=0.25\n")


def falling(**fields):
    return Ending(2, **({"stop_time": 3e-9, "level": 0.27, "rising": False, "after": 1e-10} | fields))


def problems(row, ending):
    return [what for _, what in check_endings([{"run": "r1", **row}], {"r1": ending})]


# STATUS BLOCKS

def test_status_gives_vector_count_and_own_analysis_time():
    rows, failures = parse_output(log())
    assert failures == []
    assert [(row["vectors"], row["seconds_analysis"]) for row in rows] == [(3, 0.5), (3, 0.25)]
    assert check_endings(rows, {"r1": falling(), "r2": falling()}) == []


@pytest.mark.parametrize("line", ["    y                   : voltage, real, long\n", "Error: no such vector\n",
                                  "Transient analysis time = fast\n"])
def test_garbled_status_line_fails_its_run(line):
    rows, failures = parse_output(log(second=line))
    assert [run for run, _ in failures] == ["r2", "r2"]
    assert "garbled status line" in failures[0][1]
    assert "vectors" not in rows[1]
    assert check_endings(rows, {"r2": falling()}) == [("r2", "no vector count")]


def test_missing_or_unclosed_status_fails():
    text = log().replace(STATUS.format(run="r1", extra="", analysis="0.5"), "")
    rows, failures = parse_output(text)
    assert failures == []
    assert check_endings(rows, {"r1": falling()}) == [("r1", "no vector count")]
    _, failures = parse_output(log().rsplit("PIMRO_STATUS_END\n", 1)[0])
    assert failures == [("r2", "status block not closed")]
    _, failures = parse_output(log().replace("Here are the vectors currently active:\n", "", 1))
    assert [(run, what.split(": ", 1)[1]) for run, what in failures] == [
        ("r1", "status block without the vector list")]


@pytest.mark.parametrize("row, message", [
    ("last_level=0.25", "no last time point"),
    ("last_time=2ns last_level=0.25", "no last time point"),
    ("last_time=2e-09", "before its stop"),
])
def test_missing_or_garbled_last_point_fails(row, message):
    rows, _ = parse_output(log(row=row))
    found = check_endings(rows, {"r1": falling(), "r2": falling()})
    assert [run for run, _ in found] == ["r1"] and message in found[0][1]


# WHERE A RUN ENDS

def test_vector_count_past_or_short_of_the_save_list_fails():
    assert problems({"vectors": 3, "last_time": 3e-9}, falling()) == []
    assert problems({"vectors": 4, "last_time": 3e-9}, falling()) == ["4 vectors in its plot, expected 3 (2 saved)"]
    assert problems({"vectors": 2, "last_time": 3e-9}, falling()) == ["2 vectors in its plot, expected 3 (2 saved)"]
    assert problems({"vectors": 2}, Ending(2)) == []
    assert problems({"vectors": 3}, Ending(2)) == ["3 vectors in its plot, expected 2 (2 saved)"]


def test_stop_time_just_reached_and_just_missed():
    ending = Ending(2, stop_time=3e-9)
    assert problems({"vectors": 3, "last_time": 3e-9 * (1 - 0.9e-5)}, ending) == []
    (found,) = problems({"vectors": 3, "last_time": 3e-9 * (1 - 1.1e-5), "last_level": 1.0}, ending)
    assert found.startswith("ended at 2.99997e-09 s") and found.endswith("before its stop time 3e-09 s")


@pytest.mark.parametrize("rising, level", [(False, 0.27), (True, 1.53)])
def test_own_stop_just_past_and_just_short(rising, level):
    ending = falling(rising=rising, level=level)
    past = level - 1e-4 if not rising else level + 1e-4
    short = level + 1e-4 if not rising else level - 1e-4
    assert problems({"vectors": 3, "last_time": 1e-9, "last_level": past}, ending) == []
    (found,) = problems({"vectors": 3, "last_time": 1e-9, "last_level": short}, ending)
    assert f"before its stop (output {'above' if rising else 'below'} {level:g} V after 1e-10 s)" in found


ITERATIONS = "line 9: doAnalyses: Too many iterations without convergence"


@pytest.mark.parametrize("rising, level", [(False, 0.27), (True, 1.53)])
def test_iteration_line_is_a_stop_only_when_the_run_ended_at_its_own_stop(rising, level):
    ending = falling(rising=rising, level=level)
    past = level + (1e-4 if rising else -1e-4)
    short = level - (1e-4 if rising else -1e-4)
    stopped = {"run": "r1", "vectors": 3, "last_time": 1e-9, "last_level": past}
    assert excuse_stops([("r1", ITERATIONS)], [stopped], {"r1": ending}) == ([], 1)
    # Short of its level, at its stop time, with no stop of its own, no ending, or another line: kept
    for row, endings in (({**stopped, "last_level": short}, {"r1": ending}),
                         ({**stopped, "last_time": 3e-9, "last_level": short}, {"r1": ending}),
                         (stopped, {"r1": Ending(2, stop_time=3e-9)}),
                         (stopped, None), (stopped, {})):
        assert excuse_stops([("r1", ITERATIONS)], [row], endings) == ([("r1", ITERATIONS)], 0)
    other = "line 9: doAnalyses: TRAN:  Timestep too small"
    assert excuse_stops([("r1", other)], [stopped], {"r1": ending}) == ([("r1", other)], 0)
    assert excuse_stops([(None, ITERATIONS)], [stopped], {"r1": ending}) == ([(None, ITERATIONS)], 0)


def test_stop_of_the_other_edge_fails_in_either_order():
    """A rise run cut by an old fall stop ends low, and a fall run cut by an old rise stop ends high."""
    rise, fall = falling(rising=True, level=1.53), falling()
    for ending, level in ((rise, 0.01), (fall, 1.79)):
        assert len(problems({"vectors": 3, "last_time": 1.2e-10, "last_level": level}, ending)) == 1


def test_stop_level_before_the_stop_may_hold_fails():
    ending = falling()
    assert problems({"vectors": 3, "last_time": 1.01e-10, "last_level": 0.2}, ending) == []
    assert len(problems({"vectors": 3, "last_time": 1e-10 * (1 - 1.1e-5), "last_level": 0.2}, ending)) == 1


def test_stop_at_the_first_point_past_its_time_prints_as_that_time():
    """A fast fall under a slow ramp has passed its level before the input's midpoint, so its stop holds at the
    first time point past that midpoint, which six digits print as the midpoint itself (pimro_custom_inv_vdd_bp_vdd_bn
    at 1.20 V, slew 1254 ns: stop after 1.04543e-06 s, last time point printed 1.04543E-06)."""
    ending = falling(after=1.04543e-06, stop_time=2.30018e-05, level=0.18)
    assert problems({"vectors": 3, "last_time": 1.04543e-06, "last_level": 0.0052993}, ending) == []
    assert len(problems({"vectors": 3, "last_time": 1.04543e-06, "last_level": 0.181}, ending)) == 1


def test_charge_run_has_no_stop_level():
    run = ch.Run("p", "pincap", "A", "Y", "rise", "fall", (), 0.1, 0.005, "", 1e-10, 1e-10, state=0)
    ending = ch.ending(INV, run, TT)
    assert ending.level is None and ending.saves == 3
    assert ending.stop_time == pytest.approx(float(ch.run_values(INV, run, TT)["tstop"]))


def test_disable_run_stops_a_quarter_supply_off_its_driven_rail():
    tristate = replace(INV, inputs=("A", "EN"), three_state=("Y",))
    for table_edge, level, rising in (("fall", 0.75 * VDD, False), ("rise", 0.25 * VDD, True)):
        run = ch.Run("d", "nldm", "EN", "Y", "rise", table_edge, (("A", 1 if table_edge == "fall" else 0),), 0.1,
                     0.005, "", 1e-10, 1e-10, "disable", 0)
        ending = ch.ending(tristate, run, TT)
        assert (ending.level, ending.rising) == (pytest.approx(level), rising)


# DECKS AND BATCHES

def test_every_run_clears_stops_and_saves_again():
    runs = [ch.Run(f"n{k}", "nldm", "A", "Y", edge, "fall" if edge == "rise" else "rise", (), 0.1, 0.005, "",
                   1e-10, 1e-10, state=0) for k, edge in enumerate(("rise", "fall"))] + ch.leakage_runs(INV)
    deck = ch.deck(INV, TT, "characterise", runs)
    assert "reset" not in deck and "alterparam" not in deck and ".save" not in deck
    blocks = deck.split('echo "PIMRO_RUN ')[1:]
    assert len(blocks) == 4
    for block in blocks:
        lines = block.splitlines()
        assert lines[1] == "delete all" and lines[2].startswith("save ")
        assert lines.count("destroy all") == 1
    assert "save v(A) v(Y)\n" in blocks[0] and "save i(VPWR) i(VPB) i(VGND) i(VNB) i(VA)\n" in blocks[2]


def test_deck_refuses_a_run_order_it_cannot_hold():
    transient = ch.Run("n0", "nldm", "A", "Y", "rise", "fall", (), 0.1, 0.005, "", 1e-10, 1e-10, state=0)
    leakage = ch.leakage_runs(INV)
    with pytest.raises(SpiceError, match="run n0: comes after the leakage operating points"):
        ch.check_order(INV, leakage + [transient])
    with pytest.raises(SpiceError, match="run n0: the deck holds a second run of this id"):
        ch.check_order(INV, [transient, transient])
    for bench in ("enable", "disable"):
        with pytest.raises(SpiceError, match="run n0: needs the fixtures of a three-state output, and Y is none"):
            ch.check_order(INV, [replace(transient, bench=bench)])
        ch.check_order(replace(INV, three_state=("Y",)), [replace(transient, bench=bench)])
    assert ch.order(leakage + [transient])[0] == transient


def test_a_run_must_set_every_device_an_earlier_run_altered():
    first = "@m.xdut.xn.msky130_fd_pr__nfet_01v8[delvto]"
    second = "@m.xdut.xp.msky130_fd_pr__pfet_01v8[delvto]"
    base = ch.Run("n0", "nldm", "A", "Y", "rise", "fall", (), 0.1, 0.005, "", 1e-10, 1e-10, state=0)
    runs = [replace(base, id="n1", devices=((first, 0.05),)), replace(base, id="n2", devices=((first, 0.0),
                                                                                             (second, 0.01)))]
    ch.check_order(INV, runs)
    with pytest.raises(SpiceError, match=rf"run n3: leaves {re.escape(first)} at the value of an earlier run"):
        ch.check_order(INV, runs + [replace(base, id="n3", devices=((second, 0.0),))])
    with pytest.raises(SpiceError, match="run n0: leaves"):
        ch.check_order(INV, runs + [base])
    setup = ch.run_values(INV, runs[0], TT)["setup"]
    assert f"alter {first} = 0.05\nlet ask = 0.05\nlet readback = {first}" in setup
    assert "ask=$&ask readback=$&readback" in ch.run_values(INV, runs[0], TT)["fields"]


def test_units_are_cut_only_as_far_as_the_jobs_need():
    units = [("big", list(range(1000))), ("small", list(range(200))), ("tiny", list(range(30)))]
    assert [(index, name, len(runs)) for index, name, runs in flow.parts(units, 1)] == [
        (0, "big", 1000), (1, "small", 200), (2, "tiny", 30)]
    found = flow.parts(units, 2)
    assert [(index, name, len(runs)) for index, name, runs in found] == [
        (0, "big_part1", 500), (0, "big_part2", 500), (1, "small", 200), (2, "tiny", 30)]
    assert found[0][2] + found[1][2] == units[0][1]

    # A part is never cut below PART_FLOOR runs, however many jobs there are
    found = flow.parts([("alone", list(range(250)))], 8)
    assert [len(runs) for _, _, runs in found] == [84, 84, 82]


# ONE PROCESS, RUNS IN A ROW (design review T1)

@pytest.fixture(scope="module")
def sequence(tmp_path_factory):
    """Fall, rise and no-stop runs of pimro_inv, then the same with the deletion of stops or the save list
    taken out of one run each."""
    spec, _ = flow.cell_spec("pimro_inv", "monitor")
    base = ch.Run("f", "nldm", "A", "Y", "rise", "fall", (), 0.1, 0.02, "", 60e-12, 30e-12, state=0)
    rise = replace(base, id="r", related_edge="fall", table_edge="rise")
    charge = replace(base, id="p", kind="pincap")
    runs = [base, rise, charge, replace(base, id="f_b"), replace(rise, id="r_b"), replace(charge, id="p_b"),
            replace(rise, id="s_b")]
    deck = ch.deck(spec, TT, "characterise", runs)
    blocks = deck.split('echo "PIMRO_RUN ')
    for index, block in enumerate(blocks):
        if block.startswith(("r_b", "p_b")):
            blocks[index] = block.replace("\ndelete all\n", "\n", 1)
        elif block.startswith("s_b"):
            blocks[index] = re.sub(r"\nsave .*\n", "\n", block, count=1)
    endings = {run.id: ch.ending(spec, run, TT) for run in runs}
    folder = tmp_path_factory.mktemp("sequence")
    with pytest.raises(SpiceError) as error:
        run_batch('echo "PIMRO_RUN '.join(blocks), folder, [run.id for run in runs], endings=endings)
    rows, failures = parse_output((folder / "ngspice.log").read_text())
    return {row["run"]: row for row in rows}, endings, error.value, failures


@pytest.mark.spice
def test_fall_rise_and_no_stop_runs_end_where_they_should(sequence):
    rows, endings, _, failures = sequence
    assert [run for run, _ in failures if not run.endswith("_b")] == []
    assert check_endings([rows[name] for name in ("f", "r", "p", "f_b")], endings) == []
    assert rows["f"]["last_level"] < endings["f"].level and rows["f"]["last_time"] < endings["f"].stop_time
    assert rows["r"]["last_level"] > endings["r"].level and rows["r"]["last_time"] < endings["r"].stop_time
    assert rows["p"]["last_time"] == pytest.approx(endings["p"].stop_time, rel=1e-5)
    assert [rows[name]["vectors"] for name in ("f", "r", "p")] == [3, 3, 4]


@pytest.mark.spice
def test_left_over_stops_and_a_lost_save_list_fail_their_runs(sequence):
    rows, _, error, _ = sequence
    assert set(error.runs) == {"r_b", "p_b", "s_b"}
    message = str(error)
    assert re.search(r"run r_b: ended at \S+ s with the output at \S+ V, before its stop \(output above", message)
    assert re.search(r"run p_b: ended at \S+ s with the output at \S+ V, before its stop time", message)
    assert re.search(r"run s_b: \d+ vectors in its plot, expected 3 \(2 saved\)", message)
    assert message.index("run s_b: ") < message.index("line ")

    # The rise run stopped at the first point past the fall run's stop time, with the output still low
    assert rows["r_b"]["last_level"] < 0.2 * VDD
