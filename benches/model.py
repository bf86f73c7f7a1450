"""Model bench: the blocks measured at this corner, then the loop model over every integer channel."""

import importlib.util
import math
import resource
import sys
import traceback
from pathlib import Path

import numpy as np

# This file's own folder would come first on the path and shadow the model package with itself
ROOT = Path(__file__).resolve().parent.parent
sys.path[:] = [str(ROOT)] + [entry for entry in sys.path if Path(entry or ".").resolve() != ROOT / "benches"]

from model import loop, measure, noise, ring, spice  # noqa: E402

FIGURES = ["jitter_ps", "bandwidth_min_mhz", "bandwidth_max_mhz", "phase_margin_deg", "spur_dbc", "lock_time_us",
           "lms_error_pct", "monitor_error_pct", "monitor_false_flags", "fom_osc_db", "fom_pll_db",
           "product_min_v", "product_max_v"]

# Power of the blocks other than the ring and the bias block, from the architecture's power budget (mW):
# divider, DTC, output buffer, reference buffer with detector and pump, and the logic. The budget's 0.5 mW
# for the reference buffer, detector, pump and bias is kept whole, although the bias block is now measured.
OTHER_POWER = {"mmd": 1.0, "dtc": 0.3, "outbuf": 0.5, "refbuf_pfd_cp": 0.5, "logic": 0.5}

# Pump noise, when the pump bench gives none: the thermal noise of the up and dn output devices,
# 4kT gamma gm each, at gm/ID = 10 /V (the kit's tables put the pump's sources near it) and gamma = 1.
PUMP_GM_OVER_ID = 10.0

# The DTC's and reference path's own jitter is estimated from the ring's, as an inverter chain
# of the same technology: sigma^2 = c tau for a delay tau, with c = L(df) df^2 / f0^2 from the
# ring at 1 MHz. We take four times that variance, because their capacitor-loaded stages have
# slower edges than the ring's.
CHAIN_NOISE_FACTOR = 4.0

BIAS_NOISE_CODE = 8
NOISE_OFFSETS = (1e4, 1e5, 1e6, 1e7)

# Pump currents are read at these output voltages (V), the window's ends and its middle among them
PUMP_VOLTAGES = (0.25, 0.2925, 0.335, 0.3775, 0.42)

# Each channel's cold start only has to show the band and icp that the logic chose and its lock. The
# trim ends 11.3 us after enable and the lock bit rises 12.6 us after it (12.9 us for N = 18 at ff), so
# the run stops at 14 us. A channel without its lock bit at the end falls back to the trim rule.
CHANNEL_RUN = 14e-6

# The ivco step that gives the ring's current sensitivity, as a share of the bias block's ivco
IVCO_STEP = 0.05

# An end band is swept with its coarse step when the search model keeps a band this close to it on some
# channel. The logic counts a stepped band only after keeping the end band itself, and the edge model stops
# with an error on a stepped band that has no curve.
END_REACH = 1

# Open-loop monitor reads: the lowest, a middle and the highest band at one ratio, preset holding ctrl
MONITOR_BANDS = (0, 8, 15)
MONITOR_N = 23

# The pump transfer runs on the LMS channel's ratio. Its bias state starts from the ring calibration's
# clocked state of the bias block, whose reference is high from 0 and rises again at PUMP_START_RISE, and
# goes on for PUMP_SETTLE periods with the trim's icp code, which moves only the pump's share of the block.
PUMP_N = 23 + 19661 / 65536
PUMP_START_RISE = 3.03e-9
PUMP_SETTLE = 8

# Sweep names and printed suffixes of the coarse step's settings
STEP_NAMES = {-1: "ring_down", +1: "ring_up"}
STEP_SUFFIX = {-1: "_down", 0: "", +1: "_up"}


class Missing(RuntimeError):
    pass


def cpu_minutes():
    own = resource.getrusage(resource.RUSAGE_SELF)
    return spice.cpu_minutes() + (own.ru_utime + own.ru_stime) / 60


def report(name, value, digits=4):
    print(f"{name} = {value:.{digits}f}" if isinstance(value, float) else f"{name} = {value}", flush=True)


def ring_tuning(vdd):
    """Every band over the window from model/ring.py, fed by the bias block, with its supply current, and
    the end bands with the coarse step that a channel's search can count, each as {(band, step): row}."""
    controls = np.linspace(*ring.WINDOW, ring.POINTS)
    frequency, current = ring.sweep(ring.BANDS, controls)
    stepped, stepped_current = {}, {}
    for band, step in end_steps(controls, frequency, vdd).items():
        rows = ring.sweep([band], controls, step=step, name=STEP_NAMES[step])
        stepped[band, step], stepped_current[band, step] = rows[0][0], rows[1][0]
    return controls, frequency, current, stepped, stepped_current


def end_steps(controls, frequency, vdd):
    """{band: step} of the end bands within END_REACH of a band that the search model keeps at vmid low on
    some channel."""
    curves = loop.RingCurves(controls, frequency)
    low = loop.V_LOW * vdd / loop.NOMINAL_VDD
    kept = [loop.search_band(curves, n, low) for n in loop.CHANNELS]
    return {band: step for band, step in loop.END_STEPS.items()
            if any(abs(band - entry) <= END_REACH for entry in kept)}


def current_sensitivity(controls, readings, points, ivco):
    """(df/f) / (dI/I) of the ring at (band, step, control index) points, from runs of model/ring.py with
    IVCO_STEP of the bias block's ivco added at ivco's node, against the tuning sweep's own readings
    (readings maps (band, step) to a row).

    Each point runs alone, right after the ring's settling from rest. A step between two bands far apart
    takes longer to settle than the sweep's one-band steps, and a 0.01% error in frequency moves the reading
    by 0.002.
    """
    if not ivco > 0:
        raise Missing(f"ivco of {ivco:g} A gives no current step")
    raised = {}
    for band, step, column in dict.fromkeys(points):
        raised[band, step, column] = ring.sweep([band], [controls[column]], step=step, extra_ivco=IVCO_STEP * ivco,
                                                name="ring_raised")[0][0, 0]
    return [(raised[point] / readings[point[:2]][point[2]] - 1) / IVCO_STEP for point in points]


def blocks(bench, curves, attempt):
    """Detector, pump, bias, DTC and ring noise at this corner, then the edge model fed by them."""
    measured = {}
    attempt("ring_noise", lambda: measured.update(ring_noise_estimate()))
    attempt("detector", lambda: measured.update(detector()))
    attempt("pump", lambda: measured.update(pump(bench)))
    attempt("dtc", lambda: measured.update(dtc_spread()))
    attempt("dtc ring", lambda: measured.update(dtc_ring_calibration(measured)))
    attempt("pump transfer", lambda: measured.update(pump_transfer(bench, curves, measured)))
    attempt("edge model", lambda: measured.update(edge_model(bench, curves, measured)))
    return measured


def ring_noise_estimate():
    """The free-running ring's L(f) and FoM_osc from charge kicks and .noise, the vco as drawn and fed by the
    bias block (estimate)."""
    from model import ring_noise

    estimate = ring_noise.estimate()
    for name, value in ring_noise.summary(estimate).items():
        if isinstance(value, float):
            report(f"ring_noise_{name}", value, 3)
    return {"ring_noise": {"ssb_db": estimate.dbc, "carrier": estimate.f0,
                           "header_db": lambda offset: estimate.part_dbc("fixed", offset),
                           "bias_power": estimate.details["bias_power"]},
            "fom_osc_db": float(estimate.fom_osc)}


def detector():
    """Reset pulse, dead zone and sampler offset of the pfd cell loaded by the pump's inputs."""
    from model import pfd

    result = pfd.characterise()
    for name, value in pfd.summary(result).items():
        if isinstance(value, (int, float)):
            report(f"pfd_{name}", float(value), 3)
    return {"reset_pulse": result["reset_pulse"], "dead_zone": result["dead_zone"],
            "sampler_offset": result["sampler_offset"], "pump_duty": result["reset_pulse"] * loop.FREF,
            "loop_delay": result["reset_pulse"]}


def dtc_spread():
    """DTC delay against code over mismatch seeds; the seed with the largest fundamental feeds the model."""
    from model import dtc_mismatch

    result = dtc_mismatch.over_seeds()
    for name, value in dtc_mismatch.summary(result).items():
        if isinstance(value, (int, float)):
            report(f"dtc_{name}", float(value), 3)
    seed = next(entry for entry in result["seeds"] if entry["seed"] == result["worst_seed"])
    table = np.asarray(seed["transfer"], dtype=float)
    lsb = float(table[-1] / 255)
    return {"dtc_seed": int(result["worst_seed"]),
            "dtc_table": [float(value) for value in table], "dtc_delay0": float(seed["delay0"]),
            "dtc_delays": {"lsb": lsb, "reference_delay": float(seed["delay0"]),
                           "mean_code_delay": float(table[-1]) / 2}}


def dtc_ring_calibration(measured):
    """The DTC closed into its ring with the worst seed's netlist, for the edge model's cal_fixed, cal_scale
    and cal_divide. The ring's periods are fitted against the seed's delays as the edge model takes them."""
    from model import dtc_mismatch, dtc_ring

    missing = [name for name in ("dtc_seed", "dtc_table", "dtc_delay0") if name not in measured]
    if missing:
        raise Missing(f"the DTC ring needs the dtc spread's {', '.join(missing)}")
    seed = measured["dtc_seed"]
    delays = {dtc_ring.CAL_CODE_LOW: measured["dtc_delay0"] + measured["dtc_table"][dtc_ring.CAL_CODE_LOW],
              dtc_ring.CAL_CODE_HIGH: measured["dtc_delay0"] + measured["dtc_table"][dtc_ring.CAL_CODE_HIGH]}
    corner = spice.corner()
    calibration = dtc_ring.ring_calibration(str(dtc_mismatch.seed_netlist(seed)), spice.environment("SIGNOFF_HEADER"),
                                            corner, delays=delays, name=f"dtc_ring_seed{seed}")
    for code, delay in delays.items():
        report(f"dtc_ring_delay_{code:03d}_ps", float(delay) * 1e12, 3)
    report("dtc_ring_cal_fixed_ns", float(calibration["cal_fixed"]) * 1e9, 4)
    report("dtc_ring_cal_scale", float(calibration["cal_scale"]), 4)
    report("dtc_ring_cal_divide", int(calibration["cal_divide"]))
    return {name: calibration[name] for name in ("cal_fixed", "cal_scale", "cal_divide")}


def pump(bench):
    """Pump current against icp code and output voltage and its up/dn mismatch, from the pump bench's functions."""
    spec = importlib.util.spec_from_file_location("cp_bench", ROOT / "benches" / "cp.py")
    cp_bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(cp_bench)

    # Newton from the netlist's start fails on the first point of each of the 48 sweeps and spends itl1's
    # 500 iterations before gmin stepping finds it, so this copy of the deck goes to gmin stepping at once
    deck = cp_bench.pump_deck
    cp_bench.pump_deck = lambda *args: deck(*args).replace(spice.BIAS_NEWTON, f"{spice.BIAS_NEWTON} noopiter", 1)

    # The pump bench sweeps in 5 mV steps to hit its own five voltages. We sweep five evenly spaced points
    # of the same window instead, a seventh of the DC points.
    cp_bench.SWEEP_STEP = (PUMP_VOLTAGES[-1] - PUMP_VOLTAGES[0]) / (len(PUMP_VOLTAGES) - 1)
    currents = cp_bench.pump_currents(voltages=PUMP_VOLTAGES)
    mean = currents.mean()
    voltages = np.asarray(currents.voltages, dtype=float)
    nominal = np.array([loop.pump_current(code, bench["vdd"], bench["res_scale"]) for code in currents.codes])
    middle = currents.at(cp_bench.MIDDLE)
    mismatch = currents.mismatch()
    report("pump_scale", float(np.mean(middle / nominal)))
    report("pump_mismatch_max_pct", float(np.max(np.abs(mismatch)) * 100), 3)

    def current(code, control):
        return float(np.interp(control, voltages, mean[currents.codes.index(code)]))

    return {"pump_current": current, "pump_scale": float(np.mean(middle / nominal)),
            "pump_mismatch": float(np.mean(mismatch[:, int(np.argmin(np.abs(voltages - cp_bench.MIDDLE)))]))}


def pump_bias_state(vdd, icp):
    """Bias block, reference buffer and pump with the reference running, started from the ring calibration's
    clocked bias nodes and read where the next reference rise is the pump transfer's REF_START away."""
    from model import pump_transfer as transfer
    from model import ring

    clocked = ring.calibration().clocked
    start = {node: value for node, value in clocked.items()
             if node.startswith("xbias.") or node in ("ibias", "ivco", "vmid")}
    if not any(node.startswith("xbias.") for node in start) or "ivco" not in start:
        raise Missing("the ring calibration's clocked state holds no bias block nodes")

    period = transfer.PERIOD
    first = PUMP_START_RISE - period
    read = PUMP_START_RISE + PUMP_SETTLE * period - transfer.REF_START
    stop = read + period / 4
    nodes = list(start)
    probes = [f"v({node})" for node in nodes]
    name = "pump_bias"
    deck = ["* bias and pump from the ring's clocked bias state", spice.preamble(),
            transfer.supplies(vdd, transfer.reference_edges(stop + period, first=first)),
            transfer.control_input("en", [(0, vdd)]), transfer.control_input("preset", [(0, vdd)]),
            transfer.control_input("up", [(0, 0)]), transfer.control_input("upb", [(0, vdd)]),
            transfer.control_input("dn", [(0, 0)]), transfer.control_input("dnb", [(0, vdd)]),
            transfer.bias_inputs(vdd, icp),
            "xrefbuf ref_in ref_clk vdd vss refbuf",
            "xbias en ref_clk vstep icp0 icp1 icp2 icp3 ibias ivco vmid vdd vss bias",
            transfer.ring_mirror(),
            "xcp up upb dn dnb ibias preset vmid pump vdd vss cp",
            "Cpump pump vss 4p", spice.BIAS_NEWTON, spice.initial_conditions(start),
            ".control", f"tran 1p {stop:.6e} 0 5p", f"wrdata {name}.txt {' '.join(probes)}", "quit", ".endc"]
    spice.run("\n".join(deck), name, minutes=20)
    t, columns = transfer.waves(name, probes)
    if t[-1] < read:
        raise spice.SimulationFailed(f"{name}: the run ended at {t[-1] * 1e9:.3f} ns, before its read")
    state = {node: float(np.interp(read, t, column)) for node, column in zip(nodes, columns)}

    # How far ivco moved over the last period against the clocked state's own level
    earlier = float(np.interp(read - period, t, columns[nodes.index("ivco")]))
    report("pump_bias_ivco_step_uv", (state["ivco"] - earlier) * 1e6, 3)
    return state


def pump_transfer(bench, curves, measured):
    """The pump transfer run of model/pump_transfer.py on the LMS channel, with its trim rule's icp code
    and ctrl, from the bench's own bias state: gain, zero-charge offset, delay and reset pulse."""
    from model import pump_transfer as transfer

    missing = [name for name in ("pump_current", "dtc_delays") if name not in measured]
    if missing:
        raise Missing(f"the pump transfer needs the {', '.join(missing)}")
    vdd = bench["vdd"]
    channel, _ = loop.lock_channel(curves, round(PUMP_N), vdd, bench["res_scale"], bench["cap_scale"],
                                   measured["pump_current"], None, measured.get("loop_delay", 0.0))
    delays = measured["dtc_delays"]
    period = 1 / (PUMP_N * loop.FREF)
    code = int(round(period / delays["lsb"] / 2))
    state = pump_bias_state(vdd, channel.icp)
    result = transfer.pump_transfer(vdd, state, channel.control, code, delays["reference_delay"], delays["lsb"],
                                    bench, channel.icp, period)
    report("pump_transfer_icp", channel.icp)
    report("pump_transfer_ctrl_v", float(channel.control), 4)
    report("pump_gain_ua", result["gain"] * 1e6, 3)
    report("pump_offset_ps", result["offset"] * 1e12, 3)
    report("pump_delay_ps", result["delay"] * 1e12, 2)
    report("pump_reset_pulse_ps", result["reset_pulse"] * 1e12, 2)
    report("pump_transfer_residual_fc", result["residual"] * 1e15, 3)
    return {"pump_transfer": {"icp": channel.icp, **{name: result[name] for name in
                                                      ("gain", "offset", "delay", "reset_pulse")}}}


def bias_noise(code):
    """Noise of ivco and ibias from the bias block's .noise at its settled operating point, at one icp code."""
    from model import bias

    result = bias.noise(icp=code, vstep=0)
    report("bias_ivco_ua", result.ivco_current * 1e6, 3)
    report("bias_ibias_ua", result.ibias_current * 1e6, 3)
    for offset in NOISE_OFFSETS:
        ivco = result.ivco_density(np.array([offset]))[0] / result.ivco_current ** 2
        ibias = result.ibias_density(np.array([offset]))[0] / result.ibias_current ** 2
        print(f"bias relative noise at {offset:.0e} Hz: ivco {ivco:.3e} /Hz, ibias {ibias:.3e} /Hz", flush=True)
    return {"ivco_density": result.ivco_density, "ivco_current": result.ivco_current,
            "ibias_density": result.ibias_density, "ibias_current": result.ibias_current}


def edge_model(bench, curves, measured):
    """The edge-by-edge loop with the logic under cocotb: a cold start with LMS, the monitor with the loop open,
    the spur's channels, then every channel's lock."""
    from model import edge

    values = dict(corner=bench["name"], vdd=bench["vdd"], res_scale=bench["res_scale"], cap_scale=bench["cap_scale"],
                  ring_controls=[float(value) for value in curves.controls],
                  ring_frequency=curves.frequency.tolist(),
                  ring_step_down=[float(value) for value in curves.stepped.get((0, -1), ())],
                  ring_step_up=[float(value) for value in curves.stepped.get((15, 1), ())])
    for name, key in (("dtc_table", "dtc_delay"), ("dtc_delay0", "dtc_intrinsic"), ("reset_pulse", "reset_pulse"),
                      ("dead_zone", "dead_zone"), ("sampler_offset", "sampler_offset"),
                      ("pump_mismatch", "pump_mismatch"), ("pump_scale", "pump_scale"),
                      ("cal_fixed", "cal_fixed"), ("cal_scale", "cal_scale"), ("cal_divide", "cal_divide")):
        if name in measured:
            values[key] = measured[name]
    if "dtc_table" in measured:
        values["dtc_lsb"] = measured["dtc_delays"]["lsb"]
    parameters = edge.Parameters(**values)
    if "pump_transfer" in measured:
        pump = measured["pump_transfer"]
        parameters = parameters.with_pump(pump["icp"], pump["gain"], pump["offset"], pump["delay"], pump["reset_pulse"])
    else:
        raise Missing("the edge model needs the pump transfer run's gain, offset, delay and reset pulse")
    place = spice.folder() / "edge"
    runner = edge.build(place)

    figures = edge.figures(parameters, folder=place, runner=runner)
    report("edge_cold_start_cpu_s", float(figures["cpu_seconds"]), 1)
    if figures["unknowns"]:
        raise Missing(f"the logic showed {figures['unknowns']} unknown outputs in the cold start")
    result = {name: figures[name] for name in ("monitor_false_flags", "residue_rms")}
    report("residue_time_error_ps", float(figures["residue_rms"]) * 1e12, 3)
    result.update(channel_set(parameters, figures, place, runner))

    # In lock the count is 4096 whatever the monitor counts, so it is also read with the loop open
    report("monitor_lock_error_pct", float(figures["monitor_error_pct"]), 4)
    errors = [figures["monitor_error_pct"]]
    for band in MONITOR_BANDS:
        reading = edge.open_monitor(parameters, MONITOR_N, band, folder=place, runner=runner)
        if reading["unknowns"]:
            raise Missing(f"the logic showed {reading['unknowns']} unknown outputs with band {band} forced")
        print(f"monitor_open_band_{band}: true count {reading['true_count']:.2f}, "
              f"{reading['polls']} polls, {reading['cpu_seconds']:.1f} CPU s", flush=True)
        report(f"monitor_open_band_{band}_pct", float(reading["monitor_error_pct"]), 4)
        errors.append(reading["monitor_error_pct"])
    result["monitor_error_pct"] = float(max(errors))

    chosen = {}
    for n in loop.CHANNELS:
        channel = edge.channel_lock(parameters, n, folder=place, runner=runner, duration=CHANNEL_RUN)
        print(f"edge_channel_{n}: band {channel['band']} step {channel['step']:+d} icp {channel['icp']} "
              f"ctrl {channel['ctrl']:.4f} V lock {int(channel['lock'])} in {channel['lock_time_us']:.2f} us",
              flush=True)
        if channel["lock"]:
            chosen[n] = (channel["band"], channel["icp"], channel["step"])
    result["cold_starts"] = chosen
    return result


def channel_set(parameters, figures, place, runner):
    """Lock time, DTC gain error and spur of the LMS channel and of every channel in edge.SPUR_CHANNELS, each
    a cold start with the worst DTC seed, and the worst of each. lms_error_pct counts the channels on which
    the LMS runs. A paused channel's gain error prints on its own line."""
    from model import edge

    sources = {"fit": "fitted to its own codes", "weights": "from the stage weights and the gain in use"}
    words = {True: "the foreground measurement", False: "gain_init, as a count was out of range"}
    print(f"channel 23 + 19661/65536: lock {figures['lock_time_us']:.2f} us, "
          f"{figures['lms_error_pct']:+.3f}% LMS error (fit), spur {figures['spur_dbc']:.2f} dBc, "
          f"{figures['cpu_seconds']:.1f} CPU s", flush=True)
    report("lock_time_23_19661_us", float(figures["lock_time_us"]), 2)
    report("gain_error_23_19661_pct", float(figures["lms_error_pct"]), 3)
    report("spur_23_19661_dbc", float(figures["spur_dbc"]), 2)
    locks, lms_errors, paused_errors = [figures["lock_time_us"]], [figures["lms_error_pct"]], []
    spurs, failed = [figures["spur_dbc"]], []
    for n, frac in edge.SPUR_CHANNELS:
        name = f"{n}_{frac}"
        try:
            channel = edge.channel_figures(parameters, n, frac, folder=place, runner=runner)
            if channel["unknowns"]:
                raise edge.EdgeError(f"the logic showed {channel['unknowns']} unknown outputs")
        except edge.EdgeError as error:
            print(f"channel {n} + {frac}/65536 gave no figures: {error}", flush=True)
            failed.append(name)
            continue

        if channel["paused"]:
            gain = (f"LMS paused, DTC gain error {channel['gain_error_pct']:+.3f}% "
                    f"{sources[channel['gain_source']]}, word {channel['gain_word']} from "
                    f"{words[channel['gain_measured']]}")
            paused_errors.append(channel["gain_error_pct"])
        else:
            gain = f"{channel['gain_error_pct']:+.3f}% LMS error ({sources[channel['gain_source']]})"
            lms_errors.append(channel["gain_error_pct"])
        spur = f"spur {channel['spur_dbc']:.2f} dBc"
        if not channel["resolved"]:
            spur += (f" (its first tone at {edge.fundamental_hz(frac) / 1e3:.1f} kHz lies under the window's "
                     f"lowest bin, which reads {channel['spur_window_dbc']:.2f} dBc, so 20 log10 of the gain error "
                     "stands in where larger)")
        print(f"channel {n} + {frac}/65536: lock {channel['lock_time_us']:.2f} us, {gain}, {spur}, "
              f"{channel['cpu_seconds']:.1f} CPU s", flush=True)
        report(f"lock_time_{name}_us", float(channel["lock_time_us"]), 2)
        report(f"gain_error_{name}_pct", float(channel["gain_error_pct"]), 3)
        report(f"spur_{name}_dbc", float(channel["spur_dbc"]), 2)
        locks.append(channel["lock_time_us"])
        spurs.append(channel["spur_dbc"])

    # A channel without figures, or one that never settles on its own ratio, leaves the rows without one
    result = {"lms_error_pct": float(max(abs(value) for value in lms_errors))}
    if paused_errors:
        report("paused_gain_error_pct", float(max(abs(value) for value in paused_errors)), 3)
    if failed:
        print(f"spur_dbc and lock_time_us: no figure, channels {' '.join(failed)} gave none", flush=True)
        return result
    if all(math.isfinite(value) for value in locks):
        result["lock_time_us"] = float(max(locks))
    else:
        print("lock_time_us: no figure, a channel never settled on its programmed ratio", flush=True)
    result["spur_dbc"] = float(max(spurs))
    return result


def jitter(bench, readings, ring_current, controls, channels, measured, computed):
    """Closed-loop jitter of every channel, the worst printed by source, and FoM_PLL at that channel."""
    vdd = bench["vdd"]
    missing = [name for name in ("ring_noise", "pump_duty", "dtc_delays") if name not in measured]
    if missing:
        raise Missing(f"no {', '.join(missing)} for the noise estimate")
    ring_noise = measured["ring_noise"]

    # The bias block's noise is taken at icp 8 at every corner, because its clocked run at ff found no
    # operating point at icp 1, the code that the channels chose there. The ibias line is scaled to each
    # channel's own pump current.
    bias = bias_noise(BIAS_NOISE_CODE)

    # Current sensitivity at the measured point nearest the lowest and highest channel's lock point; the
    # larger serves every channel
    points = [(entry.band, entry.step, int(np.argmin(np.abs(controls - entry.control)))) for entry in
              (channels[0][0], channels[-1][0])]
    sensitivities = current_sensitivity(controls, readings, points, bias["ivco_current"])
    for (band, step, column), value in zip(points, sensitivities):
        report(f"ring_current_sensitivity_b{band:02d}{STEP_SUFFIX[step]}_c{column}", value)
    sensitivity = max(abs(value) for value in sensitivities)

    # Chain jitter from the ring's diffusion constant
    diffusion = 10 ** (ring_noise["ssb_db"](np.array([1e6]))[0] / 10) * 1e6 ** 2 / ring_noise["carrier"] ** 2
    delays = measured["dtc_delays"]
    dtc_sigma = math.sqrt(CHAIN_NOISE_FACTOR * diffusion * delays["mean_code_delay"])
    reference_sigma = math.sqrt(CHAIN_NOISE_FACTOR * diffusion * delays["reference_delay"])
    report("dtc_jitter_fs", dtc_sigma * 1e15, 2)
    report("reference_jitter_fs", reference_sigma * 1e15, 2)

    temperature = bench["temp"] + 273.15
    results = []
    for channel, channel_loop in channels:
        pump = measured.get("pump_noise") or (
            lambda f, amps=channel.icp_amps: np.full_like(f, 2 * 4 * noise.BOLTZMANN * temperature
                                                          * PUMP_GM_OVER_ID * amps))
        sources = noise.Sources(
            ring_ssb_db=ring_noise["ssb_db"], ring_carrier=ring_noise["carrier"],
            ring_header_ssb_db=ring_noise["header_db"],
            ivco_density=bias["ivco_density"], ivco_current=bias["ivco_current"],
            ring_current_sensitivity=sensitivity,
            ibias_density=bias["ibias_density"], ibias_current=bias["ibias_current"],
            pump_density=pump, pump_duty=measured["pump_duty"], temperature=temperature,
            dtc_jitter=dtc_sigma, reference_jitter=reference_sigma, dtc_lsb=delays["lsb"],
            residue_rms=measured.get("residue_rms", 0.0))
        total, by_source = noise.channel_jitter(channel_loop, channel.n * loop.FREF, sources)
        results.append((total, channel, by_source))
        report(f"jitter_n{channel.n}_ps", total * 1e12, 3)

    total, channel, by_source = loop.worst(results, lambda entry: entry[0], highest=True)
    computed["jitter_ps"] = total * 1e12
    report("jitter_worst_channel", channel.n)
    for name, value in by_source.items():
        report(f"jitter_{name}_ps", value * 1e12, 3)
    report("jitter_ring_current_ps", noise.ring_current_line(by_source) * 1e12, 3)

    # Power: the ring's own supply current at the worst channel's lock point (its diode's current included),
    # the bias block's from the ring noise estimate's run, and the other blocks' budgets
    ring_power = vdd * float(np.interp(channel.control, controls, ring_current[channel.band, channel.step]))
    power = ring_power + ring_noise["bias_power"] + sum(OTHER_POWER.values()) * 1e-3
    report("ring_power_mw", ring_power * 1e3, 3)
    report("bias_power_mw", ring_noise["bias_power"] * 1e3, 3)
    report("power_estimate_mw", power * 1e3, 3)
    computed["fom_pll_db"] = noise.fom_pll_db(total, power)


def main():
    bench = spice.corner()
    vdd = bench["vdd"]
    computed, missing = {}, {}

    def attempt(name, work):
        try:
            return work()
        except Exception as error:  # noqa: BLE001 - every failure is reported and fails the bench
            missing[name] = f"{type(error).__name__}: {error}"
            traceback.print_exc(file=sys.stderr)
            return None

    # Ring tuning
    controls, frequency, current_rows, stepped, stepped_current = ring_tuning(vdd)
    curves = loop.RingCurves(controls, frequency, stepped)
    readings = {**{(band, 0): row for band, row in enumerate(frequency)}, **stepped}
    ring_current = {**{(band, 0): row for band, row in enumerate(current_rows)}, **stepped_current}
    for band, row in enumerate(frequency):
        report(f"kf_b{band:02d}", measure.fractional_gain(controls, row))
    for band, step in loop.END_STEPS.items():
        if (band, step) not in stepped:
            print(f"band {band} step {step:+d}: not swept, no channel's search keeps a band within {END_REACH} "
                  "of it", flush=True)
            continue
        row = stepped[band, step]
        report(f"kf_b{band:02d}{STEP_SUFFIX[step]}", measure.fractional_gain(controls, row))
        print(f"band {band} step {step:+d}: {row[-1] / 1e9:.4f} to {row[0] / 1e9:.4f} GHz over the window", flush=True)

    # Blocks of the other benches, then the edge model
    measured = blocks(bench, curves, attempt)

    # Channels: the logic's band and icp where the edge model ran them, else the trim rule
    chosen = measured.get("cold_starts")
    current = measured.get("pump_current")
    delay = measured.get("loop_delay", 0.0)
    channels = []
    for n in loop.CHANNELS:
        pick = chosen.get(n) if chosen else None
        result = attempt(f"channel {n}", lambda: loop.lock_channel(curves, n, vdd, bench["res_scale"],
                                                                   bench["cap_scale"], current, pick, delay))
        if result:
            channels.append(result)
    for channel, _ in channels:
        print(f"channel_{channel.n}: band {channel.band} step {channel.step:+d} "
              f"counts {channel.count_low} {channel.count_high} "
              f"(one count {channel.count_resolution_pct:.1f}% of D) icp {channel.icp} ({channel.source}) "
              f"ctrl {channel.control:.4f} V kf {channel.kf:.3f} /V (measured {-channel.kf_measured:.3f}) "
              f"product {channel.product_v:.4f} V bandwidth {channel.bandwidth_hz / 1e6:.3f} MHz "
              f"margin {channel.phase_margin_deg:.2f} deg", flush=True)
        report(f"icp_code_n{channel.n}", channel.icp)
        report(f"step_n{channel.n}", channel.step)
    if len(channels) == len(loop.CHANNELS):
        locked = [entry for entry, _ in channels]
        computed["bandwidth_min_mhz"] = loop.worst(locked, lambda entry: entry.bandwidth_hz).bandwidth_hz / 1e6
        computed["bandwidth_max_mhz"] = loop.worst(locked, lambda entry: entry.bandwidth_hz,
                                                   highest=True).bandwidth_hz / 1e6
        computed["phase_margin_deg"] = loop.worst(locked, lambda entry: entry.phase_margin_deg).phase_margin_deg
        computed["product_min_v"] = loop.worst(locked, lambda entry: entry.product_v).product_v
        computed["product_max_v"] = loop.worst(locked, lambda entry: entry.product_v, highest=True).product_v

    # Noise
    if channels:
        attempt("jitter_ps", lambda: jitter(bench, readings, ring_current, controls, channels, measured, computed))

    # Edge model
    for name in ("spur_dbc", "lock_time_us", "lms_error_pct", "monitor_error_pct", "monitor_false_flags"):
        if name in measured:
            computed[name] = measured[name]
    if "fom_osc_db" in measured:
        computed["fom_osc_db"] = measured["fom_osc_db"]

    for name in FIGURES:
        if name in computed:
            value = computed[name]
            report(name, value if isinstance(value, int) else float(value))
    report("cpu_minutes", cpu_minutes(), 2)

    lost = [name for name in FIGURES if name not in computed]
    if lost or missing:
        for name, reason in missing.items():
            print(f"model bench: {name} failed: {reason}", file=sys.stderr)
        print(f"model bench: no figure for {' '.join(lost) or 'none'}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationFailed, measure.MeasureError, loop.LoopError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
