#!/usr/bin/env python3
"""dtc bench: rising-edge delay against code over every major carry, at the corner signoff passes in."""

import os
import re
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import measure, spice  # noqa: E402

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7/netlist/asap7sc7p5t_28_L.sp"
KIT_CELLS = ("INVx1_ASAP7_75t_L", "INVx2_ASAP7_75t_L")
BITS = 8
CODES = 2 ** BITS

# clock: in rises at RISE from the settled low state; the power run goes on for a whole period
RISE = 0.05e-9
PERIOD = 4e-9
EDGE = 12e-12
WINDOW = {"tt": 1.0e-9, "ss": 1.6e-9, "ff": 0.8e-9}
STEP = 0.5e-12


def kit_cells(names):
    """The kit cells with their parasitic subcircuits, devices renamed from M to N as signoff does."""
    text = KIT.read_text()
    blocks = re.findall(r"(?ims)^\.subckt\s+(\S+).*?^\.ends\b[^\n]*", text)
    starts = [match.start() for match in re.finditer(r"(?im)^\.subckt\s+", text)]
    wanted = []
    for start, name in zip(starts, blocks):
        if any(name == cell or name.startswith(f"PM_{cell}%") for cell in names):
            end = re.compile(r"(?im)^\.ends\b[^\n]*").search(text, start).end()
            wanted.append(text[start:end])
    found = {re.match(r"(?i)\.subckt\s+(\S+)", block)[1] for block in wanted}
    if missing := [cell for cell in names if cell not in found]:
        raise spice.SimulationFailed(f"{KIT} lacks {missing}")
    text = re.sub(r"(?m)^M(\w+)", r"NM\1", "\n\n".join(wanted))
    # BSIM-CMG takes no W: the fin count sets the width
    return re.sub(r"(?im)(^NM.*?)\s+W=\S+", r"\1", text) + "\n"


def pfd_load(netlist):
    """The phase detector's ref input when the bench netlist holds pfd, else a kit flip-flop clock."""
    if re.search(r"(?im)^\.subckt\s+pfd\b", netlist.read_text()):
        return ["Xpfd out fb up upb dn dnb early vdd 0 pfd", "Vfb fb 0 0"]
    # stand-in for the ref input of pfd: CLK of DFFHQNx1_ASAP7_75t_L, 0.49 fF in the LVT TT Liberty
    return ["Cload out 0 0.49f"]


def rest_levels(vdd, code, netlist):
    """Every dtc node at rest (in low) for one code. Newton from zero fails on this chain, and the gmin
    stepping that follows can report a singular internal node of a switch, so each run starts here."""
    levels = {"in": 0, "clkb": vdd, "out": 0}
    chain = ("x1", "r1a", "r1b", "x2", "r2a", "r2b", "x3", "r3a", "r3b")
    for index, node in enumerate(chain):
        levels[f"xdut.{node}"] = vdd * (1 - index % 2)
    stage = {bit: "x1" if bit < 3 else "x2" if bit < 6 else "x3" for bit in range(BITS)}
    units = set(re.findall(r"(?i)\by(\d)_(\d+)\b", netlist.read_text()))
    for bit in range(BITS):
        on = code >> bit & 1
        levels[f"k{bit}"] = vdd * (1 - on)
        levels[f"c{bit}"] = vdd * on
        levels[f"xdut.cb{bit}"] = vdd * (1 - on)
        if stage[bit] == "x2":
            levels[f"xdut.cp{bit}"] = vdd * on
    # a unit in use follows its stage node; an unused one is held at the other rail
    for bit, unit in units:
        node = levels[f"xdut.{stage[int(bit)]}"]
        levels[f"xdut.y{bit}_{unit}"] = node if code >> int(bit) & 1 else vdd - node
    return levels


def deck(vdd, code, table, stop, tstart):
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    lines = [f"* dtc delay at code {code}", spice.preamble().rstrip(), '.include "kit.spice"', ""]
    lines += ["* supplies, the dtc on its own",
              "Vdd vdd 0 {vdd}",
              "Vdtc vdtc 0 {vdd}", "",
              "* reference clock through kit inverters",
              f"Vclk clk 0 pulse(0 {vdd} {RISE - EDGE / 2:g} {EDGE:g} {EDGE:g} {PERIOD / 2 - EDGE:g} {PERIOD:g})",
              "Xclk1 0 vdd clk clkb INVx1_ASAP7_75t_L",
              "Xclk2 0 vdd clkb in INVx2_ASAP7_75t_L",
              "Cclkb clkb 0 {cwire}", ""]
    lines.append("* code through kit inverters")
    for bit in range(BITS):
        lines += [f"Vk{bit} k{bit} 0 {vdd * (1 - (code >> bit & 1)):g}", f"Xk{bit} 0 vdd k{bit} c{bit} INVx1_ASAP7_75t_L"]
    lines += ["", "Xdut in out " + " ".join(f"c{bit}" for bit in range(BITS)) + " vdtc 0 dtc", ""]
    lines += pfd_load(netlist) + [""]
    levels = rest_levels(vdd, code, netlist)
    lines += [".nodeset " + " ".join(f"v({node})={level:g}" for node, level in levels.items()), ""]
    lines += [".control",
              f"tran {STEP:g} {stop:g} {tstart:g} {STEP:g}",
              f"wrdata {table} v(in) v(out) i(vdtc)", "quit", ".endc"]
    return "\n".join(lines) + "\n"


def simulate(vdd, codes, stop, tstart, name):
    """One ngspice run a code; returns the (t, in, out, idd) columns of each."""
    parts = []
    for code in codes:
        table = spice.folder() / f"{name}_{code:03d}.txt"
        table.unlink(missing_ok=True)
        spice.run(deck(vdd, code, table.name, stop, tstart), f"{name}_{code:03d}")
        time_, columns = spice.read_table(table, 3)
        parts.append(np.column_stack([time_, *columns]))
    return parts


def delays(parts, vdd, codes, near=RISE):
    out = []
    for code, part in zip(codes, parts):
        t, vin, vout = part[:, 0], part[:, 1], part[:, 2]
        start = measure.edges(t, vin, vdd / 2, rising=True)
        start = start[np.abs(start - near) < 0.2e-9]
        if start.size != 1:
            raise measure.MeasureError(f"code {code}: no rising edge of in near {near * 1e9:.2f} ns")
        ends = measure.edges(t, vout, vdd / 2, rising=True)
        ends = ends[ends > start[0]]
        if ends.size == 0:
            raise measure.MeasureError(f"code {code}: out never rose within the run")
        out.append(ends[0] - start[0])
    return np.array(out)


def slew(part, vdd, low=0.2, high=0.8):
    t, vout = part[:, 0], part[:, 2]
    rise_low = measure.edges(t, vout, low * vdd)
    rise_high = measure.edges(t, vout, high * vdd)
    return rise_high[-1] - rise_low[-1]


def power(vdd, window):
    """Mean supply power over one whole period at codes 0 and 255, and how far the second rising edge's
    delay moves from the first one's, which the sweep measures."""
    codes = [0, CODES - 1]
    parts = simulate(vdd, codes, RISE + PERIOD + window, 0, "dtc_power")
    worst = 0.0
    for part in parts:
        t, current = part[:, 0], -part[:, 3]
        worst = max(worst, measure.mean_power(t, current, vdd, RISE - 0.02e-9, RISE + PERIOD - 0.02e-9))
    shift = delays(parts, vdd, codes, RISE + PERIOD) - delays(parts, vdd, codes)
    return worst, np.max(np.abs(shift))


def plot(codes, delay, folder):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axis = plt.subplots(figsize=(4.5, 3.2), dpi=100)
    axis.plot(codes, delay * 1e12, ".", markersize=3)
    axis.set_xlabel("code")
    axis.set_ylabel("delay (ps)")
    axis.set_title(f"dtc at {spice.corner()['name']}")
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(Path(folder) / f"dtc_delay_{spice.corner()['name']}.png")
    plt.close(figure)


def sweep_codes():
    """Codes 0 to 7 (stage 1 alone), both sides of every carry into c3 and above, and 255."""
    codes = set(range(8)) | {CODES - 1}
    for step in range(8, CODES, 8):
        codes |= {step - 1, step}
    return sorted(codes)


def main():
    corner = spice.corner()
    vdd = corner["vdd"]
    folder = spice.folder()
    (folder / "kit.spice").write_text(kit_cells(KIT_CELLS))
    began = time.monotonic()

    # the longest delay first, so the other runs stop just after their edge
    last = simulate(vdd, [CODES - 1], RISE + WINDOW[corner["name"]], RISE - 0.03e-9, "dtc_code")
    window = delays(last, vdd, [CODES - 1])[0] + 40e-12
    codes = sweep_codes()
    parts = simulate(vdd, codes[:-1], RISE + window, RISE - 0.03e-9, "dtc_code") + last
    delay = delays(parts, vdd, codes)
    sweep_s = time.monotonic() - began

    span = delay[-1] - delay[0]
    lsb = span / (CODES - 1)
    gaps = np.diff(codes)
    steps = np.diff(delay) / lsb / gaps
    line = delay[0] + lsb * np.array(codes)
    print(f"codes_measured = {len(codes)}")
    print(f"delay0_ps = {delay[0] * 1e12:.3f}")
    print(f"range_ps = {span * 1e12:.3f}")
    print(f"lsb_ps = {lsb * 1e12:.4f}")
    print(f"dnl_max_lsb = {np.max(np.abs(steps[gaps == 1] - 1)):.4f}")
    print(f"inl_max_lsb = {np.max(np.abs(delay - line)) / lsb:.4f}")
    print(f"monotonic = {int(np.all(np.diff(delay) > 0))}")
    print(f"out_rise_ps = {max(slew(part, vdd) for part in (parts[0], parts[-1])) * 1e12:.2f}")
    for bit in range(BITS):
        print(f"bit{bit}_ps = {(delay[codes.index(2 ** bit)] - delay[0]) * 1e12:.3f}")
    watts, shift = power(vdd, window)
    print(f"power_uw = {watts * 1e6:.2f}")
    print(f"second_edge_shift_ps = {shift * 1e12:.3f}")
    print(f"sweep_s = {sweep_s:.0f}")

    if os.environ.get("PORTEM_PLOTS"):
        Path(os.environ["PORTEM_PLOTS"]).mkdir(parents=True, exist_ok=True)
        plot(codes, delay, os.environ["PORTEM_PLOTS"])


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationFailed, measure.MeasureError) as error:
        print(f"dtc bench failed: {error}", file=sys.stderr)
        sys.exit(1)
