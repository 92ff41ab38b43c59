"""The planted faults still apply to the sources they damage and say that they are deliberate test bugs.

(layout/make_fault.sh writes it anew after a change to the script.)
"""
import subprocess

import pytest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
PATCHES = sorted((ROOT / "tests" / "faults").glob("*.patch"))


def test_there_are_faults():
    assert len(PATCHES) >= 2


@pytest.mark.parametrize("patch", PATCHES, ids=lambda path: path.name)
def test_the_fault_applies(patch):
    assert "deliberate test bug" in patch.read_text().splitlines()[0]
    done = subprocess.run(["patch", "-p1", "--dry-run", "-i", str(patch)], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
