#!/usr/bin/env python3
"""Types out the 16 x 16 SmidgeRAM array netlist, spice/smidgeram_array.spice."""

from pathlib import Path

ROWS = 16
COLUMNS = 16

# estimated wire loads per cell pitch, until the drawn array replaces them
VERTICAL_FF = 0.8    # 4 um cell height of Metal2, bit lines, HS, RGND and RBL
HORIZONTAL_FF = 0.5  # 2.6 um cell width of Metal3, WL and RWL


def bus(name, count=COLUMNS):
    return " ".join(f"{name}{index}" for index in range(count))


def netlist(wire_loads=True):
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

    if wire_loads:
        lines += ["", "* WIRE LOADS"]
        vertical = VERTICAL_FF * ROWS
        horizontal = HORIZONTAL_FF * COLUMNS
        for column in range(COLUMNS):
            for net in ("BL", "BLB", "HS", "RGND", "RBL"):
                lines.append(f"CW{net}{column} {net}{column} VSS {vertical:.1f}f")
        for row in range(ROWS):
            for net in ("WL", "RWL"):
                lines.append(f"CW{net}{row} {net}{row} VSS {horizontal:.1f}f")

    lines += [".ends smidgeram_array", ""]
    return "\n".join(lines)


def drawn_netlist():
    """The array as drawn, devices only, with its two cells, for LVS of the layout."""
    here = Path(__file__).parent
    body = netlist(wire_loads=False).split("\n")[1:]
    lines = ["* SmidgeRAM 16 x 16 array as drawn, devices only, typed out by spice/gen_array.py; edit the script, not this file"]
    for cell in ("smidgeram_bitcell", "smidgeram_read_column"):
        lines += (here / f"{cell}.spice").read_text().rstrip("\n").split("\n")[1:] + [""]
    return "\n".join(lines + body)


if __name__ == "__main__":
    here = Path(__file__).parent
    # The simulated array keeps its estimated wire loads until the extracted array replaces it in the macro.
    (here / "smidgeram_array.spice").write_text(netlist())
    (here / "smidgeram_array_drawn.spice").write_text(drawn_netlist())
