import os
from dataclasses import replace
from pathlib import Path

import pytest

from pimro.arcs import ArcError, enumerate_arcs, group_states, read_arcs_json, side_levels, write_arcs_json
from pimro.logic import Recognition, StaticPath, recognise
from pimro.netlist import read_cell
from pimro.roles import from_options
from pimro.sweep import Sweep

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
EXTRACTED = ROOT / "build/extracted/sky130_fd_sc_hd__xnor2_1.spice"
POSITIVE = (("rise", "rise"), ("fall", "fall"))
NEGATIVE = (("rise", "fall"), ("fall", "rise"))


@pytest.fixture(scope="module")
def xnor2():
    return recognise(read_cell(EXTRACTED, "sky130_fd_sc_hd__xnor2_1"))


@pytest.fixture(scope="module")
def ebufn2():
    return recognise(read_cell(KIT, "sky130_fd_sc_hd__ebufn_2"))


def summary(states):
    return sorted((s.related_pin, s.pin, s.timing_type, s.timing_sense, s.when, s.edges) for s in states)


def test_xnor2_arcs_are_binate(xnor2):
    states = enumerate_arcs(xnor2)
    assert summary(states) == [
        ("A", "Y", "combinational", "negative_unate", "!B", NEGATIVE),
        ("A", "Y", "combinational", "positive_unate", "B", POSITIVE),
        ("B", "Y", "combinational", "negative_unate", "!A", NEGATIVE),
        ("B", "Y", "combinational", "positive_unate", "A", POSITIVE),
    ]
    groups = group_states(states)
    for related in "AB":
        mine = [g for g in groups if g.related_pin == related]
        assert sorted(g.timing_sense for g in mine) == ["negative_unate", "positive_unate"]
        assert all(len(g.states) == 1 for g in mine)
    assert side_levels(states[0]) == {"B": 0}


def test_ebufn2_three_state_arcs(ebufn2):
    states = enumerate_arcs(ebufn2)
    assert summary(states) == [
        ("A", "Z", "combinational", "positive_unate", "!TE_B", POSITIVE),
        ("TE_B", "Z", "three_state_disable", "positive_unate", "!A", (("rise", "rise"),)),
        ("TE_B", "Z", "three_state_disable", "positive_unate", "A", (("rise", "fall"),)),
        ("TE_B", "Z", "three_state_enable", "negative_unate", "!A", (("fall", "fall"),)),
        ("TE_B", "Z", "three_state_enable", "negative_unate", "A", (("fall", "rise"),)),
    ]
    keys = [(g.related_pin, g.timing_type, g.timing_sense, len(g.states)) for g in group_states(states)]
    assert keys == [("A", "combinational", "positive_unate", 1), ("TE_B", "three_state_enable", "negative_unate", 2),
                    ("TE_B", "three_state_disable", "positive_unate", 2)]


def test_one_input_cell_has_empty_when():
    cell = read_cell(CASES / "npass_inv.spice", "npass_inv")
    recognition = recognise(cell, {"NGATE": "VPWR"}, from_options(cell, bias=("NGATE",), signals=("A",)))
    (state,) = enumerate_arcs(recognition)
    assert (state.when, state.side, state.timing_sense, state.edges) == ("", (), "negative_unate", NEGATIVE)


def test_fight_stops_arcs(tmp_path):
    with pytest.raises(ArcError, match="X"):
        enumerate_arcs(recognise(read_cell(CASES / "fight.spice", "fight"), sweep=Sweep(tmp_path), static="accept"))


def test_json_round_trip_keeps_swept_vectors(tmp_path, ebufn2):
    found = replace(ebufn2, swept=[(0, 1), (1, 1)])
    write_arcs_json(tmp_path / "arcs.json", found, [])
    header, _ = read_arcs_json(tmp_path / "arcs.json")
    assert Recognition(**header) == found


def test_json_round_trip_keeps_static_paths(tmp_path, ebufn2):
    found = replace(ebufn2, static={(1, 0): StaticPath(("XP", "XN"), "VPWR", "VGND", 7.5e-5, (("Z", 0.061),))})
    write_arcs_json(tmp_path / "arcs.json", found, [])
    header, _ = read_arcs_json(tmp_path / "arcs.json")
    assert Recognition(**header) == found


def test_json_round_trip(tmp_path, ebufn2):
    states = enumerate_arcs(ebufn2)
    path = tmp_path / "arcs.json"
    write_arcs_json(path, ebufn2, states)
    text = path.read_text()
    header, read = read_arcs_json(path)
    assert Recognition(**header) == ebufn2
    assert read == states
    write_arcs_json(path, ebufn2, states)
    assert path.read_text() == text


def test_json_missing_or_garbled(tmp_path, ebufn2):
    with pytest.raises(ArcError, match="absent.json"):
        read_arcs_json(tmp_path / "absent.json")
    path = tmp_path / "arcs.json"
    write_arcs_json(path, ebufn2, enumerate_arcs(ebufn2))
    path.write_text(path.read_text()[:-40])
    with pytest.raises(ArcError, match="cannot read"):
        read_arcs_json(path)
    path.write_text('{"recognition": {"truth": {}}, "arcs": [{"cell": "x"}]}')
    with pytest.raises(ArcError, match="cannot read"):
        read_arcs_json(path)


def test_ebufn2_senses_follow_the_netlist():
    """The reasoning on the ebufn_2 netlist, written out. TE_B drives the inverter to a_214_47 and the gates of
    the series pfets from VPWR; a_214_47 drives the series nfets from VGND. A drives the inverter to a_27_47,
    which gates the pfets and nfets on Z. With TE_B high both series stacks are off, so Z floats: three_state is
    TE_B. With TE_B low, A high turns the pfets on Z on (Z = 1) and A low the nfets (Z = 0). TE_B falling
    therefore enables Z (negative_unate, Z rises with A high and falls with A low), and TE_B rising disables it
    (positive_unate, Z leaves 1 with A high and 0 with A low)."""
    netlist = ROOT / "build/extracted/sky130_fd_sc_hd__ebufn_2.spice"
    cell = read_cell(netlist, "sky130_fd_sc_hd__ebufn_2")

    def devices(gate, polarity):
        return {frozenset((d.drain, d.source)) for d in cell.mosfets if d.gate == gate and d.polarity == polarity}

    assert devices("TE_B", "p") >= {frozenset(("VPWR", "a_214_47")), frozenset(("VPWR", "a_320_309"))}
    assert devices("TE_B", "n") == {frozenset(("VGND", "a_214_47"))}
    assert devices("a_214_47", "n") == {frozenset(("VGND", "a_392_47"))}
    assert devices("A", "p") == {frozenset(("VPWR", "a_27_47"))}
    assert devices("A", "n") == {frozenset(("VGND", "a_27_47"))}
    assert devices("a_27_47", "p") == {frozenset(("a_320_309", "Z"))}
    assert devices("a_27_47", "n") == {frozenset(("a_392_47", "Z"))}

    recognition = recognise(cell)
    assert (recognition.function["Z"], recognition.three_state["Z"]) == ("(A)", "(TE_B)")
    reasoned = [
        ("TE_B", "three_state_disable", "positive_unate", "!A", (("rise", "rise"),)),
        ("TE_B", "three_state_disable", "positive_unate", "A", (("rise", "fall"),)),
        ("TE_B", "three_state_enable", "negative_unate", "!A", (("fall", "fall"),)),
        ("TE_B", "three_state_enable", "negative_unate", "A", (("fall", "rise"),)),
    ]
    found = sorted((s.related_pin, s.timing_type, s.timing_sense, s.when, s.edges)
                   for s in enumerate_arcs(recognition) if s.related_pin == "TE_B")
    assert found == reasoned
