import re
from dataclasses import replace
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from pimro import rings
from pimro.rings import Ring, RingError

CASES = Path(__file__).parent / "cases" / "rings"
VDD = 1.8


# PERIOD

def square_wave(periods, start=0.3e-9):
    """A rail-to-rail wave whose rising crossings of half the supply are spaced by PERIODS (s)."""
    times, volts = [0.0], [0.0]
    edge = start
    for period in periods + [periods[-1]]:
        ramp = period / 10
        for t, v in ((edge - ramp / 2, 0.0), (edge + ramp / 2, VDD), (edge + period / 2 - ramp / 2, VDD),
                     (edge + period / 2 + ramp / 2, 0.0)):
            times.append(t)
            volts.append(v)
        edge += period
    # Ten samples on the shortest edge, so that every crossing lies between two samples of one ramp
    fine = np.arange(0.0, times[-1], min(periods) / 100)
    return fine, np.interp(fine, times, volts)


def test_synthetic_wave_reads_back_its_period():
    period = 1.234e-9
    times, volts = square_wave([2.1e-9, 1.6e-9] + [period] * 6)
    reading = rings.ring_period("test", times, volts, VDD)
    assert reading.period == pytest.approx(period, rel=1e-9)
    assert reading.periods[:2] == pytest.approx([2.1e-9, 1.6e-9], rel=1e-9)


def test_mean_is_of_the_five_periods_after_the_first_two():
    ns = 1e-9
    times, volts = square_wave([5 * ns, 4 * ns, 1 * ns, 1.1 * ns, 0.9 * ns, 1.2 * ns, 0.8 * ns, 9 * ns, 9 * ns])
    assert rings.ring_period("test", times, volts, VDD).period == pytest.approx(1 * ns, rel=1e-9)


def test_seven_whole_periods_read_and_six_fail_with_the_count():
    times, volts = square_wave([1e-9] * 7)
    assert len(rings.ring_period("test", times, volts, VDD).periods) == 7
    times, volts = square_wave([1e-9] * 6)
    with pytest.raises(RingError, match=r"ring short: 6 whole periods found, 7 needed"):
        rings.ring_period("short", times, volts, VDD)


def test_a_ring_that_never_starts_fails():
    times = np.linspace(0, 10e-9, 200)
    with pytest.raises(RingError, match="ring still: 0 whole periods"):
        rings.ring_period("still", times, np.full(200, VDD / 2 - 0.01), VDD)


@pytest.mark.parametrize("low, high, passes", [
    (0.0999 * VDD, VDD, True), (0.1001 * VDD, VDD, False),
    (0.0, 0.9001 * VDD, True), (0.0, 0.8999 * VDD, False),
])
def test_swing_just_inside_and_just_past_ten_percent_of_a_rail(low, high, passes):
    times, volts = square_wave([1e-9] * 8)
    volts = low + volts / VDD * (high - low)
    if passes:
        rings.ring_period("swing", times, volts, VDD)
    else:
        with pytest.raises(RingError, match="not within 10% of both rails"):
            rings.ring_period("swing", times, volts, VDD)


def test_wrdata_file_reads(tmp_path):
    path = tmp_path / "r0.txt"
    path.write_text(" 0.00000000e+00  1.80000000e+00 \n 1.00000000e-12  1.79000000e+00 \n")
    times, volts = rings.read_waveform(path)
    assert list(times) == [0.0, 1e-12] and list(volts) == [1.8, 1.79]


@pytest.mark.parametrize("text, message", [
    (None, "cannot read the waveform"),
    ("", "0 time points"),
    (" 0 0\n", "1 time point,"),
    (" 0 0\n 1e-12\n", ":2: 1 columns"),
    (" 0 0 0\n 1e-12 1 1\n", ":1: 3 columns"),
    (" 0 0\n 1e-12 abc\n", ":2: '1e-12 abc' is not a time and a voltage"),
    (" 0 0\n 1e-12 nan\n", ":2: '1e-12 nan' is not finite"),
    (" 0 0\n 2e-12 1\n 1e-12 1\n", "time does not rise at row 3"),
])
def test_missing_or_garbled_waveform_fails(tmp_path, text, message):
    path = tmp_path / "r0.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(RingError, match=re.escape(message)):
        rings.read_waveform(path)


# PREDICTION

def linear_table(name, slew_slope, load_slope, offset, slews=(0.1, 0.3), loads=(0.001, 0.003)):
    """A table group whose values are OFFSET + SLEW_SLOPE * slew + LOAD_SLOPE * load, so that bilinear lookup
    gives the same straight-line value everywhere."""
    rows = ", ".join('"' + ", ".join(f"{offset + slew_slope * s + load_slope * c:.10g}" for c in loads) + '"'
                     for s in slews)
    return f"""{name} ("grid") {{ values({rows}); }}"""


def stage_liberty(rise=(0.1, 0.2, 30), fall=(0.08, 0.3, 25), rise_tr=(0.05, 0.25, 20), fall_tr=(0.04, 0.5, 10),
                  rise_cap=0.002, fall_cap=0.0015, cell="ring_stage"):
    tables = [linear_table("cell_rise", rise[1], rise[2], rise[0]),
              linear_table("cell_fall", fall[1], fall[2], fall[0]),
              linear_table("rise_transition", rise_tr[1], rise_tr[2], rise_tr[0]),
              linear_table("fall_transition", fall_tr[1], fall_tr[2], fall_tr[0])]
    return f"""/* values made up for the prediction test */
library ("ring_test") {{
    delay_model : "table_lookup";
    time_unit : "1ns";
    capacitive_load_unit(1.0, "pf");
    lu_table_template ("grid") {{
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("0.1, 0.3");
        index_2("0.001, 0.003");
    }}
    cell ("{cell}") {{
        pin ("A") {{
            direction : "input";
            capacitance : {max(rise_cap, fall_cap)};
            rise_capacitance : {rise_cap};
            fall_capacitance : {fall_cap};
        }}
        pin ("Y") {{
            direction : "output";
            function : "!A";
            timing () {{
                related_pin : "A";
                timing_sense : "negative_unate";
                {" ".join(tables)}
            }}
        }}
    }}
}}
"""


def test_prediction_against_a_hand_calculation(tmp_path):
    """Tables (ns, pF) are straight lines, so the settled slews solve two linear equations.

    rise slew  = 0.05 + 0.25 * fall slew + 20 * 0.002  = 0.09 + 0.25 * fall slew
    fall slew  = 0.04 + 0.5 * rise slew + 10 * 0.0015  = 0.055 + 0.5 * rise slew
    so rise slew = 0.10375 / 0.875 = 0.1185714 and fall slew = 0.055 + 0.0592857 = 0.1142857.
    rise delay = 0.1 + 0.2 * 0.1142857 + 30 * 0.002   = 0.1828571
    fall delay = 0.08 + 0.3 * 0.1185714 + 25 * 0.0015 = 0.1530714
    period of 11 stages = 11 * 0.3359286 = 3.695214 ns
    """
    path = tmp_path / "ring_stage.lib"
    path.write_text(stage_liberty())
    prediction = rings.predict(path, "ring_stage", 11)
    assert prediction.rise_slew == pytest.approx(0.1185714, abs=2e-7)
    assert prediction.fall_slew == pytest.approx(0.1142857, abs=2e-7)
    assert prediction.rise_delay == pytest.approx(0.1828571, abs=2e-7)
    assert prediction.fall_delay == pytest.approx(0.1530714, abs=2e-7)
    assert prediction.period == pytest.approx(3.695214, abs=2e-6)
    assert (prediction.rise_load, prediction.fall_load) == (0.002, 0.0015)
    assert prediction.off_table == []


def test_each_edge_takes_its_own_capacitance(tmp_path):
    """With the two capacitances exchanged, rise slew = 0.08 + 0.25 * fall slew and fall slew = 0.06 + 0.5 * rise
    slew, so rise slew = 0.095 / 0.875 = 0.1085714 and fall slew = 0.1142857, and the period becomes
    11 * (0.1 + 0.2 * 0.1142857 + 30 * 0.0015 + 0.08 + 0.3 * 0.1085714 + 25 * 0.002) = 3.634714 ns."""
    path = tmp_path / "ring_stage.lib"
    path.write_text(stage_liberty(rise_cap=0.0015, fall_cap=0.002))
    assert rings.predict(path, "ring_stage", 11).period == pytest.approx(3.634714, abs=2e-6)


def test_slews_that_never_settle_fail(tmp_path):
    path = tmp_path / "ring_stage.lib"
    path.write_text(stage_liberty(rise_tr=(0.05, 2.0, 0), fall_tr=(0.05, 2.0, 0)))
    with pytest.raises(RingError, match=f"slews not settled after {rings.ITERATIONS} passes"):
        rings.predict(path, "ring_stage", 11)


def test_lookups_off_the_table_are_named(tmp_path):
    path = tmp_path / "ring_stage.lib"
    path.write_text(stage_liberty(rise_cap=0.005))
    off = rings.predict(path, "ring_stage", 11).off_table
    assert "cell_rise total_output_net_capacitance 0.005 outside 0.001 to 0.003" in off


@pytest.mark.parametrize("text, message", [
    (None, "cannot read Liberty"),
    ("library (x) {", "end of file inside library opened on line 1"),
    (stage_liberty(cell="other"), "0 cell groups named ring_stage"),
    (stage_liberty().replace("negative_unate", "positive_unate"),
     "0 combinational negative_unate timing groups"),
    (stage_liberty().replace("rise_capacitance : 0.002", 'rise_capacitance : "abc"'), "is not a number"),
])
def test_missing_or_garbled_liberty_fails(tmp_path, text, message):
    path = tmp_path / "ring_stage.lib"
    if text is not None:
        path.write_text(text)
    with pytest.raises(RingError, match=message):
        rings.predict(path, "ring_stage", 11)


@pytest.mark.parametrize("share, result", [
    (0.0999, "pass"), (0.1001, "miss"), (-0.0999, "pass"), (-0.1001, "miss"), (0.10, "pass"),
])
def test_gate_just_inside_and_just_past_ten_percent(share, result):
    assert rings.verdict(share) == result


def test_error_is_a_share_of_the_measured_period():
    assert rings.error_share(11.0, 10.0) == pytest.approx(0.10)
    assert rings.error_share(10.0, 11.0) == pytest.approx(-1 / 11)


# RING LIST

RING = '[[ring]]\ncell = "pimro_inv"\nstages = 11\ncorner = "tt_025C_1v80"\n'


def left_out(measured, predicted):
    return (f'[[left_out]]\ncell = "pimro_ppass_inv_vss"\nstages = 11\ncorner = "tt_025C_1v80"\n'
            f'measured_ns = {measured}\npredicted_ns = {predicted}\nrun = "rings-test"\n')


def test_ring_list_reads(tmp_path):
    path = tmp_path / "rings.toml"
    path.write_text(RING + left_out(10.45, 14.16))
    found, out = rings.read_rings(path)
    assert found == [Ring("pimro_inv", 11, "tt_025C_1v80")]
    assert out[0].ring.cell == "pimro_ppass_inv_vss" and out[0].error == pytest.approx(14.16 / 10.45 - 1)


@pytest.mark.parametrize("text, message", [
    ("", "no \\[\\[ring\\]\\] entry"),
    (RING.replace("11", "10"), "has 10 stages; a ring needs an odd count"),
    (RING.replace("11", "1"), "has 1 stages"),
    (RING.replace("tt_025C_1v80", "tt_1v8"), "unknown corner 'tt_1v8'"),
    (RING.replace('corner = "tt_025C_1v80"\n', ""), "ring 1 has no corner"),
    (RING + "load = 2\n", "ring 1 has unknown keys load"),
    (RING + RING, "is listed twice"),
    (RING + "[other]\n", "unknown tables other"),
    (RING + left_out(3.64, 4.0), "predicted \\+9.89% off, within 10%, so it belongs in the library"),
    (RING + left_out(3.64, 0), "needs positive measured_ns and predicted_ns"),
])
def test_ring_list_errors(tmp_path, text, message):
    path = tmp_path / "rings.toml"
    path.write_text(text)
    with pytest.raises(RingError, match=message):
        rings.read_rings(path)


def test_left_out_just_past_the_gate_in_both_directions(tmp_path):
    path = tmp_path / "rings.toml"
    path.write_text(RING + left_out(1.0, 1.1001))
    rings.read_rings(path)
    path.write_text(RING + left_out(1.0, 0.8999))
    rings.read_rings(path)


def test_committed_ring_list_reads():
    found, out = rings.read_rings()
    cells = ["pimro_inv", "pimro_npass_inv_vdd", "pimro_cmos_load_inv_vdd_vdd", "pimro_starved_inv_vdd_vss",
             "pimro_custom_inv_vdd_vss_vss_bn", "pimro_starved_inv_bp_vdd"]
    corners = ["tt_025C_1v80", "tt_025C_1v50", "tt_025C_1v20"]
    assert [(ring.cell, ring.corner, ring.stages) for ring in found] == \
        [(cell, corner, 11) for corner in corners for cell in cells]
    assert [entry.ring.cell for entry in out] == ["pimro_ppass_inv_vss"]


# DECKS

def instances(deck, subcircuit):
    return [line.split() for line in deck.splitlines()
            if line.startswith("X") and line.split()[-1] == subcircuit]


def test_one_generator_per_bias_port_for_each_ring():
    """Design review R5: a ring of biased cells has one generator for each bias port it uses, never one per
    stage."""
    listed = [Ring("pimro_custom_inv_bn_bp_vss_vdd", 11, "tt_025C_1v80"),
              Ring("pimro_starved_inv_bn_vdd", 5, "tt_025C_1v80"),
              Ring("pimro_inv", 3, "tt_025C_1v80")]
    plans = [rings.plan_ring(ring, index, [CASES]) for index, ring in enumerate(listed)]
    deck = rings.ring_deck(plans)

    assert len(instances(deck, "pimro_vbn_gen")) == 2
    assert len(instances(deck, "pimro_vbp_gen")) == 1
    for index, ring in enumerate(listed):
        stages = instances(deck, ring.cell)
        assert len(stages) == ring.stages
        generators = [words for words in instances(deck, "pimro_vbn_gen") + instances(deck, "pimro_vbp_gen")
                      if words[0].startswith(f"Xr{index}_")]
        assert len(generators) == {0: 2, 1: 1, 2: 0}[index]
        # every stage's bias port is the output of the ring's one generator
        for generator in generators:
            stage_nets = {net for words in stages for net in words[1:-1]}
            assert generator[1] in stage_nets
            assert all(generator[1] in words for words in stages)


def test_deck_starts_and_saves_one_node_per_ring():
    listed = [Ring("pimro_inv", 3, "tt_025C_1v80"), Ring("pimro_starved_inv_bn_vdd", 5, "tt_025C_1v80")]
    deck = rings.ring_deck([rings.plan_ring(ring, index, [CASES]) for index, ring in enumerate(listed)])
    assert re.findall(r"^\.save (.*)$", deck, re.M) == ["v(r0_n0) v(r1_n0)"]
    assert re.findall(r"^\.ic (.*)$", deck, re.M) == ["v(r0_n0)=0 v(r1_n0)=0"]
    # each run powers its own ring and no other
    runs = deck.split('echo "PIMRO_RUN ')[1:]
    assert "alter vr0_pwr dc = 1.8" in runs[0] and "alter vr1_pwr dc = 0" in runs[0]
    assert "alter vr0_pwr dc = 0" in runs[1] and "alter vr1_pwr dc = 1.8" in runs[1]


def test_window_and_step_from_the_stage_estimate():
    plan = rings.plan_ring(Ring("pimro_inv", 11, "tt_025C_1v80"), 0)
    estimate = rings.stage_estimate("pimro_inv", "tt_025C_1v80")
    period = 11 * (estimate["rise_delay"] + estimate["fall_delay"])
    assert plan.tstop == pytest.approx(rings.WINDOW * period, rel=1e-3)
    assert plan.tmax == pytest.approx(min(estimate["rise_edge"], estimate["fall_edge"]) / rings.STEPS, rel=1e-3)


@pytest.mark.parametrize("cell, message", [
    ("pimro_nothing", "no netlist of pimro_nothing"),
    ("pimro_vbn_gen", "has no port A"),
])
def test_cells_that_cannot_make_a_ring_fail(cell, message):
    with pytest.raises(RingError, match=message):
        rings.plan_ring(Ring(cell, 11, "tt_025C_1v80"), 0)


def test_stage_without_settled_delays_fails(tmp_path):
    empty = tmp_path / "configurations.toml"
    empty.write_text("[stage]\n")
    with pytest.raises(RingError, match="no settled delays of pimro_inv at tt_025C_1v80"):
        rings.plan_ring(Ring("pimro_inv", 11, "tt_025C_1v80"), 0, configurations=empty)


# NGSPICE

@pytest.mark.spice
def test_inverter_ring_against_a_second_simulation_and_its_prediction(tmp_path):
    """The reader's period of an 11-stage pimro_inv ring against ngspice's own meas of the same ring run again
    at half the time step, and the prediction from the committed Liberty within the gate."""
    ring = Ring("pimro_inv", 11, "tt_025C_1v80")
    rows, costs = rings.check_rings([ring], [Path(rings.ROOT) / "liberty" / "monitor"], [], tmp_path, 1)
    row = rows[0]
    assert "error" not in row, row.get("error")

    plan = rings.plan_ring(ring, 0)
    plan.tmax /= 2
    deck = rings.ring_deck([plan])
    deck = deck.replace(f"wrdata r0.txt v({plan.node})",
                        f"meas tran cross3 when v({plan.node})={VDD / 2} rise=3\n"
                        f"meas tran cross8 when v({plan.node})={VDD / 2} rise=8\n"
                        f"let mean = (cross8 - cross3) / 5\n"
                        f'echo "PIMRO run=check mean=$&mean"')
    deck = deck.replace('echo "PIMRO run=r0 last=$&last points=$&points"', "")
    folder = tmp_path / "second"
    folder.mkdir()
    from pimro.spice import run_batch
    result = run_batch(deck, folder, ["check"])
    second = result.rows[0]["mean"] * 1e9

    assert row["measured_ns"] == pytest.approx(second, rel=0.005)
    assert abs(row["error_pct"]) <= 10


# LONGER WINDOW

def one_edge(stop):
    """A node that rises once through half the supply and stays up, over STOP s."""
    times = np.linspace(0.0, stop, 200)
    return times, np.interp(times, [0.0, stop / 2, stop * 0.51, stop], [0.0, 0.0, VDD, VDD])


def still(stop):
    times = np.linspace(0.0, stop, 200)
    return times, np.zeros(200)


def oscillating(period):
    """A wave of PERIOD s over as many periods as fit in the stop time."""
    def wave(stop):
        times, volts = square_wave([period] * (int(stop / period) + 1), start=period / 4)
        return times[times <= stop], volts[times <= stop]
    return wave


def test_one_crossing_is_no_period():
    assert rings.found_period(*one_edge(10e-9), VDD) is None


def test_two_crossings_give_their_period():
    times, volts = square_wave([1.234e-9])
    assert len(rings.rising_crossings(times, volts, VDD / 2)) == 2
    assert rings.found_period(times, volts, VDD) == pytest.approx(1.234e-9, rel=1e-9)


@pytest.mark.parametrize("periods", [[1.0e-9, 1.6e-9, 1.1e-9], [1.1e-9, 1.6e-9, 1.0e-9]])
def test_unequal_periods_give_their_mean(periods):
    assert rings.found_period(*square_wave(periods), VDD) == pytest.approx(3.7e-9 / 3, rel=1e-9)


def test_window_of_four_periods_grows_to_window_periods():
    plan = rings.plan_ring(Ring("pimro_inv", 11, "tt_025C_1v80"), 0)
    period = plan.tstop / 4
    longer = rings.longer_window(plan, period)
    assert longer.tstop == float(f"{rings.WINDOW * period:.4g}")
    assert longer.tstop == pytest.approx(rings.WINDOW / 4 * plan.tstop, rel=1e-3)
    assert replace(longer, tstop=plan.tstop) == plan


@pytest.mark.parametrize("share, grows", [
    (1.0, False),              # the same window after rounding
    (1.001, True),             # just past it at four digits
    (0.5, False),
])
def test_window_grows_only_when_longer_at_four_digits(share, grows):
    plan = rings.plan_ring(Ring("pimro_inv", 11, "tt_025C_1v80"), 0)
    longer = rings.longer_window(plan, share * plan.tstop / rings.WINDOW)
    assert (longer is not None) is grows


def fake_batch(waves, decks):
    """run_batch without ngspice: the Nth deck's run writes WAVES[N] over the deck's tstop, and its folder goes
    into DECKS."""
    def run_batch(deck, folder, runs):
        stop = float(re.search(r"^tran \S+ (\S+)", deck, re.M)[1])
        times, volts = waves[len(decks)](stop)
        decks.append(Path(folder).name)
        Path(folder).mkdir(parents=True, exist_ok=True)
        np.savetxt(Path(folder) / f"{runs[0]}.txt", np.column_stack([times, volts]))
        return SimpleNamespace(rows=[{"run": runs[0], "last": stop}], seconds_load=1.0, seconds_total=2.0)
    return run_batch


@pytest.mark.parametrize("periods_in_window", [4, 1.5])   # 1.5: two crossings, just enough
def test_ring_slower_than_its_estimate_reads_in_a_longer_window(tmp_path, monkeypatch, periods_in_window):
    plan = rings.plan_ring(Ring("pimro_inv", 11, "tt_025C_1v80"), 0)
    period = plan.tstop / periods_in_window
    decks = []
    monkeypatch.setattr(rings, "run_batch", fake_batch([oscillating(period)] * 2, decks))
    results, costs = rings.measure([plan], tmp_path, 1)
    assert decks == ["deck0", "deck0_longer"]
    with pytest.raises(RingError, match="whole periods? found, 7 needed"):
        rings.ring_period("first", *rings.read_waveform(tmp_path / "deck0" / "r0.txt"), VDD)
    assert results[plan.ring.name].period == pytest.approx(period, rel=1e-9)
    assert [cost["deck"] for cost in costs] == [0, "0_longer"]


def test_only_the_short_ring_runs_again_in_a_deck_named_after_its_own(tmp_path, monkeypatch):
    plans = [rings.plan_ring(Ring("pimro_inv", 11, corner), index)
             for index, corner in enumerate(("tt_025C_1v80", "tt_025C_1v20"))]
    quick, slow = plans[0].tstop / 20, plans[1].tstop / 4
    decks = []
    monkeypatch.setattr(rings, "run_batch", fake_batch([oscillating(quick), oscillating(slow), oscillating(slow)],
                                                       decks))
    results, _ = rings.measure(plans, tmp_path, 1)
    assert decks == ["deck0", "deck1", "deck1_longer"]
    assert results[plans[0].ring.name].period == pytest.approx(quick, rel=1e-9)
    assert results[plans[1].ring.name].period == pytest.approx(slow, rel=1e-9)


@pytest.mark.parametrize("second, found", [(still, 0), (oscillating(1.5e-8), 2)])
def test_ring_short_of_periods_in_the_longer_window_fails_with_that_window(tmp_path, monkeypatch, second, found):
    plan = rings.plan_ring(Ring("pimro_inv", 11, "tt_025C_1v80"), 0)
    period = plan.tstop / 4
    decks = []
    monkeypatch.setattr(rings, "run_batch", fake_batch([oscillating(period), second], decks))
    results, _ = rings.measure([plan], tmp_path, 1)
    assert decks == ["deck0", "deck0_longer"]
    window = float(f"{rings.WINDOW * period:.4g}")
    assert results[plan.ring.name] == (f"ring {plan.ring.name}: {found} whole periods found, 7 needed (2 discarded, "
                                       f"5 averaged), in a window of {window:.4g} s, {rings.WINDOW} of the periods "
                                       f"that its first run showed")


def test_a_swing_short_of_the_rails_is_not_run_again(tmp_path, monkeypatch):
    plan = rings.plan_ring(Ring("pimro_inv", 11, "tt_025C_1v80"), 0)

    def shallow(stop):
        times, volts = oscillating(plan.tstop / 10)(stop)
        return times, 0.3 * VDD + 0.4 * volts
    decks = []
    monkeypatch.setattr(rings, "run_batch", fake_batch([shallow], decks))
    results, _ = rings.measure([plan], tmp_path, 1)
    assert decks == ["deck0"]
    assert "not within 10% of both rails" in results[plan.ring.name]


@pytest.mark.parametrize("first", [still, one_edge])
def test_ring_without_two_crossings_keeps_its_error_and_is_not_run_again(tmp_path, monkeypatch, first):
    plan = rings.plan_ring(Ring("pimro_inv", 11, "tt_025C_1v80"), 0)
    decks = []
    monkeypatch.setattr(rings, "run_batch", fake_batch([first], decks))
    results, _ = rings.measure([plan], tmp_path, 1)
    assert decks == ["deck0"]
    assert results[plan.ring.name] == (f"ring {plan.ring.name}: 0 whole periods found, 7 needed (2 discarded, "
                                       f"5 averaged)")
