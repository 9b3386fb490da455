import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from vref import sweep  # noqa: E402
from vref.measure import MeasureError, curvature_uv_per_c2, slope_step_mv_per_c, trim  # noqa: E402
from vref.spice import SpiceOutputError, read_measures  # noqa: E402


def evaluate(folder, log_text, vdd):
    """Figures of one trim run, or None when a point left the window."""
    picked = read_measures(log_text, require=["picked_code"], repeats=True)["picked_code"]
    if len(picked) != 1:
        raise sweep.SweepError(f"picked_code printed {len(picked)} times")
    code = int(picked[0])

    scan, problems = sweep.read_scan(folder, sweep.scan_points(vdd))
    v27, v105 = scan["vref"]
    temps, outside = sweep.read_sweep(folder / "temp.txt", sweep.SWEEP_TEMPS, code, vdd)
    problems += outside
    line, outside = sweep.read_sweep(folder / "vsupply.txt", sweep.SWEEP_VDDS, code)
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
    return {
        "tc_ppm": f"{result.tc_ppm:.6g}",
        "line_mv_per_v": f"{result.line_mv_per_v:.6g}",
        "code": f"{code}",
        "vref27_v": f"{v27[code]:.6g}",
        "curvature_uv_per_c2": f"{curvature_uv_per_c2(temps['sweep'], temps['vref']):.6g}",
        "step_mv_per_c": f"{slope_step_mv_per_c(v27, v105, code):.6g}",
    }


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    deck = folder / "trim.sp"
    sweep.write_deck(deck, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], vdd)

    try:
        log_text, seconds = sweep.run(deck)
        print(f"ngspice took {seconds:.1f} CPU seconds, {sweep.restarts(log_text)} operating "
              f"points found from zero, log in {deck.with_suffix('.log')}")
        figures = evaluate(folder, log_text, vdd)
    except (sweep.SweepError, MeasureError, SpiceOutputError) as error:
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
