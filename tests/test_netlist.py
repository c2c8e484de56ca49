import os
import time
from pathlib import Path

import pytest

from pimro.netlist import NetlistError, kit_devices, read_cell, read_netlist

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
EXTRACTED = ROOT / "build/extracted/sky130_fd_sc_hd__xnor2_1.spice"
NFET = "sky130_fd_pr__nfet_01v8"


def write(tmp_path, text, name="deck.spice"):
    path = tmp_path / name
    path.write_text(text)
    return path


def fails_at(path, line, words, name=None):
    with pytest.raises(NetlistError) as error:
        read_cell(path, name) if name else read_netlist(path)
    assert str(error.value).startswith(f"{Path(path).resolve()}:{line}: ")
    assert words in str(error.value)


# SIZES

def test_three_size_forms_read_equal():
    cells = read_netlist(CASES / "sizes.spice")
    devices = [(m.drain, m.gate, m.source, m.body, m.model, m.w, m.l) for cell in cells.values() for m in cell.mosfets]
    assert len(devices) == 3
    assert set(devices) == {("Y", "A", "VGND", "VNB", NFET, 0.65, 0.15)}


@pytest.mark.parametrize("size, width", [("99.99", 99.99), ("100.01", None), ("0.1", 0.1), ("0.099", None),
                                         ("100000u", 0.1), ("99999u", None), ("0.65u", None)])
def test_size_limits(tmp_path, size, width):
    path = write(tmp_path, f".subckt c A Y VGND VNB\nX0 Y A VGND VNB {NFET} w={size} l=0.15\n.ends\n")
    if width:
        assert read_cell(path, "c").mosfets[0].w == width
    else:
        fails_at(path, 2, "outside 0.1 um to 100 um")


# ERRORS WITH FILE AND LINE

def test_garbled_line(tmp_path):
    fails_at(write(tmp_path, f".subckt c A Y VGND VNB\nX0 Y A VGND VNB {NFET} w=0.65 l=0.15\nQ1 what\n.ends\n"),
             3, "cannot read line")


@pytest.mark.parametrize("cell, message", [("negative_width", "w=-1 is negative"), ("zero_length", "l=0 is zero"),
                                           ("negative_name", "w=wneg (-0.35) is negative")])
def test_negative_or_zero_size_says_so(cell, message):
    with pytest.raises(NetlistError) as error:
        read_cell(CASES / "size_sign.spice", cell)
    assert str(error.value).endswith(f": {message}")
    assert "unit" not in str(error.value)


def test_garbled_value(tmp_path):
    fails_at(write(tmp_path, f".subckt c A Y VGND VNB\n\nX0 Y A VGND VNB {NFET} w=0.6.5 l=0.15\n.ends\n"),
             3, "cannot read value")


def test_unknown_device(tmp_path):
    fails_at(write(tmp_path, ".subckt c A Y VGND VNB\nX0 Y A VGND VNB sky130_fd_pr__nfet_05v0 w=0.65 l=0.15\n.ends\n"),
             2, "not a MOSFET subcircuit of the kit's model files")


def test_m_card_fails_at_its_line():
    fails_at(CASES / "m_card.spice", 3, "devices must be X instances of the kit's subcircuits", "m_inv")


def test_device_types_come_from_the_kit_model_files():
    devices = kit_devices()
    assert devices["sky130_fd_pr__nfet_01v8"] == "n" and devices["sky130_fd_pr__pfet_01v8_hvt"] == "p"
    # g5v0d10v5 was outside the reader's old fixed table; g5v0d16v0 places a _base subcircuit
    assert devices["sky130_fd_pr__nfet_g5v0d10v5"] == "n" and devices["sky130_fd_pr__pfet_g5v0d16v0"] == "p"
    assert [m.polarity for m in read_cell(CASES / "hv_inv.spice", "hv_inv").mosfets] == ["n", "p"]


def test_model_library_without_tt_section_fails(tmp_path):
    library = write(tmp_path, "* no sections\n.lib ss\n.endl\n", "models.lib.spice")
    with pytest.raises(NetlistError) as error:
        kit_devices(library)
    assert str(error.value) == f"{library}: no .lib tt section"


def test_missing_subcircuit(tmp_path):
    fails_at(write(tmp_path, "* top\n.subckt c A Y VGND VNB VPB VPWR\nx1 A Y VGND VNB VPB VPWR inv\n.ends\n"),
             3, "inv is not defined", "c")


def test_missing_ends(tmp_path):
    fails_at(write(tmp_path, f"\n.subckt c A Y VGND VNB\nX0 Y A VGND VNB {NFET} w=0.65 l=0.15\n"), 2, "has no .ends")


def test_ends_without_subckt(tmp_path):
    fails_at(write(tmp_path, f".subckt c A Y VGND VNB\nX0 Y A VGND VNB {NFET} w=0.65 l=0.15\n.ends\n.ends\n"),
             4, ".ends with no open .subckt")


def test_subckt_inside_subckt(tmp_path):
    fails_at(write(tmp_path, ".subckt c A Y VGND VNB\n.subckt d A\n.ends\n"), 2, "missing .ends")


def test_missing_file_has_no_line(tmp_path):
    with pytest.raises(NetlistError) as error:
        read_netlist(tmp_path / "absent.spice")
    assert str(error.value).startswith(f"{tmp_path / 'absent.spice'}: cannot read ")
    fails_at(write(tmp_path, "* top\n.include absent.spice\n"), 2, "cannot read")


def test_missing_cell_gives_the_absolute_path(monkeypatch):
    monkeypatch.chdir(CASES)
    with pytest.raises(NetlistError) as error:
        read_cell("nand2_cell.spice", "nand3")
    assert str(error.value) == f"{CASES.resolve() / 'nand2_cell.spice'}: no subcircuit nand3 (subcircuits: nand2)"


@pytest.mark.parametrize("case, port", [("port_twice", "A is listed twice"),
                                        ("port_case", "a is listed twice (as A, ngspice ignores case)")])
def test_port_listed_twice(case, port):
    fails_at(CASES / f"{case}.spice", 2, f"port {port}", case)


# HIERARCHY

def test_include_and_flatten():
    cell = read_cell(CASES / "and2_hier.spice", "and2_hier")
    assert cell.ports == ["A", "B", "X", "VGND", "VNB", "VPB", "VPWR"]
    nets = {net for m in cell.mosfets for net in (m.drain, m.gate, m.source)}
    assert nets == {"A", "B", "nx", "X", "x1_n", "VGND", "VPWR"}
    assert {m.name for m in cell.mosfets} >= {"x1_XN1", "x2_XP"}
    assert Path(cell.mosfets[0].file).name == "nand2_cell.spice"
    assert [(p.kind, p.a, p.b, p.value) for p in cell.passives] == [("C", "X", "VGND", pytest.approx(2e-15))]


# KIT AND EXTRACTED NETLISTS

def test_kit_read_time():
    start = time.perf_counter()
    cell = read_cell(KIT, "sky130_fd_sc_hd__ebufn_2")
    assert time.perf_counter() - start < 1.0
    assert len(cell.mosfets) == 12


def test_xnor2_kit_equals_extracted():
    def devices(cell):
        return sorted((m.polarity, m.model, m.w, m.l, m.gate.rstrip("#"), m.body,
                       tuple(sorted(net.rstrip("#") for net in (m.drain, m.source)))) for m in cell.mosfets)

    kit = read_cell(KIT, "sky130_fd_sc_hd__xnor2_1")
    extracted = read_cell(EXTRACTED, "sky130_fd_sc_hd__xnor2_1")
    assert kit.ports == extracted.ports
    assert devices(kit) == devices(extracted)
