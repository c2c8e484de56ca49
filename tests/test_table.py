import pytest

from pimro import paths
from pimro.table import (LibertyError, Table, arc_senses, check_units, interpolate_2d, parse_liberty,
                         pin_capacitance, read_liberty, timing_tables)

# Made-up numbers for the reader and the interpolation only; no value here is a characterised figure.
AXIS_SLEW = (0.1, 0.2, 0.4)
AXIS_LOAD = (1.0, 2.0, 4.0)
VALUES = ((1.0, 2.0, 4.0),
          (3.0, 5.0, 8.0),
          (7.0, 11.0, 17.0))

LIBERTY = """/* test library, values made up */
library ("tiny") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    capacitive_load_unit(1.0, "pf");
    input_threshold_pct_rise : 50;
    input_threshold_pct_fall : 50;
    output_threshold_pct_rise : 50;
    output_threshold_pct_fall : 50;
    slew_lower_threshold_pct_rise : 20;
    slew_upper_threshold_pct_rise : 80;
    slew_lower_threshold_pct_fall : 20;
    slew_upper_threshold_pct_fall : 80;
    slew_derate_from_library : 1.0;
    lu_table_template ("grid") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("0.01, 0.05, 0.2");
        index_2("0.001, 0.004, 0.016");
    }
    cell ("tinv") {
        area : 1.0;
        pin ("A") {
            direction : "input";
            capacitance : 0.002;
            rise_capacitance : 0.0021;
            fall_capacitance : 0.0019;
        }
        pin ("Y") {
            direction : "output";
            function : "!A";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("grid") {
                    values("0.020, 0.031, 0.070", \\
                           "0.026, 0.040, 0.083", \\
                           "0.051, 0.069, 0.121");
                }
                cell_fall ("grid") {
                    values("0.015, 0.024, 0.055", \\
                           "0.022, 0.033, 0.066", \\
                           "0.047, 0.061, 0.098");
                }
                rise_transition ("grid") {
                    values("0.011, 0.030, 0.101", \\
                           "0.024, 0.041, 0.109", \\
                           "0.072, 0.089, 0.142");
                }
                fall_transition ("grid") {
                    values("0.009, 0.022, 0.077", \\
                           "0.021, 0.033, 0.084", \\
                           "0.063, 0.074, 0.117");
                }
            }
        }
    }
}
"""


def table(variables=("input_net_transition", "total_output_net_capacitance")):
    return Table("cell_rise", variables, (AXIS_SLEW, AXIS_LOAD), VALUES, "test:1")


# INTERPOLATION

def test_table_corners_all_differ():
    corners = [VALUES[0][0], VALUES[0][-1], VALUES[-1][0], VALUES[-1][-1]]
    assert len(set(corners)) == 4
    assert len({value for row in VALUES for value in row}) == 9


def test_grid_point_returns_the_table_value():
    assert table().lookup(0.2, 2.0) == pytest.approx(5.0)
    assert table().lookup(0.4, 4.0) == pytest.approx(17.0)


def test_off_grid_in_both_axes_in_the_first_interval():
    # dx1 = dx2 = 0.5 between 1, 2, 3, 5
    assert table().lookup(0.15, 1.5) == pytest.approx(0.25 * (1 + 2 + 3 + 5))


def test_off_grid_in_the_last_interval():
    # dx1 = dx2 = 0.5 between 5, 8, 11, 17
    assert table().lookup(0.3, 3.0) == pytest.approx(10.25)


def test_off_grid_with_unequal_fractions():
    # dx1 = 0.25 in the second slew interval, dx2 = 0.75 in the first load interval
    expected = 0.75 * 0.25 * 3 + 0.25 * 0.25 * 7 + 0.25 * 0.75 * 11 + 0.75 * 0.75 * 5
    assert table().lookup(0.25, 1.75) == pytest.approx(expected)


def test_extrapolates_past_both_axes_from_the_last_cell():
    # dx1 = dx2 = 2 in the cell 5, 8, 11, 17
    assert table().lookup(0.6, 6.0) == pytest.approx(5 - 22 + 68 - 16)


def test_extrapolates_below_both_axes_from_the_first_cell():
    # dx1 = dx2 = -0.5 in the cell 1, 2, 3, 5
    assert table().lookup(0.05, 0.5) == pytest.approx(2.25 - 2.25 + 1.25 - 1.5)


def test_extrapolates_below_one_axis_and_past_the_other():
    # dx1 = -0.5 in the first slew interval, dx2 = 2 in the last load interval (2, 5, 8, 4)
    assert table().lookup(0.05, 6.0) == pytest.approx(1.5 * -1 * 2 - 0.5 * -1 * 5 - 0.5 * 2 * 8 + 1.5 * 2 * 4)


def test_axes_follow_the_template_variables():
    swapped = Table("cell_rise", ("total_output_net_capacitance", "input_net_transition"),
                    (AXIS_LOAD, AXIS_SLEW), tuple(zip(*VALUES)), "test:1")
    for slew, load in ((0.15, 1.5), (0.3, 3.0), (0.6, 6.0), (0.05, 6.0)):
        assert swapped.lookup(slew, load) == pytest.approx(table().lookup(slew, load))


def test_single_point_axis_is_linear_in_the_other():
    row = interpolate_2d((0.1,), AXIS_LOAD, (VALUES[1],), 0.7, 3.0)
    assert row == pytest.approx(0.5 * 5 + 0.5 * 8)


def test_unknown_axis_fails():
    odd = Table("cell_rise", ("input_net_transition", "related_out_total_output_net_capacitance"),
                (AXIS_SLEW, AXIS_LOAD), VALUES, "test:1")
    with pytest.raises(LibertyError, match="test:1"):
        odd.lookup(0.1, 1.0)


# READER

def test_reads_tables_pins_and_senses(tmp_path):
    path = tmp_path / "tiny.lib"
    path.write_text(LIBERTY)
    library = read_liberty(path)
    check_units(library)
    assert arc_senses(library, "tinv", "A", "Y") == ["negative_unate"]
    tables = timing_tables(library, "tinv", "A", "Y", "negative_unate")
    assert tables["cell_fall"].values[2] == (0.047, 0.061, 0.098)
    assert tables["cell_rise"].indices == ((0.01, 0.05, 0.2), (0.001, 0.004, 0.016))
    assert pin_capacitance(library, "tinv", "A", "rise") == pytest.approx(0.0021)
    assert pin_capacitance(library, "tinv", "A", "fall") == pytest.approx(0.0019)


def test_missing_table_fails_with_file_and_line(tmp_path):
    path = tmp_path / "tiny.lib"
    text = LIBERTY.replace('cell_fall ("grid")', 'cell_fall_unused ("grid")')
    path.write_text(text)
    library = read_liberty(path)
    line = text[:text.index("timing ()")].count("\n") + 1
    with pytest.raises(LibertyError, match=rf"tiny.lib:{line}: .*0 cell_fall tables"):
        timing_tables(library, "tinv", "A", "Y", "negative_unate")


def test_missing_timing_group_fails(tmp_path):
    library = parse_liberty(LIBERTY, "tiny.lib")
    with pytest.raises(LibertyError, match="0 combinational positive_unate"):
        timing_tables(library, "tinv", "A", "Y", "positive_unate")


def test_unclosed_group_fails_with_file_and_line():
    text = LIBERTY.rstrip()[:-1]
    with pytest.raises(LibertyError, match=r"tiny.lib:\d+: end of file inside library opened on line 2"):
        parse_liberty(text, "tiny.lib")


def test_stray_token_fails_with_its_line():
    text = LIBERTY.replace('area : 1.0;', 'area : 1.0;\n        ) ;')
    line = text[:text.index(") ;")].count("\n") + 1
    with pytest.raises(LibertyError, match=rf"tiny.lib:{line}: cannot parse Liberty"):
        parse_liberty(text, "tiny.lib")


def test_value_that_is_not_a_number_fails():
    text = LIBERTY.replace('"0.015, 0.024, 0.055"', '"0.015, 0.0x4, 0.055"')
    library = parse_liberty(text, "tiny.lib")
    line = text[:text.index("0.0x4")].count("\n") + 1
    with pytest.raises(LibertyError, match=rf"tiny.lib:{line}: .*'0.0x4', not a number"):
        timing_tables(library, "tinv", "A", "Y", "negative_unate")


def test_short_row_fails():
    text = LIBERTY.replace('"0.015, 0.024, 0.055"', '"0.015, 0.024"')
    library = parse_liberty(text, "tiny.lib")
    with pytest.raises(LibertyError, match="axes ask for 3 rows of 3"):
        timing_tables(library, "tinv", "A", "Y", "negative_unate")


def test_other_units_fail():
    library = parse_liberty(LIBERTY.replace('"1ns"', '"1ps"'), "tiny.lib")
    with pytest.raises(LibertyError, match="time_unit"):
        check_units(library)


def test_other_delay_model_fails():
    library = parse_liberty(LIBERTY.replace('"table_lookup"', '"generic_cmos"'), "tiny.lib")
    with pytest.raises(LibertyError, match="delay_model"):
        check_units(library)


def test_missing_file_fails(tmp_path):
    with pytest.raises(LibertyError, match="cannot read Liberty"):
        read_liberty(tmp_path / "absent.lib")


# AGAINST OPENSTA

NETLIST = """module one (a, y);
  input a;
  output y;
  tinv u1 (.A(a), .Y(y));
endmodule
"""


@pytest.mark.parametrize("slew, load", [
    (0.03, 0.0025),            # off the grid in both axes
    (0.12, 0.01),              # last interval in both axes
    (0.35, 0.03),              # past both axes
    (0.005, 0.0005),           # below both axes
])
def test_one_stage_arrival_matches_opensta(tmp_path, slew, load):
    """OpenSTA's arrival through one cell equals our lookup at the input slew and the load within 0.5%."""
    (tmp_path / "tiny.lib").write_text(LIBERTY)
    (tmp_path / "mapped.v").write_text(NETLIST)
    design = paths.Design("one", "", "tinv", "$_NOT_", None, (("a", "y"),), (), slew, load)
    requests = [("p0", "a", "rise", "y", "fall"), ("p1", "a", "fall", "y", "rise")]
    reported = paths.run_sta(design, tmp_path / "tiny.lib", requests, tmp_path)

    tables = timing_tables(read_liberty(tmp_path / "tiny.lib"), "tinv", "A", "Y", "negative_unate")
    for name, kind in (("p0", "cell_fall"), ("p1", "cell_rise")):
        expected = tables[kind].lookup(slew, load)
        assert reported[name].arrival == pytest.approx(expected, rel=0.005, abs=2e-6)
