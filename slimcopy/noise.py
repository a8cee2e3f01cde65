import math
import re
import subprocess
import sys

from slimcopy import loop
from slimcopy.errors import ExtractError, SignalError

BAND = "dec 20 1k 20g"
TRACKING = {"phi1": 0, "phi2": 1}  # index of the cell that tracks in each phase
RESULT_LINE = re.compile(r"^(transfer|total) (\S+)\s*$", re.M)


def held_noise(total_v2, transfer_ohm):
    # The frozen T4 gate noise, referred to the held current by the low-frequency
    # transfer from the bus current to T4's gate.
    if not (math.isfinite(total_v2) and math.isfinite(transfer_ohm)) or total_v2 < 0 or transfer_ohm <= 0:
        raise SignalError(f"cannot refer {total_v2:g} V^2 through {transfer_ohm:g} Ohm")
    return math.sqrt(total_v2) / transfer_ohm


def stage_figures(master, slave):
    # Master and slave freeze independent samples, and both reach each output sample.
    if not master or sorted(master) != sorted(slave):
        raise SignalError(f"master levels {sorted(master)} and slave levels {sorted(slave)} differ")
    stage = {level: math.hypot(master[level], slave[level]) for level in master}
    return {"sampled_na": max(stage.values()) * 1e9}


def parse_log(log, deck):
    values = {}
    for name, value in RESULT_LINE.findall(log):
        if name in values:
            raise SignalError(f"{deck} printed {name} twice")
        try:
            values[name] = float(value)
        except ValueError:
            raise SignalError(f"{deck} printed {name} as {value!r}") from None
    missing = {"transfer", "total"} - set(values)
    if missing:
        raise SignalError(f"{deck} printed no {', '.join(sorted(missing))}")
    return values["total"], values["transfer"]


def noise_circuit(header, cells_text, cells, gates, phase, signal):
    lines, _ = loop.deck_text(header, cells_text, cells, gates, phase, signal)
    lines[0] = f"* sampled noise of the tracking cell, {phase} high, {signal} uA"
    return lines + [
        "itest 0 iin dc 0 ac 1",
        "* Sparse is kept because KLU gives wrong .noise results.",
        ".options sparse",
    ]


def noise_deck(circuit, cells, phase, warm_start):
    # warm_start holds the .nodeset lines of the solved operating point (loop.nodesets), so that
    # the ac and noise runs each start their own operating point from it.
    line = f"dut_{cells[TRACKING[phase]][0]}_g4"
    lines = circuit + warm_start + [
        ".control",
        "option noopiter=0",
        "ac lin 1 1k 1k",
        f"let transfer = mag(v({line}))",
        "echo transfer $&transfer",
        "* Squared units, so that the total below is in V^2.",
        "set sqrnoise",
        f"noise v({line}, vdd) itest {BAND}",
        "setplot noise2",
        "echo total $&onoise_total",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def measure(header, netlist, folder):
    folder, header, cells_text, cells, gates = loop.prepare(header, netlist, folder)
    cells_noise = {"phi1": {}, "phi2": {}}
    for phase in loop.PHASES:
        for signal in loop.SIGNALS_UA:
            stem = f"noise_{loop.Case(phase, signal).name}"
            deck = f"{stem}.sp"
            circuit = noise_circuit(header, cells_text, cells, gates, phase, signal)
            warm_start = loop.nodesets(folder, stem, circuit)
            log = loop.run_ngspice(folder, deck, noise_deck(circuit, cells, phase, warm_start))
            cells_noise[phase][signal] = held_noise(*parse_log(log, deck))
    return cells_noise["phi1"], cells_noise["phi2"]


def main(argv=None):
    arguments = loop.command_arguments(
        "python3 -m slimcopy.noise",
        "Sampled noise of the held output current, an estimate from .noise at the track operating point.",
        argv,
    )

    try:
        loop.require_netlists(arguments)
        master, slave = measure(arguments.header, arguments.netlist, arguments.folder)
        values = stage_figures(master, slave)
    except (ExtractError, OSError, subprocess.TimeoutExpired) as error:
        print(f"slimcopy.noise: error: {error}", file=sys.stderr)
        return 2

    for signal in loop.SIGNALS_UA:
        print(
            f"# master at {loop.BIAS_UA + signal} uA {master[signal] * 1e9:.2f} nA rms, "
            f"slave at {loop.BIAS_UA - signal} uA {slave[signal] * 1e9:.2f} nA rms"
        )
    sys.stdout.write("".join(f"{name} = {value:.6g}\n" for name, value in values.items()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
