"""The edge model's DTC ring and cal_clk, and the logic bench's foreground gain and open-loop monitor checks."""

import importlib.util
import math
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from model import edge

ROOT = Path(__file__).resolve().parents[1]


def bench():
    spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "tb" / "logic.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def flat_ring(parameters):
    return replace(parameters, ring_frequency=[[5e9] * 4 for _ in range(16)])


class RingLogic:
    """Holds the DTC in its ring at a code, with the ring's bias off, and notes every rising cal_clk edge."""

    def __init__(self, code, changes=()):
        self.code = code
        self.changes = list(changes)
        self.rises = []
        self.previous = 0
        self.read_data = 0
        self.outputs = {"p": 7, "code": code, "band": 0, "step_up": 0, "step_down": 0, "icp": 0, "preset": 1,
                        "vstep": 0, "bias_enable": 0, "lock": 0, "dtc_ring": 1}

    def edge(self, moment, word):
        level = word >> edge.Stimulus.CAL & 1
        if level and not self.previous:
            self.rises.append(moment)
        self.previous = level
        while self.changes and moment >= self.changes[0][0]:
            _, key, value = self.changes.pop(0)
            self.outputs = dict(self.outputs, **{key: value})
        return dict(self.outputs)


def ring_edges(parameters, code, duration=200e-9, changes=()):
    logic = RingLogic(code, changes)
    scenario = edge.Scenario(name="cal_ring", duration=duration, control=0, enable_at=math.inf, poll_interval=0.0)
    edge.run_python(flat_ring(parameters), scenario, logic)
    return np.array(logic.rises)


# cal_clk from the DTC's ring

def test_cal_period_of_an_ideal_dtc():
    # 2 x (1 ns + 40 ps + 100 x 1.55 ps) = 2.39 ns
    rises = ring_edges(edge.Parameters(), 100)
    assert rises.size > 50
    assert np.allclose(np.diff(rises), 2.39e-9, rtol=0, atol=1e-15)


def test_cal_period_doubles_with_the_divider():
    four = np.diff(ring_edges(edge.Parameters(cal_divide=4), 200)).mean()
    eight = np.diff(ring_edges(edge.Parameters(cal_divide=8), 200)).mean()
    assert math.isclose(eight, 2 * four, rel_tol=1e-9)
    assert math.isclose(four, 4 * (1e-9 + 40e-12 + 200 * 1.55e-12), rel_tol=1e-9)


def test_cal_period_follows_the_scale_and_the_table():
    parameters = edge.Parameters(cal_fixed=0.3e-9, cal_scale=0.9, dtc_delay=[2e-12 * code for code in range(256)])
    period = np.diff(ring_edges(parameters, 255)).mean()
    assert math.isclose(period, 2 * (0.3e-9 + 0.9 * (40e-12 + 510e-12)), rel_tol=1e-9)


def test_cal_period_follows_the_code():
    rises = ring_edges(edge.Parameters(), 0, 400e-9, changes=[(200e-9, "code", 255)])
    periods = np.diff(rises)
    assert math.isclose(periods[0], 2 * (1e-9 + 40e-12), rel_tol=1e-9)
    assert math.isclose(periods[-1], 2 * (1e-9 + 40e-12 + 255 * 1.55e-12), rel_tol=1e-9)


def test_dead_cal_clk_never_rises():
    assert ring_edges(edge.Parameters(cal_divide=0), 100).size == 0


def test_cal_clk_stops_with_the_ring():
    rises = ring_edges(edge.Parameters(), 100, 400e-9, changes=[(100e-9, "dtc_ring", 0)])
    assert rises.size > 10 and rises.max() <= 100e-9 + 2.39e-9


def test_no_reference_edge_through_the_dtc_in_its_ring():
    logic = RingLogic(100)
    loop = edge.Loop(flat_ring(edge.Parameters()), edge.Scenario(duration=100e-9, control=0, enable_at=math.inf,
                                                                  poll_interval=0.0))
    outputs = dict(logic.outputs)
    while (step := loop.step(outputs)) is not None:
        assert "ref_d" not in loop.events and "sample" not in loop.events
        outputs = logic.edge(step[0], step[1])


def test_bus_steps_leave_cal_clk_alone():
    assert not edge.Stimulus.BUS >> edge.Stimulus.CAL & 1
    assert edge.Stimulus.BUS >> edge.Stimulus.SELECT & 1 and edge.Stimulus.BUS >> (edge.Stimulus.DATA + 31) & 1
    assert edge.observed(1 << 26)["dtc_ring"] == 1 and edge.observed((1 << 26) - 1)["dtc_ring"] == 0


@pytest.mark.parametrize("garble", [{"cal_scale": -1.0}, {"cal_fixed": math.nan}, {"cal_divide": 2.5},
                                    {"cal_divide": -4}, {"cal_scale": math.inf}])
def test_garbled_ring_parameters_are_refused(garble):
    with pytest.raises(edge.EdgeError):
        edge.Loop(flat_ring(edge.Parameters(**garble)), edge.Scenario())


# The bench's foreground gain

def test_ideal_gain_of_a_linear_dtc():
    logic = bench()
    parameters = edge.Parameters(dtc_lsb=1.55e-12)
    # One ring period at 23 + 19661/65536 in 1.55 ps steps, 8 fraction bits
    assert math.isclose(logic.ideal_gain(parameters, 23, 19661), 256 * 4e-9 / (23 + 19661 / 65536) / 1.55e-12)
    doubled = logic.ideal_gain(replace(parameters, dtc_lsb=3.1e-12), 23, 19661)
    assert math.isclose(doubled, logic.ideal_gain(parameters, 23, 19661) / 2)


def test_ideal_gain_refuses_a_falling_dtc():
    with pytest.raises(edge.EdgeError):
        bench().ideal_gain(edge.Parameters(dtc_delay=[-1e-12 * code for code in range(256)]), 23, 0)


def record_with(arrays, reads, name="synthetic"):
    rows = np.array(reads, dtype=float).reshape(-1, 3)
    return edge.Record(arrays={key: np.asarray(value, dtype=float) for key, value in arrays.items()}, reads=rows,
                       enable_time=0.0, scenario={"poll_interval": 256e-9}, name=name)


def test_measured_gain_word():
    logic = bench()
    record = record_with({}, [(1e-6, edge.CAL_GAIN, 12345), (2e-6, edge.CAL_GAIN, edge.CAL_VALID | 28366)])
    assert logic.measured_gain(record) == (28366, True)
    assert logic.measured_gain(record_with({}, [(1e-6, edge.CAL_GAIN, 0)])) == (0, False)
    parameters = edge.Parameters(dtc_lsb=1.55e-12)
    error, valid = logic.gain_error(record, parameters, 23, 19661)
    assert valid and math.isclose(error, 28366 / logic.ideal_gain(parameters, 23, 19661) - 1)
    # Twice the gain is 100% off, far outside 1.5%
    doubled = record_with({}, [(1e-6, edge.CAL_GAIN, edge.CAL_VALID | 2 * 28366 & 0xFFFF)])
    assert abs(logic.gain_error(doubled, parameters, 23, 19661)[0]) > 0.5


@pytest.mark.parametrize("word", [1 << 17, -1])
def test_measured_gain_refuses_a_garbled_word(word):
    with pytest.raises(edge.EdgeError):
        bench().measured_gain(record_with({}, [(1e-6, edge.CAL_GAIN, word)]))


def test_measured_gain_needs_a_read():
    with pytest.raises(edge.EdgeError):
        bench().measured_gain(record_with({}, []))


# The bench's open-loop monitor read

def open_loop_record(counts, rate=2.65, cycles=6000, ring_end=2000, settle=900):
    """Preset holding ctrl at vmid high from cycle 500 to the end, settled from cycle settle, the DTC's ring
    counted until ring_end, modulus 17, and mon_count reads of 1024-cycle windows at the given times."""
    k = np.arange(cycles)
    period = edge.REFERENCE_PERIOD
    control = np.where(k < settle, 0.38 - 0.01 * np.exp(-(k - 500).clip(0) / 50), 0.38)
    arrays = {"time": k * period, "cycles": rate * 17 * k, "ctrl": control, "p": np.ones(cycles),
              "band": np.full(cycles, 15.0), "preset": np.ones(cycles), "vstep": (k >= 500).astype(float),
              "dtc_ring": ((k > 300) & (k < ring_end)).astype(float)}
    return record_with(arrays, [(cycle * period, edge.MON_COUNT, count) for cycle, count in counts])


def test_monitor_miss_of_a_right_count():
    # 2.65 divider edges a cycle: 2713.6 in a window of 1024
    logic = bench()
    miss, true, reads = logic.monitor_miss(open_loop_record([(4200, 2713), (5000, 2714), (5900, 2713)]), 1024)
    assert math.isclose(true, 2.65 * 1024) and reads == 3
    assert math.isclose(miss, 0.6, abs_tol=1e-9) and miss <= logic.MONITOR_TOLERANCE


def test_monitor_miss_of_a_window_one_cycle_short():
    logic = bench()
    miss, _, _ = logic.monitor_miss(open_loop_record([(4200, 2711), (5000, 2711)]), 1024)
    assert miss > logic.MONITOR_TOLERANCE


def test_monitor_miss_skips_reads_from_the_dtc_ring_and_before_two_windows():
    # A read of 0 while the monitor counts the DTC's ring, and one only a window after it ends
    logic = bench()
    miss, _, reads = logic.monitor_miss(open_loop_record([(1500, 0), (3100, 1), (4200, 2713)]), 1024)
    assert reads == 1 and miss < 1


def test_monitor_miss_needs_a_read_in_the_stretch():
    with pytest.raises(edge.EdgeError):
        bench().monitor_miss(open_loop_record([(1500, 0)]), 1024)


@pytest.mark.parametrize("garble", ["nan", "backwards", "length", "band"])
def test_monitor_miss_refuses_a_garbled_record(garble):
    record = open_loop_record([(4200, 2713)])
    arrays = dict(record.arrays)
    if garble == "nan":
        arrays["cycles"] = arrays["cycles"].copy()
        arrays["cycles"][3000] = math.nan
    elif garble == "backwards":
        arrays["cycles"] = arrays["cycles"][::-1].copy()
    elif garble == "length":
        arrays["ctrl"] = arrays["ctrl"][:-1]
    else:
        arrays["band"] = arrays["band"].copy()
        arrays["band"][4000] = 14
    with pytest.raises(edge.EdgeError):
        bench().monitor_miss(record_with(arrays, record.reads.tolist()), 1024)


def test_gain_in_use_falls_back_on_gain_init():
    logic = bench()
    assert logic.gain_in_use(record_with({}, [(1e-6, edge.CAL_GAIN, edge.CAL_VALID | 28366)])) == 28366
    assert logic.gain_in_use(record_with({}, [(1e-6, edge.CAL_GAIN, 0)])) == 29696


# The corners' calibration rings in the bench

def test_cal_counts_of_the_tt_ring():
    # 1024 x 4 ns over 2 x (1002.6 ps + 0.99987 x 148.17 ps) at code 0, and 255 x 1.55 ps more at code 255
    logic = bench()
    low, high = logic.cal_counts(logic.ring("tt"))
    assert math.isclose(low, 4096e-9 / (2 * (1002.6e-12 + 0.99987 * 148.17e-12)), rel_tol=1e-9)
    assert math.isclose(high, 4096e-9 / (2 * (1002.6e-12 + 0.99987 * (148.17e-12 + 255 * 1.55e-12))), rel_tol=1e-9)
    assert 1779 < low < 1781 and 1324 < high < 1326


def test_cal_ring_gives_the_circuit_period_at_code_0():
    # cal_clk at its fastest, the register map's 434.5, 260.5 and 714.7 MHz
    logic = bench()
    for corner, fastest in (("tt", 434.5e6), ("ss", 260.5e6), ("ff", 714.7e6)):
        assert math.isclose(1 / logic.ring(corner).cal_period(0), fastest, rel_tol=5e-4)
        assert logic.ring(corner).cal_divide == 2


def test_cal_quantisation_matches_the_dtc_bench():
    # One count either way in each count: 0.459, 0.815 and 0.266% on the corners' own DTC steps
    logic = bench()
    for corner, expected in (("tt", 0.459), ("ss", 0.815), ("ff", 0.266)):
        parameters = replace(logic.ring(corner), dtc_lsb=logic.DTC_STEP[corner])
        assert math.isclose(logic.count_quantisation(parameters) * 100, expected, abs_tol=0.005)


def bench_rings():
    """Every ring and DTC step that a bench case runs, each also with the stage mismatch case's DTC."""
    logic = bench()
    for corner in ("tt", "ss", "ff"):
        for offset in (False, True) if corner != "tt" else (False,):
            for lsb in (0.5e-12, 1.55e-12, logic.DTC_STEP[corner], 1.1 * 1.55e-12, 2.37e-12, 1.015e-12):
                parameters = replace(logic.ring(corner, offset), dtc_lsb=lsb)
                yield corner, offset, lsb, parameters
                yield corner, offset, lsb, logic.mismatched(parameters)


def test_every_count_fits_with_margin():
    # A fifth of the field above n_low and twice the floor below n_high
    logic = bench()
    for corner, offset, lsb, parameters in bench_rings():
        low, high = logic.cal_counts(parameters)
        assert low + 1 < logic.COUNT_FIELD / 1.2, (corner, offset, lsb, low)
        assert high - 1 > 2 * logic.COUNT_FLOOR, (corner, offset, lsb, high)


def test_quantisation_inside_the_gain_budget_on_every_near_integer_ring():
    logic = bench()
    for corner in ("tt", "ss", "ff"):
        parameters = replace(logic.ring(corner), dtc_lsb=logic.DTC_STEP[corner])
        assert logic.count_quantisation(parameters) < logic.GAIN_ERROR / 1.5


def test_a_doubled_divider_halves_the_counts():
    logic = bench()
    parameters = logic.ring("ff")
    low, high = logic.cal_counts(parameters)
    halved = logic.cal_counts(replace(parameters, cal_divide=4))
    assert math.isclose(halved[0], low / 2) and math.isclose(halved[1], high / 2)


@pytest.mark.parametrize("garble", [{"cal_divide": 0}, {"dtc_delay": [-1e-12 * code for code in range(256)]}])
def test_cal_counts_refuse_a_dead_or_falling_ring(garble):
    with pytest.raises(edge.EdgeError):
        bench().cal_counts(replace(bench().ring("tt"), **garble))


# One case at a time

def test_case_names_are_unique_and_name_the_fault_cases(capsys):
    assert bench().main(["--list"]) == 0
    names = capsys.readouterr().out.split()
    assert len(names) == len(set(names)) == len(bench().CASE_LIST)
    assert {"fifth_count", "monitor_window", "near_integer_ss_28_64"} <= set(names)


def test_an_unknown_case_is_refused():
    assert bench().main(["--case", "no_such_case"]) == 2


def test_an_undivided_ring_overflows_the_count_at_ff():
    # The ring itself, not divided by 2, counts 5855 at code 0 over 1024 cycles
    logic = bench()
    low, _ = logic.cal_counts(replace(logic.ring("ff"), cal_divide=1))
    assert low > logic.COUNT_FIELD and math.isclose(low, 5855, abs_tol=1)


def test_mismatched_stages_keep_their_errors():
    logic = bench()
    parameters = logic.mismatched(edge.Parameters(dtc_lsb=1e-12))
    assert math.isclose(parameters.dtc_delay[1], 1.06e-12) and math.isclose(parameters.dtc_delay[128], 128 * 0.97e-12)
    assert math.isclose(parameters.dtc_delay[255], sum((1 << stage) * (1 + error) * 1e-12
                                                      for stage, error in enumerate(logic.STAGE_ERRORS)))
