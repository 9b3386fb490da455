import argparse
import sys
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from . import curvature
from .curvature import CoefficientsFileError, read_coefficients
from .fit import TermsFileError, read_terms
from .measure import (MeasureError, pick_centred_code, pick_code, predicted_box_tc_ppm,
                      slope_mv_per_c, worst)
from .parts import PartsFileError, read_parts

DEFAULT_TERMS = Path(__file__).with_name("terms_tt.csv")
DEFAULT_COEFFICIENTS = Path(__file__).with_name("curvature_fit.csv")
MODES = ("least-slope", "centred", "centred-typical")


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


def scan_flag(v27, v105):
    """Why a scan cannot come from a healthy part, '' when it can.

    VREF must rise from every code to the next, in code order, at both temperatures.
    """
    reasons = []
    for temp, volts in ((27, v27), (105, v105)):
        falls = np.flatnonzero(np.diff(np.asarray(volts, dtype=float)) <= 0)
        if falls.size:
            code = int(falls[0])
            reasons.append(f"VREF at {temp} C does not rise with the code (code {code} to {code + 1})")
    return "; ".join(reasons)


def trim_part(v27, v105, terms, coefficients, mode="least-slope"):
    """Pick one part's code in a mode and predict its box TC with its own term.

    The part's own term is the typical table's shape across codes, shifted to its
    estimated term at its least-slope code. A part whose scan or estimate is flagged
    keeps its least-slope code in the centred mode and is predicted with the typical term.
    """
    if mode not in MODES:
        raise ValueError(f"mode must be one of {MODES}, not {mode!r}")
    least = pick_code(v27, v105)
    estimate = curvature.estimate(v27, v105, coefficients)

    # The estimate of a scan that no healthy part gives means nothing, so its own flags are not shown.
    flag = scan_flag(v27, v105) or estimate.flag
    own = not flag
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
                      tc_ppm=tc, flag=flag, estimate_uv=estimate.term_uv)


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
