"""Detector timing at the corner that signoff sets: reset pulse, dead zone and the sampler's offset."""

import re
from pathlib import Path

import numpy as np

from model import measure, spice

PERIOD = 0.4e-9
START = 0.3e-9
EDGE = 12e-12
# Against a 0.5 ps step limit, 2 ps moved the net pulse width by under
# 0.1 ps and the reset pulse by 0.2 ps at tt, in a quarter of the time.
STEP = 2e-12
WARM_UP = 1
TRAILING = 1
INVERTERS = ("INVx1_ASAP7_75t_L", "INVx2_ASAP7_75t_L")

# Phase steps (fb minus ref, at the sources) for the pulse widths, and a
# coarse grid for the sampler whose bracket the second run splits finely.
PULSE_STEPS = [0, 0.5, -0.5, 1, -1, 2, -2, 5, -5, 10, -10, 20, -20]
SAMPLER_STEPS = [-32, -26, -15, -12, -8, 8, 12, 15]
FINE_POINTS = 10
RESOLUTION = 0.25e-12
NEAR_ZERO = 2.5e-12
LINEAR_SPAN = 10.5e-12

# Pump input fins for a netlist without the cp cell (gate fins of its
# switch drivers, each side of the inverter pair)
PUMP_FINS = {"up": 4, "upb": 7, "dn": 5, "dnb": 4}
ICP_REFERENCE = 10e-6


def edge_pwl(name, node, times, vdd):
    """Rising edges at `times`, each falling half a period later."""
    points = ["0 0"]
    for time in times:
        points += [f"{time - EDGE / 2:.7e} 0", f"{time + EDGE / 2:.7e} {vdd}",
                   f"{time + PERIOD / 2 - EDGE / 2:.7e} {vdd}", f"{time + PERIOD / 2 + EDGE / 2:.7e} 0"]
    return f"V{name} {node} 0 pwl({' '.join(points)})"


def gate_load(node, fins):
    geometry = f"asej={fins * 7.29e-16:.4g} adej={fins * 7.29e-16:.4g} psej={fins * 5.4e-08:.4g} pdej={fins * 5.4e-08:.4g}"
    return (f"N{node}loadn {node}_load {node} 0 0 nmos_lvt l=20n nfin={fins} {geometry}\n"
            f"N{node}loadp {node}_load {node} vdd vdd pmos_lvt l=20n nfin={fins} {geometry}\n"
            f"C{node}load {node}_load 0 {{cwire}}")


def pump_load(vdd, netlist):
    """The pump itself when the netlist has it, else gate loads of the same fins."""
    if re.search(r"(?im)^\s*\.subckt\s+cp\s", netlist):
        vmid = 0.30 * vdd / 0.7
        return "\n".join([
            "* load: the pump, out held near vmid",
            f"Iibias vdd ibias {ICP_REFERENCE}",
            "Vpreset presetsource 0 0",
            "Rpreset presetsource preset {1000*res_scale}",
            "Cpreset preset 0 {cwire}",
            f"Vvmid vmidsource 0 {vmid:.4f}",
            "Rvmid vmidsource vmid {300*res_scale}",
            f"Vpump pumpsource 0 {vmid:.4f}",
            "Rpump pumpsource pump {300*res_scale}",
            "Cpump pump 0 {4p*cap_scale}",
            "Xcp up upb dn dnb ibias preset vmid pump vdd 0 cp"])
    return "\n".join(["* load: pump input fins"] + [gate_load(node, fins) for node, fins in PUMP_FINS.items()])


def deck(vdd, steps, netlist, table):
    """One run: every cycle has its own step between fb and ref, with warm-up cycles ahead and settled ones behind."""
    steps = [0.0] * WARM_UP + list(steps) + [0.0] * TRAILING
    ref_times = START + PERIOD * np.arange(len(steps))
    fb_times = ref_times + np.array(steps) * 1e-12
    first, second = INVERTERS
    lines = [f"* detector timing, {len(steps)} cycles", spice.preamble().rstrip(),
             f"Vdd vdd 0 {vdd}", "",
             "* ref and fb through kit inverters",
             edge_pwl("ref", "refsource", ref_times, vdd),
             f"Xref1 0 vdd refsource refb {first}",
             f"Xref2 0 vdd refb ref {second}",
             "Crefb refb 0 {cwire}",
             edge_pwl("fb", "fbsource", fb_times, vdd),
             f"Xfb1 0 vdd fbsource fbb {first}",
             f"Xfb2 0 vdd fbb fb {second}",
             "Cfbb fbb 0 {cwire}", "",
             "Xpfd ref fb up upb dn dnb early vdd 0 pfd",
             pump_load(vdd, netlist),
             "* load: the logic's flop on early",
             f"Xearly 0 vdd early earlyb {first}",
             "Cearlyb earlyb 0 {cwire}", "",
             ".control",
             "save ref fb up dn early",
             f"tran {STEP:g} {ref_times[-1] + PERIOD:.7e} 0 {STEP:g}",
             f"wrdata {table} v(ref) v(fb) v(up) v(dn) v(early)",
             "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", ref_times


def simulate(vdd, steps, name):
    """Waveforms of one run: t, ref, fb, up, dn, early, and the sources' reference edge times."""
    netlist = Path(spice.environment("SIGNOFF_NETLIST")).read_text()
    table = spice.folder() / f"{name}.txt"
    table.unlink(missing_ok=True)
    text, ref_times = deck(vdd, steps, netlist, table.name)
    spice.run(text, name)
    t, waves = spice.read_table(table, 5)
    return t, waves, ref_times


def single(times, start, stop, what):
    inside = times[(times > start) & (times < stop)]
    if inside.size != 1:
        raise measure.MeasureError(f"{inside.size} {what} between {start * 1e9:.3f} and {stop * 1e9:.3f} ns, not one")
    return float(inside[0])


def cycles(t, waves, ref_times, vdd, count):
    """For each measured cycle: the step at the pins, up and dn rise and fall times, their peaks, and early."""
    ref, fb, up, dn, early = waves
    half = vdd / 2
    ref_edges = measure.edges(t, ref, half)
    fb_edges = measure.edges(t, fb, half)
    crossings = {name: (measure.edges(t, wave, half, True), measure.edges(t, wave, half, False))
                 for name, wave in (("up", up), ("dn", dn))}
    rows = []
    for index in range(WARM_UP, WARM_UP + count):
        source = ref_times[index]
        start, stop = source - 0.2 * PERIOD, source + 0.45 * PERIOD
        ref_edge = single(ref_edges, start, stop, "ref edges")
        fb_edge = single(fb_edges, start, stop, "fb edges")
        row = {"step": fb_edge - ref_edge}
        for name, (rises, falls) in crossings.items():
            rise = single(rises, start, stop, f"{name} rises")
            fall = single(falls, rise, stop, f"{name} falls")
            window = (t > start) & (t < stop)
            row[name] = (rise, fall)
            row[f"{name}_peak"] = float(np.max((up if name == "up" else dn)[window]))

        # early for this cycle is settled between the next two ref edges
        moment = ref_times[index + 1] + PERIOD / 2
        if moment > t[-1]:
            raise measure.MeasureError("the run ends before the last sampled bit is read")
        level = float(np.interp(moment, t, early))
        if 0.2 * vdd < level < 0.8 * vdd:
            raise measure.MeasureError(f"early sits at {level:.3f} V a cycle after the edge at {source * 1e9:.3f} ns")
        row["early"] = int(level > half)
        rows.append(row)
    return rows


def widths(rows):
    steps = np.array([row["step"] for row in rows])
    up = np.array([row["up"][1] - row["up"][0] for row in rows])
    dn = np.array([row["dn"][1] - row["dn"][0] for row in rows])
    overlap = np.array([min(row["up"][1], row["dn"][1]) - max(row["up"][0], row["dn"][0]) for row in rows])
    return steps, up, dn, overlap


def pulse_figures(steps, up, dn, overlap):
    """Reset pulse, gain, offset and dead zone from pulse widths against the step at the pins."""
    steps, up, dn, overlap = (np.asarray(values, dtype=float) for values in (steps, up, dn, overlap))
    if not (steps.shape == up.shape == dn.shape == overlap.shape) or steps.ndim != 1:
        raise measure.MeasureError("steps and widths must match")
    near = np.abs(steps) <= NEAR_ZERO
    linear = np.abs(steps) <= LINEAR_SPAN
    if not np.any(near) or np.count_nonzero(linear) < 3:
        raise measure.MeasureError("too few steps near zero to read the reset pulse and gain")
    net = up - dn
    slope, intercept = np.polyfit(steps[linear], net[linear], 1)
    if not slope > 0:
        raise measure.MeasureError(f"the net pulse falls as fb lags ({slope:.3f})")
    offset = -intercept / slope

    # A step is lost when the net pulse is less than half of what the line
    # gives for it
    relative = steps - offset
    lost = (np.abs(relative) > RESOLUTION) & (np.abs(net) < 0.5 * slope * np.abs(relative))
    dead_zone = float(np.max(np.abs(relative[lost]))) if np.any(lost) else 0.0
    return {"reset_pulse": float(np.mean(overlap[near])),
            "reset_pulse_shortest": float(np.min(overlap)),
            "gain": float(slope), "offset": float(offset), "dead_zone": dead_zone}


def flip(steps, decisions):
    """Bracket (last step with early high, first with early low) of a decision that must flip once."""
    steps = np.asarray(steps, dtype=float)
    decisions = np.asarray(decisions, dtype=int)
    if steps.shape != decisions.shape or steps.size < 2:
        raise measure.MeasureError("steps and decisions must match, two at least")
    order = np.argsort(steps)
    steps, decisions = steps[order], decisions[order]
    changes = np.flatnonzero(np.diff(decisions) != 0)
    if changes.size == 0:
        raise measure.MeasureError("early never flips over the steps")
    if changes.size > 1:
        raise measure.MeasureError(f"early flips {changes.size} times over the steps")
    index = changes[0]
    if decisions[index] != 1:
        raise measure.MeasureError("early is low for a leading fb and high for a lagging one")
    return float(steps[index]), float(steps[index + 1])


def characterise():
    """Reset pulse, dead zone, net pulse gain and offset, and the sampler's offset, at the corner."""
    vdd = spice.corner()["vdd"]
    coarse = PULSE_STEPS + SAMPLER_STEPS
    t, waves, ref_times = simulate(vdd, coarse, "pfd_coarse")
    rows = cycles(t, waves, ref_times, vdd, len(coarse))
    pulses = rows[:len(PULSE_STEPS)]
    steps, up, dn, overlap = widths(pulses)
    result = pulse_figures(steps, up, dn, overlap)
    result["lowest_peak"] = float(min(min(row["up_peak"], row["dn_peak"]) for row in pulses))
    result["table"] = {"step": steps, "up": up, "dn": dn}

    # The sampler's flip between two coarse steps, split again in a second
    # run. Steps are set at the sources and read at the pins, where they land
    # a little apart, so the second run's sources are spaced on the pins' scale.
    pins = np.array([row["step"] for row in rows])
    sources = np.array(coarse) * 1e-12
    low, high = flip(pins, [row["early"] for row in rows])
    skew = np.median(pins - sources)
    fine = list(np.linspace(low - skew, high - skew, FINE_POINTS + 2)[1:-1] * 1e12)
    t, waves, ref_times = simulate(vdd, fine, "pfd_fine")
    fine_rows = cycles(t, waves, ref_times, vdd, len(fine))
    low, high = flip(np.concatenate([pins, [row["step"] for row in fine_rows]]),
                     [row["early"] for row in rows + fine_rows])
    result["sampler_offset"] = (low + high) / 2
    result["sampler_resolution"] = high - low
    return result


def summary(result):
    return {
        "reset_pulse_ps": result["reset_pulse"] * 1e12,
        "reset_pulse_shortest_ps": result["reset_pulse_shortest"] * 1e12,
        "dead_zone_ps": result["dead_zone"] * 1e12,
        "net_gain": result["gain"],
        "net_offset_ps": result["offset"] * 1e12,
        "lowest_peak_v": result["lowest_peak"],
        "sampler_offset_ps": result["sampler_offset"] * 1e12,
        "sampler_resolution_ps": result["sampler_resolution"] * 1e12,
        "widths_ps": [(round(step * 1e12, 2), round(up * 1e12, 2), round(dn * 1e12, 2))
                      for step, up, dn in zip(*(result["table"][key] for key in ("step", "up", "dn")))],
    }
