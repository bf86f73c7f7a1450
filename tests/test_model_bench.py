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


# Pump transfer into the edge model

class Channel:
    icp, control = 7, 0.31


def transfer_inputs(monkeypatch, gain=17.5e-6):
    from model import loop, pump_transfer

    calls = []
    monkeypatch.setattr(loop, "lock_channel", lambda *args: (Channel(), None))
    monkeypatch.setattr(bench, "pump_bias_state", lambda vdd, icp: calls.append(("bias", icp)) or {"ivco": 0.4})

    def fake(vdd, state, control, code, delay0, lsb, corner, icp, period):
        calls.append(("transfer", icp, control, code, period))
        return {"gain": gain, "offset": 10e-12, "delay": 33e-12, "reset_pulse": 54e-12, "residual": 1e-16}

    monkeypatch.setattr(pump_transfer, "pump_transfer", fake)
    measured = {"pump_current": lambda code, control: 1e-5,
                "dtc_delays": {"lsb": 1.5e-12, "reference_delay": 150e-12}}
    corner = {"name": "tt", "vdd": 0.7, "res_scale": 1.0, "cap_scale": 1.0}
    return calls, measured, corner


def test_pump_transfer_runs_at_the_trim_code_and_mid_range(monkeypatch, capsys):
    calls, measured, corner = transfer_inputs(monkeypatch)
    result = bench.pump_transfer(corner, None, measured)["pump_transfer"]
    assert result == {"icp": 7, "gain": 17.5e-6, "offset": 10e-12, "delay": 33e-12, "reset_pulse": 54e-12}
    period = 1 / (bench.PUMP_N * 250e6)
    assert calls == [("bias", 7), ("transfer", 7, 0.31, round(period / 1.5e-12 / 2), pytest.approx(period))]
    assert "pump_gain_ua = 17.500" in capsys.readouterr().out


def test_pump_transfer_without_the_pump_or_dtc_fails(monkeypatch):
    calls, measured, corner = transfer_inputs(monkeypatch)
    for name in ("pump_current", "dtc_delays"):
        with pytest.raises(bench.Missing):
            bench.pump_transfer(corner, None, {key: value for key, value in measured.items() if key != name})
    assert calls == []


def test_edge_model_takes_the_transfer_gain_and_refuses_to_run_without_it(monkeypatch):
    from model import edge

    taken = []
    monkeypatch.setattr(edge, "build", lambda place: None)

    def stop(parameters, **kwargs):
        taken.append(parameters)
        raise RuntimeError("stop after the parameters")

    monkeypatch.setattr(edge, "figures", stop)
    monkeypatch.setattr(bench.spice, "folder", lambda: Path("/nonexistent"))
    controls, frequency = flat_ring(6e9, 0.1e9)
    curves = type("Curves", (), {"controls": np.array(controls), "frequency": np.array(frequency), "stepped": {}})()
    corner = {"name": "tt", "vdd": 0.7, "res_scale": 1.0, "cap_scale": 1.0}
    with pytest.raises(bench.Missing):
        bench.edge_model(corner, curves, {})
    pump = {"icp": 7, "gain": 2 * edge.Parameters().pump_current(7), "offset": 10e-12, "delay": 33e-12,
            "reset_pulse": 54e-12}
    with pytest.raises(RuntimeError):
        bench.edge_model(corner, curves, {"pump_transfer": pump})
    assert taken[0].pump_scale == pytest.approx(2.0)
    assert taken[0].pump_offset == pytest.approx(10e-12) and taken[0].reset_pulse == pytest.approx(54e-12)


def test_pump_bias_state_reads_where_the_next_rise_is_the_transfer_start(monkeypatch):
    from model import pump_transfer, spice

    clocked = {"xbias.gate": 0.3, "xbias.x": 0.5, "ivco": 0.4, "ibias": 0.2, "vmid": 0.3, "ref": 0.7}
    monkeypatch.setattr(ring, "calibration", lambda: type("Found", (), {"clocked": clocked})())
    decks = []
    monkeypatch.setattr(spice, "run", lambda deck, name, minutes=30: decks.append(deck) or "")
    monkeypatch.setattr(spice, "preamble", lambda: "")

    # Every node a ramp of 1 V/ns, so the value read is the read time in ns
    def ramps(name, probes):
        t = np.linspace(0, 40e-9, 4001)
        return t, [t * 1e9 for _ in probes]

    monkeypatch.setattr(pump_transfer, "waves", ramps)
    monkeypatch.setattr(pump_transfer, "ring_mirror", lambda: "")
    state = bench.pump_bias_state(0.7, 7)
    read = bench.PUMP_START_RISE + bench.PUMP_SETTLE * pump_transfer.PERIOD - pump_transfer.REF_START
    assert state["ivco"] == pytest.approx(read * 1e9, abs=1e-6)
    assert set(state) == {"xbias.gate", "xbias.x", "ivco", "ibias", "vmid"}
    assert "v(xbias.x)=0.5" in decks[0] and "icp0" in decks[0]


def test_pump_bias_state_refuses_a_clocked_state_without_the_bias_block(monkeypatch):
    monkeypatch.setattr(ring, "calibration", lambda: type("Found", (), {"clocked": {"vring": 0.4}})())
    with pytest.raises(bench.Missing):
        bench.pump_bias_state(0.7, 7)
