# ==============================================================================
# tests/mutants/run.py        planted bugs against the tests that catch them
# ==============================================================================

import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT    = Path(__file__).resolve().parents[2]
MUTANTS = ROOT / "tests/mutants"
HEADER  = (r"Deliberate test bug: \S", r"Issue \d+: \S", r"Caught by: \S")


class MutantError(Exception):
    pass


# ------------------------------------------------------------------------------
# Patches
# ------------------------------------------------------------------------------

def header(patch):
    """The three header lines of a planted bug, and the test that it names."""
    lines = patch.read_text().splitlines()
    if len(lines) < 4 or any(not re.match(start, line) for line, start in zip(lines, HEADER)):
        raise MutantError(f"{patch.name}: the first lines must be 'Deliberate test bug: ...', "
                          f"'Issue N: ...' and 'Caught by: tests/test_FILE.py::test_NAME'")
    test = lines[2].removeprefix("Caught by:").strip()
    if not re.fullmatch(r"tests/test_\w+\.py::test_\w+(\[[^\]]+\])?", test):
        raise MutantError(f"{patch.name}: '{test}' is no test of tests/")
    return lines[0].removeprefix("Deliberate test bug:").strip(), test


def copy_tree(target):
    """The tracked files of the checkout, with its device tables linked in."""
    listed = subprocess.run(["git", "ls-files", "-z"], cwd=ROOT, capture_output=True, check=True).stdout
    for name in filter(None, listed.decode().split("\0")):
        source = ROOT / name
        if source.is_file():
            (target / name).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(source, target / name)
    tables = ROOT / "build/lut"
    if not tables.is_dir():
        raise MutantError(f"{tables} is missing: run make lut first")
    (target / "build").mkdir(exist_ok=True)
    (target / "build/lut").symlink_to(tables)


def pytest(folder, test):
    environ = dict(os.environ, OMP_NUM_THREADS="1", PYTHONDONTWRITEBYTECODE="1")
    result = subprocess.run([sys.executable, "-m", "pytest", "-x", "-q", "-p", "no:cacheprovider", test],
                            cwd=folder, env=environ, capture_output=True, text=True)
    return result.returncode, result.stdout.strip().splitlines()[-1:] or [""]


# ------------------------------------------------------------------------------
# One planted bug
# ------------------------------------------------------------------------------

def judge(patch, test, work):
    """'caught' where the test fails with the bug and passes without it."""
    folder = work / patch.stem
    folder.mkdir()
    copy_tree(folder)
    status, last = pytest(folder, test)
    if status != 0:
        return "error", f"fails without the bug: {last[0]}"
    applied = subprocess.run(["patch", "-p1", "--silent", "-i", str(patch)], cwd=folder,
                             capture_output=True, text=True)
    if applied.returncode:
        return "error", f"does not apply: {(applied.stdout + applied.stderr).strip()}"
    status, last = pytest(folder, test)
    if status == 1:
        return "caught", last[0]
    if status == 0:
        return "survived", last[0]
    return "error", f"pytest exit {status}: {last[0]}"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Apply each planted bug to a copy and run its test.")
    parser.add_argument("names", nargs="*", help="patch names without .patch (default: all)")
    parser.add_argument("--jobs", type=int, default=2)
    arguments = parser.parse_args(argv)

    patches = sorted(MUTANTS.glob("*.patch"))
    if arguments.names:
        patches = [MUTANTS / f"{name}.patch" for name in arguments.names]
    missing = [patch.name for patch in patches if not patch.is_file()]
    if missing or not patches:
        print(f"error: no such planted bug: {', '.join(missing) or 'none in tests/mutants'}", file=sys.stderr)
        return 2
    try:
        named = [(patch, *header(patch)) for patch in patches]
    except MutantError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    with tempfile.TemporaryDirectory(prefix="wenrix-mutants-") as work:
        with ThreadPoolExecutor(max_workers=max(1, arguments.jobs)) as pool:
            results = list(pool.map(lambda item: judge(item[0], item[2], Path(work)), named))

    width = max(len(patch.stem) for patch in patches)
    for (patch, _, test), (verdict, detail) in zip(named, results):
        print(f"{patch.stem:<{width}}  {verdict:<8}  {test}  ({detail})")
    caught = sum(verdict == "caught" for verdict, _ in results)
    print(f"{caught} of {len(results)} planted bugs caught")
    return 0 if caught == len(results) else 1


if __name__ == "__main__":
    sys.exit(main())
