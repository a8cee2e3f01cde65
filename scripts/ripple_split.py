import argparse
import re
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RECORDS = ROOT / "build" / "records" / "ripple_split"
LIMITS = ROOT / "signoff" / "slimcopy.limits.toml"
FIGURE_LINE = re.compile(r"^(ripple\w*) = (-?[0-9.]+(?:e[-+]?\d+)?)\s*$", re.M | re.I)
VDD_LINES = ("vbp", "vcp", "vcl")  # held against vdd
GROUND_LINES = ("vcn", "vb6")  # held against ground

# Each study removes one more path than the one before it, so a path is read as the drop that
# its stand-in gives. The stand-ins exist only in these study decks.
LINES = VDD_LINES + GROUND_LINES
STUDIES = (
    ("stage", "the ripple bench as built", {}),
    ("sources", "vbp and vcp ideal", {"lines": ("vbp", "vcp")}),
    ("lines", "every bias line ideal", {"lines": LINES}),
    ("gate", "every line ideal, T4's gate load moved to vdd", {"lines": LINES, "gate": ("wire",)}),
    ("buses", "as above, I0 sources on a clean supply", {"lines": LINES, "gate": ("wire",), "sources": True}),
    ("junction", "as above, T5's junction on T4's gate removed", {"lines": LINES, "sources": True,
                                                                  "gate": ("wire", "junction")}),
    ("isolated", "as above, T5 cut from T4's gate by an ideal switch in hold", {
        "lines": LINES, "sources": True, "gate": ("wire", "junction", "isolated")}),
    ("nmos", "as above, T5's nMOS half an ideal switch", {"lines": LINES, "sources": True,
                                                         "gate": ("wire", "junction", "isolated", "nmos")}),
    ("pmos", "as above, T5's pMOS half an ideal switch too", {
        "lines": LINES, "sources": True, "gate": ("wire", "junction", "isolated", "nmos", "pmos")}),
    ("c4", "as above, C4 doubled by a second equal capacitor", {
        "lines": LINES, "sources": True, "gate": ("wire", "junction", "isolated", "nmos", "pmos", "c4")}),
)

# Ideal switches of the T5 studies are behavioural conductances with a smooth turn-on, since
# ngspice's own switch element stops the ripple bench on "timestep too small". The turn-on is a cubic
# over 0.3 V either side of half the supply, so the off conductance is exactly zero. The cut-off switch
# follows the raw phase through 3 ns, so that it opens after T5's own edge and keeps that edge's
# charge on C4.
SWITCH_SIEMENS = 1e-3
SWITCH_WIDTH = 0.3  # V


def switch(name, plus, minus, control):
    x = f"min(max(({control}-{{vdd}}/2)/{SWITCH_WIDTH},-1),1)"
    return f"b{name} {plus} {minus} i=(v({plus})-v({minus}))*{SWITCH_SIEMENS:g}*(0.5+0.75*{x}-0.25*{x}*{x}*{x})"


JUNCTION_Z1 = 0.34e-6  # the kit's drain extension for an edge stripe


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


def miller_line(lines, start, end, name):
    found = [index for index in range(start, end) if lines[index].split() and lines[index].split()[0].lower() == name]
    if len(found) != 1:
        raise SplitError(f"expected one {name} in sc_miller, found {len(found)}")
    return found[0]


def size(fields, key):
    value = next((field.split("=", 1)[1] for field in fields if field.lower().startswith(f"{key}=")), None)
    if value is None:
        raise SplitError(f"no {key} on {fields[0]}")
    scale = {"u": 1e-6, "n": 1e-9}.get(value[-1].lower(), 1)
    return float(value.rstrip("uUnN")) * scale


def study_cells(text, gate=()):
    # Every T4 gate study edits sc_miller: "wire" moves the g4 wire load to vdd, "junction" gives
    # T5's nMOS half no drain junction on g4, "isolated" puts an ideal switch between T5 and g4,
    # "nmos" and "pmos" make a half of T5 an ideal switch, and "c4" doubles C4.
    if not gate:
        return text
    lines = text.splitlines()
    start, end = subcircuit_span(lines, "sc_miller")
    added = []
    if "wire" in gate:
        found = [index for index in range(start, end) if "cparasitic" in lines[index].lower()
                 and lines[index].split()[1:3] == ["g4", "vss"]]
        if len(found) != 1:
            raise SplitError(f"expected one wire load from g4 to vss in sc_miller, found {len(found)}")
        fields = lines[found[0]].split()
        fields[2] = "vdd"
        lines[found[0]] = " ".join(fields)

    nmos, pmos = miller_line(lines, start, end, "xm5n"), miller_line(lines, start, end, "xm5p")
    for index in (nmos, pmos):
        if lines[index].split()[1] != "g4":
            raise SplitError(f"{lines[index].split()[0]} has no drain on g4")
    if "junction" in gate:
        # An odd finger count puts g4 on an edge stripe; given areas replace the kit's own.
        fields = lines[nmos].split()
        width, fingers = size(fields, "w"), round(size(fields, "ng"))
        if fingers != 1:
            raise SplitError("the junction study expects T5's nMOS half with one finger")
        lines[nmos] = " ".join(fields + [f"as={width * JUNCTION_Z1:.4g}", f"ps={2 * (width + JUNCTION_Z1):.4g}",
                                         "ad=0", "pd=0"])
    if "isolated" in gate:
        for index in (nmos, pmos):
            fields = lines[index].split()
            fields[1] = "g4t"
            lines[index] = " ".join(fields)
        added += ["rstudy phi phistudy 10k", "cstudy phistudy vss 0.3p",
                  switch("study", "g4t", "g4", "v(phistudy)-v(vss)")]
    if "nmos" in gate:
        lines[nmos] = switch("studyn", "g4t", "y", "v(phi)-v(vss)")
    if "pmos" in gate:
        lines[pmos] = switch("studyp", "g4t", "y", "v(vdd)-v(phib)")
    if "c4" in gate:
        fields = lines[miller_line(lines, start, end, "xc4")].split()
        added.append(" ".join(["xstudyc4"] + fields[1:]))
    lines[end:end] = added
    return "\n".join(lines) + "\n"


# RUNS

def corner_temperature(corner):
    corners = {entry["name"]: entry for entry in tomllib.loads(LIMITS.read_text())["corner"]}
    if corner not in corners:
        raise SplitError(f"no corner {corner} in {LIMITS}")
    return corners[corner]["temp"]


def bench_run(build, corner, jobs):
    # The temperature is set, since signoff sim otherwise adds the 85 C of the ripple_slow_hot row.
    out = build / f"{corner}_bench"
    command = ["signoff", "sim", "signoff/slimcopy.toml", "ripple", "--corner", corner, "--out", str(out),
               "-j", str(jobs), "--at", f"temp={corner_temperature(corner)}"]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=3600)
    folder = bench_folder(out, corner)
    if folder is None:
        raise SplitError(f"{' '.join(command)} left no single run.sp: {result.stdout[-400:]}{result.stderr[-400:]}")
    return out, folder


def bench_folder(out, corner):
    # Named after the corner and the temperature set, as tt_temp_27.0
    found = sorted((out / "spec" / "ripple").glob(f"{corner}_temp_*/run.sp"))
    return found[0].parent if len(found) == 1 else None


def bench_figures(folder):
    text = (folder / "post.log").read_text() if (folder / "post.log").exists() else ""
    figures = {match.group(1): float(match.group(2)) for match in FIGURE_LINE.finditer(text)}
    if "ripple_na" not in figures:
        raise SplitError(f"the ripple bench in {folder} gave no figure")
    return figures


def study_run(build, template, spiceinit, name, options, reuse=False):
    if not options:
        return bench_figures(template)
    folder = build / f"{template.name}_{name}"
    deck = study_stage((template / "run.sp").read_text(), options.get("lines", ()), options.get("sources", False))
    cells = study_cells((template / "cells.spice").read_text(), options.get("gate", ()))
    if reuse and (folder / "post.log").exists() and (folder / "run.sp").read_text() == deck \
            and (folder / "cells.spice").read_text() == cells:
        figures = {match.group(1): float(match.group(2)) for match in FIGURE_LINE.finditer((folder / "post.log").read_text())}
        if "ripple_na" in figures:
            return figures
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    shutil.copy(spiceinit, folder / ".spiceinit")
    (folder / "run.sp").write_text(deck)
    (folder / "cells.spice").write_text(cells)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=3600)
    (folder / "run.log").write_text(result.stdout + result.stderr)
    post = subprocess.run([sys.executable, "-m", "slimcopy.ripple", str(folder)], cwd=ROOT,
                          capture_output=True, text=True)
    (folder / "post.log").write_text(post.stdout + post.stderr)
    figures = {match.group(1): float(match.group(2)) for match in FIGURE_LINE.finditer(post.stdout)}
    if post.returncode != 0 or "ripple_na" not in figures:
        raise SplitError(f"study {name} in {folder} gave no figure: {post.stderr.strip()}")
    return figures


def split(corners, jobs, build=RECORDS, reuse=False):
    # With reuse, a bench run already in the folder and every study whose deck is unchanged are read
    # again instead of being rerun.
    build.mkdir(parents=True, exist_ok=True)
    templates = {}

    def template(corner):
        out = build / f"{corner}_bench"
        folder = bench_folder(out, corner)
        if reuse and folder is not None and (folder / "post.log").exists():
            return out, folder
        return bench_run(build, corner, 1)

    with ThreadPoolExecutor(max_workers=min(jobs, len(corners))) as pool:
        for corner, (out, folder) in zip(corners, pool.map(template, corners)):
            templates[corner] = (folder, out / "spice" / ".spiceinit")

    tasks = [(corner, name, options) for corner in corners for name, _, options in STUDIES]

    def run(task):
        corner, name, options = task
        folder, spiceinit = templates[corner]
        try:
            return study_run(build, folder, spiceinit, name, options, reuse)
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
    parser.add_argument("--out", type=Path, default=RECORDS, help=f"run folder (default {RECORDS.relative_to(ROOT)})")
    parser.add_argument("--reuse", action="store_true", help="keep the runs already in the folder whose decks are unchanged")
    arguments = parser.parse_args(argv)
    try:
        return split(arguments.corner.split(","), arguments.jobs, arguments.out.resolve(), arguments.reuse)
    except SplitError as error:
        print(f"ripple_split: error: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
