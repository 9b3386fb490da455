import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from vref import fit, measure, parts, trim

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
RECORDED = CASES / "estimate_parts.csv"
RECORDED_REVERSED = CASES / "estimate_parts_reversed.csv"
# least-slope and centred codes of the trim bench for the recorded parts
RECORDED_CODES = {row[0]: (int(row[2]), int(row[3])) for row in (
    line.split(",") for line in (CASES / "estimate_terms.csv").read_text().splitlines()[2:])}
BELOW_ZERO = "VREF at 27 C does not rise with the code (code 12 to 13)"


def rising_scan():
    codes = np.arange(64)
    return 0.6 + 0.01 * codes, 0.55 + 0.012 * codes


@pytest.mark.parametrize("name", ["estimate_parts.csv", "estimate_parts_reversed.csv", "estimate_stuck.csv",
                                  "trim_good.csv", "trim_reversed.csv"])
def test_recorded_parts_rise(name):
    for part, scan in parts.read_parts(CASES / name).items():
        expected = "" if "_d5_" not in part else \
            "VREF at 27 C does not rise with the code (code 31 to 32); " \
            "VREF at 105 C does not rise with the code (code 31 to 32)"
        assert trim.scan_flag(*scan) == expected, part


@pytest.mark.parametrize(
    "temp, codes, readings, reason",
    [
        (27, [13], lambda volts: [-0.5], "VREF at 27 C does not rise with the code (code 12 to 13)"),
        (105, [40, 41], lambda volts: volts[[41, 40]], "VREF at 105 C does not rise with the code (code 40 to 41)"),
        (27, [50], lambda volts: volts[[49]], "VREF at 27 C does not rise with the code (code 49 to 50)"),
        (105, [0], lambda volts: volts[[1]] + 1e-9, "VREF at 105 C does not rise with the code (code 0 to 1)"),
        (27, [63], lambda volts: volts[[62]] - 1e-9, "VREF at 27 C does not rise with the code (code 62 to 63)"),
    ],
    ids=["below_zero", "swapped_pair", "flat_step", "first_code", "last_code"],
)
def test_scan_flag(temp, codes, readings, reason):
    assert trim.scan_flag(*rising_scan()) == ""
    scan = rising_scan()
    volts = scan[0 if temp == 27 else 1]
    volts[codes] = readings(volts.copy())
    assert trim.scan_flag(*scan) == reason


def test_scan_flag_names_both_temperatures_and_reads_codes_in_order():
    v27, v105 = rising_scan()
    assert trim.scan_flag(v27[::-1], v105[::-1]) == (
        "VREF at 27 C does not rise with the code (code 0 to 1); "
        "VREF at 105 C does not rise with the code (code 0 to 1)")
    assert trim.scan_flag(v27, v105 - 0.02 * (np.arange(64) == 30)) == \
        "VREF at 105 C does not rise with the code (code 29 to 30)"


def run_recorded(capsys, path, mode):
    status = trim.main([str(path), "--mode", mode])
    captured = capsys.readouterr()
    assert status == 0 and captured.err == ""
    return captured.out.splitlines()


@pytest.mark.parametrize("mode", ["least-slope", "centred"])
@pytest.mark.parametrize("name, healthy", [("trim_below_zero.csv", RECORDED),
                                           ("trim_below_zero_reversed.csv", RECORDED_REVERSED)],
                         ids=["forward", "reversed"])
def test_part_below_zero_is_flagged(capsys, name, healthy, mode):
    lines = run_recorded(capsys, CASES / name, mode)
    before = run_recorded(capsys, healthy, mode)
    rows = {line.split()[0]: line for line in lines[1:7]}
    assert list(rows) == [line.split()[0] for line in before[1:7]]

    # every other part is trimmed as before
    for line in before[1:7]:
        if not line.startswith("ss_cold "):
            assert rows[line.split()[0]] == line
            assert line.split()[4] == "own"

    # the flagged part keeps its least-slope code and is predicted with the typical term
    v27, v105 = parts.read_parts(healthy)["ss_cold"]
    tc2 = fit.read_terms(trim.DEFAULT_TERMS).tc2
    least = RECORDED_CODES["ss_cold"][0]
    assert least != RECORDED_CODES["ss_cold"][1]
    _, code, slope, term, source, tc = rows["ss_cold"].split()
    assert (int(code), source) == (least, "typical")
    assert float(slope) == pytest.approx(measure.slope_mv_per_c(v27[least], v105[least]), abs=1e-5)
    assert term == f"{tc2[least] * 1e6:.3f}"
    assert float(tc) == pytest.approx(measure.predicted_box_tc_ppm(v27[least], v105[least], tc2[least]), abs=0.005)

    kept = "its least-slope code is kept, " if mode == "centred" else ""
    assert lines[7:-1] == [f"flagged ss_cold: {BELOW_ZERO}; {kept}its TC is predicted with the typical term"]
    worst_part = max(rows, key=lambda part: float(rows[part].split()[5]))
    assert lines[-1] == f"worst part {worst_part}, {float(rows[worst_part].split()[5]):.2f} ppm/C, {mode} trim"


def test_part_below_zero_command_line():
    done = subprocess.run([sys.executable, "-m", "vref.trim", "tests/cases/trim_below_zero.csv", "--mode", "centred"],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert done.returncode == 0 and done.stderr == ""
    assert f"flagged ss_cold: {BELOW_ZERO}; its least-slope code is kept" in done.stdout


def test_recorded_parts_are_not_flagged(capsys):
    for path in (RECORDED, RECORDED_REVERSED):
        for mode, column in (("least-slope", 0), ("centred", 1)):
            lines = run_recorded(capsys, path, mode)
            assert not any(line.startswith("flagged ") for line in lines)
            assert {line.split()[0]: int(line.split()[1]) for line in lines[1:-1]} == \
                {part: codes[column] for part, codes in RECORDED_CODES.items()}
