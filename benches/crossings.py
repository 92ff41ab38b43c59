import argparse
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "signoff" / "waver_trim.toml"
BUILT = ROOT / "build" / "crossings" / "crossings.toml"

# the crossings of the ranges that the three sign-off corners leave out
CROSSINGS = [
    ("ss_cold_rbcs", "ss, -10 C, 1.08 V, res and cap bcs", dict(process="ss", vdd=1.08, temp=-10, res="bcs", cap="bcs", hbt="wcs")),
    ("ff_hot_low", "ff, 90 C, 1.08 V, bcs", dict(process="ff", vdd=1.08, temp=90, res="bcs", cap="bcs", hbt="bcs")),
    ("tt_rwcs", "tt, 27 C, 1.2 V, res and cap wcs", dict(process="tt", vdd=1.2, temp=27, res="wcs", cap="wcs")),
    ("tt_rbcs", "tt, 27 C, 1.2 V, res and cap bcs", dict(process="tt", vdd=1.2, temp=27, res="bcs", cap="bcs")),
    ("sf_cold", "sf, -10 C, 1.08 V", dict(process="sf", vdd=1.08, temp=-10)),
    ("fs_hot", "fs, 90 C, 1.08 V", dict(process="fs", vdd=1.08, temp=90)),
]

# the shortest bench that exercises each block
BENCHES = {
    "op": "wt_ptat, wt_bias, wt_ctat, wt_out",
    "line": "wt_ptat, wt_bias, wt_tca",
    "startup": "wt_startup",
    "stability": "wt_ptat",
    "codestep": "wt_tca, wt_decoder",
    "trim": "wt_tca",
}

ROW = re.compile(r"^row (\S+), (met|missed)[^:]*: (.*)$")


def write_config():
    lines = [CONFIG.read_text(), ""]
    for name, _, values in CROSSINGS:
        lines.append("[[corner]]")
        lines.append(f'name = "{name}"')
        for key, value in values.items():
            lines.append(f'{key} = "{value}"' if isinstance(value, str) else f"{key} = {value}")
        lines.append("")
    BUILT.parent.mkdir(parents=True, exist_ok=True)
    BUILT.write_text("\n".join(lines))


def run(bench, corner):
    result = subprocess.run(
        ["signoff", "sim", str(BUILT.relative_to(ROOT)), bench, "--corner", corner, "--samples", "0"],
        cwd=ROOT, capture_output=True, text=True,
    )
    rows = [ROW.match(line) for line in result.stdout.splitlines()]
    rows = [match for match in rows if match]
    if not rows:
        tail = (result.stdout + result.stderr).strip().splitlines()[-3:]
        return [("run", "failed", " / ".join(tail))]
    return [(match.group(1), match.group(2), match.group(3)) for match in rows]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "crossings.rst")
    args = parser.parse_args()
    write_config()

    table = []
    missed = 0
    for corner, about, _ in CROSSINGS:
        for bench, blocks in BENCHES.items():
            for row, verdict, text in run(bench, corner):
                missed += verdict != "met"
                table.append((about, bench, blocks, row, verdict, text))
                print(f"{corner} {bench} {row} {verdict}: {text}", flush=True)

    out = [
        "Crossings",
        "=========",
        "",
        "The shortest bench of each block was run once at the crossings of the specification's ranges",
        "that the three sign-off corners leave out, with the nominal sample, on the whole reference as",
        "signoff/waver_trim.toml simulates it (the extracted core, wt_startup and the decoder as schematic).",
        "Every row that the bench feeds is judged at the crossing as it is at a sign-off corner. This page",
        "is written by ``make crossings`` (benches/crossings.py) and is not edited by hand.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Crossing",
        "     - Bench",
        "     - Blocks",
        "     - Row",
        "     - Verdict",
        "     - Figure",
    ]
    for about, bench, blocks, row, verdict, text in table:
        out += [f"   * - {about}", f"     - {bench}", f"     - {blocks}", f"     - {row}",
                f"     - {verdict}", f"     - {text}"]
    out += ["", f"Rows missed: {missed}.", ""]
    args.out.write_text("\n".join(out))
    return 1 if missed else 0


if __name__ == "__main__":
    sys.exit(main())
