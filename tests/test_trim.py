import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from vref import measure, trim

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
TERMS = CASES / "trim_terms.csv"
GOOD = CASES / "trim_good.csv"
HEADER = "part,code,vref27_v,vref105_v\n"

# PARTS OF THE GOOD CASES
T_REF = 300.0  # K
U_TR = 8.617333262e-5 * T_REF


def table_curvature(code):
    return (0.8 + 0.01 * code) * 1e-6  # V/C^2, tc2 of trim_terms.csv


PARTS = {  # i_fD0, V0, k_VT, n and the curvature of each code, as in trim_cases.py
    "P1": (4.0, 1.0, -0.30, 1.35, table_curvature),
    "P2": (2.5, 0.98, -0.36, 1.42, lambda code: 1.6e-6),
    "P3": (2.0, 1.02, -0.33, 1.30, lambda code: 0.5e-6),
}
PICKED = {"P1": 15, "P2": 29, "P3": 42}


def k_d_by_hand(part, code):
    i_fd0, _, k_vt, n, _ = PARTS[part]
    root = math.sqrt(1.0 + (code + 1) * i_fd0)
    return k_vt + n * U_TR * (root - 2.0 + math.log(root - 1.0))


def slope_by_hand(part, code):
    """Chord slope from 27 to 105 C in V/C: k_D / T_R, plus c 78 from the square term."""
    return k_d_by_hand(part, code) / T_REF + PARTS[part][4](code) * 78.0


def tc_by_hand(part, code):
    # V = V27 + a1 x + c x^2 on x = T - 27 from -67 to 78, with c from the table
    c = table_curvature(code)
    a1 = slope_by_hand(part, code) - 78.0 * c
    points = [-67.0, 78.0]
    vertex = -a1 / (2 * c)
    if -67.0 < vertex < 78.0:
        points.append(vertex)
    volts = [a1 * x + c * x**2 for x in points]
    v27 = PARTS[part][1] + k_d_by_hand(part, code) * (27.0 + 273.15) / T_REF
    return (max(volts) - min(volts)) / (v27 * 145.0) * 1e6


def centred_by_hand(part):
    # chord slope nearest 67 c of the table, over every code
    distances = [abs(slope_by_hand(part, code) - 67.0 * table_curvature(code)) for code in range(64)]
    return distances.index(min(distances))


# RUNNING THE TOOL

def run(capsys, parts, terms=TERMS, mode=None):
    status = trim.main([str(parts), "--terms", str(terms)] + ([] if mode is None else ["--mode", mode]))
    captured = capsys.readouterr()
    return status, captured.out, captured.err


def read_report(out):
    """Rows by part as (code, slope, tc), and the last line.

    The synthetic parts lie far outside the ranges of the estimate's fit, so each
    is flagged and predicted with the typical term, as the tool did before it had
    the part's own estimate.
    """
    header, *rows, last = out.splitlines()
    assert header.split() == ["part", "code", "slope_mv_per_c", "term_uv_per_c2", "term", "tc_ppm"]
    flagged = [row for row in rows if row.startswith("flagged ")]
    results = {}
    for row in rows[:len(rows) - len(flagged)]:
        part, code, slope, term, source, tc = row.split()
        assert source == "typical"
        assert float(term) == pytest.approx(table_curvature(int(code)) * 1e6, abs=5e-4)
        results[part] = (int(code), float(slope), float(tc))
    assert [row.split(":")[0] for row in flagged] == [f"flagged {part}" for part in results]
    return results, last


# GOOD FILES

def test_picked_code_by_hand():
    # chord slopes rise with the code, so the pick is the code whose neighbours are both steeper
    for part, code in PICKED.items():
        slope = abs(slope_by_hand(part, code))
        assert slope < abs(slope_by_hand(part, code - 1))
        assert slope < abs(slope_by_hand(part, code + 1))


def test_good_file(capsys):
    status, out, err = run(capsys, GOOD)
    assert status == 0, err
    assert err == ""

    results, last = read_report(out)
    assert list(results) == ["P1", "P2", "P3"]
    for part, (code, slope, tc) in results.items():
        assert code == PICKED[part]
        assert slope == pytest.approx(slope_by_hand(part, code) * 1e3, abs=1e-5)
        assert tc == pytest.approx(tc_by_hand(part, code), rel=5e-4)

    # Slopes of a few uV/C are printed to 0.01 uV/C, fine enough to show a wrong sign or factor.
    assert [results[part][1] for part in results] == pytest.approx([0.00675, -0.00311, -0.00270], abs=1e-5)
    assert [results[part][2] for part in results] == pytest.approx([70.18, 92.13, 95.81], abs=0.01)
    assert last == "worst part P3, 95.81 ppm/C, least-slope trim"


def test_typical_part_keeps_its_own_tc(capsys):
    # P1 follows the table's curve, so the prediction is the box TC of its own curve
    _, out, _ = run(capsys, GOOD)
    results, _ = read_report(out)
    code = PICKED["P1"]
    i_fd0, v0, k_vt, n, curvature = PARTS["P1"]
    temps = np.arange(-40.0, 106.0)
    volts = measure.diode_gate_voltage(temps, code + 1, i_fd0, v0, k_vt, n, T_REF, curvature(code))
    expected = measure.box_tc_ppm(temps, volts, v_nominal=volts[67])
    assert results["P1"][2] == pytest.approx(expected, abs=0.005)


def test_reversed_file_gives_the_same_worst(capsys):
    _, forward, _ = run(capsys, GOOD)
    status, out, err = run(capsys, CASES / "trim_reversed.csv")
    assert status == 0, err

    results, last = read_report(out)
    assert list(results) == ["P3", "P2", "P1"]
    assert results == read_report(forward)[0]
    assert last == "worst part P3, 95.81 ppm/C, least-slope trim"


def test_command_line(capsys):
    _, expected, _ = run(capsys, GOOD)
    done = subprocess.run([sys.executable, "-m", "vref.trim", str(GOOD), "--terms", str(TERMS)],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stderr
    assert done.stderr == ""
    assert done.stdout == expected


def test_default_terms_table(capsys, monkeypatch):
    assert trim.DEFAULT_TERMS == Path(trim.__file__).parent / "terms_tt.csv"

    monkeypatch.setattr(trim, "DEFAULT_TERMS", TERMS)
    assert trim.main([str(GOOD)]) == 0
    assert capsys.readouterr().out.splitlines()[-1] == "worst part P3, 95.81 ppm/C, least-slope trim"


# CENTRED MODE ON THE TYPICAL TABLE
# The part's own estimate is tested in test_curvature.py on recorded scans.

def test_least_slope_is_the_default(capsys):
    assert run(capsys, GOOD, mode="least-slope") == run(capsys, GOOD)


def test_flagged_parts_keep_their_least_slope_code_when_centred(capsys):
    # the synthetic parts are flagged, so the centred mode on their own term keeps each least-slope code
    status, out, err = run(capsys, GOOD, mode="centred")
    assert status == 0 and err == ""
    results, last = read_report(out)
    assert results == read_report(run(capsys, GOOD)[1])[0]
    assert last == "worst part P3, 95.81 ppm/C, centred trim"
    assert sum("its least-slope code is kept" in line for line in out.splitlines()) == 3


def test_centred_good_file(capsys):
    status, out, err = run(capsys, GOOD, mode="centred-typical")
    assert status == 0, err
    assert err == ""

    results, last = read_report(out)
    assert list(results) == ["P1", "P2", "P3"]
    assert [results[part][0] for part in results] == [17, 33, 49]
    for part, (code, slope, tc) in results.items():
        assert code == centred_by_hand(part)
        assert code != PICKED[part]
        assert slope == pytest.approx(slope_by_hand(part, code) * 1e3, abs=1e-5)
        assert tc == pytest.approx(tc_by_hand(part, code), rel=5e-4)
    assert last.endswith(", centred-typical trim")


def test_centred_reversed_file_gives_the_same_worst(capsys):
    _, forward, _ = run(capsys, GOOD, mode="centred-typical")
    status, out, err = run(capsys, CASES / "trim_reversed.csv", mode="centred-typical")
    assert status == 0, err

    results, last = read_report(out)
    assert list(results) == ["P3", "P2", "P1"]
    assert results == read_report(forward)[0]
    worst_part = max(results, key=lambda part: results[part][2])
    assert last == f"worst part {worst_part}, {results[worst_part][2]:.2f} ppm/C, centred-typical trim"
    assert last == read_report(forward)[1]


@pytest.mark.parametrize(
    "name, reason",
    [
        ("trim_terms_tc2_garbled.csv", " line 27: tc2_uv_per_c2 is not a number: '-0.9x1'"),
        ("trim_terms_tc2_missing.csv", " line 40: tc2_uv_per_c2 is not a number: ''"),
        ("trim_terms_tc2_nan.csv", " line 54: tc2_uv_per_c2 is not a number: 'nan'"),
        ("trim_terms_tc2_inf.csv", " line 65: tc2_uv_per_c2 is not a number: '-inf'"),
    ],
)
def test_centred_bad_terms_table(capsys, name, reason):
    assert (CASES / name).exists()
    assert_one_error(*run(capsys, GOOD, CASES / name, mode="centred-typical"), f"{CASES / name}{reason}")


def test_centred_command_line():
    done = subprocess.run([sys.executable, "-m", "vref.trim", str(GOOD), "--terms",
                           str(CASES / "trim_terms_tc2_nan.csv"), "--mode", "centred-typical"],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert done.returncode == 2
    assert done.stdout == ""
    assert done.stderr.count("\n") == 1 and " line 54: " in done.stderr


# BAD FILES

def assert_one_error(status, out, err, expected):
    assert status == 2
    assert out == ""
    assert err == expected + "\n"


@pytest.mark.parametrize(
    "name, reason",
    [
        ("trim_missing_column.csv", " line 2: column vref105_v is missing"),
        ("trim_code_range.csv", " line 107: code 64 is outside 0 to 63"),
        ("trim_code_fraction.csv", " line 107: code '40.5' is not an integer"),
        ("trim_code_repeated.csv", " line 137: part P3 has code 5 again, first on line 136"),
        ("trim_code_missing.csv", ": part P2 has no row for code 12"),
        ("trim_empty_field.csv", " line 33: vref105_v is empty"),
        ("trim_nan.csv", " line 34: vref27_v is not a number: 'nan'"),
        ("trim_not_number.csv", " line 191: vref105_v is not a number: 'n/a'"),
        ("trim_part_empty.csv", " line 67: part label is empty"),
        ("trim_empty.csv", ": empty"),
        ("trim_truncated_fields.csv", " line 194: 3 fields, expected 4"),
        ("trim_truncated_newline.csv", " line 194: cut short, no newline at the end"),
        ("absent.csv", ": cannot be read (No such file or directory)"),
        ("trim_utf16.csv", " line 1: not UTF-8 text (byte 0xff)"),
        ("trim_cp1252.csv", " line 2: not UTF-8 text (byte 0xb0)"),
    ],
)
def test_bad_file(capsys, name, reason):
    assert name == "absent.csv" or (CASES / name).exists()
    assert_one_error(*run(capsys, CASES / name), f"{CASES / name}{reason}")


@pytest.mark.parametrize(
    "text, reason",
    [
        ("# note only\n\n", ": no column line"),
        ("# note\n" + HEADER, ": no parts"),
        ("part,code,code,vref27_v,vref105_v\n", " line 1: column code appears twice"),
        (HEADER + "P1,-1,0.9,0.9\n", " line 2: code -1 is outside 0 to 63"),
        (HEADER + "P1,0,0.9,1e999\n", " line 2: vref105_v is not a number: '1e999'"),
        (HEADER + "P1,0,0.9,0.9\n# note\n", " line 3: 1 fields, expected 4"),
    ],
    ids=["comments_only", "no_rows", "double_column", "negative_code", "overflow", "late_comment"],
)
def test_bad_text(capsys, tmp_path, text, reason):
    path = tmp_path / "parts.csv"
    path.write_text(text)
    assert_one_error(*run(capsys, path), f"{path}{reason}")


def test_part_below_zero_volts(capsys, tmp_path):
    path = tmp_path / "parts.csv"
    path.write_text(HEADER + "".join(f"P1,{code},-0.5,{-0.5 + 1e-4 * (code - 20)}\n" for code in range(64)))
    status, out, err = run(capsys, path)
    assert_one_error(status, out, err, f"{path}: part P1: nominal voltage -0.5 is not a positive number")


def test_bad_terms_table(capsys, tmp_path):
    cut = tmp_path / "terms.csv"
    cut.write_text("".join(TERMS.read_text().splitlines(keepends=True)[:-1]))
    assert_one_error(*run(capsys, GOOD, cut), f"{cut}: 63 codes, expected 64")

    absent = tmp_path / "absent.csv"
    assert_one_error(*run(capsys, GOOD, absent), f"{absent}: cannot be read (No such file or directory)")

    status, out, err = run(capsys, GOOD, GOOD)
    assert status == 2 and out == ""
    assert err.startswith(f"{GOOD} line 2: columns are ") and err.count("\n") == 1


# FILES THAT ARE NOT UTF-8

def test_exports_hold_the_good_files():
    # each export is refused for its encoding alone
    def lines(path, encoding):
        return path.read_bytes().decode(encoding).splitlines(keepends=True)

    for name, source in (("trim_utf16.csv", GOOD), ("trim_terms_utf16.csv", TERMS),
                         ("trim_coefficients_utf16.csv", CASES / "estimate_fixture.csv")):
        assert (CASES / name).read_bytes()[:2] == b"\xff\xfe"
        assert lines(CASES / name, "utf-16")[1:] == lines(source, "utf-8")[1:]

    for name, source in (("trim_cp1252.csv", GOOD), ("trim_terms_cp1252.csv", TERMS)):
        exported = lines(CASES / name, "cp1252")
        assert exported[1] == "# insertions at 27 \u00b0C and 105 \u00b0C\n"
        assert exported[2:] == lines(source, "utf-8")[1:]


@pytest.mark.parametrize(
    "name, reason",
    [
        ("trim_terms_utf16.csv", " line 1: not UTF-8 text (byte 0xff)"),
        ("trim_terms_cp1252.csv", " line 2: not UTF-8 text (byte 0xb0)"),
    ],
    ids=["utf16", "cp1252"],
)
@pytest.mark.parametrize("mode", trim.MODES)
def test_terms_table_not_utf8(capsys, name, reason, mode):
    assert_one_error(*run(capsys, GOOD, CASES / name, mode=mode), f"{CASES / name}{reason}")


@pytest.mark.parametrize(
    "arguments, refused",
    [
        (["trim_utf16.csv", "--terms", "trim_terms.csv"], "trim_utf16.csv line 1: not UTF-8 text (byte 0xff)"),
        (["trim_good.csv", "--terms", "trim_terms_utf16.csv"],
         "trim_terms_utf16.csv line 1: not UTF-8 text (byte 0xff)"),
        (["trim_good.csv", "--terms", "trim_terms.csv", "--coefficients", "trim_coefficients_utf16.csv"],
         "trim_coefficients_utf16.csv line 1: not UTF-8 text (byte 0xff)"),
    ],
    ids=["parts", "terms", "coefficients"],
)
def test_not_utf8_command_line(arguments, refused):
    paths = [argument if argument.startswith("--") else f"tests/cases/{argument}" for argument in arguments]
    done = subprocess.run([sys.executable, "-m", "vref.trim"] + paths, cwd=ROOT, capture_output=True, text=True,
                          timeout=60)
    assert done.returncode == 2
    assert done.stdout == ""
    assert done.stderr == f"tests/cases/{refused}\n"


def test_utf8_labels_and_crlf_lines_are_read(capsys, tmp_path):
    _, expected, _ = run(capsys, GOOD)

    labelled = tmp_path / "labelled.csv"
    labelled.write_bytes(GOOD.read_text().replace("\nP1,", "\nP1\u00b5,").encode("utf-8"))
    status, out, err = run(capsys, labelled)
    assert status == 0 and err == ""
    assert out == expected.replace("P1 ", "P1\u00b5", 1).replace("flagged P1:", "flagged P1\u00b5:")

    crlf = tmp_path / "crlf.csv"
    crlf.write_bytes(GOOD.read_bytes().replace(b"\n", b"\r\n"))
    assert run(capsys, crlf) == (0, expected, "")
