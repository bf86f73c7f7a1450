#!/usr/bin/env python3
"""dtc bench: rising-edge delay against code over every major carry, and the DTC closed into its calibration ring."""

import os
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import dtc_ring, measure, spice  # noqa: E402

BITS = 8
CODES = 2 ** BITS

# Each run starts from a settled state (see settle_line), so in can rise early.
RISE = 0.03e-9
PERIOD = 4e-9
EDGE = 12e-12
STEP = 0.5e-12
FB_LAG = 0.3e-9

# Code 255 runs a second time over a whole period for the reset and power figures, at
# PERIOD_STEP. Against 0.5 ps over that period at tt it moved the second edge's shift from
# the first by 0.004 ps and the power by 0.015%, in a fifth of the time.
PERIOD_STEP = 2e-12

# Every run stops as soon as out is high (the whole-period run on its second edge), so
# WINDOW only bounds a run whose out never rises.
WINDOW = {"tt": 1.0e-9, "ss": 1.6e-9, "ff": 0.8e-9}
HIGH = 0.9

# Settling ahead of each run, in coarse steps. Steps of 15 ps ended in NaN at ff (code 255)
# and 20 ps at tt (code 0), so keep a wide margin.
SETTLE = 1.5e-9
SETTLE_STEP = 5e-12


def rest_levels(vdd, code, netlist):
    """Every dtc node at rest (in low) for one code, where the settling starts."""
    return {"in": 0, "clkb": vdd, "out": 0} | dtc_ring.rest_levels(vdd, code, netlist.read_text())


def settle_line():
    """Newton and gmin stepping fail on the operating point of dtc and detector together, and
    source stepping takes about 3000 iterations at tt and ss and fails at ff. A uic start is no
    better: every device's internal drain node starts at 0 V, which pulls x3 down by about 0.17 V
    at ss, and its reset device needs about a nanosecond to restore it. So ngspice finds the
    operating point by a transient from the rest levels in coarse steps (optran, with Newton,
    gmin and source stepping off), and the run starts from its end."""
    return f"optran 0 0 0 {SETTLE_STEP:g} {SETTLE:g} 0"


def deck(vdd, code, table, window, whole, netlist, step=STEP):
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
    # out is low when the run starts, and low again well before the second edge
    first = f"stop when v(out) > {HIGH * vdd:g}"
    second = f"stop when time > {RISE + PERIOD:g} when v(out) > {HIGH * vdd:g}"
    stop = RISE + PERIOD * whole + window
    lines += [".control",
              "save in out i(vdtc) up dn",
              settle_line(),
              second if whole else first,
              f"tran {step:g} {stop:g} 0 {step:g}",
              f"wrdata {table} v(in) v(out) i(vdtc) v(up) v(dn)", "quit", ".endc"]
    return "\n".join(lines) + "\n"


def simulate(vdd, code, window, whole=False):
    """One ngspice run, over a whole period if asked; returns the columns t, in, out, idd."""
    name = f"dtc_code_{code:03d}" + ("_period" if whole else "")
    table = spice.folder() / f"{name}.txt"
    table.unlink(missing_ok=True)
    text = deck(vdd, code, table.name, window, whole, Path(os.environ["SIGNOFF_NETLIST"]),
                PERIOD_STEP if whole else STEP)
    log = spice.run(text, name)
    if "Transient op finished successfully" not in log:
        raise spice.SimulationFailed(f"{name}: the settling ahead of the run did not finish")
    time_, (vin, vout, idd, up, dn) = spice.read_table(table, 5)

    # the settled detector must be at rest, or the dtc sees another load on its first edge
    if max(up[0], dn[0]) > vdd / 2:
        raise measure.MeasureError(f"code {code}: the detector starts with up or dn asserted")
    return np.column_stack([time_, vin, vout, idd])


def delay(part, vdd, code, near=RISE):
    t, vin, vout = part[:, 0], part[:, 1], part[:, 2]
    start = measure.edges(t, vin, vdd / 2, rising=True)
    start = start[np.abs(start - near) < 0.2e-9]
    if start.size != 1:
        raise measure.MeasureError(f"code {code}: no rising edge of in near {near * 1e9:.2f} ns")
    ends = measure.edges(t, vout, vdd / 2, rising=True)
    ends = ends[ends > start[0]]
    if ends.size == 0:
        raise measure.MeasureError(f"code {code}: out never rose within the run")
    return ends[0] - start[0]


def slew(part, vdd, low=0.2, high=0.8):
    """20 to 80% rise of out on the first edge."""
    t, vout = part[:, 0], part[:, 2]
    begin = measure.edges(t, vout, low * vdd)
    begin = begin[begin > RISE]
    if begin.size == 0:
        raise measure.MeasureError("out never rose within the run")
    end = measure.edges(t, vout, high * vdd)
    end = end[end > begin[0]]
    if end.size == 0:
        raise measure.MeasureError("out never reached 80% within the run")
    return end[0] - begin[0]


def power(part, vdd):
    """Mean supply power over one whole period."""
    t, current = part[:, 0], -part[:, 3]
    return measure.mean_power(t, current, vdd, RISE - 0.02e-9, RISE + PERIOD - 0.02e-9)


def sweep_codes():
    """Codes 0 to 8, both sides of every carry into stage 2 with stage 3 empty, both sides of every carry
    into stage 3, and 255. Restoring inverters isolate the stages, so a stage-2 carry looks the same at
    every stage-3 code."""
    codes = set(range(9)) | {CODES - 1}
    for step in range(16, 65, 8):
        codes |= {step - 1, step}
    for step in range(64, CODES, 64):
        codes |= {step - 1, step}
    return sorted(codes)


def figures(codes, delays):
    """Linearity figures of the sweep, in the order the bench prints them."""
    codes = list(codes)
    delays = np.asarray(delays)
    span = delays[-1] - delays[0]
    lsb = span / (CODES - 1)
    gaps = np.diff(codes)
    steps = np.diff(delays) / lsb / gaps
    line = delays[0] + lsb * np.array(codes)
    result = {
        "codes_measured": len(codes),
        "delay0_ps": delays[0] * 1e12,
        "range_ps": span * 1e12,
        "lsb_ps": lsb * 1e12,
        "dnl_max_lsb": np.max(np.abs(steps[gaps == 1] - 1)),
        "inl_max_lsb": np.max(np.abs(delays - line)) / lsb,
        "monotonic": int(np.all(np.diff(delays) > 0)),
    }
    for bit in range(BITS):
        result[f"bit{bit}_ps"] = (delays[codes.index(2 ** bit)] - delays[0]) * 1e12
    return result


def ring_figures(corner, delays):
    """The ring's figures at the two cal codes, with d(c) the sweep's delays."""
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    timings = {code: dtc_ring.run(corner["vdd"], corner["name"], code, header, netlist) for code in delays}
    return ring_summary(timings, delays)


def ring_summary(timings, delays):
    periods = {code: timing["period"] for code, timing in timings.items()}
    result = dtc_ring.calibration(periods, delays)
    fastest = min(periods.values())
    return {"cal_scale": result["cal_scale"],
            "cal_scale_error_pct": 100 * abs(result["cal_scale"] - 1),
            "cal_fixed_ps": result["cal_fixed"] * 1e12,
            "cal_clk_mhz": 1e-6 / (dtc_ring.CAL_DIVIDE * fastest),
            "cal_quantisation_pct": 100 * dtc_ring.quantisation(periods),
            "pass_delay_ps": max(timing["pass_delay"] for timing in timings.values()) * 1e12,
            "in_rise_ps": max(timing["in_rise"] for timing in timings.values()) * 1e12}


def plot(codes, delays, folder):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axis = plt.subplots(figsize=(4.5, 3.2), dpi=100)
    axis.plot(codes, delays * 1e12, ".", markersize=3)
    axis.set_xlabel("code")
    axis.set_ylabel("delay (ps)")
    axis.set_title(f"dtc at {spice.corner()['name']}")
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(Path(folder) / f"dtc_delay_{spice.corner()['name']}.png")
    plt.close(figure)


def main():
    corner = spice.corner()
    vdd = corner["vdd"]
    began = time.monotonic()

    codes = sweep_codes()
    window = WINDOW[corner["name"]]
    parts = {code: simulate(vdd, code, window) for code in codes}
    delays = np.array([delay(parts[code], vdd, code) for code in codes])
    sweep_s = time.monotonic() - began
    zero, top = parts[0], parts[CODES - 1]
    full = simulate(vdd, CODES - 1, window, whole=True)

    result = figures(codes, delays)
    print(f"codes_measured = {result['codes_measured']}")
    print(f"delay0_ps = {result['delay0_ps']:.3f}")
    print(f"range_ps = {result['range_ps']:.3f}")
    print(f"lsb_ps = {result['lsb_ps']:.4f}")
    print(f"dnl_max_lsb = {result['dnl_max_lsb']:.4f}")
    print(f"inl_max_lsb = {result['inl_max_lsb']:.4f}")
    print(f"monotonic = {result['monotonic']}")
    print(f"out_rise_ps = {max(slew(zero, vdd), slew(top, vdd)) * 1e12:.2f}")
    for bit in range(BITS):
        print(f"bit{bit}_ps = {result[f'bit{bit}_ps']:.3f}")

    # Both figures below come from code 255 alone: it switches the most capacitance and leaves
    # the most to reset, and code 0 gave a quarter of its power and no shift at any corner.
    # The shift compares the two edges of the same run, so both carry its step.
    print(f"power_uw = {power(full, vdd) * 1e6:.2f}")
    shift = delay(full, vdd, CODES - 1, RISE + PERIOD) - delay(full, vdd, CODES - 1)
    print(f"second_edge_shift_ps = {abs(shift) * 1e12:.3f}")
    print(f"sweep_s = {sweep_s:.0f}")

    # ring at the two cal codes, against this sweep's own delays
    ring = ring_figures(corner, {code: delays[codes.index(code)] for code in (0, CODES - 1)})
    print(f"cal_scale = {ring['cal_scale']:.5f}")
    print(f"cal_scale_error_pct = {ring['cal_scale_error_pct']:.3f}")
    print(f"cal_fixed_ps = {ring['cal_fixed_ps']:.2f}")
    print(f"cal_clk_mhz = {ring['cal_clk_mhz']:.1f}")
    print(f"cal_quantisation_pct = {ring['cal_quantisation_pct']:.3f}")
    print(f"cal_divide = {dtc_ring.CAL_DIVIDE}")
    print(f"ring_pass_delay_ps = {ring['pass_delay_ps']:.2f}")
    print(f"ring_in_rise_ps = {ring['in_rise_ps']:.2f}")
    print(f"cpu_minutes = {spice.cpu_minutes():.1f}")

    if os.environ.get("PORTEM_PLOTS"):
        Path(os.environ["PORTEM_PLOTS"]).mkdir(parents=True, exist_ok=True)
        plot(codes, delays, os.environ["PORTEM_PLOTS"])


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationFailed, measure.MeasureError) as error:
        print(f"dtc bench failed: {error}", file=sys.stderr)
        sys.exit(1)
