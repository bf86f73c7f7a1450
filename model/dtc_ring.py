"""The DTC closed into its calibration ring (circuits/dtc_ring.sp) at the two cal codes."""

import re
from pathlib import Path

import numpy as np

from model import measure, spice

ROOT = Path(__file__).resolve().parent.parent

CAL_DIVIDE = 2
CAL_CODE_LOW = 0
CAL_CODE_HIGH = 255
BITS = 8

# Against 1 ps at tt, 2 ps moved P(255) - P(0) by 0.08 ps (0.02%) and took 40% less time
STEP = 2e-12
# settling ahead of each run, as long as the DTC mismatch runs take
SETTLE = 0.5e-9
SETTLE_STEP = 5e-12
HIGH = 0.9

# ref rises first and passes to the DTC as in normal operation. cal rises while that edge is
# still inside the DTC, and the ring takes it over as its first edge.
REFERENCE_PERIOD = 4e-9
REFERENCE_RISE = 0.05e-9
EDGE = 12e-12
CAL_RISE = 0.1e-9
CAL_EDGE = 20e-12

# T_fixed and the DTC's delays at codes 0 and 255 from runs of the schematic. They only place
# the run's end: the run stops at the third rise of dtc_in, looked for from 1.5 periods on,
# which holds for a period within a third of the guess.
GUESS = {"tt": (1.0e-9, 0.15e-9, 0.55e-9),
         "ss": (1.7e-9, 0.22e-9, 0.82e-9),
         "ff": (0.59e-9, 0.11e-9, 0.37e-9)}


def guess(corner, code):
    fixed, low, high = GUESS[corner]
    delay = low + (high - low) * code / (2 ** BITS - 1)
    return fixed + delay, delay


def rest_levels(vdd, code, netlist_text):
    """The DTC's nodes at rest with in low, for one code (the same start as the dtc bench's)."""
    levels = {}
    chain = ("a1", "a2", "x1", "r1", "x2", "r2", "x3", "r3a", "r3b")
    for index, node in enumerate(chain):
        levels[f"xdut.{node}"] = vdd * (1 - index % 2)
    for bit in range(BITS):
        on = code >> bit & 1
        levels[f"k{bit}"] = vdd * (1 - on)
        levels[f"c{bit}"] = vdd * on
        levels[f"xdut.cb{bit}"] = vdd * (1 - on)
        if re.search(rf"(?i)\bcp{bit}\b", netlist_text):
            levels[f"xdut.cp{bit}"] = vdd * on
    for bit, unit in set(re.findall(r"(?i)\by(\d)_(\d+)\b", netlist_text)):
        levels[f"xdut.y{bit}_{unit}"] = vdd * (code >> int(bit) & 1)
    return levels


def deck(vdd, corner, code, table, header, netlist, step=STEP):
    """The DTC closed into the ring at one code, loaded by the pfd as in the IP."""
    period, _ = guess(corner, code)
    look_from = REFERENCE_RISE + 1.5 * period
    stop = REFERENCE_RISE + 4 * period
    clock = (f"pulse(0 {vdd} {REFERENCE_RISE - EDGE / 2:g} {EDGE:g} {EDGE:g} "
             f"{REFERENCE_PERIOD / 2 - EDGE:g} {REFERENCE_PERIOD:g})")
    lines = [f"* dtc ring at code {code}", f'.include "{header}"', f'.include "{netlist}"', "",
             "* supplies", f"Vdd vdd 0 {vdd}", f"Vdtc vdtc 0 {vdd}", "",
             "* reference clock through kit inverters",
             f"Vclk clk 0 {clock}",
             "Xclk1 0 vdd clk clkb INVx1_ASAP7_75t_L",
             "Xclk2 0 vdd clkb ref INVx2_ASAP7_75t_L",
             "Cclkb clkb 0 {cwire}", "",
             "* cal from the logic's side",
             f"Vcal cal_source 0 pwl(0 0 {CAL_RISE:g} 0 {CAL_RISE + CAL_EDGE:g} {vdd})",
             "Rcal cal_source cal 1000",
             "Ccal cal 0 {cwire}", "",
             "* code through kit inverters"]
    for bit in range(BITS):
        lines += [f"Vk{bit} k{bit} 0 {vdd * (1 - (code >> bit & 1)):g}",
                  f"Xk{bit} 0 vdd k{bit} c{bit} INVx1_ASAP7_75t_L"]
    lines += ["", "Xdut dtc_in out " + " ".join(f"c{bit}" for bit in range(BITS)) + " vdtc 0 dtc",
              "Xring ref cal out dtc_in cal_clk vdd 0 dtc_ring",
              "Ccal_clk cal_clk 0 {cwire}", "",
              "* load: the phase detector, its fb held low",
              "Xpfd out 0 up upb dn dnb early vdd 0 pfd", ""]
    levels = rest_levels(vdd, code, Path(netlist).read_text())
    levels |= {"clkb": vdd, "ref": 0, "cal": 0, "dtc_in": 0, "out": 0, "up": 0, "upb": vdd, "dn": 0, "dnb": vdd}
    lines += [".ic " + " ".join(f"v({node})={level:g}" for node, level in levels.items()), ""]
    lines += [".control",
              "save ref dtc_in out cal_clk",
              f"optran 0 0 0 {SETTLE_STEP:g} {SETTLE:g} 0",
              f"stop when time > {look_from:g} when v(dtc_in) > {HIGH * vdd:g}",
              f"tran {step:g} {stop:g} 0 {step:g}",
              f"wrdata {table} v(ref) v(dtc_in) v(out) v(cal_clk)", "quit", ".endc"]
    return "\n".join(lines) + "\n"


def ring_timing(t, ref, dtc_in, out, cal_clk, vdd):
    """First delay, steady period and divider ratio of one ring run, and the pass path's delay and rise.

    dtc_in's first rise is ref's edge passed through; it must meet the DTC at rest, so its
    delay is the one the dtc bench measures. The ring's second period starts from a DTC that
    the ring itself reset, as every later one does.
    """
    half = vdd / 2
    ins = measure.edges(t, dtc_in, half)
    outs = measure.edges(t, out, half)
    refs = measure.edges(t, ref, half)
    if refs.size < 1 or abs(refs[0] - REFERENCE_RISE) > 0.05e-9:
        raise measure.MeasureError("no reference edge where the run puts it")
    if ins.size < 3:
        raise measure.MeasureError(f"dtc_in rose {ins.size} times, the ring did not run three cycles")
    if ins[0] < refs[0] or ins[0] - refs[0] > 0.05e-9:
        raise measure.MeasureError("dtc_in's first rise does not follow ref")
    outs = outs[outs > ins[0]]
    if outs.size < 2:
        raise measure.MeasureError(f"dtc_out rose {outs.size} times after dtc_in")
    if not (ins[0] < outs[0] < ins[1] < outs[1] < ins[2]):
        raise measure.MeasureError("dtc_in and dtc_out do not alternate")
    periods = np.diff(ins[:3])

    # cal_clk changes once for every CAL_DIVIDE / 2 ring cycles
    toggles = np.sort(np.concatenate([measure.edges(t, cal_clk, half, rising=True),
                                      measure.edges(t, cal_clk, half, rising=False)]))
    toggles = toggles[toggles > outs[0]]
    if toggles.size < 2:
        raise measure.MeasureError(f"cal_clk changed {toggles.size} times over the ring's cycles")
    divide = 2 * (toggles[1] - toggles[0]) / periods[0]

    rise_begin = measure.edges(t, dtc_in, 0.2 * vdd)
    rise_end = measure.edges(t, dtc_in, 0.8 * vdd)
    rise_end = rise_end[rise_end > rise_begin[0]]
    return {"delay": outs[0] - ins[0], "period": periods[1], "first_period": periods[0],
            "divide": divide, "pass_delay": ins[0] - refs[0], "in_rise": rise_end[0] - rise_begin[0]}


def calibration(periods, delays):
    """cal_scale and cal_fixed from the ring's periods and the DTC's delays at the two cal codes.

    The ring's period at code c is cal_fixed + cal_scale d(c), exact at both codes.
    """
    low, high = CAL_CODE_LOW, CAL_CODE_HIGH
    for name, values in (("periods", periods), ("delays", delays)):
        if not all(code in values and np.isfinite(values[code]) and values[code] > 0 for code in (low, high)):
            raise measure.MeasureError(f"{name} must hold positive values at codes {low} and {high}")
    span = delays[high] - delays[low]
    if span <= 0:
        raise measure.MeasureError(f"the DTC's delay falls from code {low} to {high}")
    scale = (periods[high] - periods[low]) / span
    fixed = periods[low] - scale * delays[low]
    if not (scale > 0 and fixed > 0):
        raise measure.MeasureError(f"cal_scale {scale:.4f} and cal_fixed {fixed * 1e12:.1f} ps must be positive")
    return {"cal_scale": scale, "cal_fixed": fixed, "cal_divide": CAL_DIVIDE}


def quantisation(periods, window=1024, reference_period=4e-9, divide=CAL_DIVIDE):
    """Largest relative error of the measured gain from one count in each of the two counts.

    The gain goes as n_low n_high / (n_low - n_high), with n = window Tref / (divide P).
    """
    low = window * reference_period / (divide * periods[CAL_CODE_LOW])
    high = window * reference_period / (divide * periods[CAL_CODE_HIGH])
    if not low > high > 0:
        raise measure.MeasureError("the count at code 0 must exceed the count at code 255")
    return 2 / (low - high) + 1 / high - 1 / low


def run(vdd, corner, code, header, netlist, name="dtc_ring"):
    """One ring run in the bench folder; returns its timing (ring_timing)."""
    name = f"{name}_{code:03d}"
    table = spice.folder() / f"{name}.txt"
    table.unlink(missing_ok=True)
    log = spice.run(deck(vdd, corner, code, table.name, header, netlist), name)
    if "Transient op finished successfully" not in log:
        raise spice.SimulationFailed(f"{name}: the settling ahead of the run did not finish")
    t, (ref, dtc_in, out, cal_clk) = spice.read_table(table, 4)
    return check_divide(ring_timing(t, ref, dtc_in, out, cal_clk, vdd), name)


def check_divide(timing, name="ring"):
    if abs(timing["divide"] - CAL_DIVIDE) > 0.1 * CAL_DIVIDE:
        raise measure.MeasureError(f"{name}: cal_clk divides the ring by {timing['divide']:.2f}, not {CAL_DIVIDE}")
    return timing


def ring_calibration(netlist, header, corner, delays=None, name="dtc_ring"):
    """cal_fixed (s), cal_scale and cal_divide of the ring around the DTC in `netlist`.

    corner is spice.corner()'s dict (name and vdd). d(c) is taken from `delays` ({0: s, 255: s})
    when given, so that cal_fixed matches the delays the caller models. Otherwise it is each
    run's first edge, which meets the DTC at rest as the dtc bench's edges do, but comes through
    the ring's pass gate rather than the bench's inverter (about 2 ps later at tt).
    """
    timings = {code: run(corner["vdd"], corner["name"], code, header, netlist, name)
               for code in (CAL_CODE_LOW, CAL_CODE_HIGH)}
    periods = {code: timing["period"] for code, timing in timings.items()}
    if delays is None:
        delays = {code: timing["delay"] for code, timing in timings.items()}
    return calibration(periods, delays)
