"""Static noise margin from a butterfly plot."""

import numpy as np


def _rotated(x, y):
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.shape != y.shape or x.size < 2:
        raise ValueError("a curve needs two or more points of equal length")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise ValueError("a curve holds NaN or infinity")
    along = (x - y) / np.sqrt(2.0)
    across = (x + y) / np.sqrt(2.0)
    order = np.argsort(along, kind="stable")
    along = along[order]
    across = across[order]
    if np.any(np.diff(along) < -1e-12):
        raise ValueError("a curve is not monotonic in the rotated frame")
    return along, across


def butterfly_snm(x1, y1, x2, y2, points=4001):
    """Side of the largest square in each lobe of a butterfly, in volts.

    Curve 1 is QB against Q (Q swept: x1, QB: y1). Curve 2 is Q against QB
    (QB swept: x2, Q: y2) and is plotted with Q on the horizontal axis.
    Each lobe's square has its diagonal along (1, 1) between the curves, so
    its side is the largest vertical gap in a frame turned by 45 degrees,
    divided by the square root of 2. A lobe that does not open gives 0.
    """
    along1, across1 = _rotated(x1, y1)
    along2, across2 = _rotated(y2, x2)

    low = max(along1[0], along2[0])
    high = min(along1[-1], along2[-1])
    if high <= low:
        raise ValueError("the two curves do not overlap")
    grid = np.linspace(low, high, points)
    gap = np.interp(grid, along1, across1) - np.interp(grid, along2, across2)

    lobe_a = max(0.0, float(np.max(gap))) / np.sqrt(2.0)
    lobe_b = max(0.0, float(np.max(-gap))) / np.sqrt(2.0)
    return lobe_a, lobe_b


def hold_snm(x1, y1, x2, y2):
    """The smaller lobe, which is the cell's hold SNM."""
    return min(butterfly_snm(x1, y1, x2, y2))
