import numpy as np
import pytest

from smidgeram_meas.snm import butterfly_snm, hold_snm

VDD = 0.6


def ideal_inverter(trip, points=601):
    """Step inverter: output VDD below the trip point, 0 above, with a vertical edge."""
    x = np.concatenate([np.linspace(0, trip, points), np.linspace(trip, VDD, points)])
    y = np.concatenate([np.full(points, VDD), np.zeros(points)])
    return x, y


def test_ideal_pair_gives_half_supply():
    x, y = ideal_inverter(VDD / 2)
    lobe_a, lobe_b = butterfly_snm(x, y, x, y)
    assert lobe_a == pytest.approx(VDD / 2, abs=2e-3)
    assert lobe_b == pytest.approx(VDD / 2, abs=2e-3)


def test_shifted_curve_gives_smaller_square():
    x1, y1 = ideal_inverter(VDD / 2)
    x2, y2 = ideal_inverter(VDD / 2 - 0.1)
    lobe_a, lobe_b = butterfly_snm(x1, y1, x2, y2)
    assert sorted([lobe_a, lobe_b]) == pytest.approx([VDD / 2 - 0.1, VDD / 2], abs=2e-3)
    assert hold_snm(x1, y1, x2, y2) == pytest.approx(0.2, abs=2e-3)


def test_linear_inverter_known_square():
    # gain -2 through (VDD/2, VDD/2), clipped to the rails: each lobe holds a square of VDD/4
    x = np.linspace(0, VDD, 2001)
    y = np.clip(1.5 * VDD - 2 * x, 0, VDD)
    lobe_a, lobe_b = butterfly_snm(x, y, x, y)
    assert lobe_a == pytest.approx(VDD / 4, rel=0.01)
    assert lobe_b == pytest.approx(VDD / 4, rel=0.01)


def test_collapsed_lobe_is_zero():
    x1, y1 = ideal_inverter(VDD / 2)
    x2, y2 = ideal_inverter(0.0 + 1e-3)
    assert hold_snm(x1, y1, x2, y2) < 5e-3


def test_bad_curve_fails():
    with pytest.raises(ValueError):
        butterfly_snm([0.0], [0.6], [0.0, 0.6], [0.6, 0.0])
    with pytest.raises(ValueError):
        butterfly_snm([0.0, np.nan], [0.6, 0.0], [0.0, 0.6], [0.6, 0.0])
