# ==============================================================================
# tests/test_netlist.py        schematic rendering and sizing file checks
# ==============================================================================

import copy
import json
import re
from pathlib import Path

import pytest

from wenrix.netlist import load_sizing, main, render_tia_core

ROOT = Path(__file__).resolve().parents[1]
SIZING = ROOT / "views/tia/sizing.json"
SCHEMATIC = ROOT / "views/tia/tia_core.spice"


@pytest.fixture
def sizing():
    return load_sizing(SIZING)


def write(tmp_path, data):
    path = tmp_path / "sizing.json"
    path.write_text(json.dumps(data))
    return path


def instances(text, model):
    return [line.split() for line in text.splitlines() if line.startswith("x") and model in line.split()]


# ------------------------------------------------------------------------------
# Committed views
# ------------------------------------------------------------------------------

def test_committed_schematic_is_rendered_from_sizing(sizing):
    assert render_tia_core(sizing) == SCHEMATIC.read_text()


def test_main_writes_the_same_files(tmp_path):
    assert main([str(SIZING), str(tmp_path)]) == 0
    names = sorted(path.name for path in tmp_path.iterdir())
    assert names == ["tia.spice", "tia_core.spice", "tia_rail.spice"]
    for name in names:
        assert (tmp_path / name).read_bytes() == (ROOT / "views/tia" / name).read_bytes()


def test_main_refuses_a_file_as_folder(tmp_path):
    target = tmp_path / "taken"
    target.write_text("x")
    assert main([str(SIZING), str(target)]) == 1
    assert target.read_text() == "x"


# ------------------------------------------------------------------------------
# Ports and devices
# ------------------------------------------------------------------------------

def test_port_order(sizing):
    header = re.search(r"^\.subckt .*$", render_tia_core(sizing), re.M).group(0)
    assert header.split() == [".subckt", "tia_core", "VDDA", "VDD", "VSS", "IN", "OUTP", "OUTN", "G1", "G0"]


def test_device_counts(sizing):
    text = render_tia_core(sizing)
    feedback = sizing["feedback"]
    segments = feedback["rf3"]["segments"] + sum(leg["segments"] for leg in feedback["legs"])
    capacitors = ("cf" in feedback["rf3"]) + sum("cf" in leg for leg in feedback["legs"])

    assert len(instances(text, "sky130_fd_pr__nfet_01v8")) == 2 + 5
    assert len(instances(text, "sky130_fd_pr__pfet_01v8")) == 2 + 5
    assert len(instances(text, "sky130_fd_pr__nfet_01v8_lvt")) == 6
    assert len(instances(text, feedback["model"])) == 2 * segments
    assert len(instances(text, "sky130_fd_pr__cap_mim_m3_1")) == 1 + 2 * capacitors


def test_core_fingers_and_bodies(sizing):
    text = render_tia_core(sizing)
    for name, drain, gate, body in [("xmn", "OUTN", "IN", "VSS"), ("xmp", "OUTN", "IN", "VDDA"),
                                    ("xmnr", "OUTP", "INR", "VSS"), ("xmpr", "OUTP", "INR", "VDDA")]:
        line = next(fields for fields in (row.split() for row in text.splitlines()) if fields and fields[0] == name)
        assert line[1:5] == [drain, gate, body, body]
        device = sizing["core"]["nfet" if "mn" in name else "pfet"]
        assert f"m={device['fingers']}" in line


# ------------------------------------------------------------------------------
# Bad sizing files
# ------------------------------------------------------------------------------

def test_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError, match="nothere.json"):
        load_sizing(tmp_path / "nothere.json")


def test_garbled_json(tmp_path):
    path = tmp_path / "sizing.json"
    path.write_text('{"generator": "hand", "core": {')
    with pytest.raises(ValueError, match="sizing.json.*not valid JSON"):
        load_sizing(path)


def test_missing_key(tmp_path, sizing):
    broken = copy.deepcopy(sizing)
    del broken["core"]["pfet"]["w"]
    with pytest.raises(ValueError, match=r"sizing.json: key 'core.pfet.w' is missing"):
        load_sizing(write(tmp_path, broken))


def test_ill_typed_key(tmp_path, sizing):
    broken = copy.deepcopy(sizing)
    broken["feedback"]["legs"][1]["segments"] = "two"
    with pytest.raises(ValueError, match=r"key 'feedback.legs\[1\].segments' must be a positive integer"):
        load_sizing(write(tmp_path, broken))


def test_fingers_not_multiple_of_four(tmp_path, sizing):
    broken = copy.deepcopy(sizing)
    broken["core"]["nfet"]["fingers"] = 6
    with pytest.raises(ValueError, match=r"key 'core.nfet.fingers' must be a multiple of 4"):
        load_sizing(write(tmp_path, broken))


@pytest.mark.parametrize("width, fails", [(1.41, False), (1.41 + 5e-10, False),
                                          (1.41 + 2e-9, True), (1.0, True)])
def test_feedback_width_must_match_the_model_name(tmp_path, sizing, width, fails):
    changed = copy.deepcopy(sizing)
    changed["feedback"]["w"] = width
    path = write(tmp_path, changed)
    if fails:
        with pytest.raises(ValueError, match=rf"key 'feedback.w' is {width}, but "
                                             r"sky130_fd_pr__res_high_po_1p41 is 1p41 um wide"):
            load_sizing(path)
    else:
        load_sizing(path)


@pytest.mark.parametrize("change, words", [
    ("delete", r"key 'feedback.cf_model' is missing"),
    ("empty",  r"key 'feedback.cf_model' must be a non-empty string"),
    ("number", r"key 'feedback.cf_model' must be a non-empty string"),
])
def test_feedback_capacitors_need_a_model(tmp_path, sizing, change, words):
    broken = copy.deepcopy(sizing)
    if change == "delete":
        del broken["feedback"]["cf_model"]
    else:
        broken["feedback"]["cf_model"] = "" if change == "empty" else 3
    with pytest.raises(ValueError, match=words):
        load_sizing(write(tmp_path, broken))


def test_feedback_capacitor_fields_are_checked(tmp_path, sizing):
    broken = copy.deepcopy(sizing)
    broken["feedback"]["legs"][2]["cf"] = {"w": 2.0}
    with pytest.raises(ValueError, match=r"key 'feedback.legs\[2\].cf.l' is missing"):
        load_sizing(write(tmp_path, broken))


def test_no_feedback_capacitor_needs_no_model(tmp_path, sizing):
    changed = copy.deepcopy(sizing)
    del changed["feedback"]["cf_model"]
    for owner in (changed["feedback"]["rf3"], *changed["feedback"]["legs"]):
        owner.pop("cf", None)
    text = render_tia_core(load_sizing(write(tmp_path, changed)))
    assert "cap_mim_m3_1" in text and len(instances(text, "sky130_fd_pr__cap_mim_m3_1")) == 1


def test_main_reports_error_and_writes_nothing(tmp_path, sizing, capsys):
    broken = copy.deepcopy(sizing)
    del broken["switch"]
    out = tmp_path / "out.spice"
    assert main([str(write(tmp_path, broken)), str(out)]) == 1
    assert "key 'switch' is missing" in capsys.readouterr().err
    assert not out.exists()
