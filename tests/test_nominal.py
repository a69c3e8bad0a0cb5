# -----------------------------------------------------------------------------
# test_nominal.py: midpoint refinement of nominal tables
# -----------------------------------------------------------------------------

import pytest

from urvary import nominal


def simulator(function, calls=None):
    def simulate(points):
        if calls is not None:
            calls.extend(points)
        return {(s, l): {"cell_rise": function(s, l)} for s, l in points}
    return simulate


def bump(miss):
    """A slew bow whose midpoint lies miss (relative) above the straight line."""
    height = miss / (1 - miss)
    return lambda s, l: 1.0 + 4 * height * s * (1 - s) + 0.1 * l


def test_just_past_limit_adds_point():
    grid = nominal.refine(simulator(bump(0.0251)), [0.0, 1.0], [0.0, 1.0], ("cell_rise",))
    assert grid["index_1"] == [0.0, 0.5, 1.0]
    assert grid["index_2"] == [0.0, 1.0]
    assert grid["added"][0]["axis"] == 1 and grid["added"][0]["miss_pct"] > 2.5


def test_just_inside_limit_adds_nothing():
    grid = nominal.refine(simulator(bump(0.0249)), [0.0, 1.0], [0.0, 1.0], ("cell_rise",))
    assert grid["index_1"] == [0.0, 1.0] and grid["added"] == []


def test_absolute_floor():
    # 1.1 ps and 0.9 ps misses on a 20 ps delay: both exceed 2.5 %, only one exceeds 1 ps
    past = lambda s, l: 0.020 + 4 * 0.0011 * l * (1 - l)
    inside = lambda s, l: 0.020 + 4 * 0.0009 * l * (1 - l)
    assert nominal.refine(simulator(past), [0.0, 1.0], [0.0, 1.0], ("cell_rise",))["index_2"] \
        == [0.0, 0.5, 1.0]
    assert nominal.refine(simulator(inside), [0.0, 1.0], [0.0, 1.0], ("cell_rise",))["index_2"] \
        == [0.0, 1.0]


def test_misses_both_signs():
    assert nominal.misses(1.0, 1.026) and nominal.misses(1.026, 1.0)
    assert not nominal.misses(1.0, 1.024) and not nominal.misses(1.024, 1.0)


@pytest.mark.parametrize("order", [(0.03, 0.06), (0.06, 0.03)])
def test_point_limit_takes_worst_first(order):
    # two slew intervals with unequal bows; room for one more point only
    left, right = order

    def function(s, l):
        if s <= 1.0:
            return 1.0 + 4 * left / (1 - left) * s * (1 - s)
        return 1.0 + 4 * right / (1 - right) * (s - 1) * (2 - s)

    grid = nominal.refine(simulator(function), [0.0, 1.0, 2.0], [0.0, 1.0], ("cell_rise",),
                          most=4)
    worse = 0.5 if left > right else 1.5
    other = 1.5 if left > right else 0.5
    assert worse in grid["index_1"] and other not in grid["index_1"]
    assert [item["value"] for item in grid["unresolved"]] == [other]


def test_points_are_simulated_once():
    calls = []
    nominal.refine(simulator(bump(0.05), calls), [0.0, 1.0], [0.0, 1.0], ("cell_rise",))
    assert len(calls) == len(set(calls))
