import csv
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from vref import curvature, parts, scan, sweep, trim

CASES = Path(__file__).parent / "cases"
FIXTURE = CASES / "estimate_fixture.csv"
RECORDED = CASES / "estimate_parts.csv"
RECORDED_REVERSED = CASES / "estimate_parts_reversed.csv"
STUCK = CASES / "estimate_stuck.csv"
COMMITTED = trim.DEFAULT_COEFFICIENTS
RECORDED_TOLERANCE_UV = 0.1  # finding F2 of the fifth design review


def hand_scan(zero):
    """Chord slope 0.01 (code - zero) mV/C from 27 to 105 C."""
    codes = np.arange(64)
    v27 = 0.7 + 0.005 * codes
    return v27, v27 + 78.0 * 0.01e-3 * (codes - zero)


def measured_terms():
    with open(CASES / "estimate_terms.csv") as table:
        rows = list(csv.DictReader(line for line in table if not line.startswith("#")))
    return {row["part"]: row for row in rows}


# ARITHMETIC ON FIXTURE COEFFICIENTS

def test_hand_worked_features():
    # s(0) = -0.24, s(31) = 0.07, s(63) = 0.39 mV/C, and s(24) = 0 exactly
    ratio, zero, share = curvature.features(*hand_scan(24))
    assert ratio == pytest.approx(0.39 / -0.24, abs=1e-9)  # -1.625
    assert zero == pytest.approx(24.0, abs=1e-9)
    assert share == pytest.approx(0.07 / 0.63, abs=1e-9)  # 1/9

    # s(24) = -0.0025 and s(25) = 0.0075 put the zero a quarter of the way from 24 to 25
    assert curvature.features(*hand_scan(24.25))[1] == pytest.approx(24.25, abs=1e-9)


@pytest.mark.parametrize(
    "name, expected",
    [
        # 1 + 2 (-1.625) - 0.5 (24) + 9 (1/9)
        ("estimate_fixture.csv", -13.25),
        # the chord_ratio term changes sign: 1 + 3.25 - 12 + 1
        ("estimate_fixture_flipped.csv", -6.75),
        # every coefficient doubled doubles the estimate
        ("estimate_fixture_doubled.csv", -26.5),
    ],
)
def test_hand_worked_estimate(name, expected):
    estimate = curvature.estimate(*hand_scan(24), curvature.read_coefficients(CASES / name))
    assert estimate.term_uv == pytest.approx(expected, abs=1e-9)
    assert estimate.flag == ""


def test_own_terms_shift_the_table():
    table = np.array([-1.0, -0.9, -0.8]) * 1e-6
    assert curvature.own_terms(table, 1, -0.5) == pytest.approx(np.array([-0.6, -0.5, -0.4]) * 1e-6, abs=1e-15)


def test_flags():
    coefficients = curvature.read_coefficients(FIXTURE)

    # a zero at code 12 still lies inside 10 to 30, but the ratio 51 / -12 does not
    outside = curvature.estimate(*hand_scan(12), coefficients)
    assert outside.flag.startswith("chord_ratio -4.25 outside -3 to -1")
    assert np.isfinite(outside.term_uv)

    narrow = curvature.Coefficients(coefficients.constant, coefficients.weights, coefficients.low,
                                    coefficients.high, term_low=-13.0, term_high=0.0)
    assert curvature.estimate(*hand_scan(24), narrow).flag == "estimate -13.250 uV/C2 outside -13.000 to 0.000"

    codes = np.arange(64)
    rising = curvature.estimate(0.7 + 0 * codes, 0.7 + 1e-3 * (codes + 1), coefficients)
    assert rising.flag == "no zero-slope code" and np.isnan(rising.term_uv)


def test_fit_recovers_exact_coefficients():
    rng = np.random.default_rng(17)
    weights = np.array([20.0, 1.5, 160.0])
    rows = []
    for _ in range(12):
        values = (rng.uniform(-1.1, -0.9), rng.uniform(18, 20), rng.uniform(0.15, 0.19))
        rows.append((values, -37.0 + float(np.dot(weights, values))))
    fitted = curvature.fit(rows)
    assert fitted.constant == pytest.approx(-37.0, abs=1e-6)
    assert fitted.weights == pytest.approx(weights, abs=1e-6)
    assert fitted.settings["max_error_uv_per_c2"] < 1e-9

    # each range is the fit's own, widened by half its span on each side
    ratios = [values[0] for values, _ in rows]
    span = max(ratios) - min(ratios)
    assert fitted.low[0] == pytest.approx(min(ratios) - 0.5 * span)
    assert fitted.high[0] == pytest.approx(max(ratios) + 0.5 * span)


def test_written_file_reads_back(tmp_path):
    coefficients = curvature.read_coefficients(FIXTURE)
    path = tmp_path / "coefficients.csv"
    curvature.write_coefficients(path, coefficients, ["a note"])
    again = curvature.read_coefficients(path)
    assert again.constant == coefficients.constant and list(again.weights) == list(coefficients.weights)
    assert again.notes == ("a note",)


# THE COMMITTED COEFFICIENTS ON RECORDED SCANS

def test_committed_file_says_what_it_is():
    coefficients = curvature.read_coefficients(COMMITTED)
    text = " ".join(coefficients.notes)
    assert "make estimate" in text
    assert "regression on this generator's bias exponent" in text
    assert "whenever the core changes" in text
    assert coefficients.settings["runs"] == 63


@pytest.mark.parametrize("part", ["tt", "ss_cold", "ff_hot", "tt_sample_1", "ss_cold_sample_1", "ff_hot_sample_1"])
def test_recorded_parts_within_tolerance(part):
    coefficients = curvature.read_coefficients(COMMITTED)
    forward = parts.read_parts(RECORDED)
    backward = parts.read_parts(RECORDED_REVERSED)
    measured = float(measured_terms()[part]["measured_uv_per_c2"])

    estimate = curvature.estimate(*forward[part], coefficients)
    assert estimate.flag == ""
    assert abs(estimate.term_uv - measured) <= RECORDED_TOLERANCE_UV
    assert curvature.estimate(*backward[part], coefficients) == estimate


def test_tool_picks_the_bench_codes(capsys):
    # the recorded runs used the committed terms table and coefficients
    terms = measured_terms()
    for mode, column in (("least-slope", "code"), ("centred", "code_centred")):
        status = trim.main([str(RECORDED), "--mode", mode])
        out, err = capsys.readouterr()
        assert status == 0 and err == ""
        rows = [line.split() for line in out.splitlines()[1:-1]]
        assert {row[0]: int(row[1]) for row in rows} == {part: int(terms[part][column]) for part in terms}
        assert all(row[4] == "own" for row in rows)


def test_stuck_bits_fall_back(capsys):
    status = trim.main([str(STUCK), "--mode", "centred"])
    out, err = capsys.readouterr()
    assert status == 0 and err == ""
    lines = out.splitlines()
    rows = {line.split()[0]: line.split() for line in lines[1:4]}
    assert list(rows) == ["tt", "tt_d5_low", "tt_d5_high"]
    assert rows["tt"][4] == "own" and rows["tt_d5_low"][4] == "typical" and rows["tt_d5_high"][4] == "typical"

    # each stuck part keeps its least-slope code, flagged for its scan before its estimate
    scans = parts.read_parts(STUCK)
    for part in ("tt_d5_low", "tt_d5_high"):
        assert int(rows[part][1]) == trim.pick_code(*scans[part])
    falls = ("VREF at 27 C does not rise with the code (code 31 to 32); "
             "VREF at 105 C does not rise with the code (code 31 to 32)")
    kept = "its least-slope code is kept, its TC is predicted with the typical term"
    assert lines[4:6] == [f"flagged tt_d5_low: {falls}; {kept}", f"flagged tt_d5_high: {falls}; {kept}"]
    assert lines[6].startswith("worst part ")

    # the estimate flags them on its own as well
    coefficients = curvature.read_coefficients(COMMITTED)
    assert curvature.estimate(*scans["tt_d5_low"], coefficients).flag.startswith("chord_ratio ")
    assert curvature.estimate(*scans["tt_d5_high"], coefficients).flag == "no zero-slope code"


def test_nutmeg_estimate_agrees(tmp_path):
    """The trim deck's estimate and flag in ngspice, against vref.curvature."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on the PATH")
    coefficients = curvature.read_coefficients(COMMITTED)
    cases = {"hand": (hand_scan(24.25), curvature.read_coefficients(FIXTURE)),
             "hand_flagged": (hand_scan(12), curvature.read_coefficients(FIXTURE))}
    for part, volts_pair in parts.read_parts(RECORDED).items():
        cases[part] = (volts_pair, coefficients)

    for name, ((v27, v105), used) in cases.items():
        lines = []
        for run, volts in enumerate((v27, v105)):
            lines += ["setplot new", f"let vref_scan = vector({scan.SCAN_POINTS})"]
            lines += [f"let vref_scan[{scan.CODE_VALUES[index]}] = {volts[scan.gray(index)]:.12g}"
                      for index in range(scan.CODES)]
            lines.append(f"set scan{run} = $curplot")
        deck = tmp_path / f"{name}.sp"
        deck.write_text("* estimate\n.control\n" + "\n".join(lines + sweep.estimate_control(used))
                        + "\n.endc\n.end\n")
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True,
                              timeout=60)
        printed = dict(line.split(" = ") for line in done.stdout.splitlines() if " = " in line)
        expected = curvature.estimate(v27, v105, used)
        assert float(printed["curvature_estimate"]) == pytest.approx(expected.term_uv, abs=1e-4), name
        assert printed["centred_own"] == ("0" if expected.flag else "1"), name


# BAD COEFFICIENTS FILES

GOOD_ROWS = "name,coefficient,low,high\nestimate,1,-30,0\nchord_ratio,2,-3,-1\nzero_code,-0.5,10,30\nmid_share,9,0,0.5\n"


@pytest.mark.parametrize(
    "text, reason",
    [
        ("", ": empty"),
        (GOOD_ROWS[:-1], ": the last line is cut short"),
        ("# note only\n", ": no column line"),
        (GOOD_ROWS.replace("name,", "label,"), " line 1: columns are "),
        (GOOD_ROWS.replace("2,-3,-1", "2x,-3,-1"), " line 3: coefficient is not a number: '2x'"),
        (GOOD_ROWS.replace("-0.5,10", "nan,10"), " line 4: coefficient is not a number: 'nan'"),
        (GOOD_ROWS.replace("9,0,0.5", "9,0,inf"), " line 5: high is not a number: 'inf'"),
        (GOOD_ROWS.replace("mid_share,9,0,0.5\n", ""), ": rows missing: mid_share"),
        (GOOD_ROWS + "zero_code,1,10,30\n", " line 6: row zero_code appears again"),
        (GOOD_ROWS + "vref27,1,0,1\n", " line 6: unknown row 'vref27'"),
        (GOOD_ROWS.replace("-3,-1", "-1,-3"), " line 3: range -1 to -3 is empty"),
        (GOOD_ROWS.replace("estimate,1,-30,0", "estimate,1,-30"), " line 2: 3 fields, expected 4"),
    ],
    ids=["empty", "cut", "comments_only", "columns", "garbled", "nan", "inf", "missing_row", "repeated_row",
         "unknown_row", "empty_range", "short_row"],
)
def test_bad_coefficients(capsys, tmp_path, text, reason):
    path = tmp_path / "coefficients.csv"
    path.write_text(text)
    status = trim.main([str(RECORDED), "--coefficients", str(path)])
    captured = capsys.readouterr()
    assert status == 2 and captured.out == ""
    assert captured.err.startswith(f"{path}{reason}") and captured.err.count("\n") == 1


def test_absent_coefficients(capsys, tmp_path):
    absent = tmp_path / "absent.csv"
    status = trim.main([str(RECORDED), "--coefficients", str(absent)])
    captured = capsys.readouterr()
    assert status == 2 and captured.out == ""
    assert captured.err == f"{absent}: cannot be read (No such file or directory)\n"


@pytest.mark.parametrize(
    "data, reason",
    [
        ((CASES / "trim_coefficients_utf16.csv").read_bytes(), " line 1: not UTF-8 text (byte 0xff)"),
        (GOOD_ROWS.replace("mid_share", "mid_sh\u00e4re").encode("cp1252"), " line 5: not UTF-8 text (byte 0xe4)"),
        ("# from 27 \u00b0C\n".encode("utf-8")[:-3], " line 1: not UTF-8 text (byte 0xc2)"),
    ],
    ids=["utf16", "cp1252", "cut_character"],
)
def test_coefficients_not_utf8(capsys, tmp_path, data, reason):
    path = tmp_path / "coefficients.csv"
    path.write_bytes(data)
    with pytest.raises(curvature.CoefficientsFileError) as refused:
        curvature.read_coefficients(path)
    assert str(refused.value) == f"{path}{reason}"

    status = trim.main([str(RECORDED), "--coefficients", str(path)])
    captured = capsys.readouterr()
    assert status == 2 and captured.out == ""
    assert captured.err == f"{path}{reason}\n"
