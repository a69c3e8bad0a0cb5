# -----------------------------------------------------------------------------
# montecarlo.py: mismatch samples at the design's operating points
# -----------------------------------------------------------------------------

import csv
import json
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


def arc_grids(ops: dict, cell_name: str) -> list[dict]:
    """Sigma grid of each table of each arc from the design's operating points."""
    from .sta import sigma_grid

    grids = []
    cell_def = measure.cell(cell_name)
    for arc in cell_def.arcs:
        for table in arc.tables:
            edge = arc.input_edge(table)
            index_1, index_2, offgrid = sigma_grid(ops["arcs"], cell_name, arc.related_pin, edge)
            grids.append({"arc": arc.related_pin, "table": table,
                          "index_1": [float(x) for x in index_1],
                          "index_2": [float(x) for x in index_2],
                          "offgrid": [(float(s), float(l)) for s, l in offgrid]})
    if not grids:
        raise ValueError(f"the design has no operating points for {cell_name}")
    return grids


def sample_points(grids: list[dict]) -> list[tuple[str, float, float]]:
    """Every (arc, slew, load) that one sample must simulate, in a fixed order."""
    points = []
    for grid in grids:
        for s in grid["index_1"]:
            for l in grid["index_2"]:
                points.append((grid["arc"], s, l))
        for s, l in grid["offgrid"]:
            points.append((grid["arc"], s, l))
    return sorted(set(points), key=lambda point: (point[0], point[1], point[2]))


def mc_window(nominal: dict, conditions: measure.Conditions, arc: str, slew: float,
              load: float) -> float:
    """Time after the input ramp, s: 1.5 times the nominal delay plus slew, and a margin."""
    delay, slew_out = 0.0, 0.0
    for entry in nominal["arcs"]:
        if entry["related_pin"] != arc:
            continue
        for name, table in entry["tables"].items():
            value = interpolate(table["index_1"], table["index_2"], table["values"], slew, load)
            if name.startswith("cell_"):
                delay = max(delay, value)
            else:
                slew_out = max(slew_out, value)
    if delay <= 0 or slew_out <= 0:
        raise ValueError(f"no nominal delay and slew tables for arc {arc}")
    margin = 0.1 * (1.8 / conditions.vdd) ** 2
    return (1.5 * (delay + slew_out) + margin) * 1e-9 + conditions.full_ramp(slew)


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


def run_samples(cell_name: str, corner: str, vdd: float, temp: float, build: Path,
                points: list, nominal: dict, samples: int = SAMPLES,
                seed_base: int = SEED_BASE) -> dict:
    """Values per point and table over all samples; NaN marks a failed measurement."""
    header = kit.load_header(build)
    netlist = build / "extracted" / f"{cell_name}.spice"
    models = build / "kit" / "models_tt_mm.spice"

    def conditions_of(seed):
        return measure.Conditions.from_header(header, corner, vdd, temp, models, MC_STEP, seed)

    decks, plans = _decks(cell_name, netlist, conditions_of, nominal, points, samples,
                          seed_base, 1.0)
    results = spice.run_decks(decks, build)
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
        for k, result, (conditions, plan) in zip(retry, spice.run_decks(long_decks, build),
                                                 long_plans):
            readings[k] = measure.read_points(result, cell_name, plan, conditions)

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
    return {"values": values, "retried": retry}


# -------------------------------------------------------------- statistics ---


def summarise(cell_name: str, corner: str, grids: list[dict], run: dict, samples: int,
              seed_base: int, meta: dict) -> dict:
    values = run["values"]
    cell_def = measure.cell(cell_name)
    arcs = {arc.related_pin: {"pin": "Q", "related_pin": arc.related_pin,
                              "timing_type": arc.timing_type, "sigma": {}, "omitted": {},
                              "offgrid": {}, "failures": {}}
            for arc in cell_def.arcs}

    for grid in grids:
        entry = arcs[grid["arc"]]
        table = grid["table"]
        cells = [(s, l) for s in grid["index_1"] for l in grid["index_2"]] + grid["offgrid"]
        failures = sum(int(np.isnan(values[(grid["arc"], s, l, table)]).sum())
                       for s, l in cells)
        if failures:
            entry["omitted"][table] = (f"{failures} failed measurements over "
                                       f"{samples} samples after a {WINDOW_RETRY}x window")
            entry["failures"][table] = failures
            continue

        summary = {}
        for s, l in cells:
            summary[(s, l)] = stats.summarise(np.array(values[(grid["arc"], s, l, table)]),
                                              seed=BOOTSTRAP_SEED)
        arrays = [np.array(values[(grid["arc"], s, l, table)])
                  for s in grid["index_1"] for l in grid["index_2"]]
        form = stats.table_form(arrays, seed=BOOTSTRAP_SEED)

        def matrix(key):
            return [[summary[(s, l)][key] for l in grid["index_2"]] for s in grid["index_1"]]

        entry["sigma"][table] = {"index_1": grid["index_1"], "index_2": grid["index_2"],
                                 "form": form, "mean": matrix("mean"),
                                 "sigma": matrix("sigma"), "early": matrix("early"),
                                 "late": matrix("late"), "skewness": matrix("skewness")}
        entry["offgrid"][table] = [{"slew": s, "load": l, **{key: summary[(s, l)][key]
                                    for key in ("mean", "sigma", "early", "late")}}
                                   for s, l in grid["offgrid"]]

    return {"cell": cell_name, "corner": corner, "samples": samples, "seed_base": seed_base,
            "retried_samples": run["retried"], "arcs": list(arcs.values()), "run": meta}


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


def report_rows(result: dict) -> list[dict]:
    rows = []
    for arc in result["arcs"]:
        for table, data in arc["sigma"].items():
            for i, s in enumerate(data["index_1"]):
                for j, l in enumerate(data["index_2"]):
                    mean, sigma = data["mean"][i][j], data["sigma"][i][j]
                    rows.append({"cell": result["cell"], "related_pin": arc["related_pin"],
                                 "table": table, "slew_ns": s, "load_pf": l, "point": "grid",
                                 "mean_ns": mean, "sigma_ns": sigma,
                                 "sigma_over_mean": sigma / mean,
                                 "early_ns": data["early"][i][j], "late_ns": data["late"][i][j],
                                 "skewness": data["skewness"][i][j], "form": data["form"]})
            for point in arc["offgrid"].get(table, []):
                rows.append({"cell": result["cell"], "related_pin": arc["related_pin"],
                             "table": table, "slew_ns": point["slew"], "load_pf": point["load"],
                             "point": "design", "mean_ns": point["mean"],
                             "sigma_ns": point["sigma"],
                             "sigma_over_mean": point["sigma"] / point["mean"],
                             "early_ns": point["early"], "late_ns": point["late"],
                             "skewness": "", "form": ""})
        for table, reason in arc["omitted"].items():
            rows.append({"cell": result["cell"], "related_pin": arc["related_pin"],
                         "table": table, "point": "omitted", "form": reason})
    return rows


def write_report(results: list[dict], path: Path, header_lines: list[str]) -> None:
    fields = ["cell", "related_pin", "table", "point", "slew_ns", "load_pf", "mean_ns",
              "sigma_ns", "sigma_over_mean", "early_ns", "late_ns", "skewness", "form"]
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        for line in header_lines:
            handle.write(f"# {line}\n")
        writer = csv.DictWriter(handle, fieldnames=fields)
        writer.writeheader()
        for result in results:
            for row in report_rows(result):
                writer.writerow({key: (f"{value:.6g}" if isinstance(value, float) else value)
                                 for key, value in row.items()})
