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
    """A ring whose frequency rises 1% a band and 2% with ivco 5% up, with every run listed."""
    runs = []

    def sweep(bands, controls, extra_load=None, name="ring"):
        runs.append((list(bands), list(controls), ring.IVCO))
        scale = 1.02 if ring.IVCO > 50e-6 else 1.0
        frequency = np.array([[5e9 * 1.01 ** band * scale for _ in controls] for band in bands])
        return frequency, np.zeros_like(frequency)

    monkeypatch.setattr(ring, "sweep", sweep)
    return runs


def test_sensitivity_runs_only_the_points_it_reads(raised_runs):
    controls = np.linspace(*ring.WINDOW, ring.POINTS)
    frequency = np.array([[5e9 * 1.01 ** band for _ in controls] for band in range(16)])
    values = bench.current_sensitivity(controls, frequency, [(3, 1), (14, 2)])
    assert values == pytest.approx([0.4, 0.4])
    assert [(bands, controls_run) for bands, controls_run, _ in raised_runs] == [([3], [controls[1]]),
                                                                              ([14], [controls[2]])]
    assert all(ivco == pytest.approx(50e-6 * 1.05) for _, _, ivco in raised_runs)
    assert ring.IVCO == 50e-6


def test_sensitivity_runs_each_point_alone(raised_runs):
    controls = np.linspace(*ring.WINDOW, ring.POINTS)
    frequency = np.array([[5e9 * 1.01 ** band for _ in controls] for band in range(16)])
    bench.current_sensitivity(controls, frequency, [(14, 1), (3, 1), (14, 1)])
    assert [bands for bands, _, _ in raised_runs] == [[14], [3]]
