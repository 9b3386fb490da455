import importlib.util
import random
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "layout" / "rules.py"
spec = importlib.util.spec_from_file_location("rules", SCRIPT)
rules = importlib.util.module_from_spec(spec)
sys.modules["rules"] = rules
spec.loader.exec_module(rules)

# LAYERS OF THE KIT, TYPED OUT AGAIN
ACTIV = (1, 0)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL4 = (50, 0)
METAL5 = (67, 0)
TOPMETAL2 = (134, 0)


# DRAWING

def layout_of(shapes, child_shapes=(), child_at=(0.0, 0.0)):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("vref_core")
    for layer, box in shapes:
        top.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    if child_shapes:
        child = layout.create_cell("unit")
        for layer, box in child_shapes:
            child.shapes(layout.layer(*layer)).insert(db.DBox(*box))
        top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(db.DVector(*child_at))))
    return layout, top


def tie(x1, y1, x2, y2):
    return [(ACTIV, (x1, y1, x2, y2)), (PSD, (x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1))]


def nplus(x1, y1, x2, y2):
    return [(ACTIV, (x1, y1, x2, y2))]


def lines(layer, width, space, run, x=0.0, y=0.0, neighbour=0.2, length=None):
    """A line of width and length beside a neighbour at space, whose run starts at y."""
    length = run if length is None else length
    return [(layer, (x, y, x + width, y + length)),
            (layer, (x + width + space, y, x + width + space + neighbour, y + run))]


def results(shapes, **options):
    return {result.rule: result for result in rules.check(*layout_of(shapes, **options))}


def violations(found):
    return [violation for result in found.values() for violation in result.violations]


def run_cli(path, *cell):
    return subprocess.run([sys.executable, str(SCRIPT), str(path), *cell], capture_output=True, text=True,
                          timeout=120)


def write(tmp_path, shapes, name="vref_core.gds"):
    layout, _ = layout_of(shapes)
    path = tmp_path / name
    layout.write(str(path))
    return path


# CLEAN LAYOUT

CLEAN = (
    tie(0, 0, 1, 1) + nplus(10, 0, 20, 1)                          # 19 um from the tie
    + lines(METAL1, 0.31, 0.22, 20, y=100)                         # wide at the smallest space
    + lines(METAL1, 0.30, 0.21, 20, x=5, y=100)                    # not wider than 0.3 um
    + lines(METAL1, 0.31, 0.21, 0.9, x=10, y=100, length=5)        # run of only 0.9 um
    + lines(METAL2, 0.40, 0.24, 20, y=200)
    + lines(METAL2, 0.40, 0.22, 0.9, x=5, y=200, length=5)         # run of only 0.9 um
    + lines(METAL4, 0.40, 0.23, 1.0, y=200, length=5)              # run of exactly 1 um
    + [shape for layer in (METAL1, METAL3) for shape in
       lines(layer, 11, 0.6, 20, y=300)
       + lines(layer, 9, 0.5, 20, x=30, y=300)                     # not wider than 10 um
       + lines(layer, 11, 0.5, 9, x=60, y=300, length=11)]         # run of only 9 um
    + lines(TOPMETAL2, 6, 5.0, 60, y=400, neighbour=2)
    + lines(TOPMETAL2, 4.9, 4.9, 60, x=30, y=400, neighbour=2)     # not wider than 5 um
    + lines(TOPMETAL2, 6, 4.9, 49, x=60, y=400, neighbour=2)       # run of only 49 um
    + lines(TOPMETAL2, 6, 4.9, 60, x=90, y=400, neighbour=2) + [(IND, (85, 390, 110, 470))]
)


def test_clean_layout_passes_on_the_command_line(tmp_path):
    done = run_cli(write(tmp_path, CLEAN), "vref_core")

    assert done.returncode == 0, done.stdout + done.stderr
    assert "VIOLATION" not in done.stdout
    assert "LU.b N+ Activ: 1 area outside a well, farthest 19.00 um" in done.stdout
    assert done.stdout.splitlines()[-1] == "rules: vref_core clean"
    for rule in rules.WIDE_RULES:
        assert f"\n{rule.name} {rule.layer_name}: " in done.stdout


def test_clean_layout_figures():
    found = results(CLEAN)

    assert violations(found) == []
    assert found["LU.b"].worst == pytest.approx(19.0, abs=0.006)
    assert found["M1.e"].count == 20  # two 0.31 um lines and three over 9 um
    assert found["M2.e"].count == 8
    assert found["M3.f"].count == 8
    assert found["M3.e"].count == 12
    assert found["TM2.bR"].count == 8  # the line inside IND is exempt


def test_top_cell_is_the_default(tmp_path):
    done = run_cli(write(tmp_path, CLEAN))
    assert done.returncode == 0
    assert done.stdout.splitlines()[-1] == "rules: vref_core clean"


# LU.b

@pytest.mark.parametrize("shapes, far_x", [
    (tie(0, 0, 1, 1) + nplus(5, 0, 22, 1), 22.0),   # tie on the left
    (nplus(0, 0, 17, 1) + tie(21, 0, 22, 1), 0.0),  # tie on the right
])
def test_nplus_beyond_20_um(shapes, far_x):
    found = results(shapes)

    [violation] = violations(found)
    assert violation.rule == "LU.b"
    assert violation.value == pytest.approx(21.0, abs=0.006)
    assert violation.x == pytest.approx(far_x, abs=0.01)
    assert found["LU.b"].worst == pytest.approx(21.0, abs=0.006)


def test_nplus_beyond_20_um_on_the_command_line(tmp_path):
    done = run_cli(write(tmp_path, tie(0, 0, 1, 1) + nplus(5, 0, 22, 1)), "vref_core")

    assert done.returncode == 1
    [line] = [line for line in done.stdout.splitlines() if line.startswith("VIOLATION")]
    place = re.fullmatch(r"VIOLATION LU\.b N\+ Activ at \(([-.\d]+), ([-.\d]+)\) um: 21\.00 um from the nearest "
                         r"substrate tie, limit 20 um", line)
    assert place, line
    assert (float(place[1]), float(place[2])) == pytest.approx((22.0, 0.5), abs=0.01)
    assert done.stdout.splitlines()[-1] == "rules: vref_core 1 violation"


def test_diagonal_distance_is_euclidean():
    # Far corner at 12 um and 16 um from the tie's corner, 20.0 um along the diagonal.
    found = results(tie(0, 0, 1, 1) + nplus(10, 10, 13, 17))
    assert violations(found) == []
    assert found["LU.b"].worst == pytest.approx(20.0, abs=0.006)

    found = results(tie(0, 0, 1, 1) + nplus(10, 10, 13, 17.2))
    assert found["LU.b"].violations[0].value == pytest.approx(20.161, abs=0.006)


@pytest.mark.parametrize("left, right", [(19, 15), (15, 19)])
def test_farthest_area_is_picked(left, right):
    found = results(nplus(-left, 0, -5, 1) + tie(0, 0, 1, 1) + nplus(6, 0, 1 + right, 1))
    assert violations(found) == []
    assert found["LU.b"].count == 2
    assert found["LU.b"].worst == pytest.approx(19.0, abs=0.006)


@pytest.mark.parametrize("left, right", [(21, 23), (23, 21)])
def test_each_far_area_is_reported(left, right):
    found = results(nplus(-left, 0, -5, 1) + tie(0, 0, 1, 1) + nplus(6, 0, 1 + right, 1))
    values = sorted(violation.value for violation in found["LU.b"].violations)
    assert values == pytest.approx([21.0, 23.0], abs=0.006)
    assert found["LU.b"].worst == pytest.approx(23.0, abs=0.006)


def test_nearest_of_two_ties_counts():
    found = results(tie(0, 0, 1, 1) + nplus(5, 0, 20, 1) + tie(60, 0, 61, 1))
    assert violations(found) == []
    assert found["LU.b"].worst == pytest.approx(19.0, abs=0.006)


def test_nplus_inside_a_well_is_not_judged():
    found = results(tie(0, 0, 1, 1) + nplus(40, 0, 60, 1) + [(NWELL, (39, -1, 61, 2))]
                    + nplus(80, 0, 90, 1) + [(PWELL_BLOCK, (79, -1, 91, 2))])
    assert violations(found) == []
    assert found["LU.b"].summary == "LU.b N+ Activ: no N+ area outside a well, nothing to judge"


def test_pplus_inside_a_well_is_no_tie():
    shapes = tie(0, 0, 1, 1) + nplus(5, 0, 22, 1) + tie(24, 0, 25, 1) + [(NWELL, (23, -1, 26, 2))]
    [violation] = violations(results(shapes))
    assert violation.value == pytest.approx(21.0, abs=0.006)


def test_layout_without_nplus_says_so():
    found = results(lines(METAL1, 0.31, 0.22, 20))
    assert violations(found) == []
    assert "no N+ area outside a well" in found["LU.b"].summary


def test_nplus_without_any_tie_fails():
    found = results(nplus(0, 0, 1, 1))
    [violation] = violations(found)
    assert violation.rule == "LU.b" and violation.value is None
    assert "no substrate tie" in found["LU.b"].summary


# WIDE-LINE SPACE

def test_metal1_wide_line_too_close():
    found = results(lines(METAL1, 0.31, 0.21, 20) + lines(METAL2, 0.31, 0.21, 20, x=10))

    [violation] = violations(found)
    assert (violation.rule, violation.layer) == ("M1.e", "Metal1")
    assert violation.value == pytest.approx(0.21, abs=1e-6)
    assert (violation.x, violation.y) == pytest.approx((0.415, 10.0), abs=1e-6)
    assert "over a run of 20.000 um" in violation.text


def test_metal1_run_above_1_um():
    [violation] = violations(results(lines(METAL1, 0.31, 0.21, 1.5, length=5)))
    assert violation.rule == "M1.e"
    assert "over a run of 1.500 um" in violation.text


def test_metal1_violation_on_the_command_line(tmp_path):
    done = run_cli(write(tmp_path, lines(METAL1, 0.31, 0.21, 20)), "vref_core")

    assert done.returncode == 1
    assert "VIOLATION M1.e Metal1 at (0.415, 10.000) um: space 0.210 um over a run of 20.000 um" in done.stdout
    assert "M1.e Metal1: 4 wide-line edges checked" in done.stdout


def test_metal2_and_metal5_wide_lines_too_close():
    shapes = (lines(METAL2, 0.4, 0.23, 2, length=5) + lines(METAL5, 0.4, 0.23, 2, length=5)
              + lines(METAL1, 0.4, 0.23, 2, length=5))
    found = violations(results(shapes))

    assert sorted((violation.rule, violation.layer) for violation in found) == [
        ("M2.e", "Metal2"), ("M5.e", "Metal5")]
    for violation in found:
        assert violation.value == pytest.approx(0.23, abs=1e-6)
        assert "over a run of 2.000 um" in violation.text


@pytest.mark.parametrize("layer, rule, name", [(METAL1, "M1.f", "Metal1"), (METAL4, "M4.f", "Metal4")])
def test_very_wide_line_too_close(layer, rule, name):
    [violation] = violations(results(lines(layer, 11, 0.5, 11)))
    assert (violation.rule, violation.layer) == (rule, name)
    assert violation.value == pytest.approx(0.5, abs=1e-6)
    assert "over a run of 11.000 um" in violation.text


def test_topmetal2_wide_line_too_close():
    [violation] = violations(results(lines(TOPMETAL2, 6, 4.9, 60, neighbour=2)))
    assert (violation.rule, violation.layer) == ("TM2.bR", "TopMetal2")
    assert violation.value == pytest.approx(4.9, abs=1e-6)
    assert (violation.x, violation.y) == pytest.approx((8.45, 30.0), abs=1e-6)


def test_wide_part_ends_at_ind():
    # Only metal edges count, not the cut where the wide part ends at the IND boundary.
    slot = db.Region(db.DBox(0, 0, 80, 100).to_itype(0.001)) - db.Region(db.DBox(5, 52, 75, 54.9).to_itype(0.001))
    layout, top = layout_of([(IND, (-10, 50, 90, 300))])
    top.shapes(layout.layer(*TOPMETAL2)).insert(slot)
    assert violations({result.rule: result for result in rules.check(layout, top)}) == []


@pytest.mark.parametrize("first, second", [(0.20, 0.21), (0.21, 0.20)])
def test_smallest_space_is_picked(first, second):
    found = results(lines(METAL1, 0.31, first, 20) + lines(METAL1, 0.31, second, 20, x=5))
    assert sorted(violation.value for violation in found["M1.e"].violations) == pytest.approx([0.20, 0.21])
    assert found["M1.e"].worst == pytest.approx(0.20, abs=1e-6)
    assert "smallest space 0.200 um" in found["M1.e"].summary


def test_two_wide_lines_give_one_violation():
    [violation] = violations(results(lines(METAL3, 0.5, 0.22, 20, neighbour=0.5)))
    assert violation.rule == "M3.e"
    assert violation.value == pytest.approx(0.22, abs=1e-6)


def test_notch_in_a_wide_shape_is_seen():
    comb = [(METAL1, (0, 0, 2, 2)), (METAL1, (0, 2, 0.5, 5)), (METAL1, (0.7, 2, 2, 5))]
    [violation] = violations(results(comb))
    assert violation.value == pytest.approx(0.2, abs=1e-6)


def test_shapes_in_a_subcell_are_flattened():
    found = results([(METAL2, (0, 0, 1, 1))], child_shapes=lines(METAL1, 0.31, 0.21, 20), child_at=(100, 50))
    [violation] = violations(found)
    assert (violation.x, violation.y) == pytest.approx((100.415, 60.0), abs=1e-6)


# UNREADABLE INPUT

def test_missing_file(tmp_path):
    done = run_cli(tmp_path / "absent.gds")
    assert done.returncode == 2
    assert "cannot be read" in done.stderr


def test_garbled_file(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(random.Random(7).randbytes(4096))
    assert run_cli(path).returncode == 2


def test_truncated_gds(tmp_path):
    path = write(tmp_path, CLEAN)
    path.write_bytes(path.read_bytes()[:300])
    assert run_cli(path, "vref_core").returncode == 2


def test_oasis_is_not_gds(tmp_path):
    layout, _ = layout_of(CLEAN)
    path = tmp_path / "vref_core.oas"
    layout.write(str(path))
    done = run_cli(path, "vref_core")
    assert done.returncode == 2
    assert "not a GDS file" in done.stderr


def test_missing_cell(tmp_path):
    done = run_cli(write(tmp_path, CLEAN), "nocell")
    assert done.returncode == 2
    assert "no cell nocell" in done.stderr


def test_empty_cell(tmp_path):
    done = run_cli(write(tmp_path, []), "vref_core")
    assert done.returncode == 2
    assert "empty" in done.stderr
