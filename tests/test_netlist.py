import os
import time
from pathlib import Path

import pytest

from pimro.corners import corner
from pimro.netlist import NetlistError, _cards, kit_devices, read_cell, read_netlist
from pimro.spice import header, run_batch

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


# COMMENTS

def test_inline_comments_read():
    cell = read_cell(CASES / "inline_comments.spice", "inline_comments")
    assert cell.ports == ["A", "Y", "VGND", "VNB", "VPB", "VPWR"]
    assert [(m.name, m.model, m.w, m.l) for m in cell.mosfets] == [
        ("XN", NFET, 0.65, 0.15), ("XP", "sky130_fd_pr__pfet_01v8_hvt", 1.0, 0.15), ("XK", NFET, 0.42, 0.15)]
    assert [(p.name, p.a, p.b, p.value) for p in cell.passives] == [("R1", "A", "n$1", 10e3),
                                                                    ("R2", "n$1", "VGND", 20e3)]


@pytest.mark.parametrize("line, words", [
    ("X1 a b ; c", ["X1", "a", "b"]),
    ("X1 a b;c", ["X1", "a", "b"]),
    ("X1 a // c", ["X1", "a"]),
    ("X1 a//b c", ["X1", "a"]),
    ("X1 a $ c", ["X1", "a"]),
    ("X1 a\t$c", ["X1", "a"]),
    ("X1 a,$ c", ["X1", "a,"]),
    ("X1 a$b $c", ["X1", "a$b"]),
    ("X1 a -- c", ["X1", "a", "--", "c"]),
    ("X1 w = 1", ["X1", "w=1"]),
])
def test_comment_rule(tmp_path, line, words):
    assert [card.words for card in _cards(write(tmp_path, f"{line}\n+ m=1 ; n\n   // only a comment\n"))] == [
        words + ["m=1"]]


def test_line_beginning_with_dollar(tmp_path):
    with pytest.raises(NetlistError) as error:
        _cards(write(tmp_path, "* top\n  $ comment\n"))
    assert str(error.value) == f"{tmp_path / 'deck.spice'}:2: a line may not begin with $ (begin a comment line with *)"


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


# NGSPICE READS THE SAME

@pytest.fixture(scope="module")
def ngspice_reading(tmp_path_factory):
    """Widths, lengths, values and the current drawn from A, as ngspice reads the cases."""
    names = ("inline_comments",)
    cells = [read_cell(CASES / f"{name}.spice", name) for name in names]
    lines = ["* PIMRO reader cases", header(corner("tt_025C_1v80"), [CASES / f"{name}.spice" for name in names]),
             "VPWR VPWR 0 1.8", "VGND VGND 0 0"]
    lines += [f"VA{index} A{index} 0 1.8\nX{index} A{index} Y{index} VGND VGND VPWR VPWR {cell.name}"
              for index, cell in enumerate(cells)]
    lines += [".control", 'echo "PIMRO_START"', "op"]
    runs = []
    for index, cell in enumerate(cells):
        for m in cell.mosfets:
            device = f"@m.x{index}.{m.name}.m{m.model}".lower()
            runs.append(f"{cell.name}.{m.name}")
            lines += [f"let width = {device}[w]", f"let length = {device}[l]",
                      f'echo "PIMRO run={runs[-1]} w=$&width l=$&length"']
        for p in cell.passives:
            runs.append(f"{cell.name}.{p.name}")
            quantity = {"R": "resistance", "C": "capacitance"}[p.kind]
            lines += [f"let value = @{p.kind.lower()}.x{index}.{p.name}[{quantity}]".lower(),
                      f'echo "PIMRO run={runs[-1]} value=$&value"']
        runs.append(f"{cell.name}.current")
        lines += [f"let current = -va{index}#branch", f'echo "PIMRO run={runs[-1]} current=$&current"']
    lines += ["quit", ".endc", ".end", ""]
    result = run_batch("\n".join(lines), tmp_path_factory.mktemp("reader") / "run", runs)
    return {cell.name: cell for cell in cells}, {row["run"]: row for row in result.rows}


@pytest.mark.spice
@pytest.mark.parametrize("name", ["inline_comments"])
def test_ngspice_reads_the_same(ngspice_reading, name):
    cells, rows = ngspice_reading
    cell = cells[name]
    digits = 1e-5  # echo prints six digits
    for m in cell.mosfets:
        row = rows[f"{name}.{m.name}"]
        assert (row["w"], row["l"]) == (pytest.approx(m.w * 1e-6, rel=digits), pytest.approx(m.l * 1e-6, rel=digits))
    for p in cell.passives:
        assert rows[f"{name}.{p.name}"]["value"] == pytest.approx(p.value, rel=digits)

    # A sees only the resistors to VGND, in series through n$1 in the comment case
    path = sum(p.value for p in cell.passives if p.name in ("R1", "R2"))
    assert rows[f"{name}.current"]["current"] == pytest.approx(1.8 / path, rel=digits)
