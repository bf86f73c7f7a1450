"""Open-loop monitor reading against the divider's rate from the ring's phase."""

import numpy as np
import pytest

from model import edge

PERIOD = 4e-9
SPAN = 4096 * PERIOD
MODULUS = 23
SPEED = 1.1


def open_record(count_of_window, cycles=20000, held_from=1000, settle=200, poll=256e-9, p=MODULUS - 16):
    """Ring at SPEED times the modulus's rate, ctrl held from held_from and still settle cycles later.

    count_of_window(true) gives the monitor's reading, so a broken monitor can be planted.
    """
    time = np.arange(cycles) * PERIOD
    held = np.arange(cycles) >= held_from
    ctrl = np.where(held, 0.38, 0.30)
    ctrl[held_from:held_from + settle] = np.linspace(0.30, 0.38, settle)
    arrays = {"time": time, "preset": np.ones(cycles), "vstep": held.astype(float), "ctrl": ctrl,
              "band": np.full(cycles, 8.0), "p": np.full(cycles, float(p)),
              "cycles": MODULUS * SPEED * np.arange(cycles)}
    true = 4096 * SPEED
    rows = [(moment, edge.MON_COUNT, count_of_window(true)) for moment in np.arange(poll, time[-1], poll)]
    return edge.Record(arrays=arrays, reads=np.array(rows, dtype=float), enable_time=0.0,
                       scenario={"poll_interval": poll}, name="open")


def test_a_working_monitor_reads_within_one_count():
    error, true, polls = edge.open_monitor_error(open_record(lambda true: np.floor(true)))
    assert true == pytest.approx(4505.6)
    assert error == pytest.approx(0.6 / 4505.6 * 100, rel=1e-6)
    assert error < 0.05
    assert polls > 10


def test_a_monitor_that_counts_the_reference_fails_the_row():
    error, _, _ = edge.open_monitor_error(open_record(lambda true: 4096))
    assert error == pytest.approx((1 - 4096 / 4505.6) * 100, rel=1e-6)
    assert error > 0.05


def test_a_monitor_off_by_a_factor_of_two_fails_the_row():
    error, _, _ = edge.open_monitor_error(open_record(lambda true: np.floor(true / 2)))
    assert error == pytest.approx(50.0, abs=0.05)


def test_a_window_one_cycle_short_stays_under_the_row():
    # 1/4096 of the count is 0.024%, below the 0.05% limit, so this fault needs a test of its own in the logic bench
    error, _, _ = edge.open_monitor_error(open_record(lambda true: np.floor(true * 4095 / 4096)))
    assert error == pytest.approx(1.6 / 4505.6 * 100, rel=1e-6)
    assert error < 0.05


def test_readings_before_ctrl_settles_are_left_out():
    record = open_record(lambda true: np.floor(true))
    times, _ = record.read_values(edge.MON_COUNT)
    early = times < record.time[1200] + 2 * SPAN
    record.reads[early, 2] = 3000
    error, _, _ = edge.open_monitor_error(record)
    assert error < 0.05


def test_open_monitor_refuses_records_it_cannot_judge():
    short = open_record(lambda true: np.floor(true), cycles=9000)
    with pytest.raises(edge.EdgeError):
        edge.open_monitor_error(short)
    changed = open_record(lambda true: np.floor(true))
    changed.arrays["p"][15000] += 1
    with pytest.raises(edge.EdgeError):
        edge.open_monitor_error(changed)
    never = open_record(lambda true: np.floor(true))
    never.arrays["vstep"][:] = 0
    with pytest.raises(edge.EdgeError):
        edge.open_monitor_error(never)

