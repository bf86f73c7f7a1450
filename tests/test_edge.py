"""Edge-by-edge loop: its figures on records with known answers, its filter and a closed loop."""

import json
import math
from dataclasses import replace

import numpy as np
import pytest

from model import edge

ROOT = edge.ROOT
F0 = 23.3 * 250e6
PERIOD = 4e-9


def tone(amplitude, frequency, cycles=8192):
    n = np.arange(cycles)
    return amplitude * np.sin(2 * np.pi * frequency * n * PERIOD + 0.3)


# Spur: a sinusoidal time error of amplitude A gives sidebands of 2 pi f0 A / 2 against the carrier

@pytest.mark.parametrize("frequency", [75.0e6, 1.95e6, 0.317e6])
def test_spur_of_a_known_tone(frequency):
    amplitude = 1e-12
    expected = 20 * math.log10(2 * math.pi * F0 * amplitude / 2)
    assert expected == pytest.approx(-34.75, abs=0.01)
    assert edge.spur_dbc(tone(amplitude, frequency), F0) == pytest.approx(expected, abs=0.02)


def test_spur_scales_with_amplitude_and_carrier():
    reference = edge.spur_dbc(tone(1e-12, 10e6), F0)
    assert edge.spur_dbc(tone(2e-12, 10e6), F0) - reference == pytest.approx(6.02, abs=0.02)
    assert edge.spur_dbc(tone(1e-12, 10e6), F0 / 2) - reference == pytest.approx(-6.02, abs=0.02)


@pytest.mark.parametrize("order", [(1e-12, 0.3e-12), (0.3e-12, 1e-12)])
def test_spur_picks_the_larger_tone_in_either_order(order):
    first, second = order
    error = tone(first, 20e6) + tone(second, 53e6)
    expected = 20 * math.log10(math.pi * F0 * max(order))
    assert edge.spur_dbc(error, F0) == pytest.approx(expected, abs=0.02)


def test_spur_ignores_a_ramp():
    n = np.arange(8192)
    assert edge.spur_dbc(tone(1e-12, 10e6) + 1e-15 * n, F0) == pytest.approx(-34.75, abs=0.05)


def test_spur_refuses_short_or_garbled_records():
    with pytest.raises(edge.EdgeError):
        edge.spur_dbc(tone(1e-12, 10e6)[:500], F0)
    garbled = tone(1e-12, 10e6)
    garbled[100] = np.nan
    with pytest.raises(edge.EdgeError):
        edge.spur_dbc(garbled, F0)
    with pytest.raises(edge.EdgeError):
        edge.spur_dbc(tone(1e-12, 10e6), 0.0)


# Lock time: end of the first 64-cycle window after release with a mean abs error under 20 ps

def synthetic_lock(settle_at=1000, release_at=200, cycles=3000):
    time = np.arange(cycles) * PERIOD
    error = np.where(np.arange(cycles) < settle_at, 1e-9, 5e-12)
    error[::2] *= -1
    error[:release_at] = np.nan
    released = np.arange(cycles) >= release_at
    return time, error, released


def test_lock_time_of_a_known_record():
    time, error, released = synthetic_lock()
    start = 10 * PERIOD

    # One unsettled cycle of 1 ns lifts a window past 20 ps, so 1000 to 1063 is the first under it
    assert edge.lock_time(time, error, start, released) == pytest.approx(1063 * PERIOD - start)


def test_lock_time_counts_a_partly_settled_window():
    time, error, released = synthetic_lock()
    error[1000 - 3:1000] = 60e-12

    # Three cycles of 60 ps in 64 of 5 ps keep the mean at 7.5 ps
    assert edge.lock_time(time, error, 0.0, released) == pytest.approx((1000 - 3 + 63) * PERIOD)


def test_lock_time_waits_for_preset_release():
    time, error, released = synthetic_lock(settle_at=0, release_at=500)
    error[:500] = 1e-12
    assert edge.lock_time(time, error, 0.0, released) == pytest.approx(563 * PERIOD)


def test_lock_time_is_nan_when_never_settled():
    time, error, released = synthetic_lock(settle_at=5000)
    assert math.isnan(edge.lock_time(time, error, 0.0, released))


def test_lock_time_refuses_truncated_or_garbled_records():
    time, error, released = synthetic_lock()
    with pytest.raises(edge.EdgeError):
        edge.lock_time(time[:-1], error, 0.0, released)
    with pytest.raises(edge.EdgeError):
        edge.lock_time(time[:40], error[:40], 0.0, released[:40])
    shuffled = time.copy()
    shuffled[10], shuffled[11] = shuffled[11], shuffled[10]
    with pytest.raises(edge.EdgeError):
        edge.lock_time(shuffled, error, 0.0, released)


# DTC gain against the ideal, from the codes and carries of a record

def modulated_record(gain_scale, frac=19661, n_int=23, cycles=6000):
    parameters = edge.Parameters(ring_frequency=[[6e9] * 4] * 16, dtc_lsb=1.55e-12, dtc_intrinsic=0.0)
    period = PERIOD / (n_int + frac / 65536)
    gain = period / parameters.dtc_lsb * gain_scale
    acc = (frac * np.arange(1, cycles + 1)) % 65536
    carry = ((frac * np.arange(1, cycles + 1)) // 65536) - ((frac * np.arange(cycles)) // 65536)
    code = np.minimum(np.round(gain * (65536 - acc) / 65536), 255)
    ratio = n_int + frac / 65536
    arrays = {"time": np.arange(cycles) * PERIOD, "code": code.astype(float), "p": (n_int - 16 + carry).astype(float),
              "ratio": np.full(cycles, ratio), "cycles": ratio * np.arange(cycles)}
    record = edge.Record(arrays=arrays, reads=np.zeros((0, 3)), enable_time=0.0, name="synthetic")
    return record, parameters


@pytest.mark.parametrize("scale", [0.95, 1.0, 1.03])
def test_lms_error_of_a_known_gain(scale):
    # Rounding the code to whole LSB leaves up to about 0.2% in the fit
    record, parameters = modulated_record(scale)
    assert edge.lms_error_pct(record, parameters) == pytest.approx((scale - 1) * 100, abs=0.25)


def test_lms_error_follows_the_fraction_that_the_divider_runs():
    # The ratio that runs is the one read, not the one written, as for a channel run 1/16 away
    record, parameters = modulated_record(1.02, frac=4096)
    record.arrays["ratio"][:] = 23 + 1 / 65536
    assert edge.lms_error_pct(record, parameters) == pytest.approx(2.0, abs=0.25)


def test_lms_error_refuses_a_record_out_of_lock():
    record, parameters = modulated_record(1.0)
    record.arrays["cycles"] *= 1.001
    with pytest.raises(edge.EdgeError):
        edge.lms_error_pct(record, parameters)


def test_lms_error_refuses_a_short_or_changed_record():
    record, parameters = modulated_record(1.0, cycles=3000)
    with pytest.raises(edge.EdgeError):
        edge.lms_error_pct(record, parameters)
    record, parameters = modulated_record(1.0)
    record.arrays["ratio"][-10:] += 1
    with pytest.raises(edge.EdgeError):
        edge.lms_error_pct(record, parameters)
    record, parameters = modulated_record(1.0)
    record.arrays["p"][-100] = 3
    with pytest.raises(edge.EdgeError):
        edge.lms_error_pct(record, parameters)


# Monitor: worst reading in lock against the divider's true rate

def monitor_record(counts, flags, poll=256e-9):
    cycles = 40000
    time = np.arange(cycles) * PERIOD
    arrays = {"time": time, "lock": (time > 5e-6).astype(float), "ratio": np.full(cycles, 23.3),
              "cycles": 23.3 * np.arange(cycles)}
    rows = []
    polls = np.arange(1e-6, time[-1], poll)
    span = 4096 * PERIOD
    for moment in polls:
        reading = int((moment - 1e-6) // span)
        rows.append((moment, edge.MON_COUNT, counts[min(reading, len(counts) - 1)]))
        rows.append((moment, edge.STATUS, edge.LOCK | (edge.MON_FLAG if flags[min(reading, len(flags) - 1)] else 0)))
    return edge.Record(arrays=arrays, reads=np.array(rows, dtype=float), enable_time=0.0,
                       scenario={"poll_interval": poll}, name="monitor")


@pytest.mark.parametrize("counts", [[4000, 4096, 4097, 4095, 4096, 4098, 4096, 4096, 4096, 4096],
                                    [4000, 4096, 4096, 4096, 4098, 4095, 4097, 4096, 4096, 4096]])
def test_monitor_takes_the_worst_reading_in_lock(counts):
    error, flags, readings = edge.monitor_figures(monitor_record(counts, [True] + [False] * 9))
    assert error == pytest.approx(2 / 4096 * 100, rel=1e-6)
    assert flags == 0
    assert readings >= 5


def test_monitor_counts_false_flags_in_lock():
    flags = [True, False, False, False, True, False, False, False, False, False]
    _, found, _ = edge.monitor_figures(monitor_record([4096] * 10, flags))
    assert found == 1


def test_monitor_refuses_a_record_without_lock():
    record = monitor_record([4096] * 10, [False] * 10)
    record.arrays["lock"][:] = 0
    with pytest.raises(edge.EdgeError):
        edge.monitor_figures(record)


# Filter: closed form against a fine numerical integration

@pytest.mark.parametrize("preset, current", [(False, 0.0), (False, -20e-6), (True, 0.0), (True, 30e-6)])
def test_filter_matches_integration(preset, current):
    parameters = edge.Parameters(ring_frequency=[[6e9] * 4] * 16)
    network = edge.Filter(parameters)
    v1, v2, vmid = 0.31, 0.35, 0.30
    path = network.trajectory(v1, v2, current, preset, vmid)
    step, stop = 1e-12, 20e-9
    x1, x2, integral = v1, v2, 0.0
    for _ in range(int(stop / step)):
        def slope(a, b):
            through_r = (b - a) / network.r
            into_ctrl = current - through_r + ((vmid - b) / network.rs if preset else 0.0)
            return through_r / network.c1, into_ctrl / network.c2
        k1 = slope(x1, x2)
        k2 = slope(x1 + step / 2 * k1[0], x2 + step / 2 * k1[1])
        k3 = slope(x1 + step / 2 * k2[0], x2 + step / 2 * k2[1])
        k4 = slope(x1 + step * k3[0], x2 + step * k3[1])
        integral += step / 6 * (x2 + 2 * (x2 + step / 2 * k1[1]) + 2 * (x2 + step / 2 * k2[1]) + x2 + step * k3[1])
        x1 += step / 6 * (k1[0] + 2 * k2[0] + 2 * k3[0] + k4[0])
        x2 += step / 6 * (k1[1] + 2 * k2[1] + 2 * k3[1] + k4[1])
    end1, end2 = path.value(stop)
    assert end1 == pytest.approx(x1, abs=1e-7)
    assert end2 == pytest.approx(x2, abs=1e-7)
    assert path.integral(stop) == pytest.approx(integral, rel=1e-5)


# Closed loop with the Python stand-in of the logic

def tt_parameters():
    return edge.ring_case(ROOT / "tests" / "cases" / "ring_tt.json")


def stand_in_run(parameters, start_control, cycles=1500, gain_scale=1.0):
    n_int, frac = 23, 19661
    period = PERIOD / (n_int + frac / 65536)
    logic = edge.IdealLogic(n_int, frac, band=5, icp=6, gain=period / parameters.dtc_lsb * gain_scale)
    scenario = edge.Scenario(name="stand_in", duration=cycles * PERIOD, reset_release=1e-9, enable_at=1.0,
                             poll_interval=0, start_control=start_control)
    return edge.run_python(parameters, scenario, logic)


def test_stand_in_loop_locks_and_cancels_the_residue():
    record = stand_in_run(tt_parameters(), start_control=0.33)
    error = record.phase_error[-65:-1]
    assert np.all(np.isfinite(error))
    assert np.mean(np.abs(error)) < 2e-12
    assert 0.25 < record.ctrl[-1] < 0.42

    # The ring runs at exactly the ratio once locked
    cycles = record.cycles[-1001:]
    assert (cycles[-1] - cycles[0]) / 1000 == pytest.approx(23 + 19661 / 65536, abs=1e-5)


@pytest.mark.parametrize("start, direction", [(0.36, -1), (0.27, +1)])
def test_stand_in_loop_corrects_in_the_right_direction(start, direction):
    # Too slow (ctrl high) must pull ctrl down, and too fast up, since the ring's gain is negative
    record = stand_in_run(tt_parameters(), start_control=start, cycles=300)
    settled = record.ctrl[-1]
    assert np.sign(settled - start) == direction


def test_uncorrected_gain_leaves_a_sawtooth():
    # Without the DTC's gain right, the residue leaks through as a time error of (1 - g) r Tvco
    parameters = tt_parameters()
    right = stand_in_run(parameters, 0.33, cycles=1500)
    off = stand_in_run(parameters, 0.33, cycles=1500, gain_scale=0.9)
    spread_right = np.ptp(right.phase_error[-200:-1])
    spread_off = np.ptp(off.phase_error[-200:-1])
    period = PERIOD / (23 + 19661 / 65536)
    assert spread_off == pytest.approx(0.1 * period * 0.9, rel=0.15)
    assert spread_right < 0.2 * spread_off


def test_preset_holds_the_pump_idle():
    # A band far off the ratio keeps the detector busy, yet ctrl must sit on vmid with no Icp Rs lift
    parameters = tt_parameters()
    period = PERIOD / (23 + 19661 / 65536)
    logic = edge.IdealLogic(23, 19661, band=9, icp=15, gain=period / parameters.dtc_lsb)
    logic.outputs["preset"] = 1
    scenario = edge.Scenario(name="preset", duration=1000 * PERIOD, reset_release=1e-9, enable_at=1.0,
                             poll_interval=0, start_control=0.33)
    record = edge.run_python(parameters, scenario, logic)
    assert np.sum(np.isfinite(record.phase_error[-100:])) > 50
    assert np.max(np.abs(record.ctrl[-100:] - parameters.vmid(0))) < 1e-6


def test_ring_case_refuses_a_garbled_table(tmp_path):
    bad = tmp_path / "ring_bad.json"
    bad.write_text('{"corner": "tt", "vdd": 0.7, "res_scale": 1, "cap_scale": 1, '
                   '"ring_controls": [0.25, 0.42], "ring_frequency": [[5e9, 4e9]]}')
    with pytest.raises(edge.EdgeError):
        edge.ring_case(bad)


# The logic under cocotb, one short cold start

def test_cold_start_with_the_logic(tmp_path):
    parameters = tt_parameters()
    scenario = edge.cold_start_scenario(23, 19661, 14e-6, name="smoke")
    record = edge.run(parameters, scenario, tmp_path)
    assert record.unknowns == 0
    assert record.lock[-1] == 1
    assert edge.lock_time_us(record) < 15
    settings = record.last(edge.SETTINGS)
    assert settings & 15 == 6 and edge.settings_step(settings) == 0
    assert replace(parameters).vmid(0) == pytest.approx(0.30)


def test_reference_stop_leaves_a_gap_and_dn_drives_ctrl_to_its_limit():
    parameters = tt_parameters()
    period = PERIOD / (23 + 19661 / 65536)
    logic = edge.IdealLogic(23, 19661, band=5, icp=6, gain=period / parameters.dtc_lsb)
    scenario = edge.Scenario(name="stop", duration=4e-6, reset_release=1e-9, enable_at=1.0, poll_interval=0,
                             start_control=0.30, reference_stops=[(2e-6, 3e-6)])
    record = edge.run_python(parameters, scenario, logic)
    gaps = np.diff(record.time)
    assert gaps.max() == pytest.approx(1e-6 + PERIOD, abs=1e-12)
    assert np.sum(gaps > 1.5 * PERIOD) == 1

    # Only fb edges reach the detector, so dn holds the pump on ctrl up to the compliance limit
    last = np.flatnonzero(record.time < 2e-6)[-1]
    assert record.ctrl[last + 1] == pytest.approx(parameters.compliance_high, abs=0.01)


def test_sampler_jitter_repeats_with_its_seed():
    parameters = replace(tt_parameters(), sampler_jitter=2.6e-12, seed=7)
    first = stand_in_run(parameters, 0.33, cycles=400)
    second = stand_in_run(replace(parameters), 0.33, cycles=400)
    assert np.array_equal(first.phase_error, second.phase_error, equal_nan=True)


# Coarse step of the ring's fixed current

def stepped_parameters():
    parameters = tt_parameters()
    parameters.ring_step_controls = []
    parameters.ring_step_down = [f * 0.8 for f in parameters.ring_frequency[0]]
    parameters.ring_step_up = [f * 1.25 for f in parameters.ring_frequency[15]]
    return parameters


def test_ring_takes_the_stored_stepped_curves():
    parameters = stepped_parameters()
    ring = edge.Ring.of(parameters)
    control = parameters.ring_controls[1]
    plain = [ring.frequency(band, control)[0] for band in (0, 15)]
    assert ring.frequency(0, control, -1)[0] == pytest.approx(0.8 * plain[0], rel=1e-6)
    assert ring.frequency(15, control, 1)[0] == pytest.approx(1.25 * plain[1], rel=1e-6)
    for band, step in ((0, 1), (15, -1), (7, 1)):
        with pytest.raises(edge.EdgeError):
            ring.frequency(band, control, step)


def test_stepped_curves_on_their_own_controls():
    parameters = tt_parameters()
    parameters.ring_step_controls = [0.25, 0.42]
    parameters.ring_step_down = [5.0e9, 4.0e9]
    parameters.ring_step_up = []
    ring = edge.Ring.of(parameters)
    assert ring.frequency(0, 0.25, -1)[0] == pytest.approx(5.0e9, rel=1e-6)
    assert ring.frequency(0, 0.42, -1)[0] == pytest.approx(4.0e9, rel=1e-6)

    # Between the ends the stepped band keeps band 0's shape, scaled by the ratio taken linearly
    plain = [ring.frequency(0, control)[0] for control in (0.25, 0.335, 0.42)]
    ratio = (5.0e9 / plain[0] + 4.0e9 / plain[2]) / 2
    assert ring.frequency(0, 0.335, -1)[0] == pytest.approx(plain[1] * ratio, rel=1e-3)


@pytest.mark.parametrize("word, step", [(0x05, 0), (0x1F5, 1), (0x3F0, -1)])
def test_settings_step_of_known_words(word, step):
    assert edge.settings_step(word) == step


def test_settings_step_refuses_the_unused_field():
    with pytest.raises(edge.EdgeError):
        edge.settings_step(0x200)


def test_observe_vector_carries_the_step():
    word = 1 << 25 | 9 << 12
    fields = edge.observed(word)
    assert (fields["band"], fields["step_up"], fields["step_down"]) == (9, 0, 1)
    assert edge.observed(1 << 24)["step_up"] == 1


def held_ring_cycles(parameters, band, step_up=0, step_down=0, cycles=400):
    """Ring cycles a reference cycle with preset holding ctrl at vmid low."""
    logic = edge.IdealLogic(23, 0, band=band, icp=6, gain=100)
    logic.outputs.update(preset=1, step_up=step_up, step_down=step_down)
    scenario = edge.Scenario(name="held", duration=cycles * PERIOD, reset_release=1e-9, enable_at=1.0,
                             poll_interval=0, start_control=parameters.vmid(0))
    record = edge.run_python(parameters, scenario, logic)
    assert np.all(record.step[-10:] == step_up - step_down)
    return (record.cycles[-1] - record.cycles[-201]) / 200


@pytest.mark.parametrize("band, up, down, scale", [(0, 0, 1, 0.8), (15, 1, 0, 1.25)])
def test_loop_runs_the_stepped_ring(band, up, down, scale):
    parameters = stepped_parameters()
    plain = held_ring_cycles(parameters, band)
    stepped = held_ring_cycles(parameters, band, up, down)
    assert stepped / plain == pytest.approx(scale, rel=2e-3)


def test_loop_refuses_a_step_that_the_case_does_not_hold():
    with pytest.raises(edge.EdgeError):
        held_ring_cycles(stepped_parameters(), 15, step_down=1)
    with pytest.raises(edge.EdgeError):
        held_ring_cycles(stepped_parameters(), 0, step_up=1, step_down=1)


def test_ring_case_refuses_a_garbled_stepped_row(tmp_path):
    data = json.loads((ROOT / "tests" / "cases" / "ring_tt.json").read_text())
    for key, value in (("ring_step_down", [5e9, 4.5e9, 4e9]), ("ring_step_up", [-1.0] * len(data["ring_step_controls"])),
                       ("ring_step_controls", [0.42, 0.25])):
        bad = dict(data, **{key: value})
        path = tmp_path / f"ring_{key}.json"
        path.write_text(json.dumps(bad))
        with pytest.raises(edge.EdgeError):
            edge.ring_case(path)


# Stored ring cases as tools/edge_rings.py writes them

def edge_rings():
    import importlib.util

    spec = importlib.util.spec_from_file_location("edge_rings", ROOT / "tools" / "edge_rings.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_written_case_reads_back_with_its_steps(tmp_path):
    tool = edge_rings()
    controls = [0.25, 0.30667, 0.36333, 0.42]
    data = {"about": "generated by tools/edge_rings.py", "corner": "ff", "offset": 1, "vdd": 0.735,
            "res_scale": 0.8, "cap_scale": 0.8, "dtc_lsb": 1.55e-12, "ring_controls": controls,
            "ring_frequency": [[6e9 * 1.05 ** band * (1 - 1.5 * (c - 0.25)) for c in controls] for band in range(16)],
            "ring_step_controls": [0.25, 0.42], "ring_step_down": [4.8e9, 3.6e9], "ring_step_up": [16e9, 13e9]}
    path = tmp_path / tool.name(data)
    path.write_text(tool.layout(data))
    assert path.name == "ring_ff_offset.json"
    assert "tools/edge_rings.py" in path.read_text().splitlines()[0]
    parameters = edge.ring_case(path)
    ring = edge.Ring.of(parameters)
    assert ring.frequency(0, 0.25, -1)[0] == pytest.approx(4.8e9, rel=1e-6)
    assert ring.frequency(15, 0.42, 1)[0] == pytest.approx(13e9, rel=1e-6)
    assert tool.name(dict(data, offset=0)) == "ring_ff.json"
