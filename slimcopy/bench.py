import argparse
import math
import os
import re
import subprocess
from pathlib import Path

import numpy as np

from slimcopy.errors import ExtractError, SignalError

ROOT = Path(__file__).resolve().parent.parent
LEAVES = ("sc_memcell", "sc_miller", "sc_pbias", "sc_biasgen")
SWEEP = "dec 40 1k 20g"
KIT_MODELS = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")


class LoopError(ExtractError):
    pass


# LOOP GAIN

def middlebrook(voltage_x, voltage_y, probe_current):
    # Voltage injection gives Tv = -v(y)/v(x). Current injection of 1 A into
    # x gives Ti as the ratio of the currents entering the two sides.
    forward = -voltage_y / voltage_x
    reverse = probe_current / (1 - probe_current)
    return (forward * reverse - 1) / (forward + reverse + 2)


def phase_margin(frequency, gain):
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if frequency.size < 2 or frequency.shape != gain.shape:
        raise SignalError("the loop gain needs at least two points, one a frequency")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(gain))):
        raise SignalError("the loop gain holds non-finite values")
    order = np.argsort(frequency)
    frequency, gain = frequency[order], gain[order]

    magnitude = np.abs(gain)
    if magnitude[0] <= 1:
        raise SignalError(f"the loop gain is {magnitude[0]:.3g} at {frequency[0]:.3g} Hz, below unity at the sweep start")
    if magnitude[-1] >= 1:
        raise SignalError(f"the loop gain is still {magnitude[-1]:.3g} at {frequency[-1]:.3g} Hz")

    # Unwrapped from the first point, which sits near 0 degrees for negative feedback
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if abs(phase[0]) >= 90:
        raise SignalError(
            f"the loop gain's phase is {phase[0]:.1f} deg at {frequency[0]:.3g} Hz, "
            "so the loop is not in negative feedback or the break is reversed"
        )
    crossing = np.flatnonzero((magnitude[:-1] > 1) & (magnitude[1:] <= 1))
    margins, unity = [], []
    for index in crossing:
        low, high = np.log(magnitude[index]), np.log(magnitude[index + 1])
        fraction = low / (low - high)
        unity.append(np.exp(np.log(frequency[index]) + fraction * np.log(frequency[index + 1] / frequency[index])))
        margins.append(180 + phase[index] + fraction * (phase[index + 1] - phase[index]))
    worst = int(np.argmin(margins))
    return float(margins[worst]), float(unity[worst])


def loop_gain_from_runs(voltage_plot, current_plot, probe):
    frequency = voltage_plot.data[:, 0].real
    if current_plot.points != voltage_plot.points or not np.allclose(current_plot.data[:, 0].real, frequency):
        raise SignalError(f"the two injection runs of {probe} have different sweeps")
    return frequency, middlebrook(
        voltage_plot.vector(f"v({probe}_x)"),
        voltage_plot.vector(f"v({probe}_y)"),
        current_plot.vector(f"i(v{probe})"),
    )


def control_lines(probes, name, warm=False):
    # A warm deck carries the solved operating point as .nodeset lines, so its ac runs start
    # Newton's iteration from it rather than stepping gmin from every device off.
    lines = [".control"] + (["option noopiter=0"] if warm else [])
    for probe in probes:
        for injection, source in (("v", f"v{probe}"), ("i", f"i{probe}")):
            lines += [
                f"alter {source} acmag = 1",
                f"ac {SWEEP}",
                f"write {name}_{probe}_{injection}.raw v({probe}_x) v({probe}_y) i(v{probe})",
                f"alter {source} acmag = 0",
            ]
    lines += ["quit", ".endc", ".end"]
    return lines


# NETLIST

def subcircuits(text):
    found = {}
    for match in re.finditer(r"^\.subckt\s+(\S+)(.*?)^\.ends\b[^\n]*$", text, re.M | re.S | re.I):
        found[match.group(1).lower()] = match.group(0)
    return found


def logical_lines(block):
    lines = []
    for line in block.splitlines():
        line = line.split(";")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def mos_lines(lines):
    # X d g s b model ...
    found = []
    for index, line in enumerate(lines):
        fields = line.split()
        if fields and fields[0][0].lower() == "x" and len(fields) >= 6 and "mos" in fields[5].lower():
            found.append((index, fields))
    return found


def add_ports(lines, name, ports):
    header = lines[0].split()
    header[1] = name
    lines[0] = " ".join(header + list(ports))
    return "\n".join(lines) + "\n"


def instance_nodes(fields):
    return [field for field in fields[1:-1] if "=" not in field]


def netlist_cells(path):
    text = Path(path).read_text()
    found = subcircuits(text)
    missing = [name for name in LEAVES if name not in found]
    if missing:
        raise LoopError(f"{path} holds no {', '.join(missing)}")
    return found


# SIMULATION

def spice_init(folder):
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck"] + [f"osdi {kit / model}" for model in KIT_MODELS]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def run_ngspice(folder, deck, text):
    path = folder / deck
    path.write_text(text)
    result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True, timeout=600)
    log = result.stdout + result.stderr
    (folder / f"{path.stem}.log").write_text(log)
    if result.returncode != 0 or re.search(r"^\s*error", log, re.M | re.I) or "Timestep too small" in log:
        raise LoopError(f"ngspice failed on {deck}, see {path.stem}.log")
    return log


def nodesets(folder, stem, deck_lines):
    # Each ac run solves its own operating point first. Under the configuration's noopiter that
    # is a gmin stepping from every device off, about 5 s of one core on the three-stage loop
    # deck at sf against 0.5 s for the sweep, ten times a case. It is solved once here, with the
    # configuration's options, and every circuit node's value is handed back as a .nodeset.
    # A nodeset only starts the iteration, so the ac runs solve the same operating point.
    table = f"{stem}_op.txt"
    run_ngspice(folder, f"{stem}_op.sp", "\n".join(deck_lines + [".control", "op", f"print all > {table}", "quit",
                                                                  ".endc", ".end"]) + "\n")
    found = []
    for line in (folder / table).read_text().splitlines():
        match = re.fullmatch(r"\s*([^\s#()@]+)\s*=\s*(\S+)\s*", line)
        if match:
            try:
                value = float(match.group(2))
            except ValueError:
                value = math.nan
            if not math.isfinite(value):
                raise LoopError(f"the operating point of {stem}_op.sp gave {match.group(1)} = {match.group(2)}")
            found.append(f".nodeset v({match.group(1)})={value:.12g}")
    if not found:
        raise LoopError(f"the operating point of {stem}_op.sp gave no node voltage")
    return found


def run_ac_loops(folder, stem, deck_lines, probes, name):
    return run_ngspice(folder, f"{stem}.sp", "\n".join(deck_lines + nodesets(folder, stem, deck_lines)
                                                      + control_lines(probes, name, warm=True)) + "\n")


def command_arguments(prog, description, argv):
    parser = argparse.ArgumentParser(prog=prog, description=description)
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    return parser.parse_args(argv)


def require_netlists(arguments):
    if not arguments.header or not arguments.netlist:
        raise LoopError("the model header and the cell netlist are needed (SIGNOFF_HEADER, SIGNOFF_NETLIST)")
