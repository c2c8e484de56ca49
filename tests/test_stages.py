from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

from pimro import bias as bias_module
from pimro import configure
from pimro.bias import GENERATORS
from pimro.corners import corner as get_corner
from pimro.netlist import read_cell
from pimro.roles import from_stage_file
from pimro.spice import header, run_batch

ROOT = Path(__file__).parent.parent
RING = 21              # stages of the longest ring; the generator's mismatch is not averaged over them
TYPICAL = "tt_025C_1v80"

# Proposals of the switch model at 1.80 V that ngspice rejects there, with the words of the reason. A pass
# device at a generator level fights its restorer, which the switch model leaves to ngspice, and the
# restorer holds N1 so that Y never reaches the far rail.
REJECTED_AT_1V80 = {"pimro_npass_inv_bn": "DC: Y", "pimro_ppass_inv_bn": "DC: Y", "pimro_ppass_inv_bp": "DC: Y"}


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
    """Every proposal settled at its nominal levels at 1.80 V, without the training range."""
    folder = tmp_path_factory.mktemp("configure_1v80")
    return configure.configure(configure.stage_names(), [TYPICAL], folder, jobs=2, label="test", training=False)


@pytest.mark.spice
def test_switch_model_against_ngspice_at_1v80(settled_at_1v80):
    _, results, _ = settled_at_1v80
    rejected = {}
    for result in results.values():
        for (name, _), settled in result.settled.items():
            if settled.reason:
                rejected[name] = settled.reason
    unlisted = {name: reason for name, reason in rejected.items() if name not in REJECTED_AT_1V80}
    assert not unlisted, f"ngspice rejects proposals that are not listed: {unlisted}"
    kept = {name for name in REJECTED_AT_1V80 if name not in rejected}
    assert not kept, f"listed rejections that ngspice now keeps: {sorted(kept)}"
    for name, words in REJECTED_AT_1V80.items():
        assert words in rejected[name], f"{name}: {rejected[name]}"
    proposed = sum(p.proposed for result in results.values() for p in result.proposals)
    assert proposed > len(rejected), "every proposal was rejected"


@pytest.mark.spice
def test_switch_model_drops_nothing_that_works_at_1v80(settled_at_1v80, tmp_path):
    """Every assignment that the switch model drops at 1.80 V, settled there all the same."""
    points, results, _ = settled_at_1v80
    point = points[TYPICAL]

    def settle_dropped(name):
        dropped = [proposal for proposal in results[name].proposals if not proposal.proposed]
        cell, roles = configure.stage_cell(name)
        found, _ = configure.settle(cell, roles, [point], dropped, tmp_path / name)
        return [proposal.assignment.name for proposal in dropped
                if found[(proposal.assignment.name, TYPICAL)].reason is None]

    # One ngspice process per stage, two at once as in CI
    with ThreadPoolExecutor(max_workers=2) as pool:
        working = [name for found in pool.map(settle_dropped, results) for name in found]
    assert not working, f"the switch model drops assignments that work in ngspice at 1.80 V: {working}"


# SECOND SIMULATION OF A SETTLE TRANSIENT

@pytest.mark.spice
def test_slow_pass_stage_timing_against_a_bench_of_its_own(settled_at_1v80, tmp_path):
    """NGATE at Vbp crosses only in the second window, with a fall 1,000 times slower than its rise. Its
    delays and edges again from a plain deck with one stage, its load and sources, a step ten times finer,
    and each figure measured by trig and targ."""
    points, results, _ = settled_at_1v80
    point = points[TYPICAL]
    settled = results["pimro_npass_inv"].settled[("pimro_npass_inv_bp", TYPICAL)]
    assert settled.reason is None and settled.window == configure.WINDOWS[1]
    corner = get_corner(TYPICAL)
    vdd, rise = corner.vdd, configure.FIRST
    fall, stop = configure.window_times(settled.window)
    ports = "A NGATE VGND VNB VPB VPWR Y"
    half, low, high = vdd / 2, configure.LOW * vdd, configure.HIGH * vdd
    deck = "\n".join([
        "* PIMRO second bench of pimro_npass_inv with NGATE at Vbp",
        header(corner, [ROOT / "stages/pimro_npass_inv.spice"]),
        f"VPWR VPWR 0 {vdd:g}", f"VPB VPB 0 {vdd:g}", "VGND VGND 0 0", "VNB VNB 0 0",
        f"VG NGATE 0 {point.vbp:.6g}",
        f"VA A 0 pwl(0 0 {rise:.12g} 0 {rise + configure.EDGE:.12g} {vdd:g} {fall:.12g} {vdd:g} "
        f"{fall + configure.EDGE:.12g} 0)",
        f"XDUT {ports} pimro_npass_inv", f"XLOAD {ports.replace('A ', 'Y ', 1).replace(' Y', ' YL')} pimro_npass_inv",
        ".control", 'echo "PIMRO_START"', 'echo "PIMRO_RUN tran"',
        f"tran {settled.window / configure.STEPS / 10:.12g} {stop:.12g}",
        f"meas tran fall_delay trig v(A) val={half:g} rise=1 targ v(Y) val={half:g} fall=1",
        f"meas tran rise_delay trig v(A) val={half:g} fall=1 targ v(Y) val={half:g} rise=1",
        f"meas tran fall_edge trig v(Y) val={high:g} fall=1 targ v(Y) val={low:g} fall=1",
        f"meas tran rise_edge trig v(Y) val={low:g} rise=1 targ v(Y) val={high:g} rise=1",
        'echo "PIMRO run=tran fall_delay=$&fall_delay rise_delay=$&rise_delay fall_edge=$&fall_edge '
        'rise_edge=$&rise_edge"', "quit", ".endc", ".end", ""])
    row = run_batch(deck, tmp_path, ["tran"]).rows[0]
    for name in ("fall_delay", "rise_delay", "fall_edge", "rise_edge"):
        assert getattr(settled.timing, name) == pytest.approx(row[name], rel=0.1), \
            f"{name}: settled {getattr(settled.timing, name):.4g} s, own bench {row[name]:.4g} s"
    assert settled.timing.fall_delay > 100 * settled.timing.rise_delay


# GENERATOR LEVELS AGAINST THE DEVICE CURRENTS

@pytest.mark.spice
@pytest.mark.parametrize("generator, field, sign", [("pimro_vbn_gen", "vbn", 1), ("pimro_vbp_gen", "vbp", -1)])
def test_generator_level_at_1v80_from_its_device_currents(settled_at_1v80, tmp_path, generator, field, sign):
    """Each generator device alone, with its source or drain swept where the output would be: the level at
    which the follower's current equals the pull's is the hand figure for the output."""
    corner = get_corner(TYPICAL)
    cell = read_cell(ROOT / "stages" / f"{generator}.spice", generator)
    follow, pull = (next(d for d in cell.mosfets if d.name == name) for name in ("XFOLLOW", "XPULL"))
    if sign > 0:
        devices = [f"XF VDD VDD OUT 0 {follow.model} w={follow.w:g} l={follow.l:g}",
                   f"XP DOWN VDD 0 0 {pull.model} w={pull.w:g} l={pull.l:g}"]
    else:
        devices = [f"XF 0 0 OUT VDD {follow.model} w={follow.w:g} l={follow.l:g}",
                   f"XP DOWN 0 VDD VDD {pull.model} w={pull.w:g} l={pull.l:g}"]
    deck = "\n".join([
        f"* PIMRO {field} from the device currents", header(corner, []),
        f"VDD VDD 0 {corner.vdd:g}", "VOUT OUT 0 0", "VDOWN DOWN 0 0", *devices,
        ".control", 'echo "PIMRO_START"', 'echo "PIMRO_RUN sweep"',
        f"dc VOUT 0 {corner.vdd:g} 0.001", "wrdata follow.txt i(VOUT)", "destroy all",
        f"dc VDOWN 0 {corner.vdd:g} 0.001", "wrdata pull.txt i(VDOWN)", 'echo "PIMRO run=sweep"', "quit",
        ".endc", ".end", ""])
    run_batch(deck, tmp_path, ["sweep"])
    volts, follower = np.loadtxt(tmp_path / "follow.txt", ndmin=2).T
    _, pulled = np.loadtxt(tmp_path / "pull.txt", ndmin=2).T
    # Current into the output node from each device, with the sign of the follower's
    difference = follower + pulled
    crossing = np.flatnonzero(np.diff(np.sign(difference)))
    assert crossing.size == 1, f"the device currents cross {crossing.size} times"
    k = crossing[0]
    hand = volts[k] - difference[k] * (volts[k + 1] - volts[k]) / (difference[k + 1] - difference[k])

    simulated = getattr(settled_at_1v80[0][TYPICAL], field)
    assert simulated == pytest.approx(hand, rel=0.01), f"{field} {simulated:.4f} V, from the currents {hand:.4f} V"


# THRESHOLDS AGAINST NGSPICE'S OWN DERIVATIVE

@pytest.mark.spice
def test_thresholds_against_a_finer_sweep_reduced_in_ngspice(settled_at_1v80, tmp_path):
    """The largest-transconductance extrapolation again, on a 1 mV sweep, with the derivative, the peak and the
    tangent all taken by ngspice."""
    corner = get_corner(TYPICAL)
    point = settled_at_1v80[0][TYPICAL]
    drain, (width, length) = bias_module.DRAIN, bias_module.MINIMUM
    lines = ["* PIMRO thresholds reduced in ngspice", header(corner, []), f"VD D 0 {drain:g}", "VG G 0 0",
             f"XN D G 0 0 sky130_fd_pr__nfet_01v8 w={width:g} l={length:g}", f"VDP DP 0 -{drain:g}", "VGP GP 0 0",
             f"XP DP GP 0 0 sky130_fd_pr__pfet_01v8 w={width:g} l={length:g}",
             ".control", 'echo "PIMRO_START"', 'echo "PIMRO_RUN thresholds"']
    fields = []
    for kind, source, gate, current, sweep in (("n", "VG", "G", "-i(VD)", f"0 {corner.vdd:g} 0.001"),
                                               ("p", "VGP", "GP", "i(VDP)", f"0 -{corner.vdd:g} -0.001")):
        lines += [f"dc {source} {sweep}", f"let gate = abs(v({gate}))", f"let amps = abs({current})",
                  "let slope = deriv(amps) / deriv(gate)", "let peak = vecmax(slope)",
                  "let top = slope >= peak", "let at_gate = vecmax(gate * top)", "let at_amps = vecmax(amps * top)",
                  f"let vt_{kind} = at_gate - at_amps / peak - {drain / 2:g}", f'set vt_{kind} = "$&vt_{kind}"',
                  "destroy all"]
        fields.append(f"vt_{kind}=$vt_{kind}")
    lines += [f'echo "PIMRO run=thresholds {" ".join(fields)}"', "quit", ".endc", ".end", ""]
    row = run_batch("\n".join(lines), tmp_path / "reduced", ["thresholds"]).rows[0]
    assert point.vthn == pytest.approx(row["vt_n"], abs=0.005)
    assert point.vthp == pytest.approx(row["vt_p"], abs=0.005)
