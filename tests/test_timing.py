import numpy as np
import pytest

from smidgeram_meas.timing import crossings_outside, first_move, hold_time, order_margin, settle_time

VDD = 0.55
LOW = 0.1 * VDD
HIGH = 0.9 * VDD

# time in ns, 10 ps steps
TIME = np.linspace(0.0, 100.0, 10001)
FALL = 10.0
WINDOW_END = 60.0


def wave(corners, levels):
    return np.interp(TIME, corners, levels)


def line_falling_at(rest):
    """A line that falls at CLK fall, bounces back to 0.3 VDD and falls again, through 10 % at rest."""
    return wave([0, 11, 12, rest - 2 / 3, rest + 1 / 3, 100], [VDD, VDD, 0, 0.3 * VDD, 0, 0])


def release_falling_at(moment):
    return wave([0, moment - 0.05, moment + 0.05, 100], [VDD, VDD, 0, 0])


def release_rising_at(moment):
    return wave([0, moment - 0.05, moment + 0.05, 100], [0, 0, VDD, VDD])


# SETTLE TIME
def test_last_wrong_side_crossing():
    wl = line_falling_at(20.0)
    # the first fall through 10 % at 11.8 ns must not count
    assert settle_time(TIME, wl, LOW, False, FALL, WINDOW_END) == pytest.approx(20.0, abs=0.011)


def test_rising_settle():
    rgnd = wave([0, 11, 14, 15, 16, 100], [VDD, VDD, 0, 0, VDD, VDD])
    # 90 % of the 15 to 16 ns ramp
    assert settle_time(TIME, rgnd, HIGH, True, FALL, WINDOW_END) == pytest.approx(15.9, abs=0.011)


def test_line_at_rest_gives_window_start():
    assert settle_time(TIME, np.zeros_like(TIME), LOW, False, FALL, WINDOW_END) == FALL


def test_line_that_never_settles_fails():
    wl = wave([0, 11, 12, 100], [0, 0, VDD, VDD])
    with pytest.raises(ValueError, match="still above"):
        settle_time(TIME, wl, LOW, False, FALL, WINDOW_END)


def test_empty_window_fails():
    wl = line_falling_at(20.0)
    with pytest.raises(ValueError, match="no sample"):
        settle_time(TIME, wl, LOW, False, 20.001, 20.009)
    with pytest.raises(ValueError, match="empty"):
        settle_time(TIME, wl, LOW, False, WINDOW_END, FALL)


# FIRST MOVE
def test_first_move_of_release():
    pch_n = release_falling_at(24.0)
    latch_open = release_rising_at(27.0)
    assert first_move(TIME, pch_n, HIGH, False, FALL) == pytest.approx(23.96, abs=0.011)
    assert first_move(TIME, latch_open, LOW, True, FALL) == pytest.approx(26.96, abs=0.011)


def test_release_that_never_comes_fails():
    with pytest.raises(ValueError, match="never falls below"):
        first_move(TIME, np.full_like(TIME, VDD), HIGH, False, FALL)
    with pytest.raises(ValueError, match="no sample after"):
        first_move(TIME, release_falling_at(24.0), HIGH, False, 100.0)


# EDGE ORDER
def write_edges(wl_rest, wrel_moment):
    lines = [(line_falling_at(wl_rest), LOW, False), (line_falling_at(18.0), LOW, False)]
    releases = [(release_falling_at(wrel_moment), HIGH, False),
                (release_falling_at(30.0), HIGH, False),
                (release_rising_at(32.0), LOW, True)]
    return lines, releases


def test_known_positive_margin():
    lines, releases = write_edges(20.0, 23.5)
    # WL at rest at 20 ns, WREL_N through 90 % at 23.46 ns
    margin = order_margin(TIME, lines, releases, FALL, WINDOW_END)
    assert margin == pytest.approx(3.46, abs=0.02)


def test_swapped_edges_give_negative_margin():
    lines, releases = write_edges(23.5, 20.0)
    margin = order_margin(TIME, lines, releases, FALL, WINDOW_END)
    assert margin == pytest.approx(20.0 - 0.04 - 23.5, abs=0.02)


def test_order_without_release_fails():
    lines, releases = write_edges(20.0, 23.5)
    releases[0] = (np.full_like(TIME, VDD), HIGH, False)
    with pytest.raises(ValueError, match="no release edge"):
        order_margin(TIME, lines, releases, FALL, WINDOW_END)
    with pytest.raises(ValueError, match="at least one"):
        order_margin(TIME, lines, [], FALL, WINDOW_END)


# BAD INPUT
def test_unequal_lengths_fail():
    wl = line_falling_at(20.0)
    with pytest.raises(ValueError, match="equal length"):
        settle_time(TIME, wl[:-1], LOW, False, FALL, WINDOW_END)
    with pytest.raises(ValueError, match="equal length"):
        first_move(TIME[:-1], release_falling_at(24.0), HIGH, False, FALL)
    lines, releases = write_edges(20.0, 23.5)
    lines[1] = (lines[1][0][::2], LOW, False)
    with pytest.raises(ValueError, match="equal length"):
        order_margin(TIME, lines, releases, FALL, WINDOW_END)


def test_time_running_backwards_fails():
    with pytest.raises(ValueError, match="backwards"):
        settle_time(TIME[::-1], line_falling_at(20.0), LOW, False, FALL, WINDOW_END)


# CROSSINGS OUTSIDE WINDOWS
def pulse(start, end):
    return wave([0, start - 0.05, start + 0.05, end - 0.05, end + 0.05, 100], [0, 0, VDD, VDD, 0, 0])


def test_crossings_outside_windows():
    q = pulse(30.0, 70.0)
    moments = crossings_outside(TIME, q, VDD / 2, [(25.0, 35.0)])
    assert moments == [pytest.approx(70.0, abs=0.011)]


def test_crossings_inside_windows_are_not_counted():
    q = pulse(30.0, 70.0)
    assert crossings_outside(TIME, q, VDD / 2, [(25.0, 35.0), (65.0, 75.0)]) == []


def test_every_crossing_counts_without_windows():
    q = pulse(30.0, 70.0) + pulse(80.0, 90.0)
    moments = crossings_outside(TIME, q, VDD / 2, [])
    assert moments == [pytest.approx(value, abs=0.011) for value in (30.0, 70.0, 80.0, 90.0)]


def test_crossing_window_must_not_be_empty():
    with pytest.raises(ValueError, match="empty"):
        crossings_outside(TIME, pulse(30.0, 70.0), VDD / 2, [(40.0, 40.0)])


def test_crossings_of_garbled_signal_fail():
    q = pulse(30.0, 70.0)
    q[500] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        crossings_outside(TIME, q, VDD / 2, [])


# HOLD OF AN OUTPUT AFTER THE CLOCK

def clock_rising_at(moment):
    return wave([0, moment - 5, moment + 5, 100], [0, 0, VDD, VDD])


def output_falling_at(moment):
    """Through 0.9 VDD at moment, on a 2 ns edge."""
    return wave([0, moment - 0.2, moment + 1.8, 100], [VDD, VDD, 0, 0])


def test_known_hold():
    held = hold_time(TIME, clock_rising_at(30.0), output_falling_at(32.5), VDD / 2, HIGH, (20.0, 90.0))
    assert held == pytest.approx(2.5, abs=0.01)


def test_output_falling_before_the_clock_fails():
    with pytest.raises(ValueError, match="before the clock rises"):
        hold_time(TIME, clock_rising_at(40.0), output_falling_at(32.5), VDD / 2, HIGH, (20.0, 90.0))


def test_output_that_holds_through_the_window_fails():
    with pytest.raises(ValueError, match="does not fall"):
        hold_time(TIME, clock_rising_at(30.0), np.full_like(TIME, VDD), VDD / 2, HIGH, (20.0, 90.0))


def test_a_falling_clock_gives_no_hold():
    falling = VDD - clock_rising_at(30.0)
    with pytest.raises(ValueError, match="does not rise"):
        hold_time(TIME, falling, output_falling_at(32.5), VDD / 2, HIGH, (20.0, 90.0))


def test_hold_counts_from_the_first_rise_in_the_window():
    clock = wave([0, 25, 35, 60, 65, 75, 100], [0, 0, VDD, VDD, 0, VDD, VDD])
    held = hold_time(TIME, clock, output_falling_at(80.0), VDD / 2, HIGH, (20.0, 90.0))
    assert held == pytest.approx(50.0, abs=0.01)
