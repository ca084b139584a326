import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))

from characterise import CharacterisationError, edge_time, net_capacitance, rbl_fall_ns, two_ramp_capacitance  # noqa: E402


def ramps(capacitance, leakage, swing=0.25):
    """Current into a node held by two falling ramps of 20 and 60 ns, with a steady leakage out of it."""
    time = np.linspace(0, 200e-9, 20001)
    slope = np.zeros_like(time)
    slope[(time >= 20e-9) & (time <= 40e-9)] = -swing / 20e-9
    slope[(time >= 100e-9) & (time <= 160e-9)] = -swing / 60e-9
    return time, capacitance * slope - leakage


def test_capacitance_of_two_ramps():
    time, current = ramps(30e-15, 50e-9)
    value = two_ramp_capacitance(time, current, (20e-9, 40e-9), (100e-9, 160e-9), 0.25)
    assert value == pytest.approx(30e-15, rel=0.01)


def test_leakage_does_not_count_as_capacitance():
    time, current = ramps(30e-15, 0.0)
    quiet = two_ramp_capacitance(time, current, (20e-9, 40e-9), (100e-9, 160e-9), 0.25)
    time, current = ramps(30e-15, 200e-9)
    leaky = two_ramp_capacitance(time, current, (20e-9, 40e-9), (100e-9, 160e-9), 0.25)
    assert leaky == pytest.approx(quiet, rel=0.01)


def test_swing_sets_the_scale():
    time, current = ramps(30e-15, 50e-9, swing=0.25)
    value = two_ramp_capacitance(time, current, (20e-9, 40e-9), (100e-9, 160e-9), 0.5)
    assert value == pytest.approx(15e-15, rel=0.01)


def test_swapped_ramps_fail():
    time, current = ramps(30e-15, 50e-9)
    with pytest.raises(ValueError):
        two_ramp_capacitance(time, current, (100e-9, 160e-9), (20e-9, 40e-9), 0.25)


def test_empty_ramp_fails():
    time, current = ramps(30e-15, 50e-9)
    with pytest.raises(ValueError):
        two_ramp_capacitance(time, current, (300e-9, 301e-9), (100e-9, 160e-9), 0.25)


NETLIST = """* extracted
.subckt other RBL0 VSS
Cx RBL0 VSS 9e-15
.ends
.subckt smidgeram_array RBL0 RGND0 VSS
Cw0 RBL0 RGND0 2e-15
Cw1 VSS RBL0 3e-15
Cw2 RGND0 VSS 4e-15
.ends
"""


def test_net_capacitance_reads_the_array_only(tmp_path, monkeypatch):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(NETLIST)
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    assert net_capacitance("RBL0") == pytest.approx(5e-15)
    assert net_capacitance("RBL0", "RGND0") == pytest.approx(2e-15)
    assert net_capacitance("RGND0") == pytest.approx(6e-15)


def test_net_without_capacitance_fails(tmp_path, monkeypatch):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(NETLIST)
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    with pytest.raises(CharacterisationError):
        net_capacitance("RD0")


def test_garbled_capacitor_fails(tmp_path, monkeypatch):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(NETLIST.replace("2e-15", "two"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    with pytest.raises(ValueError):
        net_capacitance("RBL0")


def test_edge_time_is_scaled_to_the_whole_swing():
    time = np.linspace(0, 40e-9, 4001)
    ramp = np.clip((time - 10e-9) / 10e-9, 0, 1)
    assert edge_time(time, ramp, 0.1, 0.9) == pytest.approx(10e-9, rel=1e-3)
    assert edge_time(time, 1 - ramp, 0.1, 0.9) == pytest.approx(10e-9, rel=1e-3)


def test_edge_without_its_levels_fails():
    time = np.linspace(0, 40e-9, 401)
    with pytest.raises(CharacterisationError):
        edge_time(time, 0.5 * np.ones_like(time), 0.1, 0.9)


def test_rbl_fall_time_in_ns():
    parameters = {"RBL_CAPACITANCE_FF": 30.0, "SUPPLY_V": 0.55, "READ_CURRENT_UA": 0.35, "KEEPER_CURRENT_UA": 0.02}
    assert rbl_fall_ns(parameters) == pytest.approx(30.0 * 0.55 / 0.33)
    assert rbl_fall_ns(parameters, 30.0) == pytest.approx(2 * 30.0 * 0.55 / 0.33)
