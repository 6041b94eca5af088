# ==============================================================================
# tests/test_state.py        physical-state figure against written raw files
# ==============================================================================

import contextlib
import io
import re
import shlex
import tomllib
from pathlib import Path

import pytest

from wenrix import state

ROOT   = Path(__file__).resolve().parents[1]
CONFIG = tomllib.loads((ROOT / "signoff/bgr.toml").read_text())

VDD    = 1.8
LIMITS = ["--rail-margin-v", "0.1", "--supply-ma", "0", "0.2", "--iref-law", "0.5", "2", "--vref-v", "1.15", "1.30"]

FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$", re.M)

# a physical solution of bgr_op at tt 27 C, in the raw file's names
POINT = {
    "v(vdd)":        1.8,
    "v(vddb)":       1.8,
    "v(vss)":        0.0,
    "v(vref)":       1.21224,
    "v(iref)":       0.70271,
    "v(xdut.vb)":    0.72216,
    "v(xdut.vg)":    0.72893,
    "i(vdd)":        -52.881e-6,
    "i(idd_bgr)":    52.881e-6,
    "i(vir)":        20.3364e-6,
    "i(vlaw)":       20.0103e-6,
}


def point(**changes):
    """POINT with some values changed, keyed by name with v_ or i_ for v( or i(."""
    values = dict(POINT)
    for key, value in changes.items():
        kind, _, name = key.partition("_")
        values[f"{kind}({name.replace('__', '.')})"] = value
    return values


def plot_text(values, plotname="Operating Point", flags="real"):
    lines = ["Title: * bench", "Date: Mon Dec 21 02:14:35  2026", "Command: ngspice-45",
             f"Plotname: {plotname}", f"Flags: {flags}", f"No. Variables: {len(values)}", "No. Points: 1",
             "Variables:"]
    for index, name in enumerate(values):
        kind = "voltage" if name.startswith("v(") else "current"
        lines.append(f"\t{index}\t{name}\t{kind}")
    lines.append("Values:")
    for index, value in enumerate(values.values()):
        lines.append(f"{' 0' if index == 0 else ''}\t{value:.15e}")
    return "\n".join(lines) + "\n"


def write_raw(folder, *solutions):
    path = folder / "state.raw"
    path.write_text("".join(plot_text(values) for values in solutions))
    return path


def run(folder, arguments=None, solutions=1, environ=None):
    """Exit status, figures and both outputs of wenrix.state on folder."""
    arguments = ["--solutions", str(solutions), *LIMITS] if arguments is None else arguments
    environ = {"SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": str(VDD)} if environ is None else environ
    out, err = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
        status = state.main(arguments, environ)
    figures = {name: float(value) for name, value in FIGURE.findall(out.getvalue())}
    return status, figures, out.getvalue(), err.getvalue()


def judged(folder, *solutions):
    write_raw(folder, *solutions)
    status, figures, _, err = run(folder, solutions=len(solutions))
    assert status == 0, err
    return figures


# ------------------------------------------------------------------------------
# Physical solution
# ------------------------------------------------------------------------------

def test_physical_solution_breaks_nothing(tmp_path):
    figures = judged(tmp_path, POINT)
    assert figures["state_broken"] == 0
    assert figures["state_idd_ma"] == pytest.approx(0.052881)
    assert figures["state_iref_ratio"] == pytest.approx(20.3364 / 20.0103, rel=1e-5)
    assert figures["state_vref_v"] == pytest.approx(1.21224)
    assert figures["state_node_v"] in (0.0, 1.8)


def test_every_voltage_is_a_node_and_currents_are_not(tmp_path):
    # a node that no list names, and a current far beyond the rails' volts
    figures = judged(tmp_path, {**POINT, "v(xdut.xcore.xr20.x0.rb)": 3.2, "i(vdd)": -5.0})
    assert figures["state_broken"] == 1
    assert figures["state_node_v"] == pytest.approx(3.2)


# ------------------------------------------------------------------------------
# Each limit, just inside and just past
# ------------------------------------------------------------------------------

EDGE = 1e-6

@pytest.mark.parametrize("changes, broken", [
    ({"v_xdut__vb": -0.1 + EDGE},          0),
    ({"v_xdut__vb": -0.1 - EDGE},          1),
    ({"v_xdut__vb": VDD + 0.1 - EDGE},     0),
    ({"v_xdut__vb": VDD + 0.1 + EDGE},     1),
    ({"i_idd_bgr": 1e-12},                    0),
    ({"i_idd_bgr": -1e-12},                   1),
    ({"i_idd_bgr": 0.2e-3 * (1 - EDGE)},      0),
    ({"i_idd_bgr": 0.2e-3 * (1 + EDGE)},      1),
    ({"i_vir": 20.0103e-6 * (0.5 + EDGE)}, 0),
    ({"i_vir": 20.0103e-6 * (0.5 - EDGE)}, 1),
    ({"i_vir": 20.0103e-6 * (2 - EDGE)},   0),
    ({"i_vir": 20.0103e-6 * (2 + EDGE)},   1),
    ({"v_vref": 1.15 + EDGE},              0),
    ({"v_vref": 1.15 - EDGE},              1),
    ({"v_vref": 1.30 - EDGE},              0),
    ({"v_vref": 1.30 + EDGE},              1),
], ids=[f"{quantity}_{end}_{side}" for quantity in ("node", "supply", "iref", "vref")
        for end in ("low", "high") for side in ("inside", "past")])
def test_limit_edge(tmp_path, changes, broken):
    assert judged(tmp_path, point(**changes))["state_broken"] == broken


def test_node_window_follows_signoff_vdd(tmp_path):
    write_raw(tmp_path, point(v_xdut__vb=1.75))
    status, figures, _, _ = run(tmp_path, environ={"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.6"})
    assert status == 0
    assert figures["state_broken"] == 1


def test_every_broken_condition_counts(tmp_path):
    # F1's false point: VB at 2.98 V, -5.53 mA, IREF 0.08 times the law
    false = point(v_xdut__vb=2.98, i_idd_bgr=-5.53e-3, i_vir=0.08 * 20.0103e-6)
    figures = judged(tmp_path, false)
    assert figures["state_broken"] == 3
    assert figures["state_node_v"] == pytest.approx(2.98)
    assert figures["state_idd_ma"] == pytest.approx(-5.53)
    assert figures["state_iref_ratio"] == pytest.approx(0.08)
    assert figures["state_vref_v"] == pytest.approx(1.21224)

    # and summed over solutions
    assert judged(tmp_path, POINT, false, false)["state_broken"] == 6


def test_draw_sample_breaks_every_condition(tmp_path):
    # sample 612210098 of the seed-20261221 draw
    figures = judged(tmp_path, point(v_vref=-2716.78, i_idd_bgr=-0.350853e-3, i_vir=(1 - 0.897) * 20.0103e-6))
    assert figures["state_broken"] == 4
    assert figures["state_node_v"] == pytest.approx(-2716.78)
    assert figures["state_vref_v"] == pytest.approx(-2716.78)


# ------------------------------------------------------------------------------
# Worst value over unequal solutions, in both orders
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("order", [1, -1], ids=["forward", "reversed"])
@pytest.mark.parametrize("changes, figure, worst", [
    (({"v_xdut__vb": 1.85}, {"v_xdut__vb": -0.08}), "state_node_v",     -0.08),
    (({"v_xdut__vb": 1.95}, {"v_xdut__vb": -0.2}),  "state_node_v",     -0.2),
    (({"i_idd_bgr": 0.03e-3}, {"i_idd_bgr": 0.15e-3}),   "state_idd_ma",     0.03),
    (({"i_vir": 20.0103e-6}, {"i_vir": 36.0185e-6}), "state_iref_ratio", 1.8),
    (({"v_vref": 1.20}, {"v_vref": 1.29}),         "state_vref_v",     1.29),
], ids=["node", "node_outside", "supply", "iref", "vref"])
def test_worst_of_two_solutions(tmp_path, order, changes, figure, worst):
    solutions = [point(**change) for change in changes][::order]
    assert judged(tmp_path, *solutions)[figure] == pytest.approx(worst)


# ------------------------------------------------------------------------------
# Inputs that cannot be judged
# ------------------------------------------------------------------------------

def fails(folder, **options):
    status, figures, out, err = run(folder, **options)
    assert status != 0
    assert not figures
    assert "=" not in out + err
    assert err.startswith("error:")
    return err


def test_missing_raw_file_fails(tmp_path):
    assert "cannot read" in fails(tmp_path)


def test_empty_raw_file_fails(tmp_path):
    (tmp_path / "state.raw").write_text("")
    assert "holds no plot" in fails(tmp_path)


def test_binary_raw_file_fails(tmp_path):
    (tmp_path / "state.raw").write_bytes(plot_text(POINT).split("Values:")[0].encode() + b"Binary:\n\xff\xfe\x00\x81")
    fails(tmp_path)


@pytest.mark.parametrize("old, new", [
    ("Variables:\n", ""),
    ("Values:\n", ""),
    ("No. Points: 1\n", ""),
    ("Flags: real", "Flags: complex"),
    ("\t1.800000000000000e+00\n", "\t1.8 V\n"),
    ("\t1.800000000000000e+00\n", "\tnan\n"),
    (" 0\t", " 3\t"),
    ("No. Variables: 11", "No. Variables: 12"),
    ("No. Variables: 11", "No. Variables: x"),
    ("\t1\tv(vddb)\tvoltage", "\t1\tv(vdd)\tvoltage"),
    ("Title: * bench\n", ""),
], ids=["no_variables", "no_values", "no_points", "complex", "unit", "nan", "point_label", "short",
        "count", "twice", "no_title"])
def test_garbled_raw_file_fails(tmp_path, old, new):
    text = plot_text(POINT)
    assert old in text
    (tmp_path / "state.raw").write_text(text.replace(old, new, 1))
    fails(tmp_path)


def test_truncated_raw_file_fails(tmp_path):
    text = plot_text(POINT)
    (tmp_path / "state.raw").write_text(text[:text.rindex("\t")])
    assert "ends after" in fails(tmp_path)


def test_transient_plot_fails(tmp_path):
    (tmp_path / "state.raw").write_text(plot_text(POINT, plotname="Transient Analysis"))
    assert "not an operating point" in fails(tmp_path)


@pytest.mark.parametrize("name", [state.SUPPLY, state.IREF, state.LAW, state.VREF])
def test_missing_vector_fails(tmp_path, name):
    write_raw(tmp_path, {key: value for key, value in POINT.items() if key != name})
    assert name in fails(tmp_path)


def test_solution_without_node_voltages_fails(tmp_path):
    write_raw(tmp_path, {key: value for key, value in POINT.items() if key.startswith("i(")})
    assert "no node voltage" in fails(tmp_path)


def test_law_without_current_fails(tmp_path):
    write_raw(tmp_path, point(i_vlaw=0.0))
    assert "law" in fails(tmp_path)


@pytest.mark.parametrize("written, expected", [(1, 2), (2, 1)])
def test_count_of_solutions_must_match(tmp_path, written, expected):
    write_raw(tmp_path, *[POINT] * written)
    assert "operating points" in fails(tmp_path, solutions=expected)


@pytest.mark.parametrize("environ", [{"SIGNOFF_VDD": "1.8"}, {"SIGNOFF_DIR": "here"},
                                     {"SIGNOFF_DIR": "here", "SIGNOFF_VDD": "1.8 V"}],
                         ids=["no_dir", "no_vdd", "garbled_vdd"])
def test_missing_environment_fails(tmp_path, environ):
    write_raw(tmp_path, POINT)
    fails(tmp_path, environ={name: str(tmp_path) if value == "here" else value for name, value in environ.items()})


@pytest.mark.parametrize("arguments", [
    ["--solutions", "1"],
    ["--solutions", "1", *LIMITS[:-3]],
    ["--solutions", "1", *LIMITS[:-2], "1.30", "1.15"],
    ["--solutions", "1", *LIMITS[:-1], "1.3 V"],
    ["--solutions", "1", "--rail-margin-v", "-0.1", *LIMITS[2:]],
], ids=["no_limits", "no_vref", "reversed_vref", "garbled_vref", "negative_margin"])
def test_bad_limits_fail(tmp_path, arguments):
    write_raw(tmp_path, POINT)
    fails(tmp_path, arguments=arguments)


# ------------------------------------------------------------------------------
# Configuration
# ------------------------------------------------------------------------------
# The node margin and the IREF window are the issue's; the supply window is 0
# to twice the idd row, and the VREF window is the vref row's.

def row(name):
    return next(entry for entry in CONFIG["spec"] if entry["name"] == name)


def bench_arguments(bench):
    words = shlex.split(bench["post"])
    assert words[:3] == ["python3", "-m", "wenrix.state"]
    return state.parser().parse_args(words[3:])


@pytest.mark.parametrize("bench", CONFIG["bench"], ids=lambda bench: bench["name"])
def test_configured_limits(bench):
    args = bench_arguments(bench)
    assert args.rail_margin_v == 0.1
    assert args.supply_ma == [0, 2 * row("idd")["max"]]
    assert args.iref_law == [0.5, 2]
    assert args.vref_v == [row("vref")["min"], row("vref")["max"]]


def instantiates_bgr(deck):
    return re.search(r"^x\S*\s.*\s(bgr|bgr_core|bgr_amp)\s*$", deck.read_text(), re.M | re.I) is not None


def test_every_bench_of_bgr_has_the_state_post_and_rows():
    decks = {bench["deck"]: bench for bench in CONFIG["bench"]}
    benches = sorted(path for path in (ROOT / "benches").glob("*.sp") if instantiates_bgr(path))
    assert len(benches) == 6
    for path in benches:
        bench = decks[str(path.relative_to(ROOT))]
        bench_arguments(bench)
        rows = [entry for entry in CONFIG["spec"] if entry["figure"] == f"{bench['name']}.state_broken"]
        binding = [entry for entry in rows if not entry.get("stretch") and entry.get("max") == 0
                   and "min" not in entry and "statistic" not in entry]
        assert binding == rows and rows, bench["name"]
        if bench["name"] != "temp":
            assert any(entry.get("at", {}).get("temp") == [-40, 27, 125] for entry in rows)
    assert any(entry.get("samples") == 30 for entry in CONFIG["spec"] if entry["figure"] == "op.state_broken")


def test_every_configuration_of_bgr_sets_gmin():
    assert "gmin=1e-13" in CONFIG["spice"]["options"].split()
