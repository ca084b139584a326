"""Settle times, release edges and the order between them."""

import numpy as np

from smidgeram_meas.access import crossings


def _samples(time, signal):
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape or time.size < 2:
        raise ValueError("time and signal need two or more samples of equal length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise ValueError("time or signal holds NaN or infinity")
    if np.any(np.diff(time) < 0):
        raise ValueError("time must not run backwards")
    return time, signal


def settle_time(time, signal, level, rising, after, before):
    """Last sample between after and before at which the signal is still on the wrong side of level.

    rising says which way the signal settles: above level when true, below it
    when false. A signal on the right side through the whole window gives after.
    Times are in the unit of time, and both ends of the window are excluded.
    """
    time, signal = _samples(time, signal)
    if not after < before:
        raise ValueError(f"the window {after:g} to {before:g} is empty")
    inside = np.nonzero((time > after) & (time < before))[0]
    if inside.size == 0:
        raise ValueError(f"no sample between {after:g} and {before:g}")

    wrong = signal[inside] < level if rising else signal[inside] > level
    late = inside[wrong]
    if late.size == 0:
        return after
    if late[-1] == inside[-1]:
        side = "below" if rising else "above"
        raise ValueError(f"the signal is still {side} {level:g} at {before:g}")
    return float(time[late[-1]])


def first_move(time, signal, level, rising, after):
    """First sample after 'after' at which the signal has passed level, upwards when rising."""
    time, signal = _samples(time, signal)
    later = time > after
    if not np.any(later):
        raise ValueError(f"no sample after {after:g}")

    moved = signal > level if rising else signal < level
    early = np.nonzero(moved & later)[0]
    if early.size == 0:
        way = "rises above" if rising else "falls below"
        raise ValueError(f"no release edge: the signal never {way} {level:g} after {after:g}")
    return float(time[early[0]])


def order_margin(time, lines, releases, after, before):
    """From the last line at rest to the first release edge, in the unit of time.

    lines and releases hold (signal, level, rising) each. A line is at rest
    from its settle time between after and before; a release edge is the first
    move past its level after 'after'. A release ahead of a line gives a
    negative margin.
    """
    if not lines or not releases:
        raise ValueError("the order needs at least one line and one release edge")
    rest = max(settle_time(time, signal, level, rising, after, before)
               for signal, level, rising in lines)
    move = min(first_move(time, signal, level, rising, after)
               for signal, level, rising in releases)
    return move - rest


def crossings_outside(time, signal, level, windows):
    """Times at which the signal crosses level in either direction outside every (start, end) window."""
    time, signal = _samples(time, signal)
    for start, end in windows:
        if not start < end:
            raise ValueError(f"the window {start:g} to {end:g} is empty")
    return [moment for moment, _ in crossings(time, signal, level)
            if not any(start <= moment <= end for start, end in windows)]


def hold_time(time, clock, signal, clock_level, signal_level, window):
    """From the clock's first rise through clock_level in the window to the signal's first fall through
    signal_level after it, in the unit of time.

    A signal that falls ahead of the clock inside the window, or never falls after it, is an error.
    """
    time, clock = _samples(time, clock)
    _, signal = _samples(time, signal)
    start, end = window
    if not start < end:
        raise ValueError(f"the window {start:g} to {end:g} is empty")
    rises = [moment for moment, way in crossings(time, clock, clock_level) if way == 1 and start <= moment <= end]
    if not rises:
        raise ValueError(f"the clock does not rise through {clock_level:g} between {start:g} and {end:g}")
    falls = [moment for moment, way in crossings(time, signal, signal_level) if way == -1 and start <= moment <= end]
    if falls and falls[0] < rises[0]:
        raise ValueError(f"the signal falls through {signal_level:g} at {falls[0]:g}, before the clock rises")
    if not falls:
        raise ValueError(f"the signal does not fall through {signal_level:g} after the clock rises")
    return falls[0] - rises[0]
