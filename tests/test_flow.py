import pytest

from pimro import flow
from pimro.flow import FlowError


# SCOPES

@pytest.fixture
def root(tmp_path, monkeypatch):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "hd_cells.limits.toml").write_text(
        '[[corner]]\nname = "tt_025C_1v80"\n[[corner]]\nname = "ss_100C_1v60"\n')
    monkeypatch.setattr(flow, "ROOT", tmp_path)
    return tmp_path / "signoff"


def test_scope_gives_cells_locked_and_written_corners(root):
    (root / "hd_cells.ci.toml").write_text(
        '[library]\ncells = ["x"]\n[[corner]]\nname = "tt_025C_1v80"\nlib = ["a.lib"]\n'
        '[[corner]]\nname = "ss_100C_1v60"\n')
    assert flow.scope_cells("hd", "ci") == (["x"], ["tt_025C_1v80", "ss_100C_1v60"], ["tt_025C_1v80"])


@pytest.mark.parametrize("text, message", [
    ('[library]\ncells = []\n', "cells is empty"),
    ('[library]\ncells = ["x"]\n', "no \\[\\[corner\\]\\] has a lib"),
    ('[library]\ncells = ["x"]\n[[corner]]\nname = "nokit_corner"\nlib = ["a.lib"]\n', "not in signoff"),
    ('[library\ncells = ["x"]\n', "hd_cells.ci.toml"),
])
def test_bad_scope_files_fail(root, text, message):
    (root / "hd_cells.ci.toml").write_text(text)
    with pytest.raises(FlowError, match=message):
        flow.scope_cells("hd", "ci")


def test_missing_scope_file_fails(root):
    with pytest.raises(FlowError, match="not found"):
        flow.scope_cells("hd", "committed")


# BATCH CACHE

def test_cache_key_follows_the_included_netlist(tmp_path):
    netlist = tmp_path / "stage.spice"
    models = tmp_path / "models.lib"
    models.write_text("* models\n")
    deck = f"* deck\n.lib {models} tt\n.include {netlist}\n"
    netlist.write_text(".subckt stage A Y\n.ends\n")
    first = flow.cache_key(deck)
    assert flow.cache_key(deck) == first
    netlist.write_text(".subckt stage A Y\n* redrawn\n.ends\n")
    assert flow.cache_key(deck) != first
    assert flow.cache_key(deck + "* other run\n") != flow.cache_key(deck)


def test_cache_key_fails_on_a_missing_netlist(tmp_path):
    with pytest.raises(OSError):
        flow.cache_key(f".include {tmp_path / 'missing.spice'}\n")


# STEPS

def test_confirm_fails_on_a_cell_with_nothing_to_run(tmp_path):
    from pimro import characterise as ch
    spec = ch.CellSpec("tie_test", "hd", "tie_test.spice", ("VGND", "VNB", "VPB", "VPWR", "Y"), (), ("Y",))
    with pytest.raises(FlowError, match="cell tie_test: no arc to confirm"):
        flow.confirm([(spec, [])], tmp_path, 1, flow.Tally())


def test_transient_cost_is_the_mean_over_runs_of_one_kind():
    tally = flow.Tally(seconds_load=14.0, seconds_total=20.0)
    tally.simulated = [("a", "nldm", 0.08, 0.05), ("a", "nldm", 0.07, 0.03), ("a", "pincap", 0.5, 0.4),
                       ("b", "nldm", 0.1, 0.06), ("b", "leakage", 0.02, None)]
    assert tally.transient_costs() == {"a": 0.075, "b": 0.1}
    assert tally.transient_costs(part=3) == {"a": 0.04, "b": 0.06}
    assert tally.transient_costs("leakage", part=3) == {}
    costs = tally.costs()
    assert costs["model_load_share"] == 0.7 and costs["seconds_transient_analysis"] == 0.54
    assert costs["seconds_per_run"] == 1.2 and costs["seconds_per_transient_analysis"] == 0.135
