import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from slimcopy import clocks, extract, loop, model, noise
from slimcopy.errors import ExtractError
from slimcopy.rawfile import read_raw, transient_plot

ROOT = Path(__file__).resolve().parent.parent
LEVELS_UA = (-20, -15, -10, -5, 0, 5, 10, 15, 20)
WARM_UP = 4  # periods at zero input before the first level
REPEAT = 2  # periods per level, the last one is read
STEP_V = 0.1  # hold node moved by this much either way for the conductance
RIPPLE_V = 0.1
# Six block decks and the whole copy deck run in turn, so 1e-5 keeps the bench within 8 minutes
# of one core. SIGNOFF_PRECISION tightens it for the precision record.
RELTOL = 1e-5
VBR_GUESS = 1.1  # V, replaced by the tracked bus voltage at zero input after the first run
TCLOCK = 200e-9
TCLK = 500e-9
FRIPPLE = 1e6
SAMPLE_OFFSET = 3e-9
NODES = ("v(phi)", "v(phib)", "i(vin)", "i(vhold)", "i(vsource)", "v(bus)", "v(gate)", "v(xamp.g4)")


class ModelError(ExtractError):
    pass


# BLOCK DECK

def schedule():
    levels = [0.0] * WARM_UP
    for level in LEVELS_UA:
        levels += [level * 1e-6] * REPEAT
    read = [WARM_UP + REPEAT * index + REPEAT - 1 for index in range(len(LEVELS_UA))]
    return levels, read


def pwl(values, first_change, slope=1e-9):
    # One value per period, changed at first_change + k * TCLK for period k + 1
    points = [f"0 {values[0]:.9g}"]
    for period in range(1, len(values)):
        instant = first_change + (period - 1) * TCLK
        points += [f"{instant:.9g} {values[period - 1]:.9g}", f"{instant + slope:.9g} {values[period]:.9g}"]
    return "pwl(" + " ".join(points) + ")"


def block_deck(name, header, netlist, inputs, holds, vbr, ripple_v=0.0, ripple_deg=0.0, reltol=RELTOL):
    periods = len(inputs)
    phase = ripple_deg - 360 * FRIPPLE * TCLOCK
    lines = [
        f"* cell block {name}",
        f".include {header}",
        f".include {netlist}",
        f".param tclock={TCLOCK:g} tclk={TCLK:g} tedge=1n tgap=4n",
        ".param twidth={tclk/2-tgap-2*tedge}",
        "",
        "* SUPPLY, REFERENCE AND BIAS",
        f"vdd vdd 0 sin({{vdd}} {ripple_v:g} {FRIPPLE:g} 0 0 {phase:.9g})",
        "iref vdd iref 10u",
        "xbias iref vbp vcp vcl vcn vb6 vdd 0 sc_biasgen",
        "",
        "* CELL, AS IN THE STAGE",
        "xsrc source vbp vcp vdd sc_pbias",
        "vsource source bus 0",
        "xcell bus gate amp phid 0 vdd vbp sc_memcell",
        "xamp gate amp phi phid vb6 vbp vcp vcn vcl vdd 0 sc_miller",
        "xrd phi phid 0 rhigh w=0.5u l=15u",
        "xrdb phib phibd 0 rhigh w=0.5u l=15u",
        "xwbus bus 0 cparasitic c=10f",
        "xwphid phid 0 cparasitic c=3f",
        "xwphibd phibd 0 cparasitic c=3f",
        "",
        "* CLOCKS AS IN THE RIG, BOTH HIGH UNTIL TCLOCK/2",
        "vclk clk start pulse(0 {vdd} {tclock} {tedge} {tedge} {twidth} {tclk})",
        "vclkb clkb startb pulse(0 {vdd} {tclock+tclk/2} {tedge} {tedge} {twidth} {tclk})",
        "vstart start 0 pwl(0 {vdd} {tclock/2} {vdd} {tclock/2+tedge} 0)",
        "vstartb startb 0 pwl(0 {vdd} {tclock/2} {vdd} {tclock/2+tedge} 0)",
        "rclk clk phi 200",
        "rclkb clkb phib 200",
        "",
        "* INPUT, 20 MOHM AND 0.2 PF, INTO THE BUS IN TRACK AND AWAY IN HOLD",
        # The level changes in the middle of hold and the hold node in the middle of track.
        f"isig 0 src {pwl(inputs, TCLOCK + 0.75 * TCLK)}",
        "rsrc src 0 20meg",
        "csrc src 0 0.2p",
        "vin src srcin 0",
        "xin srcin phid bus 0 sg13_hv_nmos w=4u l=0.45u ng=2",
        "xdump src phibd dump 0 sg13_hv_nmos w=4u l=0.45u ng=2",
        f"vdump dump 0 {vbr:.9g}",
        "",
        "* HOLD NODE BEYOND A TRANSFER SWITCH",
        "xhold bus phibd hold 0 sg13_hv_nmos w=4u l=0.45u ng=2",
        f"vhold hold 0 {pwl(holds, TCLOCK + 0.25 * TCLK)}",
        "",
        f".options method=gear reltol={reltol:g} vntol=1e-8 abstol=1e-13",
        f".tran 2n {TCLOCK + periods * TCLK:.9g}",
        ".control",
        "save " + " ".join(NODES),
        "run",
        f"write {name}.raw " + " ".join(NODES),
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# BLOCK READINGS

@dataclass
class Reading:
    x: np.ndarray  # A, tracked into the bus
    held: np.ndarray  # A, e = -(x + i_out)
    source_step: np.ndarray  # A, I0 source in hold less in track
    bus_t: np.ndarray
    bus_h: np.ndarray
    gate_t: np.ndarray
    gate_h: np.ndarray
    line_t: np.ndarray
    line_h: np.ndarray


def read_block(path, periods, read):
    plot = transient_plot(read_raw(path))
    time = plot.data[:, 0].real
    vectors = {name: plot.vector(name).real for name in NODES}
    for name, values in vectors.items():
        if not np.all(np.isfinite(values)):
            raise ModelError(f"{path}: {name} holds non-finite values")
    track, hold = clocks.clock_windows(time, vectors["v(phi)"], vectors["v(phib)"])
    if len(track) != periods or len(hold) != periods:
        raise ModelError(f"{path}: {len(track)} track and {len(hold)} hold windows, expected {periods}")
    at_track = clocks.sample_instants(track, SAMPLE_OFFSET)[read]
    at_hold = clocks.sample_instants(hold, SAMPLE_OFFSET)[read]

    def sample(name, instants):
        return np.interp(instants, time, vectors[name])

    x = sample("i(vin)", at_track)
    return Reading(
        x=x,
        held=-(x + sample("i(vhold)", at_hold)),
        source_step=sample("i(vsource)", at_hold) - sample("i(vsource)", at_track),
        bus_t=sample("v(bus)", at_track),
        bus_h=sample("v(bus)", at_hold),
        gate_t=sample("v(gate)", at_track),
        gate_h=sample("v(gate)", at_hold),
        line_t=sample("v(xamp.g4)", at_track),
        line_h=sample("v(xamp.g4)", at_hold),
    )


def cell_parameters(corner, runs, noise_master, noise_slave):
    clean, up, down = runs["clean"], runs["up"], runs["down"]
    levels, read = schedule()
    x = clean.x
    if np.any(np.diff(x) <= 0):
        raise ModelError("the tracked currents of the block levels do not rise")

    # Track slopes refer the gate and T4's gate line to the tracked current
    gate_slope = np.gradient(x, clean.gate_t)
    line_slope = np.gradient(x, clean.line_t)

    conductance = (up.held - down.held) / (2 * STEP_V)
    source = -(up.source_step - down.source_step) / (2 * STEP_V)
    coupling = gate_slope * (up.gate_h - down.gate_h) / (2 * STEP_V)
    t5 = line_slope * (clean.line_h - clean.line_t)
    switch = clean.held - t5 - conductance * (clean.bus_h - clean.bus_t)

    # Supply sine phase at the read periods, 0 and 90 degrees at the first rising edge
    turns = np.radians(360 * FRIPPLE * TCLK * np.asarray(read))
    error0 = (runs["ripple0"].held - clean.held) / RIPPLE_V
    error90 = (runs["ripple90"].held - clean.held) / RIPPLE_V
    # e = c cos(psi) + s sin(psi), with psi = turns and turns + 90 degrees in the two runs
    cosine = error0 * np.cos(turns) - error90 * np.sin(turns)
    sine = error0 * np.sin(turns) + error90 * np.cos(turns)

    return model.CellParameters(
        corner=corner,
        levels_a=x.tolist(),
        track_v=clean.bus_t.tolist(),
        feedthrough_a=clean.held.tolist(),
        t5_a=t5.tolist(),
        switch_a=switch.tolist(),
        conductance_s=conductance.tolist(),
        source_s=source.tolist(),
        coupling_s=coupling.tolist(),
        noise_master_a=noise_at(x, noise_master, 1).tolist(),
        noise_slave_a=noise_at(x, noise_slave, -1).tolist(),
        supply_cos=cosine.tolist(),
        supply_sin=sine.tolist(),
        ripple_hz=FRIPPLE,
        clock_s=TCLK,
    ).check()


def noise_at(x, by_signal, sign):
    # The noise bench's master tracks 50 + s uA and its slave 50 - s uA
    signals = sorted(by_signal)
    currents = np.array([sign * signal * 1e-6 for signal in signals])
    values = np.array([by_signal[signal] for signal in signals])
    order = np.argsort(currents)
    return np.polyval(np.polyfit(currents[order] * 1e6, values[order], 2), np.asarray(x) * 1e6)


# RUNS

def run_blocks(folder, header, netlist, reltol=RELTOL):
    levels, read = schedule()
    periods = len(levels)

    def block(name, holds, vbr, **ripple):
        text = block_deck(name, header, netlist, levels, holds, vbr, reltol=reltol, **ripple)
        loop.run_ngspice(folder, f"{name}.sp", text)
        return read_block(folder / f"{name}.raw", periods, read)

    first = block("block_track", [VBR_GUESS] * periods, VBR_GUESS)
    track = dict(zip(LEVELS_UA, first.bus_t))
    vbr = float(track[0])
    holds = [track[round(level * 1e6)] if level else vbr for level in levels]

    runs = {"clean": block("block_clean", holds, vbr)}
    runs["up"] = block("block_up", [value + STEP_V for value in holds], vbr)
    runs["down"] = block("block_down", [value - STEP_V for value in holds], vbr)
    runs["ripple0"] = block("block_ripple0", holds, vbr, ripple_v=RIPPLE_V, ripple_deg=0)
    runs["ripple90"] = block("block_ripple90", holds, vbr, ripple_v=RIPPLE_V, ripple_deg=90)
    return runs


def copy_deck(header, netlist, reltol=RELTOL):
    # The copy bench's deck, with the sign-off's models and cells in place of its own includes
    text = (ROOT / "benches" / "copy.sp").read_text()
    lines = []
    for line in text.splitlines():
        lowered = line.strip().lower()
        if lowered.startswith(".lib") or lowered.startswith(".param vdd="):
            continue
        if lowered.startswith(".param precision="):
            line = f".param precision={reltol:g}"
        if lowered.startswith(".include ../cells/"):
            continue
        match = re.match(r"\.include\s+(rig_\w+\.spice)", line.strip(), re.I)
        if match:
            line = f".include {ROOT / 'benches' / match.group(1)}"
        lines.append(line)
        if len(lines) == 1:
            lines += [f".include {header}", f".include {netlist}", f".include {ROOT / 'cells' / 'slimcopy.spice'}"]
    return "\n".join(lines) + "\n"


def transistor_record(folder, header, netlist, reltol=RELTOL):
    loop.run_ngspice(folder, "model_copy.sp", copy_deck(header, netlist, reltol))
    samples = extract.held_samples(extract.load_plot(folder / "copy.raw"))
    extract.require_windows(samples, 5, "model", "4 skipped")
    return extract.delay_pairs(samples, 4)


def measure(header, netlist, folder, corner, reltol=RELTOL):
    folder = Path(folder)
    header = Path(header).resolve()
    netlist = Path(netlist).resolve()
    loop.spice_init(folder)
    runs = run_blocks(folder, header, netlist, reltol)
    noise_master, noise_slave = noise.measure(header, netlist, folder)
    parameters = cell_parameters(corner, runs, noise_master, noise_slave)
    model.save_parameters(parameters, folder / "model.json")
    inputs, outputs = transistor_record(folder, header, netlist, reltol)
    return parameters, inputs, outputs


def figures(parameters, inputs, outputs):
    stage = model.StageModel(parameters)
    predicted = stage.run(inputs)
    values = {
        "agreement_na": model.agreement(inputs, outputs, predicted) * 1e9,
        "record_error_na": float(np.max(np.abs(model.signal_errors(inputs, outputs)))) * 1e9,
    }
    values.update(model.stage_figures(stage))
    return values, predicted


def report(parameters):
    lines = []
    for index, x in enumerate(parameters.levels_a):
        lines.append(
            f"# cell at {x * 1e6:+.2f} uA: V_t {parameters.track_v[index]:.4f} V, "
            f"e {parameters.feedthrough_a[index] * 1e9:+.2f} nA (T5 {parameters.t5_a[index] * 1e9:+.2f}, "
            f"switch {parameters.switch_a[index] * 1e9:+.2f}), "
            f"g {parameters.conductance_s[index] * 1e9:.2f} nS (source {parameters.source_s[index] * 1e9:.2f}, "
            f"coupling {parameters.coupling_s[index] * 1e9:.2f})"
        )
    return "\n".join(lines) + "\n"


def main(argv=None):
    arguments = loop.command_arguments(
        "python3 -m slimcopy.modelbench",
        "Behavioural model from block runs of the cells, held against the transistor copy record.",
        argv,
    )
    corner = os.environ.get("SIGNOFF_CORNER", "tt")

    try:
        reltol = float(os.environ.get("SIGNOFF_PRECISION", RELTOL))
        if not 0 < reltol < 1e-3:
            raise ModelError(f"precision {reltol:g} is no reltol for the precision decks")
        loop.require_netlists(arguments)
        parameters, inputs, outputs = measure(arguments.header, arguments.netlist, arguments.folder, corner, reltol)
        values, _ = figures(parameters, inputs, outputs)
    except (ExtractError, OSError, ValueError, subprocess.TimeoutExpired) as error:
        print(f"slimcopy.modelbench: error: {error}", file=sys.stderr)
        return 2

    sys.stdout.write(report(parameters))
    sys.stdout.write("".join(f"{name} = {value:.6g}\n" for name, value in values.items()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
