import sys

from conftest import ROOT

sys.path.insert(0, str(ROOT / "benches"))

import macro_patterns as mp  # noqa: E402


def test_read_background_fills_the_columns_of_select_0():
    values = mp.read_background()
    plain = mp.preload([], 0)
    read_columns = {mp.physical_column(bit, 0) for bit in range(4)}
    for (row, column), value in values.items():
        assert value == (1 if column in read_columns else plain[(row, column)])


def test_read_access_words_hold_their_data():
    values = mp.read_background()
    assert all(values[(1, mp.physical_column(bit, 1))] == 0 for bit in range(4))
    assert all(values[(1, mp.physical_column(bit, 0))] == 1 for bit in range(4))


def test_read_access_times_a_one_after_a_zero_of_the_same_row():
    first, timed = mp.READ_ACCESS_CYCLES[mp.TIMED_READ - 1], mp.READ_ACCESS_CYCLES[mp.TIMED_READ]
    assert first[0] == timed[0] == "read" and first[1] == timed[1]
    assert (first[3], timed[3]) == (0, 1)


def test_a_run_ends_after_the_last_figure_of_its_last_access():
    for cycles in (mp.checkerboard_cycles(3, 1, 1), mp.corner_cycles(), mp.READ_ACCESS_CYCLES):
        last = max(index for index, cycle in enumerate(cycles) if cycle[0] != "idle")
        end = mp.run_end_ns(cycles)
        # Q is sampled 150 ns after the CLK fall, and the order margin is judged until the next rise
        assert mp.clock_fall_ns(last) + 150.0 < end
        assert end == mp.clock_rise_ns(last + 1)


def test_run_end_ignores_trailing_idle_cycles():
    cycles = mp.corner_cycles() + [("idle", 0, 0, 0)]
    assert mp.run_end_ns(cycles) == mp.run_end_ns(mp.corner_cycles())


def test_write_then_read_writes_every_word_before_reading_it():
    cycles = mp.corner_cycles()
    kinds = [kind for kind, _, _, _ in cycles]
    assert kinds == ["write"] * 8 + ["read"] * 8
    assert [(row, select) for _, row, select, _ in cycles[:8]] == mp.corner_words()
    assert cycles[:8] == [("write", *cycle[1:]) for cycle in cycles[8:]]


def stepped_points(first_clock, stop):
    import gen_macro_benches as gen

    lines = gen.stepped_clock(first_clock, stop, "vdd")
    assert lines[0] == "VCLK CLK_SRC 0 pwl(0 0" and lines[-1] == "+ )"
    words = " ".join(line[2:] for line in lines[1:-1]).split()
    times = [float(word.rstrip("n")) for word in words[0::2]]
    shares = [float(word.strip("{}").split("*")[1]) for word in words[1::2]]
    return times, shares


def test_stepped_clock_has_the_pulse_clock_edges():
    import gen_macro_benches as gen

    # the corner runs that stopped took steps of 1.5 to 1.8 ns along the ramp (design notes, Read from the clock)
    assert gen.CLOCK_EDGE_STEP_NS <= 1.0
    steps = round(mp.EDGE_NS / gen.CLOCK_EDGE_STEP_NS)
    times, shares = stepped_points(0, mp.run_end_ns(mp.READ_ACCESS_CYCLES))
    assert all(later > earlier for earlier, later in zip(times, times[1:]))
    for index in range(2):
        rise = mp.clock_rise_ns(index)
        start = times.index(rise - mp.EDGE_NS / 2)
        assert times[start + steps] == rise + mp.EDGE_NS / 2
        assert shares[start] == 0 and shares[start + steps // 2] == 0.5 and shares[start + steps] == 1
        fall = times.index(mp.clock_fall_ns(index) - mp.EDGE_NS / 2)
        assert shares[fall] == 1 and shares[fall + steps] == 0
        gaps = [b - a for a, b in zip(times[start:start + steps + 1], times[start + 1:start + steps + 1])]
        assert max(gaps) == gen.CLOCK_EDGE_STEP_NS


def test_stepped_clock_stays_low_until_its_first_cycle():
    times, shares = stepped_points(3, 2500.0)
    assert times[0] == mp.clock_rise_ns(3) - mp.EDGE_NS / 2 and shares[0] == 0
