import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from vref import fit, scan, sweep, tables, window  # noqa: E402
from vref.measure import MeasureError, pick_code, worst  # noqa: E402
from vref.spice import SpiceOutputError, read_table  # noqa: E402

SOURCE = ROOT / "model" / "vref.va"

# COMPARISON GRID
# Every 5 C across the range, halfway between whole multiples of 5, so that no
# comparison point is a fit point.
COMPARE_TEMPS = np.arange(-37.5, 102.5 + 1, 5.0)
COMPARE_VDDS = np.round(np.arange(2.75, 3.55 + 0.05, 0.1), 2)  # at 27 C, zero-slope code
LOAD_CURRENTS = (-1e-6, 0.0, 1e-6)  # drawn from VREF, for the output resistance
# The load sweep runs on the tie's release source: tied from 5 down to 1, then
# the three loads at 0, -1 and -2.
LOAD_RELEASE = np.arange(sweep.TIE_STEPS, -len(LOAD_CURRENTS), -1.0)


def fit_points(vdd):
    points = [(vdd, temp) for temp in fit.FIT_TEMPS]
    points += [(supply, 27.0) for supply in fit.FIT_VDDS if (supply, 27.0) not in points]
    return points


def code_value(code):
    """Value of the code source that puts the code on the pins."""
    return scan.ROWS_BY_CODE[code]


# TRANSISTORS

def fit_transistors(folder, header, netlist, vdd, law):
    """Scan every code on the fit grid and fit the model's terms."""
    points = fit_points(vdd)
    deck = folder / "fit.sp"
    sweep.write_deck(deck, header, netlist, vdd, points=points, trim=False)
    log_text, seconds = sweep.run(deck)
    print(f"fit scan took {seconds:.1f} CPU seconds, {sweep.restarts(log_text)} operating "
          f"points found from zero, log in {deck.with_suffix('.log')}")
    scanned, problems = tables.read_scan(folder, points, law)

    vref = scanned["vref"]
    v_temps = vref[[points.index((vdd, temp)) for temp in fit.FIT_TEMPS]]
    v_vdds = vref[[points.index((supply, 27.0)) for supply in fit.FIT_VDDS]]
    terms = fit.fit_terms(fit.FIT_TEMPS, v_temps, fit.FIT_VDDS, v_vdds, vdd)

    idd = fit.fit_supply_current(-scanned["isupply"][points.index((vdd, 27.0))])
    code = pick_code(v_temps[1], v_temps[2])
    return terms, idd, code, problems


def compare_control(codes):
    saved = " ".join(sweep.SAVED)
    lines = [f"save {saved}",
             "* The sweeps are short, so they run tighter than the scan.",
             "option reltol=1e-6"]
    for code in codes:
        lines += [f"alter vcode dc = {code_value(code)}"]
        lines += sweep.temp_sweep(COMPARE_TEMPS, f"temp_{code}.txt", saved)
    lines += [f"alter vcode dc = {code_value(codes[1])}"]
    lines += sweep.supply_sweep(COMPARE_VDDS, 27.0, "supply.txt", saved)
    lines += [f"dc vrelease {LOAD_RELEASE[0]:g} {LOAD_RELEASE[-1]:g} -1",
              f"wrdata load.txt {saved}"]
    return lines


def compare_transistors(folder, header, netlist, vdd, codes, law, temp):
    deck = folder / "compare.sp"
    for name in [f"temp_{code}.txt" for code in codes] + ["supply.txt", "load.txt"]:
        (folder / name).unlink(missing_ok=True)
    load = (f"Bload VREF 0 i = (v(release) < 0.5) * {LOAD_CURRENTS[-1]:g} * "
            f"(-v(release) - {len(LOAD_CURRENTS) // 2:d})\n")
    text = sweep.bench_netlist(header, netlist, vdd, extra=load)
    deck.write_text(text + "\n.control\n" + "\n".join(compare_control(codes)) + "\n.endc\n.end\n")
    _, seconds = sweep.run(deck)
    print(f"comparison sweeps took {seconds:.1f} CPU seconds, log in {deck.with_suffix('.log')}")

    temps, problems = {}, []
    for code in codes:
        table, outside = tables.read_sweep(folder / f"temp_{code}.txt", COMPARE_TEMPS, code, vdd, law=law,
                                          free=sweep.TIE_FREE_TEMP)
        temps[code] = table["vref"]
        problems += outside
    supply, outside = tables.read_supply_sweep(folder / "supply.txt", COMPARE_VDDS, codes[1], 27.0, law=law)
    problems += outside
    load, outside = tables.read_sweep(folder / "load.txt", LOAD_RELEASE, codes[1], vdd, law=law, temp=temp,
                                     tied=sweep.TIE_STEPS)
    problems += outside
    rout = -(load["vref"][-1] - load["vref"][0]) / (LOAD_CURRENTS[-1] - LOAD_CURRENTS[0])
    return temps, supply["vref"], float(rout), problems


# MODEL

def compile_model(folder):
    target = folder / "vref.osdi"
    target.unlink(missing_ok=True)
    finished = subprocess.run(["openvaf", str(SOURCE), "-o", str(target)],
                              capture_output=True, text=True)
    if finished.returncode != 0 or not target.exists():
        raise scan.SweepError(f"openvaf failed on {SOURCE}: {(finished.stderr or finished.stdout).strip()}")
    return target


def run_model(folder, header, netlist, terms, codes):
    osdi = compile_model(folder)
    pins = {code: " ".join("VDD" if code >> bit & 1 else "0" for bit in range(scan.BITS))
            for code in codes}
    instances = "\n".join(f"N{code} VDD 0 {pins[code]} VREF{code} vref_model\nC{code} VREF{code} 0 10p"
                          for code in codes)
    step = COMPARE_TEMPS[1] - COMPARE_TEMPS[0]
    saved = " ".join(f"v(vref{code})" for code in codes)
    deck = folder / "model.sp"
    for name in ("model_temp.txt", "model_supply.txt"):
        (folder / name).unlink(missing_ok=True)
    deck.write_text(f"""VREF model against the same grid
.include {header}
.include {netlist}
{fit.model_card(terms)}
Vsupply VDD 0 dc {terms.vdd:g}
{instances}

.control
pre_osdi {osdi}
dc temp {COMPARE_TEMPS[0]:g} {COMPARE_TEMPS[-1]:g} {step:g}
wrdata model_temp.txt {saved}
dc vsupply {COMPARE_VDDS[0]:g} {COMPARE_VDDS[-1]:g} 0.1 temp 27 27 1
wrdata model_supply.txt v(vref{codes[1]})
.endc
.end
""")
    sweep.run(deck)
    names = [f"vref{code}" for code in codes]
    temps = read_table(folder / "model_temp.txt", ["temp"] + names)
    supply = read_table(folder / "model_supply.txt", ["vdd", f"vref{codes[1]}"])
    if temps["temp"].size != COMPARE_TEMPS.size or np.any(np.abs(temps["temp"] - COMPARE_TEMPS) > 1e-6):
        raise scan.SweepError("the model's temperature points are not the planned ones")
    if supply["vdd"].size != COMPARE_VDDS.size or np.any(np.abs(supply["vdd"] - COMPARE_VDDS) > 1e-6):
        raise scan.SweepError("the model's supply points are not the planned ones")
    return {code: temps[f"vref{code}"] for code in codes}, supply[f"vref{codes[1]}"]


# FIGURES

def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    corner = os.environ["SIGNOFF_CORNER"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    temp = float(os.environ["SIGNOFF_TEMP"])

    try:
        law = window.read_law(os.environ["SIGNOFF_PROCESS"])
        terms, idd, code, problems = fit_transistors(folder, header, netlist, vdd, law)
        codes = (0, code, scan.CODES - 1)
        transistor_temps, transistor_supply, rout, outside = compare_transistors(
            folder, header, netlist, vdd, codes, law, temp)
        problems += outside
        if problems:
            for problem in problems[:10]:
                print(problem)
            print(f"{len(problems)} points outside a window, no figure printed")
            return 0

        terms = fit.Terms(vdd=terms.vdd, v27=terms.v27, tc1=terms.tc1, tc2=terms.tc2, line=terms.line,
                          idd=idd, rout=rout, corner=corner)
        fit.write_terms(folder / "terms.csv", terms, notes=[
            f"VREF model terms at corner {corner}, fitted by benches/model.py on "
            f"{os.environ.get('SIGNOFF_PROCESS', corner)} devices",
            f"temperature points {', '.join(f'{temp:g}' for temp in fit.FIT_TEMPS)} C at {vdd:g} V, "
            f"supply points {', '.join(f'{supply:g}' for supply in fit.FIT_VDDS)} V at 27 C"])
        model_temps, model_supply = run_model(folder, header, netlist, terms, codes)
    except (scan.SweepError, MeasureError, SpiceOutputError, fit.TermsFileError,
            window.WindowFileError) as error:
        print(f"model bench failed: {error}")
        return 1

    # COMPARISON
    errors = {}
    rows = ["code,temp_c,transistor_v,model_v"]
    for each in codes:
        for temp, transistor, model in zip(COMPARE_TEMPS, transistor_temps[each], model_temps[each]):
            errors[f"code {each} at {temp:g} C"] = model - transistor
            rows.append(f"{each},{temp:g},{transistor:.7f},{model:.7f}")
    (folder / "compare.csv").write_text("\n".join(rows) + "\n")
    where, error = worst(errors, key=abs)
    supply_errors = dict(zip((f"{supply:g} V" for supply in COMPARE_VDDS), model_supply - transistor_supply))
    supply_where, supply_error = worst(supply_errors, key=abs)

    print(f"largest difference at {where}, model minus transistors {error * 1e3:.3f} mV")
    print(f"largest supply difference at code {code}, 27 C, {supply_where}: {supply_error * 1e3:.3f} mV")
    print(f"err_mv = {abs(error) * 1e3:.6g}")
    print(f"supply_err_mv = {abs(supply_error) * 1e3:.6g}")
    print(f"code = {code}")
    print(f"vref27_v = {terms.v27[code]:.6g}")
    print(f"rout_ohm = {rout:.6g}")
    print(f"idd_ua = {idd * 1e6:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
