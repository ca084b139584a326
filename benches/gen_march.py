#!/usr/bin/env python3
"""Types out the March C- segment decks and their configuration into a build folder."""

import argparse
import json
from pathlib import Path

import gen_macro_benches as gm
import march_patterns as march

RAW = "march.raw"


def segment_name(index):
    return f"seg{index:02d}"


def segment_deck(index, count, bounds):
    start, end = bounds
    cycles = march.segment_cycles(bounds)
    element = march.operations()[start][0]

    schedule = [gm.pin_values(cycle) for cycle in cycles]
    gm.hold_data(schedule, cycles)

    values = march.cell_values(march.words_before(start))
    lines = [f"* March C- segment {index} of {count}, {element}, operations {start} to {end - 1}, "
             f"typed out by benches/gen_march.py",
             *[f".include spice/{level}.spice" for level in gm.LEVELS_ABOVE_LEAVES],
             ""]
    lines += gm.tight_tolerance_lines()
    common, stop = gm.common_lines(cycles)
    lines += common + gm.source_lines(schedule) + [""]
    lines += gm.preload_lines(lambda row, column: str(values[(row, column)])) + [""]
    saves = [f"v(q{bit})" for bit in range(march.BITS)] + gm.cell_saves()
    lines += gm.control_lines(stop, saves, RAW)
    return lines


def configuration(folder, bounds_list, minutes):
    lines = [f"# March C- segments, typed out by benches/gen_march.py into {folder}",
             'include = "signoff/smidgeram.toml"',
             ""]
    for index, (start, end) in enumerate(bounds_list):
        name = segment_name(index)
        lines += ["[[bench]]",
                  f'name = "{name}"',
                  f'deck = "{folder}/{name}.sp"',
                  f'post = "python3 benches/march_post.py {start} {end}"',
                  f"minutes = {minutes}",
                  ""]
    return lines


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="build/march", help="folder under the project's root")
    parser.add_argument("--length", type=int, default=march.SEGMENT_OPERATIONS, help="operations a segment")
    parser.add_argument("--minutes", type=int, default=360,
                        help="time-out of each run, long enough for a loaded machine")
    args = parser.parse_args()

    root = Path(__file__).resolve().parents[1]
    folder = root / args.out
    folder.mkdir(parents=True, exist_ok=True)
    bounds_list = march.segments(args.length)
    for index, bounds in enumerate(bounds_list):
        deck = segment_deck(index, len(bounds_list), bounds)
        (folder / f"{segment_name(index)}.sp").write_text("\n".join(deck) + "\n")
    (folder / "march.toml").write_text("\n".join(configuration(args.out, bounds_list, args.minutes)))
    (folder / "segments.json").write_text(json.dumps(
        {"length": args.length,
         "segments": [{"name": segment_name(index), "first": start, "end": end}
                      for index, (start, end) in enumerate(bounds_list)]}, indent=1) + "\n")
    print(f"{len(bounds_list)} segments in {args.out}")


if __name__ == "__main__":
    main()
