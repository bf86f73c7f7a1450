"""Ring oscillator tuning and supply current on transistors, fed by the bias block, at the corner that signoff sets."""

import json
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from model import bias, kit, measure, spice

ROOT = Path(__file__).resolve().parent.parent

WINDOW = (0.25, 0.42)
BANDS = range(16)
POINTS = 4
EDGE = 20e-12

FREF = bias.FREF
PERIOD = 1 / FREF
REFERENCE_EDGE = 60e-12
ICP = 8

# Every ring run comes in two. A probe starts the ring from rest with the bias
# block and the header's filter at their settled state, and the main run
# starts from the probe's last ring node voltages with the filter settled
# again. When vring moves from its start to its running level, Nf's
# gate-drain capacitance moves hold by about 0.4% of vring's step (0.87 mV at
# tt from a start at vdd, 1.7% of ring current), and the 2.4 us filter keeps
# that for the whole run. The probe's hold starts off by the kick that a
# probe at mid-band measures, and the main run starts with vring already
# running, its hold set off its settled level by the probe's ripple there.
# From a start with vring near its running level the ring's period settles
# within 0.5 ns, and within a few cycles of the main run's start.
PROBE = 0.7e-9
SETTLE = 0.3e-9

# Against 1 ps, a 2 ps step read every band 0.02 to 0.05% low at tt (the
# top band most) and halved the run time. 3 ps reads a further 0.03 to 0.09%
# low at tt and up to 0.16% in the top bands at ff, and takes a quarter less
# time at tt (a ninth at ff), which the budget needs. KLU gives the same
# figures about 8% faster.
STEP = 3e-12
CLOCKED_STEP = 5e-12

# The probe only sizes the main run's windows and hands the ring's state on,
# so it takes a longer step. The ring bench's figures moved by 200 ppm at
# most against 2 ps at tt.
PROBE_STEP = 4e-12

# A band is read over its last two cycles. Before them it gets two cycles to
# settle for every bit that the step turns over (the step from band 7 to 8,
# all four bits, takes six cycles to come within 0.02%), and one spare cycle
# for the phase of the step. The cycle length estimate below has 4 to 6% to
# spare in its slowest case, which holds the settling cycles of a step of one
# band in full, though not those of a jump across many bands. A band with
# fewer cycles in front of its read is refused rather than read.
READ = 2
SPARE = 1
CYCLES_PER_BIT = 2

# Cycle length of bands 0 and 15 with ctrl at the top of the window at ss
# (266 and 144 ps), with 5% to spare. The length falls almost linearly with
# the code in between. The main run's windows take this shape, scaled to the
# cycle that the probe measured on the first band with MARGIN to spare (the
# shape held within 3% at tt and ss).
PERIOD_BOTTOM = 280e-12
PERIOD_TOP = 150e-12
MARGIN = 1.1

# The probe, which measures that cycle, is sized for a step down and an
# offset or seed that slow the ring past it. On the ring-path circuit the
# step down takes 32% of the fixed current, and the offset that lowers it
# took band 0 stepped down at tt from 3.04 to 2.55 GHz.
STRETCH_STEP_DOWN = 1.5
STRETCH_MISMATCH = 1.3


def cycle_stretch(step, offset, seed):
    return (STRETCH_STEP_DOWN if step < 0 else 1.0) * (STRETCH_MISMATCH if offset or seed is not None else 1.0)


def estimate(band):
    """The cycle that the windows are shaped on, band 0 the longest."""
    return PERIOD_BOTTOM + (PERIOD_TOP - PERIOD_BOTTOM) * band / 15

# Next stages on their own supply, so the ring's current is read alone. The
# bench's cell list brings outbuf and div23_tspc in the netlist. A bench that
# lacks one gets an inverter of equal input capacitance in its place
# (outbuf's first stage, 4 fins a side; div23_tspc's clock gates, about 20
# fins in all, 10 a side).
LOADS = {
    "outbuf": ("Xoutbuf out outbuf_out vddload vss outbuf\nCoutbuf outbuf_out vss 20f", 4),
    "div23_tspc": ("Xdiv out vss vss div_out div_modout vddload vss div23_tspc", 10),
}


def stand_in(name, fins):
    geometry = kit.junctions(fins)
    return (f"N{name}n {name}_in out vss vss nmos_lvt l=20n nfin={fins} {geometry}\n"
            f"N{name}p {name}_in out vddload vddload pmos_lvt l=20n nfin={fins} {geometry}\n"
            f"C{name} {name}_in vss 1f\n")


def load(netlist_text=""):
    """The ring's next stages: output buffer into 20 fF, and the divider's first cell."""
    lines = []
    for name, (instance, fins) in LOADS.items():
        if f".subckt {name} " in netlist_text.lower():
            lines.append(instance)
        else:
            lines.append(stand_in(name, fins))
    return "\n".join(lines) + "\n"


# Netlist with threshold offsets

def subcircuit(text, cell):
    """Device lines of one subcircuit as (index, name, nodes, model) over the netlist's lines."""
    lines = text.splitlines()
    begin, end = spice.subcircuit_span(lines, cell)
    devices, resistors = [], []
    for index in range(begin + 1, end):
        words = lines[index].split("$")[0].split()
        if words and words[0][0] in "Nn":
            devices.append((index, words[0], [word.lower() for word in words[1:5]], words[5].lower()))
        elif words and words[0][0] in "Rr":
            resistors.append([word.lower() for word in words[1:3]])
    ports = [word.lower() for word in lines[begin].split()[2:]]
    return devices, resistors, ports


def through_resistors(net, resistors):
    """The nets joined to net by resistors alone."""
    joined, grown = {net}, True
    while grown:
        grown = False
        for ends in resistors:
            if set(ends) & joined and not set(ends) <= joined:
                joined |= set(ends)
                grown = True
    return joined


def only(found, what):
    if len(found) != 1:
        raise spice.SimulationFailed(f"{what}: found {len(found)} devices ({', '.join(found) or 'none'}), need one")
    return found[0]


def ivco_pairs(text):
    """The devices that carry ivco, one of each matched pair, with the sign of the DELVTRAND that raises the
    ring's fixed current: {(cell, device): sign}.

    In this kit a positive DELVTRAND makes a device of either type stronger (an operating point of single
    devices gives 19% more drain current for +15 mV at 0.35 V of gate drive, NMOS and PMOS alike)."""
    devices, resistors, _ = subcircuit(text, "bias")
    by_name = {name: (nodes, model) for _, name, nodes, model in devices}

    # Output mirror: the device whose drain is ivco, and the one whose gate shares its gate through the ripple filter
    output = only([name for name, (nodes, _) in by_name.items() if nodes[0] == "ivco"], "bias block's device at ivco")
    gates = through_resistors(by_name[output][0][1], resistors)
    reference = only([name for name, (nodes, model) in by_name.items() if name != output and nodes[1] in gates
                      and model == by_name[output][1] and nodes[0] not in gates], "mirror input of Nivco")

    # Amplifier pair: the input that senses the mirror input's drain, and its partner on the same tail
    sensed = by_name[reference][0][0]
    sense = only([name for name, (nodes, _) in by_name.items() if nodes[1] == sensed], f"amplifier input at {sensed}")
    tail = by_name[sense][0][2]
    only([name for name, (nodes, model) in by_name.items() if name != sense and nodes[2] == tail
          and nodes[1] != tail and model == by_name[sense][1] and nodes[1] not in ("vss", "vdd")],
         f"amplifier partner on {tail}")

    # Header: the diode at ivco, whose copies share its gate through the filter
    header, header_resistors, _ = subcircuit(text, "vco")
    diode = only([name for _, name, nodes, _ in header if nodes[0] == nodes[1] == "ivco"], "vco's diode at ivco")
    held = through_resistors("ivco", header_resistors) - {"ivco"}
    copies = [name for _, name, nodes, _ in header if nodes[1] in held]
    if not copies:
        raise spice.SimulationFailed("the vco has no device on its diode's filtered gate")

    # A stronger Nivco or sense input (lower x, more switched-capacitor current) raises the current, a stronger
    # diode lowers it. The partner, Nsink and the copies stay as drawn.
    return {("bias", output): 1, ("bias", sense): 1, ("vco", diode): -1}


def with_shifts(text, shifts):
    """The netlist with DELVTRAND on the devices {(cell, device): volts}."""
    lines = text.splitlines()
    left = dict(shifts)
    for cell in {cell for cell, _ in shifts}:
        for index, name, _, _ in subcircuit(text, cell)[0]:
            if (cell, name) in left:
                body = lines[index].split("$")[0].rstrip()
                if "delvtrand" in body.lower():
                    raise spice.SimulationFailed(f"{name} already carries a DELVTRAND")
                lines[index] = f"{body} delvtrand={left.pop((cell, name)):.6g}"
    if left:
        raise spice.SimulationFailed(f"no device for the shifts of {sorted(left)}")
    return "\n".join(lines) + "\n"


def seed_shifts(text, seed, sigma):
    """DELVTRAND for every device of bias and vco, drawn with sigma from the seed, each cell its own stream."""
    shifts = {}
    for stream, cell in enumerate(("bias", "vco")):
        generator = np.random.default_rng([seed, stream])
        for _, name, _, _ in subcircuit(text, cell)[0]:
            shifts[(cell, name)] = float(generator.normal(0, sigma))
    return shifts


def shifts_for(text, offset=0, seed=None):
    if offset and seed is not None:
        raise ValueError("a run takes the offset or a seed, not both")
    if offset not in (-1, 0, 1):
        raise ValueError(f"offset {offset} is not -1, 0 or +1")
    sigma = float(spice.environment("SIGNOFF_MISMATCH_VT"))
    if seed is not None:
        return seed_shifts(text, seed, sigma)
    if offset:
        return {device: sign * offset * sigma for device, sign in ivco_pairs(text).items()}
    return {}


# Bias block's settled state

def pump_replica():
    """The pump's reference diode from circuits/cp.sp, the load that ibias sees."""
    lines = []
    for line in (ROOT / "circuits" / "cp.sp").read_text().splitlines():
        words = line.split(" $")[0].split()
        if words and words[0][0] in "Nn" and set(words[1:5]) <= {"ibias", "nref", "vss"}:
            lines.append(" ".join([words[0] + "_pump"] + [word.replace("nref", "nref_pump") for word in words[1:]]))
    if len(lines) < 1 or not any(words.split()[1] == "ibias" for words in lines):
        raise spice.SimulationFailed("circuits/cp.sp has no diode at ibias")
    return lines + ["Cnref_pump nref_pump vss {cwire}"]


def header_copy(shifts):
    """bias.header_lines with the vco's shifts on the copied devices."""
    lines = []
    for line in bias.header_lines():
        name = line.split()[0]
        shift = shifts.get(("vco", name[:-len("_vco")])) if name.endswith("_vco") else None
        lines.append(line if shift is None else f"{line} delvtrand={shift:.6g}")
    return lines


def inputs(vdd):
    """en high, vstep low and the icp code, each through 1 kOhm."""
    return [bias.bits("icp", ICP, 4, vdd), bias.bits("vstep", 0, 1, vdd).replace("vstep0", "vstep"),
            bias.bits("en", 1, 1, vdd).replace("en0", "en")]


def reference(vdd, first_fall=PERIOD / 4):
    """The 250 MHz reference through 100 Ohm with 60 ps edges, high from time 0 to its first fall."""
    high = PERIOD / 2 - REFERENCE_EDGE
    return (f"Vref ref_source 0 pulse({vdd} 0 {first_fall:.6g} {REFERENCE_EDGE:g} {REFERENCE_EDGE:g} "
            f"{high:.6g} {PERIOD:.6g})\nRref ref_source ref {bias.REFERENCE_RESISTANCE}\nCref ref vss {{cwire}}")


def extra_source(extra_ivco):
    """A DC current drawn from ivco, for sensitivity runs only."""
    return [f"Iextra ivco 0 {extra_ivco:.6e}"] if extra_ivco else []


def settle_deck(vdd, netlist, shifts, extra_ivco, control, switched):
    """Bias block with the vco's header as its ivco load and the pump's diode at ibias.

    switched is a current into x, which the clocked run turns off at the first reference fall, or node
    voltages that a clocked run starts from, or a resistance from vdd to x that stands for the switched
    capacitors in an operating point."""
    lines = [f"* bias settle at {spice.corner()['name']}", f'.include "{spice.environment("SIGNOFF_HEADER")}"',
             f'.include "{netlist}"', f"Vsupply vdd 0 {vdd}", "Vss vss 0 0", *inputs(vdd),
             "Xbias en ref vstep icp0 icp1 icp2 icp3 ibias ivco vmid vdd vss bias",
             "Vring ivco ivcoload 0", *header_copy(shifts),
             f"Vheader headerdrain 0 {bias.VRING_SHARE * vdd:.4f}", *pump_replica(),
             *extra_source(extra_ivco),
             *(f"C{net} {net} vss {{cwire}}" for net in ("ibias", "ivco", "vmid", "ivcoload")), spice.BIAS_NEWTON]
    if switched[0] == "current":
        lines += [reference(vdd), f"Iinject vdd xbias.x pwl(0 {switched[1]:.9e} {PERIOD / 4:.6g} {switched[1]:.9e} "
                                  f"{PERIOD / 4 + REFERENCE_EDGE:.6g} 0)"]
    elif switched[0] == "state":
        lines += [reference(vdd), spice.initial_conditions(switched[1])]
    else:
        lines += [f"Vref ref_source 0 {vdd}\nRref ref_source ref {bias.REFERENCE_RESISTANCE}\nCref ref vss {{cwire}}",
                  f"Rswitched vdd xbias.x {switched[1]:.9e}"]
    return "\n".join(lines + [".control", *control, "quit", ".endc", ".end"]) + "\n"


def operating_values(log):
    """Every node voltage that an op's print all gave, device-internal nodes left out."""
    values = {}
    for name, number in re.findall(r"(?m)^\s*(\S+)\s*=\s*([-+0-9.eE]+)\s*$", log):
        if "#" not in name and not name.startswith(("@", "v(")):
            values[name.lower()] = float(number)
    if "xbias.x" not in values or "hold_vco" not in values:
        raise spice.SimulationFailed("the bias settle's operating point lacks xbias.x or hold_vco")
    return values


@dataclass
class Calibration:
    """The switched capacitors' mean as a resistance from vdd to x, the held operating point that it gives,
    and every node of the nominal block at the ring runs' reference phase in its clocked steady state."""
    resistance: float
    gate: float
    nominal: dict
    clocked: dict


_calibrations = {}


def clocked_state(vdd, netlist, start, nodes, shifts=None, name="ring_bias_clocked"):
    """A clocked run of the block, in windows of CLOCKED_WINDOW reference periods until the gate's mean agrees
    with the window before. start is ("current", amps into x) for a start from the operating point, or
    ("state", {node: volts}) for a start from those nodes. Returns the gate's mean and every node at the end
    of that window, a whole number of periods after the start."""
    window = bias.CLOCKED_WINDOW * PERIOD
    stop = bias.CLOCKED_WINDOWS * window + PERIOD
    log = spice.run(settle_deck(vdd, netlist, shifts or {}, 0.0, [
        "save xbias.gate " + " ".join(nodes),
        f"stop when time > {window:.6g}",
        f"tran {CLOCKED_STEP:g} {stop:.6g} 0 {CLOCKED_STEP:g}",
        f"meas tran gate_mean avg v(xbias.gate) from=0 to={window:.6g}",
        "let previous = gate_mean", "let windows = 1", "let settled = 0",
        f"while windows < {bias.CLOCKED_WINDOWS}",
        "  let windows = windows + 1",
        f"  let opening = (windows - 1) * {window:.6g}",
        f"  let closing = opening + {window:.6g}",
        "  delete all", "  stop when time > $&closing", "  resume",
        "  meas tran gate_mean avg v(xbias.gate) from=$&opening to=$&closing",
        f"  if abs(gate_mean - previous) < {bias.SETTLED:g}", "    let settled = 1", "    break", "  end",
        "  let previous = gate_mean",
        "end",
        "print windows settled gate_mean",

        # The run stops one step past the window's end, so the last two points are kept for interpolation
        "let last = length(time) - 1", "let before = last - 1",
        f"print time[last] time[before] > {name}_times.txt",
        *chunked_print(nodes, "last", f"{name}_last.txt"), *chunked_print(nodes, "before", f"{name}_before.txt")],
        start), name, minutes=15)
    if bias.value(log, "settled") != 1:
        raise spice.SimulationFailed(f"{name}: the gate's mean still moved by {bias.SETTLED:g} V or more "
                                     f"after {bias.CLOCKED_WINDOWS * bias.CLOCKED_WINDOW} reference cycles")
    windows = bias.value(log, "windows")
    print(f"* {name}: bias settled in {windows * bias.CLOCKED_WINDOW:.0f} reference cycles", flush=True)
    place = spice.folder()
    times = printed(place / f"{name}_times.txt")
    late, early = times["time[last]"], times["time[before]"]
    target = windows * window
    if not early <= target <= late or late == early:
        raise spice.SimulationFailed(f"{name}: the window's end {target:.6g} s lies outside its last step")
    share = (target - early) / (late - early)
    last, before = printed(place / f"{name}_last.txt"), printed(place / f"{name}_before.txt")
    state = {}
    for node in nodes:
        key = f"v({node})"
        if f"{key}[last]" not in last or f"{key}[before]" not in before:
            raise spice.SimulationFailed(f"{name}: {node} missing from the snapshot")
        state[node] = before[f"{key}[before]"] + share * (last[f"{key}[last]"] - before[f"{key}[before]"])
    return bias.value(log, "gate_mean"), state


def chunked_print(nodes, index, table):
    """print lines for v(node)[index] of every node, 40 a line."""
    lines = []
    for start in range(0, len(nodes), 40):
        chunk = " ".join(f"v({node})[{index}]" for node in nodes[start:start + 40])
        lines.append(f"print {chunk} {'>' if start == 0 else '>>'} {table}")
    return lines


def printed(path):
    """{name: value} from lines "name = value" that ngspice's print wrote to a file."""
    path = Path(path)
    if not path.exists():
        raise spice.SimulationFailed(f"{path} was not written")
    values = {}
    for name, number in re.findall(r"(?m)^\s*(\S+)\s*=\s*([-+0-9.eE]+)\s*$", path.read_text()):
        values[name.lower()] = float(number)
    return values


def calibration():
    """The nominal block's clocked steady state at this corner, and the resistance that stands for its
    switched capacitors in an operating point: the one that puts the held block's gate where the clocked
    run's mean was (secant steps)."""
    corner = spice.corner()
    key = (corner["name"], spice.environment("SIGNOFF_NETLIST"))
    if key in _calibrations:
        return _calibrations[key]
    vdd = corner["vdd"]
    netlist = spice.environment("SIGNOFF_NETLIST")
    nominal = bias.SWITCHED_CAPACITANCE * corner["cap_scale"] * vdd * FREF
    guesses = [vdd / 2 / nominal, vdd / 2 / nominal * 1.05]
    first = operating_point(vdd, netlist, {}, 0.0, guesses[0], "ring_bias_match")
    nodes = [node for node in first if node != "i(vring)" and not node.endswith("_source")]
    gate, clocked = clocked_state(vdd, netlist, ("current", nominal), nodes)

    readings = []
    for attempt in range(8):
        resistance = guesses[-1] if attempt >= 2 else guesses[attempt]
        values = first if attempt == 0 else operating_point(vdd, netlist, {}, 0.0, resistance, "ring_bias_match")
        readings.append((resistance, values["xbias.gate"]))
        if abs(values["xbias.gate"] - gate) < bias.MATCH:
            found = Calibration(resistance, gate, values, clocked)
            _calibrations[key] = found
            return found
        if len(readings) >= 2:
            (low_resistance, low), (high_resistance, high) = readings[-2:]
            if high == low:
                break
            guesses.append(high_resistance + (gate - high) * (high_resistance - low_resistance) / (high - low))
    raise spice.SimulationFailed(f"no switched-capacitor resistance puts the gate at {gate:.6f} V "
                                 f"(last {readings[-1]})")


def operating_point(vdd, netlist, shifts, extra_ivco, resistance, name):
    log = spice.run(settle_deck(vdd, netlist, shifts, extra_ivco, ["op", "print all"], ("resistance", resistance)),
                    name, minutes=5)
    values = operating_values(log)
    current = re.findall(r"(?m)^\s*vring#branch\s*=\s*([-+0-9.eE]+)", log)
    if not current:
        raise spice.SimulationFailed(f"{name}: no current through Vring")
    values["i(vring)"] = abs(float(current[-1]))
    return values


@dataclass
class Condition:
    """What a ring run is fed with: threshold offset, seed and extra ivco, the netlist that carries them, the
    bias block's node voltages at the run's start and its current into the header."""
    offset: int = 0
    seed: object = None
    extra_ivco: float = 0.0
    netlist: str = ""
    state: dict = field(default_factory=dict)
    ivco: float = 0.0


def start_state(clocked, nominal, moved):
    """The bias block's nodes at the ring runs' start: the nominal clocked state moved by what the operating
    point moved, and the header's filter nodes from the operating point itself. The filter's gate must not
    take the clocked run's value, which the run's own start from rest kicked by about 16 uV at tt."""
    state = {}
    for node, value in clocked.items():
        if node.endswith("_vco"):
            state[node] = moved[node]
        elif node in moved and node in nominal:
            state[node] = value + moved[node] - nominal[node]
    missing = [node for node in clocked if node not in state]
    if missing:
        raise spice.SimulationFailed(f"the bias settle lacks {missing[:3]}")
    return state


def free_nodes(state):
    """The nodes of a bias settle that no source drives, which a clocked run can start from."""
    return {node: value for node, value in state.items()
            if node.startswith("xbias.") or node.endswith("_vco") or node in BIAS_NODES + ("ivcoload",)}


def condition(offset=0, seed=None, extra_ivco=0.0, name="ring", settled=False):
    """The bias block's start for a run with this offset, seed and extra ivco.

    Without settled, the nominal clocked state is moved by what the offset moves the operating point. That
    is close enough for a run of one band, but the resistor that stands for the switched capacitors does
    not move x and the gate quite as they do, and over a sweep of every band ivco then drifted by 43 uV at
    ff. With settled, a clocked run of the shifted block starts from that estimate and gives the state."""
    vdd = spice.corner()["vdd"]
    found = calibration()
    original = Path(spice.environment("SIGNOFF_NETLIST"))
    text = original.read_text()
    shifts = shifts_for(text, offset, seed)
    netlist = original
    if shifts:
        netlist = spice.folder() / f"{name}_cells.spice"
        netlist.write_text(with_shifts(text, shifts))
    if shifts or extra_ivco:
        moved = operating_point(vdd, netlist, shifts, extra_ivco, found.resistance, f"{name}_bias")
    else:
        moved = found.nominal
    state = start_state(found.clocked, found.nominal, moved)
    if settled and (shifts or extra_ivco):
        if extra_ivco:
            raise ValueError("the clocked settle takes no extra ivco")
        _, own = clocked_state(vdd, netlist, ("state", free_nodes(state)), list(found.clocked), shifts,
                               f"{name}_clocked")
        state = start_state(own, moved, moved)
    return Condition(offset, seed, extra_ivco, str(netlist), state, moved["i(vring)"])


BIAS_NODES = ("ivco", "ibias", "vmid", "ref", "nref_pump")


def leg_sources():
    """The source nodes of the header's legs in the bias settle's copy, whose drains it holds fixed."""
    found = set()
    for line in bias.header_lines():
        words = line.split()
        if words[0][0] in "Nn" and words[1] == "headerdrain" and words[3].endswith("_vco"):
            found.add(words[3])
    return found


def bias_conditions(state, hold_shift=0.0):
    """{node: volts} for the bias block, ivco and the vco's header filter from the settled state, the filter's
    gate moved by hold_shift. The legs' source nodes are left free, since the copy's legs conduct whatever
    the step."""
    values = {}
    legs = leg_sources()
    for node, value in state.items():
        if node.startswith("xbias.") or node in BIAS_NODES:
            values[node] = value
        elif node.endswith("_vco") and node not in legs:
            values[f"xvco.{node[:-len('_vco')]}"] = value
    values["xvco.hold"] += hold_shift
    return values


# Band sweep

def settling(bands):
    """Cycles that each band needs in front of its read: none for the first, which the probe has settled."""
    return [0] + [CYCLES_PER_BIT * bin(previous ^ band).count("1") for previous, band in zip(bands, bands[1:])]


def schedule(bands, stretch=1.0):
    """Start and end of each band's window, the first one after the main run's short settling. stretch
    lengthens the cycle that the windows are sized for."""
    windows, start = [], SETTLE
    for band, cycles in zip(bands, settling(bands)):
        period = stretch * estimate(band)
        windows.append((start, start + (cycles + READ + SPARE) * period))
        start = windows[-1][1]
    return windows


def bit_source(bit, bands, windows, vdd):
    """Source of one band bit, stepping at the start of each band's window."""
    levels = [vdd if band >> bit & 1 else 0 for band in bands]
    points = [f"0 {levels[0]}"]
    for previous, level, (start, _) in zip(levels, levels[1:], windows[1:]):
        if level != previous:
            points += [f"{start:.6e} {previous}", f"{start + EDGE:.6e} {level}"]
    return f"Vb{bit} b{bit}source 0 pwl({' '.join(points)})"


def step_levels(step, vdd):
    if step not in (-1, 0, 1):
        raise ValueError(f"step {step} is not -1, 0 or +1")
    return (vdd if step > 0 else 0), (vdd if step < 0 else 0)


@dataclass
class Job:
    """One control voltage of a sweep: a probe, then a main run through the bands."""
    feed: Condition
    bands: list
    control: float
    step: int = 0
    name: str = "ring"
    extra_load: str = None
    period: float = None

    @property
    def windows(self):
        """The main run's windows, once the probe has measured the first band's cycle."""
        if self.period is None:
            raise spice.SimulationFailed(f"{self.name}: the main run's windows need the probe's cycle")
        return schedule(self.bands, MARGIN * self.period / estimate(self.bands[0]))

    @property
    def probe_length(self):
        """The probe settles for PROBE, then runs the cycles that its levels are read over, and one more."""
        stretch = cycle_stretch(self.step, self.feed.offset, self.feed.seed)
        return PROBE + (READ + 2) * stretch * estimate(self.bands[0])


def circuit(job, vdd, bands, windows):
    """The ring fed by the bias block, without its start and its analysis."""
    netlist = Path(job.feed.netlist).read_text()
    loads = load(netlist) if job.extra_load is None else job.extra_load
    up, down = step_levels(job.step, vdd)
    text = [f"* ring fed by the bias block at {spice.corner()['name']}",
            f'.include "{spice.environment("SIGNOFF_HEADER")}"', f'.include "{job.feed.netlist}"',
            f"Vsupply vddring 0 {vdd}", f"Vbias vdd 0 {vdd}", f"Vload vddload 0 {vdd}", "Vss vss 0 0",
            reference(vdd), *inputs(vdd),
            "Xbias en ref vstep icp0 icp1 icp2 icp3 ibias ivco vmid vdd vss bias", *pump_replica(),
            *extra_source(job.feed.extra_ivco),
            "Civco ivco vss {cwire}", "Cibias ibias vss {cwire}", "Cvmid vmid vss {cwire}",
            f"Vctrl ctrlsource 0 {job.control}", "Rctrl ctrlsource ctrl 300", "Cctrl ctrl 0 20f",
            f"Vstepup stepupsource 0 {up}", "Rstepup stepupsource stepup {1000*res_scale}",
            "Cstepup stepup vss {cwire}",
            f"Vstepdown stepdownsource 0 {down}", "Rstepdown stepdownsource stepdown {1000*res_scale}",
            "Cstepdown stepdown vss {cwire}",
            f"Xvco ctrl {' '.join(f'b{bit}' for bit in range(4))} stepup stepdown ivco out vddring vss vco", loads]

    # Band bits through 1 kOhm. They stand still within a band, and kit
    # inverters in place of the resistors add 15% to the run time.
    for bit in range(4):
        text += [bit_source(bit, bands, windows, vdd),
                 f"Rb{bit} b{bit}source b{bit} {{1000*res_scale}}",
                 f"Cb{bit} b{bit} vss {{cwire}}"]
    return text + [spice.BIAS_NEWTON + " klu"]


_ring_nodes = {}


def ring_nodes(job, vdd):
    """The vco's nodes but the filter's gate, and the loads' and inputs', which the probe hands to the main
    run. The header's legs and their source nodes come from the probe too, since the bias settle's copy holds
    their drains at a fixed level."""
    key = (spice.corner()["name"], job.extra_load)
    if key not in _ring_nodes:
        text = "\n".join(circuit(job, vdd, job.bands[:1], schedule(job.bands[:1])))
        listed = spice.node_names(text, "ring_nodes")
        _ring_nodes[key] = [node for node in listed if not node.startswith("xbias.") and node not in BIAS_NODES
                            and node != "xvco.hold" and not ("." not in node and node.endswith("source"))]
    return _ring_nodes[key]


def probe_deck(job, vdd, hold_shift, nodes):
    """The ring from rest in its first band, with the filter's gate raised by the kick it will get."""
    starts = bias_conditions(job.feed.state, hold_shift)
    text = circuit(job, vdd, job.bands[:1], schedule(job.bands[:1]))
    text += [

        # The start goes through an operating point with these nodes held, since uic would leave the
        # devices' internal nodes at 0 V. With one ring node held, Newton found none at ff (band 0, ctrl
        # 0.36 V and above), so vring and every ring node are held, as the loop bench's ring runs do.
        spice.initial_conditions(starts),
        f".ic v(xvco.vring)={0.7 * vdd:.4f} v(xvco.n1)=0 v(xvco.n2)=0 v(xvco.n3)={0.7 * vdd:.4f} v(out)=0",
        ".control", f"save out xvco.vring xvco.hold {' '.join(nodes)}",
        f"tran {PROBE_STEP:g} {job.probe_length:.6e} 0 {PROBE_STEP:g}",
        f"wrdata {job.name}_probe_waves.txt v(out) v(xvco.vring) v(xvco.hold)",
        *spice.snapshot_lines(nodes, f"{job.name}_probe.txt"), "quit", ".endc", ".end"]
    return "\n".join(text) + "\n"


def main_deck(job, vdd, ring_state, hold_shift):
    """The bands in turn from the probe's ring state, with out, the ring's supply current, the header's
    gate and ivco. hold starts off its settled level by the ripple that it had at the probe's end."""
    windows = job.windows
    text = circuit(job, vdd, job.bands, windows)
    text += [spice.initial_conditions({**bias_conditions(job.feed.state, hold_shift), **ring_state}),
             ".control", "save out vsupply#branch xvco.hold ivco",
             f"tran {STEP:g} {windows[-1][1]:.6e} 0 {STEP:g}",
             "let supply = -vsupply#branch",
             f"wrdata {job.name}.txt {PROBES}", "quit", ".endc", ".end"]
    return "\n".join(text) + "\n"


PROBES = "v(out) supply v(xvco.hold) v(ivco)"


def run_batches(decks, width=2):
    """Run {name: deck} side by side, width at a time, and return {name: log}."""
    names, logs = list(decks), {}
    for start in range(0, len(names), width):
        logs.update(spice.run_together({name: decks[name] for name in names[start:start + width]}))
    return logs


@dataclass
class Probe:
    """A probe's ring nodes at its end, vring's and hold's means and the cycle over its last two cycles after
    its settling, and hold's last value."""
    state: dict
    vring: float
    hold: float
    period: float
    hold_last: float


def probe_levels(t, out, vring, hold, vdd, label):
    """Means of vring and hold and the cycle over the last READ cycles of out after PROBE, and hold's last
    value."""
    edges = measure.edges(t, out, vdd / 2)
    edges = edges[edges > PROBE]
    if edges.size < READ + 1:
        raise spice.SimulationFailed(f"{label}: the ring gave {edges.size} rising edges after its probe's "
                                     f"{PROBE * 1e9:.1f} ns of settling, {READ + 1} were needed")
    first, last = edges[-READ - 1], edges[-1]
    return mean(t, vring, first, last), mean(t, hold, first, last), (last - first) / READ, float(hold[-1])


def probe_all(jobs, vdd, hold_shift, width=2):
    """Each job's probe; returns {name: Probe}."""
    if not jobs:
        return {}
    nodes = ring_nodes(jobs[0], vdd)
    run_batches({f"{job.name}_probe": probe_deck(job, vdd, hold_shift, nodes) for job in jobs}, width)
    found = {}
    for job in jobs:
        state = spice.read_snapshot(spice.folder() / f"{job.name}_probe.txt", nodes)
        t, waves = spice.read_table(spice.folder() / f"{job.name}_probe_waves.txt", 3)
        found[job.name] = Probe({node: state[node] for node in nodes},
                                *probe_levels(t, *waves, vdd, f"{job.name} probe"))
    return found


def read_span(t, out, window, cycles, vdd, label):
    """The first and last rising edge of the last two cycles in the window.

    Two cycles, because the divider's first cell loads out differently on
    alternate cycles and their lengths differ by about 0.3%."""
    start, end = window
    edges = measure.edges(t, out, vdd / 2)
    edges = edges[(edges > start) & (edges < end)]
    if edges.size < cycles + READ + 1:
        raise spice.SimulationFailed(f"{label}: {max(edges.size - 1, 0)} cycles in its "
                                     f"{(end - start) * 1e9:.2f} ns window, too few to settle and read")
    return edges[-READ - 1], edges[-1]


def read_band(t, out, supply, window, cycles, vdd, label):
    """Frequency and mean supply current over the last two cycles in the window."""
    first, last = read_span(t, out, window, cycles, vdd, label)
    return READ / (last - first), measure.mean_power(t, supply, vdd, first, last) / vdd


def mean(t, wave, start, stop):
    return measure.mean_power(t, wave, 1.0, start, stop)


@dataclass
class Reading:
    """A main run's bands: frequency and supply current, and how far the filter's gate and ivco moved."""
    frequency: np.ndarray
    current: np.ndarray
    hold_error: float
    hold_drift: float = None
    ivco_drift: float = None


def read_job(folder, job, vdd):
    """A main run's table: each band's frequency and current, hold's largest departure from its settled level
    over the reads, and, in a run of two reference periods or more, the change of hold's and ivco's means
    from the first reference period after the settling to the last."""
    windows = job.windows
    cycles = settling(job.bands)
    t, (out, supply, hold, ivco) = spice.read_table(Path(folder) / f"{job.name}.txt", 4)
    frequency, current = np.zeros(len(job.bands)), np.zeros(len(job.bands))
    errors = []
    for row, band in enumerate(job.bands):
        label = f"band {band} at ctrl {job.control:.3f} V, step {job.step:+d}"
        first, last = read_span(t, out, windows[row], cycles[row], vdd, label)
        frequency[row] = READ / (last - first)
        current[row] = measure.mean_power(t, supply, vdd, first, last) / vdd
        errors.append(mean(t, hold, first, last) - job.feed.state["hold_vco"])
    reading = Reading(frequency, current, max(errors, key=abs))
    # The run's stop time is printed to seven digits, so the table can end a little before the last window
    start, stop = SETTLE, min(windows[-1][1], t[-1])
    if stop - start >= 2 * PERIOD:
        reading.hold_drift = mean(t, hold, stop - PERIOD, stop) - mean(t, hold, start, start + PERIOD)
        reading.ivco_drift = mean(t, ivco, stop - PERIOD, stop) - mean(t, ivco, start, start + PERIOD)
    return reading


def execute(jobs, width=2):
    """Probe and main run of every job, width runs side by side; returns {name: Reading}."""
    vdd = spice.corner()["vdd"]
    probes = probe_all(jobs, vdd, coupling(), width)
    decks = {}
    for job in jobs:
        probe = probes[job.name]
        job.period = probe.period
        decks[job.name] = main_deck(job, vdd, probe.state, probe.hold_last - probe.hold)
    run_batches(decks, width)
    return {job.name: read_job(spice.folder(), job, vdd) for job in jobs}


_couplings = {}


def coupling():
    """How far the ring's start from rest pulls hold down, from a probe of band 8 at mid-window with the
    nominal feed."""
    key = spice.corner()["name"]
    if key not in _couplings:
        vdd = spice.corner()["vdd"]
        job = Job(condition(name="coupling"), [8], float(np.mean(WINDOW)), name="coupling")
        probe = probe_all([job], vdd, 0.0)[job.name]
        _couplings[key] = job.feed.state["hold_vco"] - probe.hold
        print(f"* the ring's start pulls hold down by {_couplings[key] * 1e6:.1f} uV, vring runs at "
              f"{probe.vring:.4f} V", flush=True)
    return _couplings[key]


@dataclass
class Sweep:
    frequency: np.ndarray
    current: np.ndarray
    hold_error: float
    hold_drift: float
    ivco_drift: float
    ivco: float


def gather(readings, feed):
    """[band][control] arrays from the readings of one sweep's jobs, in order of control."""
    frequency = np.array([reading.frequency for reading in readings]).T
    current = np.array([reading.current for reading in readings]).T
    drifts = [reading for reading in readings if reading.hold_drift is not None]
    return Sweep(frequency, current, max((reading.hold_error for reading in readings), key=abs),
                 max((reading.hold_drift for reading in drifts), key=abs, default=None),
                 max((reading.ivco_drift for reading in drifts), key=abs, default=None), feed.ivco)


def jobs_for(feed, bands, controls, step=0, extra_load=None, name="ring"):
    return [Job(feed, list(bands), float(control), step, f"{name}_{index}", extra_load)
            for index, control in enumerate(controls)]


def run_sweep(bands=BANDS, controls=np.linspace(*WINDOW, POINTS), step=0, offset=0, seed=None, extra_ivco=0.0,
              extra_load=None, name="ring", width=2):
    feed = condition(offset, seed, extra_ivco, name)
    jobs = jobs_for(feed, bands, controls, step, extra_load, name)
    readings = execute(jobs, width)
    return gather([readings[job.name] for job in jobs], feed)


def sweep(bands=BANDS, controls=np.linspace(*WINDOW, POINTS), step=0, offset=0, seed=None, extra_ivco=0.0,
          name="ring"):
    """Frequency (Hz) and mean ring supply current (A), each [band][control], with the ring fed by the bias block.

    step is -1, 0 or +1 (stepdown, off, stepup); offset is -1, 0 or +1 for mismatch_vt on one device of every
    pair that carries ivco, lowering or raising the ring's fixed current; seed draws DELVTRAND for every
    device of bias and vco; extra_ivco is a DC current (A) drawn from ivco, which raises the fixed current."""
    result = run_sweep(bands, controls, step, offset, seed, extra_ivco, name=name)
    return result.frequency, result.current


def tuning(bands=BANDS, controls=np.linspace(*WINDOW, POINTS), **options):
    return sweep(bands, controls, **options)[0]


# Ring bench folders

TABLE = "ring_tuning.json"


def read_folder(folder):
    """The ring bench's tuning from its folder, or from a run folder that holds one ring bench run:
    {"corner", "vdd", "res_scale", "cap_scale", "offset", "ivco", "controls": [points],
    "tuning": [16][points], "stepped_controls": [ends], "stepped": {"down": [ends], "up": [ends]}} in V, A
    and Hz. "down" is band 0 with the step down and "up" band 15 with the step up, at the window's ends."""
    folder = Path(folder)
    path = folder / TABLE
    if not path.exists():
        found = sorted(folder.glob(f"spec/ring/*/{TABLE}"))
        if len(found) != 1:
            raise spice.SimulationFailed(f"{folder}: expected one ring bench table, found {len(found)}")
        path = found[0]
    try:
        data = json.loads(path.read_text())
        controls = [float(control) for control in data["controls"]]
        ends = [float(control) for control in data["stepped_controls"]]
        tuning = np.asarray(data["tuning"], dtype=float)
        stepped = {key: np.asarray(data["stepped"][key], dtype=float) for key in ("down", "up")}
        numbers = [float(data[key]) for key in ("vdd", "res_scale", "cap_scale", "ivco")]
    except (ValueError, KeyError, TypeError) as error:
        raise spice.SimulationFailed(f"{path} is garbled: {error!r}") from None
    if len(controls) < 2 or tuning.shape != (len(BANDS), len(controls)) or len(ends) < 2 \
            or any(row.shape != (len(ends),) for row in stepped.values()):
        raise spice.SimulationFailed(f"{path} holds tuning {tuning.shape} for {len(controls)} controls")
    if not (np.all(np.isfinite(tuning)) and np.all(tuning > 0) and all(np.all(row > 0) for row in stepped.values())
            and all(np.isfinite(numbers))):
        raise spice.SimulationFailed(f"{path} holds a frequency that is not positive and finite")
    return {"corner": str(data["corner"]), "vdd": numbers[0], "res_scale": numbers[1], "cap_scale": numbers[2],
            "offset": int(data.get("offset", 0)), "ivco": numbers[3], "controls": controls, "tuning": tuning.tolist(),
            "stepped_controls": ends, "stepped": {key: row.tolist() for key, row in stepped.items()}}
