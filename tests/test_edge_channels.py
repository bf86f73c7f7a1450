"""Near-integer channels in the edge model's figures."""

import math
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from model import edge

PERIOD = 4e-9
LSB = 1.55e-12
BINARY = [2.0 ** stage for stage in range(8)]


def ideal_dtc(lsb=LSB):
    return edge.Parameters(ring_frequency=[[6e9] * 4] * 16, dtc_lsb=lsb, dtc_intrinsic=0.0)


def ideal_word(ratio, lsb=LSB):
    return round(PERIOD / ratio / lsb * 256)


def gains_reads(weights, word, moment=1e-6, measured=True, fallback=29696):
    if measured:
        reads = [(moment, edge.CAL_GAIN, word | edge.CAL_VALID), (moment, edge.GAIN_INIT, fallback)]
    else:
        reads = [(moment, edge.CAL_GAIN, fallback // 2), (moment, edge.GAIN_INIT, word)]
    for index in range(4):
        low, high = (round(weight * 256) for weight in weights[2 * index:2 * index + 2])
        reads.append((moment, edge.GAINS + index, low | high << 16))
    return np.array(reads, dtype=float)


def channel_record(n_int, frac, gain_scale=1.0, cycles=6000, weights=BINARY, word=None, lsb=LSB, start=40000):
    """Codes, carries and phase of a locked channel whose DTC gain is gain_scale of the ideal."""
    parameters = ideal_dtc(lsb)
    ratio = n_int + frac / 65536
    steps = np.arange(start, start + cycles + 1, dtype=np.int64)
    acc = (frac * steps[1:]) % 65536
    carry = (frac * steps[1:]) // 65536 - (frac * steps[:-1]) // 65536
    code = np.minimum(np.round(PERIOD / ratio / lsb * gain_scale * (65536 - acc) / 65536), 255)
    arrays = {"time": np.arange(cycles) * PERIOD, "code": code.astype(float),
              "p": (n_int - 16 + carry).astype(float), "ratio": np.full(cycles, ratio),
              "cycles": ratio * np.arange(cycles), "lock": np.ones(cycles)}
    word = ideal_word(ratio, lsb) if word is None else word
    record = edge.Record(arrays=arrays, reads=gains_reads(weights, word), enable_time=0.0, name="channel")
    return record, parameters


# Gain from the stage weights

def test_weights_gain_of_an_ideal_dtc_is_one():
    for ratio in (18 + 8 / 65536, 23.3, 28 + 65535 / 65536):
        assert edge.weights_gain(ideal_dtc(), BINARY, ideal_word(ratio), ratio) == pytest.approx(1.0, abs=2e-4)


def test_weights_gain_shows_a_factor_of_two():
    ratio = 23.3
    word = ideal_word(ratio)
    assert edge.weights_gain(ideal_dtc(2 * LSB), BINARY, word, ratio) == pytest.approx(2.0, rel=1e-3)
    assert edge.weights_gain(ideal_dtc(), [weight / 2 for weight in BINARY], word, ratio) == pytest.approx(2.0, rel=1e-3)
    assert edge.weights_gain(ideal_dtc(), BINARY, word // 2, ratio) == pytest.approx(0.5, rel=2e-3)


def test_weights_gain_follows_a_stage_that_the_weights_miss():
    # Stage 5 delays 10% more than its weight says, so codes that use it come out long
    parameters = ideal_dtc()
    parameters.dtc_delay = [LSB * sum((1.1 if stage == 5 else 1.0) * 2 ** stage for stage in range(8) if code >> stage & 1)
                            for code in range(256)]
    gain = edge.weights_gain(parameters, BINARY, ideal_word(23.3), 23.3)
    assert 1.01 < gain < 1.02
    corrected = list(BINARY)
    corrected[5] *= 1.1
    assert edge.weights_gain(parameters, corrected, ideal_word(23.3), 23.3) == pytest.approx(1.0, abs=2e-3)


def test_weights_gain_refuses_garbled_weights_or_word():
    with pytest.raises(edge.EdgeError):
        edge.weights_gain(ideal_dtc(), BINARY[:7], ideal_word(23.3), 23.3)
    with pytest.raises(edge.EdgeError):
        edge.weights_gain(ideal_dtc(), [0.0] + BINARY[1:], ideal_word(23.3), 23.3)
    with pytest.raises(edge.EdgeError):
        edge.weights_gain(ideal_dtc(), BINARY, 0, 23.3)


def test_stage_weights_read_back_from_the_registers():
    record, _ = channel_record(18, 8, weights=[1.0, 2.0, 4.5, 8.0, 15.0, 32.0, 64.0, 128.0])
    assert edge.stage_weights(record) == pytest.approx([1.0, 2.0, 4.5, 8.0, 15.0, 32.0, 64.0, 128.0])


def test_stage_weights_refuse_a_garbled_or_missing_read():
    record, _ = channel_record(18, 8, weights=[1.0, 2.0, 4.0, 8.0, 0.5, 32.0, 64.0, 128.0])
    with pytest.raises(edge.EdgeError):
        edge.stage_weights(record)
    record, _ = channel_record(18, 8)
    record.reads = record.reads[record.reads[:, 1] != edge.GAINS + 2]
    with pytest.raises(edge.EdgeError):
        edge.stage_weights(record)


# Near-integer records: the fit where the residue spans enough, the weights where it does not

@pytest.mark.parametrize("n_int", [18, 28])
def test_narrow_residue_takes_the_gain_from_the_weights(n_int):
    # At 1 - 2^-16 the residue spans 4096 / 65536 of a period in the window
    record, parameters = channel_record(n_int, 65535)
    assert edge.gain_source(record, parameters) == "weights"
    assert edge.lms_error_pct(record, parameters) == pytest.approx(0.0, abs=0.05)


def test_narrow_residue_shows_a_wrong_gain_word():
    record, parameters = channel_record(18, 65535, word=round(ideal_word(18 + 65535 / 65536) * 1.1))
    assert edge.lms_error_pct(record, parameters) == pytest.approx(10.0, abs=0.1)
    record, parameters = channel_record(18, 65535, lsb=2 * LSB, word=ideal_word(18 + 65535 / 65536))
    assert edge.dtc_gain(record, parameters) == pytest.approx(2.0, rel=2e-3)


def test_narrow_residue_without_the_gain_reads_fails():
    record, parameters = channel_record(28, 65535)
    record.reads = np.zeros((0, 3))
    with pytest.raises(edge.EdgeError):
        edge.dtc_gain(record, parameters)


@pytest.mark.parametrize("frac", [512, 33024])
def test_wide_residue_is_still_fitted(frac):
    # The gains reads say 1.0, the codes 3% long, and the fit must follow the codes
    record, parameters = channel_record(18, frac, gain_scale=1.03)
    assert edge.gain_source(record, parameters) == "fit"
    assert edge.lms_error_pct(record, parameters) == pytest.approx(3.0, abs=0.25)


def test_ratio_just_under_an_integer_reads_as_programmed():
    # 60 ps of phase wander over the window reads the ratio 4/65536 high, past 19 when rounded
    record, parameters = channel_record(18, 65535)
    ring_period = PERIOD / record.ratio[0]
    record.arrays["cycles"] += np.linspace(0, 60e-12 / ring_period, record.time.size)
    assert edge.running_ratio(record, 4096) == record.ratio[-1]
    assert edge.lms_error_pct(record, parameters) == pytest.approx(0.0, abs=0.05)


def test_residues_accept_a_modulus_below_n_int():
    # A ratio just under 29 handed over as 29: moduli 29 and one 28, so the residue steps up once there
    p = np.array([13, 13, 13, 12, 13, 13])
    assert edge.residues(p, np.full(p.size, 29.0)) == pytest.approx([0, 0, 0, 1, 1, 1])
    assert edge.residues(p, np.full(p.size, 28 + 5 / 6)) == pytest.approx(
        edge.residues(p + 16 - 29 + 29 - 16, np.full(p.size, 28 + 5 / 6)))
    with pytest.raises(edge.EdgeError):
        edge.residues(np.array([12, 14, 13]), np.full(3, 28.5))
    with pytest.raises(edge.EdgeError):
        edge.residues(np.array([11, 12, 12]), np.full(3, 29.0))


# The channel set and its spur window

def test_channel_set_spans_2_7_to_1_less_2_16_at_both_ends():
    fractions = {frac for n_int, frac in edge.SPUR_CHANNELS if n_int in (18, 28)}
    assert {512, 8, 65535} <= fractions
    assert all((n_int, frac) in edge.SPUR_CHANNELS for n_int in (18, 28) for frac in (512, 8, 65535))
    assert (23, 33024) in edge.SPUR_CHANNELS


@pytest.mark.parametrize("frac, expected", [(8, True), (512, True), (1023, True), (65535, True), (64512, True),
                                            (1024, False), (2048, False), (64511, False), (0, False),
                                            (33024, False)])
def test_lms_pauses_within_2_6_of_an_integer(frac, expected):
    assert edge.paused(frac) is expected


def test_channel_set_pauses_every_near_integer_channel():
    assert all(edge.paused(frac) for n_int, frac in edge.SPUR_CHANNELS if n_int in (18, 28))


# The gain in use

def test_gain_in_use_is_the_measurement_when_bit_16_is_set():
    reads = gains_reads(BINARY, 12345, fallback=29696)
    record = edge.Record(arrays={"time": np.zeros(1)}, reads=reads, enable_time=0.0, name="measured")
    assert edge.gain_in_use(record) == 12345 and edge.gain_measured(record)


def test_gain_in_use_falls_back_on_gain_init_when_bit_16_is_clear():
    reads = gains_reads(BINARY, 20000, measured=False, fallback=29696)
    record = edge.Record(arrays={"time": np.zeros(1)}, reads=reads, enable_time=0.0, name="fallback")
    assert edge.gain_in_use(record) == 20000 and not edge.gain_measured(record)


def test_gain_in_use_refuses_a_garbled_cal_gain():
    reads = np.array([(1e-6, edge.CAL_GAIN, 3 << 17 | 12345), (1e-6, edge.GAIN_INIT, 29696)], dtype=float)
    record = edge.Record(arrays={"time": np.zeros(1)}, reads=reads, enable_time=0.0, name="garbled")
    with pytest.raises(edge.EdgeError):
        edge.gain_in_use(record)
    unread = edge.Record(arrays={"time": np.zeros(1)}, reads=np.zeros((0, 3)), enable_time=0.0, name="unread")
    with pytest.raises(edge.EdgeError):
        edge.gain_in_use(unread)


def test_weights_gain_of_a_record_reads_the_fallback_word():
    # The same record with gain_init in use at half the measured word reads half the gain
    ratio = 18 + 8 / 65536
    record, parameters = channel_record(18, 8)
    halved, _ = channel_record(18, 8)
    halved.reads = gains_reads(BINARY, ideal_word(ratio) // 2, measured=False, fallback=ideal_word(ratio))
    full = edge.record_weights_gain(record, parameters)
    assert full == pytest.approx(1.0, abs=2e-3)
    assert edge.record_weights_gain(halved, parameters) == pytest.approx(full / 2, rel=3e-3)


def test_paused_run_holds_lock_and_one_window():
    assert edge.SPUR_PAUSED_RUN >= 13e-6 + edge.SPUR_CYCLES * PERIOD
    assert edge.SPUR_PAUSED_RUN < edge.SPUR_RUN / 2


def sawtooth(frac, n_int, error, cycles=edge.SPUR_CYCLES, start=12345):
    ratio = n_int + frac / 65536
    ring_period = PERIOD / ratio
    residue = (frac * (np.arange(cycles) + start) % 65536) / 65536
    return error * ring_period * (1 - residue), 1 / ring_period


@pytest.mark.parametrize("start", [0, 3000, 6000])
def test_spur_of_a_gain_error_at_2_13(start):
    # A gain error e leaves a sawtooth whose fundamental, at 30.5 kHz, stands at 20 log10(e)
    values, f0 = sawtooth(8, 18, 0.01, start=start)
    assert edge.spur_dbc(values, f0, edge.SPUR_LOWEST_BIN) == pytest.approx(-40.0, abs=0.1)
    doubled, _ = sawtooth(8, 18, 0.02, start=start)
    assert edge.spur_dbc(doubled, f0, edge.SPUR_LOWEST_BIN) == pytest.approx(-40.0 + 6.02, abs=0.1)


def test_spur_of_a_gain_error_at_2_7_and_one_half():
    for frac, n_int in ((512, 28), (33024, 23)):
        values, f0 = sawtooth(frac, n_int, 0.01)
        assert edge.spur_dbc(values, f0, edge.SPUR_LOWEST_BIN) == pytest.approx(-40.0, abs=0.05)


def test_spur_window_resolves_the_2_13_tone_but_not_2_16():
    assert edge.fundamental_hz(8) * edge.SPUR_CYCLES * PERIOD >= edge.SPUR_LOWEST_BIN + 1
    assert edge.fundamental_hz(65535) * edge.SPUR_CYCLES * PERIOD < edge.SPUR_LOWEST_BIN
    assert edge.fundamental_hz(65535) == pytest.approx(250e6 / 65536)


# Lock time counts only windows on the programmed ratio

def locked_record(offset=0.0, cycles=3000, settle=1000):
    ratio = 18 + 8 / 65536
    time = np.arange(cycles) * PERIOD
    error = np.where(np.arange(cycles) < settle, 1e-9, 5e-12)
    running = np.full(cycles, ratio + offset)
    arrays = {"time": time, "phase_error": error, "preset": np.zeros(cycles), "ratio": np.full(cycles, ratio),
              "cycles": np.concatenate(([0.0], np.cumsum(running[:-1])))}
    return edge.Record(arrays=arrays, reads=np.zeros((0, 3)), enable_time=0.0, name="locked")


def test_lock_time_on_the_programmed_ratio():
    assert edge.lock_time_us(locked_record()) == pytest.approx(1063 * PERIOD * 1e6)


def test_lock_time_refuses_a_ring_on_another_fraction():
    # 4096/65536 away gains 3.9 more cycles in 64, with the phase error as small as in lock
    assert math.isnan(edge.lock_time_us(locked_record(offset=4096 / 65536)))
    record = locked_record(offset=4096 / 65536)
    running = np.where(np.arange(3000) < 2000, record.ratio[0] + 4096 / 65536, record.ratio[0])
    record.arrays["cycles"] = np.concatenate(([0.0], np.cumsum(running[:-1])))
    # A window counts once it holds fewer than 16 of those cycles
    assert edge.lock_time_us(record) == pytest.approx(2048 * PERIOD * 1e6)


def test_ratio_windows_refuse_a_garbled_record():
    record = locked_record()
    record.arrays["cycles"] = record.arrays["cycles"][:-5]
    with pytest.raises(edge.EdgeError):
        edge.ratio_windows(record)
    with pytest.raises(edge.EdgeError):
        edge.lock_time(record.time, record.phase_error, 0.0, record.preset == 0, on_ratio=np.ones(10, dtype=bool))


def test_spur_figure_of_a_channel_under_the_window_floor(monkeypatch):
    # 1 - 2^-16 with 2% of gain error: the window reads little, the sawtooth's -34 dBc stands in
    record, parameters = channel_record(18, 65535, cycles=edge.SPUR_CYCLES + 10,
                                        word=round(ideal_word(18 + 65535 / 65536) * 1.02), start=0)
    record.arrays["phase_error"] = np.full(record.time.size, 1e-12)
    record.arrays["preset"] = np.zeros(record.time.size)
    record.enable_time = -1e-6
    monkeypatch.setattr(edge, "run", lambda *args, **kwargs: replace(record, cpu_seconds=1.0))
    figures = edge.channel_figures(parameters, 18, 65535)
    assert figures["gain_source"] == "weights" and figures["paused"]
    assert not figures["resolved"]
    assert figures["gain_error_pct"] == pytest.approx(2.0, abs=0.1)
    assert figures["spur_dbc"] == pytest.approx(20 * math.log10(0.02), abs=0.1)


# The model bench's worst over the channel set

def load_bench():
    import importlib.util

    spec = importlib.util.spec_from_file_location("model_bench", edge.ROOT / "benches" / "model.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def canned(lock=10.0, error=0.2, spur=-45.0, frac=512, resolved=True):
    return {"lock_time_us": lock, "gain_error_pct": error, "gain_source": "fit", "paused": edge.paused(frac),
            "gain_measured": True, "gain_word": 20000,
            "spur_dbc": spur, "spur_window_dbc": spur, "resolved": resolved, "cpu_seconds": 1.0, "unknowns": 0}


LMS_CHANNEL = {"lock_time_us": 10.0, "lms_error_pct": -0.1, "spur_dbc": -50.0, "cpu_seconds": 1.0}


def test_channel_set_takes_the_worst_and_keeps_paused_gains_apart(monkeypatch, capsys):
    bench = load_bench()
    answers = {(23, 33024): canned(lock=12.5, error=-0.6, frac=33024), (18, 8): canned(error=3.0, spur=-31.0, frac=8)}
    monkeypatch.setattr(edge, "channel_figures",
                        lambda parameters, n, frac, **kwargs: answers.get((n, frac), canned(frac=frac)))
    result = bench.channel_set(None, LMS_CHANNEL, None, None)
    assert result == {"lms_error_pct": pytest.approx(0.6), "lock_time_us": pytest.approx(12.5),
                      "spur_dbc": pytest.approx(-31.0)}
    assert "paused_gain_error_pct = 3.000" in capsys.readouterr().out


def test_channel_set_without_a_channel_or_off_its_ratio_gives_no_figure(monkeypatch):
    bench = load_bench()

    def failing(parameters, n, frac, **kwargs):
        if (n, frac) == (28, 65535):
            raise edge.EdgeError("the ring ran 28.06250 in the spur window")
        return canned(frac=frac)

    monkeypatch.setattr(edge, "channel_figures", failing)
    assert set(bench.channel_set(None, LMS_CHANNEL, None, None)) == {"lms_error_pct"}
    monkeypatch.setattr(edge, "channel_figures", lambda parameters, n, frac, **kwargs: canned(
        lock=math.nan if frac == 8 else 10.0, frac=frac))
    assert set(bench.channel_set(None, LMS_CHANNEL, None, None)) == {"lms_error_pct", "spur_dbc"}


def test_dtc_ring_takes_the_worst_seed_and_its_own_delays(monkeypatch, capsys, tmp_path):
    from model import dtc_ring, spice

    bench = load_bench()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setattr(spice, "corner", lambda: {"name": "tt", "vdd": 0.7})
    calls = []

    # Periods of a ring with T_fixed 1 ns and a scale of 1.02 against these delays
    def fake_run(vdd, corner, code, header, netlist, name):
        calls.append((code, Path(netlist).name, Path(header).name))
        delay = {0: 150e-12, 255: 550e-12}[code]
        return {"period": 1e-9 + 1.02 * delay}

    monkeypatch.setattr(dtc_ring, "run", fake_run)
    table = [400e-12 * code / 255 for code in range(256)]
    measured = {"dtc_seed": 2, "dtc_table": table, "dtc_delay0": 150e-12}
    result = bench.dtc_ring_calibration(measured)
    assert result["cal_scale"] == pytest.approx(1.02)
    assert result["cal_fixed"] == pytest.approx(1e-9)
    assert result["cal_divide"] == dtc_ring.CAL_DIVIDE
    assert sorted(calls) == [(0, "netlist_seed2.spice", "header.spice"), (255, "netlist_seed2.spice", "header.spice")]
    assert "dtc_ring_cal_scale = 1.0200" in capsys.readouterr().out

    # Delays twice the ones the ring ran on halve the scale
    doubled = {**measured, "dtc_table": [2 * value for value in table], "dtc_delay0": 2 * 150e-12}
    assert bench.dtc_ring_calibration(doubled)["cal_scale"] == pytest.approx(0.51)
    with pytest.raises(bench.Missing):
        bench.dtc_ring_calibration({"dtc_seed": 2})


def test_spur_reads_tones_and_not_a_wander_under_the_floor():
    # A 6 kHz wander of 1 ps leaks into the lowest bins as a falling flank, and the 0.05 ps tone at
    # 200 kHz is the window's only tone
    n = np.arange(edge.SPUR_CYCLES)
    f0 = 23.3 / PERIOD
    wander = 1e-12 * np.sin(2 * np.pi * 6e3 * n * PERIOD + 0.4)
    small = 0.05e-12 * np.sin(2 * np.pi * 200e3 * n * PERIOD)
    expected = 20 * math.log10(math.pi * f0 * 0.05e-12)
    assert edge.spur_dbc(wander + small, f0, edge.SPUR_LOWEST_BIN) == pytest.approx(expected, abs=0.3)

    # The same wander at 30.5 kHz is a tone in the window and reads in full
    tone = 1e-12 * np.sin(2 * np.pi * 30.5e3 * n * PERIOD + 0.4)
    expected = 20 * math.log10(math.pi * f0 * 1e-12)
    assert edge.spur_dbc(tone + small, f0, edge.SPUR_LOWEST_BIN) == pytest.approx(expected, abs=0.1)
