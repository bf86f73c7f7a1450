import importlib.util
import re
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("dtc_bench", ROOT / "benches" / "dtc.py")
dtc = importlib.util.module_from_spec(spec)
spec.loader.exec_module(dtc)

VDD = 0.7


@pytest.fixture
def netlist(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt dtc in out c0 c1 c2 c3 c4 c5 c6 c7 vdd vss\n"
                     "Nc0_0 y0_0 cb0 vss vss nmos_lvt\nNj0n cp0 cb0 vss vss nmos_lvt\n"
                     "Nc7_3 y7_3 cb7 vss vss nmos_lvt\nNj7n cp7 cb7 vss vss nmos_lvt\n.ends dtc\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(cells))
    return cells


def control(text):
    return text[text.index(".control"):].splitlines()


# codes

def test_sweep_covers_every_carry():
    codes = dtc.sweep_codes()
    assert len(codes) == 28
    assert codes == sorted(set(codes))
    assert set(range(9)) <= set(codes)
    for carry in list(range(16, 65, 8)) + [64, 128, 192]:
        assert {carry - 1, carry} <= set(codes)
    assert {2 ** bit for bit in range(dtc.BITS)} <= set(codes)
    assert codes[0] == 0 and codes[-1] == dtc.CODES - 1


# figures

def line(codes, first=150e-12, lsb=1.5e-12):
    return first + lsb * np.array(codes, dtype=float)


def test_figures_of_an_ideal_converter():
    codes = dtc.sweep_codes()
    result = dtc.figures(codes, line(codes))
    assert result["range_ps"] == pytest.approx(255 * 1.5, rel=1e-9)
    assert result["lsb_ps"] == pytest.approx(1.5, rel=1e-9)
    assert result["delay0_ps"] == pytest.approx(150, rel=1e-9)
    assert result["dnl_max_lsb"] == pytest.approx(0, abs=1e-9)
    assert result["inl_max_lsb"] == pytest.approx(0, abs=1e-9)
    assert result["monotonic"] == 1
    assert result["bit7_ps"] == pytest.approx(128 * 1.5, rel=1e-9)


def test_a_step_back_at_the_carry_shows():
    codes = dtc.sweep_codes()
    delays = line(codes)
    delays[codes.index(192):-1] -= 3e-12
    result = dtc.figures(codes, delays)
    assert result["monotonic"] == 0
    assert result["dnl_max_lsb"] == pytest.approx(2, rel=1e-6)


def test_dnl_counts_unit_steps_alone():
    # the jump from 64 to 127 spans 63 codes and must not count as one step
    codes = dtc.sweep_codes()
    delays = line(codes)
    delays[codes.index(127):] += 6e-12
    delays[-1] -= 6e-12
    result = dtc.figures(codes, delays)
    assert result["dnl_max_lsb"] == pytest.approx(0, abs=1e-9)
    assert result["inl_max_lsb"] > 3


# deck

def test_deck_settles_instead_of_uic(netlist):
    text = dtc.deck(VDD, 192, "table.txt", 1e-9, False, netlist)
    lines = control(text)
    assert not any("uic" in entry for entry in lines)
    settle = next(index for index, entry in enumerate(lines) if entry.startswith("optran 0 0 0 "))
    tran = next(index for index, entry in enumerate(lines) if entry.startswith("tran "))
    assert settle < tran
    step, stop = (float(word) for word in lines[tran].split()[1:3])
    assert step == dtc.STEP
    assert lines[tran].split()[4] == lines[tran].split()[1]
    assert stop == pytest.approx(dtc.RISE + 1e-9)


def test_stop_conditions(netlist):
    short = control(dtc.deck(VDD, 5, "table.txt", 1e-9, False, netlist))
    whole = control(dtc.deck(VDD, 255, "table.txt", 1e-9, True, netlist))
    assert f"stop when v(out) > {dtc.HIGH * VDD:g}" in short
    assert f"stop when time > {dtc.RISE + dtc.PERIOD:g} when v(out) > {dtc.HIGH * VDD:g}" in whole
    tran = next(entry for entry in whole if entry.startswith("tran "))
    assert float(tran.split()[2]) == pytest.approx(dtc.RISE + dtc.PERIOD + 1e-9)


def test_the_whole_period_takes_its_own_step(netlist):
    whole = control(dtc.deck(VDD, 255, "table.txt", 1e-9, True, netlist, dtc.PERIOD_STEP))
    tran = next(entry for entry in whole if entry.startswith("tran ")).split()
    assert float(tran[1]) == float(tran[4]) == dtc.PERIOD_STEP


def test_every_input_through_a_kit_inverter(netlist):
    text = dtc.deck(VDD, 0b10100101, "table.txt", 1e-9, False, netlist)
    for bit in range(dtc.BITS):
        level = float(re.search(rf"(?m)^Vk{bit} k{bit} 0 (\S+)$", text).group(1))
        assert level == pytest.approx(0 if 0b10100101 >> bit & 1 else VDD)
        assert re.search(rf"(?m)^Xk{bit} 0 vdd k{bit} c{bit} INVx1_ASAP7_75t_L$", text)
    assert re.search(r"(?m)^Xclk2 0 vdd clkb in INVx2_ASAP7_75t_L$", text)
    assert re.search(r"(?m)^Xfb2 0 vdd fbb fb INVx1_ASAP7_75t_L$", text)
    assert re.search(r"(?m)^Xdut in out c0 c1 c2 c3 c4 c5 c6 c7 vdtc 0 dtc$", text)


def test_rest_levels_follow_the_code(netlist):
    text = dtc.deck(VDD, 0b10000001, "table.txt", 1e-9, False, netlist)
    levels = dict(re.findall(r"v\(([^)]+)\)=(\S+)", re.search(r"(?m)^\.ic .*$", text).group(0)))
    assert float(levels["xdut.y0_0"]) == VDD and float(levels["xdut.y7_3"]) == VDD
    assert float(levels["xdut.cp0"]) == VDD and float(levels["xdut.cb0"]) == 0
    assert float(levels["up"]) == 0 and float(levels["dn"]) == 0
    quiet = dtc.deck(VDD, 0, "table.txt", 1e-9, False, netlist)
    levels = dict(re.findall(r"v\(([^)]+)\)=(\S+)", re.search(r"(?m)^\.ic .*$", quiet).group(0)))
    assert float(levels["xdut.y7_3"]) == 0


# measurements

def ramp(t, at, rise=10e-12, fall_at=None):
    wave = np.clip((t - at) / rise + 0.5, 0, 1)
    if fall_at is not None:
        wave = wave - np.clip((t - fall_at) / rise + 0.5, 0, 1)
    return VDD * wave


def part(delays):
    t = np.arange(0, 4.6e-9, 0.5e-12)
    rises = [dtc.RISE, dtc.RISE + dtc.PERIOD]
    vin = sum(ramp(t, rise, fall_at=rise + dtc.PERIOD / 2) for rise in rises)
    vout = sum(ramp(t, rise + late, fall_at=rise + dtc.PERIOD / 2 + 50e-12) for rise, late in zip(rises, delays))
    return np.column_stack([t, vin, vout, np.zeros_like(t)])


def test_delay_of_each_edge():
    wave = part([300e-12, 301e-12])
    assert dtc.delay(wave, VDD, 255) == pytest.approx(300e-12, abs=1e-15)
    assert dtc.delay(wave, VDD, 255, dtc.RISE + dtc.PERIOD) == pytest.approx(301e-12, abs=1e-15)


def test_slew_of_the_first_edge():
    assert dtc.slew(part([300e-12, 301e-12]), VDD) == pytest.approx(6e-12, abs=1e-15)


def test_no_edge_is_an_error():
    wave = part([300e-12, 301e-12])
    wave[:, 2] = 0
    with pytest.raises(dtc.measure.MeasureError):
        dtc.delay(wave, VDD, 7)


# the calibration ring

from model import dtc_ring  # noqa: E402


def ring_waves(delay=150e-12, period=1000e-12, divide=2, cycles=3, pass_delay=10e-12):
    """ref, dtc_in, dtc_out and cal_clk of an ideal ring; dtc_in is high until dtc_out rises."""
    t = np.arange(0, dtc_ring.CAL_RISE + 4 * period, 0.25e-12)
    ref = ramp(t, dtc_ring.REFERENCE_RISE)
    first = dtc_ring.REFERENCE_RISE + pass_delay
    rises = [first + cycle * period for cycle in range(cycles)]
    dtc_in = sum(ramp(t, rise, fall_at=rise + delay + 30e-12) for rise in rises)
    dtc_out = sum(ramp(t, rise + delay, fall_at=rise + delay + 100e-12) for rise in rises)
    toggles = [rise + delay + 40e-12 for rise in rises][::divide // 2]
    cal_clk = sum(ramp(t, at) * (-1) ** index for index, at in enumerate(toggles))
    return t, ref, dtc_in, dtc_out, cal_clk


def test_ring_timing_of_an_ideal_ring():
    timing = dtc_ring.ring_timing(*ring_waves(), VDD)
    assert timing["delay"] == pytest.approx(150e-12, abs=1e-15)
    assert timing["period"] == pytest.approx(1000e-12, abs=1e-15)
    assert timing["divide"] == pytest.approx(2, abs=1e-6)
    assert timing["pass_delay"] == pytest.approx(10e-12, abs=1e-15)
    assert timing["in_rise"] == pytest.approx(6e-12, abs=1e-15)


def test_ring_timing_sees_a_divider_of_four():
    timing = dtc_ring.ring_timing(*ring_waves(divide=4), VDD)
    assert timing["divide"] == pytest.approx(4, abs=1e-6)
    with pytest.raises(dtc.measure.MeasureError):
        dtc_ring.check_divide(timing)
    assert dtc_ring.check_divide(dtc_ring.ring_timing(*ring_waves(), VDD))["divide"] == pytest.approx(2, abs=1e-6)


def test_a_dead_ring_fails():
    t, ref, dtc_in, dtc_out, cal_clk = ring_waves(cycles=1)
    with pytest.raises(dtc.measure.MeasureError):
        dtc_ring.ring_timing(t, ref, dtc_in, dtc_out, cal_clk, VDD)


def test_a_garbled_ring_table_fails():
    t, ref, dtc_in, dtc_out, cal_clk = ring_waves()
    dtc_in = dtc_in.astype(object)
    dtc_in[5] = "nan?"
    with pytest.raises(dtc.measure.MeasureError):
        dtc_ring.ring_timing(t, ref, dtc_in, dtc_out, cal_clk, VDD)


def test_calibration_of_a_ring_that_follows_the_dtc():
    result = dtc_ring.calibration({0: 1000e-12, 255: 1400e-12}, {0: 150e-12, 255: 550e-12})
    assert result["cal_scale"] == pytest.approx(1, abs=1e-12)
    assert result["cal_fixed"] == pytest.approx(850e-12, abs=1e-18)
    assert result["cal_divide"] == dtc_ring.CAL_DIVIDE


def test_calibration_sees_a_ring_half_a_percent_steep():
    result = dtc_ring.calibration({0: 1000e-12, 255: 1402e-12}, {0: 150e-12, 255: 550e-12})
    assert result["cal_scale"] == pytest.approx(1.005, abs=1e-12)
    assert result["cal_fixed"] == pytest.approx(1000e-12 - 1.005 * 150e-12, abs=1e-18)


def test_a_dtc_left_unreset_fails_the_row():
    # later edges at code 255 come 110 ps early, as with the first, short chain
    timings = {0: {"period": 1000e-12, "pass_delay": 9e-12, "in_rise": 7e-12},
               255: {"period": 1290e-12, "pass_delay": 9e-12, "in_rise": 7e-12}}
    result = dtc.ring_summary(timings, {0: 150e-12, 255: 550e-12})
    assert result["cal_scale"] == pytest.approx(0.725, abs=1e-12)
    assert result["cal_scale_error_pct"] > 0.5


def test_calibration_rejects_swapped_codes_and_missing_values():
    with pytest.raises(dtc.measure.MeasureError):
        dtc_ring.calibration({0: 1000e-12, 255: 1400e-12}, {0: 550e-12, 255: 150e-12})
    with pytest.raises(dtc.measure.MeasureError):
        dtc_ring.calibration({0: 1000e-12}, {0: 150e-12, 255: 550e-12})
    with pytest.raises(dtc.measure.MeasureError):
        dtc_ring.calibration({0: float("nan"), 255: 1400e-12}, {0: 150e-12, 255: 550e-12})


def test_quantisation_of_one_count_in_each():
    # 1024 cycles of 4 ns over 2 ns and 2.8 ns give 2048 and 1462.86 counts
    error = dtc_ring.quantisation({0: 1e-9, 255: 1.4e-9}, divide=2)
    assert error == pytest.approx(2 / (2048 - 4096 / 2.8) + 2.8 / 4096 - 1 / 2048, rel=1e-12)
    assert dtc_ring.quantisation({0: 1e-9, 255: 1.4e-9}, divide=4) == pytest.approx(2 * error, rel=0.02)
    with pytest.raises(dtc.measure.MeasureError):
        dtc_ring.quantisation({0: 1.4e-9, 255: 1e-9})


def test_ring_summary_of_the_bench():
    timings = {0: {"period": 1000e-12, "pass_delay": 9e-12, "in_rise": 7e-12},
               255: {"period": 1398e-12, "pass_delay": 10e-12, "in_rise": 6e-12}}
    result = dtc.ring_summary(timings, {0: 150e-12, 255: 550e-12})
    assert result["cal_scale"] == pytest.approx(0.995, abs=1e-12)
    assert result["cal_scale_error_pct"] == pytest.approx(0.5, abs=1e-9)
    assert result["cal_clk_mhz"] == pytest.approx(1e3 / dtc_ring.CAL_DIVIDE, rel=1e-12)
    assert result["pass_delay_ps"] == pytest.approx(10, abs=1e-9)
    assert result["in_rise_ps"] == pytest.approx(7, abs=1e-9)


def test_ring_deck(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt dtc in out c0 c1 c2 c3 c4 c5 c6 c7 vdd vss\nNc7_3 y7_3 cb7 vss vss nmos_lvt\n.ends dtc\n")
    text = dtc_ring.deck(VDD, "tt", 255, "ring.txt", tmp_path / "header.spice", netlist)
    assert "dtc_ring.sp" not in text and f'.include "{netlist}"' in text
    assert re.search(r"(?m)^Xring ref cal out dtc_in cal_clk vdd 0 dtc_ring$", text)
    assert re.search(r"(?m)^Rcal cal_source cal 1000$", text)
    period, _ = dtc_ring.guess("tt", 255)
    look_from = dtc_ring.REFERENCE_RISE + 1.5 * period
    assert f"stop when time > {look_from:g} when v(dtc_in) > {dtc_ring.HIGH * VDD:g}" in control(text)
    levels = dict(re.findall(r"v\(([^)]+)\)=(\S+)", re.search(r"(?m)^\.ic .*$", text).group(0)))
    assert float(levels["xdut.y7_3"]) == VDD and float(levels["cal"]) == 0


def test_ring_calibration_takes_given_delays_or_the_first_edges(monkeypatch):
    runs = []

    def fake_run(vdd, corner, code, header, netlist, name):
        runs.append((corner, code, name))
        return {"period": {0: 1000e-12, 255: 1400e-12}[code], "delay": {0: 152e-12, 255: 552e-12}[code]}

    monkeypatch.setattr(dtc_ring, "run", fake_run)
    corner = {"name": "ss", "vdd": 0.665}
    own = dtc_ring.ring_calibration("cells.spice", "header.spice", corner)
    assert own["cal_scale"] == pytest.approx(1, abs=1e-12)
    assert own["cal_fixed"] == pytest.approx(848e-12, abs=1e-18)
    given = dtc_ring.ring_calibration("cells.spice", "header.spice", corner, {0: 150e-12, 255: 548e-12})
    assert given["cal_scale"] == pytest.approx(400 / 398, rel=1e-12)
    assert given["cal_fixed"] == pytest.approx(1000e-12 - 400 / 398 * 150e-12, abs=1e-18)
    assert given["cal_divide"] == dtc_ring.CAL_DIVIDE
    assert runs[:2] == [("ss", 0, "dtc_ring"), ("ss", 255, "dtc_ring")]
