import re
import sys

import numpy as np
import pytest

from conftest import ROOT, write_raw

sys.path.insert(0, str(ROOT / "benches"))

import gen_macro_benches as gen  # noqa: E402
import macro_patterns as mp  # noqa: E402
import macro_post  # noqa: E402
from smidgeram_meas.excursion import line_peak  # noqa: E402

# time in ns; the supply dips from 0.55 to 0.45 V between 10 and 20 ns and is back at 30 ns
TIME = np.linspace(0.0, 40.0, 4001)
SUPPLY = np.interp(TIME, [0, 10, 20, 30, 40], [0.55, 0.55, 0.45, 0.55, 0.55])


def bump(at, height, width=1.0):
    return height * np.clip(1 - np.abs(TIME - at) / width, 0, None)


# READ SEQUENCE
def test_one_read_at_each_column_select():
    reads = [cycle for cycle in mp.retention_cycles() if cycle[0] == "read"]
    assert sorted(select for _, _, select, _ in reads) == [0, 1, 2, 3]


def test_reads_expect_the_checkerboard_and_alternate():
    reads = [cycle for cycle in mp.retention_cycles() if cycle[0] == "read"]
    values = mp.preload([], 0)
    for _, row, select, data in reads:
        assert all(values[(row, mp.physical_column(bit, select))] == data for bit in range(4))
    datas = [data for _, _, _, data in reads]
    assert all(first != second for first, second in zip(datas, datas[1:]))


def test_storage_checked_after_the_dip_and_before_the_clock():
    cycles = mp.retention_cycles()
    assert all(kind == "idle" for kind, _, _, _ in cycles[:mp.RETENTION_QUIET_CYCLES])
    assert mp.RETENTION_RISE_NS[1] < mp.retention_check_ns()
    assert mp.retention_check_ns() < mp.clock_rise_ns(mp.RETENTION_QUIET_CYCLES) - mp.EDGE_NS
    # Q of the last read is sampled inside the run
    last = max(index for index, cycle in enumerate(cycles) if cycle[0] == "read")
    assert mp.clock_fall_ns(last) + 150.0 < len(cycles) * mp.PERIOD_NS


# DECK
def test_every_input_low_until_the_check():
    deck = "\n".join(gen.retention())
    for pin in gen.PINS:
        source = re.search(rf"(?ms)^V{pin} {pin}_SRC 0 pwl\((.*?)\)$", deck)[1]
        points = re.findall(r"(\d+)n \{run_supply\*\((\d)\)\}", source)
        assert source.startswith("0 {run_supply*(0)}")
        assert all(float(moment) >= mp.retention_check_ns() for moment, _ in points)


def test_clock_and_supplies():
    deck = gen.retention()
    start = next(index for index, line in enumerate(deck) if line.startswith("VCLK "))
    end = next(index for index in range(start, len(deck)) if deck[index] == "+ )")
    points = re.findall(r"(\S+)n \{(\w+)\*(\S+)\}", " ".join(deck[start:end]))
    assert points and {level for _, level, _ in points} == {"run_supply"}
    first_move = min(float(moment) for moment, _, share in points if float(share) > 0)
    assert first_move > mp.retention_check_ns()
    supplies = [line for line in deck if line.startswith(("VDD ", "VDDA "))]
    assert len(supplies) == 2 and supplies[0].split(" ", 3)[3] == supplies[1].split(" ", 3)[3]
    assert "{vdd}" in supplies[0]


# ACCESS LINE PEAK
def test_peak_in_volts_and_share():
    lines = {"wl0": bump(15.0, 0.05), "hs1": bump(35.0, 0.054), "rwl3": bump(5.0, 0.2)}
    volts, line, moment, share, share_line, share_moment = line_peak(TIME, lines, SUPPLY, (10.0, 38.0))
    assert (line, moment) == ("hs1", pytest.approx(35.0))
    assert volts == pytest.approx(0.054)
    # 0.05 V at 0.50 V of supply outweighs 0.054 V at 0.55 V
    assert (share_line, share_moment) == ("wl0", pytest.approx(15.0))
    assert share == pytest.approx(0.05 / 0.5)


def test_lines_at_rest_give_zero():
    lines = {"wl0": np.zeros_like(TIME)}
    assert line_peak(TIME, lines, SUPPLY, (10.0, 30.0))[0] == 0.0


@pytest.mark.parametrize("window", [(10.0, 50.0), (-1.0, 10.0), (20.0, 20.0)])
def test_bad_window(window):
    with pytest.raises(ValueError):
        line_peak(TIME, {"wl0": np.zeros_like(TIME)}, SUPPLY, window)


def test_nan_fails():
    line = np.zeros_like(TIME)
    line[1500] = np.nan
    with pytest.raises(ValueError):
        line_peak(TIME, {"wl0": line}, SUPPLY, (10.0, 30.0))


def test_no_line_fails():
    with pytest.raises(ValueError):
        line_peak(TIME, {}, SUPPLY, (10.0, 30.0))


# POST
def retention_raw(folder, flipped=(), wrong_bit=None):
    """A retention run: the checkerboard held through the dip and read back, with a cell flipped at 5 us or
    one Q bit wrong in the second read if asked."""
    supply = mp.RETENTION_SUPPLY_V
    cycles = mp.retention_cycles()
    time = np.arange(0.0, len(cycles) * mp.PERIOD_NS + 1.0, 10.0)
    fall, rise = mp.RETENTION_FALL_NS, mp.RETENTION_RISE_NS
    rail = np.interp(time, [0, fall[0], fall[1], rise[0], rise[1], time[-1]],
                     [supply, supply, 0.45, 0.45, supply, supply])
    vectors = {"time": time * 1e-9, "v(vdd_pin)": rail}
    reads = [(index, cycle) for index, cycle in enumerate(cycles) if cycle[0] == "read"]
    for bit in range(4):
        q = np.zeros_like(time)
        for number, (index, (_, _, _, data)) in enumerate(reads):
            value = 1 - data if (number, bit) == wrong_bit else data
            q[time >= mp.clock_fall_ns(index)] = value * supply
        vectors[f"v(q{bit})"] = q
    for net, count in (("wl", mp.ROWS), ("rwl", mp.ROWS), ("hs", 4)):
        for index in range(count):
            vectors[f"v({net}{index})"] = np.full_like(time, 1e-4)
    for (row, column), value in mp.preload([], 0).items():
        node = np.full_like(time, value * supply)
        if (row, column) in flipped:
            node[time >= 5000.0] = (1 - value) * supply
        vectors[f"v(xarray.xr{row}c{column}_q)"] = node
    write_raw(folder / "retention.raw", "Transient Analysis", vectors)


def run_post(folder, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_VDD", "0.45")
    monkeypatch.setattr(sys, "argv", ["macro_post.py", "retention"])
    macro_post.main()


def test_post_counts_retained_bits_and_reads(tmp_path, monkeypatch, capsys):
    retention_raw(tmp_path, flipped=[(3, 4)])
    run_post(tmp_path, monkeypatch)
    printed = capsys.readouterr().out
    assert "bits_retained = 255" in printed
    assert "read_bits_correct = 16" in printed
    assert "access_line_peak_mv = 0.10" in printed


def test_post_fails_on_a_wrong_read(tmp_path, monkeypatch, capsys):
    retention_raw(tmp_path, wrong_bit=(1, 2))
    with pytest.raises(SystemExit, match="1 of 16 read bits are wrong"):
        run_post(tmp_path, monkeypatch)
    printed = capsys.readouterr().out
    assert "bits_retained = 256" in printed
    assert "read_bits_correct = 15" in printed
    assert "Q2 is wrong in the read of row 15, column select 2" in printed
