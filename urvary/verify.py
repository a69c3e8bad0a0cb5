# -----------------------------------------------------------------------------
# verify.py: written sigma against an independent rerun
# -----------------------------------------------------------------------------

import csv
import math
from pathlib import Path

from .interpolate import interpolate
from .liberty import read_tables

BOUND_PCT = 20.0       # of the rerun figure
BOUND_NS = 0.001       # 1 ps, where larger
MATCH = 1e-4           # relative; the report prints six digits

FIGURE = {"early_and_late": "sigma", "early": "early", "late": "late"}
REPORT_FIELDS = ("cell", "related_pin", "table", "point", "slew_ns", "load_pf",
                 "sigma_ns", "early_ns", "late_ns")


class VerifyError(RuntimeError):
    """An input that the check cannot read, so nothing can be judged."""


# ---------------------------------------------------------------- rerun CSV ---


def read_rerun(path: Path) -> list[dict]:
    """Rows of a rerun report; every row must parse."""
    path = Path(path)
    if not path.is_file():
        raise VerifyError(f"rerun report {path} missing")
    lines = [line for line in path.read_text().splitlines() if not line.startswith("#")]
    reader = csv.DictReader(lines)
    if reader.fieldnames is None or not set(REPORT_FIELDS) <= set(reader.fieldnames):
        raise VerifyError(f"{path}: header lacks {', '.join(REPORT_FIELDS)}")
    rows = []
    for number, row in enumerate(reader, 2):
        if row["point"] == "omitted":
            rows.append({"cell": row["cell"], "related_pin": row["related_pin"],
                         "table": row["table"], "point": "omitted"})
            continue
        if row["point"] not in ("grid", "design"):
            raise VerifyError(f"{path}:{number}: unknown point kind {row['point']!r}")
        try:
            parsed = {key: float(row[key]) for key in REPORT_FIELDS[4:]}
        except (TypeError, ValueError) as error:
            raise VerifyError(f"{path}:{number}: unreadable number: {error}") from error
        if not all(math.isfinite(value) for value in parsed.values()):
            raise VerifyError(f"{path}:{number}: a figure is not finite")
        parsed.update({key: row[key] for key in REPORT_FIELDS[:4]})
        rows.append(parsed)
    if not rows:
        raise VerifyError(f"{path}: no rows")
    return rows


def _close(a: float, b: float) -> bool:
    return abs(a - b) <= MATCH * max(abs(a), abs(b))


def _find(rows, cell, related_pin, table, slew, load, point):
    found = [row for row in rows
             if row["cell"] == cell and row["related_pin"] == related_pin and
             row["table"] == table and row["point"] == point and
             _close(row["slew_ns"], slew) and _close(row["load_pf"], load)]
    if len(found) > 1:
        raise VerifyError(f"rerun holds {cell} {related_pin} {table} at {slew}, {load} twice")
    return found[0] if found else None


# ------------------------------------------------------------------- judge ---


def judge(written: float, rerun: float, bound_pct: float = BOUND_PCT,
          bound_ns: float = BOUND_NS) -> tuple[bool, float]:
    """Pass flag and error (ns) of one written sigma against its rerun."""
    error = written - rerun
    return abs(error) <= max(bound_pct / 100.0 * abs(rerun), bound_ns), error


def check_library(text: str, rows: list[dict], arcs: set[str] | None = None) -> list[dict]:
    """Every sigma of a written library at each grid point and design point.

    arcs limits the check to those related pins; every other sigma is listed as
    not compared.
    """
    library = read_tables(text)
    results = []
    for cell_name, cell in library["cells"].items():
        groups = [table for table in cell["tables"] if table["sigma_type"] is not None]
        if not groups:
            raise VerifyError(f"{cell_name}: the library holds no sigma table")

        # every nominal table needs its sigma, or a timer reads a spread of zero
        for table in cell["tables"]:
            if table["sigma_type"] is not None:
                continue
            if arcs is not None and table["related_pin"] not in arcs:
                continue
            kinds = {group["sigma_type"] for group in groups
                     if (group["pin"], group["related_pin"], group["timing_type"]) ==
                        (table["pin"], table["related_pin"], table["timing_type"]) and
                     group["group"] == f"ocv_sigma_{table['group']}"}
            if "early_and_late" not in kinds and not {"early", "late"} <= kinds:
                results.append({"cell": cell_name, "related_pin": table["related_pin"],
                                "table": table["group"], "sigma_type": ", ".join(sorted(kinds))
                                or "none", "point": "table", "slew_ns": float("nan"),
                                "load_pf": float("nan"), "status": "fail",
                                "reason": "nominal table without a full sigma group"})
        for group in groups:
            table = group["group"].removeprefix("ocv_sigma_")
            figure = FIGURE.get(group["sigma_type"])
            if figure is None:
                raise VerifyError(f"{cell_name}: unknown sigma_type {group['sigma_type']}")
            base = {"cell": cell_name, "related_pin": group["related_pin"], "table": table,
                    "sigma_type": group["sigma_type"]}
            if arcs is not None and group["related_pin"] not in arcs:
                results.append({**base, "status": "not compared"})
                continue
            if group["index_2"] is None:
                raise VerifyError(f"{cell_name}: one-axis sigma table {group['group']}")

            # grid points
            for i, slew in enumerate(group["index_1"]):
                for j, load in enumerate(group["index_2"]):
                    row = _find(rows, cell_name, group["related_pin"], table, slew, load, "grid")
                    if row is None:
                        results.append({**base, "point": "grid", "slew_ns": slew,
                                        "load_pf": load, "status": "fail",
                                        "reason": "no rerun at this point"})
                        continue
                    written = group["values"][i][j]
                    ok, error = judge(written, row[f"{figure}_ns"])
                    results.append({**base, "point": "grid", "slew_ns": slew, "load_pf": load,
                                    "written_ns": written, "rerun_ns": row[f"{figure}_ns"],
                                    "error_ns": error, "status": "pass" if ok else "fail"})

            # design points between grid values
            for row in rows:
                if (row["cell"], row["related_pin"], row["table"], row["point"]) != \
                        (cell_name, group["related_pin"], table, "design"):
                    continue
                written = interpolate(group["index_1"], group["index_2"], group["values"],
                                      row["slew_ns"], row["load_pf"])
                ok, error = judge(written, row[f"{figure}_ns"])
                results.append({**base, "point": "design", "slew_ns": row["slew_ns"],
                                "load_pf": row["load_pf"], "written_ns": written,
                                "rerun_ns": row[f"{figure}_ns"], "error_ns": error,
                                "status": "pass" if ok else "fail"})
    return results


def chance_miss(samples: int, rerun_samples: int, bound_pct: float = BOUND_PCT) -> float:
    """Chance that a correct sigma misses its rerun by more than the bound.

    Normal samples: the log of a sample sigma has a spread of about
    1 / sqrt(2 (n - 1)), and the two estimates are independent.
    """
    from scipy.stats import norm

    if samples < 3 or rerun_samples < 3:
        raise ValueError("chance_miss needs at least 3 samples on each side")
    spread = math.sqrt(1 / (2 * (samples - 1)) + 1 / (2 * (rerun_samples - 1)))
    high = math.log(1 + bound_pct / 100.0) / spread
    low = math.log(1 - bound_pct / 100.0) / spread
    return float(norm.sf(high) + norm.cdf(low))


def summary(results: list[dict]) -> dict:
    judged = [item for item in results if item["status"] in ("pass", "fail")]
    failed = [item for item in judged if item["status"] == "fail"]
    worst = max(judged, key=lambda item: abs(item.get("error_ns", 0.0)) /
                max(abs(item.get("rerun_ns", 1.0)), 1e-12), default=None)
    return {"judged": len(judged), "failed": len(failed),
            "not_compared": len(results) - len(judged), "worst": worst}
