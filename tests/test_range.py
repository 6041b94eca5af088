# ==============================================================================
# tests/test_range.py        range.sp against noise.sp, tran.sp and stubs
# ==============================================================================

import math

import pytest

from test_benches import CASES, CORNER, ROOT, TOP, run, thermal_noise_ua

SCHEMATIC = sorted((ROOT / "views/tia").glob("*.spice"))
STUB      = [TOP, CASES / "tia_core_range.sp", CASES / "tia_rail_fixed.sp"]

LIMIT     = 5.0      # THD at I_max, %
CREST     = 14.1     # I_min over the rms input noise
WIDTH     = 1.005    # bracket of the search
MOST      = ("let most      = 8", "let most      = 3")


def square_law_thd_pct(r_t, a_sq, ipp):
    amplitude = ipp / 2
    return 100 * a_sq * amplitude / (2 * (r_t + 2 * a_sq * amplitude))


# ------------------------------------------------------------------------------
# Schematic at tt 27 C
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def schematic(tmp_path_factory):
    figures = {}
    for bench, params in [("range", {}), ("noise", {"gain": 3.0}), ("tran", {"gain": 0.0})]:
        status, figures[bench], _ = run(tmp_path_factory.mktemp(bench), bench, SCHEMATIC, **params)
        assert status == 0
    return figures


def test_i_min_is_noise_bench_times_crest(schematic):
    in_rms = schematic["noise"]["in_rms_ua"]
    assert schematic["range"]["in_rms_ua"] == pytest.approx(in_rms, rel=1e-4)
    assert schematic["range"]["i_min_ua"] == pytest.approx(CREST * in_rms, rel=0.01)


def test_idr_db_by_hand(schematic):
    figures = schematic["range"]
    hand = 20 * math.log10(figures["i_max_ua"] / (CREST * schematic["noise"]["in_rms_ua"]))
    assert figures["idr_db"] == pytest.approx(hand, abs=0.01)
    assert 1 <= figures["transients"] <= 8


def test_i_max_against_linear_extrapolation(schematic):
    # THD in proportion to the swing, from tran.sp at ipp_thd
    estimate = 1e6 * CORNER["ipp_thd"] * LIMIT / schematic["tran"]["thd_pct"]
    assert schematic["range"]["i_max_ua"] == pytest.approx(estimate, rel=0.4)


def test_tran_bench_at_i_max(schematic, tmp_path):
    figures = schematic["range"]
    ipp     = figures["i_max_ua"] * 1e-6
    (tmp_path / "at").mkdir()
    (tmp_path / "above").mkdir()
    status, at, _ = run(tmp_path / "at", "tran", SCHEMATIC, gain=0.0, ipp_thd=ipp)
    assert status == 0
    assert at["thd_pct"] == pytest.approx(LIMIT, abs=0.2)
    assert at["thd_pct"] == pytest.approx(figures["thd_max_pct"], abs=1e-3)
    status, above, _ = run(tmp_path / "above", "tran", SCHEMATIC, gain=0.0, ipp_thd=1.02 * ipp)
    assert status == 0
    assert above["thd_pct"] > figures["thd_max_pct"]


@pytest.mark.parametrize("code", [{"gain_low": 4.0}, {"gain_high": -1.0}, {"gain_low": 0.5}])
def test_gain_code_out_of_range_fails(tmp_path, code):
    status, figures, output = run(tmp_path, "range", SCHEMATIC, **code)
    assert status != 0
    assert "error: gain code" in output
    assert not figures


def test_search_cap_prints_no_figure(tmp_path):
    status, figures, output = run(tmp_path, "range", SCHEMATIC, patch=MOST)
    assert "error: THD did not cross" in output
    assert output.count("\ntransient ") == 3
    assert not {"idr_db", "i_max_ua", "thd_max_pct", "transients"} & set(figures)


# ------------------------------------------------------------------------------
# Square-law stub
# ------------------------------------------------------------------------------
# v = r_t i + a_sq i^2 crosses 5 % at a swing of r_t / (4 a_sq). The start at
# ipp_thd lies above that in the first two cases, which search downward, and
# below it in the last two. At code 3 the stub has three times r_t, so a THD
# read at the wrong code misses by a factor of 3.

STUB_VALUES = {"r_t": 500.0, "r_n": 1000.0}


@pytest.mark.parametrize("crossing", [250e-6, 400e-6 / 1.004, 400e-6 * 1.004, 1.2e-3])
def test_i_max_of_square_law(tmp_path, crossing):
    a_sq = STUB_VALUES["r_t"] / (4 * crossing)
    status, figures, _ = run(tmp_path, "range", STUB, a_sq=a_sq, **STUB_VALUES)
    assert status == 0
    i_max = figures["i_max_ua"] * 1e-6
    assert crossing / WIDTH * 0.999 <= i_max <= crossing * 1.001
    assert figures["thd_max_pct"] <= LIMIT
    assert figures["thd_max_pct"] == pytest.approx(square_law_thd_pct(STUB_VALUES["r_t"], a_sq, i_max), abs=0.05)

    in_rms = thermal_noise_ua(STUB_VALUES["r_n"])
    assert figures["in_rms_ua"] == pytest.approx(in_rms, rel=0.02)
    assert figures["idr_db"] == pytest.approx(20 * math.log10(1e6 * i_max / (CREST * in_rms)), abs=0.2)


def test_zero_transimpedance_prints_no_figure(tmp_path):
    # no gain at the dark point, so no input-referred noise
    status, figures, output = run(tmp_path, "range", STUB, a_sq=1e5, **{**STUB_VALUES, "r_t": 0.0})
    assert "error: no finite input-referred noise" in output
    assert "\ntransient " not in output
    assert not figures


def test_missing_core_fails(tmp_path):
    status, figures, _ = run(tmp_path, "range", [TOP, CASES / "tia_rail_fixed.sp"], **STUB_VALUES)
    assert status != 0
    assert not figures
