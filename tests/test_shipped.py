import itertools
import os
from dataclasses import replace
from pathlib import Path

import pytest

from pimro.arcs import enumerate_arcs, group_states
from pimro.logic import recognise, when_string
from pimro.netlist import read_cell
from pimro.shipped import ShippedError, compare_structure

ROOT = Path(__file__).parent.parent
HD = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd"
KIT = HD / "spice/sky130_fd_sc_hd.spice"
TT = HD / "lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
EXTRACTED = ROOT / "build/extracted/sky130_fd_sc_hd__xnor2_1.spice"
XNOR2 = "sky130_fd_sc_hd__xnor2_1"


@pytest.fixture(scope="module")
def xnor2():
    recognition = recognise(read_cell(EXTRACTED, XNOR2))
    return recognition, group_states(enumerate_arcs(recognition))


def all_whens(recognition):
    return [when_string(zip(recognition.inputs, vector))
            for vector in itertools.product((0, 1), repeat=len(recognition.inputs))]


def test_xnor2_matches_shipped(xnor2):
    recognition, groups = xnor2
    assert compare_structure(recognition, groups, TT, XNOR2) == []
    assert compare_structure(recognition, groups, TT, XNOR2, leakage_whens=all_whens(recognition)) == []


@pytest.mark.parametrize("cell", ["a2bb2oi_1", "mux2i_2", "maj3_1", "fa_1", "ebufn_2"])
def test_kit_cells_match_shipped(cell):
    name = f"sky130_fd_sc_hd__{cell}"
    recognition = recognise(read_cell(KIT, name))
    assert compare_structure(recognition, group_states(enumerate_arcs(recognition)), TT, name) == []


def test_leakage_not_built_only_when_asked(xnor2):
    recognition, groups = xnor2
    assert compare_structure(recognition, groups, TT, XNOR2, check_leakage=True) == ["leakage_power: not built"]
    differences = compare_structure(recognition, groups, TT, XNOR2, leakage_whens=all_whens(recognition)[1:])
    assert [line.split(":")[0] for line in differences] == ["leakage_power"]


def test_differences_are_reported(xnor2):
    recognition, groups = xnor2
    nand = replace(recognition, function={"Y": "(!A) | (!B)"})
    assert [line[:24] for line in compare_structure(nand, groups, TT, XNOR2)] == ["pin Y: function '(!A) | "]
    differences = compare_structure(recognition, groups[1:], TT, XNOR2)
    assert differences == ["timing A->Y combinational negative_unate: in shipped only"]
    three_state = replace(recognition, three_state={"Y": "(A)"})
    assert compare_structure(three_state, groups, TT, XNOR2)[0].startswith("pin Y: three_state '(A)' here, None")


def test_missing_or_garbled_shipped(tmp_path, xnor2):
    recognition, groups = xnor2
    with pytest.raises(ShippedError, match="cannot read"):
        compare_structure(recognition, groups, tmp_path / "absent.lib", XNOR2)
    with pytest.raises(ShippedError, match="no cell sky130_fd_sc_hd__nand9_1"):
        compare_structure(recognition, groups, TT, "sky130_fd_sc_hd__nand9_1")
    garbled = tmp_path / "garbled.lib"
    garbled.write_text(f'library ("x") {{\n cell ("{XNOR2}") {{\n  pin ("A" {{ direction : input; }}\n }}\n}}\n')
    with pytest.raises(ShippedError, match=r"garbled.lib:2: cannot parse"):
        compare_structure(recognition, groups, garbled, XNOR2)
    garbled.write_text(f'library ("x") {{\n cell ("{XNOR2}") {{\n  pin ("A") {{ direction : input; }}\n')
    with pytest.raises(ShippedError, match="no closing brace"):
        compare_structure(recognition, groups, garbled, XNOR2)
