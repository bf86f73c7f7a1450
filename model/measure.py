"""Waveform measurements shared by the benches."""

import numpy as np


class MeasureError(ValueError):
    pass


def _array(name, values):
    try:
        return np.asarray(values, dtype=float)
    except (TypeError, ValueError) as problem:
        raise MeasureError(f"{name} is not numeric: {problem}") from None


def _samples(t, v):
    t = _array("time", t)
    v = _array("signal", v)
    if t.ndim != 1 or v.ndim != 1:
        raise MeasureError("waveform must be one-dimensional")
    if t.size != v.size:
        raise MeasureError(f"time has {t.size} samples but the signal has {v.size}")
    if t.size < 2:
        raise MeasureError(f"waveform has {t.size} samples")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("waveform holds non-finite values")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("time is not strictly increasing")
    return t, v


def _finite(name, values):
    values = _array(name, values)
    if values.ndim != 1:
        raise MeasureError(f"{name} must be one-dimensional")
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"{name} holds non-finite values")
    return values


def edges(t, v, threshold, rising=True):
    """Threshold crossing times, linearly interpolated between samples."""
    t, v = _samples(t, v)
    if not np.isfinite(threshold):
        raise MeasureError(f"threshold is not finite: {threshold}")
    above = v >= threshold
    if rising:
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])
    v0, v1 = v[index], v[index + 1]
    t0, t1 = t[index], t[index + 1]
    return t0 + (threshold - v0) / (v1 - v0) * (t1 - t0)


def frequency(t, v, threshold, skip=2):
    """Mean frequency in Hz over the rising edges left after the first `skip`."""
    if skip < 0:
        raise MeasureError(f"skip must not be negative, got {skip}")
    times = edges(t, v, threshold, rising=True)[skip:]
    if times.size < 3:
        raise MeasureError(f"{times.size} rising edges after skipping {skip}, need 3")
    return float((times.size - 1) / (times[-1] - times[0]))


def _edge_train(name, times):
    times = _finite(name, times)
    if times.size and np.any(np.diff(times) <= 0):
        raise MeasureError(f"{name} are not strictly increasing")
    return times


def phase_errors(ref_edges, fb_edges):
    """Feedback minus reference time for every reference edge, in seconds."""
    ref = _edge_train("reference edges", ref_edges)
    fb = _edge_train("feedback edges", fb_edges)
    if ref.size < 2:
        raise MeasureError(f"{ref.size} reference edges, need 2 to know the period")
    if fb.size == 0:
        raise MeasureError("no feedback edges")
    half = np.median(np.diff(ref)) / 2

    # nearest feedback edge to each reference edge
    right = np.minimum(np.searchsorted(fb, ref), fb.size - 1)
    left = np.maximum(right - 1, 0)
    partner = np.where(np.abs(fb[left] - ref) <= np.abs(fb[right] - ref), left, right)
    errors = fb[partner] - ref

    lonely = np.flatnonzero(np.abs(errors) >= half)
    if lonely.size:
        raise MeasureError(f"reference edge at {ref[lonely[0]]:.6g} s has no feedback edge "
                           f"within half a period")
    if np.unique(partner).size != partner.size:
        raise MeasureError("a feedback edge pairs with two reference edges")
    return errors


def mean_power(t, current, vdd, start, stop):
    """Mean of vdd x current over [start, stop] in W, current drawn from the supply positive."""
    t, current = _samples(t, current)
    if not all(np.isfinite([vdd, start, stop])):
        raise MeasureError("supply or window is not finite")
    if not stop > start:
        raise MeasureError(f"empty window [{start}, {stop}]")
    if start < t[0] or stop > t[-1]:
        raise MeasureError(f"window [{start}, {stop}] lies outside the data [{t[0]}, {t[-1]}]")

    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.concatenate(([np.interp(start, t, current)], current[inside],
                             [np.interp(stop, t, current)]))
    charge = np.sum(np.diff(times) * (values[1:] + values[:-1]) / 2)
    return float(vdd * charge / (stop - start))


def band_overlap_pct(lows, highs):
    """Smallest overlap of adjacent bands in percent of the frequency where they meet."""
    lows = _finite("band lows", lows)
    highs = _finite("band highs", highs)
    if lows.size != highs.size:
        raise MeasureError(f"{lows.size} band lows but {highs.size} band highs")
    if lows.size < 2:
        raise MeasureError(f"{lows.size} bands, need 2")
    if np.any(lows > highs):
        raise MeasureError(f"band {int(np.argmax(lows > highs))} has its low above its high")
    if np.any(np.diff(lows) <= 0):
        raise MeasureError("bands are not in order of rising frequency")

    meeting = (highs[:-1] + lows[1:]) / 2
    if np.any(meeting <= 0):
        raise MeasureError("bands meet at a frequency that is not positive")
    return float(np.min((highs[:-1] - lows[1:]) / meeting) * 100)


def fractional_gain(controls, freqs):
    """(1/f) df/dctrl in 1/V from a straight-line fit, normalised to the mean frequency."""
    controls = _finite("controls", controls)
    freqs = _finite("frequencies", freqs)
    if controls.size != freqs.size:
        raise MeasureError(f"{controls.size} controls but {freqs.size} frequencies")
    if controls.size < 2:
        raise MeasureError(f"{controls.size} points, need 2")
    spread = controls - controls.mean()
    if not np.any(spread):
        raise MeasureError("every control voltage is the same")
    if freqs.mean() == 0:
        raise MeasureError("mean frequency is zero")
    slope = np.sum(spread * (freqs - freqs.mean())) / np.sum(spread ** 2)
    return float(slope / freqs.mean())


def mean_abs_error(errors, count):
    """Mean absolute value of the last `count` entries."""
    errors = _finite("errors", errors)
    if count < 1:
        raise MeasureError(f"count must be at least 1, got {count}")
    if errors.size < count:
        raise MeasureError(f"{errors.size} entries, need {count}")
    return float(np.mean(np.abs(errors[-count:])))


def rms_jitter(edge_times, period):
    """Rms deviation of the edges from an ideal grid of the nominal period.

    Only the grid's offset is fitted, so a frequency error shows up as jitter. Each
    edge is given the nearest slot of the grid, which tolerates missing edges.
    """
    times = _edge_train("edge times", edge_times)
    if not (np.isfinite(period) and period > 0):
        raise MeasureError(f"period must be positive, got {period}")
    if times.size < 2:
        raise MeasureError(f"{times.size} edges, need 2")
    slots = np.round((times - times[0]) / period)
    if np.any(np.diff(slots) <= 0):
        raise MeasureError("two edges fall in one slot of the grid")
    deviation = times - slots * period
    return float(np.sqrt(np.mean((deviation - deviation.mean()) ** 2)))


def count_error(divider_edges, ring_edges, moduli):
    """Sum over divider cycles of the gap between the ring edges counted in the cycle and its modulus."""
    divider = _edge_train("divider edges", divider_edges)
    ring = _edge_train("ring edges", ring_edges)
    moduli = _finite("moduli", moduli)
    if divider.size < 2:
        raise MeasureError(f"{divider.size} divider edges, need 2")
    if moduli.size != divider.size - 1:
        raise MeasureError(f"{divider.size - 1} divider cycles but {moduli.size} moduli")
    if np.any(moduli < 1) or np.any(moduli != np.round(moduli)):
        raise MeasureError("a modulus is not a positive whole number")

    counts = np.searchsorted(ring, divider[1:], side="right") - np.searchsorted(ring, divider[:-1], side="right")
    return int(np.sum(np.abs(counts - moduli)))


def correction_sign(charges, lead_position, least_charge, spread_factor=4.0):
    """Sign of the lead cycle's charge against the cycles before it, and that charge and their spread.

    +1 means charge drawn out of the filter, as the pump must do when the
    reference leads, since the ring's gain is negative. The charge counts
    only when it exceeds spread_factor times the spread of the cycles before
    it and least_charge, otherwise the sign is 0. The first cycle is left out
    of the baseline because the release of preset falls in it.
    """
    charges = _finite("charges", charges)
    if not (np.isfinite(least_charge) and least_charge > 0):
        raise MeasureError(f"least charge must be positive, got {least_charge}")
    if not (np.isfinite(spread_factor) and spread_factor > 0):
        raise MeasureError(f"spread factor must be positive, got {spread_factor}")
    if lead_position != int(lead_position) or not 4 <= lead_position < charges.size:
        raise MeasureError(f"lead at cycle {lead_position} of {charges.size}, need 3 cycles before it after the first")

    before = charges[1:int(lead_position)]
    charge = float(charges[int(lead_position)] - np.median(before))
    spread = float(np.std(before))
    if abs(charge) <= max(spread_factor * spread, least_charge):
        return 0, charge, spread
    return (1 if charge < 0 else -1), charge, spread
