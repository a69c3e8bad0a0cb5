# -----------------------------------------------------------------------------
# test_verify_release.py: faults planted in copies of the release
# -----------------------------------------------------------------------------

import re
from pathlib import Path

import pytest
from click.testing import CliRunner

from urvary import cli, coarse, verify

CORNER   = "tt_025C_1v80"
RELEASE  = Path("lib/sky130_fd_sc_hd") / CORNER
RERUN    = Path("reports/rerun") / f"{CORNER}.csv"
DESIGN   = Path("reports/design") / f"{CORNER}.csv"
GRID     = Path("reports/grid") / f"{CORNER}.json"
REPORT   = Path("reports/sigma") / f"{CORNER}.csv"
FLOP     = "sky130_fd_sc_hd__dfrtp_4"
LATCH    = "sky130_fd_sc_hd__dlxtp_1"
NUMBER   = re.compile(r"-?\d+\.?\d*(?:[eE][-+]?\d+)?")


def release(cell, lvf=False):
    return (RELEASE / ("lvf" if lvf else "") / f"{cell}.lib").read_text()


def judge(text, pending=None):
    rows = verify.left_out_rows(Path("signoff/pending")) | (pending or set())
    return verify.check_library(text, verify.read_rerun(RERUN), REPORT, pending=rows,
                                grid=coarse.read_grid(GRID, CORNER),
                                design=verify.read_rerun(DESIGN))


def failed(results, figure=None):
    return [item for item in results if item["status"] == "fail"
            and (figure is None or item["figure"] == figure)]


def timing(text, related_pin):
    """Start and end of the timing group of one related pin."""
    start = text.rindex("timing ()", 0, text.index(f'related_pin : "{related_pin}";'))
    depth = 0
    for position in range(text.index("{", start), len(text)):
        depth += {"{": 1, "}": -1}.get(text[position], 0)
        if depth == 0:
            return start, position + 1
    raise AssertionError("unbalanced timing group")


def edit_group(text, related_pin, group, change, sigma_type=None):
    """Apply change to every value of one table group of one timing group."""
    start, end = timing(text, related_pin)
    block = text[start:end]
    kind = rf'\s*sigma_type : "{sigma_type}";' if sigma_type else ""
    pattern = re.compile(rf'({group} \("[^"]*"\) \{{{kind}.*?values \()(.*?)(\);)', re.DOTALL)
    found = pattern.search(block)
    assert found, f"{group} not in the {related_pin} timing group"
    values = NUMBER.sub(lambda number: f"{change(float(number.group())):.9g}", found.group(2))
    block = block[:found.start(2)] + values + block[found.end(2):]
    return text[:start] + block + text[end:]


# -----------------------------------------------------------------------------
# Copies as released
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("cell", [FLOP, LATCH])
@pytest.mark.parametrize("lvf", [False, True])
def test_release_as_committed_passes(cell, lvf):
    results = judge(release(cell, lvf))
    assert not failed(results)
    assert {item["status"] for item in results if item["figure"] == "statistics"} == {"pass"}


# -----------------------------------------------------------------------------
# Planted faults
# -----------------------------------------------------------------------------

def test_negated_shift_fails():
    text = edit_group(release(FLOP, True), "CLK", "ocv_mean_shift_cell_rise", lambda x: -x)
    results = judge(text)
    assert [item["table"] for item in failed(results, "statistics")] == ["cell_rise"]
    assert {item["table"] for item in failed(results, "shift")} == {"cell_rise"}


def test_shift_raised_by_15_ps_fails():
    text = edit_group(release(FLOP, True), "CLK", "ocv_mean_shift_cell_rise",
                      lambda x: x + 0.015)
    results = judge(text)
    assert [item["table"] for item in failed(results, "statistics")] == ["cell_rise"]
    shifts = failed(results, "shift")
    assert shifts and all(item["error"] > 0.010 for item in shifts)
    # the mean bound alone is wider than the fault
    assert not failed(results, "mean")


def test_early_late_exchange_on_reset_slew_fails():
    # RESET_B to Q carries the largest late/early ratio since the shift is
    # taken against a mismatch-free run
    text = release(FLOP)
    start, end = timing(text, "RESET_B")
    block, count = re.subn(
        r'(ocv_sigma_fall_transition \("[^"]*"\) \{\s*sigma_type : ")(early|late)',
        lambda found: found.group(1) + {"early": "late", "late": "early"}[found.group(2)],
        text[start:end])
    assert count == 2
    results = judge(text[:start] + block + text[end:])
    assert [item["table"] for item in failed(results, "statistics")] == ["fall_transition"]
    shifts = failed(results, "shift")
    assert shifts and {item["table"] for item in shifts} == {"fall_transition"}
    assert max(abs(item["error"]) / item["bound"] for item in shifts) > 1.5


def test_zeroed_skewness_fails():
    text = edit_group(release(LATCH, True), "GATE", "ocv_skewness_cell_fall", lambda x: 0.0)
    results = judge(text)
    assert [(item["table"], item["figure"]) for item in failed(results)] == \
        [("cell_fall", "statistics")]


def test_deleted_timing_group_fails():
    text = release(FLOP)
    start, end = timing(text, "RESET_B")
    results = judge(text[:start] + text[end:])
    reasons = {item["table"]: item["reason"] for item in failed(results, "completeness")}
    missing = "no nominal, early, late table, and no left_out: row of signoff/pending names it"
    assert reasons == {"cell_fall": missing, "fall_transition": missing}


@pytest.mark.parametrize("table", ["rise_transition", "cell_rise"])
def test_row_naming_a_table_the_file_holds_fails(table):
    row = f"left_out:{FLOP}/{CORNER}/Q/CLK/rising_edge/{table}"
    results = failed(judge(release(FLOP), {row}), "completeness")
    assert results and all(" but the file holds its " in item["reason"] for item in results)
    assert {item["table"] for item in results} == \
        ({"rise_transition"} if table == "rise_transition" else
         {"cell_rise", "cell_fall", "rise_transition", "fall_transition"})


def test_row_naming_no_arc_of_the_cell_fails():
    row = f"left_out:{FLOP}/{CORNER}/Q/D/setup_rising/rise_constraint"
    results = failed(judge(release(FLOP), {row}), "completeness")
    assert [item["reason"] for item in results] == \
        [f"{row} names no arc or table of the cell's definition"]


@pytest.mark.parametrize("cell", [FLOP, LATCH])
def test_shift_off_the_grid_within_its_bound(cell):
    # the design points lie between nominal grid values, where the written
    # shift is interpolated; the release of 2026-12-21 missed here before the
    # shift was taken against a mismatch-free run of the same points
    between = [item for item in judge(release(cell, True))
               if item["figure"] == "shift" and item.get("point") == "design"]
    assert between and all(abs(item["error"]) <= item["bound"] for item in between)


# -----------------------------------------------------------------------------
# Planted leave-out
# -----------------------------------------------------------------------------

GATE = "sky130_fd_sc_hd__nand2_1"


def verify_gate(tmp_path, rows):
    """urvary verify on a copy of nand2_1 with its A to Y arc left out."""
    text = release(GATE)
    start, end = timing(text, "A")
    anchor = re.search(r'    urvary_statistics_sha256 : "\w+";\n', text).end()
    text = (text[:anchor] + '    define (urvary_left_out, library, string);\n'
            '    urvary_left_out : "Y/A/combinational";\n' + text[anchor:start] + text[end:])
    written = tmp_path / f"{GATE}.lib"
    written.write_text(text)
    listed = tmp_path / "pending"
    listed.write_text(Path("signoff/pending").read_text()
                      + "".join(f"{row}   planted for the test\n" for row in rows))
    return CliRunner().invoke(cli.main, [
        "--build", str(tmp_path / "build"), "verify", "--lib", str(written), "--rerun",
        str(RERUN), "--statistics", str(REPORT), "--grid", str(GRID), "--design", str(DESIGN),
        "--pending", str(listed)])


def test_verify_names_a_planted_left_out_gate(tmp_path):
    result = verify_gate(tmp_path, [f"left_out:{GATE}/{CORNER}/Y/A/combinational/cell_fall"])
    assert result.exit_code == 0, result.output
    assert f"left out: {GATE} A to Y (whole arc) (listed in signoff/pending)\n" in result.output
    assert f"{GATE} B to Y combinational cell_fall: rerun judged" in result.output


def test_planted_left_out_gate_without_its_row_fails(tmp_path):
    result = verify_gate(tmp_path, [])
    assert result.exit_code == 1
    assert "Y/A/combinational is left out of the file but not listed in signoff/pending" in \
        result.output
    assert "left out: none" in result.output
