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

from urvary import cli, kit, liberty, measure, paths, sta

CASES = Path(__file__).parent / "cases" / "paths"
HEADER = json.loads((Path(__file__).parent / "cases" / "liberty" / "header.json").read_text())
CORNER = "tt_025C_1v80"
LIBRARIES = sorted((Path("lib") / kit.LIBRARY / CORNER).glob("*.lib"))
FIGURES = {"clock": "clk", "start": "stage0/CLK", "end": "latch0/D", "edge": "fall",
           "launch_edge": "rise", "launch_slew_ns": 0.15,
           "end_cell": "sky130_fd_sc_hd__dlxtp_1", "mean_ns": 0.529321, "sigma_ns": 0.013308}


def conditions(seed=9000, models="models_tt_mm.spice", folder=Path(".")):
    return measure.Conditions.from_header(HEADER, CORNER, 1.8, 25.0, folder / models,
                                          paths.STEP, seed)


# -----------------------------------------------------------------------------
# judge
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("sta_mean, sta_sigma, passed", [
    (1.0999, 0.01, True), (1.1001, 0.01, False),      # mean high
    (0.9001, 0.01, True), (0.8999, 0.01, False),      # mean low
    (1.0, 0.010999, True), (1.0, 0.011001, False),    # sigma high
    (1.0, 0.009001, True), (1.0, 0.008999, False),    # sigma low
])
def test_judge_just_past_the_limit(sta_mean, sta_sigma, passed):
    assert paths.judge(1.0, 0.01, sta_mean, sta_sigma)["pass"] is passed


def test_judge_is_relative_to_ngspice_in_both_orders():
    # 10.5 % above the ngspice mean fails; the same two values swapped are 9.5 % below
    assert not paths.judge(1.0, 0.01, 1.105, 0.01)["pass"]
    assert paths.judge(1.105, 0.01, 1.0, 0.01)["pass"]
    assert not paths.judge(1.0, 0.010, 1.0, 0.01105)["pass"]
    assert paths.judge(1.0, 0.01105, 1.0, 0.010)["pass"]


@pytest.mark.parametrize("value", [0.0, -0.01, math.nan, math.inf, "0.01", None])
def test_judge_refuses_figures_it_cannot_judge(value):
    with pytest.raises(paths.PathError):
        paths.judge(1.0, value, 1.0, 0.01)
    with pytest.raises(paths.PathError):
        paths.judge(1.0, 0.01, 1.0, value)


def test_expected_miss_rate_against_simulated_trials():
    # by hand: relative spread sqrt(2 / 198) = 0.1005, so erfc(0.1 / (0.1005 sqrt 2)) = 0.320
    miss = paths.expected_miss_rate(100, 100, 0.025)
    assert miss["sigma"] == pytest.approx(0.320, abs=0.002)
    assert miss["mean"] < 1e-6

    generator = np.random.default_rng(7)
    liberty = generator.standard_normal((4000, 100)).std(axis=1, ddof=1)
    path = generator.standard_normal((4000, 100)).std(axis=1, ddof=1)
    simulated = np.mean(np.abs(liberty - path) > 0.1 * path)
    assert simulated == pytest.approx(miss["sigma"], abs=0.03)

    assert paths.expected_miss_rate(100, 1000, 0.025)["sigma"] == pytest.approx(
        paths.expected_miss_rate(1000, 100, 0.025)["sigma"])
    with pytest.raises(paths.PathError):
        paths.expected_miss_rate(100, 1, 0.025)


# -----------------------------------------------------------------------------
# OpenSTA report
# -----------------------------------------------------------------------------

def test_report_parsed():
    path = paths.parse_report((CASES / "report_mean.txt").read_text())
    assert (path.mode, path.quantile) == ("normal", 0.0)
    assert [row.pin for row in path.rows] == ["clk", "stage0/CLK", "stage0/Q", "latch0/D"]
    assert (path.launch.edge, path.end.edge, path.launch.slew) == ("rise", "fall", 0.15)
    assert path.delay == pytest.approx(0.529321)
    assert path.stage_sigmas == [0.013308]
    assert path.export is None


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
                      paths.PATH_ARGS, "normal", 0, sta="nosuchsta")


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
    assert re.search(r"^v1 stage0/D 0 pwl\(0 1\.8 8\.5\d+e-09 1\.8 \S+ 0\)$", text, re.M)
    assert not re.search(r"1\.000e-04$", text, re.M)
    assert re.search(r"^xurvary_latch0 latch0/D urvary_latch0/GATE .* sky130_fd_sc_hd__dlxtp_1$",
                     text, re.M)
    assert "tran 5.000e-12 1.273000000e-08" in lines
    assert deck.expect == ["delay", "before", "after"]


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


def test_clock_ramp_must_match_the_reported_slew():
    exported = paths.parse_export((CASES / "exported.sp").read_text(), CASES)
    with pytest.raises(paths.PathError, match="full ramp"):
        paths.path_deck(exported, dict(FIGURES, launch_slew_ns=0.2), conditions(), 1.6e-9, "x")


# -----------------------------------------------------------------------------
# Committed result
# -----------------------------------------------------------------------------

def committed(tmp_path, **changes):
    hashes = {"lib/a.lib": "0" * 64}
    record = {
        "generator": paths.GENERATOR, "run": {"date": "", "commit": ""}, "corner": CORNER,
        "path": {}, "path_args": list(paths.PATH_ARGS), "liberty_sha256": hashes,
        "samples": 1000, "seeds": [9000, 9999],
        "opensta": {"mean_ns": 0.5293, "sigma_ns": 0.0133},
        "ngspice": {"mean_ns": 0.5280, "sigma_ns": 0.0131}, "judge": {},
    }
    record.update(changes)
    path = tmp_path / "committed.json"
    path.write_text(json.dumps(record))
    return path, hashes


def test_committed_result_stands(tmp_path):
    path, hashes = committed(tmp_path)
    record = paths.read_result(path)
    assert paths.check_result(record, hashes, {"mean_ns": 0.5293, "sigma_ns": 0.0133}) == []


def test_missing_or_garbled_committed_result_fails(tmp_path):
    with pytest.raises(paths.PathError, match="missing"):
        paths.read_result(tmp_path / "none.json")
    path, _ = committed(tmp_path)
    path.write_text(path.read_text()[:-20])
    with pytest.raises(paths.PathError, match="not JSON"):
        paths.read_result(path)
    for changes in ({"generator": "someone else"}, {"ngspice": {"mean_ns": 0.528}},
                    {"opensta": {"mean_ns": "0.5293", "sigma_ns": 0.0133}},
                    {"liberty_sha256": {"lib/a.lib": "abc"}}, {"samples": 1}):
        path, _ = committed(tmp_path, **changes)
        with pytest.raises(paths.PathError):
            paths.read_result(path)


def test_stale_committed_result_fails(tmp_path):
    path, hashes = committed(tmp_path)
    record = paths.read_result(path)
    figures = {"mean_ns": 0.5293, "sigma_ns": 0.0133}
    reasons = paths.check_result(record, {"lib/a.lib": "1" * 64}, figures)
    assert len(reasons) == 1 and reasons[0].startswith("stale: Liberty differs")
    reasons = paths.check_result(record, dict(hashes, **{"lib/b.lib": "2" * 64}), figures)
    assert len(reasons) == 1 and "lib/b.lib" in reasons[0]
    reasons = paths.check_result(record, hashes, {"mean_ns": 0.5293, "sigma_ns": 0.0140})
    assert len(reasons) == 1 and "OpenSTA sigma_ns" in reasons[0]


def test_committed_result_that_misses_fails(tmp_path):
    path, hashes = committed(tmp_path, ngspice={"mean_ns": 0.5280, "sigma_ns": 0.0120})
    figures = {"mean_ns": 0.5293, "sigma_ns": 0.0133}
    reasons = paths.check_result(paths.read_result(path), hashes, figures)
    assert len(reasons) == 1 and "misses the bound" in reasons[0]


def test_command_fails_on_a_missing_committed_result(tmp_path):
    result = CliRunner().invoke(cli.main, [
        "--build", str(tmp_path), "path", "--samples", "2",
        "--netlist", str(CASES / "exported.sp"),
        "--check-committed", str(tmp_path / "none.json")])
    assert result.exit_code == 1 and "missing" in result.output


# -----------------------------------------------------------------------------
# Real runs
# -----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def exported_path(tmp_path_factory, extracted):
    build = tmp_path_factory.mktemp("build")
    kit.setup(build)
    netlist = sta.synthesise(LIBRARIES, Path("designs/pipeline"), build / "mapped.v")
    folder = build / "paths"
    cells = paths.write_core_wrapper(sorted(extracted.glob("*.spice")), folder / "cells.spice")
    figures = paths.sta_figures(LIBRARIES, netlist, Path("designs/pipeline/pipeline.sdc"),
                                "pipeline", folder, cells, build / "kit" / "models_tt.spice")
    exported = paths.parse_export(Path(figures["spice"]).read_text(), folder)
    return build, netlist, cells, figures, exported


def test_sta_figures_and_export(exported_path):
    _, _, _, figures, exported = exported_path
    assert figures["start"] == "stage0/CLK" and figures["end"] == "latch0/D"
    assert figures["nominal_ns"] == figures["mean_ns"]
    assert 0 < figures["sigma_ns"] < 0.1 * figures["mean_ns"]
    subckt = exported.subckt.read_text()
    for cell_name in ("sky130_fd_sc_hd__dfrtp_4", "sky130_fd_sc_hd__dlxtp_1"):
        assert f".subckt {cell_name}_core " in subckt


def test_ngspice_path_delay_is_finite(exported_path):
    build, _, _, figures, exported = exported_path

    def conditions_of(seed):
        return conditions(seed, "models_tt.spice" if seed is None else "models_tt_mm.spice",
                          build / "kit")

    simulated = paths.simulate(exported, figures, conditions_of, build, 2, jobs=3)
    assert simulated["nominal_ns"] == pytest.approx(figures["mean_ns"], rel=0.05)
    assert np.all(np.isfinite(simulated["values"]))
    assert np.all(np.abs(simulated["values"] / figures["mean_ns"] - 1) < 0.2)


def test_short_window_gives_a_failed_sample(exported_path):
    build, _, _, figures, exported = exported_path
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
    build, netlist, cells, _, _ = exported_path
    case = Path(__file__).parent / "cases" / "liberty"
    latch = liberty.write_file(tmp_path / "latch" / "sky130_fd_sc_hd__dlxtp_1.lib",
                               liberty.write_cell_library(
                                   *(json.loads((case / name).read_text()) for name in
                                     ("header.json", "dlxtp_1_nominal.json",
                                      "dlxtp_1_stats.json"))))
    libraries = [path for path in LIBRARIES if "dlxtp_1" not in path.name] + [latch]
    try:
        paths.sta_figures(libraries, netlist, Path("designs/pipeline/pipeline.sdc"), "pipeline",
                          tmp_path, cells, build / "kit" / "models_tt.spice",
                          path_args=("-to", "q0"))
    except paths.PathError as error:
        if "crashed" not in str(error):
            pytest.fail(f"failed for another reason: {error}")
        raise
