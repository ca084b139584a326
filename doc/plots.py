import argparse
import re
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from smidgeram_meas.access import crossings  # noqa: E402
from smidgeram_meas.rawfile import RawFileError, read_raw, vector  # noqa: E402
from smidgeram_meas.snm import butterfly_snm  # noqa: E402
from smidgeram_meas.write_margin import bitline_margin  # noqa: E402

CORNERS = ["typical", "slow_cold", "fast_hot", "sf_cold", "fs_hot"]
COLOURS = {"typical": "tab:green", "slow_cold": "tab:blue", "fast_hot": "tab:red",
           "sf_cold": "tab:purple", "fs_hot": "tab:orange"}
SIZE = (6, 4)
DPI = 100

FIGURE_LINE = re.compile(r"^\s*(\w+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
STOP_LINE = re.compile(r"[Tt]imestep too small.*?time\s*=\s*([-+0-9.eE]+)")
TEMP_LINE = re.compile(r"^\.temp\s+(\S+)", re.MULTILINE)
VDD_LINE = re.compile(r"^\.param\s+vdd\s*=\s*(\S+)", re.MULTILINE)

# Write margin ramps of benches/write_margin.sp
BL_RAMP = (1e-6, 21e-6)
BLB_RAMP = (24e-6, 44e-6)

# Reads of row 1 at select 1 (0000) and at select 0 (1111) in benches/read_access.sp, CLK rising at 250 and 750 ns,
# and the run ends at the next rise. The bench prints RWL to Q and CLK to Q of the second read.
READ_WINDOW_NS = (100.0, 1250.0)
SECOND_READ_NS = 550.0


class Run:
    def __init__(self, folder, corner):
        self.folder = folder
        self.corner = corner
        deck = (folder / "run.sp").read_text()
        self.temp = float(TEMP_LINE.search(deck)[1])
        self.vdd = float(VDD_LINE.search(deck)[1])
        self.figures = {}
        self.stop_us = None
        for name in ("run.log", "post.log"):
            path = folder / name
            if not path.exists():
                continue
            for line in path.read_text(errors="replace").splitlines():
                match = FIGURE_LINE.match(line)
                if match:
                    self.figures[match[1]] = float(match[2])
                stop = STOP_LINE.search(line)
                if stop:
                    self.stop_us = float(stop[1]) * 1e6

    def raw(self, name):
        return read_raw(self.folder / name)

    def label(self):
        return f"{self.corner} {self.temp:g} C {self.vdd:g} V"

    def lack(self, figure):
        if self.stop_us is not None:
            return f"{self.label()}: no {figure}, stopped at {self.stop_us:.3f} us"
        return f"{self.label()}: no {figure}"


def corner_table():
    with open(ROOT / "signoff" / "smidgeram.limits.toml", "rb") as stream:
        return {corner["name"]: corner for corner in tomllib.load(stream)["corner"]}


def runs(folder, bench):
    base = folder / bench / "spec" / bench
    if not base.is_dir():
        raise SystemExit(f"{base}: no runs, so the bench did not run")
    found = []
    for path in sorted(base.iterdir()):
        corner = max((name for name in CORNERS if path.name == name or path.name.startswith(name + "_")),
                     key=len, default=None)
        if corner is None or not (path / "run.sp").exists():
            raise SystemExit(f"{path}: not a run folder of a known corner")
        found.append(Run(path, corner))
    return found


def finish(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"wrote {path} ({path.stat().st_size // 1024} kB)")


# HOLD SNM

def hold_butterflies(folder, out, corners, problems):
    figure, axes = plt.subplots(figsize=SIZE)
    vdd = None
    for run in sorted(runs(folder, "hold_snm"), key=lambda run: CORNERS.index(run.corner)):
        try:
            forced_q, forced_qb = run.raw("hold_snm.raw")
            q1, qb1 = vector(forced_q, "v(xcell.q)"), vector(forced_q, "v(xcell.qb)")
            qb2, q2 = vector(forced_qb, "v(xcell.qb)"), vector(forced_qb, "v(xcell.q)")
            snm = 1000 * min(butterfly_snm(q1, qb1, qb2, q2))
        except (OSError, RawFileError, ValueError) as error:
            problems.append(f"{run.label()}: no butterfly ({error})")
            continue
        print(f"hold_snm {run.label()}: snm_mv={snm:.2f}")
        colour = COLOURS[run.corner]
        process = corners[run.corner]["process"]
        axes.plot(q1, qb1, color=colour, lw=1.2,
                  label=f"{run.corner} ({process}, {run.temp:g} C): {snm:.0f} mV")
        axes.plot(q2, qb2, color=colour, lw=1.2)
        vdd = run.vdd
    axes.set_xlabel("Q (V)")
    axes.set_ylabel("QB (V)")
    axes.set_title(f"Hold butterfly, schematic cell, {vdd:g} V, no mismatch", fontsize=10)
    axes.set_aspect("equal")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7, title="Corner and SNM", title_fontsize=7, loc="center left", bbox_to_anchor=(1.02, 0.5))
    finish(figure, out / "hold_snm_butterfly.png")


# WRITE MARGIN

def write_sweep(folder, out, problems):
    selected = [run for run in runs(folder, "write_margin") if run.corner == "sf_cold"]
    if len(selected) != 1:
        problems.append(f"write_margin: expected one sf_cold run, found {len(selected)}")
        return
    run = selected[0]
    try:
        plot = run.raw("write_margin.raw")[0]
    except (OSError, RawFileError) as error:
        problems.append(f"{run.label()}: no write sweep ({error})")
        return
    time = vector(plot, "time")
    margins = []
    for window, line, node in ((BL_RAMP, "bl", "q"), (BLB_RAMP, "blb", "qb")):
        inside = (time >= window[0]) & (time <= window[1])
        try:
            margins.append(bitline_margin(vector(plot, f"v({line})")[inside],
                                          vector(plot, f"v(xcell.{node})")[inside], run.vdd))
        except ValueError as error:
            problems.append(f"{run.label()}: no write margin on {line.upper()} ({error})")
            return

    print(f"write_margin {run.label()}: wm_q_mv={1000 * margins[0]:.2f}, wm_qb_mv={1000 * margins[1]:.2f}")

    # The BLB sweep mirrors the BL sweep, so only the BL sweep is drawn
    inside = (time >= BL_RAMP[0]) & (time <= BL_RAMP[1])
    bitline = vector(plot, "v(bl)")[inside]
    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(bitline, vector(plot, "v(xcell.q)")[inside], color="tab:blue", lw=1.4, label="Q (written low)")
    axes.plot(bitline, vector(plot, "v(xcell.qb)")[inside], color="tab:red", lw=1.4, label="QB")
    axes.axvline(margins[0], color="black", ls=":", lw=1)
    axes.annotate(f"write margin {1000 * margins[0]:.0f} mV\n(BLB sweep {1000 * margins[1]:.0f} mV)",
                  (margins[0], 0.5 * run.vdd), xytext=(8, 12), textcoords="offset points", fontsize=8)
    axes.axhline(0.5 * run.vdd, color="grey", lw=0.8, ls="--")
    axes.set_xlim(run.vdd, 0)
    axes.set_xlabel("Bit line (V), swept down from VDD")
    axes.set_ylabel("Cell node (V)")
    axes.set_title(f"Write margin, schematic cell, sf_cold, {run.vdd:g} V, {run.temp:g} C, no mismatch", fontsize=10)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8, loc="center left")
    finish(figure, out / "write_margin_sweep.png")


# READ ACCESS

def transient(run, name):
    plots = [plot for plot in run.raw(name) if plot["plotname"] == "Transient Analysis"]
    if len(plots) != 1:
        raise RawFileError(f"{name}: expected one transient plot, found {len(plots)}")
    return plots[0]


def access_plot(folder, out, problems):
    figure, axes = plt.subplots(figsize=SIZE)
    table = {}
    for run in runs(folder, "read_access"):
        table.setdefault(run.corner, []).append(run)
    print("\n| Corner | Temp (C) | VDD (V) | RWL to Q (ns) | CLK to Q (ns) |\n|---|---|---|---|---|")
    for corner in CORNERS:
        points = sorted(table.get(corner, []), key=lambda run: run.vdd)
        if not points:
            problems.append(f"read_access {corner}: no run")
            continue
        done = []
        for run in points:
            lacking = [name for name in ("t_access_ns", "clock_to_q_ns") if name not in run.figures]
            if lacking:
                problems.append(run.lack(lacking[0]))
                axes.plot(run.vdd, 1, marker="x", color=COLOURS[corner], ms=8, clip_on=False)
                print(f"| {corner} | {run.temp:g} | {run.vdd:g} | {run.lack('figure')} | |")
                continue
            done.append(run)
            print(f"| {corner} | {run.temp:g} | {run.vdd:g} | {run.figures['t_access_ns']:.2f} "
                  f"| {run.figures['clock_to_q_ns']:.2f} |")
        vdds = [run.vdd for run in done]
        axes.plot(vdds, [run.figures["t_access_ns"] for run in done], marker="o", color=COLOURS[corner],
                  label=f"{corner} ({points[0].temp:g} C)")
        axes.plot(vdds, [run.figures["clock_to_q_ns"] for run in done], marker="s", mfc="none", ls="--",
                  color=COLOURS[corner])
    axes.axhline(150, color="black", ls=":", lw=1, label="limit of both at slow_cold")
    axes.plot([], [], color="grey", marker="o", label="RWL to Q")
    axes.plot([], [], color="grey", marker="s", mfc="none", ls="--", label="CLK to Q")
    axes.set_xlabel("VDD = VDDA (V)")
    axes.set_ylabel("Access time (ns)")
    axes.set_yscale("log")
    axes.set_ylim(1, 400)
    axes.set_title("Read access, macro with extracted array, a 1 after a 0", fontsize=10)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7, loc="center left", bbox_to_anchor=(1.02, 0.5))
    finish(figure, out / "read_access.png")


def read_cycle(folder, out, problems):
    selected = [run for run in runs(folder, "read_access") if run.corner == "slow_cold" and run.vdd == 0.55]
    if len(selected) != 1:
        problems.append(f"read_access: expected one slow_cold run at 0.55 V, found {len(selected)}")
        return
    run = selected[0]
    try:
        plot = transient(run, "read_access.raw")
    except (OSError, RawFileError) as error:
        problems.append(f"{run.label()}: no read waveform ({error})")
        return
    time = vector(plot, "time") * 1e9
    inside = (time >= READ_WINDOW_NS[0]) & (time <= READ_WINDOW_NS[1])
    figure, axes = plt.subplots(figsize=SIZE)
    traces = [("clk", "CLK", "black", 2.0), ("rwl1", "RWL1", "tab:blue", 1.0)]
    traces += [(f"q{bit}", "Q[3:0]" if bit == 0 else None, "tab:red", 0.0) for bit in range(4)]
    for name, label, colour, offset in traces:
        axes.plot(time[inside], 0.8 * vector(plot, f"v({name})")[inside] / run.vdd + offset, color=colour, lw=1.2)
        if label:
            axes.text(READ_WINDOW_NS[0] - 10, offset + 0.4, label, ha="right", va="center", fontsize=8)

    # the second read's edges at half supply
    later = time >= SECOND_READ_NS
    rises = [moment for moment, way in crossings(time[later], vector(plot, "v(clk)")[later], run.vdd / 2) if way > 0]
    if "t_access_ns" in run.figures and "clock_to_q_ns" in run.figures and rises:
        clock = rises[0]
        output = clock + run.figures["clock_to_q_ns"]
        word_line = output - run.figures["t_access_ns"]
        for moment in (clock, word_line, output):
            axes.axvline(moment, color="grey", ls=":", lw=0.8)
        axes.annotate("", (clock, -0.25), (output, -0.25), arrowprops={"arrowstyle": "<->", "lw": 0.8})
        axes.text((clock + output) / 2, -0.45, f"CLK to Q {output - clock:.1f} ns", ha="center", fontsize=8)
        axes.annotate("", (word_line, 0.9), (output, 0.9), arrowprops={"arrowstyle": "<->", "lw": 0.8})
        axes.text(output + 8, 0.9, f"RWL to Q {run.figures['t_access_ns']:.1f} ns", va="center", fontsize=8)
    else:
        problems.append(f"{run.label()}: no access marks on the read waveform")
    axes.set_title(f"Reads of 0000 then 1111, slow_cold, {run.vdd:g} V, {run.temp:g} C", fontsize=10)
    axes.set_yticks([])
    axes.set_ylim(-0.55, 2.95)
    axes.set_xlim(READ_WINDOW_NS[0] - 90, READ_WINDOW_NS[1])
    axes.set_xlabel("Time (ns)")
    axes.grid(alpha=0.3, axis="x")
    finish(figure, out / "read_cycle.png")


# STANDBY

def standby_plot(folder, out, problems):
    figure, axes = plt.subplots(figsize=SIZE)
    table = {}
    for run in runs(folder, "standby"):
        table.setdefault(run.corner, []).append(run)
    print("\n| Corner | Temp (C) | VDD (V) | VDDA (nA) | VDD (nA) |\n|---|---|---|---|---|")
    # the post script checks the preload, so a run without its line has no valid current
    wanted = ("i_array_na", "i_periphery_na", "preload_checked")
    for corner in CORNERS:
        points = sorted(table.get(corner, []), key=lambda run: run.temp)
        if not points:
            problems.append(f"standby {corner}: no run")
            continue
        done = []
        for run in points:
            lacking = [name for name in wanted if name not in run.figures]
            if lacking:
                problems.append(run.lack(" or ".join(lacking)))
                print(f"| {corner} | {run.temp:g} | {run.vdd:g} | {run.lack('figure')} | |")
                continue
            done.append(run)
            print(f"| {corner} | {run.temp:g} | {run.vdd:g} | {run.figures['i_array_na']:.2f} "
                  f"| {run.figures['i_periphery_na']:.2f} |")
        temps = [run.temp for run in done]
        axes.plot(temps, [run.figures["i_array_na"] for run in done], marker="o", color=COLOURS[corner],
                  label=f"{corner} ({points[0].vdd:g} V)")
        axes.plot(temps, [run.figures["i_periphery_na"] for run in done], marker="s", ls="--", mfc="none",
                  color=COLOURS[corner])
    axes.axhline(200, color="black", ls=":", lw=1, label="VDDA limit at fast_hot")
    axes.plot([], [], color="grey", marker="o", label="VDDA (array)")
    axes.plot([], [], color="grey", marker="s", ls="--", mfc="none", label="VDD (periphery)")
    axes.set_yscale("log")
    axes.set_xlabel("Temperature (C)")
    axes.set_ylabel("Standby current (nA)")
    axes.set_title("Standby, CLK stopped low, macro with extracted array", fontsize=10)
    axes.set_ylim(0.2, 500)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7, loc="center left", bbox_to_anchor=(1.02, 0.5))
    finish(figure, out / "standby_current.png")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", type=Path)
    parser.add_argument("--out", type=Path, default=ROOT / "doc")
    args = parser.parse_args()

    problems = []
    hold_butterflies(args.folder, args.out, corner_table(), problems)
    write_sweep(args.folder, args.out, problems)
    access_plot(args.folder, args.out, problems)
    read_cycle(args.folder, args.out, problems)
    standby_plot(args.folder, args.out, problems)

    # A run without its figure is drawn as a gap, and the target still fails.
    if problems:
        print("\n".join(["runs that gave no figure:"] + problems), file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
