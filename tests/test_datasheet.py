import numpy as np
import pytest

from vref import datasheet, fit

CORNERS = datasheet.CORNERS


def make_run(folder, order=1):
    """A run folder with two values a corner for every figure, listed in the given order."""
    spec = folder / "spec"
    spec.mkdir(parents=True)
    rows = ["row,where,value,unit,netlist"]
    for _, _, _, _, source, _ in datasheet.ROWS:
        kind, _, name = source.partition(":")
        if kind == "row":
            places = [(corner, 1.0 + index) for index, corner in enumerate(CORNERS)][::order]
            rows += [f"{name},{where},{value},x,schematic" for where, value in places]
    (spec / "values.csv").write_text("\n".join(rows) + "\n")

    logged = {}
    for _, _, _, _, source, _ in datasheet.ROWS:
        kind, _, name = source.partition(":")
        if kind == "log":
            bench, figure = name.split(".")
            logged.setdefault(bench, []).append(figure)
    for bench, names in logged.items():
        for index, corner in enumerate(CORNERS):
            run = spec / bench / corner
            run.mkdir(parents=True)
            lines = [f"{name} = {10.0 * (index + 1)}" for name in names]
            (run / "command.log").write_text("Doing analysis at TEMP = 27.0\n" + "\n".join(lines) + "\n")

    for index, corner in enumerate(CORNERS):
        codes = np.arange(fit.CODES)
        terms = fit.Terms(vdd=3.3, v27=0.6 + 0.01 * codes + 0.1 * index, tc1=codes * 0.0, tc2=codes * 0.0,
                          line=codes * 0.0, idd=14e-6, rout=27.0, corner=corner)
        (spec / "model" / corner).mkdir(parents=True, exist_ok=True)
        fit.write_terms(spec / "model" / corner / "terms.csv", terms)


def characteristics(text):
    lines = text.split(datasheet.BEGIN)[1].split(datasheet.END)[0].strip().splitlines()
    return {line.split(" | ")[0].lstrip("| "): line.split(" | ") for line in lines if line.startswith("| ")}


@pytest.mark.parametrize("order", [1, -1])
def test_minimum_typical_and_maximum(tmp_path, order):
    make_run(tmp_path / "run", order)
    document = tmp_path / "datasheet.md"
    document.write_text(f"# VREF\n\n{datasheet.BEGIN}\nold\n{datasheet.END}\n\nTrim procedure.\n")
    assert datasheet.main([str(tmp_path / "run"), "--run", "a test run", "--document", str(document)]) == 0

    text = document.read_text()
    assert "Figures from a test run." in text and "old" not in text and "Trim procedure." in text
    table = characteristics(text)
    # rows give 1, 2 and 3 at tt, ss_cold and ff_hot; logs 10, 20 and 30
    assert table["TC after trim, box method"][2:5] == ["1.0", "1.0", "3.0"]
    assert table["Buffer unity-gain frequency"][2:5] == ["10", "10", "30"]
    assert table["Output voltage at code 63"][2:5] == ["1.2300", "1.2300", "1.4300"]


def test_missing_run_fails(tmp_path, capsys):
    document = tmp_path / "datasheet.md"
    document.write_text(f"{datasheet.BEGIN}\n{datasheet.END}\n")
    assert datasheet.main([str(tmp_path / "absent"), "--run", "x", "--document", str(document)]) == 2
    assert "cannot be read" in capsys.readouterr().err


@pytest.mark.parametrize("damaged", ["values", "document", "no document"])
def test_file_that_is_not_text_fails_in_one_line(tmp_path, capsys, damaged):
    make_run(tmp_path / "run")
    document = tmp_path / "datasheet.md"
    document.write_text(f"{datasheet.BEGIN}\n{datasheet.END}\n")
    if damaged == "values":
        (tmp_path / "run" / "spec" / "values.csv").write_bytes("row,where,value\n".encode("utf-16"))
    elif damaged == "document":
        document.write_bytes(f"{datasheet.BEGIN}\n25 \u00b0C\n{datasheet.END}\n".encode("cp1252"))
    else:
        document.unlink()
    assert datasheet.main([str(tmp_path / "run"), "--run", "x", "--document", str(document)]) == 2
    lines = capsys.readouterr().err.strip().splitlines()
    assert len(lines) == 1 and ("not UTF-8 text" in lines[0] or "cannot be read" in lines[0])


def test_missing_figure_fails(tmp_path):
    make_run(tmp_path / "run")
    (tmp_path / "run" / "spec" / "loop" / "ff_hot" / "command.log").write_text("pm_deg = 70\n")
    with pytest.raises(datasheet.DatasheetError, match="ugf_khz"):
        datasheet.table(tmp_path / "run")


def test_runs_at_two_temperatures(tmp_path):
    make_run(tmp_path / "run")
    for index, corner in enumerate(CORNERS):
        plain = tmp_path / "run" / "spec" / "startup_fast" / corner
        names = [line.split(" = ")[0] for line in (plain / "command.log").read_text().splitlines() if " = " in line]
        for temp, scale in (("-40", 1.0), ("105", 2.0)):
            run = plain.parent / f"{corner}_temp_{temp}"
            run.mkdir()
            (run / "run.log").write_text("".join(f"{name} = {10.0 * (index + 1) * scale}\n" for name in names))
        (plain / "command.log").unlink()
        plain.rmdir()
    table = characteristics_of(tmp_path)
    # tt 10 and 20, ss_cold 20 and 40, ff_hot 30 and 60; the typical figure is the median at tt
    assert table["Peak of VREF at power-up, code 63"][2:5] == ["10.000", "15.000", "60.000"]


def test_missing_temperature_run_fails(tmp_path):
    make_run(tmp_path / "run")
    plain = tmp_path / "run" / "spec" / "startup_fast" / "ss_cold"
    (plain / "command.log").unlink()
    plain.rmdir()
    with pytest.raises(datasheet.DatasheetError, match="no run of the startup_fast bench"):
        datasheet.table(tmp_path / "run")


def characteristics_of(folder):
    document = folder / "datasheet.md"
    document.write_text(f"{datasheet.BEGIN}\n{datasheet.END}\n")
    assert datasheet.main([str(folder / "run"), "--run", "x", "--document", str(document)]) == 0
    return characteristics(document.read_text())


def test_document_needs_one_block(tmp_path):
    make_run(tmp_path / "run")
    document = tmp_path / "datasheet.md"
    document.write_text("no markers\n")
    assert datasheet.main([str(tmp_path / "run"), "--run", "x", "--document", str(document)]) == 2
