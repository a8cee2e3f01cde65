from dataclasses import dataclass

import numpy as np

from slimcopy.errors import ClockError, SwappedPhaseError

GUARD_FRACTION = 0.1  # window share kept clear of each edge when judging phase activity
ACTIVITY_POINTS = 64


@dataclass
class Windows:
    rise: np.ndarray  # 50 % crossings, s
    fall: np.ndarray

    def __len__(self):
        return len(self.rise)


def crossings(time, wave, level):
    high = wave >= level
    change = np.flatnonzero(high[1:] != high[:-1])
    before, after = wave[change], wave[change + 1]
    fraction = (level - before) / (after - before)
    instants = time[change] + fraction * (time[change + 1] - time[change])
    rising = high[change + 1]
    return instants[rising], instants[~rising]


def high_intervals(time, wave, level):
    rising, falling = crossings(time, wave, level)
    starts = np.concatenate(([time[0]] if wave[0] >= level else [], rising))
    ends = np.concatenate((falling, [time[-1]] if wave[-1] >= level else []))
    return starts, ends


def complete_windows(time, wave, level, name):
    rising, falling = crossings(time, wave, level)
    if len(rising) == 0 or len(falling) == 0:
        raise ClockError(f"no clock edges on {name} (threshold {level:.3g} V)")

    # A window cut by the record start or end is dropped
    falling = falling[falling > rising[0]]
    rising = rising[: len(falling)]
    if len(rising) == 0:
        raise ClockError(f"{name} has no complete high window")
    return Windows(rise=rising, fall=falling)


def start_interval(time, phi1, phi2, level):
    # Both phases high from the record start is the benches' start-up, which makes every
    # memory a diode for the operating point. It ends where the first phase falls.
    if not (phi1[0] >= level and phi2[0] >= level):
        return time[0]
    both = (phi1 >= level) & (phi2 >= level)
    return time[int(np.argmin(both))] if not both.all() else time[-1]


def check_overlap(time, phi1, phi2, level):
    settled = start_interval(time, phi1, phi2, level)
    both = (phi1 >= level) & (phi2 >= level) & (time > settled)
    instants = list(time[both][:1])

    # Edges between samples can overlap without a shared sample
    starts1, ends1 = high_intervals(time, phi1, level)
    starts2, ends2 = high_intervals(time, phi2, level)
    start = np.maximum(starts1[:, None], starts2[None, :])
    end = np.minimum(ends1[:, None], ends2[None, :])
    overlap = (end > start) & (start > settled)
    instants += list(start[overlap])

    if instants:
        raise ClockError(
            f"clocks overlap, phi1 and phi2 are both above {level:.3g} V at {min(instants) * 1e9:.4g} ns"
        )


def clock_windows(time, phi1, phi2):
    vdd = max(np.max(phi1), np.max(phi2))
    if not vdd > 0:
        raise ClockError("no clock edges, the clocks never rise above 0 V")
    level = vdd / 2

    check_overlap(time, phi1, phi2, level)
    windows1 = complete_windows(time, phi1, level, "phi1")
    windows2 = complete_windows(time, phi2, level, "phi2")
    return windows1, windows2


def sample_instants(windows, offset=3e-9, edge="fall"):
    if edge == "fall":
        instants = windows.fall - offset
    elif edge == "rise":
        instants = windows.rise + offset
    else:
        raise ValueError(f"edge must be 'fall' or 'rise', not {edge!r}")
    if np.any(instants <= windows.rise) or np.any(instants >= windows.fall):
        raise ClockError(f"sampling offset {offset * 1e9:.3g} ns does not fit inside the phi1 windows")
    return instants


def phase_activity(time, current, windows):
    guard = GUARD_FRACTION * (windows.fall - windows.rise)
    fractions = np.linspace(0.0, 1.0, ACTIVITY_POINTS)
    start = windows.rise + guard
    span = windows.fall - guard - start
    grid = start[:, None] + span[:, None] * fractions[None, :]
    return float(np.mean(np.abs(np.interp(grid.ravel(), time, current))))


def check_phases(time, currents, windows1, windows2):
    # Both pins are summed because an idle input (offset bench) carries
    # only leakage in either phase.
    during_phi1 = sum(phase_activity(time, current, windows1) for current in currents)
    during_phi2 = sum(phase_activity(time, current, windows2) for current in currents)
    if during_phi2 > during_phi1:
        raise SwappedPhaseError(
            f"clock phases swapped, the input and output pins carry {during_phi2 * 1e9:.4g} nA "
            f"(mean |i|) during phi2 but {during_phi1 * 1e9:.4g} nA during phi1"
        )
