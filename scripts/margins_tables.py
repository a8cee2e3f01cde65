import argparse
import re
import sys
from pathlib import Path

CORNERS = ("tt", "slow", "fast", "sf", "fs")
# The hot crossings at 3.0 V, from a second run of the bench with --at vdd=3.0 --at temp=85
HOT = {"slow": "ss, 3.0 V, 85 C", "tt": "tt, 3.0 V, 85 C", "fast": "ff, 3.0 V, 85 C"}
FIGURE_LINE = re.compile(r"^([a-z]\w*) = (-?[0-9.]+(?:e[-+]?\d+)?)\s*$", re.M | re.I)
CASES = (30, 70)

# TABLES
# Each row is a label and a figure name with {case} standing for the cell current.
TRACK = (
    ("T6 window, g4 - D3 - VDSsat6 (mV)", "t6_window_{case}_mv"),
    ("T5 nMOS half, VGS - VT (mV)", "t5n_overdrive_{case}_mv"),
    ("T5 pMOS half, VGS - VT (mV)", "t5p_overdrive_{case}_mv"),
    ("T4, VSD - VSDsat (mV)", "t4_{case}_mv"),
    ("T4 cascode, VSD - VSDsat (mV)", "t4_cascode_{case}_mv"),
    ("Ib, VSD - VSDsat (mV)", "ib_{case}_mv"),
    ("Ib cascode, VSD - VSDsat (mV)", "ib_cascode_{case}_mv"),
    ("D3 (V)", "d3_track_{case}_v"),
    ("slew path current (uA)", "slew_track_{case}_ua"),
)
HOLD = (
    ("T4, VSD - VSDsat (mV)", "t4_hold_{case}_mv"),
    ("T4 cascode, VSD - VSDsat (mV)", "t4_cascode_hold_{case}_mv"),
    ("Ib cascode, VSD - VSDsat (mV)", "ib_cascode_hold_{case}_mv"),
    ("slew path current (uA)", "slew_hold_{case}_ua"),
)
STRAYS = (
    ("Y in track, against quiet nets", "y_quiet_{case}_ff"),
    ("Y in track, to vss", "y_ground_{case}_ff"),
    ("Y in track, to the wells", "y_wells_{case}_ff"),
    ("D3 in hold, against nets that follow vdd", "d3_supply_{case}_ff"),
    ("D3 in hold, to vss", "d3_ground_{case}_ff"),
    ("D3 in hold, to vdd", "d3_vdd_{case}_ff"),
    ("D3 in hold, to vcl", "d3_vcl_{case}_ff"),
    ("D3 in hold, to the wells", "d3_wells_{case}_ff"),
    ("T4's gate in hold, against quiet nets", "g4_quiet_{case}_ff"),
)


def read_log(path):
    if not path.exists():
        raise SystemExit(f"margins_tables: no {path}")
    figures = {name: float(value) for name, value in FIGURE_LINE.findall(path.read_text())}
    if not figures:
        raise SystemExit(f"margins_tables: {path} holds no figure")
    return figures


def read_run(folder):
    return {corner: read_log(Path(folder) / "spec" / "margins" / corner / "command.log") for corner in CORNERS}


def read_hot(folder):
    # Run folders are named after the corner and the values that --at changed, as slow_temp_85.0
    figures = {}
    for corner, label in HOT.items():
        found = sorted((Path(folder) / "spec" / "margins").glob(f"{corner}_*/command.log"))
        if len(found) != 1:
            raise SystemExit(f"margins_tables: {len(found)} runs of {corner} in {folder}, one expected")
        figures[label] = read_log(found[0])
    return figures


def number(value):
    if abs(value) < 0.01:
        return f"{value:.1e}"
    return f"{value:.3g}" if abs(value) < 10 else f"{value:.0f}"


def table(figures, rows, title):
    lines = [f"| {title} | uA | " + " | ".join(CORNERS) + " |", "|---|---|" + "---|" * len(CORNERS)]
    for label, pattern in rows:
        for case in CASES:
            name = pattern.format(case=case)
            missing = [corner for corner in CORNERS if name not in figures[corner]]
            if missing:
                raise SystemExit(f"margins_tables: no {name} at {', '.join(missing)}")
            lines.append(f"| {label} | {case} | " + " | ".join(number(figures[corner][name]) for corner in CORNERS) + " |")
    return lines


def biasgen_table(figures, columns, least=False):
    names = [name for name in figures[columns[0]] if name.startswith("biasgen_")]
    lines = ["| Device | " + " | ".join(columns) + " |", "|---|" + "---|" * len(columns)]
    if least:
        lines.append("| every biased device | "
                     + " | ".join(number(figures[column]["saturation_mv"]) for column in columns) + " |")
    for name in names:
        values = [figures[column].get(name) for column in columns]
        if None in values:
            raise SystemExit(f"margins_tables: no {name} at some corner")
        lines.append(f"| {name[len('biasgen_'):-len('_mv')]} | " + " | ".join(number(value) for value in values) + " |")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="scripts/margins_tables.py",
                                     description="Tables of doc/margins.md from one margins run at every corner.")
    parser.add_argument("folder", help="the --out folder of `signoff sim signoff/slimcopy.toml margins`")
    parser.add_argument("hot", help="the --out folder of the same bench at slow, tt and fast with 3.0 V and 85 C")
    arguments = parser.parse_args(argv)
    figures = read_run(arguments.folder)
    hot = read_hot(arguments.hot)

    blocks = [
        ["| Least VDS - VDSsat (mV) | " + " | ".join(CORNERS) + " |", "|---|" + "---|" * len(CORNERS),
         "| every biased device | " + " | ".join(number(figures[corner]["saturation_mv"]) for corner in CORNERS) + " |"],
        table(figures, TRACK, "Miller load in track"),
        table(figures, HOLD, "Slave's load after 500 ns of hold"),
        table(figures, STRAYS, "Strays (fF)"),
        biasgen_table(figures, CORNERS),
        biasgen_table(hot, list(HOT.values()), least=True),
    ]
    sys.stdout.write("\n\n".join("\n".join(block) for block in blocks) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
