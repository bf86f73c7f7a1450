import pytest

from model import bias, ring, spice


@pytest.fixture
def corner(tmp_path, monkeypatch):
    for name, value in {"SIGNOFF_CORNER": "ss", "SIGNOFF_VDD": "0.665", "SIGNOFF_TEMP": "125",
                        "SIGNOFF_RES_SCALE": "1.2", "SIGNOFF_CAP_SCALE": "1.2", "SIGNOFF_DIR": str(tmp_path),
                        "SIGNOFF_HEADER": str(tmp_path / "header.spice"),
                        "SIGNOFF_NETLIST": str(tmp_path / "cells.spice")}.items():
        monkeypatch.setenv(name, value)
    monkeypatch.setattr(bias, "_settled", {})


@pytest.fixture
def calibrated(corner, monkeypatch):
    """A calibration of 10 kOhm whose operating point has x at 0.3325 V and 60 uA through the header."""
    runs = []
    nominal = {"xbias.x": 0.3325, "i(vring)": 60e-6, "ivco": 0.29, "xbias.gate": 0.314}
    monkeypatch.setattr(ring, "calibration",
                        lambda: runs.append("clocked") or ring.Calibration(10e3, 0.314, nominal, {}))
    return runs


def test_settled_turns_the_calibrated_resistance_into_the_current_into_x(calibrated):
    point = bias.settled(8, 0)
    assert point.injected == pytest.approx((0.665 - 0.3325) / 10e3)
    assert (point.gate, point.ivco_current, point.ivco_voltage) == (0.314, 60e-6, 0.29)
    assert calibrated == ["clocked"]


def test_settled_runs_once_a_corner(calibrated):
    assert bias.settled(8, 0) is bias.settled(8, 0)
    assert calibrated.count("clocked") == 1


def test_settled_at_another_setting_than_the_calibration_fails(calibrated):
    with pytest.raises(spice.SimulationFailed):
        bias.settled(3, 0)
    with pytest.raises(spice.SimulationFailed):
        bias.settled(8, 1)
    assert calibrated == []
