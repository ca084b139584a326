"""Storage-node levels of half-selected cells through a write."""

import numpy as np


def node_levels(time, q, qb, vdd, window):
    """Lowest level of the high node and highest level of the low node inside window, in volts.

    The high node is the one above VDD/2 at the start of the window.
    window = (t0, t1) in the unit of time, both ends included, inside the run.
    """
    time = np.asarray(time, dtype=float)
    q = np.asarray(q, dtype=float)
    qb = np.asarray(qb, dtype=float)
    if time.ndim != 1 or q.shape != time.shape or qb.shape != time.shape or time.size < 2:
        raise ValueError("time, Q and QB need two or more samples of equal length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(q)) and np.all(np.isfinite(qb))):
        raise ValueError("time, Q or QB holds NaN or infinity")
    if np.any(np.diff(time) < 0):
        raise ValueError("time must not run backwards")
    if not vdd > 0:
        raise ValueError(f"VDD must be positive, not {vdd!r}")

    start, end = window
    if not start < end:
        raise ValueError(f"the window {start:g} to {end:g} is empty")
    if start < time[0] or end > time[-1]:
        raise ValueError(
            f"the window {start:g} to {end:g} runs outside the run, {time[0]:g} to {time[-1]:g}")
    inside = (time >= start) & (time <= end)
    if not np.any(inside):
        raise ValueError(f"no sample between {start:g} and {end:g}")

    high, low = (q, qb) if np.interp(start, time, q) > vdd / 2 else (qb, q)
    return float(np.min(high[inside])), float(np.max(low[inside]))


def half_select_levels(time, cells, vdd, window):
    """Lowest high node and highest low node over half-selected cells, as fractions of VDD.

    cells holds one (q, qb) pair a cell. A node that stays beyond its rail
    through the whole window counts as at the rail.
    """
    if not cells:
        raise ValueError("no half-selected cell")
    levels = [node_levels(time, q, qb, vdd, window) for q, qb in cells]
    lowest_high = min([vdd] + [high for high, low in levels])
    highest_low = max([0.0] + [low for high, low in levels])
    return lowest_high / vdd, highest_low / vdd
