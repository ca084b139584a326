"""Highest level of lines that must stay at rest while the supplies move."""

import numpy as np


def line_peak(time, lines, supply, window):
    """Highest level of any line inside window, in volts and as a share of the supply at the same point.

    lines maps each name to its samples, and supply holds the supply's samples on the same time points.
    Returns (volts, name, moment, share, name, moment): the highest level with its line and time, then the
    highest share with its line and time. window = (t0, t1) in the unit of time, both ends included.
    """
    time = np.asarray(time, dtype=float)
    supply = np.asarray(supply, dtype=float)
    if time.ndim != 1 or supply.shape != time.shape or time.size < 2:
        raise ValueError("time and supply need two or more samples of equal length")
    if not lines:
        raise ValueError("no line to measure")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(supply))):
        raise ValueError("time or supply holds NaN or infinity")
    if np.any(np.diff(time) < 0):
        raise ValueError("time must not run backwards")

    start, end = window
    if not start < end:
        raise ValueError(f"the window {start:g} to {end:g} is empty")
    if start < time[0] or end > time[-1]:
        raise ValueError(f"the window {start:g} to {end:g} runs outside the run, {time[0]:g} to {time[-1]:g}")
    inside = (time >= start) & (time <= end)
    if not np.any(inside):
        raise ValueError(f"no sample between {start:g} and {end:g}")
    if not np.all(supply[inside] > 0):
        raise ValueError("the supply is not positive through the window")

    highest = None
    largest = None
    for name, samples in lines.items():
        samples = np.asarray(samples, dtype=float)
        if samples.shape != time.shape:
            raise ValueError(f"{name} has {samples.size} samples, not {time.size}")
        if not np.all(np.isfinite(samples[inside])):
            raise ValueError(f"{name} holds NaN or infinity")
        level = np.where(inside, samples, -np.inf)
        share = np.where(inside, samples / np.where(inside, supply, 1.0), -np.inf)
        top, most = int(np.argmax(level)), int(np.argmax(share))
        if highest is None or level[top] > highest[0]:
            highest = (float(level[top]), name, float(time[top]))
        if largest is None or share[most] > largest[0]:
            largest = (float(share[most]), name, float(time[most]))
    return highest + largest
