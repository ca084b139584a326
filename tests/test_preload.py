import numpy as np
import pytest

from smidgeram_meas.preload import cell_node, preload_misses

VDD = 0.55
VALUES = {(0, 0): 1, (0, 1): 0, (1, 0): 0, (1, 1): 1}


def vectors(start, separator="."):
    """Four cells whose first points are given, then all at VDD/2 and above."""
    return {f"v(xarray.xr{row}c{column}{separator}q)": np.array([level, VDD])
            for (row, column), level in start.items()}


def test_every_preload_taken():
    start = {key: VDD * value for key, value in VALUES.items()}
    assert preload_misses(vectors(start), VALUES, VDD) == []


def test_extracted_names_are_read():
    start = {key: VDD * value for key, value in VALUES.items()}
    found = vectors(start, separator="_")
    assert cell_node(found, 1, 1) == "v(xarray.xr1c1_q)"
    assert preload_misses(found, VALUES, VDD) == []


def test_cells_at_the_operating_point_are_caught():
    # as when the initial conditions named nodes that did not exist: every cell at its own level
    start = {(0, 0): 0.01, (0, 1): 0.01, (1, 0): 0.54, (1, 1): 0.54}
    misses = preload_misses(vectors(start), VALUES, VDD)
    assert [name for name, _ in misses] == ["v(xarray.xr0c0.q)", "v(xarray.xr1c0.q)"]


def test_unsaved_cell_is_an_error():
    start = {key: VDD * value for key, value in VALUES.items() if key != (1, 1)}
    with pytest.raises(KeyError):
        preload_misses(vectors(start), VALUES, VDD)
