import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import runlog  # noqa: E402
from measure import MeasureError  # noqa: E402
from measure.settle import startup_figures  # noqa: E402
from measure.wrdata import read_wrdata  # noqa: E402

RUN_END_US = 300.0

try:
    folder = runlog.run_dir()
    runlog.check_log(folder / "run.log")
    time_s, vref = read_wrdata(folder / "startup.txt").vector("v(vref)")
    figures = startup_figures(time_s, vref, run_end_us=RUN_END_US)
    print(f"settle_us = {figures['settle_us']:.2f}")
    print(f"vref = {figures['vref']:.6f}")
    print(f"started = {figures['started']}")
    print(f"peak_v = {figures['peak_v']:.6f}")
    print(f"overshoot_pct = {figures['overshoot_pct']:.2f}")
except (runlog.BenchError, MeasureError) as error:
    runlog.fail(error)
