# -----------------------------------------------------------------------------
# test_verify.py: written sigma and moments against a rerun
# -----------------------------------------------------------------------------

import copy
import csv
import io
import json
import math
import re
from pathlib import Path

import numpy as np
import pytest
from click.testing import CliRunner

from scipy.stats import norm as stats_norm
from scipy.stats import skewnorm

from urvary import cli, coarse, liberty, montecarlo, stats, verify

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
    """The flop's clock arc as written; change plays a writer fault after the digest."""
    nominal, source = flop()
    stats = copy.deepcopy(stats or source)
    stats["statistics_sha256"] = statistics_result(stats)["statistics_sha256"]
    if change:
        change(stats)
    return liberty.write_cell_library(HEADER, nominal, stats)


CORNER = "tt_025C_1v80"
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
SPREADS = {"mean_spread": 200 ** -0.5, "std_dev_spread": 398 ** -0.5,
           "early_spread": 1.1 * 398 ** -0.5, "late_spread": 1.1 * 398 ** -0.5}


def figures_at(nominal_table, table, slew, load, scale=1.0):
    """Every report figure of one point, read from the written tables."""
    def lookup(key):
        return liberty.interpolate(table["index_1"], table["index_2"], table[key], slew, load)
    base = liberty.interpolate(nominal_table["index_1"], nominal_table["index_2"],
                               nominal_table["values"], slew, load)
    std_dev, shift = lookup("std_dev"), lookup("mean_shift")
    return {"nominal": base, "mean": base + shift, "std_dev": std_dev, "mean_shift": shift,
            "early": lookup("early"), "late": lookup("late"), "skewness": lookup("skewness"),
            "quantile_low": base + shift - 3 * std_dev,
            "quantile_high": base + shift + 3 * std_dev,
            **{name: factor * std_dev * scale for name, factor in SPREADS.items()},
            "skewness_spread": 0.17 * scale}


def result_of(stats, samples, seed_base, points_of=None, change=None):
    """Statistics that agree with the written library, in summarise's form.

    points_of gives the (slew, load, kind) rows of one table; without it the
    whole table is given as grid rows, as the library run writes it. The
    spreads are those of 200 samples scaled to the count, which also keeps
    the library's digest apart from the rerun's.
    """
    nominal, source = flop()
    stats = copy.deepcopy(stats or source)
    scale = (200 / samples) ** 0.5
    arcs = []
    for arc in stats["arcs"]:
        entry = {key: arc[key] for key in ("pin", "related_pin", "timing_type")}
        entry.update({"sigma": {}, "points": {}, "omitted": {}})
        nominal_arc = next(a for a in nominal["arcs"] if a["related_pin"] == arc["related_pin"])
        for name, table in arc["sigma"].items():
            nominal_table = nominal_arc["tables"][name]
            if points_of is None:
                grid = {key: [[None] * len(table["index_2"]) for _ in table["index_1"]]
                        for key in montecarlo.FIGURES}
                for i, slew in enumerate(table["index_1"]):
                    for j, load in enumerate(table["index_2"]):
                        for key, value in figures_at(nominal_table, table, slew, load,
                                                     scale).items():
                            grid[key][i][j] = value
                entry["sigma"][name] = {"index_1": table["index_1"],
                                        "index_2": table["index_2"], **grid}
                continue
            entry["points"][name] = [
                {"slew": slew, "load": load, "point": kind,
                 **figures_at(nominal_table, table, slew, load, scale)}
                for slew, load, kind in points_of(arc["related_pin"], name, table)]
        arcs.append(entry)
    result = {"cell": CELL, "corner": CORNER, "samples": samples, "seed_base": seed_base,
              "arcs": arcs}
    if change:
        change(result)
    result["statistics_sha256"] = montecarlo.statistics_digest(montecarlo.report_lines(result))
    return result


# one worst point per table; the other non-coarse point is the pilot's alone
WORST = ((0.05, 0.03),)
PILOT = (0.4, 0.03)


def rerun_points(related_pin, name, table, worst=WORST):
    points = [(slew, load, "coarse") for slew in (table["index_1"][0], table["index_1"][-1])
              for load in (table["index_2"][0], table["index_2"][-1])]
    return points + [(slew, load, "worst") for slew, load in worst]


def rerun_result(stats=None, samples=200, seed_base=5000, change=None, worst=WORST):
    """The rerun at every coarse point and the worst others of grid_record."""
    return result_of(stats, samples, seed_base,
                     lambda *table: rerun_points(*table, worst=worst), change)


def design_result(stats=None, samples=200, seed_base=7000, change=None):
    """One design point per table, in the middle of the grid's first cell."""
    def middle(related_pin, name, table):
        return [(sum(table["index_1"][:2]) / 2, sum(table["index_2"][:2]) / 2, "design")]
    return result_of(stats, samples, seed_base, middle, change)


def statistics_result(stats=None):
    """The library's own statistics as its report holds them, at its sample count."""
    _, source = flop()
    stats = stats or source
    return result_of(stats, stats["samples"], stats["seed_base"])


def grid_record(stats=None, worst=WORST, ratio=0.5, change=None):
    """The pilot's record of every table: the corners coarse, an error of ratio times
    the allowance at every other point."""
    _, source = flop()
    stats = stats or source
    tables = {}
    for arc in stats["arcs"]:
        for name, table in arc["sigma"].items():
            index_1, index_2 = table["index_1"], table["index_2"]
            coarse_1, coarse_2 = [index_1[0], index_1[-1]], [index_2[0], index_2[-1]]
            allowance = {figure: [[max(0.025 * abs(value), 0.00025) for value in row]
                                  for row in table[figure]] for figure in ("early", "late")}
            allowance["std_dev"] = [[max(0.025 * value, 0.00025) for value in row]
                                    for row in table["std_dev"]]
            allowance["shift"] = [[0.03 * value for value in row] for row in table["std_dev"]]
            error = {figure: [[0.0 if slew in coarse_1 and load in coarse_2 else ratio * value
                               for load, value in zip(index_2, row)]
                              for slew, row in zip(index_1, matrix)]
                     for figure, matrix in allowance.items()}
            tables[coarse.table_key(arc["related_pin"], name)] = {
                "index_1": index_1, "index_2": index_2, "coarse_1": coarse_1,
                "coarse_2": coarse_2, "whole": False, "steps": [],
                "worst": [list(point) for point in worst], "worst_ratio": ratio,
                "error": error, "allowance": allowance}
    record = {"generator": coarse.GENERATOR, "corner": CORNER,
              "run": {"date": "2026-12-21", "commit": "0123456789ab"},
              "pilot": {"samples": 20, "seed_first": 1000, "seed_last": 1019,
                        "step": montecarlo.STEP_RULE},
              "allowance": {"sigma_pct": 2.5, "sigma_ns": 0.00025, "shift_std_dev": 0.03},
              "cells": {CELL: tables}}
    if change:
        change(record)
    return record


GENERATED = "Generated by urvary {}; do not edit. Run 2026-12-21, commit 0123456789ab."


def write_rerun(tmp_path, result=None, name="rerun.csv", title="rerun"):
    path = tmp_path / name
    montecarlo.write_report([result or rerun_result()], path, [GENERATED.format(title)])
    return path


def write_statistics(tmp_path, result=None, name="statistics.csv"):
    return write_rerun(tmp_path, result or statistics_result(), name, "mc")


def write_design(tmp_path, result=None, name="design.csv"):
    return write_rerun(tmp_path, result or design_result(), name, "design")


def write_grid(tmp_path, record=None, name="grid.json"):
    path = tmp_path / name
    path.write_text(json.dumps(record or grid_record(), indent=1) + "\n")
    return path


# the flop case holds the clock arc alone
RESET_ROW = f"left_out:{CELL}/tt_025C_1v80/Q/RESET_B/clear"
GIVEN = object()


def check(tmp_path, text=None, result=None, statistics=None, pending=(), grid=GIVEN,
          design=GIVEN, **options):
    """check_library on reports written and read back; None passes no grid or design."""
    rerun = verify.read_rerun(write_rerun(tmp_path, result))
    if grid is not None:
        grid = coarse.read_grid(write_grid(tmp_path, None if grid is GIVEN else grid), CORNER)
    if design is not None:
        design = verify.read_rerun(write_design(tmp_path, None if design is GIVEN else design))
    return verify.check_library(text or library(), rerun,
                                statistics or write_statistics(tmp_path),
                                pending={RESET_ROW, *pending}, grid=grid, design=design,
                                **options)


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
    # std devs of 10 ps from 400 and 200 dies spread the difference of the means
    # by 0.87 ps, so 5 % of a 500 ps mean sets the bound; under 40 ps, with
    # std devs of 2 ps (three spreads 0.52 ps), the 2 ps floor
    for written, ok in ((0.52499, True), (0.47501, True), (0.52501, False), (0.47499, False),
                        (0.02199, True), (0.01801, True), (0.02201, False), (0.01799, False)):
        rerun, std_dev = (0.5, 0.010) if written > 0.1 else (0.02, 0.002)
        assert verify.judge_mean(written, rerun, std_dev, std_dev, 400, 200)[0] == ok
    assert verify.judge_mean(0.5, 0.5, 0.010, 0.010, 400, 200)[2] == pytest.approx(0.025)


@pytest.mark.parametrize("library_std_dev, rerun_std_dev", [(0.037, 0.030), (0.030, 0.037)])
def test_mean_bound_set_by_three_spreads(library_std_dev, rerun_std_dev):
    # near zero delay at a slow input slew: std devs of 37 and 30 ps from 400
    # and 200 dies spread the difference by 2.8 or 3.0 ps, so three spreads
    # (8.4 or 9.1 ps) set the bound over the 2 ps floor
    limit = 3 * math.hypot(library_std_dev / 20, rerun_std_dev / 200 ** 0.5)
    assert limit > 0.008
    for sign in (1, -1):
        ok, error, found, spread = verify.judge_mean(-0.015 + sign * 0.999 * limit, -0.015,
                                                     library_std_dev, rerun_std_dev, 400, 200)
        assert ok and found == pytest.approx(limit) and spread == pytest.approx(limit / 3)
        assert error == pytest.approx(0.999 * sign * limit)
        assert not verify.judge_mean(-0.015 + sign * 1.001 * limit, -0.015, library_std_dev,
                                     rerun_std_dev, 400, 200)[0]


def test_mean_without_spread_fails():
    for arguments in ((0.001, 0.0, 0.01, 0.0, 400, 200), (0.001, 0.0, 0.01, -0.01, 400, 200),
                      (0.001, 0.0, 0.01, float("nan"), 400, 200),
                      (0.001, 0.0, float("nan"), 0.01, 400, 200),
                      (0.001, 0.0, 0.01, 0.01, 400, 2)):
        with pytest.raises(verify.VerifyError):
            verify.judge_mean(*arguments)


def test_mean_chance_against_simulation():
    # a correct mean of -14 ps with a std dev of 37 ps, 400 against 200 normal
    # dies, 20,000 trials: three spreads give 2 x 0.135 % by hand, where the
    # 2 ps floor alone would miss in 2 x sf(2 / 3.2) = 53 % of trials
    generator = np.random.default_rng(11)
    library = -0.014 + 0.037 * generator.standard_normal((20000, 400))
    rerun = -0.014 + 0.037 * generator.standard_normal((20000, 200))
    results = [verify.judge_mean(first, second, first_sd, second_sd, 400, 200)
               for first, second, first_sd, second_sd in
               zip(library.mean(axis=1), rerun.mean(axis=1), library.std(axis=1, ddof=1),
                   rerun.std(axis=1, ddof=1))]
    missed = np.mean([not ok for ok, *_ in results])
    _, _, limit, spread = verify.judge_mean(0.0, 0.0, 0.037, 0.037, 400, 200)
    expected = verify.shift_chance(limit, spread)
    assert expected == pytest.approx(2 * stats_norm.sf(3.0), rel=1e-6)
    # 0.27 % of 20,000 is 54 misses, whose binomial spread is 7
    assert missed == pytest.approx(expected, abs=0.0012)
    floor_only = np.mean(np.abs(library.mean(axis=1) - rerun.mean(axis=1)) > 0.002)
    assert floor_only == pytest.approx(2 * stats_norm.sf(0.002 / spread), abs=0.02)
    assert floor_only > 0.5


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


# -----------------------------------------------------------------------------
# Chance of a miss
# -----------------------------------------------------------------------------

def test_chance_by_hand():
    # normal std dev: rerun spread 1/sqrt(398), library sqrt 2 times that, total 0.08682;
    # 0.2 / 0.08682 = 2.304, two tails 2.12 %
    assert verify.chance(0.2, 1 / 398 ** 0.5, 100, 200) == pytest.approx(0.0212, abs=2e-4)
    assert verify.chance(0.2, 1 / 398 ** 0.5, 200, 200) < verify.chance(0.2, 1 / 398 ** 0.5,
                                                                         100, 200)
    for arguments in ((0.2, 0.05, 2, 200), (0.2, 0.0, 100, 200), (0.2, float("nan"), 100, 200)):
        with pytest.raises(ValueError):
            verify.chance(*arguments)


@pytest.mark.parametrize("shape, figure", [(0.0, "early"), (5.0, "late"), (5.0, "std_dev")])
def test_chance_against_simulation(shape, figure):
    # 100 against 200 samples with a mean shift of 0.35 std dev, 4,000 trials; the
    # chance takes its spread from the bootstrap of one 200-sample rerun
    distribution = skewnorm(shape)
    sigma = distribution.std()
    nominal = distribution.mean() - 0.35 * sigma
    generator = np.random.default_rng(21)

    def figures(draws):
        std_dev = draws.std(axis=1, ddof=1)
        shift = draws.mean(axis=1) - nominal
        return {"early": std_dev - shift / 3, "late": std_dev + shift / 3,
                "std_dev": std_dev}[figure]

    library = figures(distribution.rvs((4000, 100), random_state=generator))
    rerun = figures(distribution.rvs((4000, 200), random_state=generator))
    simulated = np.mean(np.abs(library - rerun) > 0.2 * rerun)

    one = stats.summarise(distribution.rvs(200, random_state=generator), nominal)
    expected = verify.chance(0.2 * one[figure], one[f"{figure}_spread"], 100, 200,
                             relative=0.2)

    # the binomial spread of 4,000 trials at 5 % is 0.35 %
    assert simulated == pytest.approx(expected, rel=0.3, abs=0.005)


def test_chance_with_bias_by_hand():
    # spread sqrt 3 / sqrt 398 = 0.08682: tails at 0.1 / 0.08682 = 1.152 and 3.455 spreads
    spread = 1 / 398 ** 0.5
    assert verify.chance(0.2, spread, 100, 200, 0.1) == pytest.approx(0.1250, abs=2e-4)
    assert verify.chance(0.2, spread, 100, 200, -0.1) == verify.chance(0.2, spread, 100, 200,
                                                                        0.1)
    assert verify.shift_chance(0.2, 0.1, 0.1) == pytest.approx(0.1587 + 0.0013, abs=2e-4)
    assert verify.shift_chance(0.2, 0.1, 0.0) == pytest.approx(2 * 0.02275, abs=2e-5)
    # a bound moving with the rerun: tails of sqrt(2 + 1.44) and sqrt(2 + 0.64) spreads
    high, low = spread * 3.44 ** 0.5, spread * 2.64 ** 0.5
    assert verify.chance(0.2, spread, 100, 200, relative=0.2) == pytest.approx(
        float(stats_norm.sf(0.2 / high) + stats_norm.sf(0.2 / low)), rel=1e-9)
    for bias, relative in ((float("nan"), 0.0), (0.0, 1.0), (float("inf"), 0.0)):
        with pytest.raises(ValueError):
            verify.chance(0.2, spread, 100, 200, bias, relative)


def test_biased_chance_against_simulation():
    # Each die's deviation is its own Z times a std dev of 10, 11 and 14 ps along
    # one row, so interpolating it from the ends gives 12 ps at the middle point,
    # a known error of 1 ps. 1,000 trials of 100 library against 200 rerun dies.
    generator = np.random.default_rng(27)
    low, middle, high = 0.010, 0.011, 0.014
    library = (0.5 * (low + high) * generator.standard_normal((1000, 100))).std(axis=1,
                                                                                ddof=1)
    rerun = (middle * generator.standard_normal((1000, 200))).std(axis=1, ddof=1)
    missed = np.mean([not verify.judge(first, second)[0]
                      for first, second in zip(library, rerun)])

    spread = middle / (2 * 199) ** 0.5
    expected = verify.chance(verify.bound(middle), spread, 100, 200, 0.5 * (low + high) - middle,
                             verify.bound_fraction(middle))
    unbiased = verify.chance(verify.bound(middle), spread, 100, 200,
                             relative=verify.bound_fraction(middle))
    band = 3 * (expected * (1 - expected) / 1000) ** 0.5
    assert abs(missed - expected) <= band
    assert abs(missed - unbiased) > band


def test_printed_chance_holds_the_pilot_error(tmp_path):
    # the grid file's error is half the allowance at the worst point, zero at a corner
    record = grid_record()
    entry = record["cells"][CELL]["CLK/cell_fall"]
    results = check(tmp_path, grid=record)
    rerun = verify.read_rerun(write_rerun(tmp_path))
    for slew, load, i, j in ((0.05, 0.03, 0, 1), (0.4, 0.1, 1, 2)):
        row = next(row for row in rerun.rows if row["table"] == "cell_fall" and
                   (row["slew_ns"], row["load_pf"]) == (slew, load))
        def item_of(figure):
            return next(item for item in results if item["table"] == "cell_fall" and
                        item["figure"] == figure and item.get("slew_ns") == slew and
                        item["load_pf"] == load)
        for figure, known in (("late", "late"), ("mean", "shift")):
            item = item_of(figure)
            bias = entry["error"][known][i][j]
            assert item["bias"] == bias and (bias != 0.0) == (j == 1)
            if figure == "mean":
                spread = verify.mean_spread(item_of("std_dev")["written"], row["std_dev_ns"],
                                            100, 200)
                assert item["chance"] == verify.shift_chance(item["bound"], spread, bias)
            else:
                assert item["chance"] == verify.chance(
                    item["bound"], row[f"{figure}_spread_ns"], 100, 200, bias,
                    verify.bound_fraction(row[f"{figure}_ns"]))


# -----------------------------------------------------------------------------
# Library against rerun
# -----------------------------------------------------------------------------

def test_matching_rerun_passes(tmp_path):
    results = check(tmp_path)
    judged = [item for item in results if item["status"] in ("pass", "fail")]
    assert judged and not failed(judged)
    assert {item["figure"] for item in judged} == \
        set(verify.KINDS) | {"pilot", "range", "statistics", "completeness"}
    assert {item["point"] for item in judged} == {"grid", "design", "range", "table"}
    assert {item["point"] for item in judged if item["figure"] == "shift"} == {"grid", "design"}
    assert {item["table"] for item in judged if item["figure"] == "skewness"} == \
        {"cell_rise", "cell_fall", "rise_transition", "fall_transition"}
    summary = verify.summary(results)
    assert summary["expected_misses"] > 0 and summary["failed"] == 0
    assert summary["entries"] == {"rerun": 20, "pilot": 4, "unjudged": 0}


def test_variance_for_sigma_fails(tmp_path):
    def square(stats):
        for arc in stats["arcs"]:
            for table in arc["sigma"].values():
                for key in ("early", "late", "std_dev"):
                    table[key] = [[value * value for value in row] for row in table[key]]
    results = failed(check(tmp_path, library(change=square)))
    assert {"std_dev", "early", "late", "statistics"} <= {item["figure"] for item in results}
    assert {item["figure"] for item in results} <= {"std_dev", "early", "late", "statistics",
                                                   "shift"}


def test_early_late_exchange_fails(tmp_path):
    def exchange(stats):
        for table in stats["arcs"][0]["sigma"].values():
            table["early"], table["late"] = table["late"], table["early"]
    results = failed(check(tmp_path, library(change=exchange)))
    assert results and {item["figure"] for item in results} == {"early", "late", "statistics"}


def test_rise_fall_swap_fails(tmp_path):
    def swap(stats):
        tables = stats["arcs"][0]["sigma"]
        for key in ("early", "late", "std_dev"):
            tables["cell_rise"][key], tables["cell_fall"][key] = \
                tables["cell_fall"][key], tables["cell_rise"][key]
    results = failed(check(tmp_path, library(change=swap)))
    assert results and {item["table"] for item in results} == {"cell_rise", "cell_fall"}


def point(result, table, slew, load):
    """The row of a report result at one point of a table."""
    return next(row for row in result["arcs"][0]["points"][table]
                if (row["slew"], row["load"]) == (slew, load))


@pytest.mark.parametrize("factor, fails", [(1 / 0.949, True), (1 / 0.951, False),
                                           (1 / 1.051, True), (1 / 1.049, False)])
def test_mean_just_past_its_bound(tmp_path, factor, fails):
    # the written mean (nominal + shift) misses the rerun's mean by just over or under 5 %
    def move(result):
        point(result, "cell_fall", 0.4, 0.1)["mean"] *= factor
    results = failed(check(tmp_path, result=rerun_result(change=move)))
    assert [(item["table"], item["figure"]) for item in results] == \
        ([("cell_fall", "mean")] if fails else [])


def test_design_point_interpolated(tmp_path):
    def move(result):
        result["arcs"][0]["points"]["cell_fall"][0]["std_dev"] *= 1.3
    results = failed(check(tmp_path, design=design_result(change=move)))
    assert [(item["table"], item["figure"], item["point"]) for item in results] == \
        [("cell_fall", "std_dev", "design")]


def test_skewness_of_opposite_sign_fails(tmp_path):
    def flip(result):
        for row in result["arcs"][0]["points"]["cell_rise"]:
            row["skewness"] = -row["skewness"] - 1.0
    results = failed(check(tmp_path, result=rerun_result(change=flip)))
    assert [(item["table"], item["figure"]) for item in results] == [("cell_rise", "skewness")]


@pytest.mark.parametrize("slew, load, kind", [(0.4, 0.1, "coarse"), (0.05, 0.03, "worst")])
def test_missing_rerun_point_fails(tmp_path, slew, load, kind):
    def cut(result):
        result["arcs"][0]["points"]["cell_rise"].remove(point(result, "cell_rise", slew, load))
    results = failed(check(tmp_path, result=rerun_result(change=cut)))
    assert [(item["table"], item["slew_ns"], item["load_pf"], item["reason"])
            for item in results] == \
        [("cell_rise", slew, load, f"no rerun at this {kind} point of the grid file")]
    counts = verify.summary(results)["entries"]
    assert counts == {"rerun": 0, "pilot": 0, "unjudged": 1}


def test_rerun_on_another_coarse_grid_fails(tmp_path):
    # the rerun ran the pilot's point and not the worst one the grid file names
    results = failed(check(tmp_path, result=rerun_result(worst=(PILOT,))))
    reasons = {(item["table"], item["slew_ns"], item["reason"]) for item in results}
    assert reasons == {(table, slew, reason) for table in TABLES
                       for slew, reason in (
                           (0.05, "no rerun at this worst point of the grid file"),
                           (0.4, "a worst row where the grid file names no rerun point, so "
                                 "the rerun was run on another coarse grid"))}


@pytest.mark.parametrize("kind, slew, reason", [
    ("design", 0.05, "the rerun holds design rows, which it does not write"),
    ("worst", 0.06, "rerun row off the nominal grid"),
])
def test_rerun_row_of_another_kind_or_place_fails(tmp_path, kind, slew, reason):
    def add(result):
        rows = result["arcs"][0]["points"]["cell_rise"]
        rows.append({**point(result, "cell_rise", 0.05, 0.1), "slew": slew, "point": kind})
    results = failed(check(tmp_path, result=rerun_result(change=add)))
    assert [(item["table"], item["reason"]) for item in results] == [("cell_rise", reason)]


def test_missing_design_row_fails(tmp_path):
    def cut(result):
        for table in ("cell_fall", "rise_transition"):
            del result["arcs"][0]["points"][table]
    results = failed(check(tmp_path, design=design_result(change=cut)))
    assert sorted((item["table"], item["figure"], item["reason"]) for item in results) == \
        [(table, "design", "no design-point row in the design run")
         for table in ("cell_fall", "rise_transition")]


def test_design_run_not_given_fails(tmp_path):
    results = failed(check(tmp_path, design=None))
    assert [(item["figure"], item["reason"]) for item in results] == \
        [("design", "no design run given, so no design point is judged")]


def test_design_table_left_out_fails(tmp_path):
    def leave_out(result):
        result["arcs"][0]["points"].pop("cell_rise")
        result["arcs"][0]["omitted"] = {"cell_rise": "3 failed measurements"}
    results = failed(check(tmp_path, design=design_result(change=leave_out)))
    assert [(item["table"], item["reason"]) for item in results] == \
        [("cell_rise", "left out of the design run: 3 failed measurements")]


@pytest.mark.parametrize("factor, fails", [(1 / 0.799, True), (1 / 0.801, False)])
def test_worst_point_just_past_its_bound(tmp_path, factor, fails):
    # the rerun's std dev at the worst point just over or under 20 % above the table
    def move(result):
        point(result, "cell_rise", *WORST[0])["std_dev"] *= factor
    results = failed(check(tmp_path, result=rerun_result(change=move)))
    assert [(item["table"], item["figure"], item["slew_ns"]) for item in results] == \
        ([("cell_rise", "std_dev", WORST[0][0])] if fails else [])


# -----------------------------------------------------------------------------
# Nominal grid by the rerun and the pilot
# -----------------------------------------------------------------------------

def test_rerun_and_pilot_judge_one_table(tmp_path):
    results = [item for item in check(tmp_path) if item["table"] == "cell_rise"]
    rerun = {(item["slew_ns"], item["load_pf"], item["rerun_point"]) for item in results
             if item.get("entry") == "rerun"}
    pilot = [item for item in results if item.get("entry") == "pilot"]
    assert rerun == {(0.05, 0.005, "coarse"), (0.05, 0.1, "coarse"), (0.4, 0.005, "coarse"),
                     (0.4, 0.1, "coarse"), (*WORST[0], "worst")}
    assert [(item["figure"], item["point"], item["slew_ns"], item["load_pf"], item["status"])
            for item in pilot] == [("pilot", "grid", *PILOT, "pass")]
    assert not any(item["figure"] in verify.KINDS and (item["slew_ns"], item["load_pf"]) == PILOT
                   for item in results)
    table = next(entry for entry in verify.summary(results)["tables"])
    assert (table["table"], table["rerun"], table["pilot"], table["unjudged"]) == \
        ("cell_rise", 5, 1, 0)


@pytest.mark.parametrize("figure", coarse.FIGURES)
@pytest.mark.parametrize("ratio, fails", [(1.001, True), (0.999, False), (-1.001, True),
                                          (-0.999, False)])
def test_pilot_entry_just_past_its_allowance(tmp_path, figure, ratio, fails):
    def move(record):
        entry = record["cells"][CELL]["CLK/rise_transition"]
        entry["error"][figure][1][1] = ratio * entry["allowance"][figure][1][1]
    results = [item for item in check(tmp_path, grid=grid_record(change=move))
               if item["figure"] == "pilot" and item["table"] == "rise_transition"]
    assert [item["status"] for item in results] == ["fail" if fails else "pass"]
    if fails:
        assert results[0]["reason"].startswith(f"pilot {figure} interpolation error ")
        assert f" is {abs(ratio):.3f} of its allowance " in results[0]["reason"]


@pytest.mark.parametrize("order", [1, -1])
def test_pilot_names_its_worst_figure_in_both_orders(tmp_path, order):
    def move(record):
        entry = record["cells"][CELL]["CLK/cell_fall"]
        for figure, ratio in zip(("early", "shift")[::order], (1.2, 1.5)):
            entry["error"][figure][1][1] = ratio * entry["allowance"][figure][1][1]
    results = failed(check(tmp_path, grid=grid_record(change=move)))
    assert [(item["table"], item["pilot_figure"]) for item in results] == \
        [("cell_fall", ("early", "shift")[::order][1])]


def test_pilot_allowance_not_positive_fails(tmp_path):
    def zero(record):
        record["cells"][CELL]["CLK/cell_fall"]["allowance"]["late"][1][1] = 0.0
    results = failed(check(tmp_path, grid=grid_record(change=zero)))
    assert [item["reason"] for item in results] == \
        ["the grid file's late allowance 0.0 is not positive"]


@pytest.mark.parametrize("change, reason", [
    (lambda record: record["cells"][CELL].pop("CLK/cell_fall"),
     "the coarse grid file of tt_025C_1v80 holds no coarse grid of sky130_fd_sc_hd__dfrtp_4 "
     "CLK/cell_fall: run urvary pilot --corner tt_025C_1v80 sky130_fd_sc_hd__dfrtp_4"),
    (lambda record: record["cells"][CELL]["CLK/cell_fall"].update(
        index_2=[0.005, 0.031, 0.1], worst=[[0.05, 0.031]]),
     "the coarse grid file of tt_025C_1v80: sky130_fd_sc_hd__dfrtp_4 CLK/cell_fall was chosen "
     "on another nominal index_2: run urvary pilot --corner tt_025C_1v80 "
     "sky130_fd_sc_hd__dfrtp_4"),
], ids=["missing-table", "other-index"])
def test_table_without_its_grid_record_fails(tmp_path, change, reason):
    results = failed(check(tmp_path, grid=grid_record(change=change)))
    assert [(item["table"], item["figure"], item["reason"]) for item in results] == \
        [("cell_fall", "pilot", f"{reason}; entries without a rerun row are not judged (1), "
                                f"and the chances at the rerun's own points leave the pilot's "
                                f"interpolation error out")]
    assert verify.summary(results)["entries"]["unjudged"] == 1


def test_no_grid_fails_every_table(tmp_path):
    results = failed(check(tmp_path, grid=None))
    assert sorted(item["table"] for item in results) == sorted(TABLES)
    assert all(item["reason"].startswith("no coarse grid file given; entries without ")
               for item in results)


def test_grid_of_another_corner_fails(tmp_path):
    rerun = verify.read_rerun(write_rerun(tmp_path))
    record = coarse.read_grid(write_grid(tmp_path), CORNER)
    record["corner"] = "tt_025C_1v20"
    results = failed(verify.check_library(library(), rerun, write_statistics(tmp_path),
                                          pending={RESET_ROW}, grid=record,
                                          design=verify.read_rerun(write_design(tmp_path))))
    assert {item["reason"].split(";")[0] for item in results} == \
        {"the coarse grid file holds the grids of 'tt_025C_1v20', not tt_025C_1v80"}


@pytest.mark.parametrize("order", [1, -1])
def test_skewness_at_the_most_skewed_rerun_point(tmp_path, order):
    # two rerun points of unequal skewness, and a larger one at the pilot's own point
    _, stats = flop()
    table = stats["arcs"][0]["sigma"]["cell_rise"]
    table["skewness"] = [[0.1, 0.1, 0.1], [0.1, 0.9, 0.1]]
    (i, j), (k, l) = ((0, 0), (1, 2))[::order]
    table["skewness"][i][j], table["skewness"][k][l] = 0.5, -0.7
    results = check(tmp_path, library(stats), rerun_result(stats),
                    write_statistics(tmp_path, statistics_result(stats)))
    item, = [item for item in results
             if item["figure"] == "skewness" and item["table"] == "cell_rise"]
    assert (item["slew_ns"], item["load_pf"], item["written"]) == \
        (table["index_1"][k], table["index_2"][l], -0.7)
    assert item["reason"] == ("the most skewed written and rerun figure of the rerun's 5 "
                              "points, a coarse point")
    assert item["status"] == "pass" and not failed(results)


@pytest.mark.parametrize("order", [1, -1])
def test_understated_skewness_is_judged_where_the_rerun_is_largest(order):
    # the file is right where it is largest and understates the rerun elsewhere
    rows = [{"slew_ns": 0.1, "load_pf": 0.01, "point": "coarse", "skewness": 0.30,
             "skewness_spread": 0.17},
            {"slew_ns": 0.5, "load_pf": 0.01, "point": "worst", "skewness": 0.90,
             "skewness_spread": 0.17}][::order]
    skewness = {"index_1": [0.1, 0.5], "index_2": [0.01, 0.05],
                "values": [[0.30, 0.30], [0.10, 0.10]]}
    items = verify._judge_skewness({"table": "cell_rise"}, skewness, rows, (400, 200))
    assert [(item["slew_ns"], item["status"]) for item in
            sorted(items, key=lambda item: item["slew_ns"])] == [(0.1, "pass"), (0.5, "fail")]
    assert items[[item["slew_ns"] for item in items].index(0.5)]["reason"].startswith(
        "difference beyond three spreads, at the most skewed rerun figure")


def test_skewness_without_a_rerun_point_fails():
    item, = verify._judge_skewness({"table": "cell_rise"}, {}, [], (100, 200))
    assert (item["status"], item["reason"]) == \
        ("fail", "no rerun point of this table to judge the skewness at")


def test_range_vertices():
    assert verify.range_vertices([0.05, 0.4], 0.01, 1.5) == [0.01, 0.05, 0.4, 1.5]
    assert verify.range_vertices([0.01, 0.2, 1.5], 0.01, 1.5) == [0.01, 0.2, 1.5]
    assert verify.range_vertices([0.01, 0.2, 3.0], 0.01, 1.5) == [0.01, 0.2, 1.5]


def grid_table(values):
    return {"index_1": [0.1, 0.5], "index_2": [0.01, 0.05], "values": values}


@pytest.mark.parametrize("order", [1, -1])
def test_range_finds_least_sigma_past_the_grid(order):
    # bilinear with linear extension: late at 0.05 ns and 0.2 pF is
    # 1.125 x -3.75 x 3 - 0.125 x -3.75 x 4 + 1.125 x 4.75 x 2 - 0.125 x 4.75 x 3 = -1.875 ps
    late = grid_table([[0.003, 0.002], [0.004, 0.003]])
    early = grid_table([[0.003, 0.003], [0.003, 0.003]])
    groups = dict([("late", late), ("early", early)][::order])
    reach = verify.check_range(groups, ((0.05, 1.0), (0.005, 0.2)))
    assert not reach["pass"] and reach["least_figure"] == "late"
    assert (reach["slew_ns"], reach["load_pf"]) == (0.05, 0.2)
    assert reach["least"] == pytest.approx(-0.001875)
    assert verify.check_range(groups, ((0.05, 1.0), (0.005, 0.05)))["pass"]


def test_range_just_positive_passes_and_zero_fails():
    # late falls from 3 ps to 2 ps over 0.04 pF, so it reaches zero at 0.13 pF
    groups = {"late": grid_table([[0.003, 0.002], [0.003, 0.002]])}
    assert not verify.check_range(groups, ((0.1, 0.5), (0.01, 0.13)))["pass"]
    assert verify.check_range(groups, ((0.1, 0.5), (0.01, 0.1299)))["pass"]


def test_range_of_a_written_table_going_negative_fails(tmp_path):
    # a late table whose value at the largest grid load is cut to a tenth
    # extends below zero before max_capacitance
    def bend(stats):
        table = stats["arcs"][0]["sigma"]["cell_rise"]
        for row in table["late"]:
            row[-1] = row[-2] * 0.1
    results = failed(check(tmp_path, library(change=bend)))
    reasons = [item for item in results if item["figure"] == "range"]
    assert [item["table"] for item in reasons] == ["cell_rise"]
    assert reasons[0]["reason"].startswith("late sigma -")


def test_range_without_max_capacitance_fails(tmp_path):
    text = re.sub(r"\n\s*max_capacitance : [^;]*;", "", library())
    results = failed(check(tmp_path, text))
    assert {item["reason"] for item in results if item["figure"] == "range"} == \
        {"no max_capacitance on Q"}


@pytest.mark.parametrize("group", ["ocv_std_dev_cell_fall", "ocv_skewness_cell_rise",
                                   "ocv_mean_shift_rise_transition"])
def test_missing_moment_group_fails(tmp_path, group):
    cut = re.sub(rf"\n\s*{group} \([^)]*\) \{{[^}}]*\}}", "", library(), count=1)
    assert cut != library()
    results = failed(check(tmp_path, cut))
    assert len(results) == 1 and results[0]["reason"].startswith("no ")


@pytest.mark.parametrize("factor, fails", [(1.0002, True), (1.00005, False)])
def test_rerun_against_another_nominal_fails(tmp_path, factor, fails):
    def move(result):
        point(result, "cell_rise", 0.05, 0.1)["nominal"] *= factor
    results = failed(check(tmp_path, result=rerun_result(change=move)))
    assert [(item["figure"], item.get("reason")) for item in results] == \
        ([("nominal", "rerun taken against another nominal table")] if fails else [])


def test_file_without_moments_judged_on_early_and_late(tmp_path):
    nominal, stats = flop()
    stats["statistics_sha256"] = statistics_result(stats)["statistics_sha256"]
    text = liberty.write_cell_library(HEADER, nominal, stats, moments=False)
    results = check(tmp_path, text)
    assert not failed(results)
    judged = {item["figure"] for item in results if item["status"] == "pass"}
    assert judged == {"early", "late", "mean", "shift", "pilot", "range", "statistics",
                      "completeness"}
    assert len([item for item in results if item["figure"] == "moments"]) == 4


def test_zeroed_skewness_table_fails(tmp_path):
    # the rerun alone cannot see it at 100 against 200 samples; the report can
    def zero(stats):
        table = stats["arcs"][0]["sigma"]["cell_rise"]
        table["skewness"] = [[0.0] * len(row) for row in table["skewness"]]
    results = failed(check(tmp_path, library(change=zero)))
    assert [(item["table"], item["figure"]) for item in results] == \
        [("cell_rise", "statistics")]
    assert "skewness at slew" in results[0]["reason"]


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


@pytest.mark.parametrize("samples, seed_base, message", [
    (199, 7000, "design run of sky130_fd_sc_hd__dfrtp_4 has 199 samples, at least 200"),
    (200, 1099, "design run of sky130_fd_sc_hd__dfrtp_4 shares seeds with the library: 1099 "),
    (200, 5199, "design run of sky130_fd_sc_hd__dfrtp_4 shares seeds with the rerun: 5199 "),
    (200, 4801, "design run of sky130_fd_sc_hd__dfrtp_4 shares seeds with the rerun: 4801 "),
])
def test_dependent_design_run_fails(tmp_path, samples, seed_base, message):
    with pytest.raises(verify.VerifyError, match=f"^{message}"):
        check(tmp_path, design=design_result(samples=samples, seed_base=seed_base))


def test_design_seeds_just_clear_pass(tmp_path):
    for seed_base in (4800, 5200):
        assert not failed(check(tmp_path, design=design_result(seed_base=seed_base)))


def test_design_run_that_copies_the_rerun_fails(tmp_path):
    # the rerun's rows relabelled as a design run from seeds 7000
    copied = rerun_result(seed_base=7000)
    with pytest.raises(verify.VerifyError, match="is the rerun's own statistics"):
        check(tmp_path, design=copied)


def test_relabelled_library_statistics_fail(tmp_path):
    # the rerun's figures are the library's own, under 200 samples and seeds 5000 to 5199
    own = rerun_result()["statistics_sha256"]
    text = library(change=lambda stats: stats.update(statistics_sha256=own))
    with pytest.raises(verify.VerifyError, match="own statistics"):
        check(tmp_path, text)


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
    assert {row["point"] for row in report.rows} == {"coarse", "worst"}


@pytest.mark.parametrize("change, message", [
    (lambda text: second_data_line(text, lambda line: line.replace(",coarse,", ",coarse,x", 1)),
     "is not a number"),
    (lambda text: text.replace(",200,5000,5199,", ",200,5000,51x9,", 1),
     "seed_last '51x9' is not a number"),
    (lambda text: text.replace(",200,5000,5199,", ",200,5000,5199.5,", 1), "whole number"),
    (lambda text: second_data_line(text, lambda line: line.rsplit(",", 1)[0]), "fields"),
    (lambda text: text.replace("mean_ns,", ""), "header"),
    (lambda text: text.replace(",coarse,", ",corner,", 1), "unknown point"),
    (lambda text: "\n".join(text.splitlines()[:-1]) + "\n", "no digest row"),
    (lambda text: "\n".join(line for line in text.splitlines() if ",coarse," not in line
                            and ",worst," not in line) + "\n",
     "without rows"),
], ids=["garbled-figure", "garbled-seed", "fractional-seed", "short-row", "missing-column", "unknown-point",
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
    fields[13] = f"{float(fields[13]) * 3:.6g}"
    lines[3] = ",".join(fields)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(verify.VerifyError, match="does not match"):
        verify.read_rerun(path)


def test_garbled_figure_names_its_line(tmp_path):
    path = edited(tmp_path, lambda text: second_data_line(
        text, lambda line: line.replace(",coarse,", ",coarse,x", 1)))
    with pytest.raises(verify.VerifyError, match=rf"{re.escape(str(path))}:4: "):
        verify.read_rerun(path)


def test_missing_rerun_report_fails(tmp_path):
    with pytest.raises(verify.VerifyError, match="missing"):
        verify.read_rerun(tmp_path / "none.csv")


# -----------------------------------------------------------------------------
# Numeric fields of every row kind
# -----------------------------------------------------------------------------

NUMBERS = verify.NUMBER_FIELDS + montecarlo.COUNT_FIELDS
GARBLED = ("abc", "", "nan", "inf", "-inf", "1e999", "1_0", " 0.5", "0x1p-3")
BLANK   = {"omitted": verify.NUMBER_FIELDS, "digest": NUMBERS}


def every_kind(result):
    """Grid rows of the library, points of the rerun and the design run, one omitted row."""
    for arc, grid, design in zip(result["arcs"], statistics_result()["arcs"],
                                 design_result()["arcs"]):
        arc["sigma"] = grid["sigma"]
        for table, rows in design["points"].items():
            arc["points"][table] += rows
    result["arcs"][0]["omitted"] = {"fall_transition": "3 failed measurements"}


def set_field(path, kind, name, value, comments=()):
    """Set one field of the first row of a kind and take the digest again.

    Returns the row's line number in the file, counted from 1.
    """
    lines = path.read_text().splitlines()
    lines[:0] = comments
    fields = [[] if line.startswith("#") else next(csv.reader([line])) for line in lines]
    index = next(number for number, row in enumerate(fields)
                 if len(row) > 5 and row[5] == kind)
    fields[index][montecarlo.REPORT_FIELDS.index(name)] = value
    buffer = io.StringIO()
    csv.writer(buffer, lineterminator="").writerow(fields[index])
    lines[index] = buffer.getvalue()
    body = [line for line, row in zip(lines, fields) if not line.startswith("#")
            and len(row) > 5 and row[5] not in ("point", "digest")]
    digest = montecarlo.statistics_digest(body)
    lines = [re.sub(r"[0-9a-f]{64}$", digest, line) for line in lines]
    path.write_text("\n".join(lines) + "\n")
    return index + 1


def every_kind_report(tmp_path):
    return write_rerun(tmp_path, rerun_result(change=every_kind))


def test_report_of_every_kind_reads_back(tmp_path):
    rows = verify.read_rerun(every_kind_report(tmp_path)).rows
    assert {row["point"] for row in rows} == {"grid", "coarse", "worst", "design", "omitted"}


@pytest.mark.parametrize("kind", ["midpoint", "check"])
def test_rows_of_the_former_midpoint_rerun_are_refused(tmp_path, kind):
    path = every_kind_report(tmp_path)
    line = set_field(path, "worst", "point", kind)
    with pytest.raises(verify.VerifyError, match=rf"^{re.escape(str(path))}:{line}: unknown "
                                                 rf"point kind '{kind}'$"):
        verify.read_rerun(path)


@pytest.mark.parametrize("kind, name, value", [
    *[("grid", name, value) for name in NUMBERS for value in GARBLED],
    *[(kind, name, "abc") for kind in ("coarse", "worst", "design") for name in NUMBERS],
    *[("omitted", name, value) for name in NUMBERS for value in ("abc", "nan")],
    *[("digest", name, "abc") for name in NUMBERS],
])
def test_garbled_number_names_its_field_and_line(tmp_path, kind, name, value):
    path = every_kind_report(tmp_path)
    line = set_field(path, kind, name, value)
    with pytest.raises(verify.VerifyError) as error:
        verify.read_rerun(path)
    assert str(error.value) == f"{path}:{line}: {name} {value!r} is not a number"


@pytest.mark.parametrize("kind, name", [(kind, name) for kind, names in BLANK.items()
                                        for name in names])
def test_figure_in_a_row_that_carries_none_fails(tmp_path, kind, name):
    path = every_kind_report(tmp_path)
    line = set_field(path, kind, name, "0.5")
    with pytest.raises(verify.VerifyError, match=rf"^{re.escape(str(path))}:{line}: a {kind} "
                                                 rf"row carries no {name}, found '0.5'$"):
        verify.read_rerun(path)


def test_line_number_counts_comments_and_breaks_only_at_newlines(tmp_path):
    path = every_kind_report(tmp_path)
    comments = ["# form feed \x0c here", "# line separator \u2028 here",
                "# carriage return \r here"]
    line = set_field(path, "worst", "late_ns", "abc", comments)
    lines = path.read_bytes().split(b"\n")
    assert b",abc," in lines[line - 1] and line > len(comments) + 2
    with pytest.raises(verify.VerifyError, match=rf"^{re.escape(str(path))}:{line}: late_ns "
                                                 rf"'abc' is not a number$"):
        verify.read_rerun(path)


@pytest.mark.parametrize("value", ["1.7976931348623157e308", "-1.7976931348623157e308",
                                   "+5E-1", ".5", "5.", "-0", "0"])
def test_number_just_valid_passes(tmp_path, value):
    path = every_kind_report(tmp_path)
    set_field(path, "grid", "early_spread_ns", value)
    rows = verify.read_rerun(path).rows
    assert rows[0]["early_spread_ns"] == float(value)


def test_number_just_past_the_largest_fails(tmp_path):
    path = every_kind_report(tmp_path)
    set_field(path, "grid", "early_spread_ns", "1.7976931348623159e308")
    with pytest.raises(verify.VerifyError, match="early_spread_ns '1.7976931348623159e308' "
                                                 "is not a number"):
        verify.read_rerun(path)


@pytest.mark.parametrize("factor, fails", [(1 + 0.9 * verify.MATCH, False),
                                           (1 + 1.1 * verify.MATCH, True)])
def test_sigma_over_mean_held_to_its_own_figures(tmp_path, factor, fails):
    path = every_kind_report(tmp_path)
    row = verify.read_rerun(path).rows[0]
    value = f"{row['std_dev_ns'] / row['mean_ns'] * factor:.9g}"
    line = set_field(path, "grid", "sigma_over_mean", value)
    if not fails:
        verify.read_rerun(path)
        return
    with pytest.raises(verify.VerifyError, match=rf":{line}: sigma_over_mean '{value}' is not "
                                                 rf"std_dev_ns over mean_ns"):
        verify.read_rerun(path)


def test_verify_stops_on_a_garbled_number_in_one_line(tmp_path):
    path = every_kind_report(tmp_path)
    line = set_field(path, "design", "mean_ns", "abc")
    written = tmp_path / "flop.lib"
    written.write_text(library())
    result = CliRunner().invoke(cli.main, ["--build", str(tmp_path / "build"), "verify",
                                           "--lib", str(written), "--rerun", str(path)])
    assert result.exit_code != 0 and isinstance(result.exception, SystemExit)
    assert result.output == f"Error: {path}:{line}: mean_ns 'abc' is not a number\n"


def test_crlf_report_reads_back(tmp_path):
    path = every_kind_report(tmp_path)
    rows = verify.read_rerun(path).rows
    path.write_bytes(path.read_bytes().replace(b"\n", b"\r\n"))
    assert verify.read_rerun(path).rows == rows


def test_carriage_return_inside_a_row_fails(tmp_path):
    path = every_kind_report(tmp_path)
    line = set_field(path, "grid", "late_ns", "0.1x2")
    path.write_bytes(path.read_bytes().replace(b"0.1x2", b"0.1\r2"))
    with pytest.raises(verify.VerifyError, match=rf"^{re.escape(str(path))}:{line}: not a CSV "):
        verify.read_rerun(path)


def test_report_that_is_not_text_fails(tmp_path):
    path = every_kind_report(tmp_path)
    lines = path.read_bytes().split(b"\n")
    lines[4] = lines[4].replace(b",grid,", b",grid\xff,", 1)
    path.write_bytes(b"\n".join(lines))
    with pytest.raises(verify.VerifyError, match=rf"^{re.escape(str(path))}:5: not UTF-8 text$"):
        verify.read_rerun(path)


# -----------------------------------------------------------------------------
# Statistics rebuilt from a report
# -----------------------------------------------------------------------------

def test_statistics_from_report_write_the_same_library(tmp_path):
    nominal, _ = flop()
    result = statistics_result()
    path = write_statistics(tmp_path, result)
    rebuilt = montecarlo.statistics_from_report(path, CELL, "tt_025C_1v80",
                                                {"date": "2026-12-20", "commit": "0000000",
                                                 "command": "test"})
    assert rebuilt["statistics_sha256"] == result["statistics_sha256"]
    assert (rebuilt["samples"], rebuilt["seed_base"]) == (100, 1000)

    result["run"] = rebuilt["run"]
    direct = liberty.read_tables(liberty.write_cell_library(HEADER, nominal, result))
    again = liberty.read_tables(liberty.write_cell_library(HEADER, nominal, rebuilt))
    assert direct["attributes"] == again["attributes"]
    tables = direct["cells"][CELL]["tables"]
    assert len(tables) == len(again["cells"][CELL]["tables"]) == 24
    for first, second in zip(tables, again["cells"][CELL]["tables"]):
        assert (first["group"], first["sigma_type"]) == (second["group"], second["sigma_type"])
        assert np.allclose(first["values"], second["values"], rtol=1e-5, atol=0)


def test_statistics_from_report_refuse_an_edited_or_absent_cell(tmp_path):
    path = write_statistics(tmp_path)
    lines = path.read_text().splitlines()
    grid = [index for index, line in enumerate(lines) if ",grid," in line]
    del lines[grid[2]]
    path.write_text("\n".join(lines) + "\n")

    # the digest no longer matches, so the reader stops first
    with pytest.raises(verify.VerifyError, match="digest"):
        montecarlo.statistics_from_report(path, CELL, "tt_025C_1v80", {})
    with pytest.raises(ValueError, match="no rows of"):
        montecarlo.statistics_from_report(write_statistics(tmp_path, name="whole.csv"),
                                          "sky130_fd_sc_hd__dlxtp_1", "tt_025C_1v80", {})


ROW = f"left_out:{CELL}/tt_025C_1v80/Q/CLK/rising_edge"


def leave_out_rise_slew(stats):
    arc = stats["arcs"][0]
    del arc["sigma"]["rise_transition"]
    arc["omitted"] = {"rise_transition": "listed in signoff/pending"}


def test_sigma_left_out_and_listed_is_not_compared(tmp_path):
    text = library(change=leave_out_rise_slew)
    results = check(tmp_path, text, pending={f"{ROW}/rise_transition"})
    assert not failed(results)
    assert [item["table"] for item in results if item["figure"] == "left out"] == \
        ["rise_transition"]


def test_arc_row_for_an_arc_the_file_holds_fails(tmp_path):
    text = library(change=leave_out_rise_slew)
    results = failed(check(tmp_path, text, pending={ROW}))
    assert {item["table"] for item in results if item["figure"] == "completeness"} == \
        {"cell_rise", "cell_fall", "rise_transition", "fall_transition"}
    assert all(item["reason"].startswith("its arc is listed in signoff/pending as left out")
               for item in results if item["figure"] == "completeness")


def test_sigma_left_out_but_not_pending_fails(tmp_path):
    text = library(change=leave_out_rise_slew)
    unlisted = ("Q/CLK/rising_edge/rise_transition is left out of the file but not listed in "
                "signoff/pending")
    for pending, more in ((set(), []),
                          ({f"{ROW}/fall_transition"}, [("fall_transition", "listed in")]),
                          ({f"left_out:{CELL}/tt_025C_1v20/Q/CLK/rising_edge"}, [])):
        results = failed(check(tmp_path, text, pending=pending))
        assert [item["reason"] for item in results if item["figure"] == "left out"] == \
            [unlisted]
        found = [(item["table"], item["reason"]) for item in results
                 if item["figure"] == "completeness"]
        assert found[0] == ("rise_transition", "no early, late, std_dev, mean_shift, skewness "
                            "table, and no left_out: row of signoff/pending names it")
        assert [(table, reason[:9]) for table, reason in found[1:]] == more


def test_sigma_missing_without_the_list_fails(tmp_path):
    text = library(change=leave_out_rise_slew)
    bare = re.sub(r'\n\s*define \(urvary_left_out[^\n]*\n\s*urvary_left_out : [^\n]*', "", text)
    assert "urvary_left_out" not in bare
    results = failed(check(tmp_path, bare))
    assert [(item["table"], item["figure"], item["reason"]) for item in results] == \
        [("rise_transition", "completeness", "no early, late, std_dev, mean_shift, skewness "
          "table, and no left_out: row of signoff/pending names it")]


def test_listed_sigma_that_is_written_fails(tmp_path):
    text = library().replace("define (urvary_sigma_samples",
                             'define (urvary_left_out, library, string);\n'
                             '    urvary_left_out : "Q/CLK/rising_edge/cell_rise";\n'
                             '    define (urvary_sigma_samples', 1)
    results = failed(check(tmp_path, text, pending={f"{ROW}/cell_rise"}))
    assert ("cell_rise", "listed in urvary_left_out, but its sigma is written") in \
        [(item["table"], item["reason"]) for item in results]
    assert {item["table"] for item in results if item["figure"] == "completeness"} == \
        {"cell_rise", "cell_fall", "rise_transition", "fall_transition"}


def test_missing_pending_list_fails(tmp_path):
    with pytest.raises(verify.VerifyError, match="pending list .* missing"):
        verify.left_out_rows(tmp_path / "pending")


def test_arc_left_out_whole_matches_a_row_of_one_of_its_tables():
    library = {"library": f"urvary_{CELL}__tt_025C_1v80__lvf"}
    arc = "Q/D/combinational"
    assert verify.check_left_out(library, CELL, {arc},
                                 {f"left_out:{CELL}/tt_025C_1v80/{arc}/cell_fall"}) == []
    assert verify.check_left_out(library, CELL, {arc},
                                 {f"left_out:{CELL}/tt_025C_1v80/{arc}x/cell_fall"}) != []
    assert verify.check_left_out({"library": "other"}, CELL, {arc}, set()) == \
        ["library name 'other' names no corner"]


# -----------------------------------------------------------------------------
# Mean shift
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("library_std_dev, rerun_std_dev", [(0.020, 0.010), (0.010, 0.020)])
def test_shift_just_inside_and_past_its_bound(library_std_dev, rerun_std_dev):
    # 400 against 200 samples: three spreads of the difference
    limit = 3 * math.hypot(library_std_dev / 20, rerun_std_dev / 200 ** 0.5)
    counts = (400, 200)
    for sign in (1, -1):
        ok, error, found, _ = verify.judge_shift(0.004 + sign * 0.999 * limit, 0.004,
                                                 library_std_dev, rerun_std_dev, *counts)
        assert ok and found == pytest.approx(limit) and error == pytest.approx(0.999 * sign * limit)
        assert not verify.judge_shift(0.004 + sign * 1.001 * limit, 0.004, library_std_dev,
                                      rerun_std_dev, *counts)[0]


def test_shift_floor_of_half_a_picosecond():
    # std devs of 2 ps give three spreads of 0.52 ps, 1 ps of 0.26 ps
    assert verify.judge_shift(0.0004999, 0.0, 0.001, 0.001, 400, 200)[:3:2] == (True, 0.0005)
    assert not verify.judge_shift(0.0005001, 0.0, 0.001, 0.001, 400, 200)[0]
    assert verify.judge_shift(0.0, 0.0, 0.002, 0.002, 400, 200)[2] > 0.0005


def test_shift_without_rerun_spread_fails():
    for arguments in ((0.001, 0.0, 0.01, 0.0, 400, 200), (0.001, 0.0, 0.01, 0.01, 2, 200),
                      (0.001, 0.0, float("nan"), 0.01, 400, 200)):
        with pytest.raises(verify.VerifyError):
            verify.judge_shift(*arguments)


def test_shift_chance_against_simulation():
    # a correct shift from 100 against 200 skewed samples, 20,000 trials
    distribution = skewnorm(4.0)
    generator = np.random.default_rng(5)
    library = distribution.rvs((20000, 100), random_state=generator)
    rerun = distribution.rvs((20000, 200), random_state=generator)
    limits, spreads = [], []
    for first, second in zip(library.std(axis=1, ddof=1), rerun.std(axis=1, ddof=1)):
        _, _, limit, spread = verify.judge_shift(0.0, 0.0, first, second, 100, 200)
        limits.append(limit)
        spreads.append(spread)
    missed = np.abs(library.mean(axis=1) - rerun.mean(axis=1)) > np.array(limits)
    expected = verify.shift_chance(limits[0], spreads[0])
    # 0.27 % of 20,000 is 54 misses, whose binomial spread is 7
    assert expected == pytest.approx(0.0027, rel=0.01)
    assert missed.mean() == pytest.approx(expected, abs=0.0012)


def test_design_run_second_look():
    # a design run that misses on its first 200 dies is run on 400 and judged
    # on those: 200,000 trials of normal dies with a std dev of 2.6 ps against
    # 400 library dies, with no bias and with a bias of 0.5 ps
    generator = np.random.default_rng(3)
    std_dev, trials = 0.0026, 200000
    first_limit = verify.judge_shift(0.0, 0.0, std_dev, std_dev, 400, 200)[2]
    second_limit = verify.judge_shift(0.0, 0.0, std_dev, std_dev, 400, 400)[2]

    def looks(bias):
        library = bias + std_dev / 20 * generator.standard_normal(trials)
        first, second = std_dev / 200 ** 0.5 * generator.standard_normal((2, trials))
        miss_first = np.abs(library - first) > first_limit
        miss_pooled = np.abs(library - (first + second) / 2) > second_limit
        return miss_first.mean(), (miss_first & miss_pooled).mean(), miss_pooled.mean()

    # a correct figure fails both looks in 0.08 %, under the 0.27 % printed
    single, both, planned = looks(0.0)
    assert single == pytest.approx(0.0027, abs=0.0004)
    assert both == pytest.approx(0.0008, abs=0.0002)

    # a 0.5 ps bias is caught less often than by 200 dies alone, and about
    # half as often as by 400 dies planned for every cell
    single, both, planned = looks(0.0005)
    assert single == pytest.approx(0.217, abs=0.005)
    assert both == pytest.approx(0.192, abs=0.005)
    assert planned == pytest.approx(0.389, abs=0.005)


def test_released_form_shift_is_taken_from_early_and_late(tmp_path):
    # 1.5 (late - early) of the released form equals the LVF form's own shift
    nominal, stats = flop()
    stats["statistics_sha256"] = statistics_result(stats)["statistics_sha256"]
    released = check(tmp_path, liberty.write_cell_library(HEADER, nominal, stats,
                                                          moments=False))
    lvf = check(tmp_path, liberty.write_cell_library(HEADER, nominal, stats))

    def shifts(results):
        return [item["written"] for item in results if item["figure"] == "shift"]
    assert shifts(released) == pytest.approx(shifts(lvf), rel=1e-6)
    table = stats["arcs"][0]["sigma"]["cell_rise"]
    assert shifts(lvf)[0] == pytest.approx(table["mean_shift"][0][0], rel=1e-6)


# -----------------------------------------------------------------------------
# File against statistics
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("reported, step, differs", [
    (0.0123456, 0.49e-7, False), (0.0123456, 0.51e-7, True),
    (9.87654e-4, -0.49e-9, False), (9.87654e-4, -0.51e-9, True),
    (-0.318571, 0.49e-6, False), (-0.318571, 0.51e-6, True),
])
def test_report_digits_just_inside_and_past(reported, step, differs):
    assert verify._differs(reported + step, reported) is differs


def test_statistics_that_another_report_holds_fail(tmp_path):
    other = statistics_result()
    other["arcs"][0]["sigma"]["cell_fall"]["late"][0][0] *= 1.01
    other["statistics_sha256"] = montecarlo.statistics_digest(montecarlo.report_lines(other))
    results = failed(check(tmp_path, statistics=write_statistics(tmp_path, other)))
    assert [(item["figure"], item["reason"][:26]) for item in results] == \
        [("statistics", "the file names statistics ")]


def test_statistics_of_other_samples_fail(tmp_path):
    # the digest leaves the count and seeds out, so they are compared apart
    _, stats = flop()
    other = statistics_result()
    other["seed_base"] += 1
    results = failed(check(tmp_path, statistics=write_statistics(tmp_path, other)))
    assert [item["reason"].split(",")[0] for item in results] == \
        [f"the file names {stats['samples']} samples from seed {stats['seed_base']}"]


@pytest.mark.parametrize("figure", ["late", "std_dev", "mean_shift", "skewness"])
def test_one_figure_off_the_report_fails(tmp_path, figure):
    def move(stats):
        table = stats["arcs"][0]["sigma"]["rise_transition"]
        table[figure][1][2] *= 1.0001
    results = failed(check(tmp_path, library(change=move)))
    statistics = [item for item in results if item["figure"] == "statistics"]
    assert [item["table"] for item in statistics] == ["rise_transition"]
    assert statistics[0]["reason"].startswith(f"1 figures differ from the statistics report, "
                                              f"first {figure} at slew")


@pytest.mark.parametrize("axis", ["index_1", "index_2"])
def test_index_off_the_report_fails(tmp_path, axis):
    tables = verify._arc_tables(liberty.read_tables(library())["cells"][CELL]["tables"])
    groups = tables[("Q", "CLK", "rising_edge", "cell_fall")]
    figures = montecarlo.statistics_from_report(write_statistics(tmp_path), CELL,
                                                "tt_025C_1v80", {})["arcs"][0]["sigma"]
    assert verify.check_statistics(groups, figures["cell_fall"]) == []
    figures["cell_fall"][axis][-1] *= 1.0001
    misses = verify.check_statistics(groups, figures["cell_fall"])
    assert len(misses) == 5 and misses[0].startswith(f"early {axis} ")


def test_garbled_or_missing_statistics_report_fails(tmp_path):
    with pytest.raises(verify.VerifyError, match=r"^statistics report .*none\.csv missing"):
        check(tmp_path, statistics=tmp_path / "none.csv")
    path = write_statistics(tmp_path)
    path.write_text(path.read_text().replace(",grid,", ",grid,x", 1))
    with pytest.raises(verify.VerifyError, match="is not a number"):
        check(tmp_path, statistics=path)


# -----------------------------------------------------------------------------
# Provenance
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("commit, message", [
    ("0123456789ab-modified", "not a committed tree"), ("unknown", "not a committed tree"),
    (None, "names no commit")])
def test_report_of_a_changed_tree_fails(tmp_path, commit, message):
    path = write_rerun(tmp_path)
    text = path.read_text()
    text = text.replace("commit 0123456789ab.", f"commit {commit}.") if commit else \
        "\n".join(text.splitlines()[1:]) + "\n"
    path.write_text(text)
    with pytest.raises(verify.VerifyError, match=message):
        verify.check_commit(verify.read_rerun(path), path)
    clean = write_rerun(tmp_path, name="clean.csv")
    verify.check_commit(verify.read_rerun(clean), clean)


def test_report_that_kept_a_cell_of_a_changed_tree_fails(tmp_path):
    path = write_rerun(tmp_path)
    path.write_text(path.read_text().replace(
        "commit 0123456789ab.", "commit 0123456789ab-modified.", 1))
    other = {**rerun_result(), "cell": "sky130_fd_sc_hd__inv_1"}
    other["statistics_sha256"] = montecarlo.statistics_digest(montecarlo.report_lines(other))
    path.write_text(path.read_text().replace(
        "\ncell,", f"\n# command {CELL}: urvary rerun {CELL}\ncell,", 1))
    montecarlo.write_report([other], path, [GENERATED.format("rerun"),
                                            "command sky130_fd_sc_hd__inv_1: urvary rerun"])
    assert f"# run {CELL}: 2026-12-21, commit 0123456789ab-modified." in path.read_text()
    with pytest.raises(verify.VerifyError, match="kept .* at commit 0123456789ab-modified"):
        verify.check_commit(verify.read_rerun(path), path)



@pytest.mark.parametrize("line", [f"# run {CELL}: 2026-12-21 commit 0123456789ab.",
                                  f"# run {CELL}: 2026-12-21, commit 0123456789ab."])
def test_report_with_a_garbled_or_doubled_run_line_fails(tmp_path, line):
    path = write_rerun(tmp_path)
    extra = line if "," not in line else f"{line}\n{line}"
    path.write_text(path.read_text().replace("\ncell,", f"\n{extra}\ncell,", 1))
    with pytest.raises(verify.VerifyError, match="not a cell's run|run of .* given twice"):
        verify.read_rerun(path)

def test_verify_refuses_a_rerun_of_a_changed_tree(tmp_path):
    rerun = write_rerun(tmp_path)
    rerun.write_text(rerun.read_text().replace("commit 0123456789ab.",
                                               "commit 0123456789ab-modified."))
    written = tmp_path / "flop.lib"
    written.write_text(library())
    result = CliRunner().invoke(cli.main, [
        "--build", str(tmp_path / "build"), "verify", "--lib", str(written), "--rerun",
        str(rerun), "--statistics", str(write_statistics(tmp_path))])
    assert result.exit_code == 1 and isinstance(result.exception, SystemExit)
    assert result.output == (f"Error: {rerun} was made at commit 0123456789ab-modified, not a "
                             f"committed tree: make it again from a clean work tree\n")


def test_verify_names_a_missing_statistics_report(tmp_path, monkeypatch):
    written = tmp_path / "flop.lib"
    written.write_text(library())
    rerun = write_rerun(tmp_path)
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "pending").write_text(f"{RESET_ROW}   not in the flop case\n")
    monkeypatch.chdir(tmp_path)
    result = CliRunner().invoke(cli.main, ["verify", "--lib", str(written), "--rerun",
                                           str(rerun)])
    assert result.exit_code == 1 and isinstance(result.exception, SystemExit)
    assert result.output == ("Error: statistics report reports/sigma/tt_025C_1v80.csv "
                             "missing: give it with --statistics\n")


# -----------------------------------------------------------------------------
# Command
# -----------------------------------------------------------------------------

def run_verify(tmp_path, *extra, grid=None, design=None):
    """urvary verify on the flop case with every input given."""
    written = tmp_path / "flop.lib"
    written.write_text(library())
    listed = tmp_path / "pending"
    listed.write_text(f"{RESET_ROW}   not in the flop case\n")
    options = ["--lib", str(written), "--rerun", str(write_rerun(tmp_path)),
               "--statistics", str(write_statistics(tmp_path)), "--pending", str(listed),
               "--grid", str(grid or write_grid(tmp_path)),
               "--design", str(design or write_design(tmp_path))]
    return CliRunner().invoke(cli.main, ["--build", str(tmp_path / "build"), "verify",
                                         *options, *extra])


def test_verify_names_the_entries_of_each_judge(tmp_path):
    report = tmp_path / "verify.txt"
    result = run_verify(tmp_path, "--report", str(report))
    assert result.exit_code == 0, result.output
    for table in TABLES:
        assert (f"{CELL} CLK to Q rising_edge {table}: rerun judged 5 entries, the pilot alone "
                f"1\n") in result.output
    assert "entries: rerun judged 20, the pilot alone 4\n" in result.output
    assert "shift between" not in result.output
    head = report.read_text().splitlines()
    assert head[3] == f"# design run {tmp_path / 'design.csv'}, 200 samples, seeds 7000 to 7199"
    assert head[2].endswith(f"rerun {tmp_path / 'rerun.csv'}, 200 samples, seeds 5000 to 5199")


def test_run_spans_name_the_cells_of_each_count():
    cells = {"a": verify.RerunCell(200, 7000, 7199), "b": verify.RerunCell(400, 7000, 7399),
             "c": verify.RerunCell(200, 7000, 7199)}
    assert verify.run_spans("design.csv", verify.Rerun([], cells)) == \
        "design.csv, 200 samples, seeds 7000 to 7199 (a, c), 400 samples, seeds 7000 to 7399 (b)"
    same = {"a": cells["a"], "c": cells["c"]}
    assert verify.run_spans("design.csv", verify.Rerun([], same)) == \
        "design.csv, 200 samples, seeds 7000 to 7199"


@pytest.mark.parametrize("text, message", [
    (None, "coarse grid file {path} missing: run urvary pilot --corner tt_025C_1v80"),
    ('{"generator": ', "{path}: not a coarse grid file (Expecting value: line 1 column 15 "
                       "(char 14))"),
    ('{"generator": "urvary pilot; do not edit", "corner": "tt_025C_1v80", "cells": '
     '{"sky130_fd_sc_hd__dfrtp_4": {"CLK/cell_rise": {"index_1": [0.05]}}}}',
     "{path}: sky130_fd_sc_hd__dfrtp_4 CLK/cell_rise: garbled table record (KeyError('index_2'))"),
], ids=["missing", "not-json", "garbled-record"])
def test_verify_stops_on_a_bad_grid_file_in_one_line(tmp_path, text, message):
    path = tmp_path / "grid.json"
    if text is not None:
        path.write_text(text)
    result = run_verify(tmp_path, grid=path)
    assert result.exit_code == 1 and isinstance(result.exception, SystemExit)
    assert result.output == f"Error: {message.format(path=path)}\n"


def test_verify_refuses_a_grid_of_another_step_rule(tmp_path):
    record = json.loads(write_grid(tmp_path).read_text())
    record["pilot"]["step"] = dict(montecarlo.STEP_RULE, least_ps=1.0)
    path = tmp_path / "other_step.json"
    path.write_text(json.dumps(record))
    result = run_verify(tmp_path, grid=path)
    assert result.exit_code == 1 and isinstance(result.exception, SystemExit)
    assert result.output == (f"Error: {path} was chosen on decks of step rule "
                             f"{record['pilot']['step']}, the decks now use "
                             f"{montecarlo.STEP_RULE}: run urvary pilot again\n")


def test_verify_stops_on_a_missing_or_garbled_design_run_in_one_line(tmp_path):
    path = tmp_path / "none.csv"
    result = run_verify(tmp_path, design=path)
    assert result.exit_code == 1
    assert result.output == f"Error: design run report {path} missing: give it with --design\n"

    path = write_design(tmp_path)
    path.write_text(path.read_text().replace(",design,", ",design,x", 1))
    result = run_verify(tmp_path, design=path)
    assert result.exit_code == 1
    assert re.fullmatch(rf"Error: {re.escape(str(path))}:3: slew_ns 'x[^']*' is not a "
                        rf"number\n", result.output)


def test_verify_refuses_a_design_run_of_a_changed_tree(tmp_path):
    path = write_design(tmp_path)
    path.write_text(path.read_text().replace("commit 0123456789ab.",
                                             "commit 0123456789ab-modified."))
    result = run_verify(tmp_path, design=path)
    assert result.exit_code == 1
    assert result.output == (f"Error: {path} was made at commit 0123456789ab-modified, not a "
                             f"committed tree: make it again from a clean work tree\n")


def test_verify_prints_a_pilot_miss(tmp_path):
    def move(record):
        entry = record["cells"][CELL]["CLK/cell_rise"]
        entry["error"]["late"][1][1] = -1.25 * entry["allowance"]["late"][1][1]
    result = run_verify(tmp_path, grid=write_grid(tmp_path, grid_record(change=move)))
    assert result.exit_code == 1
    fails = [line for line in result.output.splitlines() if line.startswith("FAIL")]
    assert len(fails) == 1
    assert re.fullmatch(rf"FAIL {CELL} CLK to Q rising_edge cell_rise pilot grid slew 0.4 "
                        rf"load 0.03: pilot late interpolation error -\d\.\d{{4}} ps is 1.250 "
                        rf"of its allowance \d\.\d{{4}} ps", fails[0])
    assert re.search(r"^pilot +4 +1 +-1\.25 +- +\S.* late$", result.output, re.MULTILINE)


def test_verify_prints_a_design_miss_against_the_design_run(tmp_path):
    def move(result):
        result["arcs"][0]["points"]["cell_fall"][0]["std_dev"] *= 1.3
    result = run_verify(tmp_path, design=write_design(tmp_path, design_result(change=move)))
    assert result.exit_code == 1
    fails = [line for line in result.output.splitlines() if line.startswith("FAIL")]
    assert len(fails) == 1
    assert re.fullmatch(rf"FAIL {CELL} CLK to Q rising_edge cell_fall std_dev design slew 0.225 "
                        rf"load 0.0175: written [\d.]+ ps, design run [\d.]+ ps, bound [\d.]+ "
                        rf"ps, chance [\d.]+ %", fails[0])


# ------------------------------------------------------------ gate output

@pytest.mark.parametrize("output, failed", [("Y", 0), ("Q", 8)])
def test_completeness_of_a_gate_takes_its_own_output(output, failed):
    gate = "sky130_fd_sc_hd__inv_1"
    held = {(output, "A", "combinational", table): {"nominal", "early", "late"}
            for table in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}
    results = verify.check_completeness(gate, "tt_025C_1v80", held, set(), lvf=False)
    assert sum(item["status"] == "fail" for item in results) == failed
