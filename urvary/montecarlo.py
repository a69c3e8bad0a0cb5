# -----------------------------------------------------------------------------
# montecarlo.py: mismatch samples at the design's operating points
# -----------------------------------------------------------------------------

import csv
import hashlib
import io
import json
import re
from pathlib import Path

import numpy as np

from . import kit, measure, spice, stats
from .interpolate import interpolate

SAMPLES = 100
SEED_BASE = 1000
RERUN_SAMPLES = 200
RERUN_SEED_BASE = 5000
MC_STEP = 5e-12        # s
WINDOW_RETRY = 5       # window multiple for a sample with no crossing
BOOTSTRAP_SEED = 0


# ------------------------------------------------------------------ grids ---


def declared_span(nominal: dict, related_pin: str, table: str, max_transition: float) -> tuple:
    """((least slew, max_transition), (least load, max_capacitance)) of one table.

    The least values are the nominal table's first index values, and the
    upper ends the limits a timer enforces on the pins.
    """
    for arc in nominal["arcs"]:
        if arc["related_pin"] == related_pin and table in arc["tables"]:
            data = arc["tables"][table]
            output = next((pin for pin in nominal["pins"] if pin["name"] == arc["pin"]), {})
            if "max_capacitance" not in output:
                raise ValueError(f"no max_capacitance on {arc['pin']} in the nominal tables")
            return ((data["index_1"][0], max_transition),
                    (data["index_2"][0], output["max_capacitance"]))
    raise ValueError(f"no nominal {table} table from {related_pin}")


def midpoints(index: list[float]) -> list[float]:
    return [(low + high) / 2 for low, high in zip(index, index[1:])]


def candidates(index_1: list[float], index_2: list[float]) -> list[tuple[float, float]]:
    """Interval midpoints on each axis at every value of the other, and cell centres.

    Every one is simulated with the grid in the same deck, so that a midpoint
    that the interpolation misses can join the grid with its whole row.
    """
    mid_1, mid_2 = midpoints(index_1), midpoints(index_2)
    points = ([(s, l) for s in mid_1 for l in index_2] +
              [(s, l) for s in index_1 for l in mid_2] +
              [(s, l) for s in mid_1 for l in mid_2])
    return sorted(set(points))


def arc_grids(ops: dict, cell_name: str, nominal: dict, max_transition: float) -> list[dict]:
    """Sigma grid of each table of each arc over the pin's declared range."""
    from .sta import sigma_grid

    grids = []
    cell_def = measure.cell(cell_name)
    for arc in cell_def.arcs:
        for table in arc.tables:
            edge = arc.input_edge(table)
            span = declared_span(nominal, arc.related_pin, table, max_transition)
            index_1, index_2, offgrid = sigma_grid(ops["arcs"], cell_name, arc.related_pin,
                                                   edge, span)
            index_1 = [float(x) for x in index_1]
            index_2 = [float(x) for x in index_2]
            grids.append({"arc": arc.related_pin, "table": table,
                          "index_1": index_1, "index_2": index_2,
                          "offgrid": [(float(s), float(l)) for s, l in offgrid],
                          "candidates": candidates(index_1, index_2)})
    if not grids:
        raise ValueError(f"the design has no operating points for {cell_name}")
    return grids


def rerun_grids(ops: dict, cell_name: str, nominal: dict, library: dict,
                max_transition: float) -> list[dict]:
    """The library's final sigma grids, its design points and its midpoint checks.

    library is the library run's statistics (statistics_from_report of its
    report). A table the library left out keeps its design grid.
    """
    arcs = {arc["related_pin"]: arc for arc in library["arcs"]}
    grids = arc_grids(ops, cell_name, nominal, max_transition)
    for grid in grids:
        grid.pop("candidates")
        arc = arcs.get(grid["arc"], {})
        written = arc.get("sigma", {}).get(grid["table"])
        if written is None:
            continue
        grid["index_1"] = list(written["index_1"])
        grid["index_2"] = list(written["index_2"])
        checks = arc.get("checks", {}).get(grid["table"], [])
        if {check["axis"] for check in checks} != {1, 2}:
            raise ValueError(f"{cell_name} {grid['arc']} {grid['table']}: the library report "
                             f"names no midpoint check on each axis")
        grid["midpoint"] = sorted({(check["slew"], check["load"]) for check in checks})
    return grids


def sample_points(grids: list[dict]) -> list[tuple[str, float, float]]:
    """Every (arc, slew, load) that one sample must simulate, in a fixed order."""
    points = []
    for grid in grids:
        for s in grid["index_1"]:
            for l in grid["index_2"]:
                points.append((grid["arc"], s, l))
        for s, l in grid["offgrid"] + grid.get("candidates", []) + grid.get("midpoint", []):
            points.append((grid["arc"], s, l))
    return sorted(set(points), key=lambda point: (point[0], point[1], point[2]))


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


# ------------------------------------------------------------------- runs ---


def _decks(cell_name, netlist, conditions_of, nominal, points, samples, seed_base, stretch):
    decks, plans = [], []
    for k in range(samples):
        conditions = conditions_of(seed_base + k)
        plan = [measure.Point(arc, s, l, stretch * mc_window(nominal, conditions, arc, s, l))
                for arc, s, l in points]
        title = f"{cell_name} mismatch sample {k} seed {seed_base + k} {conditions.corner}"
        decks.append(measure.arc_deck(cell_name, netlist, conditions, plan, title))
        plans.append((conditions, plan))
    return decks, plans


def sample_conditions(build: Path, corner: str, vdd: float, temp: float):
    header = kit.load_header(build)
    models = build / "kit" / "models_tt_mm.spice"

    def conditions_of(seed):
        return measure.Conditions.from_header(header, corner, vdd, temp, models, MC_STEP, seed)
    return conditions_of


def sample_decks(cell_name: str, corner: str, vdd: float, temp: float, build: Path,
                 points: list, nominal: dict, samples: int, seed_base: int) -> tuple:
    """Decks of every sample, their plans, and the conditions of a seed."""
    netlist = build / "extracted" / f"{cell_name}.spice"
    conditions_of = sample_conditions(build, corner, vdd, temp)
    decks, plans = _decks(cell_name, netlist, conditions_of, nominal, points, samples,
                          seed_base, 1.0)
    return decks, plans, netlist, conditions_of


def run_samples(cell_name: str, corner: str, vdd: float, temp: float, build: Path,
                points: list, nominal: dict, samples: int = SAMPLES,
                seed_base: int = SEED_BASE, label: str | None = None) -> dict:
    """Values per point and table over all samples; NaN marks a failed measurement."""
    decks, plans, netlist, conditions_of = sample_decks(cell_name, corner, vdd, temp, build,
                                                        points, nominal, samples, seed_base)
    results = spice.run_decks(decks, build, label=label, unit="samples")
    ran, cached = spice.count_run(decks, results)
    readings = [measure.read_points(result, cell_name, plan, conditions)
                for result, (conditions, plan) in zip(results, plans)]

    # a sample without a crossing is run again once, whole, with a longer window
    retry = [k for k, reading in enumerate(readings)
             if any(point["failed"] for point in reading)]
    if retry:
        long_decks, long_plans = [], []
        for k in retry:
            conditions = conditions_of(seed_base + k)
            plan = [measure.Point(p.arc, p.slew, p.load, WINDOW_RETRY * p.window)
                    for p in plans[k][1]]
            long_decks.append(measure.arc_deck(
                cell_name, netlist, conditions, plan,
                f"{cell_name} mismatch sample {k} seed {seed_base + k} {corner} long window"))
            long_plans.append((conditions, plan))
        long_results = spice.run_decks(long_decks, build, unit="samples",
                                       label=label and f"{label}, {WINDOW_RETRY}x window")
        for k, result, (conditions, plan) in zip(retry, long_results, long_plans):
            readings[k] = measure.read_points(result, cell_name, plan, conditions)
        long_ran, long_cached = spice.count_run(long_decks, long_results)
        ran, cached = ran + long_ran, cached + long_cached

    cell_def = measure.cell(cell_name)
    values: dict = {}
    for number, (arc, s, l) in enumerate(points):
        for table in cell_def.arc(arc).tables:
            column = []
            for reading in readings:
                point = reading[number]
                state_failed = any(item.startswith("state") for item in point["failed"])
                if table in point["values"] and not state_failed:
                    column.append(point["values"][table])
                else:
                    column.append(float("nan"))
            values[(arc, s, l, table)] = column
    return {"values": values, "retried": retry, "ran": ran, "cached": cached}


# ------------------------------------------------------------- refinement ---

REFINED    = ("std_dev", "early", "late")
REFINE_PCT = 10.0     # half the rerun's bound on a sigma
REFINE_NS  = 0.0005   # 0.5 ps, where larger


def miss_ratio(sampled: float, interpolated: float) -> float:
    """Interpolation error over the larger of 10 % and 0.5 ps; above 1 it misses."""
    return abs(interpolated - sampled) / max(REFINE_PCT / 100 * abs(sampled), REFINE_NS)


def refine(index_1: list[float], index_2: list[float], summary: dict) -> dict:
    """Grid values added where a sampled midpoint misses the interpolated sigma.

    summary holds the figures of every grid point, interval midpoint on each
    axis (at every value of the other) and cell centre. One round only: the
    added values come from points simulated in the same decks as the grid.
    A midpoint is added at half the rerun's bound, because a kept midpoint
    whose true error lies near that bound would fail against the rerun in
    about half the releases.

    The rerun checks, on each axis, the kept midpoint that comes nearest to
    its bound, and both halves of every interval that was split, on the row
    where the split was worst, because no run has tested those halves.
    """
    worst: dict = {}
    for axis, index, other in ((1, index_1, index_2), (2, index_2, index_1)):
        for low, high in zip(index, index[1:]):
            middle = (low + high) / 2
            for value in other:
                def at(x):
                    return summary[(x, value)] if axis == 1 else summary[(value, x)]
                for name in REFINED:
                    ratio = miss_ratio(at(middle)[name], (at(low)[name] + at(high)[name]) / 2)
                    key = (axis, middle)
                    if key not in worst or ratio > worst[key]["ratio"]:
                        slew, load = (middle, value) if axis == 1 else (value, middle)
                        worst[key] = {"axis": axis, "value": middle, "ratio": ratio,
                                      "figure": name, "slew": slew, "load": load,
                                      "low": low, "high": high}

    added = [item for item in worst.values() if item["ratio"] > 1.0]
    kept = [item for item in worst.values() if item["ratio"] <= 1.0]
    new_1 = sorted(index_1 + [item["value"] for item in added if item["axis"] == 1])
    new_2 = sorted(index_2 + [item["value"] for item in added if item["axis"] == 2])

    checks = []
    for axis in (1, 2):
        rest = [item for item in kept if item["axis"] == axis]
        if rest:
            nearest = max(rest, key=lambda item: (item["ratio"], item["value"]))
            checks.append({key: nearest[key]
                           for key in ("axis", "value", "ratio", "figure", "slew", "load")})
        for item in sorted((item for item in added if item["axis"] == axis),
                           key=lambda item: item["value"]):
            for low, high in ((item["low"], item["value"]), (item["value"], item["high"])):
                middle = (low + high) / 2
                slew, load = (middle, item["load"]) if axis == 1 else (item["slew"], middle)
                checks.append({"axis": axis, "value": middle, "ratio": None, "figure": None,
                               "slew": slew, "load": load})
    for item in added:
        del item["low"], item["high"]
    return {"index_1": new_1, "index_2": new_2,
            "added": sorted(added, key=lambda item: (item["axis"], item["value"])),
            "checks": checks}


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


def summarise(cell_name: str, corner: str, grids: list[dict], run: dict, nominal: dict,
              samples: int, seed_base: int, meta: dict) -> dict:
    values = run["values"]
    cell_def = measure.cell(cell_name)
    arcs = {arc.related_pin: {"pin": "Q", "related_pin": arc.related_pin,
                              "timing_type": arc.timing_type, "sigma": {}, "omitted": {},
                              "offgrid": {}, "failures": {}}
            for arc in cell_def.arcs}

    for grid in grids:
        entry = arcs[grid["arc"]]
        table = grid["table"]
        candidates = grid.get("candidates", [])
        cells = sorted(set([(s, l) for s in grid["index_1"] for l in grid["index_2"]]
                           + grid["offgrid"] + candidates + grid.get("midpoint", [])))
        failures = sum(int(np.isnan(values[(grid["arc"], s, l, table)]).sum())
                       for s, l in cells)
        if failures:
            entry["omitted"][table] = (f"{failures} failed measurements over "
                                       f"{samples} samples after a {WINDOW_RETRY}x window")
            entry["failures"][table] = failures
            continue

        summary = {}
        for s, l in cells:
            base = nominal_value(nominal, entry["pin"], entry["related_pin"],
                                 entry["timing_type"], table, s, l)
            summary[(s, l)] = stats.summarise(np.array(values[(grid["arc"], s, l, table)]),
                                              base, seed=BOOTSTRAP_SEED,
                                              constraint=table.endswith("_constraint"))

        index_1, index_2 = list(grid["index_1"]), list(grid["index_2"])
        refinement = None
        if candidates:
            refinement = refine(index_1, index_2, summary)
            index_1, index_2 = refinement["index_1"], refinement["index_2"]
            entry.setdefault("refinement", {})[table] = refinement

        # a mean shift past three std dev leaves no early or late sigma to write
        negative = [(name, s, l) for s in index_1 for l in index_2
                    for name in ("early", "late") if summary[(s, l)][name] <= 0.0]
        if negative:
            name, s, l = negative[0]
            entry["omitted"][table] = (f"{name} sigma {summary[(s, l)][name] * 1e3:.3g} ps "
                                       f"at slew {s:.4g} ns, load {l:.4g} pF")
            continue

        def matrix(key):
            return [[summary[(s, l)][key] for l in index_2] for s in index_1]

        entry["sigma"][table] = {"index_1": index_1, "index_2": index_2,
                                 **{key: matrix(key) for key in FIGURES}}
        entry["offgrid"][table] = [{"slew": s, "load": l,
                                    **{key: summary[(s, l)][key] for key in FIGURES}}
                                   for s, l in grid["offgrid"]]
        if refinement:
            entry.setdefault("checks", {})[table] = refinement["checks"]
        if grid.get("midpoint"):
            entry.setdefault("midpoint", {})[table] = [
                {"slew": s, "load": l, **{key: summary[(s, l)][key] for key in FIGURES}}
                for s, l in grid["midpoint"]]

    result = {"cell": cell_name, "corner": corner, "samples": samples, "seed_base": seed_base,
              "retried_samples": run["retried"], "arcs": list(arcs.values()), "run": meta}
    result["statistics_sha256"] = statistics_digest(report_lines(result))
    return result


def write_stats(result: dict, folder: Path) -> Path:
    path = folder / f"{result['cell']}.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(result, indent=1) + "\n")
    return path


def write_values(run: dict, cell_name: str, folder: Path) -> Path:
    """Per-sample values stay in build/, for histograms and reruns."""
    path = folder / f"{cell_name}.samples.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    rows = [{"arc": arc, "slew": s, "load": l, "table": table, "values": column}
            for (arc, s, l, table), column in run["values"].items()]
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
             and row["slew"] == slew and row["load"] == load]
    if len(found) != 1:
        raise ValueError(f"{len(found)} sample rows of {related_pin} {table} at {slew}, {load}")
    return {"generator": "urvary release; do not edit", "cell": result["cell"],
            "corner": result["corner"], "pin": arc["pin"], "related_pin": related_pin,
            "timing_type": arc["timing_type"], "table": table, "slew_ns": slew, "load_pf": load,
            "seed_first": result["seed_base"], "values_ns": found[0]["values"]}


# ------------------------------------------------------------------ report ---

REPORT_FIELDS = ("cell", "pin", "related_pin", "timing_type", "table", "point", "slew_ns",
                 "load_pf", "nominal_ns", "mean_ns", "std_dev_ns", "mean_shift_ns", "early_ns",
                 "late_ns", "skewness", "quantile_low_ns", "quantile_high_ns",
                 "mean_spread_ns", "std_dev_spread_ns", "early_spread_ns", "late_spread_ns",
                 "skewness_spread", "sigma_over_mean", "samples", "seed_first", "seed_last",
                 "note")
UNITS = {"skewness": "skewness", "skewness_spread": "skewness_spread"}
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
            for point in arc["offgrid"].get(table, []):
                rows.append(row(table, "design", point["slew"], point["load"], point))
            for point in arc.get("midpoint", {}).get(table, []):
                rows.append(row(table, "midpoint", point["slew"], point["load"], point))
            for check in arc.get("checks", {}).get(table, []):
                miss = "" if check["ratio"] is None else \
                    f", {check['figure']} at {check['ratio']:.2f} of the bound here"
                rows.append({**common, **key, "table": table, "point": "check",
                             "slew_ns": check["slew"], "load_pf": check["load"],
                             "note": f"axis {check['axis']} midpoint for the rerun{miss}"})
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
                                      "timing_type": key[2], "sigma": {}, "omitted": {},
                                      "offgrid": {}, "failures": {}})
        table = row["table"]
        if row["point"] == "omitted":
            entry["omitted"][table] = row["note"]
            continue
        if row["point"] == "check":
            entry.setdefault("checks", {}).setdefault(table, []).append(
                {"axis": row["axis"], "slew": row["slew_ns"], "load": row["load_pf"],
                 "ratio": None, "figure": None})
            continue
        figures = {name: row[_column(name)] for name in FIGURES}
        if row["point"] == "midpoint":
            entry.setdefault("midpoint", {}).setdefault(table, []).append(
                {"slew": row["slew_ns"], "load": row["load_pf"], **figures})
            continue
        if row["point"] == "design":
            entry["offgrid"].setdefault(table, []).append(
                {"slew": row["slew_ns"], "load": row["load_pf"], **figures})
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


REPORT_RUN     = re.compile(r"# Generated by urvary \w+; do not edit\. Run (\S+), commit (\S+)\.")
REPORT_COMMAND = re.compile(r"# command (\S+): (urvary \S.*)")


def report_run(path: Path, cell_name: str) -> dict:
    """Date, commit and command of one cell's statistics, as the report's header gives them.

    Reports written before the header named each cell's command give none,
    and the command then says so and names the report.
    """
    path = Path(path)
    missing = f"not recorded in report {path}"
    run = {"date": missing, "commit": missing, "command": missing, "report": str(path)}
    commands = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.startswith("#"):
            break
        found = REPORT_RUN.fullmatch(line.rstrip())
        if found:
            run["date"], run["commit"] = found.groups()
        if not line.startswith("# command "):
            continue
        found = REPORT_COMMAND.fullmatch(line.rstrip())
        if not found:
            raise ValueError(f"{path}:{number}: {line!r} is not a cell's command")
        if found.group(1) in commands:
            raise ValueError(f"{path}:{number}: command of {found.group(1)} given twice")
        commands[found.group(1)] = found.group(2)
    run["command"] = commands.get(cell_name, missing)
    return run


def write_report(results: list[dict], path: Path, header_lines: list[str]) -> None:
    """Statistics of every cell, each closed by a digest row of its lines."""
    path.parent.mkdir(parents=True, exist_ok=True)
    text = [f"# {line}" for line in header_lines]
    text.append(",".join(REPORT_FIELDS))
    for result in results:
        text += report_lines(result)
        text.append(_csv_line(REPORT_FIELDS, {"cell": result["cell"], "point": "digest",
                                              "note": result["statistics_sha256"]}))
    temporary = path.with_name(path.name + ".partial")
    temporary.write_text("\n".join(text) + "\n")
    temporary.replace(path)
