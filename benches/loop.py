"""Closed loop at one corner: settling run with a behavioural ring and divider, then ten cycles on transistors."""

import os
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
FIT_CONTROLS = np.linspace(0.21, 0.46, 5)
PHASE_STEP = 100e-12
REF_START = 1.2e-9
SETTLE_CYCLES = 100
LAST_CYCLES = 64
# Larger steps between edges aborted ngspice ("timestep too small") at the
# co-simulated logic's bridges, so the settling run keeps 3 ps throughout.
SETTLE_STEP = 3e-12
TRANSISTOR_CYCLES = 10
LEAD_CYCLE = 6
LEAD = 20e-12
INVERTER = "INVx1_ASAP7_75t_L"

# A run on transistors that ended on a round time aborted in its last step, so
# the stop time is moved off the grid of reference edges.
STOP_OFFSET = 37.3e-12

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


def ring_mirror():
    """The vco's diode-connected PMOS at ivco, the load that the bias block sees."""
    for line in (ROOT / "circuits" / "vco.sp").read_text().splitlines():
        words = line.split()
        if words and words[0][0] in "Nn" and words[1:3] == ["ivco", "ivco"]:
            return "Nmirror " + " ".join(words[1:]).split(" $")[0]
    raise spice.SimulationFailed("circuits/vco.sp has no diode-connected device at ivco")


def local_nodes(cell):
    """The nets inside one of our subcircuits, from its file."""
    ports, nodes = [], []
    for line in (ROOT / "circuits" / f"{cell}.sp").read_text().splitlines():
        words = line.split(" $")[0].split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            ports = [word.lower() for word in words[2:]]
        elif words[0][0] in "Nn":
            nodes += words[1:5]
        elif words[0][0] in "RrCc":
            nodes += words[1:3]
    return [node for node in dict.fromkeys(word.lower() for word in nodes) if node not in ports]


def pump_and_bias_state(vdd):
    """Node voltages of the bias block and the pump, settled with the reference running and real loads.

    The bias block's switched-capacitor loop takes over 0.1 us from its operating
    point, far longer than the run on transistors, so that run starts from these.
    """
    settle = 250e-9
    edges = [REF_START + k * PERIOD for k in range(int(settle / PERIOD))]
    nodes = [("xbias", node) for node in local_nodes("bias")] + [("xcp", node) for node in local_nodes("cp")]
    probes = [f"v({instance}.{node})" for instance, node in nodes] + ["v(ivco)", "v(vmid)"]
    deck = ["* bias and pump settling", spice.preamble(), supplies(vdd, edges),
            "xrefbuf ref_in ref_clk vdd vss refbuf",
            "xbias en ref_clk ibias ivco vmid vdd vss bias",
            ring_mirror(),
            "xcp vss vdd vss vdd ibias vdd vmid pump vdd vss cp",
            "Cpump pump vss 1p",
            ".control", f"tran 1p {settle:.6e} 0 5p", f"wrdata bias.txt {' '.join(probes)}", "quit", ".endc"]
    spice.run("\n".join(deck), "loop_bias", minutes=20)
    _, columns = waves("bias", probes)
    names = [f"xip.{instance}.{node}" for instance, node in nodes] + ["xip.ivco", "xip.vmid"]
    return {name: float(column[-1]) for name, column in zip(names, columns)}


def edge_source(tuning, epsilon0):
    """Ring and divider as one edge source at the divided rate, fitted to the ring bench at this corner."""
    a3, a2, a1, a0 = tuning
    return f"""
.func sg(x) {{0.5*(1+tanh((x - vdd/2)/0.02))}}
.subckt ring_divider ctrl p0 p1 p2 p3 ivco fb vdd vss
* the ring's mirror input, as the vco presents it to the bias block
{ring_mirror()}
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

    # The divider output must start low: with fb high the detector's TSPC stage
    # has no operating point.
    if not 0.55 < epsilon0 < 0.95:
        raise spice.SimulationFailed(f"first divider edge at phase {epsilon0:.3f} would start with fb high")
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
    spice.run("\n".join(deck), "loop_settle", minutes=90)
    t, (ref_d, fb, ctrl) = waves("settle", ["ref_d", "div_clk", "ctrl"])

    # ref_d settles from its operating point with an edge before the first reference edge
    ref_edges = measure.edges(t, ref_d, vdd / 2)
    errors = measure.phase_errors(ref_edges[ref_edges > REF_START], measure.edges(t, fb, vdd / 2))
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


def transistor_deck(vdd, ref_edges, control, stop, vvp, probes, bias):
    node = filter_node()
    start = " ".join(f"v({name})={value:.6f}" for name, value in bias.items())
    return "\n".join([
        "* loop on transistors", spice.preamble(),
        f'.include "{ROOT}/circuits/mmd.sp"', f'.include "{ROOT}/circuits/portem.sp"',
        supplies(vdd, ref_edges), logic(vvp),
        "xip ref_in en preset p0 p1 p2 p3 c0 c1 c2 c3 c4 c5 c6 c7 b0 b1 b2 b3 ref_clk div_clk early out vdd vss portem",
        "Cload out vss 20f",

        # No operating point: ngspice finds none with the ring in, so the run starts
        # from rest, with the slow nodes preset and one ring node high.
        f".ic v(xip.ctrl)={control:.6f} v(xip.xlf.{node})={control:.6f} v(xip.xvco.n2)={vdd}",
        f".ic {start}",
        ".control",
        f"tran 1p {stop:.6e} 0 1p uic",
        f"wrdata transistor.txt {' '.join(probes)}",
        "quit", ".endc"])


def transistors(vdd, bench, control, gain, lsb, vvp):
    """Ten reference cycles on transistors alone, started in lock: count, correction sign and power."""
    state = pump_and_bias_state(vdd)

    # The ring starts from rest and takes a few ns to reach its frequency, so two short
    # runs find where the divider's first edges fall: the first with the reference at
    # its default phase, the second with it moved onto those edges, so the detector
    # hardly disturbs the start. The reference then runs on from the second edge.
    probe_edges = ["v(ref_in)", "v(xip.ref_d)", "v(div_clk)"]
    edges = [REF_START + k * PERIOD for k in range(2)]
    for attempt in ("loop_align", "loop_realign"):
        spice.run(transistor_deck(vdd, edges, control, REF_START + 2.4 * PERIOD + STOP_OFFSET, vvp, probe_edges, state),
                  attempt, minutes=30)
        t, (ref_in, ref_d, fb) = waves("transistor", probe_edges)
        fb_edges = measure.edges(t, fb, vdd / 2)
        fb_edges = fb_edges[fb_edges > REF_START]
        ref_starts = measure.edges(t, ref_in, vdd / 2)
        ref_d_edges = measure.edges(t, ref_d, vdd / 2)
        if fb_edges.size < 2 or ref_starts.size < 1:
            raise spice.SimulationFailed(f"{attempt}: {fb_edges.size} divider edges, need 2")

        # Reference to ref_d at the reset code gain x (1 - 0); edge k sees the code written at divider edge k - 1
        offset = ref_d_edges[ref_d_edges > ref_starts[0]][0] - ref_starts[0] - round(gain) * lsb
        codes = [round(gain)] + [gain * (1 - (k * FRAC % 65536) / 65536) for k in (1,)]
        edges = [fb_edges[k] - offset - codes[k] * lsb for k in range(2)]
    start = edges[0]

    edges = edges[:1] + [edges[1] + k * PERIOD for k in range(TRANSISTOR_CYCLES)]
    planted = list(edges)
    planted[LEAD_CYCLE] -= LEAD
    stop = edges[-1] + PERIOD / 4 + STOP_OFFSET
    probes = ["v(xip.ref_d)", "v(div_clk)", "v(xip.vco_out)", "v(p0)", "v(p1)", "v(p2)", "v(p3)",
              "v(xip.ctrl)", f"v(xip.xlf.{filter_node()})", "i(vsupply)"]
    decks = {"loop_transistor": transistor_deck(vdd, edges, control, stop, vvp, probes, state),
             "loop_lead": transistor_deck(vdd, planted, control, stop, vvp, probes, state)}
    decks["loop_lead"] = decks["loop_lead"].replace("wrdata transistor.txt", "wrdata lead.txt")
    spice.run_together(decks, minutes=60)
    t, (ref_d, fb, vco, *rest) = waves("transistor", probes)
    bits, ctrl, inner, supply = rest[:4], rest[4], rest[5], rest[6]

    # Count: ring periods in each divider cycle against the modulus that p held in it
    fb_edges = measure.edges(t, fb, vdd / 2)
    fb_edges = fb_edges[fb_edges > start]
    vco_edges = measure.edges(t, vco, vdd / 2)
    count_error = 0
    for begin, end in zip(fb_edges[:-1], fb_edges[1:]):
        middle = (begin + end) / 2
        modulus = 16 + sum(int(np.interp(middle, t, bit) > vdd / 2) << index for index, bit in enumerate(bits))
        count_error += abs(np.count_nonzero((vco_edges > begin) & (vco_edges <= end)) - modulus)
    if fb_edges.size - 1 < TRANSISTOR_CYCLES:
        raise spice.SimulationFailed(f"{fb_edges.size - 1} divider cycles on transistors, need {TRANSISTOR_CYCLES}")

    # Correction: net charge into the filter over the cycle of the planted lead, against the same cycle without it
    resistor, c2 = filter_values(bench)
    begin, end = edges[LEAD_CYCLE] - PERIOD / 4, edges[LEAD_CYCLE] + 3 * PERIOD / 4

    def charge(name):
        time, (_, _, _, *columns) = waves(name, probes)
        out, node = columns[4], columns[5]
        inside = (time >= begin) & (time <= end)
        through_r = np.trapezoid((out[inside] - node[inside]) / resistor, time[inside])
        return through_r + c2 * (np.interp(end, time, out) - np.interp(begin, time, out))

    correction = charge("lead") - charge("transistor")
    correction_sign = 1 if correction < 0 else -1

    ref_d_edges = measure.edges(t, ref_d, vdd / 2)
    errors = measure.phase_errors(ref_d_edges[ref_d_edges > start], fb_edges)
    power = measure.mean_power(t, -supply, vdd, fb_edges[2], fb_edges[-1])
    return count_error, correction_sign, correction, power, errors


def fit_ring():
    """The preset band (nearest the target at mid-window) and a cubic of frequency against ctrl for it."""
    target = NF * FREF

    # Binary search at mid-window, then the nearer of the two bands around the target
    middle = {}

    def frequency(band):
        if band not in middle:
            middle[band] = ring.tuning([band], [VMID])[0, 0]
        return middle[band]

    low, high = 0, 15
    for _ in range(4):
        half = (low + high) // 2
        if frequency(half) < target:
            low = half + 1
        else:
            high = half
    band = min((candidate for candidate in (low - 1, low) if 0 <= candidate <= 15),
               key=lambda candidate: abs(frequency(candidate) - target))
    curve = ring.tuning([band], FIT_CONTROLS)[0]
    tuning = np.polyfit(FIT_CONTROLS, curve, 3)
    roots = [root.real for root in np.roots(tuning - np.array([0, 0, 0, target]))
             if abs(root.imag) < 1e-9 and 0.1 < root.real < 0.6]
    if not roots:
        raise spice.SimulationFailed(f"band {band} does not reach {target / 1e9:.4f} GHz")
    control = min(roots, key=lambda root: abs(root - VMID))
    return band, tuning, control, curve


def plot(errors, t, ctrl, corner, folder):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(5, 4.2), dpi=90, sharex=True)
    cycles = np.arange(errors.size)
    top.plot(cycles, errors * 1e12, ".-", markersize=3, linewidth=0.8)
    top.axhspan(-20, 20, color="0.9", zorder=0)
    top.set_ylabel("phase error (ps)")
    top.set_title(f"settling run at {corner}, N = {N_INT} + {FRAC}/65536 (schematic, behavioural ring)", fontsize=8)
    bottom.plot((t - REF_START) * FREF, ctrl, linewidth=0.8)
    bottom.set_ylabel("ctrl (V)")
    bottom.set_xlabel("reference cycle")
    for axes in (top, bottom):
        axes.grid(alpha=0.3)
    figure.tight_layout()
    Path(folder).mkdir(parents=True, exist_ok=True)
    figure.savefig(Path(folder) / f"loop_settling_{corner}.png")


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
    last = errors[-LAST_CYCLES:]
    print(f"settle_mean_ps = {np.mean(last) * 1e12:.3f}")
    print(f"settle_spread_ps = {np.std(last) * 1e12:.3f}")

    # Settled means the two halves of the last 64 cycles agree
    print(f"settle_drift_ps = {(np.mean(last[LAST_CYCLES // 2:]) - np.mean(last[:LAST_CYCLES // 2])) * 1e12:.3f}")
    if os.environ.get("PORTEM_PLOTS"):
        plot(errors, t, ctrl, bench["name"], os.environ["PORTEM_PLOTS"])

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
