import argparse
import csv
import io
import sys
import tomllib
from pathlib import Path

import numpy as np
from matplotlib.figure import Figure
from PIL import Image

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from vref import scan, sweep, tables, window  # noqa: E402
from vref.fit import TermsFileError, read_terms  # noqa: E402
from vref.spice import SpiceOutputError, read_measures, read_table  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
COLORS = {"tt": "tab:blue", "ss_cold": "tab:purple", "ff_hot": "tab:red"}
CODE_STYLES = ("-", "--", ":")
LIMITS = ROOT / "signoff" / "vref.limits.toml"
COMPARE_COLUMNS = ["code", "temp_c", "transistor_v", "model_v"]
CHORD_SPAN_C = 105.0 - 27.0
NOMINAL_VDD = 3.3


class PlotError(RuntimeError):
    """A run folder, file or figure that a plot needs and cannot have."""


# RUN FOLDERS

def bench_runs(folder, bench):
    where = Path(folder) / "spec" / bench
    runs = sorted(path for path in where.glob("*") if path.is_dir()) if where.is_dir() else []
    if not runs:
        raise PlotError(f"{where}: no runs of the {bench} bench")
    missing = [corner for corner in CORNERS if corner not in {corner_of(run) for run in runs}]
    if missing:
        raise PlotError(f"{where}: no run at {', '.join(missing)}")
    return runs


def corner_run(folder, bench, corner):
    run = Path(folder) / "spec" / bench / corner
    if not run.is_dir():
        raise PlotError(f"{run}: missing, the {bench} bench has no run at {corner}")
    return run


def corner_of(run):
    for corner in CORNERS:
        if run.name == corner or run.name.startswith(corner + "_"):
            return corner
    raise PlotError(f"{run}: the folder name starts with no known corner")


def describe(run):
    corner = corner_of(run)
    rest = run.name[len(corner):].lstrip("_")
    if rest.startswith("temp_"):
        return f"{corner}, {rest[5:]} C"
    return f"{corner}, {rest.replace('_', ' ')}" if rest else corner


def existing(path):
    if not path.is_file():
        raise PlotError(f"{path}: missing")
    return path


def printed(run, log, name, count=1):
    """Values of one printed figure, which must appear exactly count times."""
    values = read_measures(existing(run / log), require=[name], repeats=True)[name]
    if len(values) != count:
        raise PlotError(f"{run / log}: {name} printed {len(values)} times, expected {count}")
    return values


def save(drawn, path):
    drawn.tight_layout()
    buffer = io.BytesIO()
    drawn.savefig(buffer, dpi=100)

    # A plot has few colors, so a 256-color palette keeps each PNG well under 80 kB.
    Image.open(buffer).convert("RGB").quantize(256).save(path, optimize=True)


# START-UP

def startup(folder):
    ramps = (("startup_fast", "10 us", 1e6, "us", 60e-6),
             ("startup_slow", "1 ms", 1e3, "ms", 1.05e-3))
    result = Figure(figsize=(6, 6))
    for row, (bench, ramp, scale, unit, measured) in enumerate(ramps):
        errors = {run: max(printed(run, "run.log", "err_pct", 2)) for run in bench_runs(folder, bench)}
        worst = max(errors, key=errors.get)
        table = read_table(existing(worst / "startup.txt"), ("time", "vref0", "vref63"))

        axes = result.add_subplot(2, 1, row + 1)
        axes.plot(table["time"] * scale, table["vref0"], label="code 0")
        axes.plot(table["time"] * scale, table["vref63"], label="code 63")
        axes.axvline(measured * scale, color="grey", linestyle=":", label="error measured")
        axes.set_title(f"{ramp} supply ramp, worst run {describe(worst)}, "
                       f"error {errors[worst]:.3g} %", fontsize=10)
        axes.set_xlabel(f"time ({unit})")
        axes.set_ylabel("VREF (V)")
        axes.grid(alpha=0.3)
        axes.legend(fontsize=8, loc="lower right")
    return result


# LOOP GAIN

def loop(folder):
    result = Figure(figsize=(6, 5))
    gain = result.add_subplot(2, 1, 1)
    phase = result.add_subplot(2, 1, 2, sharex=gain)
    for corner in CORNERS:
        run = corner_run(folder, "loop", corner)
        margins = printed(run, "run.log", "pm_deg", 2)
        for code, margin, style in zip((0, 63), margins, CODE_STYLES):
            table = read_table(existing(run / f"loop{code}.txt"), ("frequency", "gain_db", "phase_deg"))
            label = f"{corner}, code {code}, PM {margin:.1f} deg"
            gain.semilogx(table["frequency"], table["gain_db"], style, color=COLORS[corner], label=label)
            phase.semilogx(table["frequency"], table["phase_deg"], style, color=COLORS[corner])

    gain.axhline(0, color="grey", linewidth=0.8)
    gain.set_ylabel("loop gain (dB)")
    gain.set_title("Buffer loop gain into 10 pF", fontsize=10)
    gain.legend(fontsize=7, ncol=2)
    phase.axhline(-180, color="grey", linewidth=0.8)
    phase.set_xlabel("frequency (Hz)")
    phase.set_ylabel("phase (deg)")
    for axes in (gain, phase):
        axes.grid(alpha=0.3, which="both")
    return result


# TRIMMED TC OF THE SAMPLES

def limits():
    """The locked limits, which give the trimmed TC's limit and each corner's conditions."""
    try:
        return tomllib.loads(existing(LIMITS).read_text())
    except (UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise PlotError(f"{LIMITS}: not a limits file ({error})") from None


def tc_limit():
    rows = [row for row in limits().get("spec", []) if isinstance(row, dict) and row.get("name") == "tc_trimmed"]
    if len(rows) != 1 or "max" not in rows[0]:
        raise PlotError(f"{LIMITS}: no single tc_trimmed row with a max")
    return rows[0]["max"]


def tc_samples(folder):
    runs = bench_runs(folder, "trim")
    generator = np.random.default_rng(1)
    result = Figure(figsize=(6, 4))
    axes = result.add_subplot()
    for position, corner in enumerate(CORNERS):
        samples = [run for run in runs if run.name.startswith(corner + "_sample_")]
        if not samples:
            raise PlotError(f"{Path(folder) / 'spec' / 'trim'}: no mismatch samples at {corner}")
        tc = np.array([printed(run, "command.log", "tc_ppm")[0] for run in samples])
        nominal = printed(corner_run(folder, "trim", corner), "command.log", "tc_ppm")[0]
        spread = position + generator.uniform(-0.15, 0.15, tc.size)
        axes.plot(spread, tc, "o", color=COLORS[corner], alpha=0.7, markersize=5,
                  label=f"{corner}, {tc.size} samples, worst {tc.max():.1f}")
        axes.plot(position, nominal, "D", color="black", markersize=6,
                  label="without mismatch" if position == 0 else None)

    limit = tc_limit()
    axes.axhline(limit, color="red", linestyle="--", label=f"limit {limit:g} ppm/C")
    axes.set_xticks(range(len(CORNERS)), CORNERS)
    axes.set_xlim(-0.6, len(CORNERS) - 0.4)
    axes.set_ylim(0, limit * 1.5)
    axes.set_xlabel("corner")
    axes.set_ylabel("box TC after trim, -40 to 105 C (ppm/C)")
    axes.set_title("Trimmed TC of every mismatch sample, each at its own code", fontsize=10)
    axes.grid(alpha=0.3, axis="y")
    axes.legend(fontsize=8, loc="upper center", ncol=2)
    return result


# SUPPLY

def conditions():
    """Process and temperature of each corner, from the locked limits."""
    try:
        return {corner["name"]: (corner["process"], float(corner["temp"])) for corner in limits()["corner"]}
    except (KeyError, TypeError, ValueError):
        raise PlotError(f"{LIMITS}: the corners need a name, a process and a temperature each") from None


def supply(folder):
    result = Figure(figsize=(6, 5))
    level = result.add_subplot(2, 1, 1)
    change = result.add_subplot(2, 1, 2, sharex=level)
    where = conditions()
    for corner in CORNERS:
        run = corner_run(folder, "trim", corner)
        code = int(printed(run, "command.log", "code")[0])
        line = printed(run, "command.log", "line_mv_per_v")[0]
        if corner not in where:
            raise PlotError(f"{LIMITS}: no corner {corner}")
        process, temp = where[corner]
        table, _ = tables.read_supply_sweep(existing(run / "vsupply.txt"), sweep.SWEEP_VDDS, code, temp,
                                            law=window.read_law(process))
        nominal = np.interp(NOMINAL_VDD, table["sweep"], table["vref"])
        label = f"{corner}, code {code}, {line:.2f} mV/V"
        level.plot(table["sweep"], table["vref"], "o-", color=COLORS[corner], markersize=3)
        change.plot(table["sweep"], (table["vref"] - nominal) * 1e3, "o-", color=COLORS[corner],
                    markersize=3, label=label)

    level.set_ylabel("VREF (V)")
    level.set_title("VREF against supply at the trimmed code, each corner's temperature", fontsize=10)
    change.legend(fontsize=8, loc="upper left")
    change.set_xlabel("VDD (V)")
    change.set_ylabel(f"VREF - VREF({NOMINAL_VDD:g} V) (mV)")
    for axes in (level, change):
        axes.grid(alpha=0.3)
    return result


# MODEL BENCH

def model_runs(folder):
    where = Path(folder) / "spec" / "model"
    if not where.is_dir():
        raise PlotError(f"{where}: missing, the model bench has not been run into {folder} "
                        f"(it must be a bench of signoff/vref.toml)")
    return {corner: corner_run(folder, "model", corner) for corner in CORNERS}


def read_compare(path):
    """compare.csv as {code: (temperatures, transistor VREF, model VREF)}."""
    with open(existing(path), newline="") as handle:
        rows = list(csv.reader(handle))
    if not rows or [field.strip() for field in rows[0]] != COMPARE_COLUMNS:
        raise PlotError(f"{path}: the first line must be {','.join(COMPARE_COLUMNS)}")
    try:
        data = np.array([[float(field) for field in row] for row in rows[1:] if row], dtype=float)
    except ValueError as error:
        raise PlotError(f"{path}: {error}") from error
    if data.size == 0:
        raise PlotError(f"{path}: no rows")
    if data.ndim != 2 or data.shape[1] != len(COMPARE_COLUMNS) or not np.all(np.isfinite(data)):
        raise PlotError(f"{path}: every row must hold {len(COMPARE_COLUMNS)} finite numbers")

    codes = sorted(int(code) for code in np.unique(data[:, 0]))
    if len(codes) != 3 or codes[0] != 0 or codes[-1] != 63:
        raise PlotError(f"{path}: codes {codes}, expected 0, the zero-slope code and 63")
    curves = {}
    for code in codes:
        rows = data[data[:, 0] == code]
        rows = rows[np.argsort(rows[:, 1])]
        if rows.shape[0] < 2 or np.any(np.diff(rows[:, 1]) <= 0):
            raise PlotError(f"{path}: code {code} needs two or more distinct temperatures")
        curves[code] = (rows[:, 1], rows[:, 2], rows[:, 3])
    return curves


def vref_temperature(folder):
    result = Figure(figsize=(9, 3.6))
    shared = None
    for column, (corner, run) in enumerate(model_runs(folder).items()):
        axes = result.add_subplot(1, len(CORNERS), column + 1, sharey=shared)
        shared = shared or axes
        for (code, (temps, transistor, _)), style in zip(read_compare(run / "compare.csv").items(),
                                                           CODE_STYLES):
            axes.plot(temps, transistor, style, color=COLORS[corner], label=f"code {code}")
        axes.set_title(corner, fontsize=10)
        axes.set_xlabel("temperature (C)")
        axes.grid(alpha=0.3)
        axes.legend(fontsize=8)
    shared.set_ylabel("VREF, transistors (V)")
    return result


def slope_code(folder):
    result = Figure(figsize=(6, 4))
    axes = result.add_subplot()
    for corner, run in model_runs(folder).items():
        terms = read_terms(existing(run / "terms.csv"))
        slope = (terms.tc1 + CHORD_SPAN_C * terms.tc2) * 1e3
        axes.plot(np.arange(slope.size), slope, "o-", color=COLORS[corner], markersize=3,
                  label=f"{corner}, least |slope| at code {int(np.argmin(np.abs(slope)))}")
    axes.axhline(0, color="grey", linewidth=0.8)
    axes.set_xlabel("code")
    axes.set_ylabel("chord slope, 27 to 105 C (mV/C)")
    axes.set_title("Temperature slope against trim code", fontsize=10)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    return result


def model(folder):
    result = Figure(figsize=(9, 5))
    top = bottom = None
    for column, (corner, run) in enumerate(model_runs(folder).items()):
        level = result.add_subplot(2, len(CORNERS), column + 1, sharey=top)
        error = result.add_subplot(2, len(CORNERS), len(CORNERS) + column + 1, sharex=level,
                                   sharey=bottom)
        top, bottom = top or level, bottom or error
        for (code, (temps, transistor, behavioural)), style in zip(
                read_compare(run / "compare.csv").items(), CODE_STYLES):
            level.plot(temps, transistor, style, color=COLORS[corner])
            level.plot(temps, behavioural, "o", color=COLORS[corner], markersize=2.5, fillstyle="none")
            error.plot(temps, (behavioural - transistor) * 1e3, style, color=COLORS[corner],
                       label=f"code {code}")
        level.set_title(f"{corner}, lines transistors, circles model", fontsize=9)
        error.set_xlabel("temperature (C)")
        for axes in (level, error):
            axes.grid(alpha=0.3)
        error.legend(fontsize=7)
    top.set_ylabel("VREF (V)")
    bottom.set_ylabel("model - transistors (mV)")
    return result


PLOTS = {"startup": startup, "loop": loop, "tc_samples": tc_samples, "supply": supply,
         "vref_temperature": vref_temperature, "slope_code": slope_code, "model": model}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 doc/plots.py",
                                     description="Draw the datasheet plots from a signoff sim folder.")
    parser.add_argument("folder", help="the --out folder of signoff sim")
    parser.add_argument("plots", nargs="*", metavar="PLOT",
                        help=f"any of {', '.join(PLOTS)} (default: all)")
    parser.add_argument("--into", default=str(ROOT / "doc"), help="folder for the PNGs")
    args = parser.parse_args(argv)
    unknown = [name for name in args.plots if name not in PLOTS]
    if unknown:
        parser.error(f"unknown plot {', '.join(unknown)}")

    # Every figure is built before any PNG is written, so a failure leaves doc/ as it was.
    names = args.plots or list(PLOTS)
    try:
        if not Path(args.folder).is_dir():
            raise PlotError(f"{args.folder}: missing, run make plots")
        figures = {name: PLOTS[name](args.folder) for name in names}
    except (PlotError, SpiceOutputError, scan.SweepError, TermsFileError, window.WindowFileError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 2
    for name, drawn in figures.items():
        path = Path(args.into) / f"{name}.png"
        save(drawn, path)
        print(f"{path}: {path.stat().st_size / 1024:.0f} kB")
    return 0


if __name__ == "__main__":
    sys.exit(main())
