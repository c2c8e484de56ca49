import math

import numpy as np
import pytest

from pimro import configure
from pimro.bias import BiasPoint, threshold
from pimro.configure import (DATA, HIGH, LOW, RAIL_SHARE, Assignment, ConfigureError, Levels, judge, propose,
                             read_data, stage_cell)
from pimro.logic import LogicError, recognise
from pimro.roles import from_stage_file
from pimro.spice import SpiceError


# Levels like those the generators give, with thresholds of a minimum device
POINTS = {
    "tt_025C_1v80": BiasPoint("tt_025C_1v80", 1.80, 0.901, 1.211, 0.744, 0.715),
    "tt_025C_1v50": BiasPoint("tt_025C_1v50", 1.50, 0.673, 1.112, 0.744, 0.715),
    "tt_025C_1v20": BiasPoint("tt_025C_1v20", 1.20, 0.454, 0.973, 0.744, 0.715),
}


def levels(vdd, **changes):
    """Readings of an inverting stage that works, with CHANGES in volts."""
    base = dict(dc_low=vdd, dc_high=0.0, before=vdd, first_min=0.0, first_max=vdd, between=0.0, second_min=0.0,
                second_max=vdd)
    return Levels(**(base | changes))


# SETTLING LIMITS

@pytest.mark.parametrize("vdd", [1.8, 1.2])
def test_dc_just_past_the_rail_limit_on_each_side(vdd):
    edge = 1e-4 * vdd
    assert judge(vdd, True, levels(vdd, dc_low=(1 - RAIL_SHARE) * vdd + edge)) is None
    assert "DC: Y" in judge(vdd, True, levels(vdd, dc_low=(1 - RAIL_SHARE) * vdd - edge))
    assert judge(vdd, True, levels(vdd, dc_high=RAIL_SHARE * vdd - edge)) is None
    assert "DC: Y" in judge(vdd, True, levels(vdd, dc_high=RAIL_SHARE * vdd + edge))


def test_transient_past_half_but_short_of_the_far_threshold_fails():
    vdd = 1.5
    assert "rose only to" in judge(vdd, True, levels(vdd, second_max=0.7 * vdd))
    assert "fell only to" in judge(vdd, True, levels(vdd, first_min=0.3 * vdd))
    assert judge(vdd, True, levels(vdd, second_max=HIGH * vdd + 1e-4, first_min=LOW * vdd - 1e-4)) is None


def test_each_edge_must_start_beyond_its_first_threshold():
    vdd = 1.8
    assert "fell only to" in judge(vdd, True, levels(vdd, before=0.75 * vdd))
    assert "rose only to" in judge(vdd, True, levels(vdd, between=0.25 * vdd))


def test_non_inverting_stage_reads_the_other_extremes():
    vdd = 1.8
    working = Levels(dc_low=0.0, dc_high=vdd, before=0.0, first_min=0.0, first_max=vdd, between=vdd,
                     second_min=0.0, second_max=vdd)
    assert judge(vdd, False, working) is None
    assert judge(vdd, True, working).startswith("DC")
    assert "rose only to" in judge(vdd, False, working.__class__(**(working.__dict__ | {"first_max": 0.7 * vdd})))


@pytest.mark.parametrize("value", [None, "failed", math.nan, math.inf])
def test_garbled_readings_fail(value):
    with pytest.raises(ConfigureError, match="not all numbers"):
        judge(1.8, True, levels(1.8, between=value))


# SWITCH MODEL WITH GENERATOR LEVELS

def test_names_carry_the_levels_in_pin_order():
    cell, roles = stage_cell("pimro_custom_inv")
    assert roles.bias == ("INVN", "INVP", "CAPN", "CAPP")
    assignment = Assignment("pimro_custom_inv", roles.bias, ("VBN", "VBP", "VPWR", "VGND"))
    assert assignment.name == "pimro_custom_inv_bn_bp_vdd_vss"
    assert assignment.text() == "INVN=bn INVP=bp CAPN=vdd CAPP=vss"


def test_custom_stage_proposals():
    """INVN must pull down and INVP pull up at every supply; Vbn is under the nfet threshold at 1.50 V and
    Vbp leaves the pfet under its threshold at every supply."""
    cell, roles = stage_cell("pimro_custom_inv")
    proposals = propose(cell, roles, POINTS)
    assert len(proposals) == 256
    kept = {tuple(p.assignment.levels[:2]) for p in proposals if p.proposed}
    assert kept == {("VPWR", "VGND"), ("VPWR", "VBN"), ("VBP", "VGND"), ("VBP", "VBN")}
    assert sum(p.proposed for p in proposals) == 64
    dropped = {p.assignment.name: p.reason() for p in proposals if not p.proposed}
    assert dropped["pimro_custom_inv_bn_vss_vdd_vdd"] == "Y floats at A=1 at 1.50 V, 1.20 V"
    assert dropped["pimro_custom_inv_vdd_bp_vdd_vdd"] == "Y floats at A=0 at 1.80 V, 1.50 V, 1.20 V"
    assert {p.function for p in proposals if p.proposed} == {"Y = !A"}


@pytest.mark.parametrize("margin, conducts", [(1e-3, True), (-1e-3, False)])
def test_generator_level_just_past_the_threshold(margin, conducts):
    cell, roles = stage_cell("pimro_starved_inv")
    point = BiasPoint("tt_025C_1v50", 1.5, 0.744 + margin, 1.0, 0.744, 0.715)
    recognition = recognise(cell, {"INVN": "VBN", "CAPP": "VPWR"}, roles, False, point)
    assert recognition.truth["Y"][(1,)] == ("0" if conducts else "Z")


def test_generator_level_needs_a_bias_point_and_a_gate():
    cell, roles = stage_cell("pimro_npass_inv")
    with pytest.raises(LogicError, match="needs the generator levels"):
        recognise(cell, {"NGATE": "VBN"}, roles, False)
    with pytest.raises(LogicError, match="not one of VPWR, VGND, VBN, VBP"):
        recognise(cell, {"NGATE": "Vbn"}, roles, False, POINTS["tt_025C_1v80"])


def test_weak_pass_device_leaves_the_restorer_fight_undecided():
    """At Vbn the pass device keeps 15% of its drive, under four times the restorer's strength."""
    cell, roles = stage_cell("pimro_npass_inv")
    recognition = recognise(cell, {"NGATE": "VBN"}, roles, False, POINTS["tt_025C_1v80"])
    assert recognition.truth["Y"][(0,)] == "X"
    recognition = recognise(cell, {"NGATE": "VPWR"}, roles, False, POINTS["tt_025C_1v80"])
    assert recognition.truth["Y"] == {(0,): "1", (1,): "0"}


# THRESHOLDS

def test_threshold_of_a_linear_curve():
    volts = np.arange(0, 1.8001, 0.005)
    amps = 2e-4 * np.clip(volts - 0.7 - 0.025, 0, None) * 0.05 + 1e-12
    amps = amps * (1 - 0.2 * np.clip(volts - 1.2, 0, None))
    assert threshold(volts, amps) == pytest.approx(0.7, abs=0.006)
    assert threshold(-volts, -amps) == pytest.approx(0.7, abs=0.006)


@pytest.mark.parametrize("volts, amps, words", [
    ([0, 0.1, 0.2], [0, 1, 2], "points"),
    (np.arange(0, 1, 0.1), np.full(10, math.nan), "not numbers"),
    (np.arange(1, 0, -0.1), np.arange(10) * 1e-6, "does not rise"),
    (np.arange(0, 1, 0.1), (np.arange(10) * 1e-6) ** 2, "at its end"),
])
def test_garbled_threshold_sweep_fails(volts, amps, words):
    with pytest.raises(SpiceError, match=words):
        threshold(volts, amps)


def test_overdrives_of_the_first_generator_levels():
    """Run configure-20261220T054130-13489 at 1.80 V, with the thresholds of the minimum devices it used."""
    point = BiasPoint("tt_025C_1v80", 1.80, 0.901, 1.211, 0.744, 0.715)
    assert point.overdrive_n == pytest.approx(0.157, abs=1e-9)
    assert point.overdrive_p == pytest.approx(-0.126, abs=1e-9)


# DATA FILE

def test_committed_data_file_reads():
    kept = read_data(DATA)
    assert kept["pimro_inv"] == [("pimro_inv", {})]
    name, assignment = kept["pimro_custom_inv"][0]
    assert name.startswith("pimro_custom_inv_") and list(assignment) == ["INVN", "INVP", "CAPN", "CAPP"]
    for stage, configurations in kept.items():
        assert configurations, f"{stage} keeps no configuration"


@pytest.mark.parametrize("text, expected", [
    (None, r"cf.toml:0: configuration data file not found"),
    ('[stage.pimro_npass_inv]\npins = ["NGATE"\n', r"cf.toml:\d: "),
    ('[stage.pimro_npass_inv]\npins = ["NGATE"]\n', r"cf.toml:1: \[stage.pimro_npass_inv\] needs pins and kept"),
    ('[stage.pimro_npass_inv]\npins = ["NGATE"]\nkept = [\n  "pimro_npass_inv_vdd",\n  "pimro_npass_inv_hi",\n]\n',
     r"cf.toml:5: pimro_npass_inv_hi is not pimro_npass_inv followed by one of vdd, vss, bn, bp"),
    ('[stage.pimro_npass_inv]\npins = ["NGATE"]\nkept = [\n  "pimro_npass_inv_vdd",\n  "pimro_npass_inv_vdd",\n]\n',
     r"cf.toml:5: pimro_npass_inv_vdd is listed twice"),
    ('[stage.pimro_npass_inv]\npins = ["NGATE"]\nkept = ["pimro_npass_inv_vdd_vss"]\n', r"cf.toml:3: .* for each of NGATE"),
    ('[bias.x]\nvdd = 1.8\n', r"cf.toml:0: no \[stage.NAME\] table"),
])
def test_garbled_data_file_fails_with_its_line(tmp_path, text, expected):
    path = tmp_path / "cf.toml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(ConfigureError, match=expected):
        read_data(path)


# REPORT ROWS

def test_dropped_assignments_group_into_patterns():
    pins = ("INVN", "CAPP")
    members = [Assignment("s", pins, ("VGND", level)) for level in configure.LEVELS]
    assert configure._pattern(members) == "4 of s: INVN=vss, CAPP=any"
    assert configure._pattern(members[:2]) == "2 of s: INVN=vss, CAPP=vdd\\|vss"
    scattered = [members[0], Assignment("s", pins, ("VPWR", "VGND"))]
    assert configure._pattern(scattered) == "`s_vss_vdd`, `s_vdd_vss`"


# RESULT ROWS

def row(end, **changes):
    values = {f"{name}_0": 1.0 for name in Levels.FIELDS}
    return {"run": "r0", "end": end, **values, **changes}


def test_rows_read_into_levels_by_configuration_and_supply():
    chosen = [Assignment("s", ("P",), ("VPWR",))]
    stop = configure.FIRST + 2 * (configure.EDGE + configure.WINDOW)
    found = configure.read_levels([row(stop)], chosen, [POINTS["tt_025C_1v80"]], "f")
    assert found[("s_vdd", "tt_025C_1v80")] == Levels(*([1.0] * len(Levels.FIELDS)))


@pytest.mark.parametrize("rows, words", [
    ([row(configure.FIRST + configure.WINDOW)], "ended at"),
    ([row("x")], "ended at"),
    ([], "no result row for s_vdd"),
    ([row(1.0, between_0="failed")], "not all numbers"),
    ([row(1.0, between_0=None)], "not all numbers"),
])
def test_short_missing_or_garbled_rows_fail(rows, words):
    with pytest.raises(ConfigureError, match=words):
        configure.read_levels(rows, [Assignment("s", ("P",), ("VPWR",))], [POINTS["tt_025C_1v80"]], "f")


def test_declared_roles_must_match_the_devices(tmp_path):
    cell, _ = stage_cell("pimro_inv")
    ports = tmp_path / "ports.toml"
    ports.write_text('[pimro_inv]\nsupply = ["VGND=ground", "VNB=pwell", "VPB=nwell", "VPWR=power"]\n'
                     'input = ["Y"]\noutput = ["A"]\n')
    roles = from_stage_file(cell, ports)
    with pytest.raises(ConfigureError, match=r"ports.toml:1: pimro_inv is declared with inputs \['Y'\] and outputs "
                                             r"\['A'\], but its devices give inputs \['A'\] and outputs \['Y'\]"):
        propose(cell, roles, {"tt_025C_1v80": POINTS["tt_025C_1v80"]})
