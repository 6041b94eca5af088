# ==============================================================================
# tests/test_layout_tia.py        tia_core GDS from the committed sizes
# ==============================================================================

import copy
from pathlib import Path

import klayout.db as db
import pytest

from wenrix.layout import tia_core
from wenrix.layout.tech import LAYERS, PIN
from wenrix.netlist import load_sizing

SIZING = Path(__file__).resolve().parents[1] / "views" / "tia" / "sizing.json"
PORTS = ["VDDA", "VDD", "VSS", "IN", "OUTP", "OUTN", "G1", "G0"]


@pytest.fixture(scope="module")
def sizing():
    return load_sizing(SIZING)


@pytest.fixture(scope="module")
def written(sizing, tmp_path_factory):
    path = tmp_path_factory.mktemp("gds") / "tia_core.gds"
    tia_core.write_gds(sizing, path)
    layout = db.Layout()
    layout.read(str(path))
    return path, layout


def test_top_cell(written):
    _, layout = written
    assert [cell.name for cell in layout.top_cells()] == ["tia_core"]


def test_every_port_is_labelled_on_metal(written):
    _, layout = written
    top = layout.top_cell()
    found = {}
    for metal, (number, purpose) in PIN.items():
        texts = layout.find_layer(number, purpose)
        drawn = layout.find_layer(*LAYERS[metal])
        if texts is None or drawn is None:
            continue
        shapes = db.Region(top.shapes(drawn))
        for shape in top.shapes(texts).each():
            if shape.is_text():
                spot = db.Box(shape.text.trans.disp.to_p(), shape.text.trans.disp.to_p()).enlarged(1, 1)
                if not (shapes & db.Region(spot)).is_empty():
                    found.setdefault(shape.text.string, metal)
    assert sorted(found) == sorted(PORTS)


def test_builds_are_identical(sizing, written, tmp_path):
    again = tmp_path / "again.gds"
    tia_core.write_gds(sizing, again)
    assert again.read_bytes() == written[0].read_bytes()


def test_bad_sizing_writes_nothing(sizing, tmp_path):
    bad = copy.deepcopy(sizing)
    bad["core"]["nfet"]["fingers"] = 6
    path = tmp_path / "tia_core.gds"
    with pytest.raises(ValueError):
        tia_core.write_gds(bad, path)
    assert list(tmp_path.iterdir()) == []


def test_switch_rings_reach_decoder_vss_on_met1(written):
    _, layout = written
    top = layout.top_cell()
    shapes = top.begin_shapes_rec(layout.find_layer(*LAYERS["met1"]))
    merged = db.Region(shapes).merged()

    rings, ground = [], db.Region()
    while not shapes.at_end():
        polygon = shapes.shape().polygon.transformed(shapes.trans())
        name = shapes.cell().name
        if name.startswith("switch") and name.endswith("_guard"):
            rings.append(polygon)
        elif name == "decoder_ptap":
            ground.insert(polygon)
        shapes.next()

    net = merged.interacting(ground)
    assert rings and not ground.is_empty()
    assert all(net.interacting(db.Region(ring)).count() for ring in rings)
