import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .fit import read_noted_csv
from .spice import finite_number

LAW_FILE = Path(__file__).resolve().with_name("correction_window.csv")
COLUMNS = ("process", "temp_c", "ratio")
PROCESSES = ("tt", "ss", "ff")
TOLERANCE = 0.30  # of the plain run's ratio, either way
BEYOND_C = 5.0  # the law is carried on in a straight line this far past its ends (the test floor's 106 C)
RUN_TABLE = "window.csv"  # written by the trim bench into each run folder


class WindowFileError(ValueError):
    """A correction window table that is missing or garbled."""


@dataclass(frozen=True)
class Law:
    """Ratio of the correction's sense to the I_u sense in one process's plain run."""
    process: str
    temps: np.ndarray  # C, rising
    ratios: np.ndarray

    def expected(self, temp_c):
        temp = float(temp_c)
        if not self.temps[0] - BEYOND_C - 1e-9 <= temp <= self.temps[-1] + BEYOND_C + 1e-9:
            raise WindowFileError(f"the {self.process} window covers {self.temps[0]:g} to "
                                  f"{self.temps[-1]:g} C, not {temp:g} C")
        end = 0 if temp < self.temps[0] else -2 if temp > self.temps[-1] else None
        if end is None:
            return float(np.interp(temp, self.temps, self.ratios))
        slope = (self.ratios[end + 1] - self.ratios[end]) / (self.temps[end + 1] - self.temps[end])
        return float(self.ratios[end] + slope * (temp - self.temps[end]))

    def problem(self, ratio, temp_c):
        """None when the correction's ratio to I_u lies within the window, else why not."""
        expected = self.expected(temp_c)
        # every comparison with NaN is False, which makes a missing value fail the window
        if abs(ratio / expected - 1) <= TOLERANCE:
            return None
        return (f"correction ratio {ratio:.4g} at {float(temp_c):g} C, against {expected:.4g} "
                f"in the plain {self.process} run")


# TABLE

def read_rows(path):
    """(process, temperature, ratio) of every row of a law or a run's table."""
    _, _, rows = read_noted_csv(path, COLUMNS, (), WindowFileError)
    parsed = []
    for where, fields in rows:
        if fields[0] not in PROCESSES:
            raise WindowFileError(f"{where}: process {fields[0]!r} is none of {', '.join(PROCESSES)}")
        values = [finite_number(field) for field in fields[1:]]
        if None in values or values[1] <= 0:
            raise WindowFileError(f"{where}: {fields[1:]} is not a temperature and a positive ratio")
        parsed.append((fields[0], values[0], values[1]))
    return parsed


def read_law(process, path=LAW_FILE):
    """The window of one process from the table, with at least two rising temperatures."""
    if process not in PROCESSES:
        raise WindowFileError(f"no correction window for process {process!r}")
    rows = [(temp, ratio) for name, temp, ratio in read_rows(path) if name == process]
    temps = [temp for temp, _ in rows]
    ratios = [ratio for _, ratio in rows]
    if len(temps) < 2 or np.any(np.diff(temps) <= 0):
        raise WindowFileError(f"{path}: the {process} rows need two or more rising temperatures")
    return Law(process, np.array(temps), np.array(ratios))


def collect(folders):
    """The plain runs' tables, as {process: (temps, ratios)}, one run for each process."""
    laws = {}
    for folder in folders:
        path = Path(folder) / RUN_TABLE
        rows = read_rows(path)
        processes = {name for name, _, _ in rows}
        if len(processes) != 1:
            raise WindowFileError(f"{path}: one known process expected, found {sorted(processes)}")
        process = processes.pop()
        if process in laws:
            raise WindowFileError(f"{path}: a second run of process {process}")
        temps = np.array([temp for _, temp, _ in rows])
        ratios = np.array([ratio for _, _, ratio in rows])
        order = np.argsort(temps)
        laws[process] = (temps[order], ratios[order])
    missing = [process for process in PROCESSES if process not in laws]
    if missing:
        raise WindowFileError(f"no plain run of process {', '.join(missing)}")
    return laws


def write_law(path, laws, notes):
    lines = [f"# {note}" for note in notes] + [",".join(COLUMNS)]
    for process in PROCESSES:
        temps, ratios = laws[process]
        lines += [f"{process},{temp:g},{ratio:.6g}" for temp, ratio in zip(temps, ratios)]
    Path(path).write_text("\n".join(lines) + "\n")


def write_run_table(folder, process, temps, iu, corr):
    """The ratio of one run's temperature sweep, which make window gathers."""
    rows = [f"{process},{temp:g},{c / i:.6g}" for temp, i, c in zip(temps, iu, corr)]
    (Path(folder) / RUN_TABLE).write_text(",".join(COLUMNS) + "\n" + "\n".join(rows) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the correction window from plain trim runs.")
    parser.add_argument("runs", nargs="+", help="trim run folders, one plain run of each process")
    parser.add_argument("--out", default=str(LAW_FILE))
    parser.add_argument("--note", action="append", default=[])
    args = parser.parse_args(argv)
    try:
        write_law(args.out, collect(args.runs), args.note)
    except WindowFileError as error:
        print(f"vref.window: {error}", file=sys.stderr)
        return 2
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
