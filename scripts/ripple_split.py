import argparse
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "records" / "ripple_split"
FIGURE_LINE = re.compile(r"^(ripple\w*) = (-?[0-9.]+(?:e[-+]?\d+)?)\s*$", re.M | re.I)
VDD_LINES = ("vbp", "vcp", "vcl")  # held against vdd
GROUND_LINES = ("vcn", "vb6")  # held against ground

# Each study removes one more path than the one before it, so a path is read as the drop that
# its stand-in gives. The stand-ins exist only in these study decks.
STUDIES = (
    ("stage", "the ripple bench as built", {}),
    ("sources", "vbp and vcp ideal", {"lines": ("vbp", "vcp")}),
    ("lines", "every bias line ideal", {"lines": VDD_LINES + GROUND_LINES}),
    ("gate", "every line ideal, T4's gate load moved to vdd", {"lines": VDD_LINES + GROUND_LINES, "gate": True}),
    ("buses", "as above, I0 sources on a clean supply", {"lines": VDD_LINES + GROUND_LINES, "gate": True,
                                                         "sources": True}),
)


class SplitError(Exception):
    pass


# STUDY DECKS

def subcircuit_span(lines, name):
    start = next((index for index, line in enumerate(lines)
                  if re.match(rf"\.subckt\s+{name}\b", line, re.I)), None)
    if start is None:
        raise SplitError(f"no subcircuit {name}")
    end = next(index for index in range(start, len(lines)) if re.match(r"\.ends\b", lines[index], re.I))
    return start, end


def instance(lines, start, end, master):
    found = [index for index in range(start, end) if lines[index].split() and
             lines[index].split()[-1].lower() == master]
    if not found:
        raise SplitError(f"no {master} instance in the stage")
    return found


def study_stage(text, lines_ideal=(), sources=False):
    # A second bias generator on a ripple-free supply gives each ideal line its level, and a
    # behavioural source moves the line with vdd (vbp, vcp, vcl) or holds it to ground.
    lines = text.splitlines()
    start, end = subcircuit_span(lines, "slimcopy")
    bias = instance(lines, start, end, "sc_biasgen")[0]
    fields = lines[bias].split()
    ports = fields[1:-1]
    if ports[:6] != ["iref", "vbp", "vcp", "vcl", "vcn", "vb6"]:
        raise SplitError(f"unexpected sc_biasgen pins {' '.join(ports)}")
    added = ["vstudy vddq vss {vdd}", "istudy vddq irefq 10u",
             "xbiasq irefq vbpq vcpq vclq vcnq vb6q vddq vss sc_biasgen"]
    for line in lines_ideal:
        fields[fields.index(line)] = f"{line}_built"
        if line in VDD_LINES:
            added.append(f"b{line} {line} vss v=v({line}q)+v(vdd)-v(vddq)")
        else:
            added.append(f"b{line} {line} vss v=v({line}q)")
    lines[bias] = " ".join(fields)
    if sources:
        for index in instance(lines, start, end, "sc_pbias"):
            out = lines[index].split()
            lines[index] = f"{out[0]} {out[1]} vbpq vcpq vddq sc_pbias"
    lines[end:end] = added
    return "\n".join(lines) + "\n"


def study_cells(text, gate=False):
    # T4's gate line load is the wire load in sc_miller from g4 to vss.
    if not gate:
        return text
    lines = text.splitlines()
    start, end = subcircuit_span(lines, "sc_miller")
    found = [index for index in range(start, end) if "cparasitic" in lines[index].lower()
             and lines[index].split()[1:3] == ["g4", "vss"]]
    if len(found) != 1:
        raise SplitError(f"expected one wire load from g4 to vss in sc_miller, found {len(found)}")
    fields = lines[found[0]].split()
    fields[2] = "vdd"
    lines[found[0]] = " ".join(fields)
    return "\n".join(lines) + "\n"


# RUNS

def bench_run(corner, jobs):
    out = BUILD / f"{corner}_bench"
    command = ["signoff", "sim", "signoff/slimcopy.toml", "ripple", "--corner", corner, "--out", str(out),
               "-j", str(jobs)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=3600)
    folder = out / "spec" / "ripple" / corner
    if not (folder / "run.sp").exists():
        raise SplitError(f"{' '.join(command)} left no run.sp: {result.stdout[-400:]}{result.stderr[-400:]}")
    return out, folder


def bench_figures(folder):
    text = (folder / "post.log").read_text() if (folder / "post.log").exists() else ""
    figures = {match.group(1): float(match.group(2)) for match in FIGURE_LINE.finditer(text)}
    if "ripple_na" not in figures:
        raise SplitError(f"the ripple bench in {folder} gave no figure")
    return figures


def study_run(template, spiceinit, name, options):
    if not options:
        return bench_figures(template)
    folder = BUILD / f"{template.name}_{name}"
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    shutil.copy(spiceinit, folder / ".spiceinit")
    (folder / "run.sp").write_text(study_stage((template / "run.sp").read_text(), options.get("lines", ()),
                                               options.get("sources", False)))
    (folder / "cells.spice").write_text(study_cells((template / "cells.spice").read_text(),
                                                    options.get("gate", False)))
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=3600)
    (folder / "run.log").write_text(result.stdout + result.stderr)
    post = subprocess.run([sys.executable, "-m", "slimcopy.ripple", str(folder)], cwd=ROOT,
                          capture_output=True, text=True)
    (folder / "post.log").write_text(post.stdout + post.stderr)
    figures = {match.group(1): float(match.group(2)) for match in FIGURE_LINE.finditer(post.stdout)}
    if post.returncode != 0 or "ripple_na" not in figures:
        raise SplitError(f"study {name} in {folder} gave no figure: {post.stderr.strip()}")
    return figures


def split(corners, jobs):
    BUILD.mkdir(parents=True, exist_ok=True)
    templates = {}
    for corner in corners:
        out, folder = bench_run(corner, 1)
        templates[corner] = (folder, out / "spice" / ".spiceinit")

    tasks = [(corner, name, options) for corner in corners for name, _, options in STUDIES]

    def run(task):
        corner, name, options = task
        folder, spiceinit = templates[corner]
        try:
            return study_run(folder, spiceinit, name, options)
        except (SplitError, subprocess.TimeoutExpired) as error:
            print(f"ripple_split: {corner} {name}: {error}", file=sys.stderr)
            return None

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        results = dict(zip(((corner, name) for corner, name, _ in tasks), pool.map(run, tasks)))

    lines = ["| Study | " + " | ".join(f"{corner}: ripple_na (0 / 90 deg)" for corner in corners) + " |",
             "|---|" + "---|" * len(corners)]
    for name, title, _ in STUDIES:
        cells = []
        for corner in corners:
            figures = results[(corner, name)]
            cells.append("run failed" if figures is None else
                         f"{figures['ripple_na']:.1f} ({figures['ripple_0_na']:.1f} / {figures['ripple_90_na']:.1f})")
        lines.append(f"| {title} | " + " | ".join(cells) + " |")
    print("\n".join(lines))
    return 0 if all(value is not None for value in results.values()) else 1


def main(argv=None):
    parser = argparse.ArgumentParser(prog="scripts/ripple_split.py",
                                     description="Held-output ripple split by path with ideal stand-ins.")
    parser.add_argument("--corner", default="tt,slow")
    parser.add_argument("-j", "--jobs", type=int, default=4)
    arguments = parser.parse_args(argv)
    try:
        return split(arguments.corner.split(","), arguments.jobs)
    except SplitError as error:
        print(f"ripple_split: error: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
