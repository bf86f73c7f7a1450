import numpy as np
import pytest

from model.loop import Filter, pump_current
from model.settling import Preset, SettlingError, settle, step_error_pct

NF = 23 + 19661 / 65536
CARRIER = NF * 250e6
LSB = 1.55e-12


def preset(step=100e-12, kf=-1.45, control=0.33, icp=pump_current(8)):
    tuning = np.array([0.0, 0.0, kf * CARRIER, CARRIER * (1 - kf * control)])
    return Preset(tuning, control, icp, Filter(), 100e-12, LSB, 1 / CARRIER / LSB, 23, 19661, step)


def test_settles_from_a_step_and_the_dtc_cancels_the_sawtooth():
    errors = settle(preset(), 200)
    assert errors[0] == pytest.approx(100e-12)
    assert np.max(np.abs(errors[-20:])) < 2e-12

    # No step, no error: the DTC removes the divider's quantisation exactly
    assert np.max(np.abs(settle(preset(step=0.0), 50))) < 1e-15


def test_error_sign_follows_the_step():
    late, early = settle(preset(100e-12), 20), settle(preset(-100e-12), 20)
    assert np.all(np.diff(late[:6]) < 0) and np.all(np.diff(early[:6]) > 0)


def test_more_current_settles_faster_at_first():
    slow = settle(preset(icp=pump_current(4)), 10)
    fast = settle(preset(icp=pump_current(12)), 10)
    assert fast[5] < slow[5]


def test_step_error_pct_by_hand_in_both_orders():
    model = np.array([100e-12, 60e-12, 20e-12])
    measured = np.array([100e-12, 70e-12, 15e-12, 3e-12])
    assert step_error_pct(model, measured, 100e-12) == pytest.approx(10.0)
    assert step_error_pct(measured[:3], model, 100e-12) == pytest.approx(10.0)


def test_truncated_or_garbled_trajectory_fails():
    with pytest.raises(SettlingError):
        step_error_pct(np.zeros(80), np.zeros(79), 100e-12)
    with pytest.raises(SettlingError):
        step_error_pct(np.zeros(5), np.array([0, 0, np.nan, 0, 0]), 100e-12)
    with pytest.raises(SettlingError):
        step_error_pct(np.zeros(5), np.zeros(5), 0.0)
    with pytest.raises(SettlingError):
        settle(preset(), 0)


def test_ripple_start_moves_the_first_cycles():
    lower = preset()
    lower.ripple = lower.control - 5e-3
    errors, plain = settle(lower, 10), settle(preset(), 10)

    # ctrl below the preset speeds the ring, so the divider edge comes earlier at once
    assert errors[1] < plain[1] - 10e-12


def test_pump_offset_sets_the_settled_error():
    shifted = preset()
    shifted.offset = 10e-12
    errors = settle(shifted, 300)
    assert errors[-1] == pytest.approx(10e-12, abs=0.5e-12)
    assert np.max(np.abs(settle(preset(), 300)[-20:])) < 1e-12


def test_pump_delay_leaves_the_settling_close():
    late = preset()
    late.delay = 40e-12
    assert np.max(np.abs(settle(late, 40) - settle(preset(), 40))) < 1e-12
