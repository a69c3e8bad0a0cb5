# -----------------------------------------------------------------------------
# test_opensta_sigma.py: sigma groups as the installed sta reads them
# -----------------------------------------------------------------------------

import copy
import functools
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

# clock and port transition (ns) and load on the output ports (pF); both sit
# on the sigma grid, so report_dcalc prints a table entry
SLEW = 0.05
LOAD = 0.03

TOLERANCE = 2e-6

# pin and related pin of each timing type in the probe
ARCS = {
    "rising_edge":  ("Q", "CLK"),
    "clear":        ("Q", "RESET_B"),
    "setup_rising": ("D", "CLK"),
    "hold_rising":  ("D", "CLK"),
}


def load(name):
    return json.loads((CASES / name).read_text())


HEADER = load("header.json")
NOMINAL = load("dfrtp_4_nominal.json")
STATS = load("dfrtp_4_stats.json")


def write(stats=STATS, alias=False, nominal=NOMINAL):
    return liberty.write_cell_library(HEADER, nominal, stats, opensta_constraint_alias=alias)


# -----------------------------------------------------------------------------
# Written tables
# -----------------------------------------------------------------------------

@functools.lru_cache(maxsize=None)
def read(text):
    return liberty.read_tables(text)["cells"][CELL]


def lookup(text, timing_type, group, x1, x2, sigma_type=None):
    pin, related_pin = ARCS[timing_type]
    table = liberty.find_table(read(text)["tables"], pin, related_pin, timing_type, group, sigma_type)
    return liberty.interpolate(table["index_1"], table["index_2"], table["values"], x1, x2)


def capacitance(text, pin, edge):
    return read(text)["pins"][pin][f"{edge}_capacitance"] or read(text)["pins"][pin]["capacitance"]


def moments(text, timing_type, name, x1, x2):
    """Nominal value and the three LVF moments of one table at one point."""
    groups = {"mean": name, "mean_shift": f"ocv_mean_shift_{name}",
              "std_dev": f"ocv_std_dev_{name}", "skewness": f"ocv_skewness_{name}"}
    return {figure: lookup(text, timing_type, group, x1, x2) for figure, group in groups.items()}


def skew_normal_bound(point, quantile, sign):
    """Late (sign +1) or early (sign -1) value of a skew-normal delay."""
    spread = point["std_dev"] * (quantile + point["skewness"] * (quantile ** 2 - 1) / 6)
    return point["mean"] + point["mean_shift"] + sign * spread


def added(first, second):
    """Sum of two delays: means, shifts, variances and third moments add."""
    variance = first["std_dev"] ** 2 + second["std_dev"] ** 2
    third = (first["skewness"] * first["std_dev"] ** 3
             + second["skewness"] * second["std_dev"] ** 3)
    return {"mean": first["mean"] + second["mean"],
            "mean_shift": first["mean_shift"] + second["mean_shift"],
            "std_dev": variance ** 0.5,
            "skewness": third / variance ** 1.5}


# -----------------------------------------------------------------------------
# Text edits
# -----------------------------------------------------------------------------

def without_group(text, group):
    """The library with every copy of the matching groups cut out."""
    cut = re.sub(rf"\n\s*{group} \([^)]*\) \{{[^}}]*\}}", "", text)
    assert cut != text and not re.search(rf"\b{group} \(", cut)
    return cut


def timing_block(text, timing_type):
    blocks = [block.group(0) for block in re.finditer(r"\n( *)timing \(\) \{\n.*?\n\1\}", text, re.S)
              if f'timing_type : "{timing_type}";' in block.group(0)]
    assert len(blocks) == 1, timing_type
    return blocks[0]


def merged_early_late(text, timing_type, name, group=None):
    """Replace the early and late pair of one table with one early_and_late
    group holding the std_dev values of that table."""
    group = group or f"ocv_sigma_{name}"
    block = timing_block(text, timing_type)
    pair = {kind: re.search(rf'\n( *){group} \("\w+"\) \{{\n\s*sigma_type : "{kind}";.*?\n\1\}}',
                            block, re.S).group(0)
            for kind in ("early", "late")}
    std_dev = re.search(rf'\n( *)ocv_std_dev_{name} \("\w+"\) \{{.*?\n\1\}}', block, re.S).group(0)
    values = re.search(r"values \(.*?\);", std_dev, re.S).group(0)

    merged = pair["early"].replace('sigma_type : "early";', 'sigma_type : "early_and_late";')
    merged = re.sub(r"values \(.*?\);", lambda _: values, merged, flags=re.S)
    edited = block.replace(pair["early"], merged).replace(pair["late"], "")
    return text.replace(block, edited)


def misspelt(text, figures=("sigma",)):
    """Constraint groups of the given figures renamed to the spelling sta reads."""
    for figure in figures:
        for edge in ("rise", "fall"):
            text = text.replace(f"ocv_{figure}_{edge}_constraint (", f"ocv_{figure}_{edge}_constraiint (")
    return text


def flatten(table, key):
    table[key] = [list(table[key][0]) for _ in table[key]]


def chain_library():
    """Library whose RESET_B to Q clear arc carries the CLK to Q cell_rise and
    rise_transition statistics as its cell_fall and fall_transition."""
    nominal, stats = copy.deepcopy(NOMINAL), copy.deepcopy(STATS)

    # The clear arc tables are made flat in input transition. On the max path
    # sta takes the slew at cleared/RESET_B from the RESET_B arc of driver,
    # and flat tables keep that slew out of the sum.
    clear = next(a for a in nominal["arcs"] if a["timing_type"] == "clear")
    for table in clear["tables"].values():
        flatten(table, "values")
    clock_to_q = next(a for a in stats["arcs"] if a["timing_type"] == "rising_edge")["sigma"]
    sigma = {}
    for source, target in (("cell_rise", "cell_fall"), ("rise_transition", "fall_transition")):
        table = copy.deepcopy(clock_to_q[source])
        for key in ("early", "late") + liberty.MOMENTS:
            flatten(table, key)
        target_table = clear["tables"][target]
        table["nominal"] = [[liberty.interpolate(target_table["index_1"], target_table["index_2"],
                                                 target_table["values"], x1, x2)
                             for x2 in table["index_2"]] for x1 in table["index_1"]]
        sigma[target] = table
    stats["arcs"].append({"pin": "Q", "related_pin": "RESET_B", "timing_type": "clear", "sigma": sigma})
    return write(stats, nominal=nominal)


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


def pin_time(report, pin):
    return one(rf"^\s*-?\d+\.\d+\s+(-?\d+\.\d+) [\^v] {pin} \(", report)


def library_check(report, kind):
    return one(rf"^\s*(-?\d+\.\d+)\s+-?\d+\.\d+\s+library {kind} time$", report)


def slack(report):
    return one(r"^\s*(-?\d+\.\d+)\s+slack \((?:MET|VIOLATED)\)$", report)


def dcalc_lines(report):
    """Sigma and driver waveform lines of report_dcalc, keyed by output edge (rise, fall)."""
    edges = re.split(r"^CLK \^ -> Q ([\^v])$", report, flags=re.M)
    assert len(edges) == 5, report
    found = {}
    for mark, text in zip(edges[1::2], edges[2::2]):
        lines = re.findall(r"^((?:Delay|Slew) sigma\((?:early|late)\)|Driver waveform slew) = (\S+)$",
                           text, re.M)
        found["rise" if mark == "^" else "fall"] = {label: float(value) for label, value in lines}
    return found


def sigma_lines(found):
    return {label for label in found if "sigma" in label}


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
    text = write()
    normal = sections(run(tmp_path, text))
    scalar = sections(run(tmp_path, text, pocv="scalar"))
    skew = sections(run(tmp_path, text, pocv="skew_normal"))
    unknown = sections(run(tmp_path, text, pocv="lognormal"))
    assert [report["mode"] for report in (normal, scalar, skew, unknown)] == \
        ["normal", "scalar", "skew_normal", "scalar"]
    assert normal["quantile"] == 3.0

    # scalar leaves the path nominal, both POCV modes move it
    mean = lookup(text, "rising_edge", "cell_rise", SLEW, LOAD)
    for report in (scalar, unknown):
        assert pin_delay(report["q rise max"], "capture/Q") == pytest.approx(mean, abs=TOLERANCE)
    for report in (normal, skew):
        assert pin_delay(report["q rise max"], "capture/Q") > mean + 0.01

    # skew_normal takes nothing from the ocv_sigma groups
    sigma_only = without_group(text, r"ocv_(?:std_dev|mean_shift|skewness)_\w+")
    skew = sections(run(tmp_path, sigma_only, pocv="skew_normal"))
    assert pin_delay(skew["q rise max"], "capture/Q") == pytest.approx(mean, abs=TOLERANCE)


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

@pytest.mark.parametrize("pocv", ["normal", "skew_normal"])
def test_report_dcalc_prints_table_sigma_at_grid_point(tmp_path, pocv):
    text = merged_early_late(write(), "rising_edge", "cell_fall")
    text = without_group(text, "ocv_sigma_fall_transition")
    found = dcalc_lines(sections(run(tmp_path, text, pocv=pocv))["dcalc"])
    grid = liberty.find_table(read(text)["tables"], "Q", "CLK", "rising_edge",
                              "ocv_sigma_cell_fall", "early_and_late")
    assert grid["index_1"][0] == SLEW and grid["index_2"][1] == LOAD

    def entry(group, sigma_type=None):
        return lookup(text, "rising_edge", group, SLEW, LOAD, sigma_type)

    # early_and_late: the written entry under both labels
    fall = entry("ocv_sigma_cell_fall", "early_and_late")
    assert found["fall"]["Delay sigma(early)"] == pytest.approx(fall, abs=1e-6)
    assert found["fall"]["Delay sigma(late)"] == pytest.approx(fall, abs=1e-6)

    # early and late: the late entry under both labels, never the std_dev entry
    for label, name in (("Delay", "cell_rise"), ("Slew", "rise_transition")):
        late = entry(f"ocv_sigma_{name}", "late")
        assert found["rise"][f"{label} sigma(early)"] == pytest.approx(late, abs=1e-6)
        assert found["rise"][f"{label} sigma(late)"] == pytest.approx(late, abs=1e-6)
        assert abs(entry(f"ocv_sigma_{name}", "early") - late) > 1e-4
        assert abs(entry(f"ocv_std_dev_{name}") - late) > 1e-4

    # fall_transition has its moment groups but no ocv_sigma group, and prints none
    assert "Slew sigma(early)" not in found["fall"] and "Slew sigma(late)" not in found["fall"]


# -----------------------------------------------------------------------------
# ocv_sigma groups in normal mode
# -----------------------------------------------------------------------------

def test_paths_use_late_for_max_and_early_for_min(tmp_path):
    text = liberty.write_cell_library(HEADER, NOMINAL, STATS, moments=False)
    report = sections(run(tmp_path, text))
    quantile = report["quantile"]

    # capture/Q at a sigma grid point, between nominal grid points
    for edge in ("rise", "fall"):
        name = f"cell_{edge}"
        mean = lookup(text, "rising_edge", name, SLEW, LOAD)
        late = lookup(text, "rising_edge", f"ocv_sigma_{name}", SLEW, LOAD, "late")
        early = lookup(text, "rising_edge", f"ocv_sigma_{name}", SLEW, LOAD, "early")
        assert abs(late - early) > 1e-4
        assert pin_delay(report[f"q {edge} max"], "capture/Q") == \
            pytest.approx(mean + quantile * late, abs=TOLERANCE)
        assert pin_delay(report[f"q {edge} min"], "capture/Q") == \
            pytest.approx(mean - quantile * early, abs=TOLERANCE)

    # launch/Q drives only capture/D, below the sigma grid's first load
    load_d = capacitance(text, "D", "fall")
    grid = liberty.find_table(read(text)["tables"], "Q", "CLK", "rising_edge", "ocv_sigma_cell_fall", "late")
    assert load_d < grid["index_2"][0]
    mean = lookup(text, "rising_edge", "cell_fall", SLEW, load_d)
    late = lookup(text, "rising_edge", "ocv_sigma_cell_fall", SLEW, load_d, "late")
    assert pin_delay(report["d fall max"], "launch/Q") == pytest.approx(mean + quantile * late, abs=TOLERANCE)


def test_early_and_late_group_serves_both_paths(tmp_path):
    text = merged_early_late(write(), "rising_edge", "cell_fall")
    text = without_group(text, r"ocv_std_dev_\w+")
    report = sections(run(tmp_path, text))
    quantile = report["quantile"]

    mean = lookup(text, "rising_edge", "cell_fall", SLEW, LOAD)
    sigma = lookup(text, "rising_edge", "ocv_sigma_cell_fall", SLEW, LOAD, "early_and_late")
    assert pin_delay(report["q fall max"], "capture/Q") == pytest.approx(mean + quantile * sigma, abs=TOLERANCE)
    assert pin_delay(report["q fall min"], "capture/Q") == pytest.approx(mean - quantile * sigma, abs=TOLERANCE)


def test_early_group_alone(tmp_path):
    text, count = re.subn(r'\n *ocv_sigma_cell_rise \("\w+"\) \{\s*sigma_type : "late";.*?\}',
                          "", write(), flags=re.S)
    assert count == 1
    text = without_group(text, "ocv_std_dev_cell_rise")
    report = sections(run(tmp_path, text))

    # min path takes the early sigma, max path none, report_dcalc prints none
    quantile = report["quantile"]
    mean = lookup(text, "rising_edge", "cell_rise", SLEW, LOAD)
    early = lookup(text, "rising_edge", "ocv_sigma_cell_rise", SLEW, LOAD, "early")
    assert pin_delay(report["q rise min"], "capture/Q") == pytest.approx(mean - quantile * early, abs=TOLERANCE)
    assert pin_delay(report["q rise max"], "capture/Q") == pytest.approx(mean, abs=TOLERANCE)
    found = dcalc_lines(report["dcalc"])
    assert "Delay sigma(early)" not in found["rise"] and "Delay sigma(late)" not in found["rise"]
    assert "Slew sigma(late)" in found["rise"]


def test_unknown_sigma_type_is_ignored_silently(tmp_path):
    text, count = re.subn(r'(ocv_sigma_cell_rise \("\w+"\) \{\s*sigma_type : )"early";',
                          r'\1"nearly";', write())
    assert count == 1
    text = without_group(text, "ocv_std_dev_cell_rise")
    report = sections(run(tmp_path, text))

    # The early cell_rise group is dropped without a warning, so its sigma is 0.
    # The strict reader refuses the edited text, so the mean comes from the written one.
    mean = lookup(write(), "rising_edge", "cell_rise", SLEW, LOAD)
    assert pin_delay(report["q rise min"], "capture/Q") == pytest.approx(mean, abs=TOLERANCE)


# -----------------------------------------------------------------------------
# LVF moment groups
# -----------------------------------------------------------------------------

def std_dev_first(text):
    """Every ocv_std_dev group of a delay table moved ahead of its ocv_sigma groups."""
    for name in ("cell_rise", "cell_fall"):
        block = timing_block(text, "rising_edge")
        group = re.search(rf"\n *ocv_std_dev_{name} \([^)]*\) \{{[^}}]*\}}", block).group(0)
        edited = block.replace(group, "", 1)
        first = edited.index(re.search(rf"\n *ocv_sigma_{name} \(", edited).group(0))
        text = text.replace(block, edited[:first] + group + edited[first:])
    return text


@pytest.mark.parametrize("order", [lambda text: text, std_dev_first], ids=["written", "std_dev_first"])
def test_normal_mode_takes_std_dev_over_sigma_groups(tmp_path, order):
    text = write()
    report = sections(run(tmp_path, order(text)))
    quantile = report["quantile"]

    # both paths take std_dev, and neither the early nor the late ocv_sigma entry
    for edge in ("rise", "fall"):
        name = f"cell_{edge}"
        mean = lookup(text, "rising_edge", name, SLEW, LOAD)
        std_dev = lookup(text, "rising_edge", f"ocv_std_dev_{name}", SLEW, LOAD)
        for sigma_type in ("early", "late"):
            sigma = lookup(text, "rising_edge", f"ocv_sigma_{name}", SLEW, LOAD, sigma_type)
            assert quantile * abs(sigma - std_dev) > 1000 * TOLERANCE
        assert pin_delay(report[f"q {edge} max"], "capture/Q") == \
            pytest.approx(mean + quantile * std_dev, abs=TOLERANCE)
        assert pin_delay(report[f"q {edge} min"], "capture/Q") == \
            pytest.approx(mean - quantile * std_dev, abs=TOLERANCE)


def test_normal_mode_reads_std_dev_alone(tmp_path):
    text = without_group(write(), r"ocv_sigma_\w+")
    report = sections(run(tmp_path, text))
    quantile = report["quantile"]

    # std_dev is the sigma, mean_shift and skewness play no part
    for edge in ("rise", "fall"):
        point = moments(text, "rising_edge", f"cell_{edge}", SLEW, LOAD)
        assert point["mean_shift"] > 1000 * TOLERANCE and abs(point["skewness"]) > 0.1
        assert pin_delay(report[f"q {edge} max"], "capture/Q") == \
            pytest.approx(point["mean"] + quantile * point["std_dev"], abs=TOLERANCE)
        assert pin_delay(report[f"q {edge} min"], "capture/Q") == \
            pytest.approx(point["mean"] - quantile * point["std_dev"], abs=TOLERANCE)

    # report_dcalc prints no sigma line, only the driver waveform slew moves
    found = dcalc_lines(report["dcalc"])
    slew = moments(text, "rising_edge", "rise_transition", SLEW, LOAD)
    assert not sigma_lines(found["rise"]) and not sigma_lines(found["fall"])
    assert found["rise"]["Driver waveform slew"] == \
        pytest.approx(slew["mean"] + quantile * slew["std_dev"], abs=1e-6)


def test_skew_normal_mode_uses_moments(tmp_path):
    text = write()
    report = sections(run(tmp_path, text, pocv="skew_normal"))
    quantile = report["quantile"]

    # cell_rise has positive and cell_fall negative skewness; late and early
    # carry the same skew term
    for edge, sign in (("rise", 1), ("fall", -1)):
        point = moments(text, "rising_edge", f"cell_{edge}", SLEW, LOAD)
        assert sign * point["skewness"] > 0.1
        skew_term = point["std_dev"] * point["skewness"] * (quantile ** 2 - 1) / 6
        assert abs(skew_term) > 1000 * TOLERANCE
        assert pin_delay(report[f"q {edge} max"], "capture/Q") == \
            pytest.approx(skew_normal_bound(point, quantile, 1), abs=TOLERANCE)
        assert pin_delay(report[f"q {edge} min"], "capture/Q") == \
            pytest.approx(skew_normal_bound(point, quantile, -1), abs=TOLERANCE)

    # report_dcalc prints the late ocv_sigma entry, the moments show only in the driver waveform slew
    found = dcalc_lines(report["dcalc"])
    late = lookup(text, "rising_edge", "ocv_sigma_cell_rise", SLEW, LOAD, "late")
    assert found["rise"]["Delay sigma(late)"] == pytest.approx(late, abs=1e-6)
    slew = moments(text, "rising_edge", "rise_transition", SLEW, LOAD)
    assert found["rise"]["Driver waveform slew"] == \
        pytest.approx(skew_normal_bound(slew, quantile, 1), abs=1e-6)


def test_two_stage_path_adds_moments(tmp_path):
    text = chain_library()
    normal = sections(run(tmp_path, text))
    skew = sections(run(tmp_path, text, pocv="skew_normal"))
    quantile = skew["quantile"]

    # driver/Q falls into cleared/RESET_B, cleared/Q drives the port
    load_reset = capacitance(text, "RESET_B", "fall")
    first = moments(text, "rising_edge", "cell_fall", SLEW, load_reset)
    first_slew = lookup(text, "rising_edge", "fall_transition", SLEW, load_reset)
    second = moments(text, "clear", "cell_fall", first_slew, LOAD)
    total = added(first, second)
    assert first["skewness"] < 0 < second["skewness"]

    assert pin_time(skew["chain max"], "cleared/Q") == \
        pytest.approx(skew_normal_bound(total, quantile, 1), abs=TOLERANCE)
    assert pin_time(skew["chain min"], "cleared/Q") == \
        pytest.approx(skew_normal_bound(total, quantile, -1), abs=TOLERANCE)

    # adding the skewness values instead of the third moments misses by far more
    summed = dict(total, skewness=first["skewness"] + second["skewness"])
    assert abs(skew_normal_bound(summed, quantile, 1) - skew_normal_bound(total, quantile, 1)) > \
        50 * TOLERANCE

    # normal mode adds the std_dev values in quadrature
    mean = first["mean"] + second["mean"]
    assert pin_time(normal["chain max"], "cleared/Q") == \
        pytest.approx(mean + quantile * total["std_dev"], abs=TOLERANCE)
    assert pin_time(normal["chain min"], "cleared/Q") == \
        pytest.approx(mean - quantile * total["std_dev"], abs=TOLERANCE)


# -----------------------------------------------------------------------------
# Constraint sigma spelling
# -----------------------------------------------------------------------------

CHECKS = (("setup", "rise", "max"), ("setup", "fall", "max"),
          ("hold", "rise", "min"), ("hold", "fall", "min"))


def check_values(report):
    return {(kind, edge): library_check(report[f"d {edge} {delay}"], kind) * (-1 if kind == "setup" else 1)
            for kind, edge, delay in CHECKS}


def data_slew(text, edge):
    return lookup(text, "rising_edge", f"{edge}_transition", SLEW, capacitance(text, "D", edge))


def arrival(text, edge):
    return moments(text, "rising_edge", f"cell_{edge}", SLEW, capacitance(text, "D", edge))


def check(text, kind, edge):
    return moments(text, f"{kind}_rising", f"{edge}_constraint", SLEW, data_slew(text, edge))


@pytest.mark.parametrize("pocv", ["normal", "skew_normal"])
def test_standard_constraint_name_is_ignored(tmp_path, pocv):
    text = write()
    found = check_values(sections(run(tmp_path, text, pocv=pocv)))
    for kind, edge, _ in CHECKS:
        nominal = check(text, kind, edge)["mean"]
        assert found[kind, edge] == pytest.approx(nominal, abs=TOLERANCE), (kind, edge)


def alias_without_constraint_moments():
    text = write(alias=True)
    for moment in liberty.MOMENTS:
        text = without_group(text, rf"ocv_{moment}_(?:rise|fall)_constraiint")
    return text


@pytest.mark.parametrize("alias", [False, True], ids=["misspelt", "alias"])
def test_misspelt_constraint_name_is_used(tmp_path, alias):
    # the misspelt constraint moments would take the place of the sigma groups
    text = alias_without_constraint_moments() if alias else misspelt(write())
    for kind in ("setup", "hold"):
        text = merged_early_late(text, f"{kind}_rising", "fall_constraint", "ocv_sigma_fall_constraiint")
    report = sections(run(tmp_path, text))
    quantile = report["quantile"]
    found = check_values(report)

    # setup adds the late sigma, hold adds the early one, early_and_late serves both
    sigma_types = {("setup", "rise"): "late", ("setup", "fall"): "early_and_late",
                   ("hold", "rise"): "early", ("hold", "fall"): "early_and_late"}
    sigma = {}
    for kind, edge, _ in CHECKS:
        timing_type, slew = f"{kind}_rising", data_slew(text, edge)
        sigma[kind, edge] = lookup(text, timing_type, f"ocv_sigma_{edge}_constraiint", SLEW, slew,
                                   sigma_types[kind, edge])
        expected = lookup(text, timing_type, f"{edge}_constraint", SLEW, slew) + quantile * sigma[kind, edge]
        assert found[kind, edge] == pytest.approx(expected, abs=TOLERANCE), (kind, edge)

    # report_dcalc prints the nominal check and no constraint sigma
    assert len(re.findall(r"^Check = ", report["dcalc check"], re.M)) == 2
    assert "sigma" not in report["dcalc check"]

    # slack combines the arrival std_dev and the check sigma in quadrature
    data = arrival(text, "fall")
    setup = check(text, "setup", "fall")["mean"]
    combined = (data["std_dev"] ** 2 + sigma["setup", "fall"] ** 2) ** 0.5
    assert slack(report["d fall max"]) == \
        pytest.approx(2.0 - setup - data["mean"] - quantile * combined, abs=TOLERANCE)


@pytest.mark.parametrize("pocv", ["normal", "skew_normal"])
@pytest.mark.parametrize("alias", [False, True], ids=["misspelt", "alias"])
def test_misspelt_constraint_moments_are_used(tmp_path, pocv, alias):
    text = write()
    spelt = write(alias=True) if alias else misspelt(text, ("sigma",) + liberty.MOMENTS)
    report = sections(run(tmp_path, spelt, pocv=pocv))
    quantile = report["quantile"]
    found = check_values(report)

    # normal takes std_dev as the check sigma; skew_normal adds the late
    # skew-normal spread to setup and to hold alike
    for kind, edge, _ in CHECKS:
        point = check(text, kind, edge)
        if pocv == "normal":
            expected = point["mean"] + quantile * point["std_dev"]
        else:
            expected = skew_normal_bound(point, quantile, 1)
        assert found[kind, edge] == pytest.approx(expected, abs=TOLERANCE), (kind, edge)

    # Slack joins arrival and check as two added delays. For hold the check is
    # subtracted from the arrival in mean and shift, but its third moment is
    # still added.
    for kind, edge, delay in CHECKS:
        data, margin = arrival(text, edge), check(text, kind, edge)
        total = added(data, margin)
        if kind == "hold":
            total.update(mean=data["mean"] - margin["mean"],
                         mean_shift=data["mean_shift"] - margin["mean_shift"])
        if pocv == "normal":
            total.update(mean_shift=0.0, skewness=0.0)
            quantile_term = quantile * total["std_dev"]
            bound = total["mean"] + (quantile_term if kind == "setup" else -quantile_term)
        else:
            bound = skew_normal_bound(total, quantile, 1 if kind == "setup" else -1)
        expected = 2.0 - bound if kind == "setup" else bound
        assert slack(report[f"d {edge} {delay}"]) == pytest.approx(expected, abs=TOLERANCE), (kind, edge)

        if pocv == "skew_normal" and kind == "hold":
            third = (data["skewness"] * data["std_dev"] ** 3
                     - margin["skewness"] * margin["std_dev"] ** 3)
            subtracted = dict(total, skewness=third / total["std_dev"] ** 3)
            assert abs(skew_normal_bound(subtracted, quantile, -1) - bound) > 1000 * TOLERANCE


# -----------------------------------------------------------------------------
# Committed libraries
# -----------------------------------------------------------------------------

COMMITTED = sorted(Path("lib").rglob("*.lib"))


def test_committed_libraries_found():
    forms = {path.parent.name for path in COMMITTED}
    assert len(COMMITTED) >= 4 and "lvf" in forms, COMMITTED


@pytest.mark.parametrize("path", COMMITTED, ids=lambda path: str(path))
def test_committed_library_reads_without_warning(tmp_path, path):
    run(tmp_path, path.read_text(), script="read.tcl")
