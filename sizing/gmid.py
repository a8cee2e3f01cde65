#!/usr/bin/env python3
import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import lookup  # noqa: E402

# SWEEP
DEVICES = ("nmos", "pmos")
TEMPERATURES = {"tt": 27.0, "ss": -20.0, "ff": 85.0}  # C
LENGTHS = (0.5, 1.0, 2.0, 4.0)  # um, kit minimum is 0.45 (nmos) and 0.4 (pmos)
WIDTH = 10.0  # um
VDS = (0.3, 0.6, 1.2)
VSB = (0.0, 0.5, 1.0)
VGS_START, VGS_STOP, VGS_STEP = 0.2, 2.5, 0.025
VGS = np.round(VGS_START + VGS_STEP * np.arange(round((VGS_STOP - VGS_START) / VGS_STEP) + 1), 4)

# PSP operating point quantities read from the OSDI instance. PSP reports
# fug = gm / (2 pi (cgg + cgsol + cgdol)), which is used as fT directly.
SAVED = ("ids", "gm", "gds", "vdss", "fug", "vgs", "vds", "vsb")

SUMMARY_GM_ID = (2, 4, 6, 8, 10, 12)
TIMEOUT = 300  # s per ngspice run
PROBLEM = re.compile(r"error|warning|unknown model|not found", re.IGNORECASE)


class SimulationError(Exception):
    pass


# NETLIST
def deck(device, corner, models):
    cell = f"sg13_hv_{device}"
    lines = [
        f"* gm/ID sweep of {cell}, corner {corner}",
        f".lib {models}/cornerMOShv.lib mos_{corner}",
        f".temp {TEMPERATURES[corner]:g}",
        "",
    ]
    for index, length in enumerate(LENGTHS):
        lines.append(f"X{index} d g 0 b {cell} w={WIDTH:g}u l={length:g}u ng=1")

    # Sources are written so that every swept value is a positive magnitude
    if device == "nmos":
        lines += ["Vds d 0 0", "Vgs g 0 0", "Vsb 0 b 0"]
    else:
        lines += ["Vds 0 d 0", "Vgs 0 g 0", "Vsb b 0 0"]

    lines += ["", ".control", "set num_threads=1", "set filetype=ascii"]
    for index in range(len(LENGTHS)):
        lines.append("save " + " ".join(f"@n.x{index}.n{cell}[{name}]" for name in SAVED))
    vsb_step = VSB[1] - VSB[0]
    for index, vds in enumerate(VDS):
        lines += [
            f"alter vds dc={vds:g}",
            f"dc vgs {VGS_START:g} {VGS_STOP:g} {VGS_STEP:g} vsb {VSB[0]:g} {VSB[-1]:g} {vsb_step:g}",
            f"write vds{index}.raw",
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# RAW FILE
def read_raw(path):
    text = path.read_text()
    head, marker, body = text.partition("Values:\n")
    if not marker:
        raise SimulationError(f"{path}: no values section")

    lines = head.splitlines()
    points = next(int(line.split(":")[1]) for line in lines if line.startswith("No. Points:"))
    start = lines.index("Variables:") + 1
    names = [line.split()[1] for line in lines[start:] if line.strip()]

    tokens = body.split()
    if len(tokens) != points * (len(names) + 1):
        raise SimulationError(f"{path}: expected {points} points of {len(names)} values")
    values = np.array(tokens, dtype=float).reshape(points, len(names) + 1)[:, 1:]

    vectors = {}
    for column, name in enumerate(names):
        match = re.search(r"@n\.x(\d+)\.\w+\[(\w+)\]", name)
        if match:
            vectors[int(match.group(1)), match.group(2)] = values[:, column]
    return vectors


# SIMULATION
def simulate(device, corner, work, pdk_root, ngspice):
    folder = work / f"{device}_{corner}"
    folder.mkdir(parents=True, exist_ok=True)
    kit = pdk_root / "ihp-sg13g2" / "libs.tech" / "ngspice"
    shutil.copy(kit / ".spiceinit", folder / ".spiceinit")
    (folder / "sweep.sp").write_text(deck(device, corner, kit / "models"))
    for stale in folder.glob("*.raw"):
        stale.unlink()

    environment = dict(os.environ, PDK_ROOT=str(pdk_root), PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(
            [ngspice, "-b", "sweep.sp"],
            cwd=folder,
            env=environment,
            capture_output=True,
            text=True,
            timeout=TIMEOUT,
        )
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{device} {corner}: ngspice did not finish within {TIMEOUT} s") from None

    log = folder / "ngspice.log"
    log.write_text(result.stdout + result.stderr)
    problems = [line.strip() for line in log.read_text().splitlines() if PROBLEM.search(line)]
    if result.returncode != 0 or problems:
        detail = "\n  ".join(problems[:8]) or f"exit status {result.returncode}"
        raise SimulationError(f"{device} {corner}: ngspice failed, see {log}\n  {detail}")

    raws = []
    for index in range(len(VDS)):
        path = folder / f"vds{index}.raw"
        if not path.exists():
            raise SimulationError(f"{device} {corner}: {path} was not written, see {log}")
        raws.append(read_raw(path))

    return {length: table(raws, index, f"{device} {corner} L={length:g}") for index, length in enumerate(LENGTHS)}


def table(raws, index, label):
    vgs = np.tile(VGS, len(VSB))
    vsb = np.repeat(VSB, len(VGS))
    blocks = []
    for vds, vectors in zip(VDS, raws):
        try:
            quantity = {name: vectors[index, name] for name in SAVED}
        except KeyError as missing:
            raise SimulationError(f"{label}: vector {missing} missing from the raw file") from None
        if not all(np.all(np.isfinite(quantity[name])) for name in SAVED):
            raise SimulationError(f"{label}: non-finite values at VDS = {vds} V")

        # Check the bias the device actually saw against the intended grid
        bias = (
            np.allclose(np.abs(quantity["vgs"]), vgs, atol=1e-6)
            and np.allclose(np.abs(quantity["vds"]), vds, atol=1e-6)
            and np.allclose(np.abs(quantity["vsb"]), vsb, atol=1e-6)
        )
        if not bias:
            raise SimulationError(f"{label}: sweep points do not match the VGS, VDS, VSB grid")

        # Only ids is required to be positive. In deep weak inversion with
        # VSB = 1 V (pmos ff at 85 C) gm dips slightly below zero, and those
        # points are kept as the model gives them.
        if np.any(quantity["ids"] <= 0):
            raise SimulationError(f"{label}: ids not positive at VDS = {vds} V")

        ids, gm, gds = quantity["ids"], quantity["gm"], quantity["gds"]
        with np.errstate(divide="ignore", invalid="ignore"):
            block = np.column_stack([
                np.full_like(vgs, vds),
                vsb,
                vgs,
                ids / WIDTH * 1e6,
                gm / ids,
                gm / gds,
                quantity["fug"] / 1e9,
                np.abs(quantity["vdss"]),
            ])
        if not np.all(np.isfinite(block)):
            raise SimulationError(f"{label}: gds is zero at VDS = {vds} V")
        blocks.append(block)
    return np.vstack(blocks)


# TABLES
def write_table(device, corner, length, rows):
    path = lookup.table_path(device, corner, length)
    lines = [
        "# generated by sizing/gmid.py, do not edit by hand",
        f"# sg13_hv_{device}, mos_{corner}, {TEMPERATURES[corner]:g} C, W = {WIDTH:g} um, L = {length:g} um, ng = 1",
        ",".join(lookup.COLUMNS),
    ]
    lines += [",".join(f"{value:.4g}" for value in row) for row in rows]

    # Write beside the target and rename, so a reader never sees half a table
    temporary = path.with_name(path.name + ".tmp")
    temporary.write_text("\n".join(lines) + "\n")
    os.replace(temporary, path)
    return path


def summary(devices):
    for device in devices:
        print(f"\nsg13_hv_{device}, tt, 27 C, L = 1 um, VDS = 0.6 V, VSB = 0 V")
        print(f"{'gm/ID':>6} {'ID/W':>9} {'VGS':>7} {'VDSsat':>7} {'gm/gds':>7}")
        print(f"{'(1/V)':>6} {'(uA/um)':>9} {'(V)':>7} {'(V)':>7} {'':>7}")
        for gm_id in SUMMARY_GM_ID:
            try:
                result = lookup.point(device, "tt", 1.0, 0.6, 0.0, gm_id)
            except ValueError:
                print(f"{gm_id:>6} {'out of range':>33}")
                continue
            print(
                f"{gm_id:>6} {result['id_per_w']:>9.3g} {result['vgs']:>7.3f} "
                f"{result['vdsat']:>7.3f} {result['gm_gds']:>7.1f}"
            )


# MAIN
def main():
    parser = argparse.ArgumentParser(description="Generate gm/ID tables of the SG13G2 hv MOS devices with ngspice.")
    parser.add_argument("--devices", nargs="+", choices=DEVICES, default=list(DEVICES))
    parser.add_argument("--corners", nargs="+", choices=list(TEMPERATURES), default=list(TEMPERATURES))
    parser.add_argument("--jobs", type=int, choices=(1, 2), default=2, help="parallel ngspice runs")
    parser.add_argument("--work", type=Path, help="run folder to keep, a temporary one is used otherwise")
    parser.add_argument("--pdk-root", type=Path, default=Path(os.environ.get("PDK_ROOT", "/opt/pdk")))
    parser.add_argument("--ngspice", default="ngspice")
    args = parser.parse_args()

    began = time.monotonic()
    if shutil.which(args.ngspice) is None:
        sys.exit(f"gmid.py: error: {args.ngspice} not found")
    if not (args.pdk_root / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models" / "cornerMOShv.lib").exists():
        sys.exit(f"gmid.py: error: no IHP SG13G2 kit under {args.pdk_root}")

    work = args.work or Path(tempfile.mkdtemp(prefix="gmid_"))
    work.mkdir(parents=True, exist_ok=True)
    runs = [(device, corner) for device in args.devices for corner in args.corners]

    # Every run must pass before the first table is written
    results = {}
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        futures = {run: pool.submit(simulate, *run, work, args.pdk_root, args.ngspice) for run in runs}
        try:
            for run, future in futures.items():
                results[run] = future.result()
                print(f"simulated {run[0]} {run[1]}", flush=True)
        except SimulationError as error:
            pool.shutdown(cancel_futures=True)
            sys.exit(f"gmid.py: error: {error}\nno tables were written, run files are in {work}")

    lookup.TABLES.mkdir(parents=True, exist_ok=True)
    for (device, corner), tables in results.items():
        for length, rows in tables.items():
            write_table(device, corner, length, rows)
    print(f"wrote {sum(len(tables) for tables in results.values())} tables to {lookup.TABLES}")

    if "tt" in args.corners:
        summary(args.devices)

    if args.work is None:
        shutil.rmtree(work)
    print(f"\nwall time {time.monotonic() - began:.1f} s")


if __name__ == "__main__":
    main()
