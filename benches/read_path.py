#!/usr/bin/env python3
"""RWL to RD of one read column, benches/read_path.sp with its RBL and RWL wire loads taken from the extracted
array, for each corner and mismatch sample."""

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

from characterise import CharacterisationError, folder, includes, net_capacitance, simulate, write_spiceinit  # noqa: E402

COLUMN = 15  # bit 3 of word 63
ROW = 15


def main():
    try:
        write_spiceinit()
        coupling = net_capacitance(f"RBL{COLUMN}", f"RGND{COLUMN}")
        loads = [f".param rbl_wire={(net_capacitance(f'RBL{COLUMN}') - coupling) * 1e15:.4g}f",
                 f".param rbl_ground_coupling={coupling * 1e15:.4g}f",
                 f".param rwl_wire={net_capacitance(f'RWL{ROW}') * 1e15:.4g}f"]
        deck = (ROOT / "benches" / "read_path.sp").read_text().splitlines()
        simulate("read_path", [deck[0], *includes(), *loads, *deck[1:]])
    except (CharacterisationError, ValueError) as error:
        print(f"read_path failed: {error}", file=sys.stderr)
        return 1

    log = (folder() / "read_path.log").read_text(errors="replace")
    figures = re.findall(r"^rwl_to_rd_ns = ([-+0-9.eE]+)\s*$", log, re.MULTILINE)
    if len(figures) != 1:
        print("read_path failed: the deck did not print rwl_to_rd_ns once", file=sys.stderr)
        return 1
    for line in loads:
        name, value = line.split()[1].split("=")
        print(f"{name}_ff = {value.rstrip('f')}")
    print(f"rwl_to_rd_ns = {float(figures[0]):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
