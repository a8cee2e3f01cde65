from pathlib import Path

import numpy as np

import make_raw

VECTOR_TYPES = {"t": "time", "i": "current", "v": "voltage"}


def window_start(index):
    return make_raw.DELAY + index * make_raw.PERIOD


def staircase(time, values, changes):
    # values[k] holds from changes[k] on, values[0] before changes[0]
    index = np.searchsorted(np.asarray(changes), time, side="right")
    return np.asarray(values)[np.clip(index, 0, len(values) - 1)]


def track_wave(time, widths):
    # Pulse n starts where the rig's phi2 of period n starts, with its width at half swing.
    wave = np.zeros_like(time)
    edge = make_raw.EDGE
    for index, width in enumerate(widths):
        start = window_start(index) + make_raw.PERIOD / 2
        points = [start, start + edge, start + width, start + width + edge]
        wave = np.maximum(wave, np.interp(time, points, [0, make_raw.VDD, make_raw.VDD, 0], left=0, right=0))
    return wave


def stage_columns(held_in, held_out):
    record = make_raw.stage_record(held_in, held_out)
    return {
        "time": record["time"],
        "v(phi1)": record["phi1"],
        "v(phi2)": record["phi2"],
        "i(viin)": record["in"],
        "i(viout)": record["out"],
    }


def write_columns(path, columns, drop=()):
    names = [name for name in columns if name not in drop]
    points = len(columns["time"])
    lines = [
        "Title: slimcopy extractor test case",
        "Plotname: Transient Analysis",
        "Flags: real",
        f"No. Variables: {len(names)}",
        f"No. Points: {points}",
        "Variables:",
    ]
    lines += [f"\t{index}\t{name}\t{VECTOR_TYPES[name[0]]}" for index, name in enumerate(names)]
    lines.append("Binary:")
    header = ("\n".join(lines) + "\n").encode("ascii")
    values = np.column_stack([columns[name] for name in names]).astype("<f8")
    Path(path).write_bytes(header + values.tobytes())
    return Path(path)
