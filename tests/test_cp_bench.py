import importlib.util
from pathlib import Path

import numpy as np
import pytest

from model import bias, measure
from model.loop import ICP_UNIT

ROOT = Path(__file__).resolve().parent.parent


def load(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


cp = load("cp")
loop = load("loop")


def test_trim_steps_of_a_geometric_code():
    currents = 8e-6 * 1.15 ** np.arange(16)
    assert np.allclose(cp.trim_steps(currents), 0.15)


def test_trim_steps_keep_code_order():
    steps = cp.trim_steps([10e-6, 12e-6, 13e-6])
    assert steps == pytest.approx([0.2, 1 / 12])
    assert cp.trim_steps([13e-6, 12e-6, 10e-6]) == pytest.approx([-1 / 13, -1 / 6])


@pytest.mark.parametrize("currents", [[8e-6], [8e-6, 0.0, 9e-6], [8e-6, -1e-6]])
def test_trim_steps_refuse_bad_currents(currents):
    with pytest.raises(measure.MeasureError):
        cp.trim_steps(currents)


def step_wave(tau=150e-9, jump=0.92, start=20e-9, stop=1.6e-6, low=0.30, high=0.38):
    """ctrl after vstep: most of the step at once, the rest with one time constant."""
    t = np.linspace(0, stop, 40001)
    wave = np.where(t < start, low, high - (1 - jump) * (high - low) * np.exp(-(t - start) / tau))
    return t, wave


def test_settling_reads_time_and_time_constant():
    t, wave = step_wave()
    settle, tau = cp.settling(t, wave, 20e-9, 0.38)
    assert tau == pytest.approx(150e-9, rel=0.01)
    assert settle == pytest.approx(150e-9 * np.log(0.08 / 0.01), rel=0.01)


def test_settling_falls_as_well_as_rises():
    t, wave = step_wave(low=0.38, high=0.30, tau=220e-9)
    settle, tau = cp.settling(t, wave, 20e-9, 0.30)
    assert tau == pytest.approx(220e-9, rel=0.01)
    assert settle == pytest.approx(220e-9 * np.log(0.08 / 0.01), rel=0.01)


def test_settling_fails_on_a_wave_cut_short():
    t, wave = step_wave(stop=200e-9)
    with pytest.raises(measure.MeasureError):
        cp.settling(t, wave, 20e-9, 0.38)


def test_settling_fails_without_a_step():
    t = np.linspace(0, 1e-6, 1001)
    with pytest.raises(measure.MeasureError):
        cp.settling(t, np.full_like(t, 0.3), 20e-9, 0.3)


def currents():
    sink = np.array([[8.0, 8.1], [9.2, 9.3]]) * 1e-6
    source = np.array([[8.4, 8.2], [9.0, 9.3]]) * 1e-6
    return cp.PumpCurrents((0, 1), np.array([0.25, 0.42]), sink, source, sink - source)


def test_mismatch_is_up_less_dn_over_their_mean():
    result = currents().mismatch()
    assert result[0, 0] == pytest.approx(-0.4 / 8.2)
    assert result[1, 0] == pytest.approx(0.2 / 9.1)
    assert result[1, 1] == pytest.approx(0)


def test_current_at_a_voltage_off_the_sweep_fails():
    assert currents().at(0.42) == pytest.approx([8.15e-6, 9.3e-6])
    with pytest.raises(measure.MeasureError):
        currents().at(0.335)


def tuning_with_gain(kf, vdd=0.7, f_low=5e9):
    """A straight line whose gain between the two vmid levels, over the mean frequency, is kf."""
    low, high = 0.30 * vdd / 0.7, 0.38 * vdd / 0.7
    f_high = f_low * (2 + kf * (high - low)) / (2 - kf * (high - low))
    slope = (f_high - f_low) / (high - low)
    return np.array([0, 0, slope, f_low - slope * low])


@pytest.mark.parametrize("kf,code", [(-1.4, 8), (-0.55, 15), (-3.0, 3)])
def test_trim_code_is_nearest_the_target(kf, code):
    found, product, gain = loop.trim_code(0.7, tuning_with_gain(kf))
    assert gain == pytest.approx(kf, rel=1e-6)
    assert found == code
    assert product == pytest.approx(ICP_UNIT * 1.15 ** code * 3e3 * abs(kf))
    assert abs(np.log(product / 0.085)) <= np.log(1.15) / 2 + 1e-9


def test_trim_code_scales_the_pump_with_vdd():
    found, product, gain = loop.trim_code(0.665, tuning_with_gain(-1.4, vdd=0.665))
    assert gain == pytest.approx(-1.4, rel=1e-6)
    assert product == pytest.approx(ICP_UNIT * 1.15 ** found * 0.95 * 3e3 * 1.4)


def test_noise_densities_are_squares_interpolated_on_log_scales():
    frequency = np.array([1e4, 1e6, 1e8])
    result = bias.Noise("tt", 8, frequency, np.array([1e-10, 1e-11, 1e-12]), np.array([2e-12, 2e-12, 2e-12]),
                        50e-6, 6e-6, 0.3)
    assert result.ivco_density(np.array([1e5]))[0] == pytest.approx((10 ** -10.5) ** 2, rel=1e-9)
    assert result.ibias_density(np.array([1e3, 1e9])) == pytest.approx([4e-24, 4e-24])
    assert result.ivco_density(np.array([1e8]))[0] == pytest.approx(1e-24)
