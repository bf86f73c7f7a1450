"""Ring bench: every band over the control window, at the corner that signoff sets."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import measure, ring, spice  # noqa: E402


def plot(controls, frequency, folder):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(5, 3.6), dpi=90)
    for band, row in enumerate(frequency):
        axes.plot(controls, row / 1e9, color=plt.cm.viridis(band / 15), linewidth=1)
    axes.axhspan(4.5, 7.25, color="0.9", zorder=0)
    axes.set_xlabel("ctrl (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title(f"ring tuning, bands 0 to 15, {spice.corner()['name']} (schematic)", fontsize=9)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    Path(folder).mkdir(parents=True, exist_ok=True)
    figure.savefig(Path(folder) / f"ring_tuning_{spice.corner()['name']}.png")


def main():
    controls = np.linspace(*ring.WINDOW, ring.POINTS)
    try:
        frequency, current = ring.sweep(ring.BANDS, controls)
    except (spice.SimulationFailed, measure.MeasureError, OSError, ValueError) as error:
        print(f"ring: {error}", file=sys.stderr)
        return 1

    lows, highs = frequency.min(axis=1), frequency.max(axis=1)
    print(f"fmin_ghz = {lows.min() / 1e9:.4f}")
    print(f"fmax_ghz = {highs.max() / 1e9:.4f}")
    print(f"band_overlap_pct = {measure.band_overlap_pct(lows, highs):.3f}")
    for band, row in enumerate(frequency):
        print(f"kf_b{band:02d} = {measure.fractional_gain(controls, row):.4f}")

    # Top band at the fast end of the window, the ring's highest draw
    print(f"power_mw = {current[-1].max() * spice.corner()['vdd'] * 1e3:.4f}")

    if os.environ.get("PORTEM_PLOTS"):
        plot(controls, frequency, os.environ["PORTEM_PLOTS"])
    return 0


if __name__ == "__main__":
    sys.exit(main())
