import itertools
import os
from pathlib import Path

import pytest

from pimro.logic import LogicError, liberty_sop, recognise
from pimro.netlist import Mosfet, Subcircuit, read_cell
from pimro.roles import RoleError, from_options

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
EXTRACTED = ROOT / "build/extracted/sky130_fd_sc_hd__xnor2_1.spice"
PORTS = ["A", "Y", "VGND", "VNB", "VPB", "VPWR"]


def device(name, drain, gate, source, polarity):
    model = "sky130_fd_pr__nfet_01v8" if polarity == "n" else "sky130_fd_pr__pfet_01v8"
    return Mosfet(name, drain, gate, source, "VNB" if polarity == "n" else "VPB", model, polarity, 1.0, 0.15, "", 0)


def cell_of(*devices):
    return Subcircuit("made", list(PORTS), list(devices), [], "", 0)


# PASS STAGES

def pass_stage(name, gate, level):
    cell = read_cell(CASES / f"{name}.spice", name)
    return recognise(cell, {gate: level}, from_options(cell, bias=(gate,), signals=("A",)))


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


def test_bias_levels_not_built():
    with pytest.raises(LogicError, match="Vbn"):
        pass_stage("npass_inv", "NGATE", "Vbn")
    with pytest.raises(RoleError, match="PGATE is not a port"):
        recognise(read_cell(CASES / "npass_inv.spice", "npass_inv"), {"PGATE": "VPWR"})


# STRENGTHS

def test_strong_zero_beats_degraded_one():
    recognition = recognise(cell_of(device("up", "Y", "VPWR", "VPWR", "n"), device("down", "Y", "A", "VGND", "n")))
    assert recognition.truth["Y"] == {(0,): "1", (1,): "0"}


def test_strong_one_beats_degraded_zero():
    recognition = recognise(cell_of(device("down", "Y", "VGND", "VGND", "p"), device("up", "Y", "A", "VPWR", "p")))
    assert recognition.truth["Y"] == {(0,): "1", (1,): "0"}


def test_equal_degraded_paths_give_x():
    recognition = recognise(cell_of(device("up", "Y", "VPWR", "VPWR", "n"), device("down", "Y", "A", "VGND", "p")))
    assert recognition.truth["Y"] == {(0,): "X", (1,): "1"}


def test_fight_gives_x():
    recognition = recognise(read_cell(CASES / "fight.spice", "fight"))
    assert recognition.truth["Y"] == {(0, 0): "1", (0, 1): "X", (1, 0): "0", (1, 1): "0"}


def test_no_path_gives_z():
    recognition = recognise(cell_of(device("up", "Y", "A", "VPWR", "p")))
    assert recognition.truth["Y"] == {(0,): "1", (1,): "Z"}
    assert recognition.three_state["Y"] == "(A)"


def test_latch_is_sequential():
    with pytest.raises(LogicError, match="sequential"):
        recognise(read_cell(CASES / "nor_latch.spice", "nor_latch"))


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
