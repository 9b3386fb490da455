"""Side-by-side cost of the trim run: an older revision's deck and this tree's.

    python3 benches/trim_cost.py OLD_REV [--out DIR]

For each plain corner, `signoff sim` extracts the core and runs this tree's trim
bench; then the trim bench of OLD_REV (taken with git archive) and this tree's
run again, side by side, on that run's own header and netlist. The table gives
each run's ngspice CPU seconds, the picked codes and their figures, and the
largest difference between the two scans' VREF at any code and temperature.
"""
import argparse
import importlib.util
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss_cold", "ff_hot")
FIGURES = ("code", "tc_ppm", "line_mv_per_v", "supply_slope_mv_per_v", "code_centred", "tc_centred_ppm")
TOOK = re.compile(r"ngspice took ([0-9.]+) CPU seconds")


def load_package(tree, name):
    """The vref package of a source tree, imported under its own name."""
    init = tree / "vref" / "__init__.py"
    spec = importlib.util.spec_from_file_location(name, init, submodule_search_locations=[str(init.parent)])
    package = importlib.util.module_from_spec(spec)
    sys.modules[name] = package
    spec.loader.exec_module(package)
    return importlib.import_module(f"{name}.sweep")


def extract(out, corner):
    """Run signoff's own trim at the corner, which leaves its header and netlist."""
    folder = out / f"signoff_{corner}"
    shutil.rmtree(folder, ignore_errors=True)
    subprocess.run(["signoff", "sim", "signoff/vref.toml", "trim", "--corner", corner, "--samples", "0",
                    "--out", str(folder)], cwd=ROOT, check=True, stdout=subprocess.DEVNULL)
    return folder


def run_bench(tree, source, corner, folder):
    """Run a tree's trim bench on the header and netlist of a signoff run.

    ngspice reads the run's .spiceinit from the bench's folder, where it runs.
    """
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    run = source / "spec" / "trim" / corner
    shutil.copy(source / "spice" / ".spiceinit", folder / ".spiceinit")
    vdd = re.search(r"^\.param vdd=([0-9.]+)", (run / "header.spice").read_text(), re.M).group(1)
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=vdd,
                       SIGNOFF_CORNER=corner, SIGNOFF_HEADER=str(run / "header.spice"),
                       SIGNOFF_NETLIST=str(run / "cells.spice"))
    finished = subprocess.run([sys.executable, str(tree / "benches" / "trim.py")], cwd=tree, env=environment,
                              capture_output=True, text=True)
    (folder / "bench.out").write_text(finished.stdout + finished.stderr)
    if finished.returncode != 0:
        raise RuntimeError(f"{tree} trim bench failed at {corner}, see {folder / 'bench.out'}")
    figures = dict(re.findall(r"^(\w+) = (\S+)$", finished.stdout, re.M))
    figures["cpu_s"] = float(TOOK.search(finished.stdout).group(1))
    return figures, float(vdd)


def main():
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("old", help="git revision of the older trim deck")
    parser.add_argument("--out", default="build/trim_cost", help="work folder")
    arguments = parser.parse_args()
    out = (ROOT / arguments.out).resolve()
    out.mkdir(parents=True, exist_ok=True)

    old_tree = out / "old_tree"
    shutil.rmtree(old_tree, ignore_errors=True)
    old_tree.mkdir()
    archive = subprocess.run(["git", "archive", arguments.old, "vref", "benches", "cells", "model"],
                             cwd=ROOT, check=True, capture_output=True).stdout
    subprocess.run(["tar", "-x", "-C", str(old_tree)], input=archive, check=True)
    old_sweep = load_package(old_tree, "vref_old")
    new_sweep = load_package(ROOT, "vref_new")

    # one corner at a time through signoff, then all six benches at once
    sources = {corner: extract(out, corner) for corner in CORNERS}
    jobs = [(tree, source, corner, out / f"{label}_{corner}")
            for corner, source in sources.items() for label, tree in (("old", old_tree), ("new", ROOT))]
    with ThreadPoolExecutor(len(jobs)) as pool:
        results = list(pool.map(lambda job: run_bench(*job), jobs))

    print(f"old deck: {arguments.old}; new deck: this tree; three corners side by side")
    print(f"{'corner':8} {'deck':4} {'CPU s':>6} " + " ".join(f"{name:>12}" for name in FIGURES))
    worst_ratio = 0.0
    for number, corner in enumerate(sources):
        (old, vdd), (new, _) = results[2 * number], results[2 * number + 1]
        for label, figures in (("old", old), ("new", new)):
            print(f"{corner:8} {label:4} {figures['cpu_s']:6.1f} "
                  + " ".join(f"{figures.get(name, '-'):>12}" for name in FIGURES))
        worst_ratio = max(worst_ratio, new["cpu_s"] / old["cpu_s"])
        old_scan, _ = old_sweep.read_scan(out / f"old_{corner}", old_sweep.scan_points(vdd))
        new_scan, _ = new_sweep.read_scan(out / f"new_{corner}", new_sweep.scan_points(vdd))
        difference = np.max(np.abs(new_scan["vref"] - old_scan["vref"]))
        print(f"{corner:8} new/old CPU {new['cpu_s'] / old['cpu_s']:.3f}, largest scan difference "
              f"{difference * 1e6:.2f} uV over {old_scan['vref'].size} code points")
    print(f"largest new/old CPU ratio {worst_ratio:.3f}")


if __name__ == "__main__":
    main()
