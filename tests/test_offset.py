# ==============================================================================
# tests/test_offset.py        dark offset bench and its Pelgrom estimate
# ==============================================================================

import math
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from test_benches import CASES, TOP, run, section
from wenrix import kits, mismatch, simulate, size
from wenrix.netlist import load_sizing

ROOT    = Path(__file__).resolve().parents[1]
SPEC    = ROOT / "specs/tia.toml"
SIZING  = ROOT / "views/tia/sizing.json"
VIEWS   = ROOT / "views/tia"
BENCH   = ROOT / "benches/dc.sp"

NFET    = "sky130_fd_pr__nfet_01v8"
PFET    = "sky130_fd_pr__pfet_01v8"
SAMPLES = 30
WORKERS = 3


@pytest.fixture(scope="module")
def spec():
    return size.load_spec(SPEC, root=ROOT)


@pytest.fixture(scope="module")
def sizing():
    return load_sizing(SIZING)


@pytest.fixture(scope="module")
def estimate():
    return mismatch.estimate(SPEC, SIZING, root=ROOT)


# ------------------------------------------------------------------------------
# Estimate against a schematic Monte Carlo
# ------------------------------------------------------------------------------

def sample(spec, netlist, folder, seed):
    """One mismatch sample of dc.sp on the committed schematic, switched on
    and seeded as signoff runs its sample of that number."""
    typical = spec.corners["tt"]
    text = simulate.deck(spec.kit, "tt", 27.0, typical["vdd"], typical["params"],
                         f".option seed={seed}\n{netlist}", BENCH, {"gain": 3, "MC_MM_SWITCH": 1})
    return simulate.run(text, folder, root=ROOT)


@pytest.fixture(scope="module")
def monte_carlo(spec, tmp_path_factory):
    base = tmp_path_factory.mktemp("monte_carlo")
    netlist = "\n".join((VIEWS / f"{cell}.spice").read_text() for cell in ("tia_core", "tia_rail", "tia"))
    with ThreadPoolExecutor(WORKERS) as pool:
        runs = pool.map(lambda seed: sample(spec, netlist, base / f"sample_{seed}", seed), range(1, SAMPLES + 1))
        return np.array([figures["offset_signed_mv"] for figures in runs])


def test_samples_differ(monte_carlo):
    assert len(set(monte_carlo.tolist())) == SAMPLES
    assert np.all(np.isfinite(monte_carlo))


def test_sigma_against_monte_carlo(monte_carlo, estimate):
    # The sigma of 30 draws has a standard error of 1 / sqrt(2 * 29), 13 %, so
    # 0.7 to 1.4 leaves about 2.3 of them either side and still fails a
    # factor of 2 in either direction.
    sigma = np.std(monte_carlo, ddof=1)
    ratio = sigma / (1e3 * estimate.offset)
    print(f"schematic: sigma {sigma:.3f} mV, mean {np.mean(monte_carlo):.3f} mV, "
          f"worst {np.max(np.abs(monte_carlo)):.3f} mV; estimate {1e3 * estimate.offset:.3f} mV; "
          f"ratio {ratio:.3f}")
    assert 0.7 <= ratio <= 1.4


# ------------------------------------------------------------------------------
# Pieces by hand
# ------------------------------------------------------------------------------
# The kit's nfet_01v8 scales its mismatch term with the threshold's own
# geometry factor, and its pfet_01v8 does not.

def nfet_geometry(w, l):
    return (0.008 * 8 / l + 0.992) * (0.035 * 7 / w + 0.965) * (0.001 * 56 / (w * l) + 0.999)


@pytest.mark.parametrize("model, w, l, fingers, hand", [
    (NFET, 5.0, 0.15, 4, 3.356e-3 * nfet_geometry(5.0, 0.15) / math.sqrt(5.0 * 0.15 * 4)),
    (PFET, 5.0, 0.15, 8, 5.856e-3 / math.sqrt(5.0 * 0.15 * 8)),
    (PFET, 5.0, 0.15, 2, 5.856e-3 / math.sqrt(5.0 * 0.15 * 2)),
])
def test_threshold_sigma_by_hand(model, w, l, fingers, hand):
    assert mismatch.threshold_sigma(model, w, l, fingers) == pytest.approx(hand, rel=1e-9)


def test_trip_sigma_by_hand():
    gm_n, gds_n, gm_p, gds_p = 2e-3, 1e-4, 1e-3, 2e-4
    hand = math.sqrt((gm_n * 3e-3) ** 2 + (gm_p * 2e-3) ** 2) / 3.3e-3
    assert mismatch.trip_sigma(gm_n, gds_n, gm_p, gds_p, 3e-3, 2e-3) == pytest.approx(hand, rel=1e-12)
    assert mismatch.trip_sigma(gm_p, gds_p, gm_n, gds_n, 3e-3, 2e-3) == pytest.approx(
        math.sqrt((gm_p * 3e-3) ** 2 + (gm_n * 2e-3) ** 2) / 3.3e-3, rel=1e-12)


def test_offset_is_two_trip_points(sizing):
    bias = SimpleNamespace(n={"gm": 2e-3, "gds": 1e-4}, p={"gm": 1.5e-3, "gds": 2e-4})
    found = mismatch.dark_offset(sizing, bias)
    core = sizing["core"]
    assert found.sigma_vtn == mismatch.threshold_sigma(NFET, 5.0, 0.15, core["nfet"]["fingers"])
    assert found.sigma_vtp == mismatch.threshold_sigma(PFET, 5.0, 0.15, core["pfet"]["fingers"])
    assert found.offset == pytest.approx(math.sqrt(2) * found.trip, rel=1e-12)
    assert found.trip == pytest.approx(
        math.hypot(2e-3 * found.sigma_vtn, 1.5e-3 * found.sigma_vtp) / 3.8e-3, rel=1e-12)


def test_dead_inverter_fails():
    with pytest.raises(mismatch.MismatchError, match="conductance"):
        mismatch.trip_sigma(0.0, 0.0, 0.0, 0.0, 1e-3, 1e-3)


def test_command_prints_the_estimate(capsys, monkeypatch, estimate):
    monkeypatch.chdir(ROOT)
    assert mismatch.main([]) == 0
    printed = simulate.figures_of(capsys.readouterr().out)
    assert printed["offset_sigma_mv"] == pytest.approx(1e3 * estimate.offset, abs=1e-4)
    assert printed["sigma_vtn_mv"] == pytest.approx(1e3 * estimate.sigma_vtn, abs=1e-4)


def test_command_without_sizing_fails(capsys, tmp_path):
    assert mismatch.main(["--spec", str(SPEC), "--sizing", str(tmp_path / "none.json")]) == 1
    assert "sizing file not found" in capsys.readouterr().err


# ------------------------------------------------------------------------------
# Threshold weights against ngspice
# ------------------------------------------------------------------------------
# A corner threshold shift of each device in turn, read back as its own vth,
# moves the trip point by gm dV over the node's conductance. The weight reads
# 3 % (NMOS) and 6 % (PMOS) above ngspice, and leaving out both gds would add
# 8 %, so a 7 % band holds the one and fails the other, as it fails a device
# weighted by the other's gm.

INVERTER = """inverter trip point
{section}
{shift}
.temp 27
VDDA  VDDA  0  1.56
xn    OUT  IN  0     0     sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=4 mult=4
xp    OUT  IN  VDDA  VDDA  sky130_fd_pr__pfet_01v8 w=5 l=0.15 m=8 mult=8
Rf    IN   OUT 5k
.control
op
let vm    = v(OUT)
let gm_n  = @m.xn.msky130_fd_pr__nfet_01v8[gm]
let gds_n = @m.xn.msky130_fd_pr__nfet_01v8[gds]
let vt_n  = @m.xn.msky130_fd_pr__nfet_01v8[vth]
let gm_p  = @m.xp.msky130_fd_pr__pfet_01v8[gm]
let gds_p = @m.xp.msky130_fd_pr__pfet_01v8[gds]
let vt_p  = @m.xp.msky130_fd_pr__pfet_01v8[vth]
echo vm = $&vm
echo gm_n = $&gm_n
echo gds_n = $&gds_n
echo vt_n = $&vt_n
echo gm_p = $&gm_p
echo gds_p = $&gds_p
echo vt_p = $&vt_p
.endc
.end
"""


def inverter(folder, shift=""):
    return simulate.run(INVERTER.format(section=section(), shift=shift), folder)


@pytest.mark.parametrize("device", ["nfet_01v8", "pfet_01v8"])
def test_trip_weights_against_ngspice(tmp_path, device):
    base = inverter(tmp_path / "base")
    moved = inverter(tmp_path / "moved", f".param sw_vth0_sky130_fd_pr__{device} = 0.002")
    shift_n = abs(moved["vt_n"] - base["vt_n"])
    shift_p = abs(moved["vt_p"] - base["vt_p"])
    hand = mismatch.trip_sigma(base["gm_n"], base["gds_n"], base["gm_p"], base["gds_p"], shift_n, shift_p)

    # a positive delvto raises the trip point for both types
    assert moved["vm"] > base["vm"]
    assert (shift_n > 1e-3) == (device == "nfet_01v8")
    assert (shift_p > 1e-3) == (device == "pfet_01v8")
    assert moved["vm"] - base["vm"] == pytest.approx(hand, rel=0.07)


# ------------------------------------------------------------------------------
# Missing or garbled kit
# ------------------------------------------------------------------------------

def copied_kit(tmp_path, monkeypatch, edit=None, drop=None):
    """A PDK_ROOT whose continuous models are links to the kit's, but for one
    edited copy (file, old, new) or one left out."""
    real = kits.kit("sky130").root
    combined = tmp_path / "sky130A/libs.tech/combined"
    (combined / "continuous").mkdir(parents=True)
    for entry in real.iterdir():
        if entry.name != "continuous":
            (combined / entry.name).symlink_to(entry)
    for entry in (real / "continuous").iterdir():
        target = combined / "continuous" / entry.name
        if entry.name == drop:
            continue
        if edit and entry.name == edit[0]:
            text = entry.read_text()
            assert edit[1] in text
            target.write_text(text.replace(edit[1], edit[2], 1))
        else:
            target.symlink_to(entry)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))


def test_copied_kit_reads_as_the_kit(tmp_path, monkeypatch):
    copied_kit(tmp_path, monkeypatch)
    assert mismatch.threshold_sigma(NFET, 5.0, 0.15, 4) == pytest.approx(
        3.356e-3 * nfet_geometry(5.0, 0.15) / math.sqrt(3.0), rel=1e-9)


def test_missing_model_file_fails(tmp_path, monkeypatch):
    copied_kit(tmp_path, monkeypatch, drop="models_fet.spice")
    with pytest.raises(kits.KitError, match="models_fet.spice"):
        mismatch.threshold_sigma(NFET, 5.0, 0.15, 4)


def test_missing_mismatch_constant_fails(tmp_path, monkeypatch):
    copied_kit(tmp_path, monkeypatch, edit=("models_global.spice",
                                            "+ sw_mm_vth0_sky130_fd_pr__nfet_01v8 = 3.356e-03", "+"))
    with pytest.raises(mismatch.MismatchError, match="sw_mm_vth0_sky130_fd_pr__nfet_01v8 is not defined"):
        mismatch.threshold_sigma(NFET, 5.0, 0.15, 4)


def test_garbled_threshold_expression_fails(tmp_path, monkeypatch):
    copied_kit(tmp_path, monkeypatch, edit=("models_fet.spice", "+ delvto = {swx_vth*(0.008*8/l+0.992)",
                                            "+ delvto = {swx_vth*(0.008*8/l+0.992"))
    with pytest.raises(mismatch.MismatchError, match="cannot read delvto"):
        mismatch.threshold_sigma(NFET, 5.0, 0.15, 4)


def test_other_drawn_parameter_fails(tmp_path, monkeypatch):
    # a mobility draw that the estimate would leave out
    copied_kit(tmp_path, monkeypatch, edit=("models_fet.spice", "* + mulu0  = sw_u0_sky130_fd_pr__nfet_01v8\n",
                                            "+ mulu0  = {1+0.01*MC_MM_SWITCH*AGAUSS(0,1.0,1)}\n"))
    with pytest.raises(mismatch.MismatchError, match="also draws mulu0"):
        mismatch.threshold_sigma(NFET, 5.0, 0.15, 4)


def test_unknown_device_fails():
    with pytest.raises(mismatch.MismatchError, match="no subcircuit sky130_fd_pr__nfet_99"):
        mismatch.threshold_sigma("sky130_fd_pr__nfet_99", 5.0, 0.15, 4)


# ------------------------------------------------------------------------------
# dc.sp on stub halves
# ------------------------------------------------------------------------------
# The stub's halves differ only in NMOS width. The wider NMOS pulls its own
# output lower, so OUTP - OUTN takes the sign of wn_main - wn_replica.

def stub_run(tmp_path, cells, **params):
    (tmp_path / ".spiceinit").write_text(simulate.SPICEINIT)
    return run(tmp_path, "dc", cells, **params)


def offset_of(tmp_path, wn_main, wn_replica, **params):
    cells = [TOP, CASES / "tia_core_inverters.sp", CASES / "tia_rail_fixed.sp"]
    return stub_run(tmp_path, cells, wn_main=wn_main, wn_replica=wn_replica, **params)


@pytest.mark.parametrize("wn_main, wn_replica", [(6.0, 5.0), (5.0, 6.0)])
def test_signed_offset_follows_the_wider_half(tmp_path, wn_main, wn_replica):
    status, figures, output = offset_of(tmp_path, wn_main, wn_replica)
    assert status == 0, output[-2000:]
    signed = figures["offset_signed_mv"]
    assert math.copysign(1, signed) == math.copysign(1, wn_main - wn_replica)
    assert abs(signed) > 1
    assert figures["offset_mv"] == pytest.approx(abs(signed), rel=1e-9)
    assert signed == pytest.approx(1000 * (figures["outp_v"] - figures["outn_v"]), abs=2e-3)


def test_equal_halves_give_no_offset(tmp_path):
    status, figures, _ = offset_of(tmp_path, 5.0, 5.0)
    assert status == 0
    assert figures["offset_mv"] < 1e-6


def test_dc_gain_code_out_of_range_fails(tmp_path):
    status, figures, _ = offset_of(tmp_path, 5.0, 5.0, gain=4.0)
    assert status != 0
    assert "offset_mv" not in figures


def test_dc_missing_core_fails(tmp_path):
    status, figures, _ = stub_run(tmp_path, [TOP, CASES / "tia_rail_fixed.sp"])
    assert status != 0
    assert not figures
