# -----------------------------------------------------------------------------
# pending.py: reader of the list of unmet figures
# -----------------------------------------------------------------------------

import re
from pathlib import Path
from typing import NamedTuple

PATH = Path("signoff/pending")
KEY  = re.compile(r"[A-Za-z0-9_.*:/-]+")


class PendingError(ValueError):
    """A pending list that is missing or cannot be read row by row."""


def read_rows(path: Path = PATH) -> dict[str, str]:
    """Every row of a pending list as key and reason; comments and blank lines are skipped."""
    path = Path(path)
    if not path.is_file():
        raise PendingError(f"pending list {path} missing")
    rows = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        key, _, reason = text.replace("\t", " ").partition(" ")
        where = f"{path}:{number}"
        if not KEY.fullmatch(key) or ":" not in key:
            raise PendingError(f"{where}: {key!r} is not a pending key")
        if not reason.strip():
            raise PendingError(f"{where}: row {key} gives no reason")
        if key in rows:
            raise PendingError(f"{where}: row {key} given twice")
        rows[key] = reason.strip()
    return rows


def left_out(rows: dict[str, str]) -> dict[str, str]:
    """The rows that name an arc, or one table of it, left out of the written library."""
    return {key: reason for key, reason in rows.items() if key.startswith("left_out:")}


class Arc(NamedTuple):
    cell: str
    corner: str
    pin: str
    related_pin: str
    timing_type: str


def left_out_arcs(rows: dict[str, str], corner: str | None = None) -> list[Arc]:
    """Arcs that the written library leaves out whole, of one corner or of every corner.

    A row for the arc or for one of its delay or constraint tables leaves the
    arc out, while a transition table alone leaves the arc in its file.
    """
    arcs = set()
    for key in left_out(rows):
        parts = key.removeprefix("left_out:").split("/")
        if len(parts) not in (5, 6) or not all(parts):
            raise PendingError(f"row {key} does not name cell/corner/pin/related pin/timing "
                               f"type, with or without a table")
        if len(parts) == 6 and parts[5].endswith("_transition"):
            continue
        arc = Arc(*parts[:5])
        if corner is None or arc.corner == corner:
            arcs.add(arc)
    return sorted(arcs)


def read_left_out(path: Path = PATH, corner: str | None = None) -> list[Arc]:
    """The arcs left out whole by the rows of a pending list."""
    rows = read_rows(path)
    try:
        return left_out_arcs(rows, corner)
    except PendingError as error:
        raise PendingError(f"{path}: {error}") from None
