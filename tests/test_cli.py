import json
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from pimro import cli, flow
from pimro import characterise as ch
from pimro.liberty import LibertyError
from pimro.spice import BatchResult

CASES = Path(__file__).parent / "cases"
SMALL_GRID = ["--slews", "0.01", "0.5", "--loads", "0.0005", "0.05"]


def run(capsys, *argv):
    status = cli.main(list(argv))
    out, err = capsys.readouterr()
    return status, out, err


def error_line(err, command):
    lines = [line for line in err.splitlines() if not re.match(rf"pimro( {command})?: batch ", line)]
    assert len(lines) == 1, err
    assert lines[0].startswith(f"pimro {command}: ")
    return lines[0]


def read_by_tools(liberty, cell, tmp_path):
    """Yosys and OpenSTA both read the file and find the cell."""
    yosys = subprocess.run(["yosys", "-q", "-p", f"read_liberty -lib {liberty}"], capture_output=True, text=True)
    assert yosys.returncode == 0, yosys.stderr
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {liberty}\nreport_lib_cell {cell}\n")
    sta = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], capture_output=True, text=True)
    assert sta.returncode == 0 and f"Cell {cell}" in sta.stdout and "Error" not in sta.stdout + sta.stderr, \
        sta.stdout + sta.stderr
    return sta.stdout


# A CELL WHOSE OUTPUT FLOATS

def test_floating_output_is_characterised_through_its_three_state_arcs(capsys, tmp_path):
    status, out, err = run(capsys, "characterise", str(CASES / "pullup_only.spice"), "--cell", "pullup_only",
                           "--corner", "tt_025C_1v80", "--out", str(tmp_path / "out"), "--jobs", "2", *SMALL_GRID)
    assert status == 0, err
    liberty = tmp_path / "out" / "pullup_only__tt_025C_1v80.lib"
    text = liberty.read_text()
    assert 'three_state : "(A)";' in text and 'function : "1";' in text
    assert text.count('timing_type : "three_state_enable";') == 1
    assert text.count('timing_type : "three_state_disable";') == 1
    read_by_tools(liberty, "pullup_only", tmp_path)


def test_confirm_of_a_cell_with_nothing_to_run_names_it(tmp_path):
    spec = ch.CellSpec("tie_test", "hd", "tie_test.spice", ("VGND", "VNB", "VPB", "VPWR", "Y"), (), ("Y",))
    with pytest.raises(flow.FlowError, match="cell tie_test: no arc to confirm"):
        flow.confirm([(spec, [])], tmp_path, 1, flow.Tally())


# NO PARTIAL OUTPUT, A RECORD FOR EVERY RUN

@pytest.fixture
def two_cells(monkeypatch, tmp_path):
    """A library run of two cells whose second Liberty cannot be written."""
    monkeypatch.setattr(flow, "BUILD", tmp_path / "build")
    monkeypatch.setattr(flow, "scope_cells", lambda library, scope: (["good", "bad"], ["tt_025C_1v80"],
                                                                    ["tt_025C_1v80"]))
    monkeypatch.setattr(flow, "cell_spec", lambda name, library, scope: (ch.CellSpec(name, library, "", (), (), ()),
                                                                         None))
    monkeypatch.setattr(flow, "prepare", lambda spec, recognition: [])
    monkeypatch.setattr(flow, "confirm", lambda *args: {"good": {}, "bad": {}})
    monkeypatch.setattr(flow, "characterise",
                        lambda *args: {(name, "tt_025C_1v80"): ([], {}) for name in ("good", "bad")})
    monkeypatch.setattr(flow, "assemble", lambda *args: {})
    monkeypatch.setattr(flow, "cell_area", lambda spec: 1.0)
    monkeypatch.setattr(flow.ch, "write_json", lambda path, data: None)

    def write(path, cell, *args):
        if cell == "bad":
            raise LibertyError(f"{cell}: no leakage measured")
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text("library () {}\n")
        return path

    monkeypatch.setattr(flow, "write_liberty", write)
    out = tmp_path / "out"
    (out / "hd").mkdir(parents=True)
    (out / "hd" / "good__tt_025C_1v80.lib").write_text("previous\n")
    return out


def test_failed_library_leaves_out_as_it_was_and_records_the_error(two_cells):
    with pytest.raises(LibertyError):
        flow.build_library("ci", two_cells, 1, ("hd",), command="pimro library")
    assert [path.name for path in two_cells.rglob("*") if path.is_file()] == ["good__tt_025C_1v80.lib"]
    assert (two_cells / "hd" / "good__tt_025C_1v80.lib").read_text() == "previous\n"
    assert not list(two_cells.parent.glob(".out.partial-*"))
    (record,) = list((flow.BUILD / "runs").glob("library-*/record.json"))
    record = json.loads(record.read_text())
    assert record["status"] == "failed"
    assert record["error"] == "LibertyError: bad: no leakage measured"
    assert record["raised_at"].endswith(".py:" + record["raised_at"].rsplit(":", 1)[1])


def test_publish_moves_every_file_or_none(tmp_path):
    sources = {}
    for name in ("a.lib", "sub/b.lib"):
        sources[name] = tmp_path / "src" / name
        sources[name].parent.mkdir(parents=True, exist_ok=True)
        sources[name].write_text(name)
    placed = flow.publish(tmp_path / "out", sources)
    assert placed == [str(tmp_path / "out" / "a.lib"), str(tmp_path / "out" / "sub" / "b.lib")]
    assert (tmp_path / "out" / "sub" / "b.lib").read_text() == "sub/b.lib"
    with pytest.raises(OSError):
        flow.publish(tmp_path / "again", {"a.lib": sources["a.lib"], "c.lib": tmp_path / "src" / "missing.lib"})
    assert not (tmp_path / "again").exists()


# ONE LINE PER ERROR

@pytest.mark.parametrize("argv, command, expected", [
    (["read", str(CASES / "m_card.spice"), "--cell", "m_inv"], "read",
     rf"^pimro read: {re.escape(str(CASES / 'm_card.spice'))}:3: M card M0: devices must be X instances"),
    (["read", str(CASES / "npass_inv.spice"), "--cell", "npass_inv", "--bias", "NGATE"], "read",
     r"^pimro read: npass_inv: port A reaches no gate and no rail, and is not declared"),
    (["read", str(CASES / "fight.spice"), "--cell", "fight"], "read",
     r"^pimro read: fight: at A=0 B=1 a conducting path joins VPWR to VGND through XP XF, and ngspice draws "
     r"1\d\d uA from VPWR there at 1.80 V; 1 of 4 input vectors has such a path\. A cell that is ratioed by design is "
     r"read with --ratioed$"),
    (["read", str(CASES / "nand2_cell.spice"), "--cell", "nosuch"], "read",
     rf"^pimro read: {re.escape(str((CASES / 'nand2_cell.spice').resolve()))}: no subcircuit nosuch "
     r"\(subcircuits: nand2\)$"),
])
def test_errors_are_one_line_with_the_traceback_only_under_debug(capsys, argv, command, expected):
    status, _, err = run(capsys, *argv)
    assert status == 1
    assert re.search(expected, error_line(err, command)), err
    assert "Traceback" not in err
    status, _, err = run(capsys, "--debug", *argv)
    assert status == 1 and "Traceback" in err


def test_liberty_error_is_one_line(capsys, monkeypatch, tmp_path):
    def fail(*args):
        raise LibertyError("nand2: no leakage measured")

    monkeypatch.setattr(flow, "characterise_netlist", fail)
    status, _, err = run(capsys, "characterise", str(CASES / "nand2_cell.spice"), "--cell", "nand2", "--corner",
                         "tt_025C_1v80", "--out", str(tmp_path))
    assert status == 1 and error_line(err, "characterise") == "pimro characterise: nand2: no leakage measured"


def test_unexpected_error_is_one_line_too(capsys, monkeypatch):
    monkeypatch.setattr(cli, "read", lambda args: [][0])
    status, _, err = run(capsys, "read", "x.spice")
    assert status == 1
    assert error_line(err, "read") == "pimro read: internal error, IndexError: list index out of range"


# PORT ROLES

def test_supplies_named_otherwise_are_declared(capsys, tmp_path):
    netlist = str(CASES / "nand2_vdd.spice")
    status, _, err = run(capsys, "read", netlist, "--cell", "nand2_vdd")
    assert status == 1
    assert error_line(err, "read") == (
        f"pimro read: {netlist}:2: nand2_vdd has no port VPWR or VGND, the default supply names (VPWR, VGND, VPB, "
        f"VNB); VDD and VSS could be supplies, so declare them with --supply VDD VSS")
    status, out, _ = run(capsys, "read", netlist, "--cell", "nand2_vdd", "--supply", "VDD", "VSS")
    assert status == 0
    assert "ports: VDD primary_power, VSS primary_ground" in out
    assert "function Y = (!A) | (!B)" in out
    status, _, err = run(capsys, "characterise", netlist, "--cell", "nand2_vdd", "--supply", "VDD", "VSS",
                         "--corner", "tt_025C_1v80", "--out", str(tmp_path / "out"), "--jobs", "2", *SMALL_GRID)
    assert status == 0, err
    liberty = tmp_path / "out" / "nand2_vdd__tt_025C_1v80.lib"
    text = liberty.read_text()
    assert 'pg_pin ("VDD")' in text and 'pg_pin ("VSS")' in text and "VPWR" not in text
    assert 'related_power_pin : "VDD";' in text
    report = read_by_tools(liberty, "nand2_vdd", tmp_path)
    assert "VDD power" in report and "VSS ground" in report


def test_supply_types_follow_the_devices_or_the_declaration(capsys):
    netlist = str(CASES / "nand2_vdd.spice")
    status, _, err = run(capsys, "read", netlist, "--cell", "nand2_vdd", "--supply", "VDD=ground", "VSS")
    assert status == 1 and "needs exactly one power supply, found 0" in err
    with pytest.raises(SystemExit) as stop:
        cli.main(["read", netlist, "--supply", "VDD=bulk"])
    assert stop.value.code == 2 and "--supply VDD=bulk: write PIN or PIN=TYPE" in capsys.readouterr().err
    status, _, err = run(capsys, "read", netlist, "--cell", "nand2_vdd", "--supply", "VDD", "VSS", "--bias", "VDD")
    assert status == 1 and "VDD of nand2_vdd declared in more than one role" in err


def test_a_channel_input_is_declared(capsys):
    argv = ["read", str(CASES / "npass_inv.spice"), "--cell", "npass_inv", "--bias", "NGATE", "--signal", "A"]
    status, out, _ = run(capsys, *argv)
    assert status == 0
    assert "NGATE=VPWR: proposed" in out and "function Y = !A" in out
    assert "NGATE=VGND: dropped, Y is X at 2 input vectors" in out


# NGSPICE MISSING

@pytest.mark.parametrize("argv", [
    ["library", "--scope", "ci"],
    ["confirm", "pimro_inv"],
    ["characterise", str(CASES / "nand2_cell.spice"), "--cell", "nand2", "--corner", "tt_025C_1v80", "--out", "x"],
    ["paths", "--scope", "ci"],
])
def test_commands_that_simulate_fail_without_ngspice(capsys, monkeypatch, tmp_path, argv):
    monkeypatch.setenv("PATH", str(tmp_path))
    status, _, err = run(capsys, *argv)
    assert status == 1
    assert "ngspice and stdbuf not found on PATH" in error_line(err, argv[0])


# TIMED PATHS AFTER A FAILURE

def test_failed_paths_run_keeps_the_previous_report(capsys, tmp_path):
    out = tmp_path / "paths"
    out.mkdir()
    (out / "report.md").write_text("previous report\n")
    (out / "paths.json").write_text("{}\n")
    status, _, err = run(capsys, "paths", "--library", "hd", "--corner", "tt_025C_1v80", "--liberty",
                         str(tmp_path / "empty"), "--out", str(out), "--jobs", "1")
    assert status == 1
    assert (out / "report.md").read_text() == "previous report\n"
    assert (out / "paths.json").read_text() == "{}\n"
    assert "left as they were" in err


# ARGUMENTS

@pytest.mark.parametrize("command", [["library"], ["confirm", "pimro_inv"], ["paths"], ["rings"],
                                     ["characterise", "x.spice", "--cell", "x", "--corner", "tt_025C_1v80",
                                      "--out", "x"]])
@pytest.mark.parametrize("jobs", ["0", "-3", "two"])
def test_jobs_below_one_are_rejected_by_the_parser(capsys, command, jobs):
    with pytest.raises(SystemExit) as stop:
        cli.main([*command, "--jobs", jobs])
    assert stop.value.code == 2
    assert "--jobs" in capsys.readouterr().err


def test_help_lists_every_command_and_every_option_has_help(capsys):
    parser = cli.parser()
    (commands,) = [action for action in parser._actions if action.dest == "command"]
    assert set(commands.choices) == {"read", "characterise", "configure", "library", "confirm", "paths", "report",
                                     "verdict", "compare", "pending", "wrappers", "rings", "point"}
    with pytest.raises(SystemExit):
        cli.main(["--help"])
    listed = capsys.readouterr().out
    for name in commands.choices:
        assert re.search(rf"^\s+{name}\s+\S", listed, re.M), name
    for name, sub in commands.choices.items():
        for action in sub._actions:
            assert action.help, f"pimro {name} {action.dest} has no help"
    with pytest.raises(SystemExit):
        cli.main(["paths", "--help"])
    assert "--jobs" in capsys.readouterr().out


# A CELL WITH NO NETLIST

@pytest.mark.parametrize("name, expected", [
    ("pimro_nosuch_inv", r"no netlist of a monitor cell named pimro_nosuch_inv: \S+/stages/wrappers/"
                         r"pimro_nosuch_inv.spice does not exist; `pimro wrappers` writes one for every library "
                         r"assignment"),
    ("sky130_fd_sc_hd__nosuch_1", r"no netlist of a cell named sky130_fd_sc_hd__nosuch_1: not in \S+/build/extracted "
                                  r"and not a subcircuit of \S+sky130_fd_sc_hd.spice"),
])
def test_cell_with_no_netlist_says_where_it_looked(capsys, name, expected):
    status, _, err = run(capsys, "confirm", name)
    assert status == 1
    assert re.search(expected, error_line(err, "confirm")), err


def test_progress_line_per_batch(capsys, tmp_path):
    spec = ch.CellSpec("nand2", "user", str(CASES / "nand2_cell.spice"), (), (), ())
    batch = flow.Batch("confirm_nand2_Y_plain", spec, [], "* deck\n")
    flow_run_one = flow.run_one
    try:
        flow.run_one = lambda batch, folder, cache: (batch.name, {"c0r": {}}, BatchResult([], 7.0, 8.0, 4))
        tally = flow.Tally("pimro confirm")
        flow.execute([batch, flow.Batch("confirm_nand2_Y_other", spec, [], "")], tmp_path, 2, tally)
    finally:
        flow.run_one = flow_run_one
    lines = capsys.readouterr().err.splitlines()
    assert len(lines) == 2
    assert re.fullmatch(r"pimro confirm: batch confirm_nand2_Y_\w+ done, 1 of 2, 4 transients so far", lines[0])
    assert re.fullmatch(r"pimro confirm: batch confirm_nand2_Y_\w+ done, 2 of 2, 8 transients so far", lines[1])


# THE README'S EXAMPLE

def test_readme_nand2_is_read_and_characterised(capsys, tmp_path):
    netlist = str(CASES / "nand2_cell.spice")
    status, out, _ = run(capsys, "read", netlist)
    assert status == 0 and "nand2 (" in out and "ports A B Y VGND VNB VPB VPWR, 4 devices" in out
    status, out, _ = run(capsys, "read", netlist, "--cell", "nand2")
    assert status == 0
    assert "function Y = (!A) | (!B)" in out
    assert 'A -> Y combinational negative_unate when "B"' in out and 'B -> Y combinational negative_unate when "A"' in out
    status, out, err = run(capsys, "characterise", netlist, "--cell", "nand2", "--corner", "tt_025C_1v80", "--out",
                           str(tmp_path / "nand2"), "--jobs", "2")
    assert status == 0, err
    assert sorted(path.name for path in (tmp_path / "nand2").iterdir()) == [
        "nand2.arcs.json", "nand2__tt_025C_1v80.lib", "nand2__tt_025C_1v80.tables.json"]
    record = json.loads((flow.BUILD / "runs" / re.search(r"\(run (\S+)\)", out).group(1) / "record.json").read_text())
    assert record["status"] == "passed" and record["cell"] == "nand2"
    report = read_by_tools(tmp_path / "nand2" / "nand2__tt_025C_1v80.lib", "nand2", tmp_path)
    assert "Y output function=!A+!B" in report


@pytest.mark.parametrize("grid, message", [
    (["--slews", "0.01", "0.5"], "give both --slews and --loads, or neither"),
    (["--loads", "0.001", "0.01"], "give both --slews and --loads, or neither"),
    (["--slews", "0.5", "0.01", "--loads", "0.001", "0.01"], "--slews needs two or more positive values in rising order"),
    (["--slews", "0.01", "0.5", "--loads", "0.001"], "--loads needs two or more positive values in rising order"),
    (["--slews", "0", "0.5", "--loads", "0.001", "0.01"], "--slews needs two or more positive values"),
])
def test_grid_options_are_checked(capsys, grid, message):
    status, _, err = run(capsys, "characterise", str(CASES / "nand2_cell.spice"), "--cell", "nand2", "--corner",
                         "tt_025C_1v80", "--out", "unused", *grid)
    assert status == 1 and error_line(err, "characterise").startswith(f"pimro characterise: {message}")


def test_corner_outside_the_limits_files_fails(capsys, tmp_path):
    status, _, err = run(capsys, "characterise", str(CASES / "nand2_cell.spice"), "--cell", "nand2", "--corner",
                         "nokit_corner", "--out", str(tmp_path / "out"))
    assert status == 1
    assert error_line(err, "characterise").startswith("pimro characterise: corner nokit_corner is in no locked limits file")
    assert not (tmp_path / "out").exists()


# MONITOR STAGES

def test_configure_names_an_unknown_stage(capsys):
    status, _, err = run(capsys, "configure", "--stage", "pimro_nosuch_inv")
    assert status == 1
    assert re.search(r"stages/ports.toml: no stage pimro_nosuch_inv with an output \(stages: pimro_inv, ",
                     error_line(err, "configure")), err


@pytest.mark.spice
def test_read_prints_each_assignment_of_a_stage(capsys):
    status, out, err = run(capsys, "read", str(Path(__file__).parent.parent / "stages/pimro_npass_inv.spice"))
    assert status == 0, err
    assert "ports: VGND primary_ground, VNB pwell, VPB nwell, VPWR primary_power, NGATE bias, A channel input, " \
           "Y output" in out
    assert "pimro_npass_inv_vdd (NGATE=vdd): proposed, Y = !A, A -> Y combinational negative_unate" in out
    assert "pimro_npass_inv_vss (NGATE=vss): dropped, Y does not depend on A, whose every channel a bias pin at a " \
           "rail holds off at 1.80 V, 1.50 V, 1.20 V" in out
    assert "pimro_npass_inv_bn (NGATE=bn): proposed, Y = !A, A -> Y combinational negative_unate" in out
    assert "3 of 4 assignments proposed" in out
    assert "pimro read: batch bias_tt_025C_1v80 done, 1 of 1" in err


def test_left_out_configuration_is_not_built_and_its_earlier_liberty_goes(monkeypatch, tmp_path):
    from pimro.rings import LeftOut, Ring

    corner = "tt_025C_1v80"
    monkeypatch.setattr(flow, "ROOT", tmp_path)
    monkeypatch.setattr(flow, "BUILD", tmp_path / "build")
    monkeypatch.setattr(flow, "GENERATORS", ())
    monkeypatch.setattr(flow, "scope_cells", lambda library, scope: (["kept", "missed"], [corner], [corner]))
    monkeypatch.setattr(flow, "left_out_cells",
                        lambda: {"missed": LeftOut(Ring("missed", 11, corner), 10.0, 14.0, "rings-test")})
    built = []

    def spec_of(name, library, scope):
        built.append(name)
        return ch.CellSpec(name, library, "", (), (), ()), None

    monkeypatch.setattr(flow, "cell_spec", spec_of)
    monkeypatch.setattr(flow, "prepare", lambda spec, recognition: [])
    monkeypatch.setattr(flow, "monitor_grids", lambda cells, *args: (
        {(spec.name, corner): None for spec, _ in cells}, {(spec.name, corner): {} for spec, _ in cells}, {}))
    monkeypatch.setattr(flow, "characterise", lambda cells, *args: {(spec.name, corner): ([], {})
                                                                    for spec, _, _ in cells})
    monkeypatch.setattr(flow, "assemble", lambda *args: {})
    monkeypatch.setattr(flow, "cell_area", lambda spec: 1.0)
    monkeypatch.setattr(flow.ch, "write_json", lambda path, data: None)

    def write(path, cell, *args):
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(f"library ({cell}) {{}}\n")
        return path

    monkeypatch.setattr(flow, "write_liberty", write)
    out = tmp_path / "out"
    for folder in (out, flow.BUILD / "liberty"):
        (folder / "monitor").mkdir(parents=True)
        (folder / "monitor" / f"missed__{corner}.lib").write_text("earlier\n")

    record = flow.build_library("ci", out, 1, ("monitor",), command="pimro library")
    assert built == ["kept"]
    for folder in (out, flow.BUILD / "liberty"):
        names = sorted(path.name for path in (folder / "monitor").glob("*.lib"))
        assert f"kept__{corner}.lib" in names and f"missed__{corner}.lib" not in names
    assert record["left_out"] == {"missed": {"error": 0.4, "run": "rings-test"}}
    assert record["cells"] == ["kept"]
