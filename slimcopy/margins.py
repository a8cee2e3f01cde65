import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from slimcopy import loop
from slimcopy.errors import ExtractError, SignalError

CELLS = loop.ROOT / "cells"
TOP = "slimcopy"
SIGNALS_UA = (-20, 20)  # each cell tracks 50 + i
PARAMETERS = ("vgt", "vds", "vdss")
CELL_PHASES = {"phi", "phid", "phib"}  # the clock nets inside a cell
T5 = "xm5"  # both halves of T5 begin with this name
SLEW = "xab"  # the slew path of the Miller load
T6 = "xm6"
RESULT_LINE = re.compile(r"^margin (m?\d+) (\S+) (\S+) (\S+) (\S+)\s*$", re.M)


class MarginError(ExtractError):
    pass


@dataclass(frozen=True)
class Device:
    label: str  # instance path below the stage, as xcellm.xm1
    model: str
    role: str  # switch, triode, slew or saturated
    alias: str = ""  # the schematic's name of an extracted device

    @property
    def path(self):
        return f"n.xdut.{self.label}.n{self.model}"

    @property
    def cell_device(self):
        return self.label.rsplit(".", 1)[-1]


# NETLIST

def mos_lines(block):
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
        for fields, comment in mos_lines(block):
            if re.match(r"\s*triode\b", comment, re.I):
                found.add((cell, fields[0].lower()))
    return found


def schematic_names(block):
    # An extracted finger is known by its model, gate and channel nets
    names = {}
    for fields, _ in mos_lines(block):
        names[(fields[5].lower(), fields[2].lower(), frozenset((fields[1].lower(), fields[3].lower())))] = fields[0].lower()
    return names


def mos_devices(cell, block, gate_nets, triode, schematic=""):
    known = schematic_names(schematic) if schematic else {}
    devices = []
    for fields, _ in mos_lines(block):
        name = fields[0].lower()
        alias = known.get((fields[5].lower(), fields[2].lower(), frozenset((fields[1].lower(), fields[3].lower()))), "")
        alias = "" if alias == name else alias
        if fields[2].lower() in gate_nets:
            role = "switch"
        elif (alias or name).startswith(SLEW):
            role = "slew"  # off in settled track, printed but not held to saturation
        elif (cell, alias or name) in triode:
            role = "triode"
        else:
            role = "saturated"
        devices.append((name, fields[5].lower(), role, alias))
    return devices


def stage_devices(cells, triode, schematics=None):
    # Switches are the devices gated by a clock phase.
    schematics = schematics or {}
    if TOP not in cells:
        raise MarginError(f"no {TOP} subcircuit among the cells")
    devices = []
    for line in loop.logical_lines(cells[TOP])[1:]:
        fields = line.split()
        if not fields or fields[0][0].lower() != "x":
            continue
        name, master = fields[0].lower(), fields[-1].lower()
        if master in cells:
            for device, model, role, alias in mos_devices(master, cells[master], CELL_PHASES, triode,
                                                          schematics.get(master, "")):
                devices.append(Device(f"{name}.{device}", model, role, alias))
    for device, model, role, alias in mos_devices(TOP, cells[TOP], {"phi1", "phi2", "phi1d", "phi2d"}, triode):
        devices.append(Device(device, model, role, alias))
    if not any(device.role == "saturated" for device in devices):
        raise MarginError("the stage holds no device to hold to saturation")
    return devices


def miller_instances(cells):
    return [line.split()[0].lower() for line in loop.logical_lines(cells[TOP])[1:]
            if line.split() and line.split()[-1].lower() == "sc_miller"]


def t5_devices(devices, cells):
    # T5 is the switch inside the Miller amplifier cell, one device or both halves of a
    # transmission gate.
    instances = miller_instances(cells)
    found = [device for device in devices if device.role == "switch" and device.label.split(".")[0] in instances
             and device.cell_device.startswith(T5)]
    if len(instances) != 2 or {device.label.split(".")[0] for device in found} != set(instances):
        raise MarginError(f"expected T5 in both Miller amplifiers, found {len(found)} devices")
    return found


# DECK

def case_name(signal_ua):
    return f"m{abs(signal_ua)}" if signal_ua < 0 else str(signal_ua)


def case_signal(name):
    return -int(name[1:]) if name.startswith("m") else int(name)


@dataclass(frozen=True)
class Load:
    instance: str  # the Miller amplifier, as xampm
    amp: str  # its D3 net in the stage
    phase: str  # the raw phase it takes
    t6: Device
    slew: tuple  # the slew path's devices

    def node(self, name):
        return f"xdut.{self.instance}.{name}"


def miller_loads(cells, devices):
    # The track-regulated load has T6 from D3 to Y, gated by vb6. A load without T6 gives
    # no window and no slew path to print.
    loads = []
    for line in loop.logical_lines(cells[TOP])[1:]:
        fields = line.split()
        if not fields or fields[-1].lower() != "sc_miller":
            continue
        instance = fields[0].lower()
        nodes = loop.instance_nodes(fields)
        own = [device for device in devices if device.label.split(".")[0] == instance]
        t6 = [device for device in own if device.cell_device == T6]
        if not t6:
            return []
        slew = tuple(device for device in own if device.cell_device.startswith(SLEW))
        loads.append(Load(instance, nodes[1].lower(), nodes[2].lower(), t6[0], slew))
    return loads


def slew_current(load):
    if not load.slew:
        return "let slew = 0"
    return "let slew = " + " + ".join(f"abs(@{device.path}[ids])" for device in load.slew)


def load_lines(case, loads):
    lines = []
    for load in loads:
        lines += [f"let g4 = v({load.node('g4')})", f"let d3 = v(xdut.{load.amp})", f"let y = v({load.node('y')})",
                  f"let vdss6 = @{load.t6.path}[vdss]", slew_current(load),
                  f"echo load {case} {load.instance} $&g4 $&d3 $&y $&vdss6 $&slew"]
    return lines


def deck_text(header, cells_text, devices, loads=()):
    lines = ["* operating margins of the stage in track", f".include {header}", cells_text, ".param inject=0",
             "vdd vdd 0 {vdd}", "iref vdd iref 10u", "vphi1 phi1 0 {vdd}", "vphi2 phi2 0 {vdd}",
             "iin 0 iin {inject}", "xdut vdd 0 iin iout iref phi1 phi2 slimcopy", ".control"]

    # Both phases high join both cells as diodes on one bus, so each tracks 50 uA plus half the injection.
    for signal in SIGNALS_UA:
        lines += [f"alterparam inject={2 * signal}u", "reset", "op"]
        for device in devices:
            for index, parameter in enumerate(PARAMETERS):
                lines.append(f"let p{index} = @{device.path}[{parameter}]")
            lines.append(f"echo margin {case_name(signal)} {device.label} $&p0 $&p1 $&p2")
        lines += load_lines(case_name(signal), loads)
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def hold_deck(header, cells_text, loads):
    # The slave holds for 500 ns after phi2 falls while the master tracks and the output pin sits
    # near VBR, and its load is read at the end. The injection halves once the slave holds, so
    # that the master tracks the same current as the slave holds. Only the slave's load is read, the master's is
    # the same circuit.
    slave = [load for load in loads if load.phase == "phi2"]
    if len(slave) != 1:
        raise MarginError(f"expected one Miller load on phi2, found {len(slave)}")
    load = slave[0]
    saved = " ".join([f"v({load.node('g4')})", f"v(xdut.{load.amp})", f"v({load.node('y')})"] +
                     [f"@{device.path}[ids]" for device in load.slew])
    lines = ["* operating margins of the slave's load in hold", f".include {header}", cells_text,
             ".param inject=0", "vdd vdd 0 {vdd}", "iref vdd iref 10u", "vphi1 phi1 0 {vdd}",
             "vphi2 phi2 0 pwl(0 {vdd} 200n {vdd} 201n 0)", "iin 0 iin pwl(0 {inject} 250n {inject} 251n {inject/2})",
             "viout iout 0 1.1",
             "xdut vdd 0 iin iout iref phi1 phi2 slimcopy", ".control", f"save {saved}"]
    for signal in SIGNALS_UA:
        lines += [f"alterparam inject={2 * signal}u", "reset", "tran 2n 700n"]
        lines += [f"let g4 = v({load.node('g4')})[length(time) - 1]",
                  f"let d3 = v(xdut.{load.amp})[length(time) - 1]",
                  f"let y = v({load.node('y')})[length(time) - 1]"]
        # A saved device vector must be copied before it can be indexed.
        lines.append("let slew = 0")
        for index, device in enumerate(load.slew):
            lines += [f"let path{index} = @{device.path}[ids]",
                      f"let slew = slew + abs(path{index}[length(path{index}) - 1])"]
        lines.append(f"echo hold {case_name(signal)} {load.instance} $&g4 $&d3 $&y $&slew")
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


LOAD_LINE = re.compile(r"^(load|hold) (m?\d+) (\S+) ((?:\S+ ?)+)\s*$", re.M)


def parse_loads(log, loads, kind, count):
    values = {}
    for found_kind, case, instance, numbers in LOAD_LINE.findall(log):
        if found_kind != kind:
            continue
        try:
            numbers = tuple(float(number) for number in numbers.split())
        except ValueError:
            raise SignalError(f"the {kind} print of {instance} at {case} was {numbers}") from None
        if len(numbers) != count:
            raise SignalError(f"the {kind} print of {instance} at {case} holds {len(numbers)} values, expected {count}")
        values[(case_signal(case), instance)] = numbers
    return values


def parse_log(log, devices):
    values = {}
    for case, label, *numbers in RESULT_LINE.findall(log):
        try:
            values[(case_signal(case), label)] = tuple(float(number) for number in numbers)
        except ValueError:
            raise SignalError(f"the margin of {label} at {case} was printed as {' '.join(numbers)}") from None
    expected = {(signal, device.label) for signal in SIGNALS_UA for device in devices}
    missing = sorted(expected - set(values))
    if missing:
        raise SignalError(f"no margin printed for {', '.join(f'{label} at {signal} uA' for signal, label in missing[:4])}")
    return values


# FIGURES

def saturation_margin(vds, vdss):
    # PSP gives pMOS voltages with their sign, so magnitudes are compared.
    return abs(vds) - abs(vdss)


def figures(values, devices, t5):
    saturated = [(saturation_margin(vds, vdss), case, device.label) for device in devices
                 if device.role == "saturated" for (case, label), (_, vds, vdss) in values.items()
                 if label == device.label]
    # A transmission gate conducts through its better half, so each instance counts its best.
    best = {}
    for device in t5:
        for signal in SIGNALS_UA:
            key = (device.label.split(".")[0], signal)
            drive = (values[(signal, device.label)][0], signal, device.label)
            best[key] = max(best.get(key, drive), drive)
    if not saturated or not best:
        raise SignalError("no saturation or T5 margin to judge")
    return min(saturated), min(best.values())


def load_figures(track, hold):
    # track holds (g4, D3, Y, VDSsat of T6, slew current), hold (g4, D3, Y, slew current)
    if not track or not hold:
        raise SignalError("no track or no hold print of the Miller load")
    window = min((g4 - d3 - vdss6, signal, instance) for (signal, instance), (g4, d3, _, vdss6, _) in track.items())
    return {
        "t6_window_mv": (window[0] * 1e3, window[1], window[2]),
        "d3_track_min_v": min((values[1], *key) for key, values in track.items()),
        "d3_track_max_v": max((values[1], *key) for key, values in track.items()),
        "slew_track_ua": max((values[4] * 1e6, *key) for key, values in track.items()),
        "slew_hold_ua": max((values[3] * 1e6, *key) for key, values in hold.items()),
    }


def load_report(track, hold):
    lines = []
    for (signal, instance), (g4, d3, y, vdss6, slew) in sorted(track.items()):
        lines.append(f"# {instance} in track, cell at {50 + signal} uA: g4 {g4:.3f} V, D3 {d3:.3f} V, Y {y:.3f} V, "
                     f"T6 window {(g4 - d3 - vdss6) * 1e3:.1f} mV, slew path {slew * 1e9:.3g} nA")
    for (signal, instance), (g4, d3, y, slew) in sorted(hold.items()):
        lines.append(f"# {instance} after 500 ns of hold, cell at {50 + signal} uA: g4 {g4:.3f} V, D3 {d3:.3f} V, "
                     f"Y {y:.3f} V, slew path {slew * 1e9:.3g} nA")
    return "\n".join(lines) + "\n"


def report(values, devices):
    lines = []
    for device in devices:
        for signal in SIGNALS_UA:
            vgt, vds, vdss = values[(signal, device.label)]
            text = f"VGS - VT {vgt:.3f} V"
            if device.role != "switch":
                text += f", VDS - VDSsat {saturation_margin(vds, vdss):.3f} V"
            name = f"{device.label}, {device.alias} in the schematic" if device.alias else device.label
            lines.append(f"# {name} ({device.role}) with each cell at {50 + signal} uA: {text}")
    return "\n".join(lines) + "\n"


def measure(header, netlist, folder):
    folder = Path(folder)
    loop.spice_init(folder)
    schematics = {}
    for path in sorted(CELLS.glob("*.spice")):
        schematics.update(loop.subcircuits(path.read_text()))
    cells = {name: block for name, block in loop.netlist_cells(netlist).items() if name in loop.LEAVES}
    cells[TOP] = schematics[TOP]
    devices = stage_devices(cells, triode_devices(schematics), schematics)
    t5 = t5_devices(devices, cells)
    cells_text = "\n".join(cells.values())
    loads = miller_loads(cells, devices)
    header = Path(header).resolve()
    log = loop.run_ngspice(folder, "margins.sp", deck_text(header, cells_text, devices, loads))
    track, hold = {}, {}
    if loads:
        track = parse_loads(log, loads, "load", 5)
        hold_log = loop.run_ngspice(folder, "margins_hold.sp", hold_deck(header, cells_text, loads))
        hold = parse_loads(hold_log, loads, "hold", 4)
        expected = len(loads) * len(SIGNALS_UA)
        if len(track) != expected or len(hold) != len(SIGNALS_UA):
            raise SignalError(f"the Miller loads gave {len(track)} track and {len(hold)} hold prints")
    return parse_log(log, devices), devices, t5, track, hold


def main(argv=None):
    arguments = loop.command_arguments(
        "python3 -m slimcopy.margins",
        "Saturation margins of every biased device, the overdrive of T5 and the Miller load's levels, at both signal ends.",
        argv,
    )

    try:
        loop.require_netlists(arguments)
        values, devices, t5, track, hold = measure(arguments.header, arguments.netlist, arguments.folder)
        (worst_margin, margin_case, margin_device), (worst_drive, drive_case, drive_device) = figures(values, devices, t5)
        loads = load_figures(track, hold) if track else {}
    except (ExtractError, OSError, subprocess.TimeoutExpired) as error:
        print(f"slimcopy.margins: error: {error}", file=sys.stderr)
        return 2

    print("# cells from the simulated netlist, triode references named in the schematics, both phases high")
    sys.stdout.write(report(values, devices))
    print(f"# least saturation margin: {margin_device} at {margin_case} uA signal")
    print(f"# least T5 overdrive: {drive_device} at {drive_case} uA signal")
    if loads:
        sys.stdout.write(load_report(track, hold))
        for name, (value, signal, instance) in loads.items():
            print(f"# {name}: {instance} at {signal} uA signal")
    print(f"saturation_mv = {worst_margin * 1e3:.4g}")
    print(f"t5_overdrive_mv = {worst_drive * 1e3:.4g}")
    for name, (value, _, _) in loads.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
