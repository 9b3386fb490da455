import math

import numpy as np
import pytest

from vref import measure
from vref.measure import MeasureError

# DIODE TEST PARAMETERS
V0 = 1.0  # V
K_VT = -0.30  # V
N = 1.35
I_FD0 = 4.0
T_REF = 300.0  # K
U_TR = 8.617333262e-5 * T_REF
CODES = np.arange(64)


def pinchoff_by_hand(i):
    root = math.sqrt(1.0 + i)
    return root - 2.0 + math.log(root - 1.0)


def k_d_by_hand(k):
    return K_VT + N * U_TR * pinchoff_by_hand(k * I_FD0)


def scan(temp_c, curvature=0.0):
    return measure.diode_gate_voltage(temp_c, CODES + 1, I_FD0, V0, K_VT, N, T_REF, curvature)


# SLOPE

def test_slope_known_values():
    slopes = measure.slope_mv_per_c([1.0, 1.0], [1.078, 0.961])
    assert slopes == pytest.approx([1.0, -0.5], rel=1e-9)


def test_slope_other_temperatures():
    assert measure.slope_mv_per_c(1.0, 0.9, t_low=-40.0, t_high=60.0) == pytest.approx(-1.0)


def test_diode_slope_sign_and_size():
    slopes = measure.slope_mv_per_c(scan(27.0), scan(105.0))

    # A linear curve has a chord slope of k_D / T_R, about -0.95 mV/C at code 0.
    assert slopes[0] == pytest.approx(k_d_by_hand(1) / T_REF * 1e3, rel=1e-9)
    assert slopes[63] == pytest.approx(k_d_by_hand(64) / T_REF * 1e3, rel=1e-9)
    assert -1.0 < slopes[0] < -0.9
    assert 0.9 < slopes[63] < 1.0
    assert np.all(np.diff(slopes) > 0)


def test_diode_curve_at_reference():
    # At T = T_R the gate voltage is V0 + k_D, and the curvature term is zero at 27 C.
    t_ref_c = T_REF - 273.15
    assert measure.diode_gate_voltage(t_ref_c, 1, I_FD0, V0, K_VT, N) == pytest.approx(V0 + k_d_by_hand(1))
    flat = measure.diode_gate_voltage(27.0, 5, I_FD0, V0, K_VT, N)
    curved = measure.diode_gate_voltage(27.0, 5, I_FD0, V0, K_VT, N, c_per_c2=1e-3)
    assert curved == pytest.approx(flat, abs=1e-15)


def test_diode_rejects_zero_level():
    with pytest.raises(MeasureError):
        measure.diode_gate_voltage(27.0, 0, I_FD0, V0, K_VT, N)


# CODE PICK

def test_pick_code_at_zero_of_k_d():
    # k_D = 0 where F(K i_fD0) = y = -k_VT / (n U_TR). With u = sqrt(1 + i) - 1 this is
    # u + ln u = y + 1, so u = W(exp(y + 1)) (Lambert W), solved here by Newton steps.
    # k_D rises with K, so the best code is K* - 1 rounded to the neighbour of smaller |k_D|.
    # With these parameters y = 8.596, i* = 72.47 and K* = 18.12, which gives code 17.
    y = -K_VT / (N * U_TR)
    u = y
    for _ in range(30):
        u -= (u + math.log(u) - y - 1.0) / (1.0 + 1.0 / u)
    k_zero = ((1.0 + u) ** 2 - 1.0) / I_FD0
    assert k_d_by_hand(k_zero) == pytest.approx(0.0, abs=1e-12)

    low, high = math.floor(k_zero), math.ceil(k_zero)
    k_best = low if abs(k_d_by_hand(low)) <= abs(k_d_by_hand(high)) else high
    assert k_best - 1 == 17

    assert measure.pick_code(scan(27.0), scan(105.0)) == k_best - 1


def test_pick_code_known_zero():
    # slope of (code - 40) * 0.01 mV/C, zero at code 40, with an out-of-order step
    v27 = np.full(64, 0.9)
    v105 = 0.9 + 78.0 * 1e-5 * (CODES - 40)
    v105[10] = 0.9 + 78.0 * 1e-5 * 3
    assert measure.pick_code(v27, v105) == 40
    assert measure.pick_code(v27[::-1], v105[::-1]) == 23


def test_pick_code_tie_takes_lower_code():
    # slopes of +, +, -, + with codes 1 and 2 equal in size
    v27 = [0.5, 0.5, 0.5, 0.5]
    assert measure.pick_code(v27, [1.0, 0.75, 0.25, 1.0]) == 1
    assert measure.pick_code(v27, [1.0, 0.25, 0.75, 1.0]) == 1


@pytest.mark.parametrize(
    "v27, v105",
    [
        ([1.0, float("nan")], [1.0, 1.0]),
        ([1.0, 1.0], [1.0, float("nan")]),
        ([1.0, 1.0], [1.0, 1.0, 1.0]),
        ([], []),
    ],
    ids=["nan_v27", "nan_v105", "unequal", "empty"],
)
def test_pick_code_rejects(v27, v105):
    with pytest.raises(MeasureError):
        measure.pick_code(v27, v105)


# CENTRED PICK

def test_centred_pick_puts_vertex_mid_range():
    # VREF = 1 + b (T - 27) + c (T - 27)^2, b rising 6 uV/C per code, c from -1.0 to
    # -1.25 uV/C^2. The vertex 27 - b / 2c moves by about 3 C per code.
    b = 6e-6 * (CODES - 25.0)
    c = -(1.0 + 0.004 * CODES) * 1e-6
    v27, v105 = np.full(64, 1.0), 1.0 + 78.0 * b + 78.0**2 * c
    vertex = 27.0 - b / (2 * c)

    code = measure.pick_centred_code(v27, v105, c)
    assert 0 < code < 63
    half_step = (vertex[code + 1] - vertex[code - 1]) / 4
    assert abs(vertex[code] - 32.5) <= half_step

    # a chord aimed at 78 c, -67 c or 67 c in wrong units misses by more than that
    slopes = measure.slope_mv_per_c(v27, v105)
    for target in (78e3 * c, -67e3 * c, 67 * c, 67e6 * c):
        wrong = int(np.argmin(np.abs(slopes - target)))
        assert abs(vertex[wrong] - 32.5) > half_step


def test_centred_pick_of_flat_curvature():
    # with c = 0 the centred pick is the least-slope pick
    assert measure.pick_centred_code(scan(27.0), scan(105.0), np.zeros(64)) == \
        measure.pick_code(scan(27.0), scan(105.0))


def test_centred_pick_tie_takes_lower_code():
    # codes 1 and 2 are alike, and both lie nearer the target than codes 0 and 3
    v27 = [0.5, 0.5, 0.5, 0.5]
    v105 = [1.0, 0.6, 0.6, 0.2]
    assert measure.pick_centred_code(v27, v105, [1e-6, 2e-6, 2e-6, 1e-6]) == 1
    assert measure.pick_centred_code(v27, v105[::-1], [1e-6, 2e-6, 2e-6, 1e-6]) == 1


@pytest.mark.parametrize(
    "v27, v105, tc2",
    [
        ([1.0, float("nan")], [1.0, 1.0], [1e-6, 1e-6]),
        ([1.0, 1.0], [1.0, 1.0, 1.0], [1e-6, 1e-6]),
        ([], [], []),
        ([1.0, 1.0], [1.0, 1.0], [1e-6]),
        ([1.0, 1.0], [1.0, 1.0], [[1e-6, 1e-6]]),
        ([1.0, 1.0], [1.0, 1.0], [1e-6, float("nan")]),
        ([1.0, 1.0], [1.0, 1.0], [float("-inf"), 1e-6]),
    ],
    ids=["nan_scan", "unequal_scans", "empty", "short_tc2", "two_d_tc2", "nan_tc2", "inf_tc2"],
)
def test_centred_pick_rejects(v27, v105, tc2):
    with pytest.raises(MeasureError):
        measure.pick_centred_code(v27, v105, tc2)


# BOX TC

def test_box_tc_diode_curve_closed_form():
    temps = np.arange(-40.0, 106.0)
    curvature = 1.0e-6  # V/C^2
    volts = measure.diode_gate_voltage(temps, 1, I_FD0, V0, K_VT, N, T_REF, curvature)

    # V = V27 + a x + c x^2 with x = T - 27 from -67 to 78. The vertex -a / 2c lies
    # beyond 78, so the extremes are the ends and max - min = 145 |a + 11 c|.
    slope = k_d_by_hand(1) / T_REF
    v27 = V0 + k_d_by_hand(1) * (27.0 + 273.15) / T_REF
    assert -slope / (2 * curvature) > 78
    expected = 145 * abs(slope + 11 * curvature) / (v27 * 145) * 1e6
    assert measure.box_tc_ppm(temps, volts) == pytest.approx(expected, rel=1e-6)


def test_box_tc_vertex_inside_range():
    # pure curvature about 27 C: the span is c 78^2 and the TC is about 42 ppm/C
    temps = np.arange(-40.0, 106.0)
    volts = 1.0 + 1e-6 * (temps - 27.0) ** 2
    expected = 1e-6 * 78**2 / (1.0 * 145) * 1e6
    assert measure.box_tc_ppm(temps, volts) == pytest.approx(expected, rel=1e-6)
    assert measure.box_tc_ppm(temps, volts, v_nominal=2.0) == pytest.approx(expected / 2, rel=1e-6)


def test_box_tc_interpolates_nominal():
    # 27 C is not a grid point, and a linear curve is interpolated there exactly
    temps = [-40.0, 0.0, 50.0, 105.0]
    volts = [1.0 + 2e-4 * (t - 27.0) for t in temps]
    assert measure.box_tc_ppm(temps, volts) == pytest.approx(200.0, rel=1e-9)


@pytest.mark.parametrize(
    "temps, volts",
    [
        ([40.0, 60.0, 105.0], [1.0, 1.0, 1.0]),
        ([-40.0, 0.0, 20.0], [1.0, 1.0, 1.0]),
        ([-40.0, 60.0, 30.0], [1.0, 1.0, 1.0]),
        ([-40.0, 27.0, 27.0, 105.0], [1.0, 1.0, 1.0, 1.0]),
        ([-40.0, 105.0], [1.0, 1.0]),
        ([-40.0, 27.0, 105.0], [1.0, float("nan"), 1.0]),
        ([-40.0, 27.0, 105.0], [1.0, 1.0]),
    ],
    ids=["hot_only", "cold_only", "unordered", "repeated", "two_points", "nan", "unequal"],
)
def test_box_tc_rejects(temps, volts):
    with pytest.raises(MeasureError):
        measure.box_tc_ppm(temps, volts)


# PREDICTED BOX TC

def test_predicted_tc_straight_line():
    # without curvature the box TC is |slope| / V27, here 0.5 mV/C at 0.9 V
    expected = 0.5e-3 / 0.9 * 1e6
    assert measure.predicted_box_tc_ppm(0.9, 0.9 - 78 * 0.5e-3, 0.0) == pytest.approx(expected, rel=1e-9)
    assert measure.predicted_box_tc_ppm(0.9, 0.9 + 78 * 0.5e-3, 0.0) == pytest.approx(expected, rel=1e-9)


def test_predicted_tc_flat_chord():
    # V105 = V27 gives a1 = -78 c, so V = V27 + c ((x - 39)^2 - 39^2) with x = T - 27 from
    # -67 to 78. The vertex x = 39 is a grid point and the span is c 106^2, about 77.5 ppm/C.
    expected = 1e-6 * 106**2 / (1.0 * 145) * 1e6
    assert measure.predicted_box_tc_ppm(1.0, 1.0, 1e-6) == pytest.approx(expected, rel=1e-9)
    assert measure.predicted_box_tc_ppm(1.0, 1.0, -1e-6) == pytest.approx(expected, rel=1e-9)
    assert measure.predicted_box_tc_ppm(2.0, 2.0, 1e-6) == pytest.approx(expected / 2, rel=1e-9)


def test_predicted_tc_sign_of_curvature():
    # A chord of 0.1 mV/C with c = 1 uV/C^2 gives a1 = 22 uV/C, the vertex at x = -11 and a
    # span of 89^2 uV. With c = -1 uV/C^2, a1 = 178 uV/C puts the vertex beyond x = 78, and
    # the span between the ends is 7.8 mV + 16.415 mV.
    assert measure.predicted_box_tc_ppm(1.0, 1.0078, 1e-6) == pytest.approx(7921 / 145, rel=1e-9)
    assert measure.predicted_box_tc_ppm(1.0, 1.0078, -1e-6) == pytest.approx(24215 / 145, rel=1e-9)


def test_predicted_tc_other_range():
    # flat chord from 0 to 100 C: x from -27 to 73, span c 66^2 over 100 C
    expected = 1e-6 * 66**2 / 100 * 1e6
    assert measure.predicted_box_tc_ppm(1.0, 1.0, 1e-6, t_low=0.0, t_high=100.0) == pytest.approx(expected, rel=1e-9)


def test_predicted_tc_of_diode_curve():
    # the true V27, V105 and curvature give back the box TC of the curve itself
    temps = np.arange(-40.0, 106.0)
    volts = measure.diode_gate_voltage(temps, 18, I_FD0, V0, K_VT, N, T_REF, 1e-6)
    v27, v105 = volts[67], volts[-1]
    expected = measure.box_tc_ppm(temps, volts, v_nominal=v27)
    assert measure.predicted_box_tc_ppm(v27, v105, 1e-6) == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize(
    "v27, v105, tc2, t_low, t_high",
    [
        (float("nan"), 1.0, 1e-6, -40.0, 105.0),
        (1.0, float("nan"), 1e-6, -40.0, 105.0),
        (1.0, 1.0, float("nan"), -40.0, 105.0),
        (0.0, 0.0, 1e-6, -40.0, 105.0),
        (-0.9, -0.9, 1e-6, -40.0, 105.0),
        (1.0, 1.0, 1e-6, 105.0, 105.0),
        (1.0, 1.0, 1e-6, 105.0, -40.0),
    ],
    ids=["nan_v27", "nan_v105", "nan_tc2", "zero", "negative", "no_range", "reversed_range"],
)
def test_predicted_tc_rejects(v27, v105, tc2, t_low, t_high):
    with pytest.raises(MeasureError):
        measure.predicted_box_tc_ppm(v27, v105, tc2, t_low, t_high)


# CURVATURE

SWEEP = np.arange(-40.0, 106.0, 5.0)


@pytest.mark.parametrize("curvature", [1.7e-6, -1.7e-6, 0.4e-6, 0.0])
def test_curvature_of_diode_curve(curvature):
    # a linear diode curve plus c (T - 27)^2 has the quadratic term c exactly
    volts = measure.diode_gate_voltage(SWEEP, 15, I_FD0, V0, K_VT, N, T_REF, curvature)
    assert measure.curvature_uv_per_c2(SWEEP, volts) == pytest.approx(curvature * 1e6, abs=1e-6)


def test_curvature_fit_averages_noise():
    # alternating +-20 uV on a -1.7 uV/C^2 curve moves the fit by well under 0.1 uV/C^2
    volts = measure.diode_gate_voltage(SWEEP, 15, I_FD0, V0, K_VT, N, T_REF, -1.7e-6)
    volts = volts + 20e-6 * (-1.0) ** np.arange(SWEEP.size)
    assert measure.curvature_uv_per_c2(SWEEP, volts) == pytest.approx(-1.7, abs=0.1)


def test_curvature_on_uneven_grid():
    temps = np.array([-40.0, -11.0, 27.0, 60.0, 105.0])
    volts = 0.95 + 1e-4 * temps - 0.9e-6 * temps**2
    assert measure.curvature_uv_per_c2(temps, volts) == pytest.approx(-0.9, rel=1e-6)


@pytest.mark.parametrize(
    "temps, volts",
    [
        ([-40.0, 27.0, 105.0], [0.95, float("nan"), 0.96]),
        ([-40.0, 105.0], [0.95, 0.96]),
        ([-40.0, 105.0, 27.0], [0.95, 0.96, 0.97]),
        ([-40.0, 27.0, 27.0, 105.0], [0.95, 0.96, 0.96, 0.97]),
        ([-40.0, 27.0, 105.0], [0.95, 0.96]),
    ],
    ids=["nan", "two_points", "unsorted", "repeated", "unequal"],
)
def test_curvature_rejects(temps, volts):
    with pytest.raises(MeasureError):
        measure.curvature_uv_per_c2(temps, volts)


# SLOPE STEP

def slopes_to_scans(slopes_mv_per_c):
    v27 = np.full(len(slopes_mv_per_c), 0.9)
    return v27, v27 + np.asarray(slopes_mv_per_c) * 78.0 * 1e-3


@pytest.mark.parametrize("order", [1, -1], ids=["forward", "reversed"])
def test_slope_step_takes_larger_neighbour(order):
    # steps of 0.03 and 0.05 mV/C on either side of the middle code
    v27, v105 = slopes_to_scans([-0.03, 0.0, 0.05][::order])
    assert measure.slope_step_mv_per_c(v27, v105, 1) == pytest.approx(0.05, rel=1e-9)


def test_slope_step_at_the_ends():
    v27, v105 = slopes_to_scans([-0.5, -0.44, 0.7, 1.0])
    assert measure.slope_step_mv_per_c(v27, v105, 0) == pytest.approx(0.06, rel=1e-9)
    assert measure.slope_step_mv_per_c(v27, v105, 3) == pytest.approx(0.3, rel=1e-9)


def test_slope_step_on_diode_scan():
    code = measure.pick_code(scan(27.0), scan(105.0))
    slopes = measure.slope_mv_per_c(scan(27.0), scan(105.0))
    expected = max(slopes[code + 1] - slopes[code], slopes[code] - slopes[code - 1])
    assert measure.slope_step_mv_per_c(scan(27.0), scan(105.0), code) == pytest.approx(expected)
    assert 0 < expected < 0.1


@pytest.mark.parametrize(
    "v27, v105, code",
    [
        ([0.9, 0.9], [0.9, 0.9], 2),
        ([0.9, 0.9], [0.9, 0.9], -1),
        ([0.9], [0.9], 0),
        ([0.9, float("nan")], [0.9, 0.9], 0),
        ([0.9, 0.9], [0.9], 0),
    ],
    ids=["above", "below", "single", "nan", "unequal"],
)
def test_slope_step_rejects(v27, v105, code):
    with pytest.raises(MeasureError):
        measure.slope_step_mv_per_c(v27, v105, code)


# LINE REGULATION

def test_line_regulation_linear():
    vdds = np.array([2.7, 3.0, 3.3, 3.6])
    assert measure.line_regulation_mv_per_v(vdds, 1.0 + 0.012 * (vdds - 2.7)) == pytest.approx(12.0)


def test_line_regulation_uses_span_not_ends():
    # the peak is inside the sweep: 4 mV over 0.9 V
    vdds = [2.7, 3.0, 3.3, 3.6]
    volts = [1.000, 1.004, 1.003, 1.002]
    assert measure.line_regulation_mv_per_v(vdds, volts) == pytest.approx(4.0 / 0.9)


@pytest.mark.parametrize(
    "vdds, volts",
    [
        ([2.7, 3.6], [1.0, 1.0]),
        ([3.6, 3.3, 2.7], [1.0, 1.0, 1.0]),
        ([2.7, 3.3, 3.6], [1.0, float("nan"), 1.0]),
        ([2.7, 3.3, 3.6], [1.0, 1.0]),
    ],
    ids=["two_points", "descending", "nan", "unequal"],
)
def test_line_regulation_rejects(vdds, volts):
    with pytest.raises(MeasureError):
        measure.line_regulation_mv_per_v(vdds, volts)


def test_supply_slope_finds_the_steep_end():
    # 3 mV/V up to 3.3 V, then 9 mV/V; the line regulation averages to 5 mV/V
    vdds = np.array([2.7, 3.0, 3.3, 3.6])
    volts = 1.0 + 0.003 * np.minimum(vdds - 2.7, 0.6) + 0.009 * np.maximum(vdds - 3.3, 0.0)
    assert measure.supply_slope_mv_per_v(vdds, volts) == pytest.approx(9.0)
    assert measure.line_regulation_mv_per_v(vdds, volts) == pytest.approx(5.0)


def test_supply_slope_takes_magnitude():
    vdds = [2.7, 3.0, 3.3, 3.6]
    volts = [1.000, 1.001, 0.9995, 1.0]
    assert measure.supply_slope_mv_per_v(vdds, volts) == pytest.approx(5.0)


@pytest.mark.parametrize(
    "vdds, volts",
    [
        ([2.7, 3.6], [1.0, 1.0]),
        ([3.6, 3.3, 2.7], [1.0, 1.0, 1.0]),
        ([2.7, 3.3, 3.6], [1.0, float("inf"), 1.0]),
        ([2.7, 3.3, 3.6], [1.0, 1.0]),
    ],
    ids=["two_points", "descending", "inf", "unequal"],
)
def test_supply_slope_rejects(vdds, volts):
    with pytest.raises(MeasureError):
        measure.supply_slope_mv_per_v(vdds, volts)


# WORST AND BEST

CORNERS = [("tt", 80.0), ("ss_cold", 140.0), ("ff_hot", 95.0)]


@pytest.mark.parametrize("items", [CORNERS, CORNERS[::-1]], ids=["forward", "reversed"])
def test_worst_and_best_any_order(items):
    assert measure.worst(items) == ("ss_cold", 140.0)
    assert measure.worst(items, sense="min") == ("tt", 80.0)
    assert measure.best(items) == ("tt", 80.0)
    assert measure.best(items, sense="min") == ("ss_cold", 140.0)
    assert measure.worst(dict(items)) == ("ss_cold", 140.0)


@pytest.mark.parametrize("order", [1, -1], ids=["forward", "reversed"])
def test_worst_by_magnitude_keeps_sign(order):
    slopes = [("code0", -0.9), ("code63", 0.5), ("code17", -0.004)][::order]
    assert measure.worst(slopes, key=abs) == ("code0", -0.9)
    assert measure.best(slopes, key=abs) == ("code17", -0.004)


@pytest.mark.parametrize(
    "items", [[], [("tt", 80.0), ("ss_cold", float("nan"))]], ids=["empty", "nan"]
)
def test_worst_rejects(items):
    with pytest.raises(MeasureError):
        measure.worst(items)
    with pytest.raises(MeasureError):
        measure.best(items)


def test_worst_rejects_unknown_sense():
    with pytest.raises(ValueError):
        measure.worst(CORNERS, sense="largest")


# SELF-BIASED WINDOW

NAN = float("nan")


@pytest.mark.parametrize(
    "iu_na, st_v, vref_v, expected",
    [
        (100.0, 0.01, 1.0, True),
        (50.0, 0.01, 1.0, True),
        (49.99, 0.01, 1.0, False),
        (200.0, 0.01, 1.0, True),
        (200.01, 0.01, 1.0, False),
        (100.0, 0.0999, 1.0, True),
        (100.0, 0.1, 1.0, False),
        (100.0, 0.01, 0.5, True),
        (100.0, 0.01, 0.4999, False),
        (100.0, 0.01, 1.6, True),
        (100.0, 0.01, 1.6001, False),
        (NAN, 0.01, 1.0, False),
        (100.0, NAN, 1.0, False),
        (100.0, 0.01, NAN, False),
    ],
)
def test_in_window(iu_na, st_v, vref_v, expected):
    assert measure.in_window(iu_na, st_v, vref_v) is expected


# TRIM

def test_trim_on_diode_curves():
    curvature = 1.0e-6
    temps = np.arange(-40.0, 106.0)
    vdds = np.array([2.7, 3.0, 3.3, 3.6])
    result = measure.trim(
        scan(27.0), scan(105.0),
        temps, measure.diode_gate_voltage(temps, 18, I_FD0, V0, K_VT, N, T_REF, curvature),
        vdds, 1.0 + 0.005 * (vdds - 2.7),
    )

    # At K = 18 the slope is small and the vertex -a / 2c lies near x = 2, between grid
    # points. The span runs from the vertex to x = 78.
    assert result.code == 17
    assert result.slope_mv_per_c == pytest.approx(k_d_by_hand(18) / T_REF * 1e3, rel=1e-9)
    v27 = V0 + k_d_by_hand(18) * (27.0 + 273.15) / T_REF
    slope = k_d_by_hand(18) / T_REF
    vertex = -slope / (2 * curvature)
    span = (curvature * 78**2 + slope * 78) - (curvature * vertex**2 + slope * vertex)
    assert result.tc_ppm == pytest.approx(span / (v27 * 145) * 1e6, rel=1e-4)
    assert result.line_mv_per_v == pytest.approx(5.0)
