# -----------------------------------------------------------------------------
# test_extra.py: mapped designs and kit cells outside the fixed list
# -----------------------------------------------------------------------------

import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from urvary import extra, kit, liberty, measure, sta

ROOT    = Path(__file__).resolve().parents[1]
CASES   = ROOT / "tests" / "cases"
MIXED   = CASES / "ops" / "mixed"
CORNER  = "tt_025C_1v80"
FLOP    = "sky130_fd_sc_hd__dfrtp_4"
AOI     = "sky130_fd_sc_hd__a2bb2oi_1"
TIE     = "sky130_fd_sc_hd__conb_1"
NOCELL  = "sky130_fd_sc_hd__nocell_1"
DIODE   = "sky130_fd_sc_hd__diode_2"
HALF    = "sky130_fd_sc_hd__ha_1"
BUFFER  = "sky130_fd_sc_hd__ebufn_1"
A2BB2OI = "(A1_N&!B1) | (A1_N&!B2) | (A2_N&!B1) | (A2_N&!B2)"
XOR2    = "(A&!B) | (!A&B)"


# ----------------------------------------------------------- side levels

@pytest.mark.parametrize("name", measure.COMBINATIONAL)
def test_generated_gate_matches_the_fixed_definition(name):
    fixed = measure.CELLS[name]
    made = extra.gate_cell(name, fixed.inputs, fixed.output, fixed.function)
    assert made.sides == fixed.sides and made.arcs == fixed.arcs


@pytest.mark.parametrize("order, levels", [
    (("A1_N", "A2_N", "B1", "B2"), {"A1_N": 0, "A2_N": 1, "B2": 1}),
    (("B2", "B1", "A2_N", "A1_N"), {"B2": 1, "A2_N": 0, "A1_N": 1}),
])
def test_first_sensitising_state_follows_the_pin_order(order, levels):
    assert extra.side_levels(A2BB2OI, order, "B1") == (levels, "negative_unate")


@pytest.mark.parametrize("order", [("A", "B"), ("B", "A")])
def test_xor_is_non_unate_and_timed_at_the_first_state(order):
    assert extra.side_levels(XOR2, order, "A") == ({"B": 0}, "positive_unate")
    assert extra.side_levels("!" + XOR2, order, "A") == ({"B": 0}, "negative_unate")
    assert extra.timing_sense(XOR2, order, "A") == "non_unate"


def test_senses_of_a2bb2oi():
    inputs = ("A1_N", "A2_N", "B1", "B2")
    senses = [extra.timing_sense(A2BB2OI, inputs, pin) for pin in inputs]
    assert senses == ["positive_unate"] * 2 + ["negative_unate"] * 2
    made = extra.gate_cell(AOI, inputs, "Y", A2BB2OI)
    assert made.arc("A1_N").cause == (("rise", "rise"), ("fall", "fall"))
    assert made.arc("B2").cause == measure.NEGATIVE


@pytest.mark.parametrize("text, reason", [
    ("(A&B", "unbalanced"), ("A&", "ends where an operand"), ("A#B", "unknown symbol"),
    ("A)B", "unexpected"), ("", "empty function")])
def test_garbled_function_fails(text, reason):
    with pytest.raises(extra.ExtraError, match=reason):
        extra.parse_function(text)


def test_function_blind_to_an_input_fails():
    with pytest.raises(extra.ExtraError, match="no side state lets B switch"):
        extra.side_levels("A | (B & !B)", ("A", "B"), "B")
    with pytest.raises(extra.ExtraError, match="names C, not an input"):
        extra.gate_cell("made_up", ("A", "B"), "Y", "A & C")


def test_stepped_side_levels_in_the_capacitance_deck(tmp_path):
    # A2_N rests at 0 in A1_N's slot and at 1 in B1's and B2's
    made = extra.gate_cell(AOI, ("A1_N", "A2_N", "B1", "B2"), "Y", A2BB2OI)
    conditions = measure.Conditions(CORNER, 1.8, 25.0, tmp_path, 0.6, 1.0, 50, 50, 20, 80,
                                    5e-12)
    ramp = conditions.full_ramp(0.1)
    schedule, time = {}, 1e-9
    for pin, _ in made.cap_state:
        schedule[pin] = (time, time + ramp + 1e-9)
        time += 2 * (ramp + 1e-9) + 1e-9
    wave = measure._stepped_wave(made, "A2_N", schedule, ramp, conditions)
    times = [point[0] for point in wave]
    assert times == sorted(times) and len(set(times)) == len(times)

    def level(at):
        return next(volts for when, volts in reversed(wave) if when <= at)
    assert level(schedule["A1_N"][0]) == 0.0
    assert level(schedule["A2_N"][0] + ramp) == 1.8
    assert level(schedule["B1"][0]) == level(schedule["B2"][0]) == 1.8


# -------------------------------------------------------- classification

def test_cell_without_kit_netlist_fails():
    with pytest.raises(extra.ExtraError, match=f"^cell {NOCELL} has no kit netlist in "):
        extra.classify(NOCELL)


@pytest.mark.parametrize("name, reason", [("sky130_fd_sc_hd__dfxtp_1", "is sequential")])
def test_cells_outside_the_handled_kinds_fail(name, reason):
    with pytest.raises(extra.ExtraError, match=reason):
        extra.classify(name)


def test_diode_is_an_input_only_cell():
    kind, cell_def = extra.classify(DIODE)
    assert kind == "input"
    assert (cell_def.inputs, cell_def.arcs, cell_def.output) == (("DIODE",), (), "")
    assert cell_def.cap_state == (("DIODE", {}),)


def test_full_adder_gets_one_view_per_output():
    kind, views = extra.classify("sky130_fd_sc_hd__fa_1")
    assert kind == "gate" and [view.output for view in views] == ["COUT", "SUM"]
    carry, total = views
    assert [arc.timing_sense for arc in carry.arcs] == ["positive_unate"] * 3
    assert [arc.timing_sense for arc in total.arcs] == ["non_unate"] * 3
    assert dict(carry.sides)["A"] == {"B": 0, "CIN": 1}
    assert dict(total.sides)["CIN"] == {"A": 0, "B": 0}
    assert extra.design_arcs({"fa": views})["fa"][3] == ("A", "SUM", ("rise", "fall"))


def test_kit_index_values_per_output():
    indices = extra.output_indices(HALF)
    assert sorted(indices) == ["COUT", "SUM"]
    assert all(sorted(pins) == ["A", "B"] for pins in indices.values())
    with pytest.raises(extra.ExtraError, match=f"no cell {NOCELL} in the "):
        extra.output_indices(NOCELL)


def test_tie_outputs_leave_out_input_pins():
    records = {TIE: {"pins": [{"name": "HI", "direction": "output"}]},
               DIODE: {"pins": [{"name": "DIODE", "direction": "input"}]}}
    assert extra.tie_outputs(records) == {TIE: ("HI",), DIODE: ()}


def test_tie_and_tap_get_pins_only():
    kind, record = extra.classify(TIE)
    assert kind == "plain"
    assert record["pins"] == [{"name": "HI", "direction": "output", "function": "1"},
                              {"name": "LO", "direction": "output", "function": "0"}]
    kind, record = extra.classify("sky130_fd_sc_hd__tapvpwrvgnd_1")
    assert (kind, record["pins"], record["ports"]) == ("plain", [], ["VGND", "VPWR"])


# ------------------------------------------------------------ folder rule

@pytest.mark.parametrize("files, reason", [
    (("synth.ys", "mapped.v"), "holds both synth.ys and mapped.v: keep one"),
    ((), "holds neither synth.ys (RTL) nor mapped.v (mapped netlist)")])
def test_folder_rule(tmp_path, files, reason):
    for name in files:
        (tmp_path / name).write_text("\n")
    with pytest.raises(sta.StaError, match=re.escape(f"design folder {tmp_path} {reason}")):
        sta.design_form(tmp_path)
    assert sta.design_form(MIXED) == "mapped"
    assert sta.design_form(CASES / "sta" / "pipeline") == "rtl"


# ------------------------------------------------------- ops on the case

def urvary(build, *args):
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    environment.setdefault("URVARY_JOBS", "3")
    return subprocess.run([sys.executable, "-m", "urvary.cli", "--build", str(build), *args],
                          cwd=ROOT, env=environment, capture_output=True, text=True,
                          timeout=1800)


def stops_with(run, line):
    output = run.stdout + run.stderr
    assert run.returncode != 0, output
    assert "Traceback" not in output
    assert run.stderr.strip().splitlines()[-1].startswith(f"Error: {line}"), output


def nominal_build(folder):
    """Kit header and the project's own dfrtp_4 nominal file from the cases."""
    kit.setup(folder)
    header = kit.load_header(folder)
    record = json.loads((CASES / "liberty" / "dfrtp_4_nominal.json").read_text())
    liberty.write_file(folder / "lib_nominal" / CORNER / f"{FLOP}.lib",
                       liberty.write_cell_library(header, record))
    return folder


@pytest.fixture(scope="module")
def mixed(tmp_path_factory):
    build = nominal_build(tmp_path_factory.mktemp("mixed"))
    run = urvary(build, "ops", "--design", str(MIXED))
    assert run.returncode == 0, run.stdout + run.stderr
    return build, run, json.loads((build / "ops" / f"{CORNER}.json").read_text())


def test_mixed_design_gives_operating_points(mixed):
    _, run, ops = mixed
    arcs = sorted((arc["instance"], arc["from"], tuple(sorted(arc["slew"])))
                  for arc in ops["arcs"])
    both = ("fall", "rise")
    assert arcs == [("g0", "A1_N", both), ("g0", "A2_N", both), ("g0", "B1", both),
                    ("g0", "B2", both), ("r0", "CLK", ("rise",)), ("r0", "RESET_B", ("fall",)),
                    ("r1", "CLK", ("rise",))]
    assert ops["held"] == [{"instance": "r1", "cell": FLOP, "from": "RESET_B", "to": "Q"}]
    assert run.stdout.strip() == "7 arcs from mixed, 1 held by ties"


def test_extra_types_stay_out_of_the_library(mixed):
    build, _, _ = mixed
    written = sorted(path.name for path in (build / "lib_extra" / CORNER).glob("*.lib"))
    assert written == sorted(f"sky130_fd_sc_hd__{name}.lib" for name in
                             ("a2bb2oi_1", "conb_1", "decap_3", "tapvpwrvgnd_1"))
    assert not (build / "lib").exists()
    assert sorted(path.name for path in (build / "lib_nominal" / CORNER).iterdir()) == \
        [f"{FLOP}.lib"]


def test_extra_gate_file_reads_back(mixed):
    build, _, _ = mixed
    tables = liberty.read_tables((build / "lib_extra" / CORNER / f"{AOI}.lib").read_text())
    assert list(tables["cells"]) == [AOI]
    for pin, sense in (("A1_N", "positive_unate"), ("B2", "negative_unate")):
        text = (build / "lib_extra" / CORNER / f"{AOI}.lib").read_text()
        block = text[text.index(f'related_pin : "{pin}"'):]
        assert block.split("\n")[1].strip() == f'timing_sense : "{sense}";'


def test_cell_without_kit_netlist_stops_the_run(tmp_path):
    build = nominal_build(tmp_path / "build")
    stops_with(urvary(build, "ops", "--design", str(CASES / "ops" / "mixed_nocell")),
               f"cell {NOCELL} has no kit netlist in ")
    assert not (build / "ops" / f"{CORNER}.json").exists()


def copy_design(tmp_path, netlist=MIXED / "mapped.v", sdc=MIXED / "mixed.sdc"):
    design = tmp_path / "mixed"
    design.mkdir()
    if netlist:
        shutil.copy(netlist, design / "mapped.v")
    if sdc:
        shutil.copy(sdc, design / "mixed.sdc")
    return design


def test_garbled_netlist_stops_at_yosys(tmp_path, mixed):
    build, _, _ = mixed
    design = copy_design(tmp_path, netlist=CASES / "ops" / "mixed_garbled.v")
    stops_with(urvary(build, "ops", "--design", str(design)),
               "yosys failed: ")


def test_missing_netlist_or_sdc_stops(tmp_path, mixed):
    build, _, _ = mixed
    design = copy_design(tmp_path, netlist=None)
    stops_with(urvary(build, "ops", "--design", str(design)),
               f"design folder {design} holds neither synth.ys (RTL) nor mapped.v")
    shutil.copy(MIXED / "mapped.v", design / "mapped.v")
    (design / "mixed.sdc").unlink()
    stops_with(urvary(build, "ops", "--design", str(design)), f"missing file {design}/mixed.sdc")


def test_garbled_sdc_stops_at_sta(tmp_path, mixed):
    # the gate's runs come from the cache of the first run
    build, _, ops = mixed
    design = copy_design(tmp_path, sdc=CASES / "sta" / "garbled.sdc")
    stops_with(urvary(build, "ops", "--design", str(design)), "sta failed")
    assert json.loads((build / "ops" / f"{CORNER}.json").read_text()) == ops


# ---------------------------------------------------- gate-built designs

GATES = ("inv_1", "nand2_1", "nor2_1")


def gate_build(folder):
    """nominal_build with the released gates, whose nominal tables ops reads."""
    nominal_build(folder)
    for name in GATES:
        shutil.copy(ROOT / "lib" / "sky130_fd_sc_hd" / CORNER / f"sky130_fd_sc_hd__{name}.lib",
                    folder / "lib_nominal" / CORNER)
    return folder


def held_and_timed(ops):
    held = sorted((item["instance"], item["from"]) for item in ops.get("held", []))
    timed = sorted((arc["instance"], arc["from"]) for arc in ops["arcs"])
    return held, timed


# ------------------------------------------------------- input-only cells

@pytest.fixture(scope="module")
def diode(tmp_path_factory):
    build = gate_build(tmp_path_factory.mktemp("diode"))
    run = urvary(build, "ops", "--design", str(CASES / "ops" / "diode"))
    assert run.returncode == 0, run.stdout + run.stderr
    return build, json.loads((build / "ops" / f"{CORNER}.json").read_text())


def test_diode_file_holds_its_input_pin(diode):
    build, ops = diode
    text = (build / "lib_extra" / CORNER / f"{DIODE}.lib").read_text()
    pins = liberty.read_tables(text)["cells"][DIODE]["pins"]
    assert list(pins) == ["DIODE"]
    body = text[text.index(f'cell ("{DIODE}")'):]
    assert "timing ()" not in body and 'direction : "input";' in body
    assert ("d0", "DIODE") not in [(arc["instance"], arc["from"]) for arc in ops["arcs"]]


def test_diode_loads_its_net(diode):
    # u0 drives the nand2 A pin, the flop's D pin and the diode
    build, ops = diode
    libraries = sorted((build / "lib_nominal" / CORNER).glob("*.lib")) + \
        sorted((build / "lib_extra" / CORNER).glob("*.lib"))
    caps = sta.pin_capacitances(libraries, [DIODE, FLOP, "sky130_fd_sc_hd__nand2_1"])
    arc = next(arc for arc in ops["arcs"] if arc["instance"] == "u0")
    for edge in ("rise", "fall"):
        fanout = caps[("sky130_fd_sc_hd__nand2_1", "A")][edge] + caps[(FLOP, "D")][edge]
        assert arc["output_load"][edge] == pytest.approx(fanout + caps[(DIODE, "DIODE")][edge],
                                                         abs=2e-6)
        assert caps[(DIODE, "DIODE")][edge] > 0.0005


def test_diode_capacitance_against_its_junction_by_hand(diode):
    """Charge over the 0 to 1.8 V swing: the wiring capacitors on DIODE in the
    extracted netlist plus the area and sidewall junction of the pw2nd diode.

    Junction figures of the tt section (ndiode model of the sky130 combined
    models): cj 1.35 fF/um2, mj 0.44, pb 0.729 V, cjsw 0.036 fF/um, mjsw
    0.0009, php 0.2 V. The models scale lengths by 1 um. The 5 C between 25 C
    and the model's 30 C moves cj by 0.4 %, which is left out.
    """
    build, _ = diode
    netlist = (build / "extracted_extra" / f"{DIODE}.spice").read_text()
    junction = re.search(r"^X0 VNB DIODE \S+ perim=(\S+) area=(\S+)$", netlist, re.M)
    wires = re.findall(r"^Cw\d+ (?:DIODE \S+|\S+ DIODE) (\S+)$", netlist, re.M)
    assert junction and wires

    def charge(zero_bias, potential, grading, volts=1.8):
        return zero_bias * potential / (1 - grading) * \
            ((1 + volts / potential) ** (1 - grading) - 1)

    perimeter, area = (float(value) for value in junction.groups())
    total = sum(float(value) for value in wires) * 1.8 + \
        charge(1.35e-15 * area, 0.729, 0.44) + charge(3.6001e-17 * perimeter, 0.2, 0.0009)
    hand = total / 1.8 * 1e12

    text = (build / "lib_extra" / CORNER / f"{DIODE}.lib").read_text()
    written = liberty.read_tables(text)["cells"][DIODE]["pins"]["DIODE"]
    for edge in ("rise", "fall"):
        assert written[f"{edge}_capacitance"] == pytest.approx(hand, rel=0.02)


def test_cap_deck_of_a_cell_without_output_has_no_load(tmp_path):
    cell_def = extra.input_cell(DIODE, ("DIODE",))
    conditions = measure.Conditions(CORNER, 1.8, 25.0, tmp_path, 0.6, 1.0, 50, 50, 20, 80,
                                    5e-12)
    netlist = tmp_path / "diode.spice"
    netlist.write_text(f".subckt {DIODE} DIODE VGND VNB VPB VPWR\n.ends\n")
    with pytest.MonkeyPatch.context() as patch:
        patch.setitem(measure.EXTRA, DIODE, cell_def)
        deck, _ = measure.cap_deck(DIODE, netlist, conditions, 0.1, "diode")
    assert "cload" not in deck.text and "* no output" in deck.text
    assert deck.expect == ["c_diode_r", "c_diode_f"]


@pytest.mark.parametrize("values, failed, reason", [
    ({"c_diode_r": -1.7e-15}, ["c_diode_f"], "capacitance run failed: c_diode_f"),
    ({"c_diode_r": 1.7e-15, "c_diode_f": 1.7e-15}, [], "charge of the wrong sign"),
    ({"c_diode_r": -1.7e-15, "c_diode_f": -1e-30}, [], "charge of the wrong sign")])
def test_diode_capacitance_run_that_fails_or_gives_the_wrong_sign(values, failed, reason):
    conditions = measure.Conditions(CORNER, 1.8, 25.0, Path("."), 0.6, 1.0, 50, 50, 20, 80,
                                    5e-12)
    result = measure.Result(values, failed, "key")
    with pytest.MonkeyPatch.context() as patch:
        patch.setitem(measure.EXTRA, DIODE, extra.input_cell(DIODE, ("DIODE",)))
        with pytest.raises(measure.SpiceError, match=reason):
            measure.read_caps(result, DIODE, conditions)


def test_diode_without_extracted_netlist_fails(tmp_path):
    build = nominal_build(tmp_path / "build")
    with pytest.MonkeyPatch.context() as patch:
        patch.setitem(measure.EXTRA, DIODE, extra.input_cell(DIODE, ("DIODE",)))
        with pytest.raises(kit.StepError, match="diode_2.spice missing: run urvary extract"):
            extra.input_record(DIODE, CORNER, 1.8, 25.0, build, {}, build / f"{DIODE}.spice")


# ---------------------------------------------------- ties through gates

def test_tie_carried_through_gates_is_held(tmp_path):
    build = gate_build(tmp_path / "build")
    run = urvary(build, "ops", "--design", str(CASES / "ops" / "carried"))
    assert run.returncode == 0, run.stdout + run.stderr
    held, timed = held_and_timed(json.loads((build / "ops" / f"{CORNER}.json").read_text()))
    assert held == [("g0", "B"), ("g1", "A"), ("g1", "B"), ("u0", "A"), ("u1", "A")]
    assert timed == [("g0", "A"), ("r0", "CLK"), ("r0", "RESET_B"), ("u2", "A")]
    assert run.stdout.strip() == "4 arcs from carried, 5 held by ties"


def test_constant_that_no_tie_explains_stops(tmp_path):
    # set_case_analysis holds the reset, which no tie drives
    build = gate_build(tmp_path / "build")
    design = tmp_path / "carried"
    design.mkdir()
    shutil.copy(CASES / "ops" / "carried" / "mapped.v", design)
    shutil.copy(CASES / "ops" / "carried_case.sdc", design / "carried.sdc")
    stops_with(urvary(build, "ops", "--design", str(design)),
               "r0 RESET_B -> Q: held constant, but no tie output drives r0, directly or "
               "through gates whose every arc is held")


# ---------------------------------------------------- gates with two outputs

@pytest.fixture(scope="module")
def adder(tmp_path_factory):
    build = gate_build(tmp_path_factory.mktemp("adder"))
    run = urvary(build, "ops", "--design", str(CASES / "ops" / "adder"))
    assert run.returncode == 0, run.stdout + run.stderr
    return build, run, json.loads((build / "ops" / f"{CORNER}.json").read_text())


def test_adder_gives_operating_points_on_both_outputs(adder):
    _, run, ops = adder
    arcs = sorted((arc["instance"], arc["from"], arc["to"]) for arc in ops["arcs"]
                  if arc["instance"] == "h0")
    assert arcs == [("h0", "A", "COUT"), ("h0", "A", "SUM"), ("h0", "B", "COUT"),
                    ("h0", "B", "SUM")]
    assert run.stdout.strip() == "7 arcs from adder"
    for output in ("COUT", "SUM"):
        assert re.search(rf"ha_1 A to {output}: \d+ points", run.stderr)


def test_adder_file_holds_both_outputs(adder):
    build, _, _ = adder
    text = (build / "lib_extra" / CORNER / f"{HALF}.lib").read_text()
    tables = liberty.read_tables(text)["cells"][HALF]["tables"]
    arcs = {(table["pin"], table["related_pin"]) for table in tables}
    assert arcs == {("COUT", "A"), ("COUT", "B"), ("SUM", "A"), ("SUM", "B")}
    for pin, sense in (("COUT", "positive_unate"), ("SUM", "non_unate")):
        block = text[text.index(f'pin ("{pin}")'):]
        assert block[block.index("related_pin"):].split("\n")[1].strip() == \
            f'timing_sense : "{sense}";'


@pytest.mark.parametrize("output, group, side", [
    ("SUM", "cell_rise", 0.0), ("SUM", "rise_transition", 0.0),
    ("COUT", "cell_fall", 1.8), ("COUT", "fall_transition", 1.8)])
def test_adder_tables_against_a_second_deck(adder, output, group, side):
    """A ramp on A with B at its side level, in a deck written here, at the
    table's 0.0531 ns slew and its load nearest 10 fF."""
    build, _, _ = adder
    text = (build / "lib_extra" / CORNER / f"{HALF}.lib").read_text()
    table = next(table for table in liberty.read_tables(text)["cells"][HALF]["tables"]
                 if (table["pin"], table["related_pin"], table["group"], table["figure"])
                 == (output, "A", group, "nominal"))
    row = min(range(len(table["index_1"])), key=lambda at: abs(table["index_1"][at] - 0.0531))
    column = min(range(len(table["index_2"])), key=lambda at: abs(table["index_2"][at] - 0.01))
    slew, load = table["index_1"][row], table["index_2"][column]

    # 20 to 80 % thresholds and a derate of 1 put 60 % of the ramp within the slew
    ramp = slew / 0.6 * 1e-9
    edge = "rise" if group.startswith(("cell_rise", "rise")) else "fall"
    start, end = (0.0, 1.8) if edge == "rise" else (1.8, 0.0)
    node = output.lower()
    if group.startswith("cell_"):
        line = f"trig v(a) val=0.9 {edge}=1 targ v({node}) val=0.9 {edge}=1"
    else:
        first, last = (0.36, 1.44) if edge == "rise" else (1.44, 0.36)
        line = f"trig v({node}) val={first} {edge}=1 targ v({node}) val={last} {edge}=1"
    deck = build / f"second_{output}_{group}.sp"
    deck.write_text(
        f"* second deck, ha_1 A to {output}\n"
        f".include {build / 'kit' / 'models_tt.spice'}\n"
        f".include {build / 'extracted_extra' / f'{HALF}.spice'}\n"
        ".temp 25\n"
        "vpwr vpwr 0 1.8\nvgnd vgnd 0 0\n"
        f"va a 0 pwl(0 {start} 1n {start} {1e-9 + ramp:.6e} {end})\n"
        f"vb b 0 {side}\n"
        f"xdut a b vgnd vgnd vpwr vpwr cout sum {HALF}\n"
        f"cl {node} 0 {load:.6e}p\n"
        f".control\ntran 1p 4n\nmeas tran figure {line}\n"
        "echo \"figure = $&figure\"\n.endc\n.end\n")
    run = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True,
                         timeout=300)
    found = re.search(r"^figure = (\S+)$", run.stdout, re.M)
    assert run.returncode == 0 and found, run.stdout + run.stderr
    assert float(found.group(1)) * 1e9 == pytest.approx(table["values"][row][column], rel=0.02)


def test_output_without_kit_tables_fails():
    views = extra.classify(HALF)[1]
    stray = measure.dataclasses.replace(views[1], output="CARRY")
    with pytest.raises(extra.ExtraError, match=f"{HALF}: output CARRY has no delay tables"):
        extra.characterise((views[0], stray), CORNER, 1.8, 25.0, Path("."), {}, Path("."))


# ------------------------------------------------------ three-state outputs

def test_three_state_buffer_times_its_data_input_only():
    kind, (view,) = extra.classify(BUFFER)
    assert kind == "gate" and view.output == "Z" and view.inputs == ("A", "TE_B")
    assert [arc.related_pin for arc in view.arcs] == ["A"]
    assert view.sides == (("A", {"TE_B": 0}),)
    assert view.cap_state == (("A", {"TE_B": 0}), ("TE_B", {"A": 0}))
    off = extra.off_cell(view, "(TE_B)")
    assert off.inputs == ("A", "TE_B", "Z") and off.cap_state == (("Z", {"A": 0, "TE_B": 1}),)


@pytest.mark.parametrize("function, three_state, reason", [
    ("A", "TE_B | !TE_B", "three_state 'TE_B | !TE_B' is never false"),
    ("A", "EN", "names EN, not an input"),
    ("A & TE_B", "TE_B", "TE_B is in both the function and the three_state expression"),
    ("A", "TE_B +", "ends where an operand is expected")])
def test_garbled_three_state_fails(function, three_state, reason):
    with pytest.raises(extra.ExtraError, match=re.escape(reason)):
        extra.three_state_cell(BUFFER, ("A", "TE_B"), "Z", function, three_state)


def test_three_state_that_never_floats_fails():
    view = extra.three_state_cell(BUFFER, ("A", "TE_B"), "Z", "A", "TE_B & !TE_B")
    with pytest.raises(extra.ExtraError, match="is never true"):
        extra.off_cell(view, "TE_B & !TE_B")


@pytest.fixture(scope="module")
def tristate(tmp_path_factory):
    build = gate_build(tmp_path_factory.mktemp("tristate"))
    run = urvary(build, "ops", "--design", str(CASES / "ops" / "tristate"))
    assert run.returncode == 0, run.stdout + run.stderr
    return build, json.loads((build / "ops" / f"{CORNER}.json").read_text())


def buffer_pin(build):
    text = (build / "lib_extra" / CORNER / f"{BUFFER}.lib").read_text()
    block = text[text.index('pin ("Z")'):]
    return liberty.read_tables(text)["cells"][BUFFER]["pins"]["Z"], block


def test_three_state_file_and_operating_points(tristate):
    build, ops = tristate
    pin, block = buffer_pin(build)
    assert 'three_state : "(TE_B)";' in block[:block.index("timing ()")]
    assert pin["rise_capacitance"] > 0.001 and pin["fall_capacitance"] > 0.001
    assert sorted((arc["from"], arc["to"]) for arc in ops["arcs"] if arc["instance"] == "b0") \
        == [("A", "Z")]


def test_three_state_load_holds_its_own_capacitance(tristate):
    # OpenSTA adds the driver's own Z capacitance to the load of its net
    build, ops = tristate
    libraries = sorted((build / "lib_nominal" / CORNER).glob("*.lib")) + \
        sorted((build / "lib_extra" / CORNER).glob("*.lib"))
    caps = sta.pin_capacitances(libraries, [BUFFER, FLOP, "sky130_fd_sc_hd__inv_1"])
    arc = next(arc for arc in ops["arcs"] if arc["instance"] == "b0")
    for edge in ("rise", "fall"):
        fanout = caps[("sky130_fd_sc_hd__inv_1", "A")][edge] + caps[(FLOP, "D")][edge]
        assert arc["output_load"][edge] == pytest.approx(fanout + caps[(BUFFER, "Z")][edge],
                                                         abs=2e-6)


def test_load_without_the_drivers_capacitance_fails():
    fanout = sta.Fanout("n_bus")
    fanout.wire = 0.0
    fanout.pins.append(("sky130_fd_sc_hd__inv_1", "A"))
    caps = {("sky130_fd_sc_hd__inv_1", "A"): {"rise": 0.002, "fall": 0.002},
            (BUFFER, "Z"): {"rise": 0.003, "fall": 0.003}}
    instances = {"b0": BUFFER}
    sta.check_loads({"b0/Z": fanout}, caps, {("b0/Z", "rise"): 0.005}, instances=instances)
    with pytest.raises(sta.StaError, match="b0/Z rise load 0.005000000 pF differs"):
        sta.check_loads({"b0/Z": fanout}, caps, {("b0/Z", "rise"): 0.005})
    with pytest.raises(sta.StaError, match="differs from fanout sum 0.005000000 pF"):
        sta.check_loads({"b0/Z": fanout}, caps, {("b0/Z", "rise"): 0.0050011},
                        instances=instances)


def test_three_state_capacitance_against_small_signal_runs(tristate):
    """Z with the driver off (A low, TE_B high) in a deck written here: the
    small-signal capacitance at 1 MHz every 50 mV from 0 to 1.8 V, averaged
    by the trapezoid rule, is the charge over the swing that pin_cap.sp takes."""
    build, _ = tristate
    biases = [round(0.05 * step, 2) for step in range(37)]
    sweep = "".join(f"alter vz dc = {volts}\nac lin 1 1e6 1e6\n"
                    f"let c = imag(i(vz)) / (2 * pi * 1e6)\necho \"c {volts} = $&c\"\n"
                    for volts in biases)
    deck = build / "second_off.sp"
    deck.write_text(
        "* second deck, ebufn_1 Z with the driver off\n"
        f".include {build / 'kit' / 'models_tt.spice'}\n"
        f".include {build / 'extracted_extra' / f'{BUFFER}.spice'}\n"
        ".temp 25\n"
        "vpwr vpwr 0 1.8\nvgnd vgnd 0 0\nva a 0 0\nvte te_b 0 1.8\nvz z 0 dc 0 ac 1\n"
        f"xdut a te_b vgnd vgnd vpwr vpwr z {BUFFER}\n"
        f".control\n{sweep}.endc\n.end\n")
    run = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True,
                         timeout=300)
    found = [re.search(rf"^c {volts} = (\S+)$", run.stdout, re.M) for volts in biases]
    assert run.returncode == 0 and all(found), run.stdout + run.stderr
    values = [abs(float(match.group(1))) * 1e12 for match in found]
    average = sum(low + high for low, high in zip(values, values[1:])) / 2 / (len(values) - 1)
    pin, _ = buffer_pin(build)
    assert pin["capacitance"] == pytest.approx(average, rel=0.05)
