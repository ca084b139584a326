import argparse
import math
import os
import re
import sys
import tomllib

# FIGURE THAT EACH BENCH MUST GIVE
# A run that prints other figures but not this one is still a failure.
HEADLINE = {
    "hold_snm": "snm_mv",
    "write_margin": "wm_mv",
    "keeper_ratio": "keeper_ratio",
    "read_path": "rwl_to_rd_ns",
    "phase_order": "order_margin_ns",
    "lead_order": "lead_margin_ns",
}

LABEL = re.compile(r"^(?P<bench>\S+) (?P<corner>\S+) temp=(?P<temp>\S+) vdd=(?P<vdd>\S+): (?P<rest>.*)$")
FIGURE = re.compile(r"^(?P<name>\w+)=(?P<value>\S+)$")


def processes(config):
    with open(config, "rb") as stream:
        return {corner["name"]: corner["process"] for corner in tomllib.load(stream).get("corner", [])}


def read_log(path, bench):
    """{(corner, temp, vdd): {figure: value or None}} from the lines that signoff sim printed."""
    runs = {}
    if not os.path.exists(path):
        return runs
    with open(path) as stream:
        for line in stream:
            match = LABEL.match(line.strip())
            if not match or match["bench"] != bench:
                continue
            figures = {}
            for word in match["rest"].split(", "):
                figure = FIGURE.match(word.strip())
                if not figure:
                    continue
                try:
                    value = float(figure["value"])
                except ValueError:
                    value = None
                figures[figure["name"]] = value if value is not None and math.isfinite(value) else None
            runs[(match["corner"], float(match["temp"]), float(match["vdd"]))] = figures
    return runs


def number(value):
    return "FAIL" if value is None else f"{value:.5g}"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folder")
    parser.add_argument("benches", nargs="+")
    parser.add_argument("--config", default="signoff/smidgeram.limits.toml")
    parser.add_argument("--corners", required=True)
    parser.add_argument("--temps", required=True)
    parser.add_argument("--vdds", required=True)
    args = parser.parse_args()

    process = processes(args.config)
    combinations = [(corner, float(temp), float(vdd)) for corner in args.corners.split(",")
                    for temp in args.temps.split(",") for vdd in args.vdds.split(",")]
    failures = 0

    for bench in args.benches:
        runs = read_log(os.path.join(args.folder, f"{bench}.log"), bench)
        names = [HEADLINE[bench]] if bench in HEADLINE else []
        names += [name for figures in runs.values() for name in figures if name not in names]
        names = list(dict.fromkeys(names)) or ["figures"]

        # TABLE BY COMBINATION
        print(f"\n## {bench}\n")
        print("| Corner | Process | Temp (C) | VDD (V) | " + " | ".join(names) + " |")
        print("|---" * (4 + len(names)) + "|")
        for combination in combinations:
            corner, temp, vdd = combination
            figures = runs.get(combination, {})
            values = [figures.get(name) for name in names]
            failures += sum(value is None for value in values)
            print(f"| {corner} | {process.get(corner, '?')} | {temp:g} | {vdd:g} | " + " | ".join(map(number, values)) + " |")

        # LEAST AND GREATEST
        print()
        for name in names:
            found = [(runs[combination][name], combination) for combination in combinations
                     if runs.get(combination, {}).get(name) is not None]
            if not found:
                print(f"{bench}.{name}: no figure")
                continue
            least, greatest = min(found), max(found)
            print(f"{bench}.{name}: least {least[0]:.5g} at {least[1][0]} {least[1][1]:g} C {least[1][2]:g} V, "
                  f"greatest {greatest[0]:.5g} at {greatest[1][0]} {greatest[1][1]:g} C {greatest[1][2]:g} V")

    print()
    if failures:
        print(f"crossings: {failures} figures missing")
        return 1
    print(f"crossings: every figure of {len(combinations)} combinations for {len(args.benches)} benches")
    return 0


if __name__ == "__main__":
    sys.exit(main())
