import argparse
import re
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "slimcopy.limits.toml"
BUILD = ROOT / "build" / "records"
FIGURE_LINE = re.compile(r"^([a-z]\w*) = (-?[0-9.]+(?:e[-+]?\d+)?)\s*$", re.M | re.I)
ROW_LINE = re.compile(r"^row (\w+), (.*)$")

# The crossings of the supply and temperature ranges that no locked corner reaches, and the
# passives against the transistors. sf at 3.6 V is the least gate drive of T5.
CROSSINGS = (
    ("slow and cold at 3.6 V", "slow", {"vdd": "3.6"}),
    ("fast and hot at 3.0 V", "fast", {"vdd": "3.0"}),
    ("sf, cold, at 3.6 V", "sf", {"vdd": "3.6"}),
    ("ss with bcs passives", "ss_bcs", {}),
    ("ff with wcs passives", "ff_wcs", {}),
)
CROSSING_BENCHES = ("copy", "vout", "loop", "margins", "source_ripple")

# Held ripple at both ends of the supply and temperature ranges, on slow, typical and fast
# transistors, with each corner's own passives. Supply and temperature are both given, since
# signoff sim adds the 85 C of the ripple_slow_hot row to a ripple run that sets no temperature.
RIPPLE_CROSSINGS = (
    ("ss, 3.0 V, 85 C", "slow", {"vdd": "3.0", "temp": "85"}),
    ("tt, 3.0 V, 85 C", "tt", {"vdd": "3.0", "temp": "85"}),
    ("ff, 3.0 V, 85 C", "fast", {"vdd": "3.0", "temp": "85"}),
    ("ss, 3.6 V, -20 C", "slow", {"vdd": "3.6", "temp": "-20"}),
    ("tt, 3.6 V, -20 C", "tt", {"vdd": "3.6", "temp": "-20"}),
    ("ff, 3.6 V, -20 C", "fast", {"vdd": "3.6", "temp": "-20"}),
)
RIPPLE_FIGURES = ("ripple.ripple_na", "ripple.ripple_0_na", "ripple.ripple_90_na")
SHOWN = ("copy.error_na", "vout.sensitivity_na_per_mv", "loop.pm_track_deg", "loop.pm_hold_deg",
         "loop.pm_booster_deg", "margins.saturation_mv", "margins.t5_overdrive_mv",
         "source_ripple.i0_ripple_na")

# Precision decks, rerun at a tighter reltol. Settling is judged at slow only. Every ripple run sets
# its temperature, since signoff sim otherwise adds the 85 C of the ripple_slow_hot row.
PRECISION = (("copy", "tt", {}), ("vout", "tt", {}), ("ripple", "tt", {"temp": "27"}),
             ("settle", "slow", {"temp": "85"}), ("model", "tt", {}))
PRECISION_FIGURES = {"copy": "error_na", "vout": "sensitivity_na_per_mv", "ripple": "ripple_na",
                     "settle": "settle_ns", "model": "agreement_na"}
# Each precision deck's own reltol, and the tighter one that it is rerun at
RELTOL = {"copy": ("1e-5", "2e-7"), "vout": ("1e-5", "2e-7"), "ripple": ("1e-5", "2e-7"),
          "settle": ("1e-5", "2e-6"), "model": ("1e-5", "2e-6")}

# Planted cases, each a deliberate test bug under tests/faults that must miss the named row.
PLANTED = (
    ("unsettled_t4", "settling", "slow", {"temp": "85"}),
    ("c4_reversed", "ripple", "tt", {"temp": "27"}),
)


class RecordError(Exception):
    pass


# SIGN-OFF RUNS

def limits():
    rows = tomllib.loads(LIMITS.read_text())["spec"]
    return {row["figure"]: row for row in rows if not row.get("stretch")}


def named_rows():
    return {row["name"]: row for row in tomllib.loads(LIMITS.read_text())["spec"]}


def simulate(project, config, benches, corner, at, out, jobs=2, reuse=False):
    out = Path(out)
    command = ["signoff", "sim", config, *benches, "--corner", corner, "--out", str(out), "-j", str(jobs)]
    for name, value in at.items():
        command += ["--at", f"{name}={value}"]
    log = out.parent / f"{out.name}.log"
    if not (reuse and log.exists()):
        result = subprocess.run(command, cwd=project, capture_output=True, text=True, timeout=7200)
        log.write_text(" ".join(command) + "\n" + result.stdout + result.stderr)
        # A missed row exits with 1 and still prints its figures.
        if result.returncode not in (0, 1):
            raise RecordError(f"{' '.join(command)} exited with {result.returncode}")
    figures = folder_figures(out)
    missing = [bench for bench in benches if not any(name.startswith(f"{bench}.") for name in figures)]
    if missing:
        raise RecordError(f"no figure from {', '.join(missing)}, see {log}")
    return figures, rows(log.read_text())


def folder_figures(out):
    # Figures are read from each run's logs, because the summary line is cut short.
    figures = {}
    for bench in sorted((Path(out) / "spec").glob("*")):
        for name in ("run.log", "post.log", "command.log"):
            for path in sorted(bench.glob(f"*/{name}")):
                for match in FIGURE_LINE.finditer(path.read_text(errors="replace")):
                    figures[f"{bench.name}.{match.group(1)}"] = float(match.group(2))
    return figures


def rows(text):
    return {match.group(1): match.group(2) for match in map(ROW_LINE.match, text.splitlines()) if match}


def commit():
    result = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, capture_output=True, text=True)
    return result.stdout.strip() or "an unknown commit"


def judged(figure, value, bounds):
    row = bounds.get(figure)
    if row is None:
        return ""
    return row_state(row, value)


def row_state(row, value):
    low, high = row.get("min"), row.get("max")
    met = (low is None or value >= low) and (high is None or value <= high)
    return "met" if met else "missed"


# RECORDS

def crossings(jobs, reuse=False):
    bounds = limits()
    tasks = []
    for title, corner, at in CROSSINGS:
        name = corner + "".join(f"_{key}{value}" for key, value in at.items())
        tasks += [(title, corner, at, bench, BUILD / name / bench) for bench in CROSSING_BENCHES]
    for title, corner, at in RIPPLE_CROSSINGS:
        name = corner + "".join(f"_{key}{value}" for key, value in at.items())
        tasks.append((title, corner, at, "ripple", BUILD / name / "ripple"))
    for task in tasks:
        task[4].parent.mkdir(parents=True, exist_ok=True)

    def run(task):
        title, corner, at, bench, out = task
        try:
            return simulate(ROOT, "benches/crossings.toml", [bench], corner, at, out, 1, reuse)
        except RecordError as error:
            return {}, {bench: f"no figure: {error}"}

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        results = list(pool.map(run, tasks))

    lines = [
        "# Crossings",
        "",
        f"Made by `make crossings` (scripts/records.py) at commit {commit()}, with",
        "`signoff sim benches/crossings.toml` running each block's shortest bench once at the crossings",
        "of the supply and temperature ranges that no locked corner reaches. sc_memcell is extracted.",
        "Rows are the specification's. The margins bench prints the least saturation margin of every",
        "biased device and the least overdrive of T5, in track at both signal ends.",
        "",
    ]
    for title, _, _ in CROSSINGS:
        figures, states = {}, {}
        for task, (found, state) in zip(tasks, results):
            if task[0] == title and task[3] != "ripple":
                figures.update(found)
                states.update(state)
        lines += [f"## {title}", "", "| Figure | Value | Row |", "|---|---|---|"]
        for figure in SHOWN:
            if figure in figures:
                lines.append(f"| {figure} | {figures[figure]:.4g} | {judged(figure, figures[figure], bounds)} |")
        lines += ["", *[f"- {row}: {state}" for row, state in states.items() if "stretch" not in row], ""]

    lines += [
        "## Held ripple",
        "",
        "The ripple bench with 100 mV, 1 MHz on the stage's vdd, at both ends of the supply and temperature",
        "ranges. Slow transistors run with wcs passives and fast ones with bcs, as in their corners.",
        "",
        "| Crossing | ripple_na | ripple_0_na | ripple_90_na | Row |",
        "|---|---|---|---|---|",
    ]
    for title, _, _ in RIPPLE_CROSSINGS:
        found = {}
        for task, (figures, _) in zip(tasks, results):
            if task[0] == title and task[3] == "ripple":
                found = figures
        shown = [f"{found[name]:.4g}" if name in found else "no figure" for name in RIPPLE_FIGURES]
        state = judged(RIPPLE_FIGURES[0], found[RIPPLE_FIGURES[0]], bounds) if RIPPLE_FIGURES[0] in found else ""
        lines.append(f"| {title} | " + " | ".join(shown) + f" | {state} |")
    (ROOT / "doc" / "crossings.md").write_text("\n".join(lines) + "\n")


def precision(jobs, reuse=False):
    bounds = limits()
    lines = [
        "# Simulator precision",
        "",
        f"Made by `make precision` (scripts/records.py) at commit {commit()}, with sc_memcell extracted",
        "and the other cells as schematics. Each",
        "precision deck runs at its own reltol and again at a tighter one, and a figure must move by less",
        "than a tenth of its limit.",
        *(["Runs already in build/records were read (`--reuse`), each made by a `signoff sim` command",
           "like the script's (one corner, the same --at values), whose command line heads its log."] if reuse else []),
        "",
        "| Bench | Corner | Own reltol | Figure | Tighter reltol | Figure | Move | A tenth of the limit | Within |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for bench, corner, at in PRECISION:
        values = []
        for reltol in RELTOL[bench]:
            try:
                figures, _ = simulate(ROOT, "signoff/slimcopy.toml", [bench], corner, {**at, "precision": reltol},
                                      BUILD / f"precision_{bench}_{reltol}", jobs, reuse)
                values.append(figures[f"{bench}.{PRECISION_FIGURES[bench]}"])
            except (RecordError, KeyError) as error:
                values.append(None)
                print(f"records: {bench} at reltol {reltol}: {error}", file=sys.stderr)
        figure = f"{bench}.{PRECISION_FIGURES[bench]}"
        tenth = bounds[figure]["max"] / 10
        where = corner + "".join(f", {key} {value}" for key, value in at.items())
        own, tight = RELTOL[bench]
        if None in values:
            lines.append(f"| {bench} | {where} | {own} | {values[0]} | {tight} | {values[1]} | run failed | {tenth:.4g} "
                         "| no |")
            continue
        move = abs(values[1] - values[0])
        lines.append(f"| {bench} | {where} | {own} | {values[0]:.4g} | {tight} | {values[1]:.4g} | {move:.3g} | "
                     f"{tenth:.4g} | "
                     f"{'yes' if move < tenth else 'no'} |")
    (ROOT / "doc" / "precision.md").write_text("\n".join(lines) + "\n")


def planted_copy(case):
    copy = BUILD / f"planted_{case}"
    shutil.rmtree(copy, ignore_errors=True)
    shutil.copytree(ROOT, copy, symlinks=True, ignore=shutil.ignore_patterns("build", ".git"))
    (copy / "build").mkdir()
    (copy / "build" / "venv").symlink_to(ROOT / "build" / "venv")
    shutil.copytree(ROOT / "build" / "gds", copy / "build" / "gds")
    patch = ROOT / "tests" / "faults" / f"{case}.patch"
    result = subprocess.run(["patch", "-p1", "--forward", "--batch", "-i", str(patch)], cwd=copy,
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise RecordError(f"{patch.name} does not apply: {result.stdout}{result.stderr}")
    return copy


def planted(jobs, reuse=False):
    rows = named_rows()
    lines = [
        "# Planted cases outside CI",
        "",
        f"Made by `make planted` (scripts/records.py) at commit {commit()}, with sc_memcell extracted",
        "and the other cells as schematics. Each case is",
        "a deliberate test bug under tests/faults, applied to a copy of the project, and its bench must",
        "miss the row that it guards.",
        *(["Runs already in build/records were read (`--reuse`), each made by a `signoff sim` command",
           "like the script's (one corner, the same --at values), whose command line heads its log."] if reuse else []),
        "",
        "| Case | Row | Figure | Corner | Clean figure | Planted figure | State |",
        "|---|---|---|---|---|---|---|",
    ]
    failed = []
    for case, name, corner, at in PLANTED:
        row = rows[name]
        bench = row["figure"].split(".")[0]
        where = corner + "".join(f", {key} {value}" for key, value in at.items())
        try:
            copy = planted_copy(case)
        except RecordError as error:
            print(f"records: {case}: {error}", file=sys.stderr)
            failed.append(case)
            lines.append(f"| {case} | {name} | {row['figure']} | {where} | | | patch does not apply |")
            continue
        values = []
        for project, label in ((ROOT, "clean"), (copy, case)):
            try:
                figures, _ = simulate(project, "signoff/slimcopy.toml", [bench], corner, at,
                                      BUILD / f"planted_{case}_{label}_run", jobs, reuse)
                values.append(figures.get(row["figure"]))
            except RecordError as error:
                values.append(None)
                print(f"records: {case} ({label}): {error}", file=sys.stderr)
        shown = [f"{value:.4g}" if value is not None else "no figure" for value in values]
        state = row_state(row, values[1]) if values[1] is not None else "no figure"
        if state != "missed":
            failed.append(case)
        lines.append(f"| {case} | {name} | {row['figure']} | {where} | {shown[0]} | {shown[1]} | {state} |")
    (ROOT / "doc" / "planted.md").write_text("\n".join(lines) + "\n")
    if failed:
        raise RecordError(f"not caught or not run: {', '.join(failed)}")


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="scripts/records.py", description="Runs made outside CI and their records in doc/.")
    parser.add_argument("record", choices=("crossings", "precision", "planted"))
    parser.add_argument("-j", "--jobs", type=int, default=2)
    parser.add_argument("--reuse", action="store_true", help="read runs already in build/records")
    arguments = parser.parse_args(argv)
    BUILD.mkdir(parents=True, exist_ok=True)
    try:
        {"crossings": crossings, "precision": precision, "planted": planted}[arguments.record](
            arguments.jobs, arguments.reuse)
    except RecordError as error:
        print(f"records: error: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
