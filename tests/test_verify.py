# -----------------------------------------------------------------------------
# test_verify.py: written sigma and moments against a rerun
# -----------------------------------------------------------------------------

import copy
import json
import math
import re
from pathlib import Path

import numpy as np
import pytest

from urvary import liberty, montecarlo, verify

CASES = Path(__file__).parent / "cases"
CELL = "sky130_fd_sc_hd__dfrtp_4"


def load(name):
    return json.loads((CASES / "liberty" / name).read_text())


HEADER = load("header.json")


def flop():
    """The clock-to-Q arc of the flop case alone."""
    nominal, stats = load("dfrtp_4_nominal.json"), load("dfrtp_4_stats.json")
    nominal["arcs"] = [arc for arc in nominal["arcs"] if arc["timing_type"] == "rising_edge"]
    stats["arcs"] = [arc for arc in stats["arcs"] if arc["timing_type"] == "rising_edge"]
    return nominal, stats


def library(stats=None, change=None):
    nominal, source = flop()
    stats = copy.deepcopy(stats or source)
    if change:
        change(stats)
    return liberty.write_cell_library(HEADER, nominal, stats)


def rerun_result(stats=None, samples=200, seed_base=5000, change=None):
    """Statistics that agree with the written library, as a rerun would give them."""
    nominal, source = flop()
    stats = copy.deepcopy(stats or source)
    arcs = []
    for arc in stats["arcs"]:
        entry = {key: arc[key] for key in ("pin", "related_pin", "timing_type")}
        entry.update({"sigma": {}, "offgrid": {}, "omitted": {}})
        for name, table in arc["sigma"].items():
            nominal_table = next(a for a in nominal["arcs"] if a["related_pin"] ==
                                 arc["related_pin"])["tables"][name]

            def figures(slew, load, lookup):
                base = liberty.interpolate(nominal_table["index_1"], nominal_table["index_2"],
                                           nominal_table["values"], slew, load)
                std_dev, shift = lookup("std_dev"), lookup("mean_shift")
                return {"nominal": base, "mean": base + shift, "std_dev": std_dev,
                        "mean_shift": shift, "early": lookup("early"), "late": lookup("late"),
                        "skewness": lookup("skewness"), "skewness_spread": 0.17,
                        "quantile_low": base + shift - 3 * std_dev,
                        "quantile_high": base + shift + 3 * std_dev}

            grid = {key: [[None] * len(table["index_2"]) for _ in table["index_1"]]
                    for key in montecarlo.FIGURES}
            for i, slew in enumerate(table["index_1"]):
                for j, load in enumerate(table["index_2"]):
                    for key, value in figures(slew, load, lambda k: table[k][i][j]).items():
                        grid[key][i][j] = value
            entry["sigma"][name] = {"index_1": table["index_1"], "index_2": table["index_2"],
                                    **grid}

            # one design point in the middle of the first cell of the grid
            slew = sum(table["index_1"][:2]) / 2
            load = sum(table["index_2"][:2]) / 2

            def between(key):
                return liberty.interpolate(table["index_1"], table["index_2"], table[key],
                                           slew, load)
            entry["offgrid"][name] = [{"slew": slew, "load": load,
                                       **figures(slew, load, between)}]
        arcs.append(entry)
    result = {"cell": CELL, "corner": "tt_025C_1v80", "samples": samples,
              "seed_base": seed_base, "arcs": arcs}
    if change:
        change(result)
    result["statistics_sha256"] = montecarlo.statistics_digest(montecarlo.report_lines(result))
    return result


def write_rerun(tmp_path, result=None, name="rerun.csv"):
    path = tmp_path / name
    montecarlo.write_report([result or rerun_result()], path, ["test rerun"])
    return path


def check(tmp_path, text=None, result=None, **options):
    rerun = verify.read_rerun(write_rerun(tmp_path, result))
    return verify.check_library(text or library(), rerun, **options)


def failed(results):
    return [item for item in results if item["status"] == "fail"]


# -----------------------------------------------------------------------------
# Bounds
# -----------------------------------------------------------------------------

def test_judge_limits_both_signs():
    # 20 % of a 10 ps rerun
    assert verify.judge(0.01199, 0.010)[0] and verify.judge(0.00801, 0.010)[0]
    assert not verify.judge(0.01201, 0.010)[0] and not verify.judge(0.00799, 0.010)[0]
    # 1 ps floor where it is larger than 20 %
    assert verify.judge(0.00299, 0.002)[0] and verify.judge(0.00101, 0.002)[0]
    assert not verify.judge(0.00301, 0.002)[0] and not verify.judge(0.00099, 0.002)[0]


def test_mean_limits_both_signs():
    # 5 % of a 500 ps rerun, then the 2 ps floor under 40 ps
    five = (verify.MEAN_BOUND_PCT, verify.MEAN_BOUND_NS)
    assert verify.judge(0.52499, 0.5, *five)[0] and verify.judge(0.47501, 0.5, *five)[0]
    assert not verify.judge(0.52501, 0.5, *five)[0] and not verify.judge(0.47499, 0.5, *five)[0]
    assert verify.judge(0.02199, 0.02, *five)[0] and not verify.judge(0.02201, 0.02, *five)[0]


def test_skewness_difference_limit():
    # spreads 0.17 (200 samples) and 0.17 sqrt 2 (100): limit 3 x 0.2944 = 0.8833
    limit = 3 * math.hypot(0.17, 0.17 * math.sqrt(2))
    ok, difference, found, _ = verify.judge_skewness(0.8 + limit - 1e-4, 0.8, 0.17, 100, 200)
    assert ok and found == pytest.approx(limit)
    ok, _, _, reason = verify.judge_skewness(0.8 + limit + 1e-4, 0.8, 0.17, 100, 200)
    assert not ok and reason.startswith("difference")
    assert not verify.judge_skewness(0.8 - limit - 1e-4, 0.8, 0.17, 100, 200)[0]


def test_skewness_sign_only_where_both_clear_of_zero():
    # near zero, opposite signs pass on the difference alone
    assert verify.judge_skewness(0.2, -0.2, 0.17, 100, 200)[0]
    assert verify.judge_skewness(-0.2, 0.2, 0.17, 100, 200)[0]
    # a narrow spread puts both clear of zero, where the signs must agree
    ok, _, _, reason = verify.judge_skewness(0.05, -0.05, 0.01, 100, 200)
    assert not ok and reason.startswith("opposite signs")
    ok, _, _, reason = verify.judge_skewness(0.5, -0.02, 0.17, 100, 200)
    assert ok
    assert verify.judge_skewness(0.05, 0.06, 0.01, 100, 200)[0]


def test_skewness_without_spread_fails():
    with pytest.raises(verify.VerifyError, match="spread"):
        verify.judge_skewness(0.5, 0.5, 0.0, 100, 200)


@pytest.mark.parametrize("values, expected", [
    ([[0.1, -0.9, 0.3], [0.2, 0.5, 0.4]], (0, 1)),
    ([[0.1, 0.5, 0.3], [0.2, -0.9, 0.4]], (1, 1)),
    ([[0.9, 0.5, 0.3], [0.2, 0.1, -0.4]], (0, 0)),
    ([[0.4, 0.5, 0.3], [0.2, 0.1, -0.9]], (1, 2)),
])
def test_most_skewed_point_in_both_orders(values, expected):
    assert verify.most_skewed([0.1, 0.2], [1, 2, 3], values) == expected


# -----------------------------------------------------------------------------
# Chance of a miss
# -----------------------------------------------------------------------------

def test_chance_by_hand():
    # std dev: spread sqrt(1/198 + 1/398) = 0.08695, 0.2 / 0.08695 = 2.300, two tails 2.14 %
    assert verify.chance("std_dev", 0.01, 0.01, 100, 200) == pytest.approx(0.02144, abs=2e-4)
    # skewness: two tails beyond three spreads
    assert verify.chance("skewness", 1.0, 0.5, 100, 200) == pytest.approx(0.0027, abs=1e-4)
    with pytest.raises(ValueError):
        verify.chance("std_dev", 0.01, 0.01, 2, 200)
    with pytest.raises(ValueError):
        verify.chance("median", 0.01, 0.01, 100, 200)


def test_chance_of_early_sigma_against_simulation():
    # a mean shift of 0.49 std dev, 100 against 200 normal samples, 4,000 trials
    generator = np.random.default_rng(21)
    nominal, shift, sigma = 0.5, 0.49 * 0.02, 0.02

    def early(count):
        draws = generator.normal(nominal + shift, sigma, (4000, count))
        return draws.std(axis=1, ddof=1) - (draws.mean(axis=1) - nominal) / 3

    library, rerun = early(100), early(200)
    simulated = np.mean(np.abs(library - rerun) > 0.2 * rerun)
    expected = verify.chance("early", sigma, sigma - shift / 3, 100, 200)

    # the binomial spread of 4,000 trials at 8 % is 0.43 %
    assert 0.06 < expected < 0.10
    assert simulated == pytest.approx(expected, abs=0.015)


# -----------------------------------------------------------------------------
# Library against rerun
# -----------------------------------------------------------------------------

def test_matching_rerun_passes(tmp_path):
    results = check(tmp_path)
    judged = [item for item in results if item["status"] != "not compared"]
    assert judged and not failed(judged)
    assert {item["figure"] for item in judged} == set(verify.KINDS)
    assert {item["point"] for item in judged} == {"grid", "design"}
    assert {item["table"] for item in judged if item["figure"] == "skewness"} == \
        {"cell_rise", "cell_fall", "rise_transition", "fall_transition"}
    summary = verify.summary(results)
    assert summary["expected_misses"] > 0 and summary["failed"] == 0


def test_variance_for_sigma_fails(tmp_path):
    def square(stats):
        for arc in stats["arcs"]:
            for table in arc["sigma"].values():
                for key in ("early", "late", "std_dev"):
                    table[key] = [[value * value for value in row] for row in table[key]]
    results = failed(check(tmp_path, library(change=square)))
    assert {item["figure"] for item in results} == {"std_dev", "early", "late"}


def test_early_late_exchange_fails(tmp_path):
    def exchange(stats):
        for table in stats["arcs"][0]["sigma"].values():
            table["early"], table["late"] = table["late"], table["early"]
    results = failed(check(tmp_path, library(change=exchange)))
    assert results and {item["figure"] for item in results} == {"early", "late"}


def test_rise_fall_swap_fails(tmp_path):
    def swap(stats):
        tables = stats["arcs"][0]["sigma"]
        for key in ("early", "late", "std_dev"):
            tables["cell_rise"][key], tables["cell_fall"][key] = \
                tables["cell_fall"][key], tables["cell_rise"][key]
    results = failed(check(tmp_path, library(change=swap)))
    assert results and {item["table"] for item in results} == {"cell_rise", "cell_fall"}


@pytest.mark.parametrize("factor, fails", [(1 / 0.949, True), (1 / 0.951, False),
                                           (1 / 1.051, True), (1 / 1.049, False)])
def test_mean_just_past_its_bound(tmp_path, factor, fails):
    # the written mean (nominal + shift) misses the rerun's mean by just over or under 5 %
    def move(result):
        result["arcs"][0]["sigma"]["cell_fall"]["mean"][1][2] *= factor
    results = failed(check(tmp_path, result=rerun_result(change=move)))
    assert [(item["table"], item["figure"]) for item in results] == \
        ([("cell_fall", "mean")] if fails else [])


def test_design_point_interpolated(tmp_path):
    def move(result):
        result["arcs"][0]["offgrid"]["cell_fall"][0]["std_dev"] *= 1.3
    results = failed(check(tmp_path, result=rerun_result(change=move)))
    assert [(item["table"], item["figure"], item["point"]) for item in results] == \
        [("cell_fall", "std_dev", "design")]


def test_skewness_of_opposite_sign_fails(tmp_path):
    def flip(result):
        table = result["arcs"][0]["sigma"]["cell_rise"]
        table["skewness"] = [[-value - 1.0 for value in row] for row in table["skewness"]]
    results = failed(check(tmp_path, result=rerun_result(change=flip)))
    assert [(item["table"], item["figure"]) for item in results] == [("cell_rise", "skewness")]


def test_missing_rerun_point_fails(tmp_path):
    def cut(result):
        table = result["arcs"][0]["sigma"]["cell_rise"]
        table["index_1"] = table["index_1"][:1]
        for key in montecarlo.FIGURES:
            table[key] = table[key][:1]
    results = failed(check(tmp_path, result=rerun_result(change=cut)))
    assert results and all(item["reason"].startswith("no rerun at") for item in results)


def test_missing_design_row_fails(tmp_path):
    def cut(result):
        for arc in result["arcs"]:
            arc["offgrid"] = {}
    results = failed(check(tmp_path, result=rerun_result(change=cut)))
    assert len(results) == 4
    assert all(item["reason"] == "no design-point row in the rerun" for item in results)


@pytest.mark.parametrize("group", ["ocv_std_dev_cell_fall", "ocv_skewness_cell_rise",
                                   "ocv_mean_shift_rise_transition"])
def test_missing_moment_group_fails(tmp_path, group):
    cut = re.sub(rf"\n\s*{group} \([^)]*\) \{{[^}}]*\}}", "", library(), count=1)
    assert cut != library()
    results = failed(check(tmp_path, cut))
    assert len(results) == 1 and results[0]["reason"].startswith("no ")


def test_arcs_not_chosen_are_listed_not_judged(tmp_path):
    results = check(tmp_path, arcs={"D"})
    assert results and all(item["status"] == "not compared" for item in results)


# -----------------------------------------------------------------------------
# Independence
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("samples, seed_base, message", [
    (199, 5000, "at least 200"),
    (200, 1099, "shares seeds"),
    (200, 801, "shares seeds"),
    (100, 1000, "samples"),
])
def test_dependent_rerun_fails(tmp_path, samples, seed_base, message):
    with pytest.raises(verify.VerifyError, match=message):
        check(tmp_path, result=rerun_result(samples=samples, seed_base=seed_base))


def test_seeds_just_clear_pass(tmp_path):
    for seed_base in (800, 1100):
        check(tmp_path, result=rerun_result(seed_base=seed_base))


def test_library_own_statistics_fail(tmp_path):
    result = rerun_result()
    with pytest.raises(verify.VerifyError, match="own statistics"):
        check(tmp_path, library(change=lambda stats: stats.update(
            statistics_sha256=result["statistics_sha256"], seed_base=1000)), result)


def test_library_without_provenance_fails(tmp_path):
    text = re.sub(r"\n *urvary_sigma_seed_first : \d+;", "", library())
    with pytest.raises(verify.VerifyError, match="urvary_sigma_seed_first"):
        check(tmp_path, text)


def test_rerun_without_the_cell_fails(tmp_path):
    def rename(result):
        result["cell"] = "sky130_fd_sc_hd__dlxtp_1"
    with pytest.raises(verify.VerifyError, match="no rows of"):
        check(tmp_path, result=rerun_result(change=rename))


# -----------------------------------------------------------------------------
# Rerun report
# -----------------------------------------------------------------------------

def edited(tmp_path, change):
    path = write_rerun(tmp_path)
    path.write_text(change(path.read_text()))
    return path


def second_data_line(text, change):
    lines = text.splitlines()
    lines[3] = change(lines[3])
    return "\n".join(lines) + "\n"


def test_rerun_report_reads_back(tmp_path):
    report = verify.read_rerun(write_rerun(tmp_path))
    assert report.cells[CELL].samples == 200
    assert (report.cells[CELL].seed_first, report.cells[CELL].seed_last) == (5000, 5199)
    assert {row["point"] for row in report.rows} == {"grid", "design"}


@pytest.mark.parametrize("change, message", [
    (lambda text: second_data_line(text, lambda line: line.replace(",grid,", ",grid,x", 1)),
     "is not a number"),
    (lambda text: text.replace(",200,5000,5199,", ",200,5000,51x9,", 1), "whole number"),
    (lambda text: second_data_line(text, lambda line: line.rsplit(",", 1)[0]), "fields"),
    (lambda text: text.replace("mean_ns,", ""), "header"),
    (lambda text: text.replace(",grid,", ",corner,", 1), "unknown point"),
    (lambda text: "\n".join(text.splitlines()[:-1]) + "\n", "no digest row"),
    (lambda text: "\n".join(line for line in text.splitlines() if ",grid," not in line
                            and ",design," not in line) + "\n", "without rows"),
], ids=["garbled-figure", "garbled-seed", "short-row", "missing-column", "unknown-point",
        "no-digest", "digest-alone"])
def test_garbled_rerun_fails(tmp_path, change, message):
    path = edited(tmp_path, change)
    with pytest.raises(verify.VerifyError, match=message):
        verify.read_rerun(path)


def test_edited_figure_breaks_the_digest(tmp_path):
    path = write_rerun(tmp_path)
    text = path.read_text()
    lines = text.splitlines()
    fields = lines[3].split(",")
    fields[10] = f"{float(fields[10]) * 3:.6g}"
    lines[3] = ",".join(fields)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(verify.VerifyError, match="does not match"):
        verify.read_rerun(path)


def test_garbled_figure_names_its_line(tmp_path):
    path = edited(tmp_path, lambda text: second_data_line(
        text, lambda line: line.replace(",grid,", ",grid,x", 1)))
    with pytest.raises(verify.VerifyError, match=rf"{re.escape(str(path))}:4: "):
        verify.read_rerun(path)


def test_missing_rerun_report_fails(tmp_path):
    with pytest.raises(verify.VerifyError, match="missing"):
        verify.read_rerun(tmp_path / "none.csv")
