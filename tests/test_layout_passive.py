# ==============================================================================
# tests/test_layout_passive.py        poly resistor, MIM and via stack geometry
# ==============================================================================

import klayout.db as db
import pytest

from wenrix.layout import passive, route
from wenrix.layout.tech import layer, new_layout


def boxes(cell, name):
    return [shape.box for shape in cell.shapes(layer(cell.layout(), name)).each()]


def covered(cell, name, box):
    return (db.Region(box) - db.Region(cell.shapes(layer(cell.layout(), name)))).is_empty()


def test_head_contacts():
    layout = new_layout()
    cell, _ = passive.res_high_po(layout, 6.0, 1.41, segments=3)
    slots = boxes(cell, "licon")
    assert len(slots) == 3 * 2 * 2
    assert all((slot.width(), slot.height()) == (190, 2000) for slot in slots)
    assert len(boxes(cell, "mcon")) == 3 * 2 * 24


def test_narrow_head_has_one_slot():
    layout = new_layout()
    cell, _ = passive.res_high_po(layout, 2.0, 0.35)
    assert len(boxes(cell, "licon")) == 2


def test_body_length_is_the_request():
    layout = new_layout()
    cell, _ = passive.res_high_po(layout, 6.0, 1.41, segments=2)
    bodies = boxes(cell, "polyres")
    assert len(bodies) == 2
    assert all((body.width(), body.height()) == (1410, 6000) for body in bodies)


def test_resistor_terminals():
    for segments, top in ((1, True), (2, False)):
        layout = new_layout()
        cell, terminals = passive.res_high_po(layout, 6.0, 1.41, segments)
        assert set(terminals) == {"r0", "r1"}
        for name, pads in terminals.items():
            assert [metal for metal, _ in pads] == ["met1"]
            assert covered(cell, "met1", pads[0][1])
        assert (terminals["r1"][0][1].bottom > 6000) == top


def test_resistor_gds_is_repeatable(tmp_path):
    options = db.SaveLayoutOptions()
    options.gds2_write_timestamps = False
    written = []
    for index in range(2):
        layout = new_layout()
        cell, _ = passive.res_high_po(layout, 6.0, 1.41, segments=3)
        path = tmp_path / f"build{index}.gds"
        layout.write(str(path), options)
        written.append(path.read_bytes())
    assert written[0] == written[1]


def test_width_outside_the_kit_is_refused():
    with pytest.raises(ValueError):
        passive.res_high_po(new_layout(), 6.0, 1.0)


def test_mim_terminals():
    layout = new_layout()
    cell, terminals = passive.cap_mim_m3_1(layout, 7.0, 7.0)
    capm = boxes(cell, "capm")
    assert [(box.width(), box.height()) for box in capm] == [(7000, 7000)]
    assert terminals["top"][0][0] == "met4" and covered(cell, "met4", terminals["top"][0][1])
    assert terminals["bottom"][0][0] == "met3" and covered(cell, "met3", terminals["bottom"][0][1])


def test_small_mim_is_refused():
    with pytest.raises(ValueError):
        passive.cap_mim_m3_1(new_layout(), 0.95, 7.0)


def test_via_stack_pads_meet_minimum_area():
    layout = new_layout()
    cell = layout.create_cell("stack")
    pads = route.via_stack(cell, 0, 0, "li", "met4")
    assert list(pads) == route.METALS
    assert all(pads[name].area() >= route.AREA[name] for name in pads)
