"""The edge model's pump (gain, offset, delay) and its phase step against the loop bench's settling run."""

import math

import numpy as np
import pytest

from model import edge
from model.loop import pump_current

NF = 23 + 19661 / 65536
CARRIER = NF * 250e6
LSB = 1.55e-12
CONTROLS = list(np.linspace(0.21, 0.46, 5))
ICP = 8


def parameters(offset=0.0, delay=0.0, gain=pump_current(ICP), reset_pulse=50e-12, kf=-1.45, control=0.33):
    row = [CARRIER * (1 + kf * (value - control)) for value in CONTROLS]
    plain = edge.Parameters(ring_controls=CONTROLS, ring_frequency=[row] * 16, dtc_intrinsic=100e-12, dtc_lsb=LSB)
    return plain.with_pump(ICP, gain, offset, delay, reset_pulse)


def step(settings, size=100e-12, cycles=300, ripple=None):
    return edge.phase_step(settings, 23, 19661, 0, ICP, 1 / CARRIER / LSB, size, cycles, 0.33, ripple=ripple)


def test_pump_carries_the_measured_gain():
    assert parameters(gain=20e-6).pump_current(ICP) == pytest.approx(20e-6, rel=1e-12)
    assert parameters(gain=40e-6).pump_current(ICP) == pytest.approx(2 * parameters(gain=20e-6).pump_current(ICP))


def test_pump_refuses_a_dead_or_garbled_transfer():
    with pytest.raises(edge.EdgeError):
        parameters(gain=0.0)
    with pytest.raises(edge.EdgeError):
        parameters(gain=math.nan)
    with pytest.raises(edge.EdgeError):
        parameters(reset_pulse=0.0)
    with pytest.raises(edge.EdgeError):
        parameters(delay=-1e-12)


def test_step_starts_at_the_step_and_settles_to_zero_without_offset():
    errors = step(parameters())
    assert errors[0] == pytest.approx(100e-12, abs=0.01e-12)
    assert abs(np.mean(errors[-64:])) < 0.5e-12


@pytest.mark.parametrize("offset", [10e-12, -10e-12])
def test_loop_settles_at_the_pump_offset_with_its_sign(offset):
    errors = step(parameters(offset=offset))
    assert np.mean(errors[-64:]) == pytest.approx(offset, abs=0.5e-12)


def test_offset_settles_only_after_the_overshoot_dies():
    # 80 cycles end inside the step's undershoot, well short of the offset
    errors = step(parameters(offset=10e-12), cycles=1000)
    assert np.mean(errors[16:80]) < 5e-12
    assert np.mean(errors[-64:]) == pytest.approx(10e-12, abs=0.5e-12)


def test_delay_and_reset_pulse_move_the_charge_but_not_the_settled_error():
    plain, late = step(parameters(offset=10e-12)), step(parameters(offset=10e-12, delay=40e-12, reset_pulse=80e-12))
    assert np.mean(late[-64:]) == pytest.approx(np.mean(plain[-64:]), abs=0.3e-12)
    assert np.max(np.abs(late - plain)) < 2e-12


def test_more_gain_settles_faster_at_first():
    slow, fast = step(parameters(gain=pump_current(4)), cycles=10), step(parameters(gain=pump_current(12)), cycles=10)
    assert fast[5] < slow[5]


def test_error_sign_follows_the_step():
    late, early = step(parameters(), 100e-12, 20), step(parameters(), -100e-12, 20)
    assert np.all(np.diff(late[:6]) < 0) and np.all(np.diff(early[:6]) > 0)


def test_ripple_start_moves_the_first_cycles():
    # ctrl below the preset speeds the ring, so the next divider edge comes earlier
    lower, plain = step(parameters(), cycles=10, ripple=0.325), step(parameters(), cycles=10)
    assert lower[1] < plain[1] - 10e-12


def test_step_error_pct_by_hand_in_both_orders():
    model = np.array([100e-12, 60e-12, 20e-12])
    measured = np.array([100e-12, 70e-12, 15e-12, 3e-12])
    assert edge.step_error_pct(model, measured, 100e-12) == pytest.approx(10.0)
    assert edge.step_error_pct(measured[:3], model, -100e-12) == pytest.approx(10.0)


def test_step_error_refuses_truncated_or_garbled_trajectories():
    with pytest.raises(edge.EdgeError):
        edge.step_error_pct(np.zeros(80), np.zeros(79), 100e-12)
    with pytest.raises(edge.EdgeError):
        edge.step_error_pct(np.zeros(5), np.array([0, 0, np.nan, 0, 0]), 100e-12)
    with pytest.raises(edge.EdgeError):
        edge.step_error_pct(np.zeros(5), np.zeros(5), 0.0)
    with pytest.raises(edge.EdgeError):
        step(parameters(), cycles=1)
    with pytest.raises(edge.EdgeError):
        step(parameters(), size=math.nan)


def test_step_with_an_ideal_pump_misses_an_offset_run():
    # The check can fail: a model without the offset misses a run that settles at 10 ps
    run = step(parameters(offset=10e-12), cycles=300)
    ideal = step(parameters(), cycles=300)
    assert edge.step_error_pct(ideal, run, 100e-12) > 8.0
    assert edge.step_error_pct(run, run, 100e-12) == 0.0
