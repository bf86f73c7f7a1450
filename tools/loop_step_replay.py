"""The model's phase step against a finished loop bench run, from the files in its folder."""

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import loop  # noqa: E402
from model import measure  # noqa: E402

CORNERS = {"tt": (0.7, 1.0, 25), "ss": (0.665, 1.2, 125), "ff": (0.735, 0.8, -40)}


def printed(text, name):
    found = re.findall(rf"(?m)^{name} = (\S+)$", text)
    return float(found[-1]) if found else None


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", type=Path, help="the loop bench's folder of one corner")
    parser.add_argument("corner", choices=sorted(CORNERS))
    parser.add_argument("--gain", type=float, help="pump gain in uA, else the run's pump_gain_ua")
    parser.add_argument("--offset", type=float, help="pump offset in ps, else the run's pump_offset_ps")
    parser.add_argument("--delay", type=float, help="pump delay in ps, else the run's pump_delay_ps")
    parser.add_argument("--nominal", action="store_true", help="the nominal pump, no offset and no delay")
    args = parser.parse_args()
    vdd, scale, temp = CORNERS[args.corner]
    os.environ.update({"SIGNOFF_DIR": str(args.folder), "SIGNOFF_CORNER": args.corner, "SIGNOFF_VDD": str(vdd),
                       "SIGNOFF_TEMP": str(temp), "SIGNOFF_RES_SCALE": str(scale), "SIGNOFF_CAP_SCALE": str(scale)})
    bench = {"res_scale": scale, "cap_scale": scale}
    log = (args.folder / "command.log").read_text()

    # Preset as the bench made it: ring fit, preset ctrl, DTC transfer
    hold = printed(log, "hold_start_v")
    curve = [loop.ring_frequency(vdd, f"ring_fit_{index}", hold)["frequency"] for index in range(len(loop.FIT_CONTROLS))]
    tuning = np.polyfit(loop.FIT_CONTROLS, curve, 3)
    vmid = printed(log, "vmid_v")
    target = loop.NF * loop.FREF
    roots = [root.real for root in np.roots(tuning - np.array([0, 0, 0, target]))
             if abs(root.imag) < 1e-9 and loop.FIT_CONTROLS[0] < root.real < loop.FIT_CONTROLS[-1]]
    control = min(roots, key=lambda root: abs(root - vmid))
    delays = {}
    for code in (0, 255):
        t, (reference, delayed) = loop.waves(f"dtc_{code}", ["ref_in", "ref_d"])
        rise_in, rise_out = measure.edges(t, reference, vdd / 2), measure.edges(t, delayed, vdd / 2)
        delays[code] = rise_out[rise_out > rise_in[0]][0] - rise_in[0]
    lsb = (delays[255] - delays[0]) / 255
    gain = 1 / (loop.NF * loop.FREF) / lsb

    # Pump figures: the nominal pump, the run's own transfer, or what the command line gives
    loop.icp_code = int(printed(log, "icp_code"))
    if args.nominal:
        pump = {"gain": loop.loop_model.pump_current(loop.icp_code, vdd, scale),
                "offset": 0.0, "delay": 0.0, "reset_pulse": printed(log, "reset_pulse_ps") * 1e-12}
    else:
        pump = {}
        for key, name, unit in (("gain", "pump_gain_ua", 1e-6), ("offset", "pump_offset_ps", 1e-12),
                                ("delay", "pump_delay_ps", 1e-12), ("reset_pulse", "reset_pulse_ps", 1e-12)):
            value = getattr(args, key, None)
            value = printed(log, name) if value is None else value
            if value is None:
                parser.error(f"{args.folder} printed no {name}; give --{key}")
            pump[key] = value * unit

    errors, t, ctrl = loop.settling_result(vdd)
    step_error, predicted = loop.model_step_error(bench, tuning, control, pump, gain, delays[0], lsb, errors, t, ctrl)
    print(f"# {args.folder}: preset ctrl {control:.4f} V, gain {pump['gain'] * 1e6:.2f} uA, "
          f"offset {pump['offset'] * 1e12:.2f} ps, delay {pump['delay'] * 1e12:.1f} ps")
    print(f"step_error_pct = {step_error:.2f}")
    print(f"model_settle_mean_ps = {np.mean(predicted[-loop.LAST_CYCLES:]) * 1e12:.3f}")
    print(f"run_settle_mean_ps = {np.mean(errors[-loop.LAST_CYCLES:]) * 1e12:.3f}")
    gap = (errors[:predicted.size] - predicted) * 1e12
    print(f"largest gap {np.max(np.abs(gap)):.2f} ps at cycle {int(np.argmax(np.abs(gap)))}")


if __name__ == "__main__":
    main()
