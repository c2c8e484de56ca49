import json
import os
import re
from pathlib import Path

import pytest

from pimro import cli
from pimro.logic import LogicError, recognise
from pimro.flow import kit_lef
from pimro.netlist import NetlistError, read_cell
from pimro.roles import RoleError, from_lef, from_options
from pimro.spice import header, run_batch
from pimro.corners import corner
from pimro.sweep import Sweep
from pimro.text import plural

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent
SMALL_GRID = ["--slews", "0.01", "0.5", "--loads", "0.0005", "0.05"]


def refuse(cell, nets, inputs, outputs, vectors):
    raise AssertionError(f"{cell.name} asked for a sweep at {vectors}")


def cell(file, name):
    return read_cell(CASES / file, name)


def run(capsys, *argv):
    status = cli.main(list(argv))
    out, err = capsys.readouterr()
    return status, out, [line for line in err.splitlines() if not re.match(r"pimro( \w+)?: batch ", line)]


# THE RULE

def test_short_at_every_vector_fails_naming_vector_devices_and_current(tmp_path):
    with pytest.raises(LogicError) as failure:
        recognise(cell("short_inv.spice", "short_inv"), sweep=Sweep(tmp_path))
    text = str(failure.value)
    assert re.fullmatch(r"short_inv: at A=0 a conducting path joins VPWR to VGND through XS, and ngspice draws "
                        r"(\d+) uA from VPWR there at 1.80 V; 2 of 2 input vectors have such a path\. A cell that "
                        r"is ratioed by design is read with --ratioed", text), text
    assert "PIMRO run=v0 " in (tmp_path / "ngspice.log").read_text()


def test_fight_of_pull_up_and_pull_down_fails_even_where_the_ratio_decides_it():
    """A=1 B=0 and A=0 B=1 each conduct both ways; without a sweep the current is said to be unmeasured."""
    with pytest.raises(LogicError, match=r"nand_nor_fight: at A=0 B=1 a conducting path joins VPWR to VGND "
                                         r"through XPA XNB, and its current was not measured .* 2 of 4 input "
                                         r"vectors have such a path"):
        recognise(cell("nand_nor_fight.spice", "nand_nor_fight"), sweep=False)


def test_restorer_against_an_input_is_no_static_path():
    """The restorer of npass_restore fights the pass device, whose far end is the input, not a ground."""
    restore = cell("npass_restore.spice", "npass_restore")
    recognition = recognise(restore, {"NGATE": "VPWR"}, from_options(restore, bias=("NGATE",), signals=("A",)),
                            refuse)
    assert recognition.static == {}


def test_accepted_paths_keep_the_switch_levels_and_run_no_ngspice():
    recognition = recognise(cell("nand_nor_fight.spice", "nand_nor_fight"), sweep=refuse, static="accept")
    assert {vector: path.devices for vector, path in recognition.static.items()} == {
        (0, 1): ("XPA", "XNB"), (1, 0): ("XPB", "XNA")}
    assert recognition.function["Y"] == "(!A&!B)"


def test_unknown_rule_or_settling_without_a_sweep_fails():
    with pytest.raises(LogicError, match="static path rule 'ratioed' is not one of fail, settle, accept"):
        recognise(cell("short_inv.spice", "short_inv"), static="ratioed")
    with pytest.raises(LogicError, match="must be settled in ngspice, and no sweep was allowed"):
        recognise(cell("short_inv.spice", "short_inv"), sweep=False, static="settle")


# RATIOED CELLS

def test_two_static_vectors_in_both_orders_of_the_inputs(tmp_path):
    """The two vectors draw different currents, and each keeps its own with the ports in either order."""
    found = {}
    for name in ("nand_nor_fight", "nand_nor_fight_ba"):
        recognition = recognise(cell("nand_nor_fight.spice", name), sweep=Sweep(tmp_path / name), static="settle")
        for vector, path in recognition.static.items():
            levels = dict(zip(recognition.inputs, vector))
            found.setdefault((levels["A"], levels["B"]), []).append((path.devices, round(path.amps, 9),
                                                                     dict(path.volts)["Y"]))
        assert recognition.function["Y"] in ("(!A&!B)", "(!B&!A)")
    assert sorted(found) == [(0, 1), (1, 0)]
    (one_devices, one_amps, one_volts), again = found[(0, 1)]
    assert one_devices == ("XPA", "XNB") and again[0] == one_devices
    assert abs(again[1] - one_amps) < 1e-9 and abs(again[2] - one_volts) < 1e-6
    (other_devices, other_amps, _), again = found[(1, 0)]
    assert other_devices == ("XPB", "XNA") and abs(again[1] - other_amps) < 1e-9
    assert other_amps > 1.2 * one_amps


@pytest.mark.parametrize("name,accepted", [("pseudo_inside", True), ("pseudo_past", False)])
def test_ratioed_low_level_just_inside_and_just_past_a_tenth_of_the_supply(tmp_path, name, accepted):
    pseudo = cell("pseudo_nmos.spice", name)
    if accepted:
        recognition = recognise(pseudo, sweep=Sweep(tmp_path), static="settle")
        level = dict(recognition.static[(1,)].volts)["Y"]
        assert 0.17 < level <= 0.18
        assert recognition.function["Y"] == "!A"
    else:
        with pytest.raises(LogicError, match=r"pseudo_past: at A=1, where a conducting path joins VPWR to VGND, "
                                             r"Y settles at 0\.18\d V with \d+\.\d uA from VPWR, further than 10% "
                                             r"of 1.80 V from a rail, so it is no logic level"):
            recognise(pseudo, sweep=Sweep(tmp_path), static="settle")


def test_static_current_and_level_agree_with_an_operating_point(tmp_path):
    """A second simulation: .op of the same netlists at the same vectors, against the sweep's readings."""
    short = recognise(cell("short_inv.spice", "short_inv"), sweep=Sweep(tmp_path / "short"), static="settle")
    pseudo = recognise(cell("pseudo_nmos.spice", "pseudo_inside"), sweep=Sweep(tmp_path / "pseudo"),
                       static="settle")
    typical = corner("tt_025C_1v80")
    deck = "\n".join([
        "* PIMRO static current check", header(typical, [CASES / "short_inv.spice", CASES / "pseudo_nmos.spice"]),
        "V1 P1 0 1.8", "V2 P2 0 1.8", "VH H 0 1.8", "VL L 0 0",
        "X1 L Y1 0 0 P1 P1 short_inv", "X2 H Y2 0 0 P2 P2 pseudo_inside",
        ".control", "echo \"PIMRO_START\"", "op",
        "echo \"PIMRO run=op short=$&i(V1) pseudo=$&i(V2) level=$&v(Y2)\"", "quit", ".endc", ".end", ""])
    (row,) = run_batch(deck, tmp_path / "op", ["op"]).rows
    assert short.static[(0,)].amps == pytest.approx(-row["short"], rel=0.01)
    assert pseudo.static[(1,)].amps == pytest.approx(-row["pseudo"], rel=0.01)
    assert dict(pseudo.static[(1,)].volts)["Y"] == pytest.approx(row["level"], abs=0.002)


# GATES DRIVEN BY NOTHING

def test_gate_net_driven_by_nothing_is_named():
    with pytest.raises(LogicError, match=r"floating_gate: net nb is the gate of XN2 \(.*floating_gate\.spice:4\) "
                                         r"and nothing drives it"):
        recognise(cell("floating_gate.spice", "floating_gate"), sweep=refuse)


# COMMAND LINE

def test_read_fails_on_a_short_and_prints_ratioed_vectors_with_the_option(capsys):
    netlist = str(CASES / "short_inv.spice")
    status, _, err = run(capsys, "read", netlist, "--cell", "short_inv")
    assert status == 1 and len(err) == 1
    assert err[0].startswith("pimro read: short_inv: at A=0 a conducting path joins VPWR to VGND through XS")
    status, out, _ = run(capsys, "read", str(CASES / "nand_nor_fight.spice"), "--cell", "nand_nor_fight",
                         "--ratioed")
    assert status == 0
    assert re.search(r"^static current at 2 input vectors \(accepted with --ratioed; ngspice at tt, 25 C, "
                     r"1\.80 V\):\n  A=0 B=1: Y at 0\.0\d\d V, \d+\.\d uA from VPWR through XPA XNB\n"
                     r"  A=1 B=0: Y at 0\.0\d\d V, \d+\.\d uA from VPWR through XPB XNA$", out, re.M), out


def test_characterise_stops_on_a_short_before_any_batch(capsys, tmp_path):
    status, _, err = run(capsys, "characterise", str(CASES / "short_inv.spice"), "--cell", "short_inv",
                         "--corner", "tt_025C_1v80", "--out", str(tmp_path / "out"), *SMALL_GRID)
    assert status == 1 and "a conducting path joins VPWR to VGND through XS" in err[0]
    assert not (tmp_path / "out").exists()


def test_characterised_ratioed_cell_leaks_its_static_current(capsys, tmp_path):
    """The leakage of A=1 in the Liberty is the static current of the sweep times the supply, within 2%."""
    netlist = str(CASES / "pseudo_nmos.spice")
    status, out, err = run(capsys, "characterise", netlist, "--cell", "pseudo_inside", "--ratioed",
                           "--corner", "tt_025C_1v80", "--out", str(tmp_path / "out"), "--jobs", "2", *SMALL_GRID)
    assert status == 0, err
    recognition = recognise(cell("pseudo_nmos.spice", "pseudo_inside"), sweep=Sweep(tmp_path / "sweep"),
                            static="settle")
    run_id = re.search(r"\(run (\S+)\)", out).group(1)
    record = json.loads((ROOT / "build" / "runs" / run_id / "record.json").read_text())
    assert record["ratioed"] is True and record["static_vectors"] == 1
    tables = json.loads((tmp_path / "out" / "pseudo_inside__tt_025C_1v80.tables.json").read_text())
    leakage = {entry["when"]: entry["value"] for entry in tables["leakage"]}
    assert leakage["A"] == pytest.approx(recognition.static[(1,)].amps * 1.8 * 1e9, rel=0.02)
    assert leakage["!A"] < 1e-3 * leakage["A"]


def test_generators_draw_static_current_and_are_not_recognised(capsys):
    status, out, _ = run(capsys, "read", str(ROOT / "stages" / "pimro_vbn_gen.spice"))
    assert status == 0
    assert re.search(r"^a bias generator with no logic; VBN at 1\.80 V: \d\.\d{3} V", out, re.M), out


def test_wording_counts_one_device_and_one_state(capsys):
    status, out, _ = run(capsys, "read", str(CASES / "pseudo_nmos.spice"))
    assert status == 0
    assert "2 subcircuits in" in out and ", 2 devices" in out
    status, out, _ = run(capsys, "read", str(CASES / "pullup_only.spice"))
    assert status == 0 and re.search(r", 1 device$", out, re.M), out
    status, out, _ = run(capsys, "read", str(CASES / "pseudo_nmos.spice"), "--cell", "pseudo_inside", "--ratioed")
    assert "arcs: 1 sensitising state\n" in out and "static current at 1 input vector " in out


def test_kit_cells_have_no_static_path_and_no_undriven_gate():
    """Every subcircuit of the kit's hd netlist built from MOSFETs alone, through the switch model only."""
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    names = re.findall(r"^\.subckt\s+(\S+)", kit.read_text(), re.M | re.I)
    recognised, failures = 0, {}
    for name in names:
        try:
            subcircuit = read_cell(kit, name)
        except NetlistError:
            continue
        try:
            recognise(subcircuit, roles=from_lef(subcircuit, kit_lef()), sweep=False)
            recognised += 1
        except (LogicError, RoleError) as error:
            failures[name] = str(error)
    assert (recognised, len(failures)) == (330, 37)
    assert all("needs exactly one power supply" in text or "no output pin driven from a rail" in text
               for text in failures.values()), failures


def test_plural_only_for_counts_other_than_one():
    assert [plural(count, "batch", "batches") for count in (0, 1, 2)] == ["0 batches", "1 batch", "2 batches"]
    assert plural(1, "ngspice process", "ngspice processes") == "1 ngspice process"
    assert plural(3, "device") == "3 devices"
