# -----------------------------------------------------------------------------
# test_montecarlo.py: statistics tables and the hand-check point
# -----------------------------------------------------------------------------

import json
from pathlib import Path

import numpy as np
import pytest

from urvary import montecarlo, verify
from urvary.interpolate import interpolate

CASES = Path(__file__).parent / "cases" / "liberty"
CELL = "sky130_fd_sc_hd__dfrtp_4"
NOMINAL = json.loads((CASES / "dfrtp_4_nominal.json").read_text())
SLEWS, LOADS = [0.05, 0.4], [0.005, 0.03]


def nominal_at(table, slew, load):
    data = next(arc for arc in NOMINAL["arcs"] if arc["related_pin"] == "CLK")["tables"][table]
    return interpolate(data["index_1"], data["index_2"], data["values"], slew, load)


TABLES = montecarlo.nominal_tables(NOMINAL, CELL, {"CLK"})
INDEX_1, INDEX_2 = TABLES[0]["index_1"], TABLES[0]["index_2"]
START = {"coarse_1": [INDEX_1[0], INDEX_1[-1]], "coarse_2": [INDEX_2[0], INDEX_2[-1]],
         "worst": []}
GRIDS = {table["key"]: START for table in TABLES}
UNIT = np.random.default_rng(3).standard_normal(100)
UNIT = (UNIT - UNIT.mean()) / UNIT.std(ddof=1)


def plane(slew, load):
    # corners all differ
    return 0.010 + 0.004 * slew + 0.02 * load + 0.01 * slew * load


def run_of(deviation, samples=100, bias=0.0, failed=()):
    """A run whose die k deviates by deviation(k, slew, load) at every point of every table.

    bias is added to the dies and the mismatch-free run alike, as a step bias
    would be; failed names (die, slew, load) without a value.
    """
    dies, reference = [], {}
    for s in INDEX_1:
        for l in INDEX_2:
            reference[("CLK", s, l)] = {table["table"]: nominal_at(table["table"], s, l) + bias
                                        for table in TABLES}
    for k in range(samples):
        die = {}
        for key, values in reference.items():
            die[key] = {table: value + deviation(k, key[1], key[2])
                        for table, value in values.items()}
            if (k, key[1], key[2]) in failed:
                die[key]["cell_rise"] = float("nan")
        dies.append(die)
    return {"dies": dies, "retried": []}, reference


def library(deviation, tables=TABLES[:1], **options):
    run, reference = run_of(deviation, **options)
    return montecarlo.library_statistics(CELL, "tt_025C_1v80", tables, GRIDS, run, reference,
                                         100, 1000, {"command": "test"})


def linear(k, s, l):
    return plane(s, l) * UNIT[k] + 0.002 * plane(s, l)


def test_bilinear_deviations_give_the_direct_figures_everywhere():
    result = library(linear)
    table = result["arcs"][0]["sigma"]["cell_rise"]
    for i, s in enumerate(INDEX_1):
        for j, l in enumerate(INDEX_2):
            assert table["std_dev"][i][j] == pytest.approx(plane(s, l), rel=1e-9)
            assert table["mean_shift"][i][j] == pytest.approx(0.002 * plane(s, l), rel=1e-6)
            assert table["nominal"][i][j] == NOMINAL["arcs"][0]["tables"]["cell_rise"][
                "values"][i][j]
    assert not result["arcs"][0]["omitted"]
    assert result["arcs"][0]["pilot"]["cell_rise"]["ratio"] == pytest.approx(0.0, abs=1e-6)


def test_step_bias_of_the_mismatch_free_run_stays_out_of_the_shift():
    # a 2 ps bias of the Monte Carlo step moves every die and the mismatch-free
    # run alike, so the shift must stay within 0.1 ps
    plain = library(linear)["arcs"][0]["sigma"]["cell_rise"]["mean_shift"]
    biased = library(linear, bias=0.002)["arcs"][0]["sigma"]["cell_rise"]["mean_shift"]
    assert np.max(np.abs(np.array(biased) - np.array(plain))) < 0.0001


def test_die_failing_at_a_coarse_point_fails_its_table():
    result = library(linear, tables=TABLES[:2], failed=[(57, INDEX_1[-1], INDEX_2[0])])
    arc = result["arcs"][0]
    assert "cell_rise" not in arc["sigma"]
    assert arc["omitted"]["cell_rise"].startswith("1 failed measurements over 100 samples")
    assert "cell_fall" in arc["sigma"]


def test_pilot_die_failing_off_the_coarse_grid_fails_its_table():
    result = library(linear, failed=[(3, INDEX_1[1], INDEX_2[2])])
    assert result["arcs"][0]["omitted"]["cell_rise"].startswith("pilot: 1 failed")


def test_die_past_the_pilot_runs_no_point_off_the_coarse_grid():
    # a later die failing at a point it never runs changes nothing
    result = library(linear, failed=[(30, INDEX_1[1], INDEX_2[2])])
    assert "cell_rise" in result["arcs"][0]["sigma"]


def test_curved_pilot_dies_miss_and_leave_the_table_out():
    def curved(k, s, l):
        return linear(k, s, l) * (1.5 if (s, l) == (INDEX_1[1], INDEX_2[1]) else 1.0)
    arc = library(curved)["arcs"][0]
    assert arc["omitted"]["cell_rise"].startswith("pilot interpolation misses: ")
    assert f"at slew {INDEX_1[1]:.5g} ns, load {INDEX_2[1]:.5g} pF" in arc["omitted"]["cell_rise"]
    assert arc["pilot"]["cell_rise"]["ratio"] > 1.0


@pytest.mark.parametrize("shift, figure", [(3.01, "early"), (-3.01, "late")])
def test_shift_past_three_std_dev_leaves_the_table_out(shift, figure):
    arc = library(lambda k, s, l: 0.01 * (UNIT[k] + shift))["arcs"][0]
    assert "cell_rise" not in arc["sigma"]
    assert arc["omitted"]["cell_rise"].startswith(f"{figure} sigma")


def test_shift_just_inside_three_std_dev_is_written():
    arc = library(lambda k, s, l: 0.01 * (UNIT[k] + 2.99))["arcs"][0]
    assert "cell_rise" in arc["sigma"]


@pytest.mark.parametrize("bigger, expected", [(0, (0.01, 0.001)), (-1, (1.5, 0.2))])
def test_check_point_takes_the_largest_shift(tmp_path, bigger, expected):
    # the shift over std dev is largest at one coarse corner, in either order
    def deviation(k, s, l):
        # bilinear, 0.9 std dev at the chosen corner and 0 at the opposite one
        toward_1 = (s - INDEX_1[bigger - 1]) / (INDEX_1[bigger] - INDEX_1[bigger - 1])
        toward_2 = (l - INDEX_2[bigger - 1]) / (INDEX_2[bigger] - INDEX_2[bigger - 1])
        return 0.01 * (UNIT[k] + 0.9 * toward_1 * toward_2)
    result = library(deviation)
    rows = json.loads(montecarlo.write_values(result, tmp_path).read_text())
    point = montecarlo.check_point(result, rows, "CLK", "cell_rise")
    assert (point["slew_ns"], point["load_pf"]) == expected
    assert point["values_ns"] == result["values"][("CLK", *expected, "cell_rise")]
    assert point["coarse"]["slews_ns"] == [INDEX_1[0], INDEX_1[-1]]


def test_check_point_carries_the_coarse_corners_of_its_cell(tmp_path):
    # a curved table on a 3 x 3 coarse grid: the point between coarse values
    # is the bilinear mean of its four corners' deviations, die by die
    grids = {table["key"]: {"coarse_1": [INDEX_1[0], INDEX_1[2], INDEX_1[3]],
                            "coarse_2": [INDEX_2[0], INDEX_2[2], INDEX_2[3]], "worst": []}
             for table in TABLES}
    run, reference = run_of(lambda k, s, l: plane(s, l) * (UNIT[k] + 0.4))
    result = montecarlo.library_statistics(CELL, "tt_025C_1v80", TABLES[:1], grids, run,
                                           reference, 100, 1000, {"command": "test"})
    rows = json.loads(montecarlo.write_values(result, tmp_path).read_text())
    point = montecarlo.check_point(result, rows, "CLK", "cell_rise")
    assert point["coarse"]["slews_ns"][0] <= point["slew_ns"] <= point["coarse"]["slews_ns"][1]
    assert point["coarse"]["loads_pf"][0] <= point["load_pf"] <= point["coarse"]["loads_pf"][1]
    assert len(point["coarse"]["deviations_ns"][1][1]) == 100


def test_check_point_needs_its_samples():
    result = library(linear)
    with pytest.raises(ValueError, match="0 sample rows"):
        montecarlo.check_point(result, [], "CLK", "cell_rise")
    with pytest.raises(ValueError, match="no RESET_B"):
        montecarlo.check_point(result, [], "RESET_B", "cell_rise")


def test_report_holds_every_nominal_point_and_reads_back(tmp_path):
    result = library(linear)
    path = tmp_path / "report.csv"
    montecarlo.write_report([result], path,
                            ["Generated by urvary mc; do not edit. Run d, commit abc."])
    back = montecarlo.statistics_from_report(path, CELL, "tt_025C_1v80", {})
    table = back["arcs"][0]["sigma"]["cell_rise"]
    assert (table["index_1"], table["index_2"]) == (INDEX_1, INDEX_2)
    assert back["statistics_sha256"] == result["statistics_sha256"]



# A report of one cell made again keeps the other cells of the same settings.
OTHER = "sky130_fd_sc_hd__dlxtp_1"
SETTINGS = "400 samples, seeds 1000 to 1399."


def relabelled(result, cell):
    out = {**result, "cell": cell}
    out["statistics_sha256"] = montecarlo.statistics_digest(montecarlo.report_lines(out))
    return out


def header(commit, *cells, settings=SETTINGS):
    return ([f"Generated by urvary mc; do not edit. Run 2026-12-22, commit {commit}.", settings]
            + [f"command {cell}: urvary mc {cell}" for cell in cells])


def test_report_keeps_the_cells_another_run_made(tmp_path):
    path = tmp_path / "report.csv"
    first, second = library(linear), relabelled(library(linear), OTHER)
    assert montecarlo.write_report([first, second], path, header("aaa", CELL, OTHER)) == []
    again = library(lambda k, s, l: 2 * linear(k, s, l))
    assert again["statistics_sha256"] != first["statistics_sha256"]
    assert montecarlo.write_report([again], path, header("bbb", CELL)) == []

    blocks = montecarlo.read_blocks(path)
    assert list(blocks["cells"]) == [CELL, OTHER]
    assert blocks["cells"][CELL]["run"] == ("2026-12-22", "bbb")
    assert blocks["cells"][OTHER]["run"] == ("2026-12-22", "aaa")
    assert montecarlo.report_run(path, OTHER)["commit"] == "aaa"
    assert montecarlo.report_run(path, CELL)["commit"] == "bbb"
    for result in (again, second):
        back = montecarlo.statistics_from_report(path, result["cell"], "tt_025C_1v80", {})
        assert back["statistics_sha256"] == result["statistics_sha256"]


def test_report_of_other_settings_is_replaced_and_names_what_it_dropped(tmp_path):
    path = tmp_path / "report.csv"
    first, second = library(linear), relabelled(library(linear), OTHER)
    montecarlo.write_report([first, second], path, header("aaa", CELL, OTHER))
    dropped = montecarlo.write_report([first], path, header(
        "bbb", CELL, settings="100 samples, seeds 1000 to 1099."))
    assert dropped == [OTHER]
    assert list(montecarlo.read_blocks(path)["cells"]) == [CELL]


LEGACY = "200 samples, seeds 1000 to 1199, models tt_mm, step a 20th of the edge."
NEW    = "Models tt_mm, step a 20th of the edge."


@pytest.mark.parametrize("old, seed_base, other_counts, kept", [
    (LEGACY, 1000, True, True),
    (LEGACY, 1000, False, False),
    (LEGACY, 1001, True, False),
    ("200 samples, seeds 1000 to 1199, models tt, step a 20th of the edge.", 1000, True, False),
    ("200 samples, seed 1000 to 1199, models tt_mm, step a 20th of the edge.", 1000, True,
     False)])
def test_report_keeps_a_cell_of_another_sample_count(tmp_path, old, seed_base, other_counts,
                                                     kept):
    # a design run extended on one cell keeps the others at their own count;
    # another first seed, or another count where the run allows none, replaces
    # the report
    path = tmp_path / "report.csv"
    fewer = library(linear)
    fewer["samples"] = 200
    montecarlo.write_report([relabelled(fewer, CELL), relabelled(fewer, OTHER)], path,
                            header("aaa", CELL, OTHER, settings=old))
    more = library(linear)
    more.update(samples=400, seed_base=seed_base)
    dropped = montecarlo.write_report([more], path, header("bbb", CELL, settings=NEW),
                                      other_counts)
    assert dropped == ([] if kept else [OTHER])
    report = verify.read_rerun(path)
    spans = {cell: (entry.samples, entry.seed_first, entry.seed_last)
             for cell, entry in report.cells.items()}
    mine = (400, seed_base, seed_base + 399)
    assert spans == ({CELL: mine, OTHER: (200, 1000, 1199)} if kept else {CELL: mine})
    assert path.read_text().splitlines()[1] == f"# {NEW}"


def test_report_keeps_a_cell_of_the_same_count_under_new_settings(tmp_path):
    path = tmp_path / "report.csv"
    first = library(linear)
    montecarlo.write_report([first, relabelled(first, OTHER)], path,
                            header("aaa", CELL, OTHER, settings=LEGACY.replace("200", "100")
                                   .replace("1199", "1099")))
    assert montecarlo.write_report([first], path, header("bbb", CELL, settings=NEW)) == []
    assert list(montecarlo.read_blocks(path)["cells"]) == [CELL, OTHER]


@pytest.mark.parametrize("garble", [
    lambda text: text.replace(",0.", ",0.5", 1),                      # a figure
    lambda text: "\n".join(text.splitlines()[1:]) + "\n",            # the run line
    lambda text: text.replace(f"# command {OTHER}:", f"# command {OTHER}"),  # a command
    lambda text: "\n".join(line for line in text.splitlines()
                           if ",digest," not in line or OTHER not in line) + "\n"])
def test_garbled_report_is_refused_and_left_as_it_was(tmp_path, garble):
    path = tmp_path / "report.csv"
    montecarlo.write_report([library(linear), relabelled(library(linear), OTHER)], path,
                            header("aaa", CELL, OTHER))
    text = garble(path.read_text())
    path.write_text(text)
    with pytest.raises(montecarlo.ReportError, match="cannot keep the other cells"):
        montecarlo.write_report([library(linear)], path, header("bbb", CELL))
    assert path.read_text() == text

def long_index_nominal():
    """The case's nominal with one index value of each axis given to nine digits."""
    nominal = json.loads(json.dumps(NOMINAL))
    arc = next(arc for arc in nominal["arcs"] if arc["related_pin"] == "CLK")
    data = arc["tables"]["cell_rise"]
    data["index_1"][-2] = 0.86305725
    data["index_2"][1] = 0.00160702345
    return nominal, arc


def report_sigma(arc, index_1, index_2):
    return {"arcs": [{"pin": arc["pin"], "related_pin": "CLK",
                      "timing_type": arc["timing_type"],
                      "sigma": {"cell_rise": {"index_1": index_1, "index_2": index_2}}}]}


def test_report_index_goes_back_to_the_nominal_digits():
    nominal, arc = long_index_nominal()
    data = arc["tables"]["cell_rise"]
    index_1 = [float(f"{x:.6g}") for x in data["index_1"]]
    index_2 = [float(f"{x:.6g}") for x in data["index_2"]]
    assert index_1[-2] == 0.863057 and index_2[1] == 0.00160702
    sigma = montecarlo.index_on_nominal(report_sigma(arc, index_1, index_2), nominal, CELL)
    table = sigma["arcs"][0]["sigma"]["cell_rise"]
    assert table["index_1"] == data["index_1"]
    assert table["index_2"] == data["index_2"]


@pytest.mark.parametrize("axis, value", [("index_1", 0.863058), ("index_2", 0.00160703)])
def test_report_index_off_the_nominal_index_is_kept(axis, value):
    # one digit off in the sixth place: a grid of its own, kept as read
    nominal, arc = long_index_nominal()
    data = arc["tables"]["cell_rise"]
    index = {name: [float(f"{x:.6g}") for x in data[name]] for name in ("index_1", "index_2")}
    position = -2 if axis == "index_1" else 1
    index[axis][position] = value
    sigma = montecarlo.index_on_nominal(report_sigma(arc, index["index_1"], index["index_2"]),
                                        nominal, CELL)
    table = sigma["arcs"][0]["sigma"]["cell_rise"]
    assert table[axis][position] == value
    other = "index_2" if axis == "index_1" else "index_1"
    assert table[other] == data[other]


def test_report_index_without_a_nominal_table_fails():
    nominal, arc = long_index_nominal()
    del arc["tables"]["cell_rise"]
    with pytest.raises(ValueError, match="no nominal cell_rise table"):
        montecarlo.index_on_nominal(report_sigma(arc, [0.01], [0.0005]), nominal, CELL)


# -----------------------------------------------------------------------------
# Points run directly
# -----------------------------------------------------------------------------


def test_design_point_is_judged_against_the_nominal_table_there():
    slew, load = 0.15, 0.004
    run, reference = run_of(lambda k, s, l: 0.0)
    for die in run["dies"]:
        die[("CLK", slew, load)] = {name: 0.5 + 0.003 + 0.01 * UNIT[len(die) % 1]
                                    for name in montecarlo.measure.TABLES}
    for k, die in enumerate(run["dies"]):
        die[("CLK", slew, load)] = {name: 0.5 + 0.003 + 0.01 * UNIT[k]
                                    for name in montecarlo.measure.TABLES}
    reference[("CLK", slew, load)] = {name: 0.5 for name in montecarlo.measure.TABLES}
    points = {table["key"]: [(slew, load, "design")] for table in TABLES}
    result = montecarlo.point_statistics(CELL, "tt_025C_1v80", TABLES, points, NOMINAL, run,
                                         reference, 100, 7000, {"command": "test"})
    row = result["arcs"][0]["points"]["cell_rise"][0]
    assert row["point"] == "design"
    assert row["nominal"] == pytest.approx(nominal_at("cell_rise", slew, load))
    assert row["mean_shift"] == pytest.approx(0.003)
    assert row["std_dev"] == pytest.approx(0.01)


def ops_of(points):
    return {"arcs": [{"instance": f"i{n}", "cell": CELL, "from": "CLK", "to": "Q",
                      "slew": {"rise": s}, "load": l} for n, (s, l) in enumerate(points)]}


@pytest.mark.parametrize("order", [1, -1])
def test_design_points_cluster_within_ten_percent(order):
    listed = [(0.15, 0.0042), (0.15, 0.0044), (0.15, 0.046), (0.25, 0.0042)][::order]
    found = montecarlo.design_points(ops_of(listed), CELL, TABLES[0])
    assert found == [(0.15, 0.0042), (0.15, 0.046), (0.25, 0.0042)]


def test_design_without_the_arc_fails():
    with pytest.raises(ValueError, match="no operating points"):
        montecarlo.design_points({"arcs": []}, CELL, TABLES[0])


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


def test_step_is_a_twentieth_of_the_fastest_output_edge():
    fast = json.loads(json.dumps(NOMINAL))
    for arc in fast["arcs"]:
        for name, table in arc["tables"].items():
            if name.endswith("_transition"):
                table["values"] = [[0.018 if name == "fall_transition" else 0.5
                                    for _ in row] for row in table["values"]]
    assert montecarlo.mc_step(fast, "CLK", 0.1, 0.01) == pytest.approx(0.9e-12)
    for arc in fast["arcs"]:
        for name, table in arc["tables"].items():
            if name.endswith("_transition"):
                table["values"] = [[0.2 for _ in row] for row in table["values"]]
    assert montecarlo.mc_step(fast, "CLK", 0.1, 0.01) == montecarlo.MC_STEP
    for arc in fast["arcs"]:
        for name, table in arc["tables"].items():
            if name.endswith("_transition"):
                table["values"] = [[0.004 for _ in row] for row in table["values"]]
    assert montecarlo.mc_step(fast, "CLK", 0.1, 0.01) == montecarlo.LEAST_STEP


def test_point_step_reaches_the_deck():
    from urvary import measure
    conditions = measure.Conditions(corner="tt_025C_1v80", vdd=1.8, temp=25.0,
                                    models=Path("m"), ramp_fraction=0.6, slew_derate=1.0,
                                    input_pct=50.0, output_pct=50.0, lower_pct=20.0,
                                    upper_pct=80.0, step=5e-12)
    cell_def = measure.cell(CELL)
    block = measure.point_block("p0", cell_def, measure.Point("CLK", 0.1, 0.01, 1e-9, 9e-13),
                                conditions)
    assert "\ntran 9.000e-13 " in block
    block = measure.point_block("p0", cell_def, measure.Point("CLK", 0.1, 0.01, 1e-9),
                                conditions)
    assert "\ntran 5.000e-12 " in block


@pytest.mark.parametrize("garble, message", [
    (lambda line: line.replace(", commit", " commit"), "is not a cell's run"),
    (lambda line: line + "\n" + line, "given twice")])
def test_garbled_cell_run_is_refused(tmp_path, garble, message):
    path = tmp_path / "report.csv"
    montecarlo.write_report([library(linear), relabelled(library(linear), OTHER)], path,
                            header("aaa", CELL, OTHER))
    montecarlo.write_report([library(linear)], path, header("bbb", CELL))
    line = f"# run {OTHER}: 2026-12-22, commit aaa."
    assert line in path.read_text()
    path.write_text(path.read_text().replace(line, garble(line)))
    with pytest.raises(montecarlo.ReportError, match=message):
        montecarlo.read_blocks(path)
    with pytest.raises(ValueError, match=message):
        montecarlo.report_run(path, OTHER)
