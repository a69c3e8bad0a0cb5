# -----------------------------------------------------------------------------
# test_leads.py: stimulus leads of the deck points
# -----------------------------------------------------------------------------

import dataclasses
import hashlib
import json
import re
from pathlib import Path

import pytest

from urvary import kit, measure, nominal, spice

CASES = Path(__file__).parent / "cases" / "leads"
PORTS = CASES / "ports.spice"

# sky130_fd_sc_hd__tt_025C_1v80 header values
CONDITIONS_1V80 = measure.Conditions(
    corner="tt_025C_1v80", vdd=1.8, temp=25.0, models=Path("/kit/models_tt.spice"),
    ramp_fraction=0.6, slew_derate=1.0, input_pct=50.0, output_pct=50.0,
    lower_pct=20.0, upper_pct=80.0, step=5e-12)

# slew ns, load pF, window s; the short window is of the size mc_window gives
POINTS = {
    "sky130_fd_sc_hd__dfrtp_4": [(0.01, 0.0005, 0.3e-9), (0.122474, 0.0166006, 2e-9),
                                 (1.5, 0.551157, 12e-9)],
    "sky130_fd_sc_hd__dlxtp_1": [(0.01, 0.0005, 0.3e-9), (0.122474, 0.00895062, 2e-9),
                                 (1.5, 0.160227, 12e-9)],
}


def deck_texts(conditions: measure.Conditions) -> dict:
    """Text of one deck per arc, the netlist path taken out."""
    texts = {}
    for cell_name, points in POINTS.items():
        for arc in measure.cell(cell_name).arcs:
            plan = [measure.Point(arc.related_pin, s, l, w) for s, l, w in points]
            deck = measure.arc_deck(cell_name, PORTS, conditions, plan,
                                    f"{cell_name} {arc.related_pin} to Q leads")
            texts[f"{cell_name} {arc.related_pin}"] = deck.text.replace(
                str(PORTS.resolve()), "@NETLIST@")
    return texts


def digests(conditions: measure.Conditions) -> dict:
    return {name: hashlib.sha256(text.encode()).hexdigest()
            for name, text in deck_texts(conditions).items()}


# decks_1v80.json was written by this file run as a script at commit c426153021d6,
# before the leads became fields of Conditions, so it holds the fixed-lead decks;
# its dfrtp_4 RESET_B entry was written again in the same way when the clear arc
# came to be taken with CLK returned low
def test_default_leads_keep_the_1v80_decks():
    expected = json.loads((CASES / "decks_1v80.json").read_text())
    assert digests(CONDITIONS_1V80) == expected


def parameters(cell_name: str, point: measure.Point, conditions: measure.Conditions) -> dict:
    text = measure.arc_deck(cell_name, PORTS, conditions, [point], "leads").text
    return {key: float(value) for key, value in re.findall(r"^alterparam (\w+) = (\S+)$",
                                                             text, re.M)}


def test_longer_leads_move_the_stimulus():
    conditions = dataclasses.replace(CONDITIONS_1V80, data_lead=2e-9, reset_lead=3e-9)
    ramp = conditions.full_ramp(0.01)
    clock = parameters("sky130_fd_sc_hd__dfrtp_4", measure.Point("CLK", 0.01, 0.001, 2e-9),
                       conditions)
    assert clock["tc1"] == pytest.approx(3.2e-9 + ramp)
    assert clock["td1"] == pytest.approx(clock["tc1"] - 2e-9)
    assert clock["td2"] == pytest.approx(clock["tcf"] + ramp + 0.5e-9)
    assert clock["tc2"] == pytest.approx(clock["td2"] + conditions.fast + 2e-9)

    clear = parameters("sky130_fd_sc_hd__dfrtp_4",
                       measure.Point("RESET_B", 0.01, 0.001, 1.5e-9), conditions)
    assert clear["td1"] == pytest.approx(1.2e-9) and clear["tc1"] == pytest.approx(3.2e-9)
    # CLK returns low once Q is set, and RESET_B falls one data lead later
    assert clear["tcf"] == pytest.approx(clear["tc1"] + conditions.fast + 1.5e-9)
    assert clear["trst"] == pytest.approx(clear["tcf"] + conditions.fast + 2e-9)


def test_latch_gate_reopens_after_closing():
    # a reset lead below the data lead would reopen the gate inside its closing ramp
    conditions = dataclasses.replace(CONDITIONS_1V80, data_lead=2e-9, reset_lead=1e-9)
    data = parameters("sky130_fd_sc_hd__dlxtp_1", measure.Point("D", 0.01, 0.001, 2e-9),
                      conditions)
    assert data["tg1"] == pytest.approx(0.2e-9 + conditions.fast)
    assert data["td1"] == pytest.approx(data["tg1"] + 2e-9)


# -----------------------------------------------------------------------------
# Lead rule
# -----------------------------------------------------------------------------

HEADER = {"default_max_transition": 1.5}


def test_probe_faster_than_1v80_keeps_the_default_leads():
    record = nominal.leads(0.45e-9, 0.4652e-9)
    assert record["ratio"] == 1.0
    assert (record["data_s"], record["reset_s"]) == (measure.DATA_LEAD, measure.RESET_LEAD)
    assert record["probe_delay_s"] == 0.45e-9 and record["probe_delay_1v80_s"] == 0.4652e-9


def test_probe_slower_than_1v80_scales_leads_and_window():
    record = nominal.leads(0.4652e-9 * 1.001, 0.4652e-9)
    assert record["ratio"] == pytest.approx(1.001)
    assert record["data_s"] == pytest.approx(0.4004e-9)
    assert record["reset_s"] == pytest.approx(0.6006e-9)

    conditions = measure.apply_leads(CONDITIONS_1V80, {"leads": record})
    assert (conditions.data_lead, conditions.reset_lead) == (record["data_s"], record["reset_s"])
    ramp = conditions.full_ramp(0.122474)
    base = nominal.window(conditions, HEADER, 0.551157, 0.122474, 0.0166006, 1.0)
    longer = nominal.window(conditions, HEADER, 0.551157, 0.122474, 0.0166006, record["ratio"])
    assert longer - ramp == pytest.approx(1.001 * (base - ramp))


def test_window_follows_the_ratio_alone():
    low = dataclasses.replace(CONDITIONS_1V80, vdd=1.0)
    assert nominal.window(low, HEADER, 0.551157, 0.01, 0.0005, 1.0) == \
        nominal.window(CONDITIONS_1V80, HEADER, 0.551157, 0.01, 0.0005, 1.0)


def test_record_without_leads_fails_in_one_line():
    record = {"cell": "sky130_fd_sc_hd__dfrtp_4", "corner": "tt_025C_1v80", "arcs": []}
    with pytest.raises(kit.StepError) as error:
        measure.apply_leads(CONDITIONS_1V80, record)
    assert str(error.value) == (
        "nominal record of sky130_fd_sc_hd__dfrtp_4 at tt_025C_1v80 holds no stimulus leads: "
        "run urvary nominal --corner tt_025C_1v80 sky130_fd_sc_hd__dfrtp_4 again")


def test_probe_at_1v80_is_one_deck():
    decks = nominal.probe_decks("sky130_fd_sc_hd__dlxtp_1", PORTS, CONDITIONS_1V80)
    low = nominal.probe_decks("sky130_fd_sc_hd__dlxtp_1", PORTS,
                              dataclasses.replace(CONDITIONS_1V80, vdd=1.0))
    assert len(decks) == 1 and len(low) == 2
    assert low[1][1].text == decks[0][1].text


# -----------------------------------------------------------------------------
# Leads at 1.0 V
# -----------------------------------------------------------------------------

# clock-to-Q fall of the first kit slew and load, 1.0 V against 1.8 V
RATIOS_1V00 = {"sky130_fd_sc_hd__dfrtp_4": 10.31, "sky130_fd_sc_hd__dlxtp_1": 8.75}


@pytest.fixture(scope="module")
def build(tmp_path_factory, extracted):
    root = tmp_path_factory.mktemp("build")
    kit.setup(root)
    return root


def conditions_1v00(build: Path) -> measure.Conditions:
    return measure.Conditions.from_header(kit.load_header(build), "tt_025C_1v00", 1.0, 25.0,
                                          build / "kit" / "models_tt.spice", nominal.NOMINAL_STEP)


@pytest.fixture(scope="module")
def leads_1v00(build, extracted):
    return {cell_name: nominal.probe(cell_name, extracted / f"{cell_name}.spice",
                                     conditions_1v00(build), build)
            for cell_name in RATIOS_1V00}


@pytest.mark.parametrize("cell_name", list(RATIOS_1V00))
def test_probe_ratio_at_1v00(leads_1v00, cell_name):
    record = leads_1v00[cell_name]
    assert record["ratio"] == pytest.approx(RATIOS_1V00[cell_name], rel=0.02)
    assert record["data_s"] == pytest.approx(measure.DATA_LEAD * record["ratio"])


def nominal_points(build, extracted, record, cell_name, arc):
    """Three points of the arc at 1.0 V with the probe's leads and window."""
    header = kit.load_header(build)
    conditions = measure.apply_leads(conditions_1v00(build), {"leads": record})
    slews, loads = (sorted(values) for values in kit.kit_indices(cell_name)[arc])
    picks = [(slews[k], loads[k]) for k in (0, len(slews) // 2, len(slews) - 1)]
    (chunk, deck), = nominal.point_decks(cell_name, arc, extracted / f"{cell_name}.spice",
                                         conditions, header, max(loads), picks, record["ratio"])
    return measure.read_points(spice.run_deck(deck, build), cell_name, chunk, conditions)


ARCS = [(cell_name, arc.related_pin) for cell_name in RATIOS_1V00
        for arc in measure.cell(cell_name).arcs]


@pytest.mark.parametrize("cell_name, arc", ARCS)
def test_nominal_points_at_1v00(build, extracted, leads_1v00, cell_name, arc):
    readings = nominal_points(build, extracted, leads_1v00[cell_name], cell_name, arc)
    assert [reading["failed"] for reading in readings] == [[], [], []]


# The first nominal point of the clock arc is the probe point, whose probe
# deck has the long leads. Both decks are in the cache from the tests above.
@pytest.mark.parametrize("cell_name", list(RATIOS_1V00))
def test_probe_leads_match_long_leads(build, extracted, leads_1v00, cell_name):
    netlist = extracted / f"{cell_name}.spice"
    clock = measure.cell(cell_name).clock
    first, *_ = nominal_points(build, extracted, leads_1v00[cell_name], cell_name, clock)
    (conditions, deck), _ = nominal.probe_decks(cell_name, netlist, conditions_1v00(build))
    point = nominal.probe_point(cell_name)
    long, = measure.read_points(spice.run_deck(deck, build), cell_name, [point], conditions)
    for table, value in long["values"].items():
        assert first["values"][table] == pytest.approx(value, rel=0.01), table


if __name__ == "__main__":
    print(json.dumps(digests(CONDITIONS_1V80), indent=1))
