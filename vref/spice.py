import math
import os
import re
from pathlib import Path

import numpy as np

NUMBER = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?")
ASSIGNMENT = re.compile(r"^\s*([A-Za-z_][^\s=]*)\s*=(.*)$")


class SpiceOutputError(ValueError):
    """ngspice output that is missing, empty or garbled."""


def read_text(path, error):
    """The text of a UTF-8 file, or error with the file and line of the first byte that is not."""
    path = Path(path)
    try:
        data = path.read_bytes()
    except OSError as problem:
        raise error(f"{path}: cannot be read ({problem.strerror})") from problem
    try:
        text = data.decode("utf-8")
    except UnicodeDecodeError as problem:
        line = data.count(b"\n", 0, problem.start) + 1
        raise error(f"{path} line {line}: not UTF-8 text (byte 0x{data[problem.start]:02x})") from problem

    # universal newlines, as Path.read_text gives them
    return text.replace("\r\n", "\n").replace("\r", "\n")


def _load(source):
    if source is None:
        raise SpiceOutputError("no ngspice output was given")
    if isinstance(source, os.PathLike):
        return read_text(source, SpiceOutputError), str(source)
    return source, "ngspice output"


def finite_number(token):
    # float() would also take 'nan', 'inf' and '1_0', none of which is a valid figure.
    if not NUMBER.fullmatch(token):
        return None
    value = float(token)
    return value if math.isfinite(value) else None


# WRDATA TABLES

def read_table(source, columns, min_rows=1):
    """Parse a table written by ngspice wrdata into numpy arrays.

    source is the text, or a path to the file. columns names the scale first and
    then each vector in wrdata order. wrdata repeats the scale before every vector,
    so a row holds two fields per vector, and the copies of the scale must agree.
    The deck must leave wr_singlescale and wr_vecnames unset.
    """
    columns = list(columns)
    if len(columns) < 2 or len(set(columns)) != len(columns):
        raise ValueError(f"columns must name the scale and at least one vector: {columns}")
    text, origin = _load(source)
    width = 2 * (len(columns) - 1)

    rows = []
    for line_number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != width:
            raise SpiceOutputError(
                f"{origin} line {line_number}: {len(fields)} fields, expected {width}")
        values = [finite_number(field) for field in fields]
        if None in values:
            bad = fields[values.index(None)]
            raise SpiceOutputError(f"{origin} line {line_number}: {bad!r} is not a number")
        rows.append(values)

    if not rows:
        raise SpiceOutputError(f"{origin}: table is empty")
    if len(rows) < min_rows:
        raise SpiceOutputError(f"{origin}: {len(rows)} rows, at least {min_rows} expected")

    data = np.array(rows)
    scales = data[:, 0::2]
    if np.any(scales != scales[:, :1]):
        raise SpiceOutputError(f"{origin}: scale columns disagree, the table is misaligned")

    table = {columns[0]: scales[:, 0].copy()}
    for index, name in enumerate(columns[1:]):
        table[name] = data[:, 2 * index + 1].copy()
    return table


# ECHO AND MEAS LINES

def read_measures(source, require=None, repeats=False):
    """Parse 'name = number' lines (echo, meas, print) into a dict of floats.

    Text after the number (such as 'at= 1.2e-05') is ignored. With require=None
    every such line must hold a number. With a list, only those names are checked
    and each must be present. A name printed twice raises, unless repeats is True,
    in which case every name maps to the list of its values in print order.
    """
    text, origin = _load(source)

    values = {}
    unparsable = {}
    for line_number, line in enumerate(text.splitlines(), 1):
        match = ASSIGNMENT.match(line)
        if not match:
            continue
        name, rest = match.groups()
        fields = rest.split()
        value = finite_number(fields[0]) if fields else None
        if value is None:
            unparsable.setdefault(name, f"{origin} line {line_number}: {line.strip()!r}")
        else:
            values.setdefault(name, []).append(value)

    checked = list(unparsable) if require is None else list(require)
    for name in checked:
        if name in unparsable:
            raise SpiceOutputError(f"{name} has no numeric value, {unparsable[name]}")
        if name not in values:
            raise SpiceOutputError(f"{origin}: {name} was not printed")
    if not values:
        raise SpiceOutputError(f"{origin}: no 'name = number' line found")

    if repeats:
        return values
    for name, found in values.items():
        if len(found) > 1:
            raise SpiceOutputError(f"{origin}: {name} printed {len(found)} times")
    return {name: found[0] for name, found in values.items()}
