import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from slimcopy import lines as line_loops
from slimcopy.bench import (ROOT, LoopError, add_ports, command_arguments, instance_nodes, logical_lines,
                            loop_gain_from_runs, mos_lines, netlist_cells, nodesets, phase_margin, require_netlists,
                            run_ac_loops, run_ngspice, spice_init, subcircuits)
from slimcopy.errors import ExtractError
from slimcopy.rawfile import read_raw

SIGNALS_UA = (-20, 0, 20)  # master holds 50 + i, slave 50 - i
BIAS_UA = 50
PHASES = ("phi1", "phi2")
FORCE_HENRY = 1e12  # DC short, open in the swept band


# NETLIST EDITS

def switch_on(lines, gate_net):
    matches = [(index, fields) for index, fields in mos_lines(lines) if fields[2].lower() == gate_net]
    if len(matches) != 1:
        raise LoopError(f"expected one device gated by {gate_net}, found {len(matches)}")
    return matches[0]


def retarget(lines, index, fields, old, new):
    # Only the drain and source pins are moved.
    for pin in (1, 3):
        if fields[pin].lower() == old:
            fields[pin] = new
            lines[index] = " ".join(fields)
            return
    raise LoopError(f"{fields[0]} does not reach {old}")


def cascode_on_bus(lines, switch_index):
    # An extracted cell gives each finger of the cascode its own line, drain and source in
    # either order, so every device on the bus beside the switch is taken, sharing one gate.
    matches = [
        (index, fields)
        for index, fields in mos_lines(lines)
        if index != switch_index and "bus" in (fields[1].lower(), fields[3].lower())
    ]
    gates = {fields[2].lower() for _, fields in matches}
    if not matches or len(gates) != 1:
        raise LoopError(f"expected the cascode on the bus beside the track switch, found {len(matches)} devices "
                        f"with gates {', '.join(sorted(gates)) or 'none'}")
    return matches


def broken_memcell(block):
    # The track switch's pin on the storage gate becomes port gate_sw. The booster's output
    # becomes a port as well, and the cascode's gate pin the port beside it (suffix _c).
    lines = logical_lines(block)
    index, fields = switch_on(lines, "phi")
    retarget(lines, index, fields, "gate", "gate_sw")

    cascode = cascode_on_bus(lines, index)
    booster = cascode[0][1][2].lower()
    if booster in {port.lower() for port in lines[0].split()[2:]}:
        raise LoopError(f"the cascode's gate is port {booster}, so the cell has no booster to break")
    for index, fields in cascode:
        fields[2] = f"{booster}_c"
        lines[index] = " ".join(fields)
    return add_ports(lines, "sc_memcell_loop", ["gate_sw", booster, f"{booster}_c"])


def holding_line(lines):
    # T4's gate line is the net that C4 joins to vdd, with the plates in either order.
    found = set()
    for line in lines:
        fields = line.split()
        if len(fields) >= 4 and fields[0][0].lower() == "x" and fields[3].lower() == "cap_cmim":
            pins = {fields[1].lower(), fields[2].lower()}
            if "vdd" in pins and len(pins) == 2:
                found |= pins - {"vdd"}
    if len(found) != 1:
        raise LoopError(f"expected one capacitor from a gate line to vdd, found {len(found)}")
    return found.pop()


def broken_miller(block):
    # Only T4's own gate pin moves to port g4_t4, so T5, C4 and the slew path stay on the line.
    lines = logical_lines(block)
    line_net = holding_line(lines)
    index, fields = switch_on(lines, line_net)
    fields[2] = "g4_t4"
    lines[index] = " ".join(fields)
    return add_ports(lines, "sc_miller_loop", [line_net, "g4_t4"])


def broken_top(block):
    # Every cell's break points are brought out as ports, cell side and driver side apart.
    lines = logical_lines(block)
    ports, cells, boosters = [], [], []
    for index, line in enumerate(lines):
        fields = line.split()
        if not fields or fields[0][0].lower() != "x":
            continue
        if fields[-1].lower() == "sc_memcell":
            nodes = instance_nodes(fields)
            if len(nodes) < 4:
                raise LoopError(f"{fields[0]} has {len(nodes)} nodes, expected bus, gate, amp and the rest")
            bus, gate, amp = nodes[:3]
            rest = " ".join(nodes[3:])
            lines[index] = (f"{fields[0]} {bus} {gate} {amp}_c {rest} {gate}_sw {gate}_bo {gate}_bc "
                            "sc_memcell_loop")
            cells.append((gate, amp))
            ports += [gate, f"{gate}_sw", amp, f"{amp}_c"]
            boosters += [f"{gate}_bo", f"{gate}_bc"]
        elif fields[-1].lower() == "sc_miller":
            gate = instance_nodes(fields)[0]
            lines[index] = " ".join(fields[:-1] + [f"{gate}_g4", f"{gate}_t4", "sc_miller_loop"])
            ports += [f"{gate}_g4", f"{gate}_t4"]
    if len(cells) != 2:
        raise LoopError(f"the stage holds {len(cells)} memory cells, expected a master and a slave")

    # The master is the first cell listed. The booster breaks follow every other port.
    return add_ports(lines, "slimcopy_loop", ports + boosters), cells


# TESTBENCH

@dataclass
class Case:
    phase: str  # the clock held high
    signal_ua: int

    @property
    def name(self):
        sign = "m" if self.signal_ua < 0 else "p"
        return f"{self.phase}_{sign}{abs(self.signal_ua)}"


def deck_text(header, cells_text, cells, gates, phase, signal_ua):
    held = {"phi1": "s", "phi2": "m"}[phase]
    tracking = {"phi1": "m", "phi2": "s"}[phase]
    lines = [f"* loop gain of the stage cells, {phase} high, {signal_ua} uA", f".include {header}", cells_text]

    # SUPPLIES, REFERENCES AND CLOCK LEVELS
    lines += [
        "vdd vdd 0 {vdd}",
        "vddp vddp 0 {vdd}",
        "vddn vddn 0 {vdd}",
        "iref vdd iref 10u",
        "irefp vddp irefp 10u",
        "irefn vddn irefn 10u",
        f"vclk1 clk1 0 {{{'vdd' if phase == 'phi1' else 0}}}",
        f"vclk2 clk2 0 {{{'vdd' if phase == 'phi2' else 0}}}",
    ]
    for suffix in ("", "p", "n"):
        lines += [f"rclk1{suffix} clk1 phi1{suffix} 200", f"rclk2{suffix} clk2 phi2{suffix} 200"]

    # STAGES
    # Only the previous stage's output bus reaches the stage, so its input pin is left open.
    stages = {"prev": "vddp 0 previn iin irefp phi1p phi2p", "dut": "vdd 0 iin iout iref phi1 phi2",
              "next": "vddn 0 iout nextout irefn phi1n phi2n"}
    for prefix, pins in stages.items():
        nodes = []
        for cell, amp in cells:
            nodes += [f"{prefix}_{cell}", f"{prefix}_{cell}_sw", f"{prefix}_{amp}", f"{prefix}_{amp}_c",
                      f"{prefix}_{cell}_g4", f"{prefix}_{cell}_t4"]
        nodes += [f"{prefix}_{cell}_{side}" for cell, _ in cells for side in ("bo", "bc")]
        lines.append(f"x{prefix} {pins} {' '.join(nodes)} slimcopy_loop")
    lines += [
        "idumout vddn nextout 50u",
        "xdumout1 dumout1 nextout 0 0 sg13_hv_nmos w=8u l=2u ng=2",
        "xdumout2 nextout vcasc dumout1 0 sg13_hv_nmos w=60u l=2u ng=4",
        "vcasc vcasc 0 1.45",
    ]

    # BREAK POINTS
    # Each break is a 0 V source from the cell side (x) to the driver side (y), with a 0 A
    # source into x, so that both injections of the null double-injection method are at hand.
    probes = []
    for prefix in ("prev", "dut", "next"):
        for (cell, amp), letter in zip(cells, "ms"):
            pairs = {
                "g": (f"{prefix}_{cell}", f"{prefix}_{cell}_sw"),
                "d": (f"{prefix}_{amp}_c", f"{prefix}_{amp}"),
                "t": (f"{prefix}_{cell}_t4", f"{prefix}_{cell}_g4"),
            }
            for kind, (x, y) in pairs.items():
                probe = f"{kind}{letter}"
                if prefix == "dut" and ((kind in "gt" and letter == tracking) or (kind == "d" and letter == held)):
                    lines += [f"v{probe} {x} {y} dc 0 ac 0", f"i{probe} 0 {x} dc 0 ac 0"]
                    lines += [f"e{probe}_x {probe}_x 0 {x} 0 1", f"e{probe}_y {probe}_y 0 {y} 0 1"]
                    probes.append(probe)
                else:
                    lines.append(f"v{prefix}{probe} {x} {y} 0")

    # BOOSTER BREAKS
    # Each cell's booster is broken at the cascode gate in track and in hold.
    for prefix in ("prev", "dut", "next"):
        for (cell, _), letter in zip(cells, "ms"):
            probe = f"b{letter}"
            x, y = f"{prefix}_{cell}_bc", f"{prefix}_{cell}_bo"
            if prefix == "dut":
                lines += [f"v{probe} {x} {y} dc 0 ac 0", f"i{probe} 0 {x} dc 0 ac 0"]
                lines += [f"e{probe}_x {probe}_x 0 {x} 0 1", f"e{probe}_y {probe}_y 0 {y} 0 1"]
                probes.append(probe)
            else:
                lines.append(f"v{prefix}{probe} {x} {y} 0")

    # HELD GATES
    # A held gate floats at DC, so it is tied through a large inductor to its tracked value.
    for prefix in ("prev", "dut", "next"):
        cell = cells[0][0] if held == "m" else cells[1][0]
        level = signal_ua if held == "m" else -signal_ua
        gate_v, line_v = gates[level]
        lines += [
            f"lf{prefix}g {prefix}_{cell} f{prefix}g {FORCE_HENRY:g}",
            f"vf{prefix}g f{prefix}g 0 {gate_v:.9g}",
            f"lf{prefix}t {prefix}_{cell}_g4 f{prefix}t {FORCE_HENRY:g}",
            f"vf{prefix}t f{prefix}t 0 {line_v:.9g}",
        ]
    return lines, probes


def gate_deck(header, cells_text, cells):
    # Both phases high: each cell of a lone stage tracks half of 2 x 50 uA plus the injected current.
    lines = ["* tracked gate voltages", f".include {header}", cells_text, ".param inject=0",
             "vdd vdd 0 {vdd}", "iref vdd iref 10u", "vphi1 phi1 0 {vdd}", "vphi2 phi2 0 {vdd}",
             "iin 0 iin {inject}"]
    nodes = []
    for cell, amp in cells:
        nodes += [cell, cell, amp, amp, f"{cell}_g4", f"{cell}_g4"]
    for cell, _ in cells:
        nodes += [f"{cell}_boost", f"{cell}_boost"]
    lines.append(f"xdut vdd 0 iin iout iref phi1 phi2 {' '.join(nodes)} slimcopy_loop")
    lines.append(".control")
    for signal in SIGNALS_UA:
        lines += [f"alterparam inject={2 * signal}u", "reset", "op",
                  f"let gate = v({cells[0][0]})", f"let line = v({cells[0][0]}_g4)", f"echo gate {signal} $&gate $&line"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# SIMULATION

def build_cells(found):
    top = subcircuits((ROOT / "cells" / "slimcopy.spice").read_text())["slimcopy"]
    top_text, cells = broken_top(top)
    text = "\n".join([found["sc_memcell"], broken_memcell(found["sc_memcell"]), found["sc_miller"],
                      broken_miller(found["sc_miller"]), found["sc_pbias"], found["sc_biasgen"], top_text])
    return text, cells


def tracked_gates(header, cells_text, cells, folder):
    log = run_ngspice(folder, "loop_gates.sp", gate_deck(header, cells_text, cells))
    gates = {}
    for match in re.finditer(r"^gate (-?\d+) (\S+) (\S+)\s*$", log, re.M):
        gates[int(match.group(1))] = (float(match.group(2)), float(match.group(3)))
    levels = sorted(set(SIGNALS_UA) | {-signal for signal in SIGNALS_UA})
    if sorted(gates) != levels:
        raise LoopError(f"the gate deck gave levels {sorted(gates)}, expected {levels}")
    return gates


def prepare(header, netlist, folder):
    folder = Path(folder)
    header = Path(header).resolve()
    spice_init(folder)
    cells_text, cells = build_cells(netlist_cells(netlist))
    return folder, header, cells_text, cells, tracked_gates(header, cells_text, cells, folder)


def measure(header, netlist, folder):
    folder, header, cells_text, cells, gates = prepare(header, netlist, folder)
    results = []
    for phase in PHASES:
        for signal in SIGNALS_UA:
            case = Case(phase, signal)
            lines, probes = deck_text(header, cells_text, cells, gates, phase, signal)
            run_ac_loops(folder, f"loop_{case.name}", lines, probes, case.name)
            for probe in probes:
                voltage_run = read_raw(folder / f"{case.name}_{probe}_v.raw")[-1]
                current_run = read_raw(folder / f"{case.name}_{probe}_i.raw")[-1]
                frequency, gain = loop_gain_from_runs(voltage_run, current_run, probe)
                margin, unity = phase_margin(frequency, gain)
                held_ua = BIAS_UA + (signal if probe[1] == "m" else -signal)
                results.append((probe, phase, held_ua, margin, unity))
    return results


def figures(results):
    track = [row for row in results if row[0][0] in "gt"]
    hold = [row for row in results if row[0][0] == "d"]
    if not track or not hold:
        raise LoopError("no track or no hold loop was measured")
    return {
        "pm_track_deg": min(row[3] for row in track),
        "pm_hold_deg": min(row[3] for row in hold),
    }


def booster_figures(results):
    booster = [row for row in results if row[0][0] == "b"]
    if not booster:
        raise LoopError("no booster loop was measured")
    return {"pm_booster_deg": min(row[3] for row in booster)}


LOOP_NAMES = {"g": "storage loop at G", "t": "T4 loop at its gate", "d": "Miller loop at D3",
              "b": "booster loop at the cascode gate"}


def report(results):
    lines = []
    for probe, phase, held_ua, margin, unity in results:
        cell = "master" if probe[1] == "m" else "slave"
        lines.append(
            f"# {LOOP_NAMES[probe[0]]}, {cell} at {held_ua} uA ({phase} high): "
            f"{margin:.2f} deg at {unity / 1e6:.4g} MHz"
        )
    return "\n".join(lines) + "\n"


def main(argv=None):
    arguments = command_arguments(
        "python3 -m slimcopy.loop",
        "Phase margins of the storage, T4, Miller and booster loops and of the bias lines, by null double injection.",
        argv,
    )

    # The bias generator's own loops are printed beside the stage's, each as a figure of its own.
    try:
        require_netlists(arguments)
        results = measure(arguments.header, arguments.netlist, arguments.folder)
        values = figures(results)
        values.update(booster_figures(results))
        line_results = line_loops.measure(arguments.header, arguments.netlist, arguments.folder)
        values.update(line_loops.figures(line_results))
    except (ExtractError, OSError, subprocess.TimeoutExpired) as error:
        print(f"slimcopy.loop: error: {error}", file=sys.stderr)
        return 2

    sys.stdout.write(report(results))
    sys.stdout.write(line_loops.report(line_results))
    sys.stdout.write("".join(f"{name} = {value:.6g}\n" for name, value in values.items()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
