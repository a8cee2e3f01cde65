import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from slimcopy.bench import (LEAVES, ROOT, command_arguments, instance_nodes, logical_lines, netlist_cells,
                            require_netlists, run_ngspice, spice_init, subcircuits)
from slimcopy.errors import ExtractError, SignalError
from slimcopy.loop import holding_line

CELLS = ROOT / "cells"
TOP = "slimcopy"
MILLER = "sc_miller"
BIASGEN = "sc_biasgen"
SIGNALS_UA = (-20, 20)  # each cell tracks 50 + i
BIAS_UA = 50
HOLD_NS = 500
PARAMETERS = ("vgt", "vds", "vdss", "ids")
TERMINALS = "dgsb"
INTRINSIC = tuple(f"c{row}{column}" for row in TERMINALS for column in TERMINALS)
CAPACITANCES = INTRINSIC + ("cgdol", "cgsol", "cjd", "cjs")
EXTRINSIC = {("g", "d"): "cgdol", ("g", "s"): "cgsol", ("d", "b"): "cjd", ("s", "b"): "cjs"}
CELL_PHASES = {"phi", "phid", "phib"}
STAGE_PHASES = {"phi1", "phi2", "phi1d", "phi2d"}
SLEW = "xab"  # the slew path of the Miller load

GROUND = {"vss", "0"}
TOP_PORTS = {"vdd": "vdd", "vss": "0", "iin": "iin", "iout": "iout", "iref": "iref", "phi1": "phi1", "phi2": "phi2"}
SUPPLY_STEP = 0.01  # V, for the supply sensitivity of each net around Y, D3 and T4's gate
PRINT_LINE = re.compile(r"^(device|node|cap|wire|level|step) (\d+) (\S+) (.*?)\s*$", re.M)


class MarginError(ExtractError):
    pass


@dataclass(frozen=True)
class Device:
    label: str  # instance path below the stage, as xcellm.xm1
    model: str
    role: str  # switch, triode, slew or saturated
    alias: str = ""  # the schematic's name of an extracted device
    pins: tuple = ()  # drain, gate, source and bulk as stage nets
    local: tuple = ()  # the same pins as nets of its own cell

    @property
    def path(self):
        return f"n.xdut.{self.label}.n{self.model}"

    @property
    def cell_device(self):
        return self.label.rsplit(".", 1)[-1]

    @property
    def name(self):
        return self.alias or self.cell_device

    @property
    def instance(self):
        return self.label.split(".")[0] if "." in self.label else ""

    @property
    def pmos(self):
        return "pmos" in self.model

    def channel(self, nets=None):
        pins = nets or self.pins
        return {pins[0], pins[2]}


@dataclass(frozen=True)
class Capacitor:
    label: str
    path: str
    nets: tuple  # stage nets of both plates


# NETLIST

def device_lines(block):
    for line in block.splitlines():
        text, _, comment = line.partition(";")
        fields = text.split()
        if len(fields) >= 6 and fields[0][0].lower() == "x" and "mos" in fields[5].lower():
            yield fields, comment


def triode_devices(schematics):
    # A device whose comment in the schematic begins with "triode" is a triode reference, printed but
    # not held to saturation. Comments do not survive into the netlist that is simulated.
    found = set()
    for cell, block in schematics.items():
        for fields, comment in device_lines(block):
            if re.match(r"\s*triode\b", comment, re.I):
                found.add((cell, fields[0].lower()))
    return found


def schematic_names(block):
    # An extracted finger is known by its model, gate and channel nets
    names = {}
    for fields, _ in device_lines(block):
        names[(fields[5].lower(), fields[2].lower(), frozenset((fields[1].lower(), fields[3].lower())))] = fields[0].lower()
    return names


def cell_devices(cell, block, gate_nets, triode, schematic=""):
    known = schematic_names(schematic) if schematic else {}
    drawn = {fields[0].lower() for fields, _ in device_lines(schematic)}
    devices = []
    for fields, _ in device_lines(block):
        name = fields[0].lower()
        pins = tuple(field.lower() for field in fields[1:5])
        alias = "" if name in drawn else known.get((fields[5].lower(), pins[1], frozenset((pins[0], pins[2]))), "")
        if pins[1] in gate_nets:
            role = "switch"
        elif (alias or name).startswith(SLEW):
            role = "slew"  # off in settled track, printed but not held to saturation
        elif (cell, alias or name) in triode:
            role = "triode"
        else:
            role = "saturated"
        devices.append((name, fields[5].lower(), role, alias, pins))
    return devices


def ports(block):
    return [port.lower() for port in logical_lines(block)[0].split()[2:]]


def instances(cells):
    # Leaf instances of the stage, with each port of the cell mapped to its stage net
    found = []
    for line in logical_lines(cells[TOP])[1:]:
        fields = line.split()
        if not fields or fields[0][0].lower() != "x" or fields[-1].lower() not in cells:
            continue
        master = fields[-1].lower()
        nodes = [node.lower() for node in instance_nodes(fields)]
        cell_ports = ports(cells[master])
        if len(nodes) != len(cell_ports):
            raise MarginError(f"{fields[0]} has {len(nodes)} nodes for the {len(cell_ports)} ports of {master}")
        found.append((fields[0].lower(), master, dict(zip(cell_ports, nodes))))
    return found


def stage_net(instance, mapping, net):
    return mapping.get(net, f"{instance}.{net}")


def stage_devices(cells, triode, schematics=None):
    # Switches are the devices gated by a clock phase.
    schematics = schematics or {}
    if TOP not in cells:
        raise MarginError(f"no {TOP} subcircuit among the cells")
    devices = []
    for instance, master, mapping in instances(cells):
        for device, model, role, alias, pins in cell_devices(master, cells[master], CELL_PHASES, triode,
                                                             schematics.get(master, "")):
            stage_pins = tuple(stage_net(instance, mapping, pin) for pin in pins)
            devices.append(Device(f"{instance}.{device}", model, role, alias, stage_pins, pins))
    for device, model, role, alias, pins in cell_devices(TOP, cells[TOP], STAGE_PHASES, triode):
        devices.append(Device(device, model, role, alias, pins, pins))
    if not any(device.role == "saturated" for device in devices):
        raise MarginError("the stage holds no device to hold to saturation")
    return devices


def stage_capacitors(cells):
    # Wire loads (the kit's cparasitic) and the capacitors of an extracted cell. Drawn capacitors
    # (cap_cmim) are design values, not strays.
    found = []

    def scan(block, instance, mapping):
        prefix = f"{instance}." if instance else ""
        for line in logical_lines(block)[1:]:
            fields = line.split()
            if len(fields) < 3 or fields[0].lower().startswith(".end"):
                continue
            name = fields[0].lower()
            nets = tuple(stage_net(instance, mapping, net.lower()) if instance else net.lower() for net in fields[1:3])
            if name[0] == "c":
                found.append(Capacitor(f"{prefix}{name}", f"c.xdut.{prefix}{name}", nets))
            elif name[0] == "x" and len(fields) >= 4 and fields[3].lower() == "cparasitic":
                found.append(Capacitor(f"{prefix}{name}", f"c.xdut.{prefix}{name}.c1", nets))

    for instance, master, mapping in instances(cells):
        scan(cells[master], instance, mapping)
    scan(cells[TOP], "", {})
    return found


def t5_devices(devices, cells):
    # T5 is the switch from T4's gate line to Y in each Miller amplifier, one device or both
    # halves of a transmission gate.
    loads = miller_loads(cells, devices)
    if len(loads) != 2:
        raise MarginError(f"expected T5 in two Miller amplifiers, found {len(loads)}")
    return [device for load in loads for device in load.t5]


@dataclass(frozen=True)
class Load:
    instance: str  # the Miller amplifier, as xampm
    phase: str  # the raw phase it takes
    amp: str  # stage nets of D3, Y and T4's gate
    y: str
    g4: str
    t4: tuple
    t4_cascode: tuple
    t6: tuple
    ib: tuple
    ib_cascode: tuple
    t5: tuple
    sb: tuple
    slew_out: tuple

    @property
    def held_node(self):
        # In hold Sb joins Y to D3 through the nets between its devices
        nets = {self.amp, self.y}
        for device in self.sb:
            nets |= device.channel()
        return frozenset(nets)


def miller_loads(cells, devices):
    # The track-regulated load found by nets: T4 on C4's plate, T6 on vb6 from D3 to Y, Ib's cascode
    # on vcp into Y, T5 from T4's gate to Y and Sb on the raw and delayed phases from Y to D3.
    if MILLER not in cells:
        raise MarginError(f"no {MILLER} subcircuit among the cells")
    g4_local = holding_line(logical_lines(cells[MILLER]))
    loads = []
    for instance, master, mapping in instances(cells):
        if master != MILLER:
            continue
        own = [device for device in devices if device.instance == instance]
        g4 = stage_net(instance, mapping, g4_local)

        def role(test, what):
            found = tuple(device for device in own if test(device))
            if not found:
                raise MarginError(f"{instance} holds {len(found)} devices for {what}")
            return found

        t6 = role(lambda d: d.local[1] == "vb6" and "amp" in d.channel(d.local), "T6 (gate on vb6, channel on D3)")
        y_nets = {net for device in t6 for net in device.channel(device.local)} - {"amp"}
        if len(y_nets) != 1:
            raise MarginError(f"T6 of {instance} reaches {len(y_nets)} nets beside D3")
        y_local = y_nets.pop()
        t4 = role(lambda d: d.local[1] == g4_local and "vdd" in d.channel(d.local), "T4 (gate on C4's plate)")
        t4_drains = {net for device in t4 for net in device.channel(device.local)} - {"vdd"}
        t4_cascode = role(lambda d: d.local[1] == "vcl" and d.channel(d.local) & t4_drains, "T4's cascode")
        ib_cascode = role(lambda d: d.pmos and d.local[1] == "vcp" and y_local in d.channel(d.local),
                          "Ib's cascode (gate on vcp, channel on Y)")
        ib_drains = {net for device in ib_cascode for net in device.channel(device.local)} - {y_local}
        ib = role(lambda d: d.local[1] == "vbp" and d.channel(d.local) & ib_drains, "Ib (gate on vbp)")
        t5 = role(lambda d: d.channel(d.local) == {g4_local, y_local}, "T5 (from T4's gate to Y)")
        sb = role(lambda d: d.pmos and d.local[1] in ("phi", "phid") and not d.channel(d.local) & {g4_local, "vdd"},
                  "Sb (pMOS from Y to D3)")
        slew_out = tuple(device for device in own if device.role == "slew"
                         and device.channel(device.local) & {y_local, "amp"})
        loads.append(Load(instance, mapping.get("phi", ""), mapping.get("amp", ""), stage_net(instance, mapping, y_local),
                          g4, t4, t4_cascode, t6, ib, ib_cascode, t5, sb, slew_out))
    return loads


# DECKS

def case_name(signal_ua):
    return str(BIAS_UA + signal_ua)


def node_targets(load, held):
    return set(load.held_node | {load.g4}) if held else {load.amp, load.y, load.g4}


def simulator_node(net):
    return TOP_PORTS.get(net, f"xdut.{net}")


def probe_lines(kind, case, label, expressions):
    lines = [f"let p{index} = {expression}" for index, expression in enumerate(expressions)]
    values = " ".join(f"$&p{index}" for index in range(len(expressions)))
    return lines + [f"echo {kind} {case} {label} {values}"]


def nets_around(targets, devices, capacitors):
    nets = set(targets)
    for device in devices:
        if set(device.pins) & targets:
            nets |= set(device.pins)
    for capacitor in capacitors:
        if set(capacitor.nets) & targets:
            nets |= set(capacitor.nets)
    return sorted(nets - GROUND)


def print_lines(case, devices, loads, capacitors, held, last=""):
    lines = []
    for device in devices:
        lines += probe_lines("device", case, device.label, [f"@{device.path}[{name}]" for name in PARAMETERS])
    targets = set()
    for load in loads:
        lines += probe_lines("node", case, load.instance,
                             [f"v({simulator_node(node)}){last}" for node in (load.g4, load.amp, load.y)])
        targets |= node_targets(load, held)
    for device in devices:
        if set(device.pins) & targets:
            lines += probe_lines("cap", case, device.label, [f"@{device.path}[{name}]" for name in CAPACITANCES])
    for capacitor in capacitors:
        if set(capacitor.nets) & targets:
            lines += probe_lines("wire", case, capacitor.label, [f"@{capacitor.path}[capacitance]"])
    for net in nets_around(targets, devices, capacitors):
        lines += probe_lines("level", case, net, [f"v({simulator_node(net)}){last}"])
    return lines


def step_lines(case, devices, loads, capacitors, held, last=""):
    targets = set().union(*(node_targets(load, held) for load in loads))
    lines = []
    for net in nets_around(targets, devices, capacitors):
        lines += probe_lines("step", case, net, [f"v({simulator_node(net)}){last}"])
    return lines


def stage_text(header, cells_text, title):
    return [title, f".include {header}", cells_text, ".param inject=0 supplystep=0", "vdd vdd 0 {vdd + supplystep}",
            "iref vdd iref 10u"]


def track_deck(header, cells_text, devices, loads, capacitors):
    # Both phases high join both cells as diodes on one bus, so each tracks 50 uA plus half the
    # injection. Each case runs again with the supply raised by SUPPLY_STEP.
    lines = stage_text(header, cells_text, "* operating margins of the stage in track")
    lines += ["vphi1 phi1 0 {vdd}", "vphi2 phi2 0 {vdd}", "iin 0 iin {inject}",
              "xdut vdd 0 iin iout iref phi1 phi2 slimcopy", ".control"]
    for signal in SIGNALS_UA:
        case = case_name(signal)
        lines += [f"alterparam inject={2 * signal}u", "alterparam supplystep=0", "reset", "op"]
        lines += print_lines(case, devices, loads, capacitors, held=False)
        lines += [f"alterparam supplystep={SUPPLY_STEP}", "reset", "op"]
        lines += step_lines(case, devices, loads, capacitors, held=False)
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def hold_deck(header, cells_text, devices, loads, capacitors):
    # The slave holds for 500 ns after phi2 falls while the master tracks and the output pin sits
    # near VBR. The injection halves once the slave holds, so that the master tracks what the slave
    # holds. Device values after the transient are those of its last point. The master's load is
    # the same circuit and is not read.
    slave = [load for load in loads if load.phase == "phi2"]
    if len(slave) != 1:
        raise MarginError(f"expected one Miller load on phi2, found {len(slave)}")
    load = slave[0]
    targets = node_targets(load, True)
    own = [device for device in devices if device.instance == load.instance or set(device.pins) & targets]
    saved = " ".join(f"v({simulator_node(net)})" for net in nets_around(targets, own, capacitors))
    last = "[length(time) - 1]"
    lines = stage_text(header, cells_text, "* operating margins of the slave's load in hold")
    lines += ["vphi1 phi1 0 {vdd}", "vphi2 phi2 0 pwl(0 {vdd} 200n {vdd} 201n 0)",
              "iin 0 iin pwl(0 {inject} 250n {inject} 251n {inject/2})", "viout iout 0 1.1",
              "xdut vdd 0 iin iout iref phi1 phi2 slimcopy", ".control", f"save {saved}"]
    for signal in SIGNALS_UA:
        case = case_name(signal)
        lines += [f"alterparam inject={2 * signal}u", "alterparam supplystep=0", "reset", f"tran 2n {HOLD_NS + 200}n"]
        lines += print_lines(case, own, [load], capacitors, held=True, last=last)
        lines += [f"alterparam supplystep={SUPPLY_STEP}", "reset", f"tran 2n {HOLD_NS + 200}n"]
        lines += step_lines(case, own, [load], capacitors, held=True, last=last)
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# PRINTS

COUNTS = {"device": len(PARAMETERS), "node": 3, "cap": len(CAPACITANCES), "wire": 1, "level": 1, "step": 1}


def parse_prints(log):
    found = {kind: {} for kind in COUNTS}
    for kind, case, label, text in PRINT_LINE.findall(log):
        try:
            numbers = tuple(float(number) for number in text.split())
        except ValueError:
            raise SignalError(f"the {kind} print of {label} at {case} uA was {text}") from None
        if len(numbers) != COUNTS[kind]:
            raise SignalError(f"the {kind} print of {label} at {case} uA holds {len(numbers)} values, "
                              f"expected {COUNTS[kind]}")
        found[kind][(int(case), label)] = numbers
    return found


def require_prints(prints, kind, labels, deck):
    expected = {(int(case_name(signal)), label) for signal in SIGNALS_UA for label in labels}
    missing = sorted(expected - set(prints[kind]))
    if missing:
        raise SignalError(f"the {deck} deck printed no {kind} values for "
                          f"{', '.join(f'{label} at {case} uA' for case, label in missing[:4])}")


# FIGURES

def saturation_margin(vds, vdss):
    # A device drawn with drain and source swapped reports a negative VDS.
    return abs(vds) - abs(vdss)


def cases():
    return [int(case_name(signal)) for signal in SIGNALS_UA]


def worst(values):
    if not values:
        raise SignalError("no value to judge")
    return min(values)


def margin_mv(prints, device, case):
    _, vds, vdss, _ = prints["device"][(case, device.label)]
    return saturation_margin(vds, vdss) * 1e3


def strays(prints, devices, capacitors, node, case):
    # Each entry is (far net, class, layout, fF). For a device the charge into its terminals on the
    # node comes from the intrinsic transcapacitances to its other terminals and from overlaps and
    # junctions. Only a switch's intrinsic part is a stray of the layout (its channel under the gate),
    # since in a biased device it moves with gm. A pMOS bulk is its well.
    node = set(node)
    entries = []
    for device in devices:
        inside = [terminal for terminal, pin in zip(TERMINALS, device.pins) if pin in node]
        if not inside:
            continue
        if (case, device.label) not in prints["cap"]:
            raise SignalError(f"no capacitances of {device.label} at {case} uA")
        values = dict(zip(CAPACITANCES, prints["cap"][(case, device.label)]))
        for far, pin in zip(TERMINALS, device.pins):
            if pin in node:
                continue
            kind = "well" if device.pmos and far == "b" else pin
            for near in inside:
                entries.append((pin, kind, device.role == "switch", values[f"c{near}{far}"] * 1e15))
                extrinsic = EXTRINSIC.get((near, far)) or EXTRINSIC.get((far, near))
                if extrinsic:
                    entries.append((pin, kind, True, values[extrinsic] * 1e15))
    for capacitor in capacitors:
        inside = [net in node for net in capacitor.nets]
        if any(inside) and not all(inside):
            far = capacitor.nets[inside.index(False)]
            entries.append((far, far, True, prints["wire"][(case, capacitor.label)][0] * 1e15))
    return entries


def sensitivity(prints, net, case):
    if net in GROUND:
        return 0.0
    return (prints["step"][(case, net)][0] - prints["level"][(case, net)][0]) / SUPPLY_STEP


def stray_figures(entries, prints, case, reference):
    # Layout strays by the class of their far net, and the charge that the node exchanges per volt
    # of supply with everything around it (reference: the node's own supply sensitivity)
    found = {"ground": 0.0, "vdd": 0.0, "vcl": 0.0, "wells": 0.0, "supply": 0.0}
    for far, kind, layout, value in entries:
        if layout and kind in GROUND:
            found["ground"] += value
        elif layout and kind in ("vdd", "vcl"):
            found[kind] += value
        elif layout and kind == "well":
            found["wells"] += value
        found["supply"] += value * (sensitivity(prints, far, case) - reference)
    return found


def stray_notes(entries):
    by_net, moving = {}, 0.0
    for far, kind, layout, value in entries:
        if layout:
            key = "well" if kind == "well" else far
            by_net[key] = by_net.get(key, 0.0) + value
        else:
            moving += value
    listed = ", ".join(f"{net} {value:.3g} fF" for net, value in sorted(by_net.items()))
    return f"{listed}; intrinsic parts of biased devices {moving:.3g} fF in all"


def biasgen_instance(cells):
    names = [instance for instance, master, _ in instances(cells) if master == BIASGEN]
    if len(names) != 1:
        raise MarginError(f"expected one {BIASGEN} instance, found {len(names)}")
    return names[0]


def figures(track, hold, devices, loads, capacitors, cells):
    values, notes = {}, []

    # SATURATION
    saturated = [device for device in devices if device.role == "saturated"]
    least = min(((margin_mv(track, device, case), case, device) for device in saturated for case in cases()),
                key=lambda entry: entry[0])
    values["saturation_mv"] = least[0]
    notes.append(f"least saturation margin: {least[2].label} ({least[2].name}) with each cell at {least[1]} uA")

    # T5
    # A transmission gate conducts through its better half, so each instance counts its best.
    drives = {}
    for load in loads:
        for case in cases():
            drives[(load.instance, case)] = max(track["device"][(case, device.label)][0] for device in load.t5) * 1e3
    values["t5_overdrive_mv"] = worst(drives.values())
    for kind in ("nmos", "pmos"):
        for case in cases():
            half = [track["device"][(case, device.label)][0] * 1e3 for load in loads for device in load.t5
                    if kind in device.model]
            if half:
                values[f"t5{kind[0]}_overdrive_{case}_mv"] = worst(half)

    # MILLER LOAD
    slave = [load for load in loads if load.phase == "phi2"]
    for case in cases():
        windows, levels = [], []
        for load in loads:
            g4, d3, _ = track["node"][(case, load.instance)]
            vdss6 = max(abs(track["device"][(case, device.label)][2]) for device in load.t6)
            windows.append((g4 - d3 - vdss6) * 1e3)
            levels.append(d3)
        values[f"t6_window_{case}_mv"] = worst(windows)
        values[f"d3_track_{case}_v"] = max(levels)
        for group in ("t4", "t4_cascode", "ib", "ib_cascode"):
            values[f"{group}_{case}_mv"] = worst([margin_mv(track, device, case) for load in loads
                                                  for device in getattr(load, group)])
            values[f"{group}_hold_{case}_mv"] = worst([margin_mv(hold, device, case) for load in slave
                                                       for device in getattr(load, group)])
        values[f"slew_track_{case}_ua"] = max(sum(abs(track["device"][(case, device.label)][3]) for device in load.slew_out)
                                              for load in loads) * 1e6
        values[f"slew_hold_{case}_ua"] = max(sum(abs(hold["device"][(case, device.label)][3]) for device in load.slew_out)
                                             for load in slave) * 1e6

    # STRAYS
    # Y moves with vdd in track, so what it draws is the charge against quiet nets (quiet). D3 is
    # held by the Miller loop in hold, so what matters is the charge that nets moving with vdd push
    # into it (supply). T4's gate follows vdd through C4 in hold, so again against quiet nets.
    for case in cases():
        for node, state, prints, chosen, name in (("y", "track", track, lambda load: {load.y}, "quiet"),
                                                  ("d3", "hold", hold, lambda load: load.held_node, "supply"),
                                                  ("g4", "hold", hold, lambda load: {load.g4}, "quiet")):
            found = {}
            for load in (loads if state == "track" else slave):
                chosen_nets = chosen(load)
                entries = strays(prints, devices, capacitors, chosen_nets, case)
                own = {"y": load.y, "d3": load.amp, "g4": load.g4}[node]
                figures_here = stray_figures(entries, prints, case, sensitivity(prints, own, case))
                if name == "quiet":
                    figures_here["quiet"] = -figures_here.pop("supply")
                notes.append(f"{node} of {load.instance} in {state} at {case} uA: {stray_notes(entries)}")
                for key, value in figures_here.items():
                    found[key] = max(found.get(key, value), value)
            for key in ("ground", "vdd", "vcl", "wells", name):
                values[f"{node}_{key}_{case}_ff"] = found[key]

    # BIAS GENERATOR
    bias = biasgen_instance(cells)
    for device in devices:
        if device.instance == bias and device.role == "saturated":
            values[f"biasgen_{device.name}_mv"] = worst([margin_mv(track, device, case) for case in cases()])

    values["t6_window_mv"] = worst([values[f"t6_window_{case}_mv"] for case in cases()])
    values["slew_track_ua"] = max(values[f"slew_track_{case}_ua"] for case in cases())
    values["slew_hold_ua"] = max(values[f"slew_hold_{case}_ua"] for case in cases())
    return values, notes


def report(track, hold, devices, loads):
    lines = []
    for device in devices:
        for case in cases():
            vgt, vds, vdss, ids = track["device"][(case, device.label)]
            text = f"VGS - VT {vgt:.3f} V, {abs(ids) * 1e6:.3g} uA"
            if device.role != "switch":
                text += f", VDS - VDSsat {saturation_margin(vds, vdss):.3f} V"
            name = f"{device.label}, {device.alias} in the schematic" if device.alias else device.label
            lines.append(f"# {name} ({device.role}) in track with each cell at {case} uA: {text}")
    for load in loads:
        for state, prints in (("track", track), ("hold", hold)):
            for case in cases():
                if (case, load.instance) in prints["node"]:
                    g4, d3, y = prints["node"][(case, load.instance)]
                    lines.append(f"# {load.instance} in {state} at {case} uA: g4 {g4:.3f} V, D3 {d3:.3f} V, Y {y:.3f} V")
    for (case, label), (vgt, vds, vdss, ids) in sorted(hold["device"].items()):
        lines.append(f"# {label} after {HOLD_NS} ns of hold at {case} uA: VGS - VT {vgt:.3f} V, "
                     f"VDS - VDSsat {saturation_margin(vds, vdss):.3f} V, {abs(ids) * 1e6:.3g} uA")
    return "\n".join(lines) + "\n"


# SIMULATION

def measure(header, netlist, folder):
    folder = Path(folder)
    spice_init(folder)
    schematics = {}
    for path in sorted(CELLS.glob("*.spice")):
        schematics.update(subcircuits(path.read_text()))
    cells = {name: block for name, block in netlist_cells(netlist).items() if name in LEAVES}
    cells[TOP] = schematics[TOP]
    devices = stage_devices(cells, triode_devices(schematics), schematics)
    loads = miller_loads(cells, devices)
    if len(loads) != 2:
        raise MarginError(f"expected two Miller loads, found {len(loads)}")
    capacitors = stage_capacitors(cells)
    cells_text = "\n".join(cells.values())
    header = Path(header).resolve()

    track = parse_prints(run_ngspice(folder, "margins.sp", track_deck(header, cells_text, devices, loads, capacitors)))
    require_prints(track, "device", [device.label for device in devices], "track")
    require_prints(track, "node", [load.instance for load in loads], "track")
    hold = parse_prints(run_ngspice(folder, "margins_hold.sp",
                                    hold_deck(header, cells_text, devices, loads, capacitors)))
    slave = [load for load in loads if load.phase == "phi2"]
    require_prints(hold, "device", [device.label for load in slave for device in devices
                                    if device.instance == load.instance], "hold")
    require_prints(hold, "node", [load.instance for load in slave], "hold")
    for prints, chosen, deck in ((track, loads, "track"), (hold, slave, "hold")):
        targets = set().union(*(node_targets(load, deck == "hold") for load in chosen))
        require_prints(prints, "cap", [device.label for device in devices if set(device.pins) & targets], deck)
        require_prints(prints, "wire", [capacitor.label for capacitor in capacitors if set(capacitor.nets) & targets], deck)
    return track, hold, devices, loads, capacitors, cells


def main(argv=None):
    arguments = command_arguments(
        "python3 -m slimcopy.margins",
        "Saturation margins, T5's drive, the Miller load's levels and the strays on Y and D3, in track and "
        "hold at both signal ends.",
        argv,
    )

    try:
        require_netlists(arguments)
        track, hold, devices, loads, capacitors, cells = measure(arguments.header, arguments.netlist, arguments.folder)
        values, notes = figures(track, hold, devices, loads, capacitors, cells)
    except (ExtractError, OSError, subprocess.TimeoutExpired) as error:
        print(f"slimcopy.margins: error: {error}", file=sys.stderr)
        return 2

    print("# cells from the simulated netlist, triode references named in the schematics")
    sys.stdout.write(report(track, hold, devices, loads))
    sys.stdout.write("".join(f"# {note}\n" for note in notes))
    sys.stdout.write("".join(f"{name} = {value:.4g}\n" for name, value in values.items()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
