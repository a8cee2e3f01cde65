import functools
import math
from pathlib import Path

import numpy as np

TABLES = Path(__file__).resolve().parent / "tables"

COLUMNS = ("vds", "vsb", "vgs", "id_per_w_ua_um", "gm_id", "gm_gds", "ft_ghz", "vdsat")

# output key, table column, interpolated on a log scale
RESULTS = (
    ("id_per_w", "id_per_w_ua_um", True),
    ("vgs", "vgs", False),
    ("gm_gds", "gm_gds", False),
    ("ft_ghz", "ft_ghz", True),
    ("vdsat", "vdsat", False),
)


def table_path(device, corner, l_um):
    return TABLES / f"{device}_{corner}_l{l_um:.1f}.csv"


def lengths(device, corner):
    found = []
    for path in TABLES.glob(f"{device}_{corner}_l*.csv"):
        found.append(float(path.stem.rsplit("_l", 1)[1]))
    if not found:
        raise FileNotFoundError(f"no {device} {corner} tables in {TABLES}, run sizing/gmid.py")
    return sorted(found)


@functools.lru_cache(maxsize=None)
def load(device, corner, l_um):
    """Return the table as a dict of column arrays."""
    path = table_path(device, corner, l_um)
    if not path.exists():
        raise FileNotFoundError(f"{path} is missing, run sizing/gmid.py")

    rows = [line for line in path.read_text().splitlines() if line and not line.startswith("#")]
    header = rows[0].split(",")
    if tuple(header) != COLUMNS:
        raise ValueError(f"{path}: unexpected columns {header}")
    data = np.array([[float(field) for field in row.split(",")] for row in rows[1:]])
    return {name: data[:, index] for index, name in enumerate(COLUMNS)}


def _bracket(grid, value, name, logarithmic=False):
    """Neighbouring grid points of value with their linear weights."""
    grid = np.asarray(sorted(set(grid)), dtype=float)
    for node in grid:
        if math.isclose(node, value, rel_tol=1e-6, abs_tol=1e-6):
            return [(node, 1.0)]
    if not grid[0] < value < grid[-1]:
        raise ValueError(f"{name} = {value} is outside the table range {grid[0]} to {grid[-1]}")

    upper = int(np.searchsorted(grid, value))
    low, high = grid[upper - 1], grid[upper]
    if logarithmic:
        fraction = math.log(value / low) / math.log(high / low)
    else:
        fraction = (value - low) / (high - low)
    return [(low, 1.0 - fraction), (high, fraction)]


def _curve_point(table, vds, vsb, gm_id):
    select = np.isclose(table["vds"], vds) & np.isclose(table["vsb"], vsb)
    order = np.argsort(table["vgs"][select])
    curve = {name: values[select][order] for name, values in table.items()}

    # Use only the falling branch above the gm/ID peak. Below the peak the
    # curve can turn back (gm goes negative for pmos ff at VSB = 1 V), which
    # would make the inverse lookup ambiguous.
    ratio = curve["gm_id"]
    start = int(np.argmax(ratio))
    stop = start + 1
    while stop < len(ratio) and ratio[stop] < ratio[stop - 1]:
        stop += 1
    branch = slice(start, stop)
    if not ratio[stop - 1] <= gm_id <= ratio[start]:
        raise ValueError(
            f"gm/ID = {gm_id} is outside {ratio[stop - 1]:.3g} to {ratio[start]:.3g} "
            f"at VDS = {vds} V, VSB = {vsb} V"
        )

    result = {}
    for key, column, logarithmic in RESULTS:
        values = curve[column][branch][::-1]
        if logarithmic:
            values = np.log(values)
        result[key] = float(np.interp(gm_id, ratio[branch][::-1], values))
    return result


def point(device, corner, l_um, vds, vsb, gm_id):
    """Interpolate a sizing point at the given gm/ID (1/V).

    Returns id_per_w (uA/um), vgs (V), gm_gds, ft_ghz and vdsat (V). Between
    table lengths the interpolation is linear in log L, between bias points it
    is linear in VDS and VSB. Nothing is extrapolated.
    """
    total = {key: 0.0 for key, _, _ in RESULTS}
    for length, length_weight in _bracket(lengths(device, corner), l_um, "L", logarithmic=True):
        table = load(device, corner, length)
        for drain, drain_weight in _bracket(table["vds"], vds, "VDS"):
            for bulk, bulk_weight in _bracket(table["vsb"], vsb, "VSB"):
                weight = length_weight * drain_weight * bulk_weight
                if weight == 0.0:
                    continue
                node = _curve_point(table, drain, bulk, gm_id)
                for key in total:
                    total[key] += weight * node[key]

    for key, _, logarithmic in RESULTS:
        total[key] = math.exp(total[key]) if logarithmic else float(total[key])
    return total
