import re
from pathlib import Path

import numpy as np

from .fit import CODES
from .spice import finite_number, read_text

COLUMNS = ("part", "code", "vref27_v", "vref105_v")
INTEGER = re.compile(r"[+-]?[0-9]+")


class PartsFileError(ValueError):
    """A file of measured parts that is missing, incomplete or garbled."""


# READING

def _header(fields, where):
    for name in COLUMNS:
        if fields.count(name) > 1:
            raise PartsFileError(f"{where}: column {name} appears twice")
    for name in COLUMNS:
        if name not in fields:
            raise PartsFileError(f"{where}: column {name} is missing")
    return {name: fields.index(name) for name in COLUMNS}


def _code(text, where):
    if not INTEGER.fullmatch(text):
        raise PartsFileError(f"{where}: code {text!r} is not an integer")
    code = int(text)
    if not 0 <= code < CODES:
        raise PartsFileError(f"{where}: code {code} is outside 0 to {CODES - 1}")
    return code


def _volts(name, text, where):
    if not text:
        raise PartsFileError(f"{where}: {name} is empty")

    value = finite_number(text)
    if value is None:
        raise PartsFileError(f"{where}: {name} is not a number: {text!r}")
    return value


def read_parts(path):
    """Scans of every part by label, in order of first appearance, as (v27, v105) arrays."""
    path = Path(path)
    text = read_text(path, PartsFileError)
    if not text:
        raise PartsFileError(f"{path}: empty")

    lines = text.splitlines()
    index, parts, seen = None, {}, {}
    for number, line in enumerate(lines, 1):
        where = f"{path} line {number}"
        if not line.strip() or (index is None and line.startswith("#")):
            continue
        fields = [item.strip() for item in line.split(",")]
        if index is None:
            index = _header(fields, where)
            width = len(fields)
            continue
        if len(fields) != width:
            raise PartsFileError(f"{where}: {len(fields)} fields, expected {width}")

        part = fields[index["part"]]
        if not part:
            raise PartsFileError(f"{where}: part label is empty")
        code = _code(fields[index["code"]], where)
        if (part, code) in seen:
            raise PartsFileError(f"{where}: part {part} has code {code} again, first on line {seen[part, code]}")
        seen[part, code] = number

        scan = parts.setdefault(part, np.full((2, CODES), np.nan))
        scan[0, code] = _volts("vref27_v", fields[index["vref27_v"]], where)
        scan[1, code] = _volts("vref105_v", fields[index["vref105_v"]], where)

    # A row cut inside its last field still has every field, and only the lost newline shows it.
    if not text.endswith("\n"):
        raise PartsFileError(f"{path} line {len(lines)}: cut short, no newline at the end")
    if index is None:
        raise PartsFileError(f"{path}: no column line")
    if not parts:
        raise PartsFileError(f"{path}: no parts")
    for part, scan in parts.items():
        missing = np.flatnonzero(np.isnan(scan[0]))
        if missing.size:
            codes = ", ".join(str(code) for code in missing)
            noun = "code" if missing.size == 1 else "codes"
            raise PartsFileError(f"{path}: part {part} has no row for {noun} {codes}")
    return {part: (scan[0], scan[1]) for part, scan in parts.items()}


# WRITING

def write_part(path, part, v27, v105):
    """Write one part's scan in the format that read_parts reads."""
    lines = [",".join(COLUMNS)]
    lines += [f"{part},{code},{v27[code]:.9g},{v105[code]:.9g}" for code in range(len(v27))]
    Path(path).write_text("\n".join(lines) + "\n")
