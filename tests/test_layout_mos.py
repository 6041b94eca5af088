# ==============================================================================
# tests/test_layout_mos.py        MOS rows, pair rows, taps and rings
# ==============================================================================

import klayout.db as db
import pytest

from wenrix.layout import mos, tap
from wenrix.layout.tech import layer, new_layout

PAIR_NETS = {"S": "VSS", "DA": "OUTN", "DB": "OUTP", "GA": "IN", "GB": "INR"}


def region(layout, cell, name):
    return db.Region(cell.begin_shapes_rec(layer(layout, name))).merged()


def gates(layout, cell):
    return (region(layout, cell, "poly") & region(layout, cell, "diff")).count()


def licons(layout, cell, over):
    cuts = db.Region(cell.begin_shapes_rec(layer(layout, "licon")))
    return cuts.interacting(region(layout, cell, over)).count()


def gds_bytes(path, build):
    layout = new_layout()
    cell, _ = build(layout)
    options = db.SaveLayoutOptions()
    options.gds2_write_timestamps = False
    layout.write(str(path), options)
    return path.read_bytes()


# ------------------------------------------------------------------------------
# Single rows
# ------------------------------------------------------------------------------

def test_fingers_and_contacts():
    layout = new_layout()
    cell, terminals = mos.mos(layout, "n", 2.0, 0.15, ["EN"] * 4, ["A", "B", "A", "B", "A"])
    assert gates(layout, cell) == 4
    assert licons(layout, cell, "diff") == 5 * 6
    assert licons(layout, cell, "poly") == 4
    assert len(terminals["A"]) == 3 and len(terminals["B"]) == 2
    assert {name for name, _ in terminals["EN"]} == {"met1", "li"}


def test_series_strip_is_not_contacted():
    layout = new_layout()
    cell, terminals = mos.mos(layout, "n", 0.65, 0.15, ["A", "B"], ["Y", None, "VSS"])
    assert gates(layout, cell) == 2
    strips = sorted((region(layout, cell, "diff") - region(layout, cell, "poly")).each(),
                    key=lambda piece: piece.bbox().left)
    cuts = db.Region(cell.begin_shapes_rec(layer(layout, "licon")))
    assert [cuts.interacting(db.Region(piece)).count() for piece in strips] == [2, 0, 2]
    assert set(terminals) == {"Y", "VSS", "A", "B"}


def test_flavour_layers():
    layout = new_layout()
    lvt, _ = mos.mos(layout, "n", 2.0, 0.15, ["G"], ["S", "D"], flavour="nfet_01v8_lvt")
    pfet, _ = mos.mos(layout, "p", 1.0, 0.15, ["G"], ["S", "D"])
    plvt, _ = mos.mos(layout, "p", 1.0, 0.35, ["G"], ["S", "D"], flavour="pfet_01v8_lvt")
    assert not region(layout, lvt, "lvtn").is_empty()
    assert region(layout, lvt, "nwell").is_empty()
    assert not region(layout, pfet, "nwell").is_empty()
    assert not region(layout, pfet, "psdm").is_empty()
    assert region(layout, pfet, "lvtn").is_empty()
    assert region(layout, plvt, "lvtn").inside(region(layout, plvt, "nwell")).count() == 1


@pytest.mark.parametrize("kind, flavour, w, l", [
    ("n", "nfet_01v8_lvt", 0.40, 0.15),
    ("n", "nfet_01v8", 1.0, 0.13),
    ("p", "nfet_01v8", 1.0, 0.15),
    ("p", "pfet_01v8_lvt", 1.0, 0.30),
])
def test_bad_device_raises(kind, flavour, w, l):
    with pytest.raises(ValueError):
        mos.mos(new_layout(), kind, w, l, ["G"], ["S", "D"], flavour=flavour)


def test_straps_join_each_net():
    layout = new_layout()
    cell, terminals = mos.mos(layout, "n", 2.0, 0.15, ["EN"] * 4, ["A", "B", "A", "B", "A"],
                              straps=True)
    assert [name for name, _ in terminals["A"]] == ["met2"]
    assert [name for name, _ in terminals["B"]] == ["met2"]
    assert not terminals["A"][0][1].overlaps(terminals["B"][0][1])


# ------------------------------------------------------------------------------
# Common-centroid pair
# ------------------------------------------------------------------------------

def test_pair_row_contract():
    layout = new_layout()
    cell, terminals = mos.pair_row(layout, "n", 4.0, 0.15, 8, PAIR_NETS)
    assert gates(layout, cell) == 2 * 8 + 2
    assert set(terminals) == set(PAIR_NETS.values())
    for net in PAIR_NETS.values():
        assert len(terminals[net]) == 1
    assert terminals["IN"][0][0] == "met1" and terminals["OUTN"][0][0] == "met2"

    length, height = mos.row_size("n", 4.0, 0.15, 18)
    diff = cell.bbox_per_layer(layer(layout, "diff"))
    assert diff.width() == round(length * 1000)


@pytest.mark.parametrize("fingers", [0, 2, 6, 10])
def test_pair_row_needs_multiple_of_four(fingers):
    with pytest.raises(ValueError):
        mos.pair_row(new_layout(), "n", 4.0, 0.15, fingers, PAIR_NETS)


def test_pair_row_gds_is_repeatable(tmp_path):
    def build(layout):
        row, terminals = mos.pair_row(layout, "p", 4.0, 0.15, 16, PAIR_NETS | {"S": "VDDA"})
        return tap.enclose(layout, row, terminals, "n", "VDDA", tie=True, met1_sides="tbr")

    assert gds_bytes(tmp_path / "a.gds", build) == gds_bytes(tmp_path / "b.gds", build)


# ------------------------------------------------------------------------------
# Taps and rings
# ------------------------------------------------------------------------------

def test_ring_is_closed_on_li_and_tap():
    layout = new_layout()
    row, terminals = mos.pair_row(layout, "n", 4.0, 0.15, 8, PAIR_NETS)
    cell, merged = tap.enclose(layout, row, terminals, "p", "VSS")
    guard = next(layout.cell(index) for index in cell.each_child_cell()
                 if layout.cell(index).name.endswith("_guard"))
    for name in ("tap", "li"):
        shapes = region(layout, guard, name)
        assert shapes.count() == 1 and next(shapes.each()).holes() == 1
    assert region(layout, guard, "met1").count() == 2
    assert {name for name, _ in merged["VSS"]} >= {"met1", "li", "met2"}


def test_ntap_has_its_well():
    layout = new_layout()
    cell, terminals = tap.tap(layout, "n", 1.0, "VDDA")
    well = cell.bbox_per_layer(layer(layout, "nwell"))
    assert well.contains(cell.bbox_per_layer(layer(layout, "tap")).p1)
    assert terminals["VDDA"][0][0] == "met1"
    with pytest.raises(ValueError):
        tap.tap(layout, "p", 0.3, "VSS")
