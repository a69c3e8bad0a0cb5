# -----------------------------------------------------------------------------
# test_hand_check.py: figures checked against independent sums
# -----------------------------------------------------------------------------

import json
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from urvary import kit, liberty, measure, spice

CELL = "sky130_fd_sc_hd__dfrtp_4"
SLEW = 0.2     # ns, 20 to 80 %
LOAD = 0.02    # pF

# Q is set by one clock edge with D high, CLK returns low, then RESET_B falls
# over 0.2 ns / 0.6.
# Written without the project's templates, with its own sources and measures.
DECK = """\
* dfrtp_4 clear arc, independent deck
.include "{models}"
.include "{netlist}"
.temp 25
vvdd  vdd 0 1.8
vclk  ck  0 pulse(0 1.8 1n 30p 30p 1.5n 10n)
vdata dd  0 pwl(0 0 0.3n 0 0.33n 1.8)
vrb   rb  0 pwl(0 0 0.2n 0 0.23n 1.8 3n 1.8 {fall_end} 0)
xff ck dd rb 0 0 vdd vdd out {cell}
cout out 0 {load}p
.tran 1p 7n
.control
run
meas tran clear trig v(rb) val=0.9 fall=1 targ v(out) val=0.9 fall=1
print clear
.endc
.end
"""


def test_reset_to_q_matches_independent_deck(tmp_path, extracted):
    netlist = extracted / f"{CELL}.spice"
    kit.setup(tmp_path)
    models = (tmp_path / "kit" / "models_tt.spice").resolve()

    # independent deck
    ramp = SLEW / 0.6
    text = DECK.format(models=models, netlist=netlist.resolve(), cell=CELL, load=LOAD,
                       fall_end=f"{3 + ramp:.6f}n")
    (tmp_path / "hand.sp").write_text(text)
    (tmp_path / ".spiceinit").write_text(spice.SPICEINIT)
    run = subprocess.run(["ngspice", "-b", "hand.sp"], cwd=tmp_path, capture_output=True,
                         text=True, check=True)
    match = re.search(r"^clear = ([-+.\deE]+)$", run.stdout, re.M)
    assert match, run.stdout[-2000:]
    independent = float(match.group(1)) * 1e9

    # urvary's clear-arc deck at the same point
    header = kit.load_header(tmp_path)
    conditions = measure.Conditions.from_header(header, "tt_025C_1v80", 1.8, 25.0, models, 2e-12)
    point = measure.Point("RESET_B", SLEW, LOAD, 3e-9)
    deck = measure.arc_deck(CELL, netlist, conditions, [point], "hand check")
    reading = measure.read_points(spice.run_deck(deck, tmp_path), CELL, [point], conditions)[0]
    assert reading["failed"] == []
    measured = reading["values"]["cell_fall"]

    assert measured == pytest.approx(independent, rel=0.005, abs=0.0005)
    assert 0.1 < measured < 1.0


# A stays high, so that B alone switches Y. B rises over 0.2 ns / 0.6 at 1 ns
# and falls at 3 ns.
GATE = "sky130_fd_sc_hd__nand2_1"
GATE_DECK = """\
* nand2_1 B to Y, independent deck
.include "{models}"
.include "{netlist}"
.temp 25
vvdd  vdd 0 1.8
va    ia  0 1.8
vb    ib  0 pwl(0 0 1n 0 {rise_end} 1.8 3n 1.8 {fall_end} 0)
xg ia ib 0 0 vdd vdd out {cell}
cout out 0 {load}p
.tran 1p 5n
.control
run
meas tran fall trig v(ib) val=0.9 rise=1 targ v(out) val=0.9 fall=1
meas tran rise trig v(ib) val=0.9 fall=1 targ v(out) val=0.9 rise=1
print fall rise
.endc
.end
"""


def test_gate_rise_and_fall_match_independent_deck(tmp_path, extracted):
    netlist = extracted / f"{GATE}.spice"
    kit.setup(tmp_path)
    models = (tmp_path / "kit" / "models_tt.spice").resolve()

    # independent deck
    ramp = SLEW / 0.6
    text = GATE_DECK.format(models=models, netlist=netlist.resolve(), cell=GATE, load=LOAD,
                            rise_end=f"{1 + ramp:.6f}n", fall_end=f"{3 + ramp:.6f}n")
    (tmp_path / "gate.sp").write_text(text)
    (tmp_path / ".spiceinit").write_text(spice.SPICEINIT)
    run = subprocess.run(["ngspice", "-b", "gate.sp"], cwd=tmp_path, capture_output=True,
                         text=True, check=True)
    independent = {}
    for edge in ("fall", "rise"):
        match = re.search(rf"^{edge} = ([-+.\deE]+)$", run.stdout, re.M)
        assert match, run.stdout[-2000:]
        independent[edge] = float(match.group(1)) * 1e9

    # urvary's gate deck at the same point
    header = kit.load_header(tmp_path)
    conditions = measure.Conditions.from_header(header, "tt_025C_1v80", 1.8, 25.0, models, 2e-12)
    point = measure.Point("B", SLEW, LOAD, 2e-9)
    deck = measure.arc_deck(GATE, netlist, conditions, [point], "hand check")
    reading = measure.read_points(spice.run_deck(deck, tmp_path), GATE, [point], conditions)[0]
    assert reading["failed"] == []

    # the edges differ by far more than the bound, so a swap cannot pass
    assert abs(independent["rise"] - independent["fall"]) > 0.2 * independent["fall"]
    assert reading["values"]["cell_fall"] == pytest.approx(independent["fall"], rel=0.005,
                                                           abs=0.0005)
    assert reading["values"]["cell_rise"] == pytest.approx(independent["rise"], rel=0.005,
                                                           abs=0.0005)


# -----------------------------------------------------------------------------
# Early and late sigma of the released library from its committed samples
# -----------------------------------------------------------------------------

RELEASED = "tt_025C_1v80"


def bilinear(index_1, index_2, values, x1, x2):
    """Plain lookup between the four surrounding entries, end intervals extended."""
    index_1, index_2, values = np.asarray(index_1), np.asarray(index_2), np.asarray(values)
    i = min(max(np.searchsorted(index_1, x1, side="right") - 1, 0), len(index_1) - 2)
    j = min(max(np.searchsorted(index_2, x2, side="right") - 1, 0), len(index_2) - 2)
    t = (x1 - index_1[i]) / (index_1[i + 1] - index_1[i])
    u = (x2 - index_2[j]) / (index_2[j + 1] - index_2[j])
    return ((1 - t) * (1 - u) * values[i, j] + t * (1 - u) * values[i + 1, j]
            + (1 - t) * u * values[i, j + 1] + t * u * values[i + 1, j + 1])


def test_released_early_late_and_shift_by_hand():
    point = json.loads(Path(f"reports/sigma/{RELEASED}.point.json").read_text())
    folder = Path(f"lib/sky130_fd_sc_hd/{RELEASED}")
    text = (folder / f"{point['cell']}.lib").read_text()
    tables = liberty.read_tables(text)["cells"][point["cell"]]["tables"]
    tables += liberty.read_tables((folder / liberty.LVF_FOLDER / f"{point['cell']}.lib")
                                  .read_text())["cells"][point["cell"]]["tables"]
    key = (point["pin"], point["related_pin"], point["timing_type"])

    # the two forms hold the same nominal table and the same early and late sigma
    def written(group, sigma_type=None):
        found = [table for table in tables
                 if (table["pin"], table["related_pin"], table["timing_type"], table["group"],
                     table["sigma_type"]) == (*key, group, sigma_type)]
        assert len(found) in (1, 2) and all(table["values"] == found[0]["values"]
                                            for table in found), (group, sigma_type)
        return found[0]

    # statistics by NumPy alone
    samples = np.asarray(point["values_ns"])
    assert samples.size == int(liberty.read_tables(text)["attributes"]["urvary_sigma_samples"])
    table = written(point["table"])
    nominal = bilinear(table["index_1"], table["index_2"], table["values"],
                       point["slew_ns"], point["load_pf"])
    shift = samples.mean() - nominal
    std_dev = samples.std(ddof=1)
    expected = {("ocv_mean_shift", None): shift, ("ocv_std_dev", None): std_dev,
                ("ocv_sigma", "early"): std_dev - shift / 3,
                ("ocv_sigma", "late"): std_dev + shift / 3}

    # the written entries at the same grid point
    for (prefix, sigma_type), value in expected.items():
        group = written(f"{prefix}_{point['table']}", sigma_type)
        i = int(np.flatnonzero(np.isclose(group["index_1"], point["slew_ns"]))[0])
        j = int(np.flatnonzero(np.isclose(group["index_2"], point["load_pf"]))[0])
        assert group["values"][i][j] == pytest.approx(value, rel=1e-6), (prefix, sigma_type)

    # the point was chosen for its shift, and the entries above are matched to
    # a millionth, so a lost or reversed shift of more than 1 ps shows
    assert abs(shift) > 0.001


def test_released_samples_are_the_coarse_corners_interpolated_by_hand():
    # each die's value at the check point is the nominal table there plus its
    # deviation at the four coarse corners of the point's cell, weighted by hand
    point = json.loads(Path(f"reports/sigma/{RELEASED}.point.json").read_text())
    folder = Path(f"lib/sky130_fd_sc_hd/{RELEASED}")
    tables = liberty.read_tables((folder / f"{point['cell']}.lib").read_text()
                                 )["cells"][point["cell"]]["tables"]
    nominal, = [table for table in tables
                if (table["pin"], table["related_pin"], table["timing_type"], table["group"])
                == (point["pin"], point["related_pin"], point["timing_type"], point["table"])]
    i = int(np.flatnonzero(np.isclose(nominal["index_1"], point["slew_ns"]))[0])
    j = int(np.flatnonzero(np.isclose(nominal["index_2"], point["load_pf"]))[0])
    base = nominal["values"][i][j]

    (s0, s1), (l0, l1) = point["coarse"]["slews_ns"], point["coarse"]["loads_pf"]
    t = (point["slew_ns"] - s0) / (s1 - s0)
    u = (point["load_pf"] - l0) / (l1 - l0)
    corners = np.asarray(point["coarse"]["deviations_ns"])
    by_hand = base + ((1 - t) * (1 - u) * corners[0, 0] + t * (1 - u) * corners[1, 0]
                      + (1 - t) * u * corners[0, 1] + t * u * corners[1, 1])
    assert np.allclose(by_hand, point["values_ns"], rtol=0, atol=1e-6)
