import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import runlog  # noqa: E402
from measure import MeasureError  # noqa: E402
from measure.codestep import codestep_figures, worst_change  # noqa: E402
from measure.wrdata import read_wrdata  # noqa: E402

# the changes the deck makes, in its order
CHANGES = ("8to0", "0to15", "15to8", "8to15")

try:
    folder = runlog.run_dir()
    runlog.check_log(folder / "run.log", deck=folder / "run.sp")
    vdd = float(os.environ["SIGNOFF_VDD"])
    record = read_wrdata(folder / "codestep.txt")
    time_s, vref = record.vector("v(vref)")
    bits = [record.vector(f"v(c{bit})")[1] for bit in range(4)]
    figures = codestep_figures(time_s, vref, bits, threshold=vdd / 2)
    if tuple(figures) != CHANGES:
        raise MeasureError(f"code changes {', '.join(figures)}, expected {', '.join(CHANGES)}")

    print(f"kick_mv = {worst_change(figures, 'kick_mv')[1]:.3f}")
    print(f"settle_us = {worst_change(figures, 'settle_us')[1]:.3f}")
    for name in CHANGES:
        change = figures[name]
        print(f"kick_{name}_mv = {change['kick_mv']:.3f}")
        print(f"settle_{name}_us = {change['settle_us']:.3f}")
        print(f"step_{name}_mv = {(change['new'] - change['old']) * 1e3:.3f}")
except (runlog.BenchError, MeasureError, KeyError, ValueError) as error:
    runlog.fail(error)
