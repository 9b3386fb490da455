import numpy as np
import pytest

from pathlib import Path

from vref import curvature, scan, sweep, tables, window
from vref.spice import SpiceOutputError

FIXTURE = Path(__file__).parent / "cases" / "estimate_fixture.csv"
# a correction of exactly I_u at every temperature
FLAT = window.Law("tt", np.array([-40.0, 105.0]), np.array([1.0, 1.0]))


def level(corners, value):
    values, levels = zip(*corners)
    return float(np.interp(value, values, levels))


def test_levels_rise_inside_the_supply():
    for table in (scan.RISING_LEVELS, scan.FALLING_LEVELS):
        assert len(table) == scan.BITS
        for levels in table:
            assert all(0 < low < high < 1 for low, high in zip(levels, levels[1:]))


def test_codes_land_on_whole_sweep_values():
    values = scan.CODE_VALUES
    assert len(values) == scan.CODES and values[0] == 0
    assert all(isinstance(value, int) for value in values)
    assert scan.SCAN_POINTS == values[-1] + 1

    corners = [scan.pin_corners(bit) for bit in range(scan.BITS)]
    for index, value in enumerate(values):
        code = sum(int(level(corners[bit], value)) << bit for bit in range(scan.BITS))
        assert code == scan.gray(index)
        assert all(level(corners[bit], value) in (0.0, 1.0) for bit in range(scan.BITS))


def test_one_pin_moves_between_codes():
    corners = [scan.pin_corners(bit) for bit in range(scan.BITS)]
    for index in range(scan.CODES - 1):
        before, after = scan.CODE_VALUES[index], scan.CODE_VALUES[index + 1]
        values = np.arange(before + 1, after)
        moving = [bit for bit in range(scan.BITS)
                  if any(level(corners[bit], value) not in (0.0, 1.0) for value in values)]
        assert moving == [scan.moving_bit(index)]

        bit = moving[0]
        expected = scan.RISING_LEVELS[bit]
        if not scan.gray(index + 1) >> bit & 1:
            expected = scan.FALLING_LEVELS[bit][::-1]
        seen = [level(corners[bit], value) for value in values]
        assert seen == pytest.approx(list(expected))


def test_power_up_holds_its_step_while_the_start_up_fires():
    text = sweep.supply_pwl(3.3)
    assert text.startswith("pwl(") and text.endswith(")")
    values = [float(field.rstrip("u")) for field in text[4:-1].replace("+", " ").split()]
    times, volts = np.array(values[0::2]), np.array(values[1::2])
    assert np.diff(times) == pytest.approx(np.full(times.size - 1, sweep.POWERUP_CORNER_S * 1e6))
    assert times[-1] == pytest.approx(sweep.POWERUP_HELD_S * 1e6)
    assert volts == pytest.approx(3.3 * np.minimum(times / (sweep.POWERUP_RAMP_S * 1e6), 1.0))


def table_text(rows):
    return "\n".join(" ".join(f"{value: .8e}" for value in row) for row in rows) + "\n"


def scan_rows(vdd, temps, vref=lambda index: 0.6 + 0.01 * index, share=1.0):
    """Rows of a scan table: the tied points before code 0, then every point."""
    indices = {value: index for index, value in enumerate(scan.CODE_VALUES)}
    rows = []
    for _ in temps:
        index = 0
        for point in range(-sweep.TIE_STEPS, scan.SCAN_POINTS):
            pins = [0.5 * vdd] * scan.BITS
            if point in indices or point < 0:
                index = indices.get(point, 0)
                pins = [vdd * (scan.gray(index) >> bit & 1) for bit in range(scan.BITS)]
            columns = [vref(index), 0.004, 108e-9, share * 108e-9, vdd, -12e-6] + pins
            rows.append([field for column in columns for field in (point, column)])
    return rows


def test_read_scan_orders_by_code(tmp_path):
    (tmp_path / "scan.txt").write_text(table_text(scan_rows(3.3, (27.0, 105.0))))
    arrays, outside = tables.read_scan(tmp_path, [(3.3, 27.0), (3.3, 105.0)], FLAT)
    assert outside == []
    assert arrays["vref"].shape == (2, scan.CODES)
    # code 2 is index 3 in Gray order
    assert arrays["vref"][1, 2] == pytest.approx(0.63)


def test_read_scan_flags_dead_points(tmp_path):
    (tmp_path / "scan.txt").write_text(table_text(scan_rows(3.3, (27.0,), vref=lambda index: 0.02)))
    _, outside = tables.read_scan(tmp_path, [(3.3, 27.0)], FLAT)
    assert len(outside) == scan.SCAN_POINTS


@pytest.mark.parametrize("share, flagged", [(0.0, True), (0.5, True), (0.68, True), (0.75, False),
                                            (1.25, False), (1.35, True)])
def test_read_scan_holds_the_correction_to_its_window(tmp_path, share, flagged):
    (tmp_path / "scan.txt").write_text(table_text(scan_rows(3.3, (27.0,), share=share)))
    _, outside = tables.read_scan(tmp_path, [(3.3, 27.0)], FLAT)
    assert len(outside) == (scan.SCAN_POINTS if flagged else 0)
    assert all("correction" in message for message in outside)


@pytest.mark.parametrize("damage", ["short", "supply", "pins", "last", "garbled", "untied"])
def test_read_scan_rejects(tmp_path, damage):
    rows = scan_rows(3.3, (27.0,))
    measured = sweep.TIE_STEPS
    if damage == "short":
        rows = rows[:-1]
    elif damage == "supply":
        rows[measured + 5][9] = 3.0
    elif damage == "pins":
        rows[measured + scan.CODE_VALUES[1]][13] = 1.2
    elif damage == "last":
        rows[-1][23] = 0.0  # code 32 ends the scan, with d5 high
    elif damage == "untied":
        rows = rows[measured:]
    text = table_text(rows)
    if damage == "garbled":
        text = text.replace(" 1.08000000e-07", " nan", 1)
    (tmp_path / "scan.txt").write_text(text)
    # a garbled table fails in its parser, every other damage in the scan's own checks
    with pytest.raises(SpiceOutputError if damage == "garbled" else scan.SweepError):
        tables.read_scan(tmp_path, [(3.3, 27.0)], FLAT)


def test_read_scan_needs_its_table(tmp_path):
    with pytest.raises(SpiceOutputError):
        tables.read_scan(tmp_path, [(3.3, 27.0)], FLAT)


# RELEASED SWEEPS

def test_released_sweeps_start_tied_beyond_the_range():
    temps = sweep.released(sweep.SWEEP_TEMPS, sweep.TIE_FREE_TEMP)
    assert temps[-sweep.SWEEP_TEMPS.size:] == pytest.approx(sweep.SWEEP_TEMPS[::-1])
    assert temps[0] >= sweep.TIE_FREE_TEMP + sweep.TIE_STEPS * 5 - 1e-9
    assert np.sum(temps > sweep.TIE_FREE_TEMP + 2.5) == sweep.TIE_STEPS
    assert sweep.temp_sweep(sweep.SWEEP_TEMPS, "temp.txt", "v(vref)") == [
        "dc temp 155 -40 -5", "wrdata temp.txt v(vref)"]

    # every supply is reached down a temperature sweep from the tied start
    temps = sweep.supply_temps(27.0)
    assert temps[-1] == 27.0 and np.sum(temps > sweep.TIE_FREE_TEMP + 2.5) == sweep.TIE_STEPS
    assert sweep.supply_sweep(sweep.SWEEP_VDDS, 27.0, "line.txt", "v(vref)") == [
        "dc temp 157 27 -5 vsupply 2.7 3.6 0.1", "wrdata line.txt v(vref)"]
    assert sweep.supply_temps(-40.0)[0] == 155.0


def sweep_rows(values, code, vdd=None, share=1.0):
    pins = [(vdd or 3.3) * (code >> bit & 1) for bit in range(scan.BITS)]
    rows = []
    for value in values:
        supply = vdd if vdd is not None else value
        pins = [supply * (code >> bit & 1) for bit in range(scan.BITS)]
        columns = [1.0 + 0.001 * value, 0.004, 108e-9, share * 108e-9, supply, -12e-6] + pins
        rows.append([field for column in columns for field in (value, column)])
    return rows


def supply_rows(vdds, temps, code, share=1.0):
    rows = []
    for supply in vdds:
        pins = [supply * (code >> bit & 1) for bit in range(scan.BITS)]
        for temp in temps:
            columns = [1.0 + 0.01 * supply, 0.004, 108e-9, share * 108e-9, supply, -12e-6] + pins
            rows.append([field for column in columns for field in (temp, column)])
    return rows


def test_read_supply_sweep_takes_each_end(tmp_path):
    path = tmp_path / "vsupply.txt"
    rows = supply_rows(sweep.SWEEP_VDDS, sweep.supply_temps(-40.0), 19)
    rows[0][7] = 0.0  # a dead correction at a tied point does not count
    path.write_text(table_text(rows))
    table, outside = tables.read_supply_sweep(path, sweep.SWEEP_VDDS, 19, -40.0, law=FLAT)
    assert outside == []
    assert table["sweep"] == pytest.approx(sweep.SWEEP_VDDS)
    assert table["vref"] == pytest.approx(1.0 + 0.01 * sweep.SWEEP_VDDS)

    # the ends must be at the corner's temperature, for every supply
    path.write_text(table_text(supply_rows(sweep.SWEEP_VDDS, sweep.supply_temps(27.0), 19)))
    with pytest.raises(scan.SweepError):
        tables.read_supply_sweep(path, sweep.SWEEP_VDDS, 19, -40.0, law=FLAT)
    path.write_text(table_text(supply_rows(sweep.SWEEP_VDDS[:-1], sweep.supply_temps(-40.0), 19)))
    with pytest.raises(scan.SweepError):
        tables.read_supply_sweep(path, sweep.SWEEP_VDDS, 19, -40.0, law=FLAT)
    path.write_text(table_text(supply_rows(sweep.SWEEP_VDDS, sweep.supply_temps(-40.0), 19, share=0.5)))
    _, outside = tables.read_supply_sweep(path, sweep.SWEEP_VDDS, 19, -40.0, law=FLAT)
    assert len(outside) == sweep.SWEEP_VDDS.size


def test_read_sweep_returns_measured_points_rising(tmp_path):
    path = tmp_path / "temp.txt"
    path.write_text(table_text(sweep_rows(sweep.released(sweep.SWEEP_TEMPS, sweep.TIE_FREE_TEMP), 19, 3.3)))
    table, outside = tables.read_sweep(path, sweep.SWEEP_TEMPS, 19, 3.3, law=FLAT, free=sweep.TIE_FREE_TEMP)
    assert outside == []
    assert table["sweep"] == pytest.approx(sweep.SWEEP_TEMPS)
    assert table["vref"] == pytest.approx(1.0 + 0.001 * sweep.SWEEP_TEMPS)

    # the same points without the tied start are not the planned ones
    path.write_text(table_text(sweep_rows(sweep.SWEEP_TEMPS, 19, 3.3)))
    with pytest.raises(scan.SweepError):
        tables.read_sweep(path, sweep.SWEEP_TEMPS, 19, 3.3, law=FLAT, free=sweep.TIE_FREE_TEMP)


def test_read_sweep_drops_the_tied_points(tmp_path):
    path = tmp_path / "load.txt"
    values = np.arange(5.0, -3.0, -1.0)
    rows = sweep_rows(values, 19, 3.3)
    rows[0][7] = 0.0  # a dead correction at a tied point does not count
    path.write_text(table_text(rows))
    table, outside = tables.read_sweep(path, values, 19, 3.3, law=FLAT, temp=27.0, tied=5)
    assert outside == []
    assert table["sweep"] == pytest.approx([0.0, -1.0, -2.0])

    rows[6][7] = 0.0
    path.write_text(table_text(rows))
    _, outside = tables.read_sweep(path, values, 19, 3.3, law=FLAT, temp=27.0, tied=5)
    assert len(outside) == 1 and "correction" in outside[0]


# TRIM DECK

def test_trim_deck_holds_the_centred_table(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt vref_top VDD VSS D0 D1 D2 D3 D4 D5 VREF\n.ends\n")
    tc2 = -(0.8 + 0.01 * np.arange(scan.CODES)) * 1e-6
    deck = tmp_path / "trim.sp"
    coefficients = curvature.read_coefficients(FIXTURE)
    sweep.write_deck(deck, tmp_path / "header.spice", netlist, 3.3, 27.0, tc2=tc2, coefficients=coefficients)

    # every value bracketed, in the scan's Gray order, in uV/C^2
    line = next(line for line in deck.read_text().splitlines() if line.startswith("compose tc2_uv"))
    values = line.split(" values ")[1].split()
    assert all(value.startswith("(") and value.endswith(")") for value in values)
    assert [float(value.strip("()")) for value in values] == pytest.approx(
        [tc2[scan.gray(index)] * 1e6 for index in range(scan.CODES)], rel=1e-12)
    assert "wrdata centred.txt" in deck.read_text()

    # both picks read the code rows of both scans
    lines = deck.read_text().splitlines()
    assert [line for line in lines if line.startswith("dc vcode")] == [
        f"dc vcode {-sweep.TIE_STEPS} {scan.CODE_VALUES[-1]} 1 temp {temp} {temp} 1" for temp in (27, 105)]
    assert [line for line in lines if line.startswith(("dc temp", "dc vsupply"))] == [
        "dc temp 155 -40 -5", "dc temp 157 27 -5 vsupply 2.7 3.6 0.1", "dc temp 155 -40 -5"]
    assert any(line.startswith("Btie x1.pbias 0 i = tie_strength(") for line in lines)
    rows = next(line for line in lines if line.startswith("compose code_rows"))
    assert [int(value) for value in rows.split(" values ")[1].split()] == scan.CODE_VALUES
    assert sum("{$scan1}.vref_scan[code_rows[index]]" in line for line in lines) == 2

    # the estimate's constant and each weight, each feature's range and the estimate's
    assert "let estimate = (1) + (2) * chord_ratio + (-0.5) * zero_code + (9) * mid_share" in lines
    assert "if (zero_code >= 0) & ((chord_ratio >= (-3)) & (chord_ratio <= (-1))) & ((zero_code >= (10)) & " \
           "(zero_code <= (30))) & ((mid_share >= (0)) & (mid_share <= (0.5)))" in lines
    assert "  if (estimate >= (-30)) & (estimate <= (0))" in lines

    with pytest.raises(scan.SweepError):
        sweep.write_deck(deck, tmp_path / "header.spice", netlist, 3.3)
    with pytest.raises(scan.SweepError):
        sweep.write_deck(deck, tmp_path / "header.spice", netlist, 3.3, 27.0, tc2=tc2)
    with pytest.raises(scan.SweepError):
        sweep.write_deck(deck, tmp_path / "header.spice", netlist, 3.3, 27.0, tc2=np.append(tc2[1:], np.nan),
                         coefficients=coefficients)

    sweep.write_deck(deck, tmp_path / "header.spice", netlist, 3.3, points=[(3.3, 27.0)], trim=False)
    assert "centred" not in deck.read_text() and "tc2_uv" not in deck.read_text()
