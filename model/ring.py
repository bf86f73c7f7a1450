"""Ring oscillator tuning and supply current on transistors, fed by the bias block, at the corner that signoff sets."""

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

# The bias state comes from an operating point, so the ring's own nodes are
# all that settle at the start: vring and the ring nodes, with the ivco
# diode and the header's gate already where the bias block holds them.
SETTLE = 3e-9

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

# Cycle length that the holds are sized for: bands 0 and 15 with ctrl at the
# top of the window at ss (266 and 144 ps), with 5% to spare. The length
# falls almost linearly with the code in between. The step down stretches
# the cycle by about a quarter, which the end cases' longer reads allow for.
PERIOD_BOTTOM = 280e-12
PERIOD_TOP = 150e-12

# The step down and a threshold offset or seed can slow the ring well past
# the cycle above (15 mV on the header's diode alone took band 0 at ff down
# by 22% in the first design), so their windows are sized for longer cycles.
STRETCH_STEP_DOWN = 1.35
STRETCH_MISMATCH = 1.6


def cycle_stretch(step, offset, seed):
    return (STRETCH_STEP_DOWN if step < 0 else 1.0) * (STRETCH_MISMATCH if offset or seed is not None else 1.0)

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
    opening = re.compile(rf"(?i)^\s*\.subckt\s+{cell}\s")
    begin = next((index for index, line in enumerate(lines) if opening.match(line)), None)
    if begin is None:
        raise spice.SimulationFailed(f"the netlist holds no subcircuit {cell}")
    end = next((index for index in range(begin, len(lines)) if lines[index].strip().lower().startswith(".ends")), None)
    if end is None:
        raise spice.SimulationFailed(f"subcircuit {cell} has no .ends")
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
    partner = only([name for name, (nodes, model) in by_name.items() if name != sense and nodes[2] == tail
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
    del partner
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

    switched is either a current into x, which the clocked run turns off at the first reference fall, or
    a resistance from vdd to x that stands for the switched capacitors in an operating point."""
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
    """The switched capacitors' mean as a resistance from vdd to x, taken from a clocked run of the nominal block."""
    resistance: float
    gate: float
    ivco: float


_calibrations = {}


def calibration():
    """One clocked run of the nominal bias block at this corner, then the resistance that puts its held
    operating point's gate where the clocked mean was (secant steps on an injected current)."""
    corner = spice.corner()
    key = (corner["name"], spice.environment("SIGNOFF_NETLIST"))
    if key in _calibrations:
        return _calibrations[key]
    vdd = corner["vdd"]
    netlist = spice.environment("SIGNOFF_NETLIST")
    nominal = bias.SWITCHED_CAPACITANCE * corner["cap_scale"] * vdd * FREF
    window = bias.CLOCKED_WINDOW * PERIOD
    start = PERIOD / 4
    stop = start + bias.CLOCKED_WINDOWS * window + PERIOD
    log = spice.run(settle_deck(vdd, netlist, {}, 0.0, [
        "save xbias.gate",
        f"stop when time > {start + window:.6g}",
        f"tran 5p {stop:.6g} 0 5p",
        f"meas tran gate_mean avg v(xbias.gate) from={start:.6g} to={start + window:.6g}",
        "let previous = gate_mean", "let windows = 1", "let settled = 0",
        f"while windows < {bias.CLOCKED_WINDOWS}",
        "  let windows = windows + 1",
        f"  let opening = {start:.6g} + (windows - 1) * {window:.6g}",
        f"  let closing = opening + {window:.6g}",
        "  delete all", "  stop when time > $&closing", "  resume",
        "  meas tran gate_mean avg v(xbias.gate) from=$&opening to=$&closing",
        f"  if abs(gate_mean - previous) < {bias.SETTLED:g}", "    let settled = 1", "    break", "  end",
        "  let previous = gate_mean",
        "end",
        "print windows settled gate_mean"], ("current", nominal)), "ring_bias_clocked", minutes=15)
    if bias.value(log, "settled") != 1:
        raise spice.SimulationFailed(f"ring_bias_clocked: the gate's mean still moved by {bias.SETTLED:g} V or more "
                                     f"after {bias.CLOCKED_WINDOWS * bias.CLOCKED_WINDOW} reference cycles")
    gate = bias.value(log, "gate_mean")
    print(f"* bias settled in {bias.value(log, 'windows') * bias.CLOCKED_WINDOW:.0f} reference cycles, "
          f"gate {gate:.6f} V", flush=True)

    # Secant on the resistance that stands for the switched capacitors
    guesses = [vdd / 2 / nominal, vdd / 2 / nominal * 1.05]
    readings = []
    for attempt in range(8):
        resistance = guesses[-1] if attempt >= 2 else guesses[attempt]
        values = operating_point(vdd, netlist, {}, 0.0, resistance, "ring_bias_match")
        readings.append((resistance, values["xbias.gate"]))
        if abs(values["xbias.gate"] - gate) < bias.MATCH:
            found = Calibration(resistance, gate, values["i(vring)"])
            _calibrations[key] = found
            return found
        if len(readings) >= 2:
            (first, low), (second, high) = readings[-2:]
            if high == low:
                break
            guesses.append(second + (gate - high) * (second - first) / (high - low))
    raise spice.SimulationFailed(f"no switched-capacitor resistance puts the gate at {gate:.6f} V (last {readings[-1]})")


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
    """What a ring run is fed with: threshold offset, seed and extra ivco, the netlist that carries them, and
    the bias block's settled node voltages."""
    offset: int = 0
    seed: object = None
    extra_ivco: float = 0.0
    netlist: str = ""
    state: dict = field(default_factory=dict)
    ivco: float = 0.0


def condition(offset=0, seed=None, extra_ivco=0.0, name="ring"):
    """The settled bias state for a run, from an operating point with the calibrated resistance."""
    vdd = spice.corner()["vdd"]
    found = calibration()
    original = Path(spice.environment("SIGNOFF_NETLIST"))
    text = original.read_text()
    shifts = shifts_for(text, offset, seed)
    netlist = original
    if shifts:
        netlist = spice.folder() / f"{name}_cells.spice"
        netlist.write_text(with_shifts(text, shifts))
    values = operating_point(vdd, netlist, shifts, extra_ivco, found.resistance, f"{name}_bias")
    return Condition(offset, seed, extra_ivco, str(netlist), values, values["i(vring)"])


def initial_conditions(state, vdd):
    """.ic lines for the bias block, ivco and the vco's header from the settled state, and one ring node high."""
    header = {node[:-len("_vco")] for node in state if node.endswith("_vco")}
    values = {}
    for node, value in state.items():
        if node.startswith("xbias.") or node in ("ivco", "ibias", "vmid", "ref", "nref_pump"):
            values[node] = value
        elif node.endswith("_vco") and node[:-len("_vco")] in header:
            values[f"xvco.{node[:-len('_vco')]}"] = value
    values["xvco.n2"] = vdd
    return spice.initial_conditions(values)


# Band sweep

def settling(bands):
    """Cycles that each band needs in front of its read: none for the first, which follows the start."""
    return [0] + [CYCLES_PER_BIT * bin(previous ^ band).count("1") for previous, band in zip(bands, bands[1:])]


def schedule(bands, stretch=1.0):
    """Start and end of each band's window, the first one after the settling from the start. stretch
    lengthens the cycle that the windows are sized for."""
    windows, start = [], SETTLE
    for band, cycles in zip(bands, settling(bands)):
        period = stretch * (PERIOD_BOTTOM + (PERIOD_TOP - PERIOD_BOTTOM) * band / 15)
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


def fixture(vdd, feed, step, control, extra_load=None):
    """Everything but the band bits: supplies, reference, bias block, vco, loads and start."""
    netlist = Path(feed.netlist).read_text()
    loads = load(netlist) if extra_load is None else extra_load
    up, down = step_levels(step, vdd)
    bits = " ".join(f"b{bit}" for bit in range(4))
    return [f"* ring fed by the bias block at {spice.corner()['name']}",
            f'.include "{spice.environment("SIGNOFF_HEADER")}"', f'.include "{feed.netlist}"',
            f"Vsupply vddring 0 {vdd}", f"Vbias vdd 0 {vdd}", f"Vload vddload 0 {vdd}", "Vss vss 0 0",
            reference(vdd), *inputs(vdd),
            "Xbias en ref vstep icp0 icp1 icp2 icp3 ibias ivco vmid vdd vss bias", *pump_replica(),
            *extra_source(feed.extra_ivco),
            "Civco ivco vss {cwire}", "Cibias ibias vss {cwire}", "Cvmid vmid vss {cwire}",
            f"Vctrl ctrlsource 0 {control}", "Rctrl ctrlsource ctrl 300", "Cctrl ctrl 0 20f",
            f"Vstepup stepupsource 0 {up}", "Rstepup stepupsource stepup {1000*res_scale}", "Cstepup stepup vss {cwire}",
            f"Vstepdown stepdownsource 0 {down}", "Rstepdown stepdownsource stepdown {1000*res_scale}",
            "Cstepdown stepdown vss {cwire}",
            f"Xvco ctrl {bits} stepup stepdown ivco out vddring vss vco", loads,

            # The header's gate and ivco start where the bias block holds them, from an operating point with
            # these nodes held (uic would leave the devices' internal nodes at 0 V). Newton finds no
            # operating point for the ring alone at ff, so one ring node is held high too.
            initial_conditions(feed.state, vdd)]


PROBES = "v(out) supply v(xvco.hold) v(ivco)"


def deck(bands, controls, feed, step=0, extra_load=None, name="ring"):
    """One transient for each control voltage, stepping through the bands, with out, the ring's supply
    current, the header's gate and ivco."""
    vdd = spice.corner()["vdd"]
    windows = schedule(bands, cycle_stretch(step, feed.offset, feed.seed))
    text = fixture(vdd, feed, step, controls[0], extra_load)

    # Band bits through 1 kOhm. They stand still within a band, and kit
    # inverters in place of the resistors add 15% to the run time.
    for bit in range(4):
        text += [bit_source(bit, bands, windows, vdd),
                 f"Rb{bit} b{bit}source b{bit} {{1000*res_scale}}",
                 f"Cb{bit} b{bit} vss {{cwire}}"]
    text += [spice.BIAS_NEWTON, ".control", "save out vsupply#branch xvco.hold ivco"]
    for index, control in enumerate(controls):
        text += [f"alter vctrl dc={control}",
                 f"tran 1p {windows[-1][1]:.6e} 0 1p",
                 "let supply = -vsupply#branch",
                 f"wrdata {name}_{index}.txt {PROBES}",
                 "destroy all"]
    text += ["quit", ".endc", ".end"]
    return "\n".join(text) + "\n"


def read_band(t, out, supply, window, cycles, vdd, label):
    """Frequency and mean supply current over the last two cycles in the window."""
    start, end = window
    edges = measure.edges(t, out, vdd / 2)
    edges = edges[(edges > start) & (edges < end)]

    # Two cycles, because the divider's first cell loads out differently on
    # alternate cycles and their lengths differ by about 0.3%.
    if edges.size < cycles + READ + 1:
        raise spice.SimulationFailed(f"{label}: {max(edges.size - 1, 0)} cycles in its "
                                     f"{(end - start) * 1e9:.2f} ns window, too few to settle and read")
    first, last = edges[-READ - 1], edges[-1]
    frequency = READ / (last - first)
    current = measure.mean_power(t, supply, vdd, first, last) / vdd
    return frequency, current


def drift(t, wave, start, stop):
    """Change of a node's mean over one reference period, from the first period after start to the last before stop."""
    if stop - start < 2 * PERIOD:
        raise measure.MeasureError(f"a drift needs two reference periods, the run reads {(stop - start) * 1e9:.2f} ns")
    early = measure.mean_power(t, wave, 1.0, start, start + PERIOD)
    late = measure.mean_power(t, wave, 1.0, stop - PERIOD, stop)
    return late - early


@dataclass
class Sweep:
    frequency: np.ndarray
    current: np.ndarray
    hold_drift: float
    ivco_drift: float
    ivco: float


def read_sweep(folder, name, bands, controls, vdd, stretch=1.0):
    """frequency and current [band][control] and the largest drifts of hold and ivco, from a sweep's tables."""
    windows = schedule(bands, stretch)
    cycles = settling(bands)
    frequency = np.zeros((len(bands), len(controls)))
    current = np.zeros_like(frequency)
    drifts = []
    for column, control in enumerate(controls):
        t, (out, supply, hold, ivco) = spice.read_table(Path(folder) / f"{name}_{column}.txt", 4)
        for row, band in enumerate(bands):
            label = f"band {band} at ctrl {control:.3f} V"
            frequency[row, column], current[row, column] = read_band(t, out, supply, windows[row], cycles[row], vdd,
                                                                     label)
        if windows[-1][1] - SETTLE >= 2 * PERIOD:
            drifts.append((drift(t, hold, SETTLE, windows[-1][1]), drift(t, ivco, SETTLE, windows[-1][1])))
    hold_drift = max((abs(pair[0]) for pair in drifts), default=0.0)
    ivco_drift = max((abs(pair[1]) for pair in drifts), default=0.0)
    return frequency, current, hold_drift, ivco_drift


def prepare(bands, controls, step=0, offset=0, seed=None, extra_ivco=0.0, extra_load=None, name="ring"):
    """The settled bias state and the deck of a sweep, as (feed, deck text)."""
    feed = condition(offset, seed, extra_ivco, name)
    return feed, deck(list(bands), list(controls), feed, step, extra_load, name)


def run_sweep(bands=BANDS, controls=np.linspace(*WINDOW, POINTS), step=0, offset=0, seed=None, extra_ivco=0.0,
              extra_load=None, name="ring"):
    bands, controls = list(bands), list(controls)
    feed, text = prepare(bands, controls, step, offset, seed, extra_ivco, extra_load, name)
    spice.run(text, name)
    frequency, current, hold_drift, ivco_drift = read_sweep(spice.folder(), name, bands, controls,
                                                            spice.corner()["vdd"], cycle_stretch(step, offset, seed))
    return Sweep(frequency, current, hold_drift, ivco_drift, feed.ivco)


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
