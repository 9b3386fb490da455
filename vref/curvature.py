"""The part's own quadratic term at its trim code, estimated from its 27/105 C scan.

Between 27 and 105 C a change of the bias current's temperature exponent and a
change of its bend move the chords of every code alike, so two temperatures
cannot tell them apart (finding F1 of the fifth design review). The estimate is
therefore a regression on this generator's exponent, fitted on the trim bench's
runs, and not a measurement of curvature. It holds only for the core that it was
fitted on and is fitted again whenever the core changes.

Its features are free of the test floor's errors (finding F3): they read only
the shape of the chord slope s(code) from 27 to 105 C across the codes, which a
hot insertion off by a degree scales alike at every code and so leaves unmoved.

- chord_ratio: s(63) / s(0)
- zero_code: the fractional code where s passes from below zero to above it
- mid_share: s(31) / (s(63) - s(0)), where the slope bends between the two ends

VREF at 27 C is left out, since the cold insertion's temperature and the supply
move it and the trim bench scans slow parts at 2.7 V and fast ones at 3.6 V.
"""
import argparse
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .fit import read_noted_csv
from .measure import MeasureError, _scans, slope_mv_per_c
from .parts import PartsFileError, read_parts
from .spice import SpiceOutputError, finite_number, read_measures

FEATURES = ("chord_ratio", "zero_code", "mid_share")
MID_CODE = 31
TERM = "estimate"  # the row that holds the constant and the range of the estimate
COLUMNS = ("name", "coefficient", "low", "high")
SETTINGS = ("runs", "rms_error_uv_per_c2", "max_error_uv_per_c2")
MARGIN = 0.5  # of each range's span, added on both sides of the fit's own range


class CoefficientsFileError(ValueError):
    """A coefficients file that is missing, incomplete, garbled or not finite."""


class NoZeroSlope(MeasureError):
    """A scan whose chord slope never passes from below zero to above it."""


@dataclass(frozen=True)
class Coefficients:
    """Estimate = constant + sum of weight times feature, in uV/C^2."""
    constant: float
    weights: np.ndarray  # one per feature, in FEATURES order
    low: np.ndarray  # each feature's range, margin included
    high: np.ndarray
    term_low: float  # the estimate's range, margin included
    term_high: float
    settings: dict = field(default_factory=dict)
    notes: tuple = ()


@dataclass(frozen=True)
class Estimate:
    """A part's estimated term, and why the part is flagged ('' when it is not)."""
    term_uv: float  # NaN when the scan has no zero-slope code
    features: tuple
    flag: str = ""


# FEATURES

def chord_slopes(v27, v105):
    return slope_mv_per_c(*_scans(v27, v105))


def zero_code(slopes):
    """Fractional code where the chord slope first passes from <= 0 to > 0."""
    rising = np.flatnonzero((slopes[:-1] <= 0) & (slopes[1:] > 0))
    if rising.size == 0:
        raise NoZeroSlope("the chord slope does not pass through zero between two codes")
    code = int(rising[0])
    return code + slopes[code] / (slopes[code] - slopes[code + 1])


def features(v27, v105):
    """(chord_ratio, zero_code, mid_share) of one part's scan, in FEATURES order."""
    slopes = chord_slopes(v27, v105)
    if slopes.size <= MID_CODE:
        raise MeasureError(f"a scan of {slopes.size} codes has no code {MID_CODE}")
    position = zero_code(slopes)
    return (float(slopes[-1] / slopes[0]), float(position),
            float(slopes[MID_CODE] / (slopes[-1] - slopes[0])))


# ESTIMATE

def estimate(v27, v105, coefficients):
    """The part's estimated term at its trim code, flagged when it cannot be trusted.

    A part without a zero-slope code, or whose features or estimate lie outside
    the ranges stored with the coefficients, is flagged; its term is still given
    where there is one.
    """
    try:
        values = features(v27, v105)
    except NoZeroSlope:
        return Estimate(float("nan"), (), "no zero-slope code")
    term = coefficients.constant + float(np.dot(coefficients.weights, values))

    outside = [f"{name} {value:.4g} outside {low:.4g} to {high:.4g}"
               for name, value, low, high in zip(FEATURES, values, coefficients.low, coefficients.high)
               if not low <= value <= high]
    if not outside and not coefficients.term_low <= term <= coefficients.term_high:
        outside.append(f"estimate {term:.3f} uV/C2 outside {coefficients.term_low:.3f} to "
                       f"{coefficients.term_high:.3f}")
    return Estimate(term, values, "; ".join(outside))


def own_terms(tc2_table, code, term_uv):
    """The typical table's quadratic terms (V/C^2) shifted so that code reads term_uv."""
    tc2_table = np.asarray(tc2_table, dtype=float)
    return tc2_table + (term_uv * 1e-6 - tc2_table[code])


# FIT

def fit(rows, margin=MARGIN):
    """Least-squares coefficients from (features, measured term in uV/C^2) pairs."""
    if len(rows) < len(FEATURES) + 2:
        raise MeasureError(f"{len(rows)} runs cannot fit {len(FEATURES) + 1} coefficients")
    x = np.array([values for values, _ in rows], dtype=float)
    y = np.array([term for _, term in rows], dtype=float)
    if x.shape[1:] != (len(FEATURES),) or not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise MeasureError("fit rows are not finite features and terms")

    design = np.column_stack([np.ones(y.size), x])
    solution, *_ = np.linalg.lstsq(design, y, rcond=None)
    errors = y - design @ solution
    estimates = design @ solution

    def widened(values):
        low, high = float(np.min(values)), float(np.max(values))
        return low - margin * (high - low), high + margin * (high - low)

    ranges = [widened(x[:, column]) for column in range(x.shape[1])]
    term_low, term_high = widened(np.concatenate([y, estimates]))
    return Coefficients(
        constant=float(solution[0]), weights=solution[1:],
        low=np.array([low for low, _ in ranges]), high=np.array([high for _, high in ranges]),
        term_low=term_low, term_high=term_high,
        settings={"runs": y.size, "rms_error_uv_per_c2": float(np.sqrt(np.mean(errors ** 2))),
                  "max_error_uv_per_c2": float(np.max(np.abs(errors)))})


# FILE

def write_coefficients(path, coefficients, notes=()):
    lines = [f"# {note}" for note in notes]
    lines += [f"# {name} = {value:.6g}" for name, value in coefficients.settings.items()]
    lines.append(",".join(COLUMNS))
    lines.append(f"{TERM},{coefficients.constant:.10g},{coefficients.term_low:.6g},{coefficients.term_high:.6g}")
    for name, weight, low, high in zip(FEATURES, coefficients.weights, coefficients.low, coefficients.high):
        lines.append(f"{name},{weight:.10g},{low:.6g},{high:.6g}")
    Path(path).write_text("\n".join(lines) + "\n")


def read_coefficients(path):
    """Read a coefficients file: the estimate's row and one row for each feature, each once."""
    path = Path(path)
    if path.is_file() and path.stat().st_size == 0:
        raise CoefficientsFileError(f"{path}: empty")
    texts, notes, lines = read_noted_csv(path, COLUMNS, SETTINGS, CoefficientsFileError)
    settings = {name: _number(name, text, where) for name, (text, where) in texts.items()}
    rows = {}
    for where, fields in lines:
        name = fields[0]
        if name not in (TERM,) + FEATURES:
            raise CoefficientsFileError(f"{where}: unknown row {name!r}")
        if name in rows:
            raise CoefficientsFileError(f"{where}: row {name} appears again")
        values = [_number(column, item, where) for column, item in zip(COLUMNS[1:], fields[1:])]
        if not values[1] < values[2]:
            raise CoefficientsFileError(f"{where}: range {fields[2]} to {fields[3]} is empty")
        rows[name] = values

    missing = [name for name in (TERM,) + FEATURES if name not in rows]
    if missing:
        raise CoefficientsFileError(f"{path}: rows missing: {', '.join(missing)}")
    return Coefficients(
        constant=rows[TERM][0], weights=np.array([rows[name][0] for name in FEATURES]),
        low=np.array([rows[name][1] for name in FEATURES]),
        high=np.array([rows[name][2] for name in FEATURES]),
        term_low=rows[TERM][1], term_high=rows[TERM][2], settings=settings, notes=tuple(notes))


def _number(name, text, where):
    value = finite_number(text)
    if value is None:
        raise CoefficientsFileError(f"{where}: {name} is not a number: {text!r}")
    return value


# FIT FROM TRIM RUNS

def read_run(folder):
    """Features and measured term of one trim bench run folder.

    The bench writes the part's scan to part.csv and prints the quadratic term of
    its temperature sweep at the least-slope code as curvature_uv_per_c2.
    """
    folder = Path(folder)
    try:
        parts = read_parts(folder / "part.csv")
        measures = read_measures(folder / "command.log", require=["curvature_uv_per_c2"], repeats=True)
    except (PartsFileError, SpiceOutputError) as error:
        raise MeasureError(str(error)) from error
    if len(parts) != 1:
        raise MeasureError(f"{folder / 'part.csv'}: {len(parts)} parts, expected one")
    terms = measures["curvature_uv_per_c2"]
    if len(terms) != 1:
        raise MeasureError(f"{folder / 'command.log'}: curvature_uv_per_c2 printed {len(terms)} times")
    (v27, v105), = parts.values()
    return features(v27, v105), float(terms[0])


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m vref.curvature",
        description="Fit the part's own curvature estimate on the trim bench's runs of a signoff sim folder.")
    parser.add_argument("folder", help="the --out folder of signoff sim with the trim bench's runs")
    parser.add_argument("--out", required=True, help="coefficients file to write")
    parser.add_argument("--note", action="append", default=[], help="a comment line for the file's head")
    args = parser.parse_args(argv)

    runs = sorted(path for path in (Path(args.folder) / "spec" / "trim").glob("*") if path.is_dir())
    if not runs:
        print(f"{args.folder}: no trim runs under spec/trim", file=sys.stderr)
        return 2
    try:
        rows = [read_run(run) for run in runs]
        coefficients = fit(rows)
    except MeasureError as error:
        print(error, file=sys.stderr)
        return 2
    write_coefficients(args.out, coefficients, args.note)
    print(f"{args.out}: {len(rows)} runs, rms error {coefficients.settings['rms_error_uv_per_c2']:.3f} uV/C2, "
          f"largest {coefficients.settings['max_error_uv_per_c2']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
