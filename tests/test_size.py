# ==============================================================================
# tests/test_size.py        sizing spec, row judgement and search errors
# ==============================================================================

import math
import os
import re
from dataclasses import replace
from pathlib import Path
from types import SimpleNamespace

import pytest
from scipy.optimize import brentq

from wenrix import cli, rail, simulate, size, tia
from wenrix.tables import open_tables

ROOT = Path(__file__).resolve().parents[1]
SPEC = ROOT / "specs/tia.toml"


def spec_text(**changes):
    """The committed spec with some lines replaced, paths made absolute."""
    text = SPEC.read_text()
    for key in ("limits", "rows", "tables"):
        text = re.sub(rf'^{key}\s*=\s*"([^"]+)"', lambda match: f'{key} = "{ROOT / match.group(1)}"',
                      text, count=1, flags=re.M)
    for old, new in changes.items():
        if old.startswith("["):
            assert old in text, old
            text = text.replace(old, new, 1)
            continue
        pattern = re.compile(rf"^{re.escape(old)}\s*=.*$", re.M)
        assert pattern.search(text), old
        text = pattern.sub(new, text, count=1)
    return text


def write_spec(tmp_path, text):
    path = tmp_path / "tia.toml"
    path.write_text(text)
    return path


def row(upper, bound=2.0, margin=None):
    return size.Row(name="r", figure="ac.bw_ghz", bound=bound, upper=upper, margin=margin or {"add": 0.0},
                    corners=("tt",), temps=(27.0,), gains=(0,))


# ------------------------------------------------------------------------------
# Rows
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("upper, worst", [(False, 1.5), (True, 2.5)])
def test_worst_point_in_both_orders(upper, worst):
    values = [(("tt", 27.0, 0), 1.5), (("ss", -40.0, 0), 2.5)]
    assert row(upper).worst(values)[1] == worst
    assert row(upper).worst(values[::-1])[1] == worst


def test_unknown_value_is_the_worst():
    values = [(("tt", 27.0, 0), 1.5), (("ss", -40.0, 0), math.nan)]
    assert math.isnan(row(False).worst(values)[1])
    assert not row(False).holds(math.nan)


def test_margin_moves_the_limit_inward():
    assert row(False, 2.0, {"add": 0.5}).target == 2.5
    assert row(True, 1.0, {"add": 0.3}).target == pytest.approx(0.7)
    assert row(False, 1.0, {"part": 0.1}).target == pytest.approx(1.1)
    assert row(True, 1.0, {"part": 0.2}).target == pytest.approx(0.8)


@pytest.mark.parametrize("value, holds", [(2.01, True), (1.99, False)])
def test_gain_step_row_just_past_two_db(value, holds):
    assert row(False, 2.0).holds(value) is holds


# ------------------------------------------------------------------------------
# Figures, judgement and switches on stand-in points
# ------------------------------------------------------------------------------

GAIN_STEP = size.Row(name="gain_step", figure="steps.step_min_db", bound=2.0, upper=False,
                     margin={"add": 0.5}, corners=("tt",), temps=(27.0,), gains=())
PEAKING = size.Row(name="peaking", figure="ac.peaking_db", bound=1.0, upper=True, margin={"add": 0.3},
                   corners=("tt",), temps=(27.0,), gains=(0, 1, 2, 3))
BW = size.Row(name="bw", figure="ac.bw_ghz", bound=1.0, upper=False, margin={"part": 0.1},
              corners=("tt",), temps=(27.0,), gains=(0, 1, 2, 3))


def levels_of(steps, bottom=50.0):
    """Midband levels of codes 0 to 3 that rise by steps."""
    levels = [bottom]
    for step in steps:
        levels.append(levels[-1] + step)
    return levels


@pytest.mark.parametrize("steps", [(3.3, 1.82, 3.0), (3.0, 1.82, 3.3), (1.82, 3.3, 3.0), (3.0, 3.3, 1.82)])
def test_least_gain_step_of_unequal_steps(steps):
    key = ("tt", 27.0, 1.0)
    biases = {key: SimpleNamespace(condition=None)}
    evaluation = size.Evaluation(SimpleNamespace(allowance=None), None, biases)
    for code, level in zip(size.CODES, levels_of(steps)):
        evaluation.cache[("midband", key, code)] = level
    assert evaluation.figure("step_min_db", key, 3) == pytest.approx(1.82)
    point, value = evaluation.worst(GAIN_STEP)
    assert point == ("tt", 27.0, None, 1.0)
    assert value == pytest.approx(1.82)
    assert not GAIN_STEP.holds(value)


class StandIn:
    """Worst values of each row, as an Evaluation gives them."""

    def __init__(self, values):
        self.values = values

    def worst(self, row):
        return (row.corners[0], row.temps[0], 3, 1.0), self.values[row.name]


def judging(rows, values):
    search = object.__new__(size.Search)
    search.spec = SimpleNamespace(rows=rows)
    search.evaluation = lambda design, biases: StandIn(values)
    return search


@pytest.mark.parametrize("values, failed", [
    ({"peaking": 0.75, "bw": 1.2}, "peaking"),
    ({"peaking": 0.95, "bw": 1.2}, "peaking"),
    ({"peaking": 0.5, "bw": 1.05}, "bw"),
    ({"peaking": 0.69, "bw": 1.11}, ""),
])
def test_judge_holds_each_row_to_its_target(values, failed):
    search = judging([PEAKING, BW], values)
    candidate = size.Candidate(design=None, current=0.5, step_db=3.0)
    assert search.judge(candidate, None) is (not failed)
    assert candidate.failed.split(":")[0] == failed


class SwitchPoint:
    """One point whose switch has the on-resistance shares given for each
    finger count, against a leg of 1 kohm."""

    def __init__(self, shares):
        self.shares = shares
        self.condition = SimpleNamespace(tables=SimpleNamespace(resistance=lambda name, l: 1000.0))

    def switch(self, fingers):
        return 1 / (self.shares[fingers] * 1000.0), 0.0, 0.0


@pytest.mark.parametrize("reverse", [False, True])
def test_switch_takes_its_fingers_at_the_worst_point(reverse):
    points = {("tt", 27.0, 1.0): SwitchPoint({2: 0.10, 4: 0.05, 8: 0.025}),
              ("ss", -40.0, 1.0): SwitchPoint({2: 0.30, 4: 0.15, 8: 0.075}),
              ("ss", -40.0, 0.9): SwitchPoint({2: 0.50, 4: 0.40, 8: 0.30})}
    if reverse:
        points = dict(reversed(points.items()))
    search = object.__new__(size.Search)
    search.spec = SimpleNamespace(grid={"switch_fingers": [8, 2, 4], "switch_share": 0.2})
    leg = tia.Branch(l=5.0, segments=1, switch_fingers=2)
    assert search.switch_fingers(points, leg) == 4


@pytest.mark.parametrize("share, fingers", [(0.199, 2), (0.201, 4)])
def test_switch_share_just_past_its_limit(share, fingers):
    points = {("tt", 27.0, 1.0): SwitchPoint({2: share, 4: share / 2, 8: share / 4})}
    search = object.__new__(size.Search)
    search.spec = SimpleNamespace(grid={"switch_fingers": [2, 4, 8], "switch_share": 0.2})
    assert search.switch_fingers(points, tia.Branch(l=5.0, segments=1, switch_fingers=2)) == fingers


def test_supply_holds_both_inverters_the_rail_and_the_bandgap():
    operating = rail.Operating(scale=1.0, iref=20e-6, v_y=1.56, vdda=1.56, headroom=0.24, state="regulating",
                               inverter=0.15e-3, bias=0.04e-3, mirror=0.05e-3)
    spec = SimpleNamespace(rail={"bandgap_ma": 0.1})
    assert size.supply_ma(spec, operating) == pytest.approx(2 * 0.15 + 0.04 + 0.05 + 0.1)


# ------------------------------------------------------------------------------
# Spec file
# ------------------------------------------------------------------------------

def test_committed_spec_loads():
    spec = size.load_spec(SPEC, root=ROOT)
    names = {row.name for row in spec.rows}
    assert {"zt_high", "bw", "noise", "peaking", "thd", "idd", "gain_step"} <= names
    assert {"idd_iref", "bw_iref", "thd_iref"} <= names
    assert set(spec.unmodelled) == {"loop_pm", "loop_step"}
    assert spec.rail["mode"] == "regulated"
    assert spec.reported == (1.0, 0.9, 1.1)
    assert len(spec.conditions) == 9


@pytest.mark.parametrize("changes, message", [
    ({"[grid]": "[gridd]"}, "gridd"),
    ({"candidates": "candidates = 0"}, "candidates"),
    ({"thd": "thd_typo = {add = 1.0}"}, "thd"),
    ({"zt_high": "zt_high = {more = 1.5}"}, "zt_high"),
    ({"nfet_fingers": "nfet_fingers = []"}, "nfet_fingers"),
    ({"c_in": "c_in = \"16f\""}, "c_in"),
])
def test_partial_or_bad_spec_is_refused(tmp_path, changes, message):
    path = write_spec(tmp_path, spec_text(**changes))
    with pytest.raises(size.SizeError, match=message):
        size.load_spec(path, root=ROOT)


@pytest.mark.parametrize("changes, message", [
    ({"mode": 'mode = "fixed"'}, "rail.mode"),
    ({"n": "n = []"}, "rail.n"),
    ({"n": 'n = [6, "8"]'}, "rail.n"),
    ({"regulating_mv": "regulating_mv = -200"}, "rail.regulating_mv"),
    ({"bandgap_ma": "bandgap_ma_typo = 0.1"}, "bandgap_ma"),
    ({"drop_mv": 'drop_mv = "20 mV"'}, "rail.pass.drop_mv"),
    ({"drop_corner": 'drop_corner = "sf"'}, "drop_corner"),
    ({"drop_temp": 'drop_temp = "cold"'}, "rail.pass.drop_temp"),
    ({"sink": "sink = 1.5"}, "rail.mirror.sink"),
    ({"output": "output = 0"}, "rail.source.output"),
    ({"[rail.keeper]": "[rail.keep]"}, "keep"),
    ({"cap": "cap = {w = 5.0, l = 5.0}"}, "rail.filter.cap"),
    ({"ohm": "ohm = {value = 5000}"}, "rail.zero.ohm"),
    ({"mim": "mim = [30.0, 30.0, 4]"}, "rail.decoupling.mim"),
])
def test_bad_rail_entry_is_refused_in_one_line(tmp_path, changes, message):
    path = write_spec(tmp_path, spec_text(**changes))
    with pytest.raises(size.SizeError, match=message) as error:
        size.load_spec(path, root=ROOT)
    assert "\n" not in str(error.value)


def test_rail_without_its_section_is_refused(tmp_path):
    text = spec_text()
    start = text.index("[rail]")
    text = text[:start] + text[text.index("# IREF = ratio"):]
    for table in ("mirror", "source", "pass", "filter", "pair", "load", "stage2", "miller", "zero", "keeper",
                  "decoupling"):
        assert f"[rail.{table}]" not in text
    with pytest.raises(size.SizeError, match=r"\[rail\] is missing"):
        size.load_spec(write_spec(tmp_path, text), root=ROOT)


def test_another_kit_is_refused():
    with pytest.raises(size.SizeError, match="nokit"):
        size.load_spec(SPEC, kit_name="nokit", root=ROOT)


def test_garbled_spec_is_refused(tmp_path):
    path = write_spec(tmp_path, spec_text()[:300] + "\n[margins\n")
    with pytest.raises(size.SizeError, match="not valid TOML"):
        size.load_spec(path, root=ROOT)


def test_missing_spec_is_refused(tmp_path):
    with pytest.raises(size.SizeError, match="not found"):
        size.load_spec(tmp_path / "none.toml", root=ROOT)


def test_limits_of_another_kit_are_refused(tmp_path):
    limits = (ROOT / "signoff/tia.limits.toml").read_text().replace('kit  = "sky130"', 'kit  = "nokit"')
    (tmp_path / "limits.toml").write_text(limits)
    path = write_spec(tmp_path, spec_text(limits=f'limits = "{tmp_path / "limits.toml"}"'))
    with pytest.raises(size.SizeError, match="nokit"):
        size.load_spec(path, root=ROOT)


def test_row_without_a_model_is_refused(tmp_path):
    rows = (ROOT / "signoff/tia.toml").read_text().replace('figure = "steps.step_min_db"',
                                                            'figure = "steps.slew_v_ns"')
    (tmp_path / "rows.toml").write_text(rows)
    path = write_spec(tmp_path, spec_text(rows=f'rows = "{tmp_path / "rows.toml"}"'))
    with pytest.raises(size.SizeError, match="slew_v_ns"):
        size.load_spec(path, root=ROOT)


# ------------------------------------------------------------------------------
# Search on the tables
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def plain_steps():
    """A search whose gain_step row carries no margin, and the biases of one core."""
    search = size.Search(size.load_spec(SPEC, root=ROOT), log=lambda line: None)
    rows = [replace(row, margin={"add": 0.0}) if row.name == "gain_step" else row for row in search.spec.rows]
    search.spec = replace(search.spec, rows=rows)
    core = search.blank(0.15, 8, 8)
    return search, core, search.biases(core, search.sizes(core, 12))


@pytest.mark.parametrize("step_db, fails", [(1.98, True), (2.3, False)])
def test_gain_step_just_past_its_limit(plain_steps, step_db, fails):
    search, core, biases = plain_steps
    design, reason = search.feedback(core, biases, step_db)
    assert design is not None, reason
    [gain_step] = [row for row in search.spec.rows if row.name == "gain_step"]
    point, value = search.evaluation(design, biases).worst(gain_step)
    print(f"steps of {step_db} dB at tt 27 C: least step {value:.3f} dB at {size.describe(point)}")
    assert (value < 2.0) is fails
    assert gain_step.holds(value) is not fails


@pytest.fixture(scope="module")
def chosen_core():
    """The committed spec's feedback for its chosen core (4 + 8 fingers, 16
    source fingers) with 3 dB steps."""
    search = size.Search(size.load_spec(SPEC, root=ROOT), log=lambda line: None)
    core = search.blank(0.15, 4, 8)
    biases = search.biases(core, search.sizes(core, 16))
    design, reason = search.feedback(core, biases, 3.0)
    assert design is not None, reason
    return search, biases, design


def test_feedback_capacitor_is_the_least_that_holds_the_peaking_target(chosen_core):
    search, biases, design = chosen_core
    [peaking] = search.row_of("peaking_db")
    sides = sorted(search.spec.grid["cf_side"])
    bare = {}
    for code in (3, 2, 1, 0):
        side = design.rf3.cf if code == 3 else design.legs[2 - code].cf
        worst = {}
        for trial in sides[:sides.index(side) + 1]:
            values = search.evaluation(search.with_cf(design, code, trial), biases).row_values(peaking)
            worst[trial] = max(value for point, value in values if point[2] == code)
        print(f"code {code}: " + ", ".join(f"{trial:g} um {value:.4f} dB" for trial, value in worst.items()))
        assert peaking.holds(worst[side])
        assert all(not peaking.holds(value) for trial, value in worst.items() if trial < side)
        bare[code] = worst[sides[0]]

    # Code 3 without a capacitor peaks between the target and the limit,
    # which only the margin refuses.
    assert peaking.target < bare[3] <= peaking.bound


# ------------------------------------------------------------------------------
# Rows at IREF 0.9 and 1.1 times the law
# ------------------------------------------------------------------------------

def spec_with_rows(tmp_path, edit=lambda text: text):
    """The committed spec on an edited copy of the sign-off's rows."""
    own = (ROOT / "signoff/tia.toml").read_text()
    edited = edit(own)
    (tmp_path / "rows.toml").write_text(edited)
    return write_spec(tmp_path, spec_text(rows=f'rows = "{tmp_path / "rows.toml"}"'))


def idd_iref_at(scales):
    """An edit that gives the row idd_iref other IREF scales."""
    def edit(text):
        start = text.index('name   = "idd_iref"')
        end = text.index("[[spec]]", start)
        block = text[start:end]
        changed = block.replace("iref_k = [0.9, 1.1]", f"iref_k = {scales}")
        assert changed != block
        return text[:start] + changed + text[end:]
    return edit


def test_iref_rows_are_read_with_their_scales(tmp_path):
    spec = size.load_spec(spec_with_rows(tmp_path), root=ROOT)
    scaled = {row.name: row.scales for row in spec.rows if row.scales != (1.0,)}
    assert scaled == {"idd_iref": (0.9, 1.1), "bw_iref": (0.9, 1.1), "thd_iref": (0.9, 1.1)}
    assert spec.scales == (1.0, 0.9, 1.1)


@pytest.mark.parametrize("scales", ["[]", '["high"]', "[0.9, -1.1]"])
def test_bad_iref_scale_is_refused(tmp_path, scales):
    with pytest.raises(size.SizeError, match="idd_iref at.iref_k"):
        size.load_spec(spec_with_rows(tmp_path, idd_iref_at(scales)), root=ROOT)


def test_margin_of_no_row_is_refused(tmp_path):
    text = spec_text(idd_iref="idd_iref  = {part = 0.0}\nidd_ireff = {part = 0.0}")
    with pytest.raises(size.SizeError, match="idd_ireff"):
        size.load_spec(write_spec(tmp_path, text), root=ROOT)


@pytest.mark.parametrize("changes, message", [
    ({"loop_step": ""}, "no model of loop.step_settle_pct"),
    ({"loop_step": 'loop_step = ""'}, "reason in words"),
    ({"loop_step": "loop_step = 3"}, "reason in words"),
    ({"loop_step": 'loop_step = "judged by the sign-off"\nbw = "modelled"'}, "sizing models ac.bw_ghz"),
    ({"loop_step": 'loop_step = "judged by the sign-off"\nloop_gain = "no such row"'}, "loop_gain"),
])
def test_bad_unmodelled_rows_are_refused(tmp_path, changes, message):
    with pytest.raises(size.SizeError, match=message):
        size.load_spec(write_spec(tmp_path, spec_text(**changes)), root=ROOT)


def test_iref_rows_are_judged_at_their_scales(tmp_path):
    spec = size.load_spec(spec_with_rows(tmp_path), root=ROOT)
    search = size.Search(spec, log=lambda line: None)
    core = search.blank(0.15, 8, 8)
    biases = search.biases(core, search.sizes(core, 12))
    assert {key[2] for key in biases} == {1.0, 0.9, 1.1}
    evaluation = search.evaluation(core, biases)
    [idd, idd_iref] = [[row for row in spec.rows if row.name == name][0] for name in ("idd", "idd_iref")]
    points = {point[3] for point, _ in evaluation.row_values(idd_iref)}
    assert points == {0.9, 1.1}
    # More IREF draws more current, so the high scale is the worst of idd_iref.
    point, high = evaluation.worst(idd_iref)
    assert point[3] == 1.1
    assert high > evaluation.worst(idd)[1]
    assert size.describe(point).endswith("IREF 1.1 x law")


def test_unmodelled_rows_run_at_every_point():
    loop = size.Row(name="loop_pm", figure="loop.pm_deg", bound=45.0, upper=False, margin={"add": 0.0},
                    corners=("tt", "ff"), temps=(-40.0, 125.0), gains=(), scales=(0.9, 1.1))
    spec = type("Spec", (), {"rows": [], "simulated": [loop]})()
    candidate = size.Candidate(design=None, current=0.0, step_db=3.0)
    runs = size.check_runs(spec, candidate)
    assert len(runs) == 8
    assert runs[("loop", "ff", 125.0, None, 1.1)] == [loop]
    assert loop.holds(45.01) and not loop.holds(44.99)


def test_unmodelled_row_without_a_check_bench_is_refused(tmp_path):
    def edit(text):
        return text + '\n[[spec]]\nname = "ripple"\nfigure = "psrr.ripple_db"\nmax = 1.0\n'
    text = spec_text(loop_step='loop_step = "no model"\nripple = "no model"',
                     rows=f'rows = "{tmp_path / "rows.toml"}"')
    (tmp_path / "rows.toml").write_text(edit((ROOT / "signoff/tia.toml").read_text()))
    with pytest.raises(size.SizeError, match="no bench psrr"):
        size.load_spec(write_spec(tmp_path, text), root=ROOT)


def test_check_runs_take_the_scale_of_the_worst_point():
    rows = [size.Row(name="bw_iref", figure="ac.bw_ghz", bound=1.0, upper=False, margin={"part": 0.1},
                     corners=("ss",), temps=(-40.0,), gains=(3,), scales=(0.9, 1.1)),
            size.Row(name="idd_iref", figure="op.idd_ma", bound=6.0, upper=True, margin={"part": 0.0},
                     corners=("ff",), temps=(125.0,), gains=(0,), scales=(0.9, 1.1))]
    spec = type("Spec", (), {"rows": rows, "simulated": []})()
    candidate = size.Candidate(design=None, current=0.0, step_db=3.0,
                               worst={"bw_iref": (("ss", -40.0, 3, 0.9), 1.2),
                                      "idd_iref": (("ff", 125.0, 0, 1.1), 1.0)})
    assert size.check_runs(spec, candidate) == {("ac", "ss", -40.0, 3, 0.9): [rows[0]],
                                                ("op", "ff", 125.0, 0, 1.1): [rows[1]]}
    assert size.bench_params(3, 0.9) == {"gain": 3, "iref_k": 0.9}
    assert size.bench_params(None, 1.0) == {"gain": 3, "iref_k": 1.0}


def test_infeasible_spec_names_the_row_and_writes_nothing(tmp_path, capsys):
    text = spec_text(nfet_fingers="nfet_fingers   = [4]", pfet_fingers="pfet_fingers   = [8]",
                     gain_step_db="gain_step_db   = [3.0]", bw="bw        = {part = 2.0}")
    path = write_spec(tmp_path, text)
    out = tmp_path / "out" / "sizing.json"
    status = cli.main(["size", "tia", "--spec", str(path), "--out", str(out)])
    error = capsys.readouterr().err.strip().splitlines()
    assert status == 1
    assert len(error) == 1 and "infeasible" in error[0] and "bw" in error[0]
    assert not out.parent.exists() or not list(out.parent.iterdir())


@pytest.mark.parametrize("arguments, status", [
    (["--kit", "nokit"], 2),
    (["--spec", "none.toml"], 2),
])
def test_command_errors_write_nothing(tmp_path, capsys, arguments, status):
    out = tmp_path / "sizing.json"
    assert cli.main(["size", "tia", "--out", str(out), *arguments]) == status
    error = capsys.readouterr().err.strip().splitlines()
    assert len(error) == 1 and error[0].startswith("wenrix size")
    assert not out.exists()


# ------------------------------------------------------------------------------
# Whole search on the tt 27 C case
# ------------------------------------------------------------------------------

CASE      = ROOT / "tests/cases/size_tt27.toml"
CORE_LINE = re.compile(r"core (\d+)n/(\d+)p L \S+, source (\d+), ([\d.]+) mA, steps \S+ dB: (.+)$")

# ngspice against the model at each row's worst point: an added amount in the
# row's unit or a share of the ngspice figure
AGREEMENT = {
    "zt_high":   ("add",  0.05),
    "bw":        ("part", 0.03),
    "peaking":   ("add",  0.03),
    "noise":     ("part", 0.15),
    "thd":       ("part", 0.25),
    "idd":       ("part", 0.01),
    "gain_step": ("add",  0.02),
}


@pytest.fixture(scope="module")
def tt27(tmp_path_factory):
    """size.size on the case with its ngspice check, with the log and the
    check's work folder."""
    work = tmp_path_factory.mktemp("size_tt27")
    lines = []
    with pytest.MonkeyPatch.context() as patch:
        patch.chdir(ROOT)
        spec = size.load_spec(CASE, root=ROOT)
        sizing = size.size(spec, jobs=2, work=work, log=lines.append)
    return SimpleNamespace(spec=spec, sizing=sizing, log=lines, work=work)


def predicted(sizing, code):
    [entry] = [entry for entry in sizing["predictions"] if entry["gain"] == code]
    return entry


class HandCore:
    """The dark inverter of the chosen core at tt 27 C, solved from the tables
    alone at the predicted VDDA."""

    def __init__(self, sizing):
        tables = open_tables(ROOT / "build/lut", "sky130", "tt", 27.0)
        nfet, pfet = tables.device(tia.NFET), tables.device(tia.PFET)
        core = sizing["core"]
        l = core["nfet"]["l"]
        wn = core["nfet"]["w"] * core["nfet"]["fingers"] / nfet.w
        wp = core["pfet"]["w"] * core["pfet"]["fingers"] / pfet.w
        vdda = predicted(sizing, 3)["vdda"]

        def excess(volts):
            return nfet.quantities(l, volts, volts, 0.0)["id"] * wn \
                - pfet.quantities(l, vdda - volts, vdda - volts, 0.0)["id"] * wp

        self.trip = brentq(excess, 0.2, vdda - 0.2, xtol=1e-9)
        n = nfet.quantities(l, self.trip, self.trip, 0.0)
        p = pfet.quantities(l, vdda - self.trip, vdda - self.trip, 0.0)
        self.gm = n["gm"] * wn + p["gm"] * wp
        self.gds = n["gds"] * wn + p["gds"] * wp
        self.current = n["id"] * wn
        self.resistor = tables.resistor(tia.RESISTOR)

    def zt_dbohm(self, length, segments):
        """Z_T of code 3 at DC, where only R_F3 closes the loop."""
        fit = self.resistor
        feedback = segments * (fit["sheet"] * length / fit["w"] + fit["end"])
        return 20 * math.log10((self.gm * feedback - 1) / (self.gm + self.gds))


def test_tt27_case_picks_the_least_current_core_that_meets_every_row(tt27):
    tried = [match.groups() for match in map(CORE_LINE.search, tt27.log) if match]
    currents = [float(entry[3]) for entry in tried]
    print("\n".join(tt27.log))
    assert len(tried) >= 2 and currents == sorted(currents)

    # The cheaper cores miss a row and are passed over.
    meeting = [entry for entry in tried if entry[4] == "meets every row"]
    first = meeting[0]
    assert tried.index(first) > 0
    assert float(first[3]) == min(float(entry[3]) for entry in meeting)

    sizing = tt27.sizing
    assert (sizing["core"]["nfet"]["fingers"], sizing["core"]["pfet"]["fingers"],
            sizing["rail"]["source"]["output"]) == tuple(int(value) for value in first[:3])
    assert round(sizing["current_tt27_ma"], 3) == float(first[3])
    assert "  ngspice check of candidate 0: every row holds" in tt27.log


def test_tt27_case_rf3_is_the_least_length_that_reaches_its_target(tt27):
    sizing = tt27.sizing
    hand = HandCore(sizing)
    rf3 = sizing["feedback"]["rf3"]
    step = tt27.spec.grid["rf3_step"]
    [zt_high] = [row for row in tt27.spec.rows if row.name == "zt_high"]
    chosen = hand.zt_dbohm(rf3["l"], rf3["segments"])
    shorter = hand.zt_dbohm(rf3["l"] - step / rf3["segments"], rf3["segments"])
    print(f"R_F3 {rf3['segments']} x {rf3['l']:g} um: Z_T {chosen:.4f} dBohm by hand, "
          f"{predicted(sizing, 3)['zt_dbohm']:.4f} predicted; {step:g} um shorter {shorter:.4f} dBohm, "
          f"target {zt_high.target:g}")
    assert abs(hand.trip - predicted(sizing, 3)["trip_v"]) < 1e-3
    assert abs(chosen - predicted(sizing, 3)["zt_dbohm"]) < 0.005
    assert shorter < zt_high.target <= chosen


def test_tt27_case_supply_by_hand(tt27):
    sizing = tt27.sizing
    hand = HandCore(sizing)
    entry, mirror = sizing["rail"], sizing["rail"]["mirror"]
    iref = tt27.spec.iref["tt27_ua"] * 1e-6
    copies = (mirror["reference"] + mirror["tail"] + mirror["sink"]) / mirror["input"]
    supply = 1e3 * (2 * hand.current + hand.current / entry["n"] + iref * copies) \
        + tt27.spec.rail["bandgap_ma"]
    print(f"idd at tt 27 C: {supply:.4f} mA by hand, {predicted(sizing, 0)['idd_ma']:.4f} mA predicted")
    for code in size.CODES:
        assert predicted(sizing, code)["iref_ua"] == pytest.approx(1e6 * iref)
        assert predicted(sizing, code)["idd_ma"] == pytest.approx(supply, rel=0.005)
    assert sizing["current_tt27_ma"] == pytest.approx(supply, rel=0.005)


def test_tt27_case_check_agrees_with_the_predictions(tt27):
    sizing = tt27.sizing
    checks = {check["row"]: check for check in sizing["check"]}
    assert set(checks) == {row.name for row in tt27.spec.rows}
    for name, check in checks.items():
        kind, amount = AGREEMENT[name]
        allowed = amount if kind == "add" else amount * abs(check["ngspice"])
        print(f"{name} at code {check['gain']}: model {check['model']}, ngspice {check['ngspice']}")
        assert check["holds"] and check["ngspice"] is not None
        assert abs(check["model"] - check["ngspice"]) <= allowed
        assert check["model"] == pytest.approx(sizing["worst"][name]["value"], abs=1e-4)

    # the worst points against the predictions
    for name, figure in (("zt_high", "zt_dbohm"), ("bw", "bw_ghz"), ("peaking", "peaking_db"),
                         ("noise", "in_rms_ua"), ("thd", "thd_pct"), ("idd", "idd_ma")):
        check = checks[name]
        assert predicted(sizing, check["gain"])[figure] == pytest.approx(check["model"], abs=2e-3)


def test_tt27_case_gain_map_against_the_steps_bench(tt27):
    [log] = (tt27.work / "candidate0").glob("steps_*/run.log")
    measured = simulate.figures_of(log.read_text())
    step = tt27.sizing["gain_step_db"]
    top = predicted(tt27.sizing, 3)["zt_dbohm"]
    for code in size.CODES:
        level = predicted(tt27.sizing, code)["zt_dbohm"]
        print(f"code {code}: Z_T {level:.3f} predicted, {measured[f'zt_code{code}_dbohm']:.3f} dBohm steps.sp")
        assert abs(level - (top - (3 - code) * step)) < 0.01
        assert abs(level - measured[f"zt_code{code}_dbohm"]) < 0.05


def ngspice_stub(folder, output):
    """An ngspice on PATH that prints output and ends without an error."""
    folder.mkdir()
    stub = folder / "ngspice"
    stub.write_text(f"#!/bin/sh\ncat <<'END'\n{output}END\n")
    stub.chmod(0o755)
    return f"{folder}{os.pathsep}{os.environ['PATH']}"


@pytest.mark.parametrize("output", [
    "",
    "".join(f"{name} = 6l.5\n" for name in size.FIGURES.values()),
])
def test_check_that_prints_no_figure_fails(tmp_path, monkeypatch, output):
    monkeypatch.setenv("PATH", ngspice_stub(tmp_path / "bin", output))
    monkeypatch.chdir(ROOT)
    spec = size.load_spec(CASE, root=ROOT)
    search = size.Search(spec, log=lambda line: None)
    feasible, _ = search.run()
    checks = size.simulate_candidate(search, feasible[0], tmp_path / "check", 1)
    assert checks and all(not check["holds"] and check["ngspice"] is None for check in checks)
    with pytest.raises(size.SizeError, match="every candidate missed a row in ngspice"):
        size.size(spec, jobs=1, work=tmp_path / "size", log=lambda line: None)


# ------------------------------------------------------------------------------
# Check decks
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def rendered():
    from wenrix import tia
    from wenrix.netlist import load_sizing, render_tia_core

    sizing = load_sizing(ROOT / "views/tia/sizing.json")
    return render_tia_core(sizing), tia.design_of(sizing)


def test_check_netlist_holds_the_three_cells():
    from wenrix import tia
    from wenrix.netlist import load_sizing

    sizing = load_sizing(ROOT / "views/tia/sizing.json")
    spec = size.load_spec(SPEC, root=ROOT)
    text = size.check_netlist(spec, sizing, tia.design_of(sizing))
    for cell in ("tia_core", "tia_rail", "tia"):
        assert text.count(f".subckt {cell} ") == 1 and text.count(f".ends {cell}\n") == 1
    assert text.index("cwin IN VSS") < text.index(".ends tia_core")


def test_allowance_moves_every_gate_behind_its_resistor(rendered):
    from wenrix import tia

    netlist, design = rendered
    allowance = tia.Allowance(c_in=1e-15, c_out=2e-15, r_gate=1200.0)
    text = size.with_allowance(netlist, allowance, design)
    for name, gate in (("xmn", "GATE"), ("xmp", "GATE"), ("xmnr", "GATEr"), ("xmpr", "GATEr")):
        [line] = [line for line in text.splitlines() if line.split()[:1] == [name]]
        assert line.split()[2] == gate
    fingers = design.nfet_fingers + design.pfet_fingers
    assert f"rwgate IN GATE {1200.0 / fingers!r}" in text
    assert text.index("cwin IN VSS") < text.index(".ends tia_core")


@pytest.mark.parametrize("damage", [".ends tia_core", "xmn "])
def test_allowance_refuses_a_damaged_netlist(rendered, damage):
    from wenrix import tia

    netlist, design = rendered
    broken = netlist.replace(damage, "* removed ", 1)
    with pytest.raises(size.SizeError):
        size.with_allowance(broken, tia.Allowance(r_gate=1200.0), design)


@pytest.mark.parametrize("output, message", [
    ("bw_ghz = 1.5\nerror: Z_T does not fall 3 dB\n", "error"),
    ("bw_ghz = 1.5\nbw_ghz = 1.6\n", "twice"),
    ("bw_ghz = nan\n", "finite"),
])
def test_bench_output_that_must_fail(output, message):
    from wenrix import simulate

    with pytest.raises(simulate.SimulationError, match=message):
        simulate.figures_of(output)


def test_bench_output_is_read():
    from wenrix import simulate

    assert simulate.figures_of("Circuit: x\nbw_ghz = 1.5\npeaking_db = 0.25\nnote = text\n") == \
        {"bw_ghz": 1.5, "peaking_db": 0.25}


def test_closest_candidate_in_both_orders():
    rows = [row(False, 1.0, {"part": 0.1}), size.Row(name="p", figure="ac.peaking_db", bound=1.0, upper=True,
                                                      margin={"add": 0.3}, corners=("tt",), temps=(27.0,),
                                                      gains=(0,))]
    near = size.Candidate(design=None, current=0.0, step_db=3.0, worst={"r": (None, 1.05), "p": (None, 0.5)})
    far = size.Candidate(design=None, current=0.0, step_db=3.0, worst={"r": (None, 1.2), "p": (None, 0.9)})
    assert near.shortfall(rows) == pytest.approx(0.05)
    assert far.shortfall(rows) == pytest.approx(0.2)
    assert size.closer(near, far, rows) is near
    assert size.closer(far, near, rows) is near
