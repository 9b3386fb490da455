#!/usr/bin/env python3
import math
import sys
from dataclasses import dataclass, field

import klayout.db as db

# KIT LAYERS
ACTIV = (1, 0)
NSD = (7, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
PWELL = (46, 0)
PWELL_BLOCK = (46, 21)

LATCHUP_DISTANCE = 20.0  # um, LU.b
DISTANCE_STEP = 0.005  # um, resolution of the farthest distance
DISC_SIDES = 256
GDS_MAGIC = b"\x00\x06\x00\x02"  # HEADER record


@dataclass(frozen=True)
class WideRule:
    name: str
    layer_name: str
    layer: tuple
    width: float  # um, a line strictly wider is wide
    run: float  # um, a parallel run strictly longer is judged
    space: float  # um
    exempt: tuple | None = None  # layer where no line counts as wide


WIDE_RULES = [WideRule("M1.e", "Metal1", (8, 0), 0.3, 1.0, 0.22),
              WideRule("M1.f", "Metal1", (8, 0), 10.0, 10.0, 0.6)]
for number, gds_layer in ((2, 10), (3, 30), (4, 50), (5, 67)):
    WIDE_RULES += [WideRule(f"M{number}.e", f"Metal{number}", (gds_layer, 0), 0.39, 1.0, 0.24),
                   WideRule(f"M{number}.f", f"Metal{number}", (gds_layer, 0), 10.0, 10.0, 0.6)]
WIDE_RULES.append(WideRule("TM2.bR", "TopMetal2", (134, 0), 5.0, 50.0, 5.0, exempt=IND))


@dataclass
class Violation:
    rule: str
    layer: str
    x: float  # um
    y: float  # um
    value: float | None  # um, None where nothing can be measured
    text: str


@dataclass
class Result:
    rule: str
    summary: str
    worst: float | None = None  # um
    count: int = 0
    violations: list = field(default_factory=list)


class RuleInputError(Exception):
    pass


def plural(count, noun):
    return f"{count} {noun}{'' if count == 1 else 's'}"


# INPUT

def load(path, cell_name=None):
    try:
        with open(path, "rb") as stream:
            magic = stream.read(4)
    except OSError as error:
        raise RuleInputError(f"{path}: cannot be read ({error.strerror})") from error
    if magic != GDS_MAGIC:
        raise RuleInputError(f"{path}: not a GDS file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise RuleInputError(f"{path}: cannot be read ({error})") from error

    if cell_name is None:
        tops = list(layout.top_cells())
        if len(tops) != 1:
            raise RuleInputError(f"{path}: {len(tops)} top cells, name one")
        cell = tops[0]
    else:
        cell = layout.cell(cell_name)
        if cell is None:
            raise RuleInputError(f"{path}: no cell {cell_name}")
    if cell.bbox().empty():
        raise RuleInputError(f"{path}: cell {cell.name} is empty")
    return layout, cell


def shapes(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


# LATCH-UP

def disc(radius):
    # Sides touch the circle, so the reach is exact along the axes and at most 0.008 % long between.
    corner = radius / math.cos(math.pi / DISC_SIDES)
    angles = [(2 * k + 1) * math.pi / DISC_SIDES for k in range(DISC_SIDES)]
    return db.Polygon([db.Point(round(corner * math.cos(a)), round(corner * math.sin(a))) for a in angles])


def reach(ties, distance):
    return ties.dup() if distance <= 0 else ties.minkowski_sum(disc(distance))


def farthest(area, ties, step):
    """Largest distance from any point of area to ties and a point near it, both in DBU."""
    box = area.bbox() + ties.bbox()
    low, high = 0, math.ceil(math.hypot(box.width(), box.height()))
    while high - low > step:
        middle = (low + high) // 2
        if (area - reach(ties, middle)).is_empty():
            high = middle
        else:
            low = middle
    return high, (area - reach(ties, low)).bbox().center()


def latchup(layout, cell):
    # Derived layers as defined in the SG13G2 Layout Rules, section 4.2, which count PWell:drawing and
    # nSD:drawing where the kit's deck does not. The deck's 1 nm cut along DigiSub edges is left out.
    dbu = layout.dbu
    activ = shapes(layout, cell, ACTIV)
    wells = shapes(layout, cell, NWELL) + shapes(layout, cell, PWELL_BLOCK)
    pwell_drawn = shapes(layout, cell, PWELL)
    plus_p = activ & shapes(layout, cell, PSD)
    plus_n = (activ - plus_p - shapes(layout, cell, NSD_BLOCK)) + (activ & shapes(layout, cell, NSD))
    areas = ((plus_n - wells) + (plus_n & pwell_drawn)).merged()
    ties = ((plus_p - wells) + (plus_p & pwell_drawn)).merged()
    count = areas.count()

    if areas.is_empty():
        return Result("LU.b", "LU.b N+ Activ: no N+ area outside a well, nothing to judge")
    if ties.is_empty():
        result = Result("LU.b", f"LU.b N+ Activ: {plural(count, 'area')} outside a well and no substrate tie",
                        count=count)
        for polygon in areas.each():
            centre = polygon.bbox().center()
            result.violations.append(Violation("LU.b", "N+ Activ", centre.x * dbu, centre.y * dbu, None,
                                               "no substrate tie in the layout"))
        return result

    # The deck flags an area only where no part of it comes within 20 um of a tie, and grows the ties
    # in 0.5 um octagon steps. Here every part is held to a Euclidean 20 um, as the rule text asks.
    step = max(1, round(DISTANCE_STEP / dbu))
    worst, place = farthest(areas, ties, step)
    summary = (f"LU.b N+ Activ: {plural(count, 'area')} outside a well, farthest {worst * dbu:.2f} um from a "
               f"substrate tie at ({place.x * dbu:.2f}, {place.y * dbu:.2f}) um, limit {LATCHUP_DISTANCE:g} um")
    result = Result("LU.b", summary, worst * dbu, count)
    uncovered = areas - reach(ties, round(LATCHUP_DISTANCE / dbu))
    for polygon in areas.interacting(uncovered).each():
        distance, place = farthest(db.Region(polygon), ties, step)
        result.violations.append(Violation("LU.b", "N+ Activ", place.x * dbu, place.y * dbu, distance * dbu,
                                           f"{distance * dbu:.2f} um from the nearest substrate tie, "
                                           f"limit {LATCHUP_DISTANCE:g} um"))
    return result


# WIDE-LINE SPACE

def undirected(edge):
    return tuple(sorted([(edge.p1.x, edge.p1.y), (edge.p2.x, edge.p2.y)]))


def wide_line_space(layout, cell, rule):
    dbu = layout.dbu
    metal = shapes(layout, cell, rule.layer)

    # Wide part by opening, run as the projected overlap of facing edges
    half = round(rule.width / 2 / dbu)
    source = metal - shapes(layout, cell, rule.exempt) if rule.exempt else metal
    wide = source.sized(-half).sized(half)

    # The wide part's own outline is checked edge to edge, without shielding. The deck's shielded check
    # misses two wide lines facing each other and a notch in a wide shape, since the coincident edges of
    # the wide part shield them. A line behind a nearer one can be reported as well.
    wide_edges = wide.edges() & metal.edges()
    pairs = wide_edges.separation_check(metal.edges(), round(rule.space / dbu), False, db.Metrics.Projection,
                                        None, round(rule.run / dbu) + 1, None)
    seen = set()
    result = Result(rule.name, "")
    for pair in pairs.each():
        # Two wide lines face each other twice, once from either side
        key = tuple(sorted([undirected(pair.first), undirected(pair.second)]))
        if key in seen:
            continue
        seen.add(key)
        centre = pair.bbox().center()
        space = pair.distance() * dbu
        result.violations.append(Violation(rule.name, rule.layer_name, centre.x * dbu, centre.y * dbu, space,
                                           f"space {space:.3f} um over a run of "
                                           f"{pair.first.length() * dbu:.3f} um, needs {rule.space:g} um"))
    if result.violations:
        result.worst = min(violation.value for violation in result.violations)
    result.count = wide_edges.count()
    worst = f", smallest space {result.worst:.3f} um" if result.violations else ""
    result.summary = (f"{rule.name} {rule.layer_name}: {result.count} wide-line edges checked (wider than "
                      f"{rule.width:g} um, run above {rule.run:g} um, space {rule.space:g} um), "
                      f"{plural(len(result.violations), 'violation')}{worst}")
    return result


def check(layout, cell):
    return [latchup(layout, cell)] + [wide_line_space(layout, cell, rule) for rule in WIDE_RULES]


# COMMAND

def main(argv):
    if len(argv) not in (2, 3):
        print("usage: rules.py GDS [CELL]", file=sys.stderr)
        return 2
    try:
        layout, cell = load(*argv[1:])
    except RuleInputError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 2

    results = check(layout, cell)
    violations = [violation for result in results for violation in result.violations]
    for result in results:
        print(result.summary)
    for violation in violations:
        print(f"VIOLATION {violation.rule} {violation.layer} at ({violation.x:.3f}, {violation.y:.3f}) um: "
              f"{violation.text}")
    print(f"rules: {cell.name} {plural(len(violations), 'violation') if violations else 'clean'}")
    return 1 if violations else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
