# ==============================================================================
# tests/test_checks_rings.py        guard-ring check on the drawn tia and copies
# ==============================================================================

import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from check_layouts import draw_tia, edited, ring_side, shapes
from wenrix.checks import rings

ROOT = Path(__file__).resolve().parents[1]
NMOS_RING = "core_nfet_guard"
PMOS_RING = "core_pfet_guard"


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    return draw_tia(tmp_path_factory.mktemp("tia"))


def run(capsys, path, cell="tia"):
    code = rings.main([str(path), "--cell", cell])
    return code, capsys.readouterr().out


def rows(output):
    """{pair: printed cells} of the measurement table."""
    return {line.split()[0]: line.split() for line in output.splitlines()
            if line.split() and line.split()[0] in ("NMOS", "PMOS")}


# ------------------------------------------------------------------------------
# Intact layout
# ------------------------------------------------------------------------------

def test_intact_layout_passes(capsys, drawn):
    code, output = run(capsys, drawn)
    assert code == 0, output
    assert output.splitlines()[-1].startswith("guard-ring check PASS")
    table = rows(output)
    assert table["NMOS"][1:4] == ["closed", "p+", "VSS"]
    assert table["PMOS"][1:3] == ["closed", "n+"]
    assert "VDDA" in table["PMOS"][3].split(",")
    assert table["NMOS"][-1] == table["PMOS"][-1] == "0.290"


def test_runs_as_a_module(drawn):
    result = subprocess.run([sys.executable, "-m", "wenrix.checks.rings", str(drawn)], cwd=ROOT,
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "PASS" in result.stdout


# ------------------------------------------------------------------------------
# Gaps and notches
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("ring, side, message", [
    (NMOS_RING, "bottom", "no closed p+ ring on VSS around the NMOS pair"),
    (PMOS_RING, "top", "no closed n+ ring on VDDA around the PMOS pair"),
])
def test_gap_of_one_grid_step_fails(capsys, drawn, tmp_path, ring, side, message):
    path = edited(drawn, tmp_path / "gap.gds", lambda layout: ring_side(layout, ring, side, 5, 400))
    code, output = run(capsys, path)
    assert code == 1
    assert f"FAIL: {message}" in output
    assert output.splitlines()[-1] == "guard-ring check FAIL: 1 of 2 pairs"


def test_notch_one_grid_step_short_of_a_gap_passes(capsys, drawn, tmp_path):
    path = edited(drawn, tmp_path / "notch.gds", lambda layout: ring_side(layout, NMOS_RING, "bottom", 5, 285))
    code, output = run(capsys, path)
    assert code == 0, output
    assert rows(output)["NMOS"][-1] == "0.005"


@pytest.mark.parametrize("bottom, top", [(10, 20), (20, 10)])
def test_least_width_is_the_narrower_side_in_either_order(capsys, drawn, tmp_path, bottom, top):
    def notch(layout):
        ring_side(layout, NMOS_RING, "bottom", 200, bottom)
        ring_side(layout, NMOS_RING, "top", 200, top)

    code, output = run(capsys, edited(drawn, tmp_path / "notches.gds", notch))
    assert code == 0, output
    assert rows(output)["NMOS"][-1] == "0.270"


def test_ring_of_the_wrong_tap_type_fails(capsys, drawn, tmp_path):
    def swap(layout):
        implant = shapes(layout, NMOS_RING, "psdm")
        shapes(layout, NMOS_RING, "nsdm").insert(implant)
        implant.clear()

    code, output = run(capsys, edited(drawn, tmp_path / "swapped.gds", swap))
    assert code == 1
    assert "FAIL: no closed p+ ring on VSS around the NMOS pair" in output
    assert rows(output)["NMOS"][1] == "none"


# ------------------------------------------------------------------------------
# Inputs that cannot be judged
# ------------------------------------------------------------------------------
# Missing and garbled files are in tests/test_checks_inputs.py.

def test_layout_without_a_pair_fails(capsys, drawn):
    code, output = run(capsys, drawn, cell="tia_rail")
    assert code == 2
    assert output.strip() == "guard-ring check FAIL: no NMOS pair (diffusion crossed by a gate on IN) in tia_rail"


def test_empty_cell_fails(capsys, tmp_path):
    layout = db.Layout()
    layout.create_cell("tia")
    path = tmp_path / "empty.gds"
    layout.write(str(path))
    code, output = run(capsys, path)
    assert code == 2
    assert "no NMOS pair" in output
