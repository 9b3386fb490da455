import numpy as np
import pytest

from pathlib import Path

from vref import curvature, sweep
from vref.spice import SpiceOutputError

FIXTURE = Path(__file__).parent / "cases" / "estimate_fixture.csv"


def level(corners, value):
    values, levels = zip(*corners)
    return float(np.interp(value, values, levels))


def test_levels_rise_inside_the_supply():
    for table in (sweep.RISING_LEVELS, sweep.FALLING_LEVELS, sweep.FALLING_LEVELS_HIGH):
        assert len(table) == sweep.BITS
        for levels in table:
            assert all(0 < low < high < 1 for low, high in zip(levels, levels[1:]))


def test_codes_land_on_whole_sweep_values():
    values = sweep.CODE_VALUES
    assert len(values) == sweep.CODES and values[0] == 0
    assert all(isinstance(value, int) for value in values)
    assert sweep.SCAN_POINTS == values[-1] + 1

    corners = [sweep.pin_corners(bit) for bit in range(sweep.BITS)]
    for index, value in enumerate(values):
        code = sum(int(level(corners[bit], value)) << bit for bit in range(sweep.BITS))
        assert code == sweep.gray(index)
        assert all(level(corners[bit], value) in (0.0, 1.0) for bit in range(sweep.BITS))


def test_one_pin_moves_between_codes():
    corners = [sweep.pin_corners(bit) for bit in range(sweep.BITS)]
    for index in range(sweep.CODES - 1):
        before, after = sweep.CODE_VALUES[index], sweep.CODE_VALUES[index + 1]
        values = np.arange(before + 1, after)
        moving = [bit for bit in range(sweep.BITS)
                  if any(level(corners[bit], value) not in (0.0, 1.0) for value in values)]
        assert moving == [sweep.moving_bit(index)]

        bit = moving[0]
        expected = sweep.RISING_LEVELS[bit]
        if not sweep.gray(index + 1) >> bit & 1:
            others = sweep.gray(index) & ~(1 << bit)
            high = others >= sweep.HIGH_OTHERS
            expected = (sweep.FALLING_LEVELS_HIGH if high else sweep.FALLING_LEVELS)[bit][::-1]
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


def scan_rows(vdd, temps, vref=lambda index: 0.6 + 0.01 * index):
    indices = {value: index for index, value in enumerate(sweep.CODE_VALUES)}
    rows = []
    for _ in temps:
        index = 0
        for point in range(sweep.SCAN_POINTS):
            pins = [0.5 * vdd] * sweep.BITS
            if point in indices:
                index = indices[point]
                pins = [vdd * (sweep.gray(index) >> bit & 1) for bit in range(sweep.BITS)]
            columns = [vref(index), 0.004, 108e-9, vdd, -12e-6] + pins
            rows.append([field for column in columns for field in (point, column)])
    return rows


def test_read_scan_orders_by_code(tmp_path):
    (tmp_path / "scan.txt").write_text(table_text(scan_rows(3.3, (27.0, 105.0))))
    arrays, outside = sweep.read_scan(tmp_path, [(3.3, 27.0), (3.3, 105.0)])
    assert outside == []
    assert arrays["vref"].shape == (2, sweep.CODES)
    # code 2 is index 3 in Gray order
    assert arrays["vref"][1, 2] == pytest.approx(0.63)


def test_read_scan_flags_dead_points(tmp_path):
    (tmp_path / "scan.txt").write_text(table_text(scan_rows(3.3, (27.0,), vref=lambda index: 0.02)))
    _, outside = sweep.read_scan(tmp_path, [(3.3, 27.0)])
    assert len(outside) == sweep.SCAN_POINTS


@pytest.mark.parametrize("damage", ["short", "supply", "pins", "last", "garbled"])
def test_read_scan_rejects(tmp_path, damage):
    rows = scan_rows(3.3, (27.0,))
    if damage == "short":
        rows = rows[:-1]
    elif damage == "supply":
        rows[5][7] = 3.0
    elif damage == "pins":
        rows[sweep.CODE_VALUES[1]][11] = 1.2
    elif damage == "last":
        rows[-1][21] = 0.0  # code 32 ends the scan, with d5 high
    text = table_text(rows)
    if damage == "garbled":
        text = text.replace(" 1.08000000e-07", " nan", 1)
    (tmp_path / "scan.txt").write_text(text)
    # a garbled table fails in its parser, every other damage in the scan's own checks
    with pytest.raises(SpiceOutputError if damage == "garbled" else sweep.SweepError):
        sweep.read_scan(tmp_path, [(3.3, 27.0)])


def test_read_scan_needs_its_table(tmp_path):
    with pytest.raises(SpiceOutputError):
        sweep.read_scan(tmp_path, [(3.3, 27.0)])


# TRIM DECK

def test_trim_deck_holds_the_centred_table(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt vref_top VDD VSS D0 D1 D2 D3 D4 D5 VREF\n.ends\n")
    tc2 = -(0.8 + 0.01 * np.arange(sweep.CODES)) * 1e-6
    deck = tmp_path / "trim.sp"
    coefficients = curvature.read_coefficients(FIXTURE)
    sweep.write_deck(deck, tmp_path / "header.spice", netlist, 3.3, tc2=tc2, coefficients=coefficients)

    # every value bracketed, in the scan's Gray order, in uV/C^2
    line = next(line for line in deck.read_text().splitlines() if line.startswith("compose tc2_uv"))
    values = line.split(" values ")[1].split()
    assert all(value.startswith("(") and value.endswith(")") for value in values)
    assert [float(value.strip("()")) for value in values] == pytest.approx(
        [tc2[sweep.gray(index)] * 1e6 for index in range(sweep.CODES)], rel=1e-12)
    assert "wrdata centred.txt" in deck.read_text()

    # both picks read the code rows of both scans
    lines = deck.read_text().splitlines()
    assert [line for line in lines if line.startswith("dc vcode")] == [
        f"dc vcode 0 {sweep.CODE_VALUES[-1]} 1 temp {temp} {temp} 1" for temp in (27, 105)]
    rows = next(line for line in lines if line.startswith("compose code_rows"))
    assert [int(value) for value in rows.split(" values ")[1].split()] == sweep.CODE_VALUES
    assert sum("{$scan1}.vref_scan[code_rows[index]]" in line for line in lines) == 2

    # the estimate's constant and each weight, each feature's range and the estimate's
    assert "let estimate = (1) + (2) * chord_ratio + (-0.5) * zero_code + (9) * mid_share" in lines
    assert "if (zero_code >= 0) & ((chord_ratio >= (-3)) & (chord_ratio <= (-1))) & ((zero_code >= (10)) & " \
           "(zero_code <= (30))) & ((mid_share >= (0)) & (mid_share <= (0.5)))" in lines
    assert "  if (estimate >= (-30)) & (estimate <= (0))" in lines

    with pytest.raises(sweep.SweepError):
        sweep.write_deck(deck, tmp_path / "header.spice", netlist, 3.3)
    with pytest.raises(sweep.SweepError):
        sweep.write_deck(deck, tmp_path / "header.spice", netlist, 3.3, tc2=tc2)
    with pytest.raises(sweep.SweepError):
        sweep.write_deck(deck, tmp_path / "header.spice", netlist, 3.3, tc2=np.append(tc2[1:], np.nan),
                         coefficients=coefficients)

    sweep.write_deck(deck, tmp_path / "header.spice", netlist, 3.3, points=[(3.3, 27.0)], trim=False)
    assert "centred" not in deck.read_text() and "tc2_uv" not in deck.read_text()
