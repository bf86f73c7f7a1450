"""Edge-by-edge settling after a phase step, with an ideal modulator, for comparison with the loop bench."""

from dataclasses import dataclass

import numpy as np

from model.loop import FREF, Filter

PERIOD = 1 / FREF
SUBSTEPS = 64


class SettlingError(ValueError):
    pass


@dataclass
class Preset:
    """The loop bench's starting point: ring tuning (cubic of Hz against ctrl), ctrl, pump current, filter,
    DTC delay at code 0 and LSB, DTC gain in codes per ring period, channel and the phase step. ripple,
    when given, starts C2 apart from C1.

    offset is the phase error at which the detector and pump put no net
    charge into the filter, and delay the time from the later of the two
    edges to the end of the pump's net charge."""
    tuning: np.ndarray
    control: float
    icp: float
    filter: Filter
    delay0: float
    lsb: float
    gain: float
    n_int: int
    frac: int
    step: float
    first_reference: float = 0.0
    ripple: float = None
    offset: float = 0.0
    delay: float = 0.0


class FilterState:
    """ctrl across C2 and the zero node across C1, advanced exactly between charge kicks."""

    def __init__(self, loop_filter, control):
        self.filter = loop_filter
        self.ripple = control
        self.integral = control
        self.time = 0.0

    @property
    def tau(self):
        c1, c2 = self.filter.c_integral, self.filter.c_ripple
        return self.filter.resistor * c1 * c2 / (c1 + c2)

    def at(self, time):
        """ctrl at a time at or after the state's own."""
        c1, c2 = self.filter.c_integral, self.filter.c_ripple
        mean = (c1 * self.integral + c2 * self.ripple) / (c1 + c2)
        difference = (self.ripple - self.integral) * np.exp(-(np.asarray(time) - self.time) / self.tau)
        return mean + difference * c1 / (c1 + c2), mean - difference * c2 / (c1 + c2)

    def advance(self, time):
        self.ripple, self.integral = (float(value) for value in self.at(time))
        self.time = time

    def kick(self, charge):
        self.ripple += charge / self.filter.c_ripple


def settle(preset, cycles):
    """Phase error t_fb - t_ref_d (s) at each of cycles reference edges, from the preset.

    The pump's charge, -Icp times the error less the offset, lands on C2
    at the end of its pulse. The ring's phase is integrated with the tuning
    at ctrl between kicks, and a divider edge falls when it has run 16 + p
    periods.
    """
    if cycles < 1:
        raise SettlingError(f"cycles must be at least 1, got {cycles}")
    references, moduli = [], []
    accumulator = 0
    for index in range(cycles):
        code = preset.gain * (1 - accumulator / 65536)
        references.append(preset.first_reference + index * PERIOD + preset.delay0 + code * preset.lsb)
        total = accumulator + preset.frac
        moduli.append(preset.n_int + (total >> 16))
        accumulator = total & 0xFFFF

    state = FilterState(preset.filter, preset.control)
    if preset.ripple is not None:
        state.ripple = preset.ripple
    feedback = references[0] + preset.step
    state.time = feedback
    errors = []
    pending = []
    for index in range(cycles):
        reference = references[index]
        error = feedback - reference
        errors.append(error)
        pending.append((max(reference, feedback) + preset.delay, -preset.icp * (error - preset.offset)))
        if index == cycles - 1:
            break
        feedback = next_edge(state, preset.tuning, feedback, moduli[index], pending)
        if not feedback < references[index + 1] + PERIOD / 2:
            raise SettlingError(f"divider edge {index + 1} falls half a period behind its reference")
    return np.array(errors)


def next_edge(state, tuning, start, modulus, pending):
    """Time at which the ring has run modulus periods after start, taking pending kicks as they fall."""
    phase, time = 0.0, start
    step = PERIOD / SUBSTEPS
    while True:
        stop = time + step
        due = [kick for kick in pending if kick[0] <= stop]
        if due:
            stop = max(min(kick[0] for kick in due), time)
        points = np.linspace(time, stop, 5)
        state.advance(time)
        frequency = np.polyval(tuning, state.at(points)[0])
        gained = (stop - time) * (frequency[0] + 4 * frequency[1] + 2 * frequency[2]
                                  + 4 * frequency[3] + frequency[4]) / 12
        if phase + gained >= modulus:
            rate = frequency[0] if gained == 0 else gained / (stop - time)
            return time + (modulus - phase) / rate
        phase += gained
        time = stop
        for kick in [kick for kick in pending if kick[0] <= time]:
            state.advance(kick[0])
            state.kick(kick[1])
            pending.remove(kick)
        if time - start > 4 * modulus * PERIOD:
            raise SettlingError("the ring ran four reference periods without finishing a divider cycle")


def step_error_pct(model_errors, measured_errors, step):
    """Largest gap between two phase-error trajectories over the model's length, as a share of the step."""
    model_errors = np.asarray(model_errors, dtype=float)
    measured_errors = np.asarray(measured_errors, dtype=float)
    if model_errors.ndim != 1 or model_errors.size < 2:
        raise SettlingError(f"model trajectory of {model_errors.size} cycles")
    if measured_errors.size < model_errors.size:
        raise SettlingError(f"measured trajectory of {measured_errors.size} cycles, "
                            f"the model's has {model_errors.size}")
    if not (np.all(np.isfinite(model_errors)) and np.all(np.isfinite(measured_errors))):
        raise SettlingError("a trajectory holds non-finite values")
    if not step:
        raise SettlingError("the step is zero")
    gap = np.abs(model_errors - measured_errors[:model_errors.size])
    return float(np.max(gap) / abs(step) * 100)

