# ==============================================================================
# tests/test_layout_tia.py        tia and tia_core GDS from the committed sizes
# ==============================================================================

import copy
import json
from pathlib import Path

import klayout.db as db
import pytest

from test_layout_rail import labelled
from wenrix import cli
from wenrix.layout import tia, tia_core
from wenrix.layout.tech import LAYERS, PIN
from wenrix.netlist import load_sizing

SIZING = Path(__file__).resolve().parents[1] / "views" / "tia" / "sizing.json"
PORTS = ["VDDA", "VDD", "VSS", "IN", "OUTP", "OUTN", "G1", "G0"]
TOP_PORTS = ["VDD", "VSS", "IN", "G1", "G0", "IREF", "OUTP", "OUTN"]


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
    assert sorted(labelled(layout, layout.top_cell())) == sorted(PORTS)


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


# ------------------------------------------------------------------------------
# Top cell tia
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def block(sizing, tmp_path_factory):
    folder = tmp_path_factory.mktemp("block")
    paths = tia.write_gds(sizing, folder / "tia.gds")
    layouts = {}
    for path in paths:
        layout = db.Layout()
        layout.read(str(path))
        layouts[path.name] = layout
    return folder, paths, layouts


def test_three_files_each_with_its_own_top(block):
    folder, _, layouts = block
    assert sorted(path.name for path in folder.iterdir()) == ["tia.gds", "tia_core.gds", "tia_rail.gds"]
    for name, layout in layouts.items():
        assert [cell.name for cell in layout.top_cells()] == [name[:-4]]
        assert not any(cell.is_ghost_cell() for cell in layout.each_cell())


def test_top_places_core_and_rail_apart(block):
    _, _, layouts = block
    layout = layouts["tia.gds"]
    top = layout.top_cell()
    placed = {inst.cell.name: inst.bbox() for inst in top.each_inst()}
    assert sorted(placed) == ["tia_core", "tia_rail"]
    assert not placed["tia_core"].overlaps(placed["tia_rail"])


def test_top_ports_are_labelled_on_metal(block):
    _, _, layouts = block
    layout = layouts["tia.gds"]
    assert sorted(labelled(layout, layout.top_cell())) == sorted(TOP_PORTS)


def test_core_in_the_top_equals_its_own_file(block):
    _, _, layouts = block
    for name in ("tia_core", "tia_rail"):
        own = layouts[f"{name}.gds"]
        placed = layouts["tia.gds"].cell(name)
        for metal in ("met1", "met4"):
            mine = db.Region(own.top_cell().begin_shapes_rec(own.find_layer(*LAYERS[metal])))
            theirs = db.Region(placed.begin_shapes_rec(layouts["tia.gds"].find_layer(*LAYERS[metal])))
            assert (mine ^ theirs).is_empty()


def test_fb_meets_vdda_only_over_the_core(block):
    _, _, layouts = block
    layout = layouts["tia.gds"]
    top = layout.top_cell()
    shift = next(inst.trans for inst in top.each_inst() if inst.cell.name == "tia_rail")
    pins = layout.find_layer(*PIN["met4"])
    points = {shape.text.string: shift * shape.text.trans.disp.to_p()
              for shape in layout.cell("tia_rail").shapes(pins).each() if shape.is_text()}
    met4 = db.Region(top.begin_shapes_rec(layout.find_layer(*LAYERS["met4"]))).merged()
    outside = (met4 - db.Region(layout.cell("tia_core").bbox())).merged()

    def reach(region, net):
        return region.interacting(db.Region(db.Box(points[net], points[net]).enlarged(1, 1)))

    assert not reach(met4, "FB").is_empty()
    assert (reach(met4, "FB") ^ reach(met4, "VDDA")).is_empty()
    assert (reach(outside, "FB") & reach(outside, "VDDA")).is_empty()


def test_bad_rail_sizing_writes_nothing(sizing, tmp_path):
    bad = copy.deepcopy(sizing)
    bad["rail"]["miller"]["w"] = 31.0
    with pytest.raises(ValueError):
        tia.write_gds(bad, tmp_path / "tia.gds")
    assert list(tmp_path.iterdir()) == []


def test_top_file_named_as_a_cell_file_is_refused(sizing, tmp_path):
    with pytest.raises(ValueError):
        tia.write_gds(sizing, tmp_path / "tia_rail.gds")
    assert list(tmp_path.iterdir()) == []


def test_layout_command_writes_the_three_files(capsys, tmp_path):
    status = cli.main(["layout", "tia", "--sizing", str(SIZING), "--out", str(tmp_path / "gds" / "tia.gds")])
    assert status == 0
    assert sorted(path.name for path in (tmp_path / "gds").iterdir()) == ["tia.gds", "tia_core.gds", "tia_rail.gds"]
    assert capsys.readouterr().out.count("wrote ") == 3


def test_layout_command_refuses_a_bad_rail_in_one_line(capsys, sizing, tmp_path):
    bad = copy.deepcopy(sizing)
    bad["rail"]["pass"]["model"] = "sky130_fd_pr__nfet_01v8"
    path = tmp_path / "sizing.json"
    path.write_text(json.dumps(bad))
    status = cli.main(["layout", "tia", "--sizing", str(path), "--out", str(tmp_path / "gds" / "tia.gds")])
    error = capsys.readouterr().err
    assert status == 2
    assert error.count("\n") == 1 and "rail.pass.model" in error
    assert not (tmp_path / "gds").exists()
