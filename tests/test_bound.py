# ==============================================================================
# tests/test_bound.py        wenrix bound against a hand calculation
# ==============================================================================

import math
from pathlib import Path

import pytest

from wenrix import bound, cli, tables

ROOT = Path(__file__).resolve().parents[1]
LUT  = ROOT / "build/lut"


@pytest.fixture(scope="module")
def typical():
    return tables.open_tables(LUT, "sky130", "tt", 27)


# ------------------------------------------------------------------------------
# Hand calculation
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("c_in", [None, 50e-15])
def test_bound_against_hand_calculation(typical, c_in):
    c_pd, bandwidth = 104e-15, 1.2e9
    n = typical.by_gm_id("nfet_01v8", 10.0, 0.15, 0.9, 0.0)
    p = typical.by_gm_id("pfet_01v8", 10.0, 0.15, 0.9, 0.0)

    # pfet fingers scaled to the nfet's drain current
    share = n["id"] / p["id"]
    transit = (n["gm"] + share * p["gm"]) / (2 * math.pi * (n["cgg"] + share * p["cgg"]))
    gamma = (n["gm"] * n["gamma"] + share * p["gm"] * p["gamma"]) / (n["gm"] + share * p["gm"])

    amplifier = c_pd if c_in is None else c_in
    total = c_pd + amplifier
    limit = transit / (2 * math.pi * total * bandwidth ** 2)
    butterworth = 1.0 * (amplifier / total) * limit / gamma
    bessel = (3 * 1.1536 / 5.599) * (amplifier / total) * limit / gamma

    # inverter whose C_gg is C_IN, counted in table fingers
    fingers_n = amplifier / (n["cgg"] + share * p["cgg"])
    width_n = fingers_n * n["w"]
    width_p = fingers_n * share * p["w"]
    current = fingers_n * n["id"]

    result = bound.bound(typical, c_pd, bandwidth, gm_id=10.0, c_in=c_in)
    assert result.width_n == pytest.approx(width_n, rel=1e-6)
    assert result.width_p == pytest.approx(width_p, rel=1e-6)
    assert result.current == pytest.approx(current, rel=1e-6)
    assert result.point.ft == pytest.approx(transit, rel=1e-6)
    assert result.point.gamma == pytest.approx(gamma, rel=1e-6)
    assert result.limit == pytest.approx(limit, rel=1e-6)
    assert [optimum.coefficients.name for optimum in result.optima] == ["Butterworth", "Bessel"]
    assert result.optima[0].r_f == pytest.approx(butterworth, rel=1e-3)
    assert result.optima[1].r_f == pytest.approx(bessel, rel=1e-3)


def test_command_prints_the_bound(typical, capsys):
    status = cli.main(["bound", "--cin", "104f", "--bw", "1.2G", "--tables", str(LUT)])
    printed = capsys.readouterr().out
    result = bound.bound(typical, 104e-15, 1.2e9)
    assert status == 0
    assert bound.engineering(result.limit, "Ohm") in printed
    for optimum in result.optima:
        assert bound.engineering(optimum.r_f, "Ohm") in printed

    # Computed and thesis values of Valenzuela 2022, section 2.1.2, column by column
    butterworth, bessel = (bound.engineering(optimum.r_f, "Ohm") for optimum in result.optima)
    rows = [line.split() for line in printed.splitlines()]
    assert ["Butterworth", "1.1107", "1.11", "3.3322", "3.3", "1.0000", *butterworth.split()] in rows
    assert ["Bessel", "1.1536", "1.15", "5.5997", "5.64", "0.6180", *bessel.split()] in rows
    assert f"W_n {result.width_n:.1f} um, W_p {result.width_p:.1f} um" in printed
    assert f"I_D {bound.engineering(result.current, 'A')}" in printed


# ------------------------------------------------------------------------------
# Values and errors
# ------------------------------------------------------------------------------

def test_engineering_suffixes():
    assert bound.parse_value("104f", "C") == pytest.approx(104e-15)
    assert bound.parse_value("1.2G", "BW") == pytest.approx(1.2e9)
    assert bound.parse_value("1m", "x") == pytest.approx(1e-3)
    assert bound.parse_value("1M", "x") == pytest.approx(1e6)
    assert bound.parse_value("2.5e9", "x") == pytest.approx(2.5e9)


@pytest.mark.parametrize("arguments, words", [
    (["--cin", "104x", "--bw", "1.2G"],              ["104x", "does not parse"]),
    (["--cin=", "--bw", "1.2G"],                     ["''", "does not parse"]),
    (["--cin", "104f", "--bw", "1.2GHz"],            ["1.2GHz", "does not parse"]),
    (["--cin", "104f", "--bw", "1.2G", "--kit", "nokit"], ["nokit", "sky130"]),
])
def test_bad_input_exits_2(capsys, arguments, words):
    status = cli.main(["bound", *arguments, "--tables", str(LUT)])
    message = capsys.readouterr().err.strip()
    assert status == 2
    assert len(message.splitlines()) == 1
    assert all(word in message for word in words)


def test_missing_tables_exit_2(capsys, tmp_path):
    status = cli.main(["bound", "--cin", "104f", "--bw", "1.2G", "--tables", str(tmp_path)])
    message = capsys.readouterr().err
    assert status == 2
    assert "wenrix lut" in message and "missing" in message
