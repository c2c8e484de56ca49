from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

from pimro import bias as bias_module
from pimro import configure
from pimro.bias import GENERATORS, BiasPoint
from pimro.corners import STAGE_CORNERS
from pimro.corners import corner as get_corner
from pimro.netlist import read_cell
from pimro.roles import from_stage_file
from pimro.spice import SpiceError, header, run_batch

ROOT = Path(__file__).parent.parent
RING = 21              # stages of the longest ring; the generator's mismatch is not averaged over them
TYPICAL = "tt_025C_1v80"

# Proposals of the switch model at 1.80 V that ngspice rejects there, with the words of the reason. The PMOS
# pass device at a generator level fights its restorer, which the switch model leaves to ngspice, and the
# restorer holds N1 so that Y never reaches the far rail. The NMOS pass device outweighs its restorer at both
# generator levels, and both settle at 1.80 V.
REJECTED_AT_1V80 = {"pimro_ppass_inv_bn": "DC: Y", "pimro_ppass_inv_bp": "DC: Y"}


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


@pytest.mark.spice
def test_near_threshold_stage_kept_and_pass_gate_at_vbn_dropped_at_1v20(tmp_path):
    """INVN at Vbn, under the nfet threshold at 1.20 V, is a candidate there after the training range too;
    NGATE at Vbn, which the switch model proposes, is dropped by ngspice."""
    corner = "tt_025C_1v20"
    points, results, _ = configure.configure(["pimro_starved_inv", "pimro_npass_inv"], [corner], tmp_path, jobs=2,
                                             label="test")
    assert points[corner].vbn < points[corner].vthn
    starved, npass = results["pimro_starved_inv"], results["pimro_npass_inv"]
    assert starved.proposal("pimro_starved_inv_bn_vdd").proposed_at(corner)
    assert starved.candidate("pimro_starved_inv_bn_vdd", corner)
    assert starved.extremes[("pimro_starved_inv_bn_vdd", corner)] == []
    assert npass.proposal("pimro_npass_inv_bn").proposed_at(corner)
    settled = npass.settled[("pimro_npass_inv_bn", corner)]
    assert settled.reason and not npass.candidate("pimro_npass_inv_bn", corner)


# SECOND SIMULATION OF A SETTLE TRANSIENT

@pytest.mark.spice
def test_starved_stage_timing_against_a_bench_of_its_own(settled_at_1v80, tmp_path):
    """INVN at Vbp falls about eight times slower than it rises. Its delays and edges again from a plain
    deck with one stage, its load and sources, a step ten times finer, and each figure measured by trig
    and targ, which also catches a swapped edge."""
    points, results, _ = settled_at_1v80
    point = points[TYPICAL]
    settled = results["pimro_starved_inv"].settled[("pimro_starved_inv_bp_vdd", TYPICAL)]
    assert settled.reason is None
    corner = get_corner(TYPICAL)
    vdd, rise = corner.vdd, configure.FIRST
    fall, stop = configure.window_times(settled.window)
    ports = "A CAPP INVN VGND VNB VPB VPWR Y"
    half, low, high = vdd / 2, configure.LOW * vdd, configure.HIGH * vdd
    deck = "\n".join([
        "* PIMRO second bench of pimro_starved_inv with INVN at Vbp",
        header(corner, [ROOT / "stages/pimro_starved_inv.spice"]),
        f"VPWR VPWR 0 {vdd:g}", f"VPB VPB 0 {vdd:g}", "VGND VGND 0 0", "VNB VNB 0 0",
        f"VG INVN 0 {point.vbp:.6g}", f"VC CAPP 0 {vdd:g}",
        f"VA A 0 pwl(0 0 {rise:.12g} 0 {rise + configure.EDGE:.12g} {vdd:g} {fall:.12g} {vdd:g} "
        f"{fall + configure.EDGE:.12g} 0)",
        f"XDUT {ports} pimro_starved_inv", f"XLOAD Y CAPP INVN VGND VNB VPB VPWR YL pimro_starved_inv",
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
    assert settled.timing.fall_delay > 4 * settled.timing.rise_delay


# GENERATOR LEVELS AGAINST THE DEVICE CURRENTS

@pytest.fixture(scope="module")
def bias_points(tmp_path_factory):
    return bias_module.measure(list(STAGE_CORNERS), tmp_path_factory.mktemp("bias"))


def stage_device(stage, name):
    cell = read_cell(ROOT / "stages" / f"{stage}.spice", stage)
    return next(device for device in cell.mosfets if device.name == name)


def crossing(volts, amps):
    """Where a current that changes sign once crosses zero, by linear interpolation."""
    found = np.flatnonzero(np.diff(np.sign(amps)))
    assert found.size == 1, f"the current changes sign {found.size} times"
    k = found[0]
    return volts[k] - amps[k] * (volts[k + 1] - volts[k]) / (amps[k + 1] - amps[k])


@pytest.fixture(scope="module")
def devices_alone(tmp_path_factory):
    """At 1.80 V, each generator device alone with its source or drain swept where the output would be, and
    each starving device alone in a 1 mV threshold sweep whose derivative, peak and tangent ngspice takes."""
    folder = tmp_path_factory.mktemp("devices_alone")
    corner = get_corner(TYPICAL)
    vdd, drain = corner.vdd, bias_module.DRAIN
    lines = ["* PIMRO generator and starving devices alone", header(corner, []), f"VDD VDD 0 {vdd:g}"]
    for kind, generator in zip("np", GENERATORS):
        cell = read_cell(ROOT / "stages" / f"{generator}.spice", generator)
        follow, pull = (next(d for d in cell.mosfets if d.name == name) for name in ("XFOLLOW", "XPULL"))
        lines += [f"VOUT{kind} OUT{kind} 0 0", f"VDOWN{kind} DOWN{kind} 0 0"]
        if kind == "n":
            lines += [f"XF{kind} VDD VDD OUT{kind} 0 {follow.model} w={follow.w:g} l={follow.l:g}",
                      f"XP{kind} DOWN{kind} VDD 0 0 {pull.model} w={pull.w:g} l={pull.l:g}"]
        else:
            lines += [f"XF{kind} 0 0 OUT{kind} VDD {follow.model} w={follow.w:g} l={follow.l:g}",
                      f"XP{kind} DOWN{kind} 0 VDD VDD {pull.model} w={pull.w:g} l={pull.l:g}"]
    starving = {"n": stage_device("pimro_starved_inv", "XSTARVE"), "p": stage_device("pimro_custom_inv", "XSTARVEP")}
    for kind, device in starving.items():
        sign = "" if kind == "n" else "-"
        lines += [f"VD{kind} D{kind} 0 {sign}{drain:g}", f"VG{kind} G{kind} 0 0",
                  f"XS{kind} D{kind} G{kind} 0 0 {device.model} w={device.w:g} l={device.l:g}"]
    lines += [".control", 'echo "PIMRO_START"', 'echo "PIMRO_RUN alone"']
    for kind in "np":
        lines += [f"dc VOUT{kind} 0 {vdd:g} 0.001", f"wrdata follow_{kind}.txt i(VOUT{kind})", "destroy all",
                  f"dc VDOWN{kind} 0 {vdd:g} 0.001", f"wrdata pull_{kind}.txt i(VDOWN{kind})", "destroy all"]
    fields = []
    for kind, current, sweep in (("n", "-i(VDn)", f"0 {vdd:g} 0.001"), ("p", "i(VDp)", f"0 -{vdd:g} -0.001")):
        lines += [f"dc VG{kind} {sweep}", f"let gate = abs(v(G{kind}))", f"let amps = abs({current})",
                  "let slope = deriv(amps) / deriv(gate)", "let peak = vecmax(slope)",
                  "let top = slope >= peak", "let at_gate = vecmax(gate * top)", "let at_amps = vecmax(amps * top)",
                  f"let vt_{kind} = at_gate - at_amps / peak - {drain / 2:g}", f'set vt_{kind} = "$&vt_{kind}"',
                  "destroy all"]
        fields.append(f"vt_{kind}=$vt_{kind}")
    lines += [f'echo "PIMRO run=alone {" ".join(fields)}"', "quit", ".endc", ".end", ""]
    row = run_batch("\n".join(lines), folder, ["alone"]).rows[0]

    found = {"vdd": vdd, "vthn": row["vt_n"], "vthp": row["vt_p"]}
    for kind, field in zip("np", ("vbn", "vbp")):
        volts, follower = np.loadtxt(folder / f"follow_{kind}.txt", ndmin=2).T
        _, pulled = np.loadtxt(folder / f"pull_{kind}.txt", ndmin=2).T
        # Current into the output node from each device, with the sign of the follower's
        found[field] = crossing(volts, follower + pulled)
    return found


@pytest.mark.spice
@pytest.mark.parametrize("field", ["vbn", "vbp"])
def test_generator_level_at_1v80_from_its_device_currents(bias_points, devices_alone, field):
    """The level at which the follower's current equals the pull's is the hand figure for the output."""
    simulated, hand = getattr(bias_points[TYPICAL], field), devices_alone[field]
    assert simulated == pytest.approx(hand, rel=0.01), f"{field} {simulated:.4f} V, from the currents {hand:.4f} V"


# THRESHOLDS AGAINST NGSPICE'S OWN DERIVATIVE

@pytest.mark.spice
def test_thresholds_against_a_finer_sweep_reduced_in_ngspice(bias_points, devices_alone):
    """The largest-transconductance extrapolation again, on the starving devices in a 1 mV sweep, with the
    derivative, the peak and the tangent all taken by ngspice."""
    point = bias_points[TYPICAL]
    assert point.vthn == pytest.approx(devices_alone["vthn"], abs=0.005)
    assert point.vthp == pytest.approx(devices_alone["vthp"], abs=0.005)


# GENERATOR THRESHOLD DEVICES

def test_thresholds_come_from_the_starving_devices():
    for kind, stage, name in (("n", "pimro_starved_inv", "XSTARVE"), ("n", "pimro_custom_inv", "XSTARVEN"),
                              ("p", "pimro_custom_inv", "XSTARVEP")):
        device, own = bias_module.starving_device(kind), stage_device(stage, name)
        assert (device.model, device.polarity, device.w, device.l) == (own.model, kind, own.w, own.l)


@pytest.mark.parametrize("named, words", [
    ((("pimro_starved_inv", "XSTARVE"), ("pimro_cmos_load_inv", "XSN")), "differ in model or size"),
    ((("pimro_cmos_load_inv", "XSN"), ("pimro_starved_inv", "XSTARVE")), "differ in model or size"),
    ((("pimro_starved_inv", "XSTARVEN"),), "has no device XSTARVEN"),
    ((("pimro_custom_inv", "XSTARVEP"),), "is a pfet, not an nfet"),
    ((), "no starving nfet"),
])
def test_starving_devices_missing_or_unequal_fail(named, words):
    with pytest.raises(SpiceError, match=words):
        bias_module.starving_device("n", {"n": named})


# GENERATOR OVERDRIVES

def apart(difference, vdd=1.5, overdrive=0.1):
    """A bias point whose nfet overdrive exceeds the pfet's by DIFFERENCE volts."""
    vthn, vthp = 0.711, 0.816
    return BiasPoint(f"tt_025C_{vdd:.2f}".replace(".", "v"), vdd, vthn + overdrive + difference,
                     vdd - vthp - overdrive, vthn, vthp)


@pytest.mark.spice
@pytest.mark.parametrize("kind", ["n", "p"])
def test_overdrive_at_1v80_from_the_devices_alone(bias_points, devices_alone, kind):
    found = devices_alone
    hand = found["vbn"] - found["vthn"] if kind == "n" else found["vdd"] - found["vbp"] - found["vthp"]
    simulated = getattr(bias_points[TYPICAL], f"overdrive_{kind}")
    assert simulated == pytest.approx(hand, abs=0.005), f"{kind}fet overdrive {simulated:+.4f} V, alone {hand:+.4f} V"


@pytest.mark.spice
def test_generators_are_complementary_at_every_supply(bias_points):
    assert set(bias_points) == set(STAGE_CORNERS)
    bias_module.check_complementary(bias_points)

    # Near threshold, as a starved stage needs
    assert bias_points["tt_025C_1v80"].overdrive_n > 0
    assert bias_points["tt_025C_1v20"].overdrive_n < 0


@pytest.mark.parametrize("difference, agrees", [(0.0499, True), (0.0501, False), (-0.0499, True), (-0.0501, False)])
def test_overdrives_just_inside_and_past_the_limit(difference, agrees):
    """Positive differences have the nfet ahead, negative ones the pfet."""
    point = apart(difference)
    assert bias_module.overdrive_difference(point) == pytest.approx(difference, abs=1e-9)
    if agrees:
        bias_module.check_complementary([point])
    else:
        with pytest.raises(SpiceError, match="tt_025C_1v50: nfet at Vbn"):
            bias_module.check_complementary([point])


def test_one_supply_past_the_limit_fails_in_either_order():
    good, bad = apart(0.0, vdd=1.8), apart(-0.06, vdd=1.2)
    for points in ([good, bad], [bad, good], {good.corner: good, bad.corner: bad}):
        with pytest.raises(SpiceError, match=r"tt_025C_1v20: .* -60\.0 mV apart$"):
            bias_module.check_complementary(points)


@pytest.mark.parametrize("field, value", [("vbn", None), ("vbp", float("nan")), ("vthn", "0.711"),
                                          ("vthp", float("inf")), ("vdd", True)])
def test_garbled_bias_point_fails(field, value):
    point = BiasPoint(**(apart(0.0).__dict__ | {field: value}))
    with pytest.raises(SpiceError, match=f"{field}=.* is not a number"):
        bias_module.check_complementary([point])


def test_no_bias_point_fails():
    with pytest.raises(SpiceError, match="no bias point"):
        bias_module.check_complementary({})


# GENERATOR SENSE

@pytest.mark.spice
def test_generator_levels_follow_their_thresholds_at_1v80(tmp_path):
    """A threshold magnitude 20 mV higher in both devices of a generator lowers VBN and raises VBP. The
    follower's body stays at the rail, so its output moves by less than the shift."""
    corner = get_corner(TYPICAL)
    shift = 0.02
    netlists = [ROOT / "stages" / f"{name}.spice" for name in GENERATORS]
    devices = [(f"@m.xvbn.{name}.msky130_fd_pr__nfet_01v8[delvto]", shift) for name in ("xfollow", "xpull")]
    # A pfet's delvto moves by minus the change of its threshold magnitude
    devices += [(f"@m.xvbp.{name}.msky130_fd_pr__pfet_01v8[delvto]", -shift) for name in ("xfollow", "xpull")]
    lines = ["* PIMRO generator levels with shifted thresholds", header(corner, netlists),
             f"VPWR VPWR 0 {corner.vdd:g}", "XVBN VBN 0 0 VPWR pimro_vbn_gen", "XVBP VBP 0 VPWR VPWR pimro_vbp_gen",
             ".control", 'echo "PIMRO_START"', 'echo "PIMRO_RUN nominal"', "op",
             'echo "PIMRO run=nominal vbn=$&v(VBN) vbp=$&v(VBP)"', "destroy all", 'echo "PIMRO_RUN shifted"']
    for k, (device, change) in enumerate(devices):
        lines += [f"let parsed{k} = {device}", f"let ask{k} = parsed{k} + {change:g}", f"alter {device} = $&ask{k}",
                  f"let readback{k} = {device}"]
    checks = " ".join(f"ask{k}=$&ask{k} back{k}=$&readback{k}" for k in range(len(devices)))
    lines += ["op", f'echo "PIMRO run=shifted vbn=$&v(VBN) vbp=$&v(VBP) {checks}"', "quit", ".endc", ".end", ""]
    nominal, shifted = run_batch("\n".join(lines), tmp_path, ["nominal", "shifted"]).rows
    for k in range(len(devices)):
        assert shifted[f"back{k}"] == pytest.approx(shifted[f"ask{k}"], abs=1e-9), devices[k][0]

    fall = nominal["vbn"] - shifted["vbn"]
    rise = shifted["vbp"] - nominal["vbp"]
    assert shift / 2 < fall < shift, f"VBN fell by {fall * 1000:.2f} mV for a {shift * 1000:g} mV higher Vthn"
    assert shift / 2 < rise < shift, f"VBP rose by {rise * 1000:.2f} mV for a {shift * 1000:g} mV higher |Vthp|"
