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
    return ring.Job(feed(netlist, extra_ivco), list(bands), control, step, "ring_0", period=250e-12)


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
    assert "v(xvco.hold)=0.38037" in text
    assert ".ic v(xvco.vring)=0.4900 v(xvco.n1)=0 v(xvco.n2)=0 v(xvco.n3)=0.4900 v(out)=0" in text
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


# Offsets, seeds and the pairs that carry ivco

CELLS = """.subckt bias en ref vstep icp0 icp1 icp2 icp3 ibias ivco vmid vdd vss
Nbx bmir x btail vss nmos_slvt l=20n nfin=4
Nbref gate half btail vss nmos_slvt l=20n nfin=4
Nbtail btail nbias vss vss nmos_lvt l=20n nfin=2
Nsink x gate vss vss nmos_lvt l=20n nfin=8
Ngateoff gate enb vss vss nmos_lvt l=20n nfin=1
Rripple gate mirror {30e3*res_scale}
Nivco ivco mirror vss vss nmos_lvt l=20n nfin=16
Nmirroroff mirror enb vss vss nmos_lvt l=20n nfin=1
.ends bias
.subckt vco ctrl b0 b1 b2 b3 stepup stepdown ivco out vdd vss
Nd ivco ivco vdd vdd pmos_lvt l=40n nfin=32
Nf vring hold vdd vdd pmos_lvt l=40n nfin=5120
Rhold ivco hold {80e3*res_scale}
Nc vring ctrl vdd vdd pmos_lvt l=40n nfin=850
.ends vco
"""


def test_pairs_are_found_from_the_netlist_with_the_signs_that_raise_the_current():
    assert ring.ivco_pairs(CELLS) == {("bias", "Nivco"): 1, ("bias", "Nbx"): 1, ("vco", "Nd"): -1}


@pytest.mark.parametrize("missing", ["Nivco ivco", "Nbx bmir", "Nd ivco", "Rripple gate"])
def test_a_missing_pair_fails(missing):
    text = "\n".join(line for line in CELLS.splitlines() if not line.startswith(missing))
    with pytest.raises(spice.SimulationFailed):
        ring.ivco_pairs(text)


def test_offset_puts_mismatch_vt_on_one_device_of_each_pair(monkeypatch):
    monkeypatch.setenv("SIGNOFF_MISMATCH_VT", "0.015")
    raised = ring.shifts_for(CELLS, offset=1)
    lowered = ring.shifts_for(CELLS, offset=-1)
    assert raised == {("bias", "Nivco"): 0.015, ("bias", "Nbx"): 0.015, ("vco", "Nd"): -0.015}
    assert lowered == {device: -shift for device, shift in raised.items()}
    text = ring.with_shifts(CELLS, raised)
    assert "Nd ivco ivco vdd vdd pmos_lvt l=40n nfin=32 delvtrand=-0.015" in text
    assert "Nivco ivco mirror vss vss nmos_lvt l=20n nfin=16 delvtrand=0.015" in text
    assert text.count("delvtrand") == 3
    assert ring.shifts_for(CELLS) == {}
    with pytest.raises(ValueError):
        ring.shifts_for(CELLS, offset=2)
    with pytest.raises(ValueError):
        ring.shifts_for(CELLS, offset=1, seed=1)


def test_seed_draws_every_device_of_bias_and_vco_with_sigma(monkeypatch):
    monkeypatch.setenv("SIGNOFF_MISMATCH_VT", "0.015")
    first = ring.shifts_for(CELLS, seed=1)
    assert len(first) == 10 and first == ring.shifts_for(CELLS, seed=1)
    assert first != ring.shifts_for(CELLS, seed=2)
    draws = np.array([ring.seed_shifts(CELLS, seed, 0.015)[("bias", "Nsink")] for seed in range(400)])
    assert draws.std() == pytest.approx(0.015, rel=0.12)
    assert abs(draws.mean()) < 0.003


def test_a_device_that_already_carries_a_shift_fails():
    text = ring.with_shifts(CELLS, {("vco", "Nd"): 0.01})
    with pytest.raises(spice.SimulationFailed, match="already"):
        ring.with_shifts(text, {("vco", "Nd"): 0.01})
    with pytest.raises(spice.SimulationFailed, match="no device"):
        ring.with_shifts(CELLS, {("vco", "Nnone"): 0.01})


def test_header_copy_carries_the_vco_shifts(monkeypatch):
    monkeypatch.setattr("model.bias.header_lines", lambda: ["Nd_vco ivcoload ivcoload vdd vdd pmos_lvt nfin=32",
                                                           "Rhold_vco ivcoload hold_vco 80e3"])
    lines = ring.header_copy({("vco", "Nd"): -0.015, ("bias", "Nivco"): 0.015})
    assert lines == ["Nd_vco ivcoload ivcoload vdd vdd pmos_lvt nfin=32 delvtrand=-0.015",
                     "Rhold_vco ivcoload hold_vco 80e3"]


# Start state of the bias block

def test_start_state_moves_the_clocked_state_by_what_the_operating_point_moved():
    clocked = {"xbias.x": 0.36, "ivco": 0.381, "hold_vco": 0.3799}
    nominal = {"xbias.x": 0.343, "ivco": 0.380, "hold_vco": 0.3800}
    moved = {"xbias.x": 0.330, "ivco": 0.390, "hold_vco": 0.3700}
    state = ring.start_state(clocked, nominal, moved)
    assert state["xbias.x"] == pytest.approx(0.347)
    assert state["ivco"] == pytest.approx(0.391)
    assert state["hold_vco"] == 0.3700
    with pytest.raises(spice.SimulationFailed):
        ring.start_state({**clocked, "xbias.gate": 0.3}, nominal, moved)


def test_a_clocked_settle_starts_from_the_free_nodes_alone(bench):
    state = {"xbias.x": 0.35, "hold_vco": 0.38, "ivco": 0.381, "ivcoload": 0.381, "ref": 0.7, "en": 0.7,
             "icp3": 0.7, "headerdrain": 0.448, "vdd": 0.7}
    free = ring.free_nodes(state)
    assert free == {"xbias.x": 0.35, "hold_vco": 0.38, "ivco": 0.381, "ivcoload": 0.381, "ref": 0.7}
    deck = ring.settle_deck(0.7, bench, {}, 0.0, ["tran 5p 20n"], ("state", free))
    assert "Iinject" not in deck and "Rswitched" not in deck and "pulse(0.7 0 1e-09" in deck
    assert ".ic v(xbias.x)=0.35 v(hold_vco)=0.38 v(ivco)=0.381 v(ivcoload)=0.381 v(ref)=0.7" in deck


def test_a_settled_condition_takes_the_clocked_run_of_the_shifted_block(bench, monkeypatch):
    nominal = {"xbias.x": 0.340, "xbias.gate": 0.300, "ivco": 0.380, "hold_vco": 0.3800, "i(vring)": 50e-6}
    moved = {"xbias.x": 0.330, "xbias.gate": 0.310, "ivco": 0.390, "hold_vco": 0.3700, "i(vring)": 55e-6}
    clocked = {"xbias.x": 0.345, "xbias.gate": 0.302, "ivco": 0.381, "hold_vco": 0.3799}
    own = {"xbias.x": 0.336, "xbias.gate": 0.313, "ivco": 0.3905, "hold_vco": 0.3702}
    runs = []
    monkeypatch.setattr(ring, "calibration", lambda: ring.Calibration(10e3, 0.3, nominal, clocked))
    monkeypatch.setattr(ring, "shifts_for", lambda text, offset, seed: {("vco", "Nd"): 0.015 * offset} if offset else {})
    monkeypatch.setattr(ring, "with_shifts", lambda text, shifts: text)
    monkeypatch.setattr(ring, "operating_point", lambda *arguments: moved)
    monkeypatch.setattr(ring, "clocked_state", lambda vdd, netlist, start, nodes, shifts, name:
                        runs.append((start, sorted(nodes), name)) or (0.313, own))

    estimate = ring.condition(offset=1, name="edge")
    assert runs == [] and estimate.state["xbias.x"] == pytest.approx(0.335)
    settled = ring.condition(offset=1, name="edge", settled=True)
    (kind, start), nodes, name = runs[0][0], runs[0][1], runs[0][2]
    assert kind == "state" and start["xbias.x"] == pytest.approx(0.335) and name == "edge_clocked"
    assert nodes == sorted(clocked)
    assert settled.state["xbias.x"] == pytest.approx(0.336) and settled.state["ivco"] == pytest.approx(0.3905)
    assert settled.state["hold_vco"] == 0.3700 and settled.ivco == 55e-6
    assert ring.condition(name="plain", settled=True).state == pytest.approx(clocked | {"hold_vco": 0.3800})
    assert len(runs) == 1


def test_bias_conditions_name_the_header_inside_the_vco():
    values = ring.bias_conditions({"xbias.x": 0.35, "hold_vco": 0.38, "timer_vco": 0.68, "ivco": 0.38,
                                   "icp0": 0.0, "headerdrain": 0.45}, 1e-4)
    assert values == {"xbias.x": 0.35, "xvco.hold": pytest.approx(0.3801), "xvco.timer": 0.68, "ivco": 0.38}


def test_printed_values_are_read_and_a_missing_file_fails(tmp_path):
    path = tmp_path / "table.txt"
    path.write_text("v(xbias.x)[last] = 3.4e-01\ntime[last] = 1.2e-08\n")
    assert ring.printed(path) == {"v(xbias.x)[last]": 0.34, "time[last]": 1.2e-08}
    with pytest.raises(spice.SimulationFailed):
        ring.printed(tmp_path / "absent.txt")


def test_operating_values_need_the_bias_and_the_header():
    log = "xbias.x = 3.43e-01\nhold_vco = 3.79e-01\nxbias.x#di = 1\nvring#branch = -5e-05\n"
    assert ring.operating_values(log) == {"xbias.x": 0.343, "hold_vco": 0.379}
    with pytest.raises(spice.SimulationFailed):
        ring.operating_values("xbias.x = 3.43e-01\n")


# The bench's figures

def bench_module():
    import importlib.util
    from pathlib import Path
    path = Path(__file__).resolve().parent.parent / "benches" / "ring.py"
    found = importlib.util.spec_from_file_location("ring_bench", path)
    module = importlib.util.module_from_spec(found)
    found.loader.exec_module(module)
    return module


LOWS = np.array([4.6, 5.0, 5.5]) * 1e9
HIGHS = np.array([5.2, 5.7, 6.3]) * 1e9


def test_stepped_bands_extend_the_range_where_they_overlap():
    bench = bench_module()
    low, high, low_overlap, high_overlap = bench.range_ends(LOWS, HIGHS, (4.2e9, 4.75e9), (6.1e9, 7.4e9))
    assert (low, high) == (4.2e9, 7.4e9)

    # overlap over the frequency where the bands meet
    assert low_overlap == pytest.approx(0.15 / 4.675 * 100, rel=1e-6)
    assert high_overlap == pytest.approx(0.2 / 6.2 * 100, rel=1e-6)


def test_a_stepped_band_with_a_gap_leaves_the_range_at_the_band_end():
    bench = bench_module()
    low, high, low_overlap, high_overlap = bench.range_ends(LOWS, HIGHS, (4.0e9, 4.5e9), (6.4e9, 7.6e9))
    assert (low, high) == (4.6e9, 6.3e9)
    assert low_overlap == pytest.approx(-0.1 / 4.55 * 100) and high_overlap < 0


def test_a_stepped_band_on_the_wrong_side_is_refused():
    bench = bench_module()
    with pytest.raises(ring.measure.MeasureError):
        bench.range_ends(LOWS, HIGHS, (4.7e9, 5.3e9), (6.1e9, 7.4e9))


def test_offsets_must_order_the_frequencies():
    bench = bench_module()
    bench.ordered(4.1e9, 4.4e9, 4.8e9, "band 0")
    with pytest.raises(spice.SimulationFailed, match="out of order"):
        bench.ordered(4.8e9, 4.4e9, 4.1e9, "band 0")


def test_spread_over_seeds():
    bench = bench_module()
    least, most, sigma = bench.spread([4.0e9, 4.4e9, 4.2e9])
    assert (least, most) == (4.0e9, 4.4e9)
    assert sigma == pytest.approx(0.2 / 4.2 * 100)


@pytest.mark.parametrize("text, value", [("", 0), ("0", 0), ("-1", -1), ("+1", 1), ("1", 1)])
def test_offset_option(monkeypatch, text, value):
    monkeypatch.setenv("PORTEM_RING_OFFSET", text)
    assert bench_module().offset_option() == value


@pytest.mark.parametrize("text", ["2", "up", "-0.5"])
def test_a_garbled_offset_option_fails(monkeypatch, text):
    monkeypatch.setenv("PORTEM_RING_OFFSET", text)
    with pytest.raises(ValueError):
        bench_module().offset_option()


# Reading a ring bench folder

def table(points=4):
    return {"corner": "ff", "vdd": 0.735, "res_scale": 0.8, "cap_scale": 0.8, "offset": 1, "ivco": 4.1e-05,
            "controls": list(np.linspace(0.25, 0.42, points)),
            "tuning": [[6e9 + 1e8 * band - 1e8 * point for point in range(points)] for band in BANDS],
            "stepped_controls": [0.25, 0.42], "stepped": {"down": [4.4e9, 4.2e9], "up": [9.9e9, 9.1e9]}}


def test_folder_reader_finds_the_table_in_a_run_folder(tmp_path):
    import json
    place = tmp_path / "spec" / "ring" / "ff"
    place.mkdir(parents=True)
    (place / ring.TABLE).write_text(json.dumps(table()))
    data = ring.read_folder(tmp_path)
    assert data["corner"] == "ff" and data["offset"] == 1
    assert np.shape(data["tuning"]) == (16, 4)
    assert data["tuning"][15][0] == 7.5e9
    assert data["stepped"]["down"] == [4.4e9, 4.2e9] and data["stepped_controls"] == [0.25, 0.42]
    assert data == ring.read_folder(place)


@pytest.mark.parametrize("damage", ["short", "negative", "text", "missing"])
def test_folder_reader_refuses_a_garbled_table(tmp_path, damage):
    import json
    data = table()
    if damage == "short":
        data["tuning"] = data["tuning"][:15]
    elif damage == "negative":
        data["stepped"]["up"][1] = -1.0
    elif damage == "missing":
        del data["stepped"]
    text = json.dumps(data) if damage != "text" else json.dumps(data)[:-40]
    (tmp_path / ring.TABLE).write_text(text)
    with pytest.raises(spice.SimulationFailed):
        ring.read_folder(tmp_path)


def test_folder_reader_needs_one_table(tmp_path):
    with pytest.raises(spice.SimulationFailed, match="found 0"):
        ring.read_folder(tmp_path)


# Probe and main run readings

def ramp_waves(periods, start=0.0, ripple=0.0, level=0.38, slope=0.0, vdd=0.7):
    """out as in square() from start, with hold at level plus a ripple at the ring's cycle and a slope,
    vring at 0.49 V and ivco at 0.38 V, on a 1 ps grid."""
    t, out, _ = square(periods, vdd)
    t = t + start
    grid = np.arange(t[0], t[-1], 1e-12)
    wave = np.interp(grid, t, out)
    phase = np.interp(grid, np.concatenate(([0.0], np.cumsum(periods))) + start,
                      np.arange(len(periods) + 1), right=len(periods))
    hold = level + ripple * np.sin(2 * np.pi * phase) + slope * (grid - grid[0])
    return grid, wave, np.full_like(grid, 0.49), hold, np.full_like(grid, 0.38)


def test_probe_reads_the_cycle_and_the_levels_over_whole_cycles():
    t, out, vring, hold, _ = ramp_waves(np.full(12, 200e-12), ripple=50e-6)
    vring_mean, hold_mean, period, last = ring.probe_levels(t, out, vring, hold, 0.7, "probe")
    assert period == pytest.approx(200e-12, rel=1e-6)
    assert hold_mean == pytest.approx(0.38, abs=0.5e-6)
    assert vring_mean == pytest.approx(0.49)
    assert last == hold[-1]


def test_a_probe_too_short_to_read_fails():
    t, out, vring, hold, _ = ramp_waves(np.full(5, 200e-12))
    with pytest.raises(spice.SimulationFailed, match="rising edges"):
        ring.probe_levels(t, out, vring, hold, 0.7, "probe")


def test_main_windows_follow_the_probe_cycle(bench):
    fast = job(bench)
    fast.period = 140e-12
    slow = job(bench)
    slow.period = 280e-12
    assert slow.windows[-1][1] - ring.SETTLE == pytest.approx(2 * (fast.windows[-1][1] - ring.SETTLE))
    assert slow.windows[0][1] - ring.SETTLE == pytest.approx(ring.MARGIN * 280e-12 * (ring.READ + ring.SPARE))
    fast.period = None
    with pytest.raises(spice.SimulationFailed):
        fast.windows


def write_table(path, t, waves):
    columns = []
    for wave in waves:
        columns += [t, wave]
    np.savetxt(path, np.column_stack(columns))


def test_main_run_reads_each_band_and_the_moves_of_hold_and_ivco(bench, tmp_path):
    single = job(bench, bands=[0, 1], control=0.42)
    single.period = 200e-12
    end = single.windows[-1][1]

    # band 0 at 200 ps and band 1 at 190 ps, and hold 3 uV high falling by 2 uV over the run
    first = int(np.ceil(single.windows[0][1] / 200e-12))
    periods = np.concatenate((np.full(first, 200e-12), np.full(int(end / 190e-12) + 4, 190e-12)))
    t, out, _, hold, ivco = ramp_waves(periods, level=0.3795 + 3e-6, slope=-2e-6 / end)
    supply = np.full_like(t, 10e-3)
    write_table(tmp_path / "ring_0.txt", t, [out, supply, hold, ivco])
    reading = ring.read_job(tmp_path, single, 0.7)
    assert reading.frequency == pytest.approx([1 / 200e-12, 1 / 190e-12], rel=1e-4)
    assert reading.current == pytest.approx([10e-3, 10e-3])
    assert 1e-6 < reading.hold_error < 3.1e-6
    assert reading.hold_drift is None or reading.hold_drift < 0


def test_long_main_run_gives_the_drift_with_its_sign(bench, tmp_path):
    sweep = job(bench)
    sweep.period = 250e-12
    end = sweep.windows[-1][1]
    t, out, _, hold, ivco = ramp_waves(np.full(int(end / 150e-12) + 4, 150e-12), level=0.3795, slope=-4e-6 / end)
    keep = t <= float(f"{end:.6e}") - 1e-15
    t, out, hold, ivco = t[keep], out[keep], hold[keep], ivco[keep]
    write_table(tmp_path / "ring_0.txt", t, [out, np.full_like(t, 1e-3), hold, ivco + 1e-6 * t / end])
    reading = ring.read_job(tmp_path, sweep, 0.7)
    span = end - ring.SETTLE - ring.PERIOD
    assert reading.hold_drift == pytest.approx(-4e-6 * span / end, rel=0.02)
    assert reading.ivco_drift == pytest.approx(1e-6 * span / end, rel=0.02)


def test_a_garbled_main_table_fails(bench, tmp_path):
    sweep = job(bench)
    (tmp_path / "ring_0.txt").write_text("0 0.1 0 0.2\n1e-12 nonsense\n")
    with pytest.raises(spice.SimulationFailed):
        ring.read_job(tmp_path, sweep, 0.7)
    (tmp_path / "ring_0.txt").unlink()
    with pytest.raises(spice.SimulationFailed):
        ring.read_job(tmp_path, sweep, 0.7)


def fake_runs(monkeypatch, corner="tt"):
    """The bench's runs replaced by a ring whose frequency is 4.6 GHz + 0.25 GHz a band, 8% lower at the
    window's top, 5% lower stepped down and higher stepped up, and 10% higher with the offset +1."""
    monkeypatch.setenv("SIGNOFF_CORNER", corner)

    def condition(offset=0, seed=None, extra_ivco=0.0, name="ring", settled=False):
        ivco = 50e-6 * (1 + 0.1 * offset) + extra_ivco
        return ring.Condition(offset=offset, seed=seed, extra_ivco=extra_ivco, netlist="cells.spice",
                              state={"hold_vco": 0.38 - 0.05 * extra_ivco / 50e-6}, ivco=ivco)

    def execute(jobs, width=2):
        readings = {}
        for job in jobs:
            scale = (1 - 0.08 * (job.control - 0.25) / 0.17) * (1 + 0.1 * job.feed.offset)
            scale *= {0: 1.0, -1: 0.95, 1: 1.05}[job.step] * (1 + 0.01 * (job.feed.seed or 0))
            frequency = np.array([(4.6e9 + 0.25e9 * band) * scale for band in job.bands])
            readings[job.name] = ring.Reading(frequency, np.full(len(job.bands), 0.01), 1e-6, -2e-6, 0.5e-6)
        return readings

    monkeypatch.setattr(ring, "condition", condition)
    monkeypatch.setattr(ring, "execute", execute)


def figures(text):
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", text)}


def test_bench_prints_the_range_ends_with_the_step_and_the_offsets(bench, monkeypatch, capsys):
    fake_runs(monkeypatch)
    module = bench_module()
    monkeypatch.setattr(module.spice, "cpu_minutes", lambda: 1.0)
    assert module.main() == 0
    printed = figures(capsys.readouterr().out)
    bottom, top = 4.6 * 0.92 * 0.95, (4.6 + 3.75) * 1.05
    assert printed["fmin_ghz"] == pytest.approx(bottom, abs=1e-4)
    assert printed["fmax_ghz"] == pytest.approx(top, abs=1e-4)
    assert printed["fmin_nominal_ghz"] == pytest.approx(4.6 * 0.92, abs=1e-4)
    assert printed["fmin_offset_ghz"] == pytest.approx(bottom * 1.1, abs=1e-4)
    assert printed["fmax_offset_ghz"] == pytest.approx(top * 0.9, abs=1e-4)
    assert printed["fmin_offset_lowered_ghz"] == pytest.approx(bottom * 0.9, abs=1e-4)
    assert printed["kf_b00"] == pytest.approx(-0.08 / 0.17 / 0.96, rel=1e-3)
    assert printed["seed_fmin_high_ghz"] == pytest.approx(bottom * 1.04, abs=1e-4)
    assert printed["hold_drift_uv"] == -2.0 and printed["start_drift_ppm"] == pytest.approx(2e-6 * 20 * 1e6, rel=0.05)
    assert printed["cpu_minutes"] == 1.0
    data = ring.read_folder(bench.parent)
    assert data["stepped"]["down"] == pytest.approx([4.6e9 * 0.95, 4.6e9 * 0.92 * 0.95])


def test_bench_runs_no_seeds_away_from_tt(bench, monkeypatch, capsys):
    fake_runs(monkeypatch, "ff")
    module = bench_module()
    assert module.main() == 0
    text = capsys.readouterr().out
    assert "seed_fmin_low_ghz" not in text and "the seed run is at tt only" in text


def test_bench_fails_when_an_offset_moves_the_wrong_way(bench, monkeypatch, capsys):
    fake_runs(monkeypatch)
    original = ring.condition
    def swapped(offset=0, seed=None, extra_ivco=0.0, name="ring", settled=False):
        return original(-offset, seed, extra_ivco, name, settled)

    monkeypatch.setattr(ring, "condition", swapped)
    with pytest.raises(spice.SimulationFailed, match="out of order"):
        bench_module().main()


def test_the_legs_source_nodes_stay_free(monkeypatch):
    monkeypatch.setattr("model.bias.header_lines", lambda: [
        "Nd_vco ivcoload ivcoload dsource_vco vdd pmos_lvt nfin=125",
        "Nf_vco headerdrain hold_vco fsource_vco vdd pmos_lvt nfin=4250", "Rf_vco vdd fsource_vco 8.8"])
    assert ring.leg_sources() == {"fsource_vco"}
    values = ring.bias_conditions({"hold_vco": 0.32, "dsource_vco": 0.66, "fsource_vco": 0.64, "ivco": 0.3})
    assert values == {"xvco.hold": 0.32, "xvco.dsource": 0.66, "ivco": 0.3}
