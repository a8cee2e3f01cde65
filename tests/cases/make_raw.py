import argparse
from pathlib import Path

import numpy as np

PERIOD = 500e-9
EDGE = 1e-9
GAP = 4e-9
DELAY = 5e-9  # first phi1 rising edge starts here, as in the testbenches
VDD = 1.2
STEP = 0.5e-9
SETTLE = 10e-9  # pin current time constant after the switch closes
AMPLITUDE = 20e-6
CYCLES = 3 / 32  # signal cycles per clock period

NAMES = ("time", "v(phi1)", "v(phi2)", "i(viin)", "i(viout)")
LEGACY_NAMES = ("time", "phi1", "phi2", "viin#branch", "viout#branch")
TYPES = ("time", "voltage", "voltage", "current", "current")

KNOWN_OFFSET = 5e-9
KNOWN_DEVIATIONS = {10: 12e-9, 20: -17e-9}
KNOWN_GAIN_ERROR = 1e-3
KNOWN_SINE_OFFSET = 3e-9

VBR = 1.1
BUS_NODES = ("v(src)", "v(iin)", "v(xdut.bus2)", "v(iout)")
KNOWN_BUMPS = (("v(iout)", 10, 1, -0.3), ("v(src)", 14, 2, 0.12))  # node, window, phase, V


# WAVEFORMS

def clock(time, delay, gap=GAP):
    width = PERIOD / 2 - 2 * EDGE - gap
    phase = np.mod(time - delay, PERIOD)
    shape = np.interp(phase, [0, EDGE, EDGE + width, 2 * EDGE + width, PERIOD], [0, 1, 1, 0, 0])
    return np.where(time >= delay, VDD * shape, 0.0)


def pin_current(time, held, gate_delay):
    # Each pin settles towards the held value once its switch closes.
    index = np.clip(np.floor((time - gate_delay) / PERIOD).astype(int), 0, len(held) - 1)
    start = gate_delay + index * PERIOD + EDGE / 2
    settle = np.where(time >= start, 1 - np.exp(-(time - start) / SETTLE), 0.0)
    gate = clock(time, gate_delay) / VDD
    return np.asarray(held)[index] * gate * settle


def stage_record(held_in, held_out, swapped=False, gap=GAP):
    periods = len(held_in)
    time = np.arange(0, periods * PERIOD + STEP / 2, STEP)
    phi1 = clock(time, DELAY, gap)
    phi2 = clock(time, DELAY + PERIOD / 2, gap)
    active_delay = DELAY + PERIOD / 2 if swapped else DELAY
    return {
        "time": time,
        "phi1": phi1,
        "phi2": phi2,
        "in": pin_current(time, held_in, active_delay),
        "out": pin_current(time, held_out, active_delay),
    }


def sine_inputs(periods=36):
    return AMPLITUDE * np.sin(2 * np.pi * CYCLES * np.arange(periods))


def copy_record(sign=1, deviations=None, swapped=False, periods=36):
    deviations = KNOWN_DEVIATIONS if deviations is None else deviations
    held_in = sine_inputs(periods)
    held_out = np.zeros(periods)
    held_out[1:] = sign * held_in[:-1] + KNOWN_OFFSET
    for window, deviation in deviations.items():
        held_out[window] += deviation
    return stage_record(held_in, held_out, swapped=swapped)


def sine_record(sign=1, periods=36):
    held_in = sine_inputs(periods)
    held_out = np.zeros(periods)
    held_out[1:] = sign * (1 + KNOWN_GAIN_ERROR) * held_in[:-1] + KNOWN_SINE_OFFSET
    return stage_record(held_in, held_out)


def bus_record(record, bumps=KNOWN_BUMPS, vbr=VBR):
    # Every bus node rests at vbr. A bump moves one node over the second half of one phase window,
    # which holds the sampling point 20 ns ahead of the falling edge.
    time = record["time"]
    nodes = {name: np.full_like(time, vbr) for name in BUS_NODES}
    for name, window, phase, height in bumps:
        start = DELAY + window * PERIOD + (phase - 1) * PERIOD / 2 + PERIOD / 4
        end = DELAY + window * PERIOD + phase * PERIOD / 2 - GAP
        nodes[name] = nodes[name] + np.where((time >= start) & (time < end), height, 0.0)
    return record | {"nodes": nodes}


# RAW FILE

def raw_bytes(record, legacy_names=False, drop=()):
    nodes = record.get("nodes", {})
    names = (LEGACY_NAMES if legacy_names else NAMES) + tuple(nodes)
    types = TYPES + ("voltage",) * len(nodes)
    columns = [record[key] for key in ("time", "phi1", "phi2", "in", "out")] + list(nodes.values())
    kept = [index for index, name in enumerate(NAMES + tuple(nodes)) if name not in drop]
    points = len(record["time"])

    lines = [
        "Title: slimcopy extractor test case",
        "Plotname: Transient Analysis",
        "Flags: real",
        f"No. Variables: {len(kept)}",
        f"No. Points: {points}",
        "Variables:",
    ]
    lines += [f"\t{position}\t{names[index]}\t{types[index]}" for position, index in enumerate(kept)]
    lines.append("Binary:")
    header = ("\n".join(lines) + "\n").encode("ascii")
    values = np.column_stack([columns[index] for index in kept]).astype("<f8")
    return header + values.tobytes()


def write_raw(path, record, **options):
    Path(path).write_bytes(raw_bytes(record, **options))
    return Path(path)


# COMMAND LINE

def main():
    parser = argparse.ArgumentParser(description="Write the synthetic extractor cases as binary raw files.")
    parser.add_argument("folder", type=Path)
    folder = parser.parse_args().folder
    folder.mkdir(parents=True, exist_ok=True)

    write_raw(folder / "copy_known.raw", copy_record())
    write_raw(folder / "copy_inverted.raw", copy_record(sign=-1))
    write_raw(folder / "copy_swapped_phase.raw", copy_record(swapped=True))
    write_raw(folder / "copy_legacy_names.raw", copy_record(), legacy_names=True)
    write_raw(folder / "sine_known.raw", sine_record())
    write_raw(folder / "direct_known.raw", bus_record(sine_record()))


if __name__ == "__main__":
    main()
