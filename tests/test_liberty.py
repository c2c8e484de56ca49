import itertools
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest
from liberty.parser import parse_liberty

from pimro.arcs import enumerate_arcs, group_states
from pimro.corners import corner
from pimro.liberty import LibertyError, lef_area, write_liberty
from pimro.logic import Recognition, when_string

ROOT = Path(__file__).resolve().parent.parent

CELL = "a21oi_test"
CORNER = corner("ss_100C_1v60")
GRID = {"slews": [0.01, 0.1, 1.5], "loads": [0.0005, 0.005, 0.05, 0.125]}
CAPACITANCE = {"A1": {"rise": 0.0042, "fall": 0.0038}, "A2": {"rise": 0.0036, "fall": 0.0044},
               "B1": {"rise": 0.0025, "fall": 0.0027}}


def recognition():
    inputs = ["A1", "A2", "B1"]
    truth = {vector: "0" if (vector[0] and vector[1]) or vector[2] else "1"
             for vector in itertools.product((0, 1), repeat=3)}
    return Recognition(CELL, inputs, ["Y"], {"Y": truth}, {"Y": "(!A1&!B1) | (!A2&!B1)"}, {"Y": None})


def synthetic_tables(states):
    """Random delay and transition tables per state and output edge; fake numbers for the writer only."""
    generator = np.random.default_rng(7)
    shape = (len(GRID["slews"]), len(GRID["loads"]))
    entries = []
    for state in states:
        edges = {}
        for related_edge, table_edge in state.edges:
            edges[table_edge] = {"related_edge": related_edge,
                                 "delay": generator.uniform(0.05, 0.5, shape).round(6).tolist(),
                                 "transition": generator.uniform(0.02, 0.3, shape).round(6).tolist()}
        entries.append({"related_pin": state.related_pin, "pin": state.pin, "timing_type": state.timing_type,
                        "timing_sense": state.timing_sense, "when": state.when, "side": dict(state.side),
                        "tables": edges})
    leakage = [{"when": when_string(zip(["A1", "A2", "B1"], vector)), "value": 0.001 * (index + 1)}
               for index, vector in enumerate(itertools.product((0, 1), repeat=3))]
    return {"cell": CELL, "corner": CORNER.name, "run": "test-run", "grid": GRID, "states": entries,
            "pin_capacitance": CAPACITANCE, "output_capacitance": {}, "leakage": leakage}


def expected_tables(tables, related_pin, edge):
    """Point by point, the largest delay over the group's states and the transition of that state."""
    entries = [entry["tables"][edge] for entry in tables["states"] if entry["related_pin"] == related_pin]
    delay = np.zeros((len(GRID["slews"]), len(GRID["loads"])))
    transition = np.zeros_like(delay)
    picked = set()
    for i, j in np.ndindex(delay.shape):
        worst = max(range(len(entries)), key=lambda k: entries[k]["delay"][i][j])
        picked.add(worst)
        delay[i, j] = entries[worst]["delay"][i][j]
        transition[i, j] = entries[worst]["transition"][i][j]
    return delay, transition, picked


def text(value):
    return value.value if hasattr(value, "value") else value


@pytest.fixture
def design():
    found = recognition()
    states = enumerate_arcs(found)
    return found, states, group_states(states), synthetic_tables(states)


def written(tmp_path, design, groups=None, tables=None):
    found, _, default_groups, default_tables = design
    path = tmp_path / f"{CELL}__{CORNER.name}.lib"
    write_liberty(path, CELL, CORNER, found, groups or default_groups, tables or default_tables, 8.7584,
                  "pimro library --scope test")
    return path.read_text()


# HEADER

def test_header_units_thresholds_and_conditions(tmp_path, design):
    content = written(tmp_path, design)
    assert content.startswith("/*") and "pimro" in content.splitlines()[0]
    library = parse_liberty(content)
    assert [text(arg) for arg in library.args] == [f"{CELL}__{CORNER.name}"]
    assert text(library["time_unit"]) == "1ns"
    assert text(library["voltage_unit"]) == "1V"
    assert [text(value) for value in library.get_attributes("capacitive_load_unit")[0]] == [1.0, "pf"]
    for kind in ("input_threshold_pct", "output_threshold_pct"):
        for edge in ("rise", "fall"):
            assert library[f"{kind}_{edge}"] == 50.0
    for edge in ("rise", "fall"):
        assert library[f"slew_lower_threshold_pct_{edge}"] == 20.0
        assert library[f"slew_upper_threshold_pct_{edge}"] == 80.0
    assert text(library["default_operating_conditions"]) == CORNER.name
    conditions = library.get_group("operating_conditions")
    assert [text(arg) for arg in conditions.args] == [CORNER.name]
    assert (conditions["voltage"], conditions["temperature"], conditions["process"]) == (1.6, 100.0, 1.0)
    assert (library["nom_voltage"], library["nom_temperature"]) == (1.6, 100.0)
    assert library.get_group("cell", CELL)["area"] == pytest.approx(8.7584)


# PINS

def test_input_capacitance_is_larger_edge(tmp_path, design):
    cell = parse_liberty(written(tmp_path, design)).get_group("cell", CELL)
    for pin, larger in (("A1", 0.0042), ("A2", 0.0044), ("B1", 0.0027)):
        group = cell.get_group("pin", pin)
        assert text(group["direction"]) == "input"
        assert group["capacitance"] == pytest.approx(larger, abs=1e-10)
        assert group["rise_capacitance"] == pytest.approx(CAPACITANCE[pin]["rise"], abs=1e-10)
        assert group["fall_capacitance"] == pytest.approx(CAPACITANCE[pin]["fall"], abs=1e-10)


def test_missing_pin_capacitance_fails(tmp_path, design):
    tables = dict(design[3], pin_capacitance={"A1": CAPACITANCE["A1"], "B1": CAPACITANCE["B1"]})
    with pytest.raises(LibertyError, match="no capacitance measured for input A2"):
        written(tmp_path, design, tables=tables)


def test_max_transition_is_the_last_slew_index(tmp_path, design):
    # A monitor grid whose slew index ends below the hd top
    grid = {"slews": [0.0024, 0.03, 0.73], "loads": GRID["loads"]}
    library = parse_liberty(written(tmp_path, design, tables=dict(design[3], grid=grid)))
    assert library["default_max_transition"] == pytest.approx(0.73)
    for pin in ("A1", "A2", "B1"):
        assert library.get_group("cell", CELL).get_group("pin", pin)["max_transition"] == pytest.approx(0.73)


def test_every_committed_table_reaches_the_declared_max_transition():
    """A timer takes any input transition up to max_transition without a message, so every table of every
    committed library must reach it."""
    for path in sorted((ROOT / "liberty").glob("*/*.lib")):
        library = parse_liberty(path.read_text())
        cell = library.get_groups("cell")[0]
        timings = [timing for pin in cell.get_groups("pin") for timing in pin.get_groups("timing")]
        tables = [table for timing in timings for table in timing.groups
                  if table.args and text(table.args[0]) != "scalar"]
        if not tables:
            assert "default_max_transition" not in library.attributes, path.name
            continue
        related = {text(timing["related_pin"]) for timing in timings}
        declared = {library["default_max_transition"]}
        declared |= {cell.get_group("pin", pin)["max_transition"] for pin in related}
        tops = {table.get_array("index_1")[0][-1] for table in tables}
        # The delay template, and the driver waveform's template and group where the cell declares one
        holders = library.get_groups("lu_table_template") + library.get_groups("normalized_driver_waveform")
        tops |= {holder.get_array("index_1")[0][-1] for holder in holders}
        assert len(declared) == 1 and declared == tops, path.name


# TIMING GROUPS

def test_timing_groups_hold_slowest_state(tmp_path, design):
    found, states, groups, tables = design
    flipped = [replace(group, states=group.states[::-1]) for group in groups]
    for order in (groups, flipped):
        output = parse_liberty(written(tmp_path, design, groups=order)).get_group("cell", CELL).get_group("pin", "Y")
        assert text(output["direction"]) == "output"
        assert text(output["function"]) == found.function["Y"]
        timing = output.get_groups("timing")
        assert sorted(text(group["related_pin"]) for group in timing) == ["A1", "A2", "B1"]
        for group in timing:
            related = text(group["related_pin"])
            assert text(group["timing_sense"]) == "negative_unate"
            assert text(group["timing_type"]) == "combinational"
            for edge in ("rise", "fall"):
                delay, transition, picked = expected_tables(tables, related, edge)
                if related == "B1":
                    assert len(picked) > 1
                for name, values in ((f"cell_{edge}", delay), (f"{edge}_transition", transition)):
                    block = group.get_group(name)
                    assert block.get_array("index_1")[0] == pytest.approx(GRID["slews"])
                    assert block.get_array("index_2")[0] == pytest.approx(GRID["loads"])
                    assert block.get_array("values") == pytest.approx(values, abs=1e-9)

    # The slowest state's transition is not the largest transition at every point of these tables
    largest = np.max([entry["tables"]["fall"]["transition"] for entry in tables["states"]
                      if entry["related_pin"] == "B1"], axis=0)
    assert not np.allclose(expected_tables(tables, "B1", "fall")[1], largest)


def test_missing_state_tables_fail(tmp_path, design):
    tables = dict(design[3])
    tables["states"] = [entry for entry in tables["states"] if entry["when"] != "!A1&A2"]
    assert len(tables["states"]) == len(design[3]["states"]) - 1
    with pytest.raises(LibertyError, match=r"no tables for B1->Y combinational when '!A1&A2'"):
        written(tmp_path, design, tables=tables)


# LEAKAGE

def test_leakage_per_vector_and_its_mean(tmp_path, design):
    cell = parse_liberty(written(tmp_path, design)).get_group("cell", CELL)
    groups = cell.get_groups("leakage_power")
    assert [(text(group["when"]), group["value"]) for group in groups] == [
        (entry["when"], pytest.approx(entry["value"], abs=1e-12)) for entry in design[3]["leakage"]]
    assert cell["cell_leakage_power"] == pytest.approx(0.0045, abs=1e-12)


def test_missing_leakage_fails(tmp_path, design):
    with pytest.raises(LibertyError, match="no leakage measured"):
        written(tmp_path, design, tables=dict(design[3], leakage=[]))


# THREE-STATE OUTPUT

def three_state_design():
    """Y = A when EN is high, Z when EN is low, with fake tables."""
    truth = {(0, 0): "Z", (0, 1): "0", (1, 0): "Z", (1, 1): "1"}
    found = Recognition("tbuf_test", ["A", "EN"], ["Y"], {"Y": truth}, {"Y": "(A)"}, {"Y": "!EN"})
    states = enumerate_arcs(found)
    generator = np.random.default_rng(3)
    shape = (len(GRID["slews"]), len(GRID["loads"]))
    entries = []
    for state in states:
        edges = {}
        for related_edge, table_edge in state.edges:
            disable = state.timing_type == "three_state_disable"
            edges[table_edge] = {"related_edge": related_edge,
                                 "delay": generator.uniform(0.05, 0.5, shape).round(6).tolist(),
                                 "transition": None if disable else generator.uniform(0.02, 0.3, shape).round(6).tolist()}
        entries.append({"related_pin": state.related_pin, "pin": state.pin, "timing_type": state.timing_type,
                        "timing_sense": state.timing_sense, "when": state.when, "tables": edges})
    tables = {"run": "test-run", "grid": GRID, "states": entries,
              "pin_capacitance": {"A": {"rise": 0.002, "fall": 0.002}, "EN": {"rise": 0.004, "fall": 0.0041}},
              "output_capacitance": {"Y": {"rise": 0.0052, "fall": 0.0047}},
              "leakage": [{"when": "!A&!EN", "value": 0.003}]}
    return found, group_states(states), tables


def test_three_state_output_has_capacitance_and_disable_delays(tmp_path):
    found, groups, tables = three_state_design()
    path = write_liberty(tmp_path / "tbuf.lib", "tbuf_test", CORNER, found, groups, tables, 5.0, "test")
    output = parse_liberty(path.read_text()).get_group("cell", "tbuf_test").get_group("pin", "Y")
    assert output["capacitance"] == pytest.approx(0.0052, abs=1e-10)
    assert text(output["three_state"]) == "!EN"
    kinds = {text(group["timing_type"]): group for group in output.get_groups("timing")}
    assert set(kinds) == {"combinational", "three_state_enable", "three_state_disable"}
    disable = kinds["three_state_disable"]
    for edge in ("rise", "fall"):
        assert disable.get_group(f"cell_{edge}").get_array("index_1")[0] == pytest.approx(GRID["slews"])
        scalar = disable.get_group(f"{edge}_transition")
        assert [text(arg) for arg in scalar.args] == ["scalar"]
        assert scalar.get_array("values").tolist() == [[0.0]]
    assert kinds["three_state_enable"].get_group("rise_transition").get_array("values").shape == (3, 4)


def test_three_state_output_without_capacitance_fails(tmp_path):
    found, groups, tables = three_state_design()
    with pytest.raises(LibertyError, match="no capacitance measured for three-state output Y"):
        write_liberty(tmp_path / "tbuf.lib", "tbuf_test", CORNER, found, groups, dict(tables, output_capacitance={}),
                      5.0, "test")


# AREA

LEF = """MACRO other_cell
  CLASS CORE ;
  SIZE 1.38 BY 2.72 ;
END other_cell
MACRO {name}
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 3.22 BY 2.72 ;
END {name}
END LIBRARY
"""


def test_lef_area(tmp_path):
    lef = tmp_path / "cells.lef"
    lef.write_text(LEF.format(name=CELL))
    assert lef_area(CELL, lef) == pytest.approx(8.7584, rel=1e-12)
    with pytest.raises(LibertyError, match=f"{lef}: no SIZE for MACRO missing_cell"):
        lef_area("missing_cell", lef)
    with pytest.raises(LibertyError, match="no SIZE for MACRO a21oi"):
        lef_area("a21oi", lef)


def test_lef_macro_without_size_fails(tmp_path):
    lef = tmp_path / "cells.lef"
    lef.write_text(f"MACRO {CELL}\n  CLASS CORE ;\nEND {CELL}\n" + LEF.format(name="next_cell"))
    with pytest.raises(LibertyError, match=f"no SIZE for MACRO {CELL}"):
        lef_area(CELL, lef)
