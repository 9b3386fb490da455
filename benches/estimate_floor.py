"""Moves of the part's own curvature estimate under the test floor's errors.

The part is scanned at every code at 27 and 105 C at the corner's supply, and
again with the cold insertion at 25 and 29 C, the hot insertion at 104 and
106 C, and the supply 0.3 V either side of the corner's at both temperatures.
Each disturbed pair of scans is read as if it had been taken at 27 and 105 C
and the corner's supply, as the test floor would read it, and the bench prints
how far the estimate and the centred code move.
"""
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from vref import curvature, scan, sweep, tables, window  # noqa: E402
from vref.fit import TermsFileError, read_terms  # noqa: E402
from vref.measure import MeasureError, pick_code  # noqa: E402
from vref.spice import SpiceOutputError  # noqa: E402
from vref.trim import DEFAULT_COEFFICIENTS, DEFAULT_TERMS, trim_part  # noqa: E402

INSERTION_C = {"cold_25": 25.0, "cold_29": 29.0, "hot_104": 104.0, "hot_106": 106.0}
SUPPLY_V = {"supply_low": -0.3, "supply_high": 0.3}


def pairs(vdd):
    """(cold point, hot point) of each reading, the undisturbed one first."""
    readings = {"nominal": ((vdd, 27.0), (vdd, 105.0))}
    for name, temp in INSERTION_C.items():
        cold = (vdd, temp) if name.startswith("cold") else (vdd, 27.0)
        hot = (vdd, temp) if name.startswith("hot") else (vdd, 105.0)
        readings[name] = (cold, hot)
    for name, step in SUPPLY_V.items():
        supply = round(vdd + step, 3)
        readings[name] = ((supply, 27.0), (supply, 105.0))
    return readings


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    deck = folder / "floor.sp"
    readings = pairs(vdd)
    points = list(dict.fromkeys(point for pair in readings.values() for point in pair))

    try:
        terms = read_terms(DEFAULT_TERMS)
        coefficients = curvature.read_coefficients(DEFAULT_COEFFICIENTS)
        sweep.write_deck(deck, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], vdd,
                         points=points, trim=False)
        log_text, seconds = sweep.run(deck)
        print(f"ngspice took {seconds:.1f} CPU seconds, {sweep.restarts(log_text)} operating "
              f"points found from zero, log in {deck.with_suffix('.log')}")
        scanned, problems = tables.read_scan(folder, points, window.read_law(os.environ["SIGNOFF_PROCESS"]))
        if problems:
            for problem in problems[:10]:
                print(problem)
            print("no figure printed, since a point left a window")
            return 0

        vref = scanned["vref"]
        figures, moves = {}, {}
        for name, (cold, hot) in readings.items():
            v27, v105 = vref[points.index(cold)], vref[points.index(hot)]
            least = pick_code(v27, v105)
            result = trim_part(v27, v105, terms, coefficients, "centred")
            if result.flag:
                print(f"{name}: flagged, {result.flag}")
            centred = result.code
            print(f"{name}: cold {cold[1]:g} C at {cold[0]:g} V, hot {hot[1]:g} C at {hot[0]:g} V: "
                  f"estimate {result.estimate_uv:.4f} uV/C2, least-slope code {least}, centred code {centred}")
            if name == "nominal":
                nominal = result.estimate_uv
                figures["estimate_uv_per_c2"] = f"{nominal:.6g}"
                figures["code"] = f"{least}"
                figures["code_centred"] = f"{centred}"
            else:
                moves[name] = result.estimate_uv - nominal
                figures[f"move_{name}_uv_per_c2"] = f"{moves[name]:.6g}"
                figures[f"code_centred_{name}"] = f"{centred}"
        largest = max(abs(move) for move in moves.values())
        if not np.isfinite(largest):
            raise MeasureError("a reading has no estimate")
        figures["largest_move_uv_per_c2"] = f"{largest:.6g}"
    except (scan.SweepError, MeasureError, SpiceOutputError, TermsFileError,
            curvature.CoefficientsFileError, window.WindowFileError) as error:
        print(f"estimate_floor failed: {error}")
        return 1

    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
