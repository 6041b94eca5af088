# ==============================================================================
# tests/test_layout_rail.py        tia_rail GDS from the committed sizes
# ==============================================================================

import copy
from pathlib import Path

import klayout.db as db
import pytest

from wenrix.layout import rail
from wenrix.layout.tech import LAYERS, PIN
from wenrix.netlist import load_sizing

SIZING = Path(__file__).resolve().parents[1] / "views" / "tia" / "sizing.json"
PORTS = ["VDD", "VSS", "IREF", "VDDA", "FB"]
MODEL = "sky130_fd_pr__nfet_01v8"


@pytest.fixture(scope="module")
def sizing():
    return load_sizing(SIZING)


@pytest.fixture(scope="module")
def drawn(sizing):
    layout, top, stubs = rail.build(sizing)
    return layout, top, stubs


def region(layout, cell, name):
    return db.Region(cell.begin_shapes_rec(layout.find_layer(*LAYERS[name]))).merged()


def labelled(layout, cell):
    """{text: metal} of the pin texts in cell that lie on drawn metal."""
    found = {}
    for metal, (number, purpose) in PIN.items():
        texts = layout.find_layer(number, purpose)
        if texts is None:
            continue
        shapes = region(layout, cell, metal)
        for shape in cell.shapes(texts).each():
            if shape.is_text():
                spot = db.Box(shape.text.trans.disp.to_p(), shape.text.trans.disp.to_p()).enlarged(1, 1)
                if not (shapes & db.Region(spot)).is_empty():
                    found.setdefault(shape.text.string, metal)
    return found


# ------------------------------------------------------------------------------
# Shared diffusions
# ------------------------------------------------------------------------------

def test_odd_devices_take_the_row_ends():
    pieces = rail.shared("xm", MODEL, 5, 1, "IREF", "VSS", [("IREF", 2), ("TAIL", 1), ("PG", 3)])
    assert [piece.strips for piece in pieces] == [["TAIL", "VSS", "IREF", "VSS", "PG", "VSS", "PG"]]


def test_even_devices_alternate_in_two_finger_units():
    pieces = rail.shared("xp", "sky130_fd_pr__pfet_01v8", 5, 1, "NP", "VDD", [("NP", 4), ("VY", 4)])
    assert pieces[0].strips == ["VDD", "NP", "VDD", "VY", "VDD", "NP", "VDD", "VY", "VDD"]


def test_third_odd_device_gets_a_diffusion_of_its_own():
    pieces = rail.shared("xm", MODEL, 5, 1, "IREF", "VSS", [("A", 1), ("B", 1), ("C", 3), ("D", 2)])
    assert [piece.strips for piece in pieces] == [["A", "VSS", "D", "VSS", "B"], ["C", "VSS", "C", "VSS"]]
    fingers = {}
    for piece in pieces:
        for left, right in zip(piece.strips, piece.strips[1:]):
            drain = left if right == "VSS" else right
            fingers[drain] = fingers.get(drain, 0) + 1
    assert fingers == {"A": 1, "B": 1, "C": 3, "D": 2}


# ------------------------------------------------------------------------------
# Drawn cell
# ------------------------------------------------------------------------------

def test_every_port_is_labelled_on_metal(drawn):
    layout, top, stubs = drawn
    assert top.name == "tia_rail"
    assert sorted(labelled(layout, top)) == sorted(PORTS)
    assert sorted(stubs) == sorted(PORTS)


def test_each_n_well_holds_an_n_tap(drawn):
    layout, top, _ = drawn
    wells = region(layout, top, "nwell")
    taps = region(layout, top, "tap") & region(layout, top, "nsdm")
    # the VDD well and the bias inverter's own well on VY
    assert wells.count() == 2
    assert all(not (taps & db.Region(well)).is_empty() for well in wells.each())


def test_lvt_devices_carry_lvtn(drawn):
    layout, top, _ = drawn
    lvt = region(layout, top, "lvtn")
    gates = region(layout, top, "poly") & region(layout, top, "diff") & region(layout, top, "nwell")
    # xl1, xl2 and the four fingers of xo
    assert gates.interacting(lvt).count() == 6


def test_capacitors_are_drawn(drawn, sizing):
    layout, top, _ = drawn
    capm = region(layout, top, "capm")
    assert capm.count() == sizing["rail"]["decoupling"]["mim"]["count"] + 1


@pytest.mark.parametrize("key, value", [
    ("pass.model", "sky130_fd_pr__nfet_01v8"),
    ("load.model", "sky130_fd_pr__pfet_01v8_hvt"),
    ("load.l", 0.3),
    ("miller.w", 30.5),
    ("decoupling.mim.l", 0.9),
    ("zero.l", 0.5),
])
def test_bad_rail_entry_is_refused(sizing, key, value):
    bad = copy.deepcopy(sizing)
    node = bad["rail"]
    *path, last = key.split(".")
    for part in path:
        node = node[part]
    node[last] = value
    with pytest.raises(ValueError):
        rail.build(bad)
