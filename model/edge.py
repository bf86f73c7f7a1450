"""Edge-by-edge loop: the analog loop in Python around portem_logic under cocotb."""

import json
import math
import os
import random
import shutil
import subprocess
import sys
import time
from dataclasses import asdict, dataclass, field, fields
from pathlib import Path

import numpy as np

from model.loop import ICP_UNIT

ROOT = Path(__file__).resolve().parents[1]
TOPLEVEL = "edge_top"

REFERENCE_PERIOD = 4e-9
SETTLED_ERROR = 20e-12
SETTLED_CYCLES = 64

# Spur window of 102.4 us, for bins of 9.8 kHz. The window's first two bins hold what is left of the
# removed trend, and a channel 2^-13 from an integer puts its tone in bin 3.
SPUR_CYCLES = 25600
SPUR_LOWEST_BIN = 2
SPUR_PADDING = 8

# Channels that stress the spur, besides the LMS channel: 1/2 + 1/256, and fractions from 2^-7 to 1 - 2^-16
# from an integer at the lowest and highest ratios. 2^-7 of fref (1.95 MHz) lies inside the loop bandwidth.
# 28 + 2^-5, the nearest LMS channel outside the pause, is left out because the bench's CPU time has no
# room for its 256 us run.
SPUR_CHANNELS = ((23, 33024), (18, 512), (28, 512), (18, 8), (28, 8), (18, 65535), (28, 65535))

# Lock, the LMS's own 32768 cycles to settle, and the window
SPUR_RUN = 12e-6 + 32768 * REFERENCE_PERIOD + SPUR_CYCLES * REFERENCE_PERIOD + 10e-6

# A channel on which the LMS pauses waits for lock alone
SPUR_PAUSED_RUN = 14e-6 + SPUR_CYCLES * REFERENCE_PERIOD + 2e-6

# Register addresses
CONTROL, N_INT, FRAC, FORCE, TRIM_WAIT, GAIN_INIT, MU = 0, 1, 2, 3, 4, 5, 6
MON_LENGTH, MON_LOW, MON_HIGH, TRIM_TARGET = 7, 8, 9, 10
STATUS, SETTINGS, TRIM_COUNTS, MON_COUNT, GAINS = 16, 17, 18, 19, 20
CAL_GAIN, CAL_COUNTS = 24, 25

# CAL_GAIN: the measured gain in its low 16 bits, and bit 16 set when the modulator uses it
CAL_VALID = 1 << 16

# Control and status bits
ENABLE, BAND_FORCE, ICP_FORCE, LMS_ENABLE = 1, 2, 4, 8
LOCK, LOSS_OF_LOCK, REF_LOST, CAL_FAIL, SEARCH_FAIL, TRIM_FAIL, MON_FLAG = 1, 2, 4, 8, 16, 32, 64

ANALOG_OUTPUTS = ("band", "step_up", "step_down", "icp", "preset", "vstep", "bias_enable")

# Coarse step of the ring's fixed current: the one band each step is stored for
STEPPED_BANDS = {-1: 0, 1: 15}


class EdgeError(RuntimeError):
    pass


@dataclass
class Parameters:
    corner: str = "tt"
    vdd: float = 0.7
    res_scale: float = 1.0
    cap_scale: float = 1.0
    reference_period: float = REFERENCE_PERIOD

    # Ring tuning, frequency[band][control] in Hz at the listed ctrl voltages, and the end
    # bands with the coarse step (band 0 stepped down, band 15 stepped up) at their own
    # controls, which are ring_controls when none are given
    ring_controls: list = field(default_factory=lambda: [0.25, 0.30667, 0.36333, 0.42])
    ring_frequency: list = field(default_factory=list)
    ring_step_controls: list = field(default_factory=list)
    ring_step_down: list = field(default_factory=list)
    ring_step_up: list = field(default_factory=list)

    # DTC delay of each code over code 0 (s); empty means ideal steps of dtc_lsb
    dtc_delay: list = field(default_factory=list)
    dtc_lsb: float = 1.55e-12
    dtc_intrinsic: float = 40e-12

    # Detector and pump, with pump_mismatch = (Iup - Idn) / Icp
    pump_unit: float = ICP_UNIT
    pump_step: float = 1.15
    pump_scale: float = 1.0
    pump_mismatch: float = 0.0
    reset_pulse: float = 50e-12
    dead_zone: float = 0.0

    # The pump transfer run's zero-charge offset (the fb lag at which the net charge is zero) and delay
    # (from the later input edge to the later leg turning on). The reset pulse counts from the later leg.
    pump_offset: float = 0.0
    pump_delay: float = 0.0

    # The pump holds its current only inside its compliance (0.23 to 0.43 V at ss)
    compliance_low: float = 0.23
    compliance_high: float = 0.43

    # Filter and preset
    filter_resistance: float = 3e3
    filter_c1: float = 50e-12
    filter_c2: float = 4e-12
    preset_resistance: float = 300.0
    vmid_low: float = 0.30
    vmid_high: float = 0.38

    # Sampler, with random timing noise on its decision (rms) drawn from a fixed seed
    sampler_offset: float = 0.0
    sampler_jitter: float = 0.0
    sampler_delay: float = 25e-12
    seed: int = 1

    # Divider output high time in ring periods. The divider takes the running cycle's modulus
    # from p at its falling edge, well after the logic has written p on the rising one.
    divider_high: int = 8

    # Must match BUS_HALF_PERIOD of edge_top
    bus_period: float = 10e-9

    # The DTC closed into its ring: period cal_fixed + cal_scale dtc(code), divided by cal_divide
    # into cal_clk. A cal_divide of 0 is a divider that never toggles, so cal_clk stays low. The
    # defaults are near the circuit's ring at tt (T_fixed about 1 ns, divided by 2).
    cal_fixed: float = 1.0e-9
    cal_scale: float = 1.0
    cal_divide: int = 2

    @classmethod
    def from_dict(cls, values):
        known = {item.name for item in fields(cls)}
        unknown = set(values) - known
        if unknown:
            raise EdgeError(f"unknown parameters: {sorted(unknown)}")
        return cls(**values)

    def with_pump(self, icp, gain, offset, delay, reset_pulse):
        """A copy whose pump gives gain (A) at code icp, with the pump transfer run's offset, delay and pulse."""
        nominal = self.pump_unit * self.pump_step ** icp * (self.vdd / 0.7) / self.res_scale
        if not (gain > 0 and reset_pulse > 0 and delay >= 0):
            raise EdgeError(f"pump gain {gain}, delay {delay} and reset pulse {reset_pulse} must be positive")
        values = asdict(self)
        values.update(pump_scale=gain / nominal, pump_offset=offset, pump_delay=delay, reset_pulse=reset_pulse)
        return Parameters(**values)

    def pump_current(self, icp):
        """Icp(icp) = 6.4 uA x 1.15^icp, from vdd/2 over an ideal resistor, so Icp R holds over res_scale."""
        return self.pump_unit * self.pump_step ** icp * (self.vdd / 0.7) / self.res_scale * self.pump_scale

    def vmid(self, vstep):
        return (self.vmid_high if vstep else self.vmid_low) * self.vdd / 0.7

    def dtc(self, code):
        if self.dtc_delay:
            return self.dtc_intrinsic + self.dtc_delay[code]
        return self.dtc_intrinsic + self.dtc_lsb * code

    def cal_period(self, code):
        """cal_clk's period (s) with the DTC in its ring at code, or inf when cal_clk is stopped."""
        if not (math.isfinite(self.cal_fixed) and self.cal_fixed >= 0 and math.isfinite(self.cal_scale)
                and self.cal_scale > 0):
            raise EdgeError(f"cal_fixed {self.cal_fixed} and cal_scale {self.cal_scale} must be finite, "
                            "the scale positive")
        if int(self.cal_divide) != self.cal_divide or self.cal_divide < 0:
            raise EdgeError(f"cal_divide {self.cal_divide} must be a whole number, 0 or more")
        if self.cal_divide == 0:
            return math.inf
        return self.cal_divide * (self.cal_fixed + self.cal_scale * self.dtc(code))


def ring_case(path):
    """Ring tuning and DTC table of a stored case (tests/cases/ring_*.json).

    A case without the stepped end bands still loads, and a run that puts the step on the
    ring then stops with an EdgeError.
    """
    data = json.loads(Path(path).read_text())
    for key in ("corner", "vdd", "res_scale", "cap_scale", "ring_controls", "ring_frequency"):
        if key not in data:
            raise EdgeError(f"{path}: no {key}")
    frequency = np.asarray(data["ring_frequency"], dtype=float)
    if frequency.shape != (16, len(data["ring_controls"])) or not np.all(frequency > 0):
        raise EdgeError(f"{path}: ring_frequency must be 16 bands of positive frequencies")
    step_controls = data.get("ring_step_controls") or data["ring_controls"]
    if len(step_controls) < 2 or np.any(np.diff(step_controls) <= 0):
        raise EdgeError(f"{path}: ring_step_controls must rise through at least two controls")
    for key in ("ring_step_down", "ring_step_up"):
        row = np.asarray(data.get(key, []), dtype=float)
        if row.size and (row.shape != (len(step_controls),) or not np.all(row > 0)):
            raise EdgeError(f"{path}: {key} must hold one positive frequency a control")
    keys = {"corner", "vdd", "res_scale", "cap_scale", "ring_controls", "ring_frequency", "ring_step_controls",
            "ring_step_down", "ring_step_up", "dtc_lsb", "dtc_delay"}
    return Parameters(**{key: value for key, value in data.items() if key in keys})


class Ring:
    """Frequency against ctrl for each band and step: a cubic through the measured points, straight beyond them.

    The stepped end bands may be measured at fewer controls (the ring bench takes the window's
    ends), so a stepped band follows its own band's curve times the measured ratio of the two,
    interpolated linearly between its controls.
    """

    def __init__(self, controls, frequency, step_down=(), step_up=(), step_controls=()):
        self.polynomials = {(band, 0): self._fit(controls, row) for band, row in enumerate(frequency)}
        measured = list(step_controls) or list(controls)
        for step, row in ((-1, step_down), (1, step_up)):
            if len(row):
                band = STEPPED_BANDS[step]
                ratio = [f / self.frequency(band, control)[0] for f, control in zip(row, measured)]
                shaped = [self.frequency(band, control)[0] * float(np.interp(control, measured, ratio))
                          for control in controls]
                self.polynomials[(band, step)] = self._fit(controls, shaped)

    @classmethod
    def of(cls, parameters):
        return cls(parameters.ring_controls, parameters.ring_frequency, parameters.ring_step_down,
                   parameters.ring_step_up, parameters.ring_step_controls)

    @staticmethod
    def _fit(controls, row):
        coefficients = np.polyfit(controls, row, min(3, len(controls) - 1))
        slopes = np.polyder(coefficients)
        low, high = float(controls[0]), float(controls[-1])
        ends = [(float(np.polyval(coefficients, x)), float(np.polyval(slopes, x))) for x in (low, high)]
        return [float(c) for c in coefficients], [float(c) for c in slopes], ends, low, high

    def frequency(self, band, control, step=0):
        """Frequency (Hz) and its slope (Hz/V)."""
        if (band, step) not in self.polynomials:
            raise EdgeError(f"the ring case holds no curve of band {band} with step {step:+d}")
        coefficients, slopes, ends, low, high = self.polynomials[(band, step)]
        if control < low:
            value, slope = ends[0]
            return max(value + slope * (control - low), 1e9), slope
        if control > high:
            value, slope = ends[1]
            return max(value + slope * (control - high), 1e9), slope
        value = 0.0
        for c in coefficients:
            value = value * control + c
        slope = 0.0
        for c in slopes:
            slope = slope * control + c
        return value, slope


class Trajectory:
    """v(t) = a + b t + sum of c exp(s t), for ctrl (v2) and the C1 node (v1), from the segment start."""

    __slots__ = ("a2", "b2", "terms2", "a1", "b1", "terms1")

    def value(self, t):
        v2 = self.a2 + self.b2 * t
        for c, s in self.terms2:
            v2 += c * math.exp(s * t)
        v1 = self.a1 + self.b1 * t
        for c, s in self.terms1:
            v1 += c * math.exp(s * t)
        return v1, v2

    def integral(self, t):
        """Integral of ctrl from the segment start."""
        total = self.a2 * t + 0.5 * self.b2 * t * t
        for c, s in self.terms2:
            total += c * math.expm1(s * t) / s
        return total


class Filter:
    """Pump into ctrl: C2 to ground, R in series with C1, and the preset path to vmid."""

    def __init__(self, parameters):
        self.r = parameters.filter_resistance * parameters.res_scale
        self.c1 = parameters.filter_c1 * parameters.cap_scale
        self.c2 = parameters.filter_c2 * parameters.cap_scale
        self.rs = parameters.preset_resistance
        self.total = self.c1 + self.c2
        self.tau = self.r * self.c1 * self.c2 / self.total

        # Preset: two real poles of the R C1 C2 network loaded by Rs
        a, b, g = 1 / (self.r * self.c1), 1 / (self.r * self.c2), 1 / (self.rs * self.c2)
        trace, determinant = -(a + b + g), a * g
        root = math.sqrt(trace * trace - 4 * determinant)
        self.a = a
        self.poles = ((trace + root) / 2, (trace - root) / 2)

    def trajectory(self, v1, v2, current, preset, vmid):
        """ctrl and the C1 node from (v1, v2) on, with a constant pump current into ctrl.

        Without preset the charge Q = C1 v1 + C2 v2 grows as I t, and the difference d = v2 - v1
        settles to I tau / C2 with tau = R C1 C2 / (C1 + C2). With preset both nodes settle to
        vmid + I Rs through the network's two real poles.
        """
        path = Trajectory()
        if not preset:
            charge = self.c1 * v1 + self.c2 * v2
            difference = v2 - v1
            final = current * self.tau / self.c2
            decay = difference - final
            path.a2 = (charge + self.c1 * final) / self.total
            path.a1 = (charge - self.c2 * final) / self.total
            path.b2 = path.b1 = current / self.total
            path.terms2 = ((self.c1 * decay / self.total, -1 / self.tau),)
            path.terms1 = ((-self.c2 * decay / self.total, -1 / self.tau),)
            return path

        final = vmid + current * self.rs
        e1, e2 = v1 - final, v2 - final
        s1, s2 = self.poles
        alpha1 = (e2 - e1 - s2 * e1 / self.a) / (s1 - s2)
        alpha2 = e1 / self.a - alpha1
        path.a1 = path.a2 = final
        path.b1 = path.b2 = 0.0
        path.terms2 = ((alpha1 * (self.a + s1), s1), (alpha2 * (self.a + s2), s2))
        path.terms1 = ((alpha1 * self.a, s1), (alpha2 * self.a, s2))
        return path


@dataclass
class Scenario:
    name: str = "run"
    duration: float = 20e-6
    reset_release: float = 37e-9
    registers: dict = field(default_factory=dict)
    control: int = ENABLE | LMS_ENABLE
    enable_at: float = 0.2e-6
    writes: list = field(default_factory=list)
    reads: list = field(default_factory=list)
    reference_stops: list = field(default_factory=list)
    changes: list = field(default_factory=list)
    poll_interval: float = 256e-9
    poll_addresses: list = field(default_factory=lambda: [STATUS, SETTINGS])
    start_control: float = 0.0

    # ctrl alone (C2) may start apart from the C1 node, and the divider's first rising edge may be
    # placed at a set time, from which the ring counts on
    start_ripple: float = None
    first_divider: float = None

    @classmethod
    def from_dict(cls, values):
        values = dict(values)
        values["registers"] = {int(key): value for key, value in values.get("registers", {}).items()}
        return cls(**values)


class Stimulus:
    """Bit fields of edge_top's stimulus vector."""

    REF, DIV, EARLY, RESET_N, SELECT, WRITE = 0, 1, 2, 3, 4, 5
    ADDRESS, DATA = 6, 11
    CAL = 43
    WIDTH = 44

    # Bits that a bus step drives
    BUS = (1 << (DATA + 32)) - (1 << SELECT)


def observed(word):
    """Fields of edge_top's observe vector: {dtc_ring, step_down, step_up, lock, bias_enable, vstep, preset, icp,
    band, code, p}."""
    return {
        "p": word & 15,
        "code": word >> 4 & 255,
        "band": word >> 12 & 15,
        "icp": word >> 16 & 15,
        "preset": word >> 20 & 1,
        "vstep": word >> 21 & 1,
        "bias_enable": word >> 22 & 1,
        "lock": word >> 23 & 1,
        "step_up": word >> 24 & 1,
        "step_down": word >> 25 & 1,
        "dtc_ring": word >> 26 & 1,
    }


def settings_step(word):
    """The coarse step in use from the settings register (bits 9:8, signed): -1, 0 or +1."""
    field = word >> 8 & 3
    if field == 2:
        raise EdgeError(f"settings word {word:#x} holds step field 2, which the logic never reports")
    return field - 4 if field & 2 else field


class Loop:
    """The analog loop, stepped from one edge that the logic sees to the next.

    Between events ctrl follows the filter's closed form and the ring's phase its integral of
    f(band, ctrl), with f taken linear about ctrl at the last event. Events are the reference
    and divider edges, ref_d, the sampler, the detector's pulses and reset, bus steps and polls.
    step(outputs) takes the logic's outputs as they stand after its last edge and returns
    (time, stimulus, sample_bus) for the next edge that the logic sees, or None at the end.
    """

    def __init__(self, parameters, scenario):
        self.parameters = parameters
        self.scenario = scenario
        if len(parameters.ring_frequency) != 16:
            raise EdgeError("the ring table needs 16 bands")
        self.ring = Ring.of(parameters)
        self.filter = Filter(parameters)
        self.period = parameters.reference_period
        self.ceiling = parameters.compliance_high
        self.floor = parameters.compliance_low

        # Analog state
        self.now = 0.0
        self.v1 = self.v2 = scenario.start_control
        if scenario.start_ripple is not None:
            self.v2 = scenario.start_ripple
        self.phase = 0.0
        self.cycles = 0.0
        self.outputs = {"p": 7, "code": 0, "band": 0, "step_up": 0, "step_down": 0, "icp": 0, "preset": 0,
                        "vstep": 0, "bias_enable": 0, "lock": 0, "dtc_ring": 0}

        # A garbled DTC ring stops the run here rather than at its first edge
        parameters.cal_period(0)

        self.pump_current = 0.0
        self.segment_start = 0.0
        self.path = None
        self.frequency = 0.0
        self.slope = 0.0
        self.path_control = 0.0

        # Divider
        self.div_level = 0
        self.modulus = 16 + self.outputs["p"]

        # Detector and pump
        self.up = self.dn = False
        self.up_on = self.dn_on = False
        self.up_set = self.dn_set = 0.0
        self.resetting = False
        self.pair_cycle = None

        # Reference and sampler
        self.cycle = -1
        self.samples = {}
        self.noise = random.Random(parameters.seed)
        self.early = 0
        self.early_next = 0

        # Internal events: name -> time
        self.events = {"ref_rise": self._reference_after(0.0), "reset_release": scenario.reset_release}
        if scenario.first_divider is not None:
            self.events["first_divider"] = scenario.first_divider
        self.changes = sorted(scenario.changes)

        # Bus
        self.stimulus = 0
        self.bus_queue = []
        self.bus_busy_until = 0.0
        self.bus_steps = []
        self.bus_pending_read = None
        self.reads = []
        self.enable_time = None
        self.ratio = 23 + 0 / 65536
        self.registers = {N_INT: 23, FRAC: 0}
        for address, value in sorted(scenario.registers.items()):
            self.write(scenario.reset_release + 20e-9, address, value)
        self.write(scenario.enable_at, CONTROL, scenario.control, enable=True)
        for moment, address, value in scenario.writes:
            self.write(moment, address, value)
        for moment, address in scenario.reads:
            self.read(moment, address)
        self.next_poll = scenario.enable_at + scenario.poll_interval if scenario.poll_interval > 0 else math.inf
        self.status = -1

        # Record, one row a reference cycle
        self.record = {name: [] for name in ("time", "phase_error", "ctrl", "band", "step", "icp", "code", "p", "lock",
                                             "preset", "vstep", "status", "cycles", "ratio", "dtc_ring")}
        self.unknowns = 0
        self._new_segment()

    # Reference

    def _reference_after(self, moment):
        """The first reference edge at or after moment that no stop holds back."""
        index = max(math.ceil((moment - 1e-15) / self.period), 0)
        edge = index * self.period
        for start, end in self.scenario.reference_stops:
            if start <= edge < end:
                edge = math.ceil(end / self.period) * self.period
        return edge

    # Bus

    def write(self, moment, address, value, enable=False):
        self.bus_queue.append((moment, "write", address, value, enable))

    def read(self, moment, address):
        self.bus_queue.append((moment, "read", address, 0, False))

    def _schedule_bus(self):
        """Turn the first due operation into stimulus steps on falling edges of bus_clk."""
        if self.bus_steps or not self.bus_queue:
            return
        self.bus_queue.sort(key=lambda item: item[0])
        moment, kind, address, value, enable = self.bus_queue[0]
        if moment > self.now:
            return
        self.bus_queue.pop(0)
        bus = self.parameters.bus_period
        first = math.floor(max(self.now, self.bus_busy_until) / bus + 1) * bus
        select = 1 << Stimulus.SELECT | address << Stimulus.ADDRESS
        if kind == "write":
            select |= 1 << Stimulus.WRITE | (value & 0xFFFFFFFF) << Stimulus.DATA
            self.bus_steps = [(first, select, None), (first + bus, 0, ("written", address, value, enable))]
        else:
            self.bus_steps = [(first, select, None), (first + bus, 0, None), (first + 2 * bus, None, address)]
        self.bus_busy_until = self.bus_steps[-1][0] + bus

    def bus_value(self, value):
        """Read data sampled at the end of a read."""
        moment, address = self.bus_pending_read
        self.bus_pending_read = None
        self.reads.append((moment, address, value))
        if address == STATUS:
            self.status = value

    # Analog segments

    def _current(self):
        # Preset forces both pump legs idle, as in the transistor pump
        if self.outputs["preset"]:
            return 0.0
        p = self.parameters
        icp = p.pump_current(self.outputs["icp"])
        current = 0.0
        if self.up_on:
            current -= icp * (1 + p.pump_mismatch / 2)
        if self.dn_on:
            current += icp * (1 - p.pump_mismatch / 2)
        if (current > 0 and self.v2 >= self.ceiling) or (current < 0 and self.v2 <= self.floor):
            current = 0.0
        return current

    def _rebase(self):
        """Filter and ring from now on, with ctrl's path and the ring's frequency taken afresh."""
        self.segment_start = self.now
        self.path = self.filter.trajectory(self.v1, self.v2, self.pump_current, self.outputs["preset"],
                                           self.parameters.vmid(self.outputs["vstep"]))
        self.path_control = self.v2
        if self.outputs["bias_enable"]:
            self.frequency, self.slope = self.ring.frequency(self.outputs["band"], self.v2, self._step())
        else:
            self.frequency, self.slope = 0.0, 0.0

    def _step(self):
        if self.outputs["step_up"] and self.outputs["step_down"]:
            raise EdgeError("the logic drives step_up and step_down together")
        return self.outputs["step_up"] - self.outputs["step_down"]

    def _new_segment(self):
        self.pump_current = self._current()
        self._rebase()

        # Short segments while the pump runs, so ctrl stops near its compliance limit
        if self.pump_current != 0.0:
            self.events["tick"] = self.now + 0.5e-9
        else:
            self.events.pop("tick", None)

    def _phase_gain(self, t):
        """Ring cycles from the segment start to t after it."""
        return self.frequency * t + self.slope * (self.path.integral(t) - self.path_control * t)

    def _crossing(self, target):
        """Time after the segment start at which the ring gains target cycles."""
        if self.frequency <= 0.0:
            return math.inf
        t = target / self.frequency
        for _ in range(8):
            _, v2 = self.path.value(t)
            rate = self.frequency + self.slope * (v2 - self.path_control)
            step = (self._phase_gain(t) - target) / max(rate, 1e8)
            t -= step
            if abs(step) < 1e-16:
                break
        return max(t, 0.0)

    def _advance(self, moment):
        t = moment - self.segment_start
        gained = self._phase_gain(t)
        self.phase += gained
        self.cycles += gained
        self.v1, self.v2 = self.path.value(t)
        self.now = moment
        self._rebase()

    # Detector

    def _detector(self, up_edge):
        """A rising edge of ref_d (up_edge) or fb into the tristate detector."""
        if self.resetting:
            return
        if up_edge:
            self.up, self.up_set = True, self.now
        else:
            self.dn, self.dn_set = True, self.now
        p = self.parameters

        # The offset holds back the leg that would otherwise give the charge at zero error
        lag = p.dead_zone + p.pump_delay + max(p.pump_offset if up_edge else -p.pump_offset, 0.0)
        name = "up_on" if up_edge else "dn_on"
        if lag > 0:
            self.events[name] = self.now + lag
        elif up_edge:
            self.up_on = True
        else:
            self.dn_on = True
        if self.up and self.dn:
            self.resetting = True
            self.events["pfd_reset"] = self.now + p.pump_delay + p.reset_pulse
            if self.pair_cycle is not None:
                self.record["phase_error"][self.pair_cycle] = self.dn_set - self.up_set

    # Events

    def step(self, outputs):
        """Take the logic's outputs, run to the next edge that the logic sees, and return it."""
        if outputs != self.outputs:
            previous = self.outputs
            self.outputs = dict(outputs)
            if self.outputs["bias_enable"] and not previous["bias_enable"]:
                self.phase = 0.0
                self.modulus = 16 + self.outputs["p"]
            if any(outputs[key] != previous[key] for key in ANALOG_OUTPUTS):
                self._new_segment()
            # A stand-in logic may leave dtc_ring out
            ring, was_ring = self.outputs.get("dtc_ring", 0), previous.get("dtc_ring", 0)
            if ring and not was_ring:
                self._cal_edge_after(self.now)
            if was_ring and not ring:
                self.events.pop("cal_edge", None)
                self._set(Stimulus.CAL, 0)

        while True:
            self._schedule_bus()
            name, moment = self._next_event()
            if moment > self.scenario.duration:
                return None
            self._advance(moment)
            visible = self._handle(name)
            if visible:
                return visible

    def _next_event(self):
        name, moment = min(self.events.items(), key=lambda item: item[1])
        if self.bus_steps:
            if self.bus_steps[0][0] < moment:
                name, moment = "bus", self.bus_steps[0][0]
        elif self.bus_queue:
            due = min(item[0] for item in self.bus_queue)
            if due < moment:
                name, moment = "bus_due", max(due, self.now)
        if self.next_poll < moment:
            name, moment = "poll", self.next_poll
        if self.changes and self.changes[0][0] < moment:
            name, moment = "change", self.changes[0][0]
        if self.frequency > 0.0 and "first_divider" not in self.events:
            target = (self.parameters.divider_high if self.div_level else self.modulus) - self.phase
            crossing = self.now + self._crossing(max(target, 0.0))
            if crossing < moment:
                name, moment = "divider", crossing
        return name, moment

    def _handle(self, name):
        p = self.parameters
        if name == "divider":
            if self.div_level:
                self.div_level = 0
                self.modulus = 16 + self.outputs["p"]
                self._set(Stimulus.DIV, 0)
            else:
                self.div_level = 1
                self.phase -= self.modulus
                self._detector(up_edge=False)
                self._new_segment()
                self._set(Stimulus.DIV, 1)
            return self._visible()

        if name == "first_divider":
            del self.events["first_divider"]
            self.div_level = 0
            self.phase = self.modulus = 16 + self.outputs["p"]
            return self._handle("divider")

        if name == "ref_rise":
            self._reference_rise()
            self._set(Stimulus.REF, 1)
            return self._visible()

        if name == "ref_fall":
            del self.events["ref_fall"]
            self._set(Stimulus.REF, 0)
            return self._visible()

        if name == "ref_d":
            del self.events["ref_d"]
            self.pair_cycle = self.cycle
            self._detector(up_edge=True)
            self._new_segment()
            resolved = self.samples.pop(self.cycle - 1, None)
            if resolved is not None and resolved != self.early:
                self.events["early"] = self.now + p.sampler_delay
                self.early_next = resolved
            return None

        if name == "sample":
            del self.events["sample"]
            self.samples[self.cycle] = self.div_level
            return None

        if name == "early":
            del self.events["early"]
            self.early = self.early_next
            self._set(Stimulus.EARLY, self.early)
            return self._visible()

        if name in ("up_on", "dn_on"):
            del self.events[name]
            if name == "up_on" and self.up:
                self.up_on = True
            if name == "dn_on" and self.dn:
                self.dn_on = True
            self._new_segment()
            return None

        if name == "pfd_reset":
            del self.events["pfd_reset"]
            self.up = self.dn = self.up_on = self.dn_on = self.resetting = False
            self.events.pop("up_on", None)
            self.events.pop("dn_on", None)
            self._new_segment()
            return None

        if name == "tick":
            self._new_segment()
            return None

        if name == "cal_edge":
            level = not self.stimulus >> Stimulus.CAL & 1
            self._set(Stimulus.CAL, level)
            self._cal_edge_after(self.now)
            return self._visible()

        if name == "bus_due":
            return None

        if name == "reset_release":
            del self.events["reset_release"]
            self._set(Stimulus.RESET_N, 1)
            return self._visible()

        if name == "poll":
            for address in self.scenario.poll_addresses:
                self.read(self.now, address)
            self.next_poll = self.now + self.scenario.poll_interval
            return None

        if name == "change":
            _, key, value = self.changes.pop(0)
            setattr(self.parameters, key, value)
            self._new_segment()
            return None

        if name == "bus":
            moment, stimulus, action = self.bus_steps.pop(0)
            if stimulus is not None:
                self.stimulus = (self.stimulus & ~Stimulus.BUS) | stimulus
            if isinstance(action, tuple):
                _, address, value, enable = action
                self.registers[address] = value
                if address in (N_INT, FRAC):
                    self.ratio = self.registers[N_INT] + self.registers[FRAC] / 65536
                if enable and value & ENABLE and self.enable_time is None:
                    self.enable_time = moment
            if isinstance(action, int):
                self.bus_pending_read = (moment, action)
                return self.now, self.stimulus, True
            return self._visible()

        raise EdgeError(f"unknown event {name}")

    def _reference_rise(self):
        p = self.parameters
        self.cycle += 1
        self.events["ref_fall"] = self.now + self.period / 2
        following = self._reference_after(self.now + self.period * 0.999)
        self.events["ref_rise"] = following

        # The DTC passes no reference edge while it is closed into its ring
        code = self.outputs["code"]
        if not self.outputs.get("dtc_ring", 0):
            delay = p.dtc(code)
            self.events["ref_d"] = self.now + delay
            jitter = self.noise.gauss(0.0, p.sampler_jitter) if p.sampler_jitter > 0 else 0.0
            self.events["sample"] = self.now + delay + p.sampler_offset + jitter

        record = self.record
        record["time"].append(self.now)
        record["phase_error"].append(math.nan)
        record["ctrl"].append(self.v2)
        record["band"].append(self.outputs["band"])
        record["step"].append(self.outputs["step_up"] - self.outputs["step_down"])
        record["icp"].append(self.outputs["icp"])
        record["code"].append(code)
        record["p"].append(self.outputs["p"])
        record["lock"].append(self.outputs["lock"])
        record["preset"].append(self.outputs["preset"])
        record["vstep"].append(self.outputs["vstep"])
        record["status"].append(self.status)
        record["cycles"].append(self.cycles)
        record["ratio"].append(self.ratio)
        record["dtc_ring"].append(self.outputs.get("dtc_ring", 0))

    def _cal_edge_after(self, moment):
        """The next edge of cal_clk, half a period of the ring at the code now on the DTC."""
        half = self.parameters.cal_period(self.outputs["code"]) / 2
        if math.isfinite(half):
            self.events["cal_edge"] = moment + half
        else:
            self.events.pop("cal_edge", None)

    def _set(self, bit, level):
        if level:
            self.stimulus |= 1 << bit
        else:
            self.stimulus &= ~(1 << bit)

    def _visible(self):
        return self.now, self.stimulus, False

    def result(self, cpu_seconds=0.0, events=0):
        arrays = {name: np.asarray(values, dtype=float) for name, values in self.record.items()}
        reads = np.asarray(self.reads, dtype=float).reshape(-1, 3)
        enable_time = self.enable_time if self.enable_time is not None else math.nan
        return Record(arrays=arrays, reads=reads, enable_time=enable_time,
                      unknowns=self.unknowns, cpu_seconds=cpu_seconds, events=events,
                      parameters=asdict(self.parameters), scenario=asdict(self.scenario), name=self.scenario.name)


@dataclass
class Record:
    arrays: dict
    reads: np.ndarray
    enable_time: float
    unknowns: int = 0
    cpu_seconds: float = 0.0
    events: int = 0
    parameters: dict = field(default_factory=dict)
    scenario: dict = field(default_factory=dict)
    name: str = ""

    def __getattr__(self, name):
        arrays = self.__dict__.get("arrays", {})
        if name in arrays:
            return arrays[name]
        raise AttributeError(name)

    def save(self, path):
        meta = {"enable_time": self.enable_time, "unknowns": self.unknowns, "cpu_seconds": self.cpu_seconds,
                "events": self.events, "parameters": self.parameters, "scenario": self.scenario, "name": self.name}
        np.savez(path, reads=self.reads, meta=json.dumps(meta), **self.arrays)

    @classmethod
    def load(cls, path):
        with np.load(path) as data:
            meta = json.loads(str(data["meta"]))
            arrays = {name: data[name] for name in data.files if name not in ("reads", "meta")}
            return cls(arrays=arrays, reads=data["reads"], **meta)

    def read_values(self, address):
        """(time, value) of every bus read of one register."""
        rows = self.reads[self.reads[:, 1] == address] if self.reads.size else self.reads
        return rows[:, 0], rows[:, 2].astype(np.int64)

    def last(self, address):
        times, values = self.read_values(address)
        if values.size == 0:
            raise EdgeError(f"{self.name}: register {address} was never read")
        return int(values[-1])


# Runs under cocotb

def _simulation_folder(folder):
    if folder is not None:
        return Path(folder)
    if os.environ.get("SIGNOFF_DIR"):
        return Path(os.environ["SIGNOFF_DIR"]) / "edge"
    return ROOT / "build" / "edge"


def sources(rtl=None):
    """The logic's modules (the co-simulation wrapper left out) and edge_top."""
    folder = Path(rtl) if rtl is not None else ROOT / "rtl"
    modules = [path for path in sorted(folder.glob("*.sv")) if path.name != "portem_cosim.sv"]
    if not (folder / "portem_logic.sv").exists():
        raise EdgeError(f"{folder} holds no portem_logic.sv")
    return modules + [ROOT / "tb" / "edge_top.sv"]


def build(folder=None, rtl=None):
    """Compile edge_top and the logic into folder/sim, and return the runner."""
    from cocotb_tools.runner import get_runner

    if shutil.which("iverilog") is None:
        raise EdgeError("iverilog is not installed")
    folder = _simulation_folder(folder)
    folder.mkdir(parents=True, exist_ok=True)
    runner = get_runner("icarus")
    log = folder / "build.log"
    try:
        runner.build(sources=[str(path) for path in sources(rtl)], hdl_toplevel=TOPLEVEL,
                     build_dir=str(folder / "sim"), timescale=("1ps", "1ps"), always=True, log_file=str(log))
    except (subprocess.CalledProcessError, SystemExit, RuntimeError) as error:
        text = log.read_text()[-2000:] if log.exists() else ""
        raise EdgeError(f"the logic did not compile: {error}\n{text}") from None
    return runner


def run(parameters, scenario, folder=None, runner=None):
    """Run one scenario of the loop with portem_logic in Icarus and return its Record.

    A runner from build() says that folder/sim is compiled. Each run gets a runner of its own,
    so runs can go side by side in threads.
    """
    from cocotb_tools.runner import get_runner

    folder = _simulation_folder(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if runner is None:
        build(folder)
    job = folder / f"{scenario.name}.json"
    output = folder / f"{scenario.name}.npz"
    if output.exists():
        output.unlink()
    job.write_text(json.dumps({"parameters": asdict(parameters), "scenario": asdict(scenario),
                               "output": str(output)}))
    environment = {"PORTEM_EDGE_JOB": str(job),
                   "PYTHONPATH": os.pathsep.join([str(ROOT)] + [entry for entry in sys.path if entry])}
    log = folder / f"{scenario.name}.log"
    try:
        get_runner("icarus").test(test_module="model.edge_cocotb", hdl_toplevel=TOPLEVEL, hdl_toplevel_lang="verilog",
                                  build_dir=str(folder / "sim"), test_dir=str(folder), extra_env=environment,
                                  results_xml=str(folder / f"{scenario.name}.xml"), log_file=str(log))
    except RuntimeError as error:
        raise EdgeError(f"{scenario.name}: the simulation failed ({error}); see {log}") from None
    if not output.exists():
        tail = log.read_text()[-3000:] if log.exists() else ""
        raise EdgeError(f"{scenario.name}: the cocotb run left no record\n{tail}")
    return Record.load(output)


async def drive(dut, parameters, scenario):
    """The cocotb side: one Timer a logic edge, outputs read once the edge has settled."""
    from cocotb.triggers import ReadOnly, Timer

    loop = Loop(parameters, scenario)
    stimulus, observe, read_data = dut.stimulus, dut.observe, dut.bus_read_data
    stimulus.value = 0
    await ReadOnly()
    outputs = dict(loop.outputs)
    now = 0
    events = 0
    began = time.process_time()
    while True:
        step = loop.step(outputs)
        if step is None:
            break
        moment, word, sample = step
        target = max(round(moment * 1e12), now + 1)
        await Timer(target - now, unit="ps")
        now = target
        stimulus.value = word
        await ReadOnly()
        events += 1
        value = observe.value
        if value.is_resolvable:
            outputs = observed(value.to_unsigned())
        else:
            loop.unknowns += 1
        if sample:
            data = read_data.value
            loop.bus_value(data.to_unsigned() if data.is_resolvable else -1)
    return loop.result(time.process_time() - began, events)


def run_python(parameters, scenario, logic):
    """Run the loop against a logic written in Python (see IdealLogic), without a simulator."""
    loop = Loop(parameters, scenario)
    outputs = dict(loop.outputs)
    events = 0
    began = time.process_time()
    while True:
        step = loop.step(outputs)
        if step is None:
            break
        moment, word, sample = step
        outputs = logic.edge(moment, word)
        events += 1
        if sample:
            loop.bus_value(logic.read_data)
    return loop.result(time.process_time() - began, events)


class IdealLogic:
    """Modulator with a fixed band, icp and DTC gain: a stand-in for portem_logic in quick checks."""

    def __init__(self, n_int, frac, band, icp, gain, acc=0):
        self.n_int, self.frac, self.gain = n_int, frac, gain
        self.acc = acc
        self.carry = 0
        self.previous = 0
        self.read_data = 0
        self.outputs = {"p": n_int - 16, "code": self._code(), "band": band, "step_up": 0, "step_down": 0,
                        "icp": icp, "preset": 0,
                        "vstep": 0, "bias_enable": 1, "lock": 1}

    def _code(self):
        return min(int(self.gain * (65536 - self.acc) / 65536 + 0.5), 255)

    def edge(self, moment, word):
        div = word >> Stimulus.DIV & 1
        if div and not self.previous:
            total = self.acc + self.frac
            self.carry, self.acc = total >> 16, total & 0xFFFF
            self.outputs = dict(self.outputs, p=self.n_int - 16 + self.carry, code=self._code())
        self.previous = div
        return dict(self.outputs)


def phase_step(parameters, n_int, frac, band, icp, gain, step, cycles, control, ripple=None):
    """Phase error fb - ref_d of each of cycles reference cycles after fb starts step late, in closed loop
    with an ideal modulator (IdealLogic), the loop started with both filter nodes at control or ctrl at ripple.

    The reference's first edge is held back by a period, so that the first divider edge pairs with it.
    """
    if cycles < 2:
        raise EdgeError(f"a phase step needs at least 2 cycles, got {cycles}")
    if not math.isfinite(step):
        raise EdgeError(f"phase step {step} is not finite")
    period = parameters.reference_period
    logic = IdealLogic(n_int, frac, band, icp, gain)
    first = period + parameters.dtc(logic.outputs["code"]) + step
    scenario = Scenario(name="phase_step", duration=(cycles + 0.5) * period, reset_release=period / 4,
                        control=0, enable_at=math.inf, poll_interval=0.0, reference_stops=[(0.0, period / 2)],
                        start_control=control, start_ripple=ripple, first_divider=first)
    record = run_python(parameters, scenario, logic)
    errors = record.phase_error[:cycles]
    if errors.size < cycles or not np.all(np.isfinite(errors)):
        raise EdgeError(f"the phase step paired {int(np.sum(np.isfinite(errors)))} of {cycles} cycles")
    return errors


def step_error_pct(model_errors, measured_errors, step):
    """Largest gap between two phase-error trajectories over the model's length, as a share of the step."""
    model_errors = np.asarray(model_errors, dtype=float)
    measured_errors = np.asarray(measured_errors, dtype=float)
    if model_errors.ndim != 1 or model_errors.size < 2:
        raise EdgeError(f"model trajectory of {model_errors.size} cycles")
    if measured_errors.size < model_errors.size:
        raise EdgeError(f"measured trajectory of {measured_errors.size} cycles, the model's has {model_errors.size}")
    if not (np.all(np.isfinite(model_errors)) and np.all(np.isfinite(measured_errors))):
        raise EdgeError("a trajectory holds non-finite values")
    if not step:
        raise EdgeError("the step is zero")
    gap = np.abs(model_errors - measured_errors[:model_errors.size])
    return float(np.max(gap) / abs(step) * 100)


# Figures of a record

# A 64-cycle window whose ring gains more than RATIO_SLIP cycles more or less than the programmed ratio
# asks for does not count towards lock. The ring's phase over 4096 cycles reads the ratio to about
# 5/65536 with the phase error's own wander, so RATIO_TOLERANCE sits well above that and far below
# the 4096/65536 of a channel run at another fraction, as the old near-integer rule did.
RATIO_SLIP = 1.0
RATIO_TOLERANCE = 16 / 65536

# The gain is fitted where the residue spans at least this share of a period, else read from the weights
GAIN_SPAN = 0.25

# The modulator scales the residue by the gain in use (LSB per period, 8 fraction bits): CAL_GAIN's
# measured gain when its bit 16 is set, else gain_init, which the logic falls back on
GAIN_WORD = CAL_GAIN

# The LMS keeps each stage weight between a quarter and four times its binary weight
WEIGHT_LIMITS = (0.25, 4.0)
DITHER_STEPS = 16
RESIDUE_STEPS = 1024


class NarrowResidue(EdgeError):
    pass


def settled_windows(error, cycles=SETTLED_CYCLES):
    """Mean abs phase error of every run of `cycles` consecutive cycles, NaN where a cycle has no pair."""
    error = np.asarray(error, dtype=float)
    if error.ndim != 1 or error.size < cycles:
        raise EdgeError(f"phase-error record of {error.size} cycles is shorter than one window of {cycles}")
    magnitude = np.abs(error)
    sums = np.convolve(np.nan_to_num(magnitude, nan=np.inf), np.ones(cycles), mode="valid")
    return sums / cycles


def lock_time(time_s, error, start, released, limit=SETTLED_ERROR, cycles=SETTLED_CYCLES, on_ratio=None):
    """Time from start to the end of the first window of `cycles` cycles after preset release
    whose mean abs phase error is under limit, or NaN if none is. on_ratio, when given, marks the
    windows in which the ring ran the programmed ratio, and only those count."""
    time_s = np.asarray(time_s, dtype=float)
    error = np.asarray(error, dtype=float)
    released = np.asarray(released, dtype=bool)
    if time_s.shape != error.shape or time_s.shape != released.shape:
        raise EdgeError("time, phase error and release flags differ in length")
    if not np.all(np.diff(time_s) > 0):
        raise EdgeError("reference times are not increasing")
    means = settled_windows(error, cycles)
    window_released = np.convolve(released.astype(float), np.ones(cycles), mode="valid") == cycles
    if on_ratio is None:
        on_ratio = np.ones(means.size, dtype=bool)
    on_ratio = np.asarray(on_ratio, dtype=bool)
    if on_ratio.shape != means.shape:
        raise EdgeError(f"{on_ratio.size} ratio flags against {means.size} windows")
    good = np.flatnonzero((means < limit) & window_released & on_ratio & (time_s[:means.size] >= start))
    if good.size == 0:
        return math.nan
    return time_s[good[0] + cycles - 1] - start


def ratio_windows(record, cycles=SETTLED_CYCLES, slip=RATIO_SLIP):
    """For each window of `cycles` cycles, whether the ring gained the programmed ratio's cycles in it to
    within slip ring cycles. A channel run 4096/65536 away slips 3.9 cycles in 64."""
    phase = np.asarray(record.cycles, dtype=float)
    ratio = np.asarray(record.ratio, dtype=float)
    if phase.shape != ratio.shape or phase.size < cycles:
        raise EdgeError(f"{record.name}: {phase.size} cycles of phase against {ratio.size} ratios")
    wanted = np.concatenate(([0.0], np.cumsum(ratio[:-1])))
    gained = phase[cycles - 1:] - phase[:phase.size - cycles + 1]
    expected = wanted[cycles - 1:] - wanted[:wanted.size - cycles + 1]
    return np.abs(gained - expected) < slip


def lock_time_us(record):
    """Cold start: enable to a 64-cycle mean abs phase error under 20 ps with the ring on the programmed
    ratio, search and trim included."""
    if not math.isfinite(record.enable_time):
        raise EdgeError(f"{record.name}: the enable write never happened")
    return lock_time(record.time, record.phase_error, record.enable_time, record.preset == 0,
                     on_ratio=ratio_windows(record)) * 1e6


def residues(p, ratio):
    """Accumulator residue of each cycle, rebuilt from the carries in p.

    A ratio just under an integer can arrive as that integer, so the moduli n_int - 1 and n_int are
    taken as well as n_int and n_int + 1.
    """
    p = np.asarray(p, dtype=float)
    ratio = np.asarray(ratio, dtype=float)
    n_int = np.floor(ratio)
    fraction = ratio - n_int
    carries = p + 16 - n_int
    if np.any((carries != -1) & (carries != 0) & (carries != 1)) or np.ptp(carries) > 1:
        raise EdgeError("p holds moduli other than two neighbours from n_int - 1 to n_int + 1")
    drift = np.cumsum(fraction - carries)
    return drift - np.floor(drift.min() * 65536) / 65536


def running_ratio(record, cycles):
    """The ratio that the divider ran over the last cycles, from the ring's phase.

    It differs from the written one while the logic calibrates a near-integer channel at a
    fraction nearby, and it must agree with the carries in p. The phase reads the ratio to a few
    parts in 65536, so a reading within RATIO_TOLERANCE of the written ratio is taken as that ratio.
    Otherwise it is rounded to 1/65536.
    """
    phase = record.cycles[-cycles:]
    measured = (phase[-1] - phase[0]) / (cycles - 1)
    programmed = float(record.ratio[-1])
    if abs(measured - programmed) <= RATIO_TOLERANCE:
        ratio = programmed
    else:
        ratio = round(measured * 65536) / 65536
    carries = record.p[-cycles:] + 16 - math.floor(ratio)
    if abs(carries.mean() - (ratio - math.floor(ratio))) > 2 / cycles:
        raise EdgeError(f"{record.name}: the ring's ratio {ratio:.5f} and the carries in p disagree, "
                        "so the loop is not locked in the window")
    return ratio


def gain_window(record, parameters, cycles=4096):
    """The DTC's delay of each of the last cycles and the delay that cancels its residue, (1 - r) Tvco."""
    if record.time.size < cycles + 1:
        raise EdgeError(f"{record.name}: {record.time.size} cycles, fewer than the {cycles} that the gain is fitted on")
    if np.ptp(record.ratio[-cycles:]) != 0:
        raise EdgeError(f"{record.name}: the ratio changed inside the gain window")
    ratio = running_ratio(record, cycles)
    period = parameters.reference_period / ratio
    delay = np.array([parameters.dtc(code) for code in record.code[-cycles:].astype(int)])
    wanted = (1 - residues(record.p[-cycles:], np.full(cycles, ratio))) * period
    if np.ptp(wanted) < GAIN_SPAN * period:
        raise NarrowResidue(f"{record.name}: the residue spans {np.ptp(wanted) / period:.3f} of a period, "
                            f"too little to fit a gain")
    return wanted, delay


def dtc_gain(record, parameters, cycles=4096):
    """Least-squares slope of the DTC's delay against the delay that cancels the residue. Where the
    residue spans too little of a period, the slope comes from the stage weights instead."""
    try:
        wanted, delay = gain_window(record, parameters, cycles)
    except NarrowResidue:
        return record_weights_gain(record, parameters, cycles)
    return np.polyfit(wanted, delay, 1)[0]


def gain_source(record, parameters, cycles=4096):
    """'fit' where dtc_gain fits the record's own codes, 'weights' where it reads the stage weights."""
    try:
        gain_window(record, parameters, cycles)
    except NarrowResidue:
        return "weights"
    return "fit"


def stage_weights(record):
    """The DTC stage weights in nominal LSB from the last read of the gains registers, stage 0 first."""
    weights = []
    for address in range(GAINS, GAINS + 4):
        word = record.last(address)
        weights += [(word & 0xFFFF) / 256, (word >> 16 & 0xFFFF) / 256]
    low, high = WEIGHT_LIMITS
    for stage, weight in enumerate(weights):
        if not low * 2 ** stage <= weight <= high * 2 ** stage:
            raise EdgeError(f"{record.name}: stage {stage} weight {weight:g} LSB lies outside the LMS's limits")
    return weights


def weights_gain(parameters, weights, word, ratio):
    """DTC gain against the ideal that the modulator's codes give with these stage weights and gain word.

    The residue is swept over a whole period and the dither over one LSB, each code is built MSB first
    as the modulator builds it, and the slope of its delay against (1 - r) Tvco is returned. The lift
    moves every code by the same amount on average and is left out.
    """
    if len(weights) != 8 or not all(weight > 0 for weight in weights):
        raise EdgeError(f"stage weights {weights} are not eight positive values")
    if not 0 < word < 65536:
        raise EdgeError(f"gain word {word} is outside its 16 bits")
    period = parameters.reference_period / ratio
    residue = (np.arange(RESIDUE_STEPS) + 0.5) / RESIDUE_STEPS
    delay = np.zeros(RESIDUE_STEPS)
    for dither in (np.arange(DITHER_STEPS) + 0.5) / DITHER_STEPS:
        remaining = word / 256 * (1 - residue) + dither
        code = np.zeros(RESIDUE_STEPS, dtype=int)
        for stage in range(7, -1, -1):
            taken = remaining >= weights[stage]
            code |= taken.astype(int) << stage
            remaining = np.where(taken, remaining - weights[stage], remaining)
        delay += np.array([parameters.dtc(int(value)) for value in code]) / DITHER_STEPS
    return float(np.polyfit((1 - residue) * period, delay, 1)[0])


def gain_in_use(record):
    """The modulator's gain word from the last reads of CAL_GAIN and, when bit 16 is clear, of GAIN_INIT."""
    word = record.last(GAIN_WORD)
    if word >> 17:
        raise EdgeError(f"{record.name}: CAL_GAIN reads {word:#x}, with bits above 16 set")
    if word & CAL_VALID:
        return word & 0xFFFF
    return record.last(GAIN_INIT) & 0xFFFF


def gain_measured(record):
    """Whether the modulator uses the foreground measurement rather than gain_init."""
    return bool(record.last(GAIN_WORD) & CAL_VALID)


def record_weights_gain(record, parameters, cycles=4096):
    """weights_gain from a record's last reads of the gains registers and of the gain in use, at the ratio
    that the ring ran over its last cycles."""
    if record.time.size < cycles + 1:
        raise EdgeError(f"{record.name}: {record.time.size} cycles, fewer than the {cycles} the ratio is read on")
    return weights_gain(parameters, stage_weights(record), gain_in_use(record), running_ratio(record, cycles))


def residue_time_error(record, parameters, cycles=4096):
    """Each cycle's DTC delay less the straight line that dtc_gain fits (s): the time error that the
    requantisation's dither and the LMS's lift add on purpose, with the codes' rounding and the table's bends."""
    wanted, delay = gain_window(record, parameters, cycles)
    return delay - np.polyval(np.polyfit(wanted, delay, 1), wanted)


def lms_error_pct(record, parameters, cycles=4096):
    """DTC gain error against the ideal at the end of the record, in percent."""
    return (dtc_gain(record, parameters, cycles) - 1) * 100


def paused(frac):
    """Whether the LMS pauses on a fraction as the logic does: frac[15:10] all 0 or all 1, frac not 0."""
    return frac != 0 and (frac >> 10 == 0 or frac >> 10 == 0x3F)


def fundamental_hz(frac, reference_period=REFERENCE_PERIOD):
    """Frequency of a fraction's first spur: its distance from the nearest integer times fref."""
    return min(frac, 65536 - frac) / 65536 / reference_period


def spur_dbc(time_error, f0, lowest_bin=8):
    """Worst tone of a time-error sequence sampled once a reference cycle, in dBc at the carrier f0.

    A sinusoidal time error of amplitude A phase-modulates the carrier by beta = 2 pi f0 A, and each
    sideband then stands at beta / 2 against it: spur_dbc = 20 log10(2 pi f0 A / 2). A Hann window,
    read on a grid SPUR_PADDING times finer than the bins, keeps A within about 0.05 dB wherever the
    tone falls. Its main lobe is four bins wide, so the harmonics of a sawtooth three bins apart still
    read apart, which a flat-top window's ten did not. Peaks below lowest_bin hold what is left of
    the removed mean and trend and are left out.
    """
    x = np.asarray(time_error, dtype=float)
    if x.ndim != 1 or x.size < 1024:
        raise EdgeError(f"time-error record of {x.size} samples is too short for a spur (at least 1024)")
    if not np.all(np.isfinite(x)):
        raise EdgeError("time-error record holds non-finite values")
    if not (np.isfinite(f0) and f0 > 0):
        raise EdgeError(f"carrier frequency {f0} is not positive")
    n = np.arange(x.size)
    x = x - np.polyval(np.polyfit(n, x, 1), n)
    window = 0.5 - 0.5 * np.cos(2 * np.pi * n / x.size)
    spectrum = np.abs(np.fft.rfft(x * window, SPUR_PADDING * x.size)) * 2 / window.sum()

    # Only peaks count. A wander under the lowest bin leaks into it as a falling flank, which is no tone.
    index = np.arange(max(lowest_bin * SPUR_PADDING, 1), spectrum.size)
    after = np.append(spectrum[index[:-1] + 1], 0.0)
    peaks = index[(spectrum[index] >= spectrum[index - 1]) & (spectrum[index] >= after)]
    if peaks.size == 0 or spectrum[peaks].max() <= 0:
        return -math.inf
    amplitude = spectrum[peaks].max()
    return 20 * math.log10(math.pi * f0 * amplitude)


def output_time_error(record, cycles):
    """Time error of the ring's output at the last `cycles` reference edges (s), from its phase there."""
    if record.time.size < cycles:
        raise EdgeError(f"{record.name}: {record.time.size} cycles, fewer than the {cycles} of the spur window")
    ratio = record.ratio[-cycles:]
    if np.ptp(ratio) != 0:
        raise EdgeError(f"{record.name}: the ratio changed inside the spur window")
    phase = record.cycles[-cycles:]
    f0 = ratio[0] / record.parameters.get("reference_period", REFERENCE_PERIOD)
    drift = phase - phase[0] - ratio[0] * np.arange(cycles)
    return -drift / f0, f0


def record_spur_dbc(record, cycles=8192, lowest_bin=SPUR_LOWEST_BIN):
    """Worst fractional spur of the output over the last `cycles` reference cycles, once the loop runs the
    programmed ratio there (a near-integer channel is first calibrated at a fraction nearby)."""
    ratio = running_ratio(record, cycles)
    if ratio != record.ratio[-1]:
        raise EdgeError(f"{record.name}: the ring ran {ratio:.5f} in the spur window, not the programmed "
                        f"{record.ratio[-1]:.5f}")
    error, f0 = output_time_error(record, cycles)
    return spur_dbc(error, f0, lowest_bin)


def monitor_figures(record, mon_length=4096):
    """monitor_error_pct, monitor_false_flags and the number of readings, over readings wholly in lock.

    The monitor counts divider edges over mon_length reference cycles, so the true reading is
    mon_length times the divider's frequency over the reference's, taken here from the ring's phase.
    A poll shows a reading whose window began at most two windows and one poll before it.
    """
    locked = np.flatnonzero(record.lock > 0)
    if locked.size == 0:
        raise EdgeError(f"{record.name}: lock never asserted, so the monitor has no reading in lock")
    reference = record.parameters.get("reference_period", REFERENCE_PERIOD)
    poll = record.scenario["poll_interval"]
    span = mon_length * reference
    first = record.time[locked[0]] + 2 * span + 2 * poll
    times, counts = record.read_values(MON_COUNT)
    status_times, status = record.read_values(STATUS)
    keep = times >= first
    if not keep.any():
        raise EdgeError(f"{record.name}: no monitor reading fell wholly in lock")

    inside = record.time >= first - 2 * span
    cycles, ratio = record.cycles[inside], record.ratio[inside]
    if np.ptp(ratio) != 0:
        raise EdgeError(f"{record.name}: the ratio changed while the monitor read")
    true = mon_length * (cycles[-1] - cycles[0]) / ratio[0] / (cycles.size - 1)
    error = float(np.max(np.abs(counts[keep] - true)) / true * 100)

    flagged = (status[status_times >= first] & MON_FLAG) != 0
    runs = np.diff(np.concatenate(([0], flagged.astype(int), [0])))
    lengths = np.flatnonzero(runs == -1) - np.flatnonzero(runs == 1)
    flags = int(sum(math.ceil(length * poll / span) for length in lengths))
    readings = int((times[keep][-1] - first) // span) + 1
    return error, flags, readings


def open_monitor_error(record, mon_length=4096, settled=1e-4):
    """monitor_error_pct and the number of readings with the loop open: preset holding ctrl at vmid high
    and the band forced, against the divider's rate over that stretch from the ring's own phase.

    A poll shows the last window that ended, which may have begun up to two windows before it, so
    only polls at least two windows after ctrl has settled (within settled volts of its last value in
    the stretch) are kept. Returns the error, the true count and the number of polls kept.
    """
    held = (record.preset > 0) & (record.vstep > 0)
    if not held.any():
        raise EdgeError(f"{record.name}: preset never held ctrl at vmid high")
    last = np.flatnonzero(held)[-1]
    first = last
    while first > 0 and held[first - 1]:
        first -= 1
    final = record.ctrl[last]
    steady = np.flatnonzero(np.abs(record.ctrl[first:last + 1] - final) > settled)
    begin = first + (steady[-1] + 1 if steady.size else 0)
    if last - begin < mon_length:
        raise EdgeError(f"{record.name}: ctrl held still for {last - begin} cycles, less than one window")
    moduli = 16 + record.p[begin:last + 1]
    if np.ptp(moduli) != 0 or np.ptp(record.band[begin:last + 1]) != 0:
        raise EdgeError(f"{record.name}: the modulus or band changed with the loop open")
    true = mon_length * (record.cycles[last] - record.cycles[begin]) / moduli[0] / (last - begin)

    reference = record.parameters.get("reference_period", REFERENCE_PERIOD)
    times, counts = record.read_values(MON_COUNT)
    keep = (times - 2 * mon_length * reference >= record.time[begin]) & (times <= record.time[last])
    if not keep.any():
        raise EdgeError(f"{record.name}: no monitor reading fell wholly in the held stretch")
    return float(np.max(np.abs(counts[keep] - true)) / true * 100), float(true), int(keep.sum())


# Plans the model bench calls

def cold_start_scenario(n_int, frac, duration, name="cold_start", registers=None):
    """Reset, the channel's registers, enable, then duration more, with mon_count polled beside status and settings.

    The monitor's window is 4096 +- 2 divider edges, the specification's 0.05% of the reading.
    """
    settings = {N_INT: n_int, FRAC: frac, MON_LENGTH: 4096, MON_LOW: 4094, MON_HIGH: 4098}
    settings.update(registers or {})
    scenario = Scenario(name=name, registers=settings, poll_addresses=[STATUS, SETTINGS, MON_COUNT])
    scenario.duration = scenario.enable_at + duration
    final = scenario.duration - 0.4e-6
    scenario.reads = [(final, address) for address in (TRIM_COUNTS, GAINS, GAINS + 1, GAINS + 2, GAINS + 3,
                                                       CAL_GAIN, CAL_COUNTS)]
    return scenario


def open_monitor_scenario(n_int, band, name=None):
    """Band forced and the trim held at vmid high for three monitor windows, with mon_count polled."""
    settings = {N_INT: n_int, FRAC: 0, FORCE: band, TRIM_WAIT: 3 * 4096 + 512,
                MON_LENGTH: 4096, MON_LOW: 0, MON_HIGH: 0xFFFFF}
    scenario = Scenario(name=name or f"monitor_open_{band}", registers=settings, control=ENABLE | BAND_FORCE,
                        poll_addresses=[STATUS, MON_COUNT])

    # Bias wait, the trim's settling and count at vmid low, then the held stretch
    scenario.duration = scenario.enable_at + (256 + 16 + 512 + 3 * 4096 + 256) * REFERENCE_PERIOD
    return scenario


def open_monitor(parameters, n_int, band, folder=None, runner=None):
    """Open-loop monitor error (%) at one forced band, with the ring's divided rate over 4096 cycles."""
    record = run(parameters, open_monitor_scenario(n_int, band), folder, runner)
    error, true, polls = open_monitor_error(record)
    return {"monitor_error_pct": error, "true_count": true, "polls": polls, "cpu_seconds": float(record.cpu_seconds),
            "unknowns": int(record.unknowns)}


def figures(parameters, n_int=23, frac=19661, folder=None, runner=None, registers=None):
    """One cold start with LMS through the spur window: lock_time_us, lms_error_pct, spur_dbc, monitor figures, CPU seconds.

    registers ({address: value}) are written before enable, e.g. {GAIN_INIT: ...} for a corner's DTC.
    """
    record = run(parameters, cold_start_scenario(n_int, frac, SPUR_RUN, registers=registers), folder, runner)
    error, flags, readings = monitor_figures(record)
    return {"lock_time_us": float(lock_time_us(record)),
            "lms_error_pct": float(lms_error_pct(record, parameters)),
            "spur_dbc": float(record_spur_dbc(record, SPUR_CYCLES)),
            "residue_rms": float(np.std(residue_time_error(record, parameters))),
            "monitor_error_pct": float(error),
            "monitor_false_flags": int(flags),
            "monitor_readings": int(readings),
            "cpu_seconds": float(record.cpu_seconds),
            "unknowns": int(record.unknowns)}


def channel_figures(parameters, n_int, frac, folder=None, runner=None, registers=None, duration=None):
    """Cold start on one channel of the spur set, through its spur window: lock time, the DTC gain's error
    against the ideal and where it was read (fit or weights), the spur, and the run's CPU seconds.

    A channel on which the LMS pauses runs only to lock and one window. The first tone of a fraction
    under the window's lowest bin (1 - 2^-16 puts it at 3.8 kHz) cannot be read there, so for such a
    channel the sawtooth that its gain error e leaves, 20 log10(e) dBc, stands in where it is larger.
    """
    if duration is None:
        duration = SPUR_PAUSED_RUN if paused(frac) else SPUR_RUN
    scenario = cold_start_scenario(n_int, frac, duration, name=f"spur_{n_int}_{frac}", registers=registers)
    scenario.reads.append((scenario.duration - 0.4e-6, GAIN_INIT))
    record = run(parameters, scenario, folder, runner)
    if not np.all(record.lock[-SPUR_CYCLES:] > 0):
        raise EdgeError(f"{record.name}: lock is not asserted through the spur window")

    gain = dtc_gain(record, parameters)
    measured = record_spur_dbc(record, SPUR_CYCLES)
    period = parameters.reference_period
    resolved = fundamental_hz(frac, period) * SPUR_CYCLES * period >= SPUR_LOWEST_BIN
    spur = measured
    if not resolved and gain != 1:
        spur = max(measured, 20 * math.log10(abs(gain - 1)))
    return {"lock_time_us": float(lock_time_us(record)), "gain_error_pct": float((gain - 1) * 100),
            "gain_source": gain_source(record, parameters), "paused": paused(frac),
            "gain_measured": gain_measured(record), "gain_word": gain_in_use(record),
            "spur_dbc": float(spur), "spur_window_dbc": float(measured), "resolved": bool(resolved),
            "cpu_seconds": float(record.cpu_seconds), "unknowns": int(record.unknowns)}


def channel_lock(parameters, n_int, frac=0, folder=None, runner=None, duration=25e-6, registers=None):
    """Cold start on one channel: band, coarse step and icp that the logic chose, ctrl at lock and the lock time."""
    scenario = cold_start_scenario(n_int, frac, duration, name=f"channel_{n_int}_{frac}", registers=registers)
    record = run(parameters, scenario, folder, runner)
    settings = record.last(SETTINGS)
    tail = slice(-256, None)
    return {"band": settings & 15, "icp": settings >> 4 & 15, "step": settings_step(settings),
            "ctrl": float(np.mean(record.ctrl[tail])),
            "lock": bool(record.lock[-1]),
            "lock_time_us": float(lock_time_us(record)),
            "status": record.last(STATUS),
            "cpu_seconds": float(record.cpu_seconds)}
