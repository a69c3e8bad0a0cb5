# -----------------------------------------------------------------------------
# verify.py: written sigma and moments against an independent rerun
# -----------------------------------------------------------------------------

import csv
import math
import re
from dataclasses import dataclass, field
from pathlib import Path

from scipy.stats import norm

from .interpolate import interpolate
from .liberty import CONSTRAINT_TABLES, MOMENTS, NOMINAL_MATCH, left_out_key, read_tables
from . import measure, montecarlo, pending, spice
from .montecarlo import COUNT_FIELDS, REPORT_FIELDS, statistics_digest

# ------------------------------------------------------------------ bounds ---

BOUND_PCT      = 20.0     # sigma and std dev, of the rerun figure
BOUND_NS       = 0.001    # 1 ps, where larger
MEAN_BOUND_PCT = 5.0
MEAN_BOUND_NS  = 0.002    # 2 ps, where larger
SKEW_SPREADS   = 3.0      # sampling spreads of the skewness difference
SHIFT_SPREADS  = 3.0      # sampling spreads of the mean shift difference
SHIFT_NS       = 0.0005   # 0.5 ps, where larger
SHIFT_POINTS   = ("grid", "design")
RERUN_SAMPLES  = 200      # least samples of an independent rerun
MATCH          = 1e-4     # relative; the report prints six digits
REPORT_DIGITS  = 6        # significant digits of a report figure

KINDS = ("std_dev", "early", "late", "mean", "shift", "skewness")

NUMBER_FIELDS = tuple(name for name in REPORT_FIELDS[6:]
                      if name not in COUNT_FIELDS and name != "note")
KEY_FIELDS = ("cell", "pin", "related_pin", "timing_type", "table")
DIGEST = re.compile(r"[0-9a-f]{64}")

PROVENANCE = ("urvary_sigma_samples", "urvary_sigma_seed_first", "urvary_sigma_seed_last",
              "urvary_statistics_sha256")


class VerifyError(RuntimeError):
    """An input that the check cannot read or must refuse, so nothing is judged."""


# ---------------------------------------------------------------- rerun CSV ---


@dataclass
class RerunCell:
    samples: int
    seed_first: int
    seed_last: int
    digest: str = ""
    lines: list[str] = field(default_factory=list)


@dataclass
class Rerun:
    rows: list[dict]
    cells: dict[str, RerunCell]
    commit: str | None = None


NUMBER = re.compile(spice.NUMBER)


def _number(text, where, name):
    # float() alone would take blanks, underscores, nan and inf
    if NUMBER.fullmatch(text) and math.isfinite(float(text)):
        return float(text)
    raise VerifyError(f"{where}: {name} {text!r} is not a number")


def _count(text, where, name):
    if not re.fullmatch(r"\d+", text or ""):
        _number(text or "", where, name)
        raise VerifyError(f"{where}: {name} {text!r} is not a whole number")
    return int(text)


def _blank(row, names, where, kind):
    """Fields that a row of this kind leaves empty, as montecarlo writes it."""
    for name in names:
        if row[name]:
            _number(row[name], where, name)
            raise VerifyError(f"{where}: a {kind} row carries no {name}, found {row[name]!r}")


def _lines(path: Path):
    """(line number, text) of every line, numbered as an editor shows them."""
    for number, raw in enumerate(path.read_bytes().split(b"\n"), 1):
        try:
            yield number, raw.decode().removesuffix("\r")
        except UnicodeDecodeError:
            raise VerifyError(f"{path}:{number}: not UTF-8 text") from None


def read_rerun(path: Path) -> Rerun:
    """Rows of a rerun report, each cell closed by its digest row; every row must parse."""
    path = Path(path)
    if not path.is_file():
        raise VerifyError(f"rerun report {path} missing")

    header, rows, cells, commit = None, [], {}, None
    for number, line in _lines(path):
        found = montecarlo.REPORT_RUN.fullmatch(line)
        if found and header is None:
            commit = found.group(2)
        if line.startswith("#") or not line.strip():
            continue
        where = f"{path}:{number}"
        try:
            values = next(csv.reader([line]))
        except csv.Error as error:
            raise VerifyError(f"{where}: not a CSV row ({error})") from None
        if header is None:
            if tuple(values) != REPORT_FIELDS:
                raise VerifyError(f"{where}: header is not {','.join(REPORT_FIELDS)}")
            header = values
            continue
        if len(values) != len(header):
            raise VerifyError(f"{where}: {len(values)} fields, the header has {len(header)}")
        row = dict(zip(header, values))
        cell = row["cell"]
        if not cell:
            raise VerifyError(f"{where}: no cell")

        if row["point"] == "digest":
            _blank(row, NUMBER_FIELDS + COUNT_FIELDS, where, "digest")
            entry = cells.get(cell)
            if entry is None or entry.digest:
                raise VerifyError(f"{where}: digest row of {cell} without rows, or repeated")
            if not DIGEST.fullmatch(row["note"]):
                raise VerifyError(f"{where}: digest {row['note']!r} is not a SHA-256")
            if statistics_digest(entry.lines) != row["note"]:
                raise VerifyError(f"{where}: digest of {cell} does not match its rows")
            entry.digest = row["note"]
            continue

        counts = [_count(row[name], where, name) for name in COUNT_FIELDS]
        entry = cells.setdefault(cell, RerunCell(*counts))
        if entry.digest:
            raise VerifyError(f"{where}: row of {cell} after its digest row")
        if counts != [entry.samples, entry.seed_first, entry.seed_last]:
            raise VerifyError(f"{where}: samples or seeds differ from the first row of {cell}")
        entry.lines.append(line)
        for name in KEY_FIELDS:
            if not row[name]:
                raise VerifyError(f"{where}: no {name}")

        if row["point"] == "omitted":
            _blank(row, NUMBER_FIELDS, where, "omitted")
            rows.append({**{name: row[name] for name in KEY_FIELDS}, "point": "omitted",
                         "note": row["note"]})
            continue
        if row["point"] == "check":
            match = re.fullmatch(r"axis ([12]) midpoint for the rerun(?:, .*)?", row["note"])
            if not match:
                raise VerifyError(f"{where}: check row note {row['note']!r} names no axis")
            parsed = {**{name: row[name] for name in KEY_FIELDS}, "point": "check",
                      "axis": int(match.group(1))}
            for name in ("slew_ns", "load_pf"):
                parsed[name] = _number(row[name], where, name)
                if parsed[name] <= 0:
                    raise VerifyError(f"{where}: {name} {row[name]!r} is not positive")
            _blank(row, [name for name in NUMBER_FIELDS if name not in parsed], where, "check")
            rows.append(parsed)
            continue
        if row["point"] not in ("grid", "design", "midpoint"):
            raise VerifyError(f"{where}: unknown point kind {row['point']!r}")
        parsed = {name: row[name] for name in KEY_FIELDS + ("point",)}
        for name in NUMBER_FIELDS:
            parsed[name] = _number(row[name], where, name)

        # read by nothing below, so held to its own figures
        if not _close(parsed["sigma_over_mean"] * parsed["mean_ns"], parsed["std_dev_ns"]):
            raise VerifyError(f"{where}: sigma_over_mean {row['sigma_over_mean']!r} is not "
                              f"std_dev_ns over mean_ns")
        rows.append(parsed)

    if header is None:
        raise VerifyError(f"{path}: no header")
    if not rows:
        raise VerifyError(f"{path}: no rows")
    for cell, entry in cells.items():
        if not entry.digest:
            raise VerifyError(f"{path}: {cell} has no digest row")
    return Rerun(rows, cells, commit)


def check_commit(report: Rerun, path: Path) -> None:
    """Refuse a report that names no commit, or one made in a work tree with changes."""
    if report.commit is None:
        raise VerifyError(f"{path} names no commit in its header")
    if report.commit == "unknown" or report.commit.endswith("-modified"):
        raise VerifyError(f"{path} was made at commit {report.commit}, not a committed tree: "
                          f"make it again from a clean work tree")


# ------------------------------------------------------------ independence ---


def provenance(attributes: dict, library: str) -> dict:
    """Sample count, seed range and statistics digest that a written library carries."""
    missing = [name for name in PROVENANCE if name not in attributes]
    if missing:
        raise VerifyError(f"{library} carries no {', '.join(missing)}")
    where = f"{library} attribute"
    found = {"samples": _count(attributes["urvary_sigma_samples"], where, "urvary_sigma_samples"),
             "seed_first": _count(attributes["urvary_sigma_seed_first"], where,
                                  "urvary_sigma_seed_first"),
             "seed_last": _count(attributes["urvary_sigma_seed_last"], where,
                                 "urvary_sigma_seed_last"),
             "digest": attributes["urvary_statistics_sha256"]}
    if found["seed_last"] - found["seed_first"] + 1 != found["samples"]:
        raise VerifyError(f"{library}: seeds {found['seed_first']} to {found['seed_last']} "
                          f"do not hold {found['samples']} samples")
    return found


def check_independence(library: dict, rerun: RerunCell | None, cell: str) -> None:
    """Refuse a rerun that is small, shares a seed or copies the library's figures."""
    if rerun is None:
        raise VerifyError(f"rerun report holds no rows of {cell}")
    if rerun.samples < RERUN_SAMPLES:
        raise VerifyError(f"rerun of {cell} has {rerun.samples} samples, at least "
                          f"{RERUN_SAMPLES} are needed")
    if rerun.seed_last - rerun.seed_first + 1 != rerun.samples:
        raise VerifyError(f"rerun of {cell}: seeds {rerun.seed_first} to {rerun.seed_last} "
                          f"do not hold {rerun.samples} samples")
    if max(rerun.seed_first, library["seed_first"]) <= min(rerun.seed_last,
                                                           library["seed_last"]):
        raise VerifyError(f"rerun of {cell} shares seeds with the library: {rerun.seed_first} "
                          f"to {rerun.seed_last} against {library['seed_first']} to "
                          f"{library['seed_last']}")
    if rerun.digest == library["digest"]:
        raise VerifyError(f"rerun of {cell} is the library's own statistics (digest "
                          f"{rerun.digest[:12]})")


# ------------------------------------------------------------------- judge ---


def bound(rerun: float, bound_pct: float = BOUND_PCT, bound_ns: float = BOUND_NS) -> float:
    return max(bound_pct / 100.0 * abs(rerun), bound_ns)


def judge(written: float, rerun: float, bound_pct: float = BOUND_PCT,
          bound_ns: float = BOUND_NS) -> tuple[bool, float]:
    """Pass flag and error (ns) of one written figure against its rerun."""
    error = written - rerun
    return abs(error) <= bound(rerun, bound_pct, bound_ns), error


def most_skewed(index_1, index_2, values) -> tuple[int, int]:
    """Grid position of the largest skewness magnitude; the first one on a tie."""
    best = (0, 0)
    for i in range(len(index_1)):
        for j in range(len(index_2)):
            if abs(values[i][j]) > abs(values[best[0]][best[1]]):
                best = (i, j)
    return best


def judge_skewness(written: float, rerun: float, rerun_spread: float, library_samples: int,
                   rerun_samples: int) -> tuple[bool, float, float, str]:
    """Pass flag, difference, bound and reason of the skewness at one point.

    The library's own spread is the rerun's bootstrap spread scaled by the
    square root of the sample counts, because the Liberty holds no interval.
    """
    if not rerun_spread > 0.0:
        raise VerifyError(f"skewness spread {rerun_spread} of the rerun is not positive")
    library_spread = rerun_spread * math.sqrt(rerun_samples / library_samples)
    limit = SKEW_SPREADS * math.hypot(library_spread, rerun_spread)
    difference = written - rerun

    # opposite signs clear of zero always break the difference bound too, and
    # are named first because they are the plainer cause
    if (abs(written) > SKEW_SPREADS * library_spread and abs(rerun) >
            SKEW_SPREADS * rerun_spread and written * rerun < 0.0):
        return False, difference, limit, "opposite signs, both clear of zero"
    if abs(difference) > limit:
        return False, difference, limit, "difference beyond three spreads"
    return True, difference, limit, ""


def judge_shift(written: float, rerun: float, written_std_dev: float, rerun_std_dev: float,
                library_samples: int, rerun_samples: int) -> tuple[bool, float, float, float]:
    """Pass flag, difference, bound and spread of the mean shift at one point.

    Each shift is a sample mean less the same nominal value, so the spread of
    the difference comes from the two std devs and sample counts.
    """
    if library_samples < 3 or rerun_samples < 3:
        raise VerifyError("a mean shift needs at least 3 samples on each side")
    if not (rerun_std_dev > 0.0 and math.isfinite(written_std_dev)):
        raise VerifyError(f"std dev {rerun_std_dev} of the rerun is not positive")
    spread = math.hypot(max(written_std_dev, 0.0) / math.sqrt(library_samples),
                        rerun_std_dev / math.sqrt(rerun_samples))
    limit = max(SHIFT_SPREADS * spread, SHIFT_NS)
    difference = written - rerun
    return abs(difference) <= limit, difference, limit, spread


def shift_chance(limit: float, spread: float) -> float:
    """Chance that a correct shift misses its bound; the sample mean is near normal."""
    return float(2.0 * norm.sf(limit / spread))


# ---------------------------------------------------------------- chances ---


def chance(limit: float, rerun_spread: float, library_samples: int,
           rerun_samples: int) -> float:
    """Chance that a correct figure misses its bound by sampling alone.

    The rerun's bootstrap spread at the point stands for its own estimate, and
    scaled by the square root of the sample counts for the library's, so the
    skew of the samples is taken into account.
    """
    if library_samples < 3 or rerun_samples < 3:
        raise ValueError("a chance needs at least 3 samples on each side")
    if not rerun_spread > 0.0:
        raise ValueError(f"spread {rerun_spread} is not positive")
    spread = rerun_spread * math.sqrt(1.0 + rerun_samples / library_samples)
    return float(2.0 * norm.sf(limit / spread))


# ----------------------------------------------------------------- library ---


def _close(a: float, b: float) -> bool:
    return abs(a - b) <= MATCH * max(abs(a), abs(b))


def _arc_tables(tables: list[dict]) -> dict:
    """{(pin, related pin, timing type, table): {figure: table}} of one cell."""
    arcs: dict = {}
    for table in tables:
        key = (table["pin"], table["related_pin"], table["timing_type"], table["base"])
        figure = table["figure"]

        # OpenSTA's misspelt constraint copies repeat the standard groups
        if figure != "nominal" and table["group"] != f"ocv_{figure}_{table['base']}":
            continue
        if figure == "sigma":
            names = ("early", "late") if table["sigma_type"] == "early_and_late" else \
                (table["sigma_type"],)
        else:
            names = (figure,)
        for name in names:
            if name in arcs.setdefault(key, {}):
                raise VerifyError(f"{' '.join(key)}: two {name} tables")
            arcs[key][name] = table
    return arcs


def _rows_of(rerun: Rerun, cell: str, key: tuple) -> list[dict]:
    return [row for row in rerun.rows
            if row["cell"] == cell and tuple(row[name] for name in KEY_FIELDS[1:]) == key]


def _find(rows: list[dict], slew: float, load: float) -> dict | None:
    found = [row for row in rows if row["point"] == "grid" and _close(row["slew_ns"], slew)
             and _close(row["load_pf"], load)]
    if len(found) > 1:
        raise VerifyError(f"rerun holds {found[0]['table']} at {slew}, {load} twice")
    return found[0] if found else None


def _at(table: dict, slew: float, load: float) -> float:
    return interpolate(table["index_1"], table["index_2"], table["values"], slew, load)


def _judge_point(base: dict, groups: dict, row: dict, slew: float, load: float, point: str,
                 counts: tuple[int, int]) -> list[dict]:
    """Std dev, early, late, mean and mean shift of one point against its rerun row.

    The released form carries no shift of its own: for a delay table it is
    1.5 (late - early), because early and late lie a third of the shift on
    either side of the std dev. A constraint's early sigma is its late one,
    so the released form of a constraint table gives no shift.
    """
    point_base = {**base, "point": point, "slew_ns": slew, "load_pf": load}
    nominal = _at(groups["nominal"], slew, load)
    if not _close(nominal, row["nominal_ns"]):
        return [{**point_base, "figure": "nominal", "written": nominal,
                 "rerun": row["nominal_ns"], "status": "fail",
                 "reason": "rerun taken against another nominal table"}]

    early, late = _at(groups["early"], slew, load), _at(groups["late"], slew, load)
    written = {"early": early, "late": late}
    if "std_dev" in groups:
        std_dev = written["std_dev"] = _at(groups["std_dev"], slew, load)
        shift = _at(groups["mean_shift"], slew, load)
    elif base["table"] in CONSTRAINT_TABLES:
        std_dev, shift = late, None
    else:
        std_dev, shift = (early + late) / 2, 1.5 * (late - early)
    if shift is not None:
        written["mean"] = nominal + shift

    items = []
    for kind, value in written.items():
        rerun = row[f"{kind}_ns"]
        if kind == "mean":
            ok, error = judge(value, rerun, MEAN_BOUND_PCT, MEAN_BOUND_NS)
            limit = bound(rerun, MEAN_BOUND_PCT, MEAN_BOUND_NS)
        else:
            ok, error = judge(value, rerun)
            limit = bound(rerun)
        items.append({**point_base, "figure": kind, "written": value, "rerun": rerun,
                      "error": error, "bound": limit,
                      "chance": chance(limit, row[f"{kind}_spread_ns"], *counts),
                      "status": "pass" if ok else "fail"})

    # A midpoint's shift is interpolated between written ones and carries the
    # nominal table's own interpolation error there, so it is printed, not judged.
    if shift is not None:
        ok, error, limit, spread = judge_shift(shift, row["mean_shift_ns"], std_dev,
                                               row["std_dev_ns"], *counts)
        judged = point in SHIFT_POINTS
        items.append({**point_base, "figure": "shift" if judged else "shift between",
                      "written": shift, "rerun": row["mean_shift_ns"], "error": error,
                      "bound": limit, "chance": shift_chance(limit, spread),
                      "status": ("pass" if ok else "fail") if judged else "finding"})
    return items


DELAY_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
POSITIVE     = ("early", "late", "std_dev")


def declared_range(library: dict, cell: dict, key: tuple, nominal: dict) -> tuple:
    """((least slew, max_transition), (least load, max_capacitance)) of a delay table.

    The least values are the nominal table's first index values; the upper
    ends are the limits a timer enforces, read from the written file.
    """
    pin, related_pin, _, table = key
    if table not in DELAY_TABLES:
        raise VerifyError(f"declared range of a {table} table is not known")
    attributes = library["attributes"]
    slew_limit = cell["pins"].get(related_pin, {}).get("max_transition")
    if slew_limit is None:
        text = attributes.get("default_max_transition")
        try:
            slew_limit = float(text)
        except (TypeError, ValueError):
            raise VerifyError(f"no max_transition on {related_pin} and no "
                              f"default_max_transition") from None
    load_limit = cell["pins"].get(pin, {}).get("max_capacitance")
    if load_limit is None:
        raise VerifyError(f"no max_capacitance on {pin}")
    return ((nominal["index_1"][0], slew_limit), (nominal["index_2"][0], load_limit))


def range_vertices(index: list[float], low: float, high: float) -> list[float]:
    """Range ends and the index values between them: a bilinear table with linear
    extension is linear between these, so its least value lies on them."""
    return sorted({low, high} | {value for value in index if low < value < high})


def check_range(groups: dict, span: tuple) -> dict:
    """The least early, late and std dev sigma over the declared range."""
    (slew_low, slew_high), (load_low, load_high) = span
    if not (0 < slew_low < slew_high and 0 < load_low < load_high):
        raise VerifyError(f"declared range {span} is empty")
    least = None
    for name in POSITIVE:
        if name not in groups:
            continue
        table = groups[name]
        for slew in range_vertices(table["index_1"], slew_low, slew_high):
            for load in range_vertices(table["index_2"], load_low, load_high):
                value = _at(table, slew, load)
                if least is None or value < least[0]:
                    least = (value, name, slew, load)
    if least is None:
        raise VerifyError("no sigma table to judge over the declared range")
    return {"least": least[0], "least_figure": least[1], "slew_ns": least[2],
            "load_pf": least[3], "pass": least[0] > 0.0}


def left_out_rows(path: Path) -> set[str]:
    """Keys of the left_out: rows of a pending list."""
    try:
        return set(pending.left_out(pending.read_rows(Path(path))))
    except pending.PendingError as error:
        raise VerifyError(str(error)) from None


def check_left_out(library: dict, cell_name: str, listed: set[str], pending: set[str]) -> list[str]:
    """Reasons why the file's urvary_left_out does not match the pending list."""
    try:
        corner = library_corner(library, cell_name)
    except VerifyError as error:
        return [str(error)]
    reasons = []
    for item in sorted(listed):
        # an arc left out whole needs a row for the arc or for one of its tables
        parts = item.split("/")
        arc = f"left_out:{cell_name}/{corner}/{'/'.join(parts[:3])}"
        exact = f"left_out:{cell_name}/{corner}/{item}"
        matched = exact in pending or arc in pending or (
            len(parts) == 3 and any(row.startswith(arc + "/") for row in pending))
        if len(parts) not in (3, 4) or not matched:
            reasons.append(f"{item} is left out of the file but not listed in signoff/pending")
    return reasons


# --------------------------------------------------- file against statistics ---

STATISTIC_FIGURES = ("early", "late") + MOMENTS


def report_tolerance(figure: float) -> float:
    """Half a unit in the last of a report figure's six digits, and the file's nine."""
    if figure == 0.0:
        return 1e-15
    exponent = math.floor(math.log10(abs(figure)))
    return 0.5 * 10.0 ** (exponent - REPORT_DIGITS + 1) + 0.5 * 10.0 ** (exponent - 8)


def _differs(written: float, reported: float) -> bool:
    return abs(written - reported) > report_tolerance(reported)


def check_statistics(groups: dict, figures: dict) -> list[str]:
    """Where the written tables of one arc table differ from its statistics report.

    figures is the report's table in summarise's form; the nominal table is
    compared where the report took it, at each sigma grid point.
    """
    misses = []
    for name in STATISTIC_FIGURES:
        if name not in groups:
            continue
        table = groups[name]
        axes = [(axis, table[axis], figures[axis]) for axis in ("index_1", "index_2")]
        broken = [f"{name} {axis} {written} against {reported} in the report"
                  for axis, written, reported in axes
                  if len(written) != len(reported) or any(map(_differs, written, reported))]
        if broken:
            misses += broken
            continue
        for i, slew in enumerate(table["index_1"]):
            for j, load in enumerate(table["index_2"]):
                written, reported = table["values"][i][j], figures[name][i][j]
                if _differs(written, reported):
                    misses.append(f"{name} at slew {slew:.5g} load {load:.5g} is {written:.6g}, "
                                  f"the report holds {reported:.6g}")
                # the nominal table comes from its own step, so it is held to the
                # writer's own match with the report rather than to the report's digits
                if name == "late":
                    written = _at(groups["nominal"], slew, load)
                    reported = figures["nominal"][i][j]
                    if abs(written - reported) > NOMINAL_MATCH * max(abs(written),
                                                                     abs(reported)):
                        misses.append(f"nominal at slew {slew:.5g} load {load:.5g} is "
                                      f"{written:.6g}, the report took {reported:.6g}")
    return misses


def read_statistics(path: Path) -> Rerun:
    """The library run's report, which has the rerun report's form."""
    if not Path(path).is_file():
        raise VerifyError(f"statistics report {path} missing: give it with --statistics")
    return read_rerun(path)


def library_statistics(path: Path, cell_name: str, corner: str) -> dict:
    """One cell's statistics from the report that the written file names."""
    read_statistics(path)
    try:
        return montecarlo.statistics_from_report(Path(path), cell_name, corner, {})
    except ValueError as error:
        raise VerifyError(str(error)) from None


# ------------------------------------------------------------ completeness ---


def check_completeness(cell_name: str, corner: str, held: dict, rows: set[str], lvf: bool,
                       arcs: set[str] | None = None) -> list[dict]:
    """Every arc and table of the cell's definition, in the file or in a left_out: row.

    held maps (pin, related pin, timing type, table) to the figures the file
    holds. A row for a delay table leaves its arc out whole, and one for a
    transition table only that table's sigma; a row must never name a table
    the file holds.
    """
    needed = ("nominal", "early", "late") + (MOMENTS if lvf else ())
    results, known, named = [], set(), set()
    for arc in measure.cell(cell_name).arcs:
        if arcs is not None and arc.related_pin not in arcs:
            continue
        arc_key = (measure.OUTPUT, arc.related_pin, arc.timing_type)
        arc_row = left_out_key(cell_name, corner, arc_key)
        table_rows = {table: left_out_key(cell_name, corner, arc_key, table)
                      for table in arc.tables}
        named |= {arc_row, *table_rows.values()}
        whole = arc_row in rows or any(row in rows for table, row in table_rows.items()
                                       if not table.endswith("_transition"))
        for table in arc.tables:
            key = arc_key + (table,)
            known.add(key)
            found = held.get(key, set())
            base = {"cell": cell_name, "pin": key[0], "related_pin": key[1],
                    "timing_type": key[2], "table": table, "figure": "completeness",
                    "point": "table"}
            if whole:
                wrong = sorted(found)
                reason = (f"its arc is listed in signoff/pending as left out, but the file "
                          f"holds its {', '.join(wrong)} table") if wrong else ""
            elif table_rows[table] in rows:
                wrong = [name for name in needed[1:] if name in found]
                reason = ("no nominal table" if "nominal" not in found else
                          f"listed in signoff/pending as left out, but the file holds its "
                          f"{', '.join(wrong)} table" if wrong else "")
            else:
                missing = [name for name in needed if name not in found]
                reason = (f"no {', '.join(missing)} table, and no left_out: row of "
                          f"signoff/pending names it") if missing else ""
            listed = whole or table_rows[table] in rows
            results.append({**base, "status": "fail" if reason else "pass", "reason": reason,
                            "left_out": "arc" if whole else "sigma" if listed else ""})

    for key in sorted(set(held) - known):
        if arcs is None or key[1] in arcs:
            results.append({"cell": cell_name, "pin": key[0], "related_pin": key[1],
                            "timing_type": key[2], "table": key[3], "figure": "completeness",
                            "point": "table", "status": "fail",
                            "reason": "not a table of the cell's definition"})
    prefix = f"left_out:{cell_name}/{corner}/"
    for row in sorted(rows):
        if row.startswith(prefix) and row not in named and arcs is None:
            results.append({"cell": cell_name, "pin": "", "related_pin": "", "timing_type": "",
                            "table": "", "figure": "completeness", "point": "library",
                            "status": "fail",
                            "reason": f"{row} names no arc or table of the cell's definition"})
    return results


# ------------------------------------------------------------------ library ---


def library_corner(library: dict, cell_name: str) -> str:
    found = re.fullmatch(rf"urvary_{re.escape(cell_name)}__(\w+?)(?:__lvf)?", library["library"])
    if not found:
        raise VerifyError(f"library name {library['library']!r} names no corner")
    return found.group(1)


def check_library(text: str, rerun: Rerun, statistics: Path, arcs: set[str] | None = None,
                  pending: set[str] | None = None) -> list[dict]:
    """Every sigma and moment of a written library against the rerun and its statistics.

    statistics is the report whose digest the file names; every written
    figure must equal it to the report's digits. arcs limits the check to
    those related pins; every other table is listed as not compared. pending
    holds the left_out: rows, which must match what the file leaves out.
    """
    library = read_tables(text)
    source = provenance(library["attributes"], library["library"])
    lvf = library["library"].endswith("__lvf")
    rows = pending or set()
    results = []
    left_out = set(library["attributes"].get("urvary_left_out", "").split())
    for cell_name, cell in library["cells"].items():
        check_independence(source, rerun.cells.get(cell_name), cell_name)
        corner = library_corner(library, cell_name)
        for reason in check_left_out(library, cell_name, left_out, rows):
            results.append({"cell": cell_name, "pin": "", "related_pin": "", "timing_type": "",
                            "table": "", "figure": "left out", "point": "library",
                            "status": "fail", "reason": reason})
        counts = (source["samples"], rerun.cells[cell_name].samples)
        tables = _arc_tables(cell["tables"])
        results += check_completeness(cell_name, corner, {key: set(groups) for key, groups in
                                                          tables.items()}, rows, lvf, arcs)

        # the statistics the file names by its digest
        reported = library_statistics(statistics, cell_name, corner)
        named = []
        if reported["statistics_sha256"] != source["digest"]:
            named.append(f"the file names statistics {source['digest'][:12]}, {statistics} "
                         f"holds {reported['statistics_sha256'][:12]} for {cell_name}")
        if (reported["samples"], reported["seed_base"]) != (source["samples"],
                                                            source["seed_first"]):
            named.append(f"the file names {source['samples']} samples from seed "
                         f"{source['seed_first']}, {statistics} holds {reported['samples']} "
                         f"from {reported['seed_base']}")
        for reason in named:
            results.append({"cell": cell_name, "pin": "", "related_pin": "", "timing_type": "",
                            "table": "", "figure": "statistics", "point": "library",
                            "status": "fail", "reason": reason})
        reported_arcs = {(arc["pin"], arc["related_pin"], arc["timing_type"]): arc
                         for arc in reported["arcs"]}

        for key, groups in tables.items():
            base = {"cell": cell_name, "pin": key[0], "related_pin": key[1],
                    "timing_type": key[2], "table": key[3]}
            if arcs is not None and key[1] not in arcs:
                results.append({**base, "figure": "all", "status": "not compared"})
                continue
            # a file written without moments is judged on its early and late sigma
            moments = [name for name in MOMENTS if name in groups]
            needed = ("nominal", "early", "late") + (MOMENTS if moments else ())
            missing = [name for name in needed if name not in groups]
            listed = "/".join(key) in left_out
            if listed and missing == [name for name in needed if name != "nominal"]:
                results.append({**base, "figure": "left out", "status": "not compared",
                                "reason": "sigma left out, listed in urvary_left_out and "
                                          "signoff/pending"})
                continue
            if listed:
                results.append({**base, "figure": "all", "point": "table", "status": "fail",
                                "reason": "listed in urvary_left_out, but its sigma is written"})
                continue
            if missing:
                results.append({**base, "figure": "all", "status": "not compared",
                                "reason": f"no {', '.join(missing)} table (see completeness)"})
                continue
            if not moments:
                results.append({**base, "figure": "moments", "status": "not compared",
                                "reason": "no moment groups: std dev, mean and skewness"})
            if any(groups[name]["index_2"] is None for name in needed):
                raise VerifyError(f"{cell_name} {' '.join(key)}: one-axis sigma table")

            # every written figure against the statistics the file names
            if not named:
                arc = reported_arcs.get(key[:3], {})
                figures = arc.get("sigma", {}).get(key[3])
                if figures is None:
                    reason = arc.get("omitted", {}).get(key[3], "no rows of this table")
                    misses = [f"{statistics} leaves this table out: {reason}"]
                else:
                    misses = check_statistics(groups, figures)
                results.append({**base, "figure": "statistics", "point": "table",
                                "status": "fail" if misses else "pass",
                                "reason": (f"{len(misses)} figures differ from the statistics "
                                           f"report, first {misses[0]}") if misses else ""})

            rows_of = _rows_of(rerun, cell_name, key)
            omitted = [row for row in rows_of if row["point"] == "omitted"]
            if omitted:
                results.append({**base, "figure": "all", "point": "table", "status": "fail",
                                "reason": f"left out of the rerun: {omitted[0]['note']}"})
                continue
            design = [row for row in rows_of if row["point"] == "design"]
            if not design:
                results.append({**base, "figure": "all", "point": "table", "status": "fail",
                                "reason": "no design-point row in the rerun"})

            # sigma over the pin's declared range
            try:
                span = declared_range(library, cell, key, groups["nominal"])
                reach = check_range(groups, span)
            except VerifyError as error:
                results.append({**base, "figure": "range", "point": "table", "status": "fail",
                                "reason": str(error)})
            else:
                results.append({**base, "figure": "range", "point": "range",
                                "slew_ns": reach["slew_ns"], "load_pf": reach["load_pf"],
                                "least": reach["least"],
                                "status": "pass" if reach["pass"] else "fail",
                                "reason": "" if reach["pass"] else
                                f"{reach['least_figure']} sigma {reach['least'] * 1e3:.3f} ps "
                                f"is not positive inside the declared range"})

            # one interval midpoint per axis, run afresh
            midpoint = [row for row in rows_of if row["point"] == "midpoint"]
            grid = groups["late"]
            for axis, index, field in ((1, grid["index_1"], "slew_ns"),
                                       (2, grid["index_2"], "load_pf")):
                inside = [row for row in midpoint
                          if index[0] < row[field] < index[-1]
                          and not any(_close(row[field], value) for value in index)]
                if not inside:
                    results.append({**base, "figure": "all", "point": "table", "status": "fail",
                                    "reason": f"no rerun at an interval midpoint of axis {axis}"})

            # grid points of the late sigma table
            for slew in grid["index_1"]:
                for load in grid["index_2"]:
                    row = _find(rows_of, slew, load)
                    if row is None:
                        results.append({**base, "figure": "all", "point": "grid",
                                        "slew_ns": slew, "load_pf": load, "status": "fail",
                                        "reason": "no rerun at this point"})
                        continue
                    results += _judge_point(base, groups, row, slew, load, "grid", counts)

            # design points and midpoints between grid values
            for row in design + midpoint:
                results += _judge_point(base, groups, row, row["slew_ns"], row["load_pf"],
                                        row["point"], counts)

            # skewness at the table's most skewed point
            if not moments:
                continue
            skewness = groups["skewness"]
            i, j = most_skewed(skewness["index_1"], skewness["index_2"], skewness["values"])
            slew, load = skewness["index_1"][i], skewness["index_2"][j]
            row = _find(rows_of, slew, load)
            if row is None:
                results.append({**base, "figure": "skewness", "point": "grid", "slew_ns": slew,
                                "load_pf": load, "status": "fail",
                                "reason": "no rerun at the most skewed point"})
                continue
            written = skewness["values"][i][j]
            ok, difference, limit, reason = judge_skewness(written, row["skewness"],
                                                           row["skewness_spread"], *counts)
            results.append({**base, "figure": "skewness", "point": "grid", "slew_ns": slew,
                            "load_pf": load, "written": written, "rerun": row["skewness"],
                            "error": difference, "bound": limit,
                            "chance": chance(limit, row["skewness_spread"], *counts),
                            "status": "pass" if ok else "fail", "reason": reason})
    return results


def summary(results: list[dict]) -> dict:
    """Counts, worst item of each figure kind and the expected chance misses."""
    judged = [item for item in results if item["status"] in ("pass", "fail")]
    findings = [item for item in results if item["status"] == "finding"]

    def worst(items):
        return max(items, key=lambda item: abs(item["error"]) / item["bound"], default=None)

    kinds = {}
    for kind in KINDS:
        items = [item for item in judged if item["figure"] == kind and "bound" in item]
        kinds[kind] = {
            "judged": len(items),
            "failed": sum(item["status"] == "fail" for item in items),
            "worst": worst(items),
            "chance": max((item["chance"] for item in items), default=0.0),
        }
    checks = {}
    for kind in ("statistics", "completeness"):
        items = [item for item in judged if item["figure"] == kind]
        checks[kind] = {"judged": len(items),
                        "failed": sum(item["status"] == "fail" for item in items)}
    return {"judged": len(judged),
            "failed": sum(item["status"] == "fail" for item in judged),
            "not_compared": len(results) - len(judged) - len(findings),
            "expected_misses": sum(item.get("chance", 0.0) for item in judged),
            "kinds": kinds, "checks": checks,
            "findings": {"count": len(findings), "worst": worst(findings)}}
