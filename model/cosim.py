"""Icarus builds of the logic wrapper for ngspice d_cosim, and the smoke run."""

import re
import shutil
import subprocess
import sys
from pathlib import Path

from model import kit

ROOT = Path(__file__).resolve().parents[1]
SOURCES = sorted((ROOT / "rtl").glob("*.sv"))
INVERTER = "INVx1_ASAP7_75t_L"

# d_in = [div_clk rst_n early], d_out = [p3..p0 c7..c0 b3..b0 stepup stepdown], MSB first.
# Every delay is set here because XSPICE bridges and d_cosim default to 1 ns.
# The outputs are inverted (~) so that the kit inverters behind the DACs restore them.
CARDS = """\
.model portem_logic d_cosim simulation="ivlng" sim_args=["{vvp}"] delay=20p
.model logic_in adc_bridge in_low=0.35 in_high=0.35 rise_delay=1p fall_delay=1p
.model logic_out dac_bridge out_low=0 out_high=0.7 out_undef=0.35 t_rise=15p t_fall=15p
alogic_in [div_clk rst_n early] [d_div_clk d_rst_n d_early] logic_in
alogic [d_div_clk d_rst_n d_early] [~d_p3 ~d_p2 ~d_p1 ~d_p0 ~d_c7 ~d_c6 ~d_c5 ~d_c4 ~d_c3 ~d_c2 ~d_c1 ~d_c0
+ ~d_b3 ~d_b2 ~d_b1 ~d_b0 ~d_stepup ~d_stepdown] portem_logic
alogic_out [d_p3 d_p2 d_p1 d_p0 d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_b3 d_b2 d_b1 d_b0 d_stepup d_stepdown]
+ [pb3 pb2 pb1 pb0 cb7 cb6 cb5 cb4 cb3 cb2 cb1 cb0 bb3 bb2 bb1 bb0 stepupb stepdownb] logic_out
"""

ERRORS = re.compile(r"(?im)^\s*(error\b|fatal\b|.*simulation\(s\) aborted|.*timestep too small|"
                    r".*interrupted due to error|.*no such vector|.*unable to open|.*icarus shim failed|"
                    r".*time reversal|.*syntax error|.*unknown (module|parameter|model))")


class CosimFailed(RuntimeError):
    pass


def build(folder, n, frac, band, gain, acc_preset, p_latency=0, step=0):
    """Compile the wrapper with these settings into folder and return the .vvp file.

    gain is in DTC codes per VCO period with 8 fractional bits (116.0 codes = 29696), and
    step is the coarse step of the ring's fixed current (-1 down, 0 off, +1 up).
    """
    settings = {"N": n, "FRAC": frac, "BAND": band, "STEP": step, "GAIN": gain, "ACC_PRESET": acc_preset,
                "P_LATENCY": p_latency}
    limits = {"N": (18, 28), "FRAC": (0, 65535), "BAND": (0, 15), "STEP": (-1, 1), "GAIN": (0, 65535),
              "ACC_PRESET": (0, 65535), "P_LATENCY": (0, 1)}
    for name, value in settings.items():
        low, high = limits[name]
        if int(value) != value or not low <= value <= high:
            raise ValueError(f"{name} = {value} is outside {low} to {high}")
    if shutil.which("iverilog") is None:
        raise CosimFailed("iverilog is not installed")

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    vvp = folder / "portem_cosim.vvp"
    command = ["iverilog", "-g2012", "-s", "portem_cosim", "-o", str(vvp)]
    command += [f"-Pportem_cosim.{name}={int(value)}" for name, value in settings.items()]
    command += [str(source) for source in SOURCES]
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode != 0 or not vvp.exists():
        raise CosimFailed(f"iverilog failed: {done.stderr.strip()}")
    return vvp


def cards(vvp):
    """Model cards and the A-instances for a deck, with the .vvp given by its absolute path."""
    return CARDS.format(vvp=Path(vvp).resolve())


def kit_inverter(folder):
    """Write the kit's INVx1 with its parasitic subcircuits, M devices renamed to N for BSIM-CMG."""
    netlist = kit.cell_netlist()
    text = netlist.read_text()
    blocks = re.findall(r"(?ims)^(\.subckt\s+(\S+).*?^\.ends)", text)
    kept = [body for body, name in blocks if name.startswith(f"PM_{INVERTER}%") or name == INVERTER]
    if len(kept) != 3:
        raise CosimFailed(f"{INVERTER} not found whole in {netlist}")
    # BSIM-CMG takes nfin and has no W, and the $ annotations are extraction notes
    renamed = []
    for body in kept:
        body = re.sub(r"(?m)^M(\S+)", r"N\1", body)
        body = re.sub(r"(?im)^(N\S+.*?)\s+W=\S+", r"\1", body)
        renamed.append(re.sub(r"(?m)\s+\$.*$", "", body))
    path = Path(folder) / "kit_inverter.sp"
    path.write_text(f"* {INVERTER} from {netlist.name}, devices renamed\n" + "\n\n".join(renamed) + "\n")
    return path


def check_log(text, name):
    """ngspice exits 0 after an abort, so read the log."""
    bad = [line.strip() for line in text.splitlines() if ERRORS.match(line)]
    if bad:
        raise CosimFailed(f"{name}: {bad[:3]}")


def smoke(folder):
    """Run benches/cosim_smoke.sp in folder and return (p, code) for each active div_clk cycle."""
    folder = Path(folder)
    build(folder, 23, 19661, 0, 29696, 0)
    kit_inverter(folder)
    kit.prepare(folder, "tt")
    deck = folder / "cosim_smoke.sp"
    shutil.copy(ROOT / "benches" / "cosim_smoke.sp", deck)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                          timeout=1800)
    text = done.stdout + done.stderr
    (folder / "cosim_smoke.log").write_text(text)
    check_log(text, "cosim_smoke")
    rows = re.findall(r"(?m)^cycle\s+(\d+)\s+p\s*=\s*(\S+)\s+code\s*=\s*(\S+)", text)
    if done.returncode != 0 or len(rows) != 40:
        raise CosimFailed(f"cosim_smoke: exit {done.returncode}, {len(rows)} of 40 cycles printed")
    return [(float(p), float(code)) for _, p, code in rows]


def smoke_errors(cycles, n=23, frac=19661, gain=116.0):
    """Compare smoke cycles with p = N - 16 + carry and code = gain (1 - residue) within one LSB."""
    errors = []
    acc = 0
    for index, (p, code) in enumerate(cycles, start=1):
        total = acc + frac
        carry, acc = total >> 16, total & 0xFFFF
        ideal = gain * (1 - acc / 65536)
        if abs(p - (n - 16 + carry)) > 0.05:
            errors.append(f"cycle {index}: p = {p:.2f}, expected {n - 16 + carry}")
        if abs(code - round(code)) > 0.05 or abs(code - ideal) >= 1:
            errors.append(f"cycle {index}: code = {code:.2f}, ideal {ideal:.2f}")
    return errors


if __name__ == "__main__":
    place = Path(sys.argv[1] if len(sys.argv) > 1 else ROOT / "build" / "work" / "cosim")
    cycles = smoke(place)
    for index, (p, code) in enumerate(cycles, start=1):
        print(f"cycle {index:2d} p {p:5.2f} code {code:6.2f}")
    problems = smoke_errors(cycles)
    print("\n".join(problems) or "smoke run matches the accumulator")
    sys.exit(1 if problems else 0)
