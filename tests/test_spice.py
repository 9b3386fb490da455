from pathlib import Path

import numpy as np
import pytest

from vref import measure
from vref.spice import SpiceOutputError, read_measures, read_table

CASES = Path(__file__).parent / "cases"


# WRDATA TABLES

def test_single_vector_table():
    table = read_table(CASES / "wrdata_single.txt", ["temp", "vref"], min_rows=6)
    assert list(table) == ["temp", "vref"]
    assert table["temp"] == pytest.approx([-40.0, -11.0, 18.0, 47.0, 76.0, 105.0])
    assert table["vref"][0] == pytest.approx(1.00421350)
    assert table["vref"][-1] == pytest.approx(1.00442058)


def test_multi_vector_table():
    table = read_table(CASES / "wrdata_multi.txt", ["vdd", "vref", "st"])
    assert table["vdd"] == pytest.approx([2.7, 3.0, 3.3, 3.6])
    assert table["vref"][1] == pytest.approx(1.00243512)
    assert table["st"][1] == pytest.approx(3.35112846e-03)

    # span of 0.31231 mV over 0.9 V
    line = measure.line_regulation_mv_per_v(table["vdd"], table["vref"])
    assert line == pytest.approx(0.31231 / 0.9, rel=1e-6)


def test_table_from_text():
    text = (CASES / "wrdata_multi.txt").read_text()
    from_text = read_table(text, ["vdd", "vref", "st"])
    from_file = read_table(CASES / "wrdata_multi.txt", ["vdd", "vref", "st"])
    for name in from_file:
        assert np.array_equal(from_text[name], from_file[name])


def test_table_too_few_rows():
    with pytest.raises(SpiceOutputError, match="at least 7"):
        read_table(CASES / "wrdata_single.txt", ["temp", "vref"], min_rows=7)


def test_table_wrong_vector_count():
    with pytest.raises(SpiceOutputError, match="expected 4"):
        read_table(CASES / "wrdata_single.txt", ["temp", "vref", "st"])


@pytest.mark.parametrize(
    "name, columns, message",
    [
        ("absent.txt", ["temp", "vref"], "cannot be read"),
        ("empty.txt", ["temp", "vref"], "empty"),
        ("garbled_truncated.txt", ["vdd", "vref", "st"], "line 4: 3 fields"),
        ("garbled_scale.txt", ["vdd", "vref", "st"], "misaligned"),
        ("garbled_nan.txt", ["temp", "vref"], "'nan' is not a number"),
        ("garbled_inf.txt", ["temp", "vref"], "'inf' is not a number"),
        ("garbled_error.txt", ["temp", "vref"], "line 1: 5 fields"),
    ],
)
def test_bad_table_raises(name, columns, message):
    assert name == "absent.txt" or (CASES / name).exists()
    with pytest.raises(SpiceOutputError, match=message):
        read_table(CASES / name, columns)


def test_output_that_is_not_utf8_is_refused(tmp_path):
    # a wrdata table and a log whose bytes are no UTF-8 text, as a cut or binary file gives
    table = tmp_path / "binary.txt"
    table.write_bytes(b" 2.70000000e+01  1.0\xe8\x00 \n")
    with pytest.raises(SpiceOutputError, match=r"binary.txt line 1: not UTF-8 text \(byte 0xe8\)"):
        read_table(table, ["temp", "vref"])
    log = tmp_path / "run.log"
    log.write_bytes("tc_ppm = 10.3\n".encode("utf-16"))
    with pytest.raises(SpiceOutputError, match=r"run.log line 1: not UTF-8 text \(byte 0xff\)"):
        read_measures(log, require=["tc_ppm"])


def test_table_rejects_overflow():
    with pytest.raises(SpiceOutputError, match="not a number"):
        read_table("-4.00000000e+01  1.00421350e+999 \n", ["temp", "vref"])


def test_table_rejects_no_output():
    with pytest.raises(SpiceOutputError):
        read_table(None, ["temp", "vref"])
    with pytest.raises(SpiceOutputError, match="empty"):
        read_table("\n  \n", ["temp", "vref"])


# ECHO AND MEAS LINES

def test_measures_good_log():
    values = read_measures(CASES / "measures_good.txt")
    assert values == {
        "vref27": pytest.approx(1.00312),
        "iu_na": pytest.approx(102.417),
        "st": pytest.approx(3.1e-3),
        "vpeak": pytest.approx(1.004871),
        "v(vref)[200]": pytest.approx(1.003118),
    }


def test_measures_required_present():
    values = read_measures(CASES / "measures_good.txt", require=["vref27", "vpeak"])
    assert values["vpeak"] == pytest.approx(1.004871)


def test_measures_required_missing():
    with pytest.raises(SpiceOutputError, match="vref105 was not printed"):
        read_measures(CASES / "measures_good.txt", require=["vref27", "vref105"])


def test_measures_failed_log():
    path = CASES / "measures_failed.txt"
    with pytest.raises(SpiceOutputError, match="vsettle has no numeric value"):
        read_measures(path)
    with pytest.raises(SpiceOutputError, match="vsettle"):
        read_measures(path, require=["vref27", "vsettle"])
    with pytest.raises(SpiceOutputError, match="iu_na"):
        read_measures(path, require=["iu_na"])

    # names that were not asked for may fail
    assert read_measures(path, require=["vref27"])["vref27"] == pytest.approx(1.00298)


def test_measures_repeated_name():
    text = "vref27 = 1.0031e+00\nvref27 = 1.0042e+00\n"
    with pytest.raises(SpiceOutputError, match="printed 2 times"):
        read_measures(text)
    assert read_measures(text, repeats=True) == {"vref27": [1.0031, 1.0042]}


@pytest.mark.parametrize("name", ["absent.txt", "empty.txt", "garbled_error.txt"])
def test_measures_no_output_raises(name):
    with pytest.raises(SpiceOutputError):
        read_measures(CASES / name)
