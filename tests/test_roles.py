import re
from pathlib import Path

import pytest

from pimro import flow
from pimro.netlist import Mosfet, Subcircuit, read_cell
from pimro.roles import STAGE_FILE, RoleError, from_lef, from_options, from_stage_file, lef_supplies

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
    with pytest.raises(RoleError, match=r"cells.lef: no MACRO nand2"):
        from_lef(cell, lef)
    lef.write_text("VERSION 5.7 ;\nMACRO nand2\n  PIN A\n    USE SIGNAL ;\n  END A\nEND nand2\n")
    with pytest.raises(RoleError, match=r"cells.lef:2: MACRO nand2 has no pin with USE POWER or USE GROUND"):
        from_lef(cell, lef)
    with pytest.raises(RoleError, match="cannot read"):
        from_lef(cell, tmp_path / "missing.lef")


# STAGES FROM THE DATA FILE

def test_every_stage_port_has_a_role_in_the_data_file():
    for netlist in sorted((ROOT / "stages").glob("*.spice")):
        cell = read_cell(netlist, netlist.stem)
        roles = from_stage_file(cell)
        assert roles.source.startswith(f"{STAGE_FILE}:")
        declared = ([pin for pin, _ in roles.supplies] + list(roles.bias) + list(roles.signals) + list(roles.inputs)
                    + list(roles.outputs) + list(roles.bias_outputs))
        assert sorted(declared) == sorted(cell.ports), cell.name


def test_stage_roles_are_those_declared():
    roles = from_stage_file(read_cell(ROOT / "stages/pimro_inv.spice", "pimro_inv"))
    assert sorted(roles.supplies) == sorted(KIT_SUPPLIES) and roles.bias == () and roles.signals == ()
    assert roles.inputs == ("A",) and roles.outputs == ("Y",)
    roles = from_stage_file(read_cell(ROOT / "stages/pimro_npass_inv.spice", "pimro_npass_inv"))
    assert roles.bias == ("NGATE",) and roles.signals == ("A",) and roles.inputs == () and roles.outputs == ("Y",)
    roles = from_stage_file(read_cell(ROOT / "stages/pimro_vbn_gen.spice", "pimro_vbn_gen"))
    assert roles.bias_outputs == ("VBN",) and roles.supply("nwell") is None


PORTS = """# roles of two cells
[other]
supply = ["VGND=ground"]

[nand2]
supply = [
    "VGND=ground", "VNB=pwell",
    "VPB=nwell", "VPWR=power",
]
input = ["A", "B"]  # two inputs
output = ["Y"]
"""


@pytest.mark.parametrize("old, new, line, message", [
    (None, None, None, "stage data file not found"),
    ('["A", "B"]', '["A" "B"]', 10, "Unclosed array"),
    ("[nand2]", "[nand3]", None, r"no table \[nand2\] \(cells nand3, other\)"),
    ("output =", "outputs =", 11, r"unknown key outputs in \[nand2\]"),
    ('["Y"]', '"Y"', 11, r"output of \[nand2\] is not a list of strings"),
    ("VPWR=power", "VDD=power", 8, r"supply VDD is not a port of nand2 \(ports A B Y VGND VNB VPB VPWR\)"),
    ('output = ["Y"]', 'output = ["Y"]\nbias = [\n    "A",\n]', 13,
     r"A of nand2 is declared bias pin here and input on line 10"),
    ('["A", "B"]', '["A"]', 5, r"B of nand2 declared in no role"),
])
def test_stage_file_fault_names_the_file_and_line(tmp_path, old, new, line, message):
    cell = read_cell(CASES / "nand2_cell.spice", "nand2")
    path = tmp_path / "ports.toml"
    if old:
        assert old in PORTS
        path.write_text(PORTS.replace(old, new))
    with pytest.raises(RoleError) as error:
        from_stage_file(cell, path)
    assert str(error.value).startswith(f"{path}:{line}: " if line else f"{path}: ")
    assert re.search(message, str(error.value))


def test_stage_file_fault_without_a_table_header_has_no_line(tmp_path):
    cell = read_cell(CASES / "nand2_cell.spice", "nand2")
    path = tmp_path / "ports.toml"
    path.write_text('nand2 = {supply = ["VGND=ground", "VNB=pwell", "VPB=nwell", "VPWR=power"], inputs = ["A", "B"]}\n')
    with pytest.raises(RoleError, match=rf"^{re.escape(str(path))}: unknown key inputs in \[nand2\]"):
        from_stage_file(cell, path)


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
    with pytest.raises(LibertyError, match=r"missing.lef: cannot read"):
        lef_area("c", tmp_path / "missing.lef")
