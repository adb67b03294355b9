# ==============================================================================
# test_faults.py    Planted faults still apply to the tree
# ==============================================================================

import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PATCHES = sorted((ROOT / "tests/faults").glob("*.patch"))


def test_faults_are_present():
    assert PATCHES


@pytest.mark.parametrize("patch", PATCHES, ids=lambda path: path.stem)
def test_fault_applies_and_says_what_it_is(patch):
    assert patch.read_text().startswith("Deliberate test bug"), patch.name
    with open(patch) as stream:
        run = subprocess.run(["patch", "-p1", "--dry-run", "-s", "-F", "0", "-d", str(ROOT)],
                             stdin=stream, capture_output=True, text=True)
    assert run.returncode == 0, f"{patch.name}: {run.stdout}{run.stderr}"
