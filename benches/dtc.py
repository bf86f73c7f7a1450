#!/usr/bin/env python3
"""dtc bench: rising-edge delay against code over every major carry, at the corner signoff passes in."""

import os
import re
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import measure, spice  # noqa: E402

BITS = 8
CODES = 2 ** BITS

# in rises at RISE, late enough for every node left out of the initial levels to settle;
# the power run goes on for a whole period
RISE = 0.4e-9
PERIOD = 4e-9
EDGE = 12e-12
WINDOW = {"tt": 1.0e-9, "ss": 1.6e-9, "ff": 0.8e-9}
STEP = 0.5e-12
FB_LAG = 0.3e-9


def rest_levels(vdd, code, netlist):
    """Every dtc node at rest (in low) for one code. The operating point of dtc and detector together
    fails often enough (a singular switch node, or the detector's mid-rail state), so each run starts
    from these levels with uic instead and settles before RISE."""
    text = netlist.read_text()
    levels = {"in": 0, "clkb": vdd, "out": 0}
    chain = ("a1", "a2", "x1", "r1", "x2", "r2", "x3", "r3a", "r3b")
    for index, node in enumerate(chain):
        levels[f"xdut.{node}"] = vdd * (1 - index % 2)
    units = set(re.findall(r"(?i)\by(\d)_(\d+)\b", text))
    for bit in range(BITS):
        on = code >> bit & 1
        levels[f"k{bit}"] = vdd * (1 - on)
        levels[f"c{bit}"] = vdd * on
        levels[f"xdut.cb{bit}"] = vdd * (1 - on)
        if re.search(rf"(?i)\bcp{bit}\b", text):
            levels[f"xdut.cp{bit}"] = vdd * on

    # a unit in use follows its stage node (high at rest); an unused one is clamped to vss
    for bit, unit in units:
        levels[f"xdut.y{bit}_{unit}"] = vdd * (code >> int(bit) & 1)
    return levels


def deck(vdd, code, table, stop, tstart):
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    clock = f"pulse(0 {vdd} {{start:g}} {EDGE:g} {EDGE:g} {PERIOD / 2 - EDGE:g} {PERIOD:g})"
    lines = [f"* dtc delay at code {code}", spice.preamble().rstrip(), ""]
    lines += ["* supplies, the dtc on its own",
              "Vdd vdd 0 {vdd}",
              "Vdtc vdtc 0 {vdd}", "",
              "* reference clock through kit inverters",
              "Vclk clk 0 " + clock.format(start=RISE - EDGE / 2),
              "Xclk1 0 vdd clk clkb INVx1_ASAP7_75t_L",
              "Xclk2 0 vdd clkb in INVx2_ASAP7_75t_L",
              "Cclkb clkb 0 {cwire}", ""]
    lines.append("* code through kit inverters")
    for bit in range(BITS):
        lines += [f"Vk{bit} k{bit} 0 {vdd * (1 - (code >> bit & 1)):g}", f"Xk{bit} 0 vdd k{bit} c{bit} INVx1_ASAP7_75t_L"]
    lines += ["", "Xdut in out " + " ".join(f"c{bit}" for bit in range(BITS)) + " vdtc 0 dtc", ""]

    # The detector's fb edge comes FB_LAG after in, as a locked loop would bring it, so the
    # detector is back at rest before every reference edge.
    lines += ["* load: the phase detector, fb from the divider's side",
              "Xpfd out fb up upb dn dnb early vdd 0 pfd",
              "Vfbs fbs 0 " + clock.format(start=RISE + FB_LAG - EDGE / 2),
              "Xfb1 0 vdd fbs fbb INVx1_ASAP7_75t_L",
              "Xfb2 0 vdd fbb fb INVx1_ASAP7_75t_L",
              "Cfbb fbb 0 {cwire}", ""]
    levels = rest_levels(vdd, code, netlist) | {"fb": 0, "fbb": vdd, "up": 0, "dn": 0, "upb": vdd, "dnb": vdd}
    lines += [".ic " + " ".join(f"v({node})={level:g}" for node, level in levels.items()), ""]
    lines += [".control",
              f"tran {STEP:g} {stop:g} {tstart:g} {STEP:g} uic",
              f"wrdata {table} v(in) v(out) i(vdtc)", "quit", ".endc"]
    return "\n".join(lines) + "\n"


def simulate(vdd, codes, stop, tstart, name):
    """One ngspice run a code; returns the (t, in, out, idd) columns of each."""
    parts = []
    for code in codes:
        table = spice.folder() / f"{name}_{code:03d}.txt"
        table.unlink(missing_ok=True)
        spice.run(deck(vdd, code, table.name, stop, tstart), f"{name}_{code:03d}")
        time_, columns = spice.read_table(table, 3)
        parts.append(np.column_stack([time_, *columns]))
    return parts


def delays(parts, vdd, codes, near=RISE):
    out = []
    for code, part in zip(codes, parts):
        t, vin, vout = part[:, 0], part[:, 1], part[:, 2]
        start = measure.edges(t, vin, vdd / 2, rising=True)
        start = start[np.abs(start - near) < 0.2e-9]
        if start.size != 1:
            raise measure.MeasureError(f"code {code}: no rising edge of in near {near * 1e9:.2f} ns")
        ends = measure.edges(t, vout, vdd / 2, rising=True)
        ends = ends[ends > start[0]]
        if ends.size == 0:
            raise measure.MeasureError(f"code {code}: out never rose within the run")
        out.append(ends[0] - start[0])
    return np.array(out)


def slew(part, vdd, low=0.2, high=0.8):
    t, vout = part[:, 0], part[:, 2]
    rise_low = measure.edges(t, vout, low * vdd)
    rise_high = measure.edges(t, vout, high * vdd)
    return rise_high[-1] - rise_low[-1]


def power(vdd, window):
    """Mean supply power over one whole period at codes 0 and 255, and how far the second rising edge's
    delay moves from the first one's, which the sweep measures."""
    codes = [0, CODES - 1]
    parts = simulate(vdd, codes, RISE + PERIOD + window, 0, "dtc_power")
    worst = 0.0
    for part in parts:
        t, current = part[:, 0], -part[:, 3]
        worst = max(worst, measure.mean_power(t, current, vdd, RISE - 0.02e-9, RISE + PERIOD - 0.02e-9))
    shift = delays(parts, vdd, codes, RISE + PERIOD) - delays(parts, vdd, codes)
    return worst, np.max(np.abs(shift))


def plot(codes, delay, folder):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axis = plt.subplots(figsize=(4.5, 3.2), dpi=100)
    axis.plot(codes, delay * 1e12, ".", markersize=3)
    axis.set_xlabel("code")
    axis.set_ylabel("delay (ps)")
    axis.set_title(f"dtc at {spice.corner()['name']}")
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(Path(folder) / f"dtc_delay_{spice.corner()['name']}.png")
    plt.close(figure)


def sweep_codes():
    """Codes 0 to 8, both sides of every carry into stage 2 with stage 3 empty, both sides of every carry
    into stage 3, and 255. Restoring inverters isolate the stages, so a stage-2 carry looks the same at
    every stage-3 code, and skipping those repeats keeps the slow corner inside its time."""
    codes = set(range(9)) | {CODES - 1}
    for step in range(16, 65, 8):
        codes |= {step - 1, step}
    for step in range(64, CODES, 64):
        codes |= {step - 1, step}
    return sorted(codes)


def main():
    corner = spice.corner()
    vdd = corner["vdd"]
    began = time.monotonic()

    # the longest delay first, so the other runs stop just after their edge
    last = simulate(vdd, [CODES - 1], RISE + WINDOW[corner["name"]], RISE - 0.03e-9, "dtc_code")
    window = delays(last, vdd, [CODES - 1])[0] + 40e-12
    codes = sweep_codes()
    parts = simulate(vdd, codes[:-1], RISE + window, RISE - 0.03e-9, "dtc_code") + last
    delay = delays(parts, vdd, codes)
    sweep_s = time.monotonic() - began

    span = delay[-1] - delay[0]
    lsb = span / (CODES - 1)
    gaps = np.diff(codes)
    steps = np.diff(delay) / lsb / gaps
    line = delay[0] + lsb * np.array(codes)
    print(f"codes_measured = {len(codes)}")
    print(f"delay0_ps = {delay[0] * 1e12:.3f}")
    print(f"range_ps = {span * 1e12:.3f}")
    print(f"lsb_ps = {lsb * 1e12:.4f}")
    print(f"dnl_max_lsb = {np.max(np.abs(steps[gaps == 1] - 1)):.4f}")
    print(f"inl_max_lsb = {np.max(np.abs(delay - line)) / lsb:.4f}")
    print(f"monotonic = {int(np.all(np.diff(delay) > 0))}")
    print(f"out_rise_ps = {max(slew(part, vdd) for part in (parts[0], parts[-1])) * 1e12:.2f}")
    for bit in range(BITS):
        print(f"bit{bit}_ps = {(delay[codes.index(2 ** bit)] - delay[0]) * 1e12:.3f}")
    watts, shift = power(vdd, window)
    print(f"power_uw = {watts * 1e6:.2f}")
    print(f"second_edge_shift_ps = {shift * 1e12:.3f}")
    print(f"sweep_s = {sweep_s:.0f}")

    if os.environ.get("PORTEM_PLOTS"):
        Path(os.environ["PORTEM_PLOTS"]).mkdir(parents=True, exist_ok=True)
        plot(codes, delay, os.environ["PORTEM_PLOTS"])


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationFailed, measure.MeasureError) as error:
        print(f"dtc bench failed: {error}", file=sys.stderr)
        sys.exit(1)
