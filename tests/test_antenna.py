"""layout/antenna.py: the kit's antenna deck and its report, on the drawn core and on a copy without its diodes.

The copy is drawn from layout/wt_core.py with tests/faults/antenna_diodes_missing.patch applied, a deliberate
test bug that leaves the dpantenna of every code line out of the drawing.
"""
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "layout"))

from antenna import RULES, ReportError, check, main, read_report  # noqa: E402


def code_lines():
    for line in (ROOT / "ip" / "wt_core.sp").read_text().splitlines():
        if line.lower().startswith(".subckt wt_core "):
            return [n for n in line.split()[2:] if n.startswith(("add_n", "sub"))]
    raise AssertionError("ip/wt_core.sp holds no wt_core")


def test_a_report_is_counted_by_rule():
    counts = read_report(CASES / "antenna_three.lyrdb", "wt_core")
    assert set(counts) == set(RULES)
    assert {rule: n for rule, n in counts.items() if n} == {"Ant.b_Metal4": 2, "Ant.b_Metal5": 1}


def test_a_clean_report_has_no_violation():
    assert not any(read_report(CASES / "antenna_clean.lyrdb", "wt_core").values())


@pytest.mark.parametrize("case,says", [
    ("antenna_unfinished.lyrdb", "did not write Ant.i"),
    ("antenna_unknown_rule.lyrdb", "unknown rule"),
    ("antenna_truncated.lyrdb", "can't be read"),
    ("antenna_none.lyrdb", "no report"),
])
def test_a_bad_report_fails(case, says):
    with pytest.raises(ReportError, match=says):
        read_report(CASES / case, "wt_core")


def test_a_report_of_another_cell_fails():
    with pytest.raises(ReportError, match="top cell"):
        read_report(CASES / "antenna_clean.lyrdb", "wt_tca")


def test_a_missing_gds_fails(tmp_path):
    assert main(["antenna.py", str(tmp_path / "none.gds"), "wt_core", str(tmp_path / "run")]) == 2


def test_the_drawn_core_is_clean(tmp_path):
    gds = ROOT / "build" / "layout" / "wt_core.gds"
    assert gds.is_file(), f"{gds} is missing (make layout)"
    found, _ = check(gds, "wt_core", tmp_path / "run")
    assert found == {}


def test_the_core_without_diodes_is_flagged(tmp_path):
    copy = tmp_path / "layout" / "wt_core.py"
    copy.parent.mkdir()
    shutil.copy(ROOT / "layout" / "wt_core.py", copy)
    patch = ROOT / "tests" / "faults" / "antenna_diodes_missing.patch"
    assert "deliberate test bug" in patch.read_text().splitlines()[0]
    done = subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr

    gds = tmp_path / "wt_core.gds"
    env = dict(os.environ, WT_CORE_GDS=str(gds))
    env.setdefault("KLAYOUT_PATH", os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout"))
    done = subprocess.run(["klayout", "-zz", "-r", str(copy)], cwd=ROOT, env=env, capture_output=True, text=True)
    assert done.returncode == 0 and gds.is_file(), done.stdout + done.stderr

    found, _ = check(gds, "wt_core", tmp_path / "run")
    # both switch gates of every code line, through the code line's trunk on Metal4
    assert found.get("Ant.b_Metal4") == 2 * len(code_lines()), found
    assert all(rule.startswith("Ant.b_") for rule in found), found
