import math

import numpy as np
import pytest

from model.loop import FREF, Filter, Loop, kvco
from model.noise import (Sources, channel_jitter, fom_osc_db, fom_pll_db, integrate, jitter_s, offsets, ring_current_line,
                         ring_ssb, sampled_jitter_ssb, table_density)


def test_sinusoidal_jitter_returns_amplitude_over_root_two():
    # A time error A sin(2 pi fm t) on a carrier f0 puts (2 pi f0 A)^2 / 4 of L(f) at fm
    carrier, amplitude, tone = 5e9, 2e-12, 1e6
    frequency = np.linspace(0.9e6, 1.1e6, 20001)
    width = frequency[1] - frequency[0]
    ssb = np.where(np.abs(frequency - tone) < width / 2, (2 * math.pi * carrier * amplitude) ** 2 / 4 / width, 0.0)
    assert jitter_s(frequency, ssb, carrier) == pytest.approx(amplitude / math.sqrt(2), rel=1e-6)


def test_flat_profile_jitter_and_fom_by_hand():
    # -110 dBc/Hz from 10 kHz to 125 MHz at 5 GHz: sigma^2 = 2 x 1e-11 x 124.99e6 / (2 pi 5e9)^2
    # = 2.5328e-24 s^2, sigma = 1.5915 ps; with 10 mW, FoM = 10 log10(2.5328e-23) = -225.96 dB
    frequency = offsets()
    sigma = jitter_s(frequency, np.full_like(frequency, 1e-11), 5e9)
    assert sigma == pytest.approx(1.5915e-12, rel=1e-4)
    assert fom_pll_db(sigma, 10e-3) == pytest.approx(-225.96, abs=0.01)


def test_fom_osc_by_hand():
    # -100 dBc/Hz at 1 MHz from 5 GHz at 10 mW: -100 - 73.98 + 10
    assert fom_osc_db(-100, 1e6, 5e9, 10e-3) == pytest.approx(-163.98, abs=0.01)


def test_fom_pll_moves_with_power_and_jitter():
    assert fom_pll_db(1e-12, 2e-3) - fom_pll_db(1e-12, 1e-3) == pytest.approx(3.0103, abs=1e-4)
    assert fom_pll_db(2e-12, 1e-3) - fom_pll_db(1e-12, 1e-3) == pytest.approx(6.0206, abs=1e-4)


def test_integrate_refuses_bad_grids():
    with pytest.raises(ValueError):
        integrate([1.0], [1.0])
    with pytest.raises(ValueError):
        integrate([1.0, 2.0, 3.0], [1.0, 2.0])
    with pytest.raises(ValueError):
        integrate([1.0, 3.0, 2.0], [1.0, 1.0, 1.0])
    with pytest.raises(ValueError):
        integrate([1.0, 2.0], [1.0, np.nan])


def nominal_loop():
    return Loop(0.085 / 3e3, kvco(-1.0, 23 * FREF), 23, Filter())


def test_ring_is_high_passed_and_reference_low_passed():
    loop = nominal_loop()
    frequency = np.array([10e3, 100e6])
    ring = ring_ssb(loop, frequency, np.ones(2))
    reference = sampled_jitter_ssb(loop, frequency, 1e-12, 23 * FREF)
    assert ring[0] < 1e-4 and ring[1] == pytest.approx(1, rel=0.01)
    assert reference[0] == pytest.approx((2 * math.pi * 23 * FREF) ** 2 * 1e-24 / FREF, rel=1e-3)
    assert reference[1] < reference[0] * 0.01


def test_white_reference_jitter_through_the_loop():
    # Each edge's sigma reaches the output scaled by the loop's noise bandwidth: sigma^2 2 B / fref
    loop = nominal_loop()
    frequency = offsets((1e3, 1e10), 20001)
    sigma = jitter_s(frequency, sampled_jitter_ssb(loop, frequency, 1e-12, 5e9), 5e9)
    shaped = np.abs(loop.closed_loop(2j * math.pi * frequency)) ** 2
    bandwidth = integrate(frequency, shaped)
    assert sigma == pytest.approx(1e-12 * math.sqrt(2 * bandwidth / FREF), rel=1e-6)
    assert 0.1e-12 < sigma < 0.5e-12


def quiet_sources(**changes):
    values = dict(ring_ssb_db=lambda f: np.full_like(f, -300.0), ring_carrier=5e9,
                  ivco_density=lambda f: np.full_like(f, 1e-40), ivco_current=50e-6, ring_current_sensitivity=0.5,
                  ibias_density=lambda f: np.full_like(f, 1e-40), ibias_current=10e-6,
                  pump_density=lambda f: np.full_like(f, 1e-40), pump_duty=0.01, temperature=1e-9,
                  dtc_jitter=1e-18, reference_jitter=1e-18, dtc_lsb=1e-18)
    values.update(changes)
    return Sources(**values)


def test_each_source_lands_in_its_own_line():
    loop = nominal_loop()
    total, by_source = channel_jitter(loop, 23 * FREF, quiet_sources(dtc_jitter=1e-12))
    assert max(by_source, key=by_source.get) == "dtc"
    assert total == pytest.approx(math.sqrt(sum(value ** 2 for value in by_source.values())), rel=1e-9)

    _, by_source = channel_jitter(loop, 23 * FREF, quiet_sources(ring_ssb_db=lambda f: -100 - 20 * np.log10(f / 1e6)))
    assert max(by_source, key=by_source.get) == "ring"


def test_ring_line_scales_with_carrier():
    loop = nominal_loop()
    sources = quiet_sources(ring_ssb_db=lambda f: -100 - 20 * np.log10(f / 1e6))
    _, here = channel_jitter(loop, 5e9, sources)
    _, there = channel_jitter(loop, 10e9, sources)

    # Twice the carrier doubles the phase noise amplitude and halves the period
    assert there["ring"] == pytest.approx(here["ring"], rel=1e-9)


def test_table_density_interpolates_in_logs():
    density = table_density([1e4, 1e6], [1e-20, 1e-24])
    assert density(np.array([1e5]))[0] == pytest.approx(1e-22, rel=1e-9)
    assert density(np.array([1e3, 1e8])) == pytest.approx([1e-20, 1e-24])
    with pytest.raises(ValueError):
        table_density([1e4, 1e6], [1e-20, 0.0])


def test_ring_header_part_moves_to_its_own_line():
    loop = nominal_loop()
    whole = lambda f: -100 - 20 * np.log10(f / 1e6)  # noqa: E731
    quarter = lambda f: whole(f) + 10 * np.log10(0.25)  # noqa: E731
    total_alone, alone = channel_jitter(loop, 23 * FREF, quiet_sources(ring_ssb_db=whole))
    total, split = channel_jitter(loop, 23 * FREF, quiet_sources(ring_ssb_db=whole, ring_header_ssb_db=quarter))

    # A quarter of the power is half the jitter, and the total does not change
    assert split["ring_header"] == pytest.approx(alone["ring"] / 2, rel=1e-6)
    assert split["ring"] == pytest.approx(alone["ring"] * math.sqrt(0.75), rel=1e-6)
    assert total == pytest.approx(total_alone, rel=1e-9)
    assert alone["ring_header"] == 0


def test_ring_current_line_adds_the_header_and_the_bias_block():
    assert ring_current_line({"ring_header": 3e-12, "bias_ivco": 4e-12, "ring": 1e-12}) == pytest.approx(5e-12)


def test_header_part_larger_than_the_ring_fails():
    loop = nominal_loop()
    sources = quiet_sources(ring_ssb_db=lambda f: np.full_like(f, -120.0),
                            ring_header_ssb_db=lambda f: np.full_like(f, -110.0))
    with pytest.raises(ValueError):
        channel_jitter(loop, 23 * FREF, sources)


def test_residue_line_takes_the_larger_of_the_dither_and_the_edge_model():
    loop = nominal_loop()
    lsb = 1.55e-12
    _, plain = channel_jitter(loop, 23 * FREF, quiet_sources(dtc_lsb=lsb))
    _, lifted = channel_jitter(loop, 23 * FREF, quiet_sources(dtc_lsb=lsb, residue_rms=2 * lsb / math.sqrt(6)))
    _, small = channel_jitter(loop, 23 * FREF, quiet_sources(dtc_lsb=lsb, residue_rms=0.1e-12))
    assert lifted["residue"] == pytest.approx(2 * plain["residue"], rel=1e-9)
    assert small["residue"] == pytest.approx(plain["residue"], rel=1e-9)
