"""ip/wt_tca.sp is the output of ip/wt_tca.py, unchanged."""
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def test_the_netlist_is_the_script_output(tmp_path):
    out = tmp_path / "wt_tca.sp"
    subprocess.run([sys.executable, str(ROOT / "ip" / "wt_tca.py"), str(out)], check=True)
    assert out.read_text() == (ROOT / "ip" / "wt_tca.sp").read_text()


def test_a_changed_netlist_is_found(tmp_path):
    out = tmp_path / "wt_tca.sp"
    subprocess.run([sys.executable, str(ROOT / "ip" / "wt_tca.py"), str(out)], check=True)
    changed = out.read_text().replace("xmss3 vref", "xmss3 sdump")
    assert changed != (ROOT / "ip" / "wt_tca.sp").read_text()
