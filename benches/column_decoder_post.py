import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from smidgeram_meas import rawfile  # noqa: E402
from smidgeram_meas.half_select import half_select_levels  # noqa: E402

# WEN, HS1 and WL3 of the write are high inside this window
WRITE_WINDOW = (60e-9, 400e-9)

plots = [plot for plot in rawfile.read_raw(Path(os.environ["SIGNOFF_DIR"]) / "column_decoder.raw")
         if plot["plotname"] == "Transient Analysis"]
if len(plots) != 1:
    sys.exit(f"column_decoder.raw holds {len(plots)} transient plots, expected 1")
plot = plots[0]

names = sorted({match.group(1) for name in plot["vectors"]
                if (match := re.fullmatch(r"v\((xc\d+_\d+)\.q\)", str(name)))})
half_selected = [name for name in names if not name.startswith("xc3_")]
if len(half_selected) != 60:
    sys.exit(f"found {len(half_selected)} half-selected cells in the raw file, expected 60")

vdd = float(os.environ["SIGNOFF_VDD"])
time = rawfile.vector(plot, "time")
cells = [(rawfile.vector(plot, f"v({name}.q)"), rawfile.vector(plot, f"v({name}.qb)")) for name in half_selected]
lowest_high, highest_low = half_select_levels(time, cells, vdd, WRITE_WINDOW)
print(f"half_select_min = {lowest_high:.4f}")
print(f"half_select_low_max = {highest_low:.4f}")
