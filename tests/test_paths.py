# -----------------------------------------------------------------------------
# test_paths.py: timed path export, deck, judge and committed result
# -----------------------------------------------------------------------------

import json
import math
import re
from pathlib import Path

import numpy as np
import pytest
from click.testing import CliRunner

from urvary import cli, kit, liberty, measure, paths, pending, sta

CASES = Path(__file__).parent / "cases" / "paths"
HEADER = json.loads((Path(__file__).parent / "cases" / "liberty" / "header.json").read_text())
CORNER = "tt_025C_1v80"
LIBRARIES = sorted((Path("lib") / kit.LIBRARY / CORNER).glob("*.lib"))
# Mapping reads a complete library, which a written file with an arc left out is
# not, so the pipeline is mapped with the sequential files and the test gates.
MAPPING = [path for path in LIBRARIES if "dfrtp_4" in path.name or "dlxtp_1" in path.name] + \
    sorted(Path("tests/cases/mapping").glob("*.lib"))
FORMS = {"normal": LIBRARIES,
         "skew_normal": sorted((Path("lib") / kit.LIBRARY / CORNER / "lvf").glob("*.lib"))}
FIGURES = {"clock": "clk", "start": "stage0/CLK", "end": "latch0/D", "edge": "fall",
           "launch_edge": "rise", "launch_slew_ns": 0.15,
           "end_cell": "sky130_fd_sc_hd__dlxtp_1", "nominal_ns": 0.529321,
           "normal": {"late_ns": 0.569245, "early_ns": 0.489397},
           "stages": [{"input": "stage0/CLK", "input_edge": "rise", "output": "stage0/Q",
                       "edge": "fall", "cell": "sky130_fd_sc_hd__dfrtp_4"}],
           "port_loads_pf": {"count1_q": 0.015, "stage1_q": 0.04}}


def conditions(seed=9000, models="models_tt_mm.spice", folder=Path(".")):
    return measure.Conditions.from_header(HEADER, CORNER, 1.8, 25.0, folder / models,
                                          paths.STEP, seed)


# -----------------------------------------------------------------------------
# sta's formula and the gates
# -----------------------------------------------------------------------------

SAMPLES = {"nominal_ns": 0.500, "mean_ns": 0.502, "std_dev_ns": 0.010, "skewness": 0.3,
           "quantile_low_ns": 0.47, "quantile_high_ns": 0.54,
           "spread_ns": {mode: {side: 0.002 for side in paths.SIDES} for mode in paths.MODES}}
COUNTS = (400, 1000)


def exact_opensta(samples=SAMPLES, nominal=None):
    """sta figures that equal the formula on the samples, sta nominal = ngspice nominal."""
    moments = (samples["mean_ns"], samples["std_dev_ns"], samples["skewness"])
    nominal = samples["nominal_ns"] if nominal is None else nominal
    return {"nominal_ns": nominal, "nominal_side_ns": {side: nominal for side in paths.SIDES},
            "stages": 1,
            **{mode: {f"{side}_ns": paths.formula(*moments, mode, side) for side in paths.SIDES}
               for mode in paths.MODES}}


def gate(items, mode, side, figure):
    found = [item for item in items
             if (item["mode"], item["side"], item["figure"]) == (mode, side, figure)]
    assert len(found) == 1
    return found[0]


def test_skew_normal_formula_by_hand():
    # 0.501, 0.502, 0.503, 0.504, 0.510 ns: mean 0.504; deviations -3 -2 -1 0 6 ps,
    # squares sum 50 ps^2, so std dev sqrt(50 / 4) = 3.535534 ps; cubes sum 180 ps^3, so
    # g1 = (180 / 5) / (50 / 5)^1.5 = 1.138420 and the adjusted skewness
    # g1 sqrt(5 * 4) / 3 = 1.697056. skew_normal: 3 + 4 * 1.697056 / 3 = 5.262742, times
    # 3.535534 ps = 18.606602 ps; late 0.522607 ns, early 0.485393 ns. normal: +- 10.606602 ps.
    samples = paths.sample_figures([0.501, 0.502, 0.503, 0.504, 0.510], 0.503)
    assert samples["mean_ns"] == pytest.approx(0.504, abs=1e-12)
    assert samples["std_dev_ns"] == pytest.approx(0.003535534, abs=1e-9)
    assert samples["skewness"] == pytest.approx(1.697056, abs=1e-6)
    moments = (samples["mean_ns"], samples["std_dev_ns"], samples["skewness"])
    assert paths.formula(*moments, "skew_normal", "late") == pytest.approx(0.522607, abs=1e-6)
    assert paths.formula(*moments, "skew_normal", "early") == pytest.approx(0.485393, abs=1e-6)
    assert paths.formula(*moments, "normal", "late") == pytest.approx(0.514607, abs=1e-6)
    assert paths.formula(*moments, "normal", "early") == pytest.approx(0.493393, abs=1e-6)
    assert samples["quantile_low_ns"] < samples["mean_ns"] < samples["quantile_high_ns"]
    for mode in paths.MODES:
        for side in paths.SIDES:
            assert samples["spread_ns"][mode][side] > 0


def test_formula_refuses_an_unknown_mode_or_side():
    with pytest.raises(paths.PathError):
        paths.formula(0.5, 0.01, 0.0, "scalar", "late")
    with pytest.raises(paths.PathError):
        paths.formula(0.5, 0.01, 0.0, "normal", "max")


def test_exact_figures_pass():
    items = paths.judge_path(exact_opensta(), SAMPLES, COUNTS)
    assert len(items) == 8 and all(item["pass"] for item in items)
    assert {(item["mode"], item["side"], item["figure"]) for item in items} == {
        (mode, side, figure) for mode in paths.MODES for side in paths.SIDES
        for figure in paths.FIGURES}


@pytest.mark.parametrize("mode", paths.MODES)
@pytest.mark.parametrize("side", list(paths.SIDES))
@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("past, passed", [(-1e-4, True), (1e-4, False)])
def test_arrival_just_past_ten_percent(mode, side, sign, past, passed):
    opensta = exact_opensta()
    reference = opensta[mode][f"{side}_ns"]
    opensta[mode][f"{side}_ns"] = reference * (1 + sign * (paths.ARRIVAL_LIMIT + past))
    items = paths.judge_path(opensta, SAMPLES, COUNTS)
    assert gate(items, mode, side, "arrival")["pass"] is passed
    others = [item for item in items if (item["mode"], item["side"]) != (mode, side)]
    assert all(item["pass"] for item in others)


@pytest.mark.parametrize("mode", paths.MODES)
@pytest.mark.parametrize("side", list(paths.SIDES))
@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("past, passed", [(-1e-4, True), (1e-4, False)])
def test_sigma_part_just_past_twenty_percent(mode, side, sign, past, passed):
    # the sta nominal sits 1 ps above the ngspice one, which the sigma part takes out
    opensta = exact_opensta(nominal=SAMPLES["nominal_ns"] + 0.001)
    part = opensta[mode][f"{side}_ns"] - SAMPLES["nominal_ns"]
    assert abs(part) * paths.SIGMA_LIMIT > paths.SIGMA_FLOOR
    opensta[mode][f"{side}_ns"] = opensta["nominal_side_ns"][side] + part * (
        1 + sign * (paths.SIGMA_LIMIT + past))
    item = gate(paths.judge_path(opensta, SAMPLES, COUNTS), mode, side, "sigma part")
    assert item["formula_ns"] == pytest.approx(part)
    assert item["pass"] is passed


@pytest.mark.parametrize("mode", paths.MODES)
@pytest.mark.parametrize("side", list(paths.SIDES))
@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("past, passed", [(-1e-6, True), (1e-6, False)])
def test_sigma_part_just_past_one_picosecond(mode, side, sign, past, passed):
    # a 1 ps spread: each sigma part is 3 to 3.4 ps, whose 20 % is below 1 ps
    samples = dict(SAMPLES, mean_ns=SAMPLES["nominal_ns"], std_dev_ns=0.001)
    opensta = exact_opensta(samples)
    part = opensta[mode][f"{side}_ns"] - samples["nominal_ns"]
    assert abs(part) * paths.SIGMA_LIMIT < paths.SIGMA_FLOOR
    opensta[mode][f"{side}_ns"] += sign * (paths.SIGMA_FLOOR + past)
    item = gate(paths.judge_path(opensta, samples, COUNTS), mode, side, "sigma part")
    assert item["bound_ns"] == paths.SIGMA_FLOOR
    assert item["pass"] is passed


def test_bounds_are_relative_to_the_formula_in_both_orders():
    # sta 10.5 % above the formula fails; the same two values swapped are 9.5 % below
    low = dict(SAMPLES, mean_ns=1.0, std_dev_ns=0.001, skewness=0.0, nominal_ns=0.997)
    high = dict(low, mean_ns=1.105, nominal_ns=1.102)
    late = paths.formula(1.0, 0.001, 0.0, "normal", "late")
    opensta = exact_opensta(low)
    opensta["normal"]["late_ns"] = paths.formula(1.105, 0.001, 0.0, "normal", "late")
    assert not gate(paths.judge_path(opensta, low, COUNTS), "normal", "late", "arrival")["pass"]
    opensta = exact_opensta(high)
    opensta["normal"]["late_ns"] = late
    assert gate(paths.judge_path(opensta, high, COUNTS), "normal", "late", "arrival")["pass"]

    # sigma part 22 % above the formula fails; swapped it is 18 % below
    small = dict(SAMPLES, skewness=0.0, mean_ns=0.5, std_dev_ns=0.010)
    large = dict(small, std_dev_ns=0.0122)
    opensta = exact_opensta(small)
    opensta["normal"]["late_ns"] = exact_opensta(large)["normal"]["late_ns"]
    assert not gate(paths.judge_path(opensta, small, COUNTS),
                    "normal", "late", "sigma part")["pass"]
    opensta = exact_opensta(large)
    opensta["normal"]["late_ns"] = exact_opensta(small)["normal"]["late_ns"]
    assert gate(paths.judge_path(opensta, large, COUNTS), "normal", "late", "sigma part")["pass"]


def test_early_and_late_are_not_swapped():
    # sta's early arrival given as its late one misses on both sides of both modes
    opensta = exact_opensta()
    for mode in paths.MODES:
        opensta[mode] = {"late_ns": opensta[mode]["early_ns"],
                         "early_ns": opensta[mode]["late_ns"]}
    items = paths.judge_path(opensta, SAMPLES, COUNTS)
    assert all(not item["pass"] for item in items if item["figure"] == "sigma part")


@pytest.mark.parametrize("value", [math.nan, math.inf, "0.5", None, True])
def test_judge_refuses_figures_it_cannot_judge(value):
    opensta = exact_opensta()
    opensta["skew_normal"]["early_ns"] = value
    with pytest.raises(paths.PathError):
        paths.judge_path(opensta, SAMPLES, COUNTS)
    with pytest.raises(paths.PathError):
        paths.judge_path(exact_opensta(), dict(SAMPLES, skewness=value), COUNTS)


def test_finding_is_early_against_the_low_tail_and_never_a_gate():
    opensta = exact_opensta()
    opensta["normal"]["early_ns"] = 0.40          # far below the low tail
    items = paths.finding(opensta, SAMPLES)
    assert len(items) == 4
    for item in items:
        tail = "quantile_low_ns" if item["side"] == "early" else "quantile_high_ns"
        assert item["quantile_ns"] == SAMPLES[tail]
        assert item["difference_ns"] == pytest.approx(
            opensta[item["mode"]][f"{item['side']}_ns"] - SAMPLES[tail])
        assert "pass" not in item
    assert paths.finding_line("p", items[0]).startswith("finding path p, normal, early:")
    assert paths.total_line([], COUNTS).startswith("gates: 0 judged, 0 missed")


def test_gate_line_names_path_mode_side_and_figure():
    opensta = exact_opensta()
    opensta["skew_normal"]["late_ns"] += 0.010      # 10 ps over a 7.2 ps bound
    items = paths.judge_path(opensta, SAMPLES, COUNTS)
    lines = [paths.gate_line("a to b rise", item) for item in items]
    assert "FAIL path a to b rise, skew_normal, late, sigma part: " in "\n".join(lines)
    assert sum(line.startswith("FAIL") for line in lines) == 1
    assert all("expected miss rate" in line for line in lines)


def test_expected_miss_rate_against_simulated_trials():
    # normal samples: the spread of mean + 3 std dev from n samples is about
    # sd sqrt(1 / n + 9 / (2 (n - 1))); the library's, from N, adds in quadrature
    sd, liberty_samples, path_samples = 0.014, 400, 100
    spread = sd * math.sqrt(1 / path_samples + 9 / (2 * (path_samples - 1)))
    bound = 0.2 * 3 * sd
    rate = paths.chance(bound, spread, (liberty_samples, path_samples))

    generator = np.random.default_rng(7)
    library = generator.standard_normal((4000, liberty_samples)) * sd
    path = generator.standard_normal((4000, path_samples)) * sd
    figure = lambda rows: rows.mean(axis=1) + 3 * rows.std(axis=1, ddof=1)
    simulated = np.mean(np.abs(figure(library) - figure(path)) > bound)
    assert simulated == pytest.approx(rate, abs=0.015)

    # the bootstrap spread of a normal sample is near that formula
    samples = paths.sample_figures(0.5 + sd * generator.standard_normal(path_samples), 0.5)
    assert samples["spread_ns"]["normal"]["late"] == pytest.approx(spread, rel=0.25)
    # the skewness term makes the skew_normal arrival spread wider
    assert samples["spread_ns"]["skew_normal"]["late"] > samples["spread_ns"]["normal"]["late"]
    with pytest.raises(paths.PathError):
        paths.chance(bound, spread, (400, 2))
    with pytest.raises(paths.PathError):
        paths.chance(bound, 0.0, (400, 100))


# -----------------------------------------------------------------------------
# Stage sums
# -----------------------------------------------------------------------------

STAGES = [{"nominal": 0.100, "mean": 0.103, "std_dev": 0.004, "skewness": 0.5},
          {"nominal": 0.200, "mean": 0.201, "std_dev": 0.003, "skewness": -0.2}]


def stage_samples(stages=STAGES, nominal=0.3005):
    """Sample figures of a path whose stages hold the moments given."""
    return dict(SAMPLES, nominal_ns=nominal,
                stages=[{"nominal_ns": stage["nominal"], "mean_ns": stage["mean"],
                         "std_dev_ns": stage["std_dev"], "skewness": stage["skewness"]}
                        for stage in stages])


@pytest.mark.parametrize("mode, side, expected", [
    # late sigmas 4 + 3 / 3 = 5 ps and 3 + 1 / 3 ps: 3 (25 + 11.111)^0.5 = 18.02776 ps
    ("normal", "late", 0.31852776),
    # early sigmas 4 - 1 = 3 ps and 3 - 1 / 3 ps: 3 (9 + 7.111)^0.5 = 12.04159 ps
    ("normal", "early", 0.28845841),
    # shift 4 ps; std dev (16 + 9)^0.5 = 5 ps; third moment 0.5 * 64 - 0.2 * 27 = 26.6 ps^3,
    # skewness 26.6 / 125 = 0.2128; 5 (3 + 0.2128 * 8 / 6) = 16.41867 ps
    ("skew_normal", "late", 0.32091867),
    ("skew_normal", "early", 0.28808133),
])
def test_stage_formula_by_hand(mode, side, expected):
    assert paths.stage_formula(0.3005, STAGES, mode, side) == pytest.approx(expected, abs=2e-8)
    assert paths.stage_formula(0.3005, STAGES[::-1], mode, side) == \
        pytest.approx(expected, abs=2e-8)
    assert paths.stage_reference(stage_samples(), 2, mode, side) == \
        pytest.approx(expected, abs=2e-8)


def test_stage_sums_against_a_linear_sum_and_a_swapped_side():
    # sta's printed stage figures: quadrature, not the linear sum of the sigmas
    assert paths.sta_arrival(1.0, "normal", "late", sigmas=[0.003, 0.004]) == \
        pytest.approx(1.015, abs=1e-12)
    assert paths.sta_arrival(1.0, "normal", "early", sigmas=[0.004, 0.003]) == \
        pytest.approx(0.985, abs=1e-12)
    moments = [{"mean_shift": 0.001, "std_dev": 0.003, "skewness": 0.0},
               {"mean_shift": 0.002, "std_dev": 0.004, "skewness": 0.0}]
    assert paths.sta_arrival(1.0, "skew_normal", "late", moments=moments) == \
        pytest.approx(1.018, abs=1e-12)
    assert paths.sta_arrival(1.0, "skew_normal", "early", moments=moments[::-1]) == \
        pytest.approx(0.988, abs=1e-12)
    with pytest.raises(paths.PathError):
        paths.sta_arrival(1.0, "scalar", "late", sigmas=[0.003])
    with pytest.raises(paths.PathError):
        paths.sta_arrival(1.0, "normal", "max", sigmas=[0.003])


def test_sta_report_of_nine_stages_gives_its_arrival_by_the_stage_sum():
    # gates with made-up sigma, from sta 3.1.0 on the counter path
    for scalar, pocv, mode, side in (("count_scalar_max", "count_normal_max", "normal", "late"),
                                     ("count_scalar_min", "count_skew_min", "skew_normal",
                                      "early")):
        nominal = paths.parse_report((CASES / f"report_{scalar}.txt").read_text()).delay
        path = paths.parse_report((CASES / f"report_{pocv}.txt").read_text())
        assert len(path.stages()) == 9
        assert path.stages()[0] == {"input": "clk", "input_edge": "rise", "output": "_41_/Y",
                                    "edge": "fall", "cell": "sky130_fd_sc_hd__nand2_1"}
        assert path.stages()[2]["input"] == "count0/CLK"
        arrival = paths.sta_arrival(nominal, mode, side, sigmas=path.stage_sigmas,
                                    moments=path.stage_moments)
        assert arrival == pytest.approx(path.delay, abs=3e-6)
        # the sigmas added linearly or the skewness values added miss by far more
        if mode == "normal":
            linear = nominal + 3 * sum(path.stage_sigmas)
            assert abs(linear - path.delay) > 0.05
        else:
            moments = path.stage_moments
            std_dev = math.sqrt(sum(stage["std_dev"] ** 2 for stage in moments))
            added = sum(stage["skewness"] for stage in moments)
            wrong = nominal + sum(stage["mean_shift"] for stage in moments) - \
                std_dev * (3 + added * 8 / 6)
            assert abs(wrong - path.delay) > 0.01


@pytest.mark.parametrize("mode", paths.MODES)
@pytest.mark.parametrize("side", list(paths.SIDES))
def test_one_stage_equals_the_path_formula(mode, side):
    # the stage formula on one stage, and the judge of a one-stage path whatever
    # stage figures the samples carry
    stage = {"nominal": 0.5, "mean": 0.502, "std_dev": 0.010, "skewness": 0.3}
    assert paths.stage_formula(0.5, [stage], mode, side) == pytest.approx(
        paths.formula(0.502, 0.010, 0.3, mode, side), abs=1e-15)
    samples = stage_samples([dict(stage, mean=0.6)], nominal=0.5)
    items = paths.judge_path(exact_opensta(SAMPLES), samples, COUNTS)
    assert all(item["pass"] for item in items)
    assert gate(items, mode, side, "arrival")["formula_ns"] == \
        paths.formula(0.502, 0.010, 0.3, mode, side)


def test_judge_of_two_stages_uses_the_stage_formula():
    samples = stage_samples()
    opensta = dict(exact_opensta(SAMPLES), stages=2)
    for mode in paths.MODES:
        opensta[mode] = {f"{side}_ns": paths.stage_formula(0.3005, STAGES, mode, side)
                         for side in paths.SIDES}
    opensta["nominal_side_ns"] = {side: 0.3005 for side in paths.SIDES}
    assert all(item["pass"] for item in paths.judge_path(opensta, samples, COUNTS))

    # a sigma part 21 % short of the stage sum misses, 19 % short passes
    for short, passed in ((0.21, False), (0.19, True)):
        late = dict(opensta["normal"], late_ns=0.3005 + 0.01802776 * (1 - short))
        items = paths.judge_path(dict(opensta, normal=late), samples, COUNTS)
        assert gate(items, "normal", "late", "sigma part")["pass"] is passed

    # early and late swapped on the normal side fail both sigma parts
    swapped = dict(opensta, normal={"late_ns": 0.3005 + 0.01204159,
                                    "early_ns": 0.3005 - 0.01802776})
    items = paths.judge_path(swapped, samples, COUNTS)
    assert not gate(items, "normal", "late", "sigma part")["pass"]
    assert not gate(items, "normal", "early", "sigma part")["pass"]


def test_sigma_part_takes_each_side_its_own_nominal():
    # sta's max and min nominal differ by 9 ps; each side is judged on its own
    opensta = exact_opensta()
    opensta["nominal_side_ns"] = {"late": 0.500, "early": 0.491}
    for mode in paths.MODES:
        opensta[mode]["early_ns"] -= 0.009
    assert all(item["pass"] for item in paths.judge_path(opensta, SAMPLES, COUNTS))
    opensta["nominal_side_ns"] = {"late": 0.491, "early": 0.500}
    items = paths.judge_path(opensta, SAMPLES, COUNTS)
    assert not any(item["pass"] for item in items if item["figure"] == "sigma part")


@pytest.mark.parametrize("stages, reason", [
    (3, "sta reports 3 stages, the samples hold 2"),
    (2, "stage 2 std_dev_ns"),
])
def test_stage_count_or_garbled_stage_moments_fail(stages, reason):
    samples = stage_samples()
    if stages == 2:
        samples["stages"][1]["std_dev_ns"] = "0.003"
    with pytest.raises(paths.PathError, match=reason):
        paths.judge_path(dict(exact_opensta(), stages=stages), samples, COUNTS)
    with pytest.raises(paths.PathError, match="no measured stages"):
        paths.judge_path(dict(exact_opensta(), stages=2), SAMPLES, COUNTS)
    for count in (0, True, None):
        with pytest.raises(paths.PathError, match="stage count"):
            paths.judge_path(dict(exact_opensta(), stages=count), samples, COUNTS)


def test_stage_count_of_export_against_report_fails():
    exported = paths.parse_export((CASES / "exported.sp").read_text(), CASES)
    two = dict(FIGURES, stages=FIGURES["stages"] * 2)
    with pytest.raises(paths.PathError, match="export holds 1 gate stages, sta's report 2"):
        paths.path_deck(exported, two, conditions(), 1.6e-9, "test path")
    elsewhere = dict(FIGURES, stages=[dict(FIGURES["stages"][0], output="stage1/Q")])
    with pytest.raises(paths.PathError, match="ends at stage0/Q, sta's at stage1/Q"):
        paths.path_deck(exported, elsewhere, conditions(), 1.6e-9, "test path")
    with pytest.raises(paths.PathError, match="no stages"):
        paths.path_deck(exported, dict(FIGURES, stages=[]), conditions(), 1.6e-9, "test path")


def test_missing_or_garbled_stage_line_of_a_run_fails():
    exported = paths.parse_export((CASES / "exported.sp").read_text(), CASES)
    deck = paths.path_deck(exported, FIGURES, conditions(), 1.6e-9, "test path")
    output = "delay = 5.3e-10\nbefore = 1.8\nafter = 0\nstage1 = 5.2e-10\n"
    values, failed = paths.spice.parse_output(output, deck.expect)
    result = paths.spice.Result(values, failed, "key")
    delay, stages = paths.read_run(result, FIGURES, conditions())
    assert delay == pytest.approx(0.53) and stages == [pytest.approx(0.52)]
    with pytest.raises(paths.spice.SpiceError):
        paths.spice.parse_output(output.replace("stage1 = 5.2e-10\n", ""), deck.expect)
    with pytest.raises(paths.spice.SpiceError):
        paths.spice.parse_output(output.replace("stage1 = 5.2e-10", "stage1 = x"), deck.expect)
    with pytest.raises(paths.PathError, match="printed no stage1"):
        paths.read_run(paths.spice.Result({k: v for k, v in values.items() if k != "stage1"},
                                          [], "key"), FIGURES, conditions())
    failed_stage = paths.spice.Result({k: v for k, v in values.items() if k != "stage1"},
                                      ["stage1"], "key")
    delay, stages = paths.read_run(failed_stage, FIGURES, conditions())
    assert math.isnan(delay) and math.isnan(stages[0])


# -----------------------------------------------------------------------------
# OpenSTA report
# -----------------------------------------------------------------------------

def test_report_parsed():
    path = paths.parse_report((CASES / "report_mean.txt").read_text())
    assert (path.mode, path.quantile, path.delay_type) == ("normal", 0.0, "max")
    assert [row.pin for row in path.rows] == ["clk", "stage0/CLK", "stage0/Q", "latch0/D"]
    assert (path.launch.edge, path.end.edge, path.launch.slew) == ("rise", "fall", 0.15)
    assert path.delay == pytest.approx(0.529321)
    assert path.stage_sigmas == [0.013308]
    assert path.export is None


def test_min_reports_parsed():
    # sta 3.1.0, Q rise path of the released and LVF files at quantile 3
    normal = paths.parse_report((CASES / "report_normal_min.txt").read_text())
    assert (normal.mode, normal.quantile, normal.delay_type) == ("normal", 3.0, "min")
    assert normal.stage_sigmas == [0.015331] and normal.stage_moments == []
    assert normal.delay == pytest.approx(0.435972 - 3 * 0.015331, abs=3e-6)

    skew = paths.parse_report((CASES / "report_skew_min.txt").read_text())
    assert (skew.mode, skew.delay_type, skew.end.edge) == ("skew_normal", "min", "rise")
    assert skew.stage_sigmas == []
    assert skew.stage_moments == [{"mean": 0.435972, "mean_shift": 0.004139,
                                   "std_dev": 0.016711, "skewness": 0.361034}]
    # early arrival: nominal + mean shift - std dev (3 + 4 skewness / 3)
    assert skew.delay == pytest.approx(paths.formula(0.435972 + 0.004139, 0.016711, 0.361034,
                                                     "skew_normal", "early"), abs=3e-6)


@pytest.mark.parametrize("old, new", [
    ("                           0.004139               mean_shift\n", ""),
    ("                           0.361034               skewness\n", ""),
    ("                           0.435972               mean\n"
     "                           0.004139               mean_shift\n",
     "                           0.004139               mean_shift\n"
     "                           0.435972               mean\n"),
    ("Path Type: min", "Path Type: min\nPath Type: max"),
    ("Path Type: min\n", ""),
])
def test_garbled_moment_report_fails(old, new):
    text = (CASES / "report_skew_min.txt").read_text()
    assert old in text
    with pytest.raises(paths.PathError):
        paths.parse_report(text.replace(old, new, 1))


def test_constrained_report_parsed():
    path = paths.parse_report((CASES / "report_latch.txt").read_text())
    assert path.clock_edge == 0.0
    assert path.delay == pytest.approx(0.773453)
    assert path.stage_sigmas == [0.009468]


@pytest.mark.parametrize("old, new", [
    ("   0.529321                0.529321 v stage0/Q",
     "   0.529321                0.529321 x stage0/Q"),
    ("urvary paths 1", "urvary paths 2"),
    ("urvary end", ""),
    ("               0.013308               sigma",
     "               0.013308               sigma\n               0.013308               sigma"),
    ("(Path is unconstrained)", "(Path is unconstrained)\nWarning: something"),
    ("                           0.529321   data arrival time", ""),
])
def test_garbled_report_fails(old, new):
    text = (CASES / "report_mean.txt").read_text()
    assert old in text
    with pytest.raises(paths.PathError):
        paths.parse_report(text.replace(old, new, 1))


def test_empty_report_fails():
    with pytest.raises(paths.PathError):
        paths.parse_report("urvary pocv normal 0\nurvary paths 0\nurvary report\n"
                           "No paths found.\nurvary report end\nurvary end\n")
    with pytest.raises(paths.PathError):
        paths.parse_report("")


def test_missing_sta_fails(tmp_path):
    with pytest.raises(paths.PathError, match="not found on PATH"):
        paths.run_sta(LIBRARIES, CASES / "exported.sp", CASES / "exported.sp", "pipeline",
                      paths.PATHS[0], "normal", 3, "max", sta="nosuchsta")
    with pytest.raises(paths.PathError, match="not max or min"):
        paths.run_sta(LIBRARIES, CASES / "exported.sp", CASES / "exported.sp", "pipeline",
                      paths.PATHS[0], "normal", 3, "late")


# ------------------------------------------------------------ arcs left out

NOR_ARC     = "left_out:sky130_fd_sc_hd__nor2_1/tt_025C_1v80/Y/B/combinational"
THROUGH_NOR = ("-from", "count0/CLK", "-through", "_46_/B", "-fall_to", "count3/D",
               "-unconstrained")
NO_PATH     = "sta report line 11: the path arguments must select exactly one path"


def pending_list(tmp_path, *rows):
    path = tmp_path / "pending"
    path.write_text("".join(f"{row}   planted for the test\n" for row in rows))
    return path


def no_path(path_args, listed, netlist=CASES / "left_out.v"):
    text = (CASES / "report_left_out.txt").read_text()
    with pytest.raises(paths.PathError) as error:
        paths.parse_report(text, lambda: paths.left_out_note(path_args, netlist, listed))
    return str(error.value)


@pytest.mark.parametrize("rows, path_args, named", [
    ((NOR_ARC,), THROUGH_NOR, "sky130_fd_sc_hd__nor2_1 B to Y at tt_025C_1v80 on _46_"),
    ((f"{NOR_ARC}/cell_fall",), THROUGH_NOR,
     "sky130_fd_sc_hd__nor2_1 B to Y at tt_025C_1v80 on _46_"),
    ((f"{NOR_ARC}/fall_transition",), THROUGH_NOR, None),
    (("left_out:sky130_fd_sc_hd__inv_1/tt_025C_1v80/Y/A/combinational",), THROUGH_NOR, None),
    (("left_out:sky130_fd_sc_hd__inv_1/tt_025C_1v80/Y/A/combinational",),
     ("-through", "_45_/Y", "-to", "_46_/A"),
     "sky130_fd_sc_hd__inv_1 A to Y at tt_025C_1v80 on _45_"),
    ((NOR_ARC, "left_out:sky130_fd_sc_hd__inv_1/tt_025C_1v80/Y/A/combinational"),
     ("-through", "_45_/Y", "-through", "_46_/Y"),
     "sky130_fd_sc_hd__inv_1 A to Y at tt_025C_1v80 on _45_, "
     "sky130_fd_sc_hd__nor2_1 B to Y at tt_025C_1v80 on _46_"),
], ids=["arc", "delay-table", "transition-only", "other-cell", "inverter", "both"])
def test_no_path_names_the_left_out_arcs_of_its_cells(tmp_path, rows, path_args, named):
    listed = pending_list(tmp_path, *rows)
    expected = NO_PATH + (f" (left out of the written files by {listed}: {named})"
                          if named else "")
    assert no_path(path_args, listed) == f"{expected}: 'urvary paths 0'"


def test_no_path_without_a_note_keeps_its_line():
    text = (CASES / "report_left_out.txt").read_text()
    with pytest.raises(paths.PathError) as error:
        paths.parse_report(text)
    assert str(error.value) == f"{NO_PATH}: 'urvary paths 0'"


@pytest.mark.parametrize("listed, netlist, reason", [
    (Path(__file__).parent / "cases" / "pending" / "garbled_key", CASES / "left_out.v",
     "garbled_key:6: 'left_out:.*' is not a pending key"),
    (Path(__file__).parent / "cases" / "pending" / "short_arc", CASES / "left_out.v",
     "short_arc: row left_out:.*/Y/B does not name cell/corner/pin/related pin/timing type"),
    (Path(__file__).parent / "cases" / "pending" / "absent", CASES / "left_out.v",
     "pending list .*absent missing"),
    (None, CASES / "absent.v", "No such file"),
], ids=["garbled-list", "short-row", "missing-list", "missing-netlist"])
def test_no_path_with_unreadable_inputs_still_fails(tmp_path, listed, netlist, reason):
    listed = listed or pending_list(tmp_path, NOR_ARC)
    message = no_path(THROUGH_NOR, listed, netlist)
    assert re.fullmatch(rf"{NO_PATH} \(the left-out arcs of its cells cannot be named: "
                        rf".*{reason}.*\): 'urvary paths 0'", message), message


# -----------------------------------------------------------------------------
# Cell subcircuits
# -----------------------------------------------------------------------------

def test_core_wrapper_keeps_devices_in_the_core(extracted):
    netlists = sorted(extracted.glob("*.spice"))
    lines = paths.core_wrapper(netlists).splitlines()
    for netlist in netlists:
        cell_name, core = netlist.stem, f"{netlist.stem}_core"
        devices = [line for line in netlist.read_text().splitlines() if line[:1] in "XCRM"]
        start = lines.index(next(line for line in lines if line.startswith(f".subckt {core} ")))
        end = lines.index(f".ends {core}")
        assert lines[start + 1:end] == devices

        # wrapper after the core: one call ending in the core's name, then a line naming it
        wrapper = lines.index(next(line for line in lines
                                   if line.startswith(f".subckt {cell_name} ")))
        assert wrapper > end
        body = lines[wrapper + 1:lines.index(f".ends {cell_name}")]
        assert len(body) == 2 and body[0].startswith("xcore ") and body[0].endswith(f" {core}")
        assert body[1].split()[-1] == core


def test_core_wrapper_refuses_a_broken_netlist(tmp_path):
    with pytest.raises(paths.PathError, match="missing"):
        paths.core_wrapper([tmp_path / "sky130_fd_sc_hd__dfrtp_4.spice"])
    broken = tmp_path / "sky130_fd_sc_hd__dfrtp_4.spice"
    broken.write_text("* no end\n.subckt sky130_fd_sc_hd__dfrtp_4 CLK Q\nX0 a b c d m\n")
    with pytest.raises(paths.PathError, match="one .subckt"):
        paths.core_wrapper([broken])


# -----------------------------------------------------------------------------
# Exported deck
# -----------------------------------------------------------------------------

def test_deck_from_exported_path():
    exported = paths.parse_export((CASES / "exported.sp").read_text(), CASES)
    deck = paths.path_deck(exported, FIGURES, conditions(), 1.6e-9, "test path")
    text = deck.text
    lines = text.splitlines()
    assert lines[0] == "* test path" and lines[1] == ".option seed=9000"
    assert not re.search(r"^\.(tran|print)\b", text, re.M)
    assert re.search(rf'^\.include "{re.escape(str((CASES / "path_1.subckt").resolve()))}"$',
                     text, re.M)
    assert "v2 stage0/RESET_B 0 1.8" in lines
    assert re.search(r"^v1 stage0/D 0 pwl\(0 1\.8 2\.5\d+e-09 1\.8 \S+ 0\)$", text, re.M)
    assert not re.search(r"1\.000e-04$", text, re.M)
    assert re.search(r"^xurvary_latch0 latch0/D urvary_latch0/GATE .* sky130_fd_sc_hd__dlxtp_1$",
                     text, re.M)
    # the 10 ns period shortened to phases of half the 1.6 ns window
    assert "tran 5.000e-12 4.750000000e-09" in lines
    assert "+1.850000e-09 1.800000e+00" in lines
    assert deck.expect == ["delay", "before", "after", "stage1"]
    assert re.search(r"^meas tran stage1 trig v\(stage0/CLK\) val=0\.9 td=\S+ rise=1 "
                     r"targ v\(stage0/Q\) val=0\.9 td=\S+ fall=1$", text, re.M)


@pytest.mark.parametrize("old, new, reason", [
    ("v2 stage0/RESET_B 0 0.000\n", "", "no source on stage0/RESET_B"),
    ("R2 stage0/Q stage1/D 1.000e-04", "R2 stage0/Q stage1/D 1.000e-04 extra",
     "unrecognised line"),
    ("* Gate stage0 CLK -> Q", "* Gate stage0 D -> Q", "not a clock pin"),
    ("\n.end\n", "\n", "no .end"),
    ('.include "path_1.subckt"', '.include "nothere.subckt"', "subcircuit file missing"),
])
def test_garbled_export_fails(old, new, reason):
    text = (CASES / "exported.sp").read_text()
    assert old in text
    with pytest.raises(paths.PathError, match=reason):
        exported = paths.parse_export(text.replace(old, new, 1), CASES)
        paths.path_deck(exported, FIGURES, conditions(), 1.6e-9, "test path")


def test_port_load_goes_on_the_driver_of_its_net():
    exported = paths.parse_export((CASES / "exported.sp").read_text(), CASES)
    assert exported.nets == {"clk": (exported.nets["clk"][0], None),
                             "s0": (exported.nets["s0"][0], "stage0/Q")}
    loaded = dict(FIGURES, port_loads_pf={"s0": 0.02, "count1_q": 0.015})
    lines = paths.path_deck(exported, loaded, conditions(), 1.6e-9, "x").text.splitlines()
    net = lines.index("* Net s0")
    assert lines[net + 1] == "curvary_port2 stage0/Q 0 0.02p"
    assert sum(line.startswith("curvary_port") for line in lines) == 1
    plain = paths.path_deck(exported, FIGURES, conditions(), 1.6e-9, "x").text
    assert "curvary_port" not in plain


def test_port_load_without_a_driver_or_without_loads_fails():
    text = (CASES / "exported.sp").read_text()
    exported = paths.parse_export(text.replace("* Gate stage0 CLK -> Q\n", "", 1), CASES)
    with pytest.raises(paths.PathError, match="no gate drives it"):
        paths._port_loads(exported, dict(FIGURES, port_loads_pf={"s0": 0.02}))
    exported = paths.parse_export(text, CASES)
    with pytest.raises(paths.PathError, match="no port loads"):
        paths.path_deck(exported, {key: value for key, value in FIGURES.items()
                                   if key != "port_loads_pf"}, conditions(), 1.6e-9, "x")
    with pytest.raises(paths.PathError, match="net out of place"):
        paths.parse_export(text.replace("* Net s0", "* Net s0 s1", 1), CASES)


def test_port_load_lines_parsed_and_required():
    text = (CASES / "report_mean.txt").read_text()
    path = paths.parse_report(text)
    assert path.port_loads["count1_q"] == pytest.approx(0.015)
    assert path.port_loads["count3_q"] == pytest.approx(0.12)
    assert len(path.port_loads) == 9
    bare = "\n".join(line for line in text.splitlines() if "port_load" not in line)
    with pytest.raises(paths.PathError, match="no port load lines"):
        paths.parse_report(bare)
    late = text.replace("urvary report\n", "urvary report\nurvary port_load a b 1e-15 0\n", 1)
    with pytest.raises(paths.PathError, match="port load out of place"):
        paths.parse_report(late)
    with pytest.raises(paths.PathError, match="unrecognised line"):
        paths.parse_report(text.replace("count[1] 1.49", "count[1] x1.49", 1))
    with pytest.raises(paths.PathError, match="not a capacitance"):
        paths.parse_report(text.replace("count[1] 1.49", "count[1] -1.49", 1))


def test_shortened_clock_keeps_its_ramps():
    points = [(0.0, 0.0), (1e-9, 0.0), (1.2e-9, 1.8), (6e-9, 1.8), (6.2e-9, 0.0),
              (6.7e-9, 0.0), (6.9e-9, 1.8)]
    shorter = paths.shorten(points, 2e-9)
    assert [volts for _, volts in shorter] == [volts for _, volts in points]
    times = [time for time, _ in shorter]
    assert times == pytest.approx([0.0, 1e-9, 1.2e-9, 3.2e-9, 3.4e-9, 3.9e-9, 4.1e-9])
    # a flat part just past the hold is cut, one just inside is kept
    assert paths.shorten(points, 0.999e-9)[1][0] == pytest.approx(0.999e-9)
    assert paths.shorten(points, 1.001e-9)[1][0] == pytest.approx(1e-9)
    with pytest.raises(paths.PathError, match="not positive"):
        paths.shorten(points, 0.0)


def test_clock_ramp_must_match_the_reported_slew():
    exported = paths.parse_export((CASES / "exported.sp").read_text(), CASES)
    with pytest.raises(paths.PathError, match="full ramp"):
        paths.path_deck(exported, dict(FIGURES, launch_slew_ns=0.2), conditions(), 1.6e-9, "x")


# -----------------------------------------------------------------------------
# Committed result
# -----------------------------------------------------------------------------

def normal_delays(count, mean, sd):
    """count delays at normal quantiles: mean and sd as given, skewness zero."""
    from scipy.stats import norm
    z = norm.ppf((np.arange(count) + 0.5) / count)
    return list(mean + sd * z / z.std(ddof=1))


def synthetic_run(path_args, edge, delays, stages=1, nominal=0.5):
    """sta figures of one path that equal the formula on its delays, and its run.

    A path of two stages splits each delay 2 to 3 between them.
    """
    if stages == 1:
        stage_delays, stage_nominals = [delays], [0.49]
    else:
        stage_delays = [[paths._number(share * value) for value in delays] for share in (0.4, 0.6)]
        stage_nominals = [0.2, 0.3]
    samples = paths.sample_figures(delays, nominal, stage_delays, stage_nominals)
    opensta = exact_opensta(samples, nominal)
    for mode in paths.MODES:
        opensta[mode] = {f"{side}_ns": paths.stage_reference(samples, stages, mode, side)
                         for side in paths.SIDES}
    stage = FIGURES["stages"][0]
    figures = {"path_args": list(path_args), "start": "stage0/CLK", "end": "latch0/D",
               "edge": edge, "pins": ["clk rise", "stage0/CLK rise", f"stage0/Q {edge}",
                                      f"latch0/D {edge}"],
               **opensta, "stages": [stage] * stages,
               "stage_sigma_ns": {"late": [0.01] * stages, "early": [0.01] * stages},
               "stage_moments": {side: [{"mean": 0.5, "mean_shift": 0.0, "std_dev": 0.01,
                                         "skewness": 0.0}] * stages for side in paths.SIDES}}
    run = {"nominal_ns": nominal, "delays_ns": delays, "stage_nominal_ns": stage_nominals,
           "stage_delays_ns": stage_delays, "retried": 0}
    return figures, run


def committed(tmp_path, hashes=None, run=None, **changes):
    """A written result of every path, sta's figures of it and the hashes it holds.

    The counter paths are given two stages each.
    """
    hashes = hashes or {"lib/a.lib": "0" * 64, "lib/lvf/a.lib": "1" * 64}
    figures, entries = [], []
    for path_args, edge, mean, stages in zip(paths.PATHS, ("fall", "rise", "rise", "fall"),
                                             (0.53, 0.44, 0.97, 1.14), (1, 1, 2, 2)):
        delays = [paths._number(value) for value in normal_delays(200, mean, 0.014)]
        item, simulated = synthetic_run(path_args, edge, delays, stages)
        figures.append(item)
        entries.append(paths.path_entry(item, simulated, COUNTS))
    record = paths.result_record("urvary path --samples 200", CORNER, entries, 200, 9000,
                                 hashes, COUNTS[0], run)
    record.update(changes)
    path = tmp_path / "committed.json"
    paths.write_result(record, path)
    return path, hashes, figures


def test_committed_result_stands(tmp_path):
    path, hashes, figures = committed(tmp_path)
    record = paths.read_result(path)
    reasons, judged = paths.check_committed(record, CORNER, hashes, figures, COUNTS[0])
    assert reasons == []
    assert [entry["name"] for entry in judged] == ["stage0/CLK to latch0/D fall",
                                                   "stage0/CLK to latch0/D rise",
                                                   "stage0/CLK to latch0/D rise",
                                                   "stage0/CLK to latch0/D fall"]
    assert [len(entry["samples"].get("stages", [])) for entry in judged] == [1, 1, 2, 2]
    assert all(item["pass"] for entry in judged for item in entry["gates"])
    assert all(len(entry["gates"]) == 8 and len(entry["finding"]) == 4 for entry in judged)


def test_result_file_is_byte_stable(tmp_path):
    first, _, _ = committed(tmp_path / "a")
    second, _, _ = committed(tmp_path / "b")
    assert first.read_bytes() == second.read_bytes()
    record = json.loads(first.read_text())
    assert "run" not in record and "date" not in first.read_text()
    assert record["format"] == paths.FORMAT and len(record["paths"]) == 4

    # every number at nine significant digits at most
    def numbers(item):
        if isinstance(item, dict):
            return [n for value in item.values() for n in numbers(value)]
        if isinstance(item, list):
            return [n for value in item for n in numbers(value)]
        return [item] if isinstance(item, float) else []
    assert all(float(f"{value:.9g}") == value for value in numbers(record))

    with_run, _, _ = committed(tmp_path / "c", run={"date": "d", "commit": "c"})
    assert json.loads(with_run.read_text())["run"] == {"date": "d", "commit": "c"}
    assert paths.read_result(with_run)["samples"] == 200


def test_missing_or_garbled_committed_result_fails(tmp_path):
    with pytest.raises(paths.PathError, match="missing"):
        paths.read_result(tmp_path / "none.json")
    path, _, _ = committed(tmp_path)
    text = path.read_text()
    path.write_text(text[:-20])
    with pytest.raises(paths.PathError, match="not JSON"):
        paths.read_result(path)
    path.write_text("[]")
    with pytest.raises(paths.PathError, match="not a JSON object"):
        paths.read_result(path)

    # the form 1 result: one path in normal mode, without samples
    path.write_text(json.dumps({"generator": paths.GENERATOR, "run": {}, "corner": CORNER,
                                "path_args": ["-to", "latch0/D"], "samples": 1000,
                                "opensta": {"mean_ns": 0.53, "sigma_ns": 0.014},
                                "ngspice": {"mean_ns": 0.53, "sigma_ns": 0.014}}))
    with pytest.raises(paths.PathError, match="form 1"):
        paths.read_result(path)

    record = json.loads(text)
    edits = [
        ("written by", lambda r: r.update(generator="someone else")),
        ("seeds", lambda r: r.update(seeds=[9000, 9100])),
        ("samples", lambda r: r.update(samples=2)),
        ("liberty_sha256", lambda r: r.update(liberty_sha256={"lib/a.lib": "abc"})),
        ("no paths", lambda r: r.update(paths=[])),
        ("200", lambda r: r["paths"][0]["delays_ns"].pop()),
        ("delay", lambda r: r["paths"][1]["delays_ns"].__setitem__(5, "0.5")),
        ("mean_ns differ", lambda r: r["paths"][0]["ngspice"].update(mean_ns=0.531)),
        ("skewness differ", lambda r: r["paths"][1]["ngspice"].update(skewness=0.2)),
        ("skewness", lambda r: r["paths"][1]["ngspice"].pop("skewness")),
        ("pins", lambda r: r["paths"][1].pop("pins")),
        ("twice", lambda r: r["paths"].append(r["paths"][0])),
        ("2 stages without the delays", lambda r: r["paths"][2].pop("stage_delays_ns")),
        ("2 stages without the delays", lambda r: r["paths"][3]["stage_nominal_ns"].pop()),
        ("stage delay", lambda r: r["paths"][3]["stage_delays_ns"][1].__setitem__(4, "x")),
        ("stage 2 std_dev_ns differ",
         lambda r: r["paths"][3]["ngspice"]["stages"][1].update(std_dev_ns=0.1)),
        ("stage moments differ", lambda r: r["paths"][2]["ngspice"].pop("stages")),
        ("stage count", lambda r: r["paths"][2].update(stages=0)),
    ]
    for reason, edit in edits:
        changed = json.loads(text)
        edit(changed)
        path.write_text(json.dumps(changed))
        with pytest.raises(paths.PathError, match=reason):
            paths.read_result(path)
    path.write_text(text.replace(str(record["paths"][0]["delays_ns"][3]), "NaN", 1))
    with pytest.raises(paths.PathError, match="cannot be judged"):
        paths.read_result(path)


def test_stale_committed_result_fails(tmp_path):
    path, hashes, figures = committed(tmp_path)
    record = paths.read_result(path)

    def reasons(**changes):
        arguments = {"corner": CORNER, "hashes": hashes, "figures": figures, **changes}
        found, _ = paths.check_committed(record, arguments["corner"], arguments["hashes"],
                                         arguments["figures"], COUNTS[0])
        return found

    found = reasons(hashes=dict(hashes, **{"lib/lvf/a.lib": "2" * 64}))
    assert found == ["stale: SHA-256 of lib/lvf/a.lib differs from the committed run"]
    found = reasons(hashes=dict(hashes, **{"lib/b.lib": "2" * 64}))
    assert len(found) == 1 and "lib/b.lib was not read" in found[0]
    found = reasons(hashes={"lib/a.lib": "0" * 64})
    assert len(found) == 1 and "lib/lvf/a.lib was read by the committed run and is gone" in found[0]
    assert len(reasons(corner="nokit_corner")) == 1
    assert len(reasons(figures=figures[:1])) == 1
    moved = [dict(figures[0], pins=["clk rise", "latch0/D fall"]), *figures[1:]]
    found = reasons(figures=moved)
    assert len(found) == 1 and "now runs through" in found[0]
    longer = [*figures[:3], dict(figures[3], stages=figures[3]["stages"] * 2)]
    found = reasons(figures=longer)
    assert len(found) == 1 and "now holds 4 stages, the committed run 2" in found[0]


def test_figure_miss_is_judged_when_stale(tmp_path):
    path, hashes, figures = committed(tmp_path)
    record = paths.read_result(path)
    # a squared sigma: sta's late arrival lands on its nominal
    figures[1]["normal"]["late_ns"] = figures[1]["nominal_ns"] + 0.0002
    reasons, judged = paths.check_committed(record, CORNER, {"lib/a.lib": "9" * 64,
                                                             "lib/lvf/a.lib": "1" * 64},
                                            figures, COUNTS[0])
    assert len(reasons) == 1 and reasons[0].startswith("stale: SHA-256 of lib/a.lib")
    missed = [(entry["name"], item["mode"], item["side"], item["figure"])
              for entry in judged for item in entry["gates"] if not item["pass"]]
    assert missed == [("stage0/CLK to latch0/D rise", "normal", "late", "sigma part")]


@pytest.fixture()
def committed_on_the_released_files(tmp_path, monkeypatch):
    """A result holding the hashes of the committed Liberty, judged on synthetic sta figures."""
    hashes = paths.file_hashes(FORMS["normal"] + FORMS["skew_normal"])
    path, _, figures = committed(tmp_path, hashes=hashes)
    by_args = {tuple(item["path_args"]): item for item in figures}

    def sta_figures(forms, netlist, sdc, top, folder, path_args, *rest, **options):
        assert forms == FORMS and not rest and not options
        return by_args[tuple(path_args)]
    monkeypatch.setattr(paths, "sta_figures", sta_figures)
    return path, figures


def run_committed(tmp_path, committed_path):
    return CliRunner().invoke(cli.main, [
        "--build", str(tmp_path), "path", "--netlist", str(CASES / "exported.sp"),
        "--check-committed", str(committed_path), "--no-simulate"])


def test_command_judges_a_committed_result_without_simulation(
        tmp_path, committed_on_the_released_files):
    path, _ = committed_on_the_released_files
    result = run_committed(tmp_path, path)
    assert result.exit_code == 0, result.output
    assert "FAIL" not in result.output
    assert result.output.count("PASS path ") == 32 and result.output.count("finding path ") == 16
    assert "gates: 32 judged, 0 missed" in result.output


def test_command_prints_a_figure_miss_and_a_stale_hash(tmp_path, committed_on_the_released_files):
    path, figures = committed_on_the_released_files
    record = json.loads(path.read_text())
    name = sorted(record["liberty_sha256"])[0]
    record["liberty_sha256"][name] = "f" * 64
    path.write_text(json.dumps(record))
    figures[0]["skew_normal"]["early_ns"] = figures[0]["nominal_ns"] - 0.0003
    result = run_committed(tmp_path, path)
    assert result.exit_code == 1
    fails = [line for line in result.output.splitlines() if line.startswith("FAIL")]
    assert fails == [
        "FAIL path stage0/CLK to latch0/D fall, skew_normal, early, sigma part: "
        + fails[0].split("sigma part: ")[1],
        f"FAIL committed {path}: stale: SHA-256 of {name} differs from the committed run"]


@pytest.mark.parametrize("text", [None, "{", '{"generator": "urvary path"}'])
def test_command_fails_on_a_missing_or_garbled_committed_result(tmp_path, text):
    path = tmp_path / "committed.json"
    if text is not None:
        path.write_text(text)
    result = run_committed(tmp_path, path)
    assert result.exit_code == 1
    assert len(result.output.splitlines()) == 1 and result.output.startswith("FAIL ")


def test_command_fails_without_the_lvf_form(tmp_path, monkeypatch):
    path, _, _ = committed(tmp_path)
    folder = tmp_path / "lib" / kit.LIBRARY / CORNER
    folder.mkdir(parents=True)
    for library in LIBRARIES:
        (folder / library.name).write_bytes(library.read_bytes())
    monkeypatch.chdir(tmp_path)
    result = run_committed(tmp_path, path)
    assert result.exit_code == 1
    assert result.output.splitlines()[-1].startswith(f"FAIL committed {path} not judged: "
                                                     "no Liberty for skew_normal mode")


def test_no_simulate_needs_a_committed_result(tmp_path):
    result = CliRunner().invoke(cli.main, ["--build", str(tmp_path), "path", "--no-simulate"])
    assert result.exit_code == 2 and "--check-committed" in result.output
    result = CliRunner().invoke(cli.main, ["--build", str(tmp_path), "path", "--no-simulate",
                                           "--check-committed", "x.json", "--samples", "100"])
    assert result.exit_code == 2


# -----------------------------------------------------------------------------
# Real runs
# -----------------------------------------------------------------------------

LATCH_PATHS = {"fall": paths.PATHS[0], "rise": paths.PATHS[1]}


@pytest.fixture(scope="module")
def exported_path(tmp_path_factory, extracted):
    build = tmp_path_factory.mktemp("build")
    kit.setup(build)
    netlist = sta.synthesise(MAPPING, Path("designs/pipeline"), build / "mapped.v")
    folder = build / "paths"
    cells = paths.write_core_wrapper(sorted(extracted.glob("*.spice")), folder / "cells.spice")
    runs = {}
    for path_args in paths.PATHS:
        where = folder / paths.path_folder(path_args)
        figures = paths.sta_figures(FORMS, netlist, Path("designs/pipeline/pipeline.sdc"),
                                    "pipeline", where, path_args, cells,
                                    build / "kit" / "models_tt.spice")
        runs[path_args] = (figures, paths.parse_export(Path(figures["spice"]).read_text(),
                                                             where))
    return build, netlist, cells, runs


@pytest.mark.parametrize("edge", ["fall", "rise"])
def test_sta_figures_and_export(exported_path, edge):
    _, _, _, runs = exported_path
    figures, exported = runs[LATCH_PATHS[edge]]
    assert figures["start"] == "stage0/CLK" and figures["end"] == "latch0/D"
    assert figures["pins"] == ["clk rise", "stage0/CLK rise", f"stage0/Q {edge}",
                               f"latch0/D {edge}"]
    for mode in paths.MODES:
        early, late = figures[mode]["early_ns"], figures[mode]["late_ns"]
        assert early < figures["nominal_ns"] < late < 1.2 * figures["nominal_ns"]
    assert len(figures["stages"]) == 1
    assert figures["nominal_side_ns"] == {"late": figures["nominal_ns"],
                                          "early": figures["nominal_ns"]}
    # normal mode: nominal -+ 3 times the printed early or late stage sigma
    assert figures["normal"]["late_ns"] == pytest.approx(
        figures["nominal_ns"] + 3 * figures["stage_sigma_ns"]["late"][0], abs=1e-5)
    assert figures["normal"]["early_ns"] == pytest.approx(
        figures["nominal_ns"] - 3 * figures["stage_sigma_ns"]["early"][0], abs=1e-5)
    subckt = exported.subckt.read_text()
    for cell_name in ("sky130_fd_sc_hd__dfrtp_4", "sky130_fd_sc_hd__dlxtp_1"):
        assert f".subckt {cell_name}_core " in subckt


def test_sta_figures_without_export(exported_path, tmp_path):
    _, netlist, _, runs = exported_path
    figures = paths.sta_figures(FORMS, netlist, Path("designs/pipeline/pipeline.sdc"),
                                "pipeline", tmp_path, paths.PATHS[1])
    assert "spice" not in figures and not list(tmp_path.glob("path_*"))
    assert {mode: figures[mode] for mode in paths.MODES} == \
        {mode: runs[LATCH_PATHS["rise"]][0][mode] for mode in paths.MODES}
    with pytest.raises(paths.PathError, match="Liberty forms"):
        paths.sta_figures({"normal": LIBRARIES}, netlist, Path("designs/pipeline/pipeline.sdc"),
                          "pipeline", tmp_path, paths.PATHS[1])


@pytest.mark.parametrize("edge", ["fall", "rise"])
def test_ngspice_path_delay_is_finite(exported_path, edge):
    build, _, _, runs = exported_path
    figures, exported = runs[LATCH_PATHS[edge]]

    def conditions_of(seed):
        return conditions(seed, "models_tt.spice" if seed is None else "models_tt_mm.spice",
                          build / "kit")

    simulated = paths.simulate(exported, figures, conditions_of, build, 3, jobs=2)
    assert simulated["nominal_ns"] == pytest.approx(figures["nominal_ns"], rel=0.05)
    delays = np.array(simulated["delays_ns"])
    assert delays.size == 3 and np.all(np.isfinite(delays))
    assert np.all(np.abs(delays / figures["nominal_ns"] - 1) < 0.2)


@pytest.mark.parametrize("index, count, edge", [(2, 6, "rise"), (3, 8, "fall")])
def test_counter_paths_export_every_stage(exported_path, index, count, edge):
    _, _, _, runs = exported_path
    figures, exported = runs[paths.PATHS[index]]
    assert len(figures["stages"]) == count and figures["edge"] == edge
    assert [stage["cell"] for stage in figures["stages"][:3]] == [
        "sky130_fd_sc_hd__nand2_1", "sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__dfrtp_4"]
    # the max path carries the slower slew of the clock gate's other input on
    assert figures["nominal_side_ns"]["late"] > figures["nominal_side_ns"]["early"]
    deck = paths.path_deck(exported, figures, conditions(), 2e-9, "counter path")
    assert deck.expect[3:] == [f"stage{number}" for number in range(1, count + 1)]
    # the launching flop's Q drives a count port, whose SDC load the deck carries
    flop = next(stage["input"] for stage in figures["stages"]
                if stage["cell"].endswith("dfrtp_4")).split("/")[0]
    load = {"count1": "0.015p", "count0": "0.005p"}[flop]
    assert re.search(rf"^curvary_port\d+ {flop}/Q 0 {load}$", deck.text, re.M)
    end = figures["end"].split("/")[0]
    assert re.search(rf"^xurvary_{end} ", deck.text, re.M)


def test_counter_stages_add_up_to_the_path(exported_path):
    build, _, _, runs = exported_path
    figures, exported = runs[paths.PATHS[2]]

    def conditions_of(seed):
        return conditions(seed, "models_tt.spice" if seed is None else "models_tt_mm.spice",
                          build / "kit")

    simulated = paths.simulate(exported, figures, conditions_of, build, 3, jobs=2)
    sums = np.sum(simulated["stage_delays_ns"], axis=0)
    assert np.all(np.abs(sums - np.array(simulated["delays_ns"])) < 0.002)
    assert abs(sum(simulated["stage_nominal_ns"]) - simulated["nominal_ns"]) < 0.002


def test_short_window_gives_a_failed_sample(exported_path):
    build, _, _, runs = exported_path
    figures, exported = runs[LATCH_PATHS["fall"]]
    deck = paths.path_deck(exported, figures, conditions(None, "models_tt.spice", build / "kit"),
                           0.05e-9, "window too short for the path")
    result = paths.spice.run_deck(deck, build)
    assert "delay" in result.failed
    assert math.isnan(paths.read_delay(result, figures, conditions(None)))


@pytest.mark.xfail(raises=paths.PathError, strict=True,
                   reason="write_path_spice in sta 3.1.0 crashes on a path through a latch "
                          "D to Q arc")
def test_path_through_the_latch_exports(exported_path, tmp_path):
    # The worst path to q0 runs from stage0/CLK through latch0 D to Q. The
    # released dlxtp_1 leaves D to Q out, so the latch comes from its test case.
    build, netlist, cells, _ = exported_path
    case = Path(__file__).parent / "cases" / "liberty"
    latch = liberty.write_file(tmp_path / "latch" / "sky130_fd_sc_hd__dlxtp_1.lib",
                               liberty.write_cell_library(
                                   *(json.loads((case / name).read_text()) for name in
                                     ("header.json", "dlxtp_1_nominal.json",
                                      "dlxtp_1_stats.json"))))
    forms = {mode: [path for path in files if "dlxtp_1" not in path.name] + [latch]
             for mode, files in FORMS.items()}
    try:
        paths.sta_figures(forms, netlist, Path("designs/pipeline/pipeline.sdc"), "pipeline",
                          tmp_path, ("-to", "q0"), cells, build / "kit" / "models_tt.spice")
    except paths.PathError as error:
        if "crashed" not in str(error):
            pytest.fail(f"failed for another reason: {error}")
        raise


@pytest.fixture(scope="module")
def mapped_pipeline(tmp_path_factory):
    folder = tmp_path_factory.mktemp("mapped")
    return sta.synthesise(MAPPING, Path("designs/pipeline"), folder / "mapped.v")


def test_path_through_a_planted_left_out_arc_names_it(mapped_pipeline, tmp_path, monkeypatch):
    # inv_1 A to Y is cut from copies of both forms and listed in a planted pending list
    inverter = "sky130_fd_sc_hd__inv_1"
    forms = {}
    for mode, files in FORMS.items():
        forms[mode] = []
        for path in files:
            text = path.read_text()
            if path.stem == inverter:
                start = text.rindex("timing ()", 0, text.index('related_pin : "A";'))
                depth, end = 0, start
                for end in range(text.index("{", start), len(text)):
                    depth += {"{": 1, "}": -1}.get(text[end], 0)
                    if depth == 0:
                        break
                text = text[:start] + text[end + 1:]
                assert "timing ()" not in text
            forms[mode].append(liberty.write_file(tmp_path / mode / path.name, text))
    listed = pending_list(tmp_path, f"left_out:{inverter}/{CORNER}/Y/A/combinational")
    monkeypatch.setattr(pending, "PATH", listed)
    cells = sta.check_mapping(mapped_pipeline.read_text())
    assert cells["_24_"] == inverter

    with pytest.raises(paths.PathError) as error:
        paths.sta_figures(forms, mapped_pipeline, Path("designs/pipeline/pipeline.sdc"),
                          "pipeline", tmp_path / "run", paths.PATHS[2])
    assert str(error.value) == (f"{NO_PATH} (left out of the written files by {listed}: "
                                f"{inverter} A to Y at {CORNER} on _24_): 'urvary paths 0'")
