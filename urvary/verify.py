# -----------------------------------------------------------------------------
# verify.py: written sigma and moments against independent runs
# -----------------------------------------------------------------------------

import csv
import math
import re
from dataclasses import dataclass, field
from pathlib import Path

from scipy.stats import norm

from .interpolate import interpolate
from .liberty import CONSTRAINT_TABLES, MOMENTS, NOMINAL_MATCH, left_out_key, read_tables
from . import coarse, measure, montecarlo, pending, spice
from .montecarlo import COUNT_FIELDS, REPORT_FIELDS, statistics_digest

# ------------------------------------------------------------------ bounds ---

BOUND_PCT      = 20.0     # sigma and std dev, of the rerun figure
BOUND_NS       = 0.001    # 1 ps, where larger
MEAN_BOUND_PCT = 5.0
MEAN_BOUND_NS  = 0.002    # 2 ps, where larger
SKEW_SPREADS   = 3.0      # sampling spreads of the skewness difference
SHIFT_SPREADS  = 3.0      # sampling spreads of a difference of two sample means
SHIFT_NS       = 0.0005   # 0.5 ps, where larger
RERUN_SAMPLES  = 200      # least samples of an independent rerun or design run
MATCH          = 1e-4     # relative; the report prints six digits
REPORT_DIGITS  = 6        # significant digits of a report figure

KINDS = ("std_dev", "early", "late", "mean", "shift", "skewness")

# row kinds of each report; a library report holds grid rows
POINT_KINDS  = ("grid",) + montecarlo.POINT_KINDS
RERUN_KINDS  = ("coarse", "worst")
DESIGN_KINDS = ("design",)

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
    # commits of cells that the report kept from an earlier run
    cell_commits: dict = field(default_factory=dict)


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
    """Rows of a report (library, rerun or design run), each cell closed by its digest row.

    Every row must parse; a kind that no run writes any more is refused.
    """
    path = Path(path)
    if not path.is_file():
        raise VerifyError(f"rerun report {path} missing")

    header, rows, cells = None, [], {}
    for number, line in _lines(path):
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
        if row["point"] not in POINT_KINDS:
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
    try:
        run, _, _, runs = montecarlo.report_header(path)
    except montecarlo.ReportError as error:
        raise VerifyError(str(error)) from None
    return Rerun(rows, cells, run and run[1],
                 {cell: commit for cell, (_, commit) in runs.items()})


def check_commit(report: Rerun, path: Path) -> None:
    """Refuse a report that names no commit, or one made in a work tree with changes."""
    if report.commit is None:
        raise VerifyError(f"{path} names no commit in its header")
    for cell, commit in [("", report.commit)] + sorted(report.cell_commits.items()):
        if commit == "unknown" or commit.endswith("-modified"):
            where = f"{path}" + (f" kept {cell} from a run that" if cell else "")
            raise VerifyError(f"{where} was made at commit {commit}, not a committed tree: "
                              f"make it again from a clean work tree")


def run_spans(name, rerun: Rerun) -> str:
    """A run report's name with its sample counts and seeds, each naming its
    cells where the cells differ."""
    spans: dict = {}
    for cell_name, cell in rerun.cells.items():
        spans.setdefault((cell.samples, cell.seed_first, cell.seed_last), []).append(cell_name)
    text = [f"{samples} samples, seeds {first} to {last}"
            + (f" ({', '.join(spans[samples, first, last])})" if len(spans) > 1 else "")
            for samples, first, last in sorted(spans)]
    return f"{name}, " + ", ".join(text)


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


def _overlap(first: RerunCell, second_first: int, second_last: int) -> bool:
    return max(first.seed_first, second_first) <= min(first.seed_last, second_last)


def check_independence(library: dict, rerun: RerunCell | None, cell: str,
                       name: str = "rerun") -> None:
    """Refuse a run that is small, shares a seed or copies the library's figures."""
    if rerun is None:
        raise VerifyError(f"{name} report holds no rows of {cell}")
    if rerun.samples < RERUN_SAMPLES:
        raise VerifyError(f"{name} of {cell} has {rerun.samples} samples, at least "
                          f"{RERUN_SAMPLES} are needed")
    if rerun.seed_last - rerun.seed_first + 1 != rerun.samples:
        raise VerifyError(f"{name} of {cell}: seeds {rerun.seed_first} to {rerun.seed_last} "
                          f"do not hold {rerun.samples} samples")
    if _overlap(rerun, library["seed_first"], library["seed_last"]):
        raise VerifyError(f"{name} of {cell} shares seeds with the library: "
                          f"{rerun.seed_first} to {rerun.seed_last} against "
                          f"{library['seed_first']} to {library['seed_last']}")
    if rerun.digest == library["digest"]:
        raise VerifyError(f"{name} of {cell} is the library's own statistics (digest "
                          f"{rerun.digest[:12]})")


def check_design_run(library: dict, rerun: RerunCell, design: RerunCell | None,
                     cell: str) -> None:
    """Refuse a design run that is not independent of the library and of the rerun."""
    check_independence(library, design, cell, "design run")
    if _overlap(design, rerun.seed_first, rerun.seed_last):
        raise VerifyError(f"design run of {cell} shares seeds with the rerun: "
                          f"{design.seed_first} to {design.seed_last} against "
                          f"{rerun.seed_first} to {rerun.seed_last}")
    if design.digest == rerun.digest:
        raise VerifyError(f"design run of {cell} is the rerun's own statistics (digest "
                          f"{design.digest[:12]})")


# ------------------------------------------------------------------- judge ---


def bound(rerun: float, bound_pct: float = BOUND_PCT, bound_ns: float = BOUND_NS) -> float:
    return max(bound_pct / 100.0 * abs(rerun), bound_ns)


def judge(written: float, rerun: float, bound_pct: float = BOUND_PCT,
          bound_ns: float = BOUND_NS) -> tuple[bool, float]:
    """Pass flag and error (ns) of one written figure against its rerun."""
    error = written - rerun
    return abs(error) <= bound(rerun, bound_pct, bound_ns), error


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
    spread = mean_spread(written_std_dev, rerun_std_dev, library_samples, rerun_samples)
    limit = max(SHIFT_SPREADS * spread, SHIFT_NS)
    difference = written - rerun
    return abs(difference) <= limit, difference, limit, spread


def judge_mean(written: float, rerun: float, written_std_dev: float, rerun_std_dev: float,
               library_samples: int, rerun_samples: int) -> tuple[bool, float, float, float]:
    """Pass flag, difference, bound and spread of the mean (nominal + shift) at one point.

    The bound is 5 % or 2 ps of the run's mean, or three sampling spreads of
    the difference where that is larger. The written nominal table equals the
    run's nominal, so the difference is that of the two sample means, whose
    spread is the shift's: at a slow input slew, where the std dev is as
    large as the delay, 2 ps would fail a correct mean by sampling alone.
    """
    spread = mean_spread(written_std_dev, rerun_std_dev, library_samples, rerun_samples)
    limit = max(bound(rerun, MEAN_BOUND_PCT, MEAN_BOUND_NS), SHIFT_SPREADS * spread)
    difference = written - rerun
    return abs(difference) <= limit, difference, limit, spread


def mean_spread(written_std_dev: float, rerun_std_dev: float, library_samples: int,
                rerun_samples: int) -> float:
    """Sampling spread of the difference of two sample means at one point."""
    if library_samples < 3 or rerun_samples < 3:
        raise VerifyError("a mean shift needs at least 3 samples on each side")
    if not (rerun_std_dev > 0.0 and math.isfinite(rerun_std_dev)):
        raise VerifyError(f"std dev {rerun_std_dev} of the rerun is not positive")
    if not math.isfinite(written_std_dev):
        raise VerifyError(f"written std dev {written_std_dev} is not finite")
    return math.hypot(max(written_std_dev, 0.0) / math.sqrt(library_samples),
                      rerun_std_dev / math.sqrt(rerun_samples))


def shift_chance(limit: float, spread: float, bias: float = 0.0) -> float:
    """Chance that a correct shift or mean misses its bound; a sample mean is near normal.

    bias is the written shift's known error at the point, the pilot's
    interpolation error there.
    """
    if not spread > 0.0:
        raise ValueError(f"spread {spread} is not positive")
    if not math.isfinite(bias):
        raise ValueError(f"bias {bias!r} is not finite")
    return float(norm.sf((limit - bias) / spread) + norm.sf((limit + bias) / spread))


# ---------------------------------------------------------------- chances ---


def chance(limit: float, rerun_spread: float, library_samples: int, rerun_samples: int,
           bias: float = 0.0, relative: float = 0.0) -> float:
    """Chance that a correct figure misses its bound by sampling alone.

    The rerun's bootstrap spread at the point stands for its own estimate, and
    scaled by the square root of the sample counts for the library's, so the
    skew of the samples is taken into account. bias is the written figure's
    known error at the point, the pilot's interpolation error there.

    relative is the bound's fraction of the rerun figure, signed as that
    figure, where the fraction sets the bound. The rerun's own error then
    moves the bound with it, which widens the upper tail and narrows the
    lower one (by 7 % of the chance at 20 %, 100 against 200 samples).
    """
    if library_samples < 3 or rerun_samples < 3:
        raise ValueError("a chance needs at least 3 samples on each side")
    if not rerun_spread > 0.0:
        raise ValueError(f"spread {rerun_spread} is not positive")
    if not (math.isfinite(bias) and abs(relative) < 1.0):
        raise ValueError(f"bias {bias!r} or fraction {relative!r} is out of range")
    library_part = rerun_spread ** 2 * rerun_samples / library_samples
    high = math.sqrt(library_part + ((1.0 + relative) * rerun_spread) ** 2)
    low = math.sqrt(library_part + ((1.0 - relative) * rerun_spread) ** 2)
    return float(norm.sf((limit - bias) / high) + norm.sf((limit + bias) / low))


def bound_fraction(rerun: float, bound_pct: float = BOUND_PCT,
                   bound_ns: float = BOUND_NS) -> float:
    """The bound's signed fraction of the rerun figure, or zero where the floor sets it."""
    if bound_pct / 100.0 * abs(rerun) <= bound_ns:
        return 0.0
    return math.copysign(bound_pct / 100.0, rerun)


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


def _position(index: list[float], value: float) -> int | None:
    return next((i for i, known in enumerate(index) if _close(known, value)), None)


def _at(table: dict, slew: float, load: float) -> float:
    return interpolate(table["index_1"], table["index_2"], table["values"], slew, load)


NO_BIAS = dict.fromkeys(coarse.FIGURES, 0.0)


def _judge_point(base: dict, groups: dict, row: dict, slew: float, load: float, point: str,
                 counts: tuple[int, int], bias: dict = NO_BIAS) -> list[dict]:
    """Std dev, early, late, mean and mean shift of one point against its run's row.

    The released form carries no shift of its own: for a delay table it is
    1.5 (late - early), because early and late lie a third of the shift on
    either side of the std dev. A constraint's early sigma is its late one,
    so the released form of a constraint table gives no shift. bias holds
    the pilot's interpolation error of each figure at the point, which the
    mean takes from the shift.
    """
    point_base = {**base, "point": point, "slew_ns": slew, "load_pf": load}
    nominal = _at(groups["nominal"], slew, load)
    if not _close(nominal, row["nominal_ns"]):
        run = "design run" if point == "design" else "rerun"
        return [{**point_base, "figure": "nominal", "written": nominal,
                 "rerun": row["nominal_ns"], "status": "fail",
                 "reason": f"{run} taken against another nominal table"}]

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
            ok, error, limit, spread = judge_mean(value, rerun, std_dev, row["std_dev_ns"],
                                                  *counts)
            odds = shift_chance(limit, spread, bias["shift"])
        else:
            ok, error = judge(value, rerun)
            limit = bound(rerun)
            odds = chance(limit, row[f"{kind}_spread_ns"], *counts, bias[kind],
                          bound_fraction(rerun))
        items.append({**point_base, "figure": kind, "written": value, "rerun": rerun,
                      "error": error, "bound": limit,
                      "bias": bias["shift" if kind == "mean" else kind], "chance": odds,
                      "status": "pass" if ok else "fail"})

    if shift is not None:
        ok, error, limit, spread = judge_shift(shift, row["mean_shift_ns"], std_dev,
                                               row["std_dev_ns"], *counts)
        items.append({**point_base, "figure": "shift", "written": shift,
                      "rerun": row["mean_shift_ns"], "error": error, "bound": limit,
                      "bias": bias["shift"],
                      "chance": shift_chance(limit, spread, bias["shift"]),
                      "status": "pass" if ok else "fail"})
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
        arc_key = (measure.cell(cell_name).output, arc.related_pin, arc.timing_type)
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


# ------------------------------------------------------------- nominal grid ---


def _grid_entry(grid: dict | None, cell_name: str, key: tuple, corner: str,
                late: dict) -> tuple[dict | None, str]:
    """One table's pilot record, or the reason there is none."""
    if grid is None:
        return None, "no coarse grid file given"
    if grid.get("corner") != corner:
        return None, f"the coarse grid file holds the grids of {grid.get('corner')!r}, not {corner}"
    try:
        return coarse.cell_grid(grid, f"the coarse grid file of {corner}", cell_name,
                                coarse.table_key(key[1], key[3]), late["index_1"],
                                late["index_2"]), ""
    except coarse.GridError as error:
        return None, str(error)


def _grid_kinds(entry: dict) -> dict:
    """{(i, j): kind} of the nominal points that the rerun must run."""
    rows = coarse.positions(entry["index_1"], entry["coarse_1"])
    columns = coarse.positions(entry["index_2"], entry["coarse_2"])
    kinds = {(i, j): "coarse" for i in rows for j in columns}
    for slew, load in entry["worst"]:
        point = (coarse.positions(entry["index_1"], [slew])[0],
                 coarse.positions(entry["index_2"], [load])[0])
        kinds.setdefault(point, "worst")
    return kinds


def _pilot_item(base: dict, entry: dict, i: int, j: int) -> dict:
    """The pilot's interpolation error at one nominal point against its allowance."""
    ratios, worst = {}, None
    for name in coarse.FIGURES:
        error, allowance = entry["error"][name][i][j], entry["allowance"][name][i][j]
        if not allowance > 0.0:
            return {**base, "figure": "pilot", "status": "fail",
                    "reason": f"the grid file's {name} allowance {allowance!r} is not positive"}
        ratios[name] = abs(error) / allowance
        if worst is None or ratios[name] > ratios[worst]:
            worst = name
    error, allowance = entry["error"][worst][i][j], entry["allowance"][worst][i][j]
    ok = all(ratio <= 1.0 for ratio in ratios.values())
    return {**base, "figure": "pilot", "pilot_figure": worst, "error": error,
            "bound": allowance, "status": "pass" if ok else "fail",
            "reason": "" if ok else
            f"pilot {worst} interpolation error {error * 1e3:+.4f} ps is {ratios[worst]:.3f} "
            f"of its allowance {allowance * 1e3:.4f} ps"}


def _judge_grid(base: dict, groups: dict, rows: list[dict], entry: dict | None, fault: str,
                counts: tuple[int, int]) -> tuple[list[dict], list[dict]]:
    """Every nominal grid point: by the rerun where it ran, by the pilot elsewhere.

    Returns the items and the rerun rows judged, in grid order.
    """
    index_1, index_2 = groups["late"]["index_1"], groups["late"]["index_2"]
    kinds = _grid_kinds(entry) if entry else {}
    results, found = [], {}
    for row in rows:
        i, j = _position(index_1, row["slew_ns"]), _position(index_2, row["load_pf"])
        if i is None or j is None:
            results.append({**base, "figure": "all", "point": row["point"],
                            "slew_ns": row["slew_ns"], "load_pf": row["load_pf"],
                            "status": "fail", "reason": "rerun row off the nominal grid"})
            continue
        if (i, j) in found:
            raise VerifyError(f"rerun holds {base['table']} at {row['slew_ns']}, "
                              f"{row['load_pf']} twice")
        found[i, j] = row

    judged, unjudged = [], 0
    for i, slew in enumerate(index_1):
        for j, load in enumerate(index_2):
            at = {**base, "point": "grid", "slew_ns": slew, "load_pf": load}
            row, expected = found.get((i, j)), kinds.get((i, j))
            if row is None and expected:
                results.append({**at, "figure": "all", "entry": "unjudged", "unjudged": 1,
                                "status": "fail",
                                "reason": f"no rerun at this {expected} point of the grid file"})
            elif row is None and entry is None:
                unjudged += 1
            elif row is None:
                results.append({**_pilot_item(at, entry, i, j), "entry": "pilot"})
            else:
                if entry and row["point"] != expected:
                    named = f"a {expected} point" if expected else "no rerun point"
                    results.append({**at, "figure": "all", "entry": "rerun", "status": "fail",
                                    "reason": f"a {row['point']} row where the grid file "
                                              f"names {named}, so the rerun was run on "
                                              f"another coarse grid"})
                bias = ({name: entry["error"][name][i][j] for name in coarse.FIGURES}
                        if entry else NO_BIAS)
                items = _judge_point(base, groups, row, slew, load, "grid", counts, bias)
                results += [{**item, "entry": "rerun", "rerun_point": row["point"]}
                            for item in items]
                judged.append(row)

    if entry is None:
        results.insert(0, {**base, "figure": "pilot", "point": "table", "entry": "unjudged",
                           "unjudged": unjudged, "status": "fail",
                           "reason": f"{fault}; entries without a rerun row are not judged "
                                     f"({unjudged}), and the chances at the rerun's own points "
                                     f"leave the pilot's interpolation error out"})
    return results, judged


def _judge_skewness(base: dict, skewness: dict, judged: list[dict],
                    counts: tuple[int, int]) -> list[dict]:
    """The skewness at the rerun's own points where the written or the rerun figure is
    largest in magnitude.

    Judging only where the written figure is largest would steer the gate
    away from a point where the file understates the skewness.
    """
    if not judged:
        return [{**base, "figure": "skewness", "point": "table", "status": "fail",
                 "reason": "no rerun point of this table to judge the skewness at"}]
    written = [_at(skewness, row["slew_ns"], row["load_pf"]) for row in judged]
    by_written = max(range(len(judged)), key=lambda position: abs(written[position]))
    by_rerun = max(range(len(judged)), key=lambda position: abs(judged[position]["skewness"]))
    items = []
    for position in sorted({by_written, by_rerun}):
        row = judged[position]
        ok, difference, limit, reason = judge_skewness(written[position], row["skewness"],
                                                       row["skewness_spread"], *counts)
        which = " and ".join(name for name, chosen in (("written", by_written),
                                                       ("rerun", by_rerun))
                             if chosen == position)
        where = (f"the most skewed {which} figure of the rerun's {len(judged)} points, "
                 f"a {row['point']} point")
        items.append({**base, "figure": "skewness", "point": "grid", "slew_ns": row["slew_ns"],
                      "load_pf": row["load_pf"], "rerun_point": row["point"],
                      "written": written[position], "rerun": row["skewness"],
                      "error": difference, "bound": limit,
                      "chance": chance(limit, row["skewness_spread"], *counts),
                      "status": "pass" if ok else "fail",
                      "reason": f"{reason}, at {where}" if reason else where})
    return items


def _kinds_of(rows: list[dict], allowed: tuple, run: str) -> list[str]:
    """Reasons for rows of a kind that the run does not write."""
    return [f"the {run} holds {kind} rows, which it does not write"
            for kind in sorted({row["point"] for row in rows} - set(allowed) - {"omitted"})]


# ------------------------------------------------------------------ check ---


def check_library(text: str, rerun: Rerun, statistics: Path, arcs: set[str] | None = None,
                  pending: set[str] | None = None, grid: dict | None = None,
                  design: Rerun | None = None) -> list[dict]:
    """Every sigma and moment of a written library against the rerun, the pilot and
    the design run, and against its statistics.

    statistics is the report whose digest the file names; every written
    figure must equal it to the report's digits. arcs limits the check to
    those related pins; every other table is listed as not compared. pending
    holds the left_out: rows, which must match what the file leaves out.
    grid is the corner's coarse grid record (coarse.read_grid) and design
    the design run's report.
    """
    library = read_tables(text)
    source = provenance(library["attributes"], library["library"])
    lvf = library["library"].endswith("__lvf")
    rows = pending or set()
    results = []
    left_out = set(library["attributes"].get("urvary_left_out", "").split())
    for cell_name, cell in library["cells"].items():
        check_independence(source, rerun.cells.get(cell_name), cell_name)
        if design is not None:
            check_design_run(source, rerun.cells[cell_name], design.cells.get(cell_name),
                             cell_name)
        corner = library_corner(library, cell_name)
        cell_base = {"cell": cell_name, "pin": "", "related_pin": "", "timing_type": "",
                     "table": "", "point": "library", "status": "fail"}
        for reason in check_left_out(library, cell_name, left_out, rows):
            results.append({**cell_base, "figure": "left out", "reason": reason})
        if design is None:
            results.append({**cell_base, "figure": "design",
                            "reason": "no design run given, so no design point is judged"})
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
            results.append({**cell_base, "figure": "statistics", "reason": reason})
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
            table_base = {**base, "figure": "all", "point": "table", "status": "fail"}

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
                results.append({**table_base,
                                "reason": f"left out of the rerun: {omitted[0]['note']}"})
                continue
            results += [{**table_base, "reason": reason}
                        for reason in _kinds_of(rows_of, RERUN_KINDS, "rerun")]

            # design points, from their own run
            points = []
            if design is not None:
                design_rows = _rows_of(design, cell_name, key)
                results += [{**table_base, "reason": reason}
                            for reason in _kinds_of(design_rows, DESIGN_KINDS, "design run")]
                points = [row for row in design_rows if row["point"] in DESIGN_KINDS]
                gone = [row for row in design_rows if row["point"] == "omitted"]
                if gone:
                    results.append({**table_base, "figure": "design", "reason":
                                    f"left out of the design run: {gone[0]['note']}"})
                elif not points:
                    results.append({**table_base, "figure": "design",
                                    "reason": "no design-point row in the design run"})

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

            # the nominal grid of the late table, by the rerun or the pilot
            entry, fault = _grid_entry(grid, cell_name, key, corner, groups["late"])
            own = [row for row in rows_of if row["point"] in RERUN_KINDS]
            items, judged = _judge_grid(base, groups, own, entry, fault, counts)
            results += items

            if design is not None:
                design_counts = (source["samples"], design.cells[cell_name].samples)
                for row in points:
                    results += _judge_point(base, groups, row, row["slew_ns"], row["load_pf"],
                                            "design", design_counts)

            if moments:
                results += _judge_skewness(base, groups["skewness"], judged, counts)
    return results


TABLE_FIELDS = ("cell", "pin", "related_pin", "timing_type", "table")


def summary(results: list[dict]) -> dict:
    """Counts, worst item of each figure kind, the expected chance misses, and per
    table the nominal grid entries judged by the rerun and by the pilot alone."""
    judged = [item for item in results if item["status"] in ("pass", "fail")]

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
    pilot = [item for item in judged if item["figure"] == "pilot"]
    checks = {}
    for kind in ("statistics", "completeness"):
        items = [item for item in judged if item["figure"] == kind]
        checks[kind] = {"judged": len(items),
                        "failed": sum(item["status"] == "fail" for item in items)}

    # an entry is one nominal grid point of a table
    tables, points = {}, set()
    for item in results:
        if "entry" not in item:
            continue
        key = tuple(item[name] for name in TABLE_FIELDS)
        counts = tables.setdefault(key, {**dict(zip(TABLE_FIELDS, key)), "rerun": 0,
                                         "pilot": 0, "unjudged": 0})
        if item["entry"] == "rerun":
            point = key + (item["slew_ns"], item["load_pf"])
            counts["rerun"] += point not in points
            points.add(point)
        elif item["entry"] == "pilot":
            counts["pilot"] += 1
        else:
            counts["unjudged"] += item["unjudged"]
    entries = {name: sum(counts[name] for counts in tables.values())
               for name in ("rerun", "pilot", "unjudged")}

    return {"judged": len(judged),
            "failed": sum(item["status"] == "fail" for item in judged),
            "not_compared": len(results) - len(judged),
            "expected_misses": sum(item.get("chance", 0.0) for item in judged),
            "kinds": kinds, "checks": checks,
            "pilot": {"judged": len(pilot),
                      "failed": sum(item["status"] == "fail" for item in pilot),
                      "worst": worst([item for item in pilot if "bound" in item])},
            "tables": list(tables.values()), "entries": entries}
