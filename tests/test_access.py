import numpy as np
import pytest

from smidgeram_meas.access import access_time, crossings

VDD = 0.55


def edge(time, at, rising=True, width=5e-9):
    ramp = np.clip((time - at) / width, 0, 1) * VDD
    return ramp if rising else VDD - ramp


def read_waveforms():
    """RWL rises at 100 ns, Q dips when the output latch opens, then rises at 180 ns."""
    time = np.linspace(0, 400e-9, 4001)
    rwl = edge(time, 100e-9)
    rbl = edge(time, 120e-9, rising=False, width=40e-9)
    q = VDD - edge(time, 102e-9) + edge(time, 180e-9)
    return time, rwl, rbl, q


def test_known_access_time():
    time, rwl, rbl, q = read_waveforms()
    result = access_time(time, rwl, q, VDD / 2)
    assert result == pytest.approx(82.5e-9 - 2.5e-9, abs=0.2e-9)


def test_last_crossing_not_first():
    time, rwl, rbl, q = read_waveforms()
    # the dip at 102 ns crosses first; only the last crossing counts
    assert access_time(time, rwl, q, VDD / 2) > 70e-9


def test_rbl_fall():
    time, rwl, rbl, q = read_waveforms()
    result = access_time(time, rwl, rbl, VDD / 2, end_edge="fall")
    assert result == pytest.approx(20e-9 + 20e-9 - 2.5e-9, abs=0.2e-9)


def test_swapped_rwl_edge_fails():
    time, rwl, rbl, q = read_waveforms()
    with pytest.raises(ValueError):
        access_time(time, VDD - rwl, q, VDD / 2)


def test_swapped_rbl_edge_fails():
    time, rwl, rbl, q = read_waveforms()
    with pytest.raises(ValueError, match="not a fall"):
        access_time(time, rwl, VDD - rbl, VDD / 2, end_edge="fall")


def test_zero_read_fails():
    time, rwl, rbl, q = read_waveforms()
    q_zero = VDD - edge(time, 102e-9)
    with pytest.raises(ValueError, match="not a rise"):
        access_time(time, rwl, q_zero, VDD / 2)


def test_no_end_crossing_fails():
    time, rwl, rbl, q = read_waveforms()
    with pytest.raises(ValueError, match="does not cross"):
        access_time(time, rwl, np.zeros_like(time), VDD / 2)


def test_crossings_directions():
    time = np.linspace(0, 1, 101)
    signal = np.sin(2 * np.pi * time)
    marks = crossings(time, signal, 0.5)
    assert [way for _, way in marks] == [1, -1]
