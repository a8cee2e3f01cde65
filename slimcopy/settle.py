import argparse
import sys
from dataclasses import dataclass

import numpy as np

from slimcopy import clocks, extract
from slimcopy.errors import ExtractError, SignalError

TRACK = "v(track2)"
FULL_SCALE = 40e-6  # A
SCALE_TOLERANCE = 0.02  # share of full scale that a scored step may miss by
BOUND = 8e-9  # A, 0.02 % of full scale
TRACK_STEP = 10e-9  # s, widest gap between tried track lengths
WIDTH_TOLERANCE = 0.5e-9  # s
DIRECTIONS = {1: "up", -1: "down"}


@dataclass
class Track:
    width: float  # s, slave track at half swing
    direction: int  # +1 for a rising input step
    error: float  # A, held output less the input it copies


def track_pulses(plot):
    time = plot.data[:, 0].real
    wave = plot.vector(TRACK).real
    if not np.all(np.isfinite(wave)):
        raise SignalError(f"{TRACK} holds non-finite values")
    swing = max(np.max(plot.vector("v(phi1)").real), np.max(wave))
    return clocks.complete_windows(time, wave, swing / 2, TRACK)


def scored_tracks(plot, skip=4, offset=3e-9):
    samples = extract.held_samples(plot, offset)
    pulses = track_pulses(plot)
    extract.require_windows(samples, skip + 3, "settle", f"{skip} skipped")

    tracks = []
    for window in range(max(skip, 2), len(samples.instants)):
        # The track that window n holds lies between the sampling instants of windows n-1 and n.
        before, after = samples.instants[window - 1], samples.instants[window]
        inside = np.flatnonzero((pulses.rise > before) & (pulses.fall < after))
        if len(inside) != 1:
            raise SignalError(
                f"{len(inside)} slave tracks between the phi1 samples at {before * 1e9:.5g} and {after * 1e9:.5g} ns"
            )
        pulse = inside[0]

        step = samples.inputs[window - 1] - samples.inputs[window - 2]
        if abs(abs(step) - FULL_SCALE) > SCALE_TOLERANCE * FULL_SCALE:
            raise SignalError(
                f"the input step ahead of the track at {pulses.rise[pulse] * 1e9:.5g} ns is "
                f"{step * 1e6:.4g} uA, not a full-scale {FULL_SCALE * 1e6:.3g} uA"
            )
        tracks.append(
            Track(
                width=pulses.fall[pulse] - pulses.rise[pulse],
                direction=1 if step > 0 else -1,
                error=samples.outputs[window] - samples.inputs[window - 1],
            )
        )
    return tracks


def settle_time(short, reference, bound=BOUND):
    # Shortest tried track from which every longer one stays within the bound. When even the
    # longest shortened track misses, only the full-length track is known to settle.
    widths = np.array([track.width for track in short])
    deviations = np.array([abs(track.error - reference) for track in short])
    order = np.argsort(widths, kind="stable")
    widths, deviations = widths[order], deviations[order]

    gaps = np.diff(widths)
    if gaps.size and np.max(gaps) > TRACK_STEP + WIDTH_TOLERANCE:
        gap = int(np.argmax(gaps))
        raise SignalError(
            f"track lengths jump from {widths[gap] * 1e9:.4g} to {widths[gap + 1] * 1e9:.4g} ns, "
            f"more than {TRACK_STEP * 1e9:.3g} ns"
        )

    missed = np.flatnonzero(deviations > bound)
    if missed.size == 0:
        return widths[0]
    later = widths > widths[missed[-1]] + WIDTH_TOLERANCE
    if not later.any():
        return None
    return widths[later][0]


def settle_figures(tracks, bound=BOUND):
    if not tracks:
        raise SignalError("no scored track")
    full = max(track.width for track in tracks)

    figures = {}
    settled = []
    spreads = []
    shortest = []
    for direction, name in DIRECTIONS.items():
        references = [track for track in tracks if track.direction == direction and track.width >= full - WIDTH_TOLERANCE]
        short = [track for track in tracks if track.direction == direction and track.width < full - WIDTH_TOLERANCE]
        if not references:
            raise SignalError(f"no full-length track after a step {name}")
        if not short:
            raise SignalError(f"no shortened track after a step {name}")

        errors = [track.error for track in references]
        reference = extract.mean(errors)
        time = settle_time(short, reference, bound)
        time = full if time is None else time

        figures[f"settle_{name}_ns"] = time * 1e9
        settled.append(time)
        spreads.append(max(errors) - min(errors))
        shortest.append(min(track.width for track in short))

    return {
        "settle_ns": max(settled) * 1e9,
        **figures,
        "full_track_ns": full * 1e9,
        "shortest_track_ns": max(shortest) * 1e9,
        "reference_spread_na": max(spreads) * 1e9,
    }


def extract_settle(path, skip=4, offset=3e-9, plot=None):
    return settle_figures(scored_tracks(extract.load_plot(path, plot), skip, offset))


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m slimcopy.settle",
        description="Track settling of the held current, from shortened slave tracks against full-length ones.",
    )
    parser.add_argument("rawfile")
    parser.add_argument("--skip", type=int, default=4, help="clock periods left out for start-up (default 4)")
    parser.add_argument(
        "--offset-ns", type=float, default=3.0, help="sampling instant ahead of the phi1 falling edge (default 3)"
    )
    arguments = parser.parse_args(argv)

    try:
        if arguments.skip < 0:
            raise ExtractError(f"skip must not be negative, got {arguments.skip}")
        figures = extract_settle(arguments.rawfile, arguments.skip, arguments.offset_ns * 1e-9)
    except ExtractError as error:
        print(f"slimcopy.settle: error: {error}", file=sys.stderr)
        return 2

    sys.stdout.write(extract.format_figures(figures))
    return 0


if __name__ == "__main__":
    sys.exit(main())
