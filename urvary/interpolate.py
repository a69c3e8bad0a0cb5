# -----------------------------------------------------------------------------
# interpolate.py: table lookup as static timing does it
# -----------------------------------------------------------------------------

from bisect import bisect_right


def _interval(index: list[float], x: float) -> tuple[int, float]:
    """Lower index of the interval used for x, and the fraction along it."""
    if len(index) < 2:
        raise ValueError("a table axis needs at least two index values")
    if any(b <= a for a, b in zip(index, index[1:])):
        raise ValueError(f"index values not increasing: {index}")

    # outside the grid the end interval is extended
    low = min(max(bisect_right(index, x) - 1, 0), len(index) - 2)
    return low, (x - index[low]) / (index[low + 1] - index[low])


def bilinear(index_1: list[float], index_2: list[float], values: list[list[float]],
             x1: float, x2: float) -> float:
    if len(values) != len(index_1) or any(len(row) != len(index_2) for row in values):
        raise ValueError("table shape does not match its index values")
    i, a = _interval(index_1, x1)
    j, b = _interval(index_2, x2)
    return ((1 - a) * (1 - b) * values[i][j] + (1 - a) * b * values[i][j + 1] +
            a * (1 - b) * values[i + 1][j] + a * b * values[i + 1][j + 1])
