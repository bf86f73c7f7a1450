import numpy as np
import pytest

from model.measure import (MeasureError, band_overlap_pct, correction_sign, count_error, edges, frequency,
                           mean_abs_error, mean_power, phase_errors, fractional_gain, rms_jitter)

PERIOD = 200e-12


def approx(expected, rel=1e-6, abs=0.0):
    # pytest's default absolute tolerance of 1e-12 would pass any picosecond answer
    return pytest.approx(expected, rel=rel, abs=abs)


def clock(rises, width, step=0.5e-12, stop=None):
    """0 to 0.7 V clock with 1 ps linear edges, crossing 0.35 V at each rise and rise + width."""
    corners_t, corners_v = [], []
    for rise in rises:
        for moment, level in ((-0.5e-12, 0), (0.5e-12, 0.7), (width - 0.5e-12, 0.7), (width + 0.5e-12, 0)):
            corners_t.append(rise + moment)
            corners_v.append(level)
    stop = rises[-1] + 2 * width if stop is None else stop
    t = np.arange(round(stop / step) + 1) * step
    return t, np.interp(t, corners_t, corners_v)


def square(cycles=10, delay=30e-12, duty=0.3):
    return clock(delay + PERIOD * np.arange(cycles), duty * PERIOD, stop=cycles * PERIOD)


def sine(frequency_hz=5.3e9, phase=0.4, cycles=12, points=100):
    t = np.linspace(0, cycles / frequency_hz, cycles * points + 1)
    return t, 0.35 + 0.3 * np.sin(2 * np.pi * frequency_hz * t + phase)


# edges

def test_square_edges_rising_and_falling():
    t, v = square()
    rising = edges(t, v, 0.35)
    falling = edges(t, v, 0.35, rising=False)
    expected = 30e-12 + PERIOD * np.arange(10)
    assert rising.size == 10
    assert np.allclose(rising, expected, atol=1e-15)
    assert np.allclose(falling, expected + 0.3 * PERIOD, atol=1e-15)


def test_sine_edges_match_phase():
    f, phase = 5.3e9, 0.4
    t, v = sine(f, phase)
    rising = edges(t, v, 0.35)
    falling = edges(t, v, 0.35, rising=False)
    first_rise = (2 * np.pi - phase) / (2 * np.pi * f)
    assert rising[0] == approx(first_rise, abs=0.2e-12)
    assert falling[0] == approx((np.pi - phase) / (2 * np.pi * f), abs=0.2e-12)


def test_edges_interpolate_between_samples():
    assert edges([0.0, 1.0, 2.0], [0.0, 1.0, 0.0], 0.25) == approx([0.25])
    assert edges([0.0, 1.0, 2.0], [0.0, 1.0, 0.0], 0.25, rising=False) == approx([1.75])


@pytest.mark.parametrize("t, v", [
    ([], []),
    ([0.0], [0.0]),
    ([0.0, 1.0, 2.0], [0.0, 1.0]),
    ([0.0, 2.0, 1.0], [0.0, 1.0, 0.0]),
    ([0.0, 1.0, 1.0], [0.0, 1.0, 0.0]),
    ([0.0, 1.0, 2.0], [0.0, np.nan, 0.0]),
    ([0.0, np.inf, 2.0], [0.0, 1.0, 0.0]),
    ([0.0, 1.0, 2.0], None),
    ([0.0, 1.0, 2.0], ["0", "1", "x"]),
])
def test_edges_reject_garbled_waveforms(t, v):
    with pytest.raises(MeasureError):
        edges(t, v, 0.5)


# frequency

def test_frequency_of_sine_and_square():
    t, v = sine(5.3e9)
    assert frequency(t, v, 0.35) == approx(5.3e9, rel=1e-4)
    t, v = square()
    assert frequency(t, v, 0.35) == approx(1 / PERIOD, rel=1e-6)


def test_frequency_skips_start_up():
    # two slow start-up cycles at 1 ns, then 5 GHz
    rises = np.concatenate(([50e-12, 1050e-12], 2050e-12 + PERIOD * np.arange(8)))
    t, v = clock(rises, 80e-12)
    assert frequency(t, v, 0.35, skip=2) == approx(1 / PERIOD, rel=1e-6)
    assert frequency(t, v, 0.35, skip=0) == approx(9 / (rises[-1] - rises[0]), rel=1e-6)


def test_frequency_needs_three_edges():
    t, v = square(cycles=4)
    with pytest.raises(MeasureError):
        frequency(t, v, 0.35, skip=2)
    with pytest.raises(MeasureError):
        frequency(t[:1], v[:1], 0.35)


def test_frequency_of_truncated_waveform_raises():
    t, v = square()
    v = v.copy()
    v[len(v) // 2:] = np.nan
    with pytest.raises(MeasureError):
        frequency(t, v, 0.35)


# phase errors

@pytest.mark.parametrize("offset", [13e-12, -13e-12, 0.0])
def test_phase_errors_keep_sign(offset):
    ref = 1e-9 + 4e-9 * np.arange(20)
    fb = ref + offset
    assert np.allclose(phase_errors(ref, fb), offset, atol=1e-18)


def test_phase_errors_pair_nearest_edge():
    ref = 4e-9 * np.arange(10)
    fb = np.concatenate(([-3.5e-9], ref[:5] + 0.3e-9, ref[5:] - 0.2e-9, [40e-9 + 3.9e-9]))
    assert np.allclose(phase_errors(ref, fb), [0.3e-9] * 5 + [-0.2e-9] * 5, atol=1e-18)


def test_phase_errors_partner_beyond_half_period_raises():
    ref = 4e-9 * np.arange(5)
    fb = np.array([0.1e-9, 4.1e-9, 10.3e-9, 12.1e-9, 16.1e-9])
    with pytest.raises(MeasureError):
        phase_errors(ref, fb)


def test_phase_errors_missing_partner_raises():
    ref = 4e-9 * np.arange(10)
    fb = np.delete(ref + 0.1e-9, 6)
    with pytest.raises(MeasureError):
        phase_errors(ref, fb)


def test_phase_errors_shared_partner_raises():
    ref = np.array([0.0, 4e-9, 5e-9, 8e-9, 12e-9, 16e-9])
    fb = np.array([0.0, 4.6e-9, 8e-9, 12e-9, 16e-9])
    with pytest.raises(MeasureError):
        phase_errors(ref, fb)


@pytest.mark.parametrize("ref, fb", [
    ([1e-9], [1e-9]),
    ([], []),
    ([0.0, 4e-9, 8e-9], []),
    ([0.0, 4e-9, np.nan], [0.0, 4e-9, 8e-9]),
    ([0.0, 8e-9, 4e-9], [0.0, 4e-9, 8e-9]),
    ([0.0, 4e-9, 8e-9], None),
])
def test_phase_errors_reject_garbled_edges(ref, fb):
    with pytest.raises(MeasureError):
        phase_errors(ref, fb)


# power

def test_mean_power_of_pulsed_current():
    # 1 mA for the first quarter of each 1 ns cycle, 0.2 mA otherwise
    t = np.linspace(0, 10e-9, 10001)
    current = np.where(np.mod(t, 1e-9) < 0.25e-9, 1e-3, 0.2e-3)
    power = mean_power(t, current, 0.7, 2e-9, 6e-9)
    assert power == approx(0.7 * 0.4e-3, rel=2e-3)


def test_mean_power_weights_by_time_and_interpolates_window():
    t = np.array([0.0, 1.0, 4.0])
    current = np.array([1.0, 3.0, 3.0])
    assert mean_power(t, current, 2.0, 0.0, 4.0) == approx(2.0 * (2.0 + 9.0) / 4)
    assert mean_power(t, current, 2.0, 0.5, 1.0) == approx(2.0 * 2.5)


def test_mean_power_keeps_sign_of_supply_current():
    t = np.linspace(0, 1e-9, 11)
    assert mean_power(t, np.full(11, 1e-3), 0.7, 0, 1e-9) == approx(0.7e-3)
    assert mean_power(t, np.full(11, -1e-3), 0.7, 0, 1e-9) == approx(-0.7e-3)


@pytest.mark.parametrize("start, stop", [(-1e-9, 5e-9), (2e-9, 11e-9), (3e-9, 3e-9), (4e-9, 3e-9)])
def test_mean_power_rejects_bad_window(start, stop):
    t = np.linspace(0, 10e-9, 101)
    with pytest.raises(MeasureError):
        mean_power(t, np.ones(101), 0.7, start, stop)


def test_mean_power_rejects_garbled_current():
    t = np.linspace(0, 10e-9, 101)
    current = np.ones(101)
    current[50] = np.nan
    with pytest.raises(MeasureError):
        mean_power(t, current, 0.7, 1e-9, 9e-9)
    with pytest.raises(MeasureError):
        mean_power(t, current[:50], 0.7, 1e-9, 4e-9)


# bands

def test_band_overlap_known_value():
    # 5.0-5.4 and 5.2-5.8 GHz overlap by 0.2 GHz around 5.3 GHz
    assert band_overlap_pct([5.0e9, 5.2e9], [5.4e9, 5.8e9]) == approx(0.2 / 5.3 * 100)


def test_band_gap_is_negative():
    assert band_overlap_pct([5.0e9, 5.5e9], [5.4e9, 6.0e9]) == approx(-0.1 / 5.45 * 100)


def test_band_overlap_picks_smallest_in_either_order():
    highs = [5.0e9, 5.6e9, 6.5e9]
    smallest_first = [4.0e9, 4.9e9, 5.3e9]
    smallest_last = [4.0e9, 4.7e9, 5.5e9]
    assert band_overlap_pct(smallest_first, highs) == approx(0.1 / 4.95 * 100)
    assert band_overlap_pct(smallest_last, highs) == approx(0.1 / 5.55 * 100)
    assert band_overlap_pct([4.0e9, 5.1e9, 5.5e9], highs) == approx(-0.1 / 5.05 * 100)


@pytest.mark.parametrize("lows, highs", [
    ([5.0e9], [5.5e9]),
    ([5.0e9, 5.2e9], [5.5e9]),
    ([5.0e9, 5.9e9], [5.5e9, 5.8e9]),
    ([5.0e9, np.nan], [5.5e9, 6.0e9]),
    ([], []),
])
def test_band_overlap_rejects_bad_bands(lows, highs):
    with pytest.raises(MeasureError):
        band_overlap_pct(lows, highs)


# oscillator gain

def test_fractional_gain_of_line():
    controls = np.linspace(0.2, 0.5, 7)
    freqs = 5e9 + 2e9 * (controls - 0.35)
    assert fractional_gain(controls, freqs) == approx(2e9 / 5e9)
    assert fractional_gain(controls, freqs[::-1]) == approx(-2e9 / 5e9)


def test_fractional_gain_fits_noisy_points():
    controls = np.array([0.2, 0.3, 0.4, 0.5])
    freqs = 6e9 + 1e9 * controls + np.array([1e6, -1e6, -1e6, 1e6])
    assert fractional_gain(controls, freqs) == approx(1e9 / (6e9 + 0.35e9), rel=1e-9)


@pytest.mark.parametrize("controls, freqs", [
    ([0.3], [5e9]),
    ([], []),
    ([0.3, 0.4], [5e9, np.inf]),
    ([0.3, 0.4, 0.5], [5e9, 5.1e9]),
])
def test_fractional_gain_rejects_bad_points(controls, freqs):
    with pytest.raises(MeasureError):
        fractional_gain(controls, freqs)


# settled error

def test_mean_abs_error_uses_last_entries():
    errors = [5.0, -4.0, 1.0, -2.0, 3.0]
    assert mean_abs_error(errors, 3) == approx(2.0)
    assert mean_abs_error(errors, 5) == approx(3.0)


def test_mean_abs_error_needs_enough_entries():
    with pytest.raises(MeasureError):
        mean_abs_error([1.0, 2.0], 3)
    with pytest.raises(MeasureError):
        mean_abs_error([], 1)
    with pytest.raises(MeasureError):
        mean_abs_error([1.0, np.nan, 2.0], 2)


# jitter

@pytest.mark.parametrize("amplitude", [0.5e-12, 2e-12])
def test_sinusoidal_jitter_gives_amplitude_over_root_two(amplitude):
    period = 1 / 5.5e9
    k = np.arange(3700)
    times = 3e-12 + k * period + amplitude * np.sin(2 * np.pi * k / 37 + 0.3)
    assert rms_jitter(times, period) == approx(amplitude / np.sqrt(2), rel=2e-3)


def test_jitter_of_clean_grid_is_zero_and_survives_missing_edge():
    period = 200e-12
    times = 17e-12 + period * np.arange(100)
    assert rms_jitter(times, period) == approx(0, abs=1e-18)
    times = np.delete(times + 1e-12 * (np.arange(100) % 2 * 2 - 1), 40)
    assert rms_jitter(times, period) == approx(1e-12, rel=2e-2)


@pytest.mark.parametrize("times, period", [
    ([], 1e-9),
    ([1e-9], 1e-9),
    ([0.0, 1e-9, np.nan], 1e-9),
    ([0.0, 2e-9, 1e-9], 1e-9),
    ([0.0, 1e-9, 2e-9], 0.0),
    ([0.0, 0.1e-9, 1e-9], 1e-9),
])
def test_rms_jitter_rejects_bad_edges(times, period):
    with pytest.raises(MeasureError):
        rms_jitter(times, period)


# divider count

RING = 170e-12


def divider_cycles(moduli, start=13e-12):
    """Ring edges and the divider edges that close each cycle after its modulus of ring periods."""
    ring = start + RING * np.arange(sum(moduli) + 5)
    return ring[np.concatenate(([0], np.cumsum(moduli)))], ring


def test_count_error_of_a_true_divider_is_zero():
    moduli = [23, 24, 23, 23, 24, 23]
    divider, ring = divider_cycles(moduli)
    assert count_error(divider, ring, moduli) == 0


def test_count_error_counts_each_miscounted_cycle():
    moduli = [23, 24, 23, 23, 24, 23]
    divider, ring = divider_cycles(moduli)

    # the third cycle stops one ring edge late, so the fourth is one short
    late = divider.copy()
    late[3] += RING
    assert count_error(late, ring, moduli) == 2

    # the divider swallows one edge too many in the last cycle
    assert count_error(divider, ring, moduli[:-1] + [24]) == 1
    assert count_error(divider, ring, [modulus - 2 for modulus in moduli]) == 12


def test_count_error_sees_a_missing_ring_edge():
    moduli = [23, 24, 23]
    divider, ring = divider_cycles(moduli)
    assert count_error(divider, np.delete(ring, 30), moduli) == 1


@pytest.mark.parametrize("divider, ring, moduli", [
    ([0.0], [0.5, 1.5], []),
    ([0.0, 2.0, 4.0], [0.5, 1.5], [2]),
    ([0.0, 2.0], [1.5, 0.5], [2]),
    ([0.0, 2.0], [0.5, np.nan], [2]),
    ([0.0, 2.0], [0.5, 1.5], [2.5]),
    ([0.0, 2.0], [0.5, 1.5], [0]),
    ([0.0, 2.0], [0.5, 1.5], ["two"]),
])
def test_count_error_rejects_garbled_input(divider, ring, moduli):
    with pytest.raises(MeasureError):
        count_error(divider, ring, moduli)


# correction sign

LEAST = 0.15e-15


def lead_charges(lead, spread=0.0, lead_position=5):
    """Cycle charges around 0.05 fC with a given spread and the lead cycle's extra charge."""
    charges = 0.05e-15 + spread * np.array([3.0, 1, -1, 1, -1, 0, 1, -1, 1, -1])
    charges[lead_position] += lead
    return charges, lead_position


def test_correction_sign_of_a_pump_that_draws_charge_on_a_lead():
    sign, charge, spread = correction_sign(*lead_charges(-0.37e-15, spread=0.02e-15), LEAST)
    assert sign == 1
    assert charge == approx(-0.37e-15)
    assert spread == approx(0.02e-15)


def test_correction_sign_of_a_pump_with_the_wrong_sign():
    sign, charge, _ = correction_sign(*lead_charges(0.37e-15, spread=0.02e-15), LEAST)
    assert sign == -1
    assert charge == approx(0.37e-15)


@pytest.mark.parametrize("spread", [0.0, 0.01e-15])
def test_correction_sign_of_a_dead_pump_is_zero(spread):
    charges, lead_position = lead_charges(0.0, spread=spread)
    charges[lead_position] -= 0.004e-15
    assert correction_sign(charges, lead_position, LEAST)[0] == 0


def test_correction_sign_needs_the_least_charge():
    # half the least charge would pass a threshold set at half its value
    assert correction_sign(*lead_charges(-0.16e-15), LEAST)[0] == 1
    assert correction_sign(*lead_charges(-0.14e-15), LEAST)[0] == 0
    assert correction_sign(*lead_charges(-0.14e-15), LEAST / 2)[0] == 1


def test_correction_sign_needs_several_spreads():
    # spread 0.05 fC, so four spreads are 0.2 fC
    assert correction_sign(*lead_charges(-0.21e-15, spread=0.05e-15), LEAST)[0] == 1
    assert correction_sign(*lead_charges(-0.19e-15, spread=0.05e-15), LEAST)[0] == 0
    assert correction_sign(*lead_charges(0.19e-15, spread=0.05e-15), LEAST)[0] == 0
    assert correction_sign(*lead_charges(-0.19e-15, spread=0.05e-15), LEAST, spread_factor=2)[0] == 1


def test_correction_baseline_leaves_out_the_first_cycle():
    charges, lead_position = lead_charges(-0.3e-15)
    charges[0] += 5e-15
    sign, charge, spread = correction_sign(charges, lead_position, LEAST)
    assert sign == 1
    assert spread == approx(0, abs=1e-21)
    assert charge == approx(-0.3e-15)


@pytest.mark.parametrize("charges, lead_position, least", [
    ([0.0] * 10, 3, LEAST),
    ([0.0] * 10, 10, LEAST),
    ([0.0] * 10, 6.5, LEAST),
    ([0.0] * 5 + [np.nan] + [-1e-15] * 4, 6, LEAST),
    ([0.0] * 10, 6, 0.0),
    ([0.0] * 10, 6, np.nan),
    ([0.0] * 10, 6, -LEAST),
    ("garbled", 6, LEAST),
])
def test_correction_sign_rejects_garbled_input(charges, lead_position, least):
    with pytest.raises(MeasureError):
        correction_sign(charges, lead_position, least)


def test_table_drops_a_time_printed_twice(tmp_path):
    from model import spice

    path = tmp_path / "wave.txt"
    path.write_text("0 1\n1e-9 2\n1e-9 3\n2e-9 4\n")
    t, (v,) = spice.read_table(path, 1)
    assert list(t) == [0, 1e-9, 2e-9]
    assert list(v) == [1, 3, 4]
