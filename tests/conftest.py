import struct
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))


def write_raw(path, plotname, vectors, binary=True):
    """Write a real-valued plot in ngspice's raw format."""
    names = list(vectors)
    points = len(vectors[names[0]])
    lines = [
        "Title: test signal",
        "Date: none",
        f"Plotname: {plotname}",
        "Flags: real",
        f"No. Variables: {len(names)}",
        f"No. Points: {points}",
        "Variables:",
    ]
    kinds = {0: "time"}
    for index, name in enumerate(names):
        lines.append(f"\t{index}\t{name}\t{kinds.get(index, 'voltage')}")
    if binary:
        lines.append("Binary:")
        body = b"".join(
            struct.pack("<" + "d" * len(names), *(float(vectors[name][point]) for name in names))
            for point in range(points))
        Path(path).write_bytes(("\n".join(lines) + "\n").encode() + body)
    else:
        lines.append("Values:")
        for point in range(points):
            for index, name in enumerate(names):
                value = float(vectors[name][point])
                lines.append(f" {point}\t{value:.12e}" if index == 0 else f"\t{value:.12e}")
        Path(path).write_text("\n".join(lines) + "\n")
