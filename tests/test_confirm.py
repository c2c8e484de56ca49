import pytest

from pimro import characterise as ch
from pimro.corners import corner
from pimro.flow import BUILD, cell_spec
from pimro.spice import SpiceError, run_batch

pytestmark = pytest.mark.spice

TT = corner("tt_025C_1v80")
XNOR = "sky130_fd_sc_hd__xnor2_1"


@pytest.fixture(scope="module")
def xnor():
    if not (BUILD / "extracted" / f"{XNOR}.spice").is_file():
        pytest.fail("build/extracted is missing; run `make build-sample` first")
    spec, _ = cell_spec(XNOR, "hd")
    return spec


def confirm_run(identifier, load):
    # A rising with B low: Y falls (negative_unate state of A)
    return ch.Run(identifier, "confirm", "A", "Y", "rise", "fall", (("B", 0),), ch.CONFIRM_SLEW, load, "!B")


def test_confirm_stop_time_is_the_bound():
    ramp = ch.CONFIRM_SLEW * ch.NS / 0.6
    half = ch.TDEL + ramp / 2
    spec = ch.CellSpec(XNOR, "hd", "x.spice", ("A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"), ("A", "B"), ("Y",))
    values = ch.run_values(spec, confirm_run("c", 0.005), TT)
    assert float(values["tstop"]) == pytest.approx(half + ch.BOUND * ch.FIRST_ESTIMATE, rel=1e-5)


def test_output_just_inside_and_just_past_the_bound(xnor, tmp_path):
    """The bound is 20 first estimates (2 ns) after the input's 50% point. Loads of 0.33 pF and 0.42 pF put
    the 50% crossing of Y at about 1.8 ns and 2.2 ns at tt."""
    inside = confirm_run("inside", 0.33)
    past = confirm_run("past", 0.42)
    result = run_batch(ch.deck(xnor, TT, "confirm", [inside]), tmp_path / "inside", ["inside"],
                       endings={"inside": ch.ending(xnor, inside, TT)})
    delay = result.rows[0]["delay"]
    assert 1.6e-9 < delay < ch.BOUND * ch.FIRST_ESTIMATE
    with pytest.raises(SpiceError) as error:
        run_batch(ch.deck(xnor, TT, "confirm", [past]), tmp_path / "past", ["past"],
                  endings={"past": ch.ending(xnor, past, TT)})
    assert set(error.value.runs) == {"past"}
    assert "state !B" in ch.failing(xnor, [past], error.value)
