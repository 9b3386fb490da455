from pathlib import Path

import numpy as np

from .measure import in_window
from .scan import CODE_VALUES, CODES, SCAN_POINTS, SweepError, decode, gray
from .spice import read_measures, read_table
from .sweep import COLUMNS, TIE_STEPS, released, supply_temps


def outside_window(points, label, law, temps):
    """One message for each point outside the self-biased window or the
    correction's window, with temps the temperature of every point or of all."""
    temps = np.broadcast_to(np.asarray(temps, dtype=float), points["vref"].shape)
    messages = []
    for index in range(points["vref"].size):
        iu_na, st, vref = points["iu"][index] * 1e9, points["st"][index], points["vref"][index]
        if not in_window(iu_na, st, vref):
            messages.append(f"{label} point {index} outside the window: "
                            f"iu {iu_na:.2f} nA, st {st:.4f} V, vref {vref:.4f} V")
        iu, corr = points["iu"][index], points["corr"][index]
        problem = law.problem(corr / iu if iu else float("nan"), temps[index])
        if problem:
            messages.append(f"{label} point {index} outside the correction's window: {problem}")
    return messages


def read_scan(folder, points, law):
    """Read the scan back as arrays indexed [point, code].

    Every measured point of the scan, the edges included, is held to the
    window; the tied points before code 0 are dropped. Returns the arrays and
    the window messages.
    """
    table = read_table(Path(folder) / "scan.txt", ("sweep",) + COLUMNS)
    runs = len(points)
    values = np.arange(-TIE_STEPS, SCAN_POINTS)
    if table["sweep"].size != runs * values.size:
        raise SweepError(f"scan has {table['sweep'].size} points, expected {runs * values.size}")
    if np.any(np.abs(table["sweep"] - np.tile(values, runs)) > 1e-9):
        raise SweepError("scan points are not the planned ones")
    table = {name: column[np.tile(values >= 0, runs)] for name, column in table.items()}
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
    temps = np.repeat([float(temp) for _, temp in points], SCAN_POINTS)
    return arrays, outside_window(table, "scan", law, temps)


def check_held(table, name, supplies, code):
    """Check that a sweep ran at the planned supplies and held one code throughout."""
    if np.any(np.abs(table["supply"] - supplies) > 1e-6):
        raise SweepError(f"{name}: the supply is not the planned one")
    if np.any(decode(table) != code):
        raise SweepError(f"{name}: the code pins do not hold code {code}")


def read_sweep(path, planned, code, vdd, *, law, temp=None, tolerance=1e-6, free=None, tied=0):
    """Read a temperature or load sweep at one code, at supply vdd, and check its points.

    A sweep released from the tie beyond free (temp_sweep) ran from its tied
    start, and its measured points are returned rising. Otherwise planned lists
    every swept value and the first tied of them are dropped. The correction's
    window is taken at temp, or at the planned values when temp is None (a
    temperature sweep). Supply sweeps are read by read_supply_sweep.
    """
    table = read_table(path, ("sweep",) + COLUMNS)
    planned = np.asarray(planned, dtype=float)
    swept = planned if free is None else released(planned, free)
    if table["sweep"].size != swept.size or np.any(np.abs(table["sweep"] - swept) > tolerance):
        raise SweepError(f"{Path(path).name}: points {table['sweep']} are not the planned ones")
    if free is not None:
        table = {name: column[-planned.size:][::-1] for name, column in table.items()}
    else:
        table = {name: column[tied:] for name, column in table.items()}
        planned = planned[tied:]
    check_held(table, Path(path).name, vdd, code)
    return table, outside_window(table, Path(path).stem, law, planned if temp is None else temp)


def read_supply_sweep(path, vdds, code, temp, *, law):
    """Read a supply sweep (supply_sweep): the last point of each inner
    temperature sweep, at temp, for every supply."""
    table = read_table(path, ("sweep",) + COLUMNS)
    vdds = np.asarray(vdds, dtype=float)
    temps = supply_temps(temp)
    if table["sweep"].size != vdds.size * temps.size or np.any(
            np.abs(table["sweep"] - np.tile(temps, vdds.size)) > 1e-6):
        raise SweepError(f"{Path(path).name}: points {table['sweep']} are not the planned ones")
    ends = np.arange(1, vdds.size + 1) * temps.size - 1
    table = {name: column[ends] for name, column in table.items()}
    table["sweep"] = table["supply"].copy()
    check_held(table, Path(path).name, vdds, code)
    return table, outside_window(table, Path(path).stem, law, temp)


def read_powerup(log_text):
    """The power-up point, each measure printed exactly once."""
    names = ("powerup_iu", "powerup_corr", "powerup_st", "powerup_vref")
    measures = read_measures(log_text, require=names, repeats=True)
    for name in names:
        if len(measures[name]) != 1:
            raise SweepError(f"{name} printed {len(measures[name])} times")
    return {key: np.array(measures[name]) for key, name in zip(("iu", "corr", "st", "vref"), names)}
