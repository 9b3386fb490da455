import numpy as np
import pytest

from vref import sweep


def level(corners, value):
    values, levels = zip(*corners)
    return float(np.interp(value, values, levels))


def test_codes_land_on_whole_sweep_values():
    assert sweep.POINTS_PER_CODE & (sweep.POINTS_PER_CODE - 1) == 0
    corners = [sweep.pin_corners(bit) for bit in range(sweep.BITS)]
    for index in range(sweep.CODES):
        code = sum(int(level(corners[bit], index)) << bit for bit in range(sweep.BITS))
        assert code == sweep.gray(index)
        assert all(level(corners[bit], index) in (0.0, 1.0) for bit in range(sweep.BITS))


def test_one_pin_moves_between_codes():
    corners = [sweep.pin_corners(bit) for bit in range(sweep.BITS)]
    for index in (0, 14, 31, 62):
        values = index + np.arange(1, sweep.POINTS_PER_CODE) * sweep.STEP
        moving = [bit for bit in range(sweep.BITS)
                  if any(level(corners[bit], value) not in (0.0, 1.0) for value in values)]
        assert len(moving) == 1
        rising = sweep.gray(index + 1) > sweep.gray(index)
        seen = [level(corners[moving[0]], value) for value in values]
        assert seen == pytest.approx(list(sweep.EDGE_LEVELS[::1 if rising else -1]))


def table_text(rows):
    return "\n".join(" ".join(f"{value: .8e}" for value in row) for row in rows) + "\n"


def scan_rows(vdd, temps, vref=lambda index: 0.6 + 0.01 * index):
    rows = []
    for _ in temps:
        for point in range(sweep.SCAN_POINTS):
            value = point * sweep.STEP
            index = point // sweep.POINTS_PER_CODE
            pins = [vdd * (sweep.gray(index) >> bit & 1) for bit in range(sweep.BITS)]
            if point % sweep.POINTS_PER_CODE:
                pins = [0.5 * vdd] * sweep.BITS
            columns = [vref(index), 0.004, 108e-9, vdd, -12e-6] + pins
            rows.append([field for column in columns for field in (value, column)])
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


@pytest.mark.parametrize("damage", ["short", "supply", "pins"])
def test_read_scan_rejects(tmp_path, damage):
    rows = scan_rows(3.3, (27.0,))
    if damage == "short":
        rows = rows[:-1]
    elif damage == "supply":
        rows[5][7] = 3.0
    else:
        rows[sweep.POINTS_PER_CODE][11] = 1.2
    (tmp_path / "scan.txt").write_text(table_text(rows))
    with pytest.raises(sweep.SweepError):
        sweep.read_scan(tmp_path, [(3.3, 27.0)])


# TRIM DECK

def test_trim_deck_holds_the_centred_table(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt vref_top VDD VSS D0 D1 D2 D3 D4 D5 VREF\n.ends\n")
    tc2 = -(0.8 + 0.01 * np.arange(sweep.CODES)) * 1e-6
    deck = tmp_path / "trim.sp"
    sweep.write_deck(deck, tmp_path / "header.spice", netlist, 3.3, tc2=tc2)

    # every value bracketed, in the scan's Gray order, in uV/C^2
    line = next(line for line in deck.read_text().splitlines() if line.startswith("compose tc2_uv"))
    values = line.split(" values ")[1].split()
    assert all(value.startswith("(") and value.endswith(")") for value in values)
    assert [float(value.strip("()")) for value in values] == pytest.approx(
        [tc2[sweep.gray(index)] * 1e6 for index in range(sweep.CODES)], rel=1e-12)
    assert "wrdata centred.txt" in deck.read_text()

    with pytest.raises(sweep.SweepError):
        sweep.write_deck(deck, tmp_path / "header.spice", netlist, 3.3)
    with pytest.raises(sweep.SweepError):
        sweep.write_deck(deck, tmp_path / "header.spice", netlist, 3.3, tc2=np.append(tc2[1:], np.nan))

    sweep.write_deck(deck, tmp_path / "header.spice", netlist, 3.3, points=[(3.3, 27.0)], trim=False)
    assert "centred" not in deck.read_text() and "tc2_uv" not in deck.read_text()
