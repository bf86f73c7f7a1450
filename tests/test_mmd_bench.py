import importlib.util
import re
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("mmd_bench", ROOT / "benches" / "mmd.py")
mmd = importlib.util.module_from_spec(spec)
spec.loader.exec_module(mmd)

VDD = 0.7
PERIOD = 100e-12
RAMP = 5e-12


def square(rises, falls, stop):
    """A wave with straight ramps through vdd / 2 at the given edges, low before the first rise."""
    points = [(0.0, 0.0)]
    for time, level in sorted([(rise, VDD) for rise in rises] + [(fall, 0.0) for fall in falls]):
        points += [(time - RAMP / 2, VDD - level), (time + RAMP / 2, level)]
    points.append((stop, points[-1][1]))
    t, v = zip(*points)
    return np.array(t), np.array(v)


def divider_waves(counts, asked, delay=140e-12, hold=0.5e-9):
    """in, out and p for a divider that counts the given input periods between out rises.

    p is written hold after each out rise with the ratio asked of the cycle that starts there, as
    the bench's walker does, and the divider reads it before the cycle ends.
    """
    boundaries = np.concatenate(([0], np.cumsum(counts)))
    stop = (boundaries[-1] + 4) * PERIOD
    grid = np.arange(0, stop, 0.5e-12)

    in_rises = np.arange(1, boundaries[-1] + 4) * PERIOD
    clock = np.interp(grid, *square(in_rises, in_rises - PERIOD / 2, stop))

    out_rises = (boundaries + 1) * PERIOD + delay
    high = [min(6, count / 2) * PERIOD for count in counts] + [6 * PERIOD]
    out = np.interp(grid, *square(out_rises, out_rises + high, stop))

    p_bits = []
    for bit in range(4):
        rises, falls, level = [], [], 0
        for rise, ratio in zip(out_rises, asked):
            wanted = (ratio - 16) >> bit & 1
            if wanted != level:
                (rises if wanted else falls).append(rise + hold)
                level = wanted
        p_bits.append(np.interp(grid, *square(rises, falls, stop)))

    waves = [clock, out] + [np.zeros_like(grid)] * 5 + p_bits
    return grid, waves


def test_walk_asks_every_ratio_once_after_the_start():
    assert sorted(mmd.ratios_after_rest(mmd.WALK)) == list(range(16, 32))
    assert mmd.ratios_after_rest(mmd.SWING)[0] == 31


def test_states_drive_the_complement_of_p_and_wrap_round():
    lines = mmd.states([0, 5]).splitlines()
    assert lines == ["0 1s 1s 1s 1s 0 -> 1", "0 1s 1s 1s 1s 1 -> 1",
                     "1 0s 1s 0s 1s 0 -> 0", "1 0s 1s 0s 1s 1 -> 0"]


def test_cycles_count_input_periods_and_read_the_ratio_asked():
    ratios = [16, 31, 17, 30]
    t, waves = divider_waves(ratios, ratios)
    rises, counted, asked = mmd.cycles(t, waves, VDD)

    assert rises.size == len(ratios) + 1
    assert list(counted) == ratios
    assert list(asked) == ratios


def test_a_cycle_that_divides_by_one_shows_in_the_count():
    t, waves = divider_waves([16, 31, 1, 17], [16, 31, 17, 30])
    _, counted, asked = mmd.cycles(t, waves, VDD)
    assert list(counted) == [16, 31, 1, 17]

    # A cycle shorter than the hold ends before p is written, so the p read back lags the walk.
    # The low walks compare with the values written for this reason.
    assert list(asked) == [16, 31, 31, 30]


@pytest.fixture
def signoff_files(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    return tmp_path


def test_every_divider_input_comes_from_a_kit_inverter(signoff_files):
    text = mmd.deck("walk", 10e9, 40e-9, mmd.WALK, 1e-9, VDD, mmd.COUNT_STEP)
    lines = text.splitlines()
    divider = next(line for line in lines if line.startswith("Xmmd "))
    inputs = divider.split()[1:6]
    drivers = {line.split()[4]: line.split()[5] for line in lines
               if line.startswith("X") and line.split()[-1].endswith("_ASAP7_75t_L")}

    for net in inputs:
        assert drivers[net].startswith("INV"), net
        assert not any(re.match(rf"[VIBE]\S*\s+{net}\s", line, re.IGNORECASE) for line in lines), net


def test_deck_takes_the_step_it_is_given(signoff_files):
    text = mmd.deck("walk", 10e9, 40e-9, mmd.WALK, 1e-9, VDD, 4e-12)
    assert re.search(r"(?m)^tran 2e-12 4\.000000e-08 0 4e-12 uic$", text)


def test_deck_saves_what_its_table_holds(signoff_files):
    text = mmd.deck("walk", 10e9, 40e-9, mmd.WALK, 1e-9, VDD, 4e-12)
    saved = next(line for line in text.splitlines() if line.startswith(".save")).split()[1:]
    written = next(line for line in text.splitlines() if line.startswith("wrdata")).split()[2:]
    assert len(written) == 11 and written[6] == "supply"
    assert saved == written[:6] + ["i(vdut)"] + written[7:]
    assert re.search(r"(?m)^let supply = -i\(vdut\)$", text)


def test_counting_runs_stay_within_the_step_that_holds():
    # 6 ps and more abort at ff (doc/failure_mmd_long_steps.rst)
    assert mmd.STEP <= mmd.COUNT_STEP <= 4e-12


def test_ring_ends_take_the_stepped_end_bands_with_the_offset_that_moves_them_out(monkeypatch):
    from model import ring
    asked = []

    def condition(offset=0, seed=None, extra_ivco=0.0, name="ring"):
        return ring.Condition(offset=offset, seed=seed, extra_ivco=extra_ivco, netlist="cells.spice")

    def execute(jobs, width=2):
        asked.extend(jobs)
        frequency = {"ring_top": 9.1e9, "ring_bottom": 3.9e9}
        return {job.name: ring.Reading(np.array([frequency[job.name]]), np.array([0.01]), 0.0) for job in jobs}

    monkeypatch.setattr(ring, "condition", condition)
    monkeypatch.setattr(ring, "execute", execute)
    assert mmd.ring_ends() == (9.1e9, 3.9e9)
    top, bottom = asked
    assert (top.bands, top.control, top.step, top.feed.offset) == ([15], 0.25, 1, 1)
    assert (bottom.bands, bottom.control, bottom.step, bottom.feed.offset) == ([0], 0.42, -1, -1)
