# -----------------------------------------------------------------------------
# interpolate.py: table lookup as static timing does it
# -----------------------------------------------------------------------------

import math


def _bracket(axis, x):
    """Lower index of the interval used for x, clamped to the end intervals."""
    if len(axis) == 1:
        return 0, 0.0
    if any(b <= a for a, b in zip(axis, axis[1:])):
        raise ValueError(f"index values not increasing: {axis}")
    low = 0
    while low < len(axis) - 2 and x >= axis[low + 1]:
        low += 1
    return low, (x - axis[low]) / (axis[low + 1] - axis[low])


def interpolate(index_1, index_2, values, x1, x2=None):
    """Bilinear lookup; outside the grid the end interval is extended linearly."""
    for x in (x1, x2):
        if x is not None and not math.isfinite(x):
            raise ValueError(f"interpolate: point {x!r} is not finite")
    if not index_1:
        raise ValueError("interpolate: empty index_1")
    if len(values) != len(index_1):
        raise ValueError("interpolate: table shape does not match index_1")
    i, t1 = _bracket(index_1, x1)
    if index_2 is None:
        if len(index_1) == 1:
            return values[0]
        return (1 - t1) * values[i] + t1 * values[i + 1]

    if x2 is None:
        raise ValueError("interpolate: a 2-D table needs x2")
    if not index_2 or any(len(row) != len(index_2) for row in values):
        raise ValueError("interpolate: table shape does not match index_2")
    j, t2 = _bracket(index_2, x2)
    i_next = i + 1 if len(index_1) > 1 else i
    j_next = j + 1 if len(index_2) > 1 else j
    return ((1 - t1) * (1 - t2) * values[i][j]
            + t1 * (1 - t2) * values[i_next][j]
            + (1 - t1) * t2 * values[i][j_next]
            + t1 * t2 * values[i_next][j_next])
