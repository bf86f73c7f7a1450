"""Charge that the detector and pump put into the loop filter against phase error, on transistors."""

import re
import sys
from pathlib import Path

import numpy as np

from model import measure, spice

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT / "benches") not in sys.path:
    sys.path.insert(0, str(ROOT / "benches"))

import dtc as dtc_bench  # noqa: E402

FREF = 250e6
PERIOD = 1 / FREF

# A run's state starts another only at the same point of the reference's
# cycle. The block runs start with the reference low and its first rising
# edge at REF_START; the runs on transistors carry the phase from one to the
# next.
REF_START = 1.2e-9

# A run on transistors that stopped on a whole reference period aborted in its
# last step, so stop times sit off that grid.
STOP_OFFSET = 37.3e-12

CONTROL_RESISTANCE = 1e3
CONTROL_EDGE = 20e-12

INVERTER = "INVx1_ASAP7_75t_L"

# The error test cannot see a divider edge coming, because the edge source's
# inverters switch late on a slow input. A guard node that swings only near
# each divider edge holds the step near 2 ps there, from 40 ps before the edge
# to 100 ps after it.
GUARD_PERIOD = 14e-12
GUARD_HALF_WIDTH = 70e-12
GUARD_DELAY = 30e-12

# Pump transfer: fb's lag against ref_d in each cycle, on top of TRANSFER_CENTRE, and the delay of the edge
# source's output buffer (16 to 27 ps from ff to ss), which the centre allows for. The first cycle starts the
# pump's own nodes and is left out of the line.
TRANSFER_PATTERN = tuple(value * 1e-12 for value in (0, 0, 20, -20, 40))
TRANSFER_CENTRE = 10e-12
TRANSFER_BUFFER = 20e-12
TRANSFER_WARM_UP = 1

# The pump transfer run is short and keeps the step that it was checked with
TRANSFER_STEP = 10e-12

# The run's error control, as the settling run's: trtol 4 and a charge tolerance far below every charge here
TRANSFER_TRTOL = 4
TRANSFER_CHGTOL = 1e-17


def reference_edges(stop, first=REF_START):
    """Rising reference edges up to stop, the first at first (which may lie before 0 in a run that starts
    with the reference high)."""
    return [first + k * PERIOD for k in range(int((stop - first) / PERIOD) + 1)]


def supplies(vdd, ref_edges):
    """Supplies, and the reference as a PWL source through 100 ohm with 60 ps edges.

    A rising edge before 0 starts the run with the reference high."""
    corners = []
    for edge in ref_edges:
        corners += [(edge - 30e-12, 0), (edge + 30e-12, vdd),
                    (edge + PERIOD / 2 - 30e-12, vdd), (edge + PERIOD / 2 + 30e-12, 0)]
    start = vdd if ref_edges and ref_edges[0] < 0 < ref_edges[0] + PERIOD / 2 else 0
    points = [f"0 {start:g}"] + [f"{time:.6e} {level:g}" for time, level in corners if time > 0]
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
"""


def control_input(name, levels):
    """A bench input through 1 kOhm with 20 ps edges; levels is [(time, volts)], the first at time 0."""
    points = [f"0 {levels[0][1]:.4g}"]
    for (_, before), (time, after) in zip(levels, levels[1:]):
        points += [f"{time:.6e} {before:.4g}", f"{time + CONTROL_EDGE:.6e} {after:.4g}"]
    return (f"V{name} {name}_source 0 pwl({' '.join(points)})\n"
            f"R{name} {name}_source {name} {CONTROL_RESISTANCE:g}\n"
            f"C{name} {name} 0 {{cwire}}\n")


def static_bits(prefix, value, count, vdd):
    """Fixed bits through kit inverters, as the logic's restoring inverters drive them."""
    lines = []
    for bit in range(count):
        lines.append(f"V{prefix}b{bit} {prefix}b{bit} 0 {0 if value >> bit & 1 else vdd}")
        lines.append(f"xrestore_{prefix}{bit} vss vdd_logic {prefix}b{bit} {prefix}{bit} {INVERTER}")
    return "\n".join(lines) + "\n"


def ring_mirror():
    """The vco's diode at ivco with its source resistor, if it has one: the load that the bias block sees
    once the header filter has settled and its bypass is open."""
    lines = [line.split(" $")[0].split() for line in (ROOT / "circuits" / "vco.sp").read_text().splitlines()]
    diode = [words for words in lines if words and words[0][0] in "Nn" and words[1:3] == ["ivco", "ivco"]]
    if len(diode) != 1:
        raise spice.SimulationFailed(f"circuits/vco.sp has {len(diode)} diode-connected devices at ivco, not one")
    source = diode[0][3]
    if source == "vdd":
        return "Nmirror " + " ".join(diode[0][1:])
    parts = [words for words in lines if words and words[0][0] in "RrCc" and source in words[1:3]
             and set(words[1:3]) <= {source, "vdd", "vss"}]
    if not any(words[0][0] in "Rr" for words in parts):
        raise spice.SimulationFailed(f"circuits/vco.sp: the diode's source {source} has no resistor to vdd")
    rename = {source: "mirrorsource"}
    return "\n".join(" ".join([f"{words[0]}mirror"] + [rename.get(word, word) for word in words[1:]])
                     for words in [diode[0]] + parts)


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


def bias_inputs(vdd, icp_code):
    """vstep held low and the icp code, each through 1 kOhm.

    The code goes in through plain sources rather than kit inverters, whose
    parasitic nodes would add a hundred lines to every run's listing of its
    initial solution."""
    return control_input("vstep", [(0, 0)]) + "".join(
        control_input(f"icp{bit}", [(0, vdd if icp_code >> bit & 1 else 0)]) for bit in range(4))


# The calibration ring at rest with cal low, as a share of vdd. The divider holds either state, and we take the
# one with cal_clk low.
RING_REST = {"dtc_ring": 0, "calb": 1, "ringin": 1, "outn": 0, "fire": 0, "q": 1, "qb": 0, "set": 1,
             "setb": 0, "qn": 0, "qd": 1, "a1": 0, "b1": 1, "fireb": 1, "clk": 0}
RING_REST |= {f"a{stage}": 0 for stage in range(2, 17)} | {f"b{stage}": 1 for stage in range(2, 16)}
RING_REST |= {"half": 0, "m1": 0, "m2": 1, "m3": 0, "s2": 1, "s3": 0}


def reference_rest(vdd):
    """The reference and its buffer at rest before the first edge, for a bias state that does not hold them.
    Without them the operating point of the model bench's transfer run at ff failed (singular at xpfd.db)."""
    return {"ref_source": 0, "ref_in": 0, "xrefbuf.stage1": vdd, "xrefbuf.stage2": 0, "xrefbuf.stage3": vdd,
            "ref_clk": 0}


def ring_open():
    """cal held low through the bench's 1 kOhm, and cal_clk loaded by the counter's clock input."""
    return (control_input("dtc_ring", [(0, 0)])
            + f"xcal_clk_load vss vdd_logic cal_clk cal_clk_load {INVERTER}\n"
            + "Ccal_clk cal_clk vss {cwire}\n")


def ring_rest(vdd):
    """RING_REST in volts, named as in the loop's decks, with the DTC's input low."""
    levels = {name if name == "dtc_ring" else "xdtc_ring." + name: vdd * high for name, high in RING_REST.items()}
    return levels | {"dtc_in": 0}


def dtc_rest(vdd, code):
    """The dtc bench's rest levels for a code, named as in the loop's decks, the detector at rest."""
    names = {"in": ("ref_clk", "dtc_in"), "out": ("ref_d",)}
    levels = {"up": 0, "dn": 0, "upb": vdd, "dnb": vdd}
    levels |= ring_rest(vdd)
    for name, level in dtc_bench.rest_levels(vdd, code, Path(spice.environment("SIGNOFF_NETLIST"))).items():
        if name in names:
            levels |= dict.fromkeys(names[name], level)
        elif name.startswith("xdut."):
            levels["xdtc." + name[len("xdut."):]] = level
        elif re.fullmatch(r"k\d", name):
            levels["cb" + name[1:]] = level
        elif re.fullmatch(r"c\d", name):
            levels[name] = level
    return levels


# The IP's blocks from the reference to ctrl, with the bias block, as the settling and pump transfer runs hold them.
# The calibration ring passes the reference to the DTC, so its pass gate is in every path that places ref_d.
REFERENCE_PATH = (
    "xrefbuf ref_in ref_clk vdd vss refbuf",
    "xdtc_ring ref_clk dtc_ring ref_d dtc_in cal_clk vdd vss dtc_ring",
    "xdtc dtc_in ref_d c0 c1 c2 c3 c4 c5 c6 c7 vdd vss dtc",
    "xpfd ref_d div_clk up upb dn dnb early vdd vss pfd",
    "xcp up upb dn dnb ibias preset vmid ctrl vdd vss cp",
    "xlf ctrl vss lf",
    "xbias en ref_clk vstep icp0 icp1 icp2 icp3 ibias ivco vmid vdd vss bias",
)


def pump_transfer(vdd, bias_state, control, code, delay0, lsb, bench, icp_code, ring_period):
    """Charge that the detector and pump put into the filter in each reference cycle against the phase error,
    with the settling run's own edges: ref_d from the reference buffer, the calibration ring's pass gate
    and the DTC, fb from the edge source's
    output buffer.

    fb runs open loop at the reference rate and moves by TRANSFER_PATTERN
    against ref_d. A line through charge against error over the cycles after
    the warm-up gives the gain (A) and the error at which the pump's net charge
    is zero. Also returns the detector's delay from the later input edge to the
    later of up and dn, and the reset pulse.

    bias_state holds the bias block, reference buffer and pump's node voltages
    (xbias., xrefbuf., ibias, ivco, vmid and the reference's nodes) settled
    with the reference running, read at REF_START's phase of the reference and
    with this icp_code. Any such state will do. The pump's own nodes are left
    to the operating point. control is where ctrl and the filter start,
    delay0 and lsb place ref_d for the code, and ring_period is the ring's
    period over which ctrl's ripple is averaged. The bench's cells must hold
    dtc_ring as well as the blocks of REFERENCE_PATH.
    """
    cycles = len(TRANSFER_PATTERN)
    stop = REF_START + cycles * PERIOD + STOP_OFFSET
    ref_d = REF_START + delay0 + code * lsb
    base = -FREF * (ref_d + TRANSFER_CENTRE - TRANSFER_BUFFER)
    if not 0.55 < base % 1 < 0.95:
        raise spice.SimulationFailed(f"fb would start at phase {base % 1:.3f}, with fb high")
    points = [f"0 {base:.9f}"]
    for index in range(1, cycles):
        change = REF_START + index * PERIOD - PERIOD / 4
        points += [f"{change - 50e-12:.6e} {base - FREF * TRANSFER_PATTERN[index - 1]:.9f}",
                   f"{change + 50e-12:.6e} {base - FREF * TRANSFER_PATTERN[index]:.9f}"]
    node = filter_node()
    deck = [
        "* pump transfer with the settling run's edges", spice.preamble(), supplies(vdd, reference_edges(stop)),
        control_input("en", [(0, vdd)]), control_input("preset", [(0, 0)]), bias_inputs(vdd, icp_code),
        static_bits("c", code, 8, vdd),
        ".subckt fb_source fb vdd vss",
        f"Voffset offset vss pwl({' '.join(points)})",
        f"Bphase phase vss V={{{FREF}*time + v(offset)}}",
        guard(), EDGE_BUFFER,
        ".ends fb_source",
        "xfb div_clk vdd vss fb_source",
        *REFERENCE_PATH, ring_open(),
        ring_mirror(),
        *(f"Cwire_{net} {net} vss {{cwire}}" for net in
          ("ref_clk", "dtc_in", "ref_d", "up", "upb", "dn", "dnb", "early", "ibias", "ivco", "vmid", "ctrl", "div_clk")),
        spice.initial_conditions({k: v for k, v in (reference_rest(vdd) | bias_state).items()
                                    if not k.startswith("xcp.")}),
        f".ic v(ctrl)={control:.6f} v(xlf.{node})={control:.6f}",
        # Newton's operating point for the DTC and detector at ff came and went with a shift of fb's phase
        # by 0.003 of a cycle, so both are held at rest while ngspice finds it
        spice.initial_conditions({k: v for k, v in dtc_rest(vdd, code).items()
                                    if k.startswith(("xdtc.", "xdtc_ring.")) or k in ("ref_d", "dtc_in", "dtc_ring")}),
        f".ic v(up)=0 v(dn)=0 v(upb)={vdd:g} v(dnb)={vdd:g} v(div_clk)=0",
        f".option chgtol={TRANSFER_CHGTOL:g} trtol={TRANSFER_TRTOL} klu",
        f".save v(ref_d) v(div_clk) v(ctrl) v(xlf.{node}) v(up) v(dn)",
        ".control",
        f"tran 1p {stop:.6e} 0 {TRANSFER_STEP:.3e}",
        f"wrdata pump_transfer.txt v(ref_d) v(div_clk) v(ctrl) v(xlf.{node}) v(up) v(dn)",
        "quit", ".endc"]
    spice.run("\n".join(deck), "loop_pump_transfer", minutes=20)

    t, (ref_wave, fb_wave, ctrl, inner, up, dn) = waves("pump_transfer", ["ref_d", "div_clk", "ctrl", node, "up", "dn"])
    ref_edges = measure.edges(t, ref_wave, vdd / 2)
    ref_edges = ref_edges[ref_edges > REF_START]
    fb_edges = measure.edges(t, fb_wave, vdd / 2)
    errors = measure.phase_errors(ref_edges, fb_edges)
    parts = filter_parts(bench)
    charges = cycle_charges(t, ctrl, inner, ref_edges, parts["r"], parts["c2"], ring_period)
    count = min(charges.size, errors.size, cycles)
    if count < cycles - 1:
        raise spice.SimulationFailed(f"pump transfer: {count} cycles of charge, need {cycles - 1}")
    used = slice(TRANSFER_WARM_UP, count)
    slope, intercept = np.polyfit(errors[used], charges[used], 1)
    if not slope < 0:
        raise spice.SimulationFailed(f"pump transfer: the charge rises with fb's lag ({slope * 1e3:.3g} fC/ps)")

    # Detector delay and reset pulse, from up and dn around each pair of input edges
    up_rises, dn_rises = measure.edges(t, up, vdd / 2), measure.edges(t, dn, vdd / 2)
    up_falls, dn_falls = (measure.edges(t, wave, vdd / 2, rising=False) for wave in (up, dn))
    delays, pulses = [], []
    for reference, feedback in zip(ref_edges[used], fb_edges[np.searchsorted(fb_edges, ref_edges[used] - PERIOD / 2)]):
        later = max(reference, feedback)
        window = (later - PERIOD / 4, later + PERIOD / 4)
        rises = [edges[(edges > window[0]) & (edges < window[1])] for edges in (up_rises, dn_rises)]
        falls = [edges[(edges > window[0]) & (edges < window[1])] for edges in (up_falls, dn_falls)]
        if any(edges.size != 1 for edges in rises + falls):
            raise spice.SimulationFailed(f"pump transfer: up and dn do not pulse once each near {later * 1e9:.3f} ns")
        delays.append(max(rises[0][0], rises[1][0]) - later)
        pulses.append(min(falls[0][0], falls[1][0]) - max(rises[0][0], rises[1][0]))
    return {"gain": -float(slope), "offset": float(-intercept / slope), "delay": float(np.mean(delays)),
            "reset_pulse": float(np.mean(pulses)),
            "residual": float(np.std(charges[used] - (slope * errors[used] + intercept)))}


# A gentle edge, squared by two inverters of our own: a steep B-source edge into a kit cell's parasitic
# network stalled ngspice's time step.
EDGE_BUFFER = """Bout raw vss V={vdd/2*(1+tanh(10*sin(6.283185307179586*v(phase))))}
Rout raw buffered 200
Nbuffer1n inverted buffered vss vss nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07
Nbuffer1p inverted buffered vdd vdd pmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07
Cinverted inverted vss {cwire}
Nbuffer2n fb inverted vss vss nmos_lvt l=20n nfin=6 asej=4.374e-15 adej=4.374e-15 psej=3.24e-07 pdej=3.24e-07
Nbuffer2p fb inverted vdd vdd pmos_lvt l=20n nfin=6 asej=4.374e-15 adej=4.374e-15 psej=3.24e-07 pdej=3.24e-07"""


def guard():
    """The guard node of an edge source whose phase node is phase."""
    return (f"Bguard guard vss V={{max(0, 1 - (sin(6.283185307179586*(v(phase)-{GUARD_DELAY * FREF:.6f}))"
            f"/{np.sin(2 * np.pi * FREF * GUARD_HALF_WIDTH):.6f})^2)^3 * sin(6.283185307179586*time/{GUARD_PERIOD:g})}}\n"
            "Cguard guard vss {10e-15*cap_scale}")


def filter_parts(bench):
    """The loop filter's resistor, C1 (in series with it) and C2 (at out) at this corner, from circuits/lf.sp."""
    node = filter_node()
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
        elif "vss" in words[1:3] and "out" in words[1:3]:
            values["c2"] = value
        elif "vss" in words[1:3] and node in words[1:3]:
            values["c1"] = value
    if set(values) != {"r", "c1", "c2"}:
        raise spice.SimulationFailed(f"circuits/lf.sp: found {sorted(values)}, need its resistor, C1 and C2")
    return values


def ring_mean(t, wave, at, period):
    """Mean of a wave over one ring period centred on a time."""
    inside = (t >= at - period / 2) & (t <= at + period / 2)
    return np.trapezoid(wave[inside], t[inside]) / (t[inside][-1] - t[inside][0])


def cycle_charges(t, ctrl, inner, ref_d_edges, resistor, c2, period_vco):
    """Net charge into the filter in each reference cycle, from a quarter period before ref_d to 3/4 after.

    ctrl carries the ring's ripple (three times a ring period, about 0.2 mV
    peak to peak, 0.8 fC on C2), so we take it at each end of the window as
    its mean over one ring period. A point sample follows the ripple's phase,
    which the planted lead shifts, and gave the lead cycle the wrong sign."""
    charges = []
    for edge in ref_d_edges[ref_d_edges + 3 * PERIOD / 4 + period_vco < t[-1]]:
        begin, end = edge - PERIOD / 4, edge + 3 * PERIOD / 4
        inside = (t >= begin) & (t <= end)
        through_r = np.trapezoid((ctrl[inside] - inner[inside]) / resistor, t[inside])
        charges.append(through_r + c2 * (ring_mean(t, ctrl, end, period_vco) - ring_mean(t, ctrl, begin, period_vco)))
    return np.array(charges)
