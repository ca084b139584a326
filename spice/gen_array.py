#!/usr/bin/env python3
"""Types out the 16 x 16 SmidgeRAM array netlists.

spice/smidgeram_array.spice is the schematic array that the macro's configuration checks against the layout
and simulates where a bench asks for the schematic: the cells and read columns only, whose subcircuits come
from their own files. spice/smidgeram_array_drawn.spice is the same array with the two subcircuits typed in,
for the array's own configuration. Neither holds wire loads: the drawn array's wiring comes from extraction.
"""

from pathlib import Path

ROWS = 16
COLUMNS = 16


def bus(name, count=COLUMNS):
    return " ".join(f"{name}{index}" for index in range(count))


def netlist():
    ports = " ".join([bus("BL"), bus("BLB"), bus("HS"), bus("RGND"), bus("WL", ROWS),
                      bus("RWL", ROWS), bus("RBL"), bus("RD"), "PCH_N VDDA VSS"])
    lines = [
        "* SmidgeRAM 16 x 16 array, typed out by spice/gen_array.py; edit the script, not this file",
        f".subckt smidgeram_array {ports}",
        "",
        "* CELLS",
    ]
    for row in range(ROWS):
        for column in range(COLUMNS):
            lines.append(
                f"XR{row}C{column} BL{column} BLB{column} WL{row} HS{column} RWL{row} "
                f"RBL{column} RGND{column} VDDA VSS smidgeram_bitcell")

    lines += ["", "* READ COLUMNS"]
    for column in range(COLUMNS):
        lines.append(f"XRC{column} RBL{column} PCH_N RD{column} VDDA VSS smidgeram_read_column")

    lines += [".ends smidgeram_array", ""]
    return "\n".join(lines)


def drawn_netlist():
    """The array as drawn, devices only, with its two cells, for LVS of the layout."""
    here = Path(__file__).parent
    body = netlist().split("\n")[1:]
    lines = ["* SmidgeRAM 16 x 16 array as drawn, devices only, typed out by spice/gen_array.py; edit the script, not this file"]
    for cell in ("smidgeram_bitcell", "smidgeram_read_column"):
        lines += (here / f"{cell}.spice").read_text().rstrip("\n").split("\n")[1:] + [""]
    return "\n".join(lines + body)


if __name__ == "__main__":
    here = Path(__file__).parent
    (here / "smidgeram_array.spice").write_text(netlist())
    (here / "smidgeram_array_drawn.spice").write_text(drawn_netlist())
