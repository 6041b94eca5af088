# ==============================================================================
# tests/test_prediction.py        prediction error figures of the post script
# ==============================================================================

import json
import re
import subprocess
import sys
from pathlib import Path

import pytest

from wenrix import prediction

ROOT   = Path(__file__).resolve().parents[1]
FIGURE = re.compile(r"^(\w+) = (\S+)$")

# ac run at tt, 27 C, gain 2, as ngspice prints it
AC_LOG = """
No. of Data Rows : 601
zmid_db             =  6.147319e+01
zt_dbohm = 61.4732
f3db                =  2.884742e+09
bw_ghz = 2.88474
peaking_db = 2.84324E-08
Note: Simulation executed from .control section
"""


def entries(**figures):
    table = []
    for corner in ("tt", "ss", "ff"):
        for temp in (-40, 27, 125):
            for gain in range(4):
                table.append({"corner": corner, "temp": temp, "gain": gain, "zt_dbohm": 64.6,
                              "bw_ghz": 1.85, "peaking_db": 0.2, "in_rms_ua": 0.17,
                              "thd_pct": 1.2 if gain == 0 else None, "idd_ma": 1.77,
                              "vdda": 1.75, "rail": "fixed"})
    for entry in table:
        if (entry["corner"], entry["temp"], entry["gain"]) == ("tt", 27, 2):
            entry.update(figures)
    return table


def write_sizing(tmp_path, predictions):
    path = tmp_path / "sizing.json"
    path.write_text(json.dumps({"generator": "test", "predictions": predictions}))
    return path


def write_log(tmp_path, text):
    folder = tmp_path / "run"
    folder.mkdir(exist_ok=True)
    (folder / "run.log").write_text(text)
    return folder


def environment(folder, **override):
    environ = {"SIGNOFF_DIR": str(folder), "SIGNOFF_CORNER": "tt", "SIGNOFF_TEMP": "27", "SIGNOFF_GAIN": "2"}
    environ.update(override)
    return {name: value for name, value in environ.items() if value is not None}


def run(bench, environ, sizing, capsys):
    status = prediction.main([bench, "--sizing", str(sizing)], environ)
    out, err = capsys.readouterr()
    return status, out, err


def printed(out):
    lines = out.splitlines()
    assert len(lines) == 1
    match = FIGURE.match(lines[0])
    assert match
    return match.group(1), float(match.group(2))


# ------------------------------------------------------------------------------
# Error figure
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("predicted, extracted, expected", [
    (1.1, 1.0, 10.0),
    (0.9, 1.0, 10.0),
    (1.0, 0.8, 25.0),
    (0.8, 1.0, 20.0),
])
def test_error_is_absolute_and_relative_to_extraction(tmp_path, capsys, predicted, extracted, expected):
    sizing = write_sizing(tmp_path, entries(bw_ghz=predicted))
    folder = write_log(tmp_path, f"bw_ghz = {extracted}\n")
    status, out, err = run("ac", environment(folder), sizing, capsys)
    assert (status, err) == (0, "")
    assert printed(out) == ("bw_pred_err_pct", pytest.approx(expected, abs=1e-4))


def test_hand_calculated_bandwidth_point(tmp_path, capsys):
    # (2.88474 - 1.85) / 2.88474 = 0.3586944
    sizing = write_sizing(tmp_path, entries())
    status, out, err = run("ac", environment(write_log(tmp_path, AC_LOG)), sizing, capsys)
    assert (status, err) == (0, "")
    assert out == "bw_pred_err_pct = 35.8694\n"


def test_hand_calculated_noise_point(tmp_path, capsys):
    # (0.17 - 0.155671) / 0.155671 = 0.0920467
    sizing = write_sizing(tmp_path, entries())
    folder = write_log(tmp_path, "in_rms_ua = 0.155671\n")
    status, out, err = run("noise", environment(folder, SIGNOFF_GAIN="3"), sizing, capsys)
    assert (status, err) == (0, "")
    assert out == "in_pred_err_pct = 9.2047\n"


def test_point_given_as_decimals(tmp_path, capsys):
    # signoff sim --at writes the sweep's values as 27.0 and 2.0
    sizing = write_sizing(tmp_path, entries(bw_ghz=1.1))
    folder = write_log(tmp_path, "bw_ghz = 1.0\n")
    status, out, _ = run("ac", environment(folder, SIGNOFF_TEMP="27.0", SIGNOFF_GAIN="2.0"), sizing, capsys)
    assert status == 0
    assert printed(out) == ("bw_pred_err_pct", pytest.approx(10.0, abs=1e-4))


def test_negative_temperature_is_matched(tmp_path, capsys):
    table = entries()
    for entry in table:
        if (entry["corner"], entry["temp"], entry["gain"]) == ("ff", -40, 0):
            entry["bw_ghz"] = 2.0
    folder = write_log(tmp_path, "bw_ghz = 2.5\n")
    environ = environment(folder, SIGNOFF_CORNER="ff", SIGNOFF_TEMP="-40", SIGNOFF_GAIN="0")
    status, out, _ = run("ac", environ, write_sizing(tmp_path, table), capsys)
    assert status == 0
    assert printed(out) == ("bw_pred_err_pct", pytest.approx(20.0, abs=1e-4))


def test_figure_printed_twice_alike_is_read(tmp_path, capsys):
    sizing = write_sizing(tmp_path, entries(bw_ghz=1.1))
    folder = write_log(tmp_path, "bw_ghz = 1.0\nbw_ghz = 1.0\n")
    status, out, _ = run("ac", environment(folder), sizing, capsys)
    assert status == 0
    assert printed(out) == ("bw_pred_err_pct", pytest.approx(10.0, abs=1e-4))


def test_module_runs_from_the_project_root(tmp_path):
    (tmp_path / "views/tia").mkdir(parents=True)
    (tmp_path / "views/tia/sizing.json").write_text(json.dumps({"predictions": entries(bw_ghz=1.1)}))
    folder = write_log(tmp_path, "bw_ghz = 1.0\n")
    result = subprocess.run([sys.executable, "-m", "wenrix.prediction", "ac"], cwd=tmp_path,
                            env={"PYTHONPATH": str(ROOT), **environment(folder)},
                            capture_output=True, text=True, timeout=60)
    assert (result.returncode, result.stderr) == (0, "")
    assert result.stdout == "bw_pred_err_pct = 10.0000\n"


# ------------------------------------------------------------------------------
# IREF off the law
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("scale", ["0.9", "1.1"])
def test_iref_off_the_law_gives_a_note_and_no_figure(tmp_path, capsys, scale):
    sizing = write_sizing(tmp_path, entries())
    folder = write_log(tmp_path, AC_LOG)
    status, out, err = run("ac", environment(folder, SIGNOFF_IREF_K=scale), sizing, capsys)
    assert (status, err) == (0, "")
    assert out == f"note: no prediction at IREF {scale} times the law\n"
    assert not FIGURE.match(out.strip())


@pytest.mark.parametrize("scale", ["1", "1.0", ""])
def test_iref_at_the_law_is_compared(tmp_path, capsys, scale):
    sizing = write_sizing(tmp_path, entries())
    folder = write_log(tmp_path, AC_LOG)
    status, out, err = run("ac", environment(folder, SIGNOFF_IREF_K=scale), sizing, capsys)
    assert (status, err) == (0, "")
    assert out == "bw_pred_err_pct = 35.8694\n"


# ------------------------------------------------------------------------------
# Refused inputs
# ------------------------------------------------------------------------------

def assert_refused(status, out, err):
    assert status != 0
    assert out == ""
    assert "pred_err_pct" not in err
    assert len(err.splitlines()) == 1 and err.startswith("error: ")


@pytest.mark.parametrize("log", [
    "zt_dbohm = 61.4\n",
    "bw_ghz = 1.0\nbw_ghz = 1.1\n",
    "bw_ghz = nan\n",
    "bw_ghz = inf\n",
    "bw_ghz = 0\n",
    "bw_ghz = -1.0\n",
    "bw_ghz = 1.0 GHz\n",
    "bw_ghz = \n",
])
def test_bad_figure_is_refused(tmp_path, capsys, log):
    sizing = write_sizing(tmp_path, entries())
    assert_refused(*run("ac", environment(write_log(tmp_path, log)), sizing, capsys))


@pytest.mark.parametrize("name", ["SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_TEMP", "SIGNOFF_GAIN"])
def test_missing_variable_is_refused(tmp_path, capsys, name):
    sizing = write_sizing(tmp_path, entries())
    folder = write_log(tmp_path, AC_LOG)
    assert_refused(*run("ac", environment(folder, **{name: None}), sizing, capsys))


# garbled values, then points that sizing.json does not predict
@pytest.mark.parametrize("override", [
    {"SIGNOFF_IREF_K": "high"},
    {"SIGNOFF_IREF_K": "nan"},
    {"SIGNOFF_IREF_K": "0"},
    {"SIGNOFF_IREF_K": "-1.1"},
    {"SIGNOFF_TEMP": "hot"},
    {"SIGNOFF_TEMP": "nan"},
    {"SIGNOFF_GAIN": "2.5"},
    {"SIGNOFF_GAIN": ""},
    {"SIGNOFF_TEMP": "50"},
    {"SIGNOFF_GAIN": "4"},
    {"SIGNOFF_CORNER": "sf"},
])
def test_bad_or_unpredicted_point_is_refused(tmp_path, capsys, override):
    sizing = write_sizing(tmp_path, entries())
    folder = write_log(tmp_path, AC_LOG)
    assert_refused(*run("ac", environment(folder, **override), sizing, capsys))


def test_missing_run_log_is_refused(tmp_path, capsys):
    sizing = write_sizing(tmp_path, entries())
    assert_refused(*run("ac", environment(tmp_path / "none"), sizing, capsys))


def test_two_predictions_for_one_point_are_refused(tmp_path, capsys):
    table = entries()
    table += [entry for entry in table if (entry["corner"], entry["temp"], entry["gain"]) == ("tt", 27, 2)]
    folder = write_log(tmp_path, AC_LOG)
    assert_refused(*run("ac", environment(folder), write_sizing(tmp_path, table), capsys))


@pytest.mark.parametrize("value", [None, 0, -1.85, "1.85", True])
def test_bad_prediction_is_refused(tmp_path, capsys, value):
    sizing = write_sizing(tmp_path, entries(bw_ghz=value))
    folder = write_log(tmp_path, AC_LOG)
    assert_refused(*run("ac", environment(folder), sizing, capsys))


def test_unknown_bench_is_refused(tmp_path, capsys):
    sizing = write_sizing(tmp_path, entries())
    folder = write_log(tmp_path, AC_LOG)
    assert_refused(*run("tran", environment(folder), sizing, capsys))


@pytest.mark.parametrize("text", [
    '{"predictions": [',
    '{"generator": "hand-picked"}',
    '{"predictions": {}}',
    '[1, 2]',
    '{"predictions": [{"corner": "tt", "temp": "27", "gain": 2, "bw_ghz": 1.85}]}',
])
def test_bad_sizing_is_refused(tmp_path, capsys, text):
    sizing = tmp_path / "sizing.json"
    sizing.write_text(text)
    folder = write_log(tmp_path, AC_LOG)
    assert_refused(*run("ac", environment(folder), sizing, capsys))


def test_missing_sizing_is_refused(tmp_path, capsys):
    folder = write_log(tmp_path, AC_LOG)
    assert_refused(*run("ac", environment(folder), tmp_path / "none.json", capsys))

