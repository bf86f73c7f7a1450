"""Divider bench: the highest input frequency at which every ratio 16 to 31 counts right, against the ring's top frequency."""

import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import measure, spice  # noqa: E402

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7/netlist/asap7sc7p5t_28_L.sp"
KIT_CELLS = ["INVx1_ASAP7_75t_L", "INVx2_ASAP7_75t_L", "INVx4_ASAP7_75t_L", "NOR2x1_ASAP7_75t_L"]

# The logic writes p this long after out rises, at the latest.
P_DELAY = 0.5e-9

# Walk order: most steps flip every bit (0 to 15, 7 to 8) or most of them.
WALK = [0, 15, 1, 14, 2, 13, 3, 12, 4, 11, 5, 10, 6, 9, 7, 8]
CYCLES_EACH = 1
SETTLE_CYCLES = 2
STRESS_CYCLES = 3

# Bisection between these multiples of 1.1 times the ring's top frequency, a fixed number of steps.
SEARCH_LOW, SEARCH_HIGH, SEARCH_STEPS = 1.0, 1.6, 3

EDGE = 12e-12


def kit_cells(names, defined):
    """The kit's subcircuits (with their parasitic parts) that the netlist lacks, transistors renamed to N."""
    text = KIT.read_text()
    blocks = re.findall(r"(?ims)^\.subckt\s+(\S+).*?^\.ends", text)
    bodies = re.findall(r"(?ims)^\.subckt\s+\S+.*?^\.ends", text)
    wanted = [name for name in names if f".subckt {name.lower()} " not in defined.lower()]
    parts = []
    for name, body in zip(blocks, bodies):
        if name == name.split("%")[0] and name in wanted or name.startswith("PM_") and name[3:].split("%")[0] in wanted:
            # The OSDI model takes no W, so the kit's W goes with the rename.
            body = re.sub(r"(?m)^M(\w.*?) [Ww]=\S+", r"N\1", body)
            parts.append(body)
    return "\n".join(parts) + "\n"


def pwl(times, levels, vdd, rise=20e-12):
    """Logic levels that change at the given times, as a PWL source text."""
    points = [(0.0, levels[0] * vdd)]
    for time, before, after in zip(times, levels[:-1], levels[1:]):
        points += [(time, before * vdd), (time + rise, after * vdd)]
    return "pwl(" + " ".join(f"{t:.6e} {v:.4g}" for t, v in points) + ")"


def deck(name, frequency, stop, changes, values, vdd, extra):
    """One transient: a clock through a kit inverter, p through kit inverters, and out loaded like the loop.

    p starts at values[0] and takes values[k + 1] at changes[k].
    """
    period = 1 / frequency
    lines = [f"* divider at {frequency / 1e9:.4f} GHz", spice.preamble(), f'.include "{ROOT}/circuits/mmd.sp"', extra,
             f"Vdut vdut 0 {vdd}", f"Vdrive vdrive 0 {vdd}", "Vss vss 0 0",

             # Ring output inverter stand-in: the kit's INVx4 has 12 fins a side, as the ring's last stage.
             f"Vclock clock 0 pulse(0 {vdd} {period / 2} {EDGE} {EDGE} {period / 2 - EDGE} {period})",
             "Xdrive vss vdrive clock in INVx4_ASAP7_75t_L",
             "Cin in vss {cwire}"]
    for bit in range(4):
        levels = [1 - (value >> bit & 1) for value in values]
        lines += [f"Vp{bit} pb{bit} 0 {pwl(changes, levels, vdd)}",
                  f"Xp{bit} vss vdrive pb{bit} p{bit} INVx1_ASAP7_75t_L",
                  f"Cp{bit} p{bit} vss {{cwire}}"]
    lines += ["Xmmd in p0 p1 p2 p3 out vdut vss mmd",

              # Loads: the detector's fb input (stand-in INVx2, 6 fins a side) and the logic's clock bridge (INVx1).
              "Xfb vss vdrive out fbb INVx2_ASAP7_75t_L",
              "Xbridge vss vdrive out bridgeb INVx1_ASAP7_75t_L",
              "Cfbb fbb vss {cwire}",
              "Cbridgeb bridgeb vss {cwire}",

              ".control",
              f"tran 0.25p {stop:.6e} 0 0.5p",
              "let supply = -i(vdut)",
              f"wrdata {name}.txt v(in) v(out) v(xmmd.div0) v(xmmd.div1) v(xmmd.div2) v(xmmd.div3) supply",
              "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulate(name, frequency, stop, changes, values, vdd, extra):
    spice.run(deck(name, frequency, stop, changes, values, vdd, extra), name)
    t, columns = spice.read_table(spice.folder() / f"{name}.txt", 7)
    keep = np.concatenate(([True], np.diff(t) > 0))
    return t[keep], [column[keep] for column in columns]


def counts(t, inputs, out, vdd):
    """Rising edges of out, and the input cycles counted between each pair."""
    clock = measure.edges(t, inputs, vdd / 2)
    rises = measure.edges(t, out, vdd / 2)
    return rises, np.diff(np.searchsorted(clock, rises))


def schedule(first, ratios, period):
    """Out's rising edges when every cycle counts as planned."""
    return first + period * np.concatenate(([0], np.cumsum(ratios)))


def probe(frequency, vdd, extra):
    """Short run at ratio 16: the out edge from which the walk is timed, or None when it never settles."""
    period = 1 / frequency
    t, (inputs, out, *_rest) = simulate("probe", frequency, (SETTLE_CYCLES + 1) * 16 * period + 0.5e-9, [], [0], vdd, extra)
    rises, counted = counts(t, inputs, out, vdd)
    if rises.size < SETTLE_CYCLES + 1 or np.any(counted[SETTLE_CYCLES - 1:] != 16):
        return None
    return rises[SETTLE_CYCLES - 1]


def walk(frequency, vdd, extra, name="walk"):
    """Every ratio in turn with p written P_DELAY after out rises. Returns whether each cycle counted right, and the waves."""
    period = 1 / frequency
    first = probe(frequency, vdd, extra)
    if first is None:
        return False, None
    values = [value for value in WALK for _ in range(CYCLES_EACH)]
    ratios = [16 + value for value in values]
    edges = schedule(first, ratios, period)
    t, waves = simulate(name, frequency, edges[-1] + 2 * period, edges[:-1] + P_DELAY, [0] + values, vdd, extra)
    rises, counted = counts(t, waves[0], waves[1], vdd)
    start = np.searchsorted(rises, first - period / 2)
    got = counted[start:start + len(ratios)]
    good = got.size == len(ratios) and np.array_equal(got, ratios)
    return good, (t, waves, rises[start:start + len(ratios) + 1], ratios)


def chain_delay(t, waves, rises, vdd):
    """Input edge to out rising edge, traced back one cell at a time so that each step is shorter than its clock period."""
    stages = [measure.edges(t, wave, vdd / 2) for wave in (waves[0], waves[2], waves[3], waves[4], waves[5])]
    delays = []
    for rise in rises:
        time = rise
        for stage in reversed(stages):
            before = stage[stage < time]
            if before.size == 0:
                break
            time = before[-1]
        else:
            delays.append(rise - time)
    return np.array(delays)


def high_times(t, out, rises, vdd):
    falls = measure.edges(t, out, vdd / 2, rising=False)
    return np.array([falls[falls > rise][0] - rise for rise in rises[:-1] if np.any(falls > rise)])


def stress(frequency, vdd, extra, name):
    """Ratio 31 held (every cell swallows each cycle): whether the last cycles count 31."""
    period = 1 / frequency
    t, (inputs, out, *_rest) = simulate(name, frequency, (2 * 16 + STRESS_CYCLES * 31) * period + 1e-9, [], [15], vdd, extra)
    rises, counted = counts(t, inputs, out, vdd)
    return counted.size >= STRESS_CYCLES - 1 and bool(np.all(counted[-(STRESS_CYCLES - 1):] == 31))


def ring_top():
    from model import ring
    return float(np.asarray(ring.tuning([15], [0.25]))[0][0])


def main():
    corner = spice.corner()
    vdd = corner["vdd"]
    extra = kit_cells(KIT_CELLS, Path(spice.environment("SIGNOFF_NETLIST")).read_text())

    ring_fmax = ring_top()
    rated = 1.1 * ring_fmax
    print(f"ring_fmax_ghz = {ring_fmax / 1e9:.4f}", flush=True)

    # Bisection on ratio 31 held, then every ratio at the frequency found
    low, high = SEARCH_LOW * rated, SEARCH_HIGH * rated
    for step in range(SEARCH_STEPS):
        middle = (low + high) / 2
        good = stress(middle, vdd, extra, f"stress_{step}")
        print(f"* ratio 31 at {middle / 1e9:.3f} GHz: {'counts right' if good else 'miscounts'}", flush=True)
        low, high = (middle, high) if good else (low, middle)
    fmax = low
    good, waves = walk(fmax, vdd, extra)
    if not good:
        fmax = SEARCH_LOW * rated
        good, waves = walk(fmax, vdd, extra, "walk_floor")
    if not good:
        raise spice.SimulationFailed(f"the divider miscounts a ratio even at {fmax / 1e9:.3f} GHz")
    print(f"* every ratio 16 to 31 counts right at {fmax / 1e9:.3f} GHz", flush=True)

    # Figures at the ring's top frequency
    good, waves = walk(ring_fmax, vdd, extra, "walk_top")
    if not good:
        raise spice.SimulationFailed("the divider miscounts at the ring's top frequency")
    t, waves, rises, ratios = waves
    delays = chain_delay(t, waves, rises, vdd)
    high_time = high_times(t, waves[1], rises, vdd)
    power = measure.mean_power(t, waves[6], vdd, rises[0], rises[-1])

    # Each cell reads its p at the input edge that ends its modout cycle, the
    # earliest being the first cell's, 16 input periods after the edge that
    # raised out. One period is kept for the swallow gate and the flop's setup.
    window = 15 / ring_fmax - delays.max()

    print(f"fmax_ghz = {fmax / 1e9:.4f}")
    print(f"speed_margin_pct = {(fmax / rated - 1) * 100:.2f}")
    print(f"high_ns = {high_time.min() * 1e9:.4f}")
    print(f"power_mw = {power * 1e3:.4f}")
    print(f"delay_ps = {delays.mean() * 1e12:.2f}")
    print(f"delay_spread_ps = {np.ptp(delays) * 1e12:.3f}")
    print(f"p_window_ns = {window * 1e9:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationFailed, measure.MeasureError) as error:
        print(f"mmd bench failed: {error}", file=sys.stderr)
        sys.exit(1)
