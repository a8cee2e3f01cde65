import argparse
import sys
from dataclasses import dataclass

import numpy as np

from slimcopy import extract
from slimcopy.errors import ExtractError, SignalError

PIN = "v(iout)"
LEVELS = (-20e-6, 0.0, 20e-6)  # A, held input levels the bench must cover
LEVEL_TOLERANCE = 1e-6  # A
SPAN = 0.6  # V, pin range each level must cover
SPAN_TOLERANCE = 1e-3  # V
STEP_LIMIT = 0.05  # V, widest pin step that a slope may span
SAME_PIN = 1e-3  # V, windows closer than this are one pin step
SETTLE = 1  # windows dropped after each level change


@dataclass
class Sweep:
    level: float  # A, held input
    pins: np.ndarray  # V, one per pin step
    outputs: np.ndarray  # A


def pin_samples(plot, offset=3e-9):
    samples = extract.held_samples(plot, offset)
    time = plot.data[:, 0].real
    pins = plot.vector(PIN).real
    if not np.all(np.isfinite(pins)):
        raise SignalError(f"{PIN} holds non-finite values")
    return samples, np.interp(samples.instants, time, pins)


def split_levels(samples, pins, settle=SETTLE):
    # Output window n holds the input of window n-1.
    levels = samples.inputs[:-1]
    outputs = samples.outputs[1:]
    pins = pins[1:]

    groups = []
    start = 0
    for index in range(1, len(levels) + 1):
        if index == len(levels) or abs(levels[index] - levels[start]) > LEVEL_TOLERANCE:
            groups.append(slice(start, index))
            start = index

    sweeps = []
    for group in groups:
        window_pins = pins[group][settle:]
        window_outputs = outputs[group][settle:]

        # A run of windows on one pin value counts once, by its last and most settled window.
        last = np.append(np.abs(np.diff(window_pins)) > SAME_PIN, True) if len(window_pins) else []
        if np.count_nonzero(last) < 2:
            continue
        sweeps.append(
            Sweep(
                level=extract.mean(levels[group]),
                pins=window_pins[last],
                outputs=window_outputs[last],
            )
        )
    return sweeps


def check_sweep(sweep):
    label = f"the {sweep.level * 1e6:.3g} uA level"
    if len(sweep.pins) < 2:
        raise SignalError(f"{label} has one pin value only")
    steps = np.abs(np.diff(sweep.pins))
    if np.max(steps) > STEP_LIMIT + SAME_PIN:
        raise SignalError(f"{label} has a pin step of {np.max(steps) * 1e3:.4g} mV, wider than {STEP_LIMIT * 1e3:.3g} mV")
    span = np.ptp(sweep.pins)
    if span < SPAN - SPAN_TOLERANCE:
        raise SignalError(f"{label} covers {span * 1e3:.4g} mV of pin voltage, not {SPAN * 1e3:.3g} mV")


def pick_sweeps(sweeps, levels=LEVELS):
    chosen = []
    for level in levels:
        matches = [sweep for sweep in sweeps if abs(sweep.level - level) <= LEVEL_TOLERANCE]
        if not matches:
            found = ", ".join(f"{sweep.level * 1e6:.3g}" for sweep in sweeps) or "none"
            raise SignalError(f"no pin sweep holds {level * 1e6:.3g} uA (levels found: {found} uA)")
        chosen.append(max(matches, key=lambda sweep: np.ptp(sweep.pins)))
    return chosen


def vout_figures(sweeps, levels=LEVELS):
    chosen = pick_sweeps(sweeps, levels)
    for sweep in chosen:
        check_sweep(sweep)

    worst = None
    fits = []
    for sweep in chosen:
        slopes = np.diff(sweep.outputs) / np.diff(sweep.pins)
        step = int(np.argmax(np.abs(slopes)))
        if worst is None or abs(slopes[step]) > abs(worst[0]):
            middle = (sweep.pins[step] + sweep.pins[step + 1]) / 2
            worst = (slopes[step], sweep.level, middle)
        fits.append(np.polyfit(sweep.pins, sweep.outputs, 1)[0])

    slope, level, pin = worst
    return {
        "sensitivity_na_per_mv": abs(slope) * 1e6,
        "worst_slope_na_per_mv": slope * 1e6,
        "worst_level_ua": level * 1e6,
        "worst_pin_v": pin,
        "fit_na_per_mv": extract.worst(fits) * 1e6,
    }


def extract_vout(path, offset=3e-9, settle=SETTLE, plot=None):
    samples, pins = pin_samples(extract.load_plot(path, plot), offset)
    return vout_figures(split_levels(samples, pins, settle))


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m slimcopy.vout",
        description="Output-voltage sensitivity of the held current, from adjacent pin steps at each held level.",
    )
    parser.add_argument("rawfile")
    parser.add_argument("--settle", type=int, default=SETTLE, help=f"windows dropped after a level change (default {SETTLE})")
    parser.add_argument(
        "--offset-ns", type=float, default=3.0, help="sampling instant ahead of the phi1 falling edge (default 3)"
    )
    arguments = parser.parse_args(argv)

    try:
        if arguments.settle < 0:
            raise ExtractError(f"settle must not be negative, got {arguments.settle}")
        figures = extract_vout(arguments.rawfile, arguments.offset_ns * 1e-9, arguments.settle)
    except ExtractError as error:
        print(f"slimcopy.vout: error: {error}", file=sys.stderr)
        return 2

    sys.stdout.write(extract.format_figures(figures))
    return 0


if __name__ == "__main__":
    sys.exit(main())
