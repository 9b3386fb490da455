import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from vref import curvature, scan, sweep, tables, window  # noqa: E402
from vref.fit import TermsFileError, read_terms  # noqa: E402
from vref.measure import (MeasureError, box_tc_ppm, curvature_uv_per_c2, slope_step_mv_per_c,  # noqa: E402
                          supply_slope_mv_per_v, trim)
from vref.parts import write_part  # noqa: E402
from vref.spice import SpiceOutputError, read_measures  # noqa: E402
from vref.trim import DEFAULT_COEFFICIENTS, DEFAULT_TERMS, scan_flag, trim_part  # noqa: E402

# ngspice echoes the estimate to six significant digits
ESTIMATE_AGREEMENT_UV = 1e-4


def printed_code(log_text, name):
    values = read_measures(log_text, require=[name], repeats=True)[name]
    if len(values) != 1:
        raise scan.SweepError(f"{name} printed {len(values)} times")
    return int(values[0])


def evaluate(folder, log_text, vdd, temp, law, terms, coefficients):
    """Figures of one trim run, or None when a point left a window."""
    code = printed_code(log_text, "picked_code")
    centred_code = printed_code(log_text, "code_centred")
    centred_own = printed_code(log_text, "centred_own")

    scanned, problems = tables.read_scan(folder, sweep.scan_points(vdd), law)
    v27, v105 = scanned["vref"]
    # the part's scan in the production trim's format, which the estimate's fit reads
    write_part(folder / "part.csv", folder.name, v27, v105)
    temps, outside = tables.read_sweep(folder / "temp.txt", sweep.SWEEP_TEMPS, code, vdd, law=law,
                                      free=sweep.TIE_FREE_TEMP)
    problems += outside
    # the correction's ratio across temperature, which make window gathers from the plain runs
    window.write_run_table(folder, law.process, temps["sweep"], temps["iu"], temps["corr"])
    line, outside = tables.read_supply_sweep(folder / "vsupply.txt", sweep.SWEEP_VDDS, code, temp, law=law)
    problems += outside
    centred, outside = tables.read_sweep(folder / "centred.txt", sweep.SWEEP_TEMPS, centred_code, vdd, law=law,
                                        free=sweep.TIE_FREE_TEMP)
    problems += outside

    # The tied operating points land on the running state even when the start-up
    # is dead, so the power-up transient must reach the same VREF.
    powerup = tables.read_powerup(log_text)
    problems += tables.outside_window(powerup, "power-up", law, temp)
    at_vdd = np.flatnonzero(np.abs(line["sweep"] - vdd) < 1e-6)
    if at_vdd.size != 1:
        raise scan.SweepError(f"the supply sweep has no point at {vdd} V")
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
        raise scan.SweepError(f"ngspice swept code {code}, but the scan gives code {result.code}")
    # The deck's centred pick reads only the estimate, so a scan that no healthy part gives stops the run.
    unhealthy = scan_flag(v27, v105)
    if unhealthy:
        raise scan.SweepError(f"the code scan is flagged: {unhealthy}")

    # The centred pick on the part's own estimated term, or its least-slope code when flagged
    centred_pick = trim_part(v27, v105, terms, coefficients, "centred")
    if centred_pick.flag:
        print(f"centred trim falls back to the least-slope code: {centred_pick.flag}")
    if centred_own != (0 if centred_pick.flag else 1):
        raise scan.SweepError(f"ngspice printed centred_own = {centred_own}, but the scan gives "
                              f"{'a flagged' if centred_pick.flag else 'an unflagged'} estimate")
    if centred_pick.code != centred_code:
        raise scan.SweepError(f"ngspice swept centred code {centred_code}, but the scan gives "
                              f"code {centred_pick.code}")
    if not np.isfinite(centred_pick.estimate_uv):
        raise MeasureError("the scan has no zero-slope code, so the part's term has no estimate")
    printed = read_measures(log_text, require=["curvature_estimate"], repeats=True)["curvature_estimate"]
    if len(printed) != 1 or not abs(printed[0] - centred_pick.estimate_uv) <= ESTIMATE_AGREEMENT_UV:
        raise scan.SweepError(f"ngspice printed the estimate {printed}, but the scan gives "
                              f"{centred_pick.estimate_uv:.6g} uV/C2")
    centred_tc = box_tc_ppm(centred["sweep"], centred["vref"], v_nominal=float(v27[centred_code]))
    measured = curvature_uv_per_c2(temps["sweep"], temps["vref"])
    return {
        "tc_ppm": f"{result.tc_ppm:.6g}",
        "line_mv_per_v": f"{result.line_mv_per_v:.6g}",
        "supply_slope_mv_per_v": f"{supply_slope_mv_per_v(line['sweep'], line['vref']):.6g}",
        "code": f"{code}",
        "vref27_v": f"{v27[code]:.6g}",
        "curvature_uv_per_c2": f"{measured:.6g}",
        "curvature_estimate_uv_per_c2": f"{centred_pick.estimate_uv:.6g}",
        "curvature_estimate_error_uv_per_c2": f"{abs(centred_pick.estimate_uv - measured):.6g}",
        "centred_own": f"{centred_own}",
        "step_mv_per_c": f"{slope_step_mv_per_c(v27, v105, code):.6g}",
        "code_centred": f"{centred_code}",
        "tc_centred_ppm": f"{centred_tc:.6g}",
    }


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    temp = float(os.environ["SIGNOFF_TEMP"])
    deck = folder / "trim.sp"

    try:
        law = window.read_law(os.environ["SIGNOFF_PROCESS"])
        terms = read_terms(DEFAULT_TERMS)
        coefficients = curvature.read_coefficients(DEFAULT_COEFFICIENTS)
        sweep.write_deck(deck, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], vdd, temp,
                         tc2=terms.tc2, coefficients=coefficients)
        log_text, seconds = sweep.run(deck)
        print(f"ngspice took {seconds:.1f} CPU seconds, {sweep.restarts(log_text)} operating "
              f"points found from zero, log in {deck.with_suffix('.log')}")
        figures = evaluate(folder, log_text, vdd, temp, law, terms, coefficients)
    except (scan.SweepError, MeasureError, SpiceOutputError, TermsFileError,
            curvature.CoefficientsFileError, window.WindowFileError) as error:
        print(f"trim failed: {error}")
        return 1
    # A point outside a window is the part's result, not a failed simulation, so
    # the run ends normally with no figure, as a deck does.
    if figures is None:
        print("no figure printed, since a point left a window")
        return 0

    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
