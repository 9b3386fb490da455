import math
from pathlib import Path

import numpy as np
import pytest

from vref import fit
from vref.measure import MeasureError, diode_gate_voltage

ROOT = Path(__file__).resolve().parent.parent
CODES = np.arange(fit.CODES)

# Rossi-Aicardi et al., "A MOSFET-only Voltage Source with Arbitrary Sign Adjustable
# Temperature Coefficient", section III: V0 and k_VT of the paper's example device,
# with a quadratic term added on top of V_G = V0 + k_D T / T_R.
V0, K_VT, N, I_FD0 = 0.919, -0.287, 1.3, 3.0
CURVATURE = -1.7e-6  # V/C^2
LINE = 4.5e-3  # V/V
T_R = 300.0


def diode(temps_c, vdd=3.3, vdd0=3.3):
    return np.array([diode_gate_voltage(temp, CODES + 1, I_FD0, V0, K_VT, N, c_per_c2=CURVATURE)
                     + LINE * (vdd - vdd0) for temp in np.atleast_1d(temps_c)])


def fitted(vdd=3.3):
    v_temps = diode(fit.FIT_TEMPS, vdd, vdd)
    v_vdds = np.vstack([diode(27.0, supply, vdd) for supply in fit.FIT_VDDS])
    return fit.fit_terms(fit.FIT_TEMPS, v_temps, fit.FIT_VDDS, v_vdds, vdd)


# FIT

def test_recovers_known_terms():
    terms = fitted()
    theta27 = (27.0 + 273.15) / T_R
    k_d = np.array([diode_gate_voltage(0.0, code + 1, I_FD0, 0.0, K_VT, N) for code in CODES]) \
        / ((0.0 + 273.15) / T_R)
    assert terms.v27 == pytest.approx(V0 + k_d * theta27, abs=1e-9)
    assert terms.tc1 == pytest.approx(k_d / T_R, rel=1e-6)
    assert terms.tc2 == pytest.approx(np.full(fit.CODES, CURVATURE), rel=1e-6)
    assert terms.line == pytest.approx(np.full(fit.CODES, LINE), rel=1e-6)

    # the slope changes sign across the codes, as in the product
    assert terms.tc1[0] < 0 < terms.tc1[-1]


def test_terms_reproduce_the_curve_between_fit_points():
    terms = fitted()
    temps = np.arange(-37.5, 103, 5.0)
    for code in (0, 19, 63):
        assert terms.vref(code, temps) == pytest.approx(diode(temps)[:, code], abs=1e-9)
    assert terms.vref(19, 27.0, 2.8) == pytest.approx(diode(27.0, 2.8)[0, 19], abs=1e-9)


def test_curvature_sign_and_size_are_kept():
    flipped = fitted()
    assert np.all(flipped.tc2 < 0)
    assert not np.allclose(flipped.tc2, 2 * CURVATURE)


@pytest.mark.parametrize("change", ["two temperatures", "equal supplies", "nan", "shape"])
def test_fit_refuses(change):
    temps, v_temps = list(fit.FIT_TEMPS), diode(fit.FIT_TEMPS)
    vdds, v_vdds = list(fit.FIT_VDDS), np.vstack([diode(27.0, supply) for supply in fit.FIT_VDDS])
    if change == "two temperatures":
        temps, v_temps = temps[:2], v_temps[:2]
    elif change == "equal supplies":
        vdds = [3.3, 3.3]
    elif change == "nan":
        v_temps[1, 5] = math.nan
    else:
        v_vdds = v_vdds[:, :10]
    with pytest.raises(MeasureError):
        fit.fit_terms(temps, v_temps, vdds, v_vdds, 3.3)


def test_supply_current_is_the_mean():
    assert fit.fit_supply_current(14.3e-6 + 1e-9 * (CODES - 31.5)) == pytest.approx(14.3e-6, rel=1e-9)
    for bad in ([], [1e-6, math.nan]):
        with pytest.raises(MeasureError):
            fit.fit_supply_current(bad)


# TABLE

def full_terms():
    base = fitted()
    return fit.Terms(vdd=base.vdd, v27=base.v27, tc1=base.tc1, tc2=base.tc2, line=base.line,
                     idd=14.3e-6, rout=26.7, corner="tt")


def test_table_round_trip(tmp_path):
    path = tmp_path / "terms.csv"
    fit.write_terms(path, full_terms(), notes=["synthetic diode"])
    terms = fit.read_terms(path)
    original = full_terms()
    assert terms.corner == "tt" and terms.vdd == 3.3
    assert terms.rout == pytest.approx(26.7)
    assert terms.idd == pytest.approx(14.3e-6)
    assert terms.v27 == pytest.approx(original.v27, abs=1e-7)
    assert terms.tc2 == pytest.approx(original.tc2, abs=1e-11)
    assert terms.notes == ("synthetic diode",)


def garble(text, damage):
    lines = text.splitlines(keepends=True)
    first = next(index for index, line in enumerate(lines) if line.startswith("0,"))
    if damage == "truncated":
        return "".join(lines)[:-9]
    if damage == "missing code":
        del lines[first + 7]
    elif damage == "duplicated code":
        lines[first + 8] = lines[first + 7]
    elif damage == "nan":
        lines[first + 3] = lines[first + 3].replace(lines[first + 3].split(",")[3], "nan")
    elif damage == "missing column":
        lines[first - 1] = "code,v27_v,tc1_mv_per_c,tc2_uv_per_c2\n"
    elif damage == "short row":
        lines[first + 2] = lines[first + 2].rsplit(",", 1)[0] + "\n"
    elif damage == "missing setting":
        lines = [line for line in lines if not line.startswith("# rout_ohm")]
    elif damage == "garbled setting":
        lines = [line.replace("26.7", "fast") for line in lines]
    return "".join(lines)


@pytest.mark.parametrize("damage", ["truncated", "missing code", "duplicated code", "nan", "missing column",
                                    "short row", "missing setting", "garbled setting"])
def test_table_refuses(tmp_path, damage):
    good = tmp_path / "good.csv"
    fit.write_terms(good, full_terms())
    bad = tmp_path / "bad.csv"
    bad.write_text(garble(good.read_text(), damage))
    with pytest.raises(fit.TermsFileError):
        fit.read_terms(bad)


def test_table_refuses_missing_and_empty(tmp_path):
    with pytest.raises(fit.TermsFileError, match="cannot be read"):
        fit.read_terms(tmp_path / "absent.csv")
    (tmp_path / "empty.csv").write_text("")
    with pytest.raises(fit.TermsFileError):
        fit.read_terms(tmp_path / "empty.csv")


@pytest.mark.parametrize(
    "name, reason",
    [
        ("trim_terms_utf16.csv", " line 1: not UTF-8 text (byte 0xff)"),
        ("trim_terms_cp1252.csv", " line 2: not UTF-8 text (byte 0xb0)"),
    ],
    ids=["utf16", "cp1252"],
)
def test_table_refuses_other_encodings(name, reason):
    path = ROOT / "tests" / "cases" / name
    with pytest.raises(fit.TermsFileError) as refused:
        fit.read_terms(path)
    assert str(refused.value) == f"{path}{reason}"


def test_table_refuses_a_cut_character(tmp_path):
    # the last line ends inside the two bytes of a degree sign
    path = tmp_path / "terms.csv"
    path.write_bytes("# corner = tt\n# at 27 \u00b0C\n".encode("utf-8")[:-3])
    with pytest.raises(fit.TermsFileError) as refused:
        fit.read_terms(path)
    assert str(refused.value) == f"{path} line 2: not UTF-8 text (byte 0xc2)"


# VERILOG-A FILES

def test_model_card_sets_every_parameter():
    card = fit.model_card(full_terms())
    names = {item.split("=")[0] for line in card.splitlines()[1:] for item in line[1:].split()}
    expected = {"vdd0", "idd", "rout"} | {
        f"{term}_{code}" for term in ("v27", "tc1", "tc2", "line") for code in CODES}
    assert names == expected


def test_committed_model_files_follow_the_typical_table(tmp_path):
    table = ROOT / "vref" / "terms_tt.csv"
    assert fit.main([str(table), str(tmp_path)]) == 0
    for name in ("vref_terms.vams", "vref_select.vams"):
        assert (tmp_path / name).read_text() == (ROOT / "model" / name).read_text(), name


def test_command_refuses_a_bad_table(tmp_path, capsys):
    (tmp_path / "bad.csv").write_text("code,v27_v\n")
    assert fit.main([str(tmp_path / "bad.csv"), str(tmp_path)]) == 2
    error = capsys.readouterr().err.strip().splitlines()
    assert len(error) == 1 and "bad.csv" in error[0]
    assert not (tmp_path / "vref_terms.vams").exists()


def test_command_refuses_a_utf16_table(tmp_path, capsys):
    table = ROOT / "tests" / "cases" / "trim_terms_utf16.csv"
    assert fit.main([str(table), str(tmp_path)]) == 2
    assert capsys.readouterr().err == f"error: {table} line 1: not UTF-8 text (byte 0xff)\n"
    assert not (tmp_path / "vref_terms.vams").exists()
