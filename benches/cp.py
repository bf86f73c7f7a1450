"""Pump bench: current against icp code and output voltage, up/down mismatch, and ctrl's response to a vstep."""

import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import measure, spice  # noqa: E402
from model.loop import ICP_UNIT  # noqa: E402

CODES = tuple(range(16))
VOLTAGES = (0.25, 0.30, 0.335, 0.38, 0.42)
MIDDLE = 0.335
SWEEP_STEP = 0.005
CONTROL_RESISTANCE = 1e3
CONTROL_EDGE = 20e-12
REFERENCE_RESISTANCE = 100

# vstep run: preset held, the reference held high (the switched capacitors touch neither vmid nor the pump),
# vstep rises at STEP_TIME and the run lasts long enough for ctrl to settle at ss
STEP_TIME = 20e-9
STEP_STOP = 1.6e-6
SETTLE_BAND = 0.01
PROBE_CURRENT = 10e-6
TAU_WINDOW = (0.05, 0.005)


@dataclass
class PumpCurrents:
    """DC pump currents in A, one row per code and one column per output voltage.

    sink is the up leg alone (current into out), source the dn leg alone
    (current out of out), net the two on together (positive into out).
    """
    codes: tuple
    voltages: np.ndarray
    sink: np.ndarray
    source: np.ndarray
    net: np.ndarray

    def mean(self):
        return (self.sink + self.source) / 2

    def mismatch(self):
        """(Iup - Idn) / Icp at every code and voltage."""
        return self.net / self.mean()

    def at(self, voltage=MIDDLE):
        """Mean of up and dn at one output voltage, one value per code."""
        column = int(np.argmin(np.abs(self.voltages - voltage)))
        if abs(self.voltages[column] - voltage) > 1e-6:
            raise measure.MeasureError(f"no sweep point at {voltage} V")
        return self.mean()[:, column]


def printed(log, name):
    """The last value that ngspice printed under a name."""
    found = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)", log)
    if not found:
        raise measure.MeasureError(f"{name} missing from the log")
    return float(found[-1])


def levels(name, value, vdd):
    """A static bench input through 1 kOhm."""
    return (f"V{name} {name}_source 0 {vdd if value else 0:g}\n"
            f"R{name} {name}_source {name} {CONTROL_RESISTANCE:g}\nC{name} {name} 0 {{cwire}}\n")


def pump_deck(vdd, name, sweep, codes):
    """Bias and pump with the output held by the sweep source, swept with up alone, dn alone and both on.

    One copy of the two blocks, because three side by side found no
    operating point at ff."""
    lines = [f"* {name}", spice.preamble(), spice.BIAS_NEWTON, f"Vsupply vdd 0 {vdd}", "Vss vss 0 0",
             levels("en", 1, vdd), levels("vstep", 0, vdd), levels("preset", 0, vdd),
             f"Vref ref_source 0 {vdd}", f"Rref ref_source ref {REFERENCE_RESISTANCE}", "Cref ref 0 {cwire}",
             f"Vout out 0 {VOLTAGES[0]}"]
    for net in ("up", "upb", "dn", "dnb") + tuple(f"icp{bit}" for bit in range(4)):
        lines.append(levels(net, 0, vdd))
    lines += ["Xbias en ref vstep icp0 icp1 icp2 icp3 ibias ivco vmid vdd vss bias",
              "Vivco ivco vss 0.4",
              "Xcp up upb dn dnb ibias preset vmid pump vdd vss cp",
              "Vmeter out pump 0",
              *(f"C{net} {net} vss {{cwire}}" for net in ("ibias", "ivco", "vmid", "pump"))]
    legs = {"sink": (1, 0, 0, 1), "source": (0, 1, 1, 0), "net": (1, 0, 1, 0)}
    control = [".control"]
    for code in codes:
        control += [f"alter vicp{bit} dc={vdd if code >> bit & 1 else 0:g}" for bit in range(4)]
        for leg, states in legs.items():
            control += [f"alter v{net} dc={vdd if state else 0:g}" for net, state in zip(("up", "upb", "dn", "dnb"), states)]
            control += [f"dc vout {sweep[0]:g} {sweep[1]:g} {SWEEP_STEP:g}",
                        f"wrdata {name}_{code}_{leg}.txt i(vmeter)", "destroy all"]
    return "\n".join(lines + control + ["quit", ".endc", ".end"]) + "\n"


def pump_currents(codes=CODES, voltages=VOLTAGES, name="cp_dc"):
    """Pump currents at the corner that signoff sets, from one DC deck of bias and pump."""
    vdd = spice.corner()["vdd"]
    voltages = np.asarray(voltages, dtype=float)
    sweep = (float(voltages.min()), float(voltages.max()))
    spice.run(pump_deck(vdd, name, sweep, codes), name, minutes=10)
    rows = {"sink": [], "source": [], "net": []}
    for code in codes:
        for leg, sign in (("sink", 1), ("source", -1), ("net", 1)):
            swept, (current,) = spice.read_table(spice.folder() / f"{name}_{code}_{leg}.txt", 1)
            for wanted in voltages:
                if np.min(np.abs(swept - wanted)) > SWEEP_STEP / 10:
                    raise measure.MeasureError(f"{name}_{code}_{leg}: the sweep misses {wanted} V")
            rows[leg].append(sign * np.interp(voltages, swept, current))
    result = PumpCurrents(tuple(codes), voltages, *(np.array(rows[key]) for key in ("sink", "source", "net")))
    if np.any(result.sink <= 0) or np.any(result.source <= 0):
        raise measure.MeasureError(f"{name}: a pump leg gave no current")
    return result


def trim_steps(currents):
    """Relative step from each code to the next, from a list of currents in code order."""
    currents = np.asarray(currents, dtype=float)
    if currents.size < 2 or np.any(currents <= 0):
        raise measure.MeasureError("trim steps need two or more positive currents")
    return currents[1:] / currents[:-1] - 1


def settling(t, wave, start, final, band=SETTLE_BAND):
    """Time after start from which wave stays within band of its step (taken from the last point before start),
    and the time constant of the tail between TAU_WINDOW of the step."""
    before = t < start
    if not np.any(before):
        raise measure.MeasureError("the wave has no point before the step")
    step = final - wave[before][-1]
    if abs(step) <= 0:
        raise measure.MeasureError("the wave did not step")
    t, wave = t[~before], wave[~before]
    error = np.abs(wave - final) / abs(step)
    outside = np.nonzero(error > band)[0]
    if outside.size == 0:
        settle = 0.0
    elif outside[-1] == error.size - 1:
        raise measure.MeasureError(f"the wave is still outside {band:.1%} at the end of the run")
    else:
        settle = t[outside[-1] + 1] - start
    high, low = TAU_WINDOW
    tail = (error < high) & (error > low) & (t > t[0] + settle / 10)
    if np.count_nonzero(tail) < 4:
        raise measure.MeasureError("too few points on the tail to fit its time constant")
    slope = np.polyfit(t[tail], np.log(error[tail]), 1)[0]
    if slope >= 0:
        raise measure.MeasureError("the tail does not decay")
    return settle, -1 / slope


def step_deck(vdd, code, name):
    """Bias, pump and filter with preset held, vstep rising once; a DC probe first for vmid's source resistance."""
    lines = [f"* {name}", spice.preamble(), spice.BIAS_NEWTON, f"Vsupply vdd 0 {vdd}", "Vss vss 0 0",
             levels("en", 1, vdd), levels("preset", 1, vdd),
             f"Vref ref_source 0 {vdd}", f"Rref ref_source ref {REFERENCE_RESISTANCE}", "Cref ref 0 {cwire}",
             f"Vvstep vstep_source 0 pwl(0 0 {STEP_TIME:.6e} 0 {STEP_TIME + CONTROL_EDGE:.6e} {vdd:g})",
             f"Rvstep vstep_source vstep {CONTROL_RESISTANCE:g}", "Cvstep vstep 0 {cwire}"]
    for bit in range(4):
        lines.append(levels(f"icp{bit}", code >> bit & 1, vdd))
    lines += ["Xbias en ref vstep icp0 icp1 icp2 icp3 ibias ivco vmid vdd vss bias",
              "Vivco ivco vss 0.4",
              "Xcp vss vdd vss vdd ibias preset vmid ctrl vdd vss cp",
              "Xlf ctrl vss lf",
              "Iprobe vss ctrl 0",
              *(f"C{net} {net} vss {{cwire}}" for net in ("ibias", "ivco", "vmid", "ctrl")),
              ".control", "op", "print v(ctrl)", f"alter iprobe dc={PROBE_CURRENT:g}", "op",
              "print v(ctrl)", "alter iprobe dc=0",
              f"tran 20p {STEP_STOP:.6e} 0 1n",
              f"wrdata {name}.txt v(vmid) v(ctrl) v(vstep)", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def vstep_response(code=0, name="cp_vstep"):
    """vmid's levels and source resistance, and ctrl's settling after vstep rises, with preset held."""
    vdd = spice.corner()["vdd"]
    log = spice.run(step_deck(vdd, code, name), name, minutes=10)
    found = [float(value) for value in re.findall(r"(?m)^\s*v\(ctrl\)\s*=\s*([-+0-9.eE]+)", log)]
    if len(found) != 2:
        raise measure.MeasureError(f"{name}: {len(found)} probe readings of ctrl, need 2")
    base, probed = found
    t, (vmid, ctrl, vstep) = spice.read_table(spice.folder() / f"{name}.txt", 3)
    if t[-1] < STEP_STOP * 0.99:
        raise measure.MeasureError(f"{name} stopped at {t[-1] * 1e9:.1f} ns")
    before = t < STEP_TIME
    low = float(np.mean(vmid[before][-10:]))
    high = float(vmid[-1])
    settle, tau = settling(t, ctrl, STEP_TIME, float(ctrl[-1]))
    return {"vmid_low": low, "vmid_high": high, "source_resistance": (probed - base) / PROBE_CURRENT,
            "settle": settle, "tau": tau, "final_error": float(ctrl[-1] - high)}


def main():
    bench = spice.corner()
    vdd = bench["vdd"]
    currents = pump_currents()
    middle = currents.at(MIDDLE)
    for code in currents.codes:
        row = " ".join(f"{1e6 * sink:6.2f}/{1e6 * source:6.2f}"
                       for sink, source in zip(currents.sink[code], currents.source[code]))
        print(f"* icp {code:2d}: up/dn uA at {', '.join(f'{v:g}' for v in currents.voltages)} V: {row}")
    for code in currents.codes:
        print(f"icp_ua_{code:02d} = {middle[code] * 1e6:.3f}")
    steps = trim_steps(middle) * 100
    mismatch = np.abs(currents.mismatch()) * 100
    print(f"icp_min_ua = {middle.min() * 1e6:.3f}")
    print(f"icp_max_ua = {middle.max() * 1e6:.3f}")
    print(f"icp_nominal_ratio = {middle[0] / (ICP_UNIT * vdd / 0.7 / bench['res_scale']):.4f}")
    print(f"trim_ratio = {middle.max() / middle.min():.3f}")
    print(f"trim_step_max_pct = {steps.max():.2f}")
    print(f"trim_step_min_pct = {steps.min():.2f}")
    print(f"trim_step_worst_code = {int(np.argmax(np.abs(steps - 15)))}")
    print(f"mismatch_max_pct = {mismatch.max():.2f}")
    worst = np.unravel_index(np.argmax(mismatch), mismatch.shape)
    print(f"mismatch_worst_code = {currents.codes[worst[0]]}")
    print(f"mismatch_worst_v = {currents.voltages[worst[1]]:.3f}")

    step = vstep_response()
    print(f"vmid_low_v = {step['vmid_low']:.4f}")
    print(f"vmid_high_v = {step['vmid_high']:.4f}")
    print(f"vmid_step_mv = {(step['vmid_high'] - step['vmid_low']) * 1e3:.2f}")
    print(f"vmid_step_error_pct = {((step['vmid_high'] - step['vmid_low']) / (0.08 * vdd / 0.7) - 1) * 100:.2f}")
    print(f"vmid_source_ohm = {step['source_resistance']:.1f}")
    print(f"vstep_tau_ns = {step['tau'] * 1e9:.1f}")
    print(f"vstep_settle_ns = {step['settle'] * 1e9:.1f}")
    print(f"cpu_minutes = {spice.cpu_minutes():.2f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationFailed, measure.MeasureError) as error:
        print(f"cp bench failed: {error}", file=sys.stderr)
        sys.exit(1)
