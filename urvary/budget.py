# -----------------------------------------------------------------------------
# budget.py: ngspice counts and core-hours of a corner
# -----------------------------------------------------------------------------

import math
import re
import resource
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import coarse, measure, montecarlo, nominal, paths, spice
from .spice import Count

BUDGET_HOURS     = 3.0         # wall time per corner
BUDGET_CORES     = 8
LIBRARY_CHOICES  = (100, 200, 400)
PATH_WINDOW      = 2.0e-9      # s, when no committed path result gives one
CALIBRATION_RUNS = 5           # decks of each size per deck kind


class BudgetError(RuntimeError):
    """A count or cost that cannot be given."""


@dataclass(frozen=True)
class Cost:
    start: float       # s per deck
    step: float        # s per time step


# ------------------------------------------------------------ measured cost ---

# Measured on 2026-12-21 at tt_025C_1v80 with urvary calibrate: one ngspice at
# a time, one thread, ngspice processor time, while a release run and other
# work held the load at 9 to 12 on the 8 cores. Each cell kind was fitted by
# least squares to five one-point decks and five whole decks (six-point decks
# for nominal, whole sample decks for mc).
COSTS = {
    #  corner          stage      deck of                            start (s)  step (s)
    ("tt_025C_1v80", "nominal", "sky130_fd_sc_hd__dfrtp_4"): Cost(0.497,     3.7030e-04),
    ("tt_025C_1v80", "nominal", "sky130_fd_sc_hd__dlxtp_1"): Cost(0.379,     1.7569e-04),
    ("tt_025C_1v80", "mc",      "sky130_fd_sc_hd__dfrtp_4"): Cost(0.703,     3.7606e-04),
    ("tt_025C_1v80", "mc",      "sky130_fd_sc_hd__dlxtp_1"): Cost(0.241,     2.0174e-04),

    # Measured on 2026-12-22 by urvary calibrate at commit 4bf0610578b6, pinned
    # to two cores while six other cores ran ngspice for another run. The Monte
    # Carlo decks already carried the step of each point, unlike the rows above.
    ("tt_025C_1v80", "nominal", "sky130_fd_sc_hd__inv_1"):   Cost(0.340,     6.6599e-05),
    ("tt_025C_1v80", "nominal", "sky130_fd_sc_hd__nand2_1"): Cost(0.256,     7.5793e-05),
    ("tt_025C_1v80", "nominal", "sky130_fd_sc_hd__nor2_1"):  Cost(0.491,     5.5139e-05),
    ("tt_025C_1v80", "mc",      "sky130_fd_sc_hd__inv_1"):   Cost(0.473,     3.7587e-05),
    ("tt_025C_1v80", "mc",      "sky130_fd_sc_hd__nand2_1"): Cost(0.406,     6.4920e-05),
    ("tt_025C_1v80", "mc",      "sky130_fd_sc_hd__nor2_1"):  Cost(0.375,     7.1747e-05),

    # Measured on 2026-12-22 by urvary calibrate --paths at commit 2a51ed7, on
    # four cores while two others ran CI: the nominal run and two samples of
    # each path at its window and at three times it. The counter paths carry
    # four flops on the gated clock, so a step costs four times the stage0 one.
    ("tt_025C_1v80", "path",    "pipeline:1"):               Cost(1.443,     6.6732e-04),
    ("tt_025C_1v80", "path",    "pipeline:2"):               Cost(0.644,     8.4070e-04),
    ("tt_025C_1v80", "path",    "pipeline:3"):               Cost(0.971,     2.4748e-03),
    ("tt_025C_1v80", "path",    "pipeline:4"):               Cost(0.256,     3.1109e-03),
}


def cost(corner: str, stage: str, name: str) -> Cost:
    if (corner, stage, name) not in COSTS:
        raise BudgetError(f"no measured ngspice cost of {stage} decks of {name} at {corner}; "
                          f"time them with urvary calibrate --corner {corner}")
    return COSTS[(corner, stage, name)]


def core_seconds(count: Count, price: Cost) -> float:
    return count.decks * price.start + count.steps * price.step


# ----------------------------------------------------------------- stages ---


def nominal_count(cell_name: str, corner: str, vdd: float, temp: float, build: Path) -> Count:
    """First refinement round of every arc and the capacitance run."""
    return spice.count_decks(nominal.first_round(cell_name, corner, vdd, temp, build))


def die_counts(cell_name: str, corner: str, vdd: float, temp: float, build: Path,
               base: dict, points_of, samples: int, seed_base: int,
               stretch: float = 1.0) -> list[Count]:
    """Count of each die's deck, in seed order, as the Monte Carlo commands build them."""
    decks, *_ = montecarlo.sample_decks(cell_name, corner, vdd, temp, build, base, points_of,
                                        samples, seed_base, stretch)
    return [spice.count_decks([deck]) for deck in decks]


def reference_count(cell_name: str, corner: str, vdd: float, temp: float, build: Path,
                    base: dict, points: list) -> Count:
    deck, _, _ = montecarlo.reference_deck(cell_name, corner, vdd, temp, build, base, points)
    return spice.count_decks([deck])


def design_union(ops: dict, cell_name: str, tables: list[dict]) -> list:
    """The design's operating points of every table, as each die of urvary design runs them."""
    return sorted({(table["arc"], s, l) for table in tables
                   for s, l in montecarlo.design_points(ops, cell_name, table)})


def cell_counts(cell_name: str, corner: str, vdd: float, temp: float, build: Path, ops: dict,
                record: dict, grid_path: Path, choices: list[int]) -> dict:
    """Counts of every Monte Carlo stage of one cell.

    The mismatch-free deck of every nominal point is counted once, in the
    pilot, because the library and the rerun read it from the cache.
    """
    base = nominal.load(build, corner, cell_name)
    tables = montecarlo.nominal_tables(base, cell_name)
    grids = montecarlo.coarse_grids(record, grid_path, cell_name, tables)
    every = montecarlo.whole_points(tables)
    few = montecarlo.coarse_points(tables, grids)
    rerun = montecarlo.coarse_points(tables, grids, worst=True)
    design = design_union(ops, cell_name, tables)
    pilot = coarse.PILOT_SAMPLES

    def dies(points_of, samples, seed_base, stretch=1.0):
        return die_counts(cell_name, corner, vdd, temp, build, base, points_of, samples,
                          seed_base, stretch)

    def reference(points):
        return reference_count(cell_name, corner, vdd, temp, build, base, points)

    # library dies, the pilot's first
    library = dies(lambda k: every if k < pilot else few, max(choices), montecarlo.SEED_BASE)
    counts = {"pilot": sum(library[:pilot], reference(every)),
              "library": {n: sum(library[pilot:n], Count()) for n in choices}}

    # one die of each kind run again whole with the longer window
    counts["retry"] = {
        "pilot": dies(lambda k: every, 1, montecarlo.SEED_BASE, montecarlo.WINDOW_RETRY)[0],
        "library": dies(lambda k: few, 1, montecarlo.SEED_BASE + pilot,
                        montecarlo.WINDOW_RETRY)[0]}

    counts["rerun"] = sum(dies(lambda k: rerun, montecarlo.RERUN_SAMPLES,
                               montecarlo.RERUN_SEED_BASE), Count())
    counts["design"] = sum(dies(lambda k: design, montecarlo.DESIGN_SAMPLES,
                                montecarlo.DESIGN_SEED_BASE), reference(design))
    return counts


def path_window(late_ns: float) -> float:
    """Window of a path deck, s, as urvary path sets it from OpenSTA's late arrival."""
    window = paths.WINDOW_FACTOR * late_ns * 1e-9 + paths.WINDOW_MARGIN
    return math.ceil(window / paths.WINDOW_GRID - 1e-6) * paths.WINDOW_GRID


def path_count(timed: list[tuple[float, float]], samples: int, step: float) -> Count:
    """One nominal run and one run per sample of each path.

    Each path is given as (lead, window) in s. The lead is the end of the
    measured launch edge in the exported clock, where the window starts.
    """
    total = Count()
    for lead, window in timed:
        runs = samples + 1
        stop = math.ceil((lead + window) / step - 1e-6)
        total += Count(runs, runs, runs * stop)
    return total


# ------------------------------------------------------------------- plan ---


@dataclass
class Row:
    stage: str
    name: str
    count: Count
    seconds: float


STAGES = ("nominal", "pilot", "library", "rerun", "design", "path")


def check_samples(samples: int) -> None:
    if samples < coarse.PILOT_SAMPLES:
        raise BudgetError(f"--samples {samples} is fewer than the {coarse.PILOT_SAMPLES} "
                          f"pilot dies that judge the interpolation")


def plan(corner: str, vdd: float, temp: float, cells: list[str], build: Path, ops: dict,
         samples: int, timed: list[tuple[float, float]], record: dict, grid_path: Path,
         design: str = "pipeline", path_samples: int = paths.SAMPLES) -> dict:
    """Rows of every stage and cell, and the total at each library sample count.

    record is the corner's coarse grid file as coarse.read_grid gives it.
    """
    check_samples(samples)
    for cell_name in cells:
        for stage in ("nominal", "mc"):
            cost(corner, stage, cell_name)
    labels = path_labels(design, len(timed))
    for label in labels:
        cost(corner, "path", label)

    choices = sorted(set(LIBRARY_CHOICES) | {samples})
    rows, library, retries = [], {}, {}
    for cell_name in cells:
        count = nominal_count(cell_name, corner, vdd, temp, build)
        rows.append(Row("nominal", cell_name, count,
                        core_seconds(count, cost(corner, "nominal", cell_name))))

    for cell_name in cells:
        price = cost(corner, "mc", cell_name)
        counts = cell_counts(cell_name, corner, vdd, temp, build, ops, record, grid_path,
                             choices)
        library[cell_name] = counts["library"]
        retries[cell_name] = {kind: Row("retry", cell_name, count, core_seconds(count, price))
                              for kind, count in counts["retry"].items()}
        for stage in ("pilot", "rerun", "design"):
            rows.append(Row(stage, cell_name, counts[stage],
                            core_seconds(counts[stage], price)))
        count = counts["library"][samples]
        rows.append(Row("library", cell_name, count, core_seconds(count, price)))

    for label, one in zip(labels, timed):
        count = path_count([one], path_samples, paths.STEP)
        rows.append(Row("path", label, count, core_seconds(count, cost(corner, "path", label))))
    rows.sort(key=lambda row: STAGES.index(row.stage))

    fixed = sum(row.seconds for row in rows if row.stage != "library")
    totals = {n: fixed + sum(core_seconds(library[cell_name][n], cost(corner, "mc", cell_name))
                             for cell_name in cells)
              for n in choices}
    return {"rows": rows, "totals": totals, "seconds": sum(row.seconds for row in rows),
            "retries": retries}


def budget_seconds() -> float:
    return BUDGET_HOURS * BUDGET_CORES * 3600.0


def library_samples(totals: dict[int, float], budget: float) -> int | None:
    """The most library samples of LIBRARY_CHOICES whose corner fits the budget."""
    fitting = [n for n in LIBRARY_CHOICES if n in totals and totals[n] <= budget]
    return max(fitting) if fitting else None


# ------------------------------------------------------------ calibration ---


def child_seconds() -> float:
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def time_decks(decks: list[spice.Deck], build: Path) -> list[tuple[Count, float, float]]:
    """Count, processor time and wall time of each deck, run one at a time past the cache.

    The fit takes the processor time of ngspice, because wall time on a shared
    machine also holds the time spent waiting for a core.
    """
    spice.ngspice_version()
    rows = []
    for deck in decks:
        start, used = time.monotonic(), child_seconds()
        returncode, output = spice._simulate(deck.text, build / "calibrate")
        wall, used = time.monotonic() - start, child_seconds() - used
        spice._finish(deck, "calibration", returncode, output)
        rows.append((spice.count_decks([deck]), used, wall))
    return rows


def fit(rows: list[tuple[Count, float]]) -> Cost:
    """Start and step cost by least squares over timed decks."""
    if len({count.steps for count, _ in rows}) < 2:
        raise BudgetError("a cost fit needs decks of at least two lengths")
    design = np.array([[count.decks, count.steps] for count, _ in rows], dtype=float)
    seconds = np.array([value for _, value in rows])
    (start, step), *_ = np.linalg.lstsq(design, seconds, rcond=None)
    return Cost(float(start), float(step))


def spread(decks: list, number: int) -> list:
    """number items taken evenly through a list."""
    if len(decks) <= number:
        return list(decks)
    return [decks[round(k * (len(decks) - 1) / (number - 1))] for k in range(number)]


def path_labels(design: str, count: int) -> list[str]:
    """Cost names of a design's timed paths, numbered as urvary path runs them."""
    return [f"{design}:{number}" for number in range(1, count + 1)]


def path_calibration_decks(exported, figures: dict, conditions_of, window: float
                           ) -> list[spice.Deck]:
    """The nominal run and two samples of one path, at its window and at three times it."""
    decks = []
    for stretch in (1.0, 3.0):
        for seed in (None, paths.SEED_BASE, paths.SEED_BASE + 1):
            decks.append(paths.path_deck(exported, figures, conditions_of(seed),
                                         stretch * window,
                                         f"calibration {paths.path_name(figures)} seed {seed}"))
    return decks


def calibration_decks(cell_name: str, corner: str, vdd: float, temp: float,
                      build: Path) -> dict[str, list[spice.Deck]]:
    """One-point and whole decks of the nominal and Monte Carlo stages.

    A whole Monte Carlo deck holds every nominal point, as a pilot die's does.
    """
    base = nominal.load(build, corner, cell_name)
    first = [deck for deck in nominal.first_round(cell_name, corner, vdd, temp, build)
             if len(spice.TRAN.findall(deck.text)) == nominal.CHUNK]
    header, netlist, conditions, indices = nominal._inputs(cell_name, corner, vdd, temp, build)
    single = []
    for arc in measure.cell(cell_name).arcs:
        index_1, index_2 = (sorted(values) for values in indices[arc.related_pin])
        for point in spread([(s, l) for s in index_1 for l in index_2], CALIBRATION_RUNS):
            (_, deck), = nominal.point_decks(cell_name, arc.related_pin, netlist, conditions,
                                             header, max(index_2), [point])
            single.append(deck)

    points = montecarlo.whole_points(montecarlo.nominal_tables(base, cell_name))
    whole, *_ = montecarlo.sample_decks(cell_name, corner, vdd, temp, build, base,
                                        lambda k: points, CALIBRATION_RUNS,
                                        montecarlo.SEED_BASE)
    one = []
    for k, point in enumerate(spread(points, CALIBRATION_RUNS)):
        decks, *_ = montecarlo.sample_decks(cell_name, corner, vdd, temp, build, base,
                                            lambda _: [point], 1, montecarlo.SEED_BASE + k)
        one += decks
    return {"nominal": spread(single, CALIBRATION_RUNS) + spread(first, CALIBRATION_RUNS),
            "mc": one + whole}


# --------------------------------------------------------------- path lead ---

PWL_POINT = re.compile(rf"^\+\s*({spice.NUMBER})\s+({spice.NUMBER})\s*$")


def launch_lead(text: str, edge: str, window: float) -> float:
    """End of the second edge of a kind in an exported clock waveform, s.

    The path deck holds each clock phase for at most half its window.
    """
    points = [(float(match.group(1)), float(match.group(2)))
              for match in map(PWL_POINT.match, text.splitlines()) if match]
    if points:
        points = paths.shorten(points, window / 2)
    ends = [t_1 for (t_0, v_0), (t_1, v_1) in zip(points, points[1:])
            if (v_1 > v_0 if edge == "rise" else v_1 < v_0)]
    if len(ends) < 2:
        raise BudgetError(f"the exported clock has fewer than two {edge} edges")
    return ends[1]
