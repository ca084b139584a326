import numpy as np
import pytest

from smidgeram_meas.half_select import half_select_levels, node_levels

VDD = 0.55

# time in ns, 10 ps steps; the write window runs from 20 to 60 ns
TIME = np.linspace(0.0, 100.0, 10001)
WINDOW = (20.0, 60.0)


def wave(corners, levels):
    return np.interp(TIME, corners, levels)


def held_one(dip, bump):
    """Q high and QB low, disturbed inside the window and harder outside it."""
    q = wave([0, 10, 12, 30, 35, 40, 75, 80, 85, 100],
             [VDD, 0.6 * VDD, VDD, VDD, dip * VDD, VDD, VDD, 0.5 * VDD, VDD, VDD])
    qb = wave([0, 10, 12, 30, 35, 40, 75, 80, 85, 100],
              [0, 0.3 * VDD, 0, 0, bump * VDD, 0, 0, 0.4 * VDD, 0, 0])
    return q, qb


# ONE CELL
def test_known_dip_inside_window():
    q, qb = held_one(0.83, 0.12)
    high, low = node_levels(TIME, q, qb, VDD, WINDOW)
    assert high == pytest.approx(0.83 * VDD, abs=1e-6)
    assert low == pytest.approx(0.12 * VDD, abs=1e-6)


def test_high_node_follows_stored_value():
    q, qb = held_one(0.83, 0.12)
    high, low = node_levels(TIME, qb, q, VDD, WINDOW)
    assert high == pytest.approx(0.83 * VDD, abs=1e-6)
    assert low == pytest.approx(0.12 * VDD, abs=1e-6)


# SEVERAL CELLS
def test_worst_cell_as_fraction_of_vdd():
    cells = [held_one(0.9, 0.05), held_one(0.83, 0.07)[::-1], held_one(0.95, 0.12)]
    lowest_high, highest_low = half_select_levels(TIME, cells, VDD, WINDOW)
    assert lowest_high == pytest.approx(0.83, abs=1e-6)
    assert highest_low == pytest.approx(0.12, abs=1e-6)


def test_nodes_beyond_the_rails_count_as_rails():
    cells = [(np.full_like(TIME, 1.02 * VDD), np.full_like(TIME, -0.01))]
    assert half_select_levels(TIME, cells, VDD, WINDOW) == (1.0, 0.0)


# BAD INPUT
def test_no_cell_fails():
    with pytest.raises(ValueError, match="no half-selected cell"):
        half_select_levels(TIME, [], VDD, WINDOW)


def test_unequal_lengths_fail():
    q, qb = held_one(0.83, 0.12)
    with pytest.raises(ValueError, match="equal length"):
        node_levels(TIME, q, qb[:-1], VDD, WINDOW)


def test_window_outside_run_fails():
    q, qb = held_one(0.83, 0.12)
    with pytest.raises(ValueError, match="outside the run"):
        node_levels(TIME, q, qb, VDD, (20.0, 150.0))


def test_window_without_sample_fails():
    q, qb = held_one(0.83, 0.12)
    with pytest.raises(ValueError, match="no sample"):
        node_levels(TIME, q, qb, VDD, (20.001, 20.009))
    with pytest.raises(ValueError, match="empty"):
        node_levels(TIME, q, qb, VDD, (60.0, 20.0))
