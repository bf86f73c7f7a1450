"""Divider bench: the highest input frequency at which every ratio 16 to 31 counts right, against the ring's top frequency,
and every ratio at and below the ring's bottom frequency."""

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import measure, spice  # noqa: E402

# The logic writes p this long after out rises, at the latest.
P_DELAY = 0.5e-9

# p steps through these values, one for each rise of out, and wraps round.
# The first stands during the start and the second sets the cycle from rest,
# which is not counted. Most steps of the walk proper flip every bit (0 to 15,
# 7 to 8) or most of them, and the wrap back to the first gives the cycle at 16.
WALK = [0, 0, 15, 1, 14, 2, 13, 3, 12, 4, 11, 5, 10, 6, 9, 7, 8]
SWING = [0, 0, 15]

# fmax search, halving between these multiples of 1.1 times the ring's top frequency
SEARCH_LOW, SEARCH_HIGH, SEARCH_STEPS = 1.0, 2.0, 3

EDGE = 12e-12

# Below the ring's bottom frequency, as a margin
LOW_MARGIN = 0.9

# Longest time step. Delay, high time and power are read from the run at the
# ring's top alone, at 1 ps. Every other run only counts, at 4 ps: out's
# edges come within 2.5 ps of a 1 ps run, and every walk and every fmax probe
# counted as it did at 1 ps at tt, ss and ff. Longer steps abort
# (doc/failure_mmd_long_steps.rst).
STEP = 1e-12
COUNT_STEP = 4e-12

# Input periods allowed for the start. From rest out rises at once and ends
# its first cycle, set as 16, about 19 input periods later at every corner.
START = 8

# The vectors that a run keeps, in the order of its table (supply from i(vdut)). Without .save ngspice keeps
# every node of every time point, some 440 MB for a walk at the ring's bottom.
SAVED = ["v(in)", "v(out)", "v(xmmd.div0)", "v(xmmd.div1)", "v(xmmd.div2)", "v(xmmd.div3)", "i(vdut)",
         "v(p0)", "v(p1)", "v(p2)", "v(p3)"]


def states(values):
    """d_state table that steps through the values on each rising edge of out, wrapping round.

    The kit inverters after the bridge invert, so each state drives the complement of its value.
    """
    lines = []
    for index, value in enumerate(values):
        bits = " ".join("0s" if value >> bit & 1 else "1s" for bit in range(4))
        following = (index + 1) % len(values)
        lines += [f"{index} {bits} 0 -> {following}", f"{index} {bits} 1 -> {following}"]
    return "\n".join(lines) + "\n"


def deck(name, frequency, stop, values, hold, vdd, step):
    """One transient: a clock through a kit inverter, out loaded like the loop, and p written hold after each out rise."""
    period = 1 / frequency
    lines = [f"* divider at {frequency / 1e9:.4f} GHz", spice.preamble(), f'.include "{ROOT}/circuits/mmd.sp"',
             f"Vdut vdut 0 {vdd}", f"Vdrive vdrive 0 {vdd}", "Vss vss 0 0",

             # Ring output inverter stand-in: the kit's INVx4 has 12 fins a side, as the ring's last stage.
             f"Vclock clock 0 pulse(0 {vdd} {period / 2} {EDGE} {EDGE} {period / 2 - EDGE} {period})",
             "Xdrive vss vdrive clock in INVx4_ASAP7_75t_L",
             "Cin in vss {cwire}",

             # p logic, an event-driven state machine clocked by out: the bench
             # then needs no probe run to learn where out rises.
             "Asense [out vss] [outd zero] sense",
             f".model sense adc_bridge(in_low={0.45 * vdd:.4g} in_high={0.55 * vdd:.4g} rise_delay=1p fall_delay=1p)",
             "Awalk [zero] outd zero [s0 s1 s2 s3] walker",
             f'.model walker d_state(clk_delay={hold:.6e} reset_delay=1p state_file="{name}.states" reset_state=0)',
             "Abridge [s0 s1 s2 s3] [pb0 pb1 pb2 pb3] bridge",
             f".model bridge dac_bridge(out_low=0 out_high={vdd} t_rise=20p t_fall=20p)"]
    for bit in range(4):
        lines += [f"Xp{bit} vss vdrive pb{bit} p{bit} INVx1_ASAP7_75t_L",
                  f"Cp{bit} p{bit} vss {{cwire}}"]
    lines += ["Xmmd in p0 p1 p2 p3 out vdut vss mmd",

              # Loads: the detector's fb input (stand-in INVx2, 6 fins a side) and the logic's clock bridge (INVx1).
              "Xfb vss vdrive out fbb INVx2_ASAP7_75t_L",
              "Xbridge vss vdrive out bridgeb INVx1_ASAP7_75t_L",
              "Cfbb fbb vss {cwire}",
              "Cbridgeb bridgeb vss {cwire}",

              # The divider's latches leave the operating point several solutions
              # and Newton finds none at ss, so every run starts from rest. These
              # decks keep the default solver: under KLU the fmax probe at 13.35 GHz
              # at ss stopped with "timestep too small" at 4.27 ns, and ran clean
              # without it.
              f".save {' '.join(SAVED)}",
              ".control",
              f"tran {step / 2:.3g} {stop:.6e} 0 {step:.3g} uic",
              "let supply = -i(vdut)",
              f"wrdata {name}.txt {' '.join(SAVED[:6])} supply {' '.join(SAVED[7:])}",
              "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def ratios_after_rest(values):
    """Ratios of the cycles that follow the one from rest, up to the wrap back to the first value."""
    return [16 + value for value in values[2:] + values[:1]]


def prepare(name, frequency, count, values, hold, vdd, step):
    """Deck that runs through the start, a settling cycle and count cycles more, at the ratios that the states will ask."""
    ratios = [16 + values[(index + 1) % len(values)] for index in range(count + 1)]
    stop = (START + sum(ratios) + 2) / frequency
    (spice.folder() / f"{name}.states").write_text(states(values))
    return deck(name, frequency, stop, values, hold, vdd, step)


def waves_of(name):
    t, columns = spice.read_table(spice.folder() / f"{name}.txt", 11)
    keep = np.concatenate(([True], np.diff(t) > 0))
    return t[keep], [column[keep] for column in columns]


def simulate(name, frequency, count, values, hold, vdd, step):
    spice.run(prepare(name, frequency, count, values, hold, vdd, step), name)
    return waves_of(name)


def cycles(t, waves, vdd):
    """Rising edges of out, the input cycles counted between each pair, and the ratio that p set for each."""
    clock = measure.edges(t, waves[0], vdd / 2)
    rises = measure.edges(t, waves[1], vdd / 2)
    counted = np.diff(np.searchsorted(clock, rises))

    # The cycle that ends at a rise was set by the p standing there.
    levels = [np.interp(rises[1:], t, wave) > vdd / 2 for wave in waves[7:11]]
    asked = 16 + sum(level.astype(int) << bit for bit, level in enumerate(levels))
    return rises, counted, asked


def run(name, frequency, values, count, hold, vdd, step):
    """Whether every cycle after the first counts the ratio asked; with the waves and the cycles checked."""
    t, waves = simulate(name, frequency, count, values, hold, vdd, step)
    rises, counted, asked = cycles(t, waves, vdd)
    if rises.size < count + 2:
        raise measure.MeasureError(f"{name}: out rose {rises.size} times, {count + 2} were needed; raise START")
    counted, asked = counted[1:count + 1], asked[1:count + 1]
    return np.array_equal(counted, asked), (t, waves, rises[1:count + 2], counted, asked)


def walk(frequency, hold, vdd, name, step):
    good, result = run(name, frequency, WALK, 16, hold, vdd, step)
    if sorted(result[4]) != list(range(16, 32)):
        raise measure.MeasureError(f"{name}: the walk asked {sorted(result[4])}, not every ratio once")
    return good, result


def low_walks(frequencies, late, vdd):
    """Every ratio once at each frequency, the walks side by side, and the cycles in all that miscount.

    The count is taken against the p that the walk wrote, not the p read back,
    so a divider that loses its count (divides by 1, or stops) still gives a
    number here instead of stopping the bench. A cycle that never ends counts as wrong.
    """
    names = [f"low_{index}" for index in range(len(frequencies))]
    spice.run_together({name: prepare(name, frequency, 16, WALK, late(frequency), vdd, COUNT_STEP)
                        for name, frequency in zip(names, frequencies)})
    wanted = np.array(ratios_after_rest(WALK))
    errors = 0
    for name, frequency in zip(names, frequencies):
        t, waves = waves_of(name)
        rises, counted, _ = cycles(t, waves, vdd)
        counted = counted[1:wanted.size + 1]
        wrong = np.count_nonzero(counted != wanted[:counted.size]) + wanted.size - counted.size
        errors += wrong
        report = "counts right" if wrong == 0 else f"counts {counted} for {wanted}"
        print(f"* every ratio at {frequency / 1e9:.3f} GHz, p written {late(frequency) * 1e9:.3f} ns after out rises: "
              f"{report}", flush=True)
    return errors


def swing(frequency, vdd, name, step):
    """One cycle of 31 after one of 16, every bit of p flipping."""
    return run(name, frequency, SWING, 1, P_DELAY, vdd, step)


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


def p_changes(t, waves, rises, vdd):
    """Time from each out rise to the last p bit settling after it."""
    latest = []
    for start, stop in zip(rises[:-1], rises[1:]):
        moves = [edge for wave in waves[7:11]
                 for rising in (True, False)
                 for edge in measure.edges(t, wave, vdd / 2, rising)
                 if start < edge < stop]
        if moves:
            latest.append(max(moves) - start)
    return np.array(latest)


def ring_ends():
    """The ring's top and bottom frequency fed by the bias block, each with the step and the offset that
    move it outwards: band 15 stepped up at ctrl 0.25 V with the offset that raises the ring's current, and
    band 0 stepped down at ctrl 0.42 V with the offset that lowers it."""
    from model import ring
    top = ring.Job(ring.condition(offset=1, name="top_feed"), [15], ring.WINDOW[0], 1, "ring_top")
    bottom = ring.Job(ring.condition(offset=-1, name="bottom_feed"), [0], ring.WINDOW[1], -1, "ring_bottom")
    readings = ring.execute([top, bottom])
    return float(readings["ring_top"].frequency[0]), float(readings["ring_bottom"].frequency[0])


def main():
    vdd = spice.corner()["vdd"]

    ring_fmax, ring_fmin = ring_ends()
    rated = 1.1 * ring_fmax
    print(f"ring_fmax_ghz = {ring_fmax / 1e9:.4f}", flush=True)
    print(f"ring_fmin_ghz = {ring_fmin / 1e9:.4f}", flush=True)

    # Timing at the ring's top frequency
    good, (t, waves, rises, counted, asked) = swing(ring_fmax, vdd, "top", STEP)
    if not good:
        raise spice.SimulationFailed(f"the divider counts {counted} for {asked} at the ring's top frequency")
    delays = chain_delay(t, waves, rises, vdd)
    high_time = high_times(t, waves[1], rises, vdd)
    power = measure.mean_power(t, waves[6], vdd, rises[0], rises[-1])

    # Every ratio at 1.1 times the ring's top, p written one input period
    # before the window closes by the contract, so the window is checked directly.
    late = 14 / rated - delays.max()
    good, (t, waves, rises, counted, asked) = walk(rated, late, vdd, "rated", COUNT_STEP)
    print(f"* every ratio at {rated / 1e9:.3f} GHz, p written {late * 1e9:.3f} ns after out rises: "
          f"{'counts right' if good else f'counts {counted} for {asked}'}", flush=True)
    if not good:
        raise spice.SimulationFailed("the divider miscounts at 1.1 times the ring's top frequency")
    window = p_changes(t, waves, rises, vdd).min()

    # Every ratio at the ring's bottom and below it, p written as late as in
    # the walk above. A long clock-high phase is where a dynamic stage can lose
    # its charge and let the cell divide by 1.
    low_errors = low_walks([ring_fmin, LOW_MARGIN * ring_fmin], lambda frequency: 14 / frequency - delays.max(), vdd)

    # fmax: halving on short runs, then every ratio at the low end of the bracket
    low, high = SEARCH_LOW * rated, SEARCH_HIGH * rated
    failed = False
    for step in range(SEARCH_STEPS):
        middle = (low + high) / 2
        good, (*_, counted, asked) = swing(middle, vdd, f"swing_{step}", COUNT_STEP)
        print(f"* {asked[0]} at {middle / 1e9:.3f} GHz: {'counts right' if good else f'counts {counted[0]}'}",
              flush=True)
        low, high = (middle, high) if good else (low, middle)
        failed |= not good
    fmax = low
    if fmax > rated:
        good, (*_, counted, asked) = walk(fmax, P_DELAY, vdd, "fmax", COUNT_STEP)
        print(f"* every ratio at {fmax / 1e9:.3f} GHz: {'counts right' if good else f'counts {counted} for {asked}'}",
              flush=True)
        if not good:
            fmax, high, failed = rated, fmax, True
    if failed:
        print(f"* fmax lies between {fmax / 1e9:.3f} and {high / 1e9:.3f} GHz; the lower end is printed")
    else:
        print("* fmax_ghz is only a lower bound: no run of the search miscounted")

    print(f"fmax_ghz = {fmax / 1e9:.4f}")
    print(f"speed_margin_pct = {(fmax / rated - 1) * 100:.2f}")
    print(f"high_ns = {high_time.min() * 1e9:.4f}")
    print(f"delay_ps = {delays.mean() * 1e12:.2f}")
    print(f"delay_spread_ps = {np.ptp(delays) * 1e12:.3f}")
    print(f"p_window_ns = {window * 1e9:.4f}")  # checked directly, every ratio at 1.1 times the ring's top
    print(f"power_mw = {power * 1e3:.4f}")
    print(f"low_errors = {low_errors}")
    print(f"cpu_minutes = {spice.cpu_minutes():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationFailed, measure.MeasureError) as error:
        print(f"mmd bench failed: {error}", file=sys.stderr)
        sys.exit(1)
