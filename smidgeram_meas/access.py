"""Access time from one edge to the last crossing of another signal."""

import numpy as np


def crossings(time, signal, level):
    """Times and directions (+1 rising, -1 falling) where a signal crosses a level."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.shape != signal.shape or time.size < 2:
        raise ValueError("time and signal need two or more samples of equal length")
    if np.any(np.diff(time) < 0):
        raise ValueError("time must not run backwards")

    above = signal > level
    changes = np.nonzero(above[1:] != above[:-1])[0]
    result = []
    for index in changes:
        step = signal[index + 1] - signal[index]
        fraction = (level - signal[index]) / step
        moment = time[index] + fraction * (time[index + 1] - time[index])
        result.append((float(moment), 1 if step > 0 else -1))
    return result


def access_time(time, start, end, level, start_edge="rise", end_edge="rise",
                window=None):
    """From the first start edge to the last crossing of end, in seconds.

    The last crossing of end after the start edge must go the expected way,
    so a missing or reversed edge on either signal is an error, never a time.
    window = (t0, t1) limits both searches.
    """
    wanted = {"rise": 1, "fall": -1}
    if start_edge not in wanted or end_edge not in wanted:
        raise ValueError("edges are 'rise' or 'fall'")

    time = np.asarray(time, dtype=float)
    start_marks = crossings(time, start, level)
    end_marks = crossings(time, end, level)
    if window is not None:
        start_marks = [mark for mark in start_marks if window[0] <= mark[0] <= window[1]]
        end_marks = [mark for mark in end_marks if window[0] <= mark[0] <= window[1]]

    start_times = [moment for moment, way in start_marks if way == wanted[start_edge]]
    if not start_times:
        raise ValueError(f"no {start_edge} edge on the start signal")
    if any(way != wanted[start_edge] for moment, way in start_marks if moment < start_times[0]):
        raise ValueError(f"the start signal moves the other way before its {start_edge} edge")
    begin = start_times[0]

    after = [(moment, way) for moment, way in end_marks if moment > begin]
    if not after:
        raise ValueError("the end signal does not cross after the start edge")
    moment, way = after[-1]
    if way != wanted[end_edge]:
        raise ValueError(f"the last crossing of the end signal is not a {end_edge}")
    return moment - begin
