"""The spur window of the stressing channels."""

import numpy as np
import pytest

from model import edge

PERIOD = 4e-9


# Spur window: the ratio that the ring runs must be the programmed one

def spur_record(running, programmed, amplitude=1e-12, tone=2e6, cycles=edge.SPUR_CYCLES):
    n = np.arange(cycles)
    carries = np.floor((n + 1) * (running % 1)) - np.floor(n * (running % 1))
    f0 = programmed / PERIOD
    wobble = amplitude * f0 * np.sin(2 * np.pi * tone * n * PERIOD + 0.3)
    arrays = {"time": n * PERIOD, "cycles": running * n - wobble, "p": np.floor(running) - 16 + carries,
              "ratio": np.full(cycles, programmed)}
    return edge.Record(arrays=arrays, reads=np.zeros((0, 3)), enable_time=0.0,
                       parameters={"reference_period": PERIOD}, name="spur")


def test_spur_window_of_a_known_tone_at_the_programmed_ratio():
    expected = 20 * np.log10(np.pi * 23.5 / PERIOD * 1e-12)
    assert edge.record_spur_dbc(spur_record(23.5, 23.5), edge.SPUR_CYCLES) == pytest.approx(expected, abs=0.05)


def test_spur_window_resolves_10_khz():
    assert edge.SPUR_CYCLES * PERIOD >= 100e-6
    assert edge.SPUR_RUN > 12e-6 + 32768 * PERIOD + edge.SPUR_CYCLES * PERIOD


def test_spur_refuses_a_channel_that_runs_another_fraction():
    with pytest.raises(edge.EdgeError):
        edge.record_spur_dbc(spur_record(23.5 + 1 / 16, 23.5), edge.SPUR_CYCLES)


# Residue time error: what the dither and the lift add to each DTC delay

def lifted_record(lift_codes, cycles=6000, frac=19661, n_int=23):
    parameters = edge.Parameters(ring_frequency=[[6e9] * 4] * 16, dtc_lsb=1.55e-12, dtc_intrinsic=0.0)
    ratio = n_int + frac / 65536
    gain = PERIOD / ratio / parameters.dtc_lsb
    acc = (frac * np.arange(1, cycles + 1)) % 65536
    carry = ((frac * np.arange(1, cycles + 1)) // 65536) - ((frac * np.arange(cycles)) // 65536)
    bits = np.random.default_rng(3).integers(0, 2, cycles + 1)
    lift = lift_codes * (bits[1:] + 1 - bits[:-1])
    code = np.round(gain * (65536 - acc) / 65536 + lift)
    arrays = {"time": np.arange(cycles) * PERIOD, "code": code.astype(float), "p": (n_int - 16 + carry).astype(float),
              "ratio": np.full(cycles, ratio), "cycles": ratio * np.arange(cycles)}
    return edge.Record(arrays=arrays, reads=np.zeros((0, 3)), enable_time=0.0, name="lifted"), parameters


def test_residue_time_error_of_rounding_alone():
    record, parameters = lifted_record(0)
    assert np.std(edge.residue_time_error(record, parameters)) == pytest.approx(1.55e-12 / np.sqrt(12), rel=0.1)


def test_residue_time_error_carries_the_lift():
    # A lift of 4 codes times (u_k + 1 - u_k-1) has a variance of 16 / 2 codes^2 on top of the rounding
    record, parameters = lifted_record(4)
    expected = 1.55e-12 * np.sqrt(16 / 2 + 1 / 12)
    assert np.std(edge.residue_time_error(record, parameters)) == pytest.approx(expected, rel=0.1)


def test_residue_time_error_refuses_a_short_record():
    record, parameters = lifted_record(0, cycles=3000)
    with pytest.raises(edge.EdgeError):
        edge.residue_time_error(record, parameters)
