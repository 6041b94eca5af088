# ==============================================================================
# tests/test_benches.py        ngspice benches against ideal tia_core stubs
# ==============================================================================

import math
import os
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT    = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
CASES   = ROOT / "tests/cases"

BOLTZMANN = 1.38064852e-23
KELVIN    = 273.15
TEMP      = 27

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


def simulate(tmp_path, bench, stub, patch=None, **params):
    text = (BENCHES / f"{bench}.sp").read_text()
    if patch:
        assert patch[0] in text
        text = text.replace(*patch)
    title, body = text.split("\n", 1)

    header = [f".temp {TEMP}"]
    header += [f".param {name}={value!r}" for name, value in {**CORNER, **params}.items()]
    header += [f".include {CASES / stub}.sp"]
    deck = tmp_path / f"{bench}.sp"
    deck.write_text("\n".join([title, *header, body]))

    # Every run takes well under a second. The time-out only catches a hung simulator.
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True,
                            env={**os.environ, "OMP_NUM_THREADS": "1"}, timeout=60)

    figures = {}
    for name, value in FIGURE.findall(result.stdout):
        try:
            figures[name] = float(value)
        except ValueError:
            pass
    return result.returncode, figures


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


@pytest.mark.parametrize("r_t", [0, 0.1])
def test_zero_transimpedance_prints_no_thd_pct(tmp_path, r_t):
    status, figures = simulate(tmp_path, "tran", "tia_core_square", r_t=r_t, a_sq=0)
    assert "thd_pct" not in figures
