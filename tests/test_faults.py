# ==============================================================================
# tests/test_faults.py        planted faults and their model figures
# ==============================================================================

import json
import re
import subprocess
import tomllib
from pathlib import Path

import pytest

from wenrix import size, tia
from wenrix.tables import open_tables

ROOT   = Path(__file__).resolve().parents[1]
FAULTS = ROOT / "tests/faults"
CONFIG = ROOT / "signoff/tia.toml"
SIZING = ROOT / "views/tia/sizing.json"


def entries():
    return tomllib.loads(CONFIG.read_text()).get("fault", [])


def added_lines(patch):
    return [line[1:] for line in patch.read_text().splitlines()
            if line.startswith("+") and not line.startswith("+++")]


# ------------------------------------------------------------------------------
# Patches
# ------------------------------------------------------------------------------

def test_every_patch_has_an_entry_and_every_entry_a_patch():
    named = {ROOT / entry["patch"] for entry in entries() if "patch" in entry}
    assert named == set(FAULTS.glob("*.patch"))


@pytest.mark.parametrize("patch", sorted(FAULTS.glob("*.patch")), ids=lambda path: path.stem)
def test_patch_says_what_it_is_and_applies(patch):
    assert patch.read_text().startswith("Deliberate test bug:")
    result = subprocess.run(["patch", "-p1", "--dry-run", "--silent", "-i", str(patch)], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr


def test_sizing_patches_carry_the_modelled_sizes():
    """The committed patches plant what the sizing's fault entries model."""
    faults = json.loads(SIZING.read_text())["faults"]
    [length] = [float(match) for line in added_lines(FAULTS / "rf_halved.patch")
                for match in re.findall(r'"l":\s*([\d.]+)', line)]
    assert length == faults["rf_halved"]["rf3_l"]
    widths = [float(match) for line in added_lines(FAULTS / "input_width_halved.patch")
              for match in re.findall(r'"w":\s*([\d.]+)', line)]
    assert widths == [faults["input_width_halved"]["core_w"]] * 2


# ------------------------------------------------------------------------------
# Half of R_F3
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def typical():
    spec = size.load_spec(ROOT / "specs/tia.toml", root=ROOT)
    return open_tables(spec.tables, spec.kit, "tt", 27.0)


def test_halved_length_against_a_hand_calculation(typical):
    # R = sheet l / w + end, so half of R(6.8) is sheet l' / w + end with
    # l' = 6.8 / 2 - end w / (2 sheet); halving the length alone is not it
    sheet, end = typical.sheet(tia.RESISTOR)
    width = typical.resistor(tia.RESISTOR)["w"]
    hand = 6.8 / 2 - end * width / (2 * sheet)
    length = size.halved_length(typical, 6.8, 0.05)
    assert abs(length - hand) <= 0.025
    assert length < 3.4 - 0.1
    ratio = typical.resistance(tia.RESISTOR, length) / typical.resistance(tia.RESISTOR, 6.8)
    assert abs(ratio - 0.5) < 0.01


def test_halved_length_too_short_fails(typical):
    with pytest.raises(size.SizeError, match="no half"):
        size.halved_length(typical, 0.6, 0.05)


# ------------------------------------------------------------------------------
# Fault entries
# ------------------------------------------------------------------------------

class Figures:
    def __init__(self, values):
        self.values = values

    def row_values(self, row):
        return self.values


def row(upper, bound):
    return size.Row(name="r", figure="ac.bw_ghz", bound=bound, upper=upper, margin={"add": 0.5},
                    corners=("tt", "ss"), temps=(27.0,), gains=(0, 3))


@pytest.mark.parametrize("upper, worst, corner", [(False, 0.9, "ss"), (True, 1.3, "tt")])
def test_fault_entry_picks_the_worst_in_both_orders(upper, worst, corner):
    values = [(("tt", 27.0, 0, 1.0), 1.3), (("tt", 27.0, 3, 1.0), 1.1),
              (("ss", 27.0, 0, 1.0), 0.9), (("ss", 27.0, 3, 1.0), 1.2)]
    for order in (values, values[::-1]):
        entry = size.fault_entry(row(upper, 1.0), Figures(order), {})
        assert entry["worst"]["value"] == worst
        assert entry["worst"]["point"].startswith(corner)
    points = size.fault_entry(row(upper, 1.0), Figures(values), {})["points"]
    assert points == ({"tt 27 C": 1.1, "ss 27 C": 0.9} if not upper else {"tt 27 C": 1.3, "ss 27 C": 1.2})


@pytest.mark.parametrize("value, caught", [(0.999, True), (1.0, False), (1.4, False)])
def test_fault_caught_against_the_bare_limit(value, caught):
    # the margin of the row is for sizing; a fault is caught by the limit
    entry = size.fault_entry(row(False, 1.0), Figures([(("tt", 27.0, 0, 1.0), value)]), {"x": 1})
    assert entry["caught"] is caught
    assert entry["x"] == 1 and entry["limit"] == 1.0


def test_unknown_figure_counts_as_caught():
    entry = size.fault_entry(row(False, 1.0), Figures([(("tt", 27.0, 0, 1.0), float("nan"))]), {})
    assert entry["caught"] is True
