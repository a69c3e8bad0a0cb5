# -----------------------------------------------------------------------------
# test_interpolate.py: bilinear table lookup
# -----------------------------------------------------------------------------

import pytest

from urvary.interpolate import interpolate

# corners all differ, and the table is not a plane
SLEW = [0.01, 0.1, 0.5]
LOAD = [0.001, 0.01, 0.05]
TABLE = [[0.30, 0.34, 0.52],
         [0.33, 0.38, 0.57],
         [0.45, 0.51, 0.73]]


def test_on_grid():
    assert interpolate(SLEW, LOAD, TABLE, 0.1, 0.01) == pytest.approx(0.38)


def test_off_grid_both_axes():
    # between slews 0.01 and 0.1 (a = 0.5) and loads 0.001 and 0.01 (b = 1/3)
    expected = (0.5 * (2 / 3) * 0.30 + 0.5 * (1 / 3) * 0.34 +
                0.5 * (2 / 3) * 0.33 + 0.5 * (1 / 3) * 0.38)
    assert interpolate(SLEW, LOAD, TABLE, 0.055, 0.004) == pytest.approx(expected)


def test_last_interval():
    # slew 0.4 is 3/4 into the last interval, load 0.03 is half way into the last one
    expected = (0.25 * 0.5 * 0.38 + 0.25 * 0.5 * 0.57 +
                0.75 * 0.5 * 0.51 + 0.75 * 0.5 * 0.73)
    assert interpolate(SLEW, LOAD, TABLE, 0.4, 0.03) == pytest.approx(expected)


def test_beyond_grid_extends_end_interval():
    # load 0.09 lies one interval width past the end of the last one
    expected_row = 0.73 + (0.73 - 0.51) * (0.09 - 0.05) / 0.04
    assert interpolate(SLEW, LOAD, TABLE, 0.5, 0.09) == pytest.approx(expected_row)


def test_bad_tables_fail():
    with pytest.raises(ValueError):
        interpolate([], LOAD, [], 0.1, 0.01)
    with pytest.raises(ValueError):
        interpolate([0.1, 0.05, 0.5], LOAD, TABLE, 0.1, 0.01)
    with pytest.raises(ValueError):
        interpolate(SLEW, LOAD, TABLE[:2], 0.1, 0.01)
