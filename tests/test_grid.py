# ----------------------------------------------------------------------------
# test_grid.py: snapping on the manufacturing grid
# ----------------------------------------------------------------------------

import pytest

from seilum import grid


def test_on_grid_values_pass():
    assert grid.snap(0.42) == 0.42
    assert grid.snap(1.005) == 1.005


@pytest.mark.parametrize("value", [0.4225, 0.001, 1.0049])
def test_off_grid_raises_with_name(value):
    with pytest.raises(grid.GridError, match="w = .* off the 0.005 um grid"):
        grid.snap(value, name="w")


def test_nearest_and_up():
    assert grid.nearest(0.0024) == 0.0
    assert grid.nearest(0.0026) == 0.005
    assert grid.up(0.011) == 0.02
    assert grid.up(0.02) == 0.02
