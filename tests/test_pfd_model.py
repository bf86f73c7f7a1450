from functools import partial
import numpy as np
import pytest

from model import pfd
from model.measure import MeasureError

# seconds and noise densities are tiny, so no absolute tolerance
approx = partial(pytest.approx, rel=1e-6, abs=0)

RESET = 56e-12
VDD = 0.7


def ideal_widths(steps, offset=0.0):
    """Up rises on ref, dn on fb, both fall a reset pulse after the later one."""
    steps = np.asarray(steps, dtype=float)
    later = np.maximum(steps, 0)
    up = later + RESET - offset / 2
    dn = later - steps + RESET + offset / 2
    overlap = np.full(steps.size, RESET)
    return up, dn, overlap


STEPS = np.array([0, 0.5, -0.5, 1, -1, 2, -2, 5, -5, 10, -10, 20, -20]) * 1e-12


# Pulse widths

def test_ideal_detector():
    up, dn, overlap = ideal_widths(STEPS)
    figures = pfd.pulse_figures(STEPS, up, dn, overlap)
    assert figures["reset_pulse"] == approx(RESET)
    assert figures["gain"] == approx(1)
    assert figures["offset"] == approx(0, abs=1e-16)
    assert figures["dead_zone"] == 0


def test_offset_of_a_skewed_detector():
    up, dn, overlap = ideal_widths(STEPS, offset=3e-12)
    figures = pfd.pulse_figures(STEPS, up, dn, overlap)
    assert figures["offset"] == approx(3e-12)
    assert figures["dead_zone"] == 0


def test_dead_zone_of_a_detector_that_loses_small_steps():
    up, dn, overlap = ideal_widths(STEPS)
    small = np.abs(STEPS) <= 1e-12
    up[small] = RESET
    dn[small] = RESET
    figures = pfd.pulse_figures(STEPS, up, dn, overlap)
    assert figures["dead_zone"] == approx(1e-12, rel=0.05)


@pytest.mark.parametrize("place", [0, -1])
def test_shortest_reset_pulse_in_either_place(place):
    up, dn, overlap = ideal_widths(STEPS)
    overlap[place] = 40e-12
    assert pfd.pulse_figures(STEPS, up, dn, overlap)["reset_pulse_shortest"] == approx(40e-12)


def test_garbled_widths_fail():
    up, dn, overlap = ideal_widths(STEPS)
    with pytest.raises(MeasureError):
        pfd.pulse_figures(STEPS, up[:-1], dn, overlap)
    with pytest.raises(MeasureError):
        pfd.pulse_figures(STEPS[STEPS > 3e-12], up[STEPS > 3e-12], dn[STEPS > 3e-12], overlap[STEPS > 3e-12])

    # a detector with its outputs swapped
    with pytest.raises(MeasureError):
        pfd.pulse_figures(STEPS, dn, up, overlap)


# Sampler flip

def test_flip_brackets_the_threshold_in_either_order():
    steps = np.array([-10, -6, -4, -3, -2, 0, 4]) * 1e-12
    decisions = (steps < -3.5e-12).astype(int)
    assert pfd.flip(steps, decisions) == approx((-4e-12, -3e-12))
    assert pfd.flip(steps[::-1], decisions[::-1]) == approx((-4e-12, -3e-12))


def test_flip_refuses_a_bad_decision():
    steps = np.array([-4, -2, 0, 2, 4]) * 1e-12
    with pytest.raises(MeasureError):
        pfd.flip(steps, [1, 1, 1, 1, 1])
    with pytest.raises(MeasureError):
        pfd.flip(steps, [1, 0, 1, 0, 0])
    with pytest.raises(MeasureError):
        pfd.flip(steps, [0, 0, 1, 1, 1])


# Cycles of a waveform

def square(t, rises, width):
    wave = np.zeros_like(t)
    for rise in rises:
        wave += VDD * ((t >= rise) & (t < rise + width))
    return wave


def waveforms(steps, stop_cycles):
    count = pfd.WARM_UP + len(steps) + pfd.TRAILING
    ref_times = pfd.START + pfd.PERIOD * np.arange(count)
    delta = np.array([0.0] * pfd.WARM_UP + list(steps) + [0.0] * pfd.TRAILING)
    t = np.arange(0, pfd.START + pfd.PERIOD * stop_cycles, 0.25e-12)
    ref = square(t, ref_times, pfd.PERIOD / 2)
    fb = square(t, ref_times + delta, pfd.PERIOD / 2)
    up = np.zeros_like(t)
    dn = np.zeros_like(t)
    for start, step in zip(ref_times, delta):
        up += square(t, [start], max(step, 0) + RESET)
        dn += square(t, [start + step], max(-step, 0) + RESET)
    early = np.zeros_like(t)
    for index, (start, step) in enumerate(zip(ref_times, delta)):
        if step < 0 and index + 1 < count:
            early += square(t, [ref_times[index + 1] + 30e-12], pfd.PERIOD)
    return t, [ref, fb, up, dn, early], ref_times


def test_cycles_reads_widths_and_decisions():
    steps = [5e-12, -5e-12]
    t, waves, ref_times = waveforms(steps, pfd.WARM_UP + len(steps) + pfd.TRAILING)
    rows = pfd.cycles(t, waves, ref_times, VDD, len(steps))
    assert [row["early"] for row in rows] == [0, 1]
    assert rows[0]["up"][1] - rows[0]["up"][0] == approx(RESET + 5e-12, abs=1e-12)
    assert rows[1]["step"] == approx(-5e-12, abs=1e-12)


def test_truncated_waveform_fails():
    steps = [5e-12, -5e-12]
    t, waves, ref_times = waveforms(steps, pfd.WARM_UP + len(steps) - 0.3)
    with pytest.raises(MeasureError):
        pfd.cycles(t, waves, ref_times, VDD, len(steps))
