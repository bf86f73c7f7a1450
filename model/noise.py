"""Closed-loop phase noise by source and the integrated jitter. Every figure here is an estimate."""

import math
from dataclasses import dataclass, field

import numpy as np

from model.loop import FREF, Loop

BOLTZMANN = 1.380649e-23
SPAN = (10e3, 125e6)
POINTS = 2001


def offsets(span=SPAN, points=POINTS):
    return np.logspace(math.log10(span[0]), math.log10(span[1]), points)


def integrate(frequency, values):
    """Trapezoid integral over a grid that need not be even."""
    frequency = np.asarray(frequency, dtype=float)
    values = np.asarray(values, dtype=float)
    if frequency.size < 2 or frequency.shape != values.shape:
        raise ValueError(f"{frequency.size} frequencies against {values.size} values")
    if np.any(np.diff(frequency) <= 0) or not np.all(np.isfinite(values)):
        raise ValueError("the grid must rise and the values be finite")
    return float(np.sum(np.diff(frequency) * (values[1:] + values[:-1]) / 2))


def jitter_s(frequency, ssb, carrier):
    """sigma = sqrt(2 integral L(f) df) / (2 pi f0), with L the single-sideband noise in 1/Hz (linear)."""
    return math.sqrt(2 * integrate(frequency, ssb)) / (2 * math.pi * carrier)


def fom_pll_db(jitter, power):
    """10 log10((sigma / 1 s)^2 (P / 1 mW))."""
    return 10 * math.log10(jitter ** 2 * power / 1e-3)


def fom_osc_db(ssb_db, offset, carrier, power):
    """L(df) - 20 log10(f0 / df) + 10 log10(P / 1 mW)."""
    return ssb_db - 20 * math.log10(carrier / offset) + 10 * math.log10(power / 1e-3)


def sampled_jitter_ssb(loop, frequency, sigma, carrier):
    """A white timing error of sigma on each reference edge, through N H(s) to the output.

    Its one-sided density is 2 sigma^2 / fref in s^2/Hz, so
    L(f) = (2 pi f0)^2 sigma^2 / fref |H|^2.
    """
    shaped = np.abs(loop.closed_loop(2j * np.pi * frequency)) ** 2
    return (2 * np.pi * carrier) ** 2 * sigma ** 2 / FREF * shaped


def pump_current_ssb(loop, frequency, density, duty):
    """Pump current noise (A^2/Hz, one-sided) let through for duty of each period, referred to the
    detector's input as 2 pi / Icp per amp, through N H(s)."""
    reference_phase = density * duty * (2 * np.pi / loop.icp) ** 2
    shaped = np.abs(loop.n * loop.closed_loop(2j * np.pi * frequency)) ** 2
    return reference_phase * shaped / 2


def resistor_ssb(loop, frequency, temperature):
    """4kTR of the filter resistor onto ctrl, through Kvco / s and 1 / (1 + G)."""
    s = 2j * np.pi * frequency
    density = 4 * BOLTZMANN * temperature * loop.filter.resistor
    shaped = np.abs(loop.kvco * loop.filter.resistor_transfer(s) / s * loop.error_transfer(s)) ** 2
    return density * shaped / 2


def ring_ssb(loop, frequency, free_running):
    """The free-running ring's L(f) (linear) through 1 / (1 + G)."""
    return free_running * np.abs(loop.error_transfer(2j * np.pi * frequency)) ** 2


def ring_current_ssb(loop, frequency, density, sensitivity):
    """Noise on the ring's fixed current (A^2/Hz) as frequency noise through sensitivity (Hz/A), then
    1 / (1 + G)."""
    free = sensitivity ** 2 * density / frequency ** 2 / 2
    return free * np.abs(loop.error_transfer(2j * np.pi * frequency)) ** 2


@dataclass
class Sources:
    """Inputs of the noise estimate at one corner.

    ring_ssb_db(f) is the free-running ring at ring_carrier, scaled to each
    channel by 20 log10(f0 / ring_carrier), and ring_header_ssb_db(f), when
    given, the part of it that the vco's own fixed-current path (diode,
    filter and header legs) makes. ivco_density and ibias_density are
    functions of frequency in A^2/Hz, the bias block's own noise.
    ring_current_sensitivity is the fractional one, (df/f) / (dI/I), at
    ivco_current.
    """
    ring_ssb_db: callable
    ring_carrier: float
    ivco_density: callable
    ivco_current: float
    ring_current_sensitivity: float
    ibias_density: callable
    ibias_current: float
    pump_density: callable
    pump_duty: float
    temperature: float
    dtc_jitter: float
    reference_jitter: float
    dtc_lsb: float
    ring_header_ssb_db: callable = None
    residue_rms: float = 0.0
    notes: dict = field(default_factory=dict)


def ssb_by_source(loop, carrier, sources, frequency):
    """L(f) of each source at the output, linear, as {name: array}."""
    scale = (carrier / sources.ring_carrier) ** 2
    ring_free = 10 ** (np.asarray(sources.ring_ssb_db(frequency), dtype=float) / 10) * scale
    header_free = np.zeros_like(ring_free)
    if sources.ring_header_ssb_db is not None:
        header_free = 10 ** (np.asarray(sources.ring_header_ssb_db(frequency), dtype=float) / 10) * scale
        if np.any(header_free > ring_free * (1 + 1e-9)):
            raise ValueError("the ring's header part exceeds the whole ring")
    sensitivity = sources.ring_current_sensitivity * carrier / sources.ivco_current

    # ibias sets Icp, so its noise reaches the pump in the ratio Icp / Ibias. It is counted in one
    # branch for the pulse width, which ignores the cancellation between up and dn and overstates it.
    mirrored = np.asarray(sources.ibias_density(frequency), dtype=float) * (loop.icp / sources.ibias_current) ** 2

    # Dithered requantisation of the DTC code leaves LSB^2/12 of quantisation and as much of dither. The
    # edge model's own codes add the LMS's lift, so the larger of the two serves, taken as white.
    residue = max(sources.dtc_lsb / math.sqrt(6), sources.residue_rms)
    return {
        "ring": ring_ssb(loop, frequency, np.clip(ring_free - header_free, 0, None)),
        "ring_header": ring_ssb(loop, frequency, header_free),
        "bias_ivco": ring_current_ssb(loop, frequency, np.asarray(sources.ivco_density(frequency), dtype=float),
                                      sensitivity),
        "bias_ibias": pump_current_ssb(loop, frequency, mirrored, sources.pump_duty),
        "pump": pump_current_ssb(loop, frequency, np.asarray(sources.pump_density(frequency), dtype=float),
                                 sources.pump_duty),
        "resistor": resistor_ssb(loop, frequency, sources.temperature),
        "dtc": sampled_jitter_ssb(loop, frequency, sources.dtc_jitter, carrier),
        "reference": sampled_jitter_ssb(loop, frequency, sources.reference_jitter, carrier),
        "residue": sampled_jitter_ssb(loop, frequency, residue, carrier),
    }


def ring_current_line(by_source):
    """The ring's fixed current as one line: the vco's diode, filter and legs with the bias block's own."""
    return math.sqrt(by_source["ring_header"] ** 2 + by_source["bias_ivco"] ** 2)


def channel_jitter(loop, carrier, sources, frequency=None):
    """Total jitter (s) and the jitter of each source alone, {name: s}."""
    frequency = offsets() if frequency is None else frequency
    lines = ssb_by_source(loop, carrier, sources, frequency)
    by_source = {name: jitter_s(frequency, ssb, carrier) for name, ssb in lines.items()}
    total = jitter_s(frequency, sum(lines.values()), carrier)
    return total, by_source


def table_density(frequency, values):
    """A density given at a few frequencies, log-log interpolated and held flat beyond its ends."""
    frequency = np.asarray(frequency, dtype=float)
    values = np.asarray(values, dtype=float)
    if frequency.size < 1 or frequency.shape != values.shape or np.any(values <= 0) or np.any(frequency <= 0):
        raise ValueError("a density table needs positive frequencies and values of one shape")
    order = np.argsort(frequency)
    logs, levels = np.log(frequency[order]), np.log(values[order])
    return lambda f: np.exp(np.interp(np.log(f), logs, levels))
