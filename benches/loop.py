"""Closed loop at one corner: settling run with a behavioural ring and divider, then ten cycles on transistors."""

import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import cosim, measure, ring, spice  # noqa: E402

FREF = 250e6
PERIOD = 1 / FREF
N_INT = 23
FRAC = 19661
NF = N_INT + FRAC / 65536
WINDOW = (0.25, 0.42)
VMID = 0.335
FIT_CONTROLS = np.linspace(0.21, 0.46, 6)
PHASE_STEP = 100e-12
REF_START = 2e-9
SETTLE_CYCLES = 250
LAST_CYCLES = 64
SETTLE_STEP = 10e-12
TRANSISTOR_CYCLES = 10
LEAD_CYCLE = 7
LEAD = 20e-12
INVERTER = "INVx1_ASAP7_75t_L"

# The edge source reads the modulus only inside a window of its divided
# phase, from 0.2 to 0.9 of the cycle. The divider takes p late in its cycle,
# so p written just after a divider edge sets the cycle that ends at the next
# edge. Outside the window the phase runs at the mean ratio and the window
# makes up the difference, so each cycle holds exactly 16 + p ring periods.
# The window is a smooth periodic function of the phase, since a floor() or a
# step there stalled ngspice's time step.
WINDOW_CENTRE = 0.55
WINDOW_HALF = 0.35
WINDOW_SHARPNESS = 10


def window(phase):
    return 0.5 * (1 + np.tanh(WINDOW_SHARPNESS * (np.cos(2 * np.pi * (phase - WINDOW_CENTRE))
                                                   - np.cos(2 * np.pi * WINDOW_HALF))))


WINDOW_AREA = float(np.mean(window(np.arange(200000) / 200000)))


def supplies(vdd, ref_edges):
    """Supplies, and the reference as a PWL source through 100 ohm with 60 ps edges."""
    points = ["0 0"]
    for edge in ref_edges:
        points += [f"{edge - 30e-12:.6e} 0", f"{edge + 30e-12:.6e} {vdd}",
                   f"{edge + PERIOD / 2 - 30e-12:.6e} {vdd}", f"{edge + PERIOD / 2 + 30e-12:.6e} 0"]
    body = "\n".join("+ " + " ".join(points[index:index + 8]) for index in range(0, len(points), 8))
    return f"""
Vsupply vdd 0 {vdd}
Vlogic vdd_logic 0 {vdd}
Vss vss 0 0
Vref ref_source 0 pwl(
{body}
+ )
Rref ref_source ref_in 100
Cref ref_in 0 5f
Ven en 0 {vdd}
Vpreset preset 0 0
Vrst rst_n 0 pwl(0 0 1n 0 1.02n {vdd})
"""


def logic(vvp):
    """Co-simulated logic; kit inverters restore its inverted bridge outputs."""
    # A relative path: ngspice lowers the case of sim_args
    lines = [cosim.cards(vvp).replace(str(Path(vvp).resolve()), "./" + Path(vvp).name)]
    nets = [f"p{bit}" for bit in range(4)] + [f"c{bit}" for bit in range(8)] + [f"b{bit}" for bit in range(4)]
    for net in nets:
        lines.append(f"xrestore_{net} vss vdd_logic {net[0]}b{net[1:]} {net} {INVERTER}")
    return "\n".join(lines) + "\n"


def edge_source(tuning, epsilon0):
    """Ring and divider as one edge source at the divided rate, fitted to the ring bench at this corner."""
    a3, a2, a1, a0 = tuning
    return f"""
.func sg(x) {{0.5*(1+tanh((x - vdd/2)/0.02))}}
.subckt ring_divider ctrl p0 p1 p2 p3 ivco fb vdd vss
* the ring's mirror input, as the vco presents it to the bias block
Nmirror ivco ivco vdd vdd pmos_lvt l=40n nfin=8 asej=5.832e-15 adej=5.832e-15 psej=4.32e-07 pdej=4.32e-07
Bcontrol control vss V={{min(max(v(ctrl), 0.15), 0.55)}}
Bfrequency frequency vss V={{{a0:.9e} + {a1:.9e}*v(control) + {a2:.9e}*v(control)^2 + {a3:.9e}*v(control)^3}}
Bmodulus modulus vss V={{16 + sg(v(p0)) + 2*sg(v(p1)) + 4*sg(v(p2)) + 8*sg(v(p3))}}
Bphase phase vss V={{{FREF}*time + v(epsilon)}}
Bwindow window vss V={{0.5*(1+tanh({WINDOW_SHARPNESS}*(cos(6.283185307179586*(v(phase)-{WINDOW_CENTRE})) - {np.cos(2 * np.pi * WINDOW_HALF):.12f})))}}
Brate vss epsilon I={{(v(frequency) / ({NF:.12f} + v(window)*(v(modulus)-{NF:.12f})/{WINDOW_AREA:.12f}) - {FREF})*1e-9}}
Cepsilon epsilon vss 1e-9
* A gentle edge, squared by two inverters of our own: a steep B-source edge
* into a kit cell's parasitic network stalled ngspice's time step.
Bout raw vss V={{vdd/2*(1+tanh(10*sin(6.283185307179586*v(phase))))}}
Rout raw buffered 200
Nbuffer1n inverted buffered vss vss nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07
Nbuffer1p inverted buffered vdd vdd pmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07
Cinverted inverted vss {{cwire}}
Nbuffer2n fb inverted vss vss nmos_lvt l=20n nfin=6 asej=4.374e-15 adej=4.374e-15 psej=3.24e-07 pdej=3.24e-07
Nbuffer2p fb inverted vdd vdd pmos_lvt l=20n nfin=6 asej=4.374e-15 adej=4.374e-15 psej=3.24e-07 pdej=3.24e-07
.ends ring_divider
.ic v(xring.epsilon)={epsilon0:.9f}
"""


def filter_node():
    """The loop filter's node between R and C1, so that both start at the preset control voltage."""
    for line in (ROOT / "circuits" / "lf.sp").read_text().splitlines():
        words = line.split()
        if words and words[0][0] in "Rr" and "out" in words[1:3]:
            return next(word for word in words[1:3] if word != "out")
    raise spice.SimulationFailed("circuits/lf.sp has no resistor at out")


def waves(name, vectors):
    """wrdata of the given vectors, returned as time and a list of arrays."""
    return spice.read_table(spice.folder() / f"{name}.txt", len(vectors))


def dtc_gain(vdd):
    """DTC codes per ring period at this corner from its delay at codes 0 and 255, and ref_d's first edge at code 0."""
    deck = [f"* dtc transfer for the loop preset", spice.preamble(), supplies(vdd, [REF_START + k * PERIOD for k in range(3)])]
    deck.append("xrefbuf ref_in ref_clk vdd vss refbuf")
    deck.append("xdtc ref_clk ref_d c0 c1 c2 c3 c4 c5 c6 c7 vdd vss dtc")
    deck.append("xpfd ref_d vss up upb dn dnb early vdd vss pfd")
    for bit in range(8):
        deck.append(f"Vcode{bit} cb{bit} 0 0")
        deck.append(f"xrestore_c{bit} vss vdd_logic cb{bit} c{bit} {INVERTER}")
    deck += [".control",]
    delays = {}
    for code in (0, 255):
        for bit in range(8):
            deck.append(f"alter vcode{bit} dc={0 if code >> bit & 1 else vdd}")
        deck += [f"tran 1p {REF_START + 2.5 * PERIOD} 0 1p", f"wrdata dtc_{code}.txt v(ref_clk) v(ref_d)", "destroy all"]
    deck += ["quit", ".endc"]
    spice.run("\n".join(deck), "loop_dtc")
    for code in (0, 255):
        t, (clock, delayed) = waves(f"dtc_{code}", ["ref_clk", "ref_d"])
        rise_in = measure.edges(t, clock, vdd / 2)
        rise_out = measure.edges(t, delayed, vdd / 2)
        if rise_in.size < 2 or rise_out.size < 2:
            raise spice.SimulationFailed(f"dtc transfer at code {code}: too few edges")
        delays[code] = (rise_out[1] - rise_in[1], rise_out[0])
    lsb = (delays[255][0] - delays[0][0]) / 255
    if lsb <= 0:
        raise spice.SimulationFailed(f"dtc delay falls with code: {lsb * 1e12:.3f} ps a code")
    return (1 / (NF * FREF)) / lsb, lsb, delays[0][1]


def settling(vdd, tuning, control, gain, lsb, first_edge, vvp):
    """Settling run: transistor reference path, detector, pump, filter and bias; behavioural ring and divider."""
    cycles = SETTLE_CYCLES
    stop = REF_START + (cycles + 0.5) * PERIOD
    ref_edges = [REF_START + k * PERIOD for k in range(cycles + 1)]

    # The first divider edge trails the first delayed reference edge by the phase step.
    # The accumulator resets to zero, so that edge sees the code gain x (1 - 0).
    first_ref_d = first_edge + round(gain) * lsb
    epsilon0 = 1 - FREF * (first_ref_d + PHASE_STEP)
    node = filter_node()

    deck = [f"* settling run", spice.preamble(), supplies(vdd, ref_edges), logic(vvp),
            edge_source(tuning, epsilon0),
            "xrefbuf ref_in ref_clk vdd vss refbuf",
            "xdtc ref_clk ref_d c0 c1 c2 c3 c4 c5 c6 c7 vdd vss dtc",
            "xpfd ref_d div_clk up upb dn dnb early vdd vss pfd",
            "xcp up upb dn dnb ibias preset vmid ctrl vdd vss cp",
            "xlf ctrl vss lf",
            "xbias en ref_clk ibias ivco vmid vdd vss bias",
            "xring ctrl p0 p1 p2 p3 ivco div_clk vdd vss ring_divider",
            *(f"Cwire_{net} {net} vss {{cwire}}" for net in
              ("ref_clk", "ref_d", "up", "upb", "dn", "dnb", "ibias", "ivco", "vmid", "ctrl", "div_clk")),
            f".ic v(ctrl)={control:.6f} v(xlf.{node})={control:.6f}",
            ".control",
            f"tran 1p {stop:.6e} 0 {SETTLE_STEP:.3e}",
            "wrdata settle.txt v(ref_d) v(div_clk) v(ctrl)",
            "quit", ".endc"]
    spice.run("\n".join(deck), "loop_settle", minutes=50)
    t, (ref_d, fb, ctrl) = waves("settle", ["ref_d", "div_clk", "ctrl"])
    errors = measure.phase_errors(measure.edges(t, ref_d, vdd / 2), measure.edges(t, fb, vdd / 2))
    return errors, t, ctrl


def filter_values(bench):
    """The loop filter's resistor and its C2 (the capacitor at out) at this corner, from circuits/lf.sp."""
    values = {}
    for line in (ROOT / "circuits" / "lf.sp").read_text().splitlines():
        words = line.split()
        if len(words) < 4 or words[0][0] not in "RrCc" or words[0].lower().startswith("cw"):
            continue
        match = re.fullmatch(r"\{([0-9.eE+-]+)([a-zA-Z]*)\*(res|cap)_scale\}", words[3])
        if not match:
            continue
        scale = {"": 1, "k": 1e3, "p": 1e-12, "f": 1e-15, "n": 1e-9}[match[2].lower()]
        value = float(match[1]) * scale * bench[f"{match[3]}_scale"]
        if words[0][0] in "Rr":
            values["r"] = value
        elif "out" in words[1:3] and "vss" in words[1:3]:
            values["c2"] = value
    if set(values) != {"r", "c2"}:
        raise spice.SimulationFailed(f"circuits/lf.sp: found {sorted(values)}, need its resistor and C2")
    return values["r"], values["c2"]


def transistor_deck(vdd, ref_edges, control, stop, vvp, probes):
    node = filter_node()
    return "\n".join([
        "* loop on transistors", spice.preamble(),
        f'.include "{ROOT}/circuits/mmd.sp"', f'.include "{ROOT}/circuits/portem.sp"',
        supplies(vdd, ref_edges), logic(vvp),
        "xip ref_in en preset p0 p1 p2 p3 c0 c1 c2 c3 c4 c5 c6 c7 b0 b1 b2 b3 ref_clk div_clk early out vdd vss portem",
        "Cload out vss 20f",

        # The operating point rests on the ring's balance point, so a short pulse starts it.
        "Ikick xip.xvco.n1 0 pulse(0 2m 10p 10p 10p 30p)",

        f".ic v(xip.ctrl)={control:.6f} v(xip.xlf.{node})={control:.6f}",
        ".control",
        f"tran 1p {stop:.6e} 0 1p",
        f"wrdata transistor.txt {' '.join(probes)}",
        "quit", ".endc"])


def transistors(vdd, bench, control, gain, lsb, vvp):
    """Ten reference cycles on transistors alone, started in lock: count, correction sign and power."""
    # A first short run with the reference held late finds the first divider edge and the
    # reference-to-ref_d delay, so the second run can place the reference edges in lock.
    probe_edges = ["v(ref_in)", "v(xip.ref_d)", "v(div_clk)"]
    late = 3 * PERIOD
    spice.run(transistor_deck(vdd, [late], control, late + PERIOD / 2, vvp, probe_edges), "loop_align", minutes=30)
    t, (ref_in, ref_d, fb) = waves("transistor", probe_edges)
    first_fb = measure.edges(t, fb, vdd / 2)
    ref_start = measure.edges(t, ref_in, vdd / 2)[0]
    delay = measure.edges(t, ref_d, vdd / 2)[0] - ref_start
    if first_fb.size < 1:
        raise spice.SimulationFailed("the divider gave no edge in the alignment run")

    # The late reference edge saw the code after some divider edges; the first edge in lock sees the reset code.
    residue = (np.count_nonzero(first_fb < ref_start) * FRAC % 65536) / 65536
    delay += gain * residue * lsb
    cycles = TRANSISTOR_CYCLES + 2
    ref_edges = [first_fb[0] - delay + k * PERIOD for k in range(cycles)]
    ref_edges[LEAD_CYCLE] -= LEAD
    stop = ref_edges[-1] + PERIOD / 2

    probes = ["v(xip.ref_d)", "v(div_clk)", "v(xip.vco_out)", "v(p0)", "v(p1)", "v(p2)", "v(p3)",
              "v(xip.ctrl)", f"v(xip.xlf.{filter_node()})", "i(vsupply)"]
    spice.run(transistor_deck(vdd, ref_edges, control, stop, vvp, probes), "loop_transistor", minutes=45)
    t, (ref_d, fb, vco, *rest) = waves("transistor", probes)
    bits, ctrl, inner, supply = rest[:4], rest[4], rest[5], rest[6]

    # Count: ring periods in each divider cycle against the modulus that p held in it
    fb_edges = measure.edges(t, fb, vdd / 2)
    vco_edges = measure.edges(t, vco, vdd / 2)
    count_error = 0
    counted = 0
    for start, end in zip(fb_edges[:-1], fb_edges[1:]):
        middle = (start + end) / 2
        modulus = 16 + sum(int(np.interp(middle, t, bit) > vdd / 2) << index for index, bit in enumerate(bits))
        count = np.count_nonzero((vco_edges > start) & (vco_edges <= end))
        count_error += abs(count - modulus)
        counted += 1
    if counted < TRANSISTOR_CYCLES:
        raise spice.SimulationFailed(f"{counted} divider cycles on transistors, need {TRANSISTOR_CYCLES}")

    # Correction: net charge into the filter in the cycle of the planted lead, against the cycles before
    resistor, c2 = filter_values(bench)
    ref_edges_d = measure.edges(t, ref_d, vdd / 2)
    charges = []
    for start, end in zip(ref_edges_d[:-1], ref_edges_d[1:]):
        start, end = start - PERIOD / 4, end - PERIOD / 4
        inside = (t >= start) & (t <= end)
        through_r = np.trapezoid((ctrl[inside] - inner[inside]) / resistor, t[inside])
        charges.append(through_r + c2 * (np.interp(end, t, ctrl) - np.interp(start, t, ctrl)))
    lead_index = LEAD_CYCLE
    baseline = np.mean(charges[lead_index - 3:lead_index])
    correction = charges[lead_index] - baseline
    correction_sign = 1 if correction < 0 else -1

    start, end = fb_edges[1], fb_edges[-1]
    power = measure.mean_power(t, -supply, vdd, start, end)
    errors = measure.phase_errors(ref_edges_d[1:lead_index], fb_edges[1:lead_index])
    return count_error, correction_sign, correction, power, errors


def fit_ring():
    """The preset band (nearest the target at mid-window) and a cubic of frequency against ctrl for it."""
    target = NF * FREF
    middle = ring.tuning(range(16), [VMID])[:, 0]
    band = int(np.argmin(np.abs(middle - target)))
    curve = ring.tuning([band], FIT_CONTROLS)[0]
    tuning = np.polyfit(FIT_CONTROLS, curve, 3)
    roots = [root.real for root in np.roots(tuning - np.array([0, 0, 0, target]))
             if abs(root.imag) < 1e-9 and 0.1 < root.real < 0.6]
    if not roots:
        raise spice.SimulationFailed(f"band {band} does not reach {target / 1e9:.4f} GHz")
    control = min(roots, key=lambda root: abs(root - VMID))
    return band, tuning, control, curve


def main():
    bench = spice.corner()
    vdd = bench["vdd"]
    band, tuning, control, curve = fit_ring()
    gain, lsb, first_edge = dtc_gain(vdd)
    vvp = cosim.build(spice.folder(), N_INT, FRAC, band, int(round(gain * 256)), 0)
    print(f"band = {band}")
    print(f"preset_ctrl_v = {control:.4f}")
    print(f"dtc_gain_codes = {gain:.3f}")
    print(f"dtc_lsb_ps = {lsb * 1e12:.4f}")

    errors, t, ctrl = settling(vdd, tuning, control, gain, lsb, first_edge, vvp)
    if errors.size < LAST_CYCLES + 8:
        raise spice.SimulationFailed(f"settling run gave {errors.size} phase errors")
    print(f"initial_error_ps = {errors[0] * 1e12:.2f}")
    print(f"settle_error_ps = {measure.mean_abs_error(errors, LAST_CYCLES) * 1e12:.3f}")
    print(f"settle_mean_ps = {np.mean(errors[-LAST_CYCLES:]) * 1e12:.3f}")
    print(f"settle_drift_ps = {(np.mean(errors[-LAST_CYCLES:]) - np.mean(errors[-2 * LAST_CYCLES:-LAST_CYCLES])) * 1e12:.3f}")

    count_error, correction_sign, correction, power, lock_errors = transistors(vdd, bench, control, gain, lsb, vvp)
    print(f"lock_error_transistors_ps = {np.mean(np.abs(lock_errors)) * 1e12:.2f}")
    print(f"count_error = {count_error}")
    print(f"lead_charge_fc = {correction * 1e15:.3f}")
    print(f"correction_sign = {correction_sign}")
    print(f"power_mw = {power * 1e3:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationFailed, measure.MeasureError, cosim.CosimFailed) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
