"""Ring bench: every band over the control window, fed by the bias block, at the corner that signoff sets."""

import json
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import measure, ring, spice  # noqa: E402

# Seeds of the mismatch run, DELVTRAND on every device of bias and vco with sigma mismatch_vt (15 mV). The
# run is at tt only, since it gives a spread and no row.
SEEDS = (1, 2, 3, 4)
SEED_CORNER = "tt"

# The bench fails when hold or ivco move, over a sweep's reads, by what would move the ring by more than this
LIMIT_PPM = 100

# Relative step of ivco for the header's gm/ID, which turns those moves into frequency
HEADER_STEP = 0.01


def plot(controls, frequency, ends, stepped, folder):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(5, 3.6), dpi=90)
    for band, row in enumerate(frequency):
        axes.plot(controls, row / 1e9, color=plt.cm.viridis(band / 15), linewidth=1)
    for row in stepped.values():
        axes.plot(ends, row / 1e9, color="0.4", linewidth=1, linestyle="--")
    axes.axhspan(4.5, 7.25, color="0.9", zorder=0)
    axes.set_xlabel("ctrl (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title(f"ring tuning fed by the bias block, {spice.corner()['name']} (schematic)", fontsize=9)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    Path(folder).mkdir(parents=True, exist_ok=True)
    figure.savefig(Path(folder) / f"ring_tuning_{spice.corner()['name']}.png")


def offset_option():
    """PORTEM_RING_OFFSET: -1 or +1 puts the offset on every band and the stepped end bands, 0 or unset none."""
    text = os.environ.get("PORTEM_RING_OFFSET", "0").strip() or "0"
    if text not in ("-1", "0", "1", "+1"):
        raise ValueError(f"PORTEM_RING_OFFSET is {text!r}, not -1, 0 or +1")
    return int(text)


def range_ends(lows, highs, down, up):
    """Lowest and highest frequency of the range, and the overlaps of the stepped end bands with their
    neighbours (negative for a gap), each as measure.band_overlap_pct gives it.

    Band 0 stepped down and band 15 stepped up extend the range only where they
    overlap their neighbour: the stepped band's top must reach band 0's bottom
    (and band 15's top the stepped band's bottom). A gap leaves the range at
    the unstepped band's end."""
    low_overlap = measure.band_overlap_pct([down[0], lows[0]], [down[1], highs[0]])
    high_overlap = measure.band_overlap_pct([lows[-1], up[0]], [highs[-1], up[1]])
    low = down[0] if low_overlap >= 0 else lows[0]
    high = up[1] if high_overlap >= 0 else highs[-1]
    return low, high, low_overlap, high_overlap


def spread(values):
    values = np.asarray(values, dtype=float)
    return values.min(), values.max(), values.std(ddof=1) / values.mean() * 100


def ordered(low, middle, high, label):
    """The offset that raises the ring's current must raise the frequency, and the other lower it."""
    if not low < middle < high:
        raise spice.SimulationFailed(f"{label}: the offsets give {low / 1e9:.4f}, {middle / 1e9:.4f} and "
                                     f"{high / 1e9:.4f} GHz for -1, none and +1, out of order")


def header_gain(feed):
    """gm/ID (1/V) of the vco's header at its settled level, from the bias settle with ivco raised by
    HEADER_STEP."""
    raised = ring.condition(feed.offset, feed.seed, feed.extra_ivco + HEADER_STEP * feed.ivco, "header_gain")
    moved = abs(raised.state["hold_vco"] - feed.state["hold_vco"])
    if moved == 0:
        raise spice.SimulationFailed("the header's gate did not move with ivco")
    return np.log(raised.ivco / feed.ivco) / moved


def main():
    corner = spice.corner()
    vdd = corner["vdd"]
    controls = np.linspace(*ring.WINDOW, ring.POINTS)
    ends = np.array(ring.WINDOW)
    bottom, top = ring.WINDOW[1], ring.WINDOW[0]
    offset = offset_option()
    extras = offset == 0

    # Runs: every band at every control, the stepped end bands at the window's
    # ends (a stepped band's range lies between them), and with the nominal
    # feed the stepped end bands' outer ends with the offset each way and, at
    # tt, with each seed
    feed = ring.condition(offset=offset, name="ring", settled=True)
    jobs = ring.jobs_for(feed, ring.BANDS, controls, name="ring")
    jobs += ring.jobs_for(feed, [0], ends, -1, name="down") + ring.jobs_for(feed, [15], ends, 1, name="up")
    shifted = {}
    if extras:
        for way in (1, -1):
            shifted[f"offset{way:+d}"] = ring.condition(offset=way, name=f"offset{way:+d}")
        if corner["name"] == SEED_CORNER:
            for seed in SEEDS:
                shifted[f"seed{seed}"] = ring.condition(seed=seed, name=f"seed{seed}")
        for key, other in shifted.items():
            jobs += [ring.Job(other, [0], bottom, -1, f"{key}_down"), ring.Job(other, [15], top, 1, f"{key}_up")]
    readings = ring.execute(jobs)

    sweep = ring.gather([readings[f"ring_{index}"] for index in range(len(controls))], feed)
    down = np.array([readings[f"down_{index}"].frequency[0] for index in range(len(ends))])
    up = np.array([readings[f"up_{index}"].frequency[0] for index in range(len(ends))])
    frequency = sweep.frequency

    # Range: band ends over the window, ctrl at its top for the bottom of a band
    lows, highs = frequency.min(axis=1), frequency.max(axis=1)
    low, high, low_overlap, high_overlap = range_ends(lows, highs, (down.min(), down.max()), (up.min(), up.max()))
    if offset:
        print(f"* PORTEM_RING_OFFSET={offset:+d}: every run carries the offset, so these are not the ring's rows")
    print(f"fmin_ghz = {low / 1e9:.4f}")
    print(f"fmax_ghz = {high / 1e9:.4f}")
    print(f"band_overlap_pct = {measure.band_overlap_pct(lows, highs):.3f}")
    print(f"step_overlap_low_pct = {low_overlap:.3f}")
    print(f"step_overlap_high_pct = {high_overlap:.3f}")
    print(f"fmin_nominal_ghz = {lows.min() / 1e9:.4f}")
    print(f"fmax_nominal_ghz = {highs.max() / 1e9:.4f}")
    print(f"fmin_step_ghz = {down.min() / 1e9:.4f}")
    print(f"fmax_step_ghz = {up.max() / 1e9:.4f}")
    for band, row in enumerate(frequency):
        print(f"kf_b{band:02d} = {measure.fractional_gain(controls, row):.4f}")
    print(f"kf_down = {measure.fractional_gain(ends, down):.4f}")
    print(f"kf_up = {measure.fractional_gain(ends, up):.4f}")
    print(f"ivco_ua = {feed.ivco * 1e6:.3f}")

    # Top band at the fast end of the window, the ring's highest draw without the step
    print(f"power_mw = {sweep.current[-1].max() * vdd * 1e3:.4f}")
    print(f"power_step_mw = {readings['up_0'].current[0] * vdd * 1e3:.4f}")

    # Filter gate and ivco over the runs, as a frequency through the header's gm/ID
    gain = header_gain(feed)
    error = max((reading.hold_error for reading in readings.values()), key=abs)
    moves = {"hold_drift": sweep.hold_drift, "ivco_drift": sweep.ivco_drift, "hold_error": error}
    if sweep.hold_drift is None or sweep.ivco_drift is None:
        raise spice.SimulationFailed("the sweep's runs are too short to read a drift")
    print(f"header_gm_id = {gain:.2f}")
    for name, value in moves.items():
        print(f"{name}_uv = {value * 1e6:.2f}")
    worst = max(abs(value) for value in moves.values()) * gain * 1e6
    print(f"start_drift_ppm = {worst:.1f}")
    if worst > LIMIT_PPM:
        raise spice.SimulationFailed(f"hold or ivco moved by {worst:.0f} ppm of ring current over the reads")

    # Range ends with 15 mV on every pair that carries ivco, in the hurting direction and the other
    if extras:
        for case, middle in (("down", readings["down_1"]), ("up", readings["up_0"])):
            ordered(readings[f"offset-1_{case}"].frequency[0], middle.frequency[0],
                    readings[f"offset+1_{case}"].frequency[0], f"band {0 if case == 'down' else 15} stepped {case}")
        print(f"fmin_offset_ghz = {readings['offset+1_down'].frequency[0] / 1e9:.4f}")
        print(f"fmax_offset_ghz = {readings['offset-1_up'].frequency[0] / 1e9:.4f}")
        print(f"fmin_offset_lowered_ghz = {readings['offset-1_down'].frequency[0] / 1e9:.4f}")
        print(f"fmax_offset_raised_ghz = {readings['offset+1_up'].frequency[0] / 1e9:.4f}")
        print(f"ivco_offset_raised_ua = {shifted['offset+1'].ivco * 1e6:.3f}")
        print(f"ivco_offset_lowered_ua = {shifted['offset-1'].ivco * 1e6:.3f}")

    # Spread over seeds at tt
    if extras and corner["name"] == SEED_CORNER:
        bottoms = [readings[f"seed{seed}_down"].frequency[0] for seed in SEEDS]
        tops = [readings[f"seed{seed}_up"].frequency[0] for seed in SEEDS]
        for seed, bottom_frequency, top_frequency in zip(SEEDS, bottoms, tops):
            print(f"* seed {seed}: band 0 stepped down at {bottom:.2f} V {bottom_frequency / 1e9:.4f} GHz, "
                  f"band 15 stepped up at {top:.2f} V {top_frequency / 1e9:.4f} GHz, "
                  f"ivco {shifted[f'seed{seed}'].ivco * 1e6:.2f} uA")
        for name, values in (("fmin", bottoms), ("fmax", tops)):
            least, most, sigma = spread(values)
            print(f"seed_{name}_low_ghz = {least / 1e9:.4f}")
            print(f"seed_{name}_high_ghz = {most / 1e9:.4f}")
            print(f"seed_{name}_sigma_pct = {sigma:.2f}")
    elif extras:
        print(f"* the seed run is at {SEED_CORNER} only")

    table = {"corner": corner["name"], "vdd": vdd, "res_scale": corner["res_scale"],
             "cap_scale": corner["cap_scale"], "offset": offset, "ivco": feed.ivco,
             "controls": [float(control) for control in controls],
             "tuning": frequency.tolist(), "stepped_controls": [float(control) for control in ends],
             "stepped": {"down": down.tolist(), "up": up.tolist()}}
    (spice.folder() / ring.TABLE).write_text(json.dumps(table, indent=1) + "\n")

    if os.environ.get("PORTEM_PLOTS"):
        plot(controls, frequency, ends, {"down": down, "up": up}, os.environ["PORTEM_PLOTS"])
    print(f"cpu_minutes = {spice.cpu_minutes():.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationFailed, measure.MeasureError, OSError, ValueError) as error:
        print(f"ring: {error}", file=sys.stderr)
        sys.exit(1)
