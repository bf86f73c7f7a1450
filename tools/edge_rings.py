#!/usr/bin/env python3
"""Ring cases of the logic bench, from the waveforms of ring bench runs (make edge_rings)."""

import argparse
import json
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import ring, spice  # noqa: E402

DTC_LSB = 1.55e-12


def header_values(path):
    text = Path(path).read_text()
    corner = text.splitlines()[0].lstrip("* ").strip()
    values = {name: float(value) for name, value in re.findall(r"(?m)^\.param (\w+)=([-+0-9.eE]+)\s*$", text)}
    for name in ("vdd", "res_scale", "cap_scale"):
        if name not in values:
            raise SystemExit(f"{path}: no .param {name}")
    return corner, values


def tuning(folder, vdd):
    """frequency[band][control] from ring_0.txt .. ring_3.txt, read as the ring bench reads them."""
    bands = list(ring.BANDS)
    controls = np.linspace(*ring.WINDOW, ring.POINTS)
    windows = ring.schedule(bands)
    cycles = ring.settling(bands)
    frequency = np.zeros((len(bands), len(controls)))
    for column, control in enumerate(controls):
        t, (out, supply) = spice.read_table(Path(folder) / f"ring_{column}.txt", 2)
        for row, band in enumerate(bands):
            label = f"band {band} at ctrl {control:.3f} V"
            frequency[row, column], _ = ring.read_band(t, out, supply, windows[row], cycles[row], vdd, label)
    return controls, frequency


def case(run_folder):
    """The case of one ring bench output folder (signoff sim ... ring --corner C --out FOLDER)."""
    benches = sorted(Path(run_folder).glob("spec/ring/*/header.spice"))
    if len(benches) != 1:
        raise SystemExit(f"{run_folder}: expected one ring run under spec/ring, found {len(benches)}")
    corner, values = header_values(benches[0])
    controls, frequency = tuning(benches[0].parent, values["vdd"])
    return {
        "about": f"ring tuning at {corner} from tools/edge_rings.py on the ring bench's waveforms "
                 f"(signoff sim signoff/portem.toml ring --corner {corner}), schematic; DTC ideal",
        "corner": corner,
        "vdd": values["vdd"],
        "res_scale": values["res_scale"],
        "cap_scale": values["cap_scale"],
        "ring_controls": [round(float(c), 6) for c in controls],
        "ring_frequency": [[round(float(f), 1) for f in row] for row in frequency],
        "dtc_lsb": DTC_LSB,
    }


def layout(data):
    """JSON with the generator on the first line and one band a line."""
    lines = [f'{{"about": {json.dumps(data["about"])},']
    for key in ("corner", "vdd", "res_scale", "cap_scale", "dtc_lsb", "ring_controls"):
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
        path = Path(arguments.cases) / f"ring_{data['corner']}.json"
        path.write_text(layout(data))
        lows, highs = np.min(data["ring_frequency"], axis=1), np.max(data["ring_frequency"], axis=1)
        print(f"{path.name}: {lows.min() / 1e9:.3f} to {highs.max() / 1e9:.3f} GHz")
    return 0


if __name__ == "__main__":
    sys.exit(main())
