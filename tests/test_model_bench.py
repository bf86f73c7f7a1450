import importlib.util
from pathlib import Path

import numpy as np
import pytest

from model import ring

ROOT = Path(__file__).resolve().parent.parent


def load(name):
    spec = importlib.util.spec_from_file_location(f"{name}_bench", ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


bench = load("model")


@pytest.fixture
def raised_runs(monkeypatch):
    """A ring whose frequency rises 1% a band, 10% with the step up and 2% with ivco 5% up, with every run listed."""
    runs = []

    def sweep(bands, controls, step=0, offset=0, seed=None, extra_ivco=0.0, name="ring"):
        runs.append((list(bands), list(controls), step, extra_ivco))
        scale = (1.02 if extra_ivco > 0 else 1.0) * (1 + 0.1 * step)
        frequency = np.array([[5e9 * 1.01 ** band * scale for _ in controls] for band in bands])
        return frequency, np.full_like(frequency, 1e-3)

    monkeypatch.setattr(ring, "sweep", sweep)
    return runs


def nominal_readings(controls):
    readings = {(band, 0): np.array([5e9 * 1.01 ** band for _ in controls]) for band in range(16)}
    readings[15, 1] = readings[15, 0] * 1.1
    return readings


def test_sensitivity_runs_only_the_points_it_reads(raised_runs):
    controls = np.linspace(*ring.WINDOW, ring.POINTS)
    values = bench.current_sensitivity(controls, nominal_readings(controls), [(3, 0, 1), (15, 1, 2)], 400e-6)
    assert values == pytest.approx([0.4, 0.4])
    assert [(bands, controls_run, step) for bands, controls_run, step, _ in raised_runs] == [
        ([3], [controls[1]], 0), ([15], [controls[2]], 1)]
    assert all(extra == pytest.approx(0.05 * 400e-6) for *_, extra in raised_runs)


def test_sensitivity_runs_each_point_alone(raised_runs):
    controls = np.linspace(*ring.WINDOW, ring.POINTS)
    bench.current_sensitivity(controls, nominal_readings(controls), [(14, 0, 1), (3, 0, 1), (14, 0, 1)], 400e-6)
    assert [bands for bands, *_ in raised_runs] == [[14], [3]]


def test_sensitivity_without_an_ivco_fails(raised_runs):
    controls = np.linspace(*ring.WINDOW, ring.POINTS)
    with pytest.raises(bench.Missing):
        bench.current_sensitivity(controls, nominal_readings(controls), [(3, 0, 1)], 0.0)
    assert raised_runs == []


def test_ring_tuning_sweeps_the_stepped_end_bands_that_channels_reach(raised_runs):
    controls, frequency, current, stepped, stepped_current = bench.ring_tuning(0.7)
    assert set(stepped) == {(0, -1), (15, 1)}
    assert stepped[0, -1] == pytest.approx(frequency[0] * 0.9)
    assert stepped[15, 1] == pytest.approx(frequency[15] * 1.1)
    assert [(bands, step) for bands, _, step, _ in raised_runs] == [(list(range(16)), 0), ([0], -1), ([15], 1)]
    assert stepped_current[0, -1].shape == (ring.POINTS,)


def flat_ring(lowest, spacing):
    controls = np.linspace(*ring.WINDOW, ring.POINTS)
    return controls, np.array([[lowest + spacing * band] * ring.POINTS for band in range(16)])


def test_end_steps_follow_the_kept_bands():
    # Channels from 4.5 to 7 GHz keep bands 4 to 12 on the first ring, 0 or 1 to 10 on the second
    assert bench.end_steps(*flat_ring(3.2e9, 0.3e9), 0.7) == {}
    assert bench.end_steps(*flat_ring(4.45e9, 0.25e9), 0.7) == {0: -1}
    assert bench.end_steps(*flat_ring(2.0e9, 0.35e9), 0.7) == {15: 1}


def test_end_steps_refuse_a_garbled_table():
    controls, frequency = flat_ring(3.2e9, 0.3e9)
    frequency[7, 2] = np.nan
    with pytest.raises(bench.loop.LoopError):
        bench.end_steps(controls, frequency, 0.7)


def test_a_stepped_band_left_unswept_stops_the_edge_model():
    from model import edge

    controls, frequency = flat_ring(4.45e9, 0.25e9)
    curves = edge.Ring(controls, frequency, step_down=frequency[0] * 0.9)
    assert curves.frequency(0, 0.3, -1)[0] == pytest.approx(4.45e9 * 0.9)
    with pytest.raises(edge.EdgeError):
        curves.frequency(15, 0.3, 1)
