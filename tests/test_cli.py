# ==============================================================================
# tests/test_cli.py        command-line errors of wenrix
# ==============================================================================

import json

from wenrix import cli


def test_unknown_kit_is_refused(capsys, tmp_path):
    status = cli.main(["layout", "tia", "--kit", "nokit", "--out", str(tmp_path / "x.gds")])
    message = capsys.readouterr().err
    assert status == 2
    assert "nokit" in message and "sky130" in message
    assert not (tmp_path / "x.gds").exists()


def test_missing_sizing_fails(capsys, tmp_path):
    status = cli.main(["layout", "tia", "--sizing", str(tmp_path / "none.json"), "--out", str(tmp_path / "x.gds")])
    assert status == 2
    assert "none.json" in capsys.readouterr().err
    assert not (tmp_path / "x.gds").exists()


def test_garbled_sizing_fails(capsys, tmp_path):
    garbled = tmp_path / "sizing.json"
    garbled.write_text('{"core": {"nfet": ')
    status = cli.main(["layout", "tia", "--sizing", str(garbled), "--out", str(tmp_path / "x.gds")])
    assert status == 2
    assert "sizing.json" in capsys.readouterr().err
    assert not (tmp_path / "x.gds").exists()


def test_sizing_without_a_key_fails(capsys, tmp_path):
    sizing = json.loads(open("views/tia/sizing.json").read())
    del sizing["feedback"]
    partial = tmp_path / "sizing.json"
    partial.write_text(json.dumps(sizing))
    status = cli.main(["layout", "tia", "--sizing", str(partial), "--out", str(tmp_path / "x.gds")])
    assert status == 2
    assert "feedback" in capsys.readouterr().err
