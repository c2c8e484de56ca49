import pytest

from pimro.cli import main
from pimro.pending import PendingError, check, gate_rows, read_pending


def write(tmp_path, text):
    path = tmp_path / "pending"
    path.write_text(text)
    return path


def test_rows_read_with_reason(tmp_path):
    path = write(tmp_path, "# comment\n\npimro:lvf  LVF sigma tables are not built yet\n")
    assert read_pending(path) == [(3, "pimro:lvf", "LVF sigma tables are not built yet")]


def test_garbled_row_names_file_and_line(tmp_path):
    path = write(tmp_path, "pimro:lvf  fine\npimro:rings not built\n")
    with pytest.raises(PendingError, match=r"pending:2:"):
        read_pending(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(PendingError, match="not found"):
        read_pending(tmp_path / "pending")


@pytest.mark.parametrize("key", [
    "hd_cells:reference", "hd_cells:reference:ss_100C_1v60/extracted", "monitor_stages:arcs:pimro_inv",
    "pimro:paths", "pimro:paths:hd/tt_025C_1v80", "pimro:ring_prediction:pimro_inv",
])
def test_accuracy_gate_on_the_list_fails(tmp_path, key):
    path = write(tmp_path, f"pimro:lvf  not built yet\n{key}  some reason\n")
    with pytest.raises(PendingError, match="accuracy gate"):
        check(path)


@pytest.mark.parametrize("key", [
    "hd_cells:liberty:ss_100C_1v60/present", "pimro:rings", "pimro:cell:sky130_fd_sc_hd__fa_1",
    "hd_cells:references_note",
])
def test_other_rows_pass(tmp_path, key):
    assert gate_rows(read_pending(write(tmp_path, f"{key}  reason\n"))) == []


def test_verdict_needs_pass_or_open_on_the_last_line(tmp_path, capsys):
    good = tmp_path / "good.txt"
    good.write_text("PASS  lock\nSIGNOFF OPEN hd_cells: 3 passed\n")
    opened = tmp_path / "open.txt"
    opened.write_text("SIGNOFF PASS monitor_stages: 4 passed\n\n")
    failed = tmp_path / "fail.txt"
    failed.write_text("SIGNOFF FAIL hd_cells (not signed off)\n")
    partial = tmp_path / "partial.txt"
    partial.write_text("SIGNOFF PARTIAL hd_cells\n")
    empty = tmp_path / "empty.txt"
    empty.write_text("")
    assert main(["verdict", str(good), str(opened)]) == 0
    for bad in (failed, partial, empty, tmp_path / "missing.txt"):
        assert main(["verdict", str(good), str(bad)]) == 1
