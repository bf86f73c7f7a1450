#!/usr/bin/env python3
"""Noise of the bias block's ring current and pump reference, and the jitter each adds (estimate)."""

import math
import os
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import bias, kit, ring  # noqa: E402

FREF = 250e6
F0 = 4.5e9
LOOP_BANDWIDTH = 5e6
JITTER_SPAN = (10e3, 125e6)
STEP = 1.01
CELLS = ("bias", "cp", "lf", "vco", "outbuf", "div23_tspc")

# Ring points near 4.5 GHz (ring bench), at both ends of the control window
RING_POINTS = {"tt": [(0, 0.25), (0, 0.42)], "ss": [(1, 0.25), (4, 0.42)], "ff": [(0, 0.25), (0, 0.42)]}

# The detector's reset pulse at tt sets the pump's on-time at every corner here
RESET_PULSE = 56e-12


def set_up(corner_name):
    """Header, netlist and .spiceinit for the corner, and the signoff variables that the model package reads."""
    limits = tomllib.loads((ROOT / "signoff" / "portem.limits.toml").read_text())
    corner = next(entry for entry in limits["corner"] if entry["name"] == corner_name)
    wire_scale = limits["vars"]["wire_scale"]
    work = ROOT / "build" / "bias_noise" / corner_name
    work.mkdir(parents=True, exist_ok=True)

    header = [f"* {corner_name}", f".include {kit.models(corner['process'])}",
              ".option seed=1 method=trap", f".temp {corner['temp']}", f".param vdd={corner['vdd']}"]
    for name, setting in corner["params"].items():
        header.append(f".param {name}={str(setting).replace('$wire_scale', wire_scale)}")
    (work / "header.spice").write_text("\n".join(header) + "\n")
    (work / "cells.spice").write_text("\n".join((ROOT / "circuits" / f"{name}.sp").read_text() for name in CELLS))

    # One thread, and the default solver, because KLU breaks .noise
    (work / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"
                                     f"osdi {kit.osdi()}\n")
    os.environ.update({
        "SIGNOFF_CORNER": corner_name,
        "SIGNOFF_VDD": str(corner["vdd"]),
        "SIGNOFF_TEMP": str(corner["temp"]),
        "SIGNOFF_RES_SCALE": str(corner["params"]["res_scale"]),
        "SIGNOFF_CAP_SCALE": str(corner["params"]["cap_scale"]),
        "SIGNOFF_HEADER": str(work / "header.spice"),
        "SIGNOFF_NETLIST": str(work / "cells.spice"),
        "SIGNOFF_DIR": str(work),
    })
    return work


def sensitivity(points, ivco):
    """d f / f per d I / I of the ring's fixed current at each ring point, with (STEP - 1) of ivco added at
    ivco's node of the bias-fed ring."""
    results = []
    for band, control in points:
        base = ring.tuning([band], [control])[0][0]
        raised = ring.sweep([band], [control], extra_ivco=(STEP - 1) * ivco, name="ring_raised")[0][0][0]
        results.append((band, control, base, (raised / base - 1) / (STEP - 1)))
    return results


def grid_density(frequency, relative):
    grid = np.geomspace(*JITTER_SPAN, 4000)

    # Above the last noise point the density is held, which overstates it a little
    return grid, np.exp(np.interp(np.log(grid), np.log(frequency), np.log(relative)))


def ring_current_jitter(frequency, relative, slope):
    """Rms jitter (s) from the ring current's S_i/I^2 through the ring's sensitivity, high-passed by the loop."""
    grid, density = grid_density(frequency, relative)
    phase = slope ** 2 * density * F0 ** 2 / (2 * grid ** 2)
    high_pass = grid ** 4 / (grid ** 4 + LOOP_BANDWIDTH ** 4)
    return math.sqrt(2 * np.trapezoid(phase * high_pass, grid)) / (2 * math.pi * F0)


def pump_jitter(frequency, relative, duty):
    """Rms jitter (s) from the pump current's S_i/I^2, on for a share duty of each cycle, low-passed by the loop.

    Referred to the input the pump's noise is a phase of 2 pi sqrt(duty S_i/I^2)
    a root hertz, and N cancels between that gain and the output period.
    """
    grid, density = grid_density(frequency, relative)
    low_pass = LOOP_BANDWIDTH ** 4 / (grid ** 4 + LOOP_BANDWIDTH ** 4)
    return math.sqrt(duty * np.trapezoid(density * low_pass, grid)) / FREF


def main(corner_name):
    work = set_up(corner_name)
    result = bias.noise()
    ring_relative = result.ivco ** 2 / result.ivco_current ** 2
    pump_relative = result.ibias ** 2 / result.ibias_current ** 2
    points = sensitivity(RING_POINTS[corner_name], result.ivco_current)
    slope = max(abs(point[3]) for point in points)

    lines = [f"corner = {corner_name}",
             f"ivco_ua = {result.ivco_current * 1e6:.3f}",
             f"ibias_ua = {result.ibias_current * 1e6:.3f} (icp {result.icp})",
             f"gate_v = {result.gate:.4f}"]
    for at in (10e3, 100e3, 1e6, 5e6, 10e6, 30e6, 100e6):
        index = int(np.argmin(abs(result.frequency - at)))
        lines.append(f"relative_noise_per_hz_{at:.0e} = ivco {ring_relative[index]:.3e}, "
                     f"ibias {pump_relative[index]:.3e}")
    for band, control, base, gain in points:
        lines.append(f"sensitivity_b{band:02d}_{control:.2f} = {gain:.4f}  (f = {base / 1e9:.4f} GHz)")
    lines += [f"sensitivity_used = {slope:.4f}",
              f"ivco_jitter_ps = {ring_current_jitter(result.frequency, ring_relative, slope) * 1e12:.3f}",
              f"ibias_jitter_ps = {pump_jitter(result.frequency, pump_relative, RESET_PULSE * FREF) * 1e12:.3f}"]

    report = "\n".join(lines) + "\n"
    (work / "summary.txt").write_text(report)
    np.savetxt(work / "spectrum.csv", np.column_stack([result.frequency, result.ivco, result.ibias]),
               delimiter=",", header="frequency_hz,ivco_a_rthz,ibias_a_rthz", comments="")
    print(report, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1] if len(sys.argv) > 1 else "ss"))
