#!/usr/bin/env python3
"""Logic bench: portem_logic closed around the edge-by-edge loop, one self-checking case a line."""

import argparse
import math
import re
import resource
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import edge, loop  # noqa: E402

CASES = ROOT / "tests" / "cases"
FREF = 250e6
WORKERS = 2

# A channel locks within 15 us of enable; the runs leave a few more for the lock detector.
ACQUIRE = 20e-6

# Each learned stage within the DTC nonlinearity's budget of the ideal delay
WEIGHT_ERROR = 0.6e-12

# Control window, the pump's compliance at ss
WINDOW = (0.25, 0.42)

# div_clk's highest frequency while the loop is closed, the loop-closed mode of the register map's
# clock table, in which the flow times the modulator's code path and the LMS
CLOSED_LOOP_DIVIDER = 300e6

# Ring frequency against the programmed ratio over 256-cycle windows in lock. Lock's 20 ps at
# both ends of a window moves it by 2 x 20 ps / 255 reference periods, 39 ppm.
LOCK_WINDOW = 256
FREQUENCY_ERROR = 40e-6

# The foreground gain against the one that cancels the residue with the DTC's mean step, for a
# near-integer spur at -35 dBc or under
GAIN_ERROR = 0.015

# The dtc bench's mean step at each corner (schematic), for the near-integer cases
DTC_STEP = {"tt": 1.548e-12, "ss": 2.356e-12, "ff": 1.015e-12}

# An open-loop monitor read may miss the divided ring's count over its window by one edge
MONITOR_TOLERANCE = 1.0


# The DTC's calibration ring at each corner, dtc bench on the schematic (runs c15_fin_tt, _ss and
# _ff): T_fixed (s), cal_scale, and the DTC's delay at code 0 (s) that T_fixed was taken against
CAL_DIVIDE = 2
CAL_RING = {"tt": (1002.6e-12, 0.99987, 148.17e-12),
            "ss": (1708.4e-12, 1.00025, 210.82e-12),
            "ff": (595.4e-12, 0.99960, 104.16e-12)}


def cal_ring(parameters, corner):
    """The corner's calibration ring on a ring case. The circuit's T_fixed stands beside a DTC
    whose code 0 takes delay0, and the model's DTC starts at dtc_intrinsic, so the difference
    moves into cal_fixed to give cal_clk the circuit's period at every code."""
    fixed, scale, delay0 = CAL_RING[corner]
    return replace(parameters, cal_fixed=fixed + scale * (delay0 - parameters.dtc_intrinsic), cal_scale=scale,
                   cal_divide=CAL_DIVIDE)


def ring(corner, offset=False):
    """A stored ring case with the corner's calibration ring; offset takes the end-band case's ring
    with 15 mV on every pair that carries ivco."""
    parameters = edge.ring_case(CASES / (f"ring_{corner}_offset.json" if offset else f"ring_{corner}.json"))
    return cal_ring(parameters, corner)


# The count field is 12 bits and the logic refuses n_high under 256 or n_low at 4095
COUNT_FIELD = 4095
COUNT_FLOOR = 256


def cal_counts(parameters, window=1024):
    """The two foreground counts (n_low at code 0, n_high at code 255) that the ring gives over
    window reference cycles, before rounding to whole edges."""
    low, high = (window * edge.REFERENCE_PERIOD / parameters.cal_period(code) for code in (0, 255))
    if not low > high > 0:
        raise edge.EdgeError(f"the ring's counts ({low:.1f} at code 0, {high:.1f} at code 255) must be "
                             "positive and fall with the code")
    return low, high


def count_quantisation(parameters, window=1024):
    """Largest relative gain error from one count either way in each count, as the gain goes as
    n_low n_high / (n_low - n_high)."""
    low, high = cal_counts(parameters, window)
    return 2 / (low - high) + 1 / high - 1 / low


def ratio(n_int, frac):
    return n_int + frac / 65536


# What the search and trim should choose, from the ring table

def settings_choice(settings):
    """(band, step) in use from a settings word."""
    return settings & 15, edge.settings_step(settings)


def choices(parameters):
    """Every (band, step) that the search can keep: the sixteen bands, and the stepped end bands
    that the case stores."""
    model = edge.Ring.of(parameters)
    return [choice for choice in [(band, 0) for band in range(16)] + [(0, -1), (15, 1)]
            if choice in model.polynomials]


def band_counts(parameters, n_int, frac, vstep=0):
    """Search counts over 128 cycles with ctrl at vmid for every choice of choices(), and the count
    that the channel asks."""
    model = edge.Ring.of(parameters)
    control = parameters.vmid(vstep)
    counts = np.array([128 * model.frequency(band, control, step)[0] / (n_int * FREF)
                       for band, step in choices(parameters)])
    return counts, 128 * ratio(n_int, frac) / n_int


def reach_miss(count, target):
    """A count's miss scaled by the reach on its side: the trim extends a band 1.5 vmid steps
    below its count and 0.625 above, so a miss above the target counts 5 and one below 12."""
    return abs(count - target) * (5 if count > target else 12)


def bands_for(parameters, n_int, frac):
    """(band, step) choices that the search may keep: the bands of smallest reach-weighted miss once
    every count is rounded either way, since the search counts whole divider edges, and at an end
    band whichever of it and its stepped count lies nearer over the control window."""
    counts, target = band_counts(parameters, n_int, frac)
    plain = counts[:16]
    nearest = (np.array([reach_miss(math.floor(count), target) for count in plain]),
               np.array([reach_miss(math.ceil(count), target) for count in plain]))
    best, worst = np.minimum(*nearest), np.maximum(*nearest)
    options = choices(parameters)
    kept = set()
    for band in np.flatnonzero(best <= worst.min()):
        band = int(band)
        step = {0: -1, 15: 1}.get(band)
        if (band, step) not in options:
            kept.add((band, 0))
            continue
        stepped = counts[options.index((band, step))]
        for unstepped_count in (math.floor(plain[band]), math.ceil(plain[band])):
            for stepped_count in (math.floor(stepped), math.ceil(stepped)):
                closer = reach_miss(stepped_count, target) < reach_miss(unstepped_count, target)
                kept.add((band, step) if closer else (band, 0))
    return kept


def rounded_codes(counts, pump_step, trim_target=loop.TRIM_TARGET):
    """icp codes that the trim rule gives on two counts (at vmid low and high), each taken one count
    either way, since the trim counts whole divider edges."""
    k = trim_target / 256
    codes = set()
    for low in (math.floor(counts[0]), math.ceil(counts[0])):
        for high in (math.floor(counts[1]), math.ceil(counts[1])):
            difference, mean = low - high, (low + high) / 2
            if difference <= 0:
                continue
            wanted = math.log(k * mean / difference) / math.log(pump_step)
            codes.add(min(max(round(wanted), 0), 15))
    return codes


def trim_codes(parameters, n_int, band, trim_target=loop.TRIM_TARGET, step=0):
    """icp codes that the trim rule gives on the band's two settled counts."""
    model = edge.Ring.of(parameters)
    counts = [512 * model.frequency(band, parameters.vmid(vstep), step)[0] / (n_int * FREF) for vstep in (0, 1)]
    return rounded_codes(counts, parameters.pump_step, trim_target)


def weights(record):
    """The eight stage weights in DTC LSB, from the last read of each gains word."""
    values = []
    for address in range(edge.GAINS, edge.GAINS + 4):
        word = record.last(address)
        values += [(word & 0xFFFF) / 256, (word >> 16) / 256]
    return np.array(values)


def ideal_weights(parameters, n_int, frac, gain=29696):
    """Stage weights that cancel the residue exactly: each stage's delay scaled by the gain in use over Tvco."""
    period = 1 / (ratio(n_int, frac) * FREF)
    scale = gain / 256 / period
    return np.array([(parameters.dtc(1 << stage) - parameters.dtc(0)) * scale for stage in range(8)])


def ideal_gain(parameters, n_int, frac):
    """The modulator's gain (8 fraction bits) that spans one ring period with the DTC's mean step
    from code 0 to code 255."""
    step = (parameters.dtc(255) - parameters.dtc(0)) / 255
    if not step > 0:
        raise edge.EdgeError(f"the DTC's delay does not rise from code 0 to code 255 ({step * 255:.3g} s)")
    return 256 * edge.REFERENCE_PERIOD / ratio(n_int, frac) / step


def measured_gain(record):
    """(gain with 8 fraction bits, whether the modulator uses it) from the last read of the
    foreground gain register."""
    word = record.last(edge.CAL_GAIN)
    if word < 0 or word >> 17:
        raise edge.EdgeError(f"{record.name}: foreground gain word {word:#x} has bits that the logic never sets")
    return word & 0xFFFF, bool(word & edge.CAL_VALID)


def gain_error(record, parameters, n_int, frac):
    """Relative error of the foreground gain against ideal_gain, and whether the modulator uses it."""
    gain, valid = measured_gain(record)
    return gain / ideal_gain(parameters, n_int, frac) - 1, valid


def frequency_in_lock(record):
    """(passed, figure): the ring within FREQUENCY_ERROR of the programmed ratio over every
    256-cycle window in lock, and at least one such window."""
    error, windows = locked_frequency_error(record)
    passed = windows > 0 and abs(error) < FREQUENCY_ERROR
    return passed, f"frequency in lock {error * 1e6:+.1f} ppm at worst over {windows} windows of {LOCK_WINDOW} cycles"


def settled_error(record):
    """Mean abs phase error of the last 64 cycles whose pair completed."""
    error = record.phase_error
    last = np.flatnonzero(np.isfinite(error))
    if last.size == 0:
        return math.nan
    return float(np.mean(np.abs(error[last[-1] + 1 - edge.SETTLED_CYCLES:last[-1] + 1])))


def status_flags(value):
    names = ["lock", "loss_of_lock", "ref_lost", "cal_fail", "search_fail", "trim_fail", "mon_flag"]
    return ",".join(name for bit, name in enumerate(names) if value >> bit & 1) or "none"


def reads_between(record, address, start, end):
    times, values = record.read_values(address)
    return values[(times >= start) & (times < end)]


def locked_frequency_error(record, window=LOCK_WINDOW, stride=64):
    """The ring's frequency against the programmed ratio over every window of reference cycles that
    lies wholly in lock: the relative error of largest size (signed, positive when fast) and the
    number of windows. A window in which the ratio is written is skipped, since the loop must
    follow the write first."""
    cycles, ratios, lock = (np.asarray(getattr(record, name), dtype=float) for name in ("cycles", "ratio", "lock"))
    if not cycles.shape == ratios.shape == lock.shape or cycles.ndim != 1:
        raise edge.EdgeError(f"{record.name}: cycles, ratio and lock differ in length")
    if not (np.all(np.isfinite(cycles)) and np.all(np.isfinite(ratios)) and np.all(ratios > 0)):
        raise edge.EdgeError(f"{record.name}: the ring's phase or the ratio holds non-finite or non-positive values")
    if np.any(np.diff(cycles) < 0):
        raise edge.EdgeError(f"{record.name}: the ring's phase runs backwards")
    starts = list(range(0, cycles.size - window + 1, stride))
    if cycles.size >= window:
        starts.append(cycles.size - window)
    worst, windows = 0.0, 0
    for start in sorted(set(starts)):
        end = start + window - 1
        if not np.all(lock[start:end + 1] > 0) or np.ptp(ratios[start:end + 1]) != 0:
            continue
        error = (cycles[end] - cycles[start]) / (window - 1) / ratios[start] - 1
        if abs(error) > abs(worst):
            worst = error
        windows += 1
    return float(worst), windows


# A 512-cycle monitor window (2 us) lets a 20 us acquisition run end with a whole window in
# lock. In lock the divider gives one edge a reference cycle, so the count is 512, one either way
# for where the window starts.
SHORT_MONITOR = {edge.MON_LENGTH: 512, edge.MON_LOW: 511, edge.MON_HIGH: 513}


def monitor_after_lock(record, mon_length):
    """(passed, figure): mon_flag clear on every status read whose reading lies wholly in lock,
    that is from two windows and two polls after lock is first asserted, and at least one such read."""
    locked = np.flatnonzero(record.lock > 0)
    if locked.size == 0:
        return False, "mon_flag not judged, lock never asserted"
    first = record.time[locked[0]] + 2 * mon_length * edge.REFERENCE_PERIOD + 2 * record.scenario["poll_interval"]
    times, status = record.read_values(edge.STATUS)
    after = status[times >= first]
    flagged = times[status & edge.MON_FLAG > 0]
    last = f"{(flagged[-1] - record.enable_time) * 1e6:.1f} us" if flagged.size else "never"
    passed = after.size > 0 and not np.any(after & edge.MON_FLAG)
    return passed, (f"mon_flag clear on {int(np.sum(after & edge.MON_FLAG == 0))} of {after.size} reads "
                    f"wholly in lock ({mon_length}-cycle window), last read set {last} after enable")


def closed_loop_divider(record):
    """Highest divider frequency over the reference cycles with preset low: the ring's mean frequency
    over each cycle, from its phase, over the smaller modulus at the cycle's two ends. nan when the
    loop never closes."""
    time, cycles, p, preset = (np.asarray(getattr(record, name), dtype=float)
                               for name in ("time", "cycles", "p", "preset"))
    if not time.shape == cycles.shape == p.shape == preset.shape or time.ndim != 1:
        raise edge.EdgeError(f"{record.name}: time, cycles, p and preset differ in length")
    if not np.all(np.isfinite(np.concatenate([time, cycles, p, preset]))):
        raise edge.EdgeError(f"{record.name}: the record holds non-finite values")
    if np.any(np.diff(time) <= 0) or np.any(np.diff(cycles) < 0):
        raise edge.EdgeError(f"{record.name}: time or the ring's phase runs backwards")
    if np.any((p < 0) | (p > 15)):
        raise edge.EdgeError(f"{record.name}: p outside 0 to 15")
    closed = (preset[:-1] == 0) & (preset[1:] == 0)
    if not np.any(closed):
        return math.nan
    frequency = np.diff(cycles) / np.diff(time) / (16 + np.minimum(p[:-1], p[1:]))
    return float(frequency[closed].max())


# Cases. Each returns a list of (name, passed, figure).

def seen_flags(record):
    """OR of every status read."""
    return int(np.bitwise_or.reduce(reads_between(record, edge.STATUS, 0, math.inf)))


def locks_on_choice(parameters, record, n_int, frac, mon_length=SHORT_MONITOR[edge.MON_LENGTH]):
    """(passed, figure) of a cold start that must lock on the search's choice and the trim's icp,
    with search_fail and trim_fail never read and mon_flag clear once a whole window lies in lock."""
    status, settings = record.last(edge.STATUS), record.last(edge.SETTINGS)
    choice = settings_choice(settings)
    icp = settings >> 4 & 15
    wanted_choice = bands_for(parameters, n_int, frac)
    wanted_icp = trim_codes(parameters, n_int, choice[0], step=choice[1])
    seen = seen_flags(record)
    error = settled_error(record)
    monitor_clear, monitor = monitor_after_lock(record, mon_length)
    divider = closed_loop_divider(record)
    passed = (bool(status & edge.LOCK) and not status & edge.CAL_FAIL and not seen & (edge.SEARCH_FAIL | edge.TRIM_FAIL)
              and choice in wanted_choice and icp in wanted_icp and error < edge.SETTLED_ERROR and monitor_clear
              and divider < CLOSED_LOOP_DIVIDER)
    figure = (f"band {choice[0]} step {choice[1]:+d} (want {sorted(wanted_choice)}), icp {icp} "
              f"(want {sorted(wanted_icp)}), settled error {error * 1e12:.2f} ps, "
              f"lock time {edge.lock_time_us(record):.2f} us, status {status_flags(status)}, "
              f"seen {status_flags(seen)}, {monitor}, div_clk at most {divider / 1e6:.1f} MHz with the loop "
              f"closed (SDC {CLOSED_LOOP_DIVIDER / 1e6:.0f})")
    return passed, figure


def acquisition(corner, n_int, frac):
    def case(folder, runner):
        parameters = ring(corner)
        # The typical middle channel runs on until the monitor has a reading wholly in lock
        typical = (corner, n_int) == ("tt", 23)
        duration = 60e-6 if typical else ACQUIRE
        registers = {} if typical else SHORT_MONITOR
        scenario = edge.cold_start_scenario(n_int, frac, duration, name=f"acquire_{corner}_{n_int}_{frac}",
                                            registers=registers)
        record = edge.run(parameters, scenario, folder, runner)
        passed, figure = locks_on_choice(parameters, record, n_int, frac, 4096 if typical else 512)
        in_lock, frequency = frequency_in_lock(record)
        error, valid = gain_error(record, parameters, n_int, frac)
        passed = passed and in_lock and valid and abs(error) < GAIN_ERROR
        figure += f"; {frequency}, foreground gain {error * 100:+.2f}% {'in use' if valid else 'not used'}"
        results = [(case.name, passed, figure)]
        if corner == "ff" and n_int == 18 and frac == 0:
            # Lock clears search_fail, so the reach test is judged on every read
            control = float(np.mean(record.ctrl[-256:]))
            status, seen = record.last(edge.STATUS), seen_flags(record)
            passed = not seen & edge.SEARCH_FAIL and bool(status & edge.LOCK)
            results.append(("R14 ff low channel passes the reach test", passed,
                            f"status {status_flags(status)}, seen {status_flags(seen)}, ctrl at lock {control:.3f} V"))
        if corner == "tt" and n_int == 23:
            mon_error, flags, readings = edge.monitor_figures(record)
            results.append(("monitor reading in lock", mon_error < 0.05 and flags == 0,
                            f"error {mon_error:.4f}%, {flags} flags over {readings} readings"))
        return results
    case.name = f"acquire {corner} N = {n_int} + {frac}"
    case.key = f"acquire_{corner}_{n_int}_{frac}"
    return case


def end_band(corner, n_int, frac, band, step, label):
    """A channel that only the coarse step reaches on the offset ring: locks with the step within 15 us,
    search_fail and trim_fail never read, the last status read locked, and the ring on the programmed
    frequency whenever lock is asserted, with ctrl inside the window."""
    def case(folder, runner):
        parameters = ring(corner, offset=True)
        model = edge.Ring.of(parameters)
        reach = {choice: sorted(model.frequency(band, control, choice)[0] for control in WINDOW)
                 for choice in (0, step)}
        target = ratio(n_int, frac) * FREF
        scenario = edge.cold_start_scenario(n_int, frac, ACQUIRE, name=f"end_band_{corner}_{n_int}_{frac}",
                                            registers=SHORT_MONITOR)
        record = edge.run(parameters, scenario, folder, runner)
        passed, figure = locks_on_choice(parameters, record, n_int, frac)

        status = record.last(edge.STATUS)
        choice = settings_choice(record.last(edge.SETTINGS))
        lock = edge.lock_time_us(record)
        error, windows = locked_frequency_error(record)
        control = float(np.mean(record.ctrl[-LOCK_WINDOW:]))
        passed = (passed and choice == (band, step) and lock < 15 and not status & edge.SEARCH_FAIL
                  and windows > 0 and abs(error) < FREQUENCY_ERROR and WINDOW[0] <= control <= WINDOW[1])
        figure += (f"; frequency in lock {error * 1e6:+.1f} ppm at worst over {windows} windows of "
                   f"{LOCK_WINDOW} cycles, ctrl {control:.3f} V; want {target / 1e9:.4f} GHz, band {band} spans "
                   f"{reach[0][0] / 1e9:.3f} to {reach[0][1] / 1e9:.3f} GHz without the step and "
                   f"{reach[step][0] / 1e9:.3f} to {reach[step][1] / 1e9:.3f} GHz with it")
        return [(case.name, passed, figure)]
    case.name = f"R42 {label} on the offset ring locks with step {step:+d}"
    case.key = f"end_band_{corner}_{n_int}_{frac}"
    return case


def beyond_request(parameters, margin=1.04, top_ratio=31):
    """A request margin above the fastest the ring reaches (band 15 stepped up at the window's low
    edge), and the scale that puts the ring under it when no 5-bit n_int lies that high."""
    model = edge.Ring.of(parameters)
    fastest = max(model.frequency(15, 0.25, step)[0] for step in (0, 1) if (15, step) in model.polynomials)
    wanted = margin * fastest / FREF
    if wanted <= top_ratio:
        return math.floor(wanted), round((wanted - math.floor(wanted)) * 65536) % 65536, 1.0
    return top_ratio, 0, top_ratio * FREF / (margin * fastest)


def scaled(parameters, scale):
    """The ring case with every curve scaled."""
    return replace(parameters, ring_frequency=[[f * scale for f in row] for row in parameters.ring_frequency],
                   ring_step_down=[f * scale for f in parameters.ring_step_down],
                   ring_step_up=[f * scale for f in parameters.ring_step_up])


def beyond_stepped_range(folder, runner):
    # The run lasts into the second trim, where a flag cleared at each trim's start read 0
    parameters = ring("ss")
    n_int, frac, scale = beyond_request(parameters)
    parameters = scaled(parameters, scale)
    scenario = edge.cold_start_scenario(n_int, frac, 33e-6, name="beyond_stepped_range")
    record = edge.run(parameters, scenario, folder, runner)
    times, status = record.read_values(edge.STATUS)
    flagged = np.flatnonzero(status & edge.SEARCH_FAIL)
    held = flagged.size > 0 and bool(np.all(status[flagged[0]:] & edge.SEARCH_FAIL))
    _, settings = record.read_values(edge.SETTINGS)
    stepped = bool(np.any((settings & 15 == 15) & (settings >> 8 & 3 == 1)))
    locked = bool(np.any(record.lock))
    passed = bool(status.size) and bool(status[-1] & edge.SEARCH_FAIL) and held and stepped and not locked
    first = f"{(times[flagged[0]] - record.enable_time) * 1e6:.1f} us" if flagged.size else "never"
    return [("R35 R42 request beyond the stepped range at ss: search_fail on the last read",
             passed, f"N = {n_int} + {frac}, ring x {scale:.3f}, last status {status_flags(status[-1]) if status.size else 'none'}, "
                     f"search_fail first read {first} after enable and held {held}, band 15 stepped up "
                     f"{'seen' if stepped else 'never seen'}, lock {'seen' if locked else 'never'}")]


def outside_every_band(folder, runner):
    # ss band 15 stepped up can reach past 31 x 250 MHz, the highest 5-bit request, and the
    # ring is then scaled under it
    parameters = ring("ss")
    n_int, frac, scale = beyond_request(parameters)
    parameters = scaled(parameters, scale)
    scenario = edge.cold_start_scenario(n_int, frac, ACQUIRE, name="outside_every_band")
    record = edge.run(parameters, scenario, folder, runner)
    status = record.last(edge.STATUS)
    locked = bool(np.any(record.lock))
    return [("R14 request outside every band: search_fail on the last read", bool(status & edge.SEARCH_FAIL) and not locked,
             f"N = {n_int} + {frac}, ring x {scale:.3f}, last status {status_flags(status)}, "
             f"seen {status_flags(seen_flags(record))}, lock {'seen' if locked else 'never'}")]


def uncalibratable_dtc(folder, runner):
    # A DTC of 0.5 ps steps spans 128 ps, short of the 172 ps period at N = 23.3
    parameters = replace(ring("tt"), dtc_lsb=0.5e-12)
    scenario = edge.cold_start_scenario(23, 19661, 120e-6, name="uncalibratable_dtc")
    record = edge.run(parameters, scenario, folder, runner)
    status = record.last(edge.STATUS)
    return [("cal_fail on a DTC that cannot calibrate", bool(status & edge.CAL_FAIL),
             f"status {status_flags(status)}, weights {np.round(weights(record), 2).tolist()}")]


def channel_gain(n_int, frac, lsb=1.55e-12):
    """gain_init for a channel, one ring period in nominal DTC LSB with 8 fraction bits."""
    return round(256 * edge.REFERENCE_PERIOD / ratio(n_int, frac) / lsb)


# Jitter of the early decision, near the loop's total jitter budget
JITTER = 2.6e-12


def sampler_offset(n_int, frac, label, offset=4e-12):
    # A few ps of offset against the jitter makes early one-sided without holding it constant,
    # and gain_init is written for the channel, as the register map asks
    def case(folder, runner):
        parameters = replace(ring("tt"), sampler_offset=offset, sampler_jitter=JITTER)
        scenario = edge.cold_start_scenario(n_int, frac, 100e-6, name=f"sampler_offset_{n_int}_{frac}",
                                            registers={edge.GAIN_INIT: channel_gain(n_int, frac)})
        record = edge.run(parameters, scenario, folder, runner)
        status = record.last(edge.STATUS)
        start = 2.0 ** np.arange(8)
        drift = np.abs(weights(record) - start) / start
        in_lock, frequency = frequency_in_lock(record)
        passed = not status & edge.CAL_FAIL and bool(status & edge.LOCK) and drift.max() < 0.05 and in_lock
        try:
            gain = f"gain error {edge.lms_error_pct(record, parameters):+.2f}% at the running ratio"
        except edge.EdgeError:
            gain = "no gain fit, the residue stands still"
        return [(f"R8 sampler offset {offset * 1e12:.0f} ps, jitter 2.6 ps rms, at {label}", passed,
                 f"largest weight drift from the start {drift.max() * 100:.2f}%, {gain}, {frequency}, "
                 f"status {status_flags(status)}")]
    case.key = f"sampler_offset_{n_int}_{frac}_{offset * 1e12:.0f}ps"
    return case


def static_offset(folder, runner):
    # A 12 ps offset against a residual error of a few ps and 2.6 ps of jitter. early hardly
    # ever changes until the lift takes up the offset, and 12 ps lies inside the lift's reach,
    # so the gain must calibrate.
    parameters = replace(ring("tt"), sampler_offset=12e-12, sampler_jitter=JITTER)
    record = edge.run(parameters, edge.cold_start_scenario(23, 19661, 100e-6, name="static_offset"), folder, runner)
    status = record.last(edge.STATUS)
    error = edge.lms_error_pct(record, parameters)
    return [("S1 static offset of 12 ps, jitter 2.6 ps rms: gain within 1%, no cal_fail",
             abs(error) < 1 and not status & edge.CAL_FAIL and bool(status & edge.LOCK),
             f"gain error {error:+.2f}%, status {status_flags(status)}")]


def offset_and_mismatch(folder, runner):
    # The model bench's ss blocks in short: a 2.37 ps DTC LSB against gain_init for the nominal
    # 1.55 ps, the detector's sampler offset and the pump's mismatch. Without the lift, early
    # turns one-sided with the gain still several percent off.
    parameters = replace(ring("ss"), dtc_lsb=2.37e-12, sampler_offset=-6e-12, pump_mismatch=-0.018)
    record = edge.run(parameters, edge.cold_start_scenario(23, 19661, 200e-6, name="offset_and_mismatch"),
                      folder, runner)
    status = record.last(edge.STATUS)
    error = edge.lms_error_pct(record, parameters)
    lock = edge.lock_time_us(record)
    return [("sampler offset -6 ps and pump mismatch -1.8% at ss: gain within 1% by 200 us",
             abs(error) < 1 and not status & edge.CAL_FAIL, f"gain error {error:+.2f}%, status {status_flags(status)}"),
            ("cold start at ss on a 2.37 ps DTC LSB: lock within 15 us", lock < 15, f"lock time {lock:.2f} us")]


def offset_beyond_reach(folder, runner):
    # 40 ps lies beyond the lift's 16 LSB (24 ps at tt), so early stays one-sided
    parameters = replace(ring("tt"), sampler_offset=40e-12, sampler_jitter=JITTER)
    record = edge.run(parameters, edge.cold_start_scenario(23, 19661, 120e-6, name="offset_beyond_reach"),
                      folder, runner)
    status = record.last(edge.STATUS)
    return [("cal_fail on a sampler offset of 40 ps, beyond the lift", bool(status & edge.CAL_FAIL),
             f"status {status_flags(status)}")]


def near_integer_cold(folder, runner):
    # N = 20 + 2^-7 lies inside the LMS pause, and gain_init is 10% short of its period
    parameters = ring("tt")
    record = edge.run(parameters, edge.cold_start_scenario(20, 512, 200e-6, name="near_integer_cold"), folder, runner)
    status = record.last(edge.STATUS)
    error = edge.lms_error_pct(record, parameters)
    in_lock, frequency = frequency_in_lock(record)
    return [("S2 near-integer channel N = 20 + 2^-7 calibrated by 200 us", abs(error) < 1 and in_lock,
             f"gain error {error:+.2f}%, {frequency}, status {status_flags(status)}")]


def near_integer(corner, n_int, frac, label):
    """A cold start close to an integer: lock within 15 us on the programmed ratio in every window
    while lock is asserted, from a foreground gain within GAIN_ERROR of the ideal, on the corner's
    DTC step."""
    def case(folder, runner):
        parameters = replace(ring(corner), dtc_lsb=DTC_STEP[corner])
        scenario = edge.cold_start_scenario(n_int, frac, ACQUIRE, name=f"near_integer_{corner}_{n_int}_{frac}",
                                            registers=SHORT_MONITOR)
        record = edge.run(parameters, scenario, folder, runner)
        status = record.last(edge.STATUS)
        in_lock, frequency = frequency_in_lock(record)
        error, valid = gain_error(record, parameters, n_int, frac)
        lock = edge.lock_time_us(record)
        counts = record.last(edge.CAL_COUNTS)
        passed = (in_lock and valid and abs(error) < GAIN_ERROR and lock < 15 and bool(status & edge.LOCK)
                  and not status & edge.CAL_FAIL)
        return [(case.name, passed,
                 f"foreground gain {error * 100:+.2f}% {'in use' if valid else 'not used'} from counts "
                 f"{counts & 0xFFF} and {counts >> 16 & 0xFFF}, {frequency}, lock time {lock:.2f} us, "
                 f"status {status_flags(status)}")]
    case.name = f"R45 near-integer {corner} N = {n_int} + {frac} ({label}): on frequency in lock, gain measured"
    case.key = f"near_integer_{corner}_{n_int}_{frac}"
    return case


def long_lsb(folder, runner):
    # The DTC's step 10% over the 1.55 ps that gain_init is written for, on a channel inside the
    # LMS pause, where the foreground gain serves alone
    n_int, frac = 20, 100
    parameters = replace(ring("tt"), dtc_lsb=1.1 * 1.55e-12)
    written = channel_gain(n_int, frac)
    scenario = edge.cold_start_scenario(n_int, frac, ACQUIRE, name="long_lsb",
                                        registers={**SHORT_MONITOR, edge.GAIN_INIT: written})
    record = edge.run(parameters, scenario, folder, runner)
    status = record.last(edge.STATUS)
    error, valid = gain_error(record, parameters, n_int, frac)
    gain, _ = measured_gain(record)
    in_lock, frequency = frequency_in_lock(record)
    passed = (valid and abs(error) < GAIN_ERROR and bool(status & edge.LOCK) and not status & edge.CAL_FAIL
              and in_lock)
    return [("DTC step 10% over gain_init's at N = 20 + 100: foreground gain calibrates", passed,
             f"foreground gain {error * 100:+.2f}% of the ideal {'in use' if valid else 'not used'}, "
             f"{(gain / written - 1) * 100:+.2f}% from gain_init, {frequency}, status {status_flags(status)}")]


def dead_cal_clk(folder, runner):
    # cal_clk never toggles, so both counts are 0: cal_fail, and the loop runs on gain_init
    parameters = replace(ring("tt"), cal_divide=0)
    scenario = edge.cold_start_scenario(23, 19661, ACQUIRE, name="dead_cal_clk", registers=SHORT_MONITOR)
    record = edge.run(parameters, scenario, folder, runner)
    status = record.last(edge.STATUS)
    gain, valid = measured_gain(record)
    counts = record.last(edge.CAL_COUNTS)
    lock = edge.lock_time_us(record)
    passed = bool(status & edge.CAL_FAIL) and not valid and bool(status & edge.LOCK) and lock < 15
    return [("dead cal_clk: cal_fail, gain_init in use, and lock", passed,
             f"counts {counts & 0xFFF} and {counts >> 16 & 0xFFF}, foreground gain word {gain} "
             f"{'in use' if valid else 'not used'}, lock time {lock:.2f} us, status {status_flags(status)}")]


# div_clk at 2.5 or more times ref_clk, so that a window one reference cycle short misses by
# more than MONITOR_TOLERANCE: band 15 stepped up on the ff ring with the offset that raises
# ivco, at N = 17
MONITOR_CHANNEL = ("ff", 17, 15, 1)
MONITOR_LENGTH = 1024
MONITOR_RATE = 2.5


def monitor_window_scenario(n_int, band, step, mon_length=MONITOR_LENGTH):
    """The band forced with the loop open and the trim holding ctrl at vmid high for four windows."""
    hold = 4 * mon_length + 512
    scenario = edge.open_monitor_scenario(n_int, band, name=f"monitor_window_{band}_{step:+d}")
    scenario.registers.update({edge.FORCE: (step & 3) << 8 | band, edge.TRIM_WAIT: hold, edge.MON_LENGTH: mon_length})
    scenario.duration = scenario.enable_at + (256 + 16 + 512 + hold + 256) * edge.REFERENCE_PERIOD
    return scenario


def monitor_miss(record, mon_length=MONITOR_LENGTH, settled=1e-4):
    """(largest miss of a mon_count read in edges, the true count, reads) with the loop open: preset
    holding ctrl at vmid high and the band forced, against mon_length times the divider's rate over
    that stretch from the ring's own phase.

    The monitor counts the DTC's ring while dtc_ring is high and starts afresh when it falls, so the
    stretch begins once ctrl has settled (within settled volts of its last value) and the DTC's ring
    has ended. A read shows the last window that ended, which began at most two windows before it,
    so only reads two windows or more into the stretch are kept.
    """
    names = ("time", "cycles", "ctrl", "p", "band", "preset", "vstep", "dtc_ring")
    time, cycles, control, p, band, preset, vstep, dtc_ring = (np.asarray(getattr(record, name), dtype=float)
                                                                for name in names)
    if len({array.shape for array in (time, cycles, control, p, band, preset, vstep, dtc_ring)}) != 1 or time.ndim != 1:
        raise edge.EdgeError(f"{record.name}: the record's columns differ in length")
    if not np.all(np.isfinite(np.concatenate([time, cycles, control]))):
        raise edge.EdgeError(f"{record.name}: the record holds non-finite values")
    if np.any(np.diff(time) <= 0) or np.any(np.diff(cycles) < 0):
        raise edge.EdgeError(f"{record.name}: time or the ring's phase runs backwards")
    held = (preset > 0) & (vstep > 0)
    if not held.any():
        raise edge.EdgeError(f"{record.name}: preset never held ctrl at vmid high")
    last = int(np.flatnonzero(held)[-1])
    first = last
    while first > 0 and held[first - 1]:
        first -= 1
    moving = np.flatnonzero(np.abs(control[first:last + 1] - control[last]) > settled)
    begin = first + (int(moving[-1]) + 1 if moving.size else 0)
    ring = np.flatnonzero(dtc_ring[:last + 1] > 0)
    if ring.size:
        begin = max(begin, int(ring[-1]) + 1)
    if last - begin < mon_length:
        raise edge.EdgeError(f"{record.name}: the loop stood open and still for {last - begin} cycles, "
                             f"less than one window of {mon_length}")
    if np.ptp(p[begin:last + 1]) != 0 or np.ptp(band[begin:last + 1]) != 0:
        raise edge.EdgeError(f"{record.name}: the modulus or band changed with the loop open")
    modulus = 16 + p[begin]
    true = mon_length * (cycles[last] - cycles[begin]) / modulus / (last - begin)

    times, counts = record.read_values(edge.MON_COUNT)
    keep = (times - 2 * mon_length * edge.REFERENCE_PERIOD >= time[begin]) & (times <= time[last])
    if not keep.any():
        raise edge.EdgeError(f"{record.name}: no mon_count read fell wholly in the open stretch")
    return float(np.max(np.abs(counts[keep] - true))), float(true), int(keep.sum())


def monitor_window(folder, runner):
    corner, n_int, band, step = MONITOR_CHANNEL
    parameters = ring(corner, offset=True)
    record = edge.run(parameters, monitor_window_scenario(n_int, band, step), folder, runner)
    miss, true, reads = monitor_miss(record)
    rate = true / MONITOR_LENGTH
    passed = miss <= MONITOR_TOLERANCE and rate >= MONITOR_RATE and reads > 0
    return [(f"R30 open-loop mon_count against the divided ring, {corner} N = {n_int} band {band} step {step:+d}",
             passed, f"largest miss {miss:.2f} edges over {reads} reads (tolerance {MONITOR_TOLERANCE:.0f}), "
                     f"true count {true:.2f} in {MONITOR_LENGTH} cycles, div_clk at {rate:.3f} x ref_clk")]


def gain_in_use(record, gain_init=29696):
    """The modulator's gain: the foreground one, or gain_init when the logic fell back on it."""
    gain, valid = measured_gain(record)
    return gain if valid else gain_init


def weight_errors(record, parameters, n_int, frac):
    """Delay error of each stage weight against the ideal (s), and the stages that the codes use.

    A stage whose bit never changes cannot be learned, and the code never needs it.
    """
    period = edge.REFERENCE_PERIOD / ratio(n_int, frac)
    gain = gain_in_use(record)
    unit = period / (gain / 256)
    return np.abs(weights(record) - ideal_weights(parameters, n_int, frac, gain)) * unit, exercised(record)


def exercised(record, cycles=4096):
    """Stages whose bit changes in the codes of the last cycles."""
    codes = record.code[-cycles:].astype(int)
    return np.array([np.ptp(codes >> stage & 1) > 0 for stage in range(8)])


def half_plus(folder, runner):
    frac = 32768 + 256
    parameters = ring("tt")
    record = edge.run(parameters, edge.cold_start_scenario(23, frac, 80e-6, name="half_plus"), folder, runner)
    status = record.last(edge.STATUS)
    error = edge.lms_error_pct(record, parameters)

    off, used = weight_errors(record, parameters, 23, frac)
    worst = int(np.argmax(np.where(used, off, 0)))
    passed = abs(error) < 1 and off[used].max() < WEIGHT_ERROR and not status & edge.CAL_FAIL
    return [("R9 fraction 1/2 + 1/256: LMS converges, weights right", passed,
             f"gain error {error:+.3f}%, stages {np.flatnonzero(used).tolist()} in use, worst stage {worst} "
             f"off by {off[worst] * 1e12:.2f} ps, status {status_flags(status)}")]


# Stage delays off their binary weights by a few percent, as 15 mV of threshold mismatch gives
STAGE_ERRORS = [0.06, -0.06, 0.04, -0.05, 0.03, -0.04, 0.06, -0.03]


def mismatched(parameters, errors=STAGE_ERRORS):
    """The ring case with each DTC stage's delay off its binary weight by its error."""
    stages = [parameters.dtc_lsb * (1 << stage) * (1 + error) for stage, error in enumerate(errors)]
    delays = [sum(delay for stage, delay in enumerate(stages) if code >> stage & 1) for code in range(256)]
    return replace(parameters, dtc_delay=delays)


def stage_mismatch(folder, runner):
    parameters = mismatched(ring("tt"))
    frac = 19661
    record = edge.run(parameters, edge.cold_start_scenario(23, frac, 100e-6, name="stage_mismatch"), folder, runner)
    status = record.last(edge.STATUS)
    error = edge.lms_error_pct(record, parameters)
    spur = edge.record_spur_dbc(record)

    # The logic learns stages 2 to 7 and sets stages 0 and 1 to a half and a quarter of stage 2,
    # so stage 2 also takes up their mismatch
    off, used = weight_errors(record, parameters, 23, frac)
    worst = int(np.argmax(np.where(used, off, 0)))
    passed = (abs(error) < 1 and off[used].max() < WEIGHT_ERROR and spur < -35
              and not status & edge.CAL_FAIL)
    return [("R5 per-stage LMS on a DTC with stage mismatch", passed,
             f"gain error {error:+.3f}%, worst stage {worst} off by {off[worst] * 1e12:.2f} ps, "
             f"spur {spur:.1f} dBc, status {status_flags(status)}")]


def short_lsb(folder, runner):
    # The dtc bench's ff LSB of 1.015 ps spans 259 ps, enough for the 172 ps period at N = 23.3,
    # but gain_init, written for the channel from the nominal 1.55 ps, asks for only 113 ps
    parameters = replace(ring("ff"), dtc_lsb=1.015e-12)
    scenario = edge.cold_start_scenario(23, 19661, 100e-6, name="short_lsb",
                                        registers={edge.GAIN_INIT: channel_gain(23, 19661)})
    record = edge.run(parameters, scenario, folder, runner)
    status = record.last(edge.STATUS)
    error = edge.lms_error_pct(record, parameters)
    return [("LMS on the ff DTC (1.015 ps LSB) with gain_init written for the nominal 1.55 ps",
             bool(abs(error) < 1) and not status & edge.CAL_FAIL,
             f"gain error {error:+.2f}%, weights {np.round(weights(record), 2).tolist()}, status {status_flags(status)}")]


def binary_ends(parameters, n_int, frac):
    """Bands that the four binary steps alone can end on, each count taken one edge either way."""
    counts, target = band_counts(parameters, n_int, frac)
    ends = set()
    for rounding in range(16):
        band = 8
        for step in range(4):
            count = (math.ceil if rounding >> step & 1 else math.floor)(counts[band])
            too_fast = count > target
            if step < 3:
                band = (band & ~(8 >> step) if too_fast else band) | (4 >> step)
            else:
                band = band & 14 if too_fast else band
        ends.add(band)
    return ends


def fifth_count_channel(parameters):
    """A channel away from the end bands on which every rounding of the binary search ends one band
    off the band wanted, so only the fifth count gets it right: the one whose wanted band's count
    lies nearest the target."""
    found = []
    for n_int in range(19, 28):
        for frac in range(0, 65536, 2048):
            wanted = bands_for(parameters, n_int, frac)
            bands = {band for band, _ in wanted}
            if len(wanted) != 1 or bands & {0, 15}:
                continue
            ends = binary_ends(parameters, n_int, frac)
            if ends & bands or any(abs(end - band) != 1 for end in ends for band in bands):
                continue
            counts, target = band_counts(parameters, n_int, frac)
            found.append((abs(counts[min(bands)] - target), n_int, frac, ends))
    if not found:
        raise ValueError("no channel on the ring where the binary search alone ends one band off")
    return min(found)[1:]


def fifth_count(folder, runner):
    # A channel where the binary search alone stops one band off, so a search without the
    # fifth count fails here
    parameters = ring("ss")
    n_int, frac, ends = fifth_count_channel(parameters)
    record = edge.run(parameters, edge.cold_start_scenario(n_int, frac, ACQUIRE, name="fifth_count"), folder, runner)
    status, settings = record.last(edge.STATUS), record.last(edge.SETTINGS)
    wanted = bands_for(parameters, n_int, frac)
    choice = settings_choice(settings)
    return [(f"R7 fifth count at ss N = {n_int} + {frac}", choice in wanted and bool(status & edge.LOCK),
             f"band {choice[0]} step {choice[1]:+d} (want {sorted(wanted)}, the binary steps alone end on "
             f"{sorted(ends)}), status {status_flags(status)}")]


def off_frequency(folder, runner):
    # A ring whose top, at the pump's compliance limit and with the step, is 7.15 GHz asked for 7.22 GHz
    parameters = ring("ss")
    model = edge.Ring.of(parameters)
    top = max(model.frequency(15, parameters.compliance_low, step)[0] for step in (0, 1)
              if (15, step) in model.polynomials)
    parameters = scaled(parameters, 7.15e9 / top)
    frac = round(0.88 * 65536)
    record = edge.run(parameters, edge.cold_start_scenario(28, frac, 40e-6, name="off_frequency"), folder, runner)
    seen = np.bitwise_or.reduce(reads_between(record, edge.STATUS, 0, math.inf))
    locked = bool(np.any(record.lock))
    return [("S4 no lock while off frequency", not locked,
             f"lock {'reported' if locked else 'never reported'}, status seen {status_flags(seen)}")]


def dead_pump(folder, runner):
    parameters = replace(ring("tt"), pump_scale=0.0)
    record = edge.run(parameters, edge.cold_start_scenario(23, 19661, 40e-6, name="dead_pump"), folder, runner)
    locked = bool(np.any(record.lock))
    seen = np.bitwise_or.reduce(reads_between(record, edge.STATUS, 0, math.inf))
    return [("S4 no lock with a dead pump", not locked,
             f"lock {'reported' if locked else 'never reported'}, status seen {status_flags(seen)}")]


def gain_out_of_range(folder, runner):
    # Every band's tuning squeezed to a tenth about its middle, so D needs more than icp 15
    parameters = ring("tt")
    squeezed = []
    for row in parameters.ring_frequency:
        middle = (row[0] + row[-1]) / 2
        squeezed.append([middle + (f - middle) * 0.1 for f in row])
    parameters.ring_frequency = squeezed
    record = edge.run(parameters, edge.cold_start_scenario(23, 19661, 15e-6, name="trim_fail"), folder, runner)

    # Lock clears trim_fail, so the read judged is the last one before lock is first read
    times, status = record.read_values(edge.STATUS)
    locked = np.flatnonzero(status & edge.LOCK)
    before = status[:locked[0]] if locked.size else status
    last = int(before[-1]) if before.size else 0
    return [("trim_fail on a ring gain beyond the trim, on the last read before lock", bool(last & edge.TRIM_FAIL),
             f"last status before lock {status_flags(last)}, seen {status_flags(seen_flags(record))}, "
             f"icp {record.last(edge.SETTINGS) >> 4 & 15}")]


def wanted_code(parameters, n_int, band, trim_target=loop.TRIM_TARGET):
    """The trim rule's icp before rounding, on the band's settled counts."""
    low, high = 4 * band_counts(parameters, n_int, 0, 0)[0][band], 4 * band_counts(parameters, n_int, 0, 1)[0][band]
    return math.log(trim_target / 256 * (low + high) / 2 / (low - high)) / math.log(parameters.pump_step)


def trim_wait(folder, runner):
    # With the 3 kOhm vmid source of the review's case, ctrl covers only R / (R + Rs) of a vmid
    # step at once and the rest with (R + Rs) C1, near 400 ns at ss. A count that starts 4 cycles
    # after the step then reads D about 9% short and icp more than half a code high, so the
    # channel is the integer one whose settled code lies just under a rounding step. A count
    # may read one edge either way, so channels whose codes stay apart over every rounding of
    # the counts come first.
    parameters = replace(ring("ss"), preset_resistance=3e3)
    resistance = parameters.filter_resistance * parameters.res_scale
    tau = (resistance + parameters.preset_resistance) * parameters.filter_c1 * parameters.cap_scale
    count_time = 512 * edge.REFERENCE_PERIOD
    short = parameters.preset_resistance / (resistance + parameters.preset_resistance) * tau / count_time
    shift = -math.log(1 - short) / math.log(parameters.pump_step)
    choices = []
    for n_int in range(18, 29):
        band, step = min(bands_for(parameters, n_int, 0))
        if step:
            continue
        low, high = (4 * band_counts(parameters, n_int, 0, vstep)[0][band] for vstep in (0, 1))
        apart = (min(rounded_codes((low, high + short * (low - high)), parameters.pump_step))
                 > max(rounded_codes((low, high), parameters.pump_step)))
        code = wanted_code(parameters, n_int, band)
        choices.append((not apart, abs((code - math.floor(code)) - (0.5 - shift / 2)), n_int, band))
    _, _, n_int, band = min(choices)
    wanted = trim_codes(parameters, n_int, band)
    settled = [4 * band_counts(parameters, n_int, 0, vstep)[0][band] for vstep in (0, 1)]

    chosen, counts = {}, {}
    for wait in (4, 250):
        scenario = edge.cold_start_scenario(n_int, 0, 15e-6, name=f"trim_wait_{wait}",
                                            registers={edge.TRIM_WAIT: wait})
        record = edge.run(parameters, scenario, folder, runner)
        chosen[wait] = record.last(edge.SETTINGS) >> 4 & 15
        word = record.last(edge.TRIM_COUNTS)
        counts[wait] = (word & 0xFFFF, word >> 16)
    # D is the figure that the trim rule uses, so it is held against the settled ring.
    short_d, default_d = counts[4][0] - counts[4][1], counts[250][0] - counts[250][1]
    settled_d = settled[0] - settled[1]
    return [(f"R13 trim_wait of 4 cycles, 3 kOhm vmid source, ss N = {n_int}: D short and icp high",
             short_d < default_d and chosen[4] > chosen[250],
             f"D {short_d} against {default_d} with the default wait, icp {chosen[4]} against {chosen[250]}"),
            (f"R13 default trim_wait, 3 kOhm vmid source, ss N = {n_int}: icp right",
             chosen[250] in wanted and abs(default_d - settled_d) <= 1.5,
             f"icp {chosen[250]} (settled rule gives {sorted(wanted)}), D {default_d} against {settled_d:.1f} settled")]


def forced_from_lock(folder, runner):
    # A 4-cycle monitor counts 4 in lock at N = 18 and about 8 on band 15 at tt
    parameters = ring("tt")
    registers = {edge.MON_LENGTH: 4, edge.MON_LOW: 3, edge.MON_HIGH: 5}
    scenario = edge.cold_start_scenario(18, 0, 17e-6, name="forced_from_lock", registers=registers)
    moment = scenario.enable_at + 14e-6
    scenario.writes = [(moment, edge.FORCE, 15), (moment, edge.CONTROL, scenario.control | edge.BAND_FORCE)]
    record = edge.run(parameters, scenario, folder, runner)
    times, status = record.read_values(edge.STATUS)
    setting_times, settings = record.read_values(edge.SETTINGS)
    before = status[(times > moment - 1.5e-6) & (times < moment)]
    after = status[times > moment]
    forced = setting_times[(settings & 15 == 15) & (setting_times > moment)]
    flagged = times[(status & edge.MON_FLAG > 0) & (times > moment)]
    locked_clean = before.size > 0 and bool(np.all(before & edge.LOCK)) and not np.any(before & edge.MON_FLAG)
    last = int(status[-1]) if status.size else 0
    passed = locked_clean and forced.size > 0 and flagged.size > 0 and after.size > 0 and bool(last & edge.MON_FLAG)
    delay = f"{(forced[0] - moment) * 1e9:.0f} ns" if forced.size else "never"
    flag = f"{(flagged[0] - moment) * 1e9:.0f} ns" if flagged.size else "never"
    return [("R44 band 15 forced from lock at tt N = 18 raises mon_flag", passed,
             f"lock without mon_flag before the write {locked_clean}, band 15 read {delay} and mon_flag "
             f"{flag} after it, last status {status_flags(last)}")]


def reference_loss(folder, runner):
    parameters = ring("tt")
    scenario = edge.cold_start_scenario(23, 19661, 50e-6, name="reference_loss")
    stop = (scenario.enable_at + 20e-6, scenario.enable_at + 24e-6)
    scenario.reference_stops = [stop]
    record = edge.run(parameters, scenario, folder, runner)
    during = reads_between(record, edge.STATUS, stop[0] + 1e-6, stop[1])
    before = reads_between(record, edge.STATUS, stop[0] - 2e-6, stop[0])
    flagged = int(during[-1]) if during.size else 0
    status = record.last(edge.STATUS)
    results = [
        ("R22 loss_of_lock and ref_lost while the reference is stopped",
         bool(during.size) and bool(flagged & edge.LOSS_OF_LOCK) and bool(flagged & edge.REF_LOST),
         f"{during.size} status reads while stopped, last {status_flags(flagged)}"),
        ("R22 registers readable on bus_clk while the reference is stopped",
         during.size >= 4 and bool(before.size) and bool(before[-1] & edge.LOCK),
         f"{during.size} reads while stopped, lock before the stop {bool(before.size and before[-1] & edge.LOCK)}"),
        ("R22 relock after the reference returns",
         bool(status & edge.LOCK) and settled_error(record) < edge.SETTLED_ERROR,
         f"status {status_flags(status)}, settled error {settled_error(record) * 1e12:.2f} ps"),
    ]
    return results


def long_outage(folder, runner):
    # Without the LMS pause on ref_lost, early freezes during the outage, the mean turns
    # one-sided after 80 to 110 us and cal_fail stays set after relock
    parameters = ring("tt")
    scenario = edge.cold_start_scenario(23, 19661, 165e-6, name="long_outage", registers=SHORT_MONITOR)
    stop = (scenario.enable_at + 20e-6, scenario.enable_at + 140e-6)
    scenario.reference_stops = [stop]
    record = edge.run(parameters, scenario, folder, runner)
    during = reads_between(record, edge.STATUS, stop[0] + 1e-6, stop[1])
    status = record.last(edge.STATUS)
    error = settled_error(record)
    lost = int(during[-1]) if during.size else 0
    passed = (bool(lost & edge.REF_LOST) and bool(status & edge.LOCK) and not status & edge.CAL_FAIL
              and error < edge.SETTLED_ERROR)
    return [("R34 reference outage of 120 us: relock and no cal_fail", passed,
             f"last status while stopped {status_flags(lost)}, last status {status_flags(status)}, "
             f"settled error {error * 1e12:.2f} ps")]


def new_channel(folder, runner):
    parameters = ring("tt")
    scenario = edge.cold_start_scenario(23, 19661, 45e-6, name="new_channel")
    scenario.writes = [(scenario.enable_at + 20e-6, edge.N_INT, 26)]
    record = edge.run(parameters, scenario, folder, runner)
    status, settings = record.last(edge.STATUS), record.last(edge.SETTINGS)
    model = edge.Ring.of(parameters)
    band, step = settings_choice(settings)
    reach = (model.frequency(band, 0.42, step)[0], model.frequency(band, 0.25, step)[0])
    target = ratio(26, 19661) * FREF
    error = settled_error(record)
    control = float(np.mean(record.ctrl[-256:]))
    passed = (bool(status & edge.LOCK) and reach[0] <= target <= reach[1] and 0.25 <= control <= 0.42
              and error < edge.SETTLED_ERROR)
    return [("n_int written mid-run relocks", passed,
             f"band {band} step {step:+d} ({reach[0] / 1e9:.3f} to {reach[1] / 1e9:.3f} GHz over the window, "
             f"want {target / 1e9:.3f}), ctrl {control:.3f} V, settled error {error * 1e12:.2f} ps, "
             f"status {status_flags(status)}")]


CASE_LIST = [acquisition(corner, n_int, frac)
             for corner in ("ss", "tt", "ff") for n_int, frac in ((18, 0), (23, 19661), (28, 65535))]
CASE_LIST += [outside_every_band, uncalibratable_dtc, sampler_offset(23, 0, "N = 23, an integer"),
              sampler_offset(28, 65535, "N = 28 + 65535/65536, near an integer"),
              sampler_offset(28, 65535, "N = 28 + 65535/65536, near an integer", 12e-12), half_plus, stage_mismatch,
              short_lsb, fifth_count,
              off_frequency, dead_pump, gain_out_of_range, trim_wait, reference_loss, long_outage, new_channel,
              static_offset,
              near_integer_cold, offset_and_mismatch, offset_beyond_reach]
CASE_LIST += [near_integer(corner, n_int, frac, label) for corner, n_int, frac, label in (
    ("tt", 18, 512, "2^-7 above"), ("tt", 28, 1, "2^-16 above"), ("ss", 18, 65535, "2^-16 below"),
    ("ss", 28, 64, "2^-10 above"), ("ff", 18, 8, "2^-13 above"), ("ff", 28, 65024, "2^-7 below"))]
CASE_LIST += [long_lsb, dead_cal_clk, monitor_window]
CASE_LIST += [end_band("ff", 18, 0, 0, -1, "ff N = 18"), end_band("ss", 28, 65535, 15, 1, "ss N = 28 + 65535/65536"),
              beyond_stepped_range, forced_from_lock]

# Cases that fail today, each with its reason. A listed case that fails prints as a miss and
# is not counted in failures; every other failing case is.
KNOWN_MISSES = {}


def reset_test():
    """reset_unknowns from the logic's reset test in Icarus, or None when it did not run."""
    done = subprocess.run(["make", "-s", "reset_test"], cwd=ROOT, capture_output=True, text=True)
    found = re.findall(r"(?m)^reset_unknowns = (\d+)\s*$", done.stdout)
    if not found:
        print(f"reset test did not run (exit {done.returncode}): {(done.stdout + done.stderr).strip()[-400:]}")
        return None
    return int(found[-1])


def reason(error):
    """The first line of an error and the last exception named in it. The simulator's log tail
    stays out of the bench's output, since its "name = value" lines would read as figures."""
    lines = [line.strip() for line in str(error).splitlines() if line.strip()]
    causes = [line for line in lines[1:] if "Error: " in line]
    return (lines[0] if lines else repr(error)) + (f" ({causes[-1]})" if causes else "")


def case_key(case):
    """The name that --case takes: the case function's own, or the key its builder gave it."""
    return getattr(case, "key", case.__name__)


def main(arguments=None):
    parser = argparse.ArgumentParser(description="The logic bench, every case or one.")
    parser.add_argument("--case", help="run only this case (see --list); exits non-zero unless it passes")
    parser.add_argument("--list", action="store_true", help="print the case names and stop")
    options = parser.parse_args(arguments)
    keys = [case_key(case) for case in CASE_LIST]
    if len(set(keys)) != len(keys):
        raise SystemExit("logic: two cases share a name")
    if options.list:
        print("\n".join(keys))
        return 0
    chosen = CASE_LIST
    if options.case is not None:
        if options.case not in keys:
            print(f"logic: no case {options.case!r} (--list names them)", file=sys.stderr)
            return 2
        chosen = [CASE_LIST[keys.index(options.case)]]

    began = time.process_time()
    folder = edge._simulation_folder(None) / "logic"
    try:
        runner = edge.build(folder)
    except edge.EdgeError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    def attempt(case):
        try:
            return case(folder, runner)
        except (edge.EdgeError, ValueError, OSError) as error:
            name = getattr(case, "name", case.__qualname__.split(".")[0])
            return [(name, False, f"did not run: {reason(error)}")]

    failures = cases = misses = 0
    with ThreadPoolExecutor(WORKERS) as pool:
        for results in pool.map(attempt, chosen):
            for name, passed, figure in results:
                cases += 1
                if passed:
                    print(f"pass  {name}: {figure}", flush=True)
                elif name in KNOWN_MISSES:
                    misses += 1
                    print(f"miss  {name}: {figure} (known miss: {KNOWN_MISSES[name]})", flush=True)
                else:
                    failures += 1
                    print(f"FAIL  {name}: {figure}", flush=True)

    # One case stands alone, so a listed miss counts against it too
    if options.case is not None:
        print(f"failures = {failures + misses}")
        print(f"cases = {cases}")
        children = resource.getrusage(resource.RUSAGE_CHILDREN)
        print(f"* CPU {time.process_time() - began + children.ru_utime + children.ru_stime:.1f} s")
        return 0 if cases and not failures + misses else 1

    unknowns = reset_test()
    print(f"* known misses {misses} of {len(KNOWN_MISSES)} listed")
    print(f"failures = {failures}")
    print(f"cases = {cases}")
    if unknowns is not None:
        print(f"reset_unknowns = {unknowns}")
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"* CPU {time.process_time() - began + children.ru_utime + children.ru_stime:.1f} s")
    return 0 if unknowns is not None else 1


if __name__ == "__main__":
    sys.exit(main())
