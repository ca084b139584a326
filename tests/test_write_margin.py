import numpy as np
import pytest

from smidgeram_meas.write_margin import bitline_margin

VDD = 0.55


def sweep(flip_at):
    bitline = np.linspace(VDD, 0, 551)
    node = np.where(bitline > flip_at, VDD - 0.02, 0.01)
    return bitline, node


def test_known_flip_point():
    bitline, node = sweep(0.123)
    assert bitline_margin(bitline, node, VDD) == pytest.approx(0.123, abs=1e-3)


def test_factor_of_two_is_seen():
    low = bitline_margin(*sweep(0.06), VDD)
    high = bitline_margin(*sweep(0.12), VDD)
    assert high == pytest.approx(2 * low, rel=0.03)


def test_no_flip_fails():
    bitline = np.linspace(VDD, 0, 100)
    with pytest.raises(ValueError, match="never flipped"):
        bitline_margin(bitline, np.full(100, VDD), VDD)


def test_upward_sweep_fails():
    bitline, node = sweep(0.1)
    with pytest.raises(ValueError, match="downwards"):
        bitline_margin(bitline[::-1], node[::-1], VDD)


def test_node_starting_low_fails():
    bitline = np.linspace(VDD, 0, 100)
    with pytest.raises(ValueError, match="start high"):
        bitline_margin(bitline, np.zeros(100), VDD)
