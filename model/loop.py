"""Linear loop: pump, filter and ring transfer functions, and the loop-gain trim channel by channel."""

import math
from dataclasses import dataclass

import numpy as np

FREF = 250e6
CHANNELS = range(18, 29)

# Filter and pump at nominal values, scaled by the corner's res_scale and cap_scale
RESISTOR = 3e3
C_INTEGRAL = 50e-12
C_RIPPLE = 4e-12
ICP_UNIT = 6.4e-6
ICP_STEP = 1.15
ICP_CODES = 16

# vmid levels and the control window at 0.7 V; vmid scales with vdd
V_LOW = 0.30
V_HIGH = 0.38
WINDOW = (0.25, 0.42)
NOMINAL_VDD = 0.7

# Trim and search counts, in reference cycles, and trim_target in 8.8 fixed point
SEARCH_CYCLES = 128
TRIM_CYCLES = 512
TRIM_TARGET = 90

FREQUENCY_GRID = np.logspace(3, 9.5, 6501)


class LoopError(ValueError):
    pass


def kvco(kf, frequency):
    """Ring gain in rad/s/V from its fractional gain kf (1/V, negative) at frequency f."""
    return 2 * np.pi * kf * frequency


def pump_current(code, vdd=NOMINAL_VDD, res_scale=1.0):
    """Nominal Icp of a code. The bias makes it from vdd/2 over an ideal resistor, so Icp R stays put."""
    return ICP_UNIT * ICP_STEP ** code * vdd / NOMINAL_VDD / res_scale


@dataclass
class Filter:
    resistor: float = RESISTOR
    c_integral: float = C_INTEGRAL
    c_ripple: float = C_RIPPLE

    @classmethod
    def at_corner(cls, res_scale, cap_scale):
        return cls(RESISTOR * res_scale, C_INTEGRAL * cap_scale, C_RIPPLE * cap_scale)

    def impedance(self, s):
        """Z(s) = (1 + s R C1) / (s (C1 + C2) (1 + s R C1 C2 / (C1 + C2)))."""
        total = self.c_integral + self.c_ripple
        series = self.c_integral * self.c_ripple / total
        return (1 + s * self.resistor * self.c_integral) / (s * total * (1 + s * self.resistor * series))

    def resistor_transfer(self, s):
        """ctrl per volt of noise in series with R, with the pump open."""
        ripple = 1 / (s * self.c_ripple)
        return ripple / (ripple + self.resistor + 1 / (s * self.c_integral))

    @property
    def zero_hz(self):
        return 1 / (2 * np.pi * self.resistor * self.c_integral)

    @property
    def pole_hz(self):
        total = self.c_integral + self.c_ripple
        return total / (2 * np.pi * self.resistor * self.c_integral * self.c_ripple)


@dataclass
class Loop:
    """One channel in lock: pump current (A), ring gain (rad/s/V), division ratio, filter, and a pure delay (s)."""
    icp: float
    kvco: float
    n: float
    filter: Filter
    delay: float = 0.0

    def open_loop(self, s):
        """G(s) = Icp Z(s) abs(Kvco) / (2 pi N s), with the delay's exp(-s delay)."""
        s = np.asarray(s, dtype=complex)
        return (self.icp * self.filter.impedance(s) * abs(self.kvco) / (2 * np.pi * self.n * s)
                * np.exp(-s * self.delay))

    def closed_loop(self, s):
        """Output phase over reference phase, divided by N."""
        gain = self.open_loop(s)
        return gain / (1 + gain)

    def error_transfer(self, s):
        """Output phase over ring phase noise, 1 / (1 + G)."""
        return 1 / (1 + self.open_loop(s))

    def crossover_hz(self):
        magnitude = np.abs(self.open_loop(2j * np.pi * FREQUENCY_GRID))
        return _crossing(lambda f: abs(self.open_loop(2j * np.pi * f)), magnitude, 1.0)

    def phase_margin_deg(self):
        crossover = self.crossover_hz()
        return 180 + math.degrees(np.angle(self.open_loop(2j * np.pi * crossover)))

    def bandwidth_hz(self):
        """-3 dB frequency of the closed loop, the first fall through 1/sqrt(2) after any peaking."""
        magnitude = np.abs(self.closed_loop(2j * np.pi * FREQUENCY_GRID))
        return _crossing(lambda f: abs(self.closed_loop(2j * np.pi * f)), magnitude, 1 / math.sqrt(2))


def _crossing(function, sampled, level):
    """Frequency where a falling magnitude first passes level, bisected between grid points."""
    above = sampled >= level
    falls = np.flatnonzero(above[:-1] & ~above[1:])
    if not falls.size or not above[0]:
        raise LoopError(f"the magnitude does not fall through {level:.4g} between "
                        f"{FREQUENCY_GRID[0]:.3g} and {FREQUENCY_GRID[-1]:.3g} Hz")
    low, high = FREQUENCY_GRID[falls[0]], FREQUENCY_GRID[falls[0] + 1]
    for _ in range(60):
        middle = math.sqrt(low * high)
        if function(middle) >= level:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


# The coarse step that a search ending on an end band tries: band 0 stepped down, band 15 stepped up
END_STEPS = {0: -1, 15: +1}


class RingCurves:
    """Ring frequency against ctrl for each band, measured at a few control voltages in the window.

    Each band's curve is a polynomial through its points (a cubic through
    four), so its slope gives the local fractional gain. stepped maps
    (band, step) to the curve of an end band with the coarse step set.
    """

    def __init__(self, controls, frequency, stepped=None):
        self.controls = np.asarray(controls, dtype=float)
        self.frequency = np.asarray(frequency, dtype=float)
        if self.frequency.ndim != 2 or self.frequency.shape[1] != self.controls.size:
            raise LoopError(f"ring table of shape {self.frequency.shape} for {self.controls.size} control points")
        self.stepped = {key: np.asarray(row, dtype=float) for key, row in (stepped or {}).items()}
        rows = [self.frequency, *self.stepped.values()]
        if self.controls.size < 2 or not all(np.all(np.isfinite(row)) and np.all(row > 0) for row in rows):
            raise LoopError("ring table needs two control points and positive finite frequencies")
        for (band, step), row in self.stepped.items():
            if step not in (-1, 1) or not 0 <= band < len(self.frequency) or row.shape != self.controls.shape:
                raise LoopError(f"stepped curve of band {band}, step {step} does not fit the table")
        degree = min(3, self.controls.size - 1)
        self.fits = {(band, 0): np.polyfit(self.controls, row, degree) for band, row in enumerate(self.frequency)}
        self.fits.update({key: np.polyfit(self.controls, row, degree) for key, row in self.stepped.items()})

    @property
    def bands(self):
        return len(self.frequency)

    def has(self, band, step=0):
        return (band, step) in self.fits

    def _fit(self, band, step):
        if (band, step) not in self.fits:
            raise LoopError(f"no ring curve of band {band} with step {step:+d}")
        return self.fits[band, step]

    def at(self, band, control, step=0):
        return float(np.polyval(self._fit(band, step), control))

    def fractional_gain(self, band, control, step=0):
        """kf = (1/f) df/dctrl in 1/V at one control voltage."""
        return float(np.polyval(np.polyder(self._fit(band, step)), control)) / self.at(band, control, step)

    def control_for(self, band, frequency, window=WINDOW, step=0):
        """ctrl inside the window where the band runs at frequency, or None if it cannot reach it."""
        fit = self._fit(band, step)
        grid = np.linspace(*window, 801)
        offset = np.polyval(fit, grid) - frequency
        change = np.flatnonzero(np.sign(offset[:-1]) != np.sign(offset[1:]))
        if offset[-1] == 0:
            return float(grid[-1])
        if not change.size:
            return None
        low, high = grid[change[0]], grid[change[0] + 1]
        for _ in range(50):
            middle = (low + high) / 2
            if np.sign(np.polyval(fit, middle) - frequency) == np.sign(offset[change[0]]):
                low = middle
            else:
                high = middle
        return (low + high) / 2


def divider_count(frequency, n, cycles):
    """Divider edges counted over cycles reference periods."""
    return math.floor(cycles * frequency / (n * FREF))


def search_band(ring, n, control):
    """Binary search at vmid, then the neighbour above, keeping the smaller weighted miss."""
    band = 0
    for bit in (8, 4, 2, 1):
        trial = band | bit
        if divider_count(ring.at(trial, control), n, SEARCH_CYCLES) <= SEARCH_CYCLES:
            band = trial
    if band + 1 < ring.bands:
        here = divider_count(ring.at(band, control), n, SEARCH_CYCLES)
        above = divider_count(ring.at(band + 1, control), n, SEARCH_CYCLES)
        if end_band_miss(above) < end_band_miss(here):
            band += 1
    return band


def end_band_miss(count):
    """A count's miss as band_search weighs it in the fifth and the stepped counts. The trim extends a
    band 1.5 vmid steps below its count and 0.625 above, so a miss above the target counts 5 times and one
    below 12 times."""
    return 5 * (count - SEARCH_CYCLES) if count > SEARCH_CYCLES else 12 * (SEARCH_CYCLES - count)


def search(ring, n, control):
    """The band search with the coarse step: an end band is also counted stepped, and the one whose
    weighted miss is smaller kept, the band without the step on a tie."""
    band = search_band(ring, n, control)
    step = END_STEPS.get(band, 0)
    if step and ring.has(band, step):
        here = divider_count(ring.at(band, control), n, SEARCH_CYCLES)
        stepped = divider_count(ring.at(band, control, step), n, SEARCH_CYCLES)
        if end_band_miss(stepped) < end_band_miss(here):
            return band, step
    return band, 0


def trim_code(count_low, count_high, target=TRIM_TARGET):
    """icp whose 1.15^icp x D is nearest K x Cmean on a geometric scale; None when D is not positive."""
    difference = count_low - count_high
    if difference <= 0:
        return None
    mean = (count_low + count_high) / 2
    wanted = math.log(target / 256 * mean / difference) / math.log(ICP_STEP)
    return int(min(max(round(wanted), 0), ICP_CODES - 1))


@dataclass
class Channel:
    n: int
    band: int
    count_low: int
    count_high: int
    icp: int
    icp_amps: float
    control: float
    kf: float
    kf_measured: float
    product_v: float
    bandwidth_hz: float
    phase_margin_deg: float
    source: str
    step: int = 0

    @property
    def count_resolution_pct(self):
        return 100 / (self.count_low - self.count_high)


def lock_channel(ring, n, vdd, res_scale, cap_scale, current=None, chosen=None, delay=0.0):
    """Search, trim and lock one integer channel on the measured ring curves.

    current(code, ctrl) gives Icp at the corner (the nominal scaled current
    when None). chosen is the (band, icp) or (band, icp, step) that the logic
    picked, which replaces the rule's own choice.
    """
    scale = vdd / NOMINAL_VDD
    low, high = V_LOW * scale, V_HIGH * scale
    target = n * FREF
    if chosen is None:
        band, step = search(ring, n, low)
    else:
        band, step = chosen[0], chosen[2] if len(chosen) > 2 else 0
    count_low = divider_count(ring.at(band, low, step), n, TRIM_CYCLES)
    count_high = divider_count(ring.at(band, high, step), n, TRIM_CYCLES)
    code = trim_code(count_low, count_high)
    if chosen is not None:
        code = chosen[1]
    if code is None:
        raise LoopError(f"N = {n}: band {band} step {step:+d} counts {count_low} and {count_high}, "
                        "no gain to trim against")
    control = ring.control_for(band, target, step=step)
    if control is None:
        raise LoopError(f"N = {n}: band {band} step {step:+d} does not reach {target / 1e9:.3f} GHz inside the window")

    kf = ring.fractional_gain(band, control, step)
    kf_measured = (count_low - count_high) / ((count_low + count_high) / 2) / (high - low)
    amps = current(code, control) if current else pump_current(code, vdd, res_scale)
    loop_filter = Filter.at_corner(res_scale, cap_scale)
    loop = Loop(amps, kvco(kf, target), n, loop_filter, delay)
    return Channel(n, band, count_low, count_high, code, amps, control, kf, kf_measured,
                   amps * loop_filter.resistor * abs(kf), loop.bandwidth_hz(), loop.phase_margin_deg(),
                   "logic" if chosen is not None else "rule", step), loop


def lock_channels(ring, vdd, res_scale, cap_scale, current=None, chosen=None, delay=0.0):
    """Every integer channel; chosen maps N to the logic's (band, icp) where the edge model ran it."""
    results = []
    for n in CHANNELS:
        pick = chosen.get(n) if chosen else None
        results.append(lock_channel(ring, n, vdd, res_scale, cap_scale, current, pick, delay))
    return results


def worst(values, key, highest=False):
    """The entry with the lowest key (or highest)."""
    values = list(values)
    if not values:
        raise LoopError("no entries to pick the worst from")
    return max(values, key=key) if highest else min(values, key=key)
