import itertools
import os
from pathlib import Path

import pytest

from pimro import logic
from pimro.logic import MOBILITY_RATIO, RATIO_LIMIT, LogicError, liberty_sop, recognise
from pimro.netlist import Mosfet, Subcircuit, read_cell
from pimro.roles import RoleError, from_options
from pimro.spice import SpiceError
from pimro.sweep import Readings, Sweep, read_rows

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
EXTRACTED = ROOT / "build/extracted/sky130_fd_sc_hd__xnor2_1.spice"
PORTS = ["A", "Y", "VGND", "VNB", "VPB", "VPWR"]
HD_CELLS = ["a2bb2oi_1", "mux2i_2", "xnor2_1", "maj3_1", "fa_1", "ebufn_2"]


def device(name, drain, gate, source, polarity, w=1.0, l=0.15):
    model = "sky130_fd_pr__nfet_01v8" if polarity == "n" else "sky130_fd_pr__pfet_01v8"
    return Mosfet(name, drain, gate, source, "VNB" if polarity == "n" else "VPB", model, polarity, w, l, "", 0)


def cell_of(*devices):
    return Subcircuit("made", list(PORTS), list(devices), [], "", 0)


def refuse(cell, nets, inputs, outputs, vectors):
    raise AssertionError(f"{cell.name} asked for a sweep at {vectors}")


class Fixed:
    """Stands in for ngspice: every output reads VOLTS at every vector, and each request is kept."""

    def __init__(self, *volts):
        self.volts = volts
        self.asked = []

    def __call__(self, cell, nets, inputs, outputs, vectors):
        self.asked.append((list(nets), list(vectors)))
        return Readings(1.8, {vector: {pin: self.volts for pin in outputs} for vector in vectors})


# PASS STAGES

def pass_stage(name, gate, level):
    cell = read_cell(CASES / f"{name}.spice", name)
    return recognise(cell, {gate: level}, from_options(cell, bias=(gate,), signals=("A",)), refuse)


def test_npass_input_is_a_driven_source():
    recognition = pass_stage("npass_inv", "NGATE", "VPWR")
    assert recognition.inputs == ["A"]
    assert recognition.outputs == ["Y"]
    assert recognition.truth["Y"] == {(0,): "1", (1,): "0"}
    assert recognition.function["Y"] == "!A"
    assert recognition.three_state["Y"] is None


def test_ppass_input_is_a_driven_source():
    recognition = pass_stage("ppass_inv", "PGATE", "VGND")
    assert (recognition.inputs, recognition.outputs) == (["A"], ["Y"])
    assert recognition.truth["Y"] == {(0,): "1", (1,): "0"}


def test_pass_device_off_leaves_the_inverter_undecided():
    recognition = pass_stage("npass_inv", "NGATE", "VGND")
    assert recognition.truth["Y"] == {(0,): "X", (1,): "X"}


def test_restorer_pass_stage_is_an_inverter():
    """The pass device outweighs the long restorer, so A = 0 gives a clean 0 on n1 from every state."""
    cell = read_cell(CASES / "npass_restore.spice", "npass_restore")
    recognition = recognise(cell, {"NGATE": "VPWR"}, from_options(cell, bias=("NGATE",), signals=("A",)), refuse)
    assert recognition.truth["Y"] == {(0,): "1", (1,): "0"}
    assert recognition.function["Y"] == "!A"
    assert recognition.swept == []


def test_restorer_with_the_pass_device_off_floats_and_is_not_swept():
    cell = read_cell(CASES / "npass_restore.spice", "npass_restore")
    recognition = recognise(cell, {"NGATE": "VGND"}, from_options(cell, bias=("NGATE",), signals=("A",)), refuse)
    assert recognition.truth["Y"] == {(0,): "X", (1,): "X"}


def test_unknown_bias_level_or_pin_fails():
    with pytest.raises(LogicError, match="bias level Vbn on NGATE is not one of VPWR, VGND, VBN, VBP"):
        pass_stage("npass_inv", "NGATE", "Vbn")
    with pytest.raises(RoleError, match="PGATE is not a port"):
        recognise(read_cell(CASES / "npass_inv.spice", "npass_inv"), {"PGATE": "VPWR"})


# STRENGTHS

def test_strong_zero_beats_degraded_one():
    recognition = recognise(cell_of(device("up", "Y", "VPWR", "VPWR", "n"), device("down", "Y", "A", "VGND", "n")), static="accept")
    assert recognition.truth["Y"] == {(0,): "1", (1,): "0"}


def test_strong_one_beats_degraded_zero():
    recognition = recognise(cell_of(device("down", "Y", "VGND", "VGND", "p"), device("up", "Y", "A", "VPWR", "p")), static="accept")
    assert recognition.truth["Y"] == {(0,): "1", (1,): "0"}


def test_degraded_fight_is_never_decided_by_size():
    """The nfet pull-up conducts 8.7 times the pfet pull-down, past the ratio, yet the fight goes to the sweep."""
    sweep = Fixed(0.9, 0.9)
    recognition = recognise(cell_of(device("up", "Y", "VPWR", "VPWR", "n", w=2.0),
                                    device("down", "Y", "A", "VGND", "p")), sweep=sweep,
                            static="accept")
    assert recognition.truth["Y"] == {(0,): "X", (1,): "1"}
    assert sweep.asked == [(["A", "Y", "VGND", "VNB", "VPB", "VPWR"], [(0,)])]


def test_fight_inside_the_ratio_goes_to_the_sweep():
    """pfet_01v8_hvt 1/0.15 against nfet 0.65/0.15 is a ratio of 2.83, so A=0 B=1 is settled by the sweep."""
    sweep = Fixed(0.4, 0.4, 0.4)
    recognition = recognise(read_cell(CASES / "fight.spice", "fight"), sweep=sweep, static="accept")
    assert recognition.truth["Y"] == {(0, 0): "1", (0, 1): "X", (1, 0): "0", (1, 1): "0"}
    assert recognition.swept == [(0, 1)]
    assert sweep.asked[0][1] == [(0, 1)]


def ratio_cell(winner, factor, series=1, parallel=1):
    """A pull switched by A (on at A=1 for an nfet, A=0 for a pfet) against an always-on device of the other type.

    The pull is PARALLEL chains of SERIES devices, each device sized to be FACTOR times RATIO_LIMIT
    stronger than the always-on one by itself.
    """
    loser = "p" if winner == "n" else "n"
    rail, other = ("VGND", "VPWR") if winner == "n" else ("VPWR", "VGND")
    devices = [device("hold", "Y", "VGND" if loser == "p" else "VPWR", other, loser)]
    loser_conductance = 1.0 / 0.15 / (MOBILITY_RATIO if loser == "p" else 1.0)
    width = factor * RATIO_LIMIT * loser_conductance * (MOBILITY_RATIO if winner == "p" else 1.0) * 0.15
    for chain in range(parallel):
        nets = ["Y"] + [f"c{chain}_{link}" for link in range(series - 1)] + [rail]
        for link in range(series):
            devices.append(device(f"pull{chain}_{link}", nets[link], "A", nets[link + 1], winner, w=width))
    return cell_of(*devices)


@pytest.mark.parametrize("winner,level,fought", [("n", "0", (1,)), ("p", "1", (0,))])
def test_fight_just_past_the_ratio_is_decided(winner, level, fought):
    recognition = recognise(ratio_cell(winner, 1.05), sweep=refuse, static="accept")
    assert recognition.truth["Y"][fought] == level


@pytest.mark.parametrize("winner,fought", [("n", (1,)), ("p", (0,))])
def test_fight_just_inside_the_ratio_goes_to_the_sweep(winner, fought):
    sweep = Fixed(0.9, 0.9)
    recognition = recognise(ratio_cell(winner, 0.95), sweep=sweep, static="accept")
    assert recognition.truth["Y"][fought] == "X"
    assert recognition.swept == [fought]


@pytest.mark.parametrize("winner,fought", [("n", (1,)), ("p", (0,))])
def test_series_devices_add_as_resistances(winner, fought):
    """Two devices in series, each 1.05 times past the limit alone, make half the ratio together."""
    sweep = Fixed(0.9, 0.9)
    recognition = recognise(ratio_cell(winner, 1.05, series=2), sweep=sweep, static="accept")
    assert recognition.swept == [fought]


@pytest.mark.parametrize("winner,level,fought", [("n", "0", (1,)), ("p", "1", (0,))])
def test_parallel_paths_add_as_conductances(winner, level, fought):
    """Two devices in parallel, each 0.55 of the limit alone, are 1.1 times past it together."""
    recognition = recognise(ratio_cell(winner, 0.55, parallel=2), sweep=refuse, static="accept")
    assert recognition.truth["Y"][fought] == level


def test_restorer_just_past_the_ratio_is_decided():
    cell = read_cell(CASES / "npass_restore.spice", "restore_past")
    recognition = recognise(cell, {"NGATE": "VPWR"}, from_options(cell, bias=("NGATE",), signals=("A",)), refuse)
    assert recognition.truth["Y"] == {(0,): "1", (1,): "0"}


def test_restorer_just_inside_the_ratio_is_settled_by_ngspice(tmp_path):
    """One ngspice run: the fight at A = 0 is left to the sweep, which reads a clean 1 on Y."""
    cell = read_cell(CASES / "npass_restore.spice", "restore_inside")
    recognition = recognise(cell, {"NGATE": "VPWR"}, from_options(cell, bias=("NGATE",), signals=("A",)),
                            Sweep(tmp_path))
    assert recognition.swept == [(0,)]
    assert recognition.truth["Y"] == {(0,): "1", (1,): "0"}
    assert recognition.function["Y"] == "!A"


def test_no_path_gives_z():
    recognition = recognise(cell_of(device("up", "Y", "A", "VPWR", "p")))
    assert recognition.truth["Y"] == {(0,): "1", (1,): "Z"}
    assert recognition.three_state["Y"] == "(A)"


# LOOPS AND SWEEPS

def test_latch_is_sequential(tmp_path):
    """One ngspice run: Q at S=0 R=0 reads the metastable level, then 1 after S and 0 after R."""
    with pytest.raises(LogicError, match=r"Q reads .* at S=0 R=0 .*hysteresis.*sequential"):
        recognise(read_cell(CASES / "nor_latch.spice", "nor_latch"), sweep=Sweep(tmp_path))
    assert "PIMRO run=v0 " in (tmp_path / "ngspice.log").read_text()


@pytest.mark.parametrize("volts", [(0.05, 1.75, 0.05), (1.75, 0.05, 1.75)])
def test_different_levels_after_different_histories_are_sequential(volts):
    with pytest.raises(LogicError, match="A=0 B=1 after different input histories"):
        recognise(read_cell(CASES / "fight.spice", "fight"), sweep=Fixed(*volts), static="accept")


@pytest.mark.parametrize("volts,level", [
    ((0.17, 0.17, 0.17), "0"), ((0.19, 0.19, 0.19), "X"), ((1.63, 1.63, 1.63), "1"), ((1.61, 1.61, 1.61), "X"),
    ((0.02, 0.17, 0.02), "0"), ((0.02, 0.19, 0.02), "X"), ((1.78, 1.63, 1.78), "1")])
def test_sweep_levels_within_a_tenth_of_a_rail(volts, level):
    recognition = recognise(read_cell(CASES / "fight.spice", "fight"), sweep=Fixed(*volts), static="accept")
    assert recognition.truth["Y"][(0, 1)] == level


def test_relaxation_stops_at_its_round_limit(monkeypatch):
    """The restorer loop settles in one round and shows it in a second, so one round is just past the limit."""
    cell = read_cell(CASES / "npass_restore.spice", "npass_restore")
    roles = from_options(cell, bias=("NGATE",), signals=("A",))
    monkeypatch.setattr(logic, "RELAX_LIMIT", 2)
    assert recognise(cell, {"NGATE": "VPWR"}, roles, refuse).function["Y"] == "!A"
    monkeypatch.setattr(logic, "RELAX_LIMIT", 1)
    with pytest.raises(LogicError, match="loop through Y, n1 does not settle in 1 round at A=0"):
        recognise(cell, {"NGATE": "VPWR"}, roles, refuse)


def test_sweep_without_a_netlist_fails(tmp_path):
    cell = cell_of(device("up", "Y", "VPWR", "VPWR", "n"), device("down", "Y", "A", "VGND", "p"))
    with pytest.raises(SpiceError, match="made: netlist '' not found"):
        recognise(cell, sweep=Sweep(tmp_path))
    assert not (tmp_path / "deck.sp").exists()


def test_failing_sweep_deck_fails(tmp_path):
    """One ngspice run, which stops on a pfet_01v8_lvt length that has no model bin."""
    with pytest.raises(SpiceError, match="deck.sp failed") as failure:
        recognise(read_cell(CASES / "broken_latch.spice", "broken_latch"), sweep=Sweep(tmp_path))
    assert "0 result rows for run v0" in str(failure.value)
    assert "could not find a valid modelname" in (tmp_path / "ngspice.log").read_text()


def test_sweep_rows_that_cannot_be_read_fail():
    rows = [{"run": "v0", "supply": -2.5e-5, "r0_0": 0.01, "r1_0": 0.02}]
    assert read_rows("fight", rows, [(0, 1)], ["Y"], 1) == ({(0, 1): {"Y": (0.01, 0.02)}}, {(0, 1): 2.5e-5})
    with pytest.raises(SpiceError, match="r2_0 of Y is None"):
        read_rows("fight", rows, [(0, 1)], ["Y"], 2)
    with pytest.raises(SpiceError, match=r"r1_0 of Y is '\$&r1_0'"):
        read_rows("fight", [{"run": "v0", "supply": 0.0, "r0_0": 0.01, "r1_0": "$&r1_0"}], [(0, 1)], ["Y"], 1)
    with pytest.raises(SpiceError, match="run v1 gave no result row"):
        read_rows("fight", rows, [(0, 1), (1, 1)], ["Y"], 1)
    with pytest.raises(SpiceError, match="current from VPWR is None"):
        read_rows("fight", [{"run": "v0", "r0_0": 0.01, "r1_0": 0.02}], [(0, 1)], ["Y"], 1)


# TRANSMISSION GATES

def test_transmission_gate_mux():
    cell = read_cell(CASES / "tg_mux.spice", "tg_mux")
    recognition = recognise(cell, roles=from_options(cell, signals=("A0", "A1")), sweep=refuse)
    assert (recognition.inputs, recognition.outputs) == (["A0", "A1", "S"], ["Y"])
    assert recognition.truth["Y"] == {(a0, a1, s): str(1 - (a1 if s else a0))
                                      for a0, a1, s in itertools.product((0, 1), repeat=3)}
    assert recognition.function["Y"] == "(!A0&!S) | (!A1&S)"


def test_transmission_gate_xor():
    cell = read_cell(CASES / "tg_xor.spice", "tg_xor")
    recognition = recognise(cell, roles=from_options(cell, signals=("B",)), sweep=refuse)
    assert recognition.truth["Y"] == {(a, b): str(a ^ b) for a, b in itertools.product((0, 1), repeat=2)}
    assert recognition.function["Y"] == "(!A&B) | (A&!B)"


# FUNCTIONS

def test_xnor2_from_extracted_netlist():
    recognition = recognise(read_cell(EXTRACTED, "sky130_fd_sc_hd__xnor2_1"))
    assert (recognition.inputs, recognition.outputs) == (["A", "B"], ["Y"])
    assert recognition.truth["Y"] == {(a, b): "1" if a == b else "0" for a, b in itertools.product((0, 1), repeat=2)}
    assert recognition.function["Y"] == "(!A&!B) | (A&B)"


def test_ebufn_2_from_kit_netlist():
    recognition = recognise(read_cell(KIT, "sky130_fd_sc_hd__ebufn_2"))
    assert (recognition.inputs, recognition.outputs) == (["A", "TE_B"], ["Z"])
    assert recognition.truth["Z"] == {(0, 0): "0", (1, 0): "1", (0, 1): "Z", (1, 1): "Z"}
    assert recognition.function["Z"] == "(A)"
    assert recognition.three_state["Z"] == "(TE_B)"


@pytest.mark.parametrize("name", HD_CELLS)
def test_kit_cells_need_no_sweep(name):
    cell = f"sky130_fd_sc_hd__{name}"
    recognition = recognise(read_cell(ROOT / "build/extracted" / f"{cell}.spice", cell), sweep=refuse)
    assert recognition.swept == []
    assert all(level in "01Z" for table in recognition.truth.values() for level in table.values())


def test_flattened_and2():
    recognition = recognise(read_cell(CASES / "and2_hier.spice", "and2_hier"))
    assert recognition.truth["X"] == {(a, b): str(a & b) for a, b in itertools.product((0, 1), repeat=2)}


def test_liberty_sop_forms():
    assert liberty_sop(["A"], [(0,)]) == "!A"
    assert liberty_sop(["A"], [(1,)]) == "(A)"
    assert liberty_sop(["A", "B"], [(0, 0), (1, 1)]) == "(!A&!B) | (A&B)"
    assert liberty_sop(["A", "TE_B"], [(1, 0)], [(0, 1), (1, 1)]) == "(A)"
    assert liberty_sop(["A", "B"], []) == "0"
    assert liberty_sop(["A", "B"], [(0, 0), (0, 1), (1, 0), (1, 1)]) == "1"


def test_liberty_ones_reads_an_expression_over_named_inputs():
    from pimro.logic import liberty_ones
    ones, unknown = liberty_ones(["A", "B"], "(!A&!B) | (A&B)")
    assert ones == {(0, 0), (1, 1)} and unknown == []
    assert liberty_ones(["B", "A"], "(A&!B)")[0] == {(0, 1)}
    assert liberty_ones(["A"], "A&C") == (None, ["C"])
    with pytest.raises(LogicError, match="cannot read"):
        liberty_ones(["A", "B"], "(A &")


# CONSTANTS AGAINST NGSPICE

def test_mobility_ratio_and_ratio_limit_against_ngspice(tmp_path):
    """The drain currents of nfet_01v8 and pfet_01v8 at W/L 1/0.15, |Vgs| 1.8 V and |Vds| 0.1 V give
    MOBILITY_RATIO within 2%, and a fight sized at RATIO_LIMIT leaves the node within 12% of the winning
    rail, each way."""
    from pimro.corners import corner
    from pimro.spice import header, run_batch

    deck = (CASES / "ratio_pairs.sp").read_text().format(
        header=header(corner("tt_025C_1v80"), []), wn=f"{RATIO_LIMIT / MOBILITY_RATIO:.4f}",
        wp=f"{RATIO_LIMIT * MOBILITY_RATIO:.4f}")
    (row,) = run_batch(deck, tmp_path, ["op"]).rows
    # a source delivering current out of its + node reads negative in ngspice
    assert -row["i_n"] / row["i_p"] == pytest.approx(MOBILITY_RATIO, rel=0.02)
    assert row["y_n"] < 0.12 * 1.8
    assert row["y_p"] > 0.88 * 1.8


def test_dc_sweep_loses_the_latch_state(tmp_path):
    """Why the settling step is a slow transient: .dc, swept from the set state, does not keep it."""
    from pimro.corners import corner
    from pimro.spice import header, run_batch

    deck = (CASES / "latch_dc.sp").read_text().format(header=header(corner("tt_025C_1v80"), []),
                                                      netlist=CASES / "nor_latch.spice")
    (row,) = run_batch(deck, tmp_path, ["dc"]).rows
    assert row["q_set"] > 0.9 * 1.8
    assert row["q_end"] < 0.9 * 1.8
