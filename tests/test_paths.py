import itertools
import re

import pytest

from pimro import paths
from pimro.corners import corner as get_corner
from pimro.paths import Instance, Mapped, PathError
from pimro.table import parse_liberty

REPORT = """PIMRO_PATH p0
Startpoint: a (input port)
Endpoint: y (output port)
Path Group: unconstrained
Path Type: max

        Cap        Slew       Delay        Time   Description
---------------------------------------------------------------------------------------
                           0.000000    0.000000 ^ input external delay
   0.004497    0.100000    0.000000    0.000000 ^ a (in)
               0.100000    0.000000    0.000000 ^ _3_/A (sky130_fd_sc_hd__xnor2_1)
   0.004494    0.057506    0.087692    0.087692 v _3_/Y (sky130_fd_sc_hd__xnor2_1)
               0.057506    0.000000    0.087692 v _2_/A (sky130_fd_sc_hd__xnor2_1)
   0.010000    0.274333    0.260640    0.348333 ^ _2_/Y (sky130_fd_sc_hd__xnor2_1)
               0.274333    0.000000    0.348333 ^ y (out)
                                       0.348333   data arrival time
---------------------------------------------------------------------------------------
(Path is unconstrained)


PIMRO_END p0
PIMRO_DONE
"""
REQUEST = ("p0", "a", "rise", "y", "rise")
XNOR = {vector: int(vector[0] == vector[1]) for vector in itertools.product((0, 1), repeat=2)}


def parity():
    return Mapped("parity4", ["a", "b", "c", "d"], ["y"], [
        Instance("_2_", "x", {"A": "_1_", "B": "_0_", "Y": "y"}),
        Instance("_3_", "x", {"A": "a", "B": "b", "Y": "_1_"}),
        Instance("_4_", "x", {"A": "d", "B": "c", "Y": "_0_"}),
    ])


# COMPARISON

@pytest.mark.parametrize("sta, passed", [
    (1.1001, False), (1.0999, True),         # STA slower than ngspice
    (0.8999, False), (0.9001, True),         # STA faster than ngspice
])
def test_ten_percent_limit(sta, passed):
    error, ok = paths.compare(sta, 1.0)
    assert ok is passed
    assert error == pytest.approx(sta - 1.0)


def test_error_is_a_share_of_the_ngspice_arrival():
    assert paths.compare(0.33, 0.30)[0] == pytest.approx(0.1)
    assert paths.compare(0.33, 0.30)[1] is False


@pytest.mark.parametrize("spice", [0.0, -0.1, float("nan")])
def test_ngspice_arrival_that_is_not_positive_fails(spice):
    with pytest.raises(PathError):
        paths.compare(0.3, spice)


@pytest.mark.parametrize("values, expected", [
    ((3.0, -7.0), -7.0), ((-7.0, 3.0), -7.0),
    ((5.0, 2.0), 5.0), ((2.0, 5.0), 5.0),
    ((-4.0, 4.5), 4.5), ((4.5, -4.0), 4.5),
])
def test_worst_picks_the_largest_magnitude_in_either_order(values, expected):
    rows = [{"error_pct": value, "index": index} for index, value in enumerate(values)]
    assert paths.worst(rows)["error_pct"] == expected


def test_worst_of_nothing_fails():
    with pytest.raises(PathError):
        paths.worst([])


# STA REPORT

def test_report_is_read():
    path = paths.parse_sta(REPORT, [REQUEST])["p0"]
    assert path.arrival == pytest.approx(0.348333)
    assert path.stages() == [("_3_", "A", "rise", "Y", "fall", 0.087692),
                             ("_2_", "A", "fall", "Y", "rise", 0.260640)]
    assert path.points[1].cap == pytest.approx(0.004497)
    assert path.points[2].cap is None and path.points[2].slew == pytest.approx(0.1)


def test_missing_report_section_fails():
    with pytest.raises(PathError, match="no STA report section for path p1"):
        paths.parse_sta(REPORT, [REQUEST, ("p1", "b", "rise", "y", "rise")])


def test_unparsed_line_in_a_section_fails():
    text = REPORT.replace("(Path is unconstrained)", "(Path is unconstrained)\nslack (MET) 1.0")
    with pytest.raises(PathError, match=r"sta.log:\d+: unparsed STA line 'slack \(MET\) 1.0'"):
        paths.parse_sta(text, [REQUEST])


def test_point_with_one_number_too_few_fails():
    text = REPORT.replace("   0.004494    0.057506    0.087692    0.087692 v _3_/Y",
                          "                           0.087692    0.087692 v _3_/Y")
    with pytest.raises(PathError, match="no slew"):
        paths.parse_sta(text, [REQUEST])


def test_output_outside_a_section_fails():
    with pytest.raises(PathError, match="unexpected STA output 'Warning: tiny.lib line 3"):
        paths.parse_sta("Warning: tiny.lib line 3, unknown attribute\n" + REPORT, [REQUEST])


def test_no_path_found_fails():
    text = "PIMRO_PATH p0\nNo paths found.\nPIMRO_END p0\nPIMRO_DONE\n"
    with pytest.raises(PathError, match="STA found no path for p0"):
        paths.parse_sta(text, [REQUEST])


def test_unfinished_script_fails():
    with pytest.raises(PathError, match="did not finish"):
        paths.parse_sta(REPORT.replace("PIMRO_DONE\n", ""), [REQUEST])


def test_section_without_end_fails():
    with pytest.raises(PathError, match="has no end"):
        paths.parse_sta(REPORT.replace("PIMRO_END p0\n", ""), [REQUEST])


def test_section_without_arrival_fails():
    text = REPORT.replace("                                       0.348333   data arrival time\n", "")
    with pytest.raises(PathError, match="lacks"):
        paths.parse_sta(text, [REQUEST])


def test_path_with_other_edges_than_asked_fails():
    with pytest.raises(PathError, match="edges differ"):
        paths.parse_sta(REPORT, [("p0", "a", "rise", "y", "fall")])


# SIDE INPUTS

def test_side_inputs_realise_the_reported_path():
    path = paths.parse_sta(REPORT, [REQUEST])["p0"]
    # _3_ falls on a rise (b low), y rises on a fall of _1_ (c and d differ)
    assert paths.side_inputs(parity(), ("A", "B"), "Y", XNOR, path, "a", "rise") == {"b": 0, "c": 0, "d": 1}


def test_side_inputs_for_the_other_sense():
    text = REPORT.replace("v _3_/Y", "^ _3_/Y").replace("v _2_/A", "^ _2_/A")
    path = paths.parse_sta(text, [REQUEST])["p0"]
    assert paths.side_inputs(parity(), ("A", "B"), "Y", XNOR, path, "a", "rise") == {"b": 1, "c": 0, "d": 0}


def test_broken_edge_chain_fails():
    text = REPORT.replace("v _2_/A", "^ _2_/A")
    path = paths.parse_sta(text, [REQUEST])["p0"]
    with pytest.raises(PathError, match="does not follow"):
        paths.side_inputs(parity(), ("A", "B"), "Y", XNOR, path, "a", "rise")


def test_inverter_cannot_keep_the_edge():
    inverter = Mapped("one", ["a"], ["y"], [Instance("u1", "x", {"A": "a", "Y": "y"})])
    text = REPORT.replace("_3_/", "u1/").replace("v u1/Y", "^ u1/Y")
    text = "\n".join(line for line in text.splitlines() if "_2_" not in line) + "\n"
    path = paths.parse_sta(text, [REQUEST])["p0"]
    with pytest.raises(PathError, match="no levels"):
        paths.side_inputs(inverter, ("A",), "Y", {(0,): 1, (1,): 0}, path, "a", "rise")


# MAPPED NETLIST

def test_mapped_netlist_with_another_cell_fails():
    design = paths.DESIGNS["hd"]
    mapped = parity()
    for instance in mapped.instances:
        instance.cell = design.cell
    mapped.instances[0].cell = "sky130_fd_sc_hd__xor2_1"
    with pytest.raises(PathError, match="holds sky130_fd_sc_hd__xor2_1"):
        paths.check_mapped(mapped, design, ("A", "B"), "Y", XNOR, "mapped.json")


def test_mapped_netlist_with_the_wrong_function_fails():
    design = paths.DESIGNS["hd"]
    mapped = parity()
    for instance in mapped.instances:
        instance.cell = design.cell
    xor = {vector: 1 - value for vector, value in XNOR.items()}
    with pytest.raises(PathError, match="the design gives"):
        paths.check_mapped(mapped, design, ("A", "B"), "Y", xor, "mapped.json")


def test_parity_netlist_has_the_design_function():
    design = paths.DESIGNS["hd"]
    mapped = parity()
    for instance in mapped.instances:
        instance.cell = design.cell
    paths.check_mapped(mapped, design, ("A", "B"), "Y", XNOR, "mapped.json")


def test_loop_fails():
    looped = Mapped("loop", ["a"], ["y"], [Instance("u1", "x", {"A": "y", "Y": "y"})])
    with pytest.raises(PathError, match="never settle"):
        paths.evaluate(looped, ("A",), "Y", {(0,): 1, (1,): 0}, {"a": 0})


def test_garbled_function_fails():
    text = ('library ("x") { delay_model : "table_lookup"; cell ("c") { pin ("A") { direction : "input"; } '
            'pin ("Y") { direction : "output"; function : "(A &"; } } }')
    with pytest.raises(PathError, match="cannot read function"):
        paths.truth_table(parse_liberty(text, "x.lib"), "c")


# MAPPING AND STA ON A MADE-UP BINATE LIBRARY

def made_up_table(kind, scale):
    """Values made up for this test, smooth in slew and load and different for every table."""
    slews, loads = (0.01, 0.05, 0.2, 0.8), (0.001, 0.004, 0.016, 0.064)
    rows = []
    for slew in slews:
        row = [scale * (0.02 + 0.35 * slew + 4.0 * load + 0.6 * slew * load + 0.01 * slew ** 0.5)
               for load in loads]
        rows.append('"' + ", ".join(f"{value:.6f}" for value in row) + '"')
    return f'{kind} ("grid") {{ values({", ".join(rows)}); }}'


def made_up_liberty():
    groups = []
    for pin, sense, scale in (("A", "positive_unate", 1.0), ("A", "negative_unate", 1.3),
                              ("B", "positive_unate", 1.1), ("B", "negative_unate", 1.6)):
        tables = "\n".join(made_up_table(kind, scale * factor) for kind, factor in
                           (("cell_rise", 1.0), ("cell_fall", 0.8), ("rise_transition", 1.2),
                            ("fall_transition", 0.9)))
        groups.append(f'timing () {{ related_pin : "{pin}"; timing_sense : "{sense}"; '
                      f'timing_type : "combinational";\n{tables}\n}}')
    return f"""library ("made_up") {{
  delay_model : "table_lookup";
  time_unit : "1ns";
  capacitive_load_unit(1.0, "pf");
  slew_lower_threshold_pct_rise : 20; slew_upper_threshold_pct_rise : 80;
  slew_lower_threshold_pct_fall : 20; slew_upper_threshold_pct_fall : 80;
  input_threshold_pct_rise : 50; input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50; output_threshold_pct_fall : 50;
  lu_table_template ("grid") {{
    variable_1 : "input_net_transition";
    variable_2 : "total_output_net_capacitance";
    index_1("0.01, 0.05, 0.2, 0.8");
    index_2("0.001, 0.004, 0.016, 0.064");
  }}
  cell ("txnor") {{
    area : 1.0;
    pin ("A") {{ direction : "input"; rise_capacitance : 0.0031; fall_capacitance : 0.0029; capacitance : 0.003; }}
    pin ("B") {{ direction : "input"; rise_capacitance : 0.0042; fall_capacitance : 0.0038; capacitance : 0.004; }}
    pin ("Y") {{ direction : "output"; function : "(!A&!B) | (A&B)";
{chr(10).join(groups)}
    }}
  }}
}}
"""


def test_parity_maps_to_the_cell_and_the_table_walk_matches_opensta(tmp_path):
    """Yosys maps parity4 onto three txnor cells, and OpenSTA's arrivals equal our walk within 0.5%."""
    liberty_path = tmp_path / "made_up.lib"
    liberty_path.write_text(made_up_liberty())
    liberty = parse_liberty(liberty_path.read_text(), str(liberty_path))
    design = paths.Design("parity4", "parity4.v", "txnor", "$_XNOR_", paths.DESIGNS["hd"].reference,
                          paths.DESIGNS["hd"].ends, paths.ALL_EDGES, 0.07, 0.02)
    inputs, output, table = paths.truth_table(liberty, "txnor")
    paths.check_gate(design, inputs, table)

    mapped = paths.map_design(design, liberty_path, inputs, output, tmp_path)
    paths.check_mapped(mapped, design, inputs, output, table, tmp_path / "mapped.json")
    assert [instance.cell for instance in mapped.instances] == ["txnor"] * 3

    requests = [(f"p{index}", start, start_edge, end, end_edge) for index, ((start, end), (start_edge, end_edge))
                in enumerate(itertools.product(design.ends, design.edges))]
    reported = paths.run_sta(design, liberty_path, requests, tmp_path)
    merged_differs = False
    for name, start, start_edge, _, _ in requests:
        path = reported[name]
        paths.side_inputs(mapped, inputs, output, table, path, start, start_edge)
        merged, own = paths.table_walk(liberty, mapped, design, inputs, output, path)
        assert merged == pytest.approx(path.arrival, rel=0.005), name
        merged_differs |= abs(merged - own) > 0.01 * own
    assert merged_differs


# ONE REAL RUN

@pytest.mark.spice
def test_hd_paths_at_tt_agree_with_ngspice(tmp_path):
    rows, costs = paths.time_corner("hd", "tt_025C_1v80", out=tmp_path)
    assert len(rows) == 16
    assert costs["ngspice_processes"] == 1 and costs["transients"] == 16
    for row in rows:
        label = f"{row['path']} {row['input_edge']}/{row['output_edge']}"
        assert row["walk_passed"], f"{label}: STA {row['sta_ns']} ns, table walk {row['table_ns']} ns"
        assert row["passed"], f"{label}: STA {row['sta_ns']} ns, ngspice {row['spice_ns']} ns"


@pytest.mark.spice
@pytest.mark.xfail(strict=True, raises=AssertionError, reason="measured at ss_100C_1v60: c->y rise/fall +10.05%, d->y rise/fall +10.10% "
                   "(run paths-20261219T203334-24277); OpenSTA merges the slew of the other sense of "
                   "xnor2_1 into the inner net, and the walk with the path's own slews is -1.5% off")
def test_hd_paths_at_ss_agree_with_ngspice(tmp_path):
    rows, _ = paths.time_corner("hd", "ss_100C_1v60", out=tmp_path)
    assert len(rows) == 16
    for row in rows:
        assert row["walk_passed"]
        assert row["passed"], f"{row['path']} {row['input_edge']}/{row['output_edge']}: {row['error_pct']}%"


# INPUT EDGE

WAVEFORM = ((0.0, 0.0), (0.02, 0.2), (0.05, 0.5), (0.08, 0.8), (0.12, 1.0))


def test_inputs_follow_the_driver_waveform_of_the_library():
    line = paths.input_sources(["a"], WAVEFORM)
    points = re.search(r"pwl\((.*)\)", line)[1].split()
    assert points[:2] == ["0", "'p_a_0'"]
    times = [float(re.fullmatch(r"'tdel\+(\S+)'", word)[1]) for word in points[2::2]]
    shares = [float(re.fullmatch(r"'p_a_0\+\(p_a_1-p_a_0\)\*(\S+)'", word)[1]) for word in points[3::2]]
    assert times == pytest.approx([time * 1e-9 for time, _ in WAVEFORM])
    assert shares == [share for _, share in WAVEFORM]


def test_inputs_without_a_driver_waveform_take_a_straight_ramp():
    assert paths.input_sources(["a", "b"]).splitlines()[1] == \
        "Vb b 0 pwl(0 'p_b_0' 'tdel' 'p_b_0' 'tdel+slew/0.6' 'p_b_1')"


def parity_deck(waveform):
    sta = paths.parse_sta(REPORT, [REQUEST])["p0"]
    entry = paths.SpicePath("p0", REQUEST, sta, {"b": 0, "c": 0, "d": 0}, [("_1_", "fall"), ("y", "rise")])
    return paths.path_deck(paths.DESIGNS["hd"], get_corner("tt_025C_1v80"), parity(),
                           ["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"], "xnor2_1.spice", [entry],
                           ["A", "B"], "Y", waveform)


@pytest.mark.parametrize("waveform, half, length", [(None, 0.1 / 1.2, 0.1 / 0.6), (WAVEFORM, 0.05, 0.12)])
def test_path_deck_times_its_run_from_the_input_edge(waveform, half, length):
    """The stop condition waits for half the input edge, and the run covers the whole edge and 20 arrivals."""
    deck = parity_deck(waveform)
    assert f"when time > {50e-12 + half * 1e-9:.6g}" in deck
    assert re.search(r"^tran \S+ (\S+) ", deck, re.M)[1] == f"{50e-12 + (length + 20 * 0.348333) * 1e-9:.6g}"
    assert ("*0.5'" in deck) is (waveform is not None)
