import sys

import runlog

try:
    folder = runlog.run_dir()
    runlog.check_log(folder / "run.log", deck=folder / "run.sp")
except runlog.BenchError as error:
    runlog.fail(error)
