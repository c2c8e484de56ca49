from pathlib import Path

import pytest

from pimro import flow
from pimro.netlist import Mosfet, Subcircuit, read_cell
from pimro.roles import RoleError, from_lef, from_options, from_stage_file, lef_supplies

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent
KIT_SUPPLIES = (("VGND", "primary_ground"), ("VNB", "pwell"), ("VPB", "nwell"), ("VPWR", "primary_power"))


def device(name, drain, gate, source, body, polarity):
    return Mosfet(name, drain, gate, source, body, f"sky130_fd_pr__{polarity}fet_01v8", polarity, 1.0, 0.15, "", 0)


# KIT CELLS FROM THE LEF

def test_kit_supplies_come_from_the_lef():
    cell = read_cell(ROOT / "build/extracted/sky130_fd_sc_hd__ebufn_2.spice", "sky130_fd_sc_hd__ebufn_2")
    roles = from_lef(cell, flow.kit_lef())
    assert sorted(roles.supplies) == sorted(KIT_SUPPLIES)
    assert roles.source.startswith(str(flow.kit_lef()) + ":")
    assert roles.bench_ports(("A", "VPB", "VGND")) == ("A", "VPB", "VGND")


def test_lef_without_the_macro_or_its_supplies_fails(tmp_path):
    cell = read_cell(CASES / "nand2_cell.spice", "nand2")
    lef = tmp_path / "cells.lef"
    lef.write_text("VERSION 5.7 ;\nMACRO other\nEND other\n")
    with pytest.raises(RoleError, match=r"cells.lef:0: no MACRO nand2"):
        from_lef(cell, lef)
    lef.write_text("VERSION 5.7 ;\nMACRO nand2\n  PIN A\n    USE SIGNAL ;\n  END A\nEND nand2\n")
    with pytest.raises(RoleError, match=r"cells.lef:2: MACRO nand2 has no pin with USE POWER or USE GROUND"):
        from_lef(cell, lef)
    with pytest.raises(RoleError, match="cannot read"):
        from_lef(cell, tmp_path / "missing.lef")


# STAGES FROM THEIR DATA FILE

def test_stage_supplies_come_from_the_data_file():
    cell = read_cell(ROOT / "stages/pimro_inv.spice", "pimro_inv")
    roles = from_stage_file(cell, ROOT / "stages/pimro_inv.toml")
    assert sorted(roles.supplies) == sorted(KIT_SUPPLIES) and roles.bias == () and roles.signals == ()


@pytest.mark.parametrize("text, message", [
    ("[ports]\nsupply = [\"VGND=ground\", \n", r"stage.toml:\d+: "),
    ("[other]\n", r"stage.toml:0: no \[ports\] table with a supply list"),
    ("[ports]\nsupply = [\"VGND\"]\ninput = [\"A\"]\n", r"stage.toml:0: unknown key input in \[ports\]"),
    ("[ports]\nsupply = [\"VGND=ground\", \"VPWR=power\", \"VDD=power\"]\n", r"supply VDD is not a port"),
])
def test_garbled_stage_file_fails_with_its_name(tmp_path, text, message):
    cell = read_cell(CASES / "nand2_cell.spice", "nand2")
    (tmp_path / "stage.toml").write_text(text)
    with pytest.raises(RoleError, match=message):
        from_stage_file(cell, tmp_path / "stage.toml")
    with pytest.raises(RoleError, match="stage data file not found"):
        from_stage_file(cell, tmp_path / "missing.toml")


# TYPES FROM THE DEVICES

def test_a_supply_on_both_device_types_must_be_declared():
    cell = Subcircuit("mixed", ["A", "Y", "VDD", "VSS"], [
        device("p", "Y", "A", "VDD", "VDD", "p"), device("n", "Y", "A", "VSS", "VDD", "n")], [], "", 0)
    with pytest.raises(RoleError, match="VDD of mixed reaches both nfet and pfet terminals"):
        from_options(cell, ["VDD", "VSS"])
    roles = from_options(cell, ["VDD=power", "VSS"])
    assert roles.supplies == (("VDD", "primary_power"), ("VSS", "primary_ground"))
    assert roles.bench_ports(cell.ports) == ("A", "Y", "VPWR", "VGND")


def test_body_only_supplies_are_wells_in_either_order():
    ports = ["A", "Y", "VDD", "VSS", "NW", "PW"]
    devices = [device("p", "Y", "A", "VDD", "NW", "p"), device("n", "Y", "A", "VSS", "PW", "n")]
    for order in (devices, devices[::-1]):
        roles = from_options(Subcircuit("c", ports, order, [], "", 0), ["PW", "NW", "VSS", "VDD"])
        assert roles.supplies == (("VDD", "primary_power"), ("VSS", "primary_ground"), ("NW", "nwell"),
                                  ("PW", "pwell"))


def test_two_power_pins_fail():
    cell = Subcircuit("c", ["A", "Y", "VDD", "VDD2", "VSS"], [
        device("p", "Y", "A", "VDD", "VDD", "p"), device("p2", "Y", "A", "VDD2", "VDD2", "p"),
        device("n", "Y", "A", "VSS", "VSS", "n")], [], "", 0)
    with pytest.raises(RoleError, match="needs exactly one power supply, found 2"):
        from_options(cell, ["VDD", "VDD2", "VSS"])


# ONE READER OF THE LEF

def test_lef_area_and_supplies_read_one_macro(tmp_path):
    from pimro.liberty import LibertyError, lef_area
    assert lef_area("sky130_fd_sc_hd__xnor2_1", flow.kit_lef()) == pytest.approx(3.22 * 2.72)
    lef = tmp_path / "cells.lef"
    lef.write_text("MACRO c\n  PIN VPWR\n    USE POWER ;\n  END VPWR\nEND c\n")
    with pytest.raises(LibertyError, match=r"cells.lef: no SIZE for MACRO c"):
        lef_area("c", lef)
    assert lef_supplies("c", lef) == ({"VPWR": "power"}, f"{lef}:1")
    with pytest.raises(LibertyError, match=r"missing.lef:0: cannot read"):
        lef_area("c", tmp_path / "missing.lef")
