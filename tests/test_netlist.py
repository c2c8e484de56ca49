import os
import time
from pathlib import Path

import pytest

from pimro.corners import corner
from pimro.netlist import (NGSPICE_FUNCTIONS, NGSPICE_VARIABLES, NetlistError, _cards, kit_devices, read_cell,
                           read_netlist)
from pimro.spice import SpiceError, header, run_batch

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


@pytest.mark.parametrize("cell, message", [
    ("negative_width", "w=-1 is negative"),
    ("zero_length", "l=0 is zero"),
    ("negative_name", "w=wneg (-0.35) is negative"),
    ("negative_arithmetic", "w={wn - 1} (-0.35) is negative"),
])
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
    ("X1 w={a + b} l='c * d' $ e", ["X1", "w={a + b}", "l='c * d'"]),
    ("X1 w = 1", ["X1", "w=1"]),
])
def test_comment_rule(tmp_path, line, words):
    assert [card.words for card in _cards(write(tmp_path, f"{line}\n+ m=1 ; n\n   // only a comment\n"))] == [
        words + ["m=1"]]


@pytest.mark.parametrize("line, message", [
    ("  $ comment", "a line may not begin with $ (begin a comment line with *)"),
    ("X1 w={a ; b}", "unbalanced {"),
    ("X1 w='a", "unbalanced '"),
    ("X1 w={{a}}", "unbalanced {"),
])
def test_unreadable_line(tmp_path, line, message):
    with pytest.raises(NetlistError) as error:
        _cards(write(tmp_path, f"* top\n{line}\n"))
    assert str(error.value) == f"{tmp_path / 'deck.spice'}:2: {message}"


# ARITHMETIC

def test_param_arithmetic_read():
    cell = read_cell(CASES / "param_arith.spice", "param_arith")
    assert [(m.name, m.w, m.l) for m in cell.mosfets] == [
        ("XN", pytest.approx(0.975), pytest.approx(0.15)), ("XP", pytest.approx(1.0), pytest.approx(0.15)),
        ("XK", pytest.approx(0.95), pytest.approx(0.15))]
    assert [(p.name, p.value) for p in cell.passives] == [
        ("RL", pytest.approx(3e3)), ("CL", pytest.approx(3e-15)), ("RA", pytest.approx(4e9 * 25.4e-6))]


def value_of(tmp_path, expression, params=".param wn=0.65 lx=0.15"):
    path = write(tmp_path, f"{params}\n.param a={expression}\n.subckt c A B\nR1 A B {{a}}\n.ends\n")
    return read_cell(path, "c").passives[0].value


# test_ngspice_evaluates_the_same has ngspice evaluate each of these expressions
ARITHMETIC = [
    ("{1/2*3}", 1.5), ("{8/2/2}", 2), ("{2-1-1}", 0), ("{1+2*3}", 7), ("{(1+2)*3-4/2}", 7),
    ("{-wn*2+1}", -0.3), ("{2*-3}", -6), ("{--2}", 2), ("{+-2}", -2), ("{2--3}", 5), ("{-(-wn)}", 0.65),
    ("{2*(-wn)}", -1.3), ("{- wn}", -0.65), ("{WN}", 0.65), ("'wn*0.5'", 0.325), ("' wn * 2 '", 1.3),
    ("{1u*1e6}", 1), ("{1meg/1e6}", 1), ("{2.5MEG}", 2.5e6), ("{5M}", 5e-3), ("{1e3k}", 1e6),
    ("{2ff*1e15}", 2), ("{1mil*1e6}", 1e3), ("{2e-1*3}", 0.6), ("{.5*2}", 1), ("{3.e0}", 3),
    ("wn", 0.65), ("1.5k", 1.5e3), ("1mil", 1e-3),
]


@pytest.mark.parametrize("expression, value", ARITHMETIC)
def test_arithmetic(tmp_path, expression, value):
    assert value_of(tmp_path, expression) == pytest.approx(value, abs=1e-12)


@pytest.mark.parametrize("expression, reason", [
    ("{sqrt(4)}", "function calls such as sqrt(...) are not accepted"),
    ("{wn**2}", "** is not accepted"),
    ("{wn^2}", "^ is not accepted"),
    ("{nosuch*2}", "unknown name nosuch"),
    ("{wn/0}", "division by zero"),
    ("{wn/(lx-lx)}", "division by zero"),
    ("{2*-wn}", "a sign after an operator must be followed by a number"),
    ("{wn - -lx}", "a sign after an operator must be followed by a number"),
    ("{-+2}", "a sign after an operator must be followed by a number"),
    ("{(wn}", "a ) is missing"),
    ("{wn)}", ") is not expected there"),
    ("{wn lx}", "lx is not expected there"),
    ("{1.5.3}", ".3 is not expected there"),
    ("{}", "it is empty"),
    ("{wn*}", "it ends early"),
    ("wn*2", "cannot read value 'wn*2'"),
    ("nosuch", "unknown name nosuch"),
])
def test_arithmetic_refused(tmp_path, expression, reason):
    with pytest.raises(NetlistError) as error:
        value_of(tmp_path, expression)
    assert str(error.value).startswith(f"{tmp_path / 'deck.spice'}:2: ")
    assert reason in str(error.value)
    assert "accepted" in str(error.value) or "unknown name" in reason


def test_param_order_scope_and_cycles(tmp_path):
    assert value_of(tmp_path, "{b*2}", ".param b=3") == 6
    path = write(tmp_path, ".param a={b*2}\n.param b=3\n.subckt c A B\n.param b=5\nR1 A B {a+b}\n.ends\n")
    assert read_cell(path, "c").passives[0].value == 11
    fails_at(write(tmp_path, ".param a={b}\n.param b={a}\n"), 1, "parameter a depends on itself")
    fails_at(write(tmp_path, ".param a=1\n.param a=2\n"), 2, "parameter a defined twice")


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
    names = ("inline_comments", "param_arith")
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
@pytest.mark.parametrize("name", ["inline_comments", "param_arith"])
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
    path = sum(p.value for p in cell.passives if p.name in ("R1", "R2", "RA"))
    assert rows[f"{name}.current"]["current"] == pytest.approx(1.8 / path, rel=digits)


def arithmetic_deck(expressions):
    lines = ["* PIMRO reader arithmetic", ".param wn=0.65 lx=0.15"]
    for index, expression in enumerate(expressions):
        lines += [f".param a{index}={expression}", f"V{index} n{index} 0 {{a{index}}}", f"R{index} n{index} 0 1"]
    lines += [".control", 'echo "PIMRO_START"', "op"]
    for index in range(len(expressions)):
        lines += [f"let value = v(n{index})", f'echo "PIMRO run=a{index} value=$&value"']
    return "\n".join(lines + ["quit", ".endc", ".end", ""])


@pytest.mark.spice
def test_ngspice_evaluates_the_same(tmp_path):
    result = run_batch(arithmetic_deck([expression for expression, _ in ARITHMETIC]), tmp_path / "run",
                       [f"a{index}" for index in range(len(ARITHMETIC))])
    rows = {row["run"]: row["value"] for row in result.rows}
    for index, (expression, _) in enumerate(ARITHMETIC):
        assert rows[f"a{index}"] == pytest.approx(value_of(tmp_path, expression), rel=1e-5, abs=1e-12), expression


@pytest.mark.spice
@pytest.mark.parametrize("expression", ["{2*-wn}", "{wn - -lx}", "{-+2}"])
def test_ngspice_refuses_a_sign_after_an_operator(tmp_path, expression):
    with pytest.raises(SpiceError, match=r"Formula\(\) error"):
        run_batch(arithmetic_deck([expression]), tmp_path / "run", ["a0"])


# NODE CASE AND RESERVED NAMES

def test_node_names_ignore_case_as_ngspice_does():
    cell = read_cell(CASES / "node_case.spice", "node_case")
    nets = {net for m in cell.mosfets for net in (m.drain, m.gate, m.source, m.body)}
    assert nets == {"A", "B", "Y", "VGND", "VNB", "VPB", "VPWR", "N1"}


@pytest.mark.spice
def test_ngspice_joins_the_nodes_of_either_case(tmp_path):
    """A NAND only pulls Y low at A=B=1 when y and Y, n1 and N1 are one node each."""
    lines = ["* PIMRO node case", header(corner("tt_025C_1v80"), [CASES / "node_case.spice"]), "VPWR VPWR 0 1.8",
             "VH H 0 1.8", "VL L 0 0", "X1 H H Y1 0 0 VPWR VPWR node_case", "X2 L H Y2 0 0 VPWR VPWR node_case",
             ".control", 'echo "PIMRO_START"', "op", 'echo "PIMRO run=op low=$&v(Y1) high=$&v(Y2)"', "quit", ".endc",
             ".end", ""]
    (row,) = run_batch("\n".join(lines), tmp_path / "run", ["op"]).rows
    assert row["low"] < 0.01 and row["high"] > 1.79


def test_parameter_named_as_an_ngspice_function_fails_at_its_line():
    with pytest.raises(NetlistError, match=r"param_reserved\.spice:2: parameter ln has the name of an ngspice "
                                           r"function, which ngspice reads in its place; rename it"):
        read_cell(CASES / "param_reserved.spice", "param_reserved")


def reserved_deck(names):
    """One volt across a resistor of NAME kilohms per name, so ngspice reads each name in a resistor value."""
    lines = ["* PIMRO reserved names", ".param " + " ".join(f"{name}=0.15" for name in names)]
    lines += [f"V{index} n{index} 0 1\nR{index} n{index} 0 {{{name}*1k}}" for index, name in enumerate(names)]
    lines += [".control", 'echo "PIMRO_START"', "op"]
    lines += [f'let current = -v{index}#branch\necho "PIMRO run={name} current=$&current"'
              for index, name in enumerate(names)]
    return "\n".join(lines + ["quit", ".endc", ".end", ""])


@pytest.mark.spice
def test_ngspice_takes_the_reserved_names_for_its_own(tmp_path):
    """Every function name fails as a parameter in ngspice, and in a resistor value every variable name reads
    another value than the parameter's (temper the temperature, hertz and time zero at an operating point)."""
    for name in sorted(NGSPICE_FUNCTIONS):
        with pytest.raises(SpiceError):
            run_batch(reserved_deck([name]), tmp_path / name, [name])
    variables = sorted(NGSPICE_VARIABLES)
    rows = run_batch(reserved_deck(variables), tmp_path / "variables", variables).rows
    assert len(rows) == 3 and all(abs(row["current"] - 1 / 150) > 1e-4 for row in rows), rows
    (row,) = run_batch(reserved_deck(["lmin"]), tmp_path / "plain", ["lmin"]).rows
    assert row["current"] == pytest.approx(1 / 150, rel=1e-5)
