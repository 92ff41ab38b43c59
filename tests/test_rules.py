"""layout/rules.py: LU.b and the wide-metal spacing rules, on small layouts built here."""
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "rules.py"
sys.path.insert(0, str(ROOT / "layout"))

from rules import layer_map  # noqa: E402

L = layer_map()


def build(path, shapes):
    """A GDS of one cell from [(layer name, x1, y1, x2, y2)] in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("t")
    for name, *box in shapes:
        cell.shapes(layout.layer(*L[name])).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def tie(x, y):
    return [("Activ", x, y, x + 1, y + 1), ("pSD", x - 0.1, y - 0.1, x + 1.1, y + 1.1), ("Cont", x + 0.42, y + 0.42, x + 0.58, y + 0.58)]


def run(path):
    done = subprocess.run([sys.executable, str(SCRIPT), str(path)], capture_output=True, text=True)
    return done.returncode, done.stdout + done.stderr


def layout(far_nplus, m1_space, m3_space, m2_space, tm2_space):
    """One of each case: N+ Activ some way from a tie; a wide Metal1, Metal3, a 12 um Metal2 and a
    6 um TopMetal2, each with a neighbour at the given space over a long run."""
    shapes = tie(0, 0) + [("Activ", far_nplus, 0, far_nplus + 1, 1)]
    shapes += [("Metal1", 0, 10, 0.5, 13), ("Metal1", 0.5 + m1_space, 10, 0.7 + m1_space, 13)]
    shapes += [("Metal3", 0, 10, 0.5, 13), ("Metal3", 0.5 + m3_space, 10, 0.7 + m3_space, 13)]
    shapes += [("Metal2", 0, 20, 12, 32), ("Metal2", 12 + m2_space, 20, 12.3 + m2_space, 32)]
    shapes += [("TopMetal2", 0, 40, 6, 100), ("TopMetal2", 6 + tm2_space, 40, 8 + tm2_space, 100)]
    # narrow metal at its ordinary space and a wide one beside a short run: both legal
    shapes += [("Metal4", 0, 0, 0.2, 5), ("Metal4", 0.41, 0, 0.61, 5), ("Metal5", 0, 0, 1, 5), ("Metal5", 1.21, 0, 1.41, 0.8)]
    return shapes


def test_each_violation_is_reported(tmp_path):
    code, out = run(build(tmp_path / "bad.gds", layout(30, 0.2, 0.22, 0.5, 4.0)))
    assert code == 1, out
    assert "LU.b" in out
    assert "Metal1 wide space" in out and "wider than 0.3 um" in out
    assert "Metal3 wide space" in out and "wider than 0.39 um" in out
    assert "Metal2 wide space" in out and "wider than 10 um" in out
    assert "TopMetal2 wide space" in out
    assert "Metal4" not in out and "Metal5" not in out
    assert "5 violations" in out


@pytest.mark.parametrize("case,args,rule", [
    ("lu_b", (21.5, 0.25, 0.3, 0.7, 5.5), "LU.b"),
    ("m1", (10, 0.2, 0.3, 0.7, 5.5), "Metal1 wide space"),
    ("m3", (10, 0.25, 0.22, 0.7, 5.5), "Metal3 wide space"),
    ("m2", (10, 0.25, 0.3, 0.5, 5.5), "Metal2 wide space"),
    ("tm2", (10, 0.25, 0.3, 0.7, 4.9), "TopMetal2 wide space"),
])
def test_one_violation_alone(tmp_path, case, args, rule):
    code, out = run(build(tmp_path / f"{case}.gds", layout(*args)))
    assert code == 1 and rule in out and "1 violations" in out, out


def test_a_clean_layout_passes(tmp_path):
    code, out = run(build(tmp_path / "clean.gds", layout(10, 0.25, 0.3, 0.7, 5.5)))
    assert code == 0, out
    assert "0 violations" in out


def test_a_missing_gds_fails(tmp_path):
    code, out = run(tmp_path / "none.gds")
    assert code == 2 and "no such file" in out


def test_an_unreadable_gds_fails(tmp_path):
    bad = tmp_path / "bad.gds"
    bad.write_bytes(b"this is no GDS stream\x00\x01")
    code, out = run(bad)
    assert code == 2 and "can't be read" in out
