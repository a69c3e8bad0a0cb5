# -----------------------------------------------------------------------------
# test_liberty.py: Liberty writer, strict reader and table lookup
# -----------------------------------------------------------------------------

import copy
import json
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from urvary import liberty

CASES = Path(__file__).parent / "cases" / "liberty"


def load(name):
    return json.loads((CASES / name).read_text())


@pytest.fixture
def header():
    return load("header.json")


@pytest.fixture
def flop():
    return load("dfrtp_4_nominal.json"), load("dfrtp_4_stats.json")


@pytest.fixture
def latch():
    return load("dlxtp_1_nominal.json"), load("dlxtp_1_stats.json")


def written(header, nominal, stats=None, **options):
    return liberty.write_cell_library(header, nominal, stats, **options)


def attribute(text, name):
    found = re.findall(rf"^\s*{name} : (\S+);$", text, re.M)
    assert len(found) == 1, f"{name} found {len(found)} times"
    return found[0].strip('"')


# -----------------------------------------------------------------------------
# Round trip
# -----------------------------------------------------------------------------

def expected_tables(nominal, stats):
    expected = []
    for arc in nominal["arcs"]:
        key = (arc["pin"], arc["related_pin"], arc["timing_type"])
        for name, table in arc["tables"].items():
            expected.append((*key, name, None, table["index_1"], table.get("index_2"), table["values"]))
    for arc in stats["arcs"]:
        key = (arc["pin"], arc["related_pin"], arc["timing_type"])
        for name, table in arc["sigma"].items():
            for sigma_type in ("early", "late"):
                expected.append((*key, liberty.SIGMA_GROUPS[name], sigma_type, table["index_1"],
                                 table["index_2"], table[sigma_type]))
            for moment in liberty.MOMENTS:
                expected.append((*key, f"ocv_{moment}_{name}", None, table["index_1"],
                                 table["index_2"], table[moment]))
    return expected


@pytest.mark.parametrize("case", ["flop", "latch"])
def test_round_trip_same_numbers(request, header, case):
    nominal, stats = request.getfixturevalue(case)
    library = liberty.read_tables(written(header, nominal, stats))
    cell = library["cells"][nominal["cell"]]

    expected = expected_tables(nominal, stats)
    assert len(cell["tables"]) == len(expected)
    for pin, related, timing_type, group, sigma_type, index_1, index_2, values in expected:
        table = liberty.find_table(cell["tables"], pin, related, timing_type, group, sigma_type)
        assert table["index_1"] == pytest.approx(index_1, rel=1e-8)
        if index_2 is None:
            assert table["index_2"] is None
            assert table["values"] == pytest.approx(values, rel=1e-8)
        else:
            assert table["index_2"] == pytest.approx(index_2, rel=1e-8)
            for row_read, row in zip(table["values"], values, strict=True):
                assert row_read == pytest.approx(row, rel=1e-8, abs=1e-15)

    for pin in nominal["pins"]:
        read = cell["pins"][pin["name"]]
        assert read["direction"] == pin["direction"]
        for key in ("capacitance", "rise_capacitance", "fall_capacitance", "max_capacitance"):
            assert read[key] == (pytest.approx(pin[key], rel=1e-8) if key in pin else None)


def test_one_dimensional_table_round_trip(header, flop):
    nominal, _ = flop
    tables = liberty.read_tables(written(header, nominal))["cells"][nominal["cell"]]["tables"]
    table = liberty.find_table(tables, "CLK", "CLK", "min_pulse_width", "fall_constraint")
    arc = next(a for a in nominal["arcs"] if a["timing_type"] == "min_pulse_width")
    assert table["index_2"] is None
    assert table["values"] == pytest.approx(arc["tables"]["fall_constraint"]["values"], rel=1e-8)


def test_write_file_creates_folder(tmp_path, header, flop):
    text = written(header, *flop)
    path = liberty.write_file(tmp_path / "lib" / "tt_025C_1v80" / "cell.lib", text)
    assert path.read_text() == text


# -----------------------------------------------------------------------------
# Library name, banner and corner fields
# -----------------------------------------------------------------------------

def test_library_name_and_banner(header, flop):
    nominal, stats = flop
    text = written(header, nominal, stats)
    assert liberty.read_tables(text)["library"] == \
        "urvary_sky130_fd_sc_hd__dfrtp_4__tt_025C_1v80__lvf"
    for form in (written(header, nominal, stats, moments=False), written(header, nominal)):
        assert liberty.read_tables(form)["library"] == \
            "urvary_sky130_fd_sc_hd__dfrtp_4__tt_025C_1v80"

    banner = text.split("*/")[0]
    assert "urvary" in banner and "Generated file" in banner
    for key in ("date", "commit", "config_hash", "command"):
        assert nominal["run"][key] in banner


def test_corner_voltage_fields(header, flop):
    nominal, _ = flop
    nominal = copy.deepcopy(nominal)
    nominal["corner"] = "tt_025C_1v00"
    nominal["vdd"] = 1.0
    text = written(header, nominal)

    assert liberty.read_tables(text)["library"] == "urvary_sky130_fd_sc_hd__dfrtp_4__tt_025C_1v00"
    assert attribute(text, "nom_voltage") == "1"
    assert attribute(text, "default_operating_conditions") == "tt_025C_1v00"
    assert 'operating_conditions ("tt_025C_1v00")' in text
    assert attribute(text, "voltage") == "1"
    rails = dict(re.findall(r'voltage_map \("(\w+)", (\S+)\);', text))
    assert rails == {"VSS": "0", "KAPWR": "1", "LOWLVPWR": "1", "VGND": "0",
                     "VNB": "0", "VPB": "1", "VPWR": "1", "VPWRIN": "1"}

    # kit units and thresholds stay as read
    assert attribute(text, "time_unit") == "1ns"
    assert attribute(text, "slew_lower_threshold_pct_rise") == "20"
    assert attribute(text, "slew_upper_threshold_pct_fall") == "80"
    assert attribute(text, "input_threshold_pct_rise") == "50"
    assert attribute(text, "slew_derate_from_library") == "1"
    assert 'capacitive_load_unit (1, "pf");' in text


def test_rail_just_off_nominal_voltage_fails(header, flop):
    header["voltage_map"]["KAPWR"] = 1.8000001
    with pytest.raises(ValueError, match="KAPWR"):
        written(header, flop[0])


def test_pins_storage_and_pg_pins(header, latch):
    nominal, _ = latch
    text = written(header, nominal)
    assert 'latch ("IQ", "IQ_N")' in text
    assert 'enable : "GATE";' in text and 'data_in : "D";' in text
    gate = re.search(r'pin \("GATE"\) \{(.*?)\n        \}', text, re.S).group(1)
    data = re.search(r'pin \("D"\) \{(.*?)\n        \}', text, re.S).group(1)
    assert 'clock : "true";' in gate and 'clock : "false";' in data
    assert 'related_power_pin : "VPWR";' in gate and 'related_ground_pin : "VGND";' in gate
    power = re.search(r'pg_pin \("VPWR"\) \{(.*?)\}', text, re.S).group(1)
    assert 'voltage_name : "VPWR";' in power and 'related_bias_pin : "VPB";' in power


# -----------------------------------------------------------------------------
# Sigma groups
# -----------------------------------------------------------------------------

def sigma_tables(text, cell):
    return liberty.read_tables(text)["cells"][cell]["tables"]


def test_every_table_writes_early_late_and_moments(header, flop):
    nominal, stats = flop
    tables = sigma_tables(written(header, nominal, stats), nominal["cell"])
    for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        source = stats["arcs"][0]["sigma"][name]
        early = liberty.find_table(tables, "Q", "CLK", "rising_edge", f"ocv_sigma_{name}", "early")
        late = liberty.find_table(tables, "Q", "CLK", "rising_edge", f"ocv_sigma_{name}", "late")
        assert early["values"][1] == pytest.approx(source["early"][1], rel=1e-8)
        assert late["values"][1] == pytest.approx(source["late"][1], rel=1e-8)
        assert early["values"] != late["values"]
        with pytest.raises(ValueError):
            liberty.find_table(tables, "Q", "CLK", "rising_edge", f"ocv_sigma_{name}",
                               "early_and_late")
        for moment in liberty.MOMENTS:
            table = liberty.find_table(tables, "Q", "CLK", "rising_edge", f"ocv_{moment}_{name}")
            assert (table["figure"], table["base"]) == (moment, name)
            assert table["values"][0] == pytest.approx(source[moment][0], rel=1e-8)
            assert table["index_2"] == pytest.approx(source["index_2"])


def test_negative_skewness_and_shift_are_written(header, flop):
    nominal, stats = flop
    source = stats["arcs"][0]["sigma"]["cell_fall"]
    source["mean_shift"][0][0] = -0.004
    tables = sigma_tables(written(header, nominal, stats), nominal["cell"])
    skewness = liberty.find_table(tables, "Q", "CLK", "rising_edge", "ocv_skewness_cell_fall")
    shift = liberty.find_table(tables, "Q", "CLK", "rising_edge", "ocv_mean_shift_cell_fall")
    assert skewness["values"][0][0] < 0 and skewness["values"] == source["skewness"]
    assert shift["values"][0][0] == -0.004


def test_no_moments_keeps_early_and_late(header, flop):
    nominal, stats = flop
    text = written(header, nominal, stats, moments=False)
    assert "ocv_std_dev" not in text and "ocv_mean_shift" not in text and "ocv_skewness" not in text
    tables = sigma_tables(text, nominal["cell"])
    late = liberty.find_table(tables, "Q", "CLK", "rising_edge", "ocv_sigma_cell_rise", "late")
    assert late["values"] == stats["arcs"][0]["sigma"]["cell_rise"]["late"]


@pytest.mark.parametrize("factor, fails", [(1.00002, True), (1.000005, False)])
def test_statistics_of_another_nominal_fail(header, flop, factor, fails):
    # a mean shift taken against an older nominal table would move every arrival
    nominal, stats = flop
    table = nominal["arcs"][0]["tables"]["cell_rise"]
    table["values"] = [[value * factor for value in row] for row in table["values"]]
    if fails:
        with pytest.raises(ValueError, match="rerun urvary mc"):
            written(header, nominal, stats)
    else:
        written(header, nominal, stats)


def test_provenance_attributes(header, flop):
    nominal, stats = flop
    attributes = liberty.read_tables(written(header, nominal, stats))["attributes"]
    assert attributes["urvary_sigma_samples"] == "100"
    assert attributes["urvary_sigma_seed_first"] == "1000"
    assert attributes["urvary_sigma_seed_last"] == "1099"
    assert attributes["urvary_statistics_sha256"] == stats["statistics_sha256"]
    assert "urvary_sigma_samples" not in written(header, nominal)


def test_sigma_grid_differs_from_nominal(header, flop):
    nominal, stats = flop
    tables = sigma_tables(written(header, nominal, stats), nominal["cell"])
    delay = liberty.find_table(tables, "Q", "CLK", "rising_edge", "cell_fall")
    sigma = liberty.find_table(tables, "Q", "CLK", "rising_edge", "ocv_sigma_cell_fall", "late")
    assert len(delay["index_2"]) == 4 and len(sigma["index_2"]) == 3


def test_omitted_table_keeps_the_nominal_and_the_other_sigma(header, flop):
    nominal, stats = flop
    del stats["arcs"][0]["sigma"]["fall_transition"]
    stats["arcs"][0]["omitted"] = {"fall_transition": "4 of 100 samples without a crossing"}
    text = written(header, nominal, stats)
    tables = sigma_tables(text, nominal["cell"])
    clock = {(table["base"], table["figure"]) for table in tables
             if table["timing_type"] == "rising_edge"}
    assert ("fall_transition", "nominal") in clock and ("cell_fall", "sigma") in clock
    assert ("fall_transition", "sigma") not in clock
    assert 'urvary_left_out : "Q/CLK/rising_edge/fall_transition";' in text
    assert liberty.left_out_arcs(stats) == [
        (("Q", "CLK", "rising_edge"), "fall_transition: 4 of 100 samples without a crossing")]


def test_no_statistics_writes_nominal_only(header, flop):
    text = written(header, flop[0])
    assert "ocv_sigma" not in text
    assert "cell_rise (" in text


def test_constraint_alias(header, flop):
    nominal, stats = flop
    plain = written(header, nominal, stats)
    aliased = written(header, nominal, stats, opensta_constraint_alias=True)
    assert "constraiint" not in plain

    tables = sigma_tables(aliased, nominal["cell"])
    for sigma_type in ("early", "late"):
        standard = liberty.find_table(tables, "D", "CLK", "setup_rising", "ocv_sigma_rise_constraint", sigma_type)
        alias = liberty.find_table(tables, "D", "CLK", "setup_rising", "ocv_sigma_rise_constraiint", sigma_type)
        assert alias["values"] == standard["values"]
    assert aliased.count("ocv_sigma_rise_constraiint (") == 4
    assert aliased.count("ocv_sigma_fall_constraiint (") == 4
    for moment in liberty.MOMENTS:
        standard = liberty.find_table(tables, "D", "CLK", "hold_rising", f"ocv_{moment}_fall_constraint")
        alias = liberty.find_table(tables, "D", "CLK", "hold_rising", f"ocv_{moment}_fall_constraiint")
        assert alias["values"] == standard["values"]
        assert (alias["figure"], alias["base"]) == (moment, "fall_constraint")


def test_alias_without_constraint_sigma_writes_none(header, latch):
    text = written(header, *latch, opensta_constraint_alias=True)
    assert "constraiint" not in text


@pytest.mark.parametrize("figure", ["early", "late", "std_dev"])
def test_sigma_not_positive_fails(header, flop, figure):
    nominal, stats = flop
    stats["arcs"][0]["sigma"]["cell_fall"][figure][0][0] = 1e-15
    written(header, nominal, stats)
    for value in (0.0, -1e-12):
        stats["arcs"][0]["sigma"]["cell_fall"][figure][0][0] = value
        with pytest.raises(ValueError, match="not positive"):
            written(header, nominal, stats)


# -----------------------------------------------------------------------------
# Missing and bad inputs
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("field", ["cell", "corner", "vdd", "area", "footprint", "storage",
                                   "pins", "pg_pins", "arcs", "run"])
def test_missing_nominal_field_fails(header, flop, field):
    nominal, stats = flop
    del nominal[field]
    with pytest.raises((KeyError, ValueError), match=field):
        written(header, nominal, stats)


@pytest.mark.parametrize("field", ["nom_voltage", "voltage_map", "driver_waveform", "time_unit",
                                   "slew_lower_threshold_pct_rise", "capacitive_load_unit"])
def test_missing_header_field_fails(header, flop, field):
    del header[field]
    with pytest.raises((KeyError, ValueError), match=field):
        written(header, *flop)


@pytest.mark.parametrize("path, field", [
    (("arcs", 0, "tables", "cell_rise"), "index_1"),
    (("arcs", 0), "related_pin"),
    (("pins", 0), "direction"),
    (("storage",), "clocked_on"),
    (("run",), "config_hash"),
])
def test_missing_nested_field_fails(header, flop, path, field):
    nominal, stats = flop
    target = nominal
    for step in path:
        target = target[step]
    del target[field]
    with pytest.raises((KeyError, ValueError), match=field):
        written(header, nominal, stats)


@pytest.mark.parametrize("field", ["index_2", "early", "late", "std_dev", "mean_shift", "skewness"])
def test_missing_statistics_field_fails(header, flop, field):
    nominal, stats = flop
    del stats["arcs"][0]["sigma"]["cell_rise"][field]
    with pytest.raises((KeyError, ValueError), match=field):
        written(header, nominal, stats)


def bad_row_count(nominal, stats):
    nominal["arcs"][0]["tables"]["cell_rise"]["values"].pop()


def bad_row_length(nominal, stats):
    nominal["arcs"][0]["tables"]["cell_rise"]["values"][2].pop()


def bad_index_repeat(nominal, stats):
    index = nominal["arcs"][0]["tables"]["cell_rise"]["index_1"]
    index[2] = index[1]


def bad_value_nan(nominal, stats):
    nominal["arcs"][0]["tables"]["cell_rise"]["values"][1][1] = float("nan")


def bad_value_text(nominal, stats):
    nominal["arcs"][0]["tables"]["cell_rise"]["values"][1][1] = "0.3"


def bad_skewness_text(nominal, stats):
    stats["arcs"][0]["sigma"]["cell_rise"]["skewness"][0][0] = "high"


def bad_statistics_digest(nominal, stats):
    stats["statistics_sha256"] = 'abc"def'


def bad_sample_count(nominal, stats):
    stats["samples"] = 100.5


def bad_sigma_without_nominal(nominal, stats):
    stats["arcs"][0]["timing_type"] = "falling_edge"


def bad_sigma_table_without_nominal(nominal, stats):
    del nominal["arcs"][0]["tables"]["cell_fall"]


def bad_corner(nominal, stats):
    stats["corner"] = "tt_025C_1v00"


def bad_written_and_omitted(nominal, stats):
    stats["arcs"][0].setdefault("omitted", {})["cell_rise"] = "both"


def bad_pin_field(nominal, stats):
    nominal["pins"][0]["capacitanse"] = 0.002


def bad_arc_pin(nominal, stats):
    nominal["arcs"][0]["related_pin"] = "CLK_N"


def bad_storage_kind(nominal, stats):
    nominal["storage"]["kind"] = "flop"


def bad_table_name(nominal, stats):
    nominal["arcs"][0]["tables"]["cell_rize"] = nominal["arcs"][0]["tables"]["cell_rise"]


def bad_repeated_arc(nominal, stats):
    nominal["arcs"].append(copy.deepcopy(nominal["arcs"][0]))


def bad_repeated_sigma_arc(nominal, stats):
    stats["arcs"].append(copy.deepcopy(stats["arcs"][0]))


def bad_quote_in_command(nominal, stats):
    nominal["run"]["command"] = 'urvary nominal "x" */'


@pytest.mark.parametrize("change", [
    bad_row_count, bad_row_length, bad_index_repeat, bad_value_nan, bad_value_text,
    bad_skewness_text, bad_statistics_digest, bad_sample_count,
    bad_sigma_without_nominal, bad_sigma_table_without_nominal, bad_corner, bad_written_and_omitted,
    bad_pin_field, bad_arc_pin, bad_storage_kind, bad_table_name, bad_quote_in_command,
    bad_repeated_arc, bad_repeated_sigma_arc,
])
def test_bad_input_fails(header, flop, change):
    nominal, stats = flop
    change(nominal, stats)
    with pytest.raises(ValueError):
        written(header, nominal, stats)


# -----------------------------------------------------------------------------
# Strict reader
# -----------------------------------------------------------------------------

def first(pattern, replacement):
    def change(text):
        changed, count = re.subn(pattern, replacement, text, count=1, flags=re.S)
        assert count == 1, f"pattern {pattern!r} not found"
        return changed
    return change


@pytest.mark.parametrize("change", [
    lambda text: text[:-3],
    lambda text: "",
    lambda text: text + text,
    first(r'area : ([\d.]+);', r'area : \1'),
    first(r'values \("0\.30', 'values ("0.3O'),
    first(r'values \("0\.30[^"]*", \\\n', 'values ('),
    first(r'sigma_type : "early";', 'sigma_type : "bogus";'),
    first(r'(cell_rise \("delay_template_4x4"\) \{)', r'\1 sigma_type : "late";'),
    first(r'"delay_template_4x4"\) \{\n *index_1', '"delay_template_4x4") {\n bad_index'),
    first(r'cell_rise \("delay_template_4x4"\)', 'cell_rise ("delay_template_9x9")'),
    first(r'related_pin : "CLK";', ''),
    first(r'timing_type : "rising_edge";', 'timing_type : "rising_edge"; timing_type : "falling_edge";'),
    first(r'capacitance : 0.0018;', 'capacitance : abc;'),
    first(r'capacitance : 0.0018;', 'capacitance : 0.0018 @;'),
    first(r'direction : "input";', 'direction : "input;'),
    first(r'/\* -{10}', '/ * ----------'),
    first(r'(ocv_sigma_cell_fall \("delay_template_2x3"\) \{.*?\n *\}\n)', r'\1\1'),
    first(r'index_1 \("0.01, 0.1,', 'index_1 ("0.01, 0.01,'),
    first(r'pin \("D"\) \{\n *direction : "input";', 'pin ("D") {'),
    first(r'values \("0\.30', 'values ("inf, 0.30'),
    first(r'", \\\n', '",, \\\n'),
    first(r'(cell_fall \("delay_template_4x4"\) \{\n *index_1 \([^)]*\);\n) *index_2 \([^)]*\);\n', r'\1'),
    first(r'(cell_fall \("delay_template_4x4"\) \{)', r'\1 when : "D";'),
    first(r'(ocv_skewness_cell_rise \("delay_template_2x3"\) \{)', r'\1 sigma_type : "late";'),
    first(r'ocv_skewness_cell_rise \(', 'ocv_skewness_cell_raise ('),
], ids=[
    "truncated", "empty", "two-libraries", "no-semicolon", "letter-in-number", "missing-row",
    "unknown-sigma-type", "nominal-with-sigma-type", "unknown-complex-in-place-of-index",
    "unknown-template", "no-related-pin", "repeated-attribute", "capacitance-text",
    "stray-character", "unterminated-string", "broken-comment", "repeated-sigma-group",
    "index-not-increasing", "pin-without-direction", "infinite-value", "double-comma",
    "missing-index-2", "attribute-in-table", "moment-with-sigma-type", "unknown-moment-table",
])
def test_garbled_file_fails_reader(header, flop, change):
    text = written(header, *flop)
    liberty.read_tables(text)
    with pytest.raises(ValueError):
        liberty.read_tables(change(text))


def test_find_table_needs_exactly_one(header, flop):
    tables = sigma_tables(written(header, *flop), flop[0]["cell"])
    with pytest.raises(ValueError, match="0 tables"):
        liberty.find_table(tables, "Q", "CLK", "rising_edge", "cell_rise", "late")
    with pytest.raises(ValueError, match="2 tables"):
        liberty.find_table(tables * 2, "Q", "CLK", "rising_edge", "cell_rise")


def test_yosys_reads_written_library(tmp_path, header, flop, latch):
    yosys = shutil.which("yosys")
    assert yosys, "yosys is not on PATH"
    for nominal, stats in (flop, latch):
        path = liberty.write_file(tmp_path / f"{nominal['cell']}.lib",
                                  written(header, nominal, stats, opensta_constraint_alias=True))
        result = subprocess.run([yosys, "-p", f"read_liberty -lib {path}"],
                                capture_output=True, text=True)
        log = result.stdout + result.stderr
        assert result.returncode == 0, log
        assert "Imported 1 cell types from liberty file." in log
        assert not re.search(r"\b(ERROR|Warning)\b", log, re.I), log


@pytest.mark.parametrize("path", sorted(Path("lib").rglob("*.lib")), ids=str)
def test_yosys_reads_committed_library(path):
    yosys = shutil.which("yosys")
    assert yosys, "yosys is not on PATH"
    result = subprocess.run([yosys, "-p", f"read_liberty -lib {path}"], capture_output=True,
                            text=True)
    log = result.stdout + result.stderr
    assert result.returncode == 0, log
    assert "Imported 1 cell types from liberty file." in log
    assert not re.search(r"\b(ERROR|Warning)\b", log, re.I), log


# -----------------------------------------------------------------------------
# Table lookup
# -----------------------------------------------------------------------------

# Every corner and every point differs, and the table is not a plane.
INDEX_1 = [0.1, 0.2, 0.4]
INDEX_2 = [1.0, 2.0, 4.0]
VALUES = [[1.0, 2.0, 4.0],
          [3.0, 5.0, 9.0],
          [6.0, 11.0, 20.0]]


@pytest.mark.parametrize("x1, x2, expected", [
    # grid points, first and last
    (0.1, 1.0, 1.0),
    (0.4, 4.0, 20.0),
    (0.2, 4.0, 9.0),
    # first interval, both axes off grid: (1 + 2 + 3 + 5) / 4
    (0.15, 1.5, 2.75),
    # last interval, both axes off grid: (5 + 9 + 11 + 20) / 4
    (0.3, 3.0, 11.25),
    # last interval of axis 1 at t1 = 0.75, first of axis 2 at t2 = 0.25:
    # 0.1875 * 3 + 0.5625 * 6 + 0.0625 * 5 + 0.1875 * 11
    (0.35, 1.25, 6.3125),
    # above both axes, t1 = t2 = 1.5 on the last intervals:
    # 0.25 * 5 - 0.75 * 11 - 0.75 * 9 + 2.25 * 20
    (0.5, 5.0, 31.25),
    # below both axes, t1 = t2 = -0.5 on the first intervals:
    # 2.25 * 1 - 0.75 * 3 - 0.75 * 2 + 0.25 * 5
    (0.05, 0.5, -0.25),
])
def test_interpolate_hand_values(x1, x2, expected):
    assert liberty.interpolate(INDEX_1, INDEX_2, VALUES, x1, x2) == pytest.approx(expected, abs=1e-12)


def test_interpolate_one_dimensional():
    # 3 + 0.5 * (8 - 3), then past the end: 8 + 0.5 * (8 - 3)
    assert liberty.interpolate(INDEX_1, None, [1.0, 3.0, 8.0], 0.3) == pytest.approx(5.5)
    assert liberty.interpolate(INDEX_1, None, [1.0, 3.0, 8.0], 0.5) == pytest.approx(10.5)


def test_interpolate_single_point_axis():
    # one index_1 point: linear along index_2 only, 2 + 0.25 * (4 - 2)
    assert liberty.interpolate([0.1], INDEX_2, [[1.0, 2.0, 4.0]], 0.7, 2.5) == pytest.approx(2.5)


def test_interpolate_bad_point_fails():
    with pytest.raises(ValueError):
        liberty.interpolate(INDEX_1, INDEX_2, VALUES, 0.2)
    with pytest.raises(ValueError):
        liberty.interpolate(INDEX_1, INDEX_2, VALUES, float("nan"), 2.0)
    with pytest.raises(ValueError):
        liberty.interpolate(INDEX_1, INDEX_2, VALUES, 0.2, float("inf"))


def test_omitted_delay_table_leaves_the_arc_out_whole(header, flop):
    # OpenSTA 3.1.0 times an edge whose delay sigma is missing with no spread
    # and no warning, so the arc must not be written at all
    nominal, stats = flop
    del stats["arcs"][0]["sigma"]["cell_fall"]
    stats["arcs"][0]["omitted"] = {"cell_fall": "late +21.6 % at the design point"}
    text = written(header, nominal, stats)
    tables = sigma_tables(text, nominal["cell"])
    assert not [table for table in tables if table["timing_type"] == "rising_edge"]
    assert [table for table in tables if table["timing_type"] == "clear"]
    assert 'urvary_left_out : "Q/CLK/rising_edge";' in text
