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
