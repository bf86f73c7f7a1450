import math
from functools import partial

import numpy as np
import pytest

from model import ring_noise
from model.measure import MeasureError

# seconds and noise densities are tiny, so no absolute tolerance
approx = partial(pytest.approx, rel=1e-6, abs=0)

Q_MAX = 1e-12
OFFSETS = np.array([1e5, 1e6, 1e7])


def phases(count=48):
    return np.arange(count) / count


# ISF rule

def test_sinusoidal_isf_gives_the_hand_computed_level():
    gamma = np.cos(2 * np.pi * phases())
    white = np.full(gamma.size, 1e-22)
    flicker = np.zeros((gamma.size, OFFSETS.size))
    level = ring_noise.phase_noise(OFFSETS, gamma / Q_MAX, white, flicker)

    # Gamma_rms^2 = 1/2, so L = 0.5 i^2 / (2 q^2 (2 pi f)^2)
    expected = 0.5 * 1e-22 / (2 * Q_MAX ** 2 * (2 * np.pi * OFFSETS) ** 2)
    assert level == approx(expected, rel=1e-9)
    assert 10 * math.log10(level[1]) == approx(10 * math.log10(0.5e-22 / (2e-24 * (2 * np.pi * 1e6) ** 2)))


def test_nodes_add_in_power():
    gamma = np.sin(2 * np.pi * phases())
    white = np.full(gamma.size, 2e-22)
    flicker = np.zeros((gamma.size, OFFSETS.size))
    one = ring_noise.phase_noise(OFFSETS, gamma / Q_MAX, white, flicker)
    three = ring_noise.phase_noise(OFFSETS, gamma / Q_MAX, white, flicker, nodes=3)
    assert three == approx(3 * one)


def test_flicker_is_weighted_by_the_dc_value_only():
    gamma = 0.3 + np.cos(2 * np.pi * phases())
    white = np.zeros(gamma.size)
    excess = 1e-18 / OFFSETS
    flicker = np.tile(excess, (gamma.size, 1))
    level = ring_noise.phase_noise(OFFSETS, gamma / Q_MAX, white, flicker)
    expected = 0.3 ** 2 * excess / (2 * Q_MAX ** 2 * (2 * np.pi * OFFSETS) ** 2)
    assert level == approx(expected, rel=1e-9)

    # a zero-mean ISF rejects low-frequency noise
    level = ring_noise.phase_noise(OFFSETS, np.cos(2 * np.pi * phases()) / Q_MAX, white, flicker)
    assert np.all(level < 1e-12 * expected)


@pytest.mark.parametrize("change", ["shape", "nan", "negative"])
def test_garbled_noise_fails(change):
    gamma = np.cos(2 * np.pi * phases())
    white = np.full(gamma.size, 1e-22)
    flicker = np.zeros((gamma.size, OFFSETS.size))
    if change == "shape":
        white = white[:-1]
    elif change == "nan":
        flicker[3, 1] = np.nan
    else:
        white[2] = -1e-22
    with pytest.raises(MeasureError):
        ring_noise.phase_noise(OFFSETS, gamma / Q_MAX, white, flicker)


def test_fom_of_a_known_profile():
    # -100 dBc/Hz at 1 MHz from 1 GHz on 1 mW
    assert ring_noise.fom_osc(-100, 1e9, 1e-3) == approx(-160)
    assert ring_noise.fom_osc(-90, 6e9, 8e-3) == approx(-90 - 20 * math.log10(6000) + 10 * math.log10(8))
    with pytest.raises(MeasureError):
        ring_noise.fom_osc(-100, 0, 1e-3)


def test_table_interpolates_and_extends():
    offsets = np.array([1e4, 1e5, 1e6])
    level = 1e-8 * (1e4 / offsets) ** 2
    assert ring_noise.l_of_f(3e4, offsets, level) == approx(1e-8 / 9, rel=1e-9)
    assert ring_noise.l_of_f(1e7, offsets, level) == approx(level[-1] / 100, rel=1e-9)
    assert ring_noise.l_of_f(1e3, offsets, level) == approx(level[0] * 1000, rel=1e-9)
    with pytest.raises(MeasureError):
        ring_noise.l_of_f(-1, offsets, level)


def test_cubic_corner_of_a_known_profile():
    offsets = np.logspace(3, 9, 61)
    level = 1e-10 / offsets ** 2 * (1 + 2e5 / offsets)
    corner = ring_noise.cubic_corner(offsets, level)
    assert corner == approx(2e5, rel=0.15)
    assert ring_noise.cubic_corner(offsets, 1e-10 / offsets ** 2) == 0.0


# Fourier fit of the ISF

def test_fourier_fit_recovers_rms_and_dc():
    points = np.mod(np.arange(30) * 0.618034, 1)
    values = 0.4 + 0.8 * np.cos(2 * np.pi * points) - 0.3 * np.sin(4 * np.pi * points)
    coefficients = ring_noise.fourier_fit(points, values, 4)
    rms, dc = ring_noise.rms_and_dc(coefficients)
    assert dc == approx(0.4)
    assert rms == approx(math.sqrt(0.16 + 0.32 + 0.045))
    assert ring_noise.fourier_value(coefficients, [0.25]) == approx([0.4])


def test_fourier_fit_refuses_too_few_points():
    with pytest.raises(MeasureError):
        ring_noise.fourier_fit(np.array([0.1, 0.4, 0.7]), np.ones(3), 3)


def test_largest_gap_wraps_round_the_cycle():
    assert ring_noise.largest_gap([0.1, 0.2, 0.9]) == approx(0.7)
    assert ring_noise.largest_gap([0.9, 0.2, 0.1]) == approx(0.7)


# Edge shifts from kicks

PERIOD = 160e-12


def ring_edges(kicks, steps, stop, offset=0.0):
    edges = offset + PERIOD * np.arange(int(stop / PERIOD))
    drift = 1e-4 * PERIOD * ((edges - stop / 2) / stop) ** 2
    shifted = edges + drift
    for kick, step in zip(kicks, steps):
        shifted = shifted + step * (edges > kick)
    return shifted


def test_kick_steps_recovers_each_step():
    kicks = 2e-9 + 0.9e-9 * np.arange(6)
    steps = np.array([0.3, -0.2, 0.1, 0.25, -0.05, 0.15]) * 1e-12
    stop = kicks[-1] + 1e-9
    series = [ring_edges(kicks, steps, stop), ring_edges(kicks, steps, stop, 0.5 * PERIOD)]
    found, residual = ring_noise.kick_steps(series, kicks, PERIOD)
    assert found == approx(steps, abs=2e-16)
    assert residual < 1e-16


def test_kick_phases():
    rising = 1e-9 + PERIOD * np.arange(20)
    kicks = rising[[3, 7]] + np.array([0.25, 0.8]) * PERIOD
    assert ring_noise.kick_phases(kicks, rising, PERIOD) == approx([0.25, 0.8])
    with pytest.raises(MeasureError):
        ring_noise.kick_phases([0.5e-9], rising, PERIOD)


def test_truncated_run_fails():
    kicks = 2e-9 + 0.9e-9 * np.arange(6)
    steps = np.full(6, 0.2e-12)
    series = [ring_edges(kicks, steps, kicks[-1] + 0.2e-9)]
    with pytest.raises(MeasureError):
        ring_noise.kick_steps(series, kicks, PERIOD)


def test_missing_cycle_fails():
    kicks = 2e-9 + 0.9e-9 * np.arange(6)
    steps = np.full(6, 0.2e-12)
    edges = ring_edges(kicks, steps, kicks[-1] + 1e-9)
    with pytest.raises(MeasureError):
        ring_noise.kick_steps([np.delete(edges, 30)], kicks, PERIOD)


def test_hold_drift_compares_window_means_and_ignores_ripple():
    t = np.linspace(0, 10e-9, 10001)
    ripple = 1e-3 * np.sin(2 * np.pi * t / 0.1e-9)
    hold = 0.4 + 20e-6 * t / 10e-9 + ripple
    drift = ring_noise.hold_drift(t, hold, (0, 1e-9), (9e-9, 10e-9))
    assert drift == pytest.approx(18e-6, rel=0.02)


def test_hold_drift_outside_the_run_fails():
    t = np.linspace(0, 1e-9, 11)
    with pytest.raises(MeasureError):
        ring_noise.hold_drift(t, np.zeros_like(t), (0, 0.5e-9), (0.8e-9, 2e-9))


def test_kick_run_tail_leaves_every_series_its_recovery():
    # The last edge of a series can fall up to one cycle before the run's end
    assert ring_noise.TAIL_CYCLES - 1 >= ring_noise.RECOVERY + 2


def test_kick_steps_recovers_kicks_at_the_bench_spacing():
    kicks = ring_noise.kick_times(12, 1e-9, PERIOD)
    steps = np.array([0.3, -0.2, 0.1, 0.25, -0.05, 0.15, 0.2, -0.1, 0.05, 0.3, -0.25, 0.1]) * 1e-12
    stop = kicks[-1] + ring_noise.TAIL_CYCLES * PERIOD
    series = [ring_edges(kicks, steps, stop, index * PERIOD / 6) for index in range(6)]
    found, residual = ring_noise.kick_steps(series, kicks, PERIOD)
    assert found == approx(steps, abs=2e-16)
    assert residual < 1e-16
