import importlib.util
import re
from pathlib import Path

import numpy as np
import pytest

from model import measure, spice
from model import pump_transfer as transfer

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("loop", ROOT / "benches" / "loop.py")
loop = importlib.util.module_from_spec(spec)
spec.loader.exec_module(loop)

PERIOD_VCO = 170.8e-12
LSB = 1.55e-12
DELAY0 = 174e-12

# the fraction on which this ring period locks
FRAC = round((loop.PERIOD / PERIOD_VCO - 23) * 65536)


def plan(gain=PERIOD_VCO / LSB, frac=FRAC, last_edge=-2.9e-9):
    return loop.ten_cycle_plan(PERIOD_VCO, last_edge, 23, frac, gain, DELAY0, LSB)


def test_plan_puts_ref_d_on_the_divider_edges():
    result = plan()
    references = np.array(result["references"])
    assert np.allclose(np.diff(references), loop.PERIOD)
    aligned = references[result["aligned"]:result["aligned"] + result["divider"].size]
    accumulator, codes = 0, [PERIOD_VCO / LSB]
    for _ in range(result["divider"].size - 1):
        accumulator = (accumulator + FRAC) & 0xFFFF
        codes.append(PERIOD_VCO / LSB * (1 - accumulator / 65536))
    ref_d = aligned + DELAY0 + np.array(codes) * LSB
    assert np.max(np.abs(ref_d - result["divider"])) < 0.1e-12
    assert result["spread"] < 0.1e-12


def test_plan_spread_shows_a_wrong_dtc_gain():
    assert plan(gain=1.05 * PERIOD_VCO / LSB)["spread"] > 3e-12


def test_plan_moduli_follow_the_carries():
    result = plan(frac=49152)
    assert result["moduli"][:4] == [23, 24, 24, 24]
    assert np.allclose(np.diff(result["divider"])[:4], np.array([23, 23, 24, 24]) * PERIOD_VCO)


def test_plan_releases_before_the_first_aligned_edge():
    result = plan()
    assert result["references"][0] >= 0.3e-9
    assert 0 < result["rst"] < result["release"] < result["divider"][0]


def test_next_phase_carries_the_reference_across_runs():
    assert loop.next_phase(1.2e-9, 8.0373e-9) == pytest.approx(1.2e-9 - 0.0373e-9)
    assert loop.next_phase(0.5e-9, 4.6e-9) == pytest.approx(3.9e-9)


def test_reference_that_starts_high():
    text = loop.supplies(0.7, [-1.0e-9, 3.0e-9])
    points = text.split("pwl(")[1]
    assert points.split()[0:2] == ["+", "0"] and points.split()[2] == "0.7"
    low = loop.supplies(0.7, [-3.0e-9, 1.0e-9]).split("pwl(")[1].split()
    assert low[2] == "0"


def test_control_input_goes_through_a_resistor():
    text = loop.control_input("preset", [(0, 0.7), (3e-9, 0)])
    assert "Rpreset preset_source preset 1000" in text
    assert "pwl(0 0.7 3.000000e-09 0.7 3.020000e-09 0)" in text


def test_listed_nodes_leave_out_internal_nodes():
    text = ("Here are the vectors currently active:\n"
            "    xip.xbias.x         : voltage, real, 23 long\n"
            "    n.xip.xbias.namir#di: voltage, real, 23 long\n"
            "    xip.xpfd.xsample.x_pm_dffhqnx1_asap7_75t_l%qn.9: voltage, real, 23 long\n"
            "    vsupply#branch      : current, real, 23 long\n")
    assert spice.listed_nodes(text, "deck") == ["xip.xbias.x", "xip.xpfd.xsample.x_pm_dffhqnx1_asap7_75t_l%qn.9"]
    with pytest.raises(spice.SimulationFailed):
        spice.listed_nodes("no vectors\n", "deck")


def test_snapshot_round_trip(tmp_path):
    table = tmp_path / "state.txt"
    table.write_text("v(xip.ctrl)[last] = 3.355000e-01\nv(div_clk)[last] = 7.000000e-01\n")
    values = spice.read_snapshot(table, ["xip.ctrl", "div_clk"])
    assert values == {"xip.ctrl": 0.3355, "div_clk": 0.7}
    assert spice.initial_conditions(values) == ".ic v(xip.ctrl)=0.3355 v(div_clk)=0.7"
    lines = spice.snapshot_lines(["a"] * 41, "state.txt")
    assert lines[1].endswith("> state.txt") and lines[2].endswith(">> state.txt")


def test_snapshot_missing_a_node_fails(tmp_path):
    table = tmp_path / "state.txt"
    table.write_text("v(xip.ctrl)[last] = 3.355000e-01\ngarbled line\n")
    with pytest.raises(spice.SimulationFailed, match="lacks 1 nodes"):
        spice.read_snapshot(table, ["xip.ctrl", "div_clk"])
    with pytest.raises(spice.SimulationFailed, match="was not written"):
        spice.read_snapshot(tmp_path / "absent.txt", ["xip.ctrl"])


def settling_deck(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    tuning = np.polyfit(loop.FIT_CONTROLS, 5.8e9 - 1e9 * (loop.FIT_CONTROLS - 0.34), 3)
    return loop.settling_deck(0.7, tuning, 0.34, PERIOD_VCO / LSB, DELAY0, LSB, tmp_path / "portem.vvp",
                              {"vmid": 0.335})


def test_settling_deck_takes_its_own_step_options(monkeypatch, tmp_path):
    deck = settling_deck(monkeypatch, tmp_path)
    options = [line for line in deck.splitlines() if line.startswith(".option")]
    assert [line for line in options if "xtrtol" in line] == [f".option xtrtol={loop.SETTLE_TRTOL} klu"]
    assert f".option chgtol={loop.SETTLE_RUN_CHGTOL:g}" in options
    tran = next(line for line in deck.splitlines() if line.startswith("tran "))
    assert float(tran.split()[-1]) == pytest.approx(loop.SETTLE_STEP)


def test_settling_deck_saves_what_it_writes(monkeypatch, tmp_path):
    deck = settling_deck(monkeypatch, tmp_path)
    saved = next(line for line in deck.splitlines() if line.startswith(".save")).split()[1:]
    written = next(line for line in deck.splitlines() if line.startswith("wrdata")).split()[2:]
    assert saved == written


def test_guard_swings_only_near_the_divider_edges(monkeypatch, tmp_path):
    deck = settling_deck(monkeypatch, tmp_path)
    guard = next(line for line in deck.splitlines() if line.startswith("Bguard"))
    window = guard.split("V={")[1].split(" * sin(")[0]
    phase = np.linspace(0, 1, 40001)
    values = eval(window.replace("^", "**").replace("v(phase)", "phase"),
                  {"max": np.maximum, "sin": np.sin, "phase": phase})
    delay = (phase - transfer.GUARD_DELAY * loop.FREF + 0.25) % 0.5 - 0.25
    inside = np.abs(delay) < transfer.GUARD_HALF_WIDTH * loop.FREF * 1.0001
    assert np.all(values[~inside] == 0)
    assert np.all(values[np.abs(delay) < 0.5 * transfer.GUARD_HALF_WIDTH * loop.FREF] > 0.4)


def test_cycle_charge_ignores_the_ring_ripple_on_ctrl():
    t = np.arange(0, 30e-9, 1e-12)
    ctrl = 0.3 + 0.1e-3 * np.sin(2 * np.pi * t / PERIOD_VCO)
    inner = np.full_like(t, 0.3)
    edges = np.array([2e-9, 6e-9, 10e-9 - 20e-12, 14e-9])
    charges = loop.cycle_charges(t, ctrl, inner, edges, 3e3, 4e-12, PERIOD_VCO)
    assert charges.size == 4
    assert np.max(np.abs(charges)) < 0.01e-15



# icp code, supply, res_scale, lead charge and spread at tt, ss and ff in the CI run of d363032
CI_LEADS = [(7, 0.7, 1.0, -0.374e-15, 0.025e-15), (13, 0.665, 1.2, -0.738e-15, 0.087e-15),
            (2, 0.735, 0.8, -0.217e-15, 0.007e-15)]


@pytest.mark.parametrize("code, vdd, res_scale, lead, spread", CI_LEADS)
def test_lead_thresholds_leave_the_real_charge_a_margin(code, vdd, res_scale, lead, spread):
    least = loop.LEAD_SHARE * loop.loop_model.pump_current(code, vdd, res_scale) * loop.LEAD
    assert abs(lead) > 1.8 * max(least, loop.LEAD_SPREADS * spread)

    # the same cycles with the lead's charge gone, as from a dead pump
    charges = 0.1e-15 + spread * np.array([2.0, 1, -1, 1, -1, 0, 1, -1, 1, -1])
    assert measure.correction_sign(charges, 5, least, loop.LEAD_SPREADS)[0] == 0
    charges[5] += lead
    assert measure.correction_sign(charges, 5, least, loop.LEAD_SPREADS)[0] == 1


def test_filter_parts_at_a_corner():
    parts = loop.filter_parts({"res_scale": 1.2, "cap_scale": 0.8})
    assert parts == pytest.approx({"r": 3.6e3, "c1": 40e-12, "c2": 3.2e-12})
    assert loop.filter_values({"res_scale": 1.0, "cap_scale": 1.0}) == pytest.approx((3e3, 4e-12))


def test_transfer_pattern_steps_between_edges():
    # fb moves at least a quarter period away from every edge, and the line has errors on both sides
    assert transfer.TRANSFER_PATTERN[:transfer.TRANSFER_WARM_UP] == (0,) * transfer.TRANSFER_WARM_UP
    used = np.array(transfer.TRANSFER_PATTERN[transfer.TRANSFER_WARM_UP:])
    assert np.min(used) < 0 < np.max(used) and np.count_nonzero(used == 0) >= 1
    assert np.max(np.abs(used)) + transfer.TRANSFER_CENTRE < loop.PERIOD / 4 - 50e-12


def test_bias_run_reads_back_the_state_at_each_phase():
    bias = loop.BiasRun.__new__(loop.BiasRun)
    bias.settle, bias.nodes = loop.BIAS_SETTLE, ["ramp"]
    bias.t = np.linspace(0, loop.BIAS_SETTLE, 1001)
    bias.columns = [bias.t * 1e9]
    assert bias.at()["ramp"] == pytest.approx(loop.BIAS_SETTLE * 1e9)
    assert bias.at(2.2e-9)["ramp"] == pytest.approx((loop.BIAS_SETTLE - 1e-9) * 1e9)
    assert bias.at(loop.PHASE_EARLIEST)["ramp"] == pytest.approx((loop.BIAS_SETTLE + 0.9e-9 - loop.PERIOD) * 1e9)
    with pytest.raises(spice.SimulationFailed):
        bias.at(0.1e-9)


def bias_waves(ivco_slope=0.0):
    bias = loop.BiasRun.__new__(loop.BiasRun)
    bias.settle, bias.nodes = loop.BIAS_SETTLE, ["ivco", "vmid", "ibias"]
    bias.t = np.linspace(0, loop.BIAS_SETTLE, 400001)
    ripple = 0.01 * np.sin(2 * np.pi * bias.t / loop.PERIOD)
    bias.columns = [0.4 + ivco_slope * bias.t + ripple, 0.3 + ripple, 0.35 + 0 * bias.t]
    return bias


def test_bias_drift_of_a_settled_and_a_moving_run():
    assert bias_waves().drift() < 1e-9

    # 40 uV a period on 0.4 V spreads by 7 periods over the last eight means
    moving = bias_waves(40e-6 / loop.PERIOD).drift()
    assert moving == pytest.approx(7 * 40e-6 / (0.4 + 40e-6 * (loop.BIAS_SETTLE / loop.PERIOD - 4)), rel=1e-3)
    assert bias_waves(-40e-6 / loop.PERIOD).drift() == pytest.approx(moving, rel=1e-2)


def test_bias_drift_of_a_short_or_garbled_run_fails():
    bias = bias_waves()
    bias.t = bias.t[bias.t > loop.BIAS_SETTLE - 3 * loop.PERIOD]
    bias.columns = [column[-bias.t.size:] for column in bias.columns]
    with pytest.raises(spice.SimulationFailed):
        bias.drift()
    bias = bias_waves()
    bias.columns[1][-100] = np.nan
    with pytest.raises(spice.SimulationFailed):
        bias.drift()


# Filter gate in the ring runs

def ring_wave(level, slope=0.0, ripple=50e-6, period=100e-12, stop=4e-9):
    t = np.linspace(0, stop, 40001)
    return t, level + slope * t + ripple * np.sin(2 * np.pi * t / period)


def test_ring_means_drop_the_ripple():
    t, wave = ring_wave(0.41)
    rises = np.arange(2e-9, 4e-9, 100e-12)
    assert np.allclose(loop.ring_means(t, wave, rises), 0.41, atol=1e-9)


def test_ring_means_follow_a_ramp():
    t, wave = ring_wave(0.0, slope=1e6, ripple=0)
    means = loop.ring_means(t, wave, np.array([1e-9, 2e-9, 4e-9]))
    assert means == pytest.approx([1.5e-3, 3e-3])


def test_hold_drift_at_the_weak_inversion_ceiling():
    t, wave = ring_wave(0.41, slope=10e-6 / 2e-9)
    rises = np.arange(2e-9, 4e-9 + 1e-15, 100e-12)
    change, share = loop.hold_drift(t, wave, rises, 27)
    assert change == pytest.approx(9.5e-6, rel=1e-3)
    assert share == pytest.approx(9.5e-6 / 0.025864, rel=1e-3)

    # the same drift counts for more when cold, because kT/q falls
    assert loop.hold_drift(t, wave, rises, -40)[1] == pytest.approx(share * 300.15 / 233.15, rel=1e-6)

    # a falling gate drifts as much as a rising one
    assert loop.hold_drift(t, 0.82 - wave, rises, 27)[0] == pytest.approx(change, rel=1e-6)


def test_hold_drift_of_a_short_or_garbled_run_fails():
    t, wave = ring_wave(0.41)
    with pytest.raises(measure.MeasureError):
        loop.hold_drift(t, wave, np.array([2e-9, 2.1e-9]), 27)
    wave[20000] = np.nan
    with pytest.raises(measure.MeasureError):
        loop.hold_drift(t, wave, np.arange(1.9e-9, 2.3e-9, 100e-12), 27)


def test_vring_start_on_a_line_through_the_levels(monkeypatch):
    monkeypatch.setattr(loop, "vring_levels", {})
    assert loop.vring_start(0.3, 0.7) == pytest.approx(0.49)
    monkeypatch.setattr(loop, "vring_levels", {(0, 0.21): 0.495})
    assert loop.vring_start(0.46, 0.7) == pytest.approx(0.495)
    monkeypatch.setattr(loop, "vring_levels", {(0, 0.21): 0.495, (0, 0.46): 0.405})
    assert loop.vring_start(0.335, 0.7) == pytest.approx(0.45)
    assert loop.vring_start(0.46, 0.7) < loop.vring_start(0.21, 0.7)

    # vring bends with ctrl, so a level seen between the ends takes over near it
    monkeypatch.setattr(loop, "vring_levels", {(0, 0.21): 0.495, (0, 0.46): 0.405, (0, 0.31): 0.448})
    assert loop.vring_start(0.31, 0.7) == pytest.approx(0.448)
    assert loop.vring_start(0.385, 0.7) == pytest.approx((0.448 + 0.405) / 2)

    # a stepped ring keeps the line's slope through its own level
    monkeypatch.setattr(loop, "vring_levels", {(0, 0.21): 0.495, (0, 0.46): 0.405, (-1, 0.335): 0.43})
    assert loop.vring_start(0.21, 0.7, -1) == pytest.approx(0.475)
    assert loop.vring_start(0.21, 0.7, 1) == pytest.approx(0.495)


def test_step_inputs_drive_one_leg_at_a_time():
    up = loop.step_inputs(1, 0.7)
    assert "Vstepup stepup_source 0 pwl(0 0.7)" in up and "Vstepdown stepdown_source 0 pwl(0 0)" in up
    down = loop.step_inputs(-1, 0.7)
    assert "Vstepup stepup_source 0 pwl(0 0)" in down and "Vstepdown stepdown_source 0 pwl(0 0.7)" in down
    assert "Rstepup stepup_source stepup 1000" in loop.step_inputs(0, 0.7)
    with pytest.raises(spice.SimulationFailed):
        loop.step_inputs(2, 0.7)


def test_ring_deck_holds_no_internal_node(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    state = {"ivco": 0.41, "vmid": 0.335, "ref_clk": 0.0, "xbias.x": 0.2}
    deck = loop.ring_netlist(0.7, state, 7, 0.335, 0.4117, 0.45)
    assert not any(line.split()[0].lower().startswith("v") and "xvco." in line
                   for line in deck.splitlines() if line.split())
    assert "v(xvco.hold)=0.4117" in deck and "v(xvco.vring)=0.4500" in deck


def test_measured_ring_runs_take_the_longer_step(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    state = {"ivco": 0.41, "vmid": 0.335, "ref_clk": 0.0, "xbias.x": 0.2}
    deck, nodes = loop.ring_deck(0.7, state, 7, 0.335, "ring_fit_0", 0.4117, 0, False)
    tran = next(line for line in deck.splitlines() if line.startswith("tran ")).split()
    assert nodes is None and tran[-1] != "uic"
    assert float(tran[2]) == pytest.approx(loop.RING_MEASURE_RUN)
    assert float(tran[-1]) == pytest.approx(loop.RING_MEASURE_STEP)

    # 50 steps a period at 10 GHz, the fastest ring run, and the snapshot run no coarser than 1 ps
    assert loop.RING_MEASURE_STEP <= 0.1e-9 / 50
    assert loop.RING_STEP <= 1e-12


def test_reference_guard_swings_only_near_the_reference_edges(monkeypatch, tmp_path):
    deck = settling_deck(monkeypatch, tmp_path)
    guard = next(line for line in deck.splitlines() if line.startswith("Brefguard"))
    window = guard.split("V={")[1].split(" * sin(")[0]
    time = np.linspace(0, 2 * loop.PERIOD, 80001)
    values = eval(window.replace("^", "**"), {"max": np.maximum, "sin": np.sin, "time": time})

    # time from the last reference edge, rising or falling
    since = (time - loop.REF_START) % (loop.PERIOD / 2)
    since = np.where(since > loop.PERIOD / 4, since - loop.PERIOD / 2, since)
    inside = (since > -loop.REFERENCE_GUARD_BEFORE * 1.0001) & (since < loop.REFERENCE_GUARD_AFTER * 1.0001)
    assert np.all(values[~inside] == 0)
    assert np.all(values[(since > -30e-12) & (since < 300e-12)] > 0.3)
    assert np.all(values[(since > 550e-12) & (since < 1.5e-9)] == 0)
    assert np.all(values[(since < -250e-12) & (since > -1.5e-9)] == 0)


def test_settling_deck_restores_only_what_the_edge_source_reads(monkeypatch, tmp_path):
    deck = settling_deck(monkeypatch, tmp_path)
    restored = sorted(line.split()[0] for line in deck.splitlines() if line.startswith("xrestore_"))
    assert restored == sorted([f"xrestore_p{bit}" for bit in range(4)] + [f"xrestore_c{bit}" for bit in range(8)])
    full = loop.logic(tmp_path / "portem.vvp")
    assert full.count("xrestore_") == 18



def test_reference_path_passes_the_ring_ahead_of_the_dtc():
    ring = next(line for line in transfer.REFERENCE_PATH if line.startswith("xdtc_ring "))
    dtc = next(line for line in transfer.REFERENCE_PATH if line.startswith("xdtc "))
    assert ring.split()[1:6] == ["ref_clk", "dtc_ring", "ref_d", "dtc_in", "cal_clk"]
    assert dtc.split()[1:3] == ["dtc_in", "ref_d"]
    assert transfer.REFERENCE_PATH.index(ring) < transfer.REFERENCE_PATH.index(dtc)


def test_ring_held_open():
    text = transfer.ring_open()
    assert "Vdtc_ring dtc_ring_source 0 pwl(0 0)" in text
    assert "Rdtc_ring dtc_ring_source dtc_ring 1000" in text
    assert "cal_clk" in text.split("xcal_clk_load")[1].split("\n")[0]


def test_ring_rest_levels_name_nodes_of_the_ring():
    nodes = set()
    for line in (ROOT / "circuits" / "dtc_ring.sp").read_text().splitlines():
        words = line.split(" $")[0].split()
        if words and words[0][0] in "NnCc":
            nodes |= set(words[1:5 if words[0][0] in "Nn" else 3])
    assert set(transfer.RING_REST) - {"dtc_ring"} <= nodes
    assert transfer.RING_REST["q"] == 1 and transfer.RING_REST["calb"] == 1 and transfer.RING_REST["dtc_ring"] == 0


def test_start_state_takes_the_ring_inside_the_ip():
    dtc_state = {"xdtc_ring.q": 0.7, "xdtc.a1": 0.7, "dtc_in": 0.0, "dtc_ring": 0.0, "cal_clk": 0.7,
                 "xcal_clk_load.MM0:d": 0.1, "xpfd.x": 0.3}
    start = loop.start_state({}, {}, dtc_state)
    assert start["xip.xdtc_ring.q"] == 0.7 and start["xip.dtc_in"] == 0.0 and start["xip.xdtc.a1"] == 0.7
    assert start["dtc_ring"] == 0.0 and start["cal_clk"] == 0.7 and "xip.cal_clk" not in start


def test_settling_deck_holds_the_ring_at_rest(monkeypatch, tmp_path):
    deck = settling_deck(monkeypatch, tmp_path)
    assert "xdtc_ring ref_clk dtc_ring ref_d dtc_in cal_clk vdd vss dtc_ring" in deck
    held = dict(re.findall(r"v\(([^)]+)\)=(\S+)", "\n".join(line for line in deck.splitlines() if line.startswith(".ic"))))
    assert float(held["xdtc_ring.calb"]) == pytest.approx(0.7) and float(held["xdtc_ring.q"]) == pytest.approx(0.7)
    assert float(held["xdtc_ring.fireb"]) == pytest.approx(0.7) and float(held["dtc_ring"]) == 0
    assert float(held["dtc_in"]) == 0 and float(held["xdtc_ring.half"]) == 0
