# -----------------------------------------------------------------------------
# test_spice.py: ngspice output parser, cache and failed runs
# -----------------------------------------------------------------------------

import json
from pathlib import Path

import pytest

from urvary import kit, measure, spice

CASES = Path(__file__).parent / "cases" / "spice"
CELL = "sky130_fd_sc_hd__dfrtp_4"

GOOD = """\
Circuit: * urvary test
No. of Data Rows : 1226
p0_cr               =  4.049138e-10 targ=  4.446414e-09 trig=  4.041500e-09
p0_cr = 4.04914E-10
p0_cf = 4.5e-10
Note: Simulation executed from .control section
"""


def test_values_parsed():
    values, failed = spice.parse_output(GOOD, ["p0_cr", "p0_cf"])
    assert values == {"p0_cr": 4.04914e-10, "p0_cf": 4.5e-10}
    assert failed == []


def test_marked_failure_is_a_failure():
    text = GOOD.replace("p0_cf = 4.5e-10", (
        "Error: measure  p0_cf  trig(TARG) : out of interval\n"
        " meas tran p0_cf trig v(clk) val=0.9 rise=1 targ v(q) val=0.9 rise=3 failed!\n"
        "p0_cf failed"))
    values, failed = spice.parse_output(text, ["p0_cr", "p0_cf"])
    assert failed == ["p0_cf"] and "p0_cf" not in values


def test_unmarked_measure_error_fails():
    text = GOOD.replace("p0_cf = 4.5e-10", "Error: measure  p0_cf  trig(TARG) : out of interval\n"
                                           "p0_cf = 4.5e-10")
    with pytest.raises(spice.SpiceError):
        spice.parse_output(text, ["p0_cr", "p0_cf"])


def test_other_error_fails():
    text = GOOD + "doAnalyses: TRAN:  Timestep too small; time = 1e-9\n"
    with pytest.raises(spice.SpiceError, match="Timestep too small"):
        spice.parse_output(text, ["p0_cr", "p0_cf"])
    with pytest.raises(spice.SpiceError, match="Error"):
        spice.parse_output(GOOD + "Error: no such vector q\n", ["p0_cr", "p0_cf"])


def test_missing_line_fails():
    with pytest.raises(spice.SpiceError, match="missing results: p0_tr"):
        spice.parse_output(GOOD, ["p0_cr", "p0_cf", "p0_tr"])


def test_garbled_and_repeated_lines_fail():
    with pytest.raises(spice.SpiceError, match="unexpected"):
        spice.parse_output(GOOD + "p9_xx = 1.0\n", ["p0_cr", "p0_cf"])
    with pytest.raises(spice.SpiceError, match="twice"):
        spice.parse_output(GOOD + "p0_cr = 1.0\n", ["p0_cr", "p0_cf"])


@pytest.fixture(scope="module")
def build(tmp_path_factory, extracted):
    """Kit sections and a fresh extracted netlist."""
    root = tmp_path_factory.mktemp("build")
    kit.setup(root)
    netlist = extracted / f"{CELL}.spice"
    (root / "extracted").mkdir()
    (root / "extracted" / netlist.name).write_text(netlist.read_text())
    return root


def _conditions(build, seed=None):
    header = kit.load_header(build)
    models = build / "kit" / ("models_tt_mm.spice" if seed else "models_tt.spice")
    return measure.Conditions.from_header(header, "tt_025C_1v80", 1.8, 25.0, models, 5e-12, seed)


def test_huge_load_is_a_failed_run(build):
    """The output never crosses inside the window, so the run fails, never a number."""
    case = json.loads((CASES / "huge_load.json").read_text())
    conditions = _conditions(build)
    point = measure.Point(case["arc"], case["slew_ns"], case["load_pf"], case["window_s"])
    deck = measure.arc_deck(CELL, build / "extracted" / f"{CELL}.spice", conditions,
                            [point], "huge load")
    result = spice.run_deck(deck, build)
    assert not result.ok
    assert "p0_cr" in result.failed
    reading = measure.read_points(result, CELL, [point], conditions)[0]
    assert "cell_rise" in reading["failed"] and "cell_rise" not in reading["values"]


def test_cache_key_and_reuse(build):
    conditions = _conditions(build, seed=1001)
    point = measure.Point("CLK", 0.05, 0.005, 2e-9)
    netlist = build / "extracted" / f"{CELL}.spice"
    deck = measure.arc_deck(CELL, netlist, conditions, [point], "cache")
    first = spice.run_deck(deck, build)
    again = spice.run_deck(deck, build)
    assert again.cached and again.values == first.values

    # another seed is another deck, and another die
    other = measure.arc_deck(CELL, netlist, _conditions(build, seed=1002), [point], "cache")
    assert spice.deck_key(other.text) != spice.deck_key(deck.text)
    assert spice.run_deck(other, build).values["p0_cr"] != first.values["p0_cr"]


def test_unreadable_cache_entry_stops(build):
    conditions = _conditions(build)
    deck = measure.arc_deck(CELL, build / "extracted" / f"{CELL}.spice", conditions,
                            [measure.Point("CLK", 0.05, 0.005, 2e-9)], "garbled cache")
    key = spice.deck_key(deck.text)
    path = spice._cache_path(build / "cache", key)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_bytes(b"{not json")
    with pytest.raises(spice.SpiceError, match="unreadable cache entry"):
        spice.run_deck(deck, build)


def test_included_file_changes_key(tmp_path):
    include = tmp_path / "models.spice"
    include.write_text("* one\n")
    text = f"* title\n.include {include}\n.end\n"
    first = spice.deck_key(text)
    include.write_text("* two\n")
    assert spice.deck_key(text) != first


def test_start_up_file_changes_key(monkeypatch):
    text = "* title\n.end\n"
    first = spice.deck_key(text)
    monkeypatch.setattr(spice, "SPICEINIT", spice.SPICEINIT + "set ngbehavior=ps\n")
    assert spice.deck_key(text) != first
