import argparse
import re
import sys
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from . import curvature
from .curvature import CoefficientsFileError, read_coefficients
from .fit import CODES, TermsFileError, read_terms
from .measure import (MeasureError, pick_centred_code, pick_code, predicted_box_tc_ppm,
                      slope_mv_per_c, worst)
from .spice import finite_number

COLUMNS = ("part", "code", "vref27_v", "vref105_v")
INTEGER = re.compile(r"[+-]?[0-9]+")
DEFAULT_TERMS = Path(__file__).with_name("terms_tt.csv")
DEFAULT_COEFFICIENTS = Path(__file__).with_name("curvature_fit.csv")
MODES = ("least-slope", "centred", "centred-typical")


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

@dataclass(frozen=True)
class PartResult:
    part: str
    code: int
    slope_mv_per_c: float
    term_uv: float  # the quadratic term at the code that predicts the TC
    own: bool  # the part's own estimated term, or the typical table's
    tc_ppm: float
    flag: str  # why the part's own estimate is not used, '' when it is
    estimate_uv: float  # the part's estimated term at its least-slope code, NaN without a zero-slope code


def trim_part(v27, v105, terms, coefficients, mode="least-slope"):
    """Pick one part's code in a mode and predict its box TC with its own term.

    The part's own term is the typical table's shape across codes, shifted to its
    estimated term at its least-slope code. A part whose estimate is flagged keeps
    its least-slope code in the centred mode and is predicted with the typical term.
    """
    if mode not in MODES:
        raise ValueError(f"mode must be one of {MODES}, not {mode!r}")
    least = pick_code(v27, v105)
    estimate = curvature.estimate(v27, v105, coefficients)
    own = not estimate.flag
    tc2 = curvature.own_terms(terms.tc2, least, estimate.term_uv) if own else terms.tc2

    if mode == "centred":
        code = pick_centred_code(v27, v105, tc2) if own else least
    elif mode == "centred-typical":
        code = pick_centred_code(v27, v105, terms.tc2)
    else:
        code = least
    slope = float(slope_mv_per_c(v27[code], v105[code]))
    tc = predicted_box_tc_ppm(v27[code], v105[code], tc2[code])
    return PartResult(part="", code=code, slope_mv_per_c=slope, term_uv=float(tc2[code] * 1e6), own=own,
                      tc_ppm=tc, flag=estimate.flag, estimate_uv=estimate.term_uv)


def trim_parts(parts, terms, coefficients, path, mode="least-slope"):
    results = []
    for part, (v27, v105) in parts.items():
        try:
            result = trim_part(v27, v105, terms, coefficients, mode)
        except MeasureError as error:
            raise PartsFileError(f"{path}: part {part}: {error}") from error
        results.append(replace(result, part=part))
    return results


def report(results, mode="least-slope"):
    width = max(len("part"), *(len(result.part) for result in results))
    lines = [f"{'part':<{width}}  code  slope_mv_per_c  term_uv_per_c2  term     tc_ppm"]
    for result in results:
        lines.append(f"{result.part:<{width}}  {result.code:>4}  {result.slope_mv_per_c:>14.5f}  "
                     f"{result.term_uv:>14.3f}  {'own' if result.own else 'typical':<7}  {result.tc_ppm:>6.2f}")
    for result in results:
        if result.flag:
            kept = "its least-slope code is kept, " if mode == "centred" else ""
            lines.append(f"flagged {result.part}: {result.flag}; {kept}its TC is predicted with the typical term")
    part, tc = worst((result.part, result.tc_ppm) for result in results)
    lines.append(f"worst part {part}, {tc:.2f} ppm/C, {mode} trim")
    return "\n".join(lines) + "\n"


def write_part(path, part, v27, v105):
    """Write one part's scan in the format that read_parts reads."""
    lines = [",".join(COLUMNS)]
    lines += [f"{part},{code},{v27[code]:.9g},{v105[code]:.9g}" for code in range(len(v27))]
    Path(path).write_text("\n".join(lines) + "\n")


# COMMAND

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m vref.trim",
                                     description="Pick the trim code of measured parts and predict their box TC.")
    parser.add_argument("parts", help="CSV with columns part, code, vref27_v and vref105_v")
    parser.add_argument("--terms", default=str(DEFAULT_TERMS),
                        help="terms table whose tc2 gives the typical curvature of each code "
                             "(default: %(default)s)")
    parser.add_argument("--coefficients", default=str(DEFAULT_COEFFICIENTS),
                        help="coefficients of the part's own curvature estimate (default: %(default)s)")
    parser.add_argument("--mode", choices=MODES, default=MODES[0],
                        help="least-slope picks the code of least chord slope from 27 to 105 C; centred "
                             "the code whose chord slope is nearest 67 c, with c the part's own estimated "
                             "term, which puts the vertex at 32.5 C; centred-typical the same with c from "
                             "the terms table. Every mode predicts the TC with the part's own term "
                             "(default: %(default)s)")
    args = parser.parse_args(argv)

    try:
        parts = read_parts(args.parts)
        terms = read_terms(args.terms)
        coefficients = read_coefficients(args.coefficients)
        results = trim_parts(parts, terms, coefficients, args.parts, args.mode)
    except (PartsFileError, TermsFileError, CoefficientsFileError) as error:
        print(error, file=sys.stderr)
        return 2

    sys.stdout.write(report(results, args.mode))
    return 0


if __name__ == "__main__":
    sys.exit(main())
