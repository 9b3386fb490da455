import argparse
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .measure import T_NOMINAL, MeasureError
from .spice import finite_number, read_text

CODES = 64

# FIT GRID
FIT_TEMPS = (-40.0, 27.0, 105.0)  # C, at the corner's supply
FIT_VDDS = (2.7, 3.6)  # V, at 27 C

# TABLE COLUMNS AND SCALES
COLUMNS = ("code", "v27_v", "tc1_mv_per_c", "tc2_uv_per_c2", "line_mv_per_v")
SCALES = {"v27_v": 1.0, "tc1_mv_per_c": 1e3, "tc2_uv_per_c2": 1e6, "line_mv_per_v": 1e3}
SETTINGS = ("corner", "vdd_v", "idd_ua", "rout_ohm")


@dataclass(frozen=True)
class Terms:
    """VREF of each code: V27 + tc1 dT + tc2 dT^2 + line (VDD - vdd), dT = T - 27 C."""
    vdd: float  # V, supply of the temperature terms
    v27: np.ndarray  # V
    tc1: np.ndarray  # V/C
    tc2: np.ndarray  # V/C^2
    line: np.ndarray  # V/V
    idd: float = math.nan  # A, supply current
    rout: float = math.nan  # ohm, buffer output resistance
    corner: str = ""
    notes: tuple = field(default=())

    def vref(self, code, temp_c, vdd=None):
        dt = np.asarray(temp_c, dtype=float) - T_NOMINAL
        supply = self.vdd if vdd is None else np.asarray(vdd, dtype=float)
        return (self.v27[code] + self.tc1[code] * dt + self.tc2[code] * dt ** 2
                + self.line[code] * (supply - self.vdd))


class TermsFileError(ValueError):
    """A terms table that is missing or garbled."""


# FIT

def fit_terms(temps_c, v_temps, vdds, v_vdds, vdd):
    """Fit the four terms of every code.

    v_temps[point, code] is taken at temps_c and the supply vdd, v_vdds[point, code]
    at 27 C and the supplies vdds. Three temperatures give the quadratic exactly.
    """
    temps = np.asarray(temps_c, dtype=float)
    supplies = np.asarray(vdds, dtype=float)
    v_temps = np.asarray(v_temps, dtype=float)
    v_vdds = np.asarray(v_vdds, dtype=float)
    if temps.ndim != 1 or np.unique(temps).size != temps.size or temps.size < 3:
        raise MeasureError(f"need three or more distinct temperatures, got {temps}")
    if supplies.shape != (2,) or supplies[0] == supplies[1]:
        raise MeasureError(f"need two distinct supplies, got {supplies}")
    if v_temps.ndim != 2 or v_temps.shape[0] != temps.size:
        raise MeasureError(f"temperature points have shape {v_temps.shape}, expected ({temps.size}, codes)")
    if v_vdds.shape != (2, v_temps.shape[1]):
        raise MeasureError(f"supply points have shape {v_vdds.shape}, expected (2, {v_temps.shape[1]})")
    if not (np.all(np.isfinite(v_temps)) and np.all(np.isfinite(v_vdds)) and math.isfinite(vdd)):
        raise MeasureError("fit points contain NaN or infinity")

    tc2, tc1, v27 = np.polyfit(temps - T_NOMINAL, v_temps, 2)
    line = (v_vdds[1] - v_vdds[0]) / (supplies[1] - supplies[0])
    return Terms(vdd=float(vdd), v27=v27, tc1=tc1, tc2=tc2, line=line)


def fit_supply_current(idd):
    """Supply current of the macro, the mean over codes in A.

    Unselected K units are steered to VSS, not switched off, so the current
    hardly moves with the code.
    """
    idd = np.asarray(idd, dtype=float)
    if idd.size == 0 or not np.all(np.isfinite(idd)):
        raise MeasureError("supply current is missing or contains NaN or infinity")
    return float(idd.mean())


# TABLE

def write_terms(path, terms, notes=()):
    lines = [f"# {note}" for note in notes]
    settings = {"corner": terms.corner, "vdd_v": f"{terms.vdd:.6g}",
                "idd_ua": f"{terms.idd * 1e6:.6g}",
                "rout_ohm": f"{terms.rout:.6g}"}
    lines += [f"# {name} = {value}" for name, value in settings.items()]
    lines.append(",".join(COLUMNS))
    for code in range(terms.v27.size):
        lines.append(",".join([str(code), f"{terms.v27[code]:.7f}", f"{terms.tc1[code] * 1e3:.6f}",
                               f"{terms.tc2[code] * 1e6:.5f}", f"{terms.line[code] * 1e3:.5f}"]))
    Path(path).write_text("\n".join(lines) + "\n")


def _number(name, text, where):
    value = finite_number(text)
    if value is None:
        raise TermsFileError(f"{where}: {name} is not a number: {text!r}")
    return value


def _setting(name, text, where):
    return text if name == "corner" else _number(name, text, where)


def read_noted_csv(path, columns, setting_names, error):
    """Read a CSV table headed by '#' lines, which are notes or 'name = value' settings.

    The first other line must name the columns. Returns the settings as
    {name: (text, where)}, the notes, and each row as (where, fields). Every
    problem raises error with the file and line.
    """
    path = Path(path)
    text = read_text(path, error)
    if text and not text.endswith("\n"):
        raise error(f"{path}: the last line is cut short")

    settings, notes, header, rows = {}, [], None, []
    for number, line in enumerate(text.splitlines(), 1):
        where = f"{path} line {number}"
        if line.startswith("#"):
            body = line[1:].strip()
            name, equals, value = body.partition("=")
            if equals and name.strip() in setting_names:
                settings[name.strip()] = (value.strip(), where)
            else:
                notes.append(body)
            continue
        if not line.strip():
            continue
        fields = [item.strip() for item in line.split(",")]
        if header is None:
            if tuple(fields) != tuple(columns):
                raise error(f"{where}: columns are {fields}, expected {list(columns)}")
            header = fields
            continue
        if len(fields) != len(columns):
            raise error(f"{where}: {len(fields)} fields, expected {len(columns)}")
        rows.append((where, fields))
    if header is None:
        raise error(f"{path}: no column line")
    return settings, notes, rows


def read_terms(path):
    """Read a terms table. Every code from 0 to 63 must be there once, in order."""
    path = Path(path)
    texts, notes, lines = read_noted_csv(path, COLUMNS, SETTINGS, TermsFileError)
    settings = {name: _setting(name, text, where) for name, (text, where) in texts.items()}
    rows = []
    for where, fields in lines:
        values = [_number(name, item, where) for name, item in zip(COLUMNS, fields)]
        if values[0] != len(rows):
            raise TermsFileError(f"{where}: code {fields[0]} where code {len(rows)} was expected")
        rows.append(values)

    if len(rows) != CODES:
        raise TermsFileError(f"{path}: {len(rows)} codes, expected {CODES}")
    missing = [name for name in SETTINGS if name not in settings]
    if missing:
        raise TermsFileError(f"{path}: settings missing: {', '.join(missing)}")

    data = np.array(rows)
    columns = {name: data[:, index] / SCALES.get(name, 1.0) for index, name in enumerate(COLUMNS)}
    return Terms(vdd=settings["vdd_v"], v27=columns["v27_v"], tc1=columns["tc1_mv_per_c"],
                 tc2=columns["tc2_uv_per_c2"], line=columns["line_mv_per_v"],
                 idd=settings["idd_ua"] * 1e-6,
                 rout=settings["rout_ohm"], corner=settings["corner"], notes=tuple(notes))


# VERILOG-A

def model_card(terms, name="vref_model", module="vref"):
    """A .model line that sets every parameter of model/vref.va from a fit."""
    parameters = [f"vdd0={terms.vdd:.6g}", f"idd={terms.idd:.6g}", f"rout={terms.rout:.6g}"]
    for code in range(terms.v27.size):
        parameters += [f"v27_{code}={terms.v27[code]:.8g}", f"tc1_{code}={terms.tc1[code]:.8g}",
                       f"tc2_{code}={terms.tc2[code]:.8g}", f"line_{code}={terms.line[code]:.8g}"]
    rows = [" ".join(parameters[start:start + 4]) for start in range(0, len(parameters), 4)]
    return f".model {name} {module}\n" + "\n".join(f"+ {row}" for row in rows) + "\n"


def verilog_parameters(terms, source):
    lines = [f"// Generated by python3 -m vref.fit from {source}. Run it again rather than edit.",
             f"// Defaults are the fit at corner {terms.corner or 'unnamed'}, {terms.vdd:g} V.",
             "",
             f"parameter real vdd0 = {terms.vdd:.6g} from (0:inf);  // supply of the temperature terms",
             f"parameter real idd = {terms.idd:.6g} from [0:inf);  // supply current",
             f"parameter real rout = {terms.rout:.6g} from (0:inf);  // buffer output resistance",
             ""]
    for code in range(terms.v27.size):
        lines += [f"parameter real v27_{code} = {terms.v27[code]:.8g};",
                  f"parameter real tc1_{code} = {terms.tc1[code]:.8g};",
                  f"parameter real tc2_{code} = {terms.tc2[code]:.8g};",
                  f"parameter real line_{code} = {terms.line[code]:.8g};"]
    return "\n".join(lines) + "\n"


def verilog_select(codes=CODES):
    lines = ["// Generated by python3 -m vref.fit. Run it again rather than edit.",
             "case (code)"]
    for code in range(codes):
        lines.append(f"  {code}: begin v27 = v27_{code}; tc1 = tc1_{code}; "
                     f"tc2 = tc2_{code}; line = line_{code}; end")
    lines += ["  default: begin v27 = 0; tc1 = 0; tc2 = 0; line = 0; end", "endcase"]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m vref.fit",
                                     description="Write the Verilog-A model's parameter files from a terms table.")
    parser.add_argument("terms", help="terms table written by the model bench")
    parser.add_argument("folder", help="folder of model/vref.va")
    args = parser.parse_args(argv)
    try:
        terms = read_terms(args.terms)
    except TermsFileError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    folder = Path(args.folder)
    (folder / "vref_terms.vams").write_text(verilog_parameters(terms, Path(args.terms).name))
    (folder / "vref_select.vams").write_text(verilog_select(terms.v27.size))
    return 0


if __name__ == "__main__":
    sys.exit(main())
