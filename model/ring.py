"""Ring oscillator tuning and supply current on transistors, at the corner that signoff sets."""

from pathlib import Path

import numpy as np

from model import measure, spice

WINDOW = (0.25, 0.42)
BANDS = range(16)
IVCO = 50e-6
POINTS = 4

# The ivco mirror gate (about 1 pF on a 1.5 mS diode) settles with a 0.7 ns
# time constant after the start from rest. Measured against 12 ns runs, a
# 1.5 ns window that opens at 4.5 ns reads within 0.05% of the settled
# frequency at tt, ss and ff, while one at 4 ns is still 0.1% low at ss.
SETTLE = 4.5e-9
SPAN = 1.5e-9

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
    geometry = f"asej={fins * 7.29e-16:.4g} adej={fins * 7.29e-16:.4g} psej={fins * 5.4e-08:.4g} pdej={fins * 5.4e-08:.4g}"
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


def deck(bands, controls, extra_load=None):
    """One deck that runs every band and control voltage in turn and writes out and the ring's supply current."""
    bench = spice.corner()
    vdd = bench["vdd"]
    netlist = Path(spice.environment("SIGNOFF_NETLIST")).read_text()
    loads = load(netlist) if extra_load is None else extra_load
    bits = " ".join(f"b{bit}" for bit in range(4))
    text = [f"* ring tuning at {bench['name']}", spice.preamble(),
            f"Vsupply vddring 0 {vdd}", f"Vload vddload 0 {vdd}", "Vss vss 0 0",

            # The bias block makes ivco as C V fref from a switched-capacitor
            # reference, so the bench sinks 50 uA times cap_scale in its place.
            f"Iivco ivco 0 {{{IVCO}*cap_scale}}",

            f"Vctrl ctrlsource 0 {controls[0]}",
            "Rctrl ctrlsource ctrl 300",
            "Cctrl ctrl 0 20f"]
    for bit in range(4):
        text.append(f"Vb{bit} b{bit} 0 0")
    text += [f"Xvco ctrl {bits} ivco out vddring vss vco", loads,
             # A ring's operating point is a high-gain balance point that Newton
             # misses at ff, so each run starts from rest with one ring node high.
             f".ic v(xvco.n2)={vdd}",
             ".control", "set wr_singlescale", "set wr_vecnames"]
    for band in bands:
        for bit in range(4):
            text.append(f"alter vb{bit} dc={vdd if band >> bit & 1 else 0}")
        for index, control in enumerate(controls):
            text += [f"alter vctrl dc={control}",
                     f"tran 1p {SETTLE + SPAN} {SETTLE} 1p uic",
                     "let supply = -vsupply#branch",
                     f"wrdata ring_{band}_{index}.txt v(out) supply",
                     "destroy all"]
    text += ["quit", ".endc", ".end"]
    return "\n".join(text) + "\n"


def sweep(bands=BANDS, controls=np.linspace(*WINDOW, POINTS), extra_load=None):
    """Frequency (Hz) and mean ring supply current (A), each [band][control]."""
    bands, controls = list(bands), list(controls)
    spice.run(deck(bands, controls, extra_load), "ring")
    vdd = spice.corner()["vdd"]
    place = spice.folder()
    frequency = np.zeros((len(bands), len(controls)))
    current = np.zeros_like(frequency)
    for row, band in enumerate(bands):
        for column in range(len(controls)):
            data = np.loadtxt(place / f"ring_{band}_{column}.txt", skiprows=1, ndmin=2)
            if data.shape[0] < 100 or data.shape[1] != 3:
                raise spice.SimulationFailed(f"ring_{band}_{column}.txt holds {data.shape} values")
            t, out, supply = data.T
            frequency[row, column] = measure.frequency(t, out, vdd / 2)
            current[row, column] = measure.mean_power(t, supply, vdd, t[0], t[-1]) / vdd
    return frequency, current


def tuning(bands=BANDS, controls=np.linspace(*WINDOW, POINTS)):
    return sweep(bands, controls)[0]


def supply_current(bands=BANDS, controls=np.linspace(*WINDOW, POINTS)):
    return sweep(bands, controls)[1]
