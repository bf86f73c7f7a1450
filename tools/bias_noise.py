#!/usr/bin/env python3
"""Noise of the bias block's ring current at ss, and the closed-loop jitter it adds (estimate)."""

import math
import os
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import kit, ring, spice  # noqa: E402

WORK = ROOT / "build" / "bias_noise"

CORNER = "ss"
FREF = 250e6
F0 = 4.5e9
LOOP_BANDWIDTH = 5e6
NOISE_SPAN = (10e3, 100e6)
JITTER_SPAN = (10e3, 125e6)
STEP = 1.01

# Ring points near 4.5 GHz at ss (ring bench), at both ends of the control
# window. The fixed share of the ring current is largest at 0.42 V.
RING_POINTS = [(1, 0.25), (4, 0.42)]

# S3's own figures, run through the same integral for comparison
REVIEW_RELATIVE_NOISE = 2.2e-15
REVIEW_SENSITIVITY = 0.8


def set_up():
    """Header, netlist and .spiceinit for the corner, and the signoff variables that model/ring.py reads."""
    limits = tomllib.loads((ROOT / "signoff" / "portem.limits.toml").read_text())
    corner = next(entry for entry in limits["corner"] if entry["name"] == CORNER)
    wire_scale = limits["vars"]["wire_scale"]
    WORK.mkdir(parents=True, exist_ok=True)

    header = [f"* {CORNER}", f".include {kit.models(corner['process'])}",
              ".option seed=1 method=trap", f".temp {corner['temp']}", f".param vdd={corner['vdd']}"]
    for name, setting in corner["params"].items():
        header.append(f".param {name}={str(setting).replace('$wire_scale', wire_scale)}")
    (WORK / "header.spice").write_text("\n".join(header) + "\n")

    cells = [(ROOT / "circuits" / f"{name}.sp").read_text() for name in ("vco", "outbuf", "div23_tspc")]
    (WORK / "cells.spice").write_text("\n".join(cells))

    # One thread, and the default solver, because KLU breaks .noise
    (WORK / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"
                                     f"osdi {kit.osdi()}\n")

    os.environ.update({
        "SIGNOFF_CORNER": CORNER,
        "SIGNOFF_VDD": str(corner["vdd"]),
        "SIGNOFF_TEMP": str(corner["temp"]),
        "SIGNOFF_RES_SCALE": str(corner["params"]["res_scale"]),
        "SIGNOFF_CAP_SCALE": str(corner["params"]["cap_scale"]),
        "SIGNOFF_HEADER": str(WORK / "header.spice"),
        "SIGNOFF_NETLIST": str(WORK / "cells.spice"),
        "SIGNOFF_DIR": str(WORK),
    })
    return corner["vdd"]


def diode_line():
    """The vco's ivco diode, as drawn, on node dio so that the sense source sits in series."""
    for line in (ROOT / "circuits" / "vco.sp").read_text().splitlines():
        if line.split()[:3] == ["Nd", "ivco", "ivco"]:
            return "Nd dio dio" + line.split("$")[0].rstrip()[len("Nd ivco ivco"):]
    raise SystemExit("circuits/vco.sp has no ivco diode Nd")


def bias_deck(title, vdd, reference, injected, control):
    lines = [f"* {title}", f'.include "{WORK / "header.spice"}"', f'.include "{ROOT / "circuits" / "bias.sp"}"',
             f"Vdd vdd 0 {vdd}", "Vss vss 0 0", reference, f"Vibias ibias 0 {vdd / 2}",
             "Xbias vdd ref ibias ivco vmid vdd vss bias",
             "Vsense dio ivco 0 ac 1", diode_line(), "Hsense sensed 0 vsense 1"]
    if injected:
        lines.append(f"Iinject vdd xbias.x {injected:.6e}")
    return "\n".join(lines + [".control", *control, "quit", ".endc", ".end"]) + "\n"


def value(log, name):
    found = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)", log)
    if not found:
        raise spice.SimulationFailed(f"{name} missing from the log")
    return float(found[-1])


def clocked_current(vdd):
    """Mean ivco with the reference running, once the bias loop has settled."""
    period = 1 / FREF
    reference = f"Vref ref 0 pulse(0 {vdd} 1n 20p 20p {period / 2 - 20e-12:.4g} {period:.4g})"
    log = spice.run(bias_deck(f"bias clocked at {CORNER}", vdd, reference, 0, [
        "tran 5p 400n 0 5p",
        "meas tran ivco_mean avg i(vsense) from=300n to=400n",
        "meas tran x_mean avg v(xbias.x) from=300n to=400n"]), "clocked")
    return value(log, "ivco_mean"), value(log, "x_mean")


def held_deck(vdd, injected, control):
    return bias_deck(f"bias held at {CORNER}", vdd, f"Vref ref 0 {vdd}", injected, control)


def match_operating_point(vdd, target):
    """Current into x that stands in for the switched capacitors' mean, scaled until ivco matches the clocked run."""
    capacitance = 133e-15 * float(os.environ["SIGNOFF_CAP_SCALE"])
    injected = 2 * capacitance * vdd / 2 * FREF
    for _ in range(4):
        log = spice.run(held_deck(vdd, injected, ["op", "print i(vsense) v(xbias.x)"]), "held_op")
        current = value(log, "i(vsense)")
        if abs(current / target - 1) < 1e-4:
            break
        injected *= target / current
    return injected, current, value(log, "v(xbias.x)")


def noise_spectra(vdd, injected):
    """Output current noise (A/rtHz) at the sense source, in total and for each device of the bias block."""
    devices = [line.split()[0].lower() for line in (ROOT / "circuits" / "bias.sp").read_text().splitlines()
               if line.startswith(("N", "R"))]
    vectors = ["onoise_spectrum", "onoise_nd"] + [f"onoise_{name[0]}.xbias.{name}" for name in devices]
    spice.run(held_deck(vdd, injected, [
        "op",
        # The summary count of 1 makes ngspice keep every device's own spectrum
        f"noise v(sensed) vsense dec 20 {NOISE_SPAN[0]:g} {NOISE_SPAN[1]:g} 1",
        "setplot noise1",
        "set wr_singlescale", "set wr_vecnames",
        "wrdata noise.txt " + " ".join(vectors)]), "noise")
    data = np.loadtxt(WORK / "noise.txt", skiprows=1, ndmin=2)
    names = ["total", "nd"] + devices
    return data[:, 0], dict(zip(names, data[:, 1:].T))


def sensitivity():
    """d f / f per d I / I of the ring's fixed current, at each ring point."""
    results = []
    nominal = ring.IVCO
    for band, control in RING_POINTS:
        ring.IVCO = nominal
        base = ring.tuning([band], [control])[0][0]
        ring.IVCO = nominal * STEP
        raised = ring.tuning([band], [control])[0][0]
        results.append((band, control, base, (raised / base - 1) / (STEP - 1)))
    ring.IVCO = nominal
    return results


def jitter(frequency, relative_noise, slope):
    """Rms jitter (s) from S_i/I^2, through the ring's sensitivity, high-passed by the loop."""
    grid = np.geomspace(*JITTER_SPAN, 4000)

    # Above the last noise point the density is held, which overstates it a little
    density = np.exp(np.interp(np.log(grid), np.log(frequency), np.log(relative_noise)))
    fractional = slope ** 2 * density
    phase = fractional * F0 ** 2 / (2 * grid ** 2)

    # Second-order Butterworth high-pass for the closed loop
    high_pass = grid ** 4 / (grid ** 4 + LOOP_BANDWIDTH ** 4)
    integral = np.trapezoid(phase * high_pass, grid)
    return math.sqrt(2 * integral) / (2 * math.pi * F0)


def main():
    vdd = set_up()

    clocked, x_clocked = clocked_current(vdd)
    injected, held, x_held = match_operating_point(vdd, clocked)
    frequency, spectra = noise_spectra(vdd, injected)
    relative = spectra["total"] ** 2 / held ** 2
    points = sensitivity()
    slope = max(abs(point[3]) for point in points)
    sigma = jitter(frequency, relative, slope)

    # Each device alone through the same integral
    shares = {name: jitter(frequency, np.maximum(curve ** 2 / held ** 2, 1e-40), slope)
              for name, curve in spectra.items() if name != "total"}
    review = jitter(frequency, np.full_like(frequency, REVIEW_RELATIVE_NOISE), REVIEW_SENSITIVITY)

    lines = [f"corner = {CORNER}",
             f"ivco_clocked_ua = {clocked * 1e6:.3f}",
             f"ivco_held_ua = {held * 1e6:.3f}",
             f"x_clocked_v = {x_clocked:.4f}",
             f"x_held_v = {x_held:.4f}",
             f"injected_ua = {injected * 1e6:.3f}"]
    for at in (10e3, 100e3, 1e6, 5e6, 10e6, 30e6, 100e6):
        index = int(np.argmin(abs(frequency - at)))
        lines.append(f"relative_noise_per_hz_{at:.0e} = {relative[index]:.3e}")
    for band, control, base, gain in points:
        lines.append(f"sensitivity_b{band:02d}_{control:.2f} = {gain:.4f}  (f = {base / 1e9:.4f} GHz)")
    lines += [f"sensitivity_used = {slope:.4f}",
              f"jitter_ps = {sigma * 1e12:.2f}",
              f"jitter_review_inputs_ps = {review * 1e12:.2f}"]
    for name, part in sorted(shares.items(), key=lambda item: -item[1])[:6]:
        lines.append(f"jitter_{name}_ps = {part * 1e12:.2f}")

    report = "\n".join(lines) + "\n"
    (WORK / "summary.txt").write_text(report)
    np.savetxt(WORK / "spectrum.csv", np.column_stack([frequency, spectra["total"], relative]),
               delimiter=",", header="frequency_hz,current_noise_a_rthz,relative_noise_per_hz", comments="")
    print(report, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
