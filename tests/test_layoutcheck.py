import os
import random
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CHECK = ROOT / "andros" / "layoutcheck.py"
DRAW = ROOT / "tests" / "cases" / "layoutcheck_cases.py"

ROW = "row at x -3.625..3.625 um, y 0.000..1.000 um: 10 transistors"
SHORT_ROW = "row at x -3.085..3.085 um, y 0.000..1.000 um: 9 transistors"
DUMMIES = "left dummy found (p-tap ring), right dummy found (p-tap ring)"
# ring centre lines of the drawn cases
TOP = "(0.000, 1.915) um"
BOTTOM = "(0.000, -0.575) um"

PASSING = {
    "good": f"{ROW}, ring closed, {DUMMIES}",
    "gap_026": f"{ROW}, ring closed, {DUMMIES}",
    "gap_027": f"{ROW}, ring closed, {DUMMIES}",
    "double_ring": f"{ROW}, ring closed, {DUMMIES}",
    "pfet": f"{ROW}, ring closed, left dummy found (n-tap ring), right dummy found (n-tap ring)",
}

FAILING = {
    "gap_028": f"{ROW}, ring open, gap 0.280 um at {TOP}, {DUMMIES}",
    "gaps_top_wider": f"{ROW}, ring open, gap 0.320 um at {TOP}",
    "gaps_bottom_wider": f"{ROW}, ring open, gap 0.320 um at {BOTTOM}",
    "no_ring": f"{ROW}, no ring, left dummy missing (no ring), right dummy missing (no ring)",
    "no_left_dummy": f"{SHORT_ROW}, ring closed, left dummy missing (gate, left diffusion, right diffusion "
                     "off the p-tap ring), right dummy found (p-tap ring)",
    "no_right_dummy": f"{SHORT_ROW}, ring closed, left dummy found (p-tap ring), right dummy missing "
                      "(gate, left diffusion, right diffusion off the p-tap ring)",
    "gate_untied": f"{ROW}, ring closed, left dummy missing (gate off the p-tap ring), "
                   "right dummy found (p-tap ring)",
    "pfet_tied_outer": f"{ROW}, ring closed, left dummy missing (gate, left diffusion, right diffusion "
                       "off the n-tap ring)",
    "no_transistor": "cell no_transistor has no transistor (no poly over diff)",
    "no_cell": "it has no top cell",
}


@pytest.fixture(scope="session")
def klayout_python():
    python = os.environ.get("PYTHON_EXE")
    if not python:
        pytest.fail("PYTHON_EXE is not set, so the layout check cannot run")
    try:
        result = subprocess.run([python, "-c", "import klayout.db"], capture_output=True, text=True, timeout=120)
    except OSError as error:
        pytest.fail(f"PYTHON_EXE={python} cannot be run: {error}")
    if result.returncode != 0:
        pytest.fail(f"{python} has no klayout module: {result.stderr.strip()}")
    return python


@pytest.fixture(scope="session")
def cases(klayout_python, tmp_path_factory):
    folder = tmp_path_factory.mktemp("layoutcheck_cases")
    result = subprocess.run([klayout_python, str(DRAW), str(folder)],
                            capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stderr
    return folder


def check(python, *paths):
    result = subprocess.run([python, str(CHECK), *map(str, paths)], capture_output=True, text=True, timeout=300)
    return result.returncode, result.stdout.splitlines()


@pytest.mark.parametrize("name", sorted(PASSING))
def test_case_passes(klayout_python, cases, name):
    code, lines = check(klayout_python, cases / f"{name}.gds")
    assert lines == [f"{name} {PASSING[name]}", "layout check PASSED"]
    assert code == 0


@pytest.mark.parametrize("name", sorted(FAILING))
def test_case_fails(klayout_python, cases, name):
    code, lines = check(klayout_python, cases / f"{name}.gds")
    assert code == 1
    assert any(FAILING[name] in line for line in lines[:-1]), lines
    assert lines[-1].startswith("layout check FAILED: ")


def test_missing_gds_fails(klayout_python, tmp_path):
    code, lines = check(klayout_python, tmp_path / "absent.gds")
    assert code == 1
    assert lines[-1] == f"layout check FAILED: {tmp_path / 'absent.gds'}: the file does not exist"


@pytest.mark.parametrize("header, message", [
    (b"", "it is not a GDS file"),
    (b"\x00\x06\x00\x02", "it cannot be read"),
])
def test_garbled_gds_fails(klayout_python, tmp_path, header, message):
    path = tmp_path / "garbled.gds"
    path.write_bytes(header + random.Random(11).randbytes(4096))
    code, lines = check(klayout_python, path)
    assert code == 1
    assert lines[-1].startswith(f"layout check FAILED: {path}: {message}")


@pytest.mark.parametrize("order", [("good", "no_ring"), ("no_ring", "good")])
def test_one_failing_file_fails_the_run(klayout_python, cases, order):
    code, lines = check(klayout_python, *(cases / f"{name}.gds" for name in order))
    assert code == 1
    assert lines[-1].startswith("layout check FAILED: no_ring row")


def test_no_argument_fails(klayout_python):
    code, lines = check(klayout_python)
    assert code == 2
    assert lines == ["layout check FAILED: no GDS file given"]


@pytest.fixture(scope="module", params=["gyrator_ngd", "gyrator_tee"])
def gyrator(request, tmp_path_factory):
    cell = request.param
    folder = tmp_path_factory.mktemp(cell)
    gds = folder / f"{cell}.gds"
    # run in the temporary folder, because the drawing writes its Tcl to build/ below the working folder
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    result = subprocess.run([sys.executable, "-m", "andros.layout", str(ROOT / "cells" / f"{cell}.spice"), str(gds)],
                            cwd=folder, env=environment, capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stdout + result.stderr
    return cell, gds


def test_gyrator_passes(klayout_python, gyrator):
    cell, gds = gyrator
    code, lines = check(klayout_python, gds)
    assert lines[-1] == "layout check PASSED"
    assert code == 0
    rows = lines[:-1]
    assert len(rows) == 3
    assert all(line.startswith(f"{cell} row at ") and ", ring closed, " in line for line in rows)
    assert sum("dummy found (p-tap ring)" in line for line in rows) == 2
    assert "left dummy found (n-tap ring), right dummy found (n-tap ring)" in rows[-1]
