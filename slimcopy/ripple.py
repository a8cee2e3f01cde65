import argparse
import sys
from pathlib import Path

import numpy as np

from slimcopy import extract
from slimcopy.errors import ExtractError, SignalError

RUNS = {
    "clean": "ripple_off.raw",
    "phase0": "ripple_0.raw",
    "phase90": "ripple_90.raw",
}
INSTANT_TOLERANCE = 1e-9  # s
INPUT_TOLERANCE = 1e-6  # A, the ripple must not move the input stage's samples this far
SCORED = 6  # windows: three held levels against two ripple polarities


def check_same_record(clean, other, name):
    if len(other.instants) != len(clean.instants):
        raise SignalError(
            f"the {name} run has {len(other.instants)} phi1 windows, the ripple-free run {len(clean.instants)}"
        )
    shift = np.max(np.abs(other.instants - clean.instants))
    if shift > INSTANT_TOLERANCE:
        raise SignalError(f"the {name} run samples {shift * 1e9:.3g} ns away from the ripple-free run")
    moved = np.max(np.abs(other.inputs - clean.inputs))
    if moved > INPUT_TOLERANCE:
        raise SignalError(f"the {name} run has other input samples ({moved * 1e6:.3g} uA apart), so it is another record")


def ripple_figures(clean, phase0, phase90, skip=2):
    # Windows 2 and 3 read within 0.08 nA of windows 8 and 9, which hold the same level at the
    # same ripple polarity, at every corner of a ten-period sign-off run, so two windows of
    # start-up are enough.
    extract.require_windows(clean, skip + SCORED, "ripple", f"{skip} skipped and {SCORED} scored")
    check_same_record(clean, phase0, "0 degree")
    check_same_record(clean, phase90, "90 degree")

    # Both phases are compared with the clean run at the same output sample.
    errors0 = (phase0.outputs - clean.outputs)[skip:]
    errors90 = (phase90.outputs - clean.outputs)[skip:]
    combined = np.sqrt(errors0**2 + errors90**2)
    return {
        "ripple_na": float(np.max(combined)) * 1e9,
        "ripple_0_na": extract.worst(errors0) * 1e9,
        "ripple_90_na": extract.worst(errors90) * 1e9,
    }


def load_runs(folder, offset=3e-9):
    folder = Path(folder)
    if not folder.is_dir():
        raise ExtractError(f"{folder}: no such folder")
    return {name: extract.held_samples(extract.load_plot(folder / file), offset) for name, file in RUNS.items()}


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m slimcopy.ripple",
        description="Held-output supply ripple, from the ripple-free run and the runs with ripple at 0 and 90 degrees.",
    )
    parser.add_argument("folder", help=f"folder holding {', '.join(RUNS.values())}")
    parser.add_argument("--skip", type=int, default=2, help="clock periods left out for start-up (default 2)")
    parser.add_argument(
        "--offset-ns", type=float, default=3.0, help="sampling instant ahead of the phi1 falling edge (default 3)"
    )
    arguments = parser.parse_args(argv)

    try:
        if arguments.skip < 0:
            raise ExtractError(f"skip must not be negative, got {arguments.skip}")
        runs = load_runs(arguments.folder, arguments.offset_ns * 1e-9)
        figures = ripple_figures(runs["clean"], runs["phase0"], runs["phase90"], arguments.skip)
    except ExtractError as error:
        print(f"slimcopy.ripple: error: {error}", file=sys.stderr)
        return 2

    sys.stdout.write(extract.format_figures(figures))
    return 0


if __name__ == "__main__":
    sys.exit(main())
