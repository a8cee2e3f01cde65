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
RESULT_LINE = re.compile(r"^margin (m?\d+) (\S+) (\S+) (\S+) (\S+)\s*$", re.M)


class MarginError(ExtractError):
    pass


@dataclass(frozen=True)
class Device:
    label: str  # instance path below the stage, as xcellm.xm1
    model: str
    role: str  # switch, triode or saturated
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
            for device, model, role, alias in mos_devices(master, cells[master], {"phi"}, triode,
                                                          schematics.get(master, "")):
                devices.append(Device(f"{name}.{device}", model, role, alias))
    for device, model, role, alias in mos_devices(TOP, cells[TOP], {"phi1", "phi2", "phi1d", "phi2d"}, triode):
        devices.append(Device(device, model, role, alias))
    if not any(device.role == "saturated" for device in devices):
        raise MarginError("the stage holds no device to hold to saturation")
    return devices


def t5_devices(devices, cells):
    # T5 is the switch inside the Miller amplifier cell.
    instances = {line.split()[0].lower() for line in loop.logical_lines(cells[TOP])[1:]
                 if line.split() and line.split()[-1].lower() == "sc_miller"}
    found = [device for device in devices if device.role == "switch" and device.label.split(".")[0] in instances]
    if len(found) != 2:
        raise MarginError(f"expected T5 in both Miller amplifiers, found {len(found)}")
    return found


# DECK

def case_name(signal_ua):
    return f"m{abs(signal_ua)}" if signal_ua < 0 else str(signal_ua)


def case_signal(name):
    return -int(name[1:]) if name.startswith("m") else int(name)


def deck_text(header, cells_text, devices):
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
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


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
    drive = [(values[(signal, device.label)][0], signal, device.label)
             for device in t5 for signal in SIGNALS_UA]
    if not saturated or not drive:
        raise SignalError("no saturation or T5 margin to judge")
    return min(saturated), min(drive)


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
    log = loop.run_ngspice(folder, "margins.sp", deck_text(Path(header).resolve(), cells_text, devices))
    return parse_log(log, devices), devices, t5


def main(argv=None):
    arguments = loop.command_arguments(
        "python3 -m slimcopy.margins",
        "Saturation margins of every biased device and the overdrive of T5, in track at both signal ends.",
        argv,
    )

    try:
        loop.require_netlists(arguments)
        values, devices, t5 = measure(arguments.header, arguments.netlist, arguments.folder)
        (worst_margin, margin_case, margin_device), (worst_drive, drive_case, drive_device) = figures(values, devices, t5)
    except (ExtractError, OSError, subprocess.TimeoutExpired) as error:
        print(f"slimcopy.margins: error: {error}", file=sys.stderr)
        return 2

    print("# cells from the simulated netlist, triode references named in the schematics, both phases high")
    sys.stdout.write(report(values, devices))
    print(f"# least saturation margin: {margin_device} at {margin_case} uA signal")
    print(f"# least T5 overdrive: {drive_device} at {drive_case} uA signal")
    print(f"saturation_mv = {worst_margin * 1e3:.4g}")
    print(f"t5_overdrive_mv = {worst_drive * 1e3:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
