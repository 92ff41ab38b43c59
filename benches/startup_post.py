import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import runlog  # noqa: E402
from measure import MeasureError  # noqa: E402
from measure.settle import fall_below_peak_mv, recovery_figures, settle_us, startup_figures  # noqa: E402
from measure.wrdata import read_wrdata  # noqa: E402

# the supply's steps in the deck
STARTUP_END_US = 150.0
RETURN_US = 162.0

try:
    folder = runlog.run_dir()
    runlog.check_log(folder / "run.log")
    time_s, vref = read_wrdata(folder / "startup.txt").vector("v(vref)")

    # power-up, up to the brown-out
    first = time_s <= STARTUP_END_US * 1e-6
    figures = startup_figures(time_s[first], vref[first], run_end_us=STARTUP_END_US)
    print(f"settle_us = {figures['settle_us']:.2f}")
    if figures["started"]:
        print(f"settle_01_us = {settle_us(time_s[first], vref[first], band=1e-3):.2f}")
        print(f"fall_mv = {fall_below_peak_mv(time_s[first], vref[first]):.3f}")
    else:
        print(f"settle_01_us = {STARTUP_END_US:.2f}")
    print(f"vref = {figures['vref']:.6f}")
    print(f"started = {figures['started']}")
    print(f"peak_v = {figures['peak_v']:.6f}")
    print(f"overshoot_pct = {figures['overshoot_pct']:.2f}")

    # recovery after the brown-out to 0.6 V
    recovery = recovery_figures(time_s, vref, RETURN_US * 1e-6)
    print(f"brownout_settle_us = {recovery['settle_us']:.2f}")
    print(f"brownout_overshoot_pct = {recovery['overshoot_pct']:.2f}")
except (runlog.BenchError, MeasureError) as error:
    runlog.fail(error)
