import re
import sys
from pathlib import Path

import pya

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "gds" / "vref_core.gds"

# NMOS ARRAY
# One letter a unit finger, top row first. The dummy ring is added around it,
# and each group is filled in mirror pairs about the centre, in netlist order.
NMOS_GROUPS = {
    "A": r"xgen\.XM1[a-d]",
    "B": r"xgen\.XM2",
    "K": r"xgen\.XMC",
    "C": r"xgen\.XM3[a-z]",
    "E": r"xgen\.XM4[a-d]",
    "R": r"xgen\.XMR[a-d]",
    "D": r"xdiode\.XMD[a-d]",
    "N": r"xcorr\.XNA",
    "M": r"xcorr\.XNK",
    "Q": r"xcorr\.XNKC",
    "S": r"xcorr\.XND",
    "X": r"xcorr\.XNC",
    "Y": r"xcorr\.XNCP",
    "Z": r"xcorr\.XNCC",
}
NMOS_ARRAY = """
    ABABABABABABAB
    BABABABABABABA
    ABABABBBABABAB
    BABABABABABABA
    ABAECEDDECEBAB
    ..KCDYNMYYDK..
    RRSMNMXZMNMSRR
    ..KDYYQNYDCK..
    BABECEDDECEABA
    ABABABABABABAB
    BABABABBBABABA
    ABABABABABABAB
    BABABABABABABA
"""
# Inner substrate tie strips, by pattern row. They come in mirror pairs about the
# centre row, which keeps each group's slots point-symmetric on the drawn pitch,
# and leave at most three rows between ties to hold LU.b with margin.
NMOS_TAPS_BELOW = [1, 4, 7, 10]

# PMOS ARRAY
PMOS_GROUPS = {
    "1": r"xgen\.XP1",
    "2": r"xgen\.XP2",
    "3": r"xgen\.XP3",
    "4": r"xgen\.XP4",
    "A": r"xcorr\.XPA",
    "D": r"xcorr\.XPD",
    "r": r"xcorr\.XPK",
    "k": r"xkdac\.XK\d+",
    "a": r"xkdac\.XU0_\d+",
    "b": r"xkdac\.XU1_\d+",
    "c": r"xkdac\.XU2_\d+",
    "d": r"xkdac\.XU3_\d+",
    "e": r"xkdac\.XU4_\d+",
    "f": r"xkdac\.XU5_\d+",
}
PMOS_ARRAY = """
    ffrrfef.
    efdfrfef
    fffbcdfe
    dfcerdef
    e12AD21e
    f321123f
    .Dk4kArr
    rrAkakDr
    f321123f
    e12DA21e
    fedrecfd
    efdcbfff
    fefrfdfe
    .fefrrff
"""
PMOS_TAPS_BELOW = [3, 9]  # inner well tie strips

# XPC ISLAND
# XPC takes its source as bulk, so that VDD does not reach its V_T, and needs an NWell
# of its own tied to that net. Its row, with a dummy at each end, is placed between
# the arrays, since the net also runs to XND below and XPD above.
ISLAND = r"xcorr\.XPC"

# STEERING
SWITCH_ROW = [rf"xkdac\.X{kind}{bit}{side}" for bit in range(6) for kind, side in (("I", "P"), ("S", "V"), ("S", "K"))]
INVERTER_ROW = [rf"xkdac\.XI{bit}N" for bit in range(6)]  # each under its PMOS

# PORTS AND NETS
PORTS = {"vdd": "top", "vss": "bottom", "pbias": "right", "st": "right", "nbias": "right", "kout": "right",
         "kbias": "right", "corr": "right"}
PORTS.update({f"d{bit}": "top" for bit in range(6)})
TIE_NET = {"ptap": "vss", "ntap": "vdd"}
BULK = {"sg13_hv_nmos": "vss", "sg13_hv_pmos": "vdd"}
FIRST = ["xgen.m2d", "kout", "xgen.g1", "xgen.x", "ncas"]  # trunks placed first, nearest their devices

# TRACKS AND TRUNKS
# pbias, m2d, g1 and x never take neighbouring tracks in a row, and the first trunks
# keep TRUNK_GAP slots apart, to keep the coupling between them low.
QUIET = ["pbias", "xgen.m2d", "xgen.g1", "xgen.x"]
TRUNK_GAP = 4
# Tracks that a net holds in every row of a kind, from the bottom (negative from
# the top). In the NMOS rows m2d and x run above the gate poly of g1 between vss
# screens, and the bottom vss track screens the top track of the row below.
PINNED = {"nmos": [(0, "vss"), (-1, "xgen.m2d"), (-2, "vss"), (-3, "xgen.x"), (-5, "vss")], "pmos": [(0, "vdd")]}
PREFER = {"nmos": {"xgen.g1": "middle"}, "pmos": {"xgen.g1": "top"}}  # in the PMOS rows above the pbias gate poly

# RULES AND PITCHES (um)
GAP = 0.3  # activ to activ inside a row; PMOS pSD then merges
ACT_Y = 0.55  # activ bottom above the row bottom
# The well gap keeps XPC's well at least 1.8 um from the array's (NW.b1) and 2.2 um from the
# buried layer under the ntap above (NBL.d). The kit's deck passes a smaller gap, because it
# traces well nets through the transistors' activ and so finds both wells on one net.
ROW_HEIGHT = {"nmos": 7.7, "pmos": 4.0, "switch": 6.0, "inverter": 4.0, "ptap": 1.6, "ntap": 2.4, "space": 1.6,
              "well gap": 2.0}
PITCH = 0.5  # Metal2 tracks and Metal3 trunks
WIRE = 0.22
CUT = 0.19

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "m1": (8, 0), "via1": (19, 0), "m2": (10, 0),
    "via2": (29, 0), "m3": (30, 0), "via3": (49, 0), "m4": (50, 0), "nwell": (31, 0), "tgo": (44, 0),
    "m3pin": (30, 2), "m4pin": (50, 2),
}


# klayout -r ends with status 0 on sys.exit with a message, so a failed check raises
# this, and the script's last lines print it in one line and end with status 2
class DrawingError(Exception):
    pass


def um(text):
    scale = {"u": 1.0, "n": 1e-3, "m": 1e3}
    return float(text[:-1]) * scale[text[-1]] if text[-1] in scale else float(text) * 1e6


# NETLIST
def read_subckts():
    subckts, name = {}, None
    for path in sorted((ROOT / "cells").glob("vref_*.spice")):
        try:
            text = path.read_text()
        except UnicodeDecodeError as error:
            raise DrawingError(f"{path.name}: not UTF-8 text (byte 0x{error.object[error.start]:02x})") from None
        for line in text.splitlines():
            words = line.split("$")[0].split()
            if not words or words[0].startswith("*"):
                continue
            if words[0].startswith("+"):
                raise DrawingError(f"{path.name}: continuation lines are not read")
            if words[0].lower() == ".subckt":
                name = words[1]
                subckts[name] = (words[2:], [])
            elif words[0].lower() == ".ends":
                name = None
            elif name:
                subckts[name][1].append(words)
    return subckts


def fingers(subckts, cell="vref_core", prefix="", nets=None):
    ports, lines = subckts[cell]
    nets = nets or {port: port for port in ports}
    for words in lines:
        plain = [word for word in words if "=" not in word]
        params = dict(word.split("=") for word in words if "=" in word)
        local = [nets.get(net, prefix + net) for net in plain[1:-1]]
        if plain[-1] in subckts:
            inner = dict(zip(subckts[plain[-1]][0], local))
            yield from fingers(subckts, plain[-1], prefix + plain[0] + ".", inner)
            continue
        if plain[-1] not in ("sg13_hv_nmos", "sg13_hv_pmos"):
            raise DrawingError(f"{prefix}{plain[0]}: {plain[-1]} can't be drawn")
        count = int(params.get("ng", 1))
        width = um(params["w"]) / count
        for index in range(count):
            yield dict(name=prefix + plain[0], model=plain[-1], w=width, l=um(params["l"]),
                       d=local[0], g=local[1], s=local[2], b=local[3])


# PLACEMENT
def fill_array(pattern, groups, pool, dummy):
    grid = [list(line.strip()) for line in pattern.strip().splitlines()]
    rows, cols = len(grid), len(grid[0])
    order = {letter: [] for letter in groups}
    for r in range(rows):
        for c in range(cols):
            letter = grid[r][c]
            for slot in ((r, c), (rows - 1 - r, cols - 1 - c)):
                if letter in groups and grid[slot[0]][slot[1]] == letter and slot not in order[letter]:
                    order[letter].append(slot)
    for letter, regex in groups.items():
        units = [f for f in pool if re.fullmatch(regex, f["name"])]
        if len(units) != len(order[letter]):
            raise DrawingError(f"array has {len(order[letter])} '{letter}' slots, netlist {len(units)} fingers")
        for (r, c), unit in zip(order[letter], units):
            grid[r][c] = unit
            pool.remove(unit)
        for axis, size in ((0, rows), (1, cols)):
            offset = sum(slot[axis] for slot in order[letter]) / len(units) - (size - 1) / 2
            if abs(offset) > 1.5:
                raise DrawingError(f"'{letter}' centroid is {offset:+.2f} pitches off the array centre")
    ring = [[dummy] * (cols + 2)]
    return ring + [[dummy] + [cell if isinstance(cell, dict) else dummy for cell in row] + [dummy] for row in grid] + ring


def take(pool, regexes):
    picked = []
    for regex in regexes:
        picked += [f for f in pool if re.fullmatch(regex, f["name"])]
    for f in picked:
        pool.remove(f)
    return picked


def active_width(f):
    return f["l"] + 0.68


def device_row(units):
    width = sum(active_width(f) for f in units) + GAP * (len(units) - 1)
    x, placed = -width / 2, []
    for f in units:
        placed.append((round(x, 3), f))
        x += active_width(f) + GAP
    return placed


def array_rows(grid, kind, tie, taps_below):
    # grid[index] holds pattern row index - 1, behind the dummy row
    stack = []
    for index in range(len(grid) - 1, -1, -1):
        stack.append((kind, device_row(grid[index])))
        if index - 2 in taps_below:
            stack.append((tie, None))
    return stack


def floorplan(subckts):
    pool = list(fingers(subckts))
    island = take(pool, [ISLAND])
    bulks = {f["b"] for f in island}
    if len(bulks) != 1:
        raise DrawingError(f"the island holds one bulk net, the netlist gives {len(bulks)}")
    well = bulks.pop()
    for f in pool:
        if f["b"] != BULK[f["model"]]:
            raise DrawingError(f"{f['name']}: a bulk on {f['b']} is drawn only in the island")
    nmos_dummy = dict(name="dummy", model="sg13_hv_nmos", w=5.0, l=10.0, d="vss", g="vss", s="vss")
    pmos_dummy = dict(name="dummy", model="sg13_hv_pmos", w=1.0, l=16.0, d="vdd", g="vdd", s="vdd")
    island_dummy = dict(pmos_dummy, d=well, g=well, s=well)
    nmos = fill_array(NMOS_ARRAY, NMOS_GROUPS, pool, nmos_dummy)
    pmos = fill_array(PMOS_ARRAY, PMOS_GROUPS, pool, pmos_dummy)
    island = device_row([island_dummy] + island + [island_dummy])
    switches = device_row(take(pool, SWITCH_ROW))
    where = {f["name"]: x for x, f in switches}
    inverters = [(where[f["name"][:-1] + "P"], f) for f in take(pool, INVERTER_ROW)]
    if pool:
        raise DrawingError("not placed: " + ", ".join(sorted({f["name"] for f in pool})))

    # bottom to top
    stack = [("ptap", None)] + array_rows(nmos, "nmos", "ptap", NMOS_TAPS_BELOW)
    stack += [("ptap", None), ("space", None), ("ntap", well), ("pmos", island), ("well gap", None)]
    stack += [("ntap", None)] + array_rows(pmos, "pmos", "ntap", PMOS_TAPS_BELOW)
    stack += [("ntap", None), ("switch", switches), ("ntap", None), ("space", None), ("inverter", inverters), ("ptap", None)]
    rows, y = [], 0.0
    for kind, content in stack:
        row = dict(kind=kind, y=y, height=ROW_HEIGHT[kind], items=[], net=None)
        if kind in TIE_NET:
            row["net"] = content or TIE_NET[kind]
        elif content:
            row["items"] = content
        rows.append(row)
        y = round(y + ROW_HEIGHT[kind], 3)
    return rows


# ROUTING
def terminals(row):
    for x, f in row["items"]:
        yield f["s"], x + 0.15
        yield f["g"], x + 0.34 + f["l"] / 2
        yield f["d"], x + active_width(f) - 0.15


def route(rows, xmin, xmax):
    spans = {}
    for index, row in enumerate(rows):
        nets = [row["net"]] if row["net"] else dict.fromkeys(net for net, x in terminals(row))
        for net in nets:
            spans.setdefault(net, []).append(index)
    xs = {}
    for row in rows:
        for net, x in terminals(row):
            xs.setdefault(net, []).append(x)

    # trunks
    trunks, used = {}, {}
    ordered = FIRST + sorted(spans, key=lambda net: (-len(xs.get(net, [])), net))
    for net in dict.fromkeys(ordered):
        if net not in spans or (len(spans[net]) < 2 and net not in PORTS):
            continue
        low, high = rows[min(spans[net])]["y"], rows[max(spans[net])]["y"] + rows[max(spans[net])]["height"]
        want = sum(xs.get(net, [0])) / len(xs.get(net, [0]))
        slots = sorted(range(int((xmax - xmin) / PITCH) - 1), key=lambda k: abs(xmin + PITCH * (k + 1) - want))
        for k in slots:
            near = range(k - TRUNK_GAP, k + TRUNK_GAP + 1) if net in FIRST else [k]
            if all(high < a or low > b for slot in near for a, b, other in used.get(slot, [])
                   if slot == k or other in FIRST):
                used.setdefault(k, []).append((low - 1, high + 1, net))
                trunks[net] = [round(xmin + PITCH * (k + 1), 3), low, high]
                break
        else:
            raise DrawingError(f"no room for the {net} trunk")

    # tracks
    tracks = []
    for row in rows:
        if row["net"]:
            continue
        bounds = {}
        for net, x in terminals(row):
            bounds.setdefault(net, []).append(x)
        count = int((row["height"] - 0.7) / PITCH) + 1
        taken = [[] for _ in range(count)]
        prefer = PREFER.get(row["kind"], {})
        pinned = [(track % count, net) for track, net in PINNED.get(row["kind"], []) if net in bounds]
        held = {net for track, net in pinned}
        quiet = [net for net in QUIET if net in bounds and net not in held]
        rest = sorted(set(bounds) - held - set(quiet), key=lambda net: min(bounds[net] + [trunks.get(net, [1e9])[0]]))
        for fixed, net in pinned + [(None, net) for net in quiet + rest]:
            points = bounds[net] + ([trunks[net][0]] if net in trunks else [])
            if len(points) < 2:
                raise DrawingError(f"{net} has one terminal and no trunk")
            low, high = min(points) - 0.2, max(max(points) + 0.2, min(points) + 0.6)
            order = {"top": range(count - 1, -1, -1), "bottom": range(count),
                     "middle": sorted(range(count), key=lambda t: abs(t - count / 2))}[prefer.get(net, "bottom")]
            if fixed is not None:
                order = [fixed]

            def free(track):
                if any(low <= b + 0.5 and high >= a - 0.5 for a, b, other in taken[track]):
                    return False
                if net not in QUIET:
                    return True
                return not any(low <= b + 1 and high >= a - 1 for side in (track - 1, track + 1) if 0 <= side < count
                               for a, b, other in taken[side] if other in QUIET)

            track = next((t for t in order if free(t)), None)
            if track is None:
                raise DrawingError(f"row at y {row['y']} has no track left for {net}")
            taken[track].append((low, high, net))
            tracks.append((net, row["y"] + 0.35 + PITCH * track, low, high, bounds[net]))
    return trunks, tracks


# DRAWING
def main():
    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    top = layout.create_cell("vref_core")
    layers = {key: layout.layer(*value) for key, value in LAYERS.items()}

    def box(layer, x0, y0, x1, y1, cell=top):
        cell.shapes(layers[layer]).insert(pya.DBox(x0, y0, x1, y1))

    def via(layer, x, y):
        box(layer, x - CUT / 2, y - CUT / 2, x + CUT / 2, y + CUT / 2)

    subckts = read_subckts()
    if set(subckts["vref_core"][0]) != set(PORTS):
        raise DrawingError("PORTS must name every port of vref_core")
    rows = floorplan(subckts)
    xmin = min(x for row in rows for x, f in row["items"])
    xmax = max(x + active_width(f) for row in rows for x, f in row["items"])
    height = rows[-1]["y"] + rows[-1]["height"]

    # unit cells, one for each PCell variant and row height
    pcells, units = {}, {}

    def unit(f, row_height):
        variant = (f["model"], f["w"], f["l"])
        if variant not in pcells:
            if f["w"] < 0.3 or abs(f["w"] * 100 - round(f["w"] * 100)) > 1e-6:
                raise DrawingError(f"{f['name']}: finger of {f['w']} um is drawn broken by the PCell")
            pcells[variant] = layout.create_cell("nmosHV" if "nmos" in f["model"] else "pmosHV", "SG13_dev",
                                                 {"w": f"{f['w']:g}u", "l": f"{f['l']:g}u", "ng": "1"})
        key = variant + (row_height,)
        if key not in units:
            name = f"unit_{'n' if 'nmos' in f['model'] else 'p'}{f['w']:g}x{f['l']:g}_{row_height:g}"
            cell = layout.create_cell(name.replace(".", "p"))
            cell.insert(pya.DCellInstArray(pcells[variant].cell_index(), pya.DTrans(0, ACT_Y)))
            gate = 0.34 + f["l"] / 2
            top_of = ACT_Y + f["w"]

            # gate contact above the activ, then source, gate and drain strips across the row
            box("poly", gate - 0.15, top_of, gate + 0.15, top_of + 0.37, cell)
            box("cont", gate - 0.08, top_of + 0.14, gate + 0.08, top_of + 0.30, cell)
            for x in (0.15, gate, active_width(f) - 0.15):
                box("m1", x - 0.105, 0.1, x + 0.105, row_height - 0.1, cell)
            units[key] = cell
        return units[key]

    for row in rows:
        for x, f in row["items"]:
            top.insert(pya.DCellInstArray(unit(f, row["height"]).cell_index(), pya.DTrans(x, row["y"])))

    # tie strips
    taps = {}
    for row in rows:
        if row["kind"] in ("ptap", "ntap"):
            size = (xmax - xmin, 0.6 if row["kind"] == "ptap" else 1.0)
            if (row["kind"], size) not in taps:
                taps[(row["kind"], size)] = layout.create_cell(
                    row["kind"] + "1", "SG13_dev", {"w": f"{size[0]:.3f}u", "l": f"{size[1]:g}u"})
            cell = taps[(row["kind"], size)]
            top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(xmin, row["y"] + (row["height"] - size[1]) / 2)))

    # wells and thick oxide
    wells = []
    for row in rows:
        if row["kind"] in ("ntap", "pmos", "switch"):
            if wells and wells[-1][1] == row["y"]:
                wells[-1][1] = round(row["y"] + row["height"], 3)
            else:
                wells.append([row["y"], round(row["y"] + row["height"], 3)])
    for low, high in wells:
        box("nwell", xmin - 1.2, low, xmax + 1.2, high)
    box("tgo", xmin - 1.2, 0, xmax + 1.2, height)

    # tracks and trunks
    trunks, tracks = route(rows, xmin, xmax)
    for net, y, low, high, points in tracks:
        box("m2", low, y - WIRE / 2, high, y + WIRE / 2)
        for x in points:
            via("via1", x, y)
        if net in trunks:
            via("via2", trunks[net][0], y)
    for row in rows:
        net = row["net"]
        if net:
            x, y = trunks[net][0], row["y"] + row["height"] / 2
            box("m2", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
            via("via1", x, y)
            via("via2", x, y)

    # ports
    right = xmax + 1.2
    taken = []
    for net, (x, low, high) in trunks.items():
        side = PORTS.get(net)
        if side == "top":
            high = height
            box("m3pin", x - WIRE / 2, high - 0.5, x + WIRE / 2, high)
            top.shapes(layers["m3pin"]).insert(pya.DText(net, x, high - 0.25))
        elif side == "bottom":
            low = 0.0
            box("m3pin", x - WIRE / 2, 0, x + WIRE / 2, 0.5)
            top.shapes(layers["m3pin"]).insert(pya.DText(net, x, 0.25))
        elif side == "right":
            y = round((low + high) / 2 / PITCH) * PITCH
            while any(abs(y - other) < 1.0 for other in taken):
                y += 1.0
            taken.append(y)
            via("via3", x, y)
            box("m4", x - 0.2, y - WIRE / 2, right, y + WIRE / 2)
            box("m4pin", right - 0.5, y - WIRE / 2, right, y + WIRE / 2)
            top.shapes(layers["m4pin"]).insert(pya.DText(net, right - 0.25, y))
        box("m3", x - WIRE / 2, low, x + WIRE / 2, high)

    GDS.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(GDS))
    bbox = top.dbbox()
    print(f"vref_core: {bbox.width():.2f} um by {bbox.height():.2f} um, {bbox.width() * bbox.height():.0f} um2")


try:
    main()
except DrawingError as error:
    print(f"layout/vref_core.py: {error}", file=sys.stderr)
    sys.exit(2)
