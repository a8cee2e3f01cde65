import argparse
import re
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from slimcopy import clocks, extract, ripple, vout
from slimcopy.errors import ExtractError

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/slimcopy.toml"
CORNERS = ("tt", "slow", "fast", "sf", "fs")
VOUT_CORNERS = ("tt", "fast")  # fast is the worst corner of the vout row
SKIP = 4  # start-up windows of the copy deck, as in its measurement
RIPPLE_SKIP = 2  # start-up windows of the eight-period ripple deck, as in slimcopy.ripple

# The ripple deck runs its second ripple case at rphase = 90 whatever rphase is set to. Output
# windows alternate by 180 degrees of ripple, so these three runs cover every multiple of 45 degrees.
RIPPLE_PHASES = (0, 45, 135)
RIPPLE_FREQUENCY = 1e6  # Hz
RIPPLE_LIMIT = 40  # nA
RIPPLE_LEVELS = (-20e-6, 0.0, 20e-6)  # A

FIGURE_SIZE = (6.4, 4.0)  # in
DPI = 100
COLORS = {"tt": "tab:blue", "slow": "tab:green", "fast": "tab:red", "sf": "tab:purple", "fs": "tab:orange"}
MARKERS = {"tt": "o", "slow": "s", "fast": "^", "sf": "v", "fs": "D"}
LEVEL_COLORS = {-20: "tab:blue", 0: "tab:gray", 20: "tab:red"}


class PlotError(Exception):
    pass


# SIGN-OFF RUNS

def simulate(bench, corners, out, at=None, jobs=2, reuse=False):
    out = Path(out)
    log = out.parent / f"{out.name}.log"
    if reuse and log.exists():
        return
    out.parent.mkdir(parents=True, exist_ok=True)
    command = ["signoff", "sim", CONFIG, bench, "--corner", ",".join(corners), "--out", str(out), "-j", str(jobs)]
    for name, values in (at or {}).items():
        command += ["--at", f"{name}={values}"]
    print(" ".join(command), flush=True)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    log.write_text(f"{commit()} {' '.join(command)}\n{result.stdout}{result.stderr}")

    # A missed row exits with 1 and still writes its raw files.
    if result.returncode not in (0, 1):
        raise PlotError(f"{' '.join(command)} exited with {result.returncode}, see {log}")


def run_folders(out, bench):
    folders = {path.name: path for path in sorted((Path(out) / "spec" / bench).glob("*")) if path.is_dir()}
    if not folders:
        raise PlotError(f"no run folders under {Path(out) / 'spec' / bench}")
    return folders


def printed(folder, name):
    # The deck prints to run.log and the post script to post.log.
    for log in ("run.log", "post.log"):
        path = folder / log
        if path.exists():
            match = re.search(rf"^{name} = (\S+)\s*$", path.read_text(errors="replace"), re.M)
            if match:
                return float(match.group(1))
    raise PlotError(f"no run under {folder} prints {name}")


def commit():
    result = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, capture_output=True, text=True)
    return result.stdout.strip() or "unknown"


def run_commit(out):
    log = out.parent / f"{out.name}.log"
    return log.read_text().split(maxsplit=1)[0] if log.exists() else "unknown"


def new_axes():
    figure, axes = plt.subplots(figsize=FIGURE_SIZE, dpi=DPI)
    axes.grid(True, alpha=0.3)
    return figure, axes


def save(figure, axes, path, title):
    axes.set_title(title, fontsize=10)
    axes.legend(fontsize=8, loc="best")
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)


# COPYING ERROR

def copy_errors(raw):
    samples = extract.held_samples(extract.load_plot(raw))
    previous, current = extract.delay_pairs(samples, SKIP)
    errors = current - previous
    zero_input = np.abs(previous) < extract.ZERO_INPUT
    if not zero_input.any():
        raise PlotError(f"{raw} has no held input near zero, so its offset is unknown")
    return previous, errors - extract.mean(errors[zero_input])


def plot_copy(out, png):
    folders = run_folders(out, "copy")
    figure, axes = new_axes()
    table = []
    for corner in CORNERS:
        if corner not in folders:
            raise PlotError(f"no copy run at {corner} under {out}")
        inputs, errors = copy_errors(folders[corner] / "copy.raw")
        axes.plot(inputs * 1e6, errors * 1e9, MARKERS[corner], color=COLORS[corner], markersize=4,
                  fillstyle="none", label=corner)
        table.append(("copy error (nA)", corner, extract.worst(errors) * 1e9, printed(folders[corner], "error_na")))
    axes.axhline(0, color="black", linewidth=0.5)
    axes.set_xlabel("held input in[n-1] (uA)")
    axes.set_ylabel("out[n] - in[n-1] - offset (nA)")
    save(figure, axes, png, "copying error, copy bench, sc_memcell extracted")
    return table


# OUTPUT-VOLTAGE SENSITIVITY

def level_name(level):
    return f"{level:+d} uA" if level else "0 uA"


def plot_vout(out, png):
    folders = run_folders(out, "vout")
    figure, axes = new_axes()
    table = []
    for corner, style in zip(VOUT_CORNERS, ("-", "--")):
        if corner not in folders:
            raise PlotError(f"no vout run at {corner} under {out}")
        folder = folders[corner]
        bus = printed(folder, "vbr_v")
        samples, pins = vout.pin_samples(extract.load_plot(folder / "vout.raw"))
        sweeps = vout.split_levels(samples, pins)
        for sweep in vout.pick_sweeps(sweeps):
            reference = int(np.argmin(np.abs(sweep.pins - bus)))
            if abs(sweep.pins[reference] - bus) > vout.SAME_PIN:
                raise PlotError(f"the {sweep.level * 1e6:.3g} uA sweep at {corner} has no window at VBR")
            level = round(sweep.level * 1e6)
            axes.plot((sweep.pins - bus) * 1e3, (sweep.outputs - sweep.outputs[reference]) * 1e9, style,
                      marker=".", color=LEVEL_COLORS[level], label=f"{corner}, {level_name(level)}")
        figures = vout.vout_figures(sweeps)
        table.append(("vout slope (nA/mV)", corner, figures["sensitivity_na_per_mv"],
                      printed(folder, "sensitivity_na_per_mv")))
    axes.set_xlabel("output pin voltage - VBR (mV)")
    axes.set_ylabel("held output change (nA)")
    save(figure, axes, png, "held output against pin voltage, vout bench, sc_memcell extracted")
    return table


# SUPPLY RIPPLE

def ripple_samples(raw):
    plot = extract.load_plot(raw)
    samples = extract.held_samples(plot)
    time = plot.data[:, 0].real
    windows, _ = clocks.clock_windows(time, plot.vector("v(phi1)").real, plot.vector("v(phi2)").real)
    if len(windows) != len(samples.instants):
        raise PlotError(f"{raw} has {len(windows)} phi1 windows and {len(samples.instants)} samples")
    return samples, windows.rise


def ripple_points(folder, rphase):
    clean, rise = ripple_samples(folder / ripple.RUNS["clean"])
    points = []
    for name, phase in (("phase0", rphase), ("phase90", 90)):
        samples, _ = ripple_samples(folder / ripple.RUNS[name])
        ripple.check_same_record(clean, samples, name)

        # Output window n holds the input of window n-1.
        errors = (samples.outputs - clean.outputs)[RIPPLE_SKIP:]
        levels = clean.inputs[RIPPLE_SKIP - 1 : -1]
        phases = np.round(phase + 360 * RIPPLE_FREQUENCY * (rise[RIPPLE_SKIP:] - rise[0])) % 360
        points += zip(phases, levels, errors)
    return points


def nearest_level(current):
    level = min(RIPPLE_LEVELS, key=lambda value: abs(value - current))
    if abs(level - current) > vout.LEVEL_TOLERANCE:
        raise PlotError(f"held input {current * 1e6:.4g} uA is none of the ripple deck's levels")
    return round(level * 1e6)


def ripple_phase_run(folder):
    # ngspice takes the last definition, which is the one that signoff appends.
    found = re.findall(r"^\.param .*\brphase=(\S+)", (folder / "run.sp").read_text(), re.M)
    if not found:
        raise PlotError(f"{folder / 'run.sp'} sets no rphase")
    return float(found[-1])


def plot_ripple(out, png):
    points = []
    signoff_figure = None
    for folder in run_folders(out, "ripple").values():
        rphase = ripple_phase_run(folder)
        points += ripple_points(folder, rphase)
        if rphase == 0:
            signoff_figure = printed(folder, "ripple_na")
    if signoff_figure is None:
        raise PlotError(f"no ripple run at rphase = 0 under {out}")

    # Every run repeats the 90 degree case, so repeated points are averaged.
    grouped = {}
    for phase, current, error in points:
        grouped.setdefault((nearest_level(current), phase), []).append(error * 1e9)

    figure, axes = new_axes()
    for level, color in LEVEL_COLORS.items():
        phases = sorted(phase for key, phase in grouped if key == level)
        errors = [np.mean(grouped[level, phase]) for phase in phases]
        axes.plot(phases, errors, "o-", color=color, markersize=4, linewidth=0.8, label=f"held input {level_name(level)}")
    axes.axhline(RIPPLE_LIMIT, color="black", linestyle="--", linewidth=1, label=f"limit ±{RIPPLE_LIMIT} nA")
    axes.axhline(-RIPPLE_LIMIT, color="black", linestyle="--", linewidth=1)
    axes.set_xticks(range(0, 360, 45))
    axes.set_xlabel("ripple phase at the phi1 rising edge of the output window (deg)")
    axes.set_ylabel("held output error (nA)")
    save(figure, axes, png, "100 mV, 1 MHz supply ripple, tt, sc_memcell extracted")

    missing = sorted({(level, phase) for level in LEVEL_COLORS for phase in range(0, 360, 45)} - set(grouped))
    if missing:
        raise PlotError(f"the ripple runs miss {', '.join(f'{level} uA at {phase} deg' for level, phase in missing)}")
    worst = max(abs(error) for errors in grouped.values() for error in errors)
    spread = max(np.ptp(errors) for errors in grouped.values())
    return [("ripple worst over phase (nA)", "tt", worst, signoff_figure)], spread


# MAIN

def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the benches behind the datasheet curves and plot them.")
    parser.add_argument("--out", default=str(ROOT / "build" / "plots"), help="folder for the sign-off runs")
    parser.add_argument("--doc", default=str(ROOT / "doc"), help="folder for the PNGs")
    parser.add_argument("--reuse", action="store_true", help="keep runs whose log is already there")
    arguments = parser.parse_args(argv)

    out, doc = Path(arguments.out), Path(arguments.doc)
    try:
        simulate("copy", CORNERS, out / "copy", reuse=arguments.reuse)
        simulate("vout", VOUT_CORNERS, out / "vout", reuse=arguments.reuse)
        # The temperature is set, since signoff sim otherwise adds the 85 C of the ripple_slow_hot row.
        simulate("ripple", ("tt",), out / "ripple", at={"rphase": ",".join(map(str, RIPPLE_PHASES)), "temp": "27"},
                 reuse=arguments.reuse)

        table = plot_copy(out / "copy", doc / "copy_error.png")
        table += plot_vout(out / "vout", doc / "vout.png")
        ripple_table, spread = plot_ripple(out / "ripple", doc / "ripple_phase.png")
        table += ripple_table
    except (ExtractError, PlotError) as error:
        print(f"plot_datasheet: error: {error}", file=sys.stderr)
        return 2

    for bench in ("copy", "vout", "ripple"):
        print(f"{bench} runs made on commit {run_commit(out / bench)}")
    print(f"repeated ripple points agree within {spread:.3g} nA")
    print("| Plot | Corner | Worst in the plot | Bench figure |")
    print("|---|---|---|---|")
    for name, corner, value, bench in table:
        print(f"| {name} | {corner} | {value:.4g} | {'none' if bench is None else f'{bench:.4g}'} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
