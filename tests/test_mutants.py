# ==============================================================================
# tests/test_mutants.py        planted bugs of the tests: headers and patches
# ==============================================================================

import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT    = Path(__file__).resolve().parents[1]
MUTANTS = ROOT / "tests/mutants"

sys.path.insert(0, str(MUTANTS))
import run  # noqa: E402

PATCHES = sorted(MUTANTS.glob("*.patch"))


# ------------------------------------------------------------------------------
# Each planted bug
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("patch", PATCHES, ids=lambda path: path.stem)
def test_patch_names_a_test_that_exists_and_applies(patch):
    _, test = run.header(patch)
    path, name = test.split("::")
    name = name.split("[")[0]
    assert re.search(rf"^def {name}\(", (ROOT / path).read_text(), re.M), test
    result = subprocess.run(["patch", "-p1", "--dry-run", "--silent", "-i", str(patch)], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr


# ------------------------------------------------------------------------------
# Headers that must be refused
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("text", [
    "",
    "Issue 17: row 1.\nDeliberate test bug: swapped.\nCaught by: tests/test_size.py::test_x\n\ndiff\n",
    "Deliberate test bug: swapped.\nIssue 17: row 1.\nCaught by: test_size.py::test_x\n\ndiff\n",
    "Deliberate test bug: swapped.\nIssue 17: row 1.\nCaught by:\n\ndiff\n",
    "Deliberate test bug: swapped.\nIssue 17: row 1.\n",
])
def test_bad_header_is_refused(tmp_path, text):
    patch = tmp_path / "bad.patch"
    patch.write_text(text)
    with pytest.raises(run.MutantError):
        run.header(patch)


def test_header_is_read(tmp_path):
    patch = tmp_path / "least_step_max.patch"
    patch.write_text("Deliberate test bug: max for min.\nIssue 17: section 1, row 1.\n"
                     "Caught by: tests/test_a.py::test_b[x]\n\ndiff\n")
    assert run.header(patch) == ("max for min.", "tests/test_a.py::test_b[x]")
