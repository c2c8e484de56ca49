from pathlib import Path

import pytest

from pimro import characterise as ch
from pimro.arcs import enumerate_arcs
from pimro.corners import corner
from pimro.flow import cell_spec
from pimro.spice import run_batch

CASES = Path(__file__).parent / "cases"
TT = corner("tt_025C_1v80")
XNOR2 = "sky130_fd_sc_hd__xnor2_1"
CURRENT = 12.5e-6              # A, swings about 4.5 fF over the supply in about 650 ps
BOUND = 0.05                   # largest relative difference between the two methods


def current_blocks(spec, states, load):
    """One constant-current swing of A2 on the copy XDUT2 per state and edge, with XDUT held still."""
    template = (CASES / "current_drive.run").read_text()
    blocks = []
    for index, state in enumerate(states):
        ((side_pin, level),) = state.side
        for edge in ("rise", "fall"):
            rising = edge == "rise"
            blocks.append(template.format(
                run=f"i{index}{edge[0]}", pin="A", side=f"{level * TT.vdd:g}",
                start=f"{0.0 if rising else TT.vdd:g}", current=f"{CURRENT if rising else -CURRENT:g}",
                cload=f"{load * ch.PF:.6g}", stop_test=">" if rising else "<",
                stop_level=f"{1.05 * TT.vdd if rising else -0.05 * TT.vdd:g}", step="1e-12", tstop="5e-9",
                end=f"{TT.vdd if rising else 0.0:g}", edge=edge))
    return blocks


@pytest.fixture(scope="module")
def measured(tmp_path_factory):
    spec, recognition = cell_spec(XNOR2, "hd")
    states = [state for state in enumerate_arcs(recognition)
              if state.related_pin == "A" and state.timing_type == "combinational"]
    assert [state.when for state in states] == ["!B", "B"]

    # Pin-capacitance runs as the flow builds them; the first estimate stands in for the confirmed delays
    confirmed = {(index, edge): ch.FIRST_ESTIMATE for index in range(len(states)) for edge in ("rise", "fall")}
    runs = ch.pincap_runs(spec, states, ch.HD_GRID, confirmed)
    deck = ch.deck(spec, TT, "pincap", runs)

    # Second bench: XDUT2 on its own nets, A2 charged by a constant current, B2 held at the side level
    ports = " ".join({"A": "A2", "B": "B2", "Y": "Y2"}.get(port, port) for port in spec.ports)
    bench = (CASES / "current_drive.sp").read_text().format(pin="A", side_pin="B", output="Y", ports=ports,
                                                           cell=spec.name, tdel=f"{ch.TDEL:g}")
    blocks = current_blocks(spec, states, runs[0].load)
    deck = deck.replace(".control\n", bench + ".control\n").replace("quit\n", "\n".join(blocks) + "quit\n")
    result = run_batch(deck, tmp_path_factory.mktemp("pincap") / "run",
                       [run.id for run in runs] + [f"i{run.id[1:]}" for run in runs],
                       endings={run.id: ch.ending(spec, run, TT) for run in runs})
    rows = {str(row["run"]): row for row in result.rows}

    product = {}
    for index in range(len(states)):
        pair = [run for run in runs if run.id[1:-1] == str(index)]
        for edge, value in ch.pin_capacitance(spec, pair, rows, TT.vdd)["A"].items():
            product[f"{index}{edge[0]}"] = value

    # The current ramps up over 1 ps from TDEL, which loses half a picosecond of charge
    second = {key: CURRENT * (rows[f"i{key}"]["swing"] - ch.TDEL - 0.5e-12) / TT.vdd / ch.PF for key in product}
    reported = ch.pin_capacitance(spec, runs, rows, TT.vdd)["A"]
    return product, second, reported


def largest(values, edge):
    return max(value for key, value in values.items() if key.endswith(edge[0]))


@pytest.mark.spice
def test_pin_capacitance_agrees_with_current_drive(measured):
    product, second, reported = measured

    # Measured when written (second / bench, B low and high): 0.996 and 0.999 rising, 0.969 and 0.993 falling
    for key in product:
        assert abs(second[key] / product[key] - 1) < BOUND, (key, product[key], second[key])
    for edge in ("rise", "fall"):
        assert reported[edge] == pytest.approx(largest(product, edge))
        assert abs(largest(second, edge) / reported[edge] - 1) < BOUND, (edge, reported, second)


@pytest.mark.spice
def test_comparison_catches_factor_of_two(measured):
    _, second, reported = measured
    for edge in ("rise", "fall"):
        for wrong in (2.0 * reported[edge], 0.5 * reported[edge]):
            assert abs(largest(second, edge) / wrong - 1) >= BOUND


@pytest.mark.spice
@pytest.mark.xfail(strict=True, reason="A of xnor2_1 at tt has rise 4.506 fF and fall 4.501 fF from our bench "
                   "(0.1% apart, 0.9% and 0.1% per state), well inside the 5% bound of the current-drive "
                   "comparison (worst measured difference 3.1%), so a swapped edge passes it")
def test_comparison_catches_swapped_edge(measured):
    _, second, reported = measured
    swapped = {"rise": reported["fall"], "fall": reported["rise"]}
    assert any(abs(largest(second, edge) / swapped[edge] - 1) >= BOUND for edge in ("rise", "fall"))
