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
    assert edge.record_spur_dbc(spur_record(23.5, 23.5)) == pytest.approx(expected, abs=0.05)


def test_spur_window_resolves_10_khz():
    assert edge.SPUR_CYCLES * PERIOD >= 100e-6
    assert edge.SPUR_RUN > 12e-6 + 32768 * PERIOD + edge.SPUR_CYCLES * PERIOD


def test_spur_refuses_a_channel_that_runs_another_fraction():
    with pytest.raises(edge.EdgeError):
        edge.record_spur_dbc(spur_record(23.5 + 1 / 16, 23.5))
