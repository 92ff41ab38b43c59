"""Every planted fault still applies to the files it patches, and says that it is a deliberate test bug."""
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


@pytest.mark.parametrize("patch", sorted((ROOT / "tests" / "faults").glob("*.patch")), ids=lambda p: p.name)
def test_patch_applies(patch):
    assert "deliberate test bug" in patch.read_text().splitlines()[0]
    done = subprocess.run(["patch", "-p1", "--dry-run", "-i", str(patch)], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
