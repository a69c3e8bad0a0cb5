# -----------------------------------------------------------------------------
# montecarlo.py: mismatch samples at the design's operating points
# -----------------------------------------------------------------------------

import csv
import hashlib
import io
import json
import math
import re
from pathlib import Path

import numpy as np

from . import coarse, kit, measure, spice, stats
from .interpolate import interpolate

SAMPLES = 100
SEED_BASE = 1000
RERUN_SAMPLES = 200
RERUN_SEED_BASE = 5000
DESIGN_SAMPLES = 200
DESIGN_SEED_BASE = 7000
MC_STEP = 5e-12        # s, largest step
EDGE_STEPS = 20        # steps across the fastest nominal output transition
LEAST_STEP = 0.5e-12   # s
STEP_RULE = {"largest_ps": MC_STEP * 1e12, "edge_steps": EDGE_STEPS,
             "least_ps": LEAST_STEP * 1e12}
WINDOW_RETRY = 5       # window multiple for a sample with no crossing
BOOTSTRAP_SEED = 0


# ------------------------------------------------------------------ grids ---


def nominal_tables(nominal: dict, cell_name: str, arcs: set[str] | None = None) -> list[dict]:
    """Every delay and slew table of the cell's arcs, with its nominal index and values."""
    tables = []
    for definition in measure.cell(cell_name).arcs:
        if arcs and definition.related_pin not in arcs:
            continue
        found = [arc for arc in nominal["arcs"]
                 if (arc["related_pin"], arc["timing_type"]) ==
                 (definition.related_pin, definition.timing_type)]
        if len(found) != 1:
            raise ValueError(f"{cell_name} has {len(found)} nominal arcs from "
                             f"{definition.related_pin}; run urvary nominal again")
        for table in definition.tables:
            if table not in found[0]["tables"]:
                raise ValueError(f"{cell_name} has no nominal {definition.related_pin} {table} "
                                 f"table; run urvary nominal again")
            data = found[0]["tables"][table]
            tables.append({"pin": found[0]["pin"], "arc": definition.related_pin,
                           "timing_type": definition.timing_type, "table": table,
                           "key": coarse.table_key(definition.related_pin, table),
                           "index_1": [float(x) for x in data["index_1"]],
                           "index_2": [float(x) for x in data["index_2"]],
                           "values": data["values"]})
    return tables


def coarse_grids(record: dict, path: Path, cell_name: str, tables: list[dict]) -> dict:
    """Each table's record from the coarse grid file, keyed like nominal_tables."""
    return {table["key"]: coarse.cell_grid(record, path, cell_name, table["key"],
                                           table["index_1"], table["index_2"])
            for table in tables}


def whole_points(tables: list[dict]) -> list[tuple[str, float, float]]:
    """Every nominal grid point of every table, as the pilot dies run them."""
    return sorted({(table["arc"], s, l) for table in tables
                   for s in table["index_1"] for l in table["index_2"]})


def coarse_points(tables: list[dict], grids: dict,
                  worst: bool = False) -> list[tuple[str, float, float]]:
    """The coarse points of every table, and with worst its pilot's worst others."""
    points = set()
    for table in tables:
        grid = grids[table["key"]]
        points |= {(table["arc"], s, l) for s in grid["coarse_1"] for l in grid["coarse_2"]}
        if worst:
            points |= {(table["arc"], s, l) for s, l in grid["worst"]}
    return sorted(points)


def rerun_points(table: dict, grid: dict) -> list[tuple[float, float, str]]:
    """(slew, load, kind) of one table's rerun: its coarse points, then the worst others."""
    points = [(s, l, "coarse") for s in grid["coarse_1"] for l in grid["coarse_2"]]
    points += [(s, l, "worst") for s, l in grid["worst"]]
    return points


def design_points(ops: dict, cell_name: str, table: dict,
                  spread: float = 0.10) -> list[tuple[float, float]]:
    """The design's operating points of one table, clustered within 10 % per axis.

    Each cluster is stood for by its first point in slew and load order, so
    the list is the same on every run of the same design.
    """
    edge = measure.cell(cell_name).arc(table["arc"]).input_edge(table["table"])
    points = []
    for arc in ops["arcs"]:
        if arc["cell"] != cell_name or arc["from"] != table["arc"]:
            continue
        if edge not in arc["slew"]:
            raise ValueError(f"{arc['instance']} {table['arc']}: no {edge} slew in the "
                             f"operating points")
        points.append((float(arc["slew"][edge]), float(arc["load"])))
    if not points:
        raise ValueError(f"the design has no operating points for {cell_name} {table['arc']}")

    def near(a, b):
        return abs(a - b) <= spread * b * (1.0 + 1e-12)
    kept = []
    for slew, load in sorted(points):
        if not any(near(slew, s) and near(load, l) for s, l in kept):
            kept.append((slew, load))
    return kept


def _settle(nominal: dict, arc: str, slew: float, load: float) -> float:
    """1.5 times the largest nominal delay plus output slew of an arc, ns."""
    delay, slew_out = 0.0, 0.0
    for entry in nominal["arcs"]:
        if entry["related_pin"] != arc:
            continue
        for name, table in entry["tables"].items():
            if name not in measure.TABLES:
                continue
            value = interpolate(table["index_1"], table["index_2"], table["values"], slew, load)
            if name.startswith("cell_"):
                delay = max(delay, value)
            else:
                slew_out = max(slew_out, value)
    if delay <= 0 or slew_out <= 0:
        raise ValueError(f"no nominal delay and slew tables for arc {arc}")
    return 1.5 * (delay + slew_out)


def mc_window(nominal: dict, conditions: measure.Conditions, arc: str, slew: float,
              load: float) -> float:
    """Time after the input ramp, s: 1.5 times the nominal delay plus slew, and a margin.

    A clear or preset arc starts from the state that a fast clock edge set, so
    its window also covers that edge's output at the same load; with the arc's
    own window alone, Q had not settled at 0.3 and 0.55 pF.
    """
    settle = _settle(nominal, arc, slew, load)
    cell_def = measure.cell(nominal["cell"])
    if cell_def.arc(arc).timing_type in ("clear", "preset"):
        fastest = min(table["index_1"][0] for entry in nominal["arcs"]
                      if entry["related_pin"] == cell_def.clock
                      for name, table in entry["tables"].items() if name in measure.TABLES)
        settle = max(settle, _settle(nominal, cell_def.clock, fastest, load))
    margin = 0.1 * (1.8 / conditions.vdd) ** 2
    return (settle + margin) * 1e-9 + conditions.full_ramp(slew)


def mc_step(nominal: dict, arc: str, slew: float, load: float) -> float:
    """Largest time step of one point, s: 5 ps, or a twentieth of a fast output edge.

    At 5 ps an 18 ps output edge (dlxtp_1 at 0.5 fF) is measured with about
    0.1 ps of point-to-point jitter, which is a third of its mismatch std dev
    and swamps the mean shift; at a twentieth of the edge the jitter falls
    below 0.01 ps. The step is rounded down to 0.1 ps so that the deck text
    does not move with the last digits of the nominal table.
    """
    fastest = min(interpolate(table["index_1"], table["index_2"], table["values"], slew, load)
                  for entry in nominal["arcs"] if entry["related_pin"] == arc
                  for name, table in entry["tables"].items() if name.endswith("_transition"))
    if fastest <= 0:
        raise ValueError(f"nominal output transition of arc {arc} is not positive at slew "
                         f"{slew:.5g} ns, load {load:.5g} pF")
    step = math.floor(fastest * 1e-9 / EDGE_STEPS / 1e-13) * 1e-13
    return min(MC_STEP, max(LEAST_STEP, step))


# ------------------------------------------------------------------- runs ---


def plan_of(nominal: dict, conditions: measure.Conditions, points: list,
            stretch: float = 1.0) -> list[measure.Point]:
    return [measure.Point(arc, s, l, stretch * mc_window(nominal, conditions, arc, s, l),
                          mc_step(nominal, arc, s, l))
            for arc, s, l in points]


def sample_conditions(build: Path, corner: str, vdd: float, temp: float,
                      models: str = "tt_mm", nominal: dict | None = None):
    """Conditions of a seed; with a nominal record, its stimulus leads."""
    header = kit.load_header(build)
    path = build / "kit" / f"models_{models}.spice"

    def conditions_of(seed):
        conditions = measure.Conditions.from_header(header, corner, vdd, temp, path, MC_STEP,
                                                    seed)
        return measure.apply_leads(conditions, nominal) if nominal is not None else conditions
    return conditions_of


def sample_decks(cell_name: str, corner: str, vdd: float, temp: float, build: Path,
                 nominal: dict, points_of, samples: int, seed_base: int,
                 stretch: float = 1.0) -> tuple:
    """Decks of every die, their plans, and the conditions of a seed.

    points_of gives the points of die k, so that the pilot dies can run every
    nominal point and the others their coarse grid.
    """
    netlist = build / "extracted" / f"{cell_name}.spice"
    conditions_of = sample_conditions(build, corner, vdd, temp, nominal=nominal)
    decks, plans = [], []
    for k in range(samples):
        conditions = conditions_of(seed_base + k)
        plan = plan_of(nominal, conditions, points_of(k), stretch)
        title = f"{cell_name} mismatch sample {k} seed {seed_base + k} {corner}" + \
            ("" if stretch == 1.0 else " long window")
        decks.append(measure.arc_deck(cell_name, netlist, conditions, plan, title))
        plans.append((conditions, plan))
    return decks, plans, netlist, conditions_of


def _readings(result, cell_name, conditions, plan) -> dict:
    """{(arc, slew, load): {table: value in ns, or NaN where it failed}} of one deck."""
    out = {}
    for point, reading in zip(plan, measure.read_points(result, cell_name, plan, conditions)):
        state_failed = any(item.startswith("state") for item in reading["failed"])
        out[(point.arc, point.slew, point.load)] = {
            table: (float("nan") if state_failed or table not in reading["values"]
                    else reading["values"][table])
            for table in measure.cell(cell_name).arc(point.arc).tables}
    return out


def _failed(reading: dict) -> bool:
    return any(np.isnan(value) for tables in reading.values() for value in tables.values())


def run_dies(cell_name: str, corner: str, vdd: float, temp: float, build: Path,
             nominal: dict, points_of, samples: int, seed_base: int,
             label: str | None = None) -> dict:
    """Values of every die at its own points; NaN marks a failed measurement."""
    decks, plans, _, _ = sample_decks(cell_name, corner, vdd, temp, build, nominal, points_of,
                                      samples, seed_base)
    results = spice.run_decks(decks, build, label=label, unit="samples")
    ran, cached = spice.count_run(decks, results)
    dies = [_readings(result, cell_name, conditions, plan)
            for result, (conditions, plan) in zip(results, plans)]

    # a die without a crossing is run again once, whole, with a longer window
    retry = [k for k, reading in enumerate(dies) if _failed(reading)]
    if retry:
        long_decks, long_plans = [], []
        conditions_of = sample_conditions(build, corner, vdd, temp, nominal=nominal)
        netlist = build / "extracted" / f"{cell_name}.spice"
        for k in retry:
            conditions = conditions_of(seed_base + k)
            plan = plan_of(nominal, conditions, points_of(k), WINDOW_RETRY)
            long_decks.append(measure.arc_deck(
                cell_name, netlist, conditions, plan,
                f"{cell_name} mismatch sample {k} seed {seed_base + k} {corner} long window"))
            long_plans.append((conditions, plan))
        long_results = spice.run_decks(long_decks, build, unit="samples",
                                       label=label and f"{label}, {WINDOW_RETRY}x window")
        for k, result, (conditions, plan) in zip(retry, long_results, long_plans):
            dies[k] = _readings(result, cell_name, conditions, plan)
        long_ran, long_cached = spice.count_run(long_decks, long_results)
        ran, cached = ran + long_ran, cached + long_cached
    return {"dies": dies, "retried": retry, "ran": ran, "cached": cached}


def reference_deck(cell_name: str, corner: str, vdd: float, temp: float, build: Path,
                   nominal: dict, points: list, stretch: float = 1.0) -> tuple:
    """The mismatch-free deck (section tt) of the given points at the Monte Carlo step."""
    conditions = sample_conditions(build, corner, vdd, temp, "tt", nominal)(None)
    plan = plan_of(nominal, conditions, points, stretch)
    title = f"{cell_name} mismatch-free {corner}" + ("" if stretch == 1.0 else " long window")
    netlist = build / "extracted" / f"{cell_name}.spice"
    return measure.arc_deck(cell_name, netlist, conditions, plan, title), conditions, plan


def reference_run(cell_name: str, corner: str, vdd: float, temp: float, build: Path,
                  nominal: dict, points: list) -> dict:
    """Values of the mismatch-free run; a failed measurement stops the run.

    Each die's deviation is taken against this run rather than the nominal
    table, so a bias of the Monte Carlo step does not become a mean shift.
    """
    for stretch in (1.0, WINDOW_RETRY):
        deck, conditions, plan = reference_deck(cell_name, corner, vdd, temp, build, nominal,
                                                points, stretch)
        reading = _readings(spice.run_deck(deck, build), cell_name, conditions, plan)
        if not _failed(reading):
            return reading
    missed = next((point, table) for point, tables in reading.items()
                  for table, value in tables.items() if np.isnan(value))
    (arc, slew, load), table = missed
    raise spice.SpiceError(f"{cell_name} mismatch-free run at {corner}: no {arc} {table} at "
                           f"slew {slew:.5g} ns, load {load:.5g} pF after a "
                           f"{WINDOW_RETRY}x window")


def deviations(run: dict, reference: dict, table: dict, points: list, dies: range) -> np.ndarray:
    """(dies, points) deviation of each die from the mismatch-free run, ns; NaN where failed."""
    out = np.empty((len(dies), len(points)))
    for row, k in enumerate(dies):
        for column, (s, l) in enumerate(points):
            key = (table["arc"], s, l)
            out[row, column] = run["dies"][k][key][table["table"]] - \
                reference[key][table["table"]]
    return out


# -------------------------------------------------------------- statistics ---

FIGURES = ("nominal", "mean", "std_dev", "mean_shift", "early", "late", "skewness",
           "quantile_low", "quantile_high", "mean_spread", "std_dev_spread", "early_spread",
           "late_spread", "skewness_spread")


def nominal_value(nominal: dict, pin: str, related_pin: str, timing_type: str, table: str,
                  slew: float, load: float) -> float:
    """The nominal table as it will be written, looked up as a timer does."""
    for arc in nominal["arcs"]:
        if (arc["pin"], arc["related_pin"], arc["timing_type"]) == (pin, related_pin,
                                                                    timing_type):
            if table not in arc["tables"]:
                break
            data = arc["tables"][table]
            return interpolate(data["index_1"], data["index_2"], data["values"], slew, load)
    raise ValueError(f"no nominal {table} table for {pin} from {related_pin} {timing_type}")


def _arcs(cell_name: str, tables: list[dict]) -> dict:
    return {table["arc"]: {"pin": table["pin"], "related_pin": table["arc"],
                           "timing_type": table["timing_type"], "sigma": {}, "points": {},
                           "omitted": {}, "failures": {}, "pilot": {}}
            for table in tables}


def _failures(values: np.ndarray, samples: int) -> str:
    return (f"{int(np.isnan(values).sum())} failed measurements over {samples} samples "
            f"after a {WINDOW_RETRY}x window")


def _summary(values, base: float) -> dict:
    return stats.summarise(np.asarray(values), base, seed=BOOTSTRAP_SEED)


def _negative(summary: dict) -> str:
    """Why no early or late sigma can be written at a point, or nothing."""
    for name in ("early", "late"):
        if summary[name] <= 0.0:
            return f"{name} sigma {summary[name] * 1e3:.3g} ps"
    return ""


def library_statistics(cell_name: str, corner: str, tables: list[dict], grids: dict,
                       run: dict, reference: dict, samples: int, seed_base: int,
                       meta: dict) -> dict:
    """Sigma and moments on each table's nominal grid from the dies' coarse points.

    Each die's deviation at the coarse points is interpolated to every
    nominal point, and the figures there are taken over the dies against the
    nominal table's own value. The pilot dies, which ran every nominal point,
    judge that interpolation again.
    """
    arcs = _arcs(cell_name, tables)
    result_samples, coarse_values = {}, {}
    for table in tables:
        entry, name, grid = arcs[table["arc"]], table["table"], grids[table["key"]]
        index_1, index_2 = table["index_1"], table["index_2"]
        rows = coarse.positions(index_1, grid["coarse_1"])
        columns = coarse.positions(index_2, grid["coarse_2"])
        points = [(index_1[i], index_2[j]) for i in rows for j in columns]
        values = deviations(run, reference, table, points, range(samples))
        if np.isnan(values).any():
            entry["omitted"][name] = _failures(values, samples)
            entry["failures"][name] = int(np.isnan(values).sum())
            continue

        # the pilot dies on every nominal point
        every = [(s, l) for s in index_1 for l in index_2]
        direct = deviations(run, reference, table, every, range(coarse.PILOT_SAMPLES))
        if np.isnan(direct).any():
            entry["omitted"][name] = "pilot: " + _failures(direct, coarse.PILOT_SAMPLES)
            entry["failures"][name] = int(np.isnan(direct).sum())
            continue
        check = coarse.judge(index_1, index_2, rows, columns,
                             direct.reshape(coarse.PILOT_SAMPLES, len(index_1), len(index_2)))
        i, j = np.unravel_index(int(np.argmax(check["worst"])), check["worst"].shape)
        figure = max(coarse.FIGURES, key=lambda item: check["ratio"][item][i, j])
        entry["pilot"][name] = {"ratio": float(check["worst"][i, j]), "figure": figure,
                                "slew": index_1[i], "load": index_2[j]}
        if check["worst"][i, j] > 1.0:
            entry["omitted"][name] = (f"pilot interpolation misses: {figure} at slew "
                                      f"{index_1[i]:.5g} ns, load {index_2[j]:.5g} pF is "
                                      f"{check['worst'][i, j]:.2f} of its allowance; run "
                                      f"urvary pilot")
            continue

        corners = values.reshape(samples, len(rows), len(columns))
        spread = coarse.interpolate_dies(grid["coarse_1"], grid["coarse_2"], corners,
                                         index_1, index_2)
        coarse_values[(table["arc"], name)] = {
            "coarse_1": list(grid["coarse_1"]), "coarse_2": list(grid["coarse_2"]),
            "deviations": corners}
        summary, negative = {}, ""
        for i, s in enumerate(index_1):
            for j, l in enumerate(index_2):
                base = float(table["values"][i][j])
                summary[(s, l)] = _summary(base + spread[:, i, j], base)
                result_samples[(table["arc"], s, l, name)] = \
                    [float(value) for value in base + spread[:, i, j]]
                reason = _negative(summary[(s, l)])
                if reason and not negative:
                    negative = f"{reason} at slew {s:.4g} ns, load {l:.4g} pF"
        # a mean shift past three std dev leaves no early or late sigma to write
        if negative:
            entry["omitted"][name] = negative
            continue

        def matrix(key):
            return [[summary[(s, l)][key] for l in index_2] for s in index_1]
        entry["sigma"][name] = {"index_1": index_1, "index_2": index_2,
                                **{key: matrix(key) for key in FIGURES}}

    result = {"cell": cell_name, "corner": corner, "samples": samples, "seed_base": seed_base,
              "retried_samples": run["retried"], "arcs": list(arcs.values()), "run": meta,
              "values": result_samples, "coarse": coarse_values}
    result["statistics_sha256"] = statistics_digest(report_lines(result))
    return result


def point_statistics(cell_name: str, corner: str, tables: list[dict], points: dict,
                     nominal: dict, run: dict, reference: dict, samples: int, seed_base: int,
                     meta: dict) -> dict:
    """Figures simulated directly at each table's own points (the rerun, the design run).

    points maps a table's key to its (slew, load, kind) list. The deviation is
    taken against the mismatch-free run, and the figures against the nominal
    table looked up at the point.
    """
    arcs = _arcs(cell_name, tables)
    for table in tables:
        entry, name = arcs[table["arc"]], table["table"]
        chosen = points[table["key"]]
        values = deviations(run, reference, table, [(s, l) for s, l, _ in chosen],
                            range(samples))
        if np.isnan(values).any():
            entry["omitted"][name] = _failures(values, samples)
            entry["failures"][name] = int(np.isnan(values).sum())
            continue
        rows = []
        for column, (s, l, kind) in enumerate(chosen):
            base = nominal_value(nominal, table["pin"], table["arc"], table["timing_type"],
                                 name, s, l)
            rows.append({"slew": s, "load": l, "point": kind,
                         **{key: value for key, value in
                            _summary(base + values[:, column], base).items()
                            if key in FIGURES}})
        entry["points"][name] = rows

    result = {"cell": cell_name, "corner": corner, "samples": samples, "seed_base": seed_base,
              "retried_samples": run["retried"], "arcs": list(arcs.values()), "run": meta}
    result["statistics_sha256"] = statistics_digest(report_lines(result))
    return result


def write_stats(result: dict, folder: Path) -> Path:
    path = folder / f"{result['cell']}.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    kept = {key: value for key, value in result.items() if key not in ("values", "coarse")}
    path.write_text(json.dumps(kept, indent=1) + "\n")
    return path


def write_values(result: dict, folder: Path) -> Path:
    """Per-die values behind each grid figure stay in build/, for histograms and checks."""
    path = folder / f"{result['cell']}.samples.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    rows = [{"arc": arc, "slew": s, "load": l, "table": table, "values": column}
            for (arc, s, l, table), column in result.get("values", {}).items()]
    for (arc, table), data in result.get("coarse", {}).items():
        for a, s in enumerate(data["coarse_1"]):
            for b, l in enumerate(data["coarse_2"]):
                rows.append({"arc": arc, "slew": s, "load": l, "table": table,
                             "coarse_deviations": [float(value) for value in
                                                   data["deviations"][:, a, b]]})
    path.write_text(json.dumps(rows) + "\n")
    return path


def check_point(result: dict, sample_rows: list[dict], related_pin: str, table: str) -> dict:
    """Samples of the grid point whose mean shift is largest against its std dev.

    The point is committed beside the library so that a test can recompute
    its early and late sigma from the samples alone.
    """
    arc = next((arc for arc in result["arcs"] if arc["related_pin"] == related_pin), None)
    if arc is None or table not in arc["sigma"]:
        raise ValueError(f"{result['cell']} has no {related_pin} {table} statistics")
    data = arc["sigma"][table]
    points = [(abs(data["mean_shift"][i][j]) / data["std_dev"][i][j], slew, load)
              for i, slew in enumerate(data["index_1"])
              for j, load in enumerate(data["index_2"])]
    _, slew, load = max(points)
    found = [row for row in sample_rows if (row["arc"], row["table"]) == (related_pin, table)
             and row["slew"] == slew and row["load"] == load and "values" in row]
    if len(found) != 1:
        raise ValueError(f"{len(found)} sample rows of {related_pin} {table} at {slew}, {load}")

    # the deviations at the coarse corners of the point's cell, for a check by hand
    corners = {(row["slew"], row["load"]): row["coarse_deviations"] for row in sample_rows
               if (row["arc"], row["table"]) == (related_pin, table)
               and "coarse_deviations" in row}
    slews, loads = sorted({s for s, _ in corners}), sorted({l for _, l in corners})
    if not corners or len(corners) != len(slews) * len(loads):
        raise ValueError(f"no coarse grid of deviations of {related_pin} {table}")

    def around(index, value):
        low = max([x for x in index if x <= value], default=index[0])
        high = min([x for x in index if x >= value], default=index[-1])
        if low == high:
            position = index.index(low)
            high = index[position + 1] if position + 1 < len(index) else index[position - 1]
        return sorted((low, high))
    cell_slews, cell_loads = around(slews, slew), around(loads, load)
    return {"generator": "urvary release; do not edit", "cell": result["cell"],
            "corner": result["corner"], "pin": arc["pin"], "related_pin": related_pin,
            "timing_type": arc["timing_type"], "table": table, "slew_ns": slew, "load_pf": load,
            "seed_first": result["seed_base"], "values_ns": found[0]["values"],
            "coarse": {"slews_ns": cell_slews, "loads_pf": cell_loads,
                       "deviations_ns": [[corners[(s, l)] for l in cell_loads]
                                         for s in cell_slews]}}


# ------------------------------------------------------------------ report ---

REPORT_FIELDS = ("cell", "pin", "related_pin", "timing_type", "table", "point", "slew_ns",
                 "load_pf", "nominal_ns", "mean_ns", "std_dev_ns", "mean_shift_ns", "early_ns",
                 "late_ns", "skewness", "quantile_low_ns", "quantile_high_ns",
                 "mean_spread_ns", "std_dev_spread_ns", "early_spread_ns", "late_spread_ns",
                 "skewness_spread", "sigma_over_mean", "samples", "seed_first", "seed_last",
                 "note")
UNITS = {"skewness": "skewness", "skewness_spread": "skewness_spread"}
# grid rows hold a library's tables; the rerun and the design run report points
POINT_KINDS = ("coarse", "worst", "design")
COUNT_FIELDS = ("samples", "seed_first", "seed_last")


def report_rows(result: dict) -> list[dict]:
    """Report rows of one cell, figures in ns; the digest row is not among them."""
    common = {"cell": result["cell"], "samples": result["samples"],
              "seed_first": result["seed_base"],
              "seed_last": result["seed_base"] + result["samples"] - 1}
    rows = []
    for arc in result["arcs"]:
        key = {"pin": arc["pin"], "related_pin": arc["related_pin"],
               "timing_type": arc["timing_type"]}

        def row(table, point, slew, load, figures):
            out = {**common, **key, "table": table, "point": point, "slew_ns": slew,
                   "load_pf": load, "sigma_over_mean": figures["std_dev"] / figures["mean"]}
            for name in FIGURES:
                out[_column(name)] = figures[name]
            return out

        for table, data in arc["sigma"].items():
            for i, s in enumerate(data["index_1"]):
                for j, l in enumerate(data["index_2"]):
                    rows.append(row(table, "grid", s, l,
                                    {name: data[name][i][j] for name in FIGURES}))
        for table, points in arc.get("points", {}).items():
            for point in points:
                rows.append(row(table, point["point"], point["slew"], point["load"], point))
        for table, reason in arc["omitted"].items():
            rows.append({**common, **key, "table": table, "point": "omitted", "note": reason})
    return rows


def _csv_line(fields, row) -> str:
    buffer = io.StringIO()
    writer = csv.DictWriter(buffer, fieldnames=fields, lineterminator="\n")
    writer.writerow({key: (f"{value:.6g}" if isinstance(value, float) else value)
                     for key, value in row.items()})
    return buffer.getvalue().rstrip("\n")


def report_lines(result: dict) -> list[str]:
    return [_csv_line(REPORT_FIELDS, row) for row in report_rows(result)]


def statistics_digest(lines: list[str]) -> str:
    """SHA-256 of one cell's report lines less their count and seed fields.

    The count and seeds are left out so that a copy of the figures under
    another label is recognised as the same statistics.
    """
    kept = [index for index, name in enumerate(REPORT_FIELDS) if name not in COUNT_FIELDS]
    digest = hashlib.sha256()
    for fields in csv.reader(lines):
        digest.update(",".join(fields[index] for index in kept).encode() + b"\n")
    return digest.hexdigest()


def _column(name: str) -> str:
    return UNITS.get(name, f"{name}_ns")


def statistics_from_report(path: Path, cell_name: str, corner: str, meta: dict) -> dict:
    """Statistics of one cell rebuilt from a written report, in summarise's form.

    This lets the Liberty be written again from committed figures alone. The
    figures carry the report's six digits.
    """
    from .verify import read_rerun

    report = read_rerun(path)
    if cell_name not in report.cells:
        raise ValueError(f"{path} holds no rows of {cell_name}")
    counts = report.cells[cell_name]

    arcs, grids = {}, {}
    for row in report.rows:
        if row["cell"] != cell_name:
            continue
        key = (row["pin"], row["related_pin"], row["timing_type"])
        entry = arcs.setdefault(key, {"pin": key[0], "related_pin": key[1],
                                      "timing_type": key[2], "sigma": {}, "points": {},
                                      "omitted": {}, "failures": {}})
        table = row["table"]
        if row["point"] == "omitted":
            entry["omitted"][table] = row["note"]
            continue
        figures = {name: row[_column(name)] for name in FIGURES}
        if row["point"] in POINT_KINDS:
            entry["points"].setdefault(table, []).append(
                {"slew": row["slew_ns"], "load": row["load_pf"], "point": row["point"],
                 **figures})
            continue
        points = grids.setdefault((key, table), {})
        if (row["slew_ns"], row["load_pf"]) in points:
            raise ValueError(f"{path}: {cell_name} {' '.join(key)} {table} repeats a point")
        points[(row["slew_ns"], row["load_pf"])] = figures

    for (key, table), points in grids.items():
        index_1 = sorted({slew for slew, _ in points})
        index_2 = sorted({load for _, load in points})
        if len(points) != len(index_1) * len(index_2):
            raise ValueError(f"{path}: {cell_name} {' '.join(key)} {table} is not a full grid")
        arcs[key]["sigma"][table] = {
            "index_1": index_1, "index_2": index_2,
            **{name: [[points[(slew, load)][name] for load in index_2] for slew in index_1]
               for name in FIGURES}}

    return {"cell": cell_name, "corner": corner, "samples": counts.samples,
            "seed_base": counts.seed_first, "retried_samples": [], "arcs": list(arcs.values()),
            "run": meta, "statistics_sha256": counts.digest}


def index_on_nominal(statistics: dict, nominal: dict, cell_name: str) -> dict:
    """Put each sigma table read from a report on its nominal table's index.

    The report prints slews and loads to six digits, so a nominal index value
    of more digits (0.86305725 ns) comes back as 0.863057 ns. A report value
    that equals one nominal value at six digits is replaced by it, so that the
    written sigma table stands on the nominal table's index. Any other value
    is kept: statistics taken on a grid of their own are written on it, and
    the writer interpolates the nominal table there.
    """
    for arc in statistics["arcs"]:
        found = [entry for entry in nominal["arcs"]
                 if (entry["pin"], entry["related_pin"], entry["timing_type"]) ==
                 (arc["pin"], arc["related_pin"], arc["timing_type"])]
        name = f"{cell_name} {arc['related_pin']} to {arc['pin']}"
        if len(found) != 1:
            raise ValueError(f"{name} ({arc['timing_type']}) has {len(found)} nominal arcs; "
                             f"run urvary nominal again")
        for table, data in arc.get("sigma", {}).items():
            if table not in found[0]["tables"]:
                raise ValueError(f"{name} has no nominal {table} table; run urvary nominal again")
            for axis in ("index_1", "index_2"):
                known = [float(x) for x in found[0]["tables"][table][axis]]
                snapped = []
                for value in data[axis]:
                    match = [x for x in known if float(f"{x:.6g}") == value]
                    snapped.append(match[0] if len(match) == 1 else value)
                data[axis] = snapped
    return statistics


REPORT_RUN     = re.compile(r"# Generated by urvary \w+; do not edit\. Run (\S+), commit (\S+)\.")
REPORT_COMMAND = re.compile(r"# command (\S+): (urvary \S.*)")
# Each cell's sample count and seeds are its own, given by its command line
# and its rows. Reports written before opened their settings with the count
# and seeds of the run that wrote them, which are set aside where the
# settings of two runs are compared.
REPORT_SPAN    = re.compile(r"# \d+ samples, seeds \d+ to \d+, models ")
# a cell kept from an earlier run of the same settings names that run
REPORT_CELL_RUN = re.compile(r"# run (\S+): (\S+), commit (\S+)\.")


class ReportError(ValueError):
    """A report that cannot be read back."""


def report_header(path: Path) -> tuple:
    """Run line, settings and notes, and each cell's command and run, of a report's header.

    The run is that of the first line; a cell's own run line, where the
    header gives one, names the run that made that cell's rows.
    """
    path = Path(path)
    run, settings, commands, runs = None, [], {}, {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        line = line.rstrip()
        if not line.startswith("#"):
            break
        kind = next((kind for kind in ("command", "run") if line.startswith(f"# {kind} ")),
                    None)
        if number == 1 and REPORT_RUN.fullmatch(line):
            run = REPORT_RUN.fullmatch(line).groups()
        elif kind:
            pattern, found_in = {"command": (REPORT_COMMAND, commands),
                                 "run": (REPORT_CELL_RUN, runs)}[kind]
            found = pattern.fullmatch(line)
            if not found:
                raise ReportError(f"{path}:{number}: {line!r} is not a cell's {kind}")
            if found.group(1) in found_in:
                raise ReportError(f"{path}:{number}: {kind} of {found.group(1)} given twice")
            found_in[found.group(1)] = found.group(2) if kind == "command" else found.group(2, 3)
        elif number > 1:
            settings.append(line)
    return run, settings, commands, runs


def read_blocks(path: Path) -> dict:
    """Settings, and rows, digest row, command and run of each cell, of a report.

    The rows are read by urvary verify's reader, so every row must parse and
    each cell's digest must match its rows. A cell's command is None where
    the header names none.
    """
    from .verify import read_rerun

    path = Path(path)
    run, settings, commands, runs = report_header(path)
    if run is None:
        raise ReportError(f"{path}:1: no run and commit in its first line")
    report = read_rerun(path)
    cells = {}
    for cell, entry in report.cells.items():
        digest = _csv_line(REPORT_FIELDS, {"cell": cell, "point": "digest", "note": entry.digest})
        cells[cell] = {"lines": entry.lines, "digest": digest, "command": commands.get(cell),
                       "run": runs.get(cell, run), "samples": entry.samples,
                       "seed_first": entry.seed_first}
    return {"header": settings, "cells": cells}


def report_run(path: Path, cell_name: str) -> dict:
    """Date, commit and command of one cell's statistics, as the report's header gives them.

    Reports written before the header named each cell's command give none,
    and the command then says so and names the report.
    """
    path = Path(path)
    missing = f"not recorded in report {path}"
    try:
        run, _, commands, runs = report_header(path)
    except ReportError as error:
        raise ValueError(str(error)) from None
    date, commit = runs.get(cell_name, run or (missing, missing))
    return {"date": date, "commit": commit, "command": commands.get(cell_name, missing),
            "report": str(path)}


def _settings(lines: list[str]) -> list[str]:
    """Settings lines of a report header, with a leading count and seeds set aside."""
    return [REPORT_SPAN.sub("# Models ", line, count=1) for line in lines]


def write_report(results: list[dict], path: Path, header_lines: list[str],
                 other_counts: bool = False) -> list[str]:
    """Statistics of every cell, each closed by a digest row of its lines.

    header_lines are the run line, the settings and notes, and a command line
    per cell. Where the report exists with the same settings, notes and first
    seed, and the same sample count unless other_counts is set, the cells
    that this run did not make are kept, each with its own run line and count,
    in their place. Otherwise the old report is replaced whole, and the cells
    it held that this run did not make are returned.
    """
    path = Path(path)
    made = {result["cell"] for result in results}
    run_line, rest = header_lines[0], header_lines[1:]
    settings = [line for line in rest if not line.startswith("command ")]
    commands = [line for line in rest if line.startswith("command ")]
    new = {result["cell"]: report_lines(result) + [_csv_line(REPORT_FIELDS, {
        "cell": result["cell"], "point": "digest", "note": result["statistics_sha256"]})]
        for result in results}

    kept, dropped, order = {}, [], [result["cell"] for result in results]
    if path.exists():
        from .verify import VerifyError

        try:
            old = read_blocks(path)
        except (ReportError, VerifyError, OSError, UnicodeDecodeError) as error:
            raise ReportError(f"cannot keep the other cells of {path}: {error}; remove it "
                              f"or give another report") from None
        others = [cell for cell in old["cells"] if cell not in made]
        spans = {(result["samples"], result["seed_base"]) for result in results}
        same = _settings(old["header"]) == _settings([f"# {line}" for line in settings])
        for cell in others:
            block = old["cells"][cell]
            same &= any(block["seed_first"] == seed_base and
                        (other_counts or block["samples"] == samples)
                        for samples, seed_base in spans)
        if same:
            kept = {cell: old["cells"][cell] for cell in others}
            for cell, block in kept.items():
                if block["command"] is None:
                    raise ReportError(f"cannot keep the other cells of {path}: it names no "
                                      f"command of {cell}; remove it or give another report")
            order = list(old["cells"]) + [cell for cell in order if cell not in old["cells"]]
        else:
            dropped = others

    own = REPORT_RUN.fullmatch(f"# {run_line}")
    text = [f"# {line}" for line in [run_line] + settings]
    for cell in order:
        if cell in kept:
            text.append(f"# command {cell}: {kept[cell]['command']}")
            if own is None or tuple(kept[cell]["run"]) != own.groups():
                date, commit = kept[cell]["run"]
                text.append(f"# run {cell}: {date}, commit {commit}.")
        else:
            text += [f"# {line}" for line in commands if line.startswith(f"command {cell}:")]
    text.append(",".join(REPORT_FIELDS))
    for cell in order:
        text += new[cell] if cell in new else kept[cell]["lines"] + [kept[cell]["digest"]]
    temporary = path.with_name(path.name + ".partial")
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary.write_text("\n".join(text) + "\n")
    temporary.replace(path)
    return dropped
