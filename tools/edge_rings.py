#!/usr/bin/env python3
"""Ring cases of the logic bench, from ring bench runs (make edge_rings)."""

import argparse
import json
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import ring, spice  # noqa: E402

DTC_LSB = 1.55e-12

# The end-band cases take the offset in the direction that hurts there: at ff it raises the
# ring's fixed current (band 0 too fast for N = 18), at ss it lowers it (band 15 too slow)
OFFSET_CORNERS = {"ff": 1, "ss": -1}


def describe(corner, offset):
    command = f"signoff sim signoff/portem.toml ring --corner {corner}"
    if not offset:
        return f"ring tuning at {corner}", command
    direction = "raises" if offset > 0 else "lowers"
    return (f"ring tuning at {corner} with 15 mV on every pair that carries ivco, in the direction that "
            f"{direction} the ring's fixed current", f"PORTEM_RING_OFFSET={offset:+d} {command}")


def case(run_folder):
    """The case of one ring bench output folder, with the stepped end bands."""
    try:
        data = ring.read_folder(run_folder)
    except spice.SimulationFailed as error:
        raise SystemExit(f"{run_folder}: {error}") from None
    corner, offset = data["corner"], data["offset"]
    if offset and OFFSET_CORNERS.get(corner) != offset:
        raise SystemExit(f"{run_folder}: offset {offset:+d} at {corner}, while the end-band cases take "
                         f"{', '.join(f'{c} {o:+d}' for c, o in OFFSET_CORNERS.items())}")
    title, command = describe(corner, offset)
    return {
        "about": f"{title}, from tools/edge_rings.py on the ring bench's waveforms ({command}), "
                 f"schematic; band 0 stepped down and band 15 stepped up; DTC ideal",
        "corner": corner,
        "offset": offset,
        "vdd": data["vdd"],
        "res_scale": data["res_scale"],
        "cap_scale": data["cap_scale"],
        "dtc_lsb": DTC_LSB,
        "ring_controls": [round(float(c), 6) for c in data["controls"]],
        "ring_frequency": [[round(float(f), 1) for f in row] for row in data["tuning"]],
        "ring_step_down": [round(float(f), 1) for f in data["stepped"]["down"]],
        "ring_step_up": [round(float(f), 1) for f in data["stepped"]["up"]],
    }


def name(data):
    return f"ring_{data['corner']}_offset.json" if data["offset"] else f"ring_{data['corner']}.json"


def layout(data):
    """JSON with the generator on the first line and one band a line."""
    lines = [f'{{"about": {json.dumps(data["about"])},']
    for key in ("corner", "offset", "vdd", "res_scale", "cap_scale", "dtc_lsb", "ring_controls", "ring_step_down",
                "ring_step_up"):
        lines.append(f' "{key}": {json.dumps(data[key])},')
    rows = [f"  {json.dumps(row)}" for row in data["ring_frequency"]]
    lines.append(' "ring_frequency": [\n' + ",\n".join(rows) + "]")
    return "\n".join(lines) + "}\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", nargs="+", help="output folders of ring bench runs")
    parser.add_argument("--cases", default=str(ROOT / "tests" / "cases"))
    arguments = parser.parse_args()
    for folder in arguments.runs:
        data = case(folder)
        path = Path(arguments.cases) / name(data)
        path.write_text(layout(data))
        frequency = np.array(data["ring_frequency"])
        print(f"{path.name}: {frequency.min() / 1e9:.3f} to {frequency.max() / 1e9:.3f} GHz, band 0 stepped down "
              f"from {min(data['ring_step_down']) / 1e9:.3f} GHz, band 15 stepped up to "
              f"{max(data['ring_step_up']) / 1e9:.3f} GHz")
    return 0


if __name__ == "__main__":
    sys.exit(main())
