# ==============================================================================
# tests/test_benches.py        ngspice benches of tia against stub cells
# ==============================================================================

import cmath
import functools
import math
import os
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from wenrix.kits import kit

ROOT    = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
CASES   = ROOT / "tests/cases"
TOP     = ROOT / "views/tia/tia.spice"

BOLTZMANN = 1.38064852e-23
KELVIN    = 273.15
TEMP      = 27
BUDGET    = 0.1     # bandgap budget drawn from VDD, mA

# typical corner
CORNER = {
    "vdd":      1.8,
    "cpd_pad":  50e-15,
    "cpd_j":    54e-15,
    "rpd_s":    8.0,
    "vpd":      1.8,
    "cload":    50e-15,
    "f_mid":    1e6,
    "f_noise":  1e9,
    "f_noise0": 1e4,
    "ipp_thd":  400e-6,
    "f_thd":    100e6,
    "gain":     3.0,
}

FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$", re.M)


def db(value):
    return 20 * math.log10(value)


@functools.cache
def section():
    """The kit's typical section, for the IREF stand-in's res_xhigh_po."""
    return kit("sky130").section("tt")


def run(tmp_path, bench, cells, patch=None, **params):
    text = (BENCHES / f"{bench}.sp").read_text().replace("$ROOT", str(ROOT))
    if patch:
        assert patch[0] in text
        text = text.replace(*patch)
    title, body = text.split("\n", 1)
    body = body.rstrip()
    assert body.endswith("\n.end")

    # signoff repeats the parameters after the deck, where they win over its
    # defaults, so they are written there too
    values = [f".param {name}={value!r}" for name, value in {**CORNER, **params}.items()]
    (tmp_path / "tt.spice").write_text(section())
    header = [f".temp {TEMP}", *values, f".include {tmp_path / 'tt.spice'}"]
    header += [f".include {cell}" for cell in cells]
    deck = tmp_path / f"{bench}.sp"
    deck.write_text("\n".join([title, *header, body[:-len(".end")], *values, ".end", ""]))

    # Every run takes a few seconds. The time-out only catches a hung simulator.
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True,
                            env={**os.environ, "OMP_NUM_THREADS": "1"}, timeout=120)

    figures = {}
    for name, value in FIGURE.findall(result.stdout):
        try:
            figures[name] = float(value)
        except ValueError:
            pass
    return result.returncode, figures, result.stdout


def simulate(tmp_path, bench, core, rail="tia_rail_fixed", patch=None, **params):
    """A bench on the top cell with stub halves."""
    cells = [TOP, CASES / f"{core}.sp", CASES / f"{rail}.sp"]
    status, figures, _ = run(tmp_path, bench, cells, patch, **params)
    return status, figures


def codes(*resistances, pole=1e15):
    return {"f_z": pole, **{f"r_code{code}": value for code, value in enumerate(resistances)}}


# ------------------------------------------------------------------------------
# ac.sp
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("gain", [0, 1, 2, 3])
def test_zt_dbohm_is_resistance_of_code(tmp_path, gain):
    resistances = (150, 680, 330, 1500)
    status, figures = simulate(tmp_path, "ac", "tia_core_gain", gain=float(gain), **codes(*resistances))
    assert status == 0
    assert figures["zt_dbohm"] == pytest.approx(db(resistances[gain]), abs=0.01)


def test_zt_dbohm_and_peaking_db_are_read_at_f_mid(tmp_path):
    status, figures = simulate(tmp_path, "ac", "tia_core_gain", **codes(150, 680, 330, 1500, pole=200e3))
    assert status == 0
    assert figures["zt_dbohm"] == pytest.approx(db(1500) - 10 * math.log10(1 + 5 ** 2), abs=0.01)
    assert figures["peaking_db"] == pytest.approx(0, abs=1e-4)


def test_bw_ghz_is_single_pole_corner(tmp_path):
    status, figures = simulate(tmp_path, "ac", "tia_core_gain", **codes(150, 680, 330, 1500, pole=1.6e9))
    assert status == 0
    assert figures["bw_ghz"] == pytest.approx(1.6, rel=0.01)


@pytest.mark.parametrize("q", [0.72, 1.0])
def test_peaking_db_of_second_order(tmp_path, q):
    status, figures = simulate(tmp_path, "ac", "tia_core_resonance", q=q, f_q=1e9)
    assert status == 0
    assert figures["peaking_db"] == pytest.approx(db(q) - 10 * math.log10(1 - 1 / (4 * q * q)), abs=1e-4)


def test_peaking_db_is_zero_when_critically_damped(tmp_path):
    status, figures = simulate(tmp_path, "ac", "tia_core_resonance", q=0.5, f_q=1e9)
    assert status == 0
    assert figures["peaking_db"] == pytest.approx(0, abs=1e-4)


def test_negative_zt_prints_no_zt_dbohm(tmp_path):
    status, figures = simulate(tmp_path, "ac", "tia_core_gain", **codes(150, 680, 330, -1500))
    assert status == 0
    assert "zt_dbohm" not in figures
    assert "peaking_db" in figures


def test_flat_response_prints_no_bw_ghz(tmp_path):
    status, figures = simulate(tmp_path, "ac", "tia_core_gain", **codes(150, 680, 330, 1500))
    assert status == 0
    assert "bw_ghz" not in figures
    assert figures["zt_dbohm"] == pytest.approx(db(1500), abs=0.01)


@pytest.mark.parametrize("bench, figure", [("ac", "zt_dbohm"), ("noise", "in_rms_ua"), ("tran", "thd_pct")])
def test_gain_code_out_of_range_fails(tmp_path, bench, figure):
    status, figures = simulate(tmp_path, bench, "tia_core_gain", gain=4.0, **codes(150, 680, 330, 1500))
    assert status != 0
    assert figure not in figures


# ------------------------------------------------------------------------------
# noise.sp
# ------------------------------------------------------------------------------
# A tolerance of 2 % rejects a factor of 2 in noise power (41 % in rms). The
# stub also puts common-mode noise on both outputs, at least four times the
# input noise power once referred through one output, so a single-ended
# reading misses too.

def thermal_noise_ua(resistance):
    density = 4 * BOLTZMANN * (TEMP + KELVIN) / resistance
    return math.sqrt(density * (CORNER["f_noise"] - CORNER["f_noise0"])) * 1e6


@pytest.mark.parametrize("resistance", [1000, 250])
def test_in_rms_ua_is_input_resistor_noise(tmp_path, resistance):
    status, figures = simulate(tmp_path, "noise", "tia_core_noise", r_n=resistance)
    assert status == 0
    assert figures["in_rms_ua"] == pytest.approx(thermal_noise_ua(resistance), rel=0.02)


def test_single_ended_reading_would_miss(tmp_path):
    patch = ("v(OUTP,OUTN)", "v(OUTP)")
    status, figures = simulate(tmp_path, "noise", "tia_core_noise", patch=patch, r_n=1000)
    assert status == 0
    assert figures["in_rms_ua"] != pytest.approx(thermal_noise_ua(1000), rel=0.02)


# ------------------------------------------------------------------------------
# steps.sp
# ------------------------------------------------------------------------------

# The pole sits at f_mid, so every code reads 3 dB below its resistance there.

@pytest.mark.parametrize("resistances", [(100, 150, 400, 1000), (100, 400, 500, 1000), (100, 300, 900, 1000)],
                         ids=["1-0", "2-1", "3-2"])
def test_step_min_db_is_least_step(tmp_path, resistances):
    status, figures = simulate(tmp_path, "steps", "tia_core_gain", **codes(*resistances, pole=CORNER["f_mid"]))
    assert status == 0
    for code, resistance in enumerate(resistances):
        assert figures[f"zt_code{code}_dbohm"] == pytest.approx(db(resistance) - 10 * math.log10(2), abs=0.01)
    steps = [db(high / low) for low, high in zip(resistances, resistances[1:])]
    assert figures["step_min_db"] == pytest.approx(min(steps), abs=0.01)


@pytest.mark.parametrize("swapped", [0, 1, 2])
def test_swapped_codes_give_negative_step(tmp_path, swapped):
    resistances = [100, 200, 400, 800]
    resistances[swapped], resistances[swapped + 1] = resistances[swapped + 1], resistances[swapped]
    status, figures = simulate(tmp_path, "steps", "tia_core_gain", **codes(*resistances))
    assert status == 0
    assert figures["step_min_db"] == pytest.approx(db(0.5), abs=0.01)


@pytest.mark.parametrize("negative", [0, 1, 2, 3])
def test_negative_code_prints_no_steps(tmp_path, negative):
    resistances = [100, 200, 400, 800]
    resistances[negative] = -resistances[negative]
    status, figures = simulate(tmp_path, "steps", "tia_core_gain", **codes(*resistances))
    assert status == 0
    assert "step_min_db" not in figures
    assert not [name for name in figures if name.startswith("zt_code")]


# ------------------------------------------------------------------------------
# tran.sp
# ------------------------------------------------------------------------------
# With i = A (1 + sin wt), i^2 = A^2 (3/2 + 2 sin wt - cos 2wt / 2), so
# v = r_t i + a_sq i^2 has r_t A + 2 a_sq A^2 at f_thd, a_sq A^2 / 2 at 2 f_thd
# and nothing above.

def square_law_thd_pct(r_t, a_sq):
    amplitude = CORNER["ipp_thd"] / 2
    return 100 * a_sq * amplitude / (2 * (r_t + 2 * a_sq * amplitude))


@pytest.mark.parametrize("a_sq", [2e5, 0])
def test_thd_pct_of_square_law(tmp_path, a_sq):
    status, figures = simulate(tmp_path, "tran", "tia_core_square", r_t=500, a_sq=a_sq)
    assert status == 0
    assert figures["thd_pct"] == pytest.approx(square_law_thd_pct(500, a_sq), abs=0.1 if a_sq else 0.05)


def test_thd_pct_agrees_with_fft_and_fourier(tmp_path):
    old = "linearize v(OUTP) v(OUTN)"
    new = "\n".join(["wrdata wave.txt v(OUTP) v(OUTN)", "set nfreqs = 11", "let vdiff = v(OUTP) - v(OUTN)",
                     "fourier $&fthd vdiff > fourier.log", old])
    status, figures = simulate(tmp_path, "tran", "tia_core_square", patch=(old, new), r_t=500, a_sq=2e5)
    assert status == 0

    # last period, resampled as linearize would
    data   = np.loadtxt(tmp_path / "wave.txt")
    time   = data[:, 0]
    period = 1 / CORNER["f_thd"]
    grid   = time[-1] - period + np.arange(400) * period / 400
    vout   = np.interp(grid, time, data[:, 1] - data[:, 3])
    spectrum = np.abs(np.fft.rfft(vout))
    assert figures["thd_pct"] == pytest.approx(100 * np.linalg.norm(spectrum[2:11]) / spectrum[1], abs=0.1)

    log = (tmp_path / "fourier.log").read_text()
    assert figures["thd_pct"] == pytest.approx(float(re.search(r"THD:\s*(\S+)\s*%", log)[1]), abs=0.1)


# tia_core_harmonics.sp puts h4, h7 and h10 volts at 4, 7 and 10 f_thd on a
# fundamental of r_t A, so every volt of it lies above the third harmonic and
# the tenth is the last one that the bench reads. The bench reads each case
# within 0.25 % of the hand value.

@pytest.mark.parametrize("h4, h7, h10", [(5e-3, 0, 0), (0, 5e-3, 0), (0, 0, 5e-3), (3e-3, 2e-3, 4e-3)],
                         ids=["fourth", "seventh", "tenth", "mixed"])
def test_thd_pct_of_high_harmonics(tmp_path, h4, h7, h10):
    r_t = 500
    status, figures = simulate(tmp_path, "tran", "tia_core_harmonics", r_t=r_t, h4=h4, h7=h7, h10=h10)
    assert status == 0
    fundamental = r_t * CORNER["ipp_thd"] / 2
    assert figures["thd_pct"] == pytest.approx(100 * math.hypot(h4, h7, h10) / fundamental, rel=0.01)


def test_thd_pct_reads_the_last_period(tmp_path):
    """tia_core_onset.sp is linear through the first period and follows the
    square law from 1.25 periods on."""
    status, figures = simulate(tmp_path, "tran", "tia_core_onset", r_t=500, a_sq=2e5)
    assert status == 0
    assert figures["thd_pct"] == pytest.approx(square_law_thd_pct(500, 2e5), abs=0.1)


@pytest.mark.parametrize("r_t", [0, 0.1])
def test_zero_transimpedance_prints_no_thd_pct(tmp_path, r_t):
    status, figures = simulate(tmp_path, "tran", "tia_core_square", r_t=r_t, a_sq=0)
    assert "thd_pct" not in figures


# ------------------------------------------------------------------------------
# op.sp
# ------------------------------------------------------------------------------
# The rail stub holds V_Y at v_y0, VDDA at share V_Y, and draws the core's
# current and vdd / r_dd from VDD. The bandgap's budget comes on top.

OP = {"v_y0": 1.62, "r_iref": 0, "share": 0.99, "r_dd": 18e3, "r_core": 1.6e3}


@pytest.mark.parametrize("v_y0, r_core", [(1.62, 1.6e3), (1.45, 0.8e3)])
def test_op_figures_of_known_rail(tmp_path, v_y0, r_core):
    values = {**OP, "v_y0": v_y0, "r_core": r_core}
    status, figures = simulate(tmp_path, "op", "tia_core_load", "tia_rail_op", **values)
    assert status == 0
    vdda = values["share"] * v_y0
    assert figures["vy_v"] == pytest.approx(v_y0, abs=1e-6)
    assert figures["vdda_v"] == pytest.approx(vdda, abs=1e-6)
    assert figures["headroom_mv"] == pytest.approx(1000 * (CORNER["vdd"] - v_y0), abs=1e-3)
    idd = BUDGET + 1e3 * (CORNER["vdd"] / values["r_dd"] + vdda / r_core)
    assert figures["idd_ma"] == pytest.approx(idd, rel=1e-5)


@pytest.mark.parametrize("scale", [0.9, 1.1])
def test_iref_k_scales_the_stand_in(tmp_path, scale):
    # V_Y = r_iref IREF; with no iref_k the deck's default of 1 holds
    values = {**OP, "v_y0": 0, "r_iref": 1e4}
    folders = tmp_path / "law", tmp_path / "scaled"
    for folder in folders:
        folder.mkdir()
    status, law = simulate(folders[0], "op", "tia_core_load", "tia_rail_op", **values)
    assert status == 0
    status, scaled = simulate(folders[1], "op", "tia_core_load", "tia_rail_op", iref_k=scale, **values)
    assert status == 0
    assert 0.1 < law["vy_v"] < 0.5
    assert scaled["vy_v"] == pytest.approx(scale * law["vy_v"], rel=2e-5)


def test_op_gain_code_out_of_range_fails(tmp_path):
    status, figures = simulate(tmp_path, "op", "tia_core_load", "tia_rail_op", **{**OP, "gain": 4.0})
    assert status != 0
    assert "idd_ma" not in figures


# ------------------------------------------------------------------------------
# loop.sp
# ------------------------------------------------------------------------------
# The stub's loop gain is T(f) = a0 k / ((1 + j f / f_p1)(1 + j f / f_p2)),
# k = r_core / (r_s + r_core). With one pole, its VDDA after a load step dI is
# dI (r_s || r_core) (1 / (1 + T0) + T0 / (1 + T0) exp(-t / tau_cl)), tau_cl =
# 1 / (2 pi f_p1 (1 + T0)), here taken through the step's 100 ps edge.

LOOP  = {"v_ref": 1.5, "a0": 100, "f_p1": 1e5, "tau_p2": 0, "r_s": 100, "r_core": 1e3}
EDGE  = 100e-12


def loop_cells():
    return [CASES / "tia_core_load.sp", CASES / "tia_rail_loop.sp"]


def loop_gain(frequency, a0, f_p1, f_p2, r_s, r_core):
    poles = (1 + 1j * frequency / f_p1) * (1 + 1j * frequency / f_p2)
    return a0 * r_core / (r_s + r_core) / poles


def crossover(**values):
    low, high = 1e3, 1e10
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(loop_gain(middle, **values)) > 1 else (low, middle)
    return low, 180 + math.degrees(cmath.phase(loop_gain(low, **values)))


@pytest.mark.parametrize("f_p2", [10e6, 40e6])
def test_pm_deg_and_fc_mhz_of_two_pole_loop(tmp_path, f_p2):
    values = {**LOOP, "tau_p2": 1 / (2 * math.pi * f_p2)}
    status, figures, _ = run(tmp_path, "loop", loop_cells(), **values)
    assert status == 0
    hand = {name: LOOP[name] for name in ("a0", "f_p1", "r_s", "r_core")}
    fc, pm = crossover(f_p2=f_p2, **hand)
    assert figures["dc_gain_db"] == pytest.approx(db(abs(loop_gain(1e3, f_p2=f_p2, **hand))), abs=0.05)
    assert figures["fc_mhz"] == pytest.approx(fc / 1e6, rel=0.02)
    assert figures["pm_deg"] == pytest.approx(pm, abs=1)


def test_load_step_of_first_order_loop(tmp_path):
    status, figures, _ = run(tmp_path, "loop", loop_cells(), **LOOP)
    assert status == 0

    gain   = LOOP["a0"] * LOOP["r_core"] / (LOOP["r_s"] + LOOP["r_core"])
    omega  = 2 * math.pi * LOOP["f_p1"] * math.sqrt(gain ** 2 - 1)
    assert figures["fc_mhz"] == pytest.approx(omega / (2 * math.pi) / 1e6, rel=0.02)
    assert figures["pm_deg"] == pytest.approx(180 - math.degrees(math.atan(omega / (2 * math.pi * LOOP["f_p1"]))),
                                              abs=1)

    # deviation through the edge, then its decay to 5 tau after the edge starts
    tau    = 1 / omega
    tau_cl = 1 / (2 * math.pi * LOOP["f_p1"] * (1 + gain))
    vdda   = LOOP["v_ref"] * gain / (1 + gain)
    ohms   = LOOP["r_s"] * LOOP["r_core"] / (LOOP["r_s"] + LOOP["r_core"])
    scale  = 0.1 * vdda / LOOP["r_core"] * ohms
    flat   = scale / (1 + gain)
    decay  = scale * gain / (1 + gain) * tau_cl / EDGE
    peak   = flat + decay * (1 - math.exp(-EDGE / tau_cl))
    left   = flat + decay * (math.exp(EDGE / tau_cl) - 1) * math.exp(-5 * tau / tau_cl)
    assert figures["step_mv"] == pytest.approx(1000 * peak, rel=0.005)
    assert figures["step_settle_pct"] == pytest.approx(100 * left / peak, rel=0.01)


def test_loop_below_unity_prints_no_pm_deg(tmp_path):
    status, figures, output = run(tmp_path, "loop", loop_cells(), **{**LOOP, "a0": 0.5})
    assert status == 0
    assert figures["dc_gain_db"] < 0
    assert "error: the loop gain has no unity crossing" in output
    assert not {"pm_deg", "fc_mhz", "step_mv", "step_settle_pct"} & set(figures)


def test_positive_feedback_fails(tmp_path):
    status, figures, output = run(tmp_path, "loop", loop_cells(), **{**LOOP, "a0": -100})
    assert status != 0
    assert "error: the loop gain at 1 kHz is not positive" in output
    assert "pm_deg" not in figures


# ------------------------------------------------------------------------------
# Missing cells
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("bench, cells", [
    ("op",   [TOP, CASES / "tia_core_load.sp"]),
    ("ac",   [TOP, CASES / "tia_rail_fixed.sp"]),
    ("loop", [CASES / "tia_rail_loop.sp"]),
    ("loop", [CASES / "tia_core_load.sp"]),
])
def test_missing_cell_fails(tmp_path, bench, cells):
    values = {**OP, **LOOP, **codes(150, 680, 330, 1500)}
    status, figures, _ = run(tmp_path, bench, cells, **values)
    assert status != 0
    assert not figures
