# ==============================================================================
# tests/test_tia_model.py        nodal model against the ngspice schematic
# ==============================================================================

import math
import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from wenrix import rail, simulate, size, tia
from wenrix.netlist import load_sizing, render_tia, render_tia_core, render_tia_rail

ROOT   = Path(__file__).resolve().parents[1]
SPEC   = ROOT / "specs/tia.toml"
SIZING = ROOT / "views/tia/sizing.json"
POINT  = ("tt", 27.0)
COLD   = ("ss", -40.0)

# Peaking at tt 27 C is a fraction of a dB, where a 5 % share is a few
# thousandths; below 0.4 dB it is held to 0.02 dB instead.
PEAKING_FLOOR = 0.02     # dB

# With the wiring allowance in both, the model met the schematic of the
# committed sizing at tt 27 C within 0.007 dB in Z_T, 0.17 % in bandwidth and
# 0.010 dB in peaking at every code. Tying c_leg_out to ground, or leaving out
# the output allowance, moved the model at code 3 by over 4 % in bandwidth and
# 0.2 dB in peaking.
WIRED_ZT      = 0.05     # dB
WIRED_BW      = 0.01
WIRED_PEAKING = 0.03     # dB

# The model solves the static transfer and reads below tran.sp at 100 MHz: 1.121
# against 1.341 % at tt 27 C on the bare schematic, and 3.035 against 3.218 % at
# ss -40 C, the THD row's worst point, with the allowance. Each is held to a
# share of the bench's figure that a factor of 2 exceeds, and so does the loss
# of the second harmonic, which leaves 12 to 14 % of the THD at both points.
THD_SHARE      = 0.25
THD_SHARE_COLD = 0.10


def ideal_rail(bench):
    """VDDA of a bench that feeds tia_core from an ideal source, or None for
    one that drives the block from VDD."""
    found = re.search(r"^VDDA\s+VDDA\s+0\s+(\S+)\s*$", Path(bench).read_text(), re.M)
    return float(found.group(1)) if found else None


@pytest.fixture(scope="module")
def railed():
    """Every point of the spec at the law's IREF, with VDDA and the state of
    the committed rail."""
    spec = size.load_spec(SPEC, root=ROOT)
    sizing = load_sizing(SIZING)
    design = tia.design_of(sizing)
    search = size.Search(spec, log=lambda line: None)
    conditions = search.railed(design, rail.sizes_of(sizing), (1.0,))
    return spec, design, {point[:2]: condition for point, condition in conditions.items()}


@pytest.fixture(scope="module")
def model(railed):
    """The model at the rail's VDDA, or at the benches' ideal VDDA while
    they still feed tia_core alone."""
    spec, design, conditions = railed
    condition = conditions[POINT]
    fixed = {ideal_rail(ROOT / size.BENCHES[bench]) for bench in ("ac", "noise", "tran")}
    assert len(fixed) == 1, "the benches feed VDDA in different ways"
    vdda = fixed.pop()
    if vdda is not None:
        condition = replace(condition, vdda=vdda, rail="fixed")
    return spec, condition, design, tia.Bias(condition, design)


@pytest.fixture(scope="module")
def schematic(model, tmp_path_factory):
    """ac at every code, noise at code 3 and tran at code 0 on the bare schematic."""
    spec, condition, _, _ = model
    folder = tmp_path_factory.mktemp("schematic")
    sizing = load_sizing(SIZING)
    netlist = "\n".join((render_tia_core(sizing), render_tia_rail(sizing), render_tia(sizing)))
    corner = spec.corners[POINT[0]]
    runs = [("ac", code) for code in size.CODES] + [("noise", 3), ("tran", 0)]

    def one(run):
        bench, code = run
        text = simulate.deck(spec.kit, POINT[0], POINT[1], corner["vdd"], corner["params"], netlist,
                             ROOT / size.BENCHES[bench], size.bench_params(code, 1.0))
        return simulate.run(text, folder / f"{bench}{code}")

    with ThreadPoolExecutor(max_workers=3) as pool:
        return dict(zip(runs, pool.map(one, runs)))


@pytest.fixture(scope="module")
def wired(railed, tmp_path_factory):
    """ac at every code at tt 27 C and tran at code 0 at ss -40 C, on the
    schematic with the spec's wiring allowance inside tia_core, as the
    sizer's check runs it."""
    spec, design, _ = railed
    folder = tmp_path_factory.mktemp("wired")
    netlist = size.check_netlist(spec, load_sizing(SIZING), design)
    runs = [("ac", *POINT, code) for code in size.CODES] + [("tran", *COLD, 0)]

    def one(run):
        bench, corner, temp, code = run
        entry = spec.corners[corner]
        text = simulate.deck(spec.kit, corner, temp, entry["vdd"], entry["params"], netlist,
                             ROOT / size.BENCHES[bench], size.bench_params(code, 1.0))
        return simulate.run(text, folder / f"{bench}_{corner}_{temp:g}_{code}")

    with ThreadPoolExecutor(max_workers=3) as pool:
        return dict(zip(runs, pool.map(one, runs)))


def relative(value, reference):
    return abs(value - reference) / abs(reference)


@pytest.mark.parametrize("code", size.CODES)
def test_response_matches_schematic(model, schematic, code):
    _, condition, design, bias = model
    frequency = tia.sweep(condition.params["f_mid"])
    figures = tia.response_figures(frequency, tia.transimpedance(condition, design, code, frequency, bias=bias),
                                   condition.params["f_mid"])
    measured = schematic[("ac", code)]
    ohms = 10 ** (figures["zt_dbohm"] / 20)
    print(f"code {code}: Z_T {figures['zt_dbohm']:.3f} / {measured['zt_dbohm']:.3f} dBohm, "
          f"BW {figures['bw_ghz']:.4f} / {measured['bw_ghz']:.4f} GHz, "
          f"peaking {figures['peaking_db']:.3f} / {measured['peaking_db']:.3f} dB (model / ngspice)")
    assert relative(ohms, 10 ** (measured["zt_dbohm"] / 20)) < 0.05
    assert relative(figures["bw_ghz"], measured["bw_ghz"]) < 0.05
    allowed = max(0.05 * measured["peaking_db"], PEAKING_FLOOR)
    assert abs(figures["peaking_db"] - measured["peaking_db"]) < allowed


def test_noise_integral_matches_noise_run(model, schematic):
    _, condition, design, bias = model
    predicted = 1e6 * tia.input_noise(condition, design, 3, bias=bias)
    measured = schematic[("noise", 3)]["in_rms_ua"]
    print(f"noise at code 3: {predicted:.4f} uA model, {measured:.4f} uA ngspice")
    assert relative(predicted, measured) < 0.10


def test_distortion_matches_tran_bench(model, schematic):
    _, condition, design, bias = model
    predicted = tia.distortion(condition, design, 0, bias)
    measured = schematic[("tran", 0)]["thd_pct"]
    print(f"THD at code 0: {predicted:.3f} % model, {measured:.3f} % tran.sp")
    assert relative(predicted, measured) < THD_SHARE


def test_distortion_at_the_cold_corner_matches_tran_bench(railed, wired):
    _, design, conditions = railed
    condition = conditions[COLD]
    predicted = tia.distortion(condition, design, 0, tia.Bias(condition, design))
    measured = wired[("tran", *COLD, 0)]["thd_pct"]
    print(f"ss -40 C THD at code 0: {predicted:.3f} % model, {measured:.3f} % tran.sp")
    assert relative(predicted, measured) < THD_SHARE_COLD


@pytest.mark.parametrize("code", size.CODES)
def test_response_with_allowance_matches_schematic(model, wired, code):
    spec, condition, design, bias = model
    frequency = tia.sweep(condition.params["f_mid"])
    zt = tia.transimpedance(condition, design, code, frequency, spec.allowance, bias)
    figures = tia.response_figures(frequency, zt, condition.params["f_mid"])
    measured = wired[("ac", *POINT, code)]
    print(f"code {code} with allowance: Z_T {figures['zt_dbohm']:.3f} / {measured['zt_dbohm']:.3f} dBohm, "
          f"BW {figures['bw_ghz']:.4f} / {measured['bw_ghz']:.4f} GHz, "
          f"peaking {figures['peaking_db']:.3f} / {measured['peaking_db']:.3f} dB (model / ngspice)")
    assert abs(figures["zt_dbohm"] - measured["zt_dbohm"]) < WIRED_ZT
    assert relative(figures["bw_ghz"], measured["bw_ghz"]) < WIRED_BW
    assert abs(figures["peaking_db"] - measured["peaking_db"]) < WIRED_PEAKING


def test_power_law_integral_of_known_densities():
    frequency = np.logspace(4, 9, 501)
    assert tia.power_law_integral(frequency, np.full(501, 2.0)) == pytest.approx(2.0 * (1e9 - 1e4), rel=1e-9)
    assert tia.power_law_integral(frequency, frequency ** 2) == pytest.approx((1e27 - 1e12) / 3, rel=1e-9)
    assert tia.power_law_integral(frequency, 1 / frequency) == pytest.approx(math.log(1e5), rel=1e-9)


def test_distortion_of_a_linear_transfer_is_zero(model):
    _, condition, design, bias = model
    linear = tia.Condition(**{**vars(condition), "params": {**condition.params, "ipp_thd": 1e-9}})
    assert tia.distortion(linear, design, 0, bias) < 1e-3


# ------------------------------------------------------------------------------
# Static transfer and its spectrum
# ------------------------------------------------------------------------------

def test_static_transfer_spans_the_bench_stimulus(model):
    """The photocurrent runs from dark to ipp_thd as in tran.sp, and OUTP - OUTN
    rises with it by about Z_T at f_mid; at tt 27 C the swing was 5.3 % above
    Z_T ipp_thd."""
    _, condition, design, bias = model
    currents, outputs = tia.static_transfer(condition, design, 0, bias)
    ipp = condition.params["ipp_thd"]
    assert currents.min() == pytest.approx(0, abs=1e-12)
    assert currents.max() == pytest.approx(ipp, rel=1e-9)
    assert outputs[np.argmax(currents)] == outputs.max()
    assert outputs[np.argmin(currents)] == outputs.min()
    zt = abs(tia.transimpedance(condition, design, 0, np.array([condition.params["f_mid"]]), bias=bias)[0])
    assert outputs.max() - outputs.min() == pytest.approx(zt * ipp, rel=0.10)


def test_harmonic_distortion_of_a_known_waveform():
    """Harmonics 2 to 10 count; the eleventh lies past the bench's reach."""
    phase = 2 * np.pi * np.arange(tia.SAMPLES) / tia.SAMPLES
    wave = (0.7 + np.cos(phase) + 0.03 * np.cos(2 * phase + 0.4) + 0.02 * np.sin(5 * phase)
            + 0.01 * np.cos(10 * phase) + 0.05 * np.cos(11 * phase))
    assert tia.harmonic_distortion(wave) == pytest.approx(100 * math.sqrt(0.03 ** 2 + 0.02 ** 2 + 0.01 ** 2),
                                                          rel=1e-9)
    assert tia.harmonic_distortion(-wave) == pytest.approx(tia.harmonic_distortion(wave), rel=1e-12)


@pytest.mark.parametrize("wave", [
    np.full(tia.SAMPLES, 0.5),
    np.where(np.arange(tia.SAMPLES) == 3, np.nan, np.cos(2 * np.pi * np.arange(tia.SAMPLES) / tia.SAMPLES)),
    np.cos(2 * np.pi * np.arange(20) / 20),
    np.ones((2, tia.SAMPLES)),
], ids=["flat", "not a number", "too few samples", "two rows"])
def test_harmonic_distortion_refuses_a_garbled_waveform(wave):
    with pytest.raises(tia.ModelError):
        tia.harmonic_distortion(wave)
