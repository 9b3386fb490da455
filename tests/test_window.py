import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from vref import window

ROOT = Path(__file__).resolve().parent.parent
POST = ROOT / "benches" / "correction_window.py"

TABLE = """# a made-up law for the tests
process,temp_c,ratio
tt,-40,0.5
tt,27,1.0
tt,105,1.7
ss,-40,0.4
ss,105,1.6
ff,-40,0.6
ff,105,1.8
"""


def law_file(tmp_path, text=TABLE):
    path = tmp_path / "window.csv"
    path.write_text(text)
    return path


def test_law_interpolates_in_temperature(tmp_path):
    law = window.read_law("tt", law_file(tmp_path))
    assert law.expected(27) == pytest.approx(1.0)
    assert law.expected(66) == pytest.approx(1.35)
    assert law.expected(-6.5) == pytest.approx(0.75)
    assert window.read_law("ss", law_file(tmp_path)).expected(-40) == pytest.approx(0.4)
    # carried on in a straight line a few degrees past either end, and no further
    assert law.expected(106) == pytest.approx(1.7 + 0.7 / 78)
    assert law.expected(-44) == pytest.approx(0.5 - 0.5 / 67 * 4)
    for temp in (111, -46):
        with pytest.raises(window.WindowFileError):
            law.expected(temp)


@pytest.mark.parametrize("ratio, inside", [(1.0, True), (0.71, True), (1.29, True), (0.69, False),
                                           (1.31, False), (0.0, False), (0.5, False), (2.0, False),
                                           (float("nan"), False)])
def test_window_is_thirty_percent_either_way(tmp_path, ratio, inside):
    law = window.read_law("tt", law_file(tmp_path))
    assert (law.problem(ratio, 27.0) is None) == inside
    # the same share of a colder plain ratio
    assert (law.problem(ratio * 0.5, -40.0) is None) == inside


@pytest.mark.parametrize("damage", ["process", "ratio", "negative", "garbled", "one", "order", "columns",
                                    "cut"])
def test_garbled_law_is_refused(tmp_path, damage):
    text = {
        "process": TABLE.replace("ff,-40", "fs,-40"),
        "ratio": TABLE.replace("tt,27,1.0", "tt,27,0"),
        "negative": TABLE.replace("tt,27,1.0", "tt,27,-1.0"),
        "garbled": TABLE.replace("tt,27,1.0", "tt,27,one"),
        "one": TABLE.replace("ss,105,1.6\n", ""),
        "order": TABLE.replace("tt,27,1.0", "tt,127,1.0"),
        "columns": TABLE.replace("process,temp_c,ratio", "process,temp,ratio"),
        "cut": TABLE.rstrip("\n"),
    }[damage]
    with pytest.raises(window.WindowFileError):
        window.read_law("tt" if damage != "one" else "ss", law_file(tmp_path, text))


def test_missing_or_unknown_law_is_refused(tmp_path):
    with pytest.raises(window.WindowFileError):
        window.read_law("tt", tmp_path / "missing.csv")
    with pytest.raises(window.WindowFileError):
        window.read_law("sf", law_file(tmp_path))
    binary = tmp_path / "binary.csv"
    binary.write_bytes(b"\xff\xfe" + TABLE.encode("utf-16-le"))
    with pytest.raises(window.WindowFileError):
        window.read_law("tt", binary)


def test_committed_law_covers_every_process_and_the_range():
    for process in window.PROCESSES:
        law = window.read_law(process)
        assert law.temps[0] <= -40 and law.temps[-1] >= 105
        assert law.expected(-40) < law.expected(27) < law.expected(105)


def run_folder(tmp_path, process, temps, ratios):
    folder = tmp_path / process
    folder.mkdir()
    iu = np.full(len(temps), 1.2e-7)
    window.write_run_table(folder, process, temps, iu, iu * np.asarray(ratios))
    return folder


def test_plain_runs_make_the_law(tmp_path):
    folders = [run_folder(tmp_path, process, [105.0, 27.0, -40.0], [1.7 * scale, scale, 0.5 * scale])
               for process, scale in (("ff", 1.05), ("tt", 1.0), ("ss", 0.9))]
    out = tmp_path / "law.csv"
    assert window.main([str(folder) for folder in folders] + ["--out", str(out), "--note", "made here"]) == 0
    law = window.read_law("ss", out)
    assert list(law.temps) == [-40.0, 27.0, 105.0]
    assert law.expected(27) == pytest.approx(0.9)
    assert out.read_text().startswith("# made here\n")


def test_plain_runs_need_each_process_once(tmp_path, capsys):
    tt = run_folder(tmp_path, "tt", [27.0, 105.0], [1.0, 1.7])
    ss = run_folder(tmp_path, "ss", [27.0, 105.0], [0.9, 1.6])
    out = tmp_path / "law.csv"
    assert window.main([str(tt), str(ss), "--out", str(out)]) == 2
    assert window.main([str(tt), str(tt), str(ss), "--out", str(out)]) == 2
    assert not out.exists()
    lines = capsys.readouterr().err.strip().splitlines()
    assert len(lines) == 2 and all(line.startswith("vref.window: ") for line in lines)


def test_garbled_run_table_is_refused(tmp_path, capsys):
    folders = [run_folder(tmp_path, process, [27.0, 105.0], [1.0, 1.7]) for process in window.PROCESSES]
    table = folders[0] / window.RUN_TABLE
    table.write_text(table.read_text().replace("1.7", "nan"))
    out = tmp_path / "law.csv"
    assert window.main([str(folder) for folder in folders] + ["--out", str(out)]) == 2
    assert not out.exists()
    lines = capsys.readouterr().err.strip().splitlines()
    assert len(lines) == 1 and "positive ratio" in lines[0]


# POST SCRIPT

def post(tmp_path, log, process="tt", temp="27"):
    folder = tmp_path / "run"
    folder.mkdir(exist_ok=True)
    (folder / "run.log").write_text(log)
    env = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_PROCESS=process, SIGNOFF_TEMP=temp)
    return subprocess.run([sys.executable, str(POST)], env=env, capture_output=True, text=True, cwd=ROOT)


def test_post_passes_a_healthy_run(tmp_path):
    finished = post(tmp_path, "noise\ncorrection ratio 1.02\ncorrection ratio 0.98\n")
    assert finished.returncode == 0, finished.stdout
    finished = post(tmp_path, "correction ratio 0.5 at -40 C\ncorrection ratio 1.7 at 105 C\n", temp="-40")
    assert finished.returncode == 0, finished.stdout


@pytest.mark.parametrize("log", ["no ratio here\n", "correction ratio 0\n", "correction ratio 0.5\n",
                                 "correction ratio 1.02\ncorrection ratio nan\n",
                                 "correction ratio 1.0 at 105 C\n", "correction ratio 1.0 at 200 C\n"])
def test_post_fails_a_dead_half_or_missing_correction(tmp_path, log):
    finished = post(tmp_path, log)
    assert finished.returncode == 1
    assert "Traceback" not in finished.stdout + finished.stderr


def test_post_reads_the_run_temperature(tmp_path):
    # the plain tt ratio is 0.5 at -40 C, so 1.0 is double it there
    assert post(tmp_path, "correction ratio 1.0\n", temp="-40").returncode == 1
    assert post(tmp_path, "correction ratio 0.5\n", temp="-40").returncode == 0
