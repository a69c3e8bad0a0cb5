# -----------------------------------------------------------------------------
# nominal.py: nominal delay, slew and capacitance tables
# -----------------------------------------------------------------------------

import dataclasses
import json
from pathlib import Path

from . import kit, measure, spice
from .interpolate import interpolate

LIMIT_PCT = 2.5        # midpoint miss that adds an index point
LIMIT_NS = 0.001       # the same as an absolute time, ns
MOST_POINTS = 12       # per axis
CHUNK = 6              # points per deck
NOMINAL_STEP = 5e-12   # s, within 0.5 ps of a 0.5 ps step
CAP_SLEW = 0.1         # ns, input slew of the capacitance runs

# clock arc probe that scales the stimulus leads and windows to the corner
REFERENCE_VDD    = 1.8     # V
PROBE_DATA_LEAD  = 20e-9   # s
PROBE_RESET_LEAD = 30e-9   # s
PROBE_WINDOW     = 20e-9   # s


# ------------------------------------------------------------- refinement ---


def misses(simulated: float, interpolated: float,
           limit_pct: float = LIMIT_PCT, limit_ns: float = LIMIT_NS) -> bool:
    """True where the table misses a simulated point by more than both limits."""
    return abs(simulated - interpolated) > max(limit_pct / 100.0 * abs(simulated), limit_ns)


def _midpoints(index: list[float]) -> list[float]:
    return [(low + high) / 2 for low, high in zip(index, index[1:])]


def candidates(index_1: list[float], index_2: list[float]) -> list[tuple[float, float]]:
    """Interval midpoints on each axis at every value of the other, then cell centres."""
    mid_1, mid_2 = _midpoints(index_1), _midpoints(index_2)
    return ([(s, l) for s in mid_1 for l in index_2] +
            [(s, l) for s in index_1 for l in mid_2] +
            [(s, l) for s in mid_1 for l in mid_2])


def refine(simulate, index_1: list[float], index_2: list[float], tables: tuple[str, ...],
           most: int = MOST_POINTS) -> dict:
    """Grow a grid until bilinear interpolation meets every simulated midpoint.

    simulate(points) takes (slew, load) pairs and returns {point: {table: value}}.
    """
    index_1, index_2 = sorted(index_1), sorted(index_2)
    known: dict = {}

    def need(points):
        fresh = [point for point in points if point not in known]
        if fresh:
            known.update(simulate(fresh))

    added: list[dict] = []
    unresolved: list[dict] = []
    while True:
        need([(s, l) for s in index_1 for l in index_2])
        values = {table: [[known[(s, l)][table] for l in index_2] for s in index_1]
                  for table in tables}
        mid_1, mid_2 = _midpoints(index_1), _midpoints(index_2)
        need(candidates(index_1, index_2))

        # worst relative miss per candidate axis value
        worst_1: dict[float, float] = {}
        worst_2: dict[float, float] = {}

        def note(worst, key, simulated, estimate):
            if misses(simulated, estimate):
                error = abs(simulated - estimate) / max(abs(simulated), 1e-12)
                worst[key] = max(worst.get(key, 0.0), error)

        for table in tables:
            for (low_1, high_1), s in zip(zip(index_1, index_1[1:]), mid_1):
                for l in index_2:
                    note(worst_1, s, known[(s, l)][table],
                         interpolate(index_1, index_2, values[table], s, l))
            for (low_2, high_2), l in zip(zip(index_2, index_2[1:]), mid_2):
                for s in index_1:
                    note(worst_2, l, known[(s, l)][table],
                         interpolate(index_1, index_2, values[table], s, l))

            # a cell centre is judged along each axis through it, so that a bow in
            # one axis adds a point on that axis only
            for (low_1, high_1), s in zip(zip(index_1, index_1[1:]), mid_1):
                for (low_2, high_2), l in zip(zip(index_2, index_2[1:]), mid_2):
                    centre = known[(s, l)][table]
                    note(worst_1, s, centre,
                         (known[(low_1, l)][table] + known[(high_1, l)][table]) / 2)
                    note(worst_2, l, centre,
                         (known[(s, low_2)][table] + known[(s, high_2)][table]) / 2)

        grew = False
        for axis, worst, index in ((1, worst_1, index_1), (2, worst_2, index_2)):
            room = most - len(index)
            ranked = sorted(worst, key=lambda value: -worst[value])
            for value in ranked[:max(room, 0)]:
                index.append(value)
                added.append({"axis": axis, "value": value, "miss_pct": 100 * worst[value]})
                grew = True
            for value in ranked[max(room, 0):]:
                unresolved.append({"axis": axis, "value": value, "miss_pct": 100 * worst[value]})
            index.sort()
        if not grew:
            break
        unresolved = []

    return {"index_1": index_1, "index_2": index_2, "values": values,
            "added": added, "unresolved": unresolved, "simulated": len(known)}


# ------------------------------------------------------------ lead probe ---


def probe_point(cell_name: str) -> measure.Point:
    """Clock arc at the first kit slew and load, or a gate's first arc."""
    cell_def = measure.cell(cell_name)
    arc = cell_def.clock or cell_def.arcs[0].related_pin
    slews, loads = kit.kit_indices(cell_name)[arc]
    return measure.Point(arc, min(slews), min(loads), PROBE_WINDOW)


def probe_decks(cell_name: str, netlist: Path,
                conditions: measure.Conditions) -> list[tuple]:
    """Probe decks at the corner's VDD and at 1.8 V, as (conditions, deck).

    The reset lead is kept 10 ns past the data lead, because with equal leads D
    rises just after the latch closes and moves its cell_rise by 0.7 %. At 1.8 V
    the two decks are one, so they share a run and a cache entry.
    """
    point = probe_point(cell_name)
    decks = []
    for vdd in dict.fromkeys((conditions.vdd, REFERENCE_VDD)):
        probe = dataclasses.replace(conditions, vdd=vdd, data_lead=PROBE_DATA_LEAD,
                                    reset_lead=PROBE_RESET_LEAD)
        title = (f"{cell_name} {point.arc} to {measure.cell(cell_name).output} lead probe "
                 f"{vdd:g} V {conditions.temp:g} C")
        decks.append((probe, measure.arc_deck(cell_name, netlist, probe, [point], title)))
    return decks


def leads(delay: float, delay_1v80: float) -> dict:
    """Stimulus leads of a corner whose probe delay is delay, s, against delay_1v80."""
    ratio = max(1.0, delay / delay_1v80)
    return {"ratio": ratio, "data_s": measure.DATA_LEAD * ratio,
            "reset_s": measure.RESET_LEAD * ratio,
            "probe_delay_s": delay, "probe_delay_1v80_s": delay_1v80}


def probe(cell_name: str, netlist: Path, conditions: measure.Conditions, build: Path) -> dict:
    """Leads of the cell at the corner, from the clock-to-Q fall of the probe."""
    point = probe_point(cell_name)
    decks = probe_decks(cell_name, netlist, conditions)
    results = spice.run_decks([deck for _, deck in decks], build, unit="decks",
                              label=f"{kit.short_name(cell_name)} lead probe")
    delays = []
    for (probe_conditions, _), result in zip(decks, results):
        reading, = measure.read_points(result, cell_name, [point], probe_conditions)
        if reading["failed"]:
            raise spice.SpiceError(
                f"{cell_name} lead probe at {probe_conditions.vdd:g} V failed: "
                f"{', '.join(reading['failed'])}")
        delays.append(reading["values"]["cell_fall"] * 1e-9)
    return leads(delays[0], delays[-1])


# ------------------------------------------------------------ simulation ---


def window(conditions: measure.Conditions, header: dict, largest_load: float,
           slew: float, load: float, ratio: float) -> float:
    """Time allowed after the input ramp, s, generous at the largest load.

    ratio is the corner's probe delay over that at 1.8 V, as in the leads.
    """
    drive = header["default_max_transition"] / largest_load  # ns per pF
    return (0.6 + 4.0 * drive * load) * ratio * 1e-9 + conditions.full_ramp(slew)


def point_decks(cell_name: str, arc: str, netlist: Path, conditions: measure.Conditions,
                header: dict, largest_load: float, points: list,
                ratio: float = 1.0) -> list[tuple]:
    """Decks of CHUNK points each, as (points, deck)."""
    items = [measure.Point(arc, s, l, window(conditions, header, largest_load, s, l, ratio))
             for s, l in points]
    decks = []
    for start in range(0, len(items), CHUNK):
        chunk = items[start:start + CHUNK]
        decks.append((chunk, measure.arc_deck(
            cell_name, netlist, conditions, chunk,
            f"{cell_name} {arc} to {measure.cell(cell_name).output} nominal "
            f"{conditions.corner}")))
    return decks


def point_simulator(cell_name: str, arc: str, netlist: Path, conditions: measure.Conditions,
                    header: dict, largest_load: float, build: Path, ratio: float = 1.0):
    def simulate(points):
        decks = point_decks(cell_name, arc, netlist, conditions, header, largest_load, points,
                            ratio)
        results = spice.run_decks([deck for _, deck in decks], build, unit="decks",
                                  label=f"{kit.short_name(cell_name)} {arc} nominal")
        out = {}
        for (chunk, _), result in zip(decks, results):
            for point, reading in zip(chunk, measure.read_points(result, cell_name, chunk,
                                                                 conditions)):
                if reading["failed"]:
                    raise spice.SpiceError(
                        f"{cell_name} {arc} to {measure.cell(cell_name).output} at slew "
                        f"{point.slew:.4g} ns, load "
                        f"{point.load:.4g} pF failed: {', '.join(reading['failed'])}")
                out[(point.slew, point.load)] = reading["values"]
        return out
    return simulate


def _inputs(cell_name: str, corner: str, vdd: float, temp: float, build: Path,
            netlist: Path | None = None, indices: dict | None = None) -> tuple:
    header = kit.load_header(build)
    netlist = kit.step_file(netlist or build / "extracted" / f"{cell_name}.spice", "extract")
    conditions = measure.Conditions.from_header(
        header, corner, vdd, temp, build / "kit" / "models_tt.spice", NOMINAL_STEP)
    indices = indices or kit.kit_indices(cell_name)
    for arc in measure.cell(cell_name).arcs:
        if arc.related_pin not in indices:
            raise kit.KitError(f"no kit index values for {cell_name} {arc.related_pin}")
    return header, netlist, conditions, indices


def first_round(cell_name: str, corner: str, vdd: float, temp: float,
                build: Path) -> list[spice.Deck]:
    """Lead probe decks, the first refinement round of every arc, and the capacitance deck.

    The grid and its candidates go to ngspice in two batches, as refine asks
    for them. Points added by refinement cannot be known before they run. The
    arc decks are counted with the 1.8 V leads and windows, because the probe
    sets them only when it has run.
    """
    header, netlist, conditions, indices = _inputs(cell_name, corner, vdd, temp, build)
    decks = [deck for _, deck in probe_decks(cell_name, netlist, conditions)]
    for arc in measure.cell(cell_name).arcs:
        index_1, index_2 = (sorted(values) for values in indices[arc.related_pin])
        grid = [(s, l) for s in index_1 for l in index_2]
        for points in (grid, candidates(index_1, index_2)):
            decks += [deck for _, deck in point_decks(cell_name, arc.related_pin, netlist,
                                                      conditions, header, max(index_2),
                                                      points)]
    deck, _ = measure.cap_deck(cell_name, netlist, conditions, CAP_SLEW,
                               f"{cell_name} pin capacitance {corner}")
    return decks + [deck]


def characterise(cell_name: str, corner: str, vdd: float, temp: float, build: Path,
                 run: dict, netlist: Path | None = None, indices: dict | None = None) -> dict:
    """Nominal tables and capacitances of one cell at one corner.

    indices, keyed by related pin, replaces the kit's index values, which a
    cell with two outputs holds per output.
    """
    header, netlist, conditions, indices = _inputs(cell_name, corner, vdd, temp, build,
                                                   netlist, indices)
    cell_def = measure.cell(cell_name)
    lead_record = probe(cell_name, netlist, conditions, build)
    conditions = measure.apply_leads(conditions, {"leads": lead_record})

    arcs, report = [], []
    for arc in cell_def.arcs:
        index_1, index_2 = indices[arc.related_pin]
        simulate = point_simulator(cell_name, arc.related_pin, netlist, conditions,
                                   header, max(index_2), build, lead_record["ratio"])
        grid = refine(simulate, list(index_1), list(index_2), arc.tables)
        tables = {table: {"index_1": grid["index_1"], "index_2": grid["index_2"],
                          "values": grid["values"][table]} for table in arc.tables}
        arcs.append({"pin": cell_def.output, "related_pin": arc.related_pin,
                     "timing_type": arc.timing_type, "timing_sense": arc.timing_sense,
                     "tables": tables})
        report.append({"related_pin": arc.related_pin, "added": grid["added"],
                       "unresolved": grid["unresolved"], "simulated": grid["simulated"]})

    # pin capacitance
    deck, _ = measure.cap_deck(cell_name, netlist, conditions, CAP_SLEW,
                               f"{cell_name} pin capacitance {corner}")
    caps = measure.read_caps(spice.run_deck(deck, build), cell_name, conditions)
    pins = []
    for pin in cell_def.inputs:
        entry = {"name": pin, "direction": "input", "clock": pin == cell_def.clock}
        entry.update(caps[pin])
        pins.append(entry)
    largest = max(max(table["index_2"]) for arc in arcs for table in arc["tables"].values())
    function = cell_def.function if cell_def.storage is None else cell_def.storage["names"][0]
    pins.append({"name": cell_def.output, "direction": "output", "function": function,
                 "max_capacitance": largest})

    return {
        "cell": cell_name, "corner": corner, "vdd": vdd, "temp": temp,
        "area": kit.cell_area(cell_name), "footprint": cell_def.footprint,
        "storage": cell_def.storage, "pins": pins,
        "pg_pins": [{"name": "VPWR", "pg_type": "primary_power"},
                    {"name": "VGND", "pg_type": "primary_ground"},
                    {"name": "VPB", "pg_type": "nwell"},
                    {"name": "VNB", "pg_type": "pwell"}],
        "leads": lead_record, "arcs": arcs, "refinement": report, "run": run,
    }


def write(nominal: dict, build: Path, folder: str = "nominal") -> Path:
    path = build / folder / nominal["corner"] / f"{nominal['cell']}.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(nominal, indent=1) + "\n")
    return path


def load(build: Path, corner: str, cell_name: str) -> dict:
    return kit.load_step(build / "nominal" / corner / f"{cell_name}.json", "nominal")
