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

# Peaking at tt 27 C is a fraction of a dB, where a 5 % share is a few
# thousandths; below 0.4 dB it is held to 0.02 dB instead.
PEAKING_FLOOR = 0.02     # dB


def ideal_rail(bench):
    """VDDA of a bench that feeds tia_core from an ideal source, or None for
    one that drives the block from VDD."""
    found = re.search(r"^VDDA\s+VDDA\s+0\s+(\S+)\s*$", Path(bench).read_text(), re.M)
    return float(found.group(1)) if found else None


@pytest.fixture(scope="module")
def model():
    """The model at the rail's VDDA, or at the benches' ideal VDDA while
    they still feed tia_core alone."""
    spec = size.load_spec(SPEC, root=ROOT)
    sizing = load_sizing(SIZING)
    design = tia.design_of(sizing)
    search = size.Search(spec, log=lambda line: None)
    condition = search.railed(design, rail.sizes_of(sizing), (1.0,))[(*POINT, 1.0)]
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
    assert abs(predicted - measured) < 1.0


def test_power_law_integral_of_known_densities():
    frequency = np.logspace(4, 9, 501)
    assert tia.power_law_integral(frequency, np.full(501, 2.0)) == pytest.approx(2.0 * (1e9 - 1e4), rel=1e-9)
    assert tia.power_law_integral(frequency, frequency ** 2) == pytest.approx((1e27 - 1e12) / 3, rel=1e-9)
    assert tia.power_law_integral(frequency, 1 / frequency) == pytest.approx(math.log(1e5), rel=1e-9)


def test_distortion_of_a_linear_transfer_is_zero(model):
    _, condition, design, bias = model
    linear = tia.Condition(**{**vars(condition), "params": {**condition.params, "ipp_thd": 1e-9}})
    assert tia.distortion(linear, design, 0, bias) < 1e-3
