import argparse
import re
import sys
from pathlib import Path

import numpy as np

from .fit import CODES, TermsFileError, read_terms
from .measure import (MeasureError, pick_centred_code, pick_code, predicted_box_tc_ppm,
                      slope_mv_per_c, worst)
from .spice import finite_number

COLUMNS = ("part", "code", "vref27_v", "vref105_v")
INTEGER = re.compile(r"[+-]?[0-9]+")
DEFAULT_TERMS = Path(__file__).with_name("terms_tt.csv")
MODES = ("least-slope", "centred")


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
    try:
        text = path.read_text()
    except OSError as error:
        raise PartsFileError(f"{path}: cannot be read ({error.strerror})") from error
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


# TRIM OF EACH PART

def trim_parts(parts, terms, path, mode="least-slope"):
    if mode not in MODES:
        raise ValueError(f"mode must be one of {MODES}, not {mode!r}")
    results = []
    for part, (v27, v105) in parts.items():
        try:
            if mode == "centred":
                code = pick_centred_code(v27, v105, terms.tc2)
            else:
                code = pick_code(v27, v105)
            slope = float(slope_mv_per_c(v27[code], v105[code]))
            tc = predicted_box_tc_ppm(v27[code], v105[code], terms.tc2[code])
        except MeasureError as error:
            raise PartsFileError(f"{path}: part {part}: {error}") from error
        results.append((part, code, slope, tc))
    return results


def report(results, mode="least-slope"):
    width = max(len("part"), *(len(part) for part, *_ in results))
    lines = [f"{'part':<{width}}  code  slope_mv_per_c  tc_ppm"]
    for part, code, slope, tc in results:
        lines.append(f"{part:<{width}}  {code:>4}  {slope:>14.5f}  {tc:>6.2f}")
    part, tc = worst((part, tc) for part, _, _, tc in results)

    # The least-slope report is kept exactly as before, so only the centred one names its mode.
    last = f"worst part {part}, {tc:.2f} ppm/C"
    lines.append(last if mode == "least-slope" else f"{last}, {mode} trim")
    return "\n".join(lines) + "\n"


# COMMAND

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m vref.trim",
                                     description="Pick the trim code of measured parts and predict their box TC.")
    parser.add_argument("parts", help="CSV with columns part, code, vref27_v and vref105_v")
    parser.add_argument("--terms", default=str(DEFAULT_TERMS),
                        help="terms table whose tc2 gives the curvature (default: %(default)s)")
    parser.add_argument("--mode", choices=MODES, default=MODES[0],
                        help="least-slope picks the code of least chord slope from 27 to 105 C, centred "
                             "the code whose chord slope is nearest 67 tc2, which puts the vertex at "
                             "32.5 C (default: %(default)s)")
    args = parser.parse_args(argv)

    try:
        parts = read_parts(args.parts)
        terms = read_terms(args.terms)
        results = trim_parts(parts, terms, args.parts, args.mode)
    except (PartsFileError, TermsFileError) as error:
        print(error, file=sys.stderr)
        return 2

    sys.stdout.write(report(results, args.mode))
    return 0


if __name__ == "__main__":
    sys.exit(main())
