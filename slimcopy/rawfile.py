import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from slimcopy.errors import MissingVectorError, RawFileError

HEADER_KEY = re.compile(r"[A-Za-z][A-Za-z. ]*$")
REQUIRED_KEYS = ("plotname", "flags", "no. variables", "no. points")


@dataclass
class Plot:
    title: str
    name: str
    flags: tuple
    names: list
    types: list
    data: np.ndarray  # one row per point, one column per variable

    @property
    def is_complex(self):
        return "complex" in self.flags

    @property
    def is_transient(self):
        return self.name.lower().startswith("transient") and not self.is_complex

    @property
    def points(self):
        return self.data.shape[0]

    def vector(self, name):
        wanted = aliases(name)
        for column, raw_name in enumerate(self.names):
            if raw_name.lower() in wanted:
                return self.data[:, column]
        raise MissingVectorError(
            f"vector {name} not found in plot '{self.name}' "
            f"(it holds {', '.join(self.names)})"
        )


def aliases(name):
    name = name.strip().lower()

    # ngspice 45 writes v(phi1) and i(viin), or viin#branch after
    # 'set keep#branch'. Bare node names such as phi1 are accepted too.
    if name.endswith("#branch"):
        base = name[: -len("#branch")]
        return {f"i({base})", name}
    if len(name) > 3 and name[1] == "(" and name.endswith(")"):
        base = name[2:-1]
        if name[0] == "i":
            return {name, f"{base}#branch"}
        if name[0] == "v":
            return {name, base}
        return {name}
    return {name, f"v({name})"}


def read_raw(path):
    path = Path(path)
    try:
        content = path.read_bytes()
    except FileNotFoundError:
        raise RawFileError(f"{path}: no such file") from None
    except OSError as error:
        raise RawFileError(f"{path}: cannot read ({error.strerror})") from None
    if not content.strip():
        raise RawFileError(f"{path}: empty file")

    # PLOTS
    plots = []
    whitespace = re.compile(rb"\s*")
    position = whitespace.match(content).end()
    while position < len(content):
        plot, position = read_plot(content, position, path)
        plots.append(plot)
        position = whitespace.match(content, position).end()
    return plots


def next_line(content, position):
    end = content.find(b"\n", position)
    if end < 0:
        end = len(content)
        following = end
    else:
        following = end + 1
    return content[position:end].decode("latin-1").rstrip("\r"), following


def read_plot(content, position, path):
    # HEADER
    fields = {}
    names, types = [], []
    while True:
        if position >= len(content):
            raise RawFileError(f"{path}: header ends without a 'Binary:' or 'Values:' line")
        line, position = next_line(content, position)
        if not line.strip():
            continue
        key, colon, value = line.partition(":")
        if not colon or not HEADER_KEY.match(key.strip()):
            raise RawFileError(f"{path}: garbled header line {line[:60]!r}")
        key = key.strip().lower()

        if key == "variables":
            count = header_count(fields, "no. variables", path)
            first = value.strip()
            for index in range(count):
                if index == 0 and first:
                    entry = first
                else:
                    if position >= len(content):
                        raise RawFileError(f"{path}: variable list ends after {index} entries")
                    entry, position = next_line(content, position)
                words = entry.split()
                if len(words) < 3 or words[0] != str(index):
                    raise RawFileError(f"{path}: garbled variable entry {entry.strip()[:60]!r}")
                names.append(words[1])
                types.append(words[2])
        elif key in ("binary", "values"):
            break
        else:
            fields[key] = value.strip()

    missing = [key for key in REQUIRED_KEYS if key not in fields]
    if missing:
        raise RawFileError(f"{path}: header lacks {', '.join(missing)}")
    count = header_count(fields, "no. variables", path)
    points = header_count(fields, "no. points", path)
    if len(names) != count:
        raise RawFileError(f"{path}: header names {len(names)} variables, expected {count}")
    flags = tuple(fields["flags"].lower().split())
    is_complex = "complex" in flags

    # VALUES
    if key == "binary":
        data, position = binary_values(content, position, points, count, is_complex, path)
    else:
        data, position = ascii_values(content, position, points, count, is_complex, path)

    plot = Plot(
        title=fields.get("title", ""),
        name=fields["plotname"],
        flags=flags,
        names=names,
        types=types,
        data=data,
    )
    return plot, position


def header_count(fields, key, path):
    try:
        value = int(fields[key])
    except KeyError:
        raise RawFileError(f"{path}: header lacks '{key}' ahead of the data") from None
    except ValueError:
        raise RawFileError(f"{path}: garbled header value {key} = {fields[key]!r}") from None
    if value < 0 or (key == "no. variables" and value == 0):
        raise RawFileError(f"{path}: bad header value {key} = {value}")
    return value


def binary_values(content, position, points, count, is_complex, path):
    width = 2 if is_complex else 1
    needed = points * count * width * 8
    available = len(content) - position
    if available < needed:
        raise RawFileError(
            f"{path}: truncated raw file, the header promises {points} points "
            f"({needed} bytes) but only {available} bytes follow"
        )
    values = np.frombuffer(content, dtype="<f8", count=points * count * width, offset=position)
    if is_complex:
        data = values.reshape(points, count, 2) @ np.array([1.0, 1.0j])
    else:
        data = values.reshape(points, count).copy()
    return data, position + needed


def ascii_values(content, position, points, count, is_complex, path):
    data = np.zeros((points, count), dtype=complex if is_complex else float)
    tokens = []
    needed = points * (count + 1)
    while len(tokens) < needed:
        if position >= len(content):
            raise RawFileError(
                f"{path}: truncated raw file, the header promises {points} points "
                f"but the values stop after {len(tokens) // (count + 1)}"
            )
        line, position = next_line(content, position)
        tokens.extend(line.split())

    try:
        for point in range(points):
            row = tokens[point * (count + 1) : (point + 1) * (count + 1)]
            if int(row[0]) != point:
                raise ValueError(row[0])
            for column, token in enumerate(row[1:]):
                if is_complex:
                    real, imaginary = token.split(",")
                    data[point, column] = complex(float(real), float(imaginary))
                else:
                    data[point, column] = float(token)
    except ValueError as error:
        raise RawFileError(f"{path}: garbled value near point {point} ({error})") from None
    return data, position


def transient_plot(plots, index=None):
    if index is not None:
        try:
            plot = plots[index]
        except IndexError:
            raise RawFileError(f"no plot {index}, the file holds {len(plots)}") from None
        if not plot.is_transient:
            raise RawFileError(f"plot {index} is '{plot.name}', not a real transient")
        return plot

    transients = [plot for plot in plots if plot.is_transient]
    if not transients:
        found = ", ".join(plot.name for plot in plots)
        raise RawFileError(f"no transient plot in the file (found {found})")
    return transients[-1]
