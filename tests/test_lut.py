# ==============================================================================
# tests/test_lut.py        device table sweeps and their error paths
# ==============================================================================

import re
from pathlib import Path

import numpy as np
import pytest

from wenrix import cli, kits, lut
from wenrix.layout import mos

MOS_KEYS = ("l", "w", "finger", "vgs", "vds", "vsb", "id", "gm", "gds", "gmb",
            "cgg", "cgs", "cgd", "cdg", "cdd", "noise_vgs", "noise_vds", "sid")
GRID_KEYS = ("id", "gm", "gds", "gmb", "cgg", "cgs", "cgd", "cdg", "cdd")


def leftovers(folder):
    return sorted(path.name for path in Path(folder).rglob("*") if path.suffix in (".npz", ".tmp"))


# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------

def test_unknown_kit_is_refused(capsys, tmp_path):
    status = cli.main(["lut", "--kit", "nokit", "--out", str(tmp_path)])
    message = capsys.readouterr().err
    assert status == 2
    assert "nokit" in message and "sky130" in message
    with pytest.raises(kits.KitError, match="known kits: sky130"):
        kits.kit("nokit")
    assert leftovers(tmp_path) == []


def test_unknown_corner_is_refused(capsys, tmp_path):
    status = cli.main(["lut", "--corner", "tt,sf", "--out", str(tmp_path)])
    message = capsys.readouterr().err
    assert status == 2
    assert "'sf'" in message and "tt, ss, ff" in message
    assert message.count("\n") == 1
    assert leftovers(tmp_path) == []


@pytest.mark.parametrize("length", [0.15, 0.34])
def test_unmodelled_length_fails_before_any_run(tmp_path, length):
    with pytest.raises(kits.KitError, match=rf"pfet_01v8_lvt has no model bin at L = {length:g} um") as caught:
        lut.build("sky130", ["tt"], [27], tmp_path / "out", selection={"pfet_01v8_lvt": [length]})
    assert "\n" not in str(caught.value)
    assert not (tmp_path / "out").exists()


def test_bin_edge_is_modelled():
    kit = kits.kit("sky130")
    lowest = min(lmin for lmin, _, _, _ in kit.bins["pfet_01v8_lvt"])
    assert lowest == pytest.approx(0.35)
    kit.check_lengths({"pfet_01v8_lvt": [0.35]})
    with pytest.raises(kits.KitError, match=r"no model bin at L = 0\.349 um"):
        kit.check_lengths({"pfet_01v8_lvt": [0.349]})


def test_every_grid_length_has_a_bin():
    kit = kits.kit("sky130")
    kit.check_lengths()
    assert min(kit.mos["pfet_01v8_lvt"].lengths) >= 0.35


def test_missing_library_is_refused(monkeypatch, capsys, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    assert cli.main(["lut", "--corner", "tt", "--out", str(tmp_path / "out")]) == 2
    assert "no sky130 model library" in capsys.readouterr().err

    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(kits.KitError, match="PDK_ROOT is not set"):
        kits.kit("sky130").section("tt")
    assert not (tmp_path / "out").exists()


def test_temperatures_parse():
    assert lut.parse_temps("-40,27,125") == [-40.0, 27.0, 125.0]
    assert cli.parser().parse_args(["lut", "--temp", "-40,27"]).temp == "-40,27"
    for text in ("27.5", "hot", "300"):
        with pytest.raises(kits.KitError):
            lut.parse_temps(text)
    assert lut.table_name("sky130", "ss", -40) == "sky130_ss_m40.npz"
    assert lut.table_name("sky130", "tt", 27) == "sky130_tt_27.npz"


# ------------------------------------------------------------------------------
# Kit facts
# ------------------------------------------------------------------------------

def test_slow_corner_takes_high_passives():
    kit = kits.kit("sky130")
    slow = kit.section("ss")
    assert "parameters_fet_ss" in slow
    assert "parameters_res_high" in slow and "parameters_cap_high" in slow
    assert "res_high__cap_high.spice" in slow and "res_high__cap_high__lin.spice" in slow
    assert not re.search(r"res_nom|cap_nom|typical", slow)

    fast = kit.section("ff")
    assert "parameters_res_low" in fast and "res_low__cap_low" in fast
    assert not re.search(r"res_nom|cap_nom|typical", fast)
    assert "parameters_res_nom" in kit.section("tt")

    for line in slow.splitlines():
        if line.startswith(".include"):
            path = Path(line.split('"')[1])
            assert path.is_absolute() and path.is_file()


def test_finger_matches_the_layout_rows():
    for device in kits.kit("sky130").mos.values():
        finger = device.finger
        assert finger["ad"] == finger["as"] == pytest.approx(device.width * mos.STRIP / 2)
        assert finger["pd"] == finger["ps"] == pytest.approx(device.width + mos.STRIP)

    # Magic reports these for an inner finger of a 5 um row drawn by mos.py
    core = kits.kit("sky130").mos["nfet_01v8"]
    assert core.width == 5.0
    assert core.finger == {"ad": 0.7, "as": 0.7, "pd": 5.28, "ps": 5.28}


# ------------------------------------------------------------------------------
# Failures leave no table
# ------------------------------------------------------------------------------

def fake_simulator(folder, status):
    script = folder / "ngspice"
    script.write_text(f'#!/bin/sh\n[ "$1" = "-v" ] && echo "** ngspice-45 : fake" && exit 0\n'
                      f'exit {status}\n')
    script.chmod(0o755)
    return str(script)


@pytest.mark.parametrize("status, message", [(0, "wrote no"), (3, "status 3")])
def test_failed_run_leaves_no_table(tmp_path, status, message):
    out = tmp_path / "out"
    out.mkdir()
    (out / "sky130_tt_27.npz").write_bytes(b"stale")
    with pytest.raises(lut.LutError, match=message) as caught:
        lut.build("sky130", ["tt"], [27], out, selection={"nfet_01v8": [0.15]},
                  simulator=fake_simulator(tmp_path, status))
    assert "\n" not in str(caught.value)
    assert leftovers(out) == []


@pytest.mark.parametrize("text, message", [
    ("v-sweep a\n0.0 1.0\n0.1\n", "1 columns, expected 2"),
    ("v-sweep a\n0.0 nan\n0.1 1.0\n", "not finite"),
    ("v-sweep a\n0.0 1.0\nv-sweep b\n0.1 1.0\n", "names changed"),
    ("0.0 1.0\n", "before any vector names"),
    ("v-sweep a\n0.0 1.0\n", "1 rows, expected 2"),
])
def test_garbled_output_is_an_error(tmp_path, text, message):
    path = tmp_path / "dc.txt"
    path.write_text(text)
    with pytest.raises(lut.LutError, match=message):
        lut.Written(path, 2)
    with pytest.raises(lut.LutError, match="wrote no"):
        lut.Written(tmp_path / "none.txt", 2)


# ------------------------------------------------------------------------------
# A small real run
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def table(tmp_path_factory):
    root = tmp_path_factory.mktemp("lut")
    with pytest.MonkeyPatch.context() as patch:
        patch.chdir(root)
        [path] = lut.build("sky130", ["tt"], [27], Path("tables"), selection={"pfet_01v8": [0.15]})
    assert path == root / "tables" / "sky130_tt_27.npz"
    assert leftovers(root) == ["sky130_tt_27.npz"]
    with np.load(path) as data:
        yield {key: data[key] for key in data.files}


def test_table_holds_every_key(table):
    for key in ("meta/kit", "meta/corner", "meta/temp", "meta/ngspice", "meta/grid"):
        assert key in table
    assert str(table["meta/corner"]) == "tt" and float(table["meta/temp"]) == 27.0
    assert "ngspice-" in str(table["meta/ngspice"])
    for key in MOS_KEYS:
        assert f"pfet_01v8/{key}" in table
    for key in ("pnp_05v5/ie", "pnp_05v5/vbe", "pnp_05v5/area", "res_high_po/l",
                "res_high_po/r", "res_high_po/c", "res_high_po/w", "res_xhigh_po/l", "res_xhigh_po/r",
                "res_xhigh_po/c", "res_xhigh_po/w", "cap_mim_m3_1/side", "cap_mim_m3_1/c"):
        assert key in table


def test_table_shapes(table):
    assert table["pfet_01v8/vgs"].shape == (73,)
    assert table["pfet_01v8/vds"].shape == (18,)
    assert table["pfet_01v8/vsb"].tolist() == [0.0, 0.4, 0.8]
    for key in GRID_KEYS:
        assert table[f"pfet_01v8/{key}"].shape == (1, 3, 73, 18)
    noise = (1, 3, len(table["pfet_01v8/noise_vgs"]), len(table["pfet_01v8/noise_vds"]))
    assert table["pfet_01v8/sid"].shape == noise
    assert table["pnp_05v5/vbe"].shape == table["pnp_05v5/ie"].shape


def test_table_signs(table):
    strong = table["pfet_01v8/vgs"] >= 1.0
    assert np.all(table["pfet_01v8/id"] > 0)
    assert np.all(table["pfet_01v8/cgg"] > 0)
    assert np.all(table["pfet_01v8/gm"][:, :, strong, :] > 0)
    assert np.all(table["pfet_01v8/gds"][:, :, strong, :] > 0)
    assert np.all(table["pfet_01v8/sid"][:, :, table["pfet_01v8/noise_vgs"] >= 1.0, :] > 0)

    # more current with more drive, less with more body bias
    current = table["pfet_01v8/id"][0, :, :, -1]
    assert np.all(np.diff(current[0, strong]) > 0)
    assert np.all(current[1:, -1] < current[:-1, -1])

    assert np.all(np.diff(table["pnp_05v5/vbe"]) > 0)
    assert 0.4 < table["pnp_05v5/vbe"][0] < table["pnp_05v5/vbe"][-1] < 1.0
    assert np.all(np.diff(table["res_high_po/r"]) > 0)
    assert np.all(table["res_xhigh_po/r"] > table["res_high_po/r"])
    assert np.all(np.diff(table["res_high_po/c"]) > 0)
    assert np.all(np.diff(table["cap_mim_m3_1/c"]) > 0)
