#!/usr/bin/env python3
"""Verdict of each March C- element from the segment runs, and the record of the run."""

import argparse
import json
import re
import sys
from pathlib import Path

import march_patterns as march

STOP = re.compile(r"Timestep too small; time = ([0-9.eE+-]+).*?trouble with node \"([^\"]+)\"")
RECORD_LINE = "<!-- Written by benches/march_summary.py from the runs in build/march (make march); edit the script, not this record -->"


def read_text(path):
    try:
        return path.read_text(errors="replace")
    except OSError:
        return None


def cpu_seconds(path):
    """user and system seconds from /usr/bin/time -f '%U %S %e', whose last line holds them."""
    text = read_text(path)
    if not text:
        return None
    try:
        user, system, wall = (float(field) for field in text.strip().splitlines()[-1].split())
    except ValueError:
        return None
    return user, system, wall


def operation_at(first, time_ns):
    """The operation running at a time of a segment's run, or None in an idle cycle."""
    cycle = int(time_ns // march.mp.PERIOD_NS)
    return first + cycle - 1 if cycle >= 1 else None


def segment_outcome(folder, entry):
    """Outcome of one segment: 'finished' with its result, or 'stopped' or 'failed' with a reason."""
    name, first, end = entry["name"], entry["first"], entry["end"]
    run = folder / name / "spec" / name / "typical"
    outcome = {"name": name, "first": first, "end": end, "element": march.operations()[first][0],
               "times": cpu_seconds(folder / f"{name}.time")}
    exit_text = read_text(folder / f"{name}.exit")
    outcome["exit"] = int(exit_text) if exit_text and exit_text.strip().isdigit() else None

    run_log = read_text(run / "run.log")
    stop = STOP.search(run_log or "")
    result = read_text(run / "march.json")
    if stop:
        time_ns = float(stop.group(1)) * 1e9
        operation = operation_at(first, time_ns)
        into_cycle = time_ns - march.mp.cycle_start_ns(int(time_ns // march.mp.PERIOD_NS))
        where = f"{time_ns / 1000:.4f} us ({into_cycle:.1f} ns into its cycle, node {stop.group(2)})"
        if operation is not None and operation < end:
            _, word, kind, _ = march.operations()[operation]
            where += f", in operation {operation} ({kind} of word {word})"
        else:
            where += ", in an idle cycle"
        outcome.update(status="stopped", reason=f"ngspice stopped with the timestep too small at {where}")
    elif result is None:
        post_log = read_text(run / "post.log")
        if run_log is None:
            reason = "no run log"
        elif post_log is None:
            reason = "the run gave no post-script output"
        else:
            lines = [line for line in post_log.strip().splitlines() if line.strip()]
            reason = "post script: " + (lines[-1] if lines else "no output")
        outcome.update(status="failed", reason=reason)
    elif outcome["exit"] != 0:
        outcome.update(status="failed", reason=f"signoff sim exited with {outcome['exit']}")
    else:
        outcome.update(status="finished", result=json.loads(result))
    return outcome


def element_verdicts(outcomes):
    verdicts = []
    for element, _, _ in march.ELEMENTS:
        mine = [outcome for outcome in outcomes if outcome["element"] == element]
        failed_words = set()
        missing = []
        for outcome in mine:
            if outcome["status"] != "finished":
                if missing and missing[-1][1] == outcome["first"] - 1:
                    missing[-1] = (missing[-1][0], outcome["end"] - 1)
                else:
                    missing.append((outcome["first"], outcome["end"] - 1))
                continue
            result = outcome["result"]
            failed_words |= {read["word"] for read in result["reads"] if not read["ok"]}
            failed_words |= {cell["word"] for cell in result["cells_wrong"]}
        if failed_words:
            verdict = "fail"
        elif missing or not mine:
            verdict = "no verdict"
        else:
            verdict = "pass"
        verdicts.append({"element": element, "verdict": verdict, "words": sorted(failed_words),
                         "missing": missing})
    return verdicts


def describe_element(verdict):
    text = verdict["verdict"]
    if verdict["words"]:
        text += ", words " + " ".join(str(word) for word in verdict["words"])
    if verdict["missing"]:
        ranges = ", ".join(f"{first} to {last}" for first, last in verdict["missing"])
        text += f" (no verdict for operations {ranges})" if verdict["words"] else f" for operations {ranges}"
    return text


def describe_segment(outcome):
    if outcome["status"] != "finished":
        return f"{outcome['status']}: {outcome['reason']}"
    result = outcome["result"]
    failed = [read for read in result["reads"] if not read["ok"]]
    parts = [f"{len(result['reads']) - len(failed)} of {len(result['reads'])} reads correct" if result["reads"]
             else "no reads", f"{len(result['cells_wrong'])} cells wrong at the end"]
    for read in failed:
        parts.append(f"read of word {read['word']} gave {''.join(str(bit) for bit in reversed(read['read']))}")
    for cell in result["cells_wrong"]:
        parts.append(f"cell r{cell['row']}c{cell['column']} (word {cell['word']}) at {cell['level']:.3f} V")
    return ", ".join(parts)


def record(outcomes, verdicts, commit, command, cpu, wall):
    element_operations = {}
    for index, (element, _, _, _) in enumerate(march.operations()):
        first, last = element_operations.get(element, (index, index))
        element_operations[element] = (min(first, index), max(last, index))
    stopped = [outcome for outcome in outcomes if outcome["status"] != "finished"]
    finished = [outcome["result"] for outcome in outcomes if outcome["status"] == "finished"]
    reads = sum(len(result["reads"]) for result in finished)
    reads_failed = sum(1 for result in finished for read in result["reads"] if not read["ok"])
    cells_wrong = sum(len(result["cells_wrong"]) for result in finished)
    length = max(outcome["end"] - outcome["first"] for outcome in outcomes)

    lines = [RECORD_LINE, "", "# March C- at typical", ""]
    lines += [f"March C- ran over all 64 words of the macro at typical (tt, 0.60 V, 27 C), with the array "
              f"extracted from its layout, in {len(outcomes)} segments of at most {length} operations. "
              "Every segment starts from the state that a fault-free march leaves at that point, preloaded "
              "on the storage node of every cell, and runs an idle cycle before and after its operations. "
              "Each bit of Q is sampled 150 ns after the CLK fall that ends its read, and every storage "
              "node is compared with the fault-free state at the end of the segment. Before M0 every cell "
              "holds 1. Each segment is one `signoff sim` run, and its CPU time includes the extraction of "
              "the array that the run makes.", ""]
    lines += ["| Item | Value |", "|---|---|",
              f"| Commit | {commit} |",
              f"| Command | `{command}` |",
              f"| CPU time | {cpu} |",
              f"| Wall time | {wall} |", ""]

    lines += ["## Elements", "", "| Element | Operations | Verdict |", "|---|---|---|"]
    for (element, order, steps), verdict in zip(march.ELEMENTS, verdicts):
        first, last = element_operations[element]
        name = f"{element} {order}({','.join(kind[0] + str(value) for kind, value in steps)})"
        lines.append(f"| {name} | {first} to {last} | {describe_element(verdict)} |")
    lines.append("")
    lines += [f"The {len(finished)} segments that ran to their end made {reads} reads, of which {reads_failed} "
              f"failed, and left {cells_wrong} cells away from the fault-free state.", ""]
    if stopped:
        lines += [f"{len(stopped)} of {len(outcomes)} segments gave no verdict, so the march is not passed "
                  "for their operations. They are listed below with where each stopped or failed. The CLK "
                  f"source crosses half supply {march.mp.RISE_NS:g} ns into each cycle.", ""]
    else:
        lines += ["Every segment ran to its end and was checked.", ""]

    lines += ["## Segments", "", "| Segment | Element | Operations | CPU (s) | Wall (s) | Outcome |",
              "|---|---|---|---|---|---|"]
    for outcome in outcomes:
        times = outcome["times"]
        cpu_text = f"{times[0] + times[1]:.0f}" if times else "not recorded"
        wall_text = f"{times[2]:.0f}" if times else "not recorded"
        lines.append(f"| {outcome['name']} | {outcome['element']} | {outcome['first']} to {outcome['end'] - 1} "
                     f"| {cpu_text} | {wall_text} | {describe_segment(outcome)} |")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", type=Path)
    parser.add_argument("--record", type=Path, help="markdown record to write")
    parser.add_argument("--command", default="make march")
    args = parser.parse_args()

    listing = json.loads((args.folder / "segments.json").read_text())
    outcomes = [segment_outcome(args.folder, entry) for entry in listing["segments"]]
    verdicts = element_verdicts(outcomes)

    commit_text = read_text(args.folder / "commit") or ""
    commit_lines = commit_text.strip().splitlines()
    commit = commit_lines[0] if commit_lines else "not recorded"
    if len(commit_lines) > 1:
        commit += ", with uncommitted changes to " + ", ".join(line[3:] for line in commit_lines[1:])

    times = [outcome["times"] for outcome in outcomes]
    unrecorded = sum(1 for value in times if value is None)
    user = sum(value[0] for value in times if value)
    system = sum(value[1] for value in times if value)
    cpu = f"{(user + system) / 60:.0f} CPU minutes ({user:.0f} s user and {system:.0f} s system, /usr/bin/time of each run)"
    if unrecorded:
        cpu += f", not recorded for {unrecorded} segments"
    started, finished = (read_text(args.folder / name) for name in ("started", "finished"))
    try:
        seconds = int(finished) - int(started)
        wall = f"{seconds // 3600} h {seconds % 3600 // 60} min {seconds % 60} s"
    except (TypeError, ValueError):
        wall = "not recorded"

    for verdict in verdicts:
        print(f"{verdict['element']}: {describe_element(verdict)}")
    for outcome in outcomes:
        if outcome["status"] != "finished":
            print(f"{outcome['name']} (operations {outcome['first']} to {outcome['end'] - 1}): "
                  f"{outcome['status']}, {outcome['reason']}")
    print(f"CPU time: {cpu}")
    print(f"wall time: {wall}")

    if args.record:
        args.record.write_text(record(outcomes, verdicts, commit, args.command, cpu, wall))
        print(f"record written to {args.record}")

    if any(verdict["verdict"] != "pass" for verdict in verdicts):
        print("MARCH FAIL")
        sys.exit(1)
    print("MARCH PASS")


if __name__ == "__main__":
    main()
