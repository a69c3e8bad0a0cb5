# -----------------------------------------------------------------------------
# test_budget.py: dry-run counts, cost model and budget choice
# -----------------------------------------------------------------------------

import json
import math
import re
import shutil
from pathlib import Path

import pytest
import click
from click.testing import CliRunner

from urvary import budget, cli, coarse, measure, montecarlo, nominal, paths, spice
from urvary.spice import Count

CASES = Path(__file__).parent / "cases"
CELL = "sky130_fd_sc_hd__dfrtp_4"
CORNER = "tt_025C_1v80"
PORTS = "CLK D RESET_B VGND VNB VPB VPWR Q"
OPS = {"corner": CORNER, "design": "pipeline", "arcs": [
    {"instance": "stage0", "cell": CELL, "from": "CLK", "to": "Q", "slew": {"rise": 0.15},
     "load": 0.004193},
    {"instance": "stage0", "cell": CELL, "from": "RESET_B", "to": "Q",
     "slew": {"fall": 0.067661}, "load": 0.004187},
    {"instance": "sync0", "cell": CELL, "from": "CLK", "to": "Q", "slew": {"rise": 0.15},
     "load": 0.002148},
    {"instance": "sync0", "cell": CELL, "from": "RESET_B", "to": "Q", "slew": {"fall": 0.4},
     "load": 0.002143},
]}
TRAN = re.compile(r"^tran (\S+) (\S+)$", re.M)
BLOCK = re.compile(r"^\* (p\d+): (\w+) to Q", re.M)


def make_build(folder: Path, ops=True, base=True) -> Path:
    (folder / "kit").mkdir(parents=True)
    shutil.copy(CASES / "liberty" / "header.json", folder / "kit" / "header.json")
    (folder / "extracted").mkdir()
    (folder / "extracted" / f"{CELL}.spice").write_text(f".subckt {CELL} {PORTS}\n.ends\n")
    if ops:
        (folder / "ops").mkdir()
        (folder / "ops" / f"{CORNER}.json").write_text(json.dumps(OPS))
    if base:
        # output arcs only, as urvary nominal writes them
        data = json.loads((CASES / "liberty" / "dfrtp_4_nominal.json").read_text())
        data["arcs"] = [arc for arc in data["arcs"] if arc["pin"] == "Q"]
        (folder / "nominal" / CORNER).mkdir(parents=True)
        (folder / "nominal" / CORNER / f"{CELL}.json").write_text(json.dumps(data))
    return folder


class FakeSpice:
    """Stands in for spice.run_decks: counts tran lines and answers every measurement."""

    def __init__(self, fail_first=None, cached_first=False):
        self.decks = self.transients = self.steps = 0
        self.fail_first = fail_first
        self.cached_first = cached_first
        self.calls = 0

    def __call__(self, decks, build, jobs=None, label=None, unit="runs"):
        self.calls += 1
        results = []
        for number, deck in enumerate(decks):
            lines = TRAN.findall(deck.text)
            self.decks += 1
            self.transients += len(lines)
            self.steps += sum(round(float(stop) / float(step)) for step, stop in lines)
            arcs = dict(BLOCK.findall(deck.text))
            values, failed = {}, []
            for name in deck.expect:
                prefix, check = name.rsplit("_", 1)
                if check == "s1":
                    values[name] = 1.8 if arcs[prefix] == "RESET_B" else 0.0
                elif check == "s2":
                    values[name] = 1.8
                elif (self.calls == 1 and number == self.fail_first
                      and name == "p0_" + check):
                    failed.append(name)
                else:
                    values[name] = 1e-10 * (1 + 0.01 * number)
            cached = self.cached_first and number == 0 and self.calls == 1
            results.append(spice.Result(values, failed, cached=cached))
        return results


# Coarse grids of the test nominal, 4 x 4 on every table. The points that
# each stage runs per die, counted by hand:
#   every nominal point   CLK 16, RESET_B 16                               32
#   coarse                CLK {0.01, 0.5, 1.5} x {0.001, 0.2} 6, RESET_B 4  10
#   coarse and worst      CLK 6 + 2, RESET_B 4 + 1                         13
#   design                CLK 2, RESET_B 2                                  4
ENDS_1, ENDS_2 = [0.01, 1.5], [0.001, 0.2]
COARSE = {
    "CLK/cell_rise":           (ENDS_1, ENDS_2, [[0.1, 0.01]]),
    "CLK/cell_fall":           ([0.01, 0.5, 1.5], ENDS_2, [[0.1, 0.01], [0.1, 0.05]]),
    "CLK/rise_transition":     (ENDS_1, ENDS_2, []),
    "CLK/fall_transition":     (ENDS_1, ENDS_2, []),
    "RESET_B/cell_fall":       (ENDS_1, ENDS_2, [[0.5, 0.05]]),
    "RESET_B/fall_transition": (ENDS_1, ENDS_2, [[0.5, 0.05]]),
}
EVERY, FEW, RERUN, DESIGN = 32, 10, 13, 4


def grid_record(cells=(CELL,), coarse_of=COARSE) -> dict:
    index_1, index_2 = [0.01, 0.1, 0.5, 1.5], [0.001, 0.01, 0.05, 0.2]
    zero = [[0.0] * 4 for _ in range(4)]

    def entry(coarse_1, coarse_2, worst):
        return {"index_1": list(index_1), "index_2": list(index_2), "coarse_1": coarse_1,
                "coarse_2": coarse_2, "whole": False, "steps": [], "worst": worst,
                "worst_ratio": 0.5, "error": {name: zero for name in coarse.FIGURES},
                "allowance": {name: zero for name in coarse.FIGURES}}
    return {"generator": coarse.GENERATOR, "corner": CORNER, "run": {},
            "pilot": {"samples": 20, "seed_first": 1000, "seed_last": 1019,
                      "step": montecarlo.STEP_RULE},
            "cells": {name: {key: entry(*value) for key, value in coarse_of.items()}
                      for name in cells}}


def write_grid(folder: Path, record=None) -> Path:
    path = folder / "grid.json"
    path.write_text(json.dumps(record or grid_record()))
    return path


def points_of(build, grid):
    """Nominal, every point and the coarse points of the test cell."""
    base = nominal.load(build, CORNER, CELL)
    tables = montecarlo.nominal_tables(base, CELL)
    grids = montecarlo.coarse_grids(coarse.read_grid(grid, CORNER), grid, CELL, tables)
    return base, montecarlo.whole_points(tables), montecarlo.coarse_points(tables, grids)


# ------------------------------------------------------------------ counts ---


def test_dry_count_equals_the_transients_a_run_prints(tmp_path, monkeypatch):
    build = make_build(tmp_path)
    fake = FakeSpice()
    monkeypatch.setattr(spice, "run_decks", fake)
    base, every, few = points_of(build, write_grid(tmp_path))
    assert (len(every), len(few)) == (EVERY, FEW)

    def chosen(k):
        return every if k == 0 else few

    planned = sum(budget.die_counts(CELL, CORNER, 1.80, 25.0, build, base, chosen, 2,
                                    montecarlo.SEED_BASE), Count())
    run = montecarlo.run_dies(CELL, CORNER, 1.80, 25.0, build, base, chosen, 2,
                              montecarlo.SEED_BASE)
    assert run["retried"] == []
    assert planned == Count(fake.decks, fake.transients, fake.steps)
    assert run["ran"] == planned and run["cached"] == Count()
    assert planned.decks == 2 and planned.transients == EVERY + FEW

    line = cli._count_line(f"{CELL} mc", run["ran"], run["cached"], 1.0)
    printed = re.search(r"ran ([\d,]+) decks, ([\d,]+) transients, ([\d,]+) steps", line)
    assert [int(value.replace(",", "")) for value in printed.groups()] == \
        [planned.decks, planned.transients, planned.steps]


def test_retried_and_cached_decks_are_counted_apart(tmp_path, monkeypatch):
    build = make_build(tmp_path)
    fake = FakeSpice(fail_first=1, cached_first=True)
    monkeypatch.setattr(spice, "run_decks", fake)
    base, _, few = points_of(build, write_grid(tmp_path))
    each = budget.die_counts(CELL, CORNER, 1.80, 25.0, build, base, lambda k: few, 2,
                             montecarlo.SEED_BASE)

    run = montecarlo.run_dies(CELL, CORNER, 1.80, 25.0, build, base, lambda k: few, 2,
                              montecarlo.SEED_BASE)
    retry, = budget.die_counts(CELL, CORNER, 1.80, 25.0, build, base, lambda k: few, 1,
                               montecarlo.SEED_BASE, montecarlo.WINDOW_RETRY)
    assert run["retried"] == [1]
    assert run["cached"] == each[0]
    assert run["ran"] == each[1] + retry
    assert retry.transients == FEW and retry.steps > 2 * each[1].steps
    assert run["ran"] + run["cached"] == Count(fake.decks, fake.transients, fake.steps)


def test_every_stage_against_a_hand_count(tmp_path):
    build = make_build(tmp_path)
    grid = write_grid(tmp_path)
    result = budget.plan(CORNER, 1.80, 25.0, [CELL], build, OPS, 400, [(1e-8, 2e-9)],
                         coarse.read_grid(grid, CORNER), grid)
    rows = {row.stage: row for row in result["rows"]}
    assert [row.stage for row in result["rows"]] == list(budget.STAGES)
    assert {stage: (row.count.decks, row.count.transients) for stage, row in rows.items()
            if stage not in ("nominal", "path")} == {
        "pilot":   (20 + 1, 20 * EVERY + EVERY),
        "library": (380, 380 * FEW),
        "rerun":   (200, 200 * RERUN),
        "design":  (201, 200 * DESIGN + DESIGN)}
    assert rows["nominal"].count.decks == 60
    assert rows["path"].count.decks == 1001

    retry = result["retries"][CELL]
    assert (retry["pilot"].count.transients, retry["library"].count.transients) == (EVERY, FEW)

    # the library's dies alone change with the sample count
    die = (result["totals"][200] - result["totals"][100]) / 100
    assert result["totals"][400] == pytest.approx(result["totals"][100] + 300 * die)
    assert result["totals"][400] == pytest.approx(result["seconds"])
    assert die == pytest.approx(rows["library"].seconds / 380)


def test_first_nominal_round_is_what_refine_asks_first():
    calls = []

    def simulate(points):
        calls.append(len(points))
        return {(s, l): {"cell_rise": 1.0 + s + 2 * l} for s, l in points}

    index = [0.0, 1.0, 2.0, 4.0, 8.0, 16.0, 32.0]
    nominal.refine(simulate, index, index, ("cell_rise",))
    assert calls == [49, len(nominal.candidates(index, index))] == [49, 120]


def test_hand_count_and_core_seconds():
    deck = spice.Deck("* hand\ntran 5.000e-12 1.000000000e-09\nmeas tran x\n"
                      "tran 5.000e-12 2.500000000e-09\n", [])
    count = spice.count_decks([deck, deck, deck])
    assert count == Count(decks=3, transients=6, steps=3 * (200 + 500))
    assert budget.core_seconds(count, budget.Cost(start=0.5, step=2e-4)) == \
        pytest.approx(3 * 0.5 + 2100 * 2e-4)
    assert budget.core_seconds(count, budget.Cost(start=0.5, step=2e-4)) == pytest.approx(1.92)


def test_deck_without_a_transient_is_not_counted_as_zero():
    with pytest.raises(spice.SpiceError, match="no tran line"):
        spice.count_decks([spice.Deck(".tran 1e-13 3.1e-08\n", [], "exported")])


def test_path_count_and_window():
    window = budget.path_window(0.529332 + 3 * 0.014444)
    late = 0.529332 + 3 * 0.014444
    assert window == pytest.approx(2.0e-9)
    assert window >= paths.WINDOW_FACTOR * late * 1e-9 + paths.WINDOW_MARGIN
    # the 10 ns period is held to 1 ns phases, half the window
    lead = budget.launch_lead((CASES / "paths" / "exported.sp").read_text(), "rise", window)
    assert lead == pytest.approx(3.625e-9)
    count = budget.path_count([(lead, window)], 1000, 5e-12)
    assert count == Count(1001, 1001, 1001 * math.ceil((3.625e-9 + 2.0e-9) / 5e-12 - 1e-6))
    assert budget.path_count([(lead, window)] * 2, 1000, 5e-12).decks == 2002


def test_fit_recovers_start_and_step():
    price = budget.Cost(0.4, 3e-4)
    rows = [(Count(1, 1, steps), budget.core_seconds(Count(1, 1, steps), price))
            for steps in (500, 2000, 160000, 270000)]
    found = budget.fit(rows)
    assert found.start == pytest.approx(0.4) and found.step == pytest.approx(3e-4)
    with pytest.raises(budget.BudgetError, match="two lengths"):
        budget.fit(rows[:1] * 3)


# ------------------------------------------------------------------ budget ---


def test_sample_count_just_past_the_budget():
    price = budget.Cost(start=0.5, step=3e-4)
    sample = Count(1, 110, 160000)
    fixed = 1000.0
    totals = {n: fixed + n * budget.core_seconds(sample, price) for n in (100, 200, 400)}
    assert budget.library_samples(totals, totals[400]) == 400
    assert budget.library_samples(totals, math.nextafter(totals[400], 0)) == 200
    assert budget.library_samples(totals, math.nextafter(totals[100], 0)) is None


def test_corner_without_measured_cost_fails(monkeypatch):
    monkeypatch.setattr(budget, "COSTS", {})
    with pytest.raises(budget.BudgetError, match=f"no measured ngspice cost .* at {CORNER}"):
        budget.cost(CORNER, "mc", CELL)


def dry_run(tmp_path, build, *options, cells=(CELL,)):
    return CliRunner().invoke(cli.main, ["--build", str(build), "run", "--dry-run",
                                         "--path-result", str(tmp_path / "no_path.json"),
                                         "--grid", str(tmp_path / "grid.json"), *options,
                                         *cells])


ROW = re.compile(r"^(\w+) +(\S+) +([\d,]+) +([\d,]+) +([\d,]+) +([\d.]+)$", re.M)


def stage_rows(output: str) -> dict:
    return {(stage, name): list(figures) for stage, name, *figures in ROW.findall(output)
            if stage in budget.STAGES}


def test_dry_run_without_cost_fails_in_one_line(tmp_path, monkeypatch):
    build = make_build(tmp_path / "build")
    monkeypatch.setattr(budget, "COSTS", {})
    result = dry_run(tmp_path, build)
    assert result.exit_code == 1
    assert result.output.strip().count("\n") == 0
    assert "no measured ngspice cost" in result.output


@pytest.mark.parametrize("ops, base, missing", [
    (False, True, "ops"),
    (True, False, "nominal"),
])
def test_dry_run_without_its_files_fails_in_one_line(tmp_path, ops, base, missing):
    build = make_build(tmp_path / "build", ops=ops, base=base)
    result = dry_run(tmp_path, build)
    assert result.exit_code == 1
    assert result.output.strip().count("\n") == 0
    assert f"run urvary {missing} first" in result.output


def test_dry_run_prints_every_stage_and_fails_past_the_budget(tmp_path, monkeypatch):
    build = make_build(tmp_path / "build")
    write_grid(tmp_path)
    fake = FakeSpice()
    monkeypatch.setattr(spice, "run_decks", fake)
    result = dry_run(tmp_path, build, "--workers", "8")
    assert result.exit_code == 0, result.output
    assert fake.calls == 0
    rows = stage_rows(result.output)
    assert list(dict.fromkeys(stage for stage, _ in rows)) == list(budget.STAGES)
    assert rows[("pilot", CELL)][:2] == ["21", f"{21 * EVERY:,}"]
    assert rows[("library", CELL)][:2] == ["380", f"{380 * FEW:,}"]
    assert rows[("rerun", CELL)][:2] == ["200", f"{200 * RERUN:,}"]
    assert rows[("design", CELL)][:2] == ["201", f"{201 * DESIGN:,}"]
    runs = f"{paths.SAMPLES + 1:,}"
    for label in budget.path_labels("pipeline", len(paths.PATHS)):
        assert rows[("path", label)][:2] == [runs, runs]
    # 58 arc decks, the capacitance deck and the 1.8 V lead probe
    assert rows[("nominal", CELL)][0] == "60"
    assert "library samples that fit: 400" in result.output
    assert "midpoint" not in result.output

    totals = dict(re.findall(r"^\s+(100|200|400)\s+([\d.]+)\s+fits$", result.output, re.M))
    monkeypatch.setattr(budget, "BUDGET_HOURS", (float(totals["400"]) - 0.01) / 8)
    result = dry_run(tmp_path, build)
    assert result.exit_code == 1
    assert "library samples that fit: 200" in result.output
    assert re.search(r"^\s+400\s+[\d.]+\s+over$", result.output, re.M)
    assert result.output.rstrip().splitlines()[-1].startswith("FAIL 400 library samples")


@pytest.mark.parametrize("samples, fails", [(19, True), (20, False)])
def test_dry_run_needs_the_pilot_dies(tmp_path, samples, fails):
    build = make_build(tmp_path / "build")
    write_grid(tmp_path)
    result = dry_run(tmp_path, build, "--samples", str(samples))
    if fails:
        assert result.exit_code == 1
        assert result.output.strip().splitlines() == [
            "Error: --samples 19 is fewer than the 20 pilot dies that judge the interpolation"]
    else:
        assert result.exit_code == 0, result.output
        assert stage_rows(result.output)[("library", CELL)][:2] == ["0", "0"]


@pytest.mark.parametrize("held", [None, "sky130_fd_sc_hd__dlxtp_1"], ids=["missing", "other"])
def test_dry_run_runs_the_pilot_where_the_grid_file_lacks_the_cell(tmp_path, monkeypatch,
                                                                    held):
    build = make_build(tmp_path / "build")
    if held:
        write_grid(tmp_path, grid_record(cells=(held,)))
    fake = FakeSpice()
    monkeypatch.setattr(spice, "run_decks", fake)
    result = dry_run(tmp_path, build)
    assert result.exit_code == 0, result.output
    assert "so urvary pilot runs first" in result.output
    assert re.search(rf"^pilot of {CELL}: [\d.]+ s wall, [\d.]+ core-hours of ngspice$",
                     result.output, re.M)

    # the pilot ran exactly the decks that its row counts
    assert stage_rows(result.output)[("pilot", CELL)][:2] == \
        [f"{fake.decks:,}", f"{fake.transients:,}"] == ["21", f"{21 * EVERY:,}"]
    assert re.search(r"^pilot of this dry run: [\d.]+ core-hours of ngspice measured, "
                     r"[\d.]+ counted", result.output, re.M)
    record = coarse.read_grid(tmp_path / "grid.json", CORNER)
    assert sorted(record["cells"]) == sorted({CELL, held or CELL})

    # a second dry run reads the written grids and simulates nothing
    result = dry_run(tmp_path, build)
    assert result.exit_code == 0, result.output
    assert "pilot runs first" not in result.output and fake.calls == 2
    assert "pilot of this dry run" not in result.output


# --------------------------------------------------------------- gates ---

# The test inverter takes the dfrtp_4 CLK to Q tables as its A to Y tables.
# Points per die, from the grids below:
#   every nominal point   16
#   coarse                {0.01, 0.5, 1.5} x {0.001, 0.2}                   6
#   coarse and worst      6 + (0.1, 0.01), (0.1, 0.05), (0.5, 0.05)         9
#   design                fall slew for cell_rise, rise slew for cell_fall   2
GATE = "sky130_fd_sc_hd__inv_1"
GATE_COARSE = {
    "A/cell_rise":       (ENDS_1, ENDS_2, [[0.1, 0.01]]),
    "A/cell_fall":       ([0.01, 0.5, 1.5], ENDS_2, [[0.1, 0.01], [0.1, 0.05]]),
    "A/rise_transition": (ENDS_1, ENDS_2, []),
    "A/fall_transition": (ENDS_1, ENDS_2, [[0.5, 0.05]]),
}
GATE_EVERY, GATE_FEW, GATE_RERUN, GATE_DESIGN = 16, 6, 9, 2
GATE_OPS = [
    {"instance": "inv0", "cell": GATE, "from": "A", "to": "Y",
     "slew": {"rise": 0.05, "fall": 0.08}, "load": 0.003},
    {"instance": "inv1", "cell": GATE, "from": "A", "to": "Y",
     "slew": {"rise": 0.052, "fall": 0.083}, "load": 0.0031},
]
# kit grid 7 x 7 and its 120 candidates in decks of 6, lead probe, capacitance
GATE_NOMINAL = (1 + 9 + 20 + 1, 1 + 49 + 120 + 1)


def add_gate(build: Path, tmp_path: Path, ops=GATE_OPS) -> None:
    (build / "extracted" / f"{GATE}.spice").write_text(
        f".subckt {GATE} A VGND VNB VPB VPWR Y\n.ends\n")

    data = json.loads((CASES / "liberty" / "dfrtp_4_nominal.json").read_text())
    clock, = [arc for arc in data["arcs"]
              if (arc["related_pin"], arc["timing_type"]) == ("CLK", "rising_edge")]
    record = {"cell": GATE, "corner": CORNER, "vdd": 1.8, "temp": 25.0, "storage": None,
              "leads": data["leads"],
              "arcs": [{"pin": "Y", "related_pin": "A", "timing_type": "combinational",
                        "timing_sense": "negative_unate", "tables": clock["tables"]}],
              # a nominal run whose first round added no point
              "refinement": [{"related_pin": "A", "added": [], "unresolved": [],
                              "simulated": 49 + 120}]}
    (build / "nominal" / CORNER / f"{GATE}.json").write_text(json.dumps(record))

    design = json.loads((build / "ops" / f"{CORNER}.json").read_text())
    design["arcs"] += ops
    (build / "ops" / f"{CORNER}.json").write_text(json.dumps(design))

    grid = grid_record()
    grid["cells"][GATE] = grid_record((GATE,), GATE_COARSE)["cells"][GATE]
    write_grid(tmp_path, grid)


def test_dry_run_counts_a_gate_beside_a_flop(tmp_path, monkeypatch):
    build = make_build(tmp_path / "build")
    add_gate(build, tmp_path)
    fake = FakeSpice()
    monkeypatch.setattr(spice, "run_decks", fake)
    result = dry_run(tmp_path, build, cells=(CELL, GATE))
    assert result.exit_code == 0, result.output
    assert fake.calls == 0

    rows = stage_rows(result.output)
    assert {stage: rows[(stage, GATE)][:2] for stage in budget.STAGES if stage != "path"} == {
        "nominal": [f"{GATE_NOMINAL[0]}", f"{GATE_NOMINAL[1]}"],
        "pilot":   ["21", f"{21 * GATE_EVERY:,}"],
        "library": ["380", f"{380 * GATE_FEW:,}"],
        "rerun":   ["200", f"{200 * GATE_RERUN:,}"],
        "design":  ["201", f"{201 * GATE_DESIGN:,}"]}
    assert rows[("library", CELL)][:2] == ["380", f"{380 * FEW:,}"]
    assert f"nominal {GATE}: points added by refinement after the first round (the last " \
           f"run had {GATE_NOMINAL[1]} transients, 0 of them added)" in result.output

    # the gate's rows are priced at its own measured cost
    price = budget.cost(CORNER, "mc", GATE)
    library = [int(value.replace(",", "")) for value in rows[("library", GATE)][:3]]
    assert float(rows[("library", GATE)][3]) == \
        pytest.approx(budget.core_seconds(Count(*library), price) / 3600, abs=0.005)


@pytest.mark.parametrize("stage", ["nominal", "mc"])
def test_dry_run_without_a_gate_cost_fails_in_one_line(tmp_path, monkeypatch, stage):
    build = make_build(tmp_path / "build")
    add_gate(build, tmp_path)
    monkeypatch.delitem(budget.COSTS, (CORNER, stage, GATE))
    result = dry_run(tmp_path, build, cells=(CELL, GATE))
    assert result.exit_code == 1
    assert result.output.strip().count("\n") == 0, result.output
    assert f"no measured ngspice cost of {stage} decks of {GATE} at {CORNER}" in result.output


def test_dry_run_of_a_gate_the_design_lacks_fails_in_one_line(tmp_path, monkeypatch):
    build = make_build(tmp_path / "build")
    add_gate(build, tmp_path, ops=[])
    monkeypatch.setattr(spice, "run_decks", FakeSpice())
    result = dry_run(tmp_path, build, cells=(CELL, GATE))
    assert result.exit_code == 1
    assert result.output.strip().count("\n") == 0, result.output
    assert f"the design has no operating points for {GATE} A" in result.output


def test_dry_run_of_a_gate_without_its_nominal_arc_fails_in_one_line(tmp_path, monkeypatch):
    build = make_build(tmp_path / "build")
    add_gate(build, tmp_path)
    path = build / "nominal" / CORNER / f"{GATE}.json"
    path.write_text(json.dumps({**json.loads(path.read_text()), "arcs": []}))
    monkeypatch.setattr(spice, "run_decks", FakeSpice())
    result = dry_run(tmp_path, build, cells=(CELL, GATE))
    assert result.exit_code == 1
    assert result.output.strip().count("\n") == 0, result.output
    assert f"{GATE} has 0 nominal arcs from A; run urvary nominal again" in result.output


def test_every_gate_has_a_measured_cost_at_the_released_corner():
    for name in measure.COMBINATIONAL:
        for stage in ("nominal", "mc"):
            price = budget.cost(CORNER, stage, name)
            assert price.start > 0 and price.step > 0


def other_index() -> dict:
    record = grid_record()
    record["cells"][CELL]["CLK/rise_transition"]["index_2"][1] = 0.02
    return record


@pytest.mark.parametrize("text, line", [
    ("not json", "not a coarse grid file"),
    (json.dumps({**grid_record(), "corner": "nokit"}), "holds the grids of 'nokit'"),
    (json.dumps(other_index()), "was chosen on another nominal index_2"),
], ids=["not-json", "other-corner", "other-index"])
def test_garbled_grid_file_stops_the_dry_run_in_one_line(tmp_path, monkeypatch, text, line):
    build = make_build(tmp_path / "build")
    (tmp_path / "grid.json").write_text(text)
    fake = FakeSpice()
    monkeypatch.setattr(spice, "run_decks", fake)
    result = dry_run(tmp_path, build)
    assert result.exit_code == 1
    assert result.output.strip().count("\n") == 0, result.output
    assert line in result.output
    assert fake.calls == 0


def test_path_windows_come_from_each_committed_late_arrival(tmp_path):
    # 2 x 0.57 + 0.5 = 1.64 ns rounds up to 2.0 ns, 0.49 to 1.5 ns, 0.97 to 2.5 ns and
    # 1.14 to 3.0 ns
    result = tmp_path / "path.json"
    result.write_text(json.dumps({"paths": [{"opensta": {"normal": {"late_ns": late}}}
                                            for late in (0.57, 0.49, 0.97, 1.14)]}))
    plan, _ = cli._path_plan(tmp_path, CORNER, Path("designs/pipeline"), result)
    assert [window for _, window in plan] == [pytest.approx(value * 1e-9)
                                              for value in (2.0, 1.5, 2.5, 3.0)]


@pytest.mark.parametrize("text", ['{"paths": [{"opensta": {}}]}', "not json",
                                  '{"paths": [{"opensta": {"normal": {"late_ns": 0.5}}}]}'])
def test_garbled_or_short_path_result_fails(tmp_path, text):
    result = tmp_path / "path.json"
    result.write_text(text)
    with pytest.raises(click.ClickException):
        cli._path_plan(tmp_path, CORNER, Path("designs/pipeline"), result)


# ----------------------------------------------------------- build only ---


def test_mc_writes_under_the_build_folder_only(tmp_path, monkeypatch):
    """A default run must leave the committed reports/sigma untouched."""
    build = make_build(tmp_path / "build")
    grid = write_grid(build)
    monkeypatch.setattr(spice, "run_decks", FakeSpice())
    monkeypatch.chdir(tmp_path)
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "pending").write_text("")
    run = CliRunner().invoke(cli.main, ["--build", str(build), "mc", "--samples", "21",
                                        "--grid", str(grid), CELL])
    assert (build / "reports" / "sigma" / f"{CORNER}.csv").is_file(), run.output
    assert sorted(path.name for path in tmp_path.iterdir()) == ["build", "signoff"]

    # the dies that mc ran are the plan's pilot and library dies
    counts = budget.cell_counts(CELL, CORNER, 1.80, 25.0, build, OPS,
                                coarse.read_grid(grid, CORNER), grid, [21])
    base, every, _ = points_of(build, grid)
    free = budget.reference_count(CELL, CORNER, 1.80, 25.0, build, base, every)
    planned = counts["pilot"] + counts["library"][21]
    printed = re.search(r"mc: ran ([\d,]+) decks, ([\d,]+) transients, ([\d,]+) steps",
                        run.output)
    ran = [int(value.replace(",", "")) for value in printed.groups()]
    assert ran == [planned.decks - free.decks, planned.transients - free.transients,
                   planned.steps - free.steps]
    assert ran[:2] == [21, 20 * EVERY + FEW]

    run = CliRunner().invoke(cli.main, ["--build", str(build), "rerun", "--samples", "12",
                                        "--grid", str(grid), "--report",
                                        str(build / "rerun.csv"), CELL])
    assert run.exit_code == 0, run.output
    assert (build / "rerun.csv").is_file()
    assert sorted(path.name for path in tmp_path.iterdir()) == ["build", "signoff"]


# ----------------------------------------------------------- path costs ---

def test_each_path_is_priced_at_its_own_cost():
    labels = budget.path_labels("pipeline", 2)
    assert labels == ["pipeline:1", "pipeline:2"]
    counts = [budget.path_count([timed], 1000, 5e-12) for timed in ((3e-9, 2e-9), (4e-9, 3e-9))]
    # the count1 path costs more per step than the stage0 fall path, in both orders
    first, third = (budget.cost(CORNER, "path", f"pipeline:{n}") for n in (1, 3))
    assert budget.core_seconds(counts[0], third) > budget.core_seconds(counts[0], first)
    assert budget.core_seconds(counts[1], first) < budget.core_seconds(counts[1], third)


def test_a_path_without_a_cost_stops_the_plan():
    with pytest.raises(budget.BudgetError, match="no measured ngspice cost of path decks of "
                                                 "pipeline:5"):
        budget.cost(CORNER, "path", "pipeline:5")
    assert len(budget.path_labels("pipeline", len(paths.PATHS))) == len(paths.PATHS)
    for label in budget.path_labels("pipeline", len(paths.PATHS)):
        budget.cost(CORNER, "path", label)


def test_path_calibration_decks_have_two_lengths():
    exported = paths.parse_export((CASES / "paths" / "exported.sp").read_text(),
                                  CASES / "paths")
    figures = {"clock": "clk", "start": "stage0/CLK", "end": "latch0/D", "edge": "fall",
               "launch_edge": "rise", "launch_slew_ns": 0.15,
               "end_cell": "sky130_fd_sc_hd__dlxtp_1", "nominal_ns": 0.529321,
               "normal": {"late_ns": 0.569245, "early_ns": 0.489397},
               "stages": [{"input": "stage0/CLK", "input_edge": "rise", "output": "stage0/Q",
                           "edge": "fall", "cell": "sky130_fd_sc_hd__dfrtp_4"}],
               "port_loads_pf": {}}
    header = json.loads((CASES / "liberty" / "header.json").read_text())

    def conditions_of(seed):
        return measure.Conditions.from_header(header, CORNER, 1.8, 25.0, Path("models.spice"),
                                              paths.STEP, seed)

    decks = budget.path_calibration_decks(exported, figures, conditions_of, 2e-9)
    counts = [spice.count_decks([deck]) for deck in decks]
    assert len(decks) == 6 and len({count.steps for count in counts}) == 2
    assert sum(".option seed" in deck.text for deck in decks) == 4
    rows = [(count, 1.0 + 1e-3 * count.steps) for count in counts]
    price = budget.fit(rows)
    assert price.start == pytest.approx(1.0) and price.step == pytest.approx(1e-3)



def test_calibrate_paths_takes_no_cells_and_needs_the_mapped_netlist(tmp_path):
    runner = CliRunner()
    result = runner.invoke(cli.main, ["--build", str(tmp_path), "calibrate", "--paths", CELL])
    assert result.exit_code == 2 and "give no cells" in result.output
    result = runner.invoke(cli.main, ["--build", str(tmp_path), "calibrate", "--paths"])
    assert result.exit_code == 1
    assert "mapped.v missing: run urvary ops first" in result.output
    assert result.output.strip().count("\n") == 0, result.output
