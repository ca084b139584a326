#!/usr/bin/env python3
"""Figures of the macro benches from their raw files: checkerboard, corners, access, retention, leakage and
the output path, and the preload check of every macro bench."""

import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import macro_patterns as mp  # noqa: E402
from smidgeram_meas.access import access_time  # noqa: E402
from smidgeram_meas.excursion import line_peak  # noqa: E402
from smidgeram_meas.half_select import half_select_levels  # noqa: E402
from smidgeram_meas.preload import cell_node, preload_misses  # noqa: E402
from smidgeram_meas.rawfile import read_raw, vector  # noqa: E402
from smidgeram_meas.timing import crossings_outside, hold_time, order_margin  # noqa: E402
from smidgeram_meas.worst import worst_of  # noqa: E402


def transient(name):
    folder = Path(os.environ["SIGNOFF_DIR"])
    plots = [plot for plot in read_raw(folder / name) if plot["plotname"] == "Transient Analysis"]
    if len(plots) != 1:
        raise SystemExit(f"{name}: expected one transient plot, found {len(plots)}")
    return plots[0]


def parameter(name):
    return int(round(float(os.environ[f"SIGNOFF_{name.upper()}"])))


def sample(plot, name, at_ns):
    time = vector(plot, "time")
    if at_ns * 1e-9 > time[-1]:
        raise SystemExit(f"run ends at {time[-1] * 1e9:.0f} ns, before the sample at {at_ns:.0f} ns")
    return float(np.interp(at_ns * 1e-9, time, vector(plot, name)))


def check_preload(plot, values, vdd, instance="xarray"):
    """Fail the run unless every cell starts at its preload."""
    try:
        misses = preload_misses(plot["vectors"], values, vdd, instance)
    except KeyError as error:
        raise SystemExit(f"preload check: {error}") from error
    if misses:
        raise SystemExit(f"preload did not take in {len(misses)} of {len(values)} cells: "
                         + " ".join(f"{name}={start:.3f}" for name, start in misses[:8]))


def q_reads(plot, cycles, vdd):
    """(row, select, bit, right) for each bit of Q in each read, right when it reads the word's value."""
    for index, (kind, row, select, data) in enumerate(cycles):
        if kind != "read":
            continue
        # Q is held after REN falls, so take it well after the CLK fall
        at = mp.clock_fall_ns(index) + 150.0
        for bit in range(4):
            yield row, select, bit, (sample(plot, f"v(q{bit})", at) > vdd / 2) == bool(data)


def readback(plot, cycles, targets, inverse, vdd):
    """Target bits read back and stored correctly, less every other cell that changed."""
    read_ok = {(row, mp.physical_column(bit, select)): right
               for row, select, bit, right in q_reads(plot, cycles, vdd)}

    end = float(vector(plot, "time")[-1]) * 1e9
    expected = mp.final(targets, inverse)
    target_cells = {(row, mp.physical_column(bit, select)) for row, select in targets for bit in range(4)}
    stored_ok = {}
    for (row, column), value in expected.items():
        stored_ok[(row, column)] = (sample(plot, cell_node(plot["vectors"], row, column), end) > vdd / 2) == bool(value)

    correct = sum(1 for key in target_cells if read_ok.get(key) and stored_ok[key])
    disturbed = sum(1 for key, good in stored_ok.items() if key not in target_cells and not good)
    return correct, disturbed


def half_select(plot, cycles, vdd):
    """Lowest high node and highest low node of half-selected cells through each write."""
    time = vector(plot, "time") * 1e9
    lowest_high = []
    highest_low = []
    for index, (kind, row, select, data) in enumerate(cycles):
        if kind != "write":
            continue
        columns = [mp.physical_column(bit, select) for bit in range(4)]
        half = [(row, column) for column in range(mp.COLUMNS) if column not in columns]
        half += [(other, column) for other in range(mp.ROWS) if other != row for column in columns]
        cells = [(vector(plot, cell_node(plot["vectors"], cell_row, column)),
                  vector(plot, cell_node(plot["vectors"], cell_row, column, "qb")))
                 for cell_row, column in half]
        window = (mp.clock_rise_ns(index) - 5.0, mp.clock_fall_ns(index) + 150.0)
        try:
            high, low = half_select_levels(time, cells, vdd, window)
        except ValueError as error:
            raise SystemExit(f"half-select, cycle {index}: {error}") from error
        lowest_high.append(high)
        highest_low.append(low)
    return worst_of(lowest_high, "min"), worst_of(highest_low, "max")


def held_cells(plot, threshold, at_ns=None, instance="xa"):
    """Cells that hold the plain checkerboard at at_ns, by default the end of the run."""
    if at_ns is None:
        at_ns = float(vector(plot, "time")[-1]) * 1e9
    held = 0
    for (row, column), value in mp.preload([], 0).items():
        name = cell_node(plot["vectors"], row, column, instance=instance)
        held += (sample(plot, name, at_ns) > threshold) == bool(value)
    return held


def access_line_peak(plot, window_ns):
    """Highest WL, RWL or HS level inside the window, against VDD_PIN at the same point."""
    lines = {net: vector(plot, f"v({net})") for net in mp.access_lines()}
    try:
        return line_peak(vector(plot, "time") * 1e9, lines, vector(plot, "v(vdd_pin)"), window_ns)
    except ValueError as error:
        raise SystemExit(f"access lines: {error}") from error


def edges(plot, nets):
    return [(vector(plot, name), level, rising) for name, level, rising in nets]


def phase_order(plot, cycles, vdd):
    """Time from the last access line at rest to the first release edge, in ns, worst cycle.

    Lines at rest: WL, HS and RWL below 10 % of VDD, RGND above 90 %. Release edges:
    WREL_N and PCH_N below 90 %, LATCH_OPEN above 10 %.
    """
    time = vector(plot, "time") * 1e9
    low, high = 0.1 * vdd, 0.9 * vdd
    margins = []
    for index, (kind, row, select, data) in enumerate(cycles):
        if kind == "idle":
            continue
        fall = mp.clock_fall_ns(index)
        if kind == "write":
            lines = [(f"v(wl{row})", low, False), (f"v(hs{select})", low, False)]
            releases = [("v(xm.wrel_n)", high, False)]
        else:
            lines = [(f"v(rwl{row})", low, False), (f"v(rgnd{select})", high, True)]
            releases = []
        releases += [("v(pch_n)", high, False), ("v(xm.latch_open)", low, True)]
        lines, releases = edges(plot, lines), edges(plot, releases)
        # only the fall after this access counts, so look from CLK fall on
        try:
            margins.append(order_margin(time, lines, releases, fall, fall + mp.RISE_NS))
        except ValueError as error:
            raise SystemExit(f"phase order, cycle {index}: {error}") from error
    return worst_of(margins, "min")


def q_hold_ns(plot, cycles, vdd):
    """Shortest hold of Q after the CLK pin rises, over the reads that follow a read of 1, in ns.

    Q is held from the CLK pin at half supply until it first falls through 0.9 VDD, where the output latch
    opens on the precharged merge output.
    """
    time = vector(plot, "time") * 1e9
    clock = vector(plot, "v(clk)")
    holds = []
    for index in range(1, len(cycles)):
        if cycles[index][0] != "read" or cycles[index - 1][0] != "read" or not cycles[index - 1][3]:
            continue
        window = (mp.clock_rise_ns(index) - mp.EDGE_NS, mp.clock_fall_ns(index))
        holds += [hold_time(time, clock, vector(plot, f"v(q{bit})"), vdd / 2, 0.9 * vdd, window)
                  for bit in range(4)]
    return worst_of(holds, "min")


def read_access_ns(plot, vdd, start="v(rwl1)"):
    """From start rising (RWL by default, or the CLK pin) to the last crossing of Q in the read_access deck's
    1 read, slowest bit, in ns."""
    time = vector(plot, "time")
    # The read before it is of the same row, so RWL is still falling as the cycle begins. Q may still
    # change until REN falls after the CLK fall, and the run ends at the next rise. The window opens at the
    # start of the clock's rising ramp, so that the CLK pin's crossing falls inside it.
    window = ((mp.clock_rise_ns(mp.TIMED_READ) - mp.EDGE_NS / 2) * 1e-9,
              mp.clock_rise_ns(mp.TIMED_READ + 1) * 1e-9)
    times = [access_time(time, vector(plot, start), vector(plot, f"v(q{bit})"),
                         vdd / 2, window=window) for bit in range(4)]
    return worst_of(times, "max") * 1e9


def main():
    mode = sys.argv[1]
    vdd = float(os.environ["SIGNOFF_VDD"])

    if mode == "checkerboard":
        select = parameter("column_select")
        inverse = parameter("inverse")
        row_half = parameter("row_half")
        plot = transient("checkerboard.raw")
        cycles = mp.checkerboard_cycles(select, inverse, row_half)
        targets = mp.checkerboard_words(select, row_half)
        check_preload(plot, mp.preload(targets, inverse), vdd)
        correct, disturbed = readback(plot, cycles, targets, inverse, vdd)
        print(f"bits_correct = {max(0, correct - disturbed)}")
        print(f"other_cells_disturbed = {disturbed}")

    elif mode == "corners":
        plot = transient("checkerboard_corners.raw")
        cycles = mp.corner_cycles()
        check_preload(plot, mp.preload(mp.corner_words(), 0), vdd)
        correct, disturbed = readback(plot, cycles, mp.corner_words(), 0, vdd)
        lowest_high, highest_low = half_select(plot, cycles, vdd)
        print(f"bits_correct = {max(0, correct - disturbed)}")
        print(f"other_cells_disturbed = {disturbed}")
        print(f"half_select_min = {lowest_high:.4f}")
        print(f"half_select_low_max = {highest_low:.4f}")
        print(f"order_margin_ns = {phase_order(plot, cycles, vdd):.2f}")
        # No row bounds the hold of Q; the datasheet gives it, so a run without it still judges its rows.
        try:
            print(f"q_hold_ns = {q_hold_ns(plot, cycles, vdd):.2f}")
        except ValueError as error:
            print(f"hold of Q not measured: {error}")

    elif mode == "access":
        plot = transient("read_access.raw")
        check_preload(plot, mp.read_background(), vdd)
        print(f"t_access_ns = {read_access_ns(plot, vdd):.3f}")
        print(f"clock_to_q_ns = {read_access_ns(plot, vdd, start='v(clk)'):.3f}")

    elif mode == "output_path":
        plot = transient("output_path.raw")
        cycles = mp.corner_cycles()
        time = vector(plot, "time") * 1e9
        correct = sum(right for _, _, _, right in q_reads(plot, cycles, vdd))
        reads = [(mp.clock_rise_ns(index), mp.clock_fall_ns(index) + 25.0)
                 for index, (kind, _, _, _) in enumerate(cycles) if kind == "read"]
        changes = []
        for bit in range(4):
            try:
                moments = crossings_outside(time, vector(plot, f"v(q{bit})"), vdd / 2, reads)
            except ValueError as error:
                raise SystemExit(f"Q{bit}: {error}") from error
            changes += [(moment, bit) for moment in moments]
        for moment, bit in sorted(changes)[:8]:
            print(f"Q{bit} changes outside a read at {moment:.2f} ns")
        print(f"bits_correct = {correct}")
        print(f"q_changes_outside_reads = {len(changes)}")

    elif mode in ("standby", "supply"):
        # the deck prints its own figures; this checks that the array started from its preload
        raw = {"standby": "standby.raw", "supply": "supply_current.raw"}[mode]
        check_preload(transient(raw), mp.preload([], 0), vdd)
        print("preload_checked = 1")

    elif mode == "retention":
        # The row's vdd is the low point of the dip, and everything else runs at the run supply.
        supply = mp.RETENTION_SUPPLY_V
        plot = transient("retention.raw")
        check_preload(plot, mp.preload([], 0), supply)
        check = mp.retention_check_ns()
        retained = held_cells(plot, supply / 2, at_ns=check, instance="xarray")
        window = (mp.RETENTION_FALL_NS[0], check)
        volts, line, moment, share, share_line, share_moment = access_line_peak(plot, window)
        print(f"highest access line {line} at {moment:.1f} ns, highest share {share_line} at {share_moment:.1f} ns")
        reads = list(q_reads(plot, mp.retention_cycles(), supply))
        wrong = [(row, select, bit) for row, select, bit, right in reads if not right]
        for row, select, bit in wrong:
            print(f"Q{bit} is wrong in the read of row {row}, column select {select}")
        print(f"bits_retained = {retained}")
        print(f"read_bits_correct = {len(reads) - len(wrong)}")
        print(f"access_line_peak_mv = {volts * 1e3:.2f}")
        print(f"access_line_peak_share = {share:.4f}")
        # bits_retained counts storage nodes only. A wrong read fails the run, so that an array that holds its
        # data but does not read it back gives no figure.
        if wrong:
            raise SystemExit(f"{len(wrong)} of {len(reads)} read bits are wrong after the dip")

    elif mode == "leakage":
        plot = transient("array_leakage.raw")
        check_preload(plot, mp.preload([], 0), vdd, instance="xa")
        held = held_cells(plot, vdd / 2)
        if held != mp.ROWS * mp.COLUMNS:
            raise SystemExit(f"{mp.ROWS * mp.COLUMNS - held} cells lost their preload, so the current is not the array's hold current")
        print(f"cells_held = {held}")

    else:
        raise SystemExit(f"unknown mode {mode}")


if __name__ == "__main__":
    main()
