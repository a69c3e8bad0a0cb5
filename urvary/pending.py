# -----------------------------------------------------------------------------
# pending.py: reader of the list of unmet figures
# -----------------------------------------------------------------------------

import re
from pathlib import Path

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
