"""Operating point of the whole reference, started from a supply sweep.

From scratch, gmin and source stepping fail on this circuit at most corners, and the transient
operating point fails in the npn13G2 (design failure note Operating point from scratch). A DC sweep
of the supply from 0 V, where the operating point is trivial, follows the power-up and converges.
Its last point, given to the next deck as a nodeset of every node, lets the first Newton iteration
converge at once, so that deck runs with gmin and source stepping turned off. A transient operating
point in that deck is a failure, as in every bench.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

import runlog

ROOT = Path(__file__).resolve().parents[1]
OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]

# first iteration on, from the nodesets; gmin and source stepping off
START = "optran 1 0 0 100n 10u 0"
# a finer step is tried where a coarser one fails. 10 mV steps failed at slow, -10 C near 1 V, where the
# start-up lets go, and the transient operating point that ngspice then tried took minutes, so the
# sweep starts with the 5 mV of the op and line benches
SWEEP_STEPS = (0.005, 0.0025)
# where the start-up lets go at -10 C the 20 Newton iterations a point of the configuration failed
SWEEP_ITERATIONS = 200
VALUES_A_LINE = 12


def kit_file(*parts):
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise runlog.BenchError("PDK_ROOT is not set")
    path = Path(pdk_root, "ihp-sg13g2", *parts)
    if not path.exists():
        raise runlog.BenchError(f"{path}: not found")
    return path


def includes():
    """The corner's header, the netlist under test and the levels above it, the decoder and its cells."""
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise runlog.BenchError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    decoder = ROOT / "build" / "wt_decoder.sp"
    if not decoder.is_file():
        raise runlog.BenchError(f"{decoder}: not built, run make")
    cells = kit_file("libs.ref", "sg13g2_stdcell", "spice", "sg13g2_stdcell.spice")
    lines = [f".include {header}", f".include {netlist}"]
    # the core comes from the netlist once it is a listed cell (its extracted layout)
    if not re.search(r"^\.subckt\s+wt_core\s", Path(netlist).read_text(), re.I | re.M):
        lines.append(f".include {ROOT / 'ip' / 'wt_core.sp'}")
    lines += [f".include {ROOT / 'ip' / 'waver_trim.sp'}", f".include {decoder}", f".include {cells}"]
    return lines


def write_init(folder):
    # the kit's compact models, loaded the way its own .spiceinit does
    init = [f"osdi '{kit_file('libs.tech', 'ngspice', 'osdi', name)}'" for name in OSDI]
    (Path(folder) / ".spiceinit").write_text("\n".join(init) + "\n")


def simulate(folder, deck):
    log = Path(deck).with_suffix(".log")
    with log.open("w") as out:
        result = subprocess.run(["ngspice", "-b", str(Path(deck).resolve())], cwd=folder, stdout=out, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise runlog.BenchError(f"ngspice exited with {result.returncode}, see {log}")
    runlog.check_log(log)


def read_rows(path):
    """Every row of a wrdata file written with wr_vecnames, as (scale value, {node: voltage})."""
    lines = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise runlog.BenchError(f"{path}: no sweep written")
    names = lines[0]
    if len(names) % 2:
        raise runlog.BenchError(f"{path}: {len(names)} names, not pairs of scale and vector")
    columns = [(index + 1, names[index + 1]) for index in range(0, len(names), 2)
               if not ("#" in names[index + 1] or names[index + 1].startswith(("i(", "@"))
                       or names[index + 1] in ("v-sweep", "time"))]
    if not columns:
        raise runlog.BenchError(f"{path}: no node voltages")
    rows = []
    for number, row in enumerate(lines[1:], start=2):
        if len(row) != len(names):
            raise runlog.BenchError(f"{path}: {len(names)} names and {len(row)} values in line {number}")
        try:
            rows.append((float(row[0]), {name: float(row[index]) for index, name in columns}))
        except ValueError as error:
            raise runlog.BenchError(f"{path}, line {number}: {error}") from None
    return rows


def read_last_point(path):
    """Node voltages of the last row of a wrdata file written with wr_vecnames."""
    return read_rows(path)[-1]


def sweep_supply(folder, name, body, top, steps=SWEEP_STEPS, source="vdd", temp=None, vectors="all"):
    """DC sweep of the supply source from 0 V to top, at temp if given, with a finer step where a
    coarser one fails; the wrdata file of vectors and the step that converged."""
    folder = Path(folder)
    result = folder / f"{name}_sweep.txt"
    for attempt, step in enumerate(steps):
        result.unlink(missing_ok=True)
        deck = folder / f"{name}_sweep{attempt}.sp"
        deck.write_text("\n".join([
            f"{name}, supply sweep from 0 V",
            *body,
            f".option itl2={SWEEP_ITERATIONS}",
            ".control",
            "set num_threads=1",
            "set wr_vecnames",
            f"option temp={temp:g}" if temp is not None else "",
            f"dc {source} 0 {top:.6g} {step}",
            f"wrdata {result.name} {vectors}",
            ".endc",
            ".end",
            "",
        ]))
        try:
            simulate(folder, deck)
        except runlog.BenchError as error:
            if attempt == len(steps) - 1:
                raise
            print(f"{name}, step {step:g} V: {error}", file=sys.stderr)
            continue
        return result, step


def settle(folder, name, body, vdd, source="vdd", temp=None):
    """Node voltages at vdd, reached by a DC sweep of the supply source from 0 V, at temp if given."""
    result, step = sweep_supply(folder, name, body, vdd, source=source, temp=temp)
    end, values = read_last_point(result)
    if abs(end - vdd) > step / 2:
        raise runlog.BenchError(f"{result}: the sweep ends at {end} V, not {vdd} V")
    return values


def nodeset_lines(values, skip=()):
    items = [f"v({node})={value:.9g}" for node, value in values.items() if node not in skip]
    return [".nodeset " + " ".join(items[index:index + VALUES_A_LINE]) for index in range(0, len(items), VALUES_A_LINE)]
