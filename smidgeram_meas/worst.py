"""Worst of a set of figures against a limit's direction."""

import math


def worst_of(values, direction):
    """The smallest value for a lower limit ('min'), the largest for an upper one ('max')."""
    values = list(values)
    if not values:
        raise ValueError("no values to choose from")
    for value in values:
        if not isinstance(value, (int, float)) or math.isnan(value):
            raise ValueError(f"not a number: {value!r}")
    if direction == "min":
        return min(values)
    if direction == "max":
        return max(values)
    raise ValueError("direction is 'min' or 'max'")
