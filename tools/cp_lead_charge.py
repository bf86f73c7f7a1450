"""Net pump charge per reference cycle with the detector, pump, bias and filter alone, ctrl held near one level."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import spice  # noqa: E402

PERIOD = 4e-9
FIRST = 2e-9
EDGE = 30e-12
INPUT_RESISTANCE = 100
CONTROL_RESISTANCE = 1e3
BIAS_ADVANCE = 200e-12
RESISTOR = 3e3
RIPPLE = 4e-12

# fb minus ref_d in ps, one entry a cycle
PATTERN = (0, 0, 0, 0, 0, 10, 0, 20, 0, -10, 0, 0)


def clock(name, edges, vdd):
    """A clock through 100 Ohm with 60 ps edges, rising at each listed time."""
    points = ["0 0"]
    for edge in edges:
        points += [f"{edge - EDGE:.6e} 0", f"{edge + EDGE:.6e} {vdd:g}",
                   f"{edge + PERIOD / 2 - EDGE:.6e} {vdd:g}", f"{edge + PERIOD / 2 + EDGE:.6e} 0"]
    body = "\n".join("+ " + " ".join(points[index:index + 8]) for index in range(0, len(points), 8))
    return (f"V{name} {name}_source 0 pwl(\n{body}\n+ )\n"
            f"R{name} {name}_source {name} {INPUT_RESISTANCE}\nC{name} {name} 0 5f\n")


def level(name, value, vdd):
    return (f"V{name} {name}_source 0 {vdd if value else 0:g}\n"
            f"R{name} {name}_source {name} {CONTROL_RESISTANCE:g}\nC{name} {name} 0 {{cwire}}\n")


def small_switch(fins):
    """The pump with its preset switch cut to a number of fins, as subcircuit cp_switch."""
    text = (ROOT / "circuits" / "cp.sp").read_text()
    text = text.replace(".subckt cp ", ".subckt cp_switch ").replace(".ends cp", ".ends cp_switch")
    lines = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0] in ("Npresetn", "Npresetp"):
            scale = fins / 40
            line = (f"{' '.join(words[:6])} l=20n nfin={fins} asej={2.916e-14 * scale:.4g} "
                    f"adej={2.916e-14 * scale:.4g} psej={2.16e-6 * scale:.4g} pdej={2.16e-6 * scale:.4g}")
        lines.append(line)
    return "\n".join(lines) + "\n"


def deck(vdd, name, args):
    edges = [FIRST + index * PERIOD for index in range(len(PATTERN))]
    late = [edge + offset * 1e-12 for edge, offset in zip(edges, PATTERN)]
    lines = [f"* {name}", spice.preamble(), f"Vsupply vdd 0 {vdd}", "Vss vss 0 0",
             clock("ref_d", edges, vdd), clock("fb", late, vdd),
             clock("ref", [edge - BIAS_ADVANCE for edge in edges], vdd),
             level("en", 1, vdd), level("vstep", 0, vdd), level("preset", 0, vdd)]
    lines += [level(f"icp{bit}", args.code >> bit & 1, vdd) for bit in range(4)]
    if args.ideal:
        lines += [f"Ipump vdd ibias {args.ideal * 1e-6 / 4:g}",
                  f"Vvmid vmid_source 0 {args.ctrl:g}", "Rvmid vmid_source vmid 100"]
    else:
        lines += ["Xbias en ref vstep icp0 icp1 icp2 icp3 ibias ivco vmid vdd vss bias", "Vivco ivco vss 0.4"]
    pump = "cp_switch" if args.fins != 40 else "cp"
    if args.fins != 40:
        lines.append(small_switch(args.fins))
    lines += ["Xpfd ref_d fb up upb dn dnb early vdd vss pfd",
              f"Xcp up upb dn dnb ibias preset vmid pump vdd vss {pump}",
              "Vmeter pump ctrl 0", "Xlf ctrl vss lf",
              *(f"C{net} {net} vss {{cwire}}" for net in ("ibias", "vmid", "ctrl", "up", "upb", "dn", "dnb")),
              f".ic v(ctrl)={args.ctrl:g} v(xlf.zero)={args.ctrl:g}",
              ".control", "option klu",
              f"tran 1p {FIRST + len(PATTERN) * PERIOD - PERIOD / 2:.6e} 0 2p",
              f"wrdata {name}.txt i(vmeter) v(ctrl) v(xlf.zero) v(ref_d) v(xcp.ncom) v(xcp.idle) v(vmid) v(ibias)",
              "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("name")
    parser.add_argument("--code", type=int, default=6)
    parser.add_argument("--ctrl", type=float, default=0.298)
    parser.add_argument("--fins", type=int, default=40)
    parser.add_argument("--ideal", type=float, default=0, help="pump current in uA from an ideal source")
    args = parser.parse_args()
    vdd = float(os.environ["SIGNOFF_VDD"])

    spice.run(deck(vdd, args.name, args), args.name, minutes=10)
    t, (current, ctrl, zero, ref_d, ncom, idle, vmid, ibias) = spice.read_table(
        spice.folder() / f"{args.name}.txt", 8)

    # Charge into the filter, from the meter and as the loop bench takes it
    rows = []
    for index, offset in enumerate(PATTERN[:-1]):
        edge = FIRST + index * PERIOD
        begin, end = edge - PERIOD / 4, edge + 3 * PERIOD / 4
        inside = (t >= begin) & (t <= end)
        metered = np.trapezoid(current[inside], t[inside])
        through_r = np.trapezoid((ctrl[inside] - zero[inside]) / RESISTOR, t[inside])
        bench = through_r + RIPPLE * (np.interp(end, t, ctrl) - np.interp(begin, t, ctrl))
        rows.append((offset, metered, bench, float(np.mean(ctrl[inside])), float(np.min(ncom[inside])),
                     float(np.mean(idle[inside]))))
    baseline = np.median([row[1] for row in rows[1:5]])
    print(f"# {args.name}: code {args.code}, ctrl {args.ctrl} V, {args.fins} fins, "
          f"{'ideal ' + str(args.ideal) + ' uA' if args.ideal else 'bias block'}, "
          f"vmid {np.mean(vmid[t > FIRST]):.4f} V")
    print("# lead_ps  metered_fC  bench_fC  against_baseline_fC  ctrl_V  ncom_min_V  idle_V")
    for offset, metered, bench, level_ctrl, ncom_min, idle_mean in rows:
        print(f"{offset:4d} {metered * 1e15:9.3f} {bench * 1e15:9.3f} {(metered - baseline) * 1e15:9.3f} "
              f"{level_ctrl:.4f} {ncom_min:.4f} {idle_mean:.4f}")
    print(f"# cpu_minutes = {spice.cpu_minutes():.2f}")


if __name__ == "__main__":
    main()
