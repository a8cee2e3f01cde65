import argparse
import math
import sys
from dataclasses import dataclass

import numpy as np

from slimcopy import clocks
from slimcopy.errors import ExtractError, SignalError
from slimcopy.rawfile import read_raw, transient_plot

ZERO_INPUT = 0.5e-6  # A, |in| below this counts as zero input on the copy bench
FULL_SCALE = 40e-6  # A, peak to peak
FULL_SCALE_SHARE = 0.9
SINE_PAIRS = 3
BUS_NODES = ("v(src)", "v(iin)", "v(xdut.bus2)", "v(iout)")
ZERO_WINDOW = 3  # last phi1 window at zero input on the direct bench
PHASE_END = 20e-9  # s, bus voltages are read this far ahead of each falling edge


@dataclass
class HeldSamples:
    instants: np.ndarray  # s
    inputs: np.ndarray  # A, i(viin) per phi1 window
    outputs: np.ndarray  # A, i(viout) per phi1 window


def load_plot(path, plot=None):
    return transient_plot(read_raw(path), plot)


def held_samples(plot, offset=3e-9, edge="fall"):
    # VECTORS
    if plot.points < 2:
        raise SignalError(f"plot '{plot.name}' holds {plot.points} points")
    time = plot.data[:, 0].real
    vectors = {
        "time": time,
        "v(phi1)": plot.vector("v(phi1)"),
        "v(phi2)": plot.vector("v(phi2)"),
        "i(viin)": plot.vector("i(viin)"),
        "i(viout)": plot.vector("i(viout)"),
    }
    for name, values in vectors.items():
        bad = ~np.isfinite(values)
        if bad.any():
            raise SignalError(f"{name} holds {int(bad.sum())} non-finite values (first at point {int(np.argmax(bad))})")
    if np.any(np.diff(time) < 0):
        raise SignalError("time does not increase monotonically")

    # WINDOWS
    inputs, outputs = vectors["i(viin)"], vectors["i(viout)"]
    windows1, windows2 = clocks.clock_windows(time, vectors["v(phi1)"], vectors["v(phi2)"])
    clocks.check_phases(time, (inputs, outputs), windows1, windows2)

    # HELD VALUES
    instants = clocks.sample_instants(windows1, offset, edge)
    return HeldSamples(
        instants=instants,
        inputs=np.interp(instants, time, inputs),
        outputs=np.interp(instants, time, outputs),
    )


def mean(values):
    # fsum is exactly rounded, so the mean does not depend on the window order
    return math.fsum(values) / len(values)


def worst(values):
    # A magnitude is returned, because a signed pick between +x and -x
    # would depend on which came first.
    return float(np.max(np.abs(values)))


def require_windows(samples, needed, bench, reason):
    count = len(samples.instants)
    if count < needed:
        raise SignalError(f"only {count} phi1 windows, the {bench} figures need {needed} ({reason})")


def delay_pairs(samples, skip):
    first = max(skip, 1)
    previous = samples.inputs[first - 1 : -1]
    current = samples.outputs[first:]
    return previous, current


def sine_figures(samples, skip=4):
    require_windows(samples, max(skip, 1) + SINE_PAIRS, "sine", f"{skip} skipped and {SINE_PAIRS} to fit")
    previous, current = delay_pairs(samples, skip)
    if np.ptp(previous) == 0:
        raise SignalError("the input does not vary, so no gain can be fitted")

    # The source stage shares the subcircuit under test, so a broken stage can
    # hand over a near-zero input and still copy it well.
    span = float(np.ptp(previous))
    if span < FULL_SCALE_SHARE * FULL_SCALE:
        raise SignalError(
            f"input samples span {span * 1e6:.3g} uA, a full-scale sine spans {FULL_SCALE * 1e6:.3g} uA"
        )

    errors = current - previous
    design = np.column_stack((previous, np.ones_like(previous)))
    (slope, intercept), *_ = np.linalg.lstsq(design, current, rcond=None)
    return {
        "error_na": worst(errors - mean(errors)) * 1e9,
        "gain_error_pct": float(slope - 1) * 100,
        "offset_na": float(intercept) * 1e9,
    }


def copy_figures(samples, skip=4):
    require_windows(samples, max(skip, 1) + 1, "copy", f"{skip} skipped")
    previous, current = delay_pairs(samples, skip)
    errors = current - previous

    zero_input = np.abs(previous) < ZERO_INPUT
    if not zero_input.any():
        raise SignalError(f"no window has an input below {ZERO_INPUT * 1e6:.3g} uA, so the zero-input offset is unknown")
    offset = mean(errors[zero_input])
    return {
        "error_na": worst(errors - offset) * 1e9,
        "offset_na": offset * 1e9,
    }


def offset_figures(samples, skip=4):
    first = max(len(samples.instants) // 2, skip, 1)
    require_windows(samples, first + 1, "offset", f"{skip} skipped")
    errors = samples.outputs[first:] - samples.inputs[first - 1 : -1]
    return {"offset_na": mean(errors) * 1e9}


def bus_figures(plot, zero_window=ZERO_WINDOW, before=PHASE_END):
    time = plot.data[:, 0].real
    voltages = {}
    for name in BUS_NODES:
        values = plot.vector(name).real
        if not np.isfinite(values).all():
            raise SignalError(f"{name} holds non-finite values")
        voltages[name] = values

    # PHASE ENDS
    windows1, windows2 = clocks.clock_windows(time, plot.vector("v(phi1)").real, plot.vector("v(phi2)").real)
    if len(windows1) < zero_window + 2:
        raise SignalError(f"only {len(windows1)} phi1 windows, the bus figures need {zero_window + 2}")
    reference_instant = windows1.fall[zero_window] - before
    if reference_instant <= windows1.rise[zero_window]:
        raise SignalError(f"phi1 window {zero_window} is shorter than {before * 1e9:.3g} ns")
    later = np.concatenate((windows1.fall[zero_window + 1 :], windows2.fall[windows2.fall > windows1.fall[zero_window]]))
    ends = later - before

    # DEVIATION FROM VBR
    # VBR is the input bus voltage at zero input, where both cells track I0.
    vbr = float(np.interp(reference_instant, time, voltages["v(iin)"]))
    deviation = max(worst(np.interp(ends, time, values) - vbr) for values in voltages.values())
    return {"vbr_v": vbr, "bus_deviation_v": deviation}


FIGURES = {
    "sine": sine_figures,
    "direct": sine_figures,
    "copy": copy_figures,
    "offset": offset_figures,
}
BUS_CHECKED = ("direct",)


def extract(bench, path, skip=4, offset=3e-9, plot=None, edge="fall"):
    if bench not in FIGURES:
        raise ExtractError(f"unknown bench {bench!r}, expected one of {', '.join(FIGURES)}")
    if skip < 0:
        raise ExtractError(f"skip must not be negative, got {skip}")
    waves = load_plot(path, plot)
    figures = FIGURES[bench](held_samples(waves, offset, edge), skip)
    if bench in BUS_CHECKED:
        figures |= bus_figures(waves)
    return figures


def format_figures(figures):
    return "".join(f"{name} = {value + 0.0:.6g}\n" for name, value in figures.items())


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m slimcopy.extract",
        description="Held-sample error figures of the sample-and-delay stage from an ngspice raw file.",
    )
    parser.add_argument("bench", choices=sorted(FIGURES))
    parser.add_argument("rawfile")
    parser.add_argument("--skip", type=int, default=4, help="clock periods left out for start-up (default 4)")
    parser.add_argument(
        "--offset-ns", type=float, default=3.0, help="sampling instant ahead of the phi1 falling edge (default 3)"
    )
    parser.add_argument("--plot", type=int, help="plot index in the raw file (default: the last transient)")
    arguments = parser.parse_args(argv)

    try:
        figures = extract(
            arguments.bench,
            arguments.rawfile,
            skip=arguments.skip,
            offset=arguments.offset_ns * 1e-9,
            plot=arguments.plot,
        )
    except ExtractError as error:
        print(f"slimcopy.extract: error: {error}", file=sys.stderr)
        return 2

    sys.stdout.write(format_figures(figures))
    return 0


if __name__ == "__main__":
    sys.exit(main())
