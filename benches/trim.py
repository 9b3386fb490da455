import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from vref.measure import MeasureError, in_window, trim  # noqa: E402
from vref.spice import SpiceOutputError, read_measures, read_table  # noqa: E402

TOP = ROOT / "cells" / "vref_top.spice"
BITS = 6
CODES = 2 ** BITS
POWERUP_S = 400e-6
SCAN_TEMPS = (27.0, 105.0)
SWEEP_TEMPS = np.arange(-40.0, 105.0 + 1, 5.0)
SWEEP_VDDS = np.round(np.arange(2.7, 3.6 + 0.05, 0.1), 2)

# Gray order flips one bit from code to code, so that only one bit's nodes
# start away from their targets.
SCAN_ORDER = [index ^ (index >> 1) for index in range(CODES)]

# HOLD AND RELEASE
# A bare operating point of this circuit takes about 1500 Newton iterations,
# since the nA-level nodes of the start-up stack force gmin stepping, and a DC
# run does not carry its solution across a code change. Every internal node is
# therefore held to a target through exp(v(release)) siemens, and each DC run
# sweeps release from 1 S down to 4e-18 S. The targets start at the end of the
# power-up transient and then follow the last solved neighbour. Only the last,
# released point of a run is a result, and it matches a bare DC run to 20 uV.
RELEASE_START = 0.0
RELEASE_STOP = -40.0
RELEASE_STEP = -5.0
RELEASE_POINTS = int(round((RELEASE_STOP - RELEASE_START) / RELEASE_STEP)) + 1
RELEASE = f"vrelease {RELEASE_START:g} {RELEASE_STOP:g} {RELEASE_STEP:g}"

SAVED = ["v(vref)", "v(x1.st)", "i(v.x1.vsense_iu)", "v(supply)"] + [
    f"v(d{bit})" for bit in range(BITS)]
COLUMNS = ["release", "vref", "st", "iu", "supply"] + [f"d{bit}" for bit in range(BITS)]

ERROR_LINE = re.compile(r"^(error|.*doAnalyses:|.*simulation\(s\) aborted|.*timestep too small)",
                        re.IGNORECASE)


class BenchError(RuntimeError):
    pass


# NETLIST

def read_subckts(text):
    """Map each .subckt name to its ports and body lines, all in lower case."""
    lines = []
    for raw in text.lower().splitlines():
        line = re.split(r"\s\$(?:\s|$)|;", raw)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line.strip())

    subckts = {}
    current = None
    for line in lines:
        fields = line.split()
        if fields[0] == ".subckt":
            current = subckts[fields[1]] = ([field for field in fields[2:] if "=" not in field], [])
        elif fields[0] == ".ends":
            current = None
        elif current is not None:
            current[1].append(fields)
    return subckts


def element_nets(fields):
    kind = fields[0][0]
    nodes = [field for field in fields[1:] if "=" not in field]
    if kind == "x":
        return nodes[:-1], nodes[-1]
    count = {"r": 2, "c": 2, "l": 2, "v": 2, "i": 2, "b": 2, "d": 2, "e": 4, "g": 4,
             "f": 2, "h": 2, "q": 3, "m": 4}.get(kind, 0)
    return nodes[:count], None


def internal_nodes(subckts, name, prefix, ports, cells):
    """Flattened names of the nets inside one instance, as ngspice spells them.

    cells collects the prefix of every instance, by subckt name.
    """
    port_names, body = subckts[name]
    mapping = dict(zip(port_names, ports))
    found = []

    def flat(net):
        if net in ("0", "gnd"):
            return "0"
        if net in mapping:
            return mapping[net]
        if prefix + net not in found:
            found.append(prefix + net)
        return prefix + net

    for fields in body:
        nets, child = element_nets(fields)
        flattened = [flat(net) for net in nets]
        if child in subckts:
            child_prefix = f"{prefix}{fields[0]}."
            cells.setdefault(child, []).append(child_prefix)
            for node in internal_nodes(subckts, child, child_prefix, flattened, cells):
                if node not in found:
                    found.append(node)
    return found


def steering_nets(subckts, name):
    """Local nets of the DAC that follow each code bit, in the order they are reached.

    A net follows bit k when a transistor whose gate follows bit k drives it,
    starting from the pin d<k>. Ports are shared by all bits and never follow one.
    """
    port_names, body = subckts[name]
    mosfets = []
    for fields in body:
        nets, child = element_nets(fields)
        if child not in subckts and re.search(r"nmos|pmos|nfet|pfet", child or "") and len(nets) == 4:
            mosfets.append(nets)

    nets_by_bit = {}
    for bit in range(BITS):
        reached = [f"d{bit}"]
        for gate_net in reached:
            for drain, gate, source, _ in mosfets:
                if gate == gate_net:
                    reached += [net for net in (drain, source)
                                if net not in port_names and net not in reached]
        nets_by_bit[bit] = reached[1:]
    return nets_by_bit


def hold_list(netlist_text, top_text):
    """(node, bit, role) for every held node, bit and role None off the DAC's steering nets."""
    subckts = read_subckts(netlist_text + "\n" + top_text)
    ports = ["vdd", "0"] + [f"d{bit}" for bit in range(BITS)] + ["vref"]
    cells = {}
    nodes = internal_nodes(subckts, "vref_top", "x1.", ports, cells) + ["vref"]

    steered = {}
    if "vref_kdac" in subckts:
        for prefix in cells.get("vref_kdac", []):
            for bit, nets in steering_nets(subckts, "vref_kdac").items():
                for role, net in enumerate(nets):
                    steered[prefix + net] = (bit, role)

    return [(node, *steered.get(node, (None, None))) for node in nodes
            if re.fullmatch(r"[a-z0-9_.]+", node)]


# DECK

def block(lines, indent=0):
    return "\n".join(" " * indent + line for line in lines)


def set_code(variable):
    lines = []
    for bit in range(BITS):
        weight = 2 ** bit
        lines.append(f"let high = floor({variable} / {weight}) - 2 * floor({variable} / {2 * weight})")
        lines.append(f"alter ecode{bit} gain = $&high")
    return lines


def capture(holds, point):
    """Move every target to the solution at one point of the current plot."""
    lines = []
    for index, (node, bit, _) in enumerate(holds):
        lines.append(f"let level = v({node})[{point}]")
        if bit is None:
            lines.append(f"alter vhold{index} dc = $&level")
        else:
            lines += [f"if v(code{bit})[{point}] > v(supply)[{point}] / 2",
                      f"  alter von{index} dc = $&level",
                      "else",
                      f"  alter vhold{index} dc = $&level",
                      "end"]
    return lines


def remember(holds, point, name):
    return [line for index, (node, _, _) in enumerate(holds)
            for line in (f"let level = v({node})[{point}]", f"set {name}{index} = \"$&level\"")]


def restore(holds, name):
    lines = []
    for index, (_, bit, _) in enumerate(holds):
        lines.append(f"alter vhold{index} dc = ${name}{index}")
        if bit is not None:
            lines.append(f"alter von{index} dc = ${name}{index}")
    return lines


def first_turn_on(holds):
    """Before a bit first goes high, borrow its high targets from the bit below."""
    index_of = {(bit, role): index for index, (_, bit, role) in enumerate(holds) if bit is not None}
    lines = []
    for bit in range(1, BITS):
        code = next(code for code in SCAN_ORDER if code >> bit & 1)
        pairs = [(index, index_of.get((bit - 1, role))) for (node_bit, role), index in index_of.items()
                 if node_bit == bit]
        if not pairs or any(partner is None for _, partner in pairs):
            continue
        lines.append(f"if $code = {code}")
        for index, partner in pairs:
            lines += [f"  let level = @von{partner}[dc]", f"  alter von{index} dc = $&level"]
        lines.append("end")
    return lines


def chain(holds, sweep, values):
    """Single-point DC runs, each held to the solution of the point before.

    Along the supply the targets also move with the supply, by the slope
    that the last step showed (at first, in proportion to the supply).
    """
    if not values:
        return []
    point = RELEASE_POINTS - 1
    body = []
    if sweep == "vsupply":
        body.append(f"let step = v(supply)[{point}] - @vheld[dc]")
        body.append("if abs(step) > 1m")
        for index, (node, _, _) in enumerate(holds):
            body.append(f"  let rise = (v({node})[{point}] - @vhold{index}[dc]) / step")
            body.append(f"  alter vrise{index} dc = $&rise")
        body.append("end")
    for index, (node, bit, _) in enumerate(holds):
        body.append(f"let level = v({node})[{point}]")
        body.append(f"alter vhold{index} dc = $&level")
        if bit is not None:
            body.append(f"alter von{index} dc = $&level")
    body += [f"let held = v(supply)[{point}]", "alter vheld dc = $&held"]
    return [f"foreach point {' '.join(f'{value:g}' for value in values)}",
            f"  dc {RELEASE} {sweep} $point $point 1",
            f"  wrdata {sweep}.txt {' '.join(SAVED)}",
            block(body, 2),
            "end"]


def proportional(holds, vdd):
    return [line for index in range(len(holds))
            for line in (f"let rise = @vhold{index}[dc] / {vdd:g}", f"alter vrise{index} dc = $&rise")]


def temperature_order():
    below = [temp for temp in SWEEP_TEMPS if temp <= SCAN_TEMPS[0]][::-1]
    above = [temp for temp in SWEEP_TEMPS if temp > SCAN_TEMPS[0]]
    return below, above


def supply_order(vdd):
    below = [value for value in SWEEP_VDDS if value <= vdd + 1e-6][::-1]
    above = [value for value in SWEEP_VDDS if value > vdd + 1e-6]
    return below, above


def write_deck(path, header, netlist, top_text, holds, vdd):
    pins = []
    for bit in range(BITS):
        pins += [f"Ecode{bit} code{bit} 0 supply 0 0", f"Rd{bit} code{bit} D{bit} 1k"]

    hold_lines = []
    for index, (node, bit, _) in enumerate(holds):
        target = f"v(hold{index}) + v(rise{index}) * (v(supply) - v(held))"
        hold_lines += [f"Vhold{index} hold{index} 0 dc 0", f"Vrise{index} rise{index} 0 dc 0"]
        if bit is not None:
            # A steering node has one target for each level of its bit.
            hold_lines.append(f"Von{index} on{index} 0 dc 0")
            target += f" + v(code{bit}) / max(v(supply), 1m) * (v(on{index}) - v(hold{index}))"
        hold_lines.append(f"Bhold{index} {node} 0 i = exp(v(release)) * (v({node}) - ({target}))")

    low = RELEASE_POINTS - 1
    high = 2 * RELEASE_POINTS - 1
    saved = " ".join(SAVED)
    held = " ".join(f"v({node})" for node, _, _ in holds)
    levels = " ".join(f"v(code{bit})" for bit in range(BITS))
    top = "" if re.search(r"^\s*\.subckt\s+vref_top\b", netlist.read_text(), re.I | re.M) else top_text
    colder, warmer = temperature_order()
    lower, higher = supply_order(vdd)

    deck = f"""VREF trim search
.include {header}
.include {netlist}
{top}
* SUPPLY AND CODE PINS
Vsupply supply 0 dc {{vdd}} pwl(0 0 10u {{vdd}})
Rsupply supply VDD 10
{block(pins)}

X1 VDD 0 D0 D1 D2 D3 D4 D5 VREF vref_top
Cload VREF 0 10p

* OPERATING POINT HOLD
Vrelease release 0 dc {RELEASE_STOP:g}
Vheld held 0 dc {{vdd}}
{block(hold_lines)}

.control
set appendwrite
save {saved} {held} {levels}

* POWER-UP AT CODE 0
tran 1u {POWERUP_S:g}
meas tran powerup_iu find i(v.x1.vsense_iu) at={POWERUP_S:g}
meas tran powerup_st find v(x1.st) at={POWERUP_S:g}
meas tran powerup_vref find v(vref) at={POWERUP_S:g}
let last = length(time) - 1
{block(capture(holds, "last"))}

* CODE SCAN
set best_code = {CODES}
set best_slope = 1e9
foreach code {" ".join(str(code) for code in SCAN_ORDER)}
{block(set_code("$code"), 2)}
{block(first_turn_on(holds), 2)}
  dc {RELEASE} temp {SCAN_TEMPS[0]:g} {SCAN_TEMPS[1]:g} {SCAN_TEMPS[1] - SCAN_TEMPS[0]:g}
  wrdata scan.txt {saved}
  let slope = abs(v(vref)[{high}] - v(vref)[{low}])
  if (slope < $best_slope) | ((slope = $best_slope) & ($code < $best_code))
    set best_slope = "$&slope"
    set best_code = $code
{block(remember(holds, low, "best"), 4)}
  end
{block(capture(holds, low), 2)}
end
echo "picked_code = $best_code"

* TEMPERATURE SWEEP AT THE PICKED CODE
{block(set_code("$best_code"))}
{block(restore(holds, "best"))}
{block(chain(holds, "temp", colder))}
{block(restore(holds, "best"))}
{block(chain(holds, "temp", warmer))}

* SUPPLY SWEEP AT THE PICKED CODE
{block(restore(holds, "best"))}
{block(chain(holds, "vsupply", lower[:1]))}
{block(remember(holds, RELEASE_POINTS - 1, "start"))}
{block(proportional(holds, vdd))}
{block(chain(holds, "vsupply", lower[1:]))}
{block(restore(holds, "start"))}
alter vheld dc = {vdd:g}
{block(chain(holds, "vsupply", higher))}
.endc
.end
"""
    path.write_text(deck)


# RESULTS

def released(table, runs):
    """Keep the last, fully released point of each DC run."""
    for column in table.values():
        if column.size != RELEASE_POINTS * runs:
            raise BenchError(f"expected {RELEASE_POINTS * runs} rows, found {column.size}")
    ends = slice(RELEASE_POINTS - 1, None, RELEASE_POINTS)
    if np.any(np.abs(table["release"][ends] - RELEASE_STOP) > 1e-6):
        raise BenchError("a DC run did not end at the released point")
    return {name: column[ends] for name, column in table.items()}


def decode(points):
    levels = np.array([points[f"d{bit}"] for bit in range(BITS)]) > points["supply"] / 2
    return (levels * (2 ** np.arange(BITS))[:, None]).sum(axis=0)


def check_window(points, label):
    inside = True
    for index in range(points["vref"].size):
        iu_na, st, vref = points["iu"][index] * 1e9, points["st"][index], points["vref"][index]
        if not in_window(iu_na, st, vref):
            where = label if points["vref"].size == 1 else f"{label} point {index}"
            print(f"{where} outside the window: iu {iu_na:.2f} nA, st {st:.4f} V, vref {vref:.4f} V")
            inside = False
    return inside


def evaluate(folder, log_text, vdd):
    errors = [line for line in log_text.splitlines() if ERROR_LINE.match(line.strip())]
    if errors:
        raise BenchError("ngspice reported: " + "; ".join(errors[:5]))

    names = ["powerup_iu", "powerup_st", "powerup_vref", "picked_code"]
    measures = read_measures(log_text, require=names, repeats=True)
    for name in names:
        if len(measures[name]) != 1:
            raise BenchError(f"{name} printed {len(measures[name])} times")
    powerup = {"iu": np.array(measures["powerup_iu"]), "st": np.array(measures["powerup_st"]),
               "vref": np.array(measures["powerup_vref"])}
    live = check_window(powerup, "power-up")

    scan = released(read_table(folder / "scan.txt", COLUMNS), CODES * len(SCAN_TEMPS))
    if np.any(np.abs(scan["supply"] - vdd) > 1e-6):
        raise BenchError("the scan did not run at the corner supply")
    if np.any(decode(scan) != np.repeat(SCAN_ORDER, len(SCAN_TEMPS))):
        raise BenchError("the code pins do not follow the scan order")
    live &= check_window(scan, "scan")

    v27 = np.empty(CODES)
    v105 = np.empty(CODES)
    v27[SCAN_ORDER] = scan["vref"][0::2]
    v105[SCAN_ORDER] = scan["vref"][1::2]
    code = int(measures["picked_code"][0])

    colder, warmer = temperature_order()
    sweep = released(read_table(folder / "temp.txt", COLUMNS), SWEEP_TEMPS.size)
    temps = np.array(colder + warmer)
    lower, higher = supply_order(vdd)
    line = released(read_table(folder / "vsupply.txt", COLUMNS), SWEEP_VDDS.size)
    if np.any(np.abs(line["supply"] - np.array(lower + higher)) > 1e-6):
        raise BenchError(f"supply sweep points {line['supply']} are not the planned ones")
    for points, what in ((sweep, "temperature sweep"), (line, "supply sweep")):
        if np.any(decode(points) != code):
            raise BenchError(f"the code pins of the {what} do not hold code {code}")
        live &= check_window(points, what)

    if not live:
        return None
    by_temp = np.argsort(temps)
    by_supply = np.argsort(line["supply"])
    result = trim(v27, v105, temps[by_temp], sweep["vref"][by_temp],
                  line["supply"][by_supply], line["vref"][by_supply])
    if result.code != code:
        raise BenchError(f"ngspice swept code {code}, but the scan gives code {result.code}")
    return {
        "tc_ppm": result.tc_ppm,
        "line_mv_per_v": result.line_mv_per_v,
        "code": code,
        "vref27_v": float(v27[code]),
    }


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    vdd = float(os.environ["SIGNOFF_VDD"])

    top_text = TOP.read_text()
    holds = hold_list(netlist.read_text(), top_text)
    for name in ("scan.txt", "temp.txt", "vsupply.txt"):
        (folder / name).unlink(missing_ok=True)
    deck = folder / "trim.sp"
    write_deck(deck, header, netlist, top_text, holds, vdd)

    log = folder / "trim.log"
    with open(log, "w") as output:
        run = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=output,
                             stderr=subprocess.STDOUT)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"ngspice took {usage.ru_utime + usage.ru_stime:.1f} CPU seconds "
          f"with {len(holds)} nodes held, log in {log}")
    if run.returncode != 0:
        print(f"ngspice exited with {run.returncode}")
        return 1

    try:
        figures = evaluate(folder, log.read_text(), vdd)
    except (BenchError, MeasureError, SpiceOutputError) as error:
        print(f"trim failed: {error}")
        return 1
    if figures is None:
        print("no figure printed, since a point left the window")
        return 1

    print(f"tc_ppm = {figures['tc_ppm']:.6g}")
    print(f"line_mv_per_v = {figures['line_mv_per_v']:.6g}")
    print(f"code = {figures['code']}")
    print(f"vref27_v = {figures['vref27_v']:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
