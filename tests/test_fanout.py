import pytest

from pimro.characterise import Grid, SpiceError, check_fanout

GRID = Grid((0.01, 0.1), (0.015, 0.05, 0.2))


def test_grid_spanning_one_to_eight_inputs_passes():
    check_fanout("stage", GRID, {"A": {"rise": 0.020, "fall": 0.024}})


@pytest.mark.parametrize("caps", [
    {"A": {"rise": 0.0251, "fall": 0.020}},     # 8 x 25.1 fF just past the top of the index
    {"A": {"rise": 0.020, "fall": 0.0251}},     # the same with the edges in the other order
    {"A": {"rise": 0.0149, "fall": 0.010}},     # one input just below the bottom of the index
])
def test_grid_short_of_the_fanout_range_fails(caps):
    with pytest.raises(SpiceError, match="does not span"):
        check_fanout("stage", GRID, caps)


@pytest.mark.parametrize("caps", [{}, {"A": {}}])
def test_stage_with_no_input_capacitance_fails_by_name(caps):
    with pytest.raises(SpiceError, match="cell pullup_stage: no input capacitance measured"):
        check_fanout("pullup_stage", GRID, caps)
