import re

import numpy as np
import pytest

from model import ring, spice

BANDS = list(range(16))


def square(periods, vdd=0.7, ramp=5e-12):
    """out with straight ramps, rising through vdd / 2 after each of the given periods, and a flat supply current."""
    rises = np.concatenate(([0.0], np.cumsum(periods)))
    lengths = np.append(periods, periods[-1])
    t, out = [], []
    for rise, length in zip(rises, lengths):
        t += [rise - ramp / 2, rise + ramp / 2, rise + length / 2 - ramp / 2, rise + length / 2 + ramp / 2]
        out += [0.0, vdd, vdd, 0.0]
    t = np.array(t)
    return t, np.array(out), np.full_like(t, 10e-3)


@pytest.fixture
def bench(tmp_path, monkeypatch):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt vco ctrl b0 b1 b2 b3 stepup stepdown ivco out vdd vss\n.ends vco\n")
    monkeypatch.setenv("SIGNOFF_MISMATCH_VT", "0.015")
    header = tmp_path / "header.spice"
    header.write_text("* tt\n")
    for name, value in {"SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "0.7", "SIGNOFF_TEMP": "25",
                        "SIGNOFF_RES_SCALE": "1", "SIGNOFF_CAP_SCALE": "1", "SIGNOFF_DIR": str(tmp_path),
                        "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist)}.items():
        monkeypatch.setenv(name, value)

    return netlist


def feed(netlist, extra_ivco=0.0):
    state = {"xbias.x": 0.35, "xbias.gate": 0.31, "ivco": 0.38, "hold_vco": 0.3795, "timer_vco": 0.68, "en": 0.7}
    return ring.Condition(extra_ivco=extra_ivco, netlist=str(netlist), state=state, ivco=50e-6)


def test_settling_follows_the_bits_turned_over():
    assert ring.settling(BANDS) == [0, 2, 4, 2, 6, 2, 4, 2, 8, 2, 4, 2, 6, 2, 4, 2]
    assert ring.settling([15]) == [0]


def test_windows_follow_each_other_and_hold_every_cycle():
    windows = ring.schedule(BANDS)
    assert windows[0][0] == ring.SETTLE
    for (_, end), (start, _) in zip(windows, windows[1:]):
        assert start == end
    for band, cycles, (start, end) in zip(BANDS, ring.settling(BANDS), windows):
        slowest = ring.PERIOD_BOTTOM + (ring.PERIOD_TOP - ring.PERIOD_BOTTOM) * band / 15
        assert end - start == pytest.approx((cycles + ring.READ + ring.SPARE) * slowest)


def test_bit_sources_step_at_the_window_starts():
    windows = ring.schedule(BANDS)
    line = ring.bit_source(3, BANDS, windows, 0.7)
    values = [float(value) for value in re.search(r"pwl\((.*)\)", line).group(1).split()]
    times, levels = values[0::2], values[1::2]

    assert levels == [0.0, 0.0, 0.7]
    assert times[1] == pytest.approx(windows[8][0])
    assert times[2] == pytest.approx(windows[8][0] + ring.EDGE)


def test_read_takes_the_last_pair_of_cycles():
    periods = np.array([130e-12, 125e-12] + [100.3e-12, 100.0e-12] * 4)
    t, out, supply = square(periods)
    window = (t[0], t[-1])
    frequency, current = ring.read_band(t, out, supply, window, 4, 0.7, "test")
    assert frequency == pytest.approx(2 / 200.3e-12, rel=1e-4)
    assert current == pytest.approx(10e-3)


def test_read_refuses_a_short_window():
    t, out, supply = square(np.full(6, 100e-12))
    with pytest.raises(spice.SimulationFailed, match="too few"):
        ring.read_band(t, out, supply, (t[0], t[-1]), 8, 0.7, "band 8 at ctrl 0.420 V")


def job(netlist, bands=BANDS, control=0.25, step=0, extra_ivco=0.0):
    return ring.Job(feed(netlist, extra_ivco), list(bands), control, step, "ring_0")


def ring_state():
    return {"xvco.vring": 0.49, "xvco.n1": 0.1, "out": 0.7}


def test_main_deck_feeds_the_bits_through_resistors(bench):
    text = ring.main_deck(job(bench), 0.7, ring_state(), 0.0)
    for bit in range(4):
        assert f"Rb{bit} b{bit}source b{bit} {{1000*res_scale}}" in text
        assert not re.search(rf"(?m)^V\S* b{bit} ", text)
    assert text.count("tran ") == 1
    assert "save out vsupply#branch xvco.hold ivco" in text
    assert text.index("save out") < text.index("tran ")


def test_main_deck_feeds_the_ring_from_the_bias_block_with_the_filter_free(bench):
    text = ring.main_deck(job(bench), 0.7, ring_state(), 2e-6)
    assert re.search(r"(?m)^Xbias en ref vstep icp0 icp1 icp2 icp3 ibias ivco vmid vdd vss bias$", text)
    assert not re.search(r"(?im)^[VIBER]\S*\s+(\S+\s+)?(xvco\.hold|ivco)\s", text.replace("Civco", "*"))
    assert "v(xvco.hold)=0.379502" in text and "v(xvco.vring)=0.49" in text and " uic" not in text


def test_probe_deck_starts_hold_above_its_level_by_the_kick(bench):
    text = ring.probe_deck(job(bench), 0.7, 870e-6, ["xvco.vring", "out"])
    assert "v(xvco.hold)=0.38037" in text and "v(xvco.n2)=0.7" in text
    assert "wrdata ring_0_probe_waves.txt v(out) v(xvco.vring) v(xvco.hold)" in text


def test_extra_ivco_is_drawn_from_ivco(bench):
    text = ring.main_deck(job(bench, extra_ivco=1e-6), 0.7, ring_state(), 0.0)
    assert re.search(r"(?m)^Iextra ivco 0 1\.000000e-06$", text)
    assert "Iextra" not in ring.main_deck(job(bench), 0.7, ring_state(), 0.0)


def test_step_drives_one_leg_at_a_time(bench):
    up = ring.main_deck(job(bench, step=1), 0.7, ring_state(), 0.0)
    assert "Vstepup stepupsource 0 0.7" in up and "Vstepdown stepdownsource 0 0\n" in up
    down = ring.main_deck(job(bench, step=-1), 0.7, ring_state(), 0.0)
    assert "Vstepup stepupsource 0 0\n" in down and "Vstepdown stepdownsource 0 0.7" in down
    with pytest.raises(ValueError):
        ring.step_levels(2, 0.7)
