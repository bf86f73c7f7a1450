"""Ring oscillator tuning and supply current on transistors, at the corner that signoff sets."""

from pathlib import Path

import numpy as np

from model import bias, kit, measure, spice

WINDOW = (0.25, 0.42)
BANDS = range(16)
IVCO = 50e-6
POINTS = 4
EDGE = 20e-12

# One transient for each control voltage starts from rest and steps through
# the bands in turn. The start is the slow part: the ivco mirror gate (about
# 1 pF on a 1.5 mS diode) and the ring supply settle with a 0.7 ns time
# constant. Against 10 ns runs, the frequency is within 0.03% of settled
# 6 ns after the start at tt, ss and ff, and within 0.003% 7.5 ns after it
# at ss (band 0, ctrl 0.25 V). The first band is read right after the start,
# and the current sensitivity divides such a reading by its 5% step in ivco,
# so the ring settles for 7 ns. A band step leaves ivco and vring where they
# were, so the ring needs only a few cycles to recover from it.
SETTLE = 7e-9

# A band is read over its last two cycles. Before them it gets two cycles to
# settle for every bit that the step turns over (the step from band 7 to 8,
# all four bits, takes six cycles to come within 0.02%), and one spare cycle
# for the phase of the step. The cycle length estimate below has 4 to 6% to
# spare in its slowest case, which holds the settling cycles of a step of one
# band in full, though not those of a jump across many bands. A band with
# fewer cycles in front of its read is refused rather than read. Against the
# sweep with two spare cycles and 5.5 ns of settling, no band at ss moved by
# more than 0.011%, save band 0, which reads 0.01 to 0.016% higher after its
# longer settling.
READ = 2
SPARE = 1
CYCLES_PER_BIT = 2

# Cycle length that the holds are sized for: bands 0 and 15 with ctrl at the
# top of the window at ss (266 and 144 ps), with 5% to spare. The length
# falls almost linearly with the code in between.
PERIOD_BOTTOM = 280e-12
PERIOD_TOP = 150e-12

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


def settling(bands):
    """Cycles that each band needs in front of its read: none for the first, which follows the start from rest."""
    return [0] + [CYCLES_PER_BIT * bin(previous ^ band).count("1") for previous, band in zip(bands, bands[1:])]


def schedule(bands):
    """Start and end of each band's window, the first one after the settling from rest."""
    windows, start = [], SETTLE
    for band, cycles in zip(bands, settling(bands)):
        period = PERIOD_BOTTOM + (PERIOD_TOP - PERIOD_BOTTOM) * band / 15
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


def deck(bands, controls, extra_load=None, name="ring"):
    """One transient for each control voltage, stepping through the bands, with out and the ring's supply current."""
    bench = spice.corner()
    vdd = bench["vdd"]
    netlist = Path(spice.environment("SIGNOFF_NETLIST")).read_text()
    loads = load(netlist) if extra_load is None else extra_load
    windows = schedule(bands)
    bits = " ".join(f"b{bit}" for bit in range(4))
    text = [f"* ring tuning at {bench['name']}", spice.preamble(),
            f"Vsupply vddring 0 {vdd}", f"Vload vddload 0 {vdd}", "Vss vss 0 0",

            # The bias block makes ivco as C V fref from a switched-capacitor
            # reference, so the bench sinks 50 uA times cap_scale in its place.
            f"Iivco ivco 0 {{{IVCO}*cap_scale}}",
            f"Vhold xvco.hold 0 {bias.header_level(vdd, IVCO * bench['cap_scale']):.6f}",

            f"Vctrl ctrlsource 0 {controls[0]}",
            "Rctrl ctrlsource ctrl 300",
            "Cctrl ctrl 0 20f"]

    # Band bits through 1 kOhm. They stand still within a band, and kit
    # inverters in place of the resistors add 15% to the run time.
    for bit in range(4):
        text += [bit_source(bit, bands, windows, vdd),
                 f"Rb{bit} b{bit}source b{bit} {{1000*res_scale}}",
                 f"Cb{bit} b{bit} vss {{cwire}}"]

    # Coarse step off, each bit through 1 kOhm
    text += ["Vstep stepsource 0 0", "Rstepup stepsource stepup {1000*res_scale}",
             "Rstepdown stepsource stepdown {1000*res_scale}",
             "Cstepup stepup vss {cwire}", "Cstepdown stepdown vss {cwire}"]

    text += [f"Xvco ctrl {bits} stepup stepdown ivco out vddring vss vco", loads,

             # Newton finds no operating point for the ring at ff (band 15,
             # ctrl 0.42 V), even with one node held, so each run starts from
             # rest with one ring node high.
             f".ic v(xvco.n2)={vdd}",
             ".control"]
    text.append("save out vsupply#branch")
    for index, control in enumerate(controls):
        text += [f"alter vctrl dc={control}",
                 f"tran 1p {windows[-1][1]:.6e} {SETTLE:.6e} 1p uic",
                 "let supply = -vsupply#branch",
                 f"wrdata {name}_{index}.txt v(out) supply",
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


def sweep(bands=BANDS, controls=np.linspace(*WINDOW, POINTS), extra_load=None, name="ring"):
    """Frequency (Hz) and mean ring supply current (A), each [band][control]."""
    bands, controls = list(bands), list(controls)
    spice.run(deck(bands, controls, extra_load, name), name)
    vdd = spice.corner()["vdd"]
    place = spice.folder()
    windows = schedule(bands)
    cycles = settling(bands)
    frequency = np.zeros((len(bands), len(controls)))
    current = np.zeros_like(frequency)
    for column, control in enumerate(controls):
        t, (out, supply) = spice.read_table(place / f"{name}_{column}.txt", 2)
        for row, band in enumerate(bands):
            label = f"band {band} at ctrl {control:.3f} V"
            frequency[row, column], current[row, column] = read_band(t, out, supply, windows[row], cycles[row], vdd, label)
    return frequency, current


def tuning(bands=BANDS, controls=np.linspace(*WINDOW, POINTS)):
    return sweep(bands, controls)[0]


def supply_current(bands=BANDS, controls=np.linspace(*WINDOW, POINTS)):
    return sweep(bands, controls)[1]
