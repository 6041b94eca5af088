# ==============================================================================
# tests/test_checks_centroid.py        common-centroid check on tia and small rows
# ==============================================================================

import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from check_layouts import ABBA, draw_tia, edited, moved, shapes, synthetic
from wenrix.checks import centroid

ROOT = Path(__file__).resolve().parents[1]

# finger indices of the synthetic rows
FIRST_MAIN = 1
MAINS = (1, 2, 7, 8)


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    return draw_tia(tmp_path_factory.mktemp("tia"))


def run(capsys, path, cell="tia"):
    code = centroid.main([str(path), "--cell", cell])
    return code, capsys.readouterr().out


def rows(output):
    return {line.split()[0]: line.split() for line in output.splitlines()
            if line.split() and line.split()[0] in ("NMOS", "PMOS")}


def largest(output):
    line = next(line for line in output.splitlines() if line.startswith("largest difference:"))
    return line.removeprefix("largest difference: ")


def each_moved(plan, indices, dx=0, dy=0):
    for index in indices:
        plan = moved(plan, index, dx, dy)
    return plan


# ------------------------------------------------------------------------------
# Drawn tia
# ------------------------------------------------------------------------------

def test_intact_layout_passes(capsys, drawn):
    code, output = run(capsys, drawn)
    assert code == 0, output
    assert output.splitlines()[-1] == "common-centroid check PASS: 2 pairs"
    table = rows(output)
    assert table["NMOS"][1] == "4/4/2"
    assert table["PMOS"][1] == "8/8/2"
    for pair in ("NMOS", "PMOS"):
        assert table[pair][6:8] == ["0.00", "0.00"]
        assert table[pair][8:] == ["dummy,", "dummy"]


def test_runs_as_a_module(drawn):
    result = subprocess.run([sys.executable, "-m", "wenrix.checks.centroid", str(drawn)], cwd=ROOT,
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "PASS" in result.stdout


def main_fingers(layout):
    """Poly fingers of the NMOS pair that reach down to the IN bar."""
    poly = shapes(layout, "pair_nfet", "poly")
    lowest = min(shape.box.bottom for shape in poly.each())
    return [shape for shape in poly.each() if shape.box.bottom == lowest and shape.box.height() > shape.box.width()]


@pytest.mark.parametrize("count, code, shift", [(1, 0, "1.25"), (4, 1, "5.00")])
def test_moved_main_fingers_of_the_drawn_nmos_pair(capsys, drawn, tmp_path, count, code, shift):
    def move(layout):
        fingers = main_fingers(layout)
        assert len(fingers) == 4
        for shape in fingers[:count]:
            shape.transform(db.Trans(5, 0))

    result, output = run(capsys, edited(drawn, tmp_path / "moved.gds", move))
    assert result == code, output
    assert largest(output) == f"{shift} nm, NMOS x"


def test_missing_end_dummy_of_the_drawn_pmos_pair_fails(capsys, drawn, tmp_path):
    def remove(layout):
        poly = shapes(layout, "pair_pfet", "poly")
        diff = db.Region(shapes(layout, "pair_pfet", "diff"))
        gates = sorted((db.Region(poly) & diff).each(), key=lambda gate: gate.bbox().left)
        for shape in [shape for shape in poly.each() if shape.box.overlaps(gates[0].bbox())]:
            poly.erase(shape)

    code, output = run(capsys, edited(drawn, tmp_path / "dummy.gds", remove))
    assert code == 1
    assert "FAIL: the first gate of the PMOS row is not a dummy on VDDA" in output
    assert rows(output)["PMOS"][1] == "8/8/1"


# ------------------------------------------------------------------------------
# Synthetic rows, one grid step around the limit
# ------------------------------------------------------------------------------

def test_synthetic_rows_pass(capsys, tmp_path):
    code, output = run(capsys, synthetic(tmp_path / "rows.gds"))
    assert code == 0, output


@pytest.mark.parametrize("dx, dy, code, text", [
    (15, 0, 0, "3.75 nm, NMOS x"),
    (20, 0, 1, "5.00 nm, NMOS x"),
    (0, 15, 0, "3.75 nm, NMOS y"),
    (0, 20, 1, "5.00 nm, NMOS y"),
])
def test_one_main_finger_moved(capsys, tmp_path, dx, dy, code, text):
    plan = moved(ABBA, FIRST_MAIN, dx, dy)
    result, output = run(capsys, synthetic(tmp_path / "rows.gds", nmos=plan))
    assert result == code, output
    assert largest(output) == text
    if code:
        axis = "x" if dx else "y"
        assert f"FAIL: the NMOS pair's replica centroid is -5.00 nm from the main one in {axis}" in output


@pytest.mark.parametrize("dx, dy", [(5, 0), (0, 5), (0, -5)])
def test_every_main_finger_one_grid_step_off_fails(capsys, tmp_path, dx, dy):
    plan = each_moved(ABBA, MAINS, dx, dy)
    code, output = run(capsys, synthetic(tmp_path / "rows.gds", pmos=plan))
    assert code == 1
    assert largest(output) == f"5.00 nm, PMOS {'x' if dx else 'y'}"


@pytest.mark.parametrize("nmos, pmos, text", [
    (moved(ABBA, FIRST_MAIN, dx=5), each_moved(ABBA, (1, 2), dy=5), "2.50 nm, PMOS y"),
    (each_moved(ABBA, (1, 2), dy=5), moved(ABBA, FIRST_MAIN, dx=5), "2.50 nm, NMOS y"),
])
def test_largest_difference_names_its_pair_and_axis(capsys, tmp_path, nmos, pmos, text):
    code, output = run(capsys, synthetic(tmp_path / "rows.gds", nmos=nmos, pmos=pmos))
    assert code == 0, output
    assert largest(output) == text


@pytest.mark.parametrize("plan, side", [(ABBA[1:], "first"), (ABBA[:-1], "last")])
def test_missing_end_dummy_fails(capsys, tmp_path, plan, side):
    code, output = run(capsys, synthetic(tmp_path / "rows.gds", nmos=plan))
    assert code == 1
    assert f"FAIL: the {side} gate of the NMOS row is not a dummy on VSS" in output


def test_second_replica_net_fails(capsys, tmp_path):
    plan = [("S", 0, 0), ("A", 0, 0), ("B", 0, 0), ("C", 0, 0), ("A", 0, 0), ("S", 0, 0)]
    code, output = run(capsys, synthetic(tmp_path / "rows.gds", nmos=plan))
    assert code == 2
    assert output.strip() == ("common-centroid check FAIL: the NMOS pair has gates on 2 nets besides "
                              "IN and VSS, not one replica net")


# ------------------------------------------------------------------------------
# Inputs that cannot be judged
# ------------------------------------------------------------------------------
# Missing and garbled files are in tests/test_checks_inputs.py.

@pytest.mark.parametrize("missing", ["nmos", "pmos"])
def test_missing_pair_fails(capsys, tmp_path, missing):
    path = synthetic(tmp_path / "rows.gds", **{missing: None})
    code, output = run(capsys, path)
    assert code == 2
    assert f"no {missing.upper()} pair" in output
