import pytest

from pimro import configure, extremes, sizing
from pimro.extremes import EXTREMES, Extreme, ExtremeError, current_devices, device_shifts, variant
from pimro.netlist import Mosfet, Subcircuit

SIGMA = 0.0125  # V, a threshold mismatch sigma for the tests


def stage(name):
    cell, roles = configure.stage_cell(name)
    return cell, roles, current_devices(cell, roles, "Y")


# EXTREMES

def test_every_global_parameter_at_both_signs_with_each_side():
    assert len(EXTREMES) == 16
    assert len({extreme.name for extreme in EXTREMES}) == 16
    assert {extreme.global_name for extreme in EXTREMES} == {
        f"{parameter}{sign}4s" for parameter in ("vthn", "vthp", "ln", "lp") for sign in "+-"}
    assert Extreme("vthp", 1, "high").shift == pytest.approx(0.080)
    assert Extreme("ln", -1, "low").shift == pytest.approx(-0.008)


# DEVICES THAT SET THE CURRENT

@pytest.mark.parametrize("name, high, low", [
    ("pimro_inv", {"XP"}, {"XN"}),
    ("pimro_cmos_load_inv", {"XP"}, {"XN"}),
    ("pimro_starved_inv", {"XP"}, {"XN", "XSTARVE"}),
    ("pimro_custom_inv", {"XP", "XSTARVEP"}, {"XN", "XSTARVEN"}),
    # The pass device carries both edges; the restorer holds the inverter's input on one side
    ("pimro_npass_inv", {"XP", "XPASS"}, {"XN", "XPASS", "XR"}),
    ("pimro_ppass_inv", {"XP", "XPASS", "XR"}, {"XN", "XPASS"}),
])
def test_devices_that_hold_each_output_level(name, high, low):
    _, _, sides = stage(name)
    assert sides == {"high": high, "low": low}


def test_a_follower_device_keeps_the_sense_of_its_gate():
    """An nfet from the power rail drives its node high with its gate high, so the devices that pull its
    gate low hold the output low through an inverter after it."""
    devices = [Mosfet("XF", "VPWR", "G", "N", "VNB", "sky130_fd_pr__nfet_01v8", "n", 1.0, 0.165, "", 0),
               Mosfet("XL", "N", "VPWR", "VGND", "VNB", "sky130_fd_pr__nfet_01v8", "n", 1.0, 0.5, "", 0),
               Mosfet("XG", "G", "A", "VGND", "VNB", "sky130_fd_pr__nfet_01v8", "n", 1.0, 0.165, "", 0),
               Mosfet("XH", "G", "A", "VPWR", "VPB", "sky130_fd_pr__pfet_01v8", "p", 1.0, 0.165, "", 0),
               Mosfet("XN", "Y", "N", "VGND", "VNB", "sky130_fd_pr__nfet_01v8", "n", 1.0, 0.165, "", 0),
               Mosfet("XP", "Y", "N", "VPWR", "VPB", "sky130_fd_pr__pfet_01v8", "p", 1.0, 0.165, "", 0)]
    cell = Subcircuit("follow", ["A", "Y", "VGND", "VNB", "VPB", "VPWR"], devices, [], "", 0)
    from pimro.roles import from_options
    import dataclasses
    roles = dataclasses.replace(from_options(cell), inputs=("A",), outputs=("Y",))
    sides = current_devices(cell, roles, "Y")
    # N high turns XN on, so N's pull-up XF and its gate's pull-up XH hold Y low
    assert sides == {"high": {"XP", "XL", "XG"}, "low": {"XN", "XF", "XH"}}


# SHIFTS

def test_threshold_shifts_by_sign_and_type():
    cell, _, sides = stage("pimro_custom_inv")
    devices = {device.name: device for device in cell.mosfets}
    sigmas = {(d.model, d.w, d.l): SIGMA for d in cell.mosfets}
    weak = sizing.MISMATCH_SIGMAS * sizing.MISMATCH_SCALE
    # A global shift moves every device of its type, and only those
    assert device_shifts(devices["XN"], Extreme("vthn", 1, "high"), sides["high"], sigmas) == (pytest.approx(0.08), 0)
    assert device_shifts(devices["XP"], Extreme("vthn", -1, "low"), sides["low"], sigmas) == (0, 0)
    # The weakened devices take the mismatch on top, threshold magnitude up and length up
    vth, length = device_shifts(devices["XSTARVEP"], Extreme("vthp", -1, "high"), sides["high"], sigmas)
    assert vth == pytest.approx(-0.08 + weak * SIGMA)
    assert length == pytest.approx(weak * sizing.mismatch_sigma(4, 0.165))
    vth, length = device_shifts(devices["XN"], Extreme("ln", 1, "low"), sides["low"], sigmas)
    assert vth == pytest.approx(weak * SIGMA)
    assert length == pytest.approx(0.008 + weak * sizing.mismatch_sigma(4, 0.165))


def test_shifted_copy_moves_nfet_gates_down_and_pfet_gates_up():
    cell, _, _ = stage("pimro_inv")
    text = variant(cell, "pimro_inv__x", {"XN": (0.05, 0.002), "XP": (0.03, 0.0)})
    lines = text.splitlines()
    assert lines[0] == ".subckt pimro_inv__x A VGND VNB VPB VPWR Y"
    assert "VXN__vth A__XN A dc -0.05" in lines
    assert "XN Y A__XN VGND VNB sky130_fd_pr__nfet_01v8 w=4 l=0.167000" in lines
    assert "VXP__vth A__XP A dc 0.03" in lines
    assert "XP Y A__XP VPWR VPB sky130_fd_pr__pfet_01v8 w=12 l=0.165000" in lines
    assert lines[-1] == ".ends pimro_inv__x"


def test_unshifted_copy_is_the_stage_itself():
    cell, _, _ = stage("pimro_inv")
    text = variant(cell, "pimro_inv__y", {})
    assert "dc" not in text
    assert "XN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=4 l=0.165000" in text


def test_length_just_past_its_range_fails():
    cell, _, _ = stage("pimro_inv")
    device = next(d for d in cell.mosfets if d.name == "XN")
    low, high = sizing.check_length(device.model, device.w, device.l)
    variant(cell, "ok", {"XN": (0.0, high - device.l)})
    with pytest.raises(ExtremeError, match=r"XN shifted to l=.*outside its range"):
        variant(cell, "bad", {"XN": (0.0, high - device.l + 1e-5)})
    with pytest.raises(ExtremeError, match=r"XN shifted to l=.*outside its range"):
        variant(cell, "bad", {"XN": (0.0, low - device.l - 1e-5)})


def test_weakened_device_without_a_sigma_fails():
    cell, _, sides = stage("pimro_inv")
    device = next(d for d in cell.mosfets if d.name == "XP")
    with pytest.raises(ExtremeError, match="no threshold mismatch sigma for sky130_fd_pr__pfet_01v8 w=12 l=0.165"):
        device_shifts(device, Extreme("vthp", 1, "high"), sides["high"], {})


def test_every_extreme_of_every_stage_stays_in_range(tmp_path):
    """The copies that pimro configure writes: every device inside its sizing range at every extreme."""
    for name in configure.stage_names():
        cell, roles = configure.stage_cell(name)
        sigmas = {(device.model, device.w, device.l): SIGMA for device in cell.mosfets}
        configure.extreme_netlist(cell, current_devices(cell, roles, "Y"), sigmas, tmp_path / f"{name}.spice")
        text = (tmp_path / f"{name}.spice").read_text()
        assert text.count(".subckt") == 16 + 8
