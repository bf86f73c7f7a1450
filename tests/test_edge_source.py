import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("loop", ROOT / "benches" / "loop.py")
loop = importlib.util.module_from_spec(spec)
spec.loader.exec_module(loop)


def ring_periods(modulus, samples=400000):
    """Ring periods in one divided cycle, integrating the edge source's rate over its phase."""
    phase = (np.arange(samples) + 0.5) / samples
    ratio = loop.NF + loop.window(phase) * (modulus - loop.NF) / loop.WINDOW_AREA
    return float(np.mean(ratio))


@pytest.mark.parametrize("modulus", [23, 24, 18, 31])
def test_cycle_holds_the_modulus(modulus):
    assert ring_periods(modulus) == pytest.approx(modulus, abs=1e-6)


def test_window_closed_where_p_changes():
    # p changes within 0.1 of a cycle after the divider edge; the old p may weigh under 1e-4 of the cycle
    early = np.mean(loop.window(np.linspace(0.0, 0.1, 1001))) * 0.1
    assert early / loop.WINDOW_AREA < 1e-4
    assert loop.window(np.array([0.55]))[0] == pytest.approx(1, abs=1e-6)


def test_filter_values_follow_the_scales():
    resistor, c2 = loop.filter_values({"res_scale": 1.2, "cap_scale": 0.8})
    nominal_r, nominal_c2 = loop.filter_values({"res_scale": 1.0, "cap_scale": 1.0})
    assert resistor == pytest.approx(1.2 * nominal_r)
    assert c2 == pytest.approx(0.8 * nominal_c2)
    assert 100 < nominal_r < 1e5 and 1e-13 < nominal_c2 < 1e-10


def test_local_nodes_leave_out_ports():
    nodes = loop.local_nodes("lf")
    assert "out" not in nodes and "vss" not in nodes
    assert nodes == ["zero"]
