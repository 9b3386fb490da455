import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from vref import sweep  # noqa: E402
from vref.fit import TermsFileError, read_terms  # noqa: E402
from vref.measure import (MeasureError, box_tc_ppm, curvature_uv_per_c2, pick_centred_code,  # noqa: E402
                          slope_step_mv_per_c, supply_slope_mv_per_v, trim)
from vref.spice import SpiceOutputError, read_measures  # noqa: E402
from vref.trim import DEFAULT_TERMS  # noqa: E402


def printed_code(log_text, name):
    values = read_measures(log_text, require=[name], repeats=True)[name]
    if len(values) != 1:
        raise sweep.SweepError(f"{name} printed {len(values)} times")
    return int(values[0])


def evaluate(folder, log_text, vdd, tc2):
    """Figures of one trim run, or None when a point left the window."""
    code = printed_code(log_text, "picked_code")
    centred_code = printed_code(log_text, "code_centred")

    scan, problems = sweep.read_scan(folder, sweep.scan_points(vdd))
    v27, v105 = scan["vref"]
    temps, outside = sweep.read_sweep(folder / "temp.txt", sweep.SWEEP_TEMPS, code, vdd)
    problems += outside
    line, outside = sweep.read_sweep(folder / "vsupply.txt", sweep.SWEEP_VDDS, code)
    problems += outside
    centred, outside = sweep.read_sweep(folder / "centred.txt", sweep.SWEEP_TEMPS, centred_code, vdd)
    problems += outside

    # Operating points found from zero land on the running state even when the
    # start-up is dead, so the power-up transient must reach the same VREF.
    powerup = sweep.read_powerup(log_text)
    problems += sweep.outside_window(powerup, "power-up")
    at_vdd = np.flatnonzero(np.abs(line["sweep"] - vdd) < 1e-6)
    if at_vdd.size != 1:
        raise sweep.SweepError(f"the supply sweep has no point at {vdd} V")
    difference = powerup["vref"][0] - line["vref"][at_vdd[0]]
    if not abs(difference) <= sweep.POWERUP_AGREEMENT_V:
        problems.append(f"power-up VREF is {difference * 1e3:.3f} mV away from the DC point")

    if problems:
        for problem in problems[:10]:
            print(problem)
        if len(problems) > 10:
            print(f"and {len(problems) - 10} more")
        return None

    result = trim(v27, v105, temps["sweep"], temps["vref"], line["sweep"], line["vref"])
    if result.code != code:
        raise sweep.SweepError(f"ngspice swept code {code}, but the scan gives code {result.code}")
    scan_centred = pick_centred_code(v27, v105, tc2)
    if scan_centred != centred_code:
        raise sweep.SweepError(f"ngspice swept centred code {centred_code}, but the scan gives "
                               f"code {scan_centred}")
    centred_tc = box_tc_ppm(centred["sweep"], centred["vref"], v_nominal=float(v27[centred_code]))
    return {
        "tc_ppm": f"{result.tc_ppm:.6g}",
        "line_mv_per_v": f"{result.line_mv_per_v:.6g}",
        "supply_slope_mv_per_v": f"{supply_slope_mv_per_v(line['sweep'], line['vref']):.6g}",
        "code": f"{code}",
        "vref27_v": f"{v27[code]:.6g}",
        "curvature_uv_per_c2": f"{curvature_uv_per_c2(temps['sweep'], temps['vref']):.6g}",
        "step_mv_per_c": f"{slope_step_mv_per_c(v27, v105, code):.6g}",
        "code_centred": f"{centred_code}",
        "tc_centred_ppm": f"{centred_tc:.6g}",
    }


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    deck = folder / "trim.sp"

    try:
        tc2 = read_terms(DEFAULT_TERMS).tc2
        sweep.write_deck(deck, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], vdd, tc2=tc2)
        log_text, seconds = sweep.run(deck)
        print(f"ngspice took {seconds:.1f} CPU seconds, {sweep.restarts(log_text)} operating "
              f"points found from zero, log in {deck.with_suffix('.log')}")
        figures = evaluate(folder, log_text, vdd, tc2)
    except (sweep.SweepError, MeasureError, SpiceOutputError, TermsFileError) as error:
        print(f"trim failed: {error}")
        return 1
    if figures is None:
        print("no figure printed, since a point left the window")
        return 1

    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
