import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from smidgeram_meas import rawfile, snm

plots = rawfile.read_raw(os.path.join(os.environ["SIGNOFF_DIR"], "hold_snm.raw"))
if len(plots) != 2:
    sys.exit(f"hold_snm.raw holds {len(plots)} plots, expected 2")
forced_q, forced_qb = plots

lobes = snm.butterfly_snm(rawfile.vector(forced_q, "v(xcell.q)"), rawfile.vector(forced_q, "v(xcell.qb)"),
                          rawfile.vector(forced_qb, "v(xcell.qb)"), rawfile.vector(forced_qb, "v(xcell.q)"))
print(f"snm_mv = {1000 * min(lobes):.2f}")
