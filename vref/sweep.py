import re
import resource
import subprocess
from pathlib import Path

import numpy as np

from .curvature import FEATURES, MID_CODE
from .measure import CENTRED_CHORD_C
from .scan import BITS, CODE_VALUES, CODES, ROWS_BY_CODE, SweepError, gray, pin_source

TOP = Path(__file__).resolve().parent.parent / "cells" / "vref_top.spice"

# TRIM SEARCH
SCAN_TEMPS = (27.0, 105.0)
SWEEP_TEMPS = np.arange(-40.0, 105.0 + 1, 5.0)
SWEEP_VDDS = np.round(np.arange(2.7, 3.6 + 0.05, 0.1), 2)
POWERUP_S = 400e-6
POWERUP_RAMP_S = 10e-6  # supply rise time
POWERUP_HELD_S = 40e-6  # the step stays at POWERUP_CORNER_S or less up to here
POWERUP_CORNER_S = 2e-6  # 4 us stopped the ramp at ss_cold with timestep too small
POWERUP_MAX_STEP_S = 10e-6  # and may grow to this after it
POWERUP_AGREEMENT_V = 1e-3

# RELEASED TIE
# ngspice's search for an operating point from zero lands on a dead or half
# started generator once the K array has a gate line of its own, whatever the
# gmin and source stepping settings. So every DC analysis starts with pbias
# tied near its running value and releases the tie over TIE_STEPS points, each
# a hundred times weaker than the one before, ahead of its first measured
# point: code scans at codes below 0 and temperature sweeps above TIE_FREE_TEMP.
# The tie carries no current at a measured point. At ss and -40 C even a tied
# start at the corner's temperature was not always found, so a supply sweep is
# nested around a temperature sweep that runs from the tied start down to the
# corner's temperature for every supply.
TIE_STEPS = 5
TIE_FREE_TEMP = 130.0  # C, temperature sweeps run down from above it
TIE_TEMP_STEP = 5.0  # C, one release step
TIE_PBIAS_DROP_V = 1.05  # pbias below the supply, within 0.1 V at every corner

SAVED = ("v(vref)", "v(x1.st)", "i(v.x1.vsense_iu)", "i(v.x1.vsense_corr)", "v(supply)", "i(vsupply)") + tuple(
    f"v(d{bit})" for bit in range(BITS))
COLUMNS = ("vref", "st", "iu", "corr", "supply", "isupply") + tuple(f"d{bit}" for bit in range(BITS))

ERROR_LINE = re.compile(r"^(error|.*doAnalyses:|.*simulation\(s\) aborted|.*timestep too small)",
                        re.IGNORECASE)


# DECK

def supply_pwl(vdd):
    """The power-up ramp, with a corner every POWERUP_CORNER_S up to POWERUP_HELD_S.

    ngspice lands a time step on every corner of a source, so the corners hold
    the step short while the start-up fires and the core settles, and leave it
    free to grow after that.
    """
    count = round(POWERUP_HELD_S / POWERUP_CORNER_S)
    pairs = []
    for step in range(count + 1):
        time = step * POWERUP_CORNER_S
        pairs.append(f"{time * 1e6:.6g}u {vdd * min(time / POWERUP_RAMP_S, 1.0):.6g}")
    rows = [" ".join(pairs[start:start + 8]) for start in range(0, len(pairs), 8)]
    return "pwl(" + "\n+ ".join(rows) + ")"


def bench_netlist(header, netlist, vdd, extra=""):
    top = "" if re.search(r"^\s*\.subckt\s+vref_top\b", Path(netlist).read_text(), re.I | re.M) \
        else f".include {TOP}"
    pins = "\n".join(pin_source(bit) for bit in range(BITS))
    return f"""VREF code scan
.include {header}
.include {netlist}
{top}

* SUPPLY AND CODE PINS
Vsupply supply 0 dc {vdd:g} {supply_pwl(vdd)}
Rsupply supply VDD 10
Vcode code 0 dc 0
{pins}

X1 VDD 0 D0 D1 D2 D3 D4 D5 VREF vref_top
Cload VREF 0 10p

{tie_source()}
{extra}"""


def tie_source():
    """The released tie on pbias, with its release source."""
    return f"""* RELEASED TIE
Vrelease release 0 dc 0
.func tie_strength(step) = (step > 0.75) * pow(10, -1 - 2 * ({TIE_STEPS} - min(step, {TIE_STEPS})))
Btie x1.pbias 0 i = tie_strength(max(max(v(release), -v(code)), (temper - {TIE_FREE_TEMP:g}) / {TIE_TEMP_STEP:g}))
+ * (v(x1.pbias) - v(supply) + {TIE_PBIAS_DROP_V:g})"""


def released(planned, free=TIE_FREE_TEMP):
    """Sweep values from the tied start down through planned, which is evenly
    spaced and rising, with TIE_STEPS points above free before it."""
    planned = np.asarray(planned, dtype=float)
    step = planned[1] - planned[0]
    count = int(np.ceil((free + TIE_STEPS * step - planned[0]) / step - 1e-9))
    return np.round(planned[0] + step * np.arange(count, -1, -1), 10)


def temp_sweep(temps, table, saved):
    """A temperature sweep from its tied start, written to table."""
    values = released(temps)
    return [f"dc temp {values[0]:g} {values[-1]:g} {values[1] - values[0]:g}", f"wrdata {table} {saved}"]


def supply_temps(temp):
    """The inner temperature sweep of a supply sweep, from its tied start down to temp."""
    return released([temp, temp + TIE_TEMP_STEP])


def supply_sweep(vdds, temp, table, saved):
    """A supply sweep at temp, written to table, each supply reached down a
    temperature sweep from its tied start."""
    temps = supply_temps(temp)
    inner = f"dc temp {temps[0]:g} {temps[-1]:g} {-TIE_TEMP_STEP:g}"
    return [f"{inner} vsupply {vdds[0]:g} {vdds[-1]:g} {vdds[1] - vdds[0]:.10g}",
            f"wrdata {table} {saved}"]


def scan_points(vdd, temps=SCAN_TEMPS):
    return [(float(vdd), float(temp)) for temp in temps]


def scan_control(points):
    """Control lines that scan every code at each (supply, temperature) point.

    Each scan is its own analysis, so it starts from a fresh operating point
    at code 0. The plot of scan i is kept in the variable scan<i>, with VREF
    as vref_scan.
    """
    saved = " ".join(SAVED)
    lines = []
    supply = None
    for run, (vdd, temp) in enumerate(points):
        if vdd != supply:
            lines.append(f"alter vsupply dc = {vdd:g}")
            supply = vdd
        lines += [f"dc vcode {-TIE_STEPS} {CODE_VALUES[-1]} 1 temp {temp:g} {temp:g} 1",
                  f"wrdata scan.txt {saved}",
                  f"let vref_scan = v(vref)[{TIE_STEPS},{TIE_STEPS + CODE_VALUES[-1]}]",
                  f"set scan{run} = $curplot"]
    return lines


def trim_control(vdd, temp):
    """Pick the code of least |chord slope| in the 27/105 C scan, then sweep
    temperature and supply at that code and power it up."""
    saved = " ".join(SAVED)
    gray_codes = " ".join(str(gray(index)) for index in range(CODES))
    return [
        "* PICK",
        f"compose gray_codes values {gray_codes}",
        f"compose code_rows values {' '.join(str(value) for value in CODE_VALUES)}",
        "let index = 0",
        "let best_slope = 1e9",
        f"let best_code = {CODES}",
        "let best_row = 0",
        "let best_index = 0",
        f"while index < {CODES}",
        "  let cold = {$scan0}.vref_scan[code_rows[index]]",
        "  let hot = {$scan1}.vref_scan[code_rows[index]]",
        "  let slope = abs(hot - cold)",
        "  let code = gray_codes[index]",
        "  if (slope < best_slope) | ((slope = best_slope) & (code < best_code))",
        "    let best_slope = slope",
        "    let best_code = code",
        "    let best_row = code_rows[index]",
        "    let best_index = index",
        "  end",
        "  let index = index + 1",
        "end",
        'echo "picked_code = $&best_code"',
        "alter vcode dc = $&best_row",
        "",
        "* POWER-UP AT THE PICKED CODE",
        "* A supply of 0 V at the initial operating point starts the transient dead.",
        "* The generator snaps on within a microsecond once the injector fires. As in",
        "* the start-up benches, tight charge and current tolerances carry the solver",
        "* through it: at the default ones, 15 of the 60 mismatch samples stopped with",
        "* timestep too small. The supply's corners hold the step at",
        f"* {POWERUP_CORNER_S * 1e6:g} us or less up to {POWERUP_HELD_S * 1e6:g} us; after that it may grow to "
        f"{POWERUP_MAX_STEP_S * 1e6:g} us.",
        "* It runs on the default solver, since KLU took 1.8 times the iterations at ff_hot.",
        "alter vsupply dc = 0",
        "option sparse chgtol=1e-16 abstol=1e-13",
        f"tran {POWERUP_MAX_STEP_S:g} {POWERUP_S:g} 0 {POWERUP_MAX_STEP_S:g}",
        f"meas tran powerup_iu find i(v.x1.vsense_iu) at={POWERUP_S:g}",
        f"meas tran powerup_corr find i(v.x1.vsense_corr) at={POWERUP_S:g}",
        f"meas tran powerup_st find v(x1.st) at={POWERUP_S:g}",
        f"meas tran powerup_vref find v(vref) at={POWERUP_S:g}",
        "",
        "* TEMPERATURE AND SUPPLY AT THE PICKED CODE",
        "* A DC sweep ends each point at the first step below reltol, which trails the",
        "* last point by up to 20 uV at 1e-4. These sweeps are short, so they run tighter.",
        "* They also go back to the default charge and current tolerances, which the",
        "* power-up tightened, since those stopped the supply sweep at ss and -40 C.",
        "option klu reltol=1e-6 chgtol=1e-14 abstol=1e-12",
        f"alter vsupply dc = {vdd:g}",
    ] + temp_sweep(SWEEP_TEMPS, "temp.txt", saved) + supply_sweep(SWEEP_VDDS, temp, "vsupply.txt", saved)


def estimate_control(coefficients):
    """Estimate the part's quadratic term at its least-slope code from its scan,
    as vref.curvature.estimate does, and flag a part that it cannot be trusted on."""
    weights = dict(zip(FEATURES, coefficients.weights))
    low = dict(zip(FEATURES, coefficients.low))
    high = dict(zip(FEATURES, coefficients.high))
    inside = " & ".join(f"(({name} >= ({low[name]:.10g})) & ({name} <= ({high[name]:.10g})))"
                        for name in FEATURES)
    return [
        "* THE PART'S OWN CURVATURE",
        "* A regression on this generator's exponent (vref/curvature.py), from the",
        "* shape of the chord slope across the codes: chord_ratio, zero_code, mid_share.",
        f"compose rows_by_code values {' '.join(str(row) for row in ROWS_BY_CODE)}",
        "let chord_low = {$scan1}.vref_scan[rows_by_code[0]] - {$scan0}.vref_scan[rows_by_code[0]]",
        f"let chord_mid = {{$scan1}}.vref_scan[rows_by_code[{MID_CODE}]] - "
        f"{{$scan0}}.vref_scan[rows_by_code[{MID_CODE}]]",
        f"let chord_high = {{$scan1}}.vref_scan[rows_by_code[{CODES - 1}]] - "
        f"{{$scan0}}.vref_scan[rows_by_code[{CODES - 1}]]",
        "let chord_ratio = chord_high / chord_low",
        "let mid_share = chord_mid / (chord_high - chord_low)",
        "let zero_code = -1",
        "let walk = 0",
        "let lower = chord_low",
        f"while walk < {CODES - 1}",
        "  let upper = {$scan1}.vref_scan[rows_by_code[walk + 1]] - {$scan0}.vref_scan[rows_by_code[walk + 1]]",
        "  if (zero_code < 0) & (lower <= 0) & (upper > 0)",
        "    let zero_code = walk + lower / (lower - upper)",
        "  end",
        "  let lower = upper",
        "  let walk = walk + 1",
        "end",
        f"let estimate = ({coefficients.constant:.10g})"
        + "".join(f" + ({weights[name]:.10g}) * {name}" for name in FEATURES),
        "let own = 0",
        f"if (zero_code >= 0) & {inside}",
        f"  if (estimate >= ({coefficients.term_low:.10g})) & (estimate <= ({coefficients.term_high:.10g}))",
        "    let own = 1",
        "  end",
        "end",
        "if zero_code >= 0",
        '  echo "curvature_estimate = $&estimate"',
        "end",
        'echo "centred_own = $&own"',
    ]


def centred_control(vdd, tc2, coefficients):
    """Pick the code whose chord slope is nearest 67 c, with c the typical
    quadratic term of each code (tc2 in V/C^2 by code) shifted to the part's
    own estimate at its least-slope code, then sweep temperature at that code.
    A flagged part keeps its least-slope code."""
    tc2 = np.asarray(tc2, dtype=float)
    if tc2.shape != (CODES,) or not np.all(np.isfinite(tc2)):
        raise SweepError(f"the centred pick needs {CODES} finite quadratic terms")

    # compose reads "-1 -2" as one difference, so every value is bracketed
    values = " ".join(f"({tc2[gray(index)] * 1e6:.10g})" for index in range(CODES))
    span = SCAN_TEMPS[1] - SCAN_TEMPS[0]
    saved = " ".join(SAVED)
    return [
        "* CENTRED PICK",
        "* The vectors of the least-slope pick live in the plot of the second scan.",
        "setplot $scan1",
    ] + estimate_control(coefficients) + [
        f"compose tc2_uv values {values}",
        "let shift = estimate - tc2_uv[best_index]",
        "let index = 0",
        "let best_distance = 1e9",
        "let centred_code = best_code",
        "let centred_row = best_row",
        "if own = 1",
        f"  let centred_code = {CODES}",
        f"  while index < {CODES}",
        "    let cold = {$scan0}.vref_scan[code_rows[index]]",
        "    let hot = {$scan1}.vref_scan[code_rows[index]]",
        f"    let distance = abs(hot - cold - {span:g} * {CENTRED_CHORD_C:g}e-6 * (tc2_uv[index] + shift))",
        "    let code = gray_codes[index]",
        "    if (distance < best_distance) | ((distance = best_distance) & (code < centred_code))",
        "      let best_distance = distance",
        "      let centred_code = code",
        "      let centred_row = code_rows[index]",
        "    end",
        "    let index = index + 1",
        "  end",
        "end",
        'echo "code_centred = $&centred_code"',
        "alter vcode dc = $&centred_row",
        "",
        "* TEMPERATURE AT THE CENTRED CODE",
        f"alter vsupply dc = {vdd:g}",
    ] + temp_sweep(SWEEP_TEMPS, "centred.txt", saved)


def write_deck(path, header, netlist, vdd, temp=None, points=None, trim=True, tc2=None, coefficients=None):
    """Write the scan deck, with the trim search after it when trim is set.

    The trim search picks the least-slope code and then the centred code, which
    needs tc2, the typical quadratic term of every code in V/C^2, and the
    coefficients of the part's own estimate (vref.curvature). Its supply sweep
    runs at temp, the corner's temperature.
    """
    points = scan_points(vdd) if points is None else [(float(v), float(t)) for v, t in points]
    if trim and points != scan_points(vdd):
        raise SweepError(f"the trim search needs the scan at {SCAN_TEMPS} C and {vdd} V alone")
    if trim and (tc2 is None or coefficients is None):
        raise SweepError("the trim search needs the typical quadratic terms and the estimate's coefficients "
                         "for its centred pick")
    if trim and temp is None:
        raise SweepError("the trim search needs the corner's temperature for its supply sweep")
    for name in ("scan.txt", "temp.txt", "vsupply.txt", "centred.txt"):
        (Path(path).parent / name).unlink(missing_ok=True)

    # KLU factors these matrices about a sixth faster than the default solver.
    # None of these decks runs .noise, which KLU breaks.
    control = ["option klu", "set appendwrite", f"save {' '.join(SAVED)}", "", "* CODE SCAN"]
    control += scan_control(points)
    if trim:
        control += [""] + trim_control(vdd, temp) + [""] + centred_control(vdd, tc2, coefficients)
    Path(path).write_text(bench_netlist(header, netlist, vdd)
                          + "\n.control\n" + "\n".join(control) + "\n.endc\n.end\n")


# RUN

def run(deck):
    """Run ngspice on a deck in its own folder. Returns the log and the CPU seconds."""
    deck = Path(deck)
    log = deck.with_suffix(".log")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(log, "w") as output:
        finished = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent,
                                  stdout=output, stderr=subprocess.STDOUT)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    text = log.read_text()
    if finished.returncode != 0:
        raise SweepError(f"ngspice exited with {finished.returncode}, log in {log}")
    errors = [line.strip() for line in text.splitlines() if ERROR_LINE.match(line.strip())]
    if errors:
        raise SweepError("ngspice reported: " + "; ".join(errors[:5]))
    return text, seconds


def restarts(log_text):
    """Operating points that ngspice had to find again from zero."""
    return log_text.count("Starting dynamic gmin stepping")
