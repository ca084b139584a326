"""Whether every preloaded cell started from its preload.

ngspice drops an initial condition on a node that does not exist, and the run then goes on from the
operating point's values, so a bench whose preload did not take must fail rather than report figures.
"""


def cell_node(vectors, row, column, node="q", instance="xarray"):
    """A cell's storage node as the schematic array names it (xarray.xr0c0.q) or as the extracted array
    does, with _ for the hierarchy separator inside the array (xarray.xr0c0_q)."""
    name = f"v({instance}.xr{row}c{column}.{node})"
    if name not in vectors:
        extracted = f"v({instance}.xr{row}c{column}_{node})"
        if extracted in vectors:
            return extracted
    return name


def preload_misses(vectors, values, vdd, instance="xarray"):
    """Cells whose first point is on the wrong side of VDD/2, as (name, value) pairs.

    vectors maps names to arrays; values maps (row, column) to the preloaded 0 or 1.
    A cell that was not saved raises KeyError, since nothing can be said of it.
    """
    misses = []
    for (row, column), value in sorted(values.items()):
        name = cell_node(vectors, row, column, instance=instance)
        if name not in vectors:
            raise KeyError(f"{name} was not saved")
        start = float(vectors[name][0])
        if (start > vdd / 2) != bool(value):
            misses.append((name, start))
    return misses
