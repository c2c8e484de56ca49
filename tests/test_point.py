import re
from dataclasses import replace
from pathlib import Path

import pytest

from pimro import cli, point
from pimro import table as lib
from pimro.corners import corner

ROOT = Path(__file__).resolve().parent.parent

# Made-up numbers for the lookup only; no value here is a characterised figure. Every corner of each table
# differs, and rise and fall capacitance differ, so a swapped load or edge moves the lookup.
LIBERTY = """/* test library, values made up */
library ("tiny__tt_025C_1v80") {{
    delay_model : "table_lookup";
    time_unit : "1ns";
    capacitive_load_unit(1.0, "pf");
    slew_lower_threshold_pct_rise : {lower};
    {default}
    nom_voltage : {voltage};
    lu_table_template ("grid") {{
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("0.01, 0.05, 0.2");
        index_2("0.001, 0.004, 0.016");
    }}
    cell ("tinv") {{
        area : 1.0;
        pg_pin ("VGND") {{
            pg_type : "primary_ground";
        }}
        pg_pin ("VPWR") {{
            pg_type : "{power}";
        }}
        pin ("A") {{
            direction : "input";
            capacitance : 0.0021;
            rise_capacitance : 0.0021;
            fall_capacitance : 0.0013;
            {maximum}
        }}
        pin ("Y") {{
            direction : "output";
            function : "!A";
            timing () {{
                related_pin : "A";
                timing_sense : "{sense}";
                timing_type : "combinational";
                cell_rise ("grid") {{
                    values("0.020, 0.031, 0.070", \\
                           "0.026, 0.040, 0.083", \\
                           "0.051, 0.069, 0.121");
                }}
                cell_fall ("grid") {{
                    values("0.015, 0.024, 0.055", \\
                           "0.022, 0.033, 0.066", \\
                           "0.047, 0.061, 0.098");
                }}
                rise_transition ("grid") {{
                    values("0.011, 0.030, 0.101", \\
                           "0.024, 0.041, 0.109", \\
                           "0.072, 0.089, 0.142");
                }}
                fall_transition ("grid") {{
                    values("0.009, 0.022, 0.077", \\
                           "0.021, 0.033, 0.084", \\
                           "0.063, 0.074, 0.117");
                }}
            }}
        }}
    }}
}}
"""


def liberty(tmp_path, maximum="max_transition : 0.2;", default="default_max_transition : 0.05;", voltage=1.8,
            power="primary_power", sense="negative_unate", lower=20):
    path = tmp_path / "tinv__tt_025C_1v80.lib"
    path.write_text(LIBERTY.format(maximum=maximum, default=default, voltage=voltage, power=power, sense=sense,
                                   lower=lower))
    return path


# ALLOWANCE

@pytest.mark.parametrize("table_ps, spice_ps, inside", [
    (105.01, 100.0, False), (104.99, 100.0, True),    # 5% is the larger: 5 ps
    (94.99, 100.0, False), (95.01, 100.0, True),
    (22.01, 20.0, False), (21.99, 20.0, True),        # 2 ps is the larger: 5% is 1 ps
    (17.99, 20.0, False), (18.01, 20.0, True),
])
def test_share_just_either_side_of_the_allowance(table_ps, spice_ps, inside):
    assert (point.share(table_ps / 1e3, spice_ps / 1e3) <= 1.0) is inside


def test_allowance_is_the_larger_of_its_two_parts_in_either_order():
    assert point.allowance(0.1) == pytest.approx(0.005)
    assert point.allowance(0.02) == pytest.approx(0.002)
    assert point.allowance(-0.1) == pytest.approx(0.005)


# THE POINT

def test_point_at_the_declared_max_transition_with_one_input_per_edge(tmp_path):
    path = liberty(tmp_path)
    found = point.plan(path, "tinv", "tt_025C_1v80")
    assert found.slew == 0.2 and (found.related, found.pin, found.sense) == ("A", "Y", "negative_unate")
    assert found.loads == {"rise": 0.0021, "fall": 0.0013}
    tables = lib.timing_tables(lib.read_liberty(path), "tinv", "A", "Y", "negative_unate")
    # Last slew index, and a load off the grid in the first interval
    assert found.table["cell_rise"] == pytest.approx(tables["cell_rise"].lookup(0.2, 0.0021))
    assert found.table["cell_fall"] == pytest.approx(tables["cell_fall"].lookup(0.2, 0.0013))
    assert found.table["cell_rise"] == pytest.approx(0.051 + (0.069 - 0.051) * 1.1 / 3)
    assert found.table["fall_transition"] == pytest.approx(0.063 + (0.074 - 0.063) * 0.3 / 3)
    assert found.supplies == {"VGND": 0.0, "VPWR": 1.8}


def test_library_default_stands_in_for_a_pin_without_max_transition(tmp_path):
    assert point.plan(liberty(tmp_path, maximum=""), "tinv", "tt_025C_1v80").slew == 0.05


def test_given_slew_past_the_grid_is_extrapolated(tmp_path):
    found = point.plan(liberty(tmp_path), "tinv", "tt_025C_1v80", slew=0.35)
    middle, last = 0.022 + (0.033 - 0.022) * 0.1, 0.047 + (0.061 - 0.047) * 0.1
    assert found.table["cell_fall"] == pytest.approx(last + (last - middle) * (0.35 - 0.2) / (0.2 - 0.05))


@pytest.mark.parametrize("keywords, message", [
    (dict(maximum="", default=""), "no max_transition and the library no default_max_transition"),
    (dict(maximum="max_transition : fast;"), r"tinv__tt_025C_1v80.lib:\d+: max_transition 'fast' is not a number"),
    (dict(maximum="max_transition : 0;"), "max_transition 0 is not positive"),
    (dict(voltage=1.5), "nom_voltage 1.5 is not the supply of tt_025C_1v80"),
    (dict(power="internal_power"), "pg_type 'internal_power', which this bench cannot drive"),
    (dict(sense="non_unate"), "this bench takes one unate arc"),
    (dict(lower=10), r"tinv__tt_025C_1v80.lib:\d+: slew_lower_threshold_pct_rise is 10, and this bench measures at 20"),
])
def test_garbled_liberty_fails(tmp_path, keywords, message):
    with pytest.raises(point.PointError, match=message):
        point.plan(liberty(tmp_path, **keywords), "tinv", "tt_025C_1v80")


@pytest.mark.parametrize("slew", [0.0, -0.2])
def test_input_transition_that_is_no_point_fails(tmp_path, slew):
    with pytest.raises(point.PointError, match="is no point of a table"):
        point.plan(liberty(tmp_path), "tinv", "tt_025C_1v80", slew=slew)


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(lib.LibertyError, match="cannot read Liberty"):
        point.plan(tmp_path / "absent.lib", "tinv", "tt_025C_1v80")


def test_input_edge_follows_the_sense(tmp_path):
    negative = point.plan(liberty(tmp_path), "tinv", "tt_025C_1v80")
    positive = point.plan(liberty(tmp_path, sense="positive_unate"), "tinv", "tt_025C_1v80")
    assert [point.input_edge(negative, edge) for edge in ("rise", "fall")] == ["fall", "rise"]
    assert [point.input_edge(positive, edge) for edge in ("rise", "fall")] == ["rise", "fall"]


def test_deck_drives_each_instance_from_its_own_edge(tmp_path):
    found = point.plan(liberty(tmp_path), "tinv", "tt_025C_1v80")
    deck = point.point_deck(found, ["A", "VGND", "VPWR", "Y"], "* header")
    assert "XRISE IN_RISE VGND VPWR OUT_RISE tinv" in deck
    assert "VIN_RISE IN_RISE 0 pwl(0 1.8 5e-11 1.8 " in deck and "VIN_FALL IN_FALL 0 pwl(0 0 5e-11 0 " in deck
    assert "CRISE OUT_RISE 0 0.0021p" in deck and "CFALL OUT_FALL 0 0.0013p" in deck
    assert "trig v(in_rise) val=0.9 fall=1 targ v(out_rise) val=0.9 rise=1" in deck


def test_a_port_the_bench_cannot_drive_fails(tmp_path):
    found = point.plan(liberty(tmp_path), "tinv", "tt_025C_1v80")
    with pytest.raises(point.PointError, match="port VBN is neither its input"):
        point.point_deck(found, ["A", "VBN", "VGND", "VPWR", "Y"], "* header")


ROW = {"rise_delay": 3e-11, "rise_transition": 2e-11, "fall_delay": 2.5e-11, "fall_transition": 1.5e-11,
       "rise_end": 1.79, "fall_end": 0.01}


def test_measured_values_by_table_kind(tmp_path):
    found = point.plan(liberty(tmp_path), "tinv", "tt_025C_1v80")
    assert point.measured(found, ROW) == pytest.approx({"cell_rise": 0.03, "rise_transition": 0.02,
                                                         "cell_fall": 0.025, "fall_transition": 0.015})


@pytest.mark.parametrize("change, message", [
    ({"rise_end": 1.7}, "the rise output ends at 1.7 V"),
    ({"fall_end": 0.037}, "the fall output ends at 0.037 V"),
    ({"fall_transition": "failed"}, "ngspice gave no fall_transition"),
])
def test_unsettled_or_missing_measurement_fails(tmp_path, change, message):
    found = point.plan(liberty(tmp_path), "tinv", "tt_025C_1v80")
    with pytest.raises(point.PointError, match=message):
        point.measured(found, ROW | change)


# COMMAND

def test_command_without_a_corner_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    assert cli.main(["point", "pimro_inv", "--liberty", "liberty/monitor"]) == 1
    assert "no corner: give --corner" in capsys.readouterr().err


def test_command_under_another_supply_fails(monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_CORNER", "tt_025C_1v80")
    monkeypatch.setenv("SIGNOFF_VDD", "1.5")
    assert cli.main(["point", "pimro_inv", "--liberty", "liberty/monitor"]) == 1
    assert "SIGNOFF_VDD is 1.5 V, and corner tt_025C_1v80 is at 1.8 V" in capsys.readouterr().err


# AGAINST THE CHARACTERISED TABLE

@pytest.mark.spice
def test_bench_agrees_with_the_characterised_table_on_a_grid_point(tmp_path):
    """The bench's own deck at a grid point of the committed pimro_inv at 1.80 V, against the table there,
    which the characterisation decks measured. Rise and fall differ by more than the 2% allowed, so a swapped
    edge fails."""
    path = ROOT / "liberty" / "monitor" / "pimro_inv__tt_025C_1v80.lib"
    tables = lib.timing_tables(lib.read_liberty(path), "pimro_inv", "A", "Y", "negative_unate")
    slews, loads = tables["cell_rise"].indices

    def apart(i, j):
        return min(abs(tables["cell_rise"].values[i][j] / tables["cell_fall"].values[i][j] - 1),
                   abs(tables["rise_transition"].values[i][j] / tables["fall_transition"].values[i][j] - 1))

    i, j = max(((i, j) for i in range(len(slews)) for j in range(len(loads))), key=lambda index: apart(*index))
    assert apart(i, j) > 0.1
    found = replace(point.plan(path, "pimro_inv", "tt_025C_1v80", slew=slews[i]),
                    loads={"rise": loads[j], "fall": loads[j]},
                    table={kind: tables[kind].values[i][j] for kind in point.KINDS})
    spice_ns = point.simulate(found, ROOT / "stages" / "pimro_inv.spice", tmp_path)
    for kind in point.KINDS:
        assert spice_ns[kind] == pytest.approx(found.table[kind], rel=0.02), kind


# DRIVER WAVEFORM

# Made-up times (ns) at shares 0, 0.3, 0.7 and 1 of the swing, one row per slew. No row is a scaling of
# another and every corner differs, so a wrong row, column or interval moves the result.
DRIVER_TEMPLATE = """    lu_table_template ("driver") {
        variable_1 : "input_net_transition";
        variable_2 : "normalized_voltage";
        index_1("0.05, 0.2, 0.6");
        index_2("0, 0.3, 0.7, 1");
    }
"""
DRIVER_GROUP = """    normalized_driver_waveform ("driver") {
        values("0.004, 0.031, 0.052, 0.094", \\
               "0.012, 0.118, 0.207, 0.361", \\
               "0.030, 0.356, 0.640, 1.055");
    }
"""


def driven(tmp_path, waveform=DRIVER_TEMPLATE + DRIVER_GROUP):
    """The test library with WAVEFORM among its library-level groups."""
    path = liberty(tmp_path)
    path.write_text(path.read_text().replace('    cell ("tinv")', waveform + '    cell ("tinv")'))
    return path


def line_of(path, text, occurrence=1):
    """Line of the OCCURRENCE-th TEXT in the file at PATH."""
    content = path.read_text()
    position = -1
    for _ in range(occurrence):
        position = content.index(text, position + 1)
    return content.count("\n", 0, position) + 1


@pytest.mark.parametrize("slew, times", [
    # Middle interval, a quarter of the way: row 0.2 + 0.25 * (row 0.6 - row 0.2)
    # 0.012 + 0.25 * 0.018, 0.118 + 0.25 * 0.238, 0.207 + 0.25 * 0.433, 0.361 + 0.25 * 0.694
    (0.3, [0.0165, 0.1775, 0.31525, 0.5345]),
    # Past the last index, from the last interval: row 0.2 + 1.5 * (row 0.6 - row 0.2)
    # 0.012 + 1.5 * 0.018, 0.118 + 1.5 * 0.238, 0.207 + 1.5 * 0.433, 0.361 + 1.5 * 0.694
    (0.8, [0.039, 0.475, 0.8565, 1.402]),
])
def test_driver_waveform_is_linear_in_the_slew_between_and_past_its_rows(tmp_path, slew, times):
    found = point.plan(driven(tmp_path), "tinv", "tt_025C_1v80", slew=slew)
    assert [time for time, _ in found.waveform] == pytest.approx(times, abs=1e-12)
    assert [share for _, share in found.waveform] == [0.0, 0.3, 0.7, 1.0]


def test_library_without_driver_waveform_gets_a_straight_ramp(tmp_path):
    found = point.plan(liberty(tmp_path), "tinv", "tt_025C_1v80")
    assert found.waveform is None
    assert point.ramp(found, "rise") == f"pwl(0 1.8 5e-11 1.8 {5e-11 + 0.2 / 0.6 * 1e-9!r} 0)"
    assert point.ramp(found, "fall") == f"pwl(0 0 5e-11 0 {5e-11 + 0.2 / 0.6 * 1e-9!r} 1.8)"


def pwl_points(source):
    """(s, V) pairs of a pwl source."""
    words = [float(word) for word in source.removeprefix("pwl(").removesuffix(")").split()]
    return list(zip(words[::2], words[1::2]))


def test_ramp_writes_every_point_of_the_waveform_on_both_edges(tmp_path):
    found = point.plan(driven(tmp_path), "tinv", "tt_025C_1v80")
    times = [0.0] + [point.TDEL + ns * 1e-9 for ns in (0.012, 0.118, 0.207, 0.361)]
    # negative_unate: the rising output comes from a falling input
    falling, rising = pwl_points(point.ramp(found, "rise")), pwl_points(point.ramp(found, "fall"))
    assert [time for time, _ in falling] == pytest.approx(times, abs=1e-18)
    assert [time for time, _ in rising] == pytest.approx(times, abs=1e-18)
    assert [volts for _, volts in falling] == pytest.approx([1.8, 1.8, 1.26, 0.54, 0.0])
    assert [volts for _, volts in rising] == pytest.approx([0.0, 0.0, 0.54, 1.26, 1.8])


@pytest.mark.parametrize("change, message", [
    ({'"normalized_voltage"': '"total_output_net_capacitance"'},
     "normalized_driver_waveform has axes input_net_transition, total_output_net_capacitance, not "
     "input_net_transition and normalized_voltage"),
    ({'variable_1 : "input_net_transition"': 'variable_1 : "normalized_voltage"',
      'variable_2 : "normalized_voltage"': 'variable_2 : "input_net_transition"'},
     "normalized_driver_waveform has axes normalized_voltage, input_net_transition, not"),
    ({'"0, 0.3, 0.7, 1"': '"0.1, 0.3, 0.7, 1"'}, "normalized_voltage runs from 0.1 to 1, not 0 to 1"),
    ({'"0, 0.3, 0.7, 1"': '"0, 0.3, 0.7, 0.9"'}, "normalized_voltage runs from 0 to 0.9, not 0 to 1"),
    # At the declared 0.2 ns, the row of 0.2 ns
    ({"0.118, 0.207": "0.118, 0.107"}, "the times of normalized_driver_waveform do not rise at 0.2 ns"),
    ({"0.118, 0.207": "0.118, 0.118"}, "the times of normalized_driver_waveform do not rise at 0.2 ns"),
])
def test_unusable_driver_waveform_fails_at_its_group(tmp_path, change, message):
    waveform = DRIVER_TEMPLATE + DRIVER_GROUP
    for old, new in change.items():
        waveform = waveform.replace(old, new)
    path = driven(tmp_path, waveform)
    line = line_of(path, "normalized_driver_waveform (")
    with pytest.raises(point.PointError, match=re.escape(f"{path}:{line}: {message}")):
        point.plan(path, "tinv", "tt_025C_1v80")


def test_second_driver_waveform_fails_at_the_second(tmp_path):
    path = driven(tmp_path, DRIVER_TEMPLATE + DRIVER_GROUP + DRIVER_GROUP)
    line = line_of(path, "normalized_driver_waveform (", 2)
    with pytest.raises(point.PointError, match=re.escape(f"{path}:{line}: a second normalized_driver_waveform")):
        point.plan(path, "tinv", "tt_025C_1v80")


def test_garbled_number_in_driver_waveform_fails_in_the_table_reader(tmp_path):
    """The table reader's LibertyError, not a PointError, as for the timing tables."""
    path = driven(tmp_path, DRIVER_TEMPLATE + DRIVER_GROUP.replace("0.207", "0.2o7"))
    line = line_of(path, 'values("0.004')
    with pytest.raises(lib.LibertyError, match=re.escape(
            f"{path}:{line}: values of normalized_driver_waveform holds '0.2o7', not a number")):
        point.plan(path, "tinv", "tt_025C_1v80")
