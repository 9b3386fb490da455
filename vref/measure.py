import math
from dataclasses import dataclass

import numpy as np

BOLTZMANN_OVER_Q = 8.617333262e-5  # V/K
ZERO_CELSIUS = 273.15
T_NOMINAL = 27.0  # C, reference point of V27 and of the curvature term

# CENTRED TRIM
# V27 + b dT + c dT^2 with dT = T - 27 C has its vertex at 32.5 C, the middle of
# -40 to 105 C, when b = -11 c. Its chord from 27 to 105 C is then b + 78 c = 67 c.
CENTRED_CHORD_C = 67.0  # C

# SELF-BIASED WINDOW
IU_MIN_NA = 50.0
IU_MAX_NA = 200.0
ST_MAX_V = 0.1
VREF_MIN_V = 0.5
VREF_MAX_V = 1.6


class MeasureError(ValueError):
    """Input that cannot give a trustworthy figure."""


def _curve(x, y, min_points=3):
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.ndim != 1 or x.shape != y.shape:
        raise MeasureError(f"curve shapes differ or are not 1-D: {x.shape} and {y.shape}")
    if x.size < min_points:
        raise MeasureError(f"curve has {x.size} points, at least {min_points} are needed")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise MeasureError("curve contains NaN or infinity")
    if np.any(np.diff(x) <= 0):
        raise MeasureError("sweep values are not strictly increasing")
    return x, y


# TEMPERATURE SLOPE AND TRIM

def slope_mv_per_c(v_low, v_high, t_low=27.0, t_high=105.0):
    """Chord slope in mV/C between two temperatures, elementwise on volts."""
    if t_high == t_low:
        raise MeasureError("the two trim temperatures are equal")
    difference = np.asarray(v_high, dtype=float) - np.asarray(v_low, dtype=float)
    return difference / (t_high - t_low) * 1e3


def _scans(v27, v105):
    v27 = np.asarray(v27, dtype=float)
    v105 = np.asarray(v105, dtype=float)
    if v27.ndim != 1 or v27.shape != v105.shape:
        raise MeasureError(f"code scans differ in shape: {v27.shape} and {v105.shape}")
    if v27.size == 0:
        raise MeasureError("code scan is empty")
    if not (np.all(np.isfinite(v27)) and np.all(np.isfinite(v105))):
        raise MeasureError("code scan contains NaN or infinity")
    return v27, v105


def pick_code(v27, v105):
    """Code of least |slope|, the lower code on an exact tie."""
    v27, v105 = _scans(v27, v105)

    # argmin returns the first of equal minima, which is the lower code
    return int(np.argmin(np.abs(slope_mv_per_c(v27, v105))))


def pick_centred_code(v27, v105, tc2):
    """Code whose chord slope is nearest 67 tc2, the lower code on an exact tie.

    tc2 holds the quadratic term of each code in V/C^2, as in a terms table read
    by vref.fit.read_terms.
    """
    v27, v105 = _scans(v27, v105)
    tc2 = np.asarray(tc2, dtype=float)
    if tc2.shape != v27.shape:
        raise MeasureError(f"quadratic terms have shape {tc2.shape}, the scan {v27.shape}")
    if not np.all(np.isfinite(tc2)):
        raise MeasureError("quadratic terms contain NaN or infinity")

    target = CENTRED_CHORD_C * tc2 * 1e3  # mV/C
    return int(np.argmin(np.abs(slope_mv_per_c(v27, v105) - target)))


def slope_step_mv_per_c(v27, v105, code):
    """Larger |chord slope difference| between a code and its neighbours, in mV/C."""
    v27, v105 = _scans(v27, v105)
    if not 0 <= code < v27.size:
        raise MeasureError(f"code {code} is outside the scan of {v27.size} codes")
    if v27.size < 2:
        raise MeasureError("a scan of one code has no neighbour")

    slopes = slope_mv_per_c(v27, v105)
    neighbours = [other for other in (code - 1, code + 1) if 0 <= other < slopes.size]
    return float(max(abs(slopes[other] - slopes[code]) for other in neighbours))


def box_tc_ppm(temps_c, volts, v_nominal=None):
    """Box-method TC in ppm/C. Vnom defaults to the curve at 27 C."""
    temps, volts = _curve(temps_c, volts)
    if v_nominal is None:
        if not temps[0] <= T_NOMINAL <= temps[-1]:
            raise MeasureError(f"27 C lies outside the sweep {temps[0]} to {temps[-1]} C")
        v_nominal = float(np.interp(T_NOMINAL, temps, volts))
    if not (math.isfinite(v_nominal) and v_nominal > 0):
        raise MeasureError(f"nominal voltage {v_nominal} is not a positive number")
    return float((volts.max() - volts.min()) / (v_nominal * (temps[-1] - temps[0])) * 1e6)


def predicted_box_tc_ppm(v27, v105, tc2, t_low=-40.0, t_high=105.0):
    """Box TC in ppm/C of V27 + a1 dT + tc2 dT^2 with dT = T - 27 C, on a 1 C grid.

    a1 makes the curve pass through the measured V105, and Vnom is V27.
    """
    if not t_high > t_low:
        raise MeasureError(f"temperature range {t_low} to {t_high} C is empty")
    v27, tc2 = float(v27), float(tc2)
    linear = float(slope_mv_per_c(v27, v105)) * 1e-3 - tc2 * (105.0 - T_NOMINAL)

    temps = np.linspace(t_low, t_high, math.ceil(t_high - t_low) + 1)
    offsets = temps - T_NOMINAL
    volts = v27 + linear * offsets + tc2 * offsets ** 2
    return box_tc_ppm(temps, volts, v_nominal=v27)


def curvature_uv_per_c2(temps_c, volts):
    """Quadratic term of a least-squares fit of volts against temperature, in uV/C^2."""
    temps, volts = _curve(temps_c, volts)
    quadratic = np.polyfit(temps - temps.mean(), volts, 2)[0]
    return float(quadratic * 1e6)


def line_regulation_mv_per_v(vdds, volts):
    """DC line regulation, output span over supply span, in mV/V."""
    vdds, volts = _curve(vdds, volts)
    return float((volts.max() - volts.min()) / (vdds[-1] - vdds[0]) * 1e3)


def supply_slope_mv_per_v(vdds, volts):
    """Largest magnitude of the local slope between neighbouring supply points, in mV/V.

    The line regulation averages the slope over the whole span. Supply rejection
    at low frequency follows the local slope, which can be steeper at one end.
    """
    vdds, volts = _curve(vdds, volts)
    return float(np.max(np.abs(np.diff(volts) / np.diff(vdds))) * 1e3)


# WORST AND BEST OF A SET

def worst(items, key=None, sense="max"):
    """Return the (label, value) pair with the worst figure.

    items holds (label, value) pairs or is a dict. key maps a value to the figure
    that is compared (for example abs). With sense "max" a larger figure is worse,
    with "min" a smaller one. The first of equal figures is returned.
    """
    if sense not in ("max", "min"):
        raise ValueError(f"sense must be 'max' or 'min', not {sense!r}")
    pairs = list(items.items() if isinstance(items, dict) else items)
    if not pairs:
        raise MeasureError("no figures to compare")

    figures = [float(key(value) if key else value) for _, value in pairs]
    for (label, _), figure in zip(pairs, figures):
        if math.isnan(figure):
            raise MeasureError(f"figure of {label} is NaN")

    choose = max if sense == "max" else min
    index = choose(range(len(pairs)), key=figures.__getitem__)
    label, value = pairs[index]
    return label, value


def best(items, key=None, sense="max"):
    """Return the (label, value) pair with the best figure, sense as in worst()."""
    return worst(items, key, "min" if sense == "max" else "max")


# SELF-BIASED POINT CHECK

def in_window(iu_na, st_v, vref_v):
    """True when I_u, the start-up node and VREF show a live reference."""
    # Every comparison with NaN is False, which makes a missing value fail the window.
    return bool(
        IU_MIN_NA <= iu_na <= IU_MAX_NA
        and st_v < ST_MAX_V
        and VREF_MIN_V <= vref_v <= VREF_MAX_V
    )


# MOS DIODE MODEL
# Rossi-Aicardi et al., "A MOSFET-only Voltage Source with Arbitrary Sign
# Adjustable Temperature Coefficient", sections II and III, with V_SR = 0.

def normalized_pinchoff(i):
    """F(i) = (V_P - V_S) / U_T at inversion level i."""
    root = np.sqrt(1.0 + np.asarray(i, dtype=float))
    return root - 2.0 + np.log(root - 1.0)


def diode_slope_coefficient(k, i_fd0, k_vt, n, t_ref=300.0):
    """k_D = k_VT + n U_TR F(K i_fD0), in volts per unit of theta."""
    level = np.asarray(k, dtype=float) * i_fd0
    if np.any(level <= 0):
        raise MeasureError("inversion level K * i_fD0 must be positive")
    return k_vt + n * BOLTZMANN_OVER_Q * t_ref * normalized_pinchoff(level)


def diode_gate_voltage(temps_c, k, i_fd0, v0, k_vt, n, t_ref=300.0, c_per_c2=0.0):
    """V_G = V0 + k_D T / T_R, plus c_per_c2 (T - 27)^2 for a curved test curve."""
    temps = np.asarray(temps_c, dtype=float)
    theta = (temps + ZERO_CELSIUS) / t_ref
    k_d = diode_slope_coefficient(k, i_fd0, k_vt, n, t_ref)
    return v0 + k_d * theta + c_per_c2 * (temps - T_NOMINAL) ** 2


# TRIM SEARCH RESULT

@dataclass(frozen=True)
class TrimResult:
    code: int
    slope_mv_per_c: float
    tc_ppm: float
    line_mv_per_v: float


def trim(codes_v27, codes_v105, sweep_temps, sweep_volts, sweep_vdds, sweep_vout):
    """Pick the code from the 27/105 C scan and grade the sweeps taken at it.

    The box TC is referred to the scan's own VREF at 27 C at the picked code.
    """
    code = pick_code(codes_v27, codes_v105)
    slope = float(slope_mv_per_c(codes_v27[code], codes_v105[code]))
    return TrimResult(
        code=code,
        slope_mv_per_c=slope,
        tc_ppm=box_tc_ppm(sweep_temps, sweep_volts, v_nominal=float(codes_v27[code])),
        line_mv_per_v=line_regulation_mv_per_v(sweep_vdds, sweep_vout),
    )
