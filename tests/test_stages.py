from pathlib import Path

import numpy as np
import pytest

from pimro import configure
from pimro.bias import GENERATORS, measure_all
from pimro.corners import corner as get_corner
from pimro.netlist import read_cell
from pimro.roles import from_stage_file
from pimro.spice import header, run_batch

ROOT = Path(__file__).parent.parent
RING = 21              # stages of the longest ring; the generator's mismatch is not averaged over them
TYPICAL = "tt_025C_1v80"

# Proposals of the switch model at 1.80 V that ngspice rejects there, with the words of the reason. With
# NGATE at Vbp (1.21 V) the pass device lifts its node by only Vbp less its threshold, so the inverter
# never trips within the window, though its DC sweep passes.
REJECTED_AT_1V80 = {"pimro_npass_inv_bp": "fell only to"}


# GENERATOR AREAS (design review T4)

def bias_gated_devices():
    """Every stage device whose gate is a bias pin, so that a generator may set its current."""
    found = []
    for name in configure.stage_names():
        cell, roles = configure.stage_cell(name)
        found += [(name, device) for device in cell.mosfets if device.gate in roles.bias]
    return found


def largest(gated):
    return max(gated, key=lambda item: item[1].w * item[1].l)


def test_generator_devices_outweigh_every_bias_gated_device():
    gated = bias_gated_devices()
    assert gated, "no stage device sits on a bias pin"
    largest_stage, device = largest(gated)
    floor = RING * device.w * device.l
    for generator in GENERATORS:
        cell = read_cell(ROOT / "stages" / f"{generator}.spice", generator)
        assert from_stage_file(cell).bias_outputs, f"{generator} declares no bias output"
        for own in cell.mosfets:
            assert own.w * own.l >= floor, f"{generator} {own.name}: {own.w * own.l:g} um2 under {RING} times " \
                                           f"{largest_stage} {device.name} ({device.w * device.l:g} um2)"


def test_largest_gated_device_in_either_order():
    gated = bias_gated_devices()
    small = min(gated, key=lambda item: item[1].w * item[1].l)
    big = largest(gated)
    assert small[1].w * small[1].l < big[1].w * big[1].l
    assert largest([small, big]) == big and largest([big, small]) == big


# SWITCH MODEL AGAINST NGSPICE

@pytest.fixture(scope="module")
def settled_at_1v80(tmp_path_factory):
    folder = tmp_path_factory.mktemp("configure_1v80")
    return configure.configure(configure.stage_names(), [TYPICAL], folder, jobs=2, label="test")


@pytest.mark.spice
def test_switch_model_against_ngspice_at_1v80(settled_at_1v80):
    _, results, _ = settled_at_1v80
    rejected = {}
    for result in results.values():
        for (name, _), (_, reason) in result.settled.items():
            if reason:
                rejected[name] = reason
    unlisted = {name: reason for name, reason in rejected.items() if name not in REJECTED_AT_1V80}
    assert not unlisted, f"ngspice rejects proposals that are not listed: {unlisted}"
    kept = {name for name in REJECTED_AT_1V80 if name not in rejected}
    assert not kept, f"listed rejections that ngspice now keeps: {sorted(kept)}"
    for name, words in REJECTED_AT_1V80.items():
        assert words in rejected[name], f"{name}: {rejected[name]}"
    proposed = sum(p.proposed for result in results.values() for p in result.proposals)
    assert proposed > len(rejected), "every proposal was rejected"


# VBN AGAINST THE DEVICE CURRENTS

@pytest.mark.spice
def test_vbn_at_1v80_from_the_generator_device_currents(tmp_path):
    """Each generator device alone, its source or drain swept where VBN would be: the level at which the
    follower's current equals the pull-down's is the hand figure for VBN."""
    corner = get_corner(TYPICAL)
    cell = read_cell(ROOT / "stages/pimro_vbn_gen.spice", "pimro_vbn_gen")
    follow, pull = (next(d for d in cell.mosfets if d.name == name) for name in ("XFOLLOW", "XPULL"))
    deck = "\n".join([
        "* PIMRO Vbn from the device currents", header(corner, []),
        f"VDD VDD 0 {corner.vdd:g}", "VUP UP 0 0", "VDOWN DOWN 0 0",
        f"XF VDD VDD UP 0 {follow.model} w={follow.w:g} l={follow.l:g}",
        f"XP DOWN VDD 0 0 {pull.model} w={pull.w:g} l={pull.l:g}",
        ".control", 'echo "PIMRO_START"', 'echo "PIMRO_RUN sweep"',
        f"dc VUP 0 {corner.vdd:g} 0.001", "wrdata follow.txt i(VUP)", "destroy all",
        f"dc VDOWN 0 {corner.vdd:g} 0.001", "wrdata pull.txt -i(VDOWN)", 'echo "PIMRO run=sweep"', "quit",
        ".endc", ".end", ""])
    run_batch(deck, tmp_path, ["sweep"])
    volts, follower = np.loadtxt(tmp_path / "follow.txt", ndmin=2).T
    _, down = np.loadtxt(tmp_path / "pull.txt", ndmin=2).T
    difference = follower - down
    crossing = np.flatnonzero(np.diff(np.sign(difference)))
    assert crossing.size == 1, f"the device currents cross {crossing.size} times"
    k = crossing[0]
    hand = volts[k] - difference[k] * (volts[k + 1] - volts[k]) / (difference[k + 1] - difference[k])

    simulated = measure_all([TYPICAL], tmp_path / "bias")[TYPICAL].vbn
    assert simulated == pytest.approx(hand, rel=0.01), f"Vbn {simulated:.4f} V, from the currents {hand:.4f} V"
