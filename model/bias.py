"""Noise of the bias block's pump reference and ring current, from .noise at the settled operating point."""

import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from model import spice

ROOT = Path(__file__).resolve().parent.parent

FREF = 250e6
SPAN = (10e3, 100e6)
POINTS_PER_DECADE = 20
CONTROL_RESISTANCE = 1e3
REFERENCE_RESISTANCE = 100
SWITCHED_CAPACITANCE = 133e-15

# The clocked run of model/ring.py reads the gate's mean over windows of whole
# reference cycles and stops once two windows in a row agree within SETTLED,
# or fails after CLOCKED_WINDOWS of them (100 cycles, the length of a run
# from rest). Its held operating point matches the gate within MATCH.
CLOCKED_WINDOW = 5
CLOCKED_WINDOWS = 20
SETTLED = 2e-6
MATCH = 1e-5


@dataclass
class Noise:
    """Output current noise in A/rtHz at each frequency, and the DC currents it rides on."""
    corner: str
    icp: int
    frequency: np.ndarray
    ivco: np.ndarray
    ibias: np.ndarray
    ivco_current: float
    ibias_current: float
    gate: float

    def ivco_density(self, frequency):
        """ivco noise in A^2/Hz at any frequency, interpolated on log scales and held beyond the ends."""
        return _interpolate(self.frequency, self.ivco ** 2, frequency)

    def ibias_density(self, frequency):
        return _interpolate(self.frequency, self.ibias ** 2, frequency)


def _interpolate(frequency, density, wanted):
    wanted = np.clip(np.asarray(wanted, dtype=float), frequency[0], frequency[-1])
    return np.exp(np.interp(np.log(wanted), np.log(frequency), np.log(np.maximum(density, 1e-60))))


# The vco's nets on the ring's side of its header, which the copy of the header leaves out
RING_SIDE = {"vring", "ctrl", "out", "b0", "b1", "b2", "b3", "stepup", "stepdown", "stepupb", "upmid", "downmid"}

# Drains of the header legs that conduct with the coarse step off; the step's switches are left out
NOMINAL_DRAINS = ("vring", "downmid")

# Nf's drain is held where the ring holds vring at the lock point (0.45 V at tt)
VRING_SHARE = 0.64

def _elements(cell):
    """Element lines of a cell in circuits/ as (name, nodes, rest), nodes being the first four words of a
    device and the first two of an R or C."""
    found = []
    for line in (ROOT / "circuits" / f"{cell}.sp").read_text().splitlines():
        words = line.split(" $")[0].split()
        if not words or words[0][0] not in "NnRrCc":
            continue
        count = 4 if words[0][0] in "Nn" else 2
        found.append((words[0], words[1:1 + count], words[1 + count:]))
    return found


def header_lines(drain="headerdrain", port="ivcoload", suffix="_vco"):
    """The vco's header as drawn in circuits/vco.sp: the diode at ivco, its filter and fast start, and Nf
    with its drain on its own node. ivco becomes port, and every net inside gets the suffix."""
    elements = _elements("vco")
    inside = {"ivco"}
    grown = True
    while grown:
        grown = False
        for _, nodes, _ in elements:
            if set(nodes) & inside and not set(nodes) & RING_SIDE:
                new = {node for node in nodes if node not in ("vdd", "vss")} - inside
                if new:
                    inside |= new
                    grown = True

    def net(node):
        return port if node == "ivco" else node if node in ("vdd", "vss") else node + suffix

    lines, mirrors, sources = [], [], set()
    for name, nodes, rest in elements:
        if not set(nodes) & RING_SIDE and set(nodes) <= inside | {"vdd", "vss"}:
            lines.append(" ".join([name + suffix] + [net(node) for node in nodes] + rest))
        elif name[0] in "Nn" and nodes[0] in NOMINAL_DRAINS and nodes[1] in inside - {"ivco"}:
            mirrors.append(" ".join([name + suffix, drain] + [net(node) for node in nodes[1:]] + rest))
            sources.add(nodes[2])

    # source resistors of the legs, and their wire
    for name, nodes, rest in elements:
        if name[0] in "RrCc" and set(nodes) & (sources - {"vdd", "vss"}) and set(nodes) <= sources | {"vdd", "vss"}:
            mirrors.append(" ".join([name + suffix] + [net(node) for node in nodes] + rest))
    if not mirrors or not any(nodes[:2] == ["ivco", "ivco"] for _, nodes, _ in elements):
        raise spice.SimulationFailed("circuits/vco.sp has no diode at ivco and filtered mirror into vring")
    return lines + mirrors


def header_level(vdd, current):
    """The voltage at which the vco's filter holds Nf's gate with the given current into ivco, from an
    operating point of the header alone. Benches that start the ring under uic from an ideal ivco need it,
    because the filter takes microseconds to settle."""
    deck = "\n".join([f"* vco header at {current * 1e6:.3f} uA", spice.preamble(),
                      f"Vsupply vdd 0 {vdd}", "Vss vss 0 0", f"Iivco ivcoload vss {current:.6e}",
                      *header_lines(), f"Vheader headerdrain 0 {VRING_SHARE * vdd:.4f}",
                      ".control", "op", "print v(hold_vco)", "quit", ".endc", ".end"]) + "\n"
    return value(spice.run(deck, "header_level", minutes=2), "v(hold_vco)")


def bits(prefix, value, count, vdd):
    """Static control bits, each through 1 kOhm."""
    lines = []
    for bit in range(count):
        level = vdd if value >> bit & 1 else 0
        lines += [f"V{prefix}{bit} {prefix}{bit}_source 0 {level:g}",
                  f"R{prefix}{bit} {prefix}{bit}_source {prefix}{bit} {CONTROL_RESISTANCE:g}"]
    return "\n".join(lines)


def block_lines(vdd, icp, vstep, reference, injected, replica=False):
    """The bias block as the IP runs it on the supply node vdd, ibias into the pump, with its ivco port left
    to the caller.

    The pump's output is held at vdd/2 by a source. With preset holding it
    at vmid through the filter, no operating point was found at ff. The pump
    has a supply of its own, so vdd's current is the bias block's. With replica, ibias goes into a copy of
    the pump's reference diode alone (model/ring.py's), which a run that reads no pump noise can take."""
    lines = [bits("icp", icp, 4, vdd), bits("vstep", vstep, 1, vdd).replace("vstep0", "vstep"),
             bits("en", 1, 1, vdd).replace("en0", "en"), bits("preset", 0, 1, vdd).replace("preset0", "preset"),
             reference,
             "Xbias en ref vstep icp0 icp1 icp2 icp3 ibias ivco vmid vdd vss bias",
             "Vpump ibias pumpload 0 ac 1", "Hpump pumpsense 0 Vpump 1",
             *(f"C{net} {net} vss {{cwire}}" for net in ("ibias", "ivco", "vmid", "pumpload"))]
    if replica:
        from model import ring

        lines += [" ".join("pumpload" if word == "ibias" else word for word in line.split())
                  for line in ring.pump_replica()]
    else:
        lines += ["Xcp vss vdd vss vdd pumpload preset vmid ctrlpump vddpump vss cp",
                  f"Vctrlpump ctrlpump vss {vdd / 2:g}", f"Vpumpsupply vddpump 0 {vdd}",
                  "Cctrlpump ctrlpump vss {cwire}"]
    if injected:
        lines.append(f"Iinject vdd xbias.x {injected if isinstance(injected, str) else f'{injected:.9e}'}")
    return lines


def held_reference(vdd):
    return f"Vref ref_source 0 {vdd}\nRref ref_source ref {REFERENCE_RESISTANCE}\nCref ref vss {{cwire}}"


def deck(vdd, title, icp, vstep, reference, injected, control):
    """Bias block loaded as in the IP: the vco's header at ivco and the pump's reference at ibias."""
    lines = [f"* {title}", spice.preamble(),
             f"Vsupply vdd 0 {vdd}", "Vss vss 0 0",
             *block_lines(vdd, icp, vstep, reference, injected),
             "Vring ivco ivcoload 0 ac 1", *header_lines(),
             "Vheader headerdrain headerfixed 0", f"Vheaderfixed headerfixed 0 {VRING_SHARE * vdd:.4f}",
             "Hheader headersense 0 Vheader 1", "Civcoload ivcoload vss {cwire}"]
    return "\n".join(lines + [".control", *control, "quit", ".endc", ".end"]) + "\n"


def held_deck(vdd, icp, vstep, injected, control):
    """The switched capacitors held, with a DC current into x in place of their mean."""
    return deck(vdd, "bias held", icp, vstep, held_reference(vdd), injected, control)


def value(log, name):
    found = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)", log)
    if not found:
        raise spice.SimulationFailed(f"{name} missing from the log")
    return float(found[-1])


@dataclass
class Settled:
    """The held block's operating point that matches a clocked run: the current injected into x in place
    of the switched capacitors' mean, the gate it gives, and ivco there."""
    icp: int
    vstep: int
    gate: float
    injected: float
    ivco_current: float
    ivco_voltage: float


_settled = {}


def settled(icp=8, vstep=0):
    """The held block's operating point at the calibration of model/ring.py, whose clocked run the ring
    sweeps take their start from, so that the ring noise estimate and the bias .noise need no clocked run
    of their own. The resistance that stands for the switched capacitors there becomes the current that it
    carries into x at the calibrated operating point."""
    from model import ring

    corner = spice.corner()
    key = (corner["name"], corner["vdd"], icp, vstep)
    if key not in _settled:
        if (icp, vstep) != (ring.ICP, 0):
            raise spice.SimulationFailed(f"the ring's calibration runs at icp {ring.ICP} with vstep low, "
                                         f"not icp {icp} with vstep {vstep}")
        vdd = corner["vdd"]
        found = ring.calibration()
        values = found.nominal
        injected = (vdd - values["xbias.x"]) / found.resistance
        _settled[key] = Settled(icp, vstep, found.gate, injected, values["i(vring)"], values["ivco"])
    return _settled[key]


def held_state(point):
    """Every node voltage of the held block with the vco's header copy at a Settled point, and the same
    voltages under the names that they take in a deck of the bias block feeding the vco itself."""
    vdd = spice.corner()["vdd"]
    log = spice.run(held_deck(vdd, point.icp, point.vstep, point.injected, ["op", "print all"]),
                    "bias_held_state", minutes=5)
    found = dict(re.findall(r"(?m)^\s*([^\s=#]+)\s*=\s*([-+0-9.eE]+)\s*$", log))
    state = {name.lower(): float(volts) for name, volts in found.items() if not name.lower().endswith("branch")}
    if "xbias.gate" not in state or "ivcoload" not in state:
        raise spice.SimulationFailed("bias_held_state: no node voltages in the log")
    ring_names = {}
    for node, volts in state.items():
        if node.startswith("xbias."):
            ring_names[node] = volts
        elif node.endswith("_vco"):
            ring_names["xvco." + node[:-len("_vco")]] = volts
    ring_names["ivco"] = state["ivcoload"]
    return ring_names


def header_copy_devices():
    """Names of the elements of the vco's header copy, as ngspice lists their noise."""
    return [line.split()[0].lower() for line in header_lines() if line.split()[0][0] in "NnRr"]


def noise(icp=8, vstep=0):
    """.noise of ivco and ibias at the corner that signoff sets, at the operating point of a clocked run.

    ivco's line is read where the ring takes it, as the current of the vco's Nf behind its filter, and
    given as the current at ivco that would carry the same relative noise. Every device of the vco's
    header copy comes out of it, since the ring noise estimate counts the vco as drawn, so the line is
    the bias block's own."""
    corner = spice.corner()
    vdd = corner["vdd"]
    point = settled(icp, vstep)
    span = f"dec {POINTS_PER_DECADE} {SPAN[0]:g} {SPAN[1]:g}"
    tables = {name: spice.folder() / f"bias_noise_{name}.txt" for name in ("ring", "pump")}

    # The solver is named because KLU breaks .noise
    counted = [f"onoise_{name}" for name in header_copy_devices()]
    log = spice.run(held_deck(vdd, icp, vstep, point.injected, [
        "option sparse", "op", "print i(vring) i(vpump) i(vheader) v(xbias.gate) v(ivco)",
        "set wr_singlescale",
        f"noise v(headersense) vring {span} 1", "setplot previous",
        f"wrdata {tables['ring']} onoise_spectrum {' '.join(counted)}",
        f"noise v(pumpsense) vpump {span}", "setplot previous", f"wrdata {tables['pump']} onoise_spectrum"]),
        "bias_noise", minutes=10)
    ring, pump = (np.loadtxt(tables[name], ndmin=2) for name in ("ring", "pump"))
    if ring.shape[0] < 2 or ring.shape != (pump.shape[0], 2 + len(counted)) or pump.shape[1] != 2:
        raise spice.SimulationFailed(f"bias noise tables hold {ring.shape} and {pump.shape} values")
    own = own_noise(ring[:, 1], ring[:, 2:].T)
    ivco_current, header_current = abs(value(log, "i(vring)")), abs(value(log, "i(vheader)"))
    return Noise(corner=corner["name"], icp=icp, frequency=ring[:, 0], ivco=own * ivco_current / header_current,
                 ibias=pump[:, 1], ivco_current=ivco_current, ibias_current=abs(value(log, "i(vpump)")),
                 gate=value(log, "v(xbias.gate)"))


def own_noise(total, counted):
    """The part of a total noise density (V/rtHz) that the counted contributions leave, in power."""
    total = np.asarray(total, dtype=float)
    counted = np.atleast_2d(np.asarray(counted, dtype=float))
    if counted.shape[1] != total.size or not (np.all(np.isfinite(total)) and np.all(np.isfinite(counted))):
        raise spice.SimulationFailed("noise contributions do not match the total")
    left = total ** 2 - np.sum(counted ** 2, axis=0)
    if np.any(left < -1e-3 * total ** 2):
        raise spice.SimulationFailed("the counted noise contributions exceed the total")
    return np.sqrt(np.maximum(left, 0))
