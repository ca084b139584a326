import math

import pytest

from smidgeram_meas.worst import worst_of


@pytest.mark.parametrize("values", [[3.0, 7.0], [7.0, 3.0]])
def test_lower_limit_picks_smallest(values):
    assert worst_of(values, "min") == 3.0


@pytest.mark.parametrize("values", [[3.0, 7.0], [7.0, 3.0]])
def test_upper_limit_picks_largest(values):
    assert worst_of(values, "max") == 7.0


def test_negative_values():
    assert worst_of([-1.0, 2.0], "min") == -1.0
    assert worst_of([2.0, -1.0], "max") == 2.0


def test_empty_fails():
    with pytest.raises(ValueError):
        worst_of([], "min")


def test_nan_fails():
    with pytest.raises(ValueError):
        worst_of([1.0, math.nan], "max")


def test_bad_direction_fails():
    with pytest.raises(ValueError):
        worst_of([1.0], "worst")
