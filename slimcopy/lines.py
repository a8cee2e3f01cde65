import subprocess
import sys
from pathlib import Path

from slimcopy.bench import (ROOT, LoopError, add_ports, command_arguments, logical_lines,
                            loop_gain_from_runs, mos_lines, phase_margin, require_netlists, run_ac_loops,
                            spice_init, subcircuits)
from slimcopy.errors import ExtractError
from slimcopy.rawfile import read_raw

CELLS = ("sc_pbias", "sc_biasgen")
RIG = ROOT / "benches" / "rig_lines.spice"
BUS_VOLTAGE = 1.1


# NETLIST EDITS

def own_well_devices(lines):
    # A line follower or a level shift is a pMOS source follower in its own n-well: its bulk pin
    # is its source pin and its drain is on vss.
    found = []
    for index, fields in mos_lines(lines):
        drain, source, bulk = fields[1].lower(), fields[3].lower(), fields[4].lower()
        if drain == "vss" and source == bulk and source not in ("vdd", "vss"):
            found.append((index, fields))
    return found


def broken_biasgen(block):
    # Each own-well device's gate pin becomes port <sensed>_f, and the sensed node is brought out.
    lines = logical_lines(block)
    found = own_well_devices(lines)
    if not found:
        raise LoopError("the bias generator holds no loop device (a follower in its own n-well)")
    ports, sensed_nodes = [], []
    for index, fields in found:
        sensed = fields[2].lower()
        if sensed in sensed_nodes:
            raise LoopError(f"two loop devices sense {sensed}")
        fields[2] = f"{sensed}_f"
        lines[index] = " ".join(fields)
        ports += [sensed, f"{sensed}_f"]
        sensed_nodes.append(sensed)
    return add_ports(lines, "sc_biasgen_loop", ports), sensed_nodes


def subcircuit_ports(block):
    return logical_lines(block)[0].split()[2:]


def netlist_blocks(path):
    found = subcircuits(Path(path).read_text())
    missing = [name for name in CELLS if name not in found]
    if missing:
        raise LoopError(f"{path} holds no {', '.join(missing)}")
    return found


# TESTBENCH

def lines_deck(header, found):
    # The bias generator with both I0 sources into a fixed bus and the rest of the stage's line loads.
    biasgen_text, sensed_nodes = broken_biasgen(found["sc_biasgen"])
    ports = subcircuit_ports(found["sc_biasgen"])
    if not ports or ports[0].lower() != "iref" or "vdd" not in ports or "vss" not in ports:
        raise LoopError(f"unexpected sc_biasgen ports {' '.join(ports)}")
    nets = ["0" if port == "vss" else port for port in ports]
    lines = ["* loop gain of the bias line loops", f".include {header}", found["sc_pbias"], biasgen_text,
             f".include {RIG}", "vdd vdd 0 {vdd}", "iref vdd iref 10u"]
    breaks = []
    for sensed in sensed_nodes:
        breaks += [sensed, f"{sensed}_f"]
    lines.append(f"xbias {' '.join(nets)} {' '.join(breaks)} sc_biasgen_loop")
    for number in (1, 2):
        source_nets = [f"bus{number}" if port == "out" else port for port in subcircuit_ports(found["sc_pbias"])]
        lines += [f"xsrc{number} {' '.join(source_nets)} sc_pbias", f"vbus{number} bus{number} 0 {BUS_VOLTAGE}"]
    lines.append("xlines vbp vcp vcl vcn vb6 vdd line_loads")

    # BREAK POINTS
    # A 0 V source from the device's gate (x) to the sensed node (y) and a 0 A source into x
    # give both injections of the null double-injection method.
    probes = []
    for sensed in sensed_nodes:
        probe = f"b{sensed}"
        x, y = f"{sensed}_f", sensed
        lines += [f"v{probe} {x} {y} dc 0 ac 0", f"i{probe} 0 {x} dc 0 ac 0"]
        lines += [f"e{probe}_x {probe}_x 0 {x} 0 1", f"e{probe}_y {probe}_y 0 {y} 0 1"]
        probes.append(probe)
    return lines, probes


def read_runs(folder, probes):
    folder = Path(folder)
    return {probe: (read_raw(folder / f"lines_{probe}_v.raw")[-1], read_raw(folder / f"lines_{probe}_i.raw")[-1])
            for probe in probes}


def margins(runs):
    results = []
    for probe, (voltage_run, current_run) in runs.items():
        frequency, gain = loop_gain_from_runs(voltage_run, current_run, probe)
        margin, unity = phase_margin(frequency, gain)
        results.append((probe[1:], margin, unity))
    return results


def measure(header, netlist, folder):
    folder = Path(folder)
    header = Path(header).resolve()
    spice_init(folder)
    lines, probes = lines_deck(header, netlist_blocks(netlist))
    run_ac_loops(folder, "lines", lines, probes, "lines")
    return margins(read_runs(folder, probes))


# FIGURES

def figures(results):
    if not results:
        raise LoopError("no line loop was measured")
    values = {f"pm_{sensed}_deg": margin for sensed, margin, _ in results}
    values["pm_lines_deg"] = min(margin for _, margin, _ in results)
    return values


def report(results):
    return "".join(f"# loop sensed at {sensed}: {margin:.2f} deg at {unity / 1e6:.4g} MHz\n"
                   for sensed, margin, unity in results)


def main(argv=None):
    arguments = command_arguments(
        "python3 -m slimcopy.lines", "Phase margins of the bias generator's loops, by null double injection.", argv
    )

    try:
        require_netlists(arguments)
        results = measure(arguments.header, arguments.netlist, arguments.folder)
        values = figures(results)
    except (ExtractError, OSError, subprocess.TimeoutExpired) as error:
        print(f"slimcopy.lines: error: {error}", file=sys.stderr)
        return 2

    sys.stdout.write(report(results))
    sys.stdout.write("".join(f"{name} = {value:.6g}\n" for name, value in values.items()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
