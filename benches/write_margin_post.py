import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from smidgeram_meas import rawfile, write_margin

# RAMP WINDOWS OF THE DECK
BL_RAMP = (1e-6, 21e-6)
BLB_RAMP = (24e-6, 44e-6)

plot = rawfile.read_raw(os.path.join(os.environ["SIGNOFF_DIR"], "write_margin.raw"))[0]
time = rawfile.vector(plot, "time")
vdd = float(np.median(rawfile.vector(plot, "v(vdda)")))


def margin(window, bitline, node):
    inside = (time >= window[0]) & (time <= window[1])
    return write_margin.bitline_margin(rawfile.vector(plot, bitline)[inside],
                                       rawfile.vector(plot, node)[inside], vdd)


write_q = margin(BL_RAMP, "v(bl)", "v(xcell.q)")
write_qb = margin(BLB_RAMP, "v(blb)", "v(xcell.qb)")
print(f"wm_q_mv = {1000 * write_q:.2f}")
print(f"wm_qb_mv = {1000 * write_qb:.2f}")
print(f"wm_mv = {1000 * min(write_q, write_qb):.2f}")
