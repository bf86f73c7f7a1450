"""portem_logic in Icarus: start-up sequence against a behavioural ring, and the LMS against a DTC model."""

import math
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
LOGIC = sorted(path for path in (ROOT / "rtl").glob("*.sv") if path.name != "portem_cosim.sv")
FREF = 250e6


def run(folder, top, sources, settings):
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not installed"
    name = top + "_" + "_".join(f"{key.lower()}{value}" for key, value in settings.items()).replace(".", "p")
    vvp = Path(folder) / f"{name}.vvp"
    command = ["iverilog", "-g2012", "-s", top, "-o", str(vvp)]
    command += [f"-P{top}.{key}={value}" for key, value in settings.items()]
    subprocess.run(command + [str(source) for source in sources], check=True, capture_output=True, text=True)
    done = subprocess.run(["vvp", "-n", str(vvp), "-none"], check=True, capture_output=True, text=True,
                          timeout=300)
    return done.stdout


def start_up(folder, **settings):
    """Registers 16 to 25, the cycle at which lock rose, and the outputs at the end."""
    text = run(folder, "logic_tb", [CASES / "logic_tb.sv"] + LOGIC, settings)
    result = {"registers": {}}
    for line in text.splitlines():
        fields = line.split()
        if fields[0] == "register":
            result["registers"][int(fields[1])] = int(fields[2], 16)
        elif fields[0] == "lock_cycle":
            result["lock_cycle"] = int(fields[1])
        elif fields[0] == "stopped":
            result["stopped"] = int(fields[1], 16)
        elif fields[0] == "outputs":
            result["outputs"] = fields[1:]
        elif fields[0] == "gain_used":
            result["gain_used"] = int(fields[1])
        elif fields[0] == "late_state":
            result["late_state"] = int(fields[1])
        elif fields[0] == "late_outputs":
            result["late_outputs"] = [int(field) for field in fields[1:]]
    status = result["registers"][16]
    result["status"] = {name: bool(status >> bit & 1) for bit, name in enumerate(
        ["lock", "loss_of_lock", "ref_lost", "cal_fail", "search_fail", "trim_fail", "mon_flag"])}
    result["state"] = status >> 8 & 15
    result["band"] = result["registers"][17] & 15
    result["icp"] = result["registers"][17] >> 4 & 15
    field = result["registers"][17] >> 8 & 3
    result["step"] = {0: 0, 1: 1, 3: -1}[field]
    result["count_low"] = result["registers"][18] & 0xFFFF
    result["count_high"] = result["registers"][18] >> 16
    return result


def ring(band, control, base=4.4e9, step=1.056, kf=1.45, coarse=0):
    scale = {-1: 0.8, 0: 1.0, 1: 1.25}[coarse]
    return scale * base * step ** band * (1 - kf * (control - 0.30))


@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    return tmp_path_factory.mktemp("logic")


@pytest.mark.parametrize("n, frac", [(23, 19661), (18, 1000), (21, 45000), (26, 26214), (28, 60000)])
def test_search_keeps_the_band_of_smallest_weighted_miss(folder, n, frac):
    result = start_up(folder, N=n, FRAC=frac, CYCLES=2000)
    target = 128 * (n + frac / 65536) / n
    counts = [128 * ring(band, 0.30) / (n * FREF) for band in range(16)]
    misses = [abs(count - target) * (5 if count > target else 12) for count in counts]
    best = min(misses)
    # counts are whole, so a band within one count (12 at most once weighted) of the best is as good
    assert misses[result["band"]] <= best + 12, (result["band"], misses)


def test_start_up_locks_with_the_trimmed_pump(folder):
    result = start_up(folder, CYCLES=5000)
    assert result["status"]["lock"] and result["state"] == 6
    assert not any(result["status"][name] for name in ("search_fail", "trim_fail", "cal_fail", "loss_of_lock"))
    # bias 256, search 720, trim 16 + 512 + 250 + 512 + 17, acquire 128, four windows of 64
    assert 2650 < result["lock_cycle"] < 2950

    low, high = result["count_low"], result["count_high"]
    band = result["band"]
    assert abs(low - 512 * ring(band, 0.30) / (23 * FREF)) <= 1.5
    assert abs(high - 512 * ring(band, 0.38) / (23 * FREF)) <= 1.5
    wanted = math.log(72 / 256 * (low + high) / 2 / (low - high)) / math.log(1.15)
    assert abs(result["icp"] - wanted) <= 0.5


@pytest.mark.parametrize("kf, icp", [(0.55, None), (2.9, None), (0.05, 15)])
def test_trim_over_the_spread_of_gain(folder, kf, icp):
    # read in the acquire state, since a lock clears trim_fail
    result = start_up(folder, KF=kf, CYCLES=2330)
    assert result["state"] == 4
    low, high = result["count_low"], result["count_high"]
    if icp is None:
        wanted = math.log(72 / 256 * (low + high) / 2 / (low - high)) / math.log(1.15)
        assert abs(result["icp"] - wanted) <= 0.5 and not result["status"]["trim_fail"]
    else:
        assert result["icp"] == icp and result["status"]["trim_fail"]


def test_request_outside_every_band(folder):
    # band 15 stepped up reaches 6.9 GHz at the top of the window, against 7.15 GHz asked. The
    # read falls in the retry's trim, where a flag cleared at each trim's start would read 0.
    result = start_up(folder, N=28, FRAC=39322, F_BASE=2.24e9, CYCLES=8000)
    assert (result["band"], result["step"]) == (15, 1)
    assert result["state"] == 3
    assert result["status"]["search_fail"]
    assert result["lock_cycle"] < 0 and not result["status"]["lock"]


def test_slightly_out_of_reach_never_locks(folder):
    # the loop rails 0.8% short of the request and counts 63 or 64 a window
    top = ring(15, 0.25, base=2.336e9, coarse=1)
    frac = round((top * 1.008 / FREF - 28) * 65536)
    assert 0 < frac < 65536
    result = start_up(folder, N=28, FRAC=frac, F_BASE=2.336e9, CYCLES=9000)
    assert (result["band"], result["step"]) == (15, 1) and result["lock_cycle"] < 0


def test_search_steps_down_at_band_0(folder):
    # band 0 spans 4.63 to 6.0 GHz over the window, so 4.5 GHz needs the step
    result = start_up(folder, N=18, FRAC=0, F_BASE=5.6e9, CYCLES=5000)
    assert (result["band"], result["step"]) == (0, -1)
    assert result["status"]["lock"] and not result["status"]["search_fail"]
    # one more count of 16 + 128 cycles than a search that keeps a middle band
    assert 2650 + 144 < result["lock_cycle"] < 2950 + 144


@pytest.mark.parametrize("base", [2.6e9, 2.923e9])
def test_search_steps_up_at_band_15(folder, base):
    # 7.2 GHz lies above band 15 (tops out at 6.3 or 7.1 GHz) and inside its stepped range (6.1 to
    # 7.9 or 6.8 to 8.9 GHz). With the second ring the plain count at vmid low lies nearer without
    # the step (6.6 against 8.3 GHz), and only the miss scaled by the reach keeps the step.
    result = start_up(folder, N=28, FRAC=52429, F_BASE=base, CYCLES=5000)
    assert (result["band"], result["step"]) == (15, 1)
    assert result["status"]["lock"] and not result["status"]["search_fail"]


def test_search_keeps_band_0_without_the_step(folder):
    # band 0 counts 4.55 GHz at vmid low against 4.5 GHz asked, and stepped down it counts 3.6 GHz
    result = start_up(folder, N=18, FRAC=0, F_BASE=4.55e9, CYCLES=5000)
    assert (result["band"], result["step"]) == (0, 0)
    assert result["status"]["lock"]


@pytest.mark.parametrize("offset", [0.0067, 0.005, 0.012])
def test_dead_pump_never_locks(folder, offset):
    # ctrl stays at vmid low, so the ring runs at band 5's search frequency, just off the request
    frac = round((ring(5, 0.30) * (1 + offset) / FREF - 23) * 65536)
    result = start_up(folder, N=23, FRAC=frac, DEAD_PUMP=1, CYCLES=9000)
    assert result["band"] == 5
    assert result["lock_cycle"] < 0


def measured_gain(n, frac, fixed=1151.0, lsb=1.55):
    """The foreground gain that logic_tb's ring should give, x 256, from its counts over 1024 cycles.
    The testbench places the ring's edges on whole ps, and so does this."""
    counts = [math.floor(1024 * 4000 / (2 * round(fixed + lsb * code))) for code in (0, 255)]
    return 256 * 4000 / (n + frac / 65536) / (4000 * 1024 / 2 * (1 / counts[1] - 1 / counts[0]) / 255)


@pytest.mark.parametrize("n, frac", [(20, 512), (26, 65500), (23, 19661)])
def test_every_channel_runs_its_own_fraction_from_the_measured_gain(folder, n, frac):
    result = start_up(folder, N=n, FRAC=frac, CYCLES=5000)
    word = result["registers"][24]
    assert word >> 16 & 1 and not result["status"]["cal_fail"]
    assert abs((word & 0xFFFF) / measured_gain(n, frac) - 1) < 0.003
    assert result["gain_used"] == word & 0xFFFF
    assert result["status"]["lock"] and result["state"] == 6


def test_a_short_lsb_gives_a_larger_gain(folder):
    # 10% under the nominal step, so the gain is 10% over the nominal one
    result = start_up(folder, N=20, FRAC=100, CYCLES=5000, DTC_LSB=1.395)
    assert abs((result["registers"][24] & 0xFFFF) / measured_gain(20, 100, lsb=1.395) - 1) < 0.003
    assert (result["registers"][24] & 0xFFFF) > 1.08 * measured_gain(20, 100)


def test_dead_ring_falls_back_on_gain_init_and_locks(folder):
    result = start_up(folder, N=20, FRAC=100, CYCLES=5000, CAL_DEAD=1)
    assert result["registers"][24] == 0 and result["registers"][25] == 0
    assert result["status"]["cal_fail"] and result["status"]["lock"]
    assert result["gain_used"] == 29696


def test_integer_channel_stays(folder):
    result = start_up(folder, N=20, FRAC=0, CYCLES=5000)
    assert result["gain_used"] == result["registers"][24] & 0xFFFF and result["state"] == 6


def test_forced_band_and_icp(folder):
    result = start_up(folder, CONTROL=0b01111, FORCE=0x9C, CYCLES=1500)
    assert (result["band"], result["icp"], result["step"]) == (12, 9, 0)
    assert result["outputs"][3:] == ["12", "9", "0", "0"]
    assert result["count_low"] == 0 and result["count_high"] == 0


@pytest.mark.parametrize("field, step, outputs", [(1, 1, ["1", "0"]), (3, -1, ["0", "1"]), (2, 0, ["0", "0"])])
def test_forced_step(folder, field, step, outputs):
    result = start_up(folder, CONTROL=0b01111, FORCE=field << 8 | 0x90, CYCLES=1500)
    assert (result["band"], result["step"]) == (0, step)
    assert result["outputs"][5:] == outputs


def test_band_force_from_lock(folder):
    # band 15 stepped up, written once the loop has locked, reaches the ring at once
    result = start_up(folder, LATE_AT=3500, LATE_FORCE=0x10F, CYCLES=3700)
    assert result["late_state"] == 6
    state, band, step_up, step_down = result["late_outputs"]
    assert (band, step_up, step_down) == (15, 1, 0)
    assert (result["band"], result["step"]) == (15, 1)


def test_disabled_holds_reset(folder):
    result = start_up(folder, CONTROL=0b01000, CYCLES=1000)
    assert result["state"] == 0 and result["outputs"][:2] == ["0", "1"]


def test_reference_loss_and_return(folder):
    result = start_up(folder, STOP_AT=4000, CYCLES=9000)
    stopped = result["stopped"]
    assert stopped & 0b111 == 0b110, f"status while stopped {stopped:#x}"
    # after the reference returns the search runs again and the loop relocks
    assert result["status"]["lock"] and not result["status"]["ref_lost"]


def lms(folder, **settings):
    text = run(folder, "lms_tb", [CASES / "lms_tb.sv", ROOT / "rtl" / "lms.sv", ROOT / "rtl" / "modulator.sv"],
               settings)
    weights, ideal, cal_fail = [], [], None
    for line in text.splitlines():
        fields = line.split()
        if fields[0] == "weight":
            weights.append(int(fields[2]) / 256)
            ideal.append(float(fields[3]))
        elif fields[0] == "cal_fail":
            cal_fail = fields[1] == "1"
    return weights, ideal, cal_fail


def test_lms_learns_uneven_stages(folder):
    weights, ideal, cal_fail = lms(folder, LSB=1.474138, GAIN=33792, STAGE_ERROR_7=-0.06, STAGE_ERROR_6=0.05,
                                   FRAC=40000, CYCLES=100000)
    assert not cal_fail
    for stage in range(2, 7):
        assert abs(weights[stage] - ideal[stage]) < 0.03 * ideal[stage] + 0.1, (stage, weights, ideal)
    assert abs(sum(weights[:7]) - sum(ideal[:7])) < 0.01 * sum(ideal[:7])


def test_lms_pairing_at_half_plus(folder):
    # a fraction of 1/2 + 1/256 pairs the wrong code on most cycles if early is read a cycle off
    weights, ideal, cal_fail = lms(folder, LSB=1.35, FRAC=33024, CYCLES=60000)
    assert not cal_fail
    assert abs(sum(weights[:7]) - sum(ideal[:7])) < 0.01 * sum(ideal[:7])


def test_lms_pauses_near_an_integer(folder):
    weights, _, cal_fail = lms(folder, LSB=1.35, FRAC=200, OFFSET=8.0, CYCLES=30000)
    assert weights == [2.0 ** stage for stage in range(8)] and not cal_fail


def test_lms_from_a_measured_gain_skips_the_scale(folder):
    # A gain that is right from the start: the per-stage steps alone keep the sum within 1%,
    # while the scale would have moved every stage together
    weights, ideal, cal_fail = lms(folder, LSB=1.474138, GAIN=29696, FRAC=40000, MEASURED=1, CYCLES=60000)
    assert not cal_fail
    assert abs(sum(weights[:7]) - sum(ideal[:7])) < 0.01 * sum(ideal[:7])
    short, _, _ = lms(folder, LSB=0.966, MEASURED=1, CYCLES=20000)
    scaled, _, _ = lms(folder, LSB=0.966, MEASURED=0, CYCLES=20000)
    assert abs(short[7] / 128 - 1) < abs(scaled[7] / 128 - 1)


def test_lms_cal_fail_on_a_dead_stage(folder):
    _, _, cal_fail = lms(folder, LSB=1.474138, STAGE_ERROR_3=-1.0, CYCLES=60000)
    assert cal_fail


def test_lms_scales_a_short_lsb(folder):
    # An LSB 35% under the one that gain_init assumes, as on the ff DTC: the scale step must bring
    # stage 7 into the codes before the stages learn one by one
    weights, ideal, cal_fail = lms(folder, LSB=0.966, CYCLES=40000)
    assert not cal_fail
    for stage in range(2, 8):
        assert abs(weights[stage] - ideal[stage]) < 0.03 * ideal[stage] + 0.1, (stage, weights, ideal)


def test_lms_lift_takes_up_a_static_offset(folder):
    # 8 ps of sampler offset against 2.6 ps of noise: without the lift early is one-sided but
    # flips now and then
    weights, ideal, cal_fail = lms(folder, LSB=1.474138, OFFSET=8.0, NOISE=2.6, CYCLES=60000)
    assert not cal_fail
    assert abs(sum(weights[:7]) - sum(ideal[:7])) < 0.01 * sum(ideal[:7])


def test_lms_cal_fail_on_an_offset_beyond_the_lift(folder):
    # 40 ps lies beyond the lift's 16 LSB of 1.47 ps
    _, _, cal_fail = lms(folder, LSB=1.474138, OFFSET=40.0, NOISE=2.6, CYCLES=60000)
    assert cal_fail


def test_lms_cal_fail_on_a_dtc_short_of_a_period(folder):
    # 255 steps of 0.5 ps span 128 ps against a ring period of 171 ps
    _, _, cal_fail = lms(folder, LSB=0.5, CYCLES=30000)
    assert cal_fail


# The logic bench's expectations of the search, on a synthetic ring case

def bench():
    import importlib.util

    spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "tb" / "logic.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def synthetic_case(top_scale):
    from model import edge

    controls = [0.25, 0.30, 0.38, 0.42]
    frequency = [[ring(band, control) for control in controls] for band in range(16)]
    return edge.Parameters(ring_controls=controls, ring_frequency=frequency,
                           ring_step_down=[0.8 * f for f in frequency[0]],
                           ring_step_up=[top_scale * f for f in frequency[15]])


def test_reach_miss_weighs_each_side():
    logic = bench()
    assert logic.reach_miss(140, 136) == 20
    assert logic.reach_miss(130, 136) == 72
    assert logic.reach_miss(136, 136) == 0


def test_bench_expects_the_step_where_only_it_reaches():
    logic = bench()
    # 4.5 GHz against band 0 counting 4.4 GHz and band 1 4.65 GHz at vmid low: either plain band, whose
    # weighted misses lie within a count. With the ring 30% faster, band 0 bottoms out at 4.7 GHz and
    # only the step reaches.
    assert logic.bands_for(synthetic_case(1.25), 18, 0) == {(0, 0), (1, 0)}
    fast = synthetic_case(1.25)
    fast.ring_frequency = [[1.3 * f for f in row] for row in fast.ring_frequency]
    fast.ring_step_down = [0.8 * f for f in fast.ring_frequency[0]]
    assert logic.bands_for(fast, 18, 0) == {(0, -1)}
    # 7.2 GHz at the top: band 15 counts 6.6 GHz and stepped up 8.3 GHz, nearer plain but reached only stepped
    top = synthetic_case(1.25)
    top.ring_frequency = [[f * 2.923e9 / 4.4e9 for f in row] for row in top.ring_frequency]
    top.ring_step_up = [1.25 * f for f in top.ring_frequency[15]]
    assert logic.bands_for(top, 28, 52429) == {(15, 1)}


def test_bench_refuses_a_step_field_of_two():
    from model import edge

    with pytest.raises(edge.EdgeError):
        bench().settings_choice(0x2F5)


def test_bench_reason_keeps_the_cause_and_drops_the_log():
    text = ("acquire_tt_18_0: the cocotb run left no record\n  step = loop.step(outputs)\n"
            "  model.edge.EdgeError: the ring case holds no curve of band 0 with step -1\n  ** TESTS=1 PASS=0")
    reason = bench().reason(RuntimeError(text))
    assert reason == ("acquire_tt_18_0: the cocotb run left no record "
                      "(model.edge.EdgeError: the ring case holds no curve of band 0 with step -1)")
    assert "=" not in reason


def locked_record(ratio, running, lock=None, cycles=1024):
    from model import edge

    lock = np.ones(cycles) if lock is None else np.asarray(lock, dtype=float)
    arrays = {"cycles": running * np.arange(cycles, dtype=float), "ratio": np.full(cycles, ratio), "lock": lock}
    return edge.Record(arrays=arrays, reads=np.zeros((0, 3)), enable_time=0.0, name="synthetic")


def test_frequency_in_lock_keeps_size_and_sign():
    logic = bench()
    error, windows = logic.locked_frequency_error(locked_record(28.5, 28.5 * (1 + 30e-6)))
    assert error == pytest.approx(30e-6, rel=1e-3) and windows == 13
    error, _ = logic.locked_frequency_error(locked_record(18.0, 18.0 * (1 - 12e-6)))
    assert error == pytest.approx(-12e-6, rel=1e-3)
    # a channel run 4096/65536 under its programmed fraction reads 2155 ppm slow
    error, _ = logic.locked_frequency_error(locked_record(28 + 65535 / 65536, 28 + 61439 / 65536))
    assert error == pytest.approx(-2155e-6, rel=1e-3)


def test_frequency_in_lock_skips_cycles_out_of_lock():
    logic = bench()
    # 1% fast before lock, on the ratio once locked
    record = locked_record(23.3, 23.3, lock=np.r_[np.zeros(512), np.ones(512)])
    record.arrays["cycles"] = np.r_[0.0, np.cumsum(np.r_[np.full(300, 23.3 * 1.01), np.full(723, 23.3)])]
    error, windows = logic.locked_frequency_error(record)
    assert abs(error) < 1e-12 and windows == 5
    assert logic.locked_frequency_error(locked_record(23.3, 23.3, lock=np.zeros(1024))) == (0.0, 0)


@pytest.mark.parametrize("garble", ["nan", "short_lock", "backwards"])
def test_frequency_in_lock_refuses_a_garbled_record(garble):
    from model import edge

    record = locked_record(23.3, 23.3)
    if garble == "nan":
        record.arrays["cycles"][500] = np.nan
    elif garble == "short_lock":
        record.arrays["lock"] = record.arrays["lock"][:-1]
    else:
        record.arrays["cycles"] = record.arrays["cycles"][::-1].copy()
    with pytest.raises(edge.EdgeError):
        bench().locked_frequency_error(record)


def test_trim_target_reset_follows_the_model():
    from model import loop

    for name in ("portem_logic.sv", "regs.sv"):
        found = re.findall(r"TRIM_TARGET_RESET = 16'd(\d+)", (ROOT / "rtl" / name).read_text())
        assert found == [str(loop.TRIM_TARGET)], name


def test_rounded_codes_of_the_trim_rule():
    logic = bench()
    # 90/256 x 498 / 28 = 6.25 = 1.15^13.1
    assert logic.rounded_codes((512.0, 484.0), 1.15, 90) == {13}
    # either count one edge off moves D to 27 or 29, and the code by a quarter either way
    assert logic.rounded_codes((511.5, 484.0), 1.15, 90) == {13}
    assert logic.rounded_codes((512.0, 484.0), 1.15, 72) == {12}
    # a ring that does not slow as ctrl rises has no code
    assert logic.rounded_codes((484.0, 512.0), 1.15, 90) == set()


def flat_case(spacing=0.05):
    """Bands flat in ctrl, band b at 18 fref x (1 + spacing (b - 8)), so the search counts are known."""
    from model import edge

    controls = [0.25, 0.30, 0.38, 0.42]
    frequency = [[18 * FREF * (1 + spacing * (band - 8))] * len(controls) for band in range(16)]
    return edge.Parameters(ring_controls=controls, ring_frequency=frequency,
                           ring_step_down=[0.8 * f for f in frequency[0]],
                           ring_step_up=[1.25 * f for f in frequency[15]])


def test_binary_search_alone_ends_one_band_low():
    logic = bench()
    # 18.8 asks for 133.7 counts: band 9 counts 134.4 and reads too fast, so the four steps end on 8
    # (128), while band 9's miss, weighted 5 above, is far smaller than band 8's, weighted 12 below
    parameters = flat_case()
    assert logic.binary_ends(parameters, 18, 52429) == {8}
    assert logic.bands_for(parameters, 18, 52429) == {(9, 0)}
    # on a band's own count the search ends on that band
    assert logic.binary_ends(parameters, 18, 0) == {8}
    assert logic.bands_for(parameters, 18, 0) == {(8, 0)}


def test_fifth_count_channel_is_one_band_off():
    logic = bench()
    parameters = flat_case()
    n_int, frac, ends = logic.fifth_count_channel(parameters)
    wanted = logic.bands_for(parameters, n_int, frac)
    assert len(wanted) == 1 and all(abs(end - band) == 1 for end in ends for band, _ in wanted)


def test_fifth_count_channel_refuses_a_ring_without_one():
    # sixteen equal bands leave no single band wanted
    with pytest.raises(ValueError):
        bench().fifth_count_channel(flat_case(0.0))


def monitor_record(flags, lock_at=10e-6, poll=256e-9, span=20e-6):
    from model import edge

    times = np.arange(0.0, span, poll)
    status = np.where(times >= lock_at, edge.LOCK, 0) | np.where(flags(times), edge.MON_FLAG, 0)
    reads = np.column_stack([times, np.full(times.size, edge.STATUS), status])
    arrays = {"time": times, "lock": (times >= lock_at).astype(float)}
    return edge.Record(arrays=arrays, reads=reads, enable_time=0.0, name="synthetic",
                       scenario={"poll_interval": poll})


def test_monitor_clear_once_a_window_lies_in_lock():
    logic = bench()
    # 512 cycles are 2.048 us, so reads from 10 + 4.096 + 0.512 us on are judged
    passed, figure = logic.monitor_after_lock(monitor_record(lambda t: t < 12.3e-6), 512)
    assert passed and "last read set 12.3 us" in figure
    # a flag held past the first whole window, and a flag stuck at 1, both fail
    assert not logic.monitor_after_lock(monitor_record(lambda t: t < 15e-6), 512)[0]
    assert not logic.monitor_after_lock(monitor_record(lambda t: t >= 0), 512)[0]
    # a 4096-cycle window does not fit in 10 us of lock, so nothing is judged and the check fails
    assert not logic.monitor_after_lock(monitor_record(lambda t: t < 0), 4096)[0]


def test_monitor_check_fails_without_lock():
    assert not bench().monitor_after_lock(monitor_record(lambda t: t < 0, lock_at=1.0), 512)[0]


def divider_record(ring, p, preset, cycles=64):
    from model import edge

    time = np.arange(cycles) * 4e-9
    arrays = {"time": time, "cycles": np.cumsum(np.r_[0.0, np.diff(time) * ring]), "p": np.full(cycles, float(p)),
              "preset": np.asarray(preset, dtype=float)}
    return edge.Record(arrays=arrays, reads=np.zeros((0, 3)), enable_time=0.0, name="synthetic")


def test_closed_loop_divider_frequency():
    logic = bench()
    # 5.4 GHz over 18 is 300 MHz; the cycles with preset high are left out
    record = divider_record(5.4e9, 2, np.r_[np.ones(32), np.zeros(32)])
    assert logic.closed_loop_divider(record) == pytest.approx(300e6)
    # twice as fast while preset is high
    steps = np.r_[np.full(32, 2 * 5.4e9 * 4e-9), np.full(31, 5.4e9 * 4e-9)]
    record.arrays["cycles"] = np.cumsum(np.r_[0.0, steps])
    assert logic.closed_loop_divider(record) == pytest.approx(300e6)
    # p = 7 divides by 23, and a loop that never closes gives nan
    assert logic.closed_loop_divider(divider_record(5.75e9, 7, np.zeros(64))) == pytest.approx(250e6)
    assert math.isnan(logic.closed_loop_divider(divider_record(5.4e9, 2, np.ones(64))))


@pytest.mark.parametrize("garble", ["nan", "short", "backwards", "p"])
def test_closed_loop_divider_refuses_a_garbled_record(garble):
    from model import edge

    record = divider_record(5.4e9, 2, np.zeros(64))
    if garble == "nan":
        record.arrays["cycles"][10] = np.nan
    elif garble == "short":
        record.arrays["p"] = record.arrays["p"][:-1]
    elif garble == "backwards":
        record.arrays["time"] = record.arrays["time"][::-1].copy()
    else:
        record.arrays["p"][5] = 16
    with pytest.raises(edge.EdgeError):
        bench().closed_loop_divider(record)
