import argparse
import csv
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "slimcopy.limits.toml"
CORNERS = ("tt", "slow", "fast", "sf", "fs")
FIGURE_LINE = re.compile(r"^(\w+) = (-?[0-9.]+(?:e[-+]?\d+)?)\s*$", re.M | re.I)

# Model figures that stand for a row, and what the model leaves out
MODEL_FIGURES = {
    "copy_error": "copy_error_na",
    "copy_error_stretch": "copy_error_na",
    "function": "sine_error_na",
    "function_tt": "sine_error_na",
    "offset": "offset_na",
    "vout_sensitivity": "vout_na_per_mv",
    "ripple": "ripple_na",
    "noise": "noise_na",
    "model_agreement": "agreement_na",
}
NOT_MODELLED = {"settling", "pm_track", "pm_hold", "power"}


def read_values(path):
    values = {}
    with open(path, newline="") as stream:
        for record in csv.DictReader(stream):
            values.setdefault(record["row"], []).append((record["where"], float(record["value"])))
    return values


def read_model(folder):
    values = {}
    for corner in CORNERS:
        log = Path(folder) / corner / "command.log"
        if log.exists():
            values[corner] = {name: float(value) for name, value in FIGURE_LINE.findall(log.read_text())}
    return values


def number(value, digits):
    # Trailing zeros are kept, so 30.0 does not read as 30
    return np.format_float_positional(value, precision=digits, unique=False, fractional=False, trim="k").rstrip(".")


def span(pairs, digits):
    if not pairs:
        return "not run"
    numbers = [value for _, value in pairs]
    typical = [value for where, value in pairs if where == "tt"]
    low, high = min(numbers), max(numbers)
    text = f"{number(low, digits)} to {number(high, digits)}" if len(numbers) > 1 else number(low, digits)
    if typical and len(numbers) > 1:
        text += f" (tt {number(typical[0], digits)})"
    return text


def limit_text(row):
    unit = row.get("unit", "")
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g} {unit}"
    if "max" in row:
        return f"at most {row['max']:g} {unit}"
    return f"at least {row['min']:g} {unit}"


def table(schematic, extracted, model_values, digits=3):
    rows = tomllib.loads(LIMITS.read_text())["spec"]
    lines = [
        "| Row | Limit | Schematic | Extracted core | Model |",
        "|---|---|---|---|---|",
    ]
    for row in rows:
        name = row["name"]
        if name in NOT_MODELLED:
            model_text = "not modelled"
        else:
            figure = MODEL_FIGURES[name]
            corners = row.get("corners", CORNERS)
            model_text = span([(corner, model_values[corner][figure]) for corner in corners
                               if corner in model_values and figure in model_values[corner]], digits)
        label = name + (" (stretch)" if row.get("stretch") else "")
        lines.append(f"| {label} | {limit_text(row)} | {span(schematic.get(name, []), digits)} | "
                     f"{span(extracted.get(name, []), digits)} | {model_text} |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Results table of the datasheet, min to max over the corners.")
    parser.add_argument("schematic", help="values.csv of a schematic run")
    parser.add_argument("extracted", help="values.csv of the sign-off run")
    parser.add_argument("model", help="spec/model folder of a model run at every corner")
    arguments = parser.parse_args(argv)
    try:
        sys.stdout.write(table(read_values(arguments.schematic), read_values(arguments.extracted),
                               read_model(arguments.model)))
    except (OSError, KeyError, ValueError) as error:
        print(f"datasheet_table: error: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
