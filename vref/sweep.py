import re
import resource
import subprocess
from itertools import accumulate
from pathlib import Path

import numpy as np

from .curvature import FEATURES, MID_CODE
from .measure import CENTRED_CHORD_C, in_window
from .spice import read_measures, read_table

TOP = Path(__file__).resolve().parent.parent / "cells" / "vref_top.spice"

BITS = 6
CODES = 2 ** BITS


def gray(index):
    return index ^ (index >> 1)


def levels(first, last, step):
    """Evenly spaced fractions of the supply from first to last."""
    return tuple(round(first + step * count, 4) for count in range(round((last - first) / step) + 1))


# CODE EDGES
# Between two codes the moving pin passes these fractions of the supply, listed
# from low to high. PSP has no voltage limiting, so a DC step that moves a code
# inverter's output by much more than 0.3 V ends in NaN and ngspice finds that
# point again from zero. The inverters switch at 0.45 to 0.47 of the supply at
# every corner, hence the dense run from 0.43 to 0.49.
# A step fails most easily where a bit's current leaves the DAC output at a low
# code or has just joined it at a high code, and the more so the larger the bit.
# So each bit has its own levels for each direction, and a rising edge keeps
# fine steps above its switching point. The levels were chosen by crossing each
# edge of the scan on its own, from the operating point of the code before it,
# at the three corners, 27 and 105 C, also with all levels moved 0.005 of the
# supply either way as a stand-in for mismatch, until no edge needed an
# operating point found from zero (ngspice with KLU, on the extracted core with
# M2's cascode).
BELOW = (0.25, 0.39)
FALLING_ABOVE = (0.50, 0.56, 0.75)
RISING_ABOVE = (0.50, 0.52, 0.56, 0.63, 0.76)
FULL_BELOW = (0.16, 0.26, 0.34, 0.39, 0.415)
FULL = FULL_BELOW + levels(0.43, 0.49, 0.003) + RISING_ABOVE
RISING_LEVELS = (
    BELOW + levels(0.43, 0.494, 0.008) + RISING_ABOVE,
    BELOW + levels(0.43, 0.494, 0.008) + RISING_ABOVE,
    BELOW + levels(0.43, 0.49, 0.006) + RISING_ABOVE,
    FULL_BELOW + levels(0.43, 0.49, 0.002) + RISING_ABOVE,
    FULL_BELOW + levels(0.43, 0.49, 0.002) + RISING_ABOVE,
    FULL_BELOW + levels(0.43, 0.49, 0.0015) + RISING_ABOVE,
)
FALLING_LEVELS = (
    BELOW + levels(0.43, 0.494, 0.008) + FALLING_ABOVE,
    BELOW + levels(0.43, 0.49, 0.005) + FALLING_ABOVE,
    BELOW + levels(0.43, 0.49, 0.003) + FALLING_ABOVE,
    FULL,
    FULL,
    FULL,  # bit 5 falls nowhere in the scan
)
# where the other bits hold 16 units or more, a bit falls in coarser steps
HIGH_OTHERS = 16
FALLING_LEVELS_HIGH = ((BELOW + levels(0.43, 0.49, 0.012) + FALLING_ABOVE,) * 2
                       + (BELOW + levels(0.43, 0.49, 0.006) + FALLING_ABOVE,) * 2
                       + (BELOW + levels(0.43, 0.49, 0.004) + FALLING_ABOVE,) + FALLING_LEVELS[5:])


def moving_bit(index):
    """Pin that changes from code index to the next."""
    return (gray(index) ^ gray(index + 1)).bit_length() - 1


def edge_levels(index):
    """Levels from code index to the next, in the order the pin passes them."""
    bit = moving_bit(index)
    if gray(index + 1) >> bit & 1:
        return RISING_LEVELS[bit]
    others = gray(index) & ~(1 << bit)
    return (FALLING_LEVELS_HIGH if others >= HIGH_OTHERS else FALLING_LEVELS)[bit][::-1]


# SCAN PLAN
# Code index n (code n in Gray order) sits at sweep value CODE_VALUES[n], and
# the sweep moves in whole steps, so that it lands on every code exactly.
CODE_VALUES = [0] + list(accumulate(len(edge_levels(index)) + 1 for index in range(CODES - 1)))
SCAN_POINTS = CODE_VALUES[-1] + 1
# the sweep value of each code in natural order
ROWS_BY_CODE = [CODE_VALUES[index] for index in sorted(range(CODES), key=gray)]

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
PIN_TOLERANCE_V = 1e-3

SAVED = ("v(vref)", "v(x1.st)", "i(v.x1.vsense_iu)", "v(supply)", "i(vsupply)") + tuple(
    f"v(d{bit})" for bit in range(BITS))
COLUMNS = ("vref", "st", "iu", "supply", "isupply") + tuple(f"d{bit}" for bit in range(BITS))

ERROR_LINE = re.compile(r"^(error|.*doAnalyses:|.*simulation\(s\) aborted|.*timestep too small)",
                        re.IGNORECASE)


class SweepError(RuntimeError):
    """A deck, a run or a table that cannot give a trustworthy figure."""


# DECK

def pin_corners(bit):
    """(sweep value, level) corners of one code pin along the scan."""
    corners = [(0, gray(0) >> bit & 1)]
    for index in range(CODES - 1):
        if moving_bit(index) != bit:
            continue
        value = CODE_VALUES[index]
        if value > corners[-1][0]:
            corners.append((value, gray(index) >> bit & 1))
        corners += [(value + step, level) for step, level in enumerate(edge_levels(index), 1)]
        corners.append((CODE_VALUES[index + 1], gray(index + 1) >> bit & 1))
    if corners[-1][0] < CODE_VALUES[-1]:
        corners.append((CODE_VALUES[-1], gray(CODES - 1) >> bit & 1))
    return corners


def pin_source(bit):
    pairs = [f"{value}, {level:g}" for value, level in pin_corners(bit)]
    rows = [", ".join(pairs[start:start + 8]) for start in range(0, len(pairs), 8)]
    body = ",\n+ ".join(rows)
    return f"Bd{bit} pin{bit} 0 v = v(supply) * pwl(v(code),\n+ {body})\nRd{bit} pin{bit} D{bit} 1k"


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
{extra}"""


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
        lines += [f"dc vcode 0 {CODE_VALUES[-1]} 1 temp {temp:g} {temp:g} 1",
                  f"wrdata scan.txt {saved}",
                  "let vref_scan = v(vref)",
                  f"set scan{run} = $curplot"]
    return lines


def trim_control(vdd):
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
        f"meas tran powerup_st find v(x1.st) at={POWERUP_S:g}",
        f"meas tran powerup_vref find v(vref) at={POWERUP_S:g}",
        "",
        "* TEMPERATURE AND SUPPLY AT THE PICKED CODE",
        "* A DC sweep ends each point at the first step below reltol, which trails the",
        "* last point by up to 20 uV at 1e-4. These sweeps are short, so they run tighter.",
        "option klu reltol=1e-6",
        f"alter vsupply dc = {vdd:g}",
        f"dc temp {SWEEP_TEMPS[0]:g} {SWEEP_TEMPS[-1]:g} {SWEEP_TEMPS[1] - SWEEP_TEMPS[0]:g}",
        f"wrdata temp.txt {saved}",
        f"dc vsupply {SWEEP_VDDS[0]:g} {SWEEP_VDDS[-1]:g} {SWEEP_VDDS[1] - SWEEP_VDDS[0]:.10g}",
        f"wrdata vsupply.txt {saved}",
    ]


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
        f"dc temp {SWEEP_TEMPS[0]:g} {SWEEP_TEMPS[-1]:g} {SWEEP_TEMPS[1] - SWEEP_TEMPS[0]:g}",
        f"wrdata centred.txt {saved}",
    ]


def write_deck(path, header, netlist, vdd, points=None, trim=True, tc2=None, coefficients=None):
    """Write the scan deck, with the trim search after it when trim is set.

    The trim search picks the least-slope code and then the centred code, which
    needs tc2, the typical quadratic term of every code in V/C^2, and the
    coefficients of the part's own estimate (vref.curvature).
    """
    points = scan_points(vdd) if points is None else [(float(v), float(t)) for v, t in points]
    if trim and points != scan_points(vdd):
        raise SweepError(f"the trim search needs the scan at {SCAN_TEMPS} C and {vdd} V alone")
    if trim and (tc2 is None or coefficients is None):
        raise SweepError("the trim search needs the typical quadratic terms and the estimate's coefficients "
                         "for its centred pick")
    for name in ("scan.txt", "temp.txt", "vsupply.txt", "centred.txt"):
        (Path(path).parent / name).unlink(missing_ok=True)

    # KLU factors these matrices about a sixth faster than the default solver.
    # None of these decks runs .noise, which KLU breaks.
    control = ["option klu", "set appendwrite", f"save {' '.join(SAVED)}", "", "* CODE SCAN"]
    control += scan_control(points)
    if trim:
        control += [""] + trim_control(vdd) + [""] + centred_control(vdd, tc2, coefficients)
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


# TABLES

def decode(points):
    """Code on the pins at each point, or -1 where a pin is not at a rail."""
    supply = points["supply"]
    code = np.zeros(supply.size, dtype=int)
    for bit in range(BITS):
        pin = points[f"d{bit}"]
        high = np.abs(pin - supply) <= PIN_TOLERANCE_V
        low = np.abs(pin) <= PIN_TOLERANCE_V
        code[~(high | low)] = -1
        code[code >= 0] += (high << bit)[code >= 0]
    return code


def outside_window(points, label):
    """One message for each point outside the self-biased window."""
    messages = []
    for index in range(points["vref"].size):
        iu_na, st, vref = points["iu"][index] * 1e9, points["st"][index], points["vref"][index]
        if not in_window(iu_na, st, vref):
            messages.append(f"{label} point {index} outside the window: "
                            f"iu {iu_na:.2f} nA, st {st:.4f} V, vref {vref:.4f} V")
    return messages


def read_scan(folder, points):
    """Read the scan back as arrays indexed [point, code].

    Every point of the scan, the edges included, is held to the window.
    Returns the arrays and the window messages.
    """
    table = read_table(Path(folder) / "scan.txt", ("sweep",) + COLUMNS)
    runs = len(points)
    if table["sweep"].size != runs * SCAN_POINTS:
        raise SweepError(f"scan has {table['sweep'].size} points, expected {runs * SCAN_POINTS}")
    if np.any(np.abs(table["sweep"] - np.tile(np.arange(SCAN_POINTS), runs)) > 1e-9):
        raise SweepError("scan points are not the planned ones")
    supplies = np.repeat([float(vdd) for vdd, _ in points], SCAN_POINTS)
    if np.any(np.abs(table["supply"] - supplies) > 1e-6):
        raise SweepError("the scan did not run at the planned supplies")

    rows = (np.arange(runs)[:, None] * SCAN_POINTS + np.array(CODE_VALUES)[None, :]).ravel()
    codes = [gray(index) for index in range(CODES)]
    at_codes = {name: column[rows] for name, column in table.items()}
    if np.any(decode(at_codes) != np.tile(codes, runs)):
        raise SweepError("the code pins do not hold the scan's codes at its code points")

    order = np.argsort(codes)
    arrays = {name: column.reshape(runs, CODES)[:, order] for name, column in at_codes.items()}
    return arrays, outside_window(table, "scan")


def read_sweep(path, planned, code, vdd=None, tolerance=1e-6):
    """Read a temperature, supply or load sweep at one code and check its points.

    With vdd given, the supply must stay there (a temperature or load sweep);
    without, the supply must follow the planned values (a supply sweep).
    """
    table = read_table(path, ("sweep",) + COLUMNS)
    planned = np.asarray(planned, dtype=float)
    if table["sweep"].size != planned.size or np.any(np.abs(table["sweep"] - planned) > tolerance):
        raise SweepError(f"{Path(path).name}: points {table['sweep']} are not the planned ones")
    supplies = planned if vdd is None else np.full(planned.size, vdd)
    if np.any(np.abs(table["supply"] - supplies) > 1e-6):
        raise SweepError(f"{Path(path).name}: the supply is not the planned one")
    if np.any(decode(table) != code):
        raise SweepError(f"{Path(path).name}: the code pins do not hold code {code}")
    return table, outside_window(table, Path(path).stem)


def read_powerup(log_text):
    """The power-up point, each measure printed exactly once."""
    names = ("powerup_iu", "powerup_st", "powerup_vref")
    measures = read_measures(log_text, require=names, repeats=True)
    for name in names:
        if len(measures[name]) != 1:
            raise SweepError(f"{name} printed {len(measures[name])} times")
    return {key: np.array(measures[name]) for key, name in zip(("iu", "st", "vref"), names)}
