"""Closed loop at one corner: settling run with a behavioural ring and divider, and ten cycles on transistors."""

import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
# The root goes first, since benches/model.py would hide the model package
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

from model import bias as bias_model, cosim, measure, spice  # noqa: E402
from model import edge, loop as loop_model  # noqa: E402
from model import pump_transfer as transfer  # noqa: E402
from model.pump_transfer import (  # noqa: E402
    FREF, PERIOD, REF_START, STOP_OFFSET, INVERTER, EDGE_BUFFER, REFERENCE_PATH, ring_open, ring_rest,
    reference_edges, supplies, control_input, static_bits, ring_mirror, filter_node, waves, dtc_rest, guard,
    filter_parts, cycle_charges)

N_INT = 23
FRAC = 19661
NF = N_INT + FRAC / 65536
FIT_CONTROLS = np.linspace(0.21, 0.46, 5)
PHASE_STEP = 100e-12
SETTLE_CYCLES = 80
LAST_CYCLES = 64
# The default chgtol (1e-14 C) is above every charge in these circuits, which
# left the step at its maximum through every edge, so the settling runs set
# their own. Its trtol of 4 instead of 7 keeps the step near 2 ps inside the
# divider guard (guard()). Between the reference's edges nothing switches and the
# error test sets the step, up to SETTLE_STEP.
SETTLE_STEP = 100e-12
SETTLE_TRTOL = 4

# The settling run itself takes 3e-17 C, which saves 16% of its time points at ff and 9% at ss and moved its
# phase errors by at most 0.32 ps. At 1e-16 C it stopped at ff (timestep too small). The pump transfer run
# keeps SETTLE_CHGTOL, the value it was checked with.
SETTLE_RUN_CHGTOL = 3e-17

# A long step that ran into a reference edge stopped the run (timestep too
# small). A second guard holds the step to about 5 ps from the start of each
# reference edge's ramp, rising and falling, through the DTC, detector, pump
# and the bias block's switches. Its window is wide because the guard is weak
# in its outer quarters.
REFERENCE_GUARD_PERIOD = 28e-12
REFERENCE_GUARD_BEFORE = 200e-12
REFERENCE_GUARD_AFTER = 500e-12

TRANSISTOR_CYCLES = 10
LEAD_CYCLE = 6
LEAD = 20e-12
LEAD_SHARE = 0.5
LEAD_SPREADS = 4
LOCK_LIMIT = 20e-12
TRANSISTOR_STEP = 2e-12

BIAS_SETTLE = 40 * PERIOD

# The bias run counts as settled when ivco, vmid and ibias, each averaged over a reference period, spread
# by less than this over its last BIAS_CHECK periods. 20 ppm of ivco moves the ring by under 0.01%. A run
# that is not settled goes on for BIAS_MORE periods at a time, since ivco slews for about 30 periods at ss
# and then creeps.
BIAS_SETTLED = 20e-6
BIAS_CHECK = 8
BIAS_MORE = 16 * PERIOD
BIAS_EXTENSIONS = 6
# The icp code moves only the pump's share of the bias block, which settles within a few reference periods,
# so a new code goes on from the settled state of the first
BIAS_TRIM = 8 * PERIOD
# The runs on transistors place their first reference edge at least this far after their start
PHASE_EARLIEST = 0.3e-9
RING_RUN = PERIOD

# A ring run that starts vring at its running mean and hold where it settles is within the edges' own
# scatter of its later period after 0.5 ns, so the measured runs stop after 2.4 ns and read the second
# half, which holds four rising edges down to 3.3 GHz
RING_MEASURE_RUN = 2.4e-9

# The measured ring runs take 2 ps, which is 50 steps a period at the fastest of them (10 GHz) and read each
# ring 0.008 to 0.047 % slower than at 1 ps at ff. The fit is the settling run's own ring, so that offset
# only moves the preset by 0.05 mV. The snapshot run, which starts the runs on transistors, keeps 1 ps.
RING_MEASURE_STEP = 2e-12
RING_STEP = 1e-12
PREROLL = 2 * PERIOD
PREROLL_SEGMENTS = 4
SETTLED = 1e-3

# The DTC's first edge, 1.2 ns after a start from its rest levels, matches the
# edge of a settled start within 0.01 ps at tt, so its transfer is read from
# the first edge.
DTC_WINDOW = 1.2e-9

# The header filter's gate is free in the ring runs and starts at its settled
# level. Its drift over a run, taken at the weak-inversion ceiling of Nf's
# gm/ID (q/kT, which no MOSFET exceeds), may move the ring by at most this.
HOLD_DRIFT_LIMIT = 1e-4

# Ring runs side by side, within the bench's share of the machine
RING_PARALLEL = 2
BOLTZMANN_OVER_Q = 8.617333e-5

# Loop-gain trim: the code whose Icp R abs(kf) is nearest the target, with kf read between the two vmid levels
# as the trim reads it. The bias runs before the fit use icp_code's first value.
TRIM_TARGET = 0.085
VMID_LEVELS = (0.30, 0.38)
icp_code = 8

# The coarse step that the band choice settles on, which the logic holds with the band in every co-simulated run
coarse_step = 0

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


def next_phase(first, stop):
    """The first rising reference edge of a run that takes over at the stop time of one whose first edge was first."""
    return first + np.ceil((stop - first) / PERIOD) * PERIOD - stop


def step_inputs(step, vdd):
    """The coarse step of the ring's fixed current through the bench's control inputs: -1 down, 0 off, +1 up."""
    if step not in (-1, 0, 1):
        raise spice.SimulationFailed(f"coarse step {step} is not -1, 0 or +1")
    return (control_input("stepup", [(0, vdd if step > 0 else 0)])
            + control_input("stepdown", [(0, vdd if step < 0 else 0)]))


def logic(vvp, trtol=7, band=True):
    """Co-simulated logic; kit inverters restore its inverted bridge outputs (without band, only p and the DTC
    code, for a deck whose ring is behavioural)."""
    # A relative path: ngspice lowers the case of sim_args
    lines = [cosim.cards(vvp).replace(str(Path(vvp).resolve()), "./" + Path(vvp).name)]

    # With XSPICE devices in a deck ngspice cuts trtol from 7 to 1 for the
    # whole deck, which shrinks every analog step; restore it. KLU solves these
    # decks about a fifth faster than the default solver.
    lines.append(f".option xtrtol={trtol} klu")
    nets = [f"p{bit}" for bit in range(4)] + [f"c{bit}" for bit in range(8)]
    if band:
        nets += [f"b{bit}" for bit in range(4)]
    for net in nets:
        lines.append(f"xrestore_{net} vss vdd_logic {net[0]}b{net[1:]} {net} {INVERTER}")
    if band:
        for net in ("stepup", "stepdown"):
            lines.append(f"xrestore_{net} vss vdd_logic {net}b {net} {INVERTER}")
    return "\n".join(lines) + "\n"


def logic_build(name, frac, band, gain, n_int=N_INT):
    """The logic compiled with these settings, as portem_NAME.vvp in the bench folder.

    gain is in DTC codes per ring period."""
    built = cosim.build(spice.folder() / name, n_int, frac, band, int(round(gain * 256)), 0, step=coarse_step)
    vvp = spice.folder() / f"portem_{name}.vvp"
    vvp.write_bytes(built.read_bytes())
    return vvp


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


def bias_inputs(vdd):
    return transfer.bias_inputs(vdd, icp_code)


def pump_transfer(vdd, bias_state, control, code, delay0, lsb, bench):
    return transfer.pump_transfer(vdd, bias_state, control, code, delay0, lsb, bench, icp_code, 1 / (NF * FREF))


class BiasRun:
    """Reference buffer, bias block and pump settled with the reference running, read back at any reference phase.

    The bias block's switched-capacitor loop takes about 0.1 us from its
    operating point, far longer than the loop's runs, so they start from this.
    A run must start from the state at its own reference phase: a jump of
    0.6 ns in the reference's phase moved the ring's period by 1% within
    14 ns through the bias block. The state at every phase comes from one
    run, a reference period earlier where the phase's time falls after its
    end.
    """

    def __init__(self, vdd, name="loop_bias", start=None, length=None):
        blocks = {"xrefbuf": "refbuf", "xbias": "bias", "xcp": "cp"}
        self.nodes = [f"{instance}.{node}" for instance, cell in blocks.items() for node in local_nodes(cell)]
        self.nodes += ["ref_source", "ref_in", "ref_clk", "ibias", "ivco", "vmid"]
        self.settle = length or (BIAS_SETTLE if start is None else BIAS_TRIM)
        probes = [f"v({node})" for node in self.nodes]
        stop = self.settle
        deck = ["* bias and pump settling", spice.preamble(), supplies(vdd, reference_edges(stop + PERIOD)),
                control_input("en", [(0, vdd)]), control_input("preset", [(0, vdd)]),
                control_input("up", [(0, 0)]), control_input("upb", [(0, vdd)]),
                control_input("dn", [(0, 0)]), control_input("dnb", [(0, vdd)]), bias_inputs(vdd),
                "xrefbuf ref_in ref_clk vdd vss refbuf",
                "xbias en ref_clk vstep icp0 icp1 icp2 icp3 ibias ivco vmid vdd vss bias",
                ring_mirror(),
                "xcp up upb dn dnb ibias preset vmid pump vdd vss cp",
                "Cpump pump vss 4p", spice.BIAS_NEWTON]
        if start is not None:
            deck.append(spice.initial_conditions({node: start[node] for node in self.nodes if node != "ref_source"}))
        deck += [".control", f"tran 1p {stop:.6e} 0 5p", f"wrdata {name}.txt {' '.join(probes)}", "quit", ".endc"]
        spice.run("\n".join(deck), name, minutes=20)
        self.t, self.columns = waves(name, probes)

    def at(self, phase=REF_START):
        """Node voltages at a time whose next rising reference edge comes phase later."""
        if not PHASE_EARLIEST <= phase <= REF_START + PERIOD:
            raise spice.SimulationFailed(f"bias state asked for at reference phase {phase * 1e9:.3f} ns")
        time = self.settle + REF_START - phase
        if time > self.t[-1]:
            time -= PERIOD
        return {node: float(np.interp(time, self.t, column)) for node, column in zip(self.nodes, self.columns)}

    def drift(self):
        """The largest spread of ivco, vmid and ibias over the last BIAS_CHECK reference periods, each
        averaged over a period, as a share of its level."""
        edges = self.settle - np.arange(BIAS_CHECK, -1, -1) * PERIOD
        if edges[0] < self.t[0]:
            raise spice.SimulationFailed(f"the bias run is shorter than {BIAS_CHECK} reference periods")
        spreads = []
        for node in ("ivco", "vmid", "ibias"):
            means = ring_means(self.t, self.columns[self.nodes.index(node)], edges)
            spreads.append(float(np.ptp(means) / abs(np.mean(means))))
        if not np.all(np.isfinite(spreads)):
            raise spice.SimulationFailed("the bias run's waves are not finite")
        return max(spreads)

    def mean(self, node):
        """A node's mean over the last reference period of the run."""
        inside = self.t >= self.t[-1] - PERIOD
        column = self.columns[self.nodes.index(node)]
        return float(np.trapezoid(column[inside], self.t[inside]) / (self.t[inside][-1] - self.t[inside][0]))


def settled_hold(vdd, ivco):
    """The header filter's gate long after its bypass has opened, with ivco at the bias block's settled mean.

    An operating point of the vco's header as drawn, with Nf's drain where the
    ring holds vring, gives the small offset from ivco that the gate leakage
    leaves across the filter resistor."""
    deck = "\n".join(["* vco header settled", spice.preamble(), f"Vsupply vdd 0 {vdd}", "Vss vss 0 0",
                      f"Vivco ivcoload 0 {ivco:.9f}", *bias_model.header_lines(),
                      f"Vheader headerdrain 0 {bias_model.VRING_SHARE * vdd:.4f}",
                      ".control", "op", "print v(hold_vco) v(timer_vco)", "quit", ".endc"])
    log = spice.run(deck, "loop_hold", minutes=5)
    levels = {name: float(value) for name, value in re.findall(r"(?m)^\s*v\((\w+)\)\s*=\s*(\S+)", log)}
    if "hold_vco" not in levels or "timer_vco" not in levels:
        raise spice.SimulationFailed("loop_hold: ngspice printed no level for the header filter")
    if levels["timer_vco"] < vdd / 2:
        raise spice.SimulationFailed(f"loop_hold: the header's timer rests at {levels['timer_vco']:.3f} V, "
                                     "so its bypass would be closed")
    return levels["hold_vco"]


def ring_means(t, wave, rises):
    """A wave's mean over each ring period between rising edges."""
    area = np.concatenate([[0], np.cumsum(np.diff(t) * (wave[1:] + wave[:-1]) / 2)])
    return np.diff(np.interp(rises, t, area)) / np.diff(rises)


def hold_drift(t, hold, rises, temperature):
    """The spread of the filter gate's mean over the ring periods of the measured half, and the most that it
    can move the ring (a share), taking Nf's gm/ID at its ceiling of q/kT."""
    if rises.size < 3:
        raise measure.MeasureError(f"hold: {rises.size} ring edges in the measured half, need 3")
    change = float(np.ptp(ring_means(t, hold, rises)))
    if not np.isfinite(change):
        raise measure.MeasureError("hold: the filter gate's wave is not finite")
    return change, change / (BOLTZMANN_OVER_Q * (temperature + 273.15))


def ring_netlist(vdd, state, band, control, hold, vring, step=0, divider=False):
    """The ring fed by the bias block as in the IP, loaded by the output buffer and the divider's first cell
    (or the whole divider, counting N_INT), ctrl from the bench.

    Top-level nets carry the names of the loop's transistor deck, so that the
    ring's state at the end of a run can start that deck.
    """
    if divider:
        # This run starts under uic, which would start every capacitor to vdd (the header filter's among
        # them) from vdd at 0 V unless vdd has its own initial level
        load = [f'.include "{ROOT}/circuits/mmd.sp"', static_bits("p", N_INT - 16, 4, vdd),
                "xmmd vco_out p0 p1 p2 p3 div_clk vdd vss mmd", "Cdiv_clk div_clk vss {cwire}",
                f".ic v(vdd)={vdd:g} v(vdd_logic)={vdd:g}"]
    else:
        # With its clock low the first cell's qb and mb float, which left Newton on a hair at ff
        # ("trouble with node xdivider.qx"), so they start where a low clock leaves them
        load = ["xdivider vco_out vss vss divider_out divider_modout vdd vss div23_tspc",
                f".ic v(xdivider.qb)={vdd:g} v(xdivider.mb)={vdd:g} v(xdivider.qp)=0 v(xdivider.qe)=0 v(xdivider.mn)=0"]
    return "\n".join([
        "* ring fed by the bias block", spice.preamble(), *load,
        supplies(vdd, reference_edges(RING_RUN)), control_input("en", [(0, vdd)]), bias_inputs(vdd),
        f"Vctrl ctrl_source 0 {control:.6f}", "Rctrl ctrl_source ctrl 300", "Cctrl ctrl 0 {cwire}",
        static_bits("b", band, 4, vdd),
        "xrefbuf ref_in ref_clk vdd vss refbuf",
        "xbias en ref_clk vstep icp0 icp1 icp2 icp3 ibias ivco vmid vdd vss bias",
        step_inputs(step, vdd),
        "xvco ctrl b0 b1 b2 b3 stepup stepdown ivco vco_out vdd vss vco",
        "xoutbuf vco_out out vdd vss outbuf",
        "Cload out vss 20f",
        "Cvco_out vco_out vss {cwire}", "Civco ivco vss {cwire}",
        spice.initial_conditions({k: v for k, v in state.items() if k.split(".")[0] in ("xrefbuf", "xbias")
                                  or k in ("ref_clk", "ivco", "vmid")}),
        # The ring starts with one node pulled low against its neighbours, and vring at its running mean.
        # vring's first move reaches hold through the header's gate-drain capacitance (3 uV a mV at ff),
        # which the filter keeps for microseconds.
        f".ic v(xvco.vring)={vring:.4f} v(xvco.n1)=0 v(xvco.n2)=0 v(xvco.n3)={vring:.4f} v(vco_out)=0",
        # The header filter settles over microseconds, so its gate starts where it settles, bypass open
        f".ic v(xvco.hold)={hold:.9f} v(xvco.timer)={vdd:.4f}",
    ]) + "\n"


def ring_frequency(vdd, name, hold_start):
    """Ring frequency over the second half of a ring run, with the filter gate's drift over that half and its
    mean's offset from its start (volts), and vring's mean."""
    t, (vco, hold, vring) = waves(name, ["vco_out", "xvco.hold", "xvco.vring"])
    rises = measure.edges(t, vco, vdd / 2)
    rises = rises[rises > t[-1] / 2]
    if rises.size < 4:
        raise spice.SimulationFailed(f"{name}: the ring gave {rises.size} edges in the second half")
    change, share = hold_drift(t, hold, rises, spice.corner()["temp"])
    offset = float(np.mean(ring_means(t, hold, rises))) - hold_start
    return {"frequency": (rises.size - 1) / (rises[-1] - rises[0]), "drift": change, "drift_share": share,
            "offset": offset, "vring": float(np.mean(ring_means(t, vring, rises)))}


# What the ring runs showed of the filter's gate, and vring's mean against ctrl, which starts later runs
hold_record = {"drift": 0.0, "drift_share": 0.0, "offset": 0.0}
vring_levels = {}


def vring_start(control, vdd, step=0):
    """vring's running mean at a control voltage, interpolated between the levels seen so far at step 0 and
    shifted by the mean difference of those seen at this step."""
    nominal = {seen: level for (seen_step, seen), level in vring_levels.items() if seen_step == 0}
    own = {seen: level for (seen_step, seen), level in vring_levels.items() if seen_step == step}
    if not nominal:
        return 0.7 * vdd
    controls = sorted(nominal)
    levels = [nominal[seen] for seen in controls]
    shift = np.mean([level - np.interp(seen, controls, levels) for seen, level in own.items()]) if own else 0.0
    return float(np.interp(control, controls, levels) + shift)


def ring_deck(vdd, state, band, control, name, hold, step, snapshot):
    netlist = ring_netlist(vdd, state, band, control, hold, vring_start(control, vdd, step), step,
                           divider=snapshot)
    stop, step = (RING_RUN, RING_STEP) if snapshot else (RING_MEASURE_RUN, RING_MEASURE_STEP)
    lines = [netlist, ".control", f"tran 1p {stop:.6e} 0 {step:.3g}{' uic' if snapshot else ''}",
             f"wrdata {name}.txt v(vco_out) v(xvco.hold) v(xvco.vring)"]
    nodes = None
    if snapshot:
        nodes = spice.node_names(netlist, f"{name}_nodes")
        lines += spice.snapshot_lines(nodes, f"{name}_state.txt")
    return "\n".join(lines + ["quit", ".endc"]), nodes


def learn_vring(vdd, state, band, hold):
    """vring's running mean at both ends of the fit, from two short runs that only serve later starts."""
    decks = {}
    for index, control in enumerate((FIT_CONTROLS[0], FIT_CONTROLS[-1])):
        deck, _ = ring_deck(vdd, state, band, control, f"ring_vring{index}", hold, 0, False)
        decks[f"ring_vring{index}"] = deck
    spice.run_together(decks)
    for index, control in enumerate((FIT_CONTROLS[0], FIT_CONTROLS[-1])):
        vring_levels[0, float(control)] = ring_frequency(vdd, f"ring_vring{index}", hold)["vring"]


def ring_runs(vdd, state, band, controls, name, hold, step=0, snapshot=False):
    """Frequency of the bias-fed ring at each control voltage, one deck each, side by side; with the snapshot,
    the whole divider as its load and every node at the end of the last run.

    The decks are separate because each starts vring at its own level."""
    decks, nodes = {}, None
    for index, control in enumerate(controls):
        decks[f"{name}_{index}"], nodes = ring_deck(vdd, state, band, control, f"{name}_{index}", hold, step,
                                                     snapshot and index == len(controls) - 1)
    names = list(decks)
    for first in range(0, len(names), RING_PARALLEL):
        spice.run_together({key: decks[key] for key in names[first:first + RING_PARALLEL]}, minutes=20)
    frequencies = []
    for key, control in zip(names, controls):
        run = ring_frequency(vdd, key, hold)
        frequencies.append(run["frequency"])
        if not snapshot:
            vring_levels.setdefault((step, float(control)), run["vring"])
            if run["drift_share"] > hold_record["drift_share"]:
                hold_record.update(drift=run["drift"], drift_share=run["drift_share"])
            hold_record["offset"] = max(hold_record["offset"], run["offset"], key=abs)
    if snapshot:
        return frequencies, spice.read_snapshot(spice.folder() / f"{names[-1]}_state.txt", nodes)
    return frequencies


def fit_ring(vdd, state, hold):
    """The band nearest the target at vmid and its coarse step, a cubic of frequency against ctrl for it, the
    preset control voltage, and the ring's state at vmid."""
    target = NF * FREF
    vmid = state["vmid"]
    learn_vring(vdd, state, 7, hold)

    middle = {}

    def frequency(band, step=0):
        if (band, step) not in middle:
            name = f"ring_band{band}" + {-1: "_down", 0: "", 1: "_up"}[step]
            middle[band, step] = ring_runs(vdd, state, band, [vmid], name, hold, step)[0]
        return middle[band, step]

    # Binary search at vmid, then the nearer of the two bands around the target
    low, high = 0, 15
    for _ in range(4):
        half = (low + high) // 2
        if frequency(half) < target:
            low = half + 1
        else:
            high = half
    band = min((candidate for candidate in (low - 1, low) if 0 <= candidate <= 15),
               key=lambda candidate: abs(frequency(candidate) - target))

    # As in the logic's search, an end band is also counted with the step that extends the range
    step = 0
    if band in (0, 15):
        stepped = -1 if band == 0 else 1
        step = min((0, stepped), key=lambda candidate: abs(frequency(band, candidate) - target))

    curve = ring_runs(vdd, state, band, FIT_CONTROLS, "ring_fit", hold, step)
    tuning = np.polyfit(FIT_CONTROLS, curve, 3)
    roots = [root.real for root in np.roots(tuning - np.array([0, 0, 0, target]))
             if abs(root.imag) < 1e-9 and FIT_CONTROLS[0] < root.real < FIT_CONTROLS[-1]]
    if not roots:
        raise spice.SimulationFailed(f"band {band} does not reach {target / 1e9:.4f} GHz inside the fit")
    control = min(roots, key=lambda root: abs(root - vmid))

    # The ring and divider at vmid, where preset holds ctrl, to start the runs on transistors. Newton finds
    # no operating point with the divider in, so this run starts under uic, and only its ring, output
    # buffer and divider nodes are kept.
    _, ring_state = ring_runs(vdd, state, band, [vmid], "ring_state", hold, step, snapshot=True)

    # The uic start kicks hold through the header's gate capacitance, and the filter would keep that for
    # microseconds of the runs on transistors, so they start it where it settles
    ring_state["xvco.hold"] = hold
    return band, step, tuning, control, float(np.polyval(tuning, vmid)), ring_state


def dtc_transfer(vdd):
    """Delay from ref_in to ref_d at codes 0 and 255, through the reference buffer, the calibration ring's pass
    gate (cal low) and the DTC loaded by the detector, and every node at the end, which starts the DTC and detector in the runs on transistors.

    Newton finds no operating point for the DTC and detector at ff, and a
    settled start (optran) ran for minutes at ff, so each run starts from the
    dtc bench's rest levels under uic and settles for REF_START before the
    reference edge."""
    stop = REF_START + DTC_WINDOW
    decks, nodes = {}, None
    for code in (0, 255):
        deck = ["* dtc transfer for the loop preset", spice.preamble(), supplies(vdd, [REF_START]),
                *REFERENCE_PATH[:3], ring_open(),
                "xpfd ref_d vss up upb dn dnb early vdd vss pfd",
                "Cwire_dtc_in dtc_in vss {cwire}"]
        deck.append(static_bits("c", code, 8, vdd))
        netlist = "\n".join(deck)
        if nodes is None:
            nodes = spice.node_names(netlist, "loop_dtc_nodes")
        control = [".control", f"tran 1p {stop:.6e} 0 1p uic",
                   f"wrdata dtc_{code}.txt v(ref_in) v(ref_d)"]
        if code == 255:
            control += spice.snapshot_lines(nodes, "dtc_state.txt")
        decks[f"loop_dtc{code}"] = "\n".join([netlist, spice.initial_conditions(dtc_rest(vdd, code)), *control,
                                              "quit", ".endc"])
    spice.run_together(decks)
    delays = {}
    for code in (0, 255):
        t, (reference, delayed) = waves(f"dtc_{code}", ["ref_in", "ref_d"])
        rise_in = measure.edges(t, reference, vdd / 2)
        rise_out = measure.edges(t, delayed, vdd / 2)
        if rise_in.size != 1 or np.count_nonzero(rise_out > rise_in[0]) != 1:
            raise spice.SimulationFailed(f"dtc transfer at code {code}: {rise_in.size} reference and "
                                         f"{rise_out.size} delayed edges, need one each")
        delays[code] = rise_out[rise_out > rise_in[0]][0] - rise_in[0]
    lsb = (delays[255] - delays[0]) / 255
    if lsb <= 0:
        raise spice.SimulationFailed(f"dtc delay falls with code: {lsb * 1e12:.3f} ps a code")
    return delays[0], lsb, spice.read_snapshot(spice.folder() / "dtc_state.txt", nodes)


def reference_guard():
    """A guard on the reference's own time grid, swinging from REFERENCE_GUARD_BEFORE ahead of each of its edges
    (rising and falling) to REFERENCE_GUARD_AFTER past it."""
    centre = (REFERENCE_GUARD_AFTER - REFERENCE_GUARD_BEFORE) / 2 * FREF
    half = (REFERENCE_GUARD_AFTER + REFERENCE_GUARD_BEFORE) / 2 * FREF
    return (f"Brefguard refguard vss V={{max(0, 1 - (sin(6.283185307179586*({FREF:g}*time - {REF_START * FREF:g} - "
            f"{centre:.6f}))/{np.sin(2 * np.pi * half):.6f})^2)^3 * sin(6.283185307179586*time/{REFERENCE_GUARD_PERIOD:g})}}\n"
            "Crefguard refguard vss {10e-15*cap_scale}")


def edge_source(tuning, epsilon0):
    """Ring and divider as one edge source at the divided rate, fitted to the bias-fed ring at this corner."""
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
{guard()}
{EDGE_BUFFER}
.ends ring_divider
.ic v(xring.epsilon)={epsilon0:.9f}
"""


def settling_deck(vdd, tuning, control, gain, delay0, lsb, vvp, state):
    """Settling run: transistor reference path, detector, pump, filter and bias; behavioural ring and divider."""
    stop = REF_START + (SETTLE_CYCLES + 0.5) * PERIOD + STOP_OFFSET

    # The first divider edge trails the first delayed reference edge by the phase step.
    # The accumulator resets to zero, so that edge sees the code gain x (1 - 0).
    first_ref_d = REF_START + delay0 + round(gain) * lsb
    epsilon0 = 1 - FREF * (first_ref_d + PHASE_STEP)

    # The divider output must start low: with fb high the detector's TSPC stage
    # has no operating point.
    if not 0.55 < epsilon0 < 0.95:
        raise spice.SimulationFailed(f"first divider edge at phase {epsilon0:.3f} would start with fb high")
    node = filter_node()
    return "\n".join([
        "* settling run", spice.preamble(), supplies(vdd, reference_edges(stop)),
        control_input("en", [(0, vdd)]), control_input("preset", [(0, 0)]),
        control_input("rst_n", [(0, 0), (1e-9, vdd)]), bias_inputs(vdd),
        logic(vvp, SETTLE_TRTOL, band=False), f".option chgtol={SETTLE_RUN_CHGTOL:g}", reference_guard(),
        edge_source(tuning, epsilon0),
        *REFERENCE_PATH, ring_open(),
        "xring ctrl p0 p1 p2 p3 ivco div_clk vdd vss ring_divider",
        *(f"Cwire_{net} {net} vss {{cwire}}" for net in
          ("ref_clk", "dtc_in", "ref_d", "up", "upb", "dn", "dnb", "ibias", "ivco", "vmid", "ctrl", "div_clk")),
        spice.initial_conditions({k: v for k, v in state.items() if not k.startswith("xcp.")}),
        f".ic v(ctrl)={control:.6f} v(xlf.{node})={control:.6f}",

        # Without these the operating point at ff failed in every method (singular at xdtc_ring.fireb)
        spice.initial_conditions(ring_rest(vdd)),
        ".save v(ref_d) v(div_clk) v(ctrl)",
        ".control",
        f"tran 1p {stop:.6e} 0 {SETTLE_STEP:.3e}",
        "wrdata settle.txt v(ref_d) v(div_clk) v(ctrl)",
        "quit", ".endc"])


def settling_result(vdd):
    t, (ref_d, fb, ctrl) = waves("settle", ["ref_d", "div_clk", "ctrl"])

    # ref_d settles from its operating point with an edge before the first reference edge
    ref_edges = measure.edges(t, ref_d, vdd / 2)
    errors = measure.phase_errors(ref_edges[ref_edges > REF_START], measure.edges(t, fb, vdd / 2))
    return errors, t, ctrl


def filter_values(bench):
    """The loop filter's resistor and its C2 at this corner."""
    parts = filter_parts(bench)
    return parts["r"], parts["c2"]


TRANSISTOR_PROBES = ["ref_in", "xip.ref_d", "div_clk", "xip.vco_out", "p0", "p1", "p2", "p3",
                     "xip.ctrl", f"xip.xlf.{filter_node()}"]


def transistor_netlist(vdd, vvp, ref_edges, controls):
    """The IP on transistors with the co-simulated logic; controls holds the en, preset and rst_n levels."""
    return "\n".join([
        "* loop on transistors", spice.preamble(),
        f'.include "{ROOT}/circuits/mmd.sp"', f'.include "{ROOT}/circuits/portem.sp"',
        supplies(vdd, ref_edges), logic(vvp),
        *(control_input(name, levels) for name, levels in controls.items()), bias_inputs(vdd),

        # cal stays low through the bench's 1 kOhm. portem_cosim's one output vector has no bit for dtc_ring,
        # and widening it changes the d_cosim cards that every co-simulated deck shares.
        ring_open(),
        "xip ref_in en preset vstep icp0 icp1 icp2 icp3 p0 p1 p2 p3 c0 c1 c2 c3 c4 c5 c6 c7 b0 b1 b2 b3 stepup stepdown "
        "ref_clk div_clk dtc_ring cal_clk "
        "early out vdd vss portem",
        "Cload out vss 20f"])


def transistor_run(netlist, start, stop, name, nodes=None):
    """One run from the given node voltages; with nodes, every node's voltage at its end.

    The voltages hold every node while ngspice finds the operating point, and
    the run starts from that. Under uic the devices' internal nodes would start
    at 0 V and kick the ring, its bias and ctrl at every start.
    """
    lines = [netlist, spice.initial_conditions(start), ".control", f"tran 1p {stop:.6e} 0 {TRANSISTOR_STEP:.3g}",
             f"wrdata {name}.txt {' '.join(f'v({probe})' for probe in TRANSISTOR_PROBES)} i(vsupply)"]
    if nodes:
        lines += spice.snapshot_lines(nodes, f"{name}_state.txt")
    lines += ["quit", ".endc"]
    return "\n".join(lines)


def ring_periods(t, vco, vdd):
    rises = measure.edges(t, vco, vdd / 2)
    return rises, np.diff(rises)


def preroll(vdd, vvp, start, probe_name):
    """Preset held and the logic in reset, in segments that each start from the last one's end, until the
    ring's period in the second half of a segment is within SETTLED of the first half's.

    Returns the last state, the ring's period, the last divider edge in the
    time of the run that takes over, and the number of segments run.
    """
    controls = {"en": [(0, vdd)], "preset": [(0, vdd)], "rst_n": [(0, 0)]}
    phase = REF_START
    stop = PREROLL + STOP_OFFSET
    nodes = spice.node_names(transistor_netlist(vdd, vvp, [phase], controls), probe_name)
    state = {node: start[node] for node in nodes if node in start}
    print(f"* pre-roll starts from {len(state)} of {len(nodes)} node voltages, the rest from the operating point",
          flush=True)
    for segment in range(PREROLL_SEGMENTS):
        name = f"loop_preroll{segment}"
        netlist = transistor_netlist(vdd, vvp, reference_edges(stop + PERIOD, phase - PERIOD), controls)
        spice.run(transistor_run(netlist, state, stop, name, nodes), name, minutes=30)
        state = spice.read_snapshot(spice.folder() / f"{name}_state.txt", nodes)
        phase = next_phase(phase, stop)
        t, columns = waves(name, TRANSISTOR_PROBES + ["supply"])
        rises, periods = ring_periods(t, columns[3], vdd)
        first = periods[(rises[1:] > PREROLL / 4) & (rises[1:] <= PREROLL * 5 / 8)]
        second = periods[rises[1:] > PREROLL * 5 / 8]
        drift = np.mean(second) / np.mean(first) - 1
        print(f"* pre-roll segment {segment}: ring period {np.mean(second) * 1e12:.3f} ps, "
              f"drift {drift * 100:+.4f} % from the segment's first half", flush=True)
        if abs(drift) < SETTLED:
            fb = measure.edges(t, columns[2], vdd / 2)
            return state, np.mean(second), fb[-1] - stop, segment + 1
    raise spice.SimulationFailed(f"the ring's period still drifts {drift * 100:.3f} % after "
                                 f"{PREROLL_SEGMENTS} pre-roll segments")


def ten_cycle_plan(period_vco, last_edge, n_int, frac, gain, delay0, lsb):
    """Divider edges after the pre-roll, the reference edges that put ref_d on them, and the times of release.

    In reset the divider counts n_int. rst_n rises in the cycle after the first
    divider edge; from the next edge on the accumulator adds frac, and the
    code that it writes on edge k serves the reference edge of edge k + 1.
    """
    edges = [last_edge + n_int * period_vco]
    while edges[-1] < 0.3e-9:
        edges.append(edges[-1] + n_int * period_vco)
    first = edges[-1]
    accumulator, codes, moduli = 0, [gain], []
    for _ in range(TRANSISTOR_CYCLES + 1):
        total = accumulator + frac
        carry, accumulator = total >> 16, total & 0xFFFF
        moduli.append(n_int + carry)
        codes.append(gain * (1 - accumulator / 65536))
    divider = [first + n_int * period_vco]
    for modulus in moduli:
        divider.append(divider[-1] + modulus * period_vco)
    divider = np.array(divider[:TRANSISTOR_CYCLES + 1])
    wanted = divider - delay0 - np.array(codes[:divider.size]) * lsb
    cycles = np.arange(divider.size)
    offset = float(np.mean(wanted - cycles * PERIOD))
    spread = float(np.ptp(wanted - cycles * PERIOD - offset))

    # Whole reference periods before the first aligned edge, so that the first one comes after 0.3 ns
    ahead = int(np.floor((offset - PHASE_EARLIEST) / PERIOD))
    first_reference = offset - ahead * PERIOD
    references = [first_reference + k * PERIOD for k in range(ahead + divider.size)]
    return {"divider": divider, "references": references, "aligned": ahead, "spread": spread,
            "rst": first + 0.3 * n_int * period_vco, "release": first + 0.6 * n_int * period_vco,
            "moduli": moduli[:TRANSISTOR_CYCLES]}


def start_state(state, ring_state, dtc_state):
    """Node voltages of the IP deck from the blocks' own runs: bias and pump, ring and divider, the calibration
    ring (cal low), DTC and detector.

    ctrl and the filter start at vmid, where preset holds them.
    """
    blocks = [(state, {"xbias", "xcp", "xrefbuf", "ibias", "ivco", "vmid"}, {"ref_clk", "ref_in", "ref_source"}),
              (dtc_state, {"xdtc", "xdtc_ring", "xpfd", "dtc_in", "ref_d", "up", "upb", "dn", "dnb"},
               {"early", "c", "cb", "xrestore_c", "dtc_ring", "dtc_ring_source", "cal_clk", "cal_clk_load",
                "xcal_clk_load"}),
              (ring_state, {"xvco", "xoutbuf", "xmmd", "vco_out"},
               {"div_clk", "out", "p", "pb", "xrestore_p", "b", "bb", "xrestore_b"})]
    start = {}
    for source, inside, outside in blocks:
        for name, value in source.items():
            top = name.split(".")[0]
            if top in inside:
                start["xip." + name] = value
            elif top.rstrip("0123456789") in outside:
                start[name] = value
    if "vmid" in state:
        start["xip.ctrl"] = start[f"xip.xlf.{filter_node()}"] = state["vmid"]
    return start


def ten_cycles(vdd, bench, band, gain_vco, delay0, lsb, ring_state, bias, dtc_state, n_int=N_INT):
    """Ten reference cycles on transistors alone, started in lock: count, correction sign, power, phase error.

    n_int is the integer part of the ring's ratio at vmid, which need not be
    N_INT now that vmid sits at the low level of the trim."""
    start = start_state(bias.at(), ring_state, dtc_state)

    # Pre-roll with the divider counting n_int, then the channel on which the ring locks with ctrl at vmid
    settled, period_vco, last_edge, segments = preroll(
        vdd, logic_build("preroll", 0, band, gain_vco(1 / (NF * FREF)), n_int), start, "loop_nodes")
    ratio = PERIOD / period_vco
    frac = int(round((ratio - n_int) * 65536))
    if not 0 <= frac <= 65535:
        raise spice.SimulationFailed(f"at vmid the ring runs at {ratio:.4f} times the reference, outside "
                                     f"N = {n_int} and its fraction")
    gain = gain_vco(period_vco)
    vvp = logic_build("transistor", frac, band, gain, n_int)
    print(f"ten_cycle_n = {n_int}")
    print(f"ten_cycle_frac = {frac}")
    print(f"preroll_segments = {segments}")
    print(f"preroll_period_ps = {period_vco * 1e12:.3f}")

    plan = ten_cycle_plan(period_vco, last_edge, n_int, frac, gain, delay0, lsb)
    print(f"* ref_d placed on the divider edges within {plan['spread'] * 1e12:.2f} ps", flush=True)
    references = list(plan["references"])
    lead_index = plan["aligned"] + LEAD_CYCLE
    references[lead_index] -= LEAD

    # The reference takes a new phase here, so the bias block and reference buffer start from their own
    # state at that phase, and every other block from the end of the pre-roll.
    for name, value in start_state(bias.at(references[0]), {}, {}).items():
        if name.split(".")[:2] in (["xip", "xbias"], ["xip", "xrefbuf"]) or name in ("ref_clk", "ref_in", "ref_source"):
            settled[name] = value

    stop = plan["divider"][-1] + PERIOD / 4 + STOP_OFFSET
    controls = {"en": [(0, vdd)], "preset": [(0, vdd), (plan["release"], 0)],
                "rst_n": [(0, 0), (plan["rst"], vdd)]}
    netlist = transistor_netlist(vdd, vvp, [references[0] - PERIOD] + references, controls)
    spice.run(transistor_run(netlist, settled, stop, "loop_transistor"), "loop_transistor", minutes=60)

    t, columns = waves("loop_transistor", TRANSISTOR_PROBES + ["supply"])
    _, ref_d, fb, vco = columns[:4]
    bits, ctrl, inner, supply = columns[4:8], columns[8], columns[9], -columns[10]

    # Count: ring periods in each divider cycle against the modulus that p held in it
    fb_edges = measure.edges(t, fb, vdd / 2)
    fb_edges = fb_edges[fb_edges > plan["release"]]
    if fb_edges.size < TRANSISTOR_CYCLES + 1:
        raise spice.SimulationFailed(f"{fb_edges.size - 1} divider cycles after the release, need {TRANSISTOR_CYCLES}")
    fb_edges = fb_edges[:TRANSISTOR_CYCLES + 1]
    vco_edges = measure.edges(t, vco, vdd / 2)
    moduli = [16 + sum(int(np.interp((begin + end) / 2, t, bit) > vdd / 2) << index for index, bit in enumerate(bits))
              for begin, end in zip(fb_edges[:-1], fb_edges[1:])]
    count_error = measure.count_error(fb_edges, vco_edges, moduli)

    # Phase error of each reference edge after the release
    ref_d_edges = measure.edges(t, ref_d, vdd / 2)
    ref_d_edges = ref_d_edges[(ref_d_edges > plan["release"]) & (ref_d_edges < fb_edges[-1] + PERIOD / 2)]
    errors = measure.phase_errors(ref_d_edges, fb_edges)
    lead_position = int(np.searchsorted(ref_d_edges, references[lead_index]))

    # Correction: net charge into the filter in the cycle of the planted lead, against the cycles before it.
    # A sign counts only above a share of the charge that the trimmed pump moves in the lead, taken from
    # the code rather than the pump transfer run, so that a dead pump reads 0 and not a coin toss.
    resistor, c2 = filter_values(bench)
    charges = cycle_charges(t, ctrl, inner, ref_d_edges, resistor, c2, period_vco)
    least = LEAD_SHARE * loop_model.pump_current(icp_code, vdd, bench["res_scale"]) * LEAD
    correction_sign, correction, spread = measure.correction_sign(charges, lead_position, least, LEAD_SPREADS)

    locked = np.delete(errors, lead_position)
    power = measure.mean_power(t, supply, vdd, fb_edges[0], fb_edges[-1])
    return {"count_error": count_error, "correction_sign": correction_sign, "correction": correction,
            "charge_spread": spread, "least_charge": least, "power": power,
            "lock_error": float(np.max(np.abs(locked))), "lead_error": float(errors[lead_position]),
            "mean_error": float(np.mean(locked))}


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


def trim_code(vdd, tuning):
    """The icp code that the pump trim picks for the fitted ring, its product Icp R abs(kf) in volts, and kf.

    Icp R follows vdd but not res_scale, and the code is the nearest on a
    geometric scale, as in the logic."""
    low, high = (level * vdd / 0.7 for level in VMID_LEVELS)
    f_low, f_high = np.polyval(tuning, [low, high])
    kf = (f_high - f_low) / ((f_high + f_low) / 2 * (high - low))
    products = loop_model.pump_current(np.arange(loop_model.ICP_CODES), vdd) * loop_model.RESISTOR * abs(kf)
    code = int(np.argmin(np.abs(np.log(products / TRIM_TARGET))))
    return code, float(products[code]), float(kf)


def model_step_error(bench, tuning, control, pump, gain, delay0, lsb, errors, t, ctrl):
    """The edge model's settling from the same preset and step, and its largest gap to the run, as a share of the step.

    The edge model takes the run's fitted ring, the filter of circuits/lf.sp at
    this corner, the pump transfer run's gain, offset, delay and reset pulse,
    and an ideal modulator with integer DTC codes. The transfer run's offset
    already holds the legs' mismatch over the reset pulse, so none is added.
    """
    # The run's first error starts the model and serves as the step, because the run's first edges
    # do not land exactly where the preset planned them (65 to 72 ps at tt against PHASE_STEP).
    step = float(errors[0])

    # ctrl also starts from the run's own value at the first divider edge. The run's blocks pull ctrl
    # about 6 mV below the preset within its first 2 ns at tt, which sets the first cycles' frequency.
    first_divider_edge = REF_START + delay0 + round(gain) * lsb + step
    parts = filter_parts(bench)
    frequency = np.polyval(tuning, FIT_CONTROLS)
    parameters = edge.Parameters(
        ring_controls=[float(value) for value in FIT_CONTROLS],
        ring_frequency=[[float(value) for value in frequency]] * 16, dtc_intrinsic=delay0, dtc_lsb=lsb,
        filter_resistance=parts["r"], filter_c1=parts["c1"], filter_c2=parts["c2"])
    parameters = parameters.with_pump(icp_code, pump["gain"], pump["offset"], pump["delay"], pump["reset_pulse"])
    predicted = edge.phase_step(parameters, N_INT, FRAC, 0, icp_code, gain, step, errors.size, control,
                                ripple=float(np.interp(first_divider_edge, t, ctrl)))
    return edge.step_error_pct(predicted, errors, step), predicted


def main():
    global icp_code, coarse_step
    bench = spice.corner()
    vdd = bench["vdd"]
    bias = BiasRun(vdd)
    periods = BIAS_SETTLE / PERIOD
    while bias.drift() > BIAS_SETTLED:
        if periods >= (BIAS_SETTLE + BIAS_EXTENSIONS * BIAS_MORE) / PERIOD:
            raise spice.SimulationFailed(f"the bias block still moves by {bias.drift() * 1e6:.1f} ppm after "
                                         f"{periods:.0f} reference periods")
        print(f"* bias still moves by {bias.drift() * 1e6:.1f} ppm after {periods:.0f} periods", flush=True)
        bias = BiasRun(vdd, f"loop_bias_{periods + BIAS_MORE / PERIOD:.0f}", bias.at(), BIAS_MORE)
        periods += BIAS_MORE / PERIOD
    state = bias.at()
    print(f"vmid_v = {state['vmid']:.4f}")
    print(f"bias_periods = {periods:.0f}")
    print(f"bias_drift_ppm = {bias.drift() * 1e6:.2f}")
    hold = settled_hold(vdd, bias.mean("ivco"))
    print(f"ivco_mean_v = {bias.mean('ivco'):.6f}")
    print(f"hold_start_v = {hold:.6f}")
    band, coarse_step, tuning, control, vmid_frequency, ring_state = fit_ring(vdd, state, hold)
    print(f"hold_drift_uv = {hold_record['drift'] * 1e6:.3f}")
    print(f"hold_drift_ring_pct = {hold_record['drift_share'] * 100:.5f}")
    print(f"hold_offset_uv = {hold_record['offset'] * 1e6:.3f}")
    if hold_record["drift_share"] > HOLD_DRIFT_LIMIT:
        raise spice.SimulationFailed(f"the header filter's gate drifts {hold_record['drift'] * 1e6:.1f} uV in a "
                                     f"ring run, which can move the ring by {hold_record['drift_share'] * 100:.4f} %")
    code, product, kf = trim_code(vdd, tuning)
    print(f"trim_kf_per_v = {kf:.4f}")
    print(f"icp_code = {code}")
    print(f"loop_gain_v = {product:.4f}")
    if code != icp_code:
        icp_code = code
        bias = BiasRun(vdd, "loop_bias_trim", state)
        state = bias.at()
    delay0, lsb, dtc_state = dtc_transfer(vdd)

    def gain_vco(period):
        return period / lsb

    gain = gain_vco(1 / (NF * FREF))
    print(f"band = {band}")
    print(f"coarse_step = {coarse_step}")
    print(f"preset_ctrl_v = {control:.4f}")
    print(f"ring_at_vmid_ghz = {vmid_frequency / 1e9:.4f}")
    print(f"dtc_gain_codes = {gain:.3f}")
    print(f"dtc_lsb_ps = {lsb * 1e12:.4f}")

    # The settling run and the runs on transistors go side by side
    vvp = logic_build("settle", FRAC, band, gain)
    deck = settling_deck(vdd, tuning, control, gain, delay0, lsb, vvp, state)
    settle = spice.start(deck, "loop_settle")
    try:
        result = ten_cycles(vdd, bench, band, gain_vco, delay0, lsb, ring_state, bias, dtc_state,
                            int(vmid_frequency // FREF))
        pump = pump_transfer(vdd, state, control, int(round(gain / 2)), delay0, lsb, bench)
    finally:
        settle.wait(minutes=60)
    print(f"lock_error_transistors_ps = {result['lock_error'] * 1e12:.2f}")
    print(f"mean_error_transistors_ps = {result['mean_error'] * 1e12:.2f}")
    print(f"lead_error_ps = {result['lead_error'] * 1e12:.2f}")
    print(f"count_error = {result['count_error']}")
    print(f"lead_charge_fc = {result['correction'] * 1e15:.3f}")
    print(f"charge_spread_fc = {result['charge_spread'] * 1e15:.3f}")
    print(f"least_lead_charge_fc = {result['least_charge'] * 1e15:.3f}")
    print(f"correction_sign = {result['correction_sign']}")
    print(f"power_mw = {result['power'] * 1e3:.3f}")
    print(f"pump_gain_ua = {pump['gain'] * 1e6:.3f}")
    print(f"pump_offset_ps = {pump['offset'] * 1e12:.3f}")
    print(f"pump_delay_ps = {pump['delay'] * 1e12:.2f}")
    print(f"reset_pulse_ps = {pump['reset_pulse'] * 1e12:.2f}")
    print(f"pump_residual_fc = {pump['residual'] * 1e15:.4f}")

    errors, t, ctrl = settling_result(vdd)
    if errors.size < LAST_CYCLES + 8:
        raise spice.SimulationFailed(f"settling run gave {errors.size} phase errors")
    print(f"initial_error_ps = {errors[0] * 1e12:.2f}")
    print(f"settle_error_ps = {measure.mean_abs_error(errors, LAST_CYCLES) * 1e12:.3f}")
    last = errors[-LAST_CYCLES:]
    print(f"settle_mean_ps = {np.mean(last) * 1e12:.3f}")
    print(f"settle_spread_ps = {np.std(last) * 1e12:.3f}")

    # Settled means the two halves of the last 64 cycles agree
    print(f"settle_drift_ps = {(np.mean(last[LAST_CYCLES // 2:]) - np.mean(last[:LAST_CYCLES // 2])) * 1e12:.3f}")
    print(f"cpu_minutes = {spice.cpu_minutes():.1f}")
    if os.environ.get("PORTEM_PLOTS"):
        plot(errors, t, ctrl, bench["name"], os.environ["PORTEM_PLOTS"])

    # Model against the settling run
    step_error, _ = model_step_error(bench, tuning, control, pump, gain, delay0, lsb, errors, t, ctrl)
    print(f"step_error_pct = {step_error:.2f}")

    # The ten-cycle run must start in lock, so a phase error beyond the limit fails the bench
    if result["lock_error"] > LOCK_LIMIT:
        raise spice.SimulationFailed(f"the run on transistors left lock: {result['lock_error'] * 1e12:.1f} ps")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationFailed, measure.MeasureError, cosim.CosimFailed, edge.EdgeError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
