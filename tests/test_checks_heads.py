# ==============================================================================
# tests/test_checks_heads.py        resistor-head check on tia and small resistors
# ==============================================================================

import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from check_layouts import draw_tia, edited, shapes
from wenrix.checks import heads
from wenrix.layout import passive
from wenrix.layout.tech import LAYERS, new_layout

ROOT = Path(__file__).resolve().parents[1]

# R_F3 of each feedback half in the drawn tia: body 1.41 by 6.8 um centred at
# (+-10.965, 16.5) um, heads 2.08 um long
RF3_RIGHT = "(10.965, 16.500)"
RF3_LEFT = "(-10.965, 16.500)"
RF3_TOP_RIGHT = db.Box(10260, 19900, 11670, 21980)
RF3_TOP_LEFT = db.Box(-11670, 19900, -10260, 21980)


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    return draw_tia(tmp_path_factory.mktemp("tia"))


def run(capsys, path, cell="tia"):
    code = heads.main([str(path), "--cell", cell])
    return code, capsys.readouterr().out


def rows(output):
    """{position: printed cells after it} of the measurement table."""
    table = {}
    for line in output.splitlines():
        if line.startswith("("):
            position, rest = line.split(")", 1)
            table[position + ")"] = rest.split()
    return table


def fewest(output):
    line = next(line for line in output.splitlines() if line.startswith("fewest slots:"))
    return line.removeprefix("fewest slots: ")


# ------------------------------------------------------------------------------
# Edited copies of the drawn tia
# ------------------------------------------------------------------------------

def slots_in(layout, box):
    """Flat licon shapes of tia inside box, left to right."""
    layout.cell("tia").flatten(True)
    found = [shape for shape in shapes(layout, "tia", "licon").each() if shape.box.inside(box)]
    return sorted(found, key=lambda shape: shape.box.left)


def removed(box, which=(0, 1)):
    def edit(layout):
        found = slots_in(layout, box)
        assert len(found) == 2
        for index in which:
            shapes(layout, "tia", "licon").erase(found[index])
    return edit


def reshaped(box, change):
    """Replaces the first slot in box by change(slot box)."""
    def edit(layout):
        slot = slots_in(layout, box)[0]
        shapes(layout, "tia", "licon").replace(slot, change(slot.box))
    return edit


# ------------------------------------------------------------------------------
# Synthetic resistors
# ------------------------------------------------------------------------------

def resistors(path, widths=(1.41,), turned=False, cell_name="tia"):
    """One res_high_po of 2 um for each width, 10 um apart, written to path."""
    layout = new_layout()
    top = layout.create_cell(cell_name)
    for index, width in enumerate(widths):
        cell, _ = passive.res_high_po(layout, 2.0, width)
        rotation = db.Trans.R90 if turned else db.Trans.R0
        top.insert(db.CellInstArray(cell.cell_index(), db.Trans(rotation, 10000 * index, 0)))
    layout.write(str(path))
    return path


def bare(path, poly, markers, implant=True):
    """One poly box with polyres markers and, if implant, rpm over it all."""
    layout = new_layout()
    cell = layout.create_cell("tia")
    cell.shapes(layout.layer(*LAYERS["poly"])).insert(poly)
    for marker in markers:
        cell.shapes(layout.layer(*LAYERS["polyres"])).insert(marker)
    if implant:
        cell.shapes(layout.layer(*LAYERS["rpm"])).insert(poly.enlarged(200, 200))
    layout.write(str(path))
    return path


# ------------------------------------------------------------------------------
# Drawn tia
# ------------------------------------------------------------------------------

def test_intact_layout_passes(capsys, drawn):
    code, output = run(capsys, drawn)
    assert code == 0, output
    assert output.splitlines()[-1] == "resistor-head check PASS: 16 resistors, 32 heads, each with its licon slots"
    table = rows(output)
    assert len(table) == 16
    for cells in table.values():
        assert cells[0] == "1.410"
        assert cells[2:] == ["bottom", "2/2", "top", "2/2"]
    assert table[RF3_RIGHT][1] == table[RF3_LEFT][1] == "6.800"
    assert table["(-97.905, 105.800)"][1] == "9.650"
    assert fewest(output).startswith("2 of 2")


def test_runs_as_a_module(drawn):
    result = subprocess.run([sys.executable, "-m", "wenrix.checks.heads", str(drawn)], cwd=ROOT,
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "PASS" in result.stdout


def test_head_without_licon_fails(capsys, drawn, tmp_path):
    code, output = run(capsys, edited(drawn, tmp_path / "open.gds", removed(RF3_TOP_RIGHT)))
    assert code == 1
    assert f"FAIL: the top head of the resistor at {RF3_RIGHT} holds 0 of 2 licon slots" in output
    assert rows(output)[RF3_RIGHT][2:] == ["bottom", "2/2", "top", "0/2"]
    assert output.splitlines()[-1] == "resistor-head check FAIL: 1 of 32 heads"


@pytest.mark.parametrize("which", [(0,), (1,)])
def test_one_slot_of_two_removed_fails(capsys, drawn, tmp_path, which):
    code, output = run(capsys, edited(drawn, tmp_path / "half.gds", removed(RF3_TOP_RIGHT, which)))
    assert code == 1
    assert f"FAIL: the top head of the resistor at {RF3_RIGHT} holds 1 of 2 licon slots" in output


@pytest.mark.parametrize("change", [
    lambda box: db.Box(box.left, box.bottom, box.right, box.top - 5),      # 1.995 um long
    lambda box: db.Box(box.left, box.bottom, box.right - 5, box.top),      # 0.185 um wide
    lambda box: db.Box(box.left, box.bottom, box.right + 5, box.top),      # 0.195 um wide
    lambda box: box.moved(0, -5),                                          # 5 nm into the body
], ids=["short", "narrow", "wide", "into_body"])
def test_slot_one_grid_step_off_fails(capsys, drawn, tmp_path, change):
    code, output = run(capsys, edited(drawn, tmp_path / "slot.gds", reshaped(RF3_TOP_RIGHT, change)))
    assert code == 1
    assert f"FAIL: the top head of the resistor at {RF3_RIGHT} holds 1 of 2 licon slots" in output


def test_slot_moved_one_grid_step_within_the_head_passes(capsys, drawn, tmp_path):
    code, output = run(capsys, edited(drawn, tmp_path / "moved.gds",
                                      reshaped(RF3_TOP_RIGHT, lambda box: box.moved(0, 5))))
    assert code == 0, output


@pytest.mark.parametrize("right, left, text", [
    ((0,), (0, 1), f"0 of 2, top head of the resistor at {RF3_LEFT}"),
    ((0, 1), (0,), f"0 of 2, top head of the resistor at {RF3_RIGHT}"),
])
def test_fewest_slots_names_the_emptier_head_in_either_order(capsys, drawn, tmp_path, right, left, text):
    def edit(layout):
        removed(RF3_TOP_RIGHT, right)(layout)
        removed(RF3_TOP_LEFT, left)(layout)

    code, output = run(capsys, edited(drawn, tmp_path / "both.gds", edit))
    assert code == 1
    assert fewest(output) == text
    assert output.splitlines()[-1] == "resistor-head check FAIL: 2 of 32 heads"


# ------------------------------------------------------------------------------
# Slot count and synthetic resistors
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("width, count", [(100, 1), (885, 1), (890, 2), (1410, 2), (1425, 2), (1430, 3)])
def test_slots_needed_across_a_head(width, count):
    assert heads.needed(width) == count


def test_every_narrow_kit_width_passes(capsys, tmp_path):
    code, output = run(capsys, resistors(tmp_path / "widths.gds", widths=(0.35, 0.69, 1.41)))
    assert code == 0, output
    table = rows(output)
    assert [cells[0] for cells in table.values()] == ["0.350", "0.690", "1.410"]
    assert [cells[3] for cells in table.values()] == ["1/1", "1/1", "2/2"]


def test_resistor_turned_a_quarter_passes(capsys, tmp_path):
    code, output = run(capsys, resistors(tmp_path / "turned.gds", widths=(1.41, 0.69), turned=True))
    assert code == 0, output
    for cells in rows(output).values():
        assert cells[2] == "left" and cells[4] == "right"
        assert cells[1] == "2.000"


def test_wide_head_cannot_be_judged(capsys, tmp_path):
    code, output = run(capsys, resistors(tmp_path / "wide.gds", widths=(2.85,)))
    assert code == 2
    assert "is 2.850 um wide; heads of 2.16 um or more take slots across the body" in output


def test_resistor_with_one_head_cannot_be_judged(capsys, tmp_path):
    path = bare(tmp_path / "one.gds", db.Box(0, 0, 1410, 6000), [db.Box(0, 2000, 1410, 6000)])
    code, output = run(capsys, path)
    assert code == 2
    assert output.strip() == ("resistor-head check FAIL: the resistor at (0.705, 4.000) has 1 head "
                              "outside its polyres marker, not two")


def test_poly_with_two_bodies_cannot_be_judged(capsys, tmp_path):
    markers = [db.Box(0, 2000, 1410, 4000), db.Box(0, 6000, 1410, 8000)]
    code, output = run(capsys, bare(tmp_path / "two.gds", db.Box(0, 0, 1410, 10000), markers))
    assert code == 2
    assert "holds 2 polyres bodies, not one" in output


def test_poly_without_rpm_is_no_resistor(capsys, tmp_path):
    path = bare(tmp_path / "bare.gds", db.Box(0, 0, 1410, 6000), [db.Box(0, 2000, 1410, 4000)], implant=False)
    code, output = run(capsys, path)
    assert code == 2
    assert output.strip() == ("resistor-head check FAIL: no poly resistor (poly under rpm or urpm "
                              "crossing a polyres marker) in tia")


# ------------------------------------------------------------------------------
# Inputs that cannot be judged
# ------------------------------------------------------------------------------
# Missing and garbled files are in tests/test_checks_inputs.py.

def test_cell_without_a_resistor_fails(capsys, drawn):
    code, output = run(capsys, drawn, cell="core_nfet_guard")
    assert code == 2
    assert output.strip() == ("resistor-head check FAIL: no poly resistor (poly under rpm or urpm "
                              "crossing a polyres marker) in core_nfet_guard")


def test_empty_cell_fails(capsys, tmp_path):
    layout = db.Layout()
    layout.create_cell("tia")
    path = tmp_path / "empty.gds"
    layout.write(str(path))
    code, output = run(capsys, path)
    assert code == 2
    assert "no poly resistor" in output
