import sys

import runlog

try:
    runlog.check_log(runlog.run_dir() / "run.log")
except runlog.BenchError as error:
    runlog.fail(error)
