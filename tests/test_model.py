import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from vref import fit
from vref.spice import read_table

ROOT = Path(__file__).resolve().parent.parent
CODES = np.arange(fit.CODES)

# Terms whose every code differs, so that a pin read at the wrong weight shows
TERMS = fit.Terms(vdd=3.3, v27=0.6 + 0.01 * CODES, tc1=(-0.8 + 0.03 * CODES) * 1e-3,
                  tc2=(-1.4 + 0.01 * CODES) * 1e-6, line=(1.5 + 0.1 * CODES) * 1e-3,
                  idd=14.3e-6, rout=26.7, corner="test")


def run_model(tmp_path, pins, lines):
    """Compile model/vref.va and run it on one set of code pin levels."""
    for tool in ("openvaf", "ngspice"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on the PATH")
    osdi = tmp_path / "vref.osdi"
    compiled = subprocess.run(["openvaf", str(ROOT / "model" / "vref.va"), "-o", str(osdi)],
                              capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stderr

    sources = "\n".join(f"Vd{bit} D{bit} 0 dc {level:g}" for bit, level in enumerate(pins))
    deck = tmp_path / "model.sp"
    deck.write_text(f"""VREF model check
{fit.model_card(TERMS)}
Vsupply VDD 0 dc 3.3
{sources}
N1 VDD 0 D0 D1 D2 D3 D4 D5 VREF vref_model
Iload 0 VREF dc 0

.control
pre_osdi {osdi}
{lines}
.endc
.end
""")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    assert "error" not in done.stdout.lower(), done.stdout


def test_temperature_terms_of_one_code(tmp_path):
    # code 37 = 100101
    run_model(tmp_path, [3.3, 0, 3.3, 0, 0, 3.3],
              "dc temp -40 105 5\nwrdata temp.txt v(vref)")
    table = read_table(tmp_path / "temp.txt", ["temp", "vref"])
    assert table["vref"] == pytest.approx(TERMS.vref(37, table["temp"]), abs=1e-7)


def test_supply_term_and_current(tmp_path):
    run_model(tmp_path, [0, 3.3, 0, 0, 3.3, 0],
              "dc vsupply 2.7 3.6 0.3\nwrdata supply.txt v(vref) i(vsupply)")
    table = read_table(tmp_path / "supply.txt", ["vdd", "vref", "current"])
    # code 18, and the pins stay where they are while the supply moves
    assert table["vref"] == pytest.approx(TERMS.vref(18, 27.0, table["vdd"]), abs=1e-7)
    assert -table["current"] == pytest.approx(np.full(4, 14.3e-6), rel=1e-6)


def test_pins_switch_at_half_the_supply(tmp_path):
    # 1.7 V reads as 1 and 1.6 V as 0 on a 3.3 V supply: code 1 + 4 = 5
    run_model(tmp_path, [1.7, 1.6, 1.7, 1.6, 0, 0], "op\nwrdata point.txt v(vref)")
    table = read_table(tmp_path / "point.txt", ["point", "vref"])
    assert table["vref"][0] == pytest.approx(TERMS.v27[5], abs=1e-7)


def test_output_resistance(tmp_path):
    run_model(tmp_path, [0] * 6, "dc iload 0 10u 10u\nwrdata load.txt v(vref)")
    table = read_table(tmp_path / "load.txt", ["current", "vref"])
    assert table["vref"][1] - table["vref"][0] == pytest.approx(10e-6 * 26.7, rel=1e-6)
