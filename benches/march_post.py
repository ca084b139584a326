#!/usr/bin/env python3
"""Checks one March C- segment: its preload, every read and every cell at the end."""

import json
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import macro_patterns as mp  # noqa: E402
import march_patterns as march  # noqa: E402
from macro_post import check_preload, sample, transient  # noqa: E402
from smidgeram_meas.preload import cell_node  # noqa: E402
from smidgeram_meas.rawfile import vector  # noqa: E402

RESULT = "march.json"


def check_reads(plot, bounds, vdd):
    """Every read of the segment, with the bits of Q sampled as the checkerboard samples them."""
    reads = []
    for cycle, operation, element, word, value in march.expected_reads(bounds):
        # Q is held after REN falls, so take it well after the CLK fall
        at = mp.clock_fall_ns(cycle) + 150.0
        bits = [int(sample(plot, f"v(q{bit})", at) > vdd / 2) for bit in range(march.BITS)]
        reads.append({"operation": operation, "element": element, "word": word, "expected": value,
                      "read": bits, "ok": all(bit == value for bit in bits)})
    return reads


def check_cells(plot, bounds, vdd):
    """Cells whose storage node ends the segment on the wrong side of VDD/2."""
    start, end = bounds
    stop = len(march.segment_cycles(bounds)) * mp.PERIOD_NS
    last = float(vector(plot, "time")[-1]) * 1e9
    if last < stop - 1.0:
        raise SystemExit(f"run ends at {last:.0f} ns, before the end of the segment at {stop:.0f} ns")
    expected = march.cell_values(march.words_before(end))
    wrong = []
    for (row, column), value in sorted(expected.items()):
        level = sample(plot, cell_node(plot["vectors"], row, column), last)
        if (level > vdd / 2) != bool(value):
            wrong.append({"row": row, "column": column, "word": march.cell_word(row, column),
                          "expected": value, "level": round(level, 4)})
    return wrong


def main():
    start, end = int(sys.argv[1]), int(sys.argv[2])
    bounds = (start, end)
    vdd = float(os.environ["SIGNOFF_VDD"])
    plot = transient("march.raw")
    check_preload(plot, march.cell_values(march.words_before(start)), vdd)

    reads = check_reads(plot, bounds, vdd)
    wrong = check_cells(plot, bounds, vdd)
    result = {"first": start, "end": end, "vdd": vdd, "reads": reads, "cells_wrong": wrong}
    (Path(os.environ["SIGNOFF_DIR"]) / RESULT).write_text(json.dumps(result, indent=1) + "\n")

    failed = [read for read in reads if not read["ok"]]
    print(f"reads = {len(reads)}")
    print(f"reads_failed = {len(failed)}")
    print(f"cells_wrong = {len(wrong)}")


if __name__ == "__main__":
    main()
