import json
import math
from dataclasses import asdict, dataclass, fields

import numpy as np
from numpy.polynomial import Polynomial

from slimcopy.errors import SignalError

FIT_DEGREE = 4  # through nine block levels
ZERO_INPUT = 0.5e-6  # A, as the copy bench


@dataclass
class CellParameters:
    """One memory cell with its I0 source, at the block levels of tracked input current x."""

    corner: str
    levels_a: list  # x, net current into the bus at the end of track
    track_v: list  # bus voltage at the end of track
    feedthrough_a: list  # held error e with the hold node at the track voltage
    t5_a: list  # part of e from T5's charge on C4
    switch_a: list  # part of e from the track switch at equal bus voltage
    conductance_s: list  # de/dV of the hold node
    source_s: list  # part of it from the I0 source
    coupling_s: list  # part of it through the bus-to-gate coupling
    noise_master_a: list  # rms frozen noise of the held current, estimate from .noise
    noise_slave_a: list
    supply_cos: list  # held error per volt of a supply sine A sin(psi), psi at the track rising edge
    supply_sin: list
    ripple_hz: float
    clock_s: float

    def check(self):
        count = len(self.levels_a)
        if count < 3:
            raise SignalError(f"the cell is described at {count} levels, at least 3 are needed")
        for field in fields(self):
            value = getattr(self, field.name)
            if isinstance(value, list):
                if len(value) != count:
                    raise SignalError(f"{field.name} holds {len(value)} values for {count} levels")
                if not all(isinstance(item, (int, float)) and math.isfinite(item) for item in value):
                    raise SignalError(f"{field.name} holds a value that is not a finite number")
        if np.any(np.diff(self.levels_a) <= 0):
            raise SignalError("the levels must rise")
        if not (self.ripple_hz > 0 and self.clock_s > 0):
            raise SignalError("the ripple frequency and the clock period must be positive")
        if min(self.noise_master_a + self.noise_slave_a) < 0:
            raise SignalError("a noise level is negative")
        return self


def save_parameters(parameters, path):
    with open(path, "w") as stream:
        json.dump(asdict(parameters), stream, indent=1)


def load_parameters(path):
    try:
        with open(path) as stream:
            values = json.load(stream)
    except json.JSONDecodeError as error:
        raise SignalError(f"{path}: not a parameter file ({error})") from None
    names = {field.name for field in fields(CellParameters)}
    if not isinstance(values, dict) or set(values) != names:
        got = set(values) if isinstance(values, dict) else set()
        raise SignalError(f"{path}: missing {sorted(names - got)}, unknown {sorted(got - names)}")
    return CellParameters(**values).check()


def fit(levels, values):
    degree = min(FIT_DEGREE, len(levels) - 1)
    return Polynomial.fit(np.asarray(levels) * 1e6, values, degree)


class CellModel:
    """Held error of one cell, e(x, v) = eps(x) + g(x) (v - V_t(x)).

    x is the current tracked into the bus and v the hold node beyond the switch that
    the cell drives in hold. The cell then delivers -(x + e)."""

    def __init__(self, parameters):
        self.parameters = parameters.check()
        levels = parameters.levels_a
        self.track_v = fit(levels, parameters.track_v)
        self.feedthrough = fit(levels, parameters.feedthrough_a)
        self.conductance = fit(levels, parameters.conductance_s)
        self.supply = (fit(levels, parameters.supply_cos), fit(levels, parameters.supply_sin))
        self.noise = {
            "master": fit(levels, parameters.noise_master_a),
            "slave": fit(levels, parameters.noise_slave_a),
        }

    def error(self, x, hold_v):
        scaled = np.asarray(x) * 1e6
        return self.feedthrough(scaled) + self.conductance(scaled) * (hold_v - self.track_v(scaled))

    def supply_error(self, x, amplitude_v, phase_rad):
        # phase_rad is the supply sine's phase at the cell's track rising edge
        scaled = np.asarray(x) * 1e6
        cosine, sine = self.supply
        return amplitude_v * (cosine(scaled) * np.cos(phase_rad) + sine(scaled) * np.sin(phase_rad))

    def deliver(self, x, role, noise=None, supply=0.0):
        # The hold node is the bus of the cell that takes the delivered current in track,
        # so its voltage is V_t of that current. Two passes settle the implicit loop.
        delivered = -np.asarray(x, dtype=float)
        for _ in range(2):
            held = self.error(x, self.track_v(delivered * 1e6)) + supply
            delivered = -(x + held)
        if noise is not None:
            delivered = delivered + noise * self.noise[role](np.asarray(x) * 1e6)
        return delivered


class StageModel:
    """Master then slave, so out[n] = in[n-1] + e_m - e_s: constant parts cancel, slopes add."""

    def __init__(self, parameters):
        self.cell = CellModel(parameters)
        self.parameters = parameters

    def run(self, inputs, seed=None, ripple_v=0.0, ripple_phase_deg=0.0):
        # inputs[n] is tracked in phi1 of period n and out[n] is read in phi1 of period n + 1
        inputs = np.asarray(inputs, dtype=float)
        count = len(inputs)
        noise_m = noise_s = None
        if seed is not None:
            generator = np.random.default_rng(seed)
            noise_m, noise_s = generator.standard_normal((2, count))

        supply_m = supply_s = 0.0
        if ripple_v:
            period = self.parameters.clock_s
            turn = 2 * math.pi * self.parameters.ripple_hz
            phase_m = math.radians(ripple_phase_deg) + turn * period * np.arange(count)
            supply_m = self.cell.supply_error(inputs, ripple_v, phase_m)
            supply_s = self.cell.supply_error(-inputs, ripple_v, phase_m + turn * period / 2)

        master = self.cell.deliver(inputs, "master", noise_m, supply_m)
        return self.cell.deliver(master, "slave", noise_s, supply_s)


# FIGURES

def signal_errors(inputs, outputs):
    # The zero-input offset is removed as on the copy bench
    inputs, outputs = np.asarray(inputs, dtype=float), np.asarray(outputs, dtype=float)
    if inputs.shape != outputs.shape or inputs.size == 0:
        raise SignalError(f"{inputs.size} inputs against {outputs.size} outputs")
    errors = outputs - inputs
    zero = np.abs(inputs) < ZERO_INPUT
    if not zero.any():
        raise SignalError(f"no input below {ZERO_INPUT * 1e6:.3g} uA, so the zero-input offset is unknown")
    return errors - math.fsum(errors[zero]) / int(zero.sum())


def agreement(inputs, transistor_outputs, model_outputs):
    difference = signal_errors(inputs, model_outputs) - signal_errors(inputs, transistor_outputs)
    return float(np.max(np.abs(difference)))


def stage_figures(model, full_scale=20e-6):
    levels = np.linspace(-full_scale, full_scale, 41)  # 1 uA apart, so only the middle one reads as zero input
    outputs = model.run(levels)
    errors = signal_errors(levels, outputs)
    slope = np.polyfit(levels, outputs - levels, 1)[0]
    offset = float(outputs[20] - levels[20])

    # As the sine bench, only the mean error is removed
    sine = full_scale * np.sin(2 * np.pi * np.arange(64) / 64 + 0.1)
    sine_errors = model.run(sine) - sine
    sine_error = np.max(np.abs(sine_errors - math.fsum(sine_errors) / len(sine_errors)))

    cell = model.cell
    scaled = np.array([-full_scale, 0.0, full_scale]) * 1e6
    pin_slope = np.max(np.abs(cell.conductance(scaled)))

    sigma = [math.hypot(cell.noise["master"](x), cell.noise["slave"](-x)) for x in scaled]
    turn = 2 * math.pi * model.parameters.ripple_hz * model.parameters.clock_s
    ripple = 0.0
    for x in (-full_scale, 0.0, full_scale):
        for start in np.radians(np.arange(0, 360, 15)):
            # Held error of both cells for a 100 mV sine, against the clean supply
            master = cell.supply_error(x, 0.1, start)
            slave = cell.supply_error(-x, 0.1, start + turn / 2)
            ripple = max(ripple, abs(master - slave))
    return {
        "copy_error_na": float(np.max(np.abs(errors))) * 1e9,
        "sine_error_na": float(sine_error) * 1e9,
        "gain_error_pct": float(slope) * 100,
        "offset_na": offset * 1e9,
        "vout_na_per_mv": float(pin_slope) * 1e6,
        "noise_na": max(sigma) * 1e9,
        "ripple_na": ripple * 1e9,
    }
