"""The kit's antenna deck on a GDS, on one thread, judged from its report.

usage: python3 layout/antenna.py FILE.gds [TOP] [RUN_DIR]

Runs libs.tech/klayout/tech/drc/run_drc.py --antenna_only of IHP SG13G2 and reads the report it writes
(RUN_DIR/<file>_<top>_antenna.lyrdb, default RUN_DIR build/antenna). Exits 0 when the report holds every rule of the
deck and no violation, 1 on a violation, 2 when the deck did not run to its end or its report is missing or can't be
read; says why.
"""
import os
import shutil
import subprocess
import sys
import time
import xml.etree.ElementTree as ET
from pathlib import Path

DECK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "drc" / "run_drc.py"
TIMEOUT_S = 900
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
VIAS = ["Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2"]
# every rule that antenna.drc writes, the last one (Ant.i) only if it ran to its end
RULES = (["Ant.a", "Ant.c"] + [f"Ant.{r}_{m}" for m in METALS for r in "be"] + [f"Ant.{r}_{v}" for v in VIAS for r in "df"]
         + ["Ant.g", "Ant.h", "Ant.i"])


class ReportError(Exception):
    pass


def read_report(path, top=None):
    """{rule: number of violations} for every rule of the deck, from a KLayout report database."""
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: no report")
    try:
        root = ET.parse(path).getroot()
    except ET.ParseError as error:
        raise ReportError(f"{path}: can't be read as a report database: {error}") from None
    if root.tag != "report-database" or root.find("categories") is None or root.find("items") is None:
        raise ReportError(f"{path}: not a report database with categories and items")
    if top is not None and root.findtext("top-cell") != top:
        raise ReportError(f"{path}: top cell {root.findtext('top-cell')!r}, not {top!r}")
    counts = {node.findtext("name"): 0 for node in root.find("categories").findall("category")}
    missing = [rule for rule in RULES if rule not in counts]
    if missing:
        raise ReportError(f"{path}: the deck did not write {', '.join(missing)}")
    for item in root.find("items").findall("item"):
        rule = (item.findtext("category") or "").strip("'")
        if rule not in counts:
            raise ReportError(f"{path}: a violation of an unknown rule {rule!r}")
        counts[rule] += 1
    return counts


def run(gds, top, run_dir):
    """Runs the deck; returns its exit status, its output and the seconds it took."""
    if not DECK.is_file():
        raise ReportError(f"the kit's DRC runner {DECK} is missing (PDK_ROOT)")
    if not Path(gds).is_file():
        raise ReportError(f"{gds}: no such file")
    shutil.rmtree(run_dir, ignore_errors=True)
    run_dir.mkdir(parents=True)
    command = [sys.executable, str(DECK), f"--path={gds}", f"--topcell={top}", "--antenna_only", "--mp=1",
               "--density_thr=1", f"--run_dir={run_dir}"]
    start = time.monotonic()
    try:
        done = subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise ReportError(f"the antenna deck ran longer than {TIMEOUT_S} s") from None
    return done.returncode, done.stdout + done.stderr, time.monotonic() - start


def check(gds, top="wt_core", run_dir=None):
    """({rule: violations} of the rules violated, seconds). Raises ReportError when the deck did not run or its
    report can't be read."""
    gds = Path(gds).resolve()
    run_dir = Path(run_dir or Path("build") / "antenna").resolve()
    status, output, seconds = run(gds, top, run_dir)
    counts = read_report(run_dir / f"{gds.stem}_{top}_antenna.lyrdb", top)
    found = {rule: n for rule, n in counts.items() if n}
    if status != 0 and not found:
        tail = "\n".join(output.strip().splitlines()[-5:])
        raise ReportError(f"the antenna deck ended with status {status} and a report with no violation:\n{tail}")
    if status == 0 and found:
        raise ReportError(f"the antenna deck ended with status 0 but its report holds violations: {sorted(found)}")
    return found, seconds


def main(argv):
    if not 2 <= len(argv) <= 4:
        print(__doc__, file=sys.stderr)
        return 2
    gds = argv[1]
    top = argv[2] if len(argv) > 2 else "wt_core"
    run_dir = argv[3] if len(argv) > 3 else None
    try:
        found, seconds = check(gds, top, run_dir)
    except ReportError as error:
        print(f"antenna: {error}", file=sys.stderr)
        return 2
    for rule, n in found.items():
        print(f"{rule}: {n} violations")
    print(f"antenna: {gds}: {sum(found.values())} violations of the kit's antenna rules, deck run in {seconds:.1f} s")
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
