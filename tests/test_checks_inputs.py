# ==============================================================================
# tests/test_checks_inputs.py        unreadable inputs of every layout check
# ==============================================================================

import pytest

from check_layouts import draw_tia
from wenrix.checks import centroid, heads, rings

CHECKS = [(rings, "guard-ring check"), (centroid, "common-centroid check"), (heads, "resistor-head check")]


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    return draw_tia(tmp_path_factory.mktemp("tia"))


def run(capsys, check, path, cell="tia"):
    code = check.main([str(path), "--cell", cell])
    return code, capsys.readouterr().out


@pytest.mark.parametrize("check, name", CHECKS, ids=lambda item: getattr(item, "__name__", ""))
def test_missing_gds_fails(capsys, tmp_path, check, name):
    code, output = run(capsys, check, tmp_path / "absent.gds")
    assert code == 2
    assert output.strip() == f"{name} FAIL: no GDS file at {tmp_path / 'absent.gds'}"


@pytest.mark.parametrize("check, name", CHECKS, ids=lambda item: getattr(item, "__name__", ""))
def test_text_file_fails(capsys, tmp_path, check, name):
    path = tmp_path / "notes.gds"
    path.write_text("not a layout\n")
    code, output = run(capsys, check, path)
    assert code == 2
    assert output.strip() == f"{name} FAIL: {path} is not a GDS file"


@pytest.mark.parametrize("check, name", CHECKS, ids=lambda item: getattr(item, "__name__", ""))
def test_garbled_records_fail(capsys, tmp_path, check, name):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02" + b"\xff" * 64)
    code, output = run(capsys, check, path)
    assert code == 2
    assert output.startswith(f"{name} FAIL: cannot read {path}")
    assert len(output.splitlines()) == 1


@pytest.mark.parametrize("check, name", CHECKS, ids=lambda item: getattr(item, "__name__", ""))
def test_truncated_gds_fails(capsys, drawn, tmp_path, check, name):
    path = tmp_path / "truncated.gds"
    path.write_bytes(drawn.read_bytes()[:20000])
    code, output = run(capsys, check, path)
    assert code == 2
    assert output.startswith(f"{name} FAIL: cannot read {path}")
    assert len(output.splitlines()) == 1


@pytest.mark.parametrize("check, name", CHECKS, ids=lambda item: getattr(item, "__name__", ""))
def test_missing_cell_fails(capsys, drawn, check, name):
    code, output = run(capsys, check, drawn, cell="tia_missing")
    assert code == 2
    assert output.strip() == f"{name} FAIL: no cell tia_missing in {drawn}"
