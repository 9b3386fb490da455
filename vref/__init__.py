from .measure import (
    MeasureError,
    TrimResult,
    best,
    box_tc_ppm,
    curvature_uv_per_c2,
    diode_gate_voltage,
    diode_slope_coefficient,
    in_window,
    line_regulation_mv_per_v,
    normalized_pinchoff,
    pick_code,
    predicted_box_tc_ppm,
    slope_mv_per_c,
    slope_step_mv_per_c,
    worst,
)
from .spice import SpiceOutputError, read_measures, read_table
