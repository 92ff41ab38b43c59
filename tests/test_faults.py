"""The layout's planted fault still applies to layout/wt_core.py and says that it is a deliberate test bug.

(layout/make_fault.sh writes it anew after a change to the script.)
"""
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
PATCH = ROOT / "tests" / "faults" / "gate_contact_missing.patch"


def test_the_layout_fault_applies():
    assert "deliberate test bug" in PATCH.read_text().splitlines()[0]
    done = subprocess.run(["patch", "-p1", "--dry-run", "-i", str(PATCH)], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
