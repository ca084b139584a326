"""Bit-line sweep write margin."""

import numpy as np


def bitline_margin(v_bitline, v_node, vdd):
    """Bit-line voltage at which the node being written falls through VDD/2.

    The samples follow the sweep in time order, with the bit line moving
    from VDD towards 0 and the node starting high.
    """
    bitline = np.asarray(v_bitline, dtype=float)
    node = np.asarray(v_node, dtype=float)
    if bitline.shape != node.shape or bitline.size < 2:
        raise ValueError("bit line and node need two or more samples of equal length")
    if not (np.all(np.isfinite(bitline)) and np.all(np.isfinite(node))):
        raise ValueError("sweep holds NaN or infinity")
    if bitline[-1] >= bitline[0]:
        raise ValueError("the bit line must be swept downwards")

    half = 0.5 * vdd
    if node[0] <= half:
        raise ValueError("the written node does not start high")
    below = np.nonzero(node <= half)[0]
    if below.size == 0:
        raise ValueError("the cell never flipped during the sweep")

    index = below[0]
    fraction = (node[index - 1] - half) / (node[index - 1] - node[index])
    return float(bitline[index - 1] + fraction * (bitline[index] - bitline[index - 1]))
