# -----------------------------------------------------------------------------
# test_montecarlo.py: statistics tables and the hand-check point
# -----------------------------------------------------------------------------

import json
from pathlib import Path

import numpy as np
import pytest

from urvary import montecarlo
from urvary.interpolate import interpolate

CASES = Path(__file__).parent / "cases" / "liberty"
CELL = "sky130_fd_sc_hd__dfrtp_4"
NOMINAL = json.loads((CASES / "dfrtp_4_nominal.json").read_text())
SLEWS, LOADS = [0.05, 0.4], [0.005, 0.03]


def nominal_at(table, slew, load):
    data = next(arc for arc in NOMINAL["arcs"] if arc["related_pin"] == "CLK")["tables"][table]
    return interpolate(data["index_1"], data["index_2"], data["values"], slew, load)


def summary(shifts):
    """Statistics of CLK to Q cell_rise whose means lie shifts (in std dev) off nominal."""
    dies = np.random.default_rng(3).standard_normal(100)
    dies = (dies - dies.mean()) / dies.std(ddof=1)
    values = {}
    for (slew, load), shift in zip([(s, l) for s in SLEWS for l in LOADS], shifts):
        values[("CLK", slew, load, "cell_rise")] = list(
            nominal_at("cell_rise", slew, load) + 0.01 * (shift + dies))
    grids = [{"arc": "CLK", "table": "cell_rise", "index_1": SLEWS, "index_2": LOADS,
              "offgrid": []}]
    return montecarlo.summarise(CELL, "tt_025C_1v80", grids, {"values": values, "retried": []},
                                NOMINAL, 100, 1000, {"command": "test"}), values


def test_shifted_table_is_written_against_nominal():
    result, _ = summary([0.3, 0.1, -0.2, 0.5])
    table = result["arcs"][0]["sigma"]["cell_rise"]
    assert table["mean_shift"][0] == pytest.approx([0.003, 0.001], abs=1e-12)
    assert table["late"][1][1] == pytest.approx(0.01 + 0.005 / 3, rel=1e-9)
    assert table["nominal"][1][0] == pytest.approx(nominal_at("cell_rise", 0.4, 0.005))
    assert not result["arcs"][0]["omitted"]


@pytest.mark.parametrize("shift, figure", [(3.01, "early"), (-3.01, "late")])
def test_shift_past_three_std_dev_leaves_the_table_out(shift, figure):
    result, _ = summary([0.3, 0.1, shift, 0.5])
    arc = result["arcs"][0]
    assert "cell_rise" not in arc["sigma"]
    assert arc["omitted"]["cell_rise"].startswith(f"{figure} sigma")


def test_shift_just_inside_three_std_dev_is_written():
    result, _ = summary([0.3, 0.1, 2.99, -2.99])
    assert "cell_rise" in result["arcs"][0]["sigma"]


@pytest.mark.parametrize("shifts, expected", [
    ([0.3, -0.9, 0.2, 0.5], (0.05, 0.03)),
    ([0.3, 0.5, 0.2, -0.9], (0.4, 0.03)),
])
def test_check_point_takes_the_largest_shift(shifts, expected):
    result, values = summary(shifts)
    rows = [{"arc": arc, "slew": s, "load": l, "table": table, "values": column}
            for (arc, s, l, table), column in values.items()]
    point = montecarlo.check_point(result, rows, "CLK", "cell_rise")
    assert (point["slew_ns"], point["load_pf"]) == expected
    assert point["values_ns"] == values[("CLK", *expected, "cell_rise")]


def test_check_point_needs_its_samples():
    result, _ = summary([0.3, -0.9, 0.2, 0.5])
    with pytest.raises(ValueError, match="0 sample rows"):
        montecarlo.check_point(result, [], "CLK", "cell_rise")
    with pytest.raises(ValueError, match="no RESET_B"):
        montecarlo.check_point(result, [], "RESET_B", "cell_rise")


# -----------------------------------------------------------------------------
# Sigma grid refinement
# -----------------------------------------------------------------------------

INDEX_1, INDEX_2 = [0.1, 0.5, 1.5], [0.01, 0.05]


def plane(slew, load):
    return 0.010 + 0.004 * slew + 0.1 * load


def sampled(change=None):
    """Figures at the grid and every candidate, on a plane unless changed."""
    points = {(s, l) for s in INDEX_1 for l in INDEX_2}
    points |= set(montecarlo.candidates(INDEX_1, INDEX_2))
    summary = {}
    for s, l in points:
        value = plane(s, l)
        if change and (s, l) in change:
            value = change[(s, l)]
        summary[(s, l)] = {"std_dev": value, "early": value, "late": value}
    return summary


def test_candidates_are_midpoints_and_centres():
    load = montecarlo.midpoints([0.01, 0.05])[0]
    assert load == pytest.approx(0.03)
    assert montecarlo.candidates([0.1, 0.5], [0.01, 0.05]) == \
        [(0.1, load), (0.3, 0.01), (0.3, load), (0.3, 0.05), (0.5, load)]


def test_plane_adds_nothing_and_checks_each_axis():
    result = montecarlo.refine(INDEX_1, INDEX_2, sampled())
    assert (result["index_1"], result["index_2"], result["added"]) == (INDEX_1, INDEX_2, [])
    assert [check["axis"] for check in result["checks"]] == [1, 2]


BOUND = montecarlo.REFINE_PCT / 100


@pytest.mark.parametrize("ratio, added", [(1.001, True), (0.999, False)])
def test_midpoint_just_past_the_bound_is_added(ratio, added):
    # the sampled std dev at (1.0 ns, 0.05 pF) lies above the interpolated one by
    # ratio times 10 % of itself: s - i = 0.1 ratio s, so s = i / (1 - 0.1 ratio)
    assert BOUND == 0.1
    interpolated = plane(1.0, 0.05)
    value = interpolated / (1 - BOUND * ratio)
    result = montecarlo.refine(INDEX_1, INDEX_2, sampled({(1.0, 0.05): value}))
    assert (1.0 in result["index_1"]) is added
    assert result["index_2"] == INDEX_2
    if not added:
        check = result["checks"][0]
        assert (check["axis"], check["slew"], check["load"]) == (1, 1.0, 0.05)
        assert check["ratio"] == pytest.approx(ratio)


def test_half_picosecond_floor():
    # a 1.2 ps sigma missed by 0.45 ps stays within 0.5 ps; by 0.55 ps it is added
    low = {(s, l): 0.0012 for s in INDEX_1 for l in INDEX_2}
    for miss, added in ((0.00045, False), (0.00055, True)):
        change = dict(low)
        change.update({(s, l): 0.0012 for s, l in montecarlo.candidates(INDEX_1, INDEX_2)})
        change[(0.3, 0.01)] = 0.0012 + miss
        result = montecarlo.refine(INDEX_1, INDEX_2, sampled(change))
        assert (0.3 in result["index_1"]) is added


@pytest.mark.parametrize("order", [1, -1])
def test_check_is_the_midpoint_nearest_to_missing(order):
    # two slew midpoints miss by 0.5 and 0.8 of the bound, in both orders
    first, second = ((0.3, 0.01), (1.0, 0.05))[::order]
    change = {first: plane(*first) / (1 - BOUND * 0.5),
              second: plane(*second) / (1 - BOUND * 0.8)}
    result = montecarlo.refine(INDEX_1, INDEX_2, sampled(change))
    check = result["checks"][0]
    assert (check["slew"], check["load"]) == second
    assert result["added"] == []


def test_both_axes_added_with_their_centre():
    middle = montecarlo.midpoints(INDEX_2)[0]
    change = {(1.0, 0.01): 2 * plane(1.0, 0.01), (0.1, middle): 2 * plane(0.1, middle)}
    result = montecarlo.refine(INDEX_1, INDEX_2, sampled(change))
    assert result["index_1"] == [0.1, 0.5, 1.0, 1.5]
    assert result["index_2"] == [0.01, middle, 0.05]
    # the load axis had one interval, now split: both halves are checked on the
    # row where the split was found
    checks = [check for check in result["checks"] if check["axis"] == 2]
    assert [check["load"] for check in checks] == montecarlo.midpoints(result["index_2"])
    assert all(check["ratio"] is None and check["slew"] == 0.1 for check in checks)
    # the slew axis keeps its nearest midpoint and checks both halves of 0.5 to 1.5
    checks = [check for check in result["checks"] if check["axis"] == 1]
    assert [check["slew"] for check in checks] == [0.3, 0.75, 1.25]
    assert [check["load"] for check in checks[1:]] == [0.01, 0.01]


def operating_points():
    arcs = []
    for number, (start, edge, slew, load) in enumerate(
            [("CLK", "rise", 0.15, 0.002), ("CLK", "rise", 0.15, 0.04),
             ("RESET_B", "fall", 0.4, 0.002), ("RESET_B", "fall", 0.4, 0.04)]):
        arcs.append({"instance": f"u{number}", "cell": CELL, "from": start, "to": "Q",
                     "slew": {edge: slew}, "load": load})
    return {"arcs": arcs}


def test_library_grid_spans_the_declared_range():
    grids = montecarlo.arc_grids(operating_points(), CELL, NOMINAL, 1.5)
    clock = next(grid for grid in grids if grid["table"] == "cell_rise")
    assert clock["index_1"] == [0.01, 0.15, 1.5]
    assert clock["index_2"] == [0.001, 0.002, 0.04, 0.55]
    assert set(montecarlo.candidates(clock["index_1"], clock["index_2"])) == \
        set(clock["candidates"])
    points = montecarlo.sample_points(grids)
    assert len(points) == len(set(points))
    assert ("CLK", 0.15, 0.55) in points and ("RESET_B", 1.5, 0.001) in points


def test_rerun_takes_the_library_grid_and_checks():
    checks = [{"axis": 1, "slew": 0.825, "load": 0.2}, {"axis": 2, "slew": 1.5, "load": 0.12}]
    library = {"arcs": [{"related_pin": "CLK",
                         "sigma": {"cell_rise": {"index_1": [0.01, 0.15, 0.825, 1.5],
                                                 "index_2": [0.001, 0.002, 0.04, 0.2]}},
                         "checks": {"cell_rise": checks}}]}
    grids = montecarlo.rerun_grids(operating_points(), CELL, NOMINAL, library, 1.5)
    clock = next(grid for grid in grids if grid["table"] == "cell_rise")
    assert clock["index_1"] == [0.01, 0.15, 0.825, 1.5]
    assert clock["midpoint"] == [(0.825, 0.2), (1.5, 0.12)]
    assert all("candidates" not in grid for grid in grids)
    # a table the library left out keeps its design grid, without checks
    other = next(grid for grid in grids if grid["table"] == "cell_fall")
    assert other["index_1"] == [0.01, 0.15, 1.5] and "midpoint" not in other

    library["arcs"][0]["checks"]["cell_rise"] = checks[:1]
    with pytest.raises(ValueError, match="no midpoint check on each axis"):
        montecarlo.rerun_grids(operating_points(), CELL, NOMINAL, library, 1.5)


def test_summarise_refines_a_bent_table_and_names_its_checks(tmp_path):
    # the std dev of CLK to Q rise grows by 20 ps per ns past 0.6 ns of input
    # slew, so the midpoint of 0.15 to 1.5 ns (0.825 ns) lies 27 % under the
    # straight line between its neighbours
    grids = [grid for grid in montecarlo.arc_grids(operating_points(), CELL, NOMINAL, 1.5)
             if grid["arc"] == "CLK" and grid["table"] == "cell_rise"]
    grid = grids[0]
    dies = np.random.default_rng(5).standard_normal(400)
    dies = (dies - dies.mean()) / dies.std(ddof=1)
    values = {}
    for _, slew, load in montecarlo.sample_points(grids):
        sigma = 0.010 + 0.020 * max(0.0, slew - 0.6)
        values[("CLK", slew, load, "cell_rise")] = list(
            nominal_at("cell_rise", slew, load) + sigma * dies)
    result = montecarlo.summarise(CELL, "tt_025C_1v80", grids,
                                  {"values": values, "retried": []}, NOMINAL, 400, 1000,
                                  {"command": "test"})
    arc = next(arc for arc in result["arcs"] if arc["related_pin"] == "CLK")
    written = arc["sigma"]["cell_rise"]
    assert written["index_1"] == [0.01, 0.15, 0.825, 1.5]
    assert written["index_2"] == grid["index_2"]

    # the report carries the checks, and the rerun reads them back
    path = tmp_path / "sigma.csv"
    montecarlo.write_report([result], path, ["test"])
    library = montecarlo.statistics_from_report(path, CELL, "tt_025C_1v80", {})
    rerun = [grid for grid in montecarlo.rerun_grids(operating_points(), CELL, NOMINAL, library, 1.5)
             if grid["arc"] == "CLK" and grid["table"] == "cell_rise"][0]
    assert rerun["index_1"] == [0.01, 0.15, 0.825, 1.5]
    slews = sorted({slew for slew, _ in rerun["midpoint"]})
    assert 0.4875 in slews and 1.1625 in slews


def test_slew_end_is_max_transition_not_the_index_end():
    # an index stretched to 13.5 ns must not stretch the sigma grid past the
    # 1.5 ns a timer allows
    stretched = json.loads(json.dumps(NOMINAL))
    for arc in stretched["arcs"]:
        for table in arc["tables"].values():
            table["index_1"] = [*table["index_1"][:-1], 13.5]
    clock = next(grid for grid in montecarlo.arc_grids(operating_points(), CELL, stretched, 1.5)
                 if grid["table"] == "cell_rise")
    assert clock["index_1"] == [0.01, 0.15, 1.5]
    assert clock["index_2"][-1] == next(pin["max_capacitance"] for pin in NOMINAL["pins"]
                                        if pin["name"] == "Q")


def test_output_without_max_capacitance_fails():
    bare = json.loads(json.dumps(NOMINAL))
    for pin in bare["pins"]:
        pin.pop("max_capacitance", None)
    with pytest.raises(ValueError, match="no max_capacitance on Q"):
        montecarlo.arc_grids(operating_points(), CELL, bare, 1.5)


def test_clear_arc_window_covers_the_clock_edge_before_it():
    # RESET_B to Q starts from the Q that a fast CLK edge set: at a heavy load
    # the window must hold that edge's delay and slew, not only the clear's
    from urvary import measure
    conditions = measure.Conditions(corner="tt_025C_1v80", vdd=1.8, temp=25.0,
                                    models=Path("m"), ramp_fraction=0.6, slew_derate=1.0,
                                    input_pct=50.0, output_pct=50.0, lower_pct=20.0,
                                    upper_pct=80.0, step=5e-12)
    load = 0.2
    clear = montecarlo.mc_window(NOMINAL, conditions, "RESET_B", 0.01, load)
    clock = (montecarlo._settle(NOMINAL, "CLK", 0.01, load) + 0.1) * 1e-9 \
        + conditions.full_ramp(0.01)
    own = (montecarlo._settle(NOMINAL, "RESET_B", 0.01, load) + 0.1) * 1e-9 \
        + conditions.full_ramp(0.01)
    assert clock > own
    assert clear == pytest.approx(clock)
    # the clock arc keeps its own window
    assert montecarlo.mc_window(NOMINAL, conditions, "CLK", 0.01, load) == pytest.approx(clock)
