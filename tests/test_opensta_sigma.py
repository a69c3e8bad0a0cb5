# -----------------------------------------------------------------------------
# test_opensta_sigma.py: sigma groups as the installed sta reads them
# -----------------------------------------------------------------------------

import json
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from urvary import liberty

CASES = Path(__file__).parent / "cases" / "liberty"
CELL = "sky130_fd_sc_hd__dfrtp_4"

# clock and port transition (ns) and load on port q (pF); both sit on the
# sigma grid, so report_dcalc prints a table entry
SLEW = 0.05
LOAD = 0.03
D_CAPACITANCE = 0.002


def load(name):
    return json.loads((CASES / name).read_text())


HEADER = load("header.json")
NOMINAL = load("dfrtp_4_nominal.json")
STATS = load("dfrtp_4_stats.json")


def arc(source, pin, timing_type):
    return next(a for a in source["arcs"] if a["pin"] == pin and a["timing_type"] == timing_type)


def nominal_at(pin, timing_type, name, x1, x2):
    table = arc(NOMINAL, pin, timing_type)["tables"][name]
    return liberty.interpolate(table["index_1"], table["index_2"], table["values"], x1, x2)


def sigma_at(pin, timing_type, name, field, x1, x2):
    table = arc(STATS, pin, timing_type)["sigma"][name]
    return liberty.interpolate(table["index_1"], table["index_2"], table[field], x1, x2)


# -----------------------------------------------------------------------------
# sta runs
# -----------------------------------------------------------------------------

def sta():
    path = shutil.which("sta")
    assert path, "sta is not on PATH"
    return path


def run(tmp_path, text, script="probe.tcl", pocv="normal"):
    library = liberty.write_file(tmp_path / "probe.lib", text)
    environment = dict(os.environ, URVARY_LIB=str(library), URVARY_POCV=pocv,
                       URVARY_NETLIST=str(CASES / "probe_top.v"),
                       URVARY_SLEW=str(SLEW), URVARY_LOAD=str(LOAD))
    result = subprocess.run([sta(), "-no_init", "-exit", str(CASES / script)],
                            capture_output=True, text=True, env=environment, timeout=120)
    log = result.stdout + result.stderr

    # the last line of the script must show, so a script cut short never passes
    assert result.returncode == 0, log
    assert not re.search(r"^(Warning|Error)\b", log, re.M), log
    assert ("section end" if script == "probe.tcl" else "read done") in log, log
    return log


def sections(log):
    parts = re.split(r"^section (.+)$", log, flags=re.M)
    found = dict(zip(parts[1::2], parts[2::2]))
    head = parts[0]
    found["mode"] = re.search(r"^pocv_mode (\S+)$", head, re.M).group(1)
    found["quantile"] = float(re.search(r"^pocv_quantile (\S+)$", head, re.M).group(1))
    return found


def one(pattern, text):
    found = re.findall(pattern, text, re.M)
    assert len(found) == 1, f"{pattern!r} matched {len(found)} times in:\n{text}"
    return float(found[0])


def pin_delay(report, pin):
    return one(rf"^\s*(-?\d+\.\d+)\s+-?\d+\.\d+ [\^v] {pin} \(", report)


def library_check(report, kind):
    return one(rf"^\s*(-?\d+\.\d+)\s+-?\d+\.\d+\s+library {kind} time$", report)


def slack(report):
    return one(r"^\s*(-?\d+\.\d+)\s+slack \((?:MET|VIOLATED)\)$", report)


def dcalc_sigmas(report):
    """Sigma lines of report_dcalc, keyed by output edge (rise, fall)."""
    edges = re.split(r"^CLK \^ -> Q ([\^v])$", report, flags=re.M)
    assert len(edges) == 5, report
    found = {}
    for mark, text in zip(edges[1::2], edges[2::2]):
        lines = re.findall(r"^((?:Delay|Slew) sigma\((?:early|late)\)) = (\S+)$", text, re.M)
        found["rise" if mark == "^" else "fall"] = {label: float(value) for label, value in lines}
    return found


def write(stats=STATS, alias=False):
    return liberty.write_cell_library(HEADER, NOMINAL, stats, opensta_constraint_alias=alias)


def misspelt_only():
    text = write()
    for edge in ("rise", "fall"):
        text = text.replace(f"ocv_sigma_{edge}_constraint (", f"ocv_sigma_{edge}_constraiint (")
    return text


TOLERANCE = 2e-6


# -----------------------------------------------------------------------------
# Reading
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("case", ["dfrtp_4", "dlxtp_1"])
@pytest.mark.parametrize("alias", [False, True])
def test_sta_reads_without_warning(tmp_path, case, alias):
    text = liberty.write_cell_library(HEADER, load(f"{case}_nominal.json"),
                                      load(f"{case}_stats.json"), opensta_constraint_alias=alias)
    run(tmp_path, text, script="read.tcl")


def test_pocv_mode_command(tmp_path):
    normal = sections(run(tmp_path, write()))
    scalar = sections(run(tmp_path, write(), pocv="scalar"))
    skew = sections(run(tmp_path, write(), pocv="skew_normal"))
    unknown = sections(run(tmp_path, write(), pocv="lognormal"))
    assert [report["mode"] for report in (normal, scalar, skew, unknown)] == \
        ["normal", "scalar", "skew_normal", "scalar"]
    assert normal["quantile"] == 3.0

    # only normal mode moves a path by the ocv_sigma groups
    mean = nominal_at("Q", "rising_edge", "cell_rise", SLEW, LOAD)
    for report in (scalar, skew, unknown):
        assert pin_delay(report["q rise max"], "capture/Q") == pytest.approx(mean, abs=TOLERANCE)
    assert pin_delay(normal["q rise max"], "capture/Q") > mean + 0.01


def test_sta_fails_on_tcl_error(tmp_path):
    environment = {key: value for key, value in os.environ.items() if key != "URVARY_LIB"}
    result = subprocess.run([sta(), "-no_init", "-exit", str(CASES / "read.tcl")],
                            capture_output=True, text=True, env=environment, timeout=120)
    log = result.stdout + result.stderr
    assert re.search(r"^Error\b", log, re.M), log
    assert "read done" not in log
    assert result.returncode == 1


# -----------------------------------------------------------------------------
# report_dcalc
# -----------------------------------------------------------------------------

def without_group(text, group):
    """The library with every copy of one sigma group cut out."""
    cut = re.sub(rf"\n\s*{group} \([^)]*\) \{{[^}}]*\}}", "", text)
    assert cut != text and f"{group} (" not in cut
    return cut


def test_report_dcalc_prints_table_sigma_at_grid_point(tmp_path):
    text = without_group(write(), "ocv_sigma_fall_transition")
    found = dcalc_sigmas(sections(run(tmp_path, text))["dcalc"])
    clock_to_q = arc(STATS, "Q", "rising_edge")["sigma"]
    assert clock_to_q["cell_fall"]["index_1"][0] == SLEW
    assert clock_to_q["cell_fall"]["index_2"][1] == LOAD

    # early_and_late: the written entry under both labels
    fall = clock_to_q["cell_fall"]["sigma"][0][1]
    assert found["fall"]["Delay sigma(early)"] == pytest.approx(fall, abs=1e-6)
    assert found["fall"]["Delay sigma(late)"] == pytest.approx(fall, abs=1e-6)
    slew = clock_to_q["rise_transition"]["sigma"][0][1]
    assert found["rise"]["Slew sigma(early)"] == pytest.approx(slew, abs=1e-6)
    assert found["rise"]["Slew sigma(late)"] == pytest.approx(slew, abs=1e-6)

    # split: sta 3.1.0 prints the late entry under both labels
    early = clock_to_q["cell_rise"]["early"][0][1]
    late = clock_to_q["cell_rise"]["late"][0][1]
    assert found["rise"]["Delay sigma(early)"] == pytest.approx(late, abs=1e-6)
    assert found["rise"]["Delay sigma(late)"] == pytest.approx(late, abs=1e-6)
    assert abs(early - late) > 1e-3

    # a missing fall_transition sigma group prints nothing
    assert "Slew sigma(early)" not in found["fall"]


# -----------------------------------------------------------------------------
# Path delays
# -----------------------------------------------------------------------------

def test_paths_use_late_for_max_and_early_for_min(tmp_path):
    report = sections(run(tmp_path, write()))
    quantile = report["quantile"]

    # capture/Q at a sigma grid point, between nominal grid points
    mean = nominal_at("Q", "rising_edge", "cell_rise", SLEW, LOAD)
    late = sigma_at("Q", "rising_edge", "cell_rise", "late", SLEW, LOAD)
    early = sigma_at("Q", "rising_edge", "cell_rise", "early", SLEW, LOAD)
    assert pin_delay(report["q rise max"], "capture/Q") == pytest.approx(mean + quantile * late, abs=TOLERANCE)
    assert pin_delay(report["q rise min"], "capture/Q") == pytest.approx(mean - quantile * early, abs=TOLERANCE)

    mean = nominal_at("Q", "rising_edge", "cell_fall", SLEW, LOAD)
    sigma = sigma_at("Q", "rising_edge", "cell_fall", "sigma", SLEW, LOAD)
    assert pin_delay(report["q fall max"], "capture/Q") == pytest.approx(mean + quantile * sigma, abs=TOLERANCE)
    assert pin_delay(report["q fall min"], "capture/Q") == pytest.approx(mean - quantile * sigma, abs=TOLERANCE)

    # launch/Q drives only capture/D, below the sigma grid's first load
    assert D_CAPACITANCE < arc(STATS, "Q", "rising_edge")["sigma"]["cell_fall"]["index_2"][0]
    mean = nominal_at("Q", "rising_edge", "cell_fall", SLEW, D_CAPACITANCE)
    sigma = sigma_at("Q", "rising_edge", "cell_fall", "sigma", SLEW, D_CAPACITANCE)
    assert pin_delay(report["d fall max"], "launch/Q") == pytest.approx(mean + quantile * sigma, abs=TOLERANCE)


def test_early_group_alone(tmp_path):
    text, count = re.subn(r'\n *ocv_sigma_cell_rise \("\w+"\) \{\s*sigma_type : "late";.*?\}',
                          "", write(), flags=re.S)
    assert count == 1
    report = sections(run(tmp_path, text))

    # min path takes the early sigma, max path none, report_dcalc prints none
    quantile = report["quantile"]
    mean = nominal_at("Q", "rising_edge", "cell_rise", SLEW, LOAD)
    early = sigma_at("Q", "rising_edge", "cell_rise", "early", SLEW, LOAD)
    assert pin_delay(report["q rise min"], "capture/Q") == pytest.approx(mean - quantile * early, abs=TOLERANCE)
    assert pin_delay(report["q rise max"], "capture/Q") == pytest.approx(mean, abs=TOLERANCE)
    found = dcalc_sigmas(report["dcalc"])
    assert "Delay sigma(early)" not in found["rise"] and "Delay sigma(late)" not in found["rise"]
    assert "Slew sigma(late)" in found["rise"]


def test_unknown_sigma_type_is_ignored_silently(tmp_path):
    text, count = re.subn(r'(ocv_sigma_cell_rise \("\w+"\) \{\s*sigma_type : )"early";',
                          r'\1"nearly";', write())
    assert count == 1
    report = sections(run(tmp_path, text))

    # the early cell_rise group is dropped without a warning, so its sigma is 0
    mean = nominal_at("Q", "rising_edge", "cell_rise", SLEW, LOAD)
    assert pin_delay(report["q rise min"], "capture/Q") == pytest.approx(mean, abs=TOLERANCE)


# -----------------------------------------------------------------------------
# Constraint sigma spelling
# -----------------------------------------------------------------------------

def check_values(tmp_path, text):
    report = sections(run(tmp_path, text))
    return report, {
        "setup rise": -library_check(report["d rise max"], "setup"),
        "setup fall": -library_check(report["d fall max"], "setup"),
        "hold rise": library_check(report["d rise min"], "hold"),
        "hold fall": library_check(report["d fall min"], "hold"),
    }


def expected_checks(quantile, with_sigma):
    data_slew = {edge: nominal_at("Q", "rising_edge", f"{edge}_transition", SLEW, D_CAPACITANCE)
                 for edge in ("rise", "fall")}
    fields = {"setup rise": "late", "setup fall": "sigma", "hold rise": "early", "hold fall": "early"}
    expected = {}
    for key, field in fields.items():
        kind, edge = key.split()
        timing_type = f"{kind}_rising"
        name = f"{edge}_constraint"
        value = nominal_at("D", timing_type, name, SLEW, data_slew[edge])
        if with_sigma:
            value += quantile * sigma_at("D", timing_type, name, field, SLEW, data_slew[edge])
        expected[key] = value
    return expected


def test_standard_constraint_name_is_ignored(tmp_path):
    report, found = check_values(tmp_path, write())
    expected = expected_checks(report["quantile"], with_sigma=False)
    for key in expected:
        assert found[key] == pytest.approx(expected[key], abs=TOLERANCE), key


@pytest.mark.parametrize("text", [misspelt_only, lambda: write(alias=True)], ids=["misspelt", "alias"])
def test_misspelt_constraint_name_is_used(tmp_path, text):
    report, found = check_values(tmp_path, text())
    quantile = report["quantile"]
    expected = expected_checks(quantile, with_sigma=True)
    for key in expected:
        assert found[key] == pytest.approx(expected[key], abs=TOLERANCE), key

    # report_dcalc prints the nominal check and no constraint sigma
    assert len(re.findall(r"^Check = ", report["dcalc check"], re.M)) == 2
    assert "sigma" not in report["dcalc check"]

    # slack combines the arrival and check sigmas in quadrature
    arrival = nominal_at("Q", "rising_edge", "cell_fall", SLEW, D_CAPACITANCE)
    arrival_sigma = sigma_at("Q", "rising_edge", "cell_fall", "sigma", SLEW, D_CAPACITANCE)
    data_slew = nominal_at("Q", "rising_edge", "fall_transition", SLEW, D_CAPACITANCE)
    setup = nominal_at("D", "setup_rising", "fall_constraint", SLEW, data_slew)
    setup_sigma = sigma_at("D", "setup_rising", "fall_constraint", "sigma", SLEW, data_slew)
    combined = (arrival_sigma ** 2 + setup_sigma ** 2) ** 0.5
    assert slack(report["d fall max"]) == pytest.approx(2.0 - setup - arrival - quantile * combined,
                                                        abs=TOLERANCE)
