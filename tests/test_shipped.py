import os
from dataclasses import replace
from pathlib import Path

import pytest

from pimro.corners import corner
from pimro.liberty import write_liberty
from pimro.arcs import enumerate_arcs, group_states
from pimro.logic import recognise
from pimro.netlist import read_cell
from pimro.shipped import ShippedError, compare, compare_scope, from_liberty, from_recognition

ROOT = Path(__file__).parent.parent
HD = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd"
TT = HD / "lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
XNOR2 = "sky130_fd_sc_hd__xnor2_1"
EBUFN2 = "sky130_fd_sc_hd__ebufn_2"
CELLS = ["a2bb2oi_1", "mux2i_2", "xnor2_1", "maj3_1", "fa_1", "ebufn_2"]


def ours(cell):
    netlist = ROOT / "build/extracted" / f"{cell}.spice"
    if not netlist.is_file():
        pytest.fail(f"{netlist} is missing; run `make extract` first")
    recognition = recognise(read_cell(netlist, cell))
    return from_recognition(recognition, group_states(enumerate_arcs(recognition)), str(netlist))


@pytest.fixture(scope="module")
def xnor2():
    return ours(XNOR2), from_liberty(TT, XNOR2)


# THE SIX CELLS

@pytest.mark.parametrize("cell", [f"sky130_fd_sc_hd__{name}" for name in CELLS])
def test_netlist_structure_matches_shipped(cell):
    differences = compare(ours(cell), from_liberty(TT, cell))
    if cell == EBUFN2:
        # Internal power is not built, and only ebufn_2 writes it with when conditions
        assert [item for item, _ in differences] == ["internal_power"]
        assert "TE_B->Z when !A; TE_B->Z when A" in differences[0][1]
    else:
        assert differences == []


def test_our_written_liberty_matches_shipped(tmp_path, xnor2):
    """The writer's output is read back with liberty-parser and compared like the netlist."""
    _, shipped = xnor2
    netlist = ROOT / "build/extracted" / f"{XNOR2}.spice"
    recognition = recognise(read_cell(netlist, XNOR2))
    states = enumerate_arcs(recognition)
    grid = {"slews": [0.01, 0.1], "loads": [0.001, 0.01]}
    table = {"related_edge": "rise", "delay": [[0.1, 0.2], [0.3, 0.4]], "transition": [[0.1, 0.2], [0.3, 0.4]]}
    entries = [{"related_pin": s.related_pin, "pin": s.pin, "timing_type": s.timing_type, "when": s.when,
                "tables": {edge: table for _, edge in s.edges}} for s in states]
    leakage = [{"when": when, "value": 0.005} for when in ours(XNOR2).leakage]
    tables = {"run": "test", "grid": grid, "states": entries, "leakage": leakage, "output_capacitance": {},
              "pin_capacitance": {pin: {"rise": 0.004, "fall": 0.004} for pin in recognition.inputs}}
    path = write_liberty(tmp_path / "ours.lib", XNOR2, corner("tt_025C_1v80"), recognition, group_states(states),
                         tables, 8.76, "test")
    assert compare(from_liberty(path, XNOR2), shipped) == []


# DIFFERENCES

def test_each_kind_of_difference_is_found(xnor2):
    structure, shipped = xnor2
    nand = replace(structure, function={"Y": "(!A) | (!B)"})
    assert [item for item, _ in compare(nand, shipped)] == ["function"]
    arcs = set(structure.timing)
    arcs.remove(("A", "Y", "combinational", "negative_unate"))
    assert compare(replace(structure, timing=arcs), shipped) == [
        ("timing", "timing A->Y combinational negative_unate: in shipped only")]
    flipped = {(related, pin, kind, "positive_unate" if sense == "negative_unate" else "negative_unate")
               for related, pin, kind, sense in structure.timing if related == "A"}
    flipped |= {arc for arc in structure.timing if arc[0] == "B"}
    assert compare(replace(structure, timing=flipped), shipped) == []  # A is binate: both senses stay
    one_sense = {arc for arc in structure.timing if arc[3] == "positive_unate"}
    assert {item for item, _ in compare(replace(structure, timing=one_sense), shipped)} == {"timing"}
    floating = replace(structure, three_state={"Y": "(A)"})
    assert [item for item, _ in compare(floating, shipped)] == ["three_state"]
    assert [item for item, _ in compare(replace(structure, leakage=structure.leakage[1:]), shipped)] == ["leakage"]
    swapped = replace(structure, directions={"A": "input", "B": "output", "Y": "output"})
    assert [item for item, _ in compare(swapped, shipped)] == ["pins"]


def test_leakage_whens_compare_as_vector_sets(xnor2):
    structure, shipped = xnor2
    reordered = replace(structure, leakage=["B&!A" if when == "!A&B" else when for when in structure.leakage])
    assert compare(reordered, shipped) == []
    doubled = replace(structure, leakage=structure.leakage[:-1] + [structure.leakage[0]])
    assert [item for item, _ in compare(doubled, shipped)] == ["leakage"]


def test_internal_power_whens_in_either_order():
    structure, shipped = ours(EBUFN2), from_liberty(TT, EBUFN2)
    for whens in ({("TE_B", "Z", "A"), ("TE_B", "Z", "!A")}, {("TE_B", "Z", "!A"), ("TE_B", "Z", "A")}):
        assert compare(replace(structure, internal_power=whens), shipped) == []
    wrong = {("TE_B", "Z", "A"), ("TE_B", "Z", "A&!TE_B")}
    assert [item for item, _ in compare(replace(structure, internal_power=wrong), shipped)] == ["internal_power"]


# MISSING OR GARBLED SHIPPED LIBERTY

def test_missing_shipped_file_fails(tmp_path):
    with pytest.raises(ShippedError, match="absent.lib: cannot read"):
        from_liberty(tmp_path / "absent.lib", XNOR2)


def test_missing_cell_fails():
    with pytest.raises(ShippedError, match="no cell sky130_fd_sc_hd__nand9_1"):
        from_liberty(TT, "sky130_fd_sc_hd__nand9_1")


@pytest.mark.parametrize("body, message", [
    ('  pin ("A" { direction : input; }\n }\n}\n', r"garbled.lib:2: cannot parse"),
    ('  pin ("A") { direction : input; }\n', "no closing brace"),
    ('  pin ("A") { capacitance : 0.002; }\n }\n}\n', "pin A of .* has no direction"),
    ('  pin ("Y") { direction : output; function : "(A"; }\n  pin ("A") { direction : input; }\n }\n}\n',
     "cannot read expression"),
    ('  pin ("Y") { direction : output; function : "(C)"; }\n  pin ("A") { direction : input; }\n }\n}\n',
     "names C, which is no input"),
    ('  pin ("Y") { direction : output; timing () { timing_sense : positive_unate; } }\n }\n}\n',
     "has no related_pin"),
])
def test_garbled_shipped_fails(tmp_path, body, message):
    garbled = tmp_path / "garbled.lib"
    garbled.write_text(f'library ("x") {{\n cell ("{XNOR2}") {{\n' + body)
    structure = replace(ours(XNOR2), directions={"A": "input", "Y": "output"}, inputs=["A"],
                        function={"Y": "(A)"}, three_state={"Y": None}, leakage=["!A", "A"])
    with pytest.raises(ShippedError, match=message):
        compare(structure, from_liberty(garbled, XNOR2))


# SCOPE

def scope_pending(tmp_path, rows):
    path = tmp_path / "pending"
    path.write_text("".join(f"{key}  {reason}\n" for key, reason in rows))
    return path


INTERNAL = ("pimro:shipped:sky130_fd_sc_hd__ebufn_2:internal_power", "internal power is not built")


def test_scope_passes_with_its_pending_row(tmp_path):
    lines = compare_scope("committed", [tmp_path], scope_pending(tmp_path, [INTERNAL]))
    assert sum(line.startswith("pass ") for line in lines) == 15
    assert [line.split()[1:4] for line in lines if line.startswith("open ")] == [
        [EBUFN2, "at", f"{corner}:"] for corner in ("tt_025C_1v80", "ss_100C_1v60", "ff_n40C_1v95")]
    assert sum(line.startswith("  open ") for line in lines) == 3


def test_scope_fails_on_a_difference_not_pending(tmp_path):
    with pytest.raises(ShippedError, match="internal_power: 0 groups with a when here"):
        compare_scope("committed", [tmp_path], scope_pending(tmp_path, []))


def test_scope_fails_on_a_stale_row(tmp_path):
    stale = ("pimro:shipped:sky130_fd_sc_hd__fa_1:timing", "no longer differs")
    with pytest.raises(ShippedError, match=r"pending:2: pimro:shipped:sky130_fd_sc_hd__fa_1:timing holds no"):
        compare_scope("committed", [tmp_path], scope_pending(tmp_path, [INTERNAL, stale]))


def test_scope_reads_our_written_liberty(tmp_path):
    written = tmp_path / "hd" / f"{XNOR2}__tt_025C_1v80.lib"
    written.parent.mkdir()
    text = TT.read_text()
    start = text.index(f'cell ("{XNOR2}")')
    # The shipped cell group, with one sense flipped, stands in for our file
    cell = text[start:text.index('cell ("', start + 10)]
    flipped = cell.replace('timing_sense : "negative_unate"', 'timing_sense : "positive_unate"', 1)
    written.write_text('library ("ours") {\n' + flipped + "}\n")
    with pytest.raises(ShippedError, match=f"{written}:2: timing"):
        compare_scope("committed", [tmp_path], scope_pending(tmp_path, [INTERNAL]))
