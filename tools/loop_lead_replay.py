"""Lead-cycle correction of a finished ten-cycle run, with ctrl point-sampled and ring-averaged at the window ends."""

import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import loop  # noqa: E402
from model import measure, spice  # noqa: E402


def point_charges(t, ctrl, inner, ref_d_edges, resistor, c2, period_vco):
    charges = []
    for edge in ref_d_edges[ref_d_edges + 3 * loop.PERIOD / 4 + period_vco < t[-1]]:
        begin, end = edge - loop.PERIOD / 4, edge + 3 * loop.PERIOD / 4
        inside = (t >= begin) & (t <= end)
        through_r = np.trapezoid((ctrl[inside] - inner[inside]) / resistor, t[inside])
        charges.append(through_r + c2 * (np.interp(end, t, ctrl) - np.interp(begin, t, ctrl)))
    return np.array(charges)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", type=Path)
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--scale", type=float, required=True, help="res_scale and cap_scale")
    parser.add_argument("--ring", type=float, required=True, help="ring period in ps")
    parser.add_argument("--release", type=float, required=True, help="preset release in ns")
    args = parser.parse_args()

    t, columns = spice.read_table(args.folder / "loop_transistor.txt", len(loop.TRANSISTOR_PROBES) + 1)
    ref_d, fb, ctrl, inner = columns[1], columns[2], columns[8], columns[9]
    resistor, c2 = loop.filter_values({"res_scale": args.scale, "cap_scale": args.scale})
    release, period_vco = args.release * 1e-9, args.ring * 1e-12

    # Edges as ten_cycles takes them, the lead cycle being the one with the largest error
    fb_edges = measure.edges(t, fb, args.vdd / 2)
    fb_edges = fb_edges[fb_edges > release][:loop.TRANSISTOR_CYCLES + 1]
    ref_d_edges = measure.edges(t, ref_d, args.vdd / 2)
    ref_d_edges = ref_d_edges[(ref_d_edges > release) & (ref_d_edges < fb_edges[-1] + loop.PERIOD / 2)]
    errors = measure.phase_errors(ref_d_edges, fb_edges)
    lead = int(np.argmax(errors))

    print(f"# {args.folder}: lead error {errors[lead] * 1e12:.2f} ps, cycle {lead}")
    for name, method in (("point", point_charges), ("ring mean", loop.cycle_charges)):
        charges = method(t, ctrl, inner, ref_d_edges, resistor, c2, period_vco)
        baseline = float(np.median(charges[1:lead]))
        print(f"{name:9s}: baseline {baseline * 1e15:7.3f} fC, lead {charges[lead] * 1e15:7.3f} fC, "
              f"correction {(charges[lead] - baseline) * 1e15:7.3f} fC, spread "
              f"{np.std(charges[1:lead]) * 1e15:.3f} fC")


if __name__ == "__main__":
    main()
