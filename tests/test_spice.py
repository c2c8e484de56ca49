import os
import re
import shutil
from dataclasses import replace
from pathlib import Path

import pytest

from pimro import characterise as ch
from pimro.arcs import enumerate_arcs
from pimro.corners import corner
from pimro.flow import cell_spec
from pimro.spice import SpiceError, check_rows, parse_output, run_batch

CASES = Path(__file__).parent / "cases"
TT = corner("tt_025C_1v80")
XNOR2 = "sky130_fd_sc_hd__xnor2_1"
PULL_DOWN = "@m.xdut.x9.msky130_fd_pr__nfet_01v8[delvto]"   # X9: gate A, source VGND, under the Y pull-down X4

CLEAN = """
Note: Compatibility modes selected: hs a

Circuit: * PIMRO nldm: sky130_fd_sc_hd__xnor2_1 at tt_025C_1v80

option SCALE: Scale is set to 1e-06 for instance and model parameters
PIMRO_START
PIMRO_RUN r1
Reset re-loads circuit * pimro nldm: sky130_fd_sc_hd__xnor2_1 at tt_025c_1v80
doAnalyses: pause requested
tran simulation interrupted
delay               =  9.091680e-11 targ=  2.242501e-10 trig=  1.333333e-10
PIMRO run=r1 delay=9.09168E-11 transition=5.92232E-11
PIMRO_RUN r2
{inside}PIMRO run=r2 delay=9.63815E-11 transition=6.02E-11
PIMRO_RUN r3
PIMRO run=r3 delay=1.0E-10 transition=6.5E-11
ngspice-45 done
"""


def log(inside=""):
    return CLEAN.format(inside=inside)


def row(run, **fields):
    return {"run": run, "delay": 1e-10, **fields}


# LOG PARSING

def test_clean_log_passes():
    rows, failures = parse_output(log())
    assert failures == []
    assert [item["run"] for item in rows] == ["r1", "r2", "r3"]
    assert rows[0] == {"run": "r1", "delay": 9.09168e-11, "transition": 5.92232e-11}
    assert check_rows(rows, ["r1", "r2", "r3"]) == []


@pytest.mark.parametrize("line", [
    "Error: measure  delay  trig(TARG) : out of interval",
    " meas tran delay trig v(a) val=0.9 rise=1 targ v(y) val=0.9 fall=1 failed!",
    "doAnalyses: TRAN:  Timestep too small; time = 1.2e-10, timestep = 1.25e-22: trouble with node y",
    "Warning: singular matrix:  check node xdut.a_47_47",
    "Error: no such device or model name m.xdut.x9.msky130_fd_pr__nfet_01v8",
])
def test_failure_line_names_run(line):
    rows, failures = parse_output(log(line + "\n"))
    number = log().splitlines().index("PIMRO_RUN r2") + 2
    assert failures == [("r2", f"line {number}: {line.strip()}")]
    assert len(rows) == 3


RECOVERED = ("Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n"
             "Note: Starting true gmin stepping\nNote: True gmin stepping completed\n")


@pytest.mark.parametrize("text, failed", [
    (RECOVERED, []),
    ("Warning: Dynamic gmin stepping failed\nNote: Starting true gmin stepping\nWarning: True gmin stepping failed\n"
     "Note: Starting source stepping\nNote: Source stepping completed\n", ["Warning: Dynamic gmin stepping failed"]),
    ("Warning: True gmin stepping failed\nNote: Starting source stepping\nWarning: source stepping failed\n",
     ["Warning: True gmin stepping failed", "Warning: source stepping failed"]),
    ("Warning: Dynamic gmin stepping failed\nNote: Starting true gmin stepping\nNote: a\nNote: b\n"
     "Note: True gmin stepping completed\n", ["Warning: Dynamic gmin stepping failed"]),
    ("Warning: Dynamic gmin stepping failed\n", ["Warning: Dynamic gmin stepping failed"]),
])
def test_stepping_failure_passes_only_when_the_next_method_converges(text, failed):
    """ngspice falls back from one stepping method to the next; only a fallback that completes within three
    lines makes the failure line harmless."""
    _, failures = parse_output(log(text))
    assert [what.split(": ", 1)[1] for _, what in failures] == failed


def test_missing_duplicate_and_unknown_rows_fail():
    rows = [row("r1"), row("r1"), row("r9")]
    assert check_rows(rows, ["r1", "r2"]) == [
        ("r1", "2 result rows for run r1, expected 1"),
        ("r2", "0 result rows for run r2, expected 1"),
        (None, "result rows for unknown runs r9"),
    ]


def test_non_numeric_value_fails():
    rows, _ = parse_output(log().replace("delay=9.63815E-11", "delay=9.63815E-11ps"))
    assert check_rows(rows, ["r1", "r2", "r3"]) == [("r2", "delay=9.63815E-11ps is not a number")]


@pytest.mark.parametrize("value", ["nan", "inf", "-inf", ""])
def test_non_finite_or_empty_value_fails(value):
    rows, failures = parse_output(log().replace("delay=9.63815E-11", f"delay={value}"))
    assert [run for run, _ in failures + check_rows(rows, ["r1", "r2", "r3"])] == ["r2"]


# READ-BACK OF ALTERED VALUES

def test_read_back_differing_from_ask_fails():
    rows = [row("r1", ask=0.05, readback=0.05), row("r2", ask=0.05, readback=0.0), row("r3", ask=0.05)]
    assert check_rows(rows, ["r1", "r2", "r3"]) == [
        ("r2", "altered value reads back 0.0, asked 0.05"),
        ("r3", "altered value reads back None, asked 0.05"),
    ]


@pytest.mark.parametrize("ask, tolerance", [(0.05, 5e-8), (-0.03, 3e-8), (1e-5, 1e-9)])
def test_read_back_tolerance(ask, tolerance):
    for sign in (1.0, -1.0):
        inside = [row("r1", ask=ask, readback=ask + sign * 0.9 * tolerance)]
        past = [row("r1", ask=ask, readback=ask + sign * 1.1 * tolerance)]
        assert check_rows(inside, ["r1"]) == []
        assert [run for run, _ in check_rows(past, ["r1"])] == ["r1"]


def test_garbled_ask_names_run():
    assert check_rows([row("r1", ask="0.05V", readback=0.05)], ["r1"]) == [("r1", "ask=0.05V is not a number")]


# BATCH RUNNER

@pytest.mark.spice
def test_run_batch_names_failed_measure(tmp_path):
    with pytest.raises(SpiceError) as failed:
        run_batch((CASES / "rc_runs.sp").read_text(), tmp_path / "run", ["r1", "r2", "r3"])
    assert set(failed.value.runs) == {"r2"}
    assert "run r2: line" in str(failed.value) and "failed!" in str(failed.value)


@pytest.mark.spice
def test_run_batch_names_run_of_alter_error(tmp_path):
    with pytest.raises(SpiceError) as failed:
        run_batch((CASES / "rc_alter.sp").read_text(), tmp_path / "run", ["r1", "r2", "r3"])
    assert set(failed.value.runs) == {"r2"}


@pytest.mark.spice
@pytest.mark.parametrize("deck", [
    "",
    "* include of a missing cell\n.include /nonexistent/cell.spice\nV1 a 0 1\n.control\necho \"PIMRO_START\"\n"
    "op\necho \"PIMRO run=r1 v=1\"\nquit\n.endc\n.end\n",
    "* garbled netlist\nV1 a 0 1\nR1 a b\nQ7 a b c d e\n.control\necho \"PIMRO_START\"\nop\n"
    "echo \"PIMRO run=r1 v=1\"\nquit\n.endc\n.end\n",
], ids=["empty", "missing-include", "garbled"])
def test_run_batch_fails_on_bad_deck(tmp_path, deck):
    with pytest.raises(SpiceError, match="control block never started"):
        run_batch(deck, tmp_path / "run", ["r1"])
    assert (tmp_path / "run" / "ngspice.log").is_file()


def test_run_batch_fails_without_ngspice(tmp_path, monkeypatch):
    tools = tmp_path / "bin"
    tools.mkdir()
    for name in ("stdbuf", "time"):
        if shutil.which(name):
            (tools / name).symlink_to(shutil.which(name))
    monkeypatch.setenv("PATH", str(tools))
    with pytest.raises((SpiceError, OSError), match="ngspice"):
        run_batch((CASES / "rc_runs.sp").read_text(), tmp_path / "run", ["r1", "r2", "r3"])


# ALTER AND RESET (R8), MEMORY OF ONE BATCH (R11)

def probe_blocks(spec, state):
    """Nominal run, alter after reset, alter before reset, all on the pull-down X9 of A rising with B low."""
    probe = ch.Run("r8", "nldm", "A", "Y", "rise", "fall", state.side, 0.1, 0.005, state.when, 100e-12, 50e-12)
    template = (CASES / "alter_delvto.run").read_text()
    steps = {
        "r8_nominal": ("", f"let parsed = {PULL_DOWN}\nlet ask = parsed + 0.05", "parsed=$&parsed readback=$&readback"),
        "r8_after": ("", f"alter {PULL_DOWN} = $&ask", "ask=$&ask readback=$&readback"),
        "r8_before": (f"alter {PULL_DOWN} = $&ask", "", "ask=$&ask readback=$&readback"),
    }
    return [template.format(**ch.run_values(spec, replace(probe, id=name), TT), device=PULL_DOWN,
                            before_reset=before, after_reset=after, probed=fields)
            for name, (before, after, fields) in steps.items()], list(steps)


def peak_megabytes(folder):
    report = (folder / "time.txt").read_text()
    match = re.search(r"Maximum resident set size \(kbytes\): (\d+)", report)
    assert match, f"{folder}/time.txt: no maximum resident set size"
    return int(match.group(1)) / 1024


@pytest.fixture(scope="module")
def batches(tmp_path_factory):
    folder = tmp_path_factory.mktemp("batches")
    spec, recognition = cell_spec(XNOR2, "hd")
    state = next(item for item in enumerate_arcs(recognition) if item.related_pin == "A" and item.when == "!B")

    # 30 NLDM transients that keep every node at a 2 ps step, so that each plot holds about 2 MB as in R11
    grid = ch.Grid(ch.HD_GRID.slews[6:], ch.HD_GRID.loads[:5])
    confirmed = {(0, "rise"): 90e-12, (0, "fall"): 90e-12}
    runs = [replace(item, edge_time=40e-12) for item in ch.nldm_runs(spec, state, 0, grid, confirmed)]
    assert len(runs) == 30
    plain = re.sub(r"^save .*\n", "", ch.deck(spec, TT, "nldm", runs), flags=re.M)
    blocks, probes = probe_blocks(spec, state)
    with_destroy = plain.replace("quit\n", "\n".join(blocks) + "quit\n")
    without_destroy = plain.replace("destroy all\n", "")
    assert "destroy all" not in without_destroy

    # ngspice under /usr/bin/time, which writes the peak RSS of each batch into its run folder
    real = shutil.which("ngspice")
    assert real, "ngspice not found on PATH"
    wrapper = folder / "bin" / "ngspice"
    wrapper.parent.mkdir()
    wrapper.write_text(f'#!/bin/sh\nexec /usr/bin/time -v -o time.txt {real} "$@"\n')
    wrapper.chmod(0o755)
    error = None
    with pytest.MonkeyPatch.context() as patch:
        patch.setenv("PATH", f"{wrapper.parent}:{os.environ['PATH']}")
        try:
            run_batch(with_destroy, folder / "with", [item.id for item in runs] + probes)
        except SpiceError as caught:
            error = caught
        without = run_batch(without_destroy, folder / "without", [item.id for item in runs])

    rows, failures = parse_output((folder / "with" / "ngspice.log").read_text())
    return {
        "error": error, "failures": failures, "rows": {item["run"]: item for item in rows},
        "without": without, "with_peak": peak_megabytes(folder / "with"),
        "without_peak": peak_megabytes(folder / "without"),
    }


@pytest.mark.spice
def test_alter_after_reset_moves_fall_delay(batches):
    nominal, after = batches["rows"]["r8_nominal"], batches["rows"]["r8_after"]
    assert after["ask"] == pytest.approx(nominal["parsed"] + 0.05, abs=1e-9)
    assert after["readback"] == after["ask"]
    assert check_rows([nominal, after], ["r8_nominal", "r8_after"]) == []

    # Measured when written: 90.92 ps nominal, 96.38 ps with +50 mV on X9
    assert after["delay"] > 1.03 * nominal["delay"], (nominal["delay"], after["delay"])


@pytest.mark.spice
def test_alter_before_reset_is_flagged(batches):
    nominal, before = batches["rows"]["r8_nominal"], batches["rows"]["r8_before"]
    assert before["readback"] == nominal["parsed"]
    assert before["delay"] == nominal["delay"]
    assert [run for run, _ in check_rows([before], ["r8_before"])] == ["r8_before"]

    error = batches["error"]
    assert error is not None and batches["failures"] == []
    assert set(error.runs) == {"r8_before"}
    assert "run r8_before: altered value reads back" in str(error)


@pytest.mark.spice
def test_destroy_all_bounds_batch_memory(batches):
    assert len(batches["without"].rows) == 30 and len(batches["rows"]) == 33
    with_peak, without_peak = batches["with_peak"], batches["without_peak"]

    # Measured when written: 81 MiB with destroy all (33 transients), 143 MiB without (30 transients)
    message = f"peak RSS {with_peak:.0f} MiB with destroy all, {without_peak:.0f} MiB without"
    assert with_peak < without_peak - 30, message
