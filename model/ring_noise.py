"""Phase noise of the free-running ring from its impulse sensitivity and device noise (estimate)."""

import math
import re
from pathlib import Path

import numpy as np

from model import bias, measure, ring, spice

BAND = 8
CONTROL = 0.335

# Kicks into a ring node and into the ring's supply node vring, each a 2 ps
# triangle two cycles apart. Kick k lands at phase k x 0.618 of a
# cycle (modulo 1), so any number of kicks covers the cycle evenly. Against
# three cycles apart, two moved L(1 MHz) by 0.007 dB and gamma_dc from 0.635
# to 0.629 at tt and cut the kick run by about 30%.
RING_KICKS = 20
SUPPLY_KICKS = 12
CHARGE = 5e-15
KICK_WIDTH = 2e-12
CYCLES_BETWEEN = 2
GOLDEN = 0.618034

# The run goes on for this many cycles after the last kick, so that every edge series has its
# recovery (RECOVERY) and two more cycles after it
TAIL_CYCLES = 5
HARMONICS = 5

# A first run, with the bias block and the vco's filter started from their
# held operating point, settles for 4 ns and measures the period, and the
# kick run starts from its node voltages. Both starts go through an
# operating point with the nodes held, not uic, because uic leaves the
# devices' internal nodes at 0 V and the ring then needs 2 ns to recover.
# The kicks still wait 1 ns, and three clean cycles after that give the
# period, power and bias points for .noise. The first run only has to place
# the kicks, so it takes steps of up to 2 ps.
SETTLE = 4e-9
SETTLE_STEP = 2e-12
RESTART = 1e-9
CLEAN_CYCLES = 3
STEP = 0.8e-12

# The vco's filter node is free in the kick run. Against Nf's gm/ID under 25 and
# a ring current sensitivity under 1, 100 uV of drift in its mean moves the
# ring by 0.25% at most.
HOLD_DRIFT = 100e-6

# An edge within this many cycles after a kick is left out of the fit,
# because the node's amplitude is still recovering.
RECOVERY = 1.3

# The noise run's operating points dominate its time, since Ncomp's node on the free filter sends
# Newton through gmin stepping at every point. Twelve points of the cycle serve, because the header's
# noise and vring's sensitivity change little over it.
PHASES = 12
NOISE_GRID = "dec 5 1e3 1e10"
OFFSETS = np.logspace(3, 9, 61)
FOM_AT = 1e6

RING_NODES = ("n1", "n2", "n3")

# The pull-up of n1 is followed on its own, because its current flows from
# vring into n1. The header's devices are found in the netlist.
PULL_UP = "nrp1"

# The bias block feeds ivco from its held operating point (see bias.settled)
BIAS_ICP = 8


class RingNoise:
    """L(f) of the free-running ring as a ratio, with its carrier (Hz) and supply power (W). An estimate."""

    def __init__(self, f0, power, offsets, level, white, details):
        self.f0 = f0
        self.power = power
        self.offsets = np.asarray(offsets, dtype=float)
        self.level = np.asarray(level, dtype=float)
        self.white = np.asarray(white, dtype=float)
        self.details = details

    def __call__(self, offset):
        return l_of_f(offset, self.offsets, self.level)

    def dbc(self, offset):
        return 10 * np.log10(self(offset))

    @property
    def fom_osc(self):
        return fom_osc(self.dbc(FOM_AT), self.f0, self.power)

    def part_dbc(self, name, offset):
        """L(f) of one group of sources alone (node, pull_up, fixed or control), in dBc/Hz."""
        return 10 * np.log10(l_of_f(offset, self.offsets, self.details["parts"][name]))


def l_of_f(offset, offsets, level):
    """L(f) as a ratio (not dB) by log-log interpolation of the table, -20 dB/dec above it and -30 below."""
    offset = np.asarray(offset, dtype=float)
    if np.any(offset <= 0):
        raise measure.MeasureError("offset frequencies must be positive")
    logs = np.interp(np.log10(offset), np.log10(offsets), np.log10(level))
    above = np.log10(level[-1]) - 2 * (np.log10(offset) - np.log10(offsets[-1]))
    below = np.log10(level[0]) - 3 * (np.log10(offset) - np.log10(offsets[0]))
    logs = np.where(offset > offsets[-1], above, np.where(offset < offsets[0], below, logs))
    return 10 ** logs


def fom_osc(l_dbc, f0, power):
    """FoM_osc in dB from L at 1 MHz (dBc/Hz), the carrier (Hz) and the power (W)."""
    if not (f0 > 0 and power > 0):
        raise measure.MeasureError("carrier and power must be positive")
    return l_dbc + 20 * math.log10(FOM_AT / f0) + 10 * math.log10(power / 1e-3)


# ISF to phase noise

def phase_noise(offsets, sensitivity, white, low, nodes=1):
    """L(f) from the ISF rule, summed over equal nodes.

    sensitivity is h = Gamma / q_max (rad/C) at the bias phases, white the
    current noise (A^2/Hz) near the carrier there, and low[phase][offset]
    the noise above that level at each offset (flicker, and anything below
    a pole of the bias). The white term is the mean of h^2 i^2 over the
    cycle. The low-frequency term is the square of the mean of h sqrt(i^2),
    the dc value of the effective ISF.
    """
    sensitivity = np.asarray(sensitivity, dtype=float)
    white = np.asarray(white, dtype=float)
    low = np.asarray(low, dtype=float)
    offsets = np.asarray(offsets, dtype=float)
    if sensitivity.ndim != 1 or sensitivity.shape != white.shape:
        raise measure.MeasureError("sensitivity and white noise must be given at the same phases")
    if low.shape != (sensitivity.size, offsets.size):
        raise measure.MeasureError(f"low-frequency noise must be {sensitivity.size} phases by {offsets.size} offsets")
    if not (np.all(np.isfinite(sensitivity)) and np.all(np.isfinite(white)) and np.all(np.isfinite(low))):
        raise measure.MeasureError("sensitivity or noise holds non-finite values")
    if np.any(white < 0) or np.any(low < 0) or np.any(offsets <= 0):
        raise measure.MeasureError("noise densities and offsets must not be negative")
    white_term = np.mean(sensitivity ** 2 * white)
    low_term = np.mean(sensitivity[:, None] * np.sqrt(low), axis=0) ** 2
    return nodes * (white_term + low_term) / (2 * (2 * np.pi * offsets) ** 2)


def fourier_fit(phases, values, harmonics=HARMONICS):
    """Coefficients [a0, a1, b1, a2, b2, ...] of a least-squares Fourier series over phase in cycles."""
    phases = np.asarray(phases, dtype=float)
    values = np.asarray(values, dtype=float)
    if phases.shape != values.shape or phases.ndim != 1:
        raise measure.MeasureError("phases and values must match")
    if phases.size < 2 * harmonics + 2:
        raise measure.MeasureError(f"{phases.size} points are too few for {harmonics} harmonics")
    if not (np.all(np.isfinite(phases)) and np.all(np.isfinite(values))):
        raise measure.MeasureError("phases or values hold non-finite values")
    basis = fourier_basis(phases, harmonics)
    coefficients, *_ = np.linalg.lstsq(basis, values, rcond=None)
    return coefficients


def fourier_basis(phases, harmonics):
    columns = [np.ones_like(phases)]
    for order in range(1, harmonics + 1):
        columns += [np.cos(2 * np.pi * order * phases), np.sin(2 * np.pi * order * phases)]
    return np.column_stack(columns)


def fourier_value(coefficients, phases):
    harmonics = (len(coefficients) - 1) // 2
    return fourier_basis(np.asarray(phases, dtype=float), harmonics) @ coefficients


def rms_and_dc(coefficients):
    """rms and dc value of a Fourier series."""
    dc = coefficients[0]
    return math.sqrt(dc ** 2 + np.sum(np.asarray(coefficients[1:]) ** 2) / 2), dc


def largest_gap(phases):
    ordered = np.sort(np.mod(phases, 1))
    return float(np.max(np.diff(np.concatenate([ordered, [ordered[0] + 1]]))))


def cubic_corner(offsets, level, plateau=(1e6, 1e8)):
    """Highest offset below the 1/f^2 plateau at which L(f) f^2 lies 3 dB over the plateau, 0 if none."""
    offsets = np.asarray(offsets, dtype=float)
    scaled = np.asarray(level, dtype=float) * offsets ** 2
    inside = (offsets >= plateau[0]) & (offsets <= plateau[1])
    if not np.any(inside):
        raise measure.MeasureError("no offsets on the 1/f^2 plateau")
    floor = np.min(scaled[inside])
    below = offsets <= offsets[inside][np.argmin(scaled[inside])]
    raised = np.flatnonzero(below & (scaled >= 2 * floor))
    if raised.size == 0:
        return 0.0
    index = raised[-1]
    if index + 1 >= offsets.size:
        return float(offsets[index])

    # crossing of 3 dB, interpolated on log scales
    ratio = np.log10(scaled[index:index + 2] / floor)
    logs = np.log10(offsets[index:index + 2])
    return float(10 ** (logs[0] + (math.log10(2) - ratio[0]) * (logs[1] - logs[0]) / (ratio[1] - ratio[0])))


# Kick times to phase steps

def kick_steps(series, kicks, period, recovery=RECOVERY):
    """Edge shift (s) caused by each kick, from one least-squares fit of every edge.

    series is a list of edge-time arrays (each one node and direction). Each
    edge is modelled as its series' offset plus n T, a slow cubic drift of the
    ring's settling, and the sum of the steps of the kicks before it. Edges
    within `recovery` cycles after a kick are left out. Returns the steps and
    the rms residual of the fit.
    """
    kicks = np.asarray(kicks, dtype=float)
    if kicks.ndim != 1 or kicks.size == 0 or np.any(np.diff(kicks) <= 0):
        raise measure.MeasureError("kick times must be a rising list")
    rows, times = [], []
    start, stop = kicks[0] - 4 * period, None
    span_mid = (kicks[0] + kicks[-1]) / 2
    span = max(kicks[-1] - kicks[0], period)
    count = len(series)
    for index, edges in enumerate(series):
        edges = np.asarray(edges, dtype=float)
        edges = edges[edges > start]
        if edges.size < 3:
            raise measure.MeasureError(f"edge series {index} has {edges.size} edges after the first kick")
        if np.any(np.diff(edges) < 0.5 * period) or np.any(np.diff(edges) > 1.5 * period):
            raise measure.MeasureError(f"edge series {index} misses or doubles a cycle")
        for number, edge in enumerate(edges):
            since = edge - kicks
            if np.any((since > 0) & (since < recovery * period)):
                continue
            row = np.zeros(count + 3 + kicks.size)
            row[index] = 1
            row[count] = number
            tau = (edge - span_mid) / span
            row[count + 1] = tau ** 2
            row[count + 2] = tau ** 3
            row[count + 3:] = since > 0
            rows.append(row)
            times.append(edge)
        stop = edges[-1] if stop is None else min(stop, edges[-1])
    if stop is None or stop < kicks[-1] + (recovery + 2) * period:
        raise measure.MeasureError("the run ends before the last kick's edges settle")
    rows, times = np.array(rows), np.array(times)
    if np.linalg.matrix_rank(rows) < rows.shape[1]:
        raise measure.MeasureError("some kick has no edges between it and the next")
    solution, *_ = np.linalg.lstsq(rows, times, rcond=None)
    residual = times - rows @ solution
    return solution[count + 3:], float(np.sqrt(np.mean(residual ** 2)))


def kick_phases(kicks, rising, period):
    """Phase in cycles of each kick's centre after the last rising edge of the reference node before it."""
    rising = np.asarray(rising, dtype=float)
    phases = []
    for kick in kicks:
        before = rising[rising <= kick]
        if before.size == 0:
            raise measure.MeasureError(f"no reference edge before the kick at {kick:.4g} s")
        phases.append((kick - before[-1]) / period)
    return np.mod(phases, 1)


# Decks

def kick_times(count, first, period, start_number=0):
    """Kicks CYCLES_BETWEEN cycles apart, kick k at phase k x GOLDEN after a rising edge at `first`."""
    numbers = start_number + np.arange(count)
    return first + (numbers * CYCLES_BETWEEN + np.mod(numbers * GOLDEN, 1)) * period


def kick_source(name, node, times, charge):
    peak = 2 * charge / KICK_WIDTH
    points = ["0 0"]
    for time in times:
        points += [f"{time - KICK_WIDTH / 2:.6e} 0", f"{time:.6e} {peak:.6g}", f"{time + KICK_WIDTH / 2:.6e} 0"]
    return f"I{name} 0 {node} pwl({' '.join(points)})"


def vco_elements(netlist):
    """(name, nodes) of every device and resistor in the vco subcircuit of a netlist, in lower case."""
    match = re.search(r"(?ims)^\.subckt\s+vco\s.*?^\.ends", netlist)
    if not match:
        raise measure.MeasureError("the netlist has no vco subcircuit")
    found = []
    for line in match.group(0).splitlines()[1:]:
        words = line.split("$")[0].lower().split()
        if words and words[0][0] in "nr":
            found.append((words[0], words[1:5] if words[0][0] == "n" else words[1:3]))
    return found


def header_devices(netlist):
    """ngspice's names of the vco's devices that feed vring, split into the fixed-current path (diode,
    filter, fast start, header legs and step) and the fine control on ctrl. Nothing that touches a ring
    node is among them."""
    groups = {"fixed": [], "control": []}
    for name, nodes in vco_elements(netlist):
        if set(nodes) & set(RING_NODES) or "out" in nodes:
            continue
        group = "control" if name[0] == "n" and nodes[1] == "ctrl" else "fixed"
        groups[group].append(f"{name[0]}.xvco.{name}")
    if not groups["control"] or not any(name == "n.xvco.nd" for name in groups["fixed"]):
        raise measure.MeasureError("the vco has no diode Nd or no device on ctrl feeding vring")
    return groups


def fixture(vdd, band, control, netlist, point, loaded=True):
    """The ring as the ring bench runs it, fed by the bias block from its held operating point, with
    the bench's resistors noiseless."""
    lines = [spice.preamble(), spice.BIAS_NEWTON,
             f"Vsupply vddring 0 {vdd}", f"Vload vddload 0 {vdd}", f"Vbias vdd 0 {vdd}", "Vss vss 0 0",
             *bias.block_lines(vdd, point.icp, point.vstep, bias.held_reference(vdd), point.injected, replica=True),
             f"Vctrl ctrlsource 0 {control}",
             "Rctrl ctrlsource ctrl 300 noisy=0",
             "Cctrl ctrl 0 20f"]

    # The bench's own resistors are noiseless, so .noise sees the ring alone
    for bit in range(4):
        lines += [f"Vb{bit} b{bit}source 0 {vdd if band >> bit & 1 else 0}",
                  f"Rb{bit} b{bit}source b{bit} {{1000*res_scale}} noisy=0",
                  f"Cb{bit} b{bit} vss {{cwire}}"]
    lines += ["Vstep stepsource 0 0", "Rstepup stepsource stepup 1000 noisy=0", "Rstepdown stepsource stepdown 1000 noisy=0"]
    lines += ["Xvco ctrl b0 b1 b2 b3 stepup stepdown ivco out vddring vss vco", ring.load(netlist) if loaded else ""]
    return lines


def settle_deck(vdd, band, control, netlist, nodes, point, start):
    """From an operating point with the bias block, ivco and the vco's filter and timer held where the held
    bias block with the header copy has them, and one ring node high. uic would start the devices' internal
    nodes at 0 V, and their first step kicked the filter node by 2 mV at ff on the first header."""
    lines = [f"* ring settling, band {band}, ctrl {control} V"]
    lines += fixture(vdd, band, control, netlist, point)
    lines += [spice.initial_conditions({**start, "xvco.n2": vdd}),
              ".control",
              f"tran {SETTLE_STEP:g} {SETTLE:.6e} 0 {SETTLE_STEP:g}",
              *spice.snapshot_lines(nodes, "settled.txt"),
              "wrdata settle.txt v(xvco.n1) v(xvco.hold)",
              "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def kick_deck(vdd, band, control, netlist, point, state, ring_kicks, supply_kicks, stop):
    lines = [f"* ring impulse sensitivity, band {band}, ctrl {control} V"]
    lines += fixture(vdd, band, control, netlist, point)
    lines += [kick_source("kickring", "xvco.n1", ring_kicks, CHARGE),
              kick_source("kicksupply", "xvco.vring", supply_kicks, CHARGE),
              spice.initial_conditions(state),
              ".control",
              "save xvco.n1 xvco.n2 xvco.n3 xvco.vring xvco.hold vsupply#branch vbias#branch",
              f"tran {STEP:g} {stop:.6e} 0 {STEP:g}",
              "let supply = -vsupply#branch",
              "let biassupply = -vbias#branch",
              "wrdata kicks.txt v(xvco.n1) v(xvco.n2) v(xvco.n3) v(xvco.vring) supply v(xvco.hold) biassupply",
              "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def noise_deck(vdd, band, control, netlist, points, state, point, header):
    """One .noise for each bias point with the ring nodes and vring held, output the current of a holding source.

    Each analysis lists the contributions of its devices, so the pull-up of
    n1 and the header's groups can be told apart. The bias block's own
    devices are in no group, because the model carries them on their own line.
    """
    first = points[0]
    held = {f"xvco.{name}" for name in ("n1", "n2", "n3", "vring")}
    lines = [f"* ring device noise at {len(points)} points of the cycle"]

    # The loads go, because their noise never reaches the held nodes and the
    # divider's dynamic latch left Newton without an operating point at some
    # bias points. Newton also found none at ff from its own start (singular
    # at the ivco diode), so the ring's free nodes start from the settled ring.
    # Newton fails from the nodesets at every bias point and goes on to gmin stepping, which finds the point,
    # so the deck skips Newton's 500 iterations and starts with gmin stepping
    lines += [f"{line} noopiter" if line == spice.BIAS_NEWTON else line
              for line in fixture(vdd, band, control, netlist, point, loaded=False)]
    free = {node: value for node, value in state.items()
            if node.lower() not in held and (node.lower().startswith(("xvco.", "xbias.")) or node.lower() == "ivco")}
    lines += [line.replace(".ic ", ".nodeset ", 1) for line in spice.initial_conditions(free).splitlines()]
    lines += [f"Vhold1 xvco.n1 0 dc {first['n1']:.6f} ac 1",
              f"Vhold2 xvco.n2 0 dc {first['n2']:.6f}",
              f"Vhold3 xvco.n3 0 dc {first['n3']:.6f}",
              f"Vholdring xvco.vring 0 dc {first['vring']:.6f}",
              "Hsense1 sense1 0 Vhold1 1",
              "Hsensering sensering 0 Vholdring 1",
              ".control"]
    node_vectors = " ".join(["onoise_spectrum", f"onoise_n.xvco.{PULL_UP}"])
    header_vectors = " ".join(f"onoise_{device}" for device in header)
    for index, point in enumerate(points):
        lines += [f"alter vhold1 dc={point['n1']:.6f}", f"alter vhold2 dc={point['n2']:.6f}",
                  f"alter vhold3 dc={point['n3']:.6f}", f"alter vholdring dc={point['vring']:.6f}",
                  f"noise v(sense1) vhold1 {NOISE_GRID} 1",
                  f"setplot noise{4 * index + 1}",
                  f"wrdata noise_node_{index:02d}.txt {node_vectors}",
                  f"noise v(sensering) vhold1 {NOISE_GRID} 1",
                  f"setplot noise{4 * index + 3}",
                  f"wrdata noise_header_{index:02d}.txt {header_vectors}"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# Measurement

def hold_drift(t, hold, first, last):
    """Change of a node's mean between two windows (each a (start, stop) pair), in V."""
    means = [measure.mean_power(t, hold, 1.0, *window) for window in (first, last)]
    return abs(means[1] - means[0])


def cycle_points(t, nodes, threshold, start, stop, count):
    """Node voltages at `count` equal phases of the last whole cycle of n1 in [start, stop]."""
    rising = measure.edges(t, nodes["n1"], threshold)
    rising = rising[(rising > start) & (rising < stop)]
    if rising.size < 2:
        raise measure.MeasureError("no whole cycle of the ring before the first kick")
    begin, end = rising[-2], rising[-1]
    points = []
    for phase in np.arange(count) / count:
        moment = begin + phase * (end - begin)
        points.append({name: float(np.interp(moment, t, values)) for name, values in nodes.items()})
    return points


def read_spectra(path, columns):
    """Noise densities (A^2/Hz) that wrdata wrote, one array for each column."""
    frequency, densities = spice.read_table(path, columns)
    return frequency, [density ** 2 for density in densities]


def split_noise(frequency, rows, carrier, offsets):
    """White level at the carrier and the low-frequency excess at each offset, for each bias point."""
    rows = np.asarray(rows, dtype=float)
    logs = np.log10(frequency)
    white = np.array([10 ** np.interp(np.log10(carrier), logs, np.log10(np.maximum(row, 1e-300))) for row in rows])
    excess = np.clip(rows - white[:, None], 0, None)
    return white, np.array([np.interp(np.log10(offsets), logs, row) for row in excess])


def estimate(band=BAND, control=CONTROL, point=None):
    """Run the kicks and the noise at the corner that signoff sets and return a RingNoise.

    point is the bias block's bias.Settled operating point, found here when not given."""
    bench = spice.corner()
    vdd = bench["vdd"]
    netlist = Path(spice.environment("SIGNOFF_NETLIST")).read_text()
    place = spice.folder()
    header = header_devices(netlist)
    point = point or bias.settled(BIAS_ICP, 0)
    start = bias.held_state(point)

    # Settling run: period and node voltages to start the kicks from
    body = "\n".join(fixture(vdd, band, control, netlist, point))
    names = spice.node_names(f"* ring nodes\n{body}", "ring_nodes")
    start = {node: volts for node, volts in start.items() if node in {name.lower() for name in names}}
    for table in ("settle.txt", "settled.txt", "kicks.txt"):
        (place / table).unlink(missing_ok=True)
    spice.run(settle_deck(vdd, band, control, netlist, names, point, start), "ring_settle")
    state = spice.read_snapshot(place / "settled.txt", names)
    t, (n1, _) = spice.read_table(place / "settle.txt", 2)
    late = t > SETTLE / 2
    rising = measure.edges(t, n1, (n1[late].min() + n1[late].max()) / 2)
    rising = rising[rising > SETTLE / 2]
    if rising.size < 4:
        raise measure.MeasureError("the ring made fewer than three cycles in the second half of its settling")
    guess = float(np.mean(np.diff(rising[-4:])))

    # Kick run, its rising edges of n1 expected where the settling run's would fall
    edge = rising[-1] - SETTLE
    first = edge + math.ceil((RESTART + CLEAN_CYCLES * guess - edge) / guess) * guess
    ring_kicks = kick_times(RING_KICKS, first + guess, guess)
    supply_kicks = kick_times(SUPPLY_KICKS, first + guess, guess, RING_KICKS)
    stop = supply_kicks[-1] + TAIL_CYCLES * guess
    spice.run(kick_deck(vdd, band, control, netlist, point, state, ring_kicks, supply_kicks, stop), "ring_kicks")
    t, (n1, n2, n3, vring, supply, hold, bias_supply) = spice.read_table(place / "kicks.txt", 7)
    if t[-1] < stop * 0.999:
        raise spice.SimulationFailed(f"ring_kicks stopped at {t[-1]:.4g} s, short of {stop:.4g} s")


    # Clean cycles ahead of the first kick: carrier, power and bias points
    quiet = ring_kicks[0] - KICK_WIDTH
    clean = (t > RESTART) & (t < quiet)
    threshold = (n1[clean].min() + n1[clean].max()) / 2
    nodes = {"n1": n1, "n2": n2, "n3": n3, "vring": vring}
    points = cycle_points(t, nodes, threshold, RESTART, quiet, PHASES)
    rising = measure.edges(t, n1, threshold)
    settled = rising[(rising > RESTART) & (rising < quiet)]
    if settled.size < CLEAN_CYCLES:
        raise measure.MeasureError(f"fewer than {CLEAN_CYCLES - 1} clean cycles ahead of the first kick")
    period = (settled[-1] - settled[0]) / (settled.size - 1)
    power = measure.mean_power(t, supply, vdd, settled[0], settled[-1])
    bias_power = measure.mean_power(t, bias_supply, vdd, settled[0], settled[-1])

    # The filter node is free, so its mean over whole cycles must not wander from the clean cycles to the
    # run's end
    drift = hold_drift(t, hold, (settled[0], settled[-1]), (t[-1] - CLEAN_CYCLES * period, t[-1]))
    if drift > HOLD_DRIFT:
        raise measure.MeasureError(f"the vco's filter node moved {drift * 1e6:.0f} uV over the kick run")

    # q_max is taken as the charge that the supply gives one stage in a
    # cycle. It only scales Gamma for the report, since L(f) uses h itself.
    charge_swing = power / vdd * period / 3

    # Edge shifts of every kick
    series = []
    for values in (n1, n2, n3):
        series += [measure.edges(t, values, threshold, rising=True),
                   measure.edges(t, values, threshold, rising=False)]
    kicks = np.concatenate([ring_kicks, supply_kicks])
    steps, residual = kick_steps(series, kicks, period)
    if np.max(np.abs(steps)) < 10 * residual:
        raise measure.MeasureError(f"kicks moved the edges by at most {np.max(np.abs(steps)) * 1e15:.1f} fs, "
                                   f"against {residual * 1e15:.1f} fs of fit residual")
    sensitivity = -2 * np.pi * steps / period / CHARGE
    phases = kick_phases(kicks, rising, period)
    fits = {}
    for name, chosen in (("ring", slice(0, RING_KICKS)), ("supply", slice(RING_KICKS, None))):
        if largest_gap(phases[chosen]) > 0.2:
            raise measure.MeasureError(f"{name} kicks leave a gap of {largest_gap(phases[chosen]):.2f} cycles")
        fits[name] = fourier_fit(phases[chosen], sensitivity[chosen], min(HARMONICS, (len(phases[chosen]) - 2) // 2))

    # Device noise at the bias points
    devices = header["fixed"] + header["control"]
    spice.run(noise_deck(vdd, band, control, netlist, points, state, point, devices), "ring_noise")
    node_rows, pull_up_rows, fixed_rows, control_rows = [], [], [], []
    for index in range(PHASES):
        frequency, (total, pull_up) = read_spectra(place / f"noise_node_{index:02d}.txt", 2)
        node_rows.append(np.clip(total - pull_up, 0, None))
        pull_up_rows.append(pull_up)
        header_frequency, spectra = read_spectra(place / f"noise_header_{index:02d}.txt", len(devices))
        if not np.allclose(header_frequency, frequency):
            raise measure.MeasureError("the two noise analyses ran on different frequencies")
        fixed_rows.append(np.sum(spectra[:len(header["fixed"])], axis=0))
        control_rows.append(np.sum(spectra[len(header["fixed"]):], axis=0))

    # Three groups of sources, each with the sensitivity of the nodes its
    # current flows between. The pull-up's current leaves vring for n1, so
    # it sees the difference of the two; by symmetry each stage's own devices
    # add the same as those of n1.
    bias_phases = np.arange(PHASES) / PHASES
    node_h = fourier_value(fits["ring"], bias_phases)
    supply_h = fourier_value(fits["supply"], bias_phases)
    groups = {"node": (node_h, node_rows, len(RING_NODES)),
              "pull_up": (node_h - supply_h, pull_up_rows, len(RING_NODES)),
              "fixed": (supply_h, fixed_rows, 1),
              "control": (supply_h, control_rows, 1)}
    carrier = 1 / period
    parts, white_parts = {}, {}
    for name, (weight, rows, count) in groups.items():
        white, low = split_noise(frequency, rows, carrier, OFFSETS)
        parts[name] = phase_noise(OFFSETS, weight, white, low, count)
        white_parts[name] = phase_noise(OFFSETS, weight, white, np.zeros_like(low), count)
    level = sum(parts.values())
    white_l = sum(white_parts.values())

    gamma_rms, gamma_dc = rms_and_dc(fits["ring"] * charge_swing)
    supply_rms, supply_dc = rms_and_dc(fits["supply"] * charge_swing)
    flicker_corner = cubic_corner(OFFSETS, level)
    details = {
        "band": band, "control": control, "ivco": point.ivco_current, "hold_drift": drift,
        "bias_power": bias_power,
        "gamma_rms": gamma_rms, "gamma_dc": gamma_dc,
        "supply_gamma_rms": supply_rms, "supply_gamma_dc": supply_dc,
        "q_max": charge_swing, "fit_residual": residual,
        "kick_phases": phases, "sensitivity": sensitivity,
        "parts": parts, "flicker_corner": flicker_corner,
    }
    return RingNoise(1 / period, power, OFFSETS, level, white_l, details)


def summary(result):
    """Figures of a RingNoise for printing, each an estimate."""
    details = result.details
    at = 1e6
    return {
        "f0_ghz": result.f0 / 1e9,
        "power_mw": result.power * 1e3,
        "bias_power_mw": details["bias_power"] * 1e3,
        "ivco_ua": details["ivco"] * 1e6,
        "hold_drift_uv": details["hold_drift"] * 1e6,
        "l_1mhz_dbc": float(result.dbc(at)),
        **{f"l_{name}_1mhz_dbc": float(10 * np.log10(l_of_f(at, result.offsets, part)))
           for name, part in details["parts"].items()},
        "fom_osc_db": float(result.fom_osc),
        "gamma_rms": details["gamma_rms"],
        "gamma_dc": details["gamma_dc"],
        "supply_gamma_rms": details["supply_gamma_rms"],
        "supply_gamma_dc": details["supply_gamma_dc"],
        "q_max_fc": details["q_max"] * 1e15,
        "flicker_corner_mhz": details["flicker_corner"] / 1e6,
        "fit_residual_fs": details["fit_residual"] * 1e15,
        "l_table_dbc": {f"{offset:.3g}": float(10 * np.log10(value))
                        for offset, value in zip(result.offsets[::10], result.level[::10])},
    }

