import math

import numpy as np
import pytest

from model.loop import ICP_UNIT
from model.loop import (FREF, Channel, Filter, Loop, LoopError, RingCurves, divider_count, kvco, lock_channel,
                        end_band_miss, pump_current, search, search_band, trim_code, worst)


def type_two(natural_hz, damping):
    """A loop without C2, so G = wn^2 (1 + s 2 zeta / wn) / s^2."""
    resistor, c_integral, n, kf, carrier = 3e3, 50e-12, 20, -1.0, 5e9
    wn = 2 * math.pi * natural_hz
    resistor = 2 * damping / (wn * c_integral)
    icp = wn ** 2 * 2 * math.pi * n * c_integral / abs(kvco(kf, carrier))
    return Loop(icp, kvco(kf, carrier), n, Filter(resistor, c_integral, 0.0))


def test_type_two_crossover_margin_and_bandwidth_by_hand():
    # zeta = 1, fn = 1 MHz: (wc/wn)^2 = 2 + sqrt(5), margin atan(2 wc/wn),
    # w3dB/wn = sqrt(1 + 2 + sqrt(10))
    loop = type_two(1e6, 1.0)
    assert loop.crossover_hz() == pytest.approx(2.05817e6, rel=1e-4)
    assert loop.phase_margin_deg() == pytest.approx(76.345, abs=0.01)
    assert loop.bandwidth_hz() == pytest.approx(2.48239e6, rel=1e-4)


def test_type_two_low_damping_peaks_and_still_finds_the_fall():
    # zeta = 0.5: (wc/wn)^2 = 0.5 + sqrt(1.25), w3dB/wn = sqrt(1.5 + sqrt(3.25))
    loop = type_two(2e6, 0.5)
    assert loop.crossover_hz() / 2e6 == pytest.approx(math.sqrt(0.5 + math.sqrt(1.25)), rel=1e-4)
    assert loop.phase_margin_deg() == pytest.approx(math.degrees(math.atan(math.sqrt(0.5 + math.sqrt(1.25)))),
                                                    abs=0.01)
    assert loop.bandwidth_hz() / 2e6 == pytest.approx(math.sqrt(1.5 + math.sqrt(3.25)), rel=1e-4)


def test_ripple_capacitor_costs_margin():
    bare = type_two(1e6, 1.0)
    loaded = Loop(bare.icp, bare.kvco, bare.n, Filter(bare.filter.resistor, 50e-12, 4e-12))
    assert loaded.phase_margin_deg() < bare.phase_margin_deg() - 1


def test_delay_costs_its_phase_at_crossover():
    loop = type_two(1e6, 1.0)
    delayed = Loop(loop.icp, loop.kvco, loop.n, loop.filter, delay=10e-9)
    assert delayed.crossover_hz() == pytest.approx(loop.crossover_hz(), rel=1e-6)
    assert loop.phase_margin_deg() - delayed.phase_margin_deg() == pytest.approx(
        360 * loop.crossover_hz() * 10e-9, rel=1e-4)


def test_nominal_filter_zero_pole_and_crossover():
    loop_filter = Filter()
    assert loop_filter.zero_hz == pytest.approx(1.061e6, rel=1e-3)
    assert loop_filter.pole_hz == pytest.approx(14.32e6, rel=1e-3)

    # Between zero and pole, fc = Icp R abs(kf) fref / 2 pi, so N drops out
    icp = 0.085 / 3e3
    crossings = [Loop(icp, kvco(-1.0, n * FREF), n, loop_filter).crossover_hz() for n in (18, 28)]
    assert crossings[0] == pytest.approx(crossings[1], rel=1e-9)
    assert crossings[0] == pytest.approx(0.085 * FREF / (2 * math.pi), rel=0.06)


def test_ring_gain_sign_and_units():
    assert kvco(-1.5, 5e9) == pytest.approx(-2 * math.pi * 7.5e9)


def test_pump_current_codes():
    assert pump_current(0) == pytest.approx(ICP_UNIT)
    assert ICP_UNIT == pytest.approx(6.4e-6)
    assert pump_current(15) == pytest.approx(ICP_UNIT * 1.15 ** 15)
    assert pump_current(15) / pump_current(0) > 8
    assert pump_current(3, vdd=0.665, res_scale=1.2) * 3e3 * 1.2 == pytest.approx(
        pump_current(3) * 3e3 * 0.665 / 0.7)


def test_trim_code_by_hand():
    # D = 25, Cmean = 517.5: K Cmean / D = 0.3515625 x 20.7 = 7.277 = 1.15^14.20
    assert trim_code(530, 505) == 14
    # D = 100, Cmean = 500: 1.758 = 1.15^4.04
    assert trim_code(550, 450) == 4


def test_trim_code_limits_and_no_gain():
    assert trim_code(2000, 10) == 0
    assert trim_code(513, 512) == 15
    assert trim_code(500, 500) is None
    assert trim_code(500, 501) is None


def test_divider_count_floors():
    assert divider_count(23 * FREF, 23, 512) == 512
    assert divider_count(23 * FREF * (1 - 1e-6), 23, 512) == 511


def linear_ring(kf=-1.45, bottom=4.1e9, ratio=1.06):
    """Sixteen bands, each a straight line of fractional gain kf at its centre, 6% apart."""
    controls = np.linspace(0.25, 0.42, 4)
    centres = bottom * ratio ** np.arange(16)
    return RingCurves(controls, [centre * (1 + kf * (controls - 0.335)) for centre in centres])


def test_ring_curves_gain_and_lock_point():
    ring = linear_ring()
    assert ring.fractional_gain(3, 0.335) == pytest.approx(-1.45, rel=1e-9)
    target = ring.at(5, 0.4)
    assert ring.control_for(5, target) == pytest.approx(0.4, abs=1e-9)
    assert ring.control_for(5, ring.at(5, 0.25) * 1.01) is None


def test_ring_curves_refuse_a_short_table():
    with pytest.raises(LoopError):
        RingCurves([0.25, 0.3], [[5e9, 4.9e9, 4.8e9]])
    with pytest.raises(LoopError):
        RingCurves([0.25, 0.3], [[5e9, np.nan]])


def test_search_keeps_the_band_of_smallest_weighted_miss():
    ring = linear_ring()
    for n in range(18, 29):
        band = search_band(ring, n, 0.30)
        counts = [end_band_miss(divider_count(ring.at(other, 0.30), n, 128)) for other in range(16)]
        assert counts[band] == min(counts)


def test_lock_channel_lands_near_the_target_product():
    ring = linear_ring()
    channel, loop = lock_channel(ring, 23, 0.7, 1.0, 1.0)
    assert channel.kf_measured == pytest.approx(1.45, rel=0.1)
    assert 0.066 < channel.product_v < 0.11
    assert 3.5e6 < channel.bandwidth_hz < 7e6
    assert channel.phase_margin_deg > 50
    assert ring.at(channel.band, channel.control) == pytest.approx(23 * FREF, rel=1e-9)
    assert channel.source == "rule"


def test_lock_channel_takes_the_logic_choice():
    ring = linear_ring()
    channel, _ = lock_channel(ring, 23, 0.7, 1.0, 1.0, chosen=(channel_band := search_band(ring, 23, 0.3), 3))
    assert (channel.band, channel.icp, channel.source) == (channel_band, 3, "logic")


def test_lock_channel_takes_the_measured_current_at_its_ctrl():
    ring = linear_ring()
    nominal, _ = lock_channel(ring, 23, 0.7, 1.0, 1.0)
    measured, _ = lock_channel(ring, 23, 0.7, 1.0, 1.0, current=lambda code, control: 2 * pump_current(code))
    assert measured.icp == nominal.icp
    assert measured.product_v == pytest.approx(2 * nominal.product_v)
    assert measured.bandwidth_hz > nominal.bandwidth_hz


def test_lock_channel_fails_out_of_reach():
    ring = linear_ring(bottom=6e9)
    with pytest.raises(LoopError):
        lock_channel(ring, 18, 0.7, 1.0, 1.0)


def channel(n, bandwidth, margin):
    return Channel(n, 0, 520, 500, 5, 1e-5, 0.33, -1.4, 1.4, 0.08, bandwidth, margin, "rule")


def test_worst_picks_in_both_orders():
    first, second = channel(18, 4e6, 55.0), channel(19, 6e6, 52.0)
    for order in ([first, second], [second, first]):
        assert worst(order, lambda entry: entry.bandwidth_hz) is first
        assert worst(order, lambda entry: entry.bandwidth_hz, highest=True) is second
        assert worst(order, lambda entry: entry.phase_margin_deg) is second


def test_worst_of_nothing_fails():
    with pytest.raises(LoopError):
        worst([], lambda entry: entry)


def stepped_ring(bottom=4.6e9, share=0.1):
    """linear_ring with band 0 stepped down and band 15 stepped up by share."""
    ring = linear_ring(bottom=bottom)
    return RingCurves(ring.controls, ring.frequency,
                      {(0, -1): ring.frequency[0] * (1 - share), (15, +1): ring.frequency[15] * (1 + share)})


def test_end_band_miss_weighs_counts_below_the_target_more():
    assert end_band_miss(130) == 10
    assert end_band_miss(126) == 24
    assert end_band_miss(128) == 0


def test_search_steps_band_0_down_for_a_channel_below_it():
    # Band 0 counts 145 at 0.30 V for N = 18 (a miss of 85), and stepped down 10% it counts 130 (10)
    ring = stepped_ring(bottom=4.87e9)
    assert search(ring, 18, 0.30) == (0, -1)
    channel, _ = lock_channel(ring, 18, 0.7, 1.0, 1.0)
    assert channel.step == -1
    assert ring.at(0, channel.control, -1) == pytest.approx(18 * FREF, rel=1e-9)
    assert channel.control == pytest.approx(0.335 - (4.5 / (4.87 * 0.9) - 1) / 1.45, abs=1e-6)


def test_search_steps_band_15_up_for_a_channel_above_it():
    # Band 15 runs at 6.45 GHz at 0.30 V, so N = 28 counts 117 on it (a miss of 132) and 129 stepped up (5)
    ring = stepped_ring(bottom=6.45e9 / (1 + 1.45 * 0.035) / 1.06 ** 15)
    assert search(ring, 28, 0.30) == (15, +1)
    assert search(ring, 24, 0.30)[1] == 0


def test_search_keeps_an_end_band_unstepped_when_it_is_nearer():
    ring = stepped_ring(bottom=18 * FREF / (1 + 1.45 * 0.035))
    assert search(ring, 18, 0.30) == (0, 0)


def test_search_keeps_the_step_whose_miss_weighs_less_not_the_nearer_count():
    # Band 15 counts 124 (a miss of 48) and stepped up 134 (30): the nearer plain count is without the step
    top = 124.5 / 128 * 28 * FREF
    ring = stepped_ring(bottom=top / (1 + 1.45 * 0.035) / 1.06 ** 15, share=134.5 / 124.5 - 1)
    here = divider_count(ring.at(15, 0.30), 28, 128)
    stepped = divider_count(ring.at(15, 0.30, 1), 28, 128)
    assert (here, stepped) == (124, 134)
    assert search(ring, 28, 0.30) == (15, 1)


def test_search_without_stepped_curves_never_steps():
    assert search(linear_ring(bottom=4.7e9), 18, 0.30) == (0, 0)


def test_stepped_curve_of_the_wrong_shape_fails():
    ring = linear_ring()
    with pytest.raises(LoopError):
        RingCurves(ring.controls, ring.frequency, {(0, -1): [4e9, 4e9]})
    with pytest.raises(LoopError):
        RingCurves(ring.controls, ring.frequency, {(0, 2): ring.frequency[0]})
    with pytest.raises(LoopError):
        RingCurves(ring.controls, ring.frequency, {(0, -1): [4e9, np.nan, 4e9, 4e9]})
    with pytest.raises(LoopError):
        ring.at(0, 0.3, -1)


def test_lock_channel_takes_the_logic_step():
    ring = stepped_ring()
    channel, _ = lock_channel(ring, 18, 0.7, 1.0, 1.0, chosen=(0, 2, -1))
    assert (channel.band, channel.icp, channel.step) == (0, 2, -1)
    assert channel.kf == pytest.approx(ring.fractional_gain(0, channel.control, -1))
