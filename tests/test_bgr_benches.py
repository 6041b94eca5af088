# ==============================================================================
# tests/test_bgr_benches.py        bandgap benches against stub cells
# ==============================================================================

import cmath
import math
import os
import re
import subprocess
from pathlib import Path

import json
import shlex
import tomllib

import pytest

from wenrix.kits import kit

ROOT    = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
CASES   = ROOT / "tests/cases"

THERMAL = 8.617333262e-5    # k / q, V/K
KELVIN  = 273.15
TEMP    = 27

# typical corner
CORNER = {
    "vdd":     1.8,
    "f_psrr":  1e6,
    "t_start": 1e-6,
}

FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$", re.M)

# Every deck of bgr runs with the sign-off's simulator options (gmin), stubs
# too, so that no helper runs the cell in another configuration.
OPTIONS = tomllib.loads((ROOT / "signoff/bgr.toml").read_text())["spice"]["options"]


@pytest.fixture(scope="module")
def section(tmp_path_factory):
    path = tmp_path_factory.mktemp("kit") / "tt.spice"
    path.write_text(kit("sky130").section("tt"))
    return path


def simulate(folder, section, bench, stub, patch=None, **params):
    """A bench on stub cells: a name in tests/cases, a path, or a list of them."""
    text = (BENCHES / f"{bench}.sp").read_text().replace("$ROOT", str(ROOT))
    if patch:
        assert patch[0] in text
        text = text.replace(*patch)
    title, body = text.split("\n", 1)

    header = [f".temp {TEMP}"]
    header += [f".param {name}={value!r}" for name, value in {**CORNER, **params}.items()]
    cells = stub if isinstance(stub, list) else [stub]
    header += [f".include {section}"]
    header += [f".include {cell if isinstance(cell, Path) else CASES / f'{cell}.spice'}" for cell in cells]
    header += [f".options {OPTIONS}"]
    deck = folder / f"{bench}.sp"
    deck.write_text("\n".join([title, *header, body]))

    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                            env={**os.environ, "OMP_NUM_THREADS": "1"}, timeout=60)

    figures = {}
    for name, value in FIGURE.findall(result.stdout):
        try:
            figures[name] = float(value)
        except ValueError:
            pass
    return result.returncode, figures


# ------------------------------------------------------------------------------
# bgr_op.sp
# ------------------------------------------------------------------------------
# The body of res_xhigh_po is a voltage-dependent resistor, which ngspice turns
# into a B-source without the model's tc1 and tc2. Only the heads follow
# temperature, from tnom = 25 C.

def parameter(path, name):
    match = re.search(rf"^\.param\s+{name}\s*=\s*\{{?\s*([-+]?\d+\.?\d*(?:[eE][-+]?\d+)?)", path.read_text(), re.M)
    assert match, f"{path} has no {name}"
    return float(match.group(1))


def xhigh_po_ohm(width, length, temp):
    models   = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined/continuous"
    sheet    = parameter(models / "parameters_res_nom.spice", "sw_sky130_fd_pr__res_xhigh_po_rs")
    polycd   = parameter(models / "parameters_fet_tt.spice", "sw_polycd")
    weff     = width - 0.056 + 2 * polycd
    leff     = length - 0.0592
    delta    = temp - 25
    head     = 188.2 / (weff + 1.41) * (1 - 4.3e-4 * delta - 1.3e-5 * delta ** 2)
    return 2 * head + sheet * leff / weff


def law_by_hand():
    """IREF of the law at tt 27 C from the kit's resistor equations, A."""
    law = json.loads((ROOT / "views/bgr/sizing.json").read_text())["law"]
    ohms = xhigh_po_ohm(1.41, law["l"], TEMP)
    return law["ratio"] * THERMAL * (TEMP + KELVIN) * math.log(8) / ohms


def test_law_ua_is_mirrored_ptat_over_r1(tmp_path, section):
    status, figures = simulate(tmp_path, section, "bgr_op", "bgr_parabola",
                               vref0=1.2, curve=0, t_vertex=27, iref=20e-6, r_dd=1e6)
    assert status == 0
    assert figures["law_ua"] == pytest.approx(law_by_hand() * 1e6, rel=0.005)


def test_schematic_iref_against_the_law_by_hand(tmp_path, section):
    # the sized bandgap at tt 27 C; its IREF sits 1.6 % over the law, from
    # the PNPs' departure from U_T ln 8 and the amplifier's offset
    status, figures = simulate(tmp_path, section, "bgr_op", ROOT / "views/bgr/bgr.spice")
    assert status == 0
    assert figures["iref_ua"] == pytest.approx(law_by_hand() * 1e6 * 1.016, rel=0.01)


def test_op_figures_of_fixed_stub(tmp_path, section):
    status, figures = simulate(tmp_path, section, "bgr_op", "bgr_parabola",
                               vref0=1.23, curve=0, t_vertex=27, iref=22e-6, r_dd=30e3)
    assert status == 0
    assert figures["vref_v"] == pytest.approx(1.23, abs=1e-6)
    assert figures["iref_ua"] == pytest.approx(22, rel=1e-4)
    assert figures["iref_err_pct"] == pytest.approx(100 * (22 / figures["law_ua"] - 1), abs=0.01)
    assert figures["idd_ma"] == pytest.approx((22e-6 + 1.8 / 30e3) * 1e3, rel=1e-4)


# ------------------------------------------------------------------------------
# temp.sp
# ------------------------------------------------------------------------------
# The vertex sits on the 5 C grid at 40 C, so the lowest VREF is vref0 and the
# highest, at 125 C, is 85^2 curve above it. VREF at 27 C is 13^2 curve above
# vref0, to within 6 curve where a bench reads it between grid points. Printed
# values carry six digits.

def test_tc_ppm_is_box_over_165_kelvin(tmp_path, section):
    vref0, curve = 1.2, 1e-6
    status, figures = simulate(tmp_path, section, "temp", "bgr_parabola",
                               vref0=vref0, curve=curve, t_vertex=40, iref=20e-6, r_dd=1e6)
    assert status == 0
    assert figures["vref_min_v"] == pytest.approx(vref0, abs=1e-5)
    assert figures["vref_max_v"] == pytest.approx(vref0 + curve * 85 ** 2, abs=1e-5)

    vref_27 = vref0 + curve * 13 ** 2
    box = (figures["vref_max_v"] - figures["vref_min_v"]) / vref_27 / 165 * 1e6
    assert figures["tc_ppm"] == pytest.approx(box, rel=5e-3)
    assert figures["tc_ppm"] == pytest.approx(curve * 85 ** 2 / vref_27 / 165 * 1e6, rel=1e-3)


# ------------------------------------------------------------------------------
# psrr.sp
# ------------------------------------------------------------------------------

def test_psrr_db_of_share_through_pole(tmp_path, section):
    share, pole = 0.01, 1e5
    status, figures = simulate(tmp_path, section, "psrr", "bgr_ripple", share=share, f_pole=pole)
    assert status == 0
    ripple = share / math.hypot(1, CORNER["f_psrr"] / pole)
    assert figures["psrr_db"] == pytest.approx(-20 * math.log10(ripple), abs=0.01)


# ------------------------------------------------------------------------------
# startup.sp
# ------------------------------------------------------------------------------
# VREF lags the linear ramp of length T by tau (1 - exp(-T / tau)) of its slope
# at T, then decays with tau, so it enters the 1 % band at
# T + tau ln(100 tau / T (1 - exp(-T / tau))).

@pytest.mark.parametrize("tau", [1e-6, 2e-6])
def test_t_settle_us_of_rc_after_ramp(tmp_path, section, tau):
    ramp = CORNER["t_start"]
    status, figures = simulate(tmp_path, section, "startup", "bgr_settling",
                               vref0=1.2, tau=tau, iref=20e-6, r_dd=18e3)
    assert status == 0
    assert figures["state_err_pct"] < 0.01
    settle = ramp + tau * math.log(100 * tau / ramp * (1 - math.exp(-ramp / tau)))
    assert figures["t_settle_us"] == pytest.approx(settle * 1e6, rel=2e-3)
    assert figures["ipk_ma"] == pytest.approx((20e-6 + 1.8 / 18e3) * 1e3, rel=1e-3)


@pytest.mark.parametrize("stub", ["bgr_wrong_state", "bgr_iref_half"], ids=["vref", "iref"])
def test_wrong_final_state_prints_no_t_settle_us(tmp_path, section, stub):
    status, figures = simulate(tmp_path, section, "startup", stub)
    assert status == 0
    assert figures["state_err_pct"] == pytest.approx(50, abs=0.1)
    assert "t_settle_us" not in figures


# ------------------------------------------------------------------------------
# bgr_loop.sp
# ------------------------------------------------------------------------------
# T(s) = gm^2 r_first (r_out || r_load) / ((1 + s r_first c_first)(1 + s (r_out || r_load) c_out)).
# A load equal to r_out halves T at low frequency and doubles its second pole,
# which voltage injection alone would miss.

LOOP = {"gm": 1e-3, "r_first": 1e5, "c_first": 15.9e-12, "r_out": 1e4, "c_out": 0.2e-12}


def loop_gain(frequency, gm, r_first, c_first, r_out, c_out, r_load):
    s      = 2j * math.pi * frequency
    output = r_out * r_load / (r_out + r_load)
    return gm ** 2 * r_first * output / ((1 + s * r_first * c_first) * (1 + s * output * c_out))


def phase_margin_deg(**values):
    low, high = 1e3, 1e10
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(loop_gain(middle, **values)) > 1 else (low, middle)
    return 180 + math.degrees(cmath.phase(loop_gain(low, **values)))


@pytest.mark.parametrize("r_load", [1e12, 1e4], ids=["unloaded", "loaded"])
def test_pm_deg_of_two_pole_loop(tmp_path, section, r_load):
    values = {**LOOP, "r_load": r_load}
    status, figures = simulate(tmp_path, section, "bgr_loop", "bgr_loop", **values)
    assert status == 0
    assert figures["dc_gain_db"] == pytest.approx(20 * math.log10(abs(loop_gain(1e3, **values))), abs=0.05)
    assert figures["pm_deg"] == pytest.approx(phase_margin_deg(**values), abs=1)
    assert "gm_db" not in figures


def test_loop_below_unity_prints_no_pm_deg(tmp_path, section):
    status, figures = simulate(tmp_path, section, "bgr_loop", "bgr_loop", **{**LOOP, "gm": 1e-6, "r_load": 1e12})
    assert status == 0
    assert figures["dc_gain_db"] < 0
    assert "pm_deg" not in figures


# ------------------------------------------------------------------------------
# IREF stand-in of the TIA benches
# ------------------------------------------------------------------------------
# op.sp on a rail stub whose V_Y is 10 kohm times the current sunk from IREF
# reads the stand-in's IREF. The sized bandgap sits 1.6 % over its law at tt
# 27 C, so the two agree within 3 %; the interface allows 10 %.

def stand_in_ua(folder, section, **params):
    cells = [ROOT / "views/tia/tia.spice", CASES / "tia_core_load.sp", CASES / "tia_rail_op.sp"]
    status, figures = simulate(folder, section, "op", cells, gain=3, v_y0=0, r_iref=1e4, share=1,
                               r_dd=1e6, r_core=1e4, **params)
    assert status == 0
    return figures["vy_v"] / 1e4 * 1e6


def test_stand_in_iref_against_the_bgr_schematic(tmp_path, section):
    (tmp_path / "tia").mkdir()
    (tmp_path / "bgr").mkdir()
    stand_in = stand_in_ua(tmp_path / "tia", section)
    assert stand_in == pytest.approx(law_by_hand() * 1e6, rel=0.005)

    status, figures = simulate(tmp_path / "bgr", section, "bgr_op", ROOT / "views/bgr/bgr.spice")
    assert status == 0
    assert figures["law_ua"] == pytest.approx(stand_in, rel=1e-4)
    assert stand_in == pytest.approx(figures["iref_ua"], rel=0.03)


# ------------------------------------------------------------------------------
# ramp.sp
# ------------------------------------------------------------------------------
# The bandgap stub draws iref VDD / vdd and VDD / r_dd, the core stub draws
# i_core VDD / vdd from VDDA, and the rail stub draws that again from VDD, so
# the peak supply current is their sum at full VDD. VDDA is share VDD plus a
# gaussian bump of height bump, which is its peak over the final value.

RAMP = {"vref0": 1.2, "tau": 1e-6, "iref": 20e-6, "r_dd": 18e3, "share": 0.9, "vdda_err": 0, "bump": 0,
        "t_bump": 20e-6, "width": 2e-6, "i_core": 1e-3, "icore_err": 0}


def ramp_cells():
    return ["bgr_settling", CASES / "tia_rail_ramp.spice", CASES / "tia_core_sink.spice"]


def ramp_ipk_ma(values):
    return (values["iref"] + CORNER["vdd"] / values["r_dd"] + values["i_core"] * (1 - values["icore_err"])) * 1e3


@pytest.mark.parametrize("bump", [0, 0.03])
def test_vdda_over_mv_is_the_bump(tmp_path, section, bump):
    values = {**RAMP, "bump": bump}
    status, figures = simulate(tmp_path, section, "ramp", ramp_cells(), **values)
    assert status == 0
    assert figures["vdda_over_mv"] == pytest.approx(1000 * bump, abs=0.01)
    assert figures["state_err_pct"] == pytest.approx(0, abs=1e-4)
    assert figures["ipk_ma"] == pytest.approx(ramp_ipk_ma(values), rel=1e-3)


@pytest.mark.parametrize("vdda_err, icore_err", [(0.01, 0.03), (0.03, 0.01)])
def test_state_err_pct_is_the_larger_error(tmp_path, section, vdda_err, icore_err):
    values = {**RAMP, "vdda_err": vdda_err, "icore_err": icore_err}
    status, figures = simulate(tmp_path, section, "ramp", ramp_cells(), **values)
    assert status == 0
    assert figures["state_err_pct"] == pytest.approx(3, abs=1e-3)
    assert figures["ipk_ma"] == pytest.approx(ramp_ipk_ma(values), rel=1e-3)


def test_dc_solution_below_full_vdd_is_refused(tmp_path, section):
    patch = ("dc {vdd} pwl", "dc {vdd / 2} pwl")
    status, figures = simulate(tmp_path, section, "ramp", ramp_cells(), patch=patch, **RAMP)
    assert status != 0
    assert not figures


def test_dc_solution_without_core_current_is_an_error(tmp_path, section):
    status, figures = simulate(tmp_path, section, "ramp", ramp_cells(), **{**RAMP, "i_core": 0})
    assert status == 0
    assert "state_err_pct" not in figures


# ------------------------------------------------------------------------------
# Physical state
# ------------------------------------------------------------------------------
# Each bench writes its operating points to state.raw, and wenrix.state judges
# them as the bench's post line in signoff/bgr.toml runs it. One stub holds bgr
# at F1's false point (VB 2.98 V, -5.53 mA, IREF 0.08 times the law), which
# breaks three conditions in every solution, the other at the draw's
# non-physical sample (VREF -2716.8 V, -0.35 mA, IREF 0.103 times the law),
# which breaks all four. temp.sp solves 35 points.

STATE_BENCHES = ["bgr_op", "temp", "psrr", "startup", "bgr_loop", "ramp"]
SOLUTIONS     = {"temp": 35}
BROKEN        = {"bgr_false_state": 3, "bgr_draw_sample": 4}


def state_of(folder, bench):
    config = tomllib.loads((ROOT / "signoff/bgr.toml").read_text())
    entry = next(entry for entry in config["bench"] if entry["deck"] == f"benches/{bench}.sp")
    environment = {**os.environ, "SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": str(CORNER["vdd"])}
    result = subprocess.run(shlex.split(entry["post"]), cwd=ROOT, env=environment, capture_output=True,
                            text=True, timeout=60)
    return result.returncode, {name: float(value) for name, value in FIGURE.findall(result.stdout)}


def state_cells(bench, bgr):
    if bench == "ramp":
        return [bgr, CASES / "tia_rail_ramp.spice", CASES / "tia_core_sink.spice"]
    return bgr


@pytest.mark.parametrize("bench", STATE_BENCHES)
@pytest.mark.parametrize("stub", ["bgr_false_state", "bgr_draw_sample"], ids=["f1", "draw"])
def test_false_point_breaks_the_state(tmp_path, section, bench, stub):
    # the loop bench stops with an error after its op, as the stubs have no loop
    simulate(tmp_path, section, bench, state_cells(bench, stub), **RAMP)
    status, figures = state_of(tmp_path, bench)
    assert status == 0
    assert figures["state_broken"] == BROKEN[stub] * SOLUTIONS.get(bench, 1)


def test_false_point_figures(tmp_path, section):
    simulate(tmp_path, section, "bgr_op", "bgr_false_state")
    status, figures = state_of(tmp_path, "bgr_op")
    assert status == 0
    assert figures["state_node_v"] == pytest.approx(2.98)
    assert figures["state_idd_ma"] == pytest.approx(-5.53 + 0.08 * law_by_hand() * 1e3, rel=1e-4)
    assert figures["state_iref_ratio"] == pytest.approx(0.08, rel=1e-4)
    assert figures["state_vref_v"] == pytest.approx(1.21)


@pytest.mark.parametrize("bench", STATE_BENCHES)
def test_landed_cell_breaks_no_state_condition(tmp_path, section, bench):
    cells = ROOT / "views/bgr/bgr.spice"
    patch = None
    if bench == "ramp":
        cells = [cells, ROOT / "views/tia/tia_rail.spice", ROOT / "views/tia/tia_core.spice"]
        patch = ("tran 10n 100u 0 10n", "quit")
    status, _ = simulate(tmp_path, section, bench, cells, patch=patch)
    assert status == 0
    status, figures = state_of(tmp_path, bench)
    assert status == 0
    assert figures["state_broken"] == 0


def test_bench_without_state_raw_fails(tmp_path, section):
    patch = ("write state.raw", "* no state written")
    status, figures = simulate(tmp_path, section, "bgr_op", "bgr_parabola", patch=patch,
                               vref0=1.2, curve=0, t_vertex=27, iref=20e-6, r_dd=1e6)
    assert status == 0
    assert figures
    status, figures = state_of(tmp_path, "bgr_op")
    assert status != 0
    assert not figures


# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("bench, stub", [("bgr_op", "bgr_loop"), ("temp", "bgr_loop"), ("psrr", "bgr_loop"),
                                         ("startup", "bgr_loop"), ("bgr_loop", "bgr_parabola"),
                                         ("ramp", ramp_cells()[:2]), ("ramp", ramp_cells()[::2])])
def test_missing_cell_fails(tmp_path, section, bench, stub):
    status, figures = simulate(tmp_path, section, bench, stub, **RAMP)
    assert status != 0
    assert not figures
