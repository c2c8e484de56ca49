import json

import pytest

from pimro import report
from pimro.flow import FlowError


@pytest.fixture
def build(tmp_path, monkeypatch):
    monkeypatch.setattr(report, "BUILD", tmp_path)
    return tmp_path


def paths_file(build, errors):
    rows = [
        {"library": "hd", "corner": "tt_025C_1v80", "design": "parity4", "path": "a->y", "input_edge": "rise",
         "output_edge": "fall", "sta_ns": 0.30, "spice_ns": 0.28, "error_pct": error}
        for error in errors
    ]
    (build / "paths").mkdir()
    (build / "paths" / "paths.json").write_text(json.dumps({"run": "paths-1", "rows": rows, "errors": []}))


@pytest.mark.parametrize("errors", [[2.0, -8.5, 7.0], [-8.5, 7.0, 2.0], [7.0, 2.0, -8.5]])
def test_worst_timed_path_is_the_largest_error_in_any_order(build, errors):
    paths_file(build, errors)
    run, rows = report.paths_rows()
    assert run == "paths-1"
    assert max(rows, key=lambda row: abs(row["error_pct"]))["error_pct"] == -8.5


def test_missing_or_empty_paths_fail(build):
    with pytest.raises(FlowError, match="not found"):
        report.paths_rows()
    paths_file(build, [])
    with pytest.raises(FlowError, match="no timed path"):
        report.paths_rows()


def test_kit_medians_read_only_the_extracted_figures():
    figures = {"kit_median_error_tt_025C_1v80_extracted_pct": 1.9, "kit_median_error_ss_100C_1v60_extracted_pct": 10.3,
               "other_pct": 4.0}
    assert report.kit_medians(figures) == {"tt_025C_1v80": 1.9, "ss_100C_1v60": 10.3}


def test_signoff_result_needs_a_verdict_line(build):
    (build / "signoff-hd_cells-ci.txt").write_text("PASS  lock\n")
    (build / "signoff-hd_cells-ci.json").write_text("{}")
    with pytest.raises(FlowError, match="no verdict"):
        report.signoff_result("hd_cells", "ci")
    (build / "signoff-hd_cells-ci.txt").write_text("PASS  lock\nSIGNOFF OPEN hd_cells\n")
    assert report.signoff_result("hd_cells", "ci")[0] == "SIGNOFF OPEN hd_cells"
    (build / "signoff-hd_cells-ci.json").unlink()
    with pytest.raises(FlowError, match="not found"):
        report.signoff_result("hd_cells", "ci")


def test_furthest_cell_per_corner_from_the_reference_items():
    data = {"checks": {"reference": {"items": [
        {"name": "ss_100C_1v60/extracted", "text": "11.593 % (at most 10), the median of 8208 entries; "
                                                   "sky130_fd_sc_hd__mux2i_2 is furthest, at 22.9%"},
        {"name": "tt_025C_1v80/extracted", "text": "6.8 % (at most 10), the median of 9000 entries"}]}}}
    assert report.furthest_cells(data) == {"ss_100C_1v60": "sky130_fd_sc_hd__mux2i_2 (22.9%)"}
    assert report.furthest_cells({}) == {}


@pytest.mark.parametrize("last", ["interrupted", "failed"])
def test_report_refuses_a_library_run_that_did_not_pass(build, last):
    for index, status in enumerate(["passed", last]):
        folder = build / "runs" / f"library-20261220T00000{index}-1"
        folder.mkdir(parents=True)
        (folder / "record.json").write_text(json.dumps({"run": folder.name, "status": status, "scope": "full"}))
    with pytest.raises(FlowError, match=f"library-20261220T000001-1: the last library run is {last}"):
        report.latest_record("library", "full")

    folder = build / "runs" / "library-20261220T000002-1"
    folder.mkdir()
    (folder / "record.json").write_text(json.dumps({"run": folder.name, "status": "passed", "scope": "full"}))
    assert report.latest_record("library", "full")["run"] == folder.name


def monitor_run(build, corners=None, left_out=None):
    folder = build / "runs" / "library-20261220T000003-1"
    folder.mkdir(parents=True)
    record = {"run": folder.name, "status": "passed", "scope": "full", "command": "pimro library --scope full",
              "commit": "0123456789abcdef", "cells": ["pimro_inv", "pimro_npass_inv_vdd"],
              "corners": corners or {"monitor": ["tt_025C_1v80", "tt_025C_1v20"]}, "counts": {"libraries": 8},
              "left_out": left_out or {}, "transients": 1200, "ngspice_processes": 12, "seconds_ngspice": 100.0,
              "seconds_model_load": 84.0, "model_load_share": 0.84, "seconds_transient_analysis": 12.0,
              "seconds_wall": 40.0, "jobs": 4, "batches_reused": 3}
    (folder / "record.json").write_text(json.dumps(record))


def signoff_files(build, items):
    (build / "signoff-monitor_stages-full.txt").write_text("PASS  lock\nSIGNOFF FAIL monitor_stages: 5 passed\n")
    checks = {"arcs": {"status": "fail", "items": items}, "lock": {"status": "pass", "items": []}}
    (build / "signoff-monitor_stages-full.json").write_text(json.dumps({"checks": checks}))


def test_monitor_report_gives_counts_left_out_cells_and_every_failing_item(build, tmp_path):
    monitor_run(build, left_out={"pimro_ppass_inv_vss": {"error": 0.354, "run": "rings-1"}})
    signoff_files(build, [{"name": "pimro_inv/tt_025C_1v80/cell_rise", "status": "pass", "text": "within 1%"},
                          {"name": "pimro_npass_inv_vdd/tt_025C_1v20/between", "status": "fail",
                           "text": "table 12 ps | ngspice 9 ps"}])
    text = report.write_monitor_report(tmp_path / "out.md").read_text()
    assert text.startswith("Written by `pimro report --monitor` from run `library-20261220T000003-1`")
    assert "| configurations characterised | 2 |" in text and "| model load, s | 84 (84%) |" in text
    assert "| batches reused from earlier runs of the same decks | 3 |" in text
    assert "- pimro_ppass_inv_vss: +35.4% (run rings-1)" in text
    assert "SIGNOFF FAIL monitor_stages: 5 passed" in text
    assert "| arcs | pimro_npass_inv_vdd/tt_025C_1v20/between | table 12 ps / ngspice 9 ps |" in text
    assert "pimro_inv/tt_025C_1v80/cell_rise" not in text


def test_monitor_report_needs_a_monitor_build_and_its_signoff(build, tmp_path):
    monitor_run(build, corners={"hd": ["tt_025C_1v80"]})
    with pytest.raises(FlowError, match="built no monitor cell"):
        report.write_monitor_report(tmp_path / "out.md")
    (build / "runs" / "library-20261220T000003-1" / "record.json").unlink()
    (build / "runs" / "library-20261220T000003-1").rmdir()
    monitor_run(build)
    with pytest.raises(FlowError, match="signoff-monitor_stages-full.txt: not found"):
        report.write_monitor_report(tmp_path / "out.md")
