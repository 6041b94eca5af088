# ==============================================================================
# tests/test_bandgap.py        bandgap sizing against hand calculations
# ==============================================================================

import json
import math
import re
from pathlib import Path

import pytest

from wenrix import bandgap, cli, simulate
from wenrix.size import SizeError, law_current, law_length
from wenrix.tables import open_tables

ROOT   = Path(__file__).resolve().parents[1]
SPEC   = ROOT / "specs/bgr.toml"
SIZING = ROOT / "views/bgr/sizing.json"
TABLES = ROOT / "build/lut"

BOLTZMANN = 1.380649e-23
CHARGE    = 1.602176634e-19


def spec_text(**changes):
    """The committed spec with some lines replaced, paths made absolute."""
    text = SPEC.read_text()
    for key in ("law", "limits", "rows", "tables"):
        text = re.sub(rf'^{key}\s*=\s*"([^"]+)"', lambda match: f'{key} = "{ROOT / match.group(1)}"',
                      text, count=1, flags=re.M)
    for old, new in changes.items():
        pattern = re.compile(rf"^{re.escape(old)}\s*=.*$", re.M)
        assert pattern.search(text), old
        text = pattern.sub(new, text, count=1)
    return text


def write_spec(tmp_path, text):
    path = tmp_path / "bgr.toml"
    path.write_text(text)
    return path


@pytest.fixture(scope="module")
def spec():
    return bandgap.load_spec(SPEC, root=ROOT)


@pytest.fixture(scope="module")
def sizing():
    return json.loads(SIZING.read_text())


@pytest.fixture(scope="module")
def design(spec, sizing):
    """Sizes and predictions from the code, with R1 of the committed units."""
    tables = bandgap.open_points(spec)
    length = law_length(spec.iref, tables[0])
    current, sizes, body, segments, entries = bandgap.candidate(spec, tables, length,
                                                                sizing["devices"]["r1"]["units"])
    return {"current": current, "sizes": sizes, "body": body, "segments": segments, "entries": entries}


def thermal(temp):
    return BOLTZMANN * (temp + 273.15) / CHARGE


# last place of each rounded figure of sizing.json
PLACES = {"branch_ua": 1e-4, "vref_v": 1e-5, "iref_ua": 1e-4, "law_ua": 1e-4, "iref_err_pct": 1e-3,
          "idd_ma": 1e-5}


def same_predictions(computed, committed):
    assert [(entry["corner"], entry["temp"]) for entry in computed] == \
           [(entry["corner"], entry["temp"]) for entry in committed]
    for entry, own in zip(computed, committed):
        assert set(entry) == set(own)
        for key, place in PLACES.items():
            assert entry[key] == pytest.approx(own[key], abs=1.5 * place), (entry["corner"], entry["temp"], key)


# ------------------------------------------------------------------------------
# Core against hand calculations
# ------------------------------------------------------------------------------

def test_r1_is_the_law_resistor_times_units(spec, sizing):
    # R1 of the law: M U_T ln 8 / IREF at tt 27 C, in series units
    typical = open_tables(TABLES, "sky130", "tt", 27.0)
    fit = typical.resistor("res_xhigh_po")
    units = sizing["devices"]["r1"]["units"]
    hand = spec.iref["ratio"] * thermal(27) * math.log(8) / (spec.iref["tt27_ua"] * 1e-6)
    drawn = fit["sheet"] * sizing["devices"]["r1"]["l"] / fit["w"] + fit["end"]
    assert drawn == pytest.approx(hand, rel=2e-3)

    # the branch current is U_T ln 8 / R1 within the PNPs' departure from it
    ideal = thermal(27) * math.log(8) / (units * hand)
    assert sizing["branch_ua_tt27"] * 1e-6 == pytest.approx(ideal, rel=0.03)


def test_r2_over_r1_cancels_the_vbe_slope(spec, sizing):
    # first order: (R2/R1) (k/q) ln 8 equals -dV_BE/dT, V_BE at the PTAT
    # current of each end of the box
    units = sizing["devices"]["r1"]["units"]
    current = sizing["branch_ua_tt27"] * 1e-6
    ends = {}
    for temp in (-40.0, 125.0):
        tables = open_tables(TABLES, "sky130", "tt", temp)
        ends[temp] = tables.vbe(current * (temp + 273.15) / 300.15, 1)
    slope = (ends[125.0] - ends[-40.0]) / 165.0
    hand = -slope / (BOLTZMANN / CHARGE * math.log(8))
    assert sizing["r2_over_r1"] == pytest.approx(hand, rel=0.04)
    assert units >= 1


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
@pytest.mark.parametrize("temp", [-40.0, 125.0])
def test_law_current_by_hand(spec, sizing, corner, temp):
    # ratio (k/q) T ln 8 / R1, R1 of the law's length at this corner's sheet
    tables = open_tables(TABLES, "sky130", corner, temp)
    fit = tables.resistor(spec.iref["resistor"])
    r1 = fit["sheet"] * sizing["law"]["l"] / fit["w"] + fit["end"]
    hand = spec.iref["ratio"] * thermal(temp) * math.log(8) / r1 * 1e6
    assert law_current(spec.iref, tables, sizing["law"]["l"]) == pytest.approx(hand, rel=1e-3)


def test_box_tempco_of_a_known_parabola():
    # V = 1.2 + a (T - 40)^2: the box spans the vertex at 40 C and the far end at 125 C
    a = 2e-7
    temps = [-40.0, 27.0, 125.0]
    values = [1.2 + a * (temp - 40.0) ** 2 for temp in temps]
    span = a * 85.0 ** 2
    hand = span / (1.2 + a * 13.0 ** 2) / 165.0 * 1e6
    assert bandgap.box_tempco(temps, values) == pytest.approx(hand, rel=1e-3)


# ------------------------------------------------------------------------------
# Row judgement
# ------------------------------------------------------------------------------

def entries(vrefs):
    return [{"corner": "tt", "temp": temp, "vref_v": value, "iref_err_pct": 0.0, "idd_ma": 0.05}
            for temp, value in zip((-40.0, 27.0, 125.0), vrefs)]


@pytest.mark.parametrize("vrefs, worst", [((1.20, 1.22, 1.29), 1.29), ((1.29, 1.22, 1.155), 1.155)])
def test_worst_vref_in_both_orders(spec, vrefs, worst):
    verdicts = {name: (value, holds) for name, value, holds in bandgap.judge(spec, entries(vrefs))}
    assert verdicts["vref"][0] == worst
    verdicts = {name: (value, holds) for name, value, holds in bandgap.judge(spec, entries(vrefs[::-1]))}
    assert verdicts["vref"][0] == worst


def test_vref_just_past_its_margin(spec):
    window = spec.limits["vref"]
    margin = spec.margins["vref"]
    inside = window.high - margin - 1e-4
    outside = window.high - margin + 1e-4
    held = {name: holds for name, _, holds in bandgap.judge(spec, entries((1.2, 1.2, inside)))}
    missed = {name: holds for name, _, holds in bandgap.judge(spec, entries((1.2, 1.2, outside)))}
    assert held["vref"] and not missed["vref"]


def test_idd_just_past_its_margin(spec):
    target = spec.limits["idd"].high * (1 - spec.margins["idd"])
    for value, holds in ((target - 1e-5, True), (target + 1e-5, False)):
        rows = [dict(entry, idd_ma=value) for entry in entries((1.2, 1.2, 1.2))]
        verdict = {name: ok for name, _, ok in bandgap.judge(spec, rows)}
        assert verdict["idd"] is holds


@pytest.mark.parametrize("order", [1, -1])
def test_least_phase_margin_in_both_orders(order):
    checks = [{"corner": "tt", "temp": 27.0, "pm_deg": 70.0, "fc_mhz": 1.0},
              {"corner": "ff", "temp": 125.0, "pm_deg": 61.0, "fc_mhz": 1.0},
              {"corner": "ss", "temp": -40.0, "pm_deg": None, "fc_mhz": None}][::order]
    assert bandgap.least_margin(checks)["corner"] == "ss"
    assert bandgap.least_margin([check for check in checks if check["pm_deg"]])["corner"] == "ff"


# ------------------------------------------------------------------------------
# Miller side
# ------------------------------------------------------------------------------

SIDES = [10.0, 12.0, 14.0, 16.0, 18.0, 20.0, 24.0, 28.0, 32.0, 40.0]


@pytest.mark.parametrize("sides", [SIDES, [32.0], [20.0, 40.0]], ids=["ten", "one", "two"])
def test_least_side_at_every_position(sides):
    for least in sides:
        tried = []

        def holds(side):
            tried.append(side)
            return side >= least

        assert bandgap.least_side(sides, holds) == least
        assert len(set(tried)) <= 1 + math.ceil(math.log2(len(sides)))


def test_least_side_when_every_side_fails():
    assert bandgap.least_side(SIDES, lambda side: False) is None


def fake_loop(threshold, calls, margins=(70.0, 60.0)):
    """A loop check that gives the first margin from threshold um of side up
    and the second below it, and no figure for the sides in calls["missing"]."""
    def check(spec, netlist, folder, jobs):
        side = float(Path(folder).name.removeprefix("side_"))
        calls["sides"].append(side)
        pm = None if side in calls["missing"] else margins[0] if side >= threshold else margins[1]
        return [{"corner": corner, "temp": temp, "pm_deg": pm, "fc_mhz": None if pm is None else 10.0}
                for corner, temp in spec.conditions]
    return check


def test_size_takes_the_least_side_that_holds(tmp_path, monkeypatch, spec, sizing):
    # the target exactly from 24 um up, a hair under it below
    target = spec.limits["pm"].low + spec.margins["pm"]
    calls = {"sides": [], "missing": set()}
    monkeypatch.setattr(bandgap, "loop_check", fake_loop(24.0, calls, (target, target - 0.01)))
    result = bandgap.size(spec, jobs=1, work=tmp_path / "work", log=lambda text: None)
    assert result["devices"]["miller"]["w"] == 24.0 == result["devices"]["miller"]["l"]
    assert 40.0 in calls["sides"] and 20.0 in calls["sides"]
    devices = {name: value for name, value in result["devices"].items() if name != "miller"}
    assert devices == {name: value for name, value in sizing["devices"].items() if name != "miller"}
    same_predictions(result["predictions"], sizing["predictions"])


def test_size_refuses_a_loop_check_that_gives_no_figure(tmp_path, monkeypatch, spec):
    calls = {"sides": [], "missing": set(SIDES)}
    monkeypatch.setattr(bandgap, "loop_check", fake_loop(0.0, calls))
    with pytest.raises(SizeError, match="no Miller side"):
        bandgap.size(spec, jobs=1, work=tmp_path / "work", log=lambda text: None)
    assert calls["sides"] == [40.0]


# ------------------------------------------------------------------------------
# Predictions against the benches
# ------------------------------------------------------------------------------

def bench(spec, name, corner, temp, netlist):
    """A bench deck as the sign-off writes it, with its simulator options."""
    params = spec.corners[corner]["params"]
    cells = netlist + f"\n.options {spec.options}\n"
    text = simulate.deck("sky130", corner, temp, spec.corners[corner]["vdd"], params, cells,
                         ROOT / f"benches/{name}.sp")
    return text.replace("$ROOT", str(ROOT))


def test_sizes_equal_the_committed_ones(design, sizing):
    devices, sizes = sizing["devices"], design["sizes"]
    for name in ("mirror", "iref", "tail", "pair", "load", "stage2"):
        assert sizes[name] == devices[name]["m"], name
    assert sizes["stage2_load"] == devices["stage2_load"]
    assert design["segments"] == devices["r2"]["segments"]
    assert design["body"] / design["segments"] == pytest.approx(devices["r2"]["l"], abs=1e-4)
    assert design["current"] * 1e6 == pytest.approx(sizing["branch_ua_tt27"], abs=1e-4)
    assert sizes["offset_mv"] == sizing["offset_sigma_mv"]


def test_predictions_equal_the_committed_ones(design, sizing):
    same_predictions(design["entries"], sizing["predictions"])
    assert bandgap.tempcos(design["entries"]) == pytest.approx(sizing["tempco_ppm"], abs=0.015)


def test_predictions_against_the_op_bench(tmp_path, spec, design):
    netlist = (ROOT / "views/bgr/bgr.spice").read_text()
    predicted = {(entry["corner"], entry["temp"]): entry for entry in design["entries"]}
    for temp in (-40.0, 27.0, 125.0):
        text = bench(spec, "bgr_op", "tt", temp, netlist)
        figures = simulate.run(text, tmp_path / f"op_{temp:g}")
        entry = predicted[("tt", temp)]
        assert figures["vref_v"] == pytest.approx(entry["vref_v"], abs=5e-3)
        assert figures["iref_ua"] == pytest.approx(entry["iref_ua"], rel=0.01)
        assert figures["law_ua"] == pytest.approx(entry["law_ua"], rel=2e-3)
        # One branch is about a tenth of the supply current, and the model
        # reads within 4.5 % of the bench at the ends of the box.
        assert figures["idd_ma"] == pytest.approx(entry["idd_ma"], rel=0.05)


def test_predicted_tempco_against_the_temp_bench(tmp_path, spec, design):
    netlist = (ROOT / "views/bgr/bgr.spice").read_text()
    figures = simulate.run(bench(spec, "temp", "tt", 27.0, netlist), tmp_path / "temp")
    predicted = bandgap.tempcos(design["entries"])["tt"]
    # a factor of two either way is caught
    assert 0.5 < predicted / figures["tc_ppm"] < 2.0


# ------------------------------------------------------------------------------
# Rendering
# ------------------------------------------------------------------------------

def test_rendered_views_equal_the_committed_ones(sizing):
    schematic, law = bandgap.render(sizing)
    assert schematic == (ROOT / "views/bgr/bgr.spice").read_text()
    assert law == (ROOT / "views/bgr/iref_law.spice").read_text()


def test_schematic_holds_no_ideal_element(sizing):
    schematic, _ = bandgap.render(sizing)
    statement = ""
    for line in schematic.splitlines():
        if not line.strip() or line.startswith("*"):
            continue
        if not line.startswith("+"):
            statement = line
        if statement.startswith("."):
            continue
        assert line[0].lower() == "x", line


def test_iref_law_stand_in_names_the_law(sizing):
    _, law = bandgap.render(sizing)
    assert f"l={sizing['law']['l']}" in law
    assert re.search(rf"^fo\s+VSS\s+OUT\s+vr\s+{sizing['law']['ratio']}\s*$", law, re.M)


# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("changes, message", [
    ({"units": "units = []"}, "branch.units"),
    ({"gm_id": "gm_id = -3"}, "mirror.gm_id"),
    ({"sides": "sides = [0.0]"}, "miller.sides"),
    ({"law": 'law = "/nonexistent/tia.toml"'}, "IREF law not found"),
])
def test_bad_spec_is_refused(tmp_path, changes, message):
    with pytest.raises(SizeError, match=re.escape(message)):
        bandgap.load_spec(write_spec(tmp_path, spec_text(**changes)), root=ROOT)


def test_garbled_spec_is_refused(tmp_path):
    path = write_spec(tmp_path, spec_text() + "\n[mirror\n")
    with pytest.raises(SizeError, match="not valid TOML"):
        bandgap.load_spec(path, root=ROOT)


def test_missing_spec_is_refused(tmp_path):
    with pytest.raises(SizeError, match="not found"):
        bandgap.load_spec(tmp_path / "none.toml", root=ROOT)


def test_weak_start_up_sink_is_refused(tmp_path):
    spec = bandgap.load_spec(write_spec(tmp_path, spec_text(sink="sink   = 0.01")), root=ROOT)
    with pytest.raises(SizeError, match="start-up"):
        bandgap.size(spec, jobs=1, work=tmp_path / "work", log=lambda text: None)


def test_infeasible_spec_names_the_row_and_writes_nothing(tmp_path, capsys):
    path = write_spec(tmp_path, spec_text(idd="idd  = 0.9"))
    out = tmp_path / "out" / "sizing.json"
    status = cli.main(["size", "bandgap", "--spec", str(path), "--out", str(out)])
    assert status == 1
    error = capsys.readouterr().err
    assert "infeasible" in error and "idd" in error
    assert not out.parent.exists() or not any(out.parent.iterdir())


@pytest.mark.parametrize("arguments, status", [
    (["--kit", "nokit"], 2),
    (["--spec", "/nonexistent/bgr.toml"], 2),
])
def test_command_errors_write_nothing(tmp_path, capsys, arguments, status):
    out = tmp_path / "sizing.json"
    assert cli.main(["size", "bandgap", "--out", str(out), *arguments]) == status
    assert capsys.readouterr().err
    assert not any(tmp_path.iterdir())


# ------------------------------------------------------------------------------
# Offset budget
# ------------------------------------------------------------------------------

def test_pair_offset_by_hand(spec, sizing):
    # sqrt(2) A_VT / sqrt(W L) of the kit's lvt threshold mismatch
    typical = open_tables(TABLES, "sky130", "tt", 27.0)
    devices = sizing["devices"]
    sizes = {"mirror": devices["mirror"]["m"], "tail": devices["tail"]["m"], "pair": devices["pair"]["m"],
             "load": devices["load"]["m"]}
    parts = bandgap.offset_parts(spec, typical, sizes, sizing["branch_ua_tt27"] * 1e-6)
    area = devices["pair"]["w"] * devices["pair"]["l"] * devices["pair"]["m"]
    hand = math.sqrt(2) * 0.01089 / math.sqrt(area)
    assert parts["pair"] == pytest.approx(hand, rel=1e-3)
    assert math.sqrt(sum(value ** 2 for value in parts.values())) <= spec.amp["offset_mv"] * 1e-3


def test_offset_budget_just_past_the_sizes(spec, sizing):
    # a budget a hair under what the committed sizes give makes the pair or a load grow
    typical = open_tables(TABLES, "sky130", "tt", 27.0)
    current = sizing["branch_ua_tt27"] * 1e-6
    units = sizing["devices"]["r1"]["units"]
    total = math.sqrt(sum(value ** 2 for value in sizing["offset_sigma_mv"].values()))
    tight = bandgap.Spec(**{**spec.__dict__, "amp": dict(spec.amp, offset_mv=total * 0.999)})
    loose = bandgap.Spec(**{**spec.__dict__, "amp": dict(spec.amp, offset_mv=total * 1.001)})
    kept = bandgap.device_sizes(loose, typical, current, units)
    grown = bandgap.device_sizes(tight, typical, current, units)
    assert (kept["pair"], kept["load"]) == (sizing["devices"]["pair"]["m"], sizing["devices"]["load"]["m"])
    assert grown["pair"] + grown["load"] > kept["pair"] + kept["load"]


def test_unknown_device_has_no_mismatch():
    with pytest.raises(bandgap.kits.KitError, match="no threshold mismatch"):
        bandgap.kits.kit("sky130").pelgrom("nfet_99")
