import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import runlog  # noqa: E402
from measure import MeasureError  # noqa: E402
from measure.linereg import line_reg_ppm_per_v  # noqa: E402
from measure.wrdata import read_wrdata  # noqa: E402

try:
    folder = runlog.run_dir()
    runlog.check_log(folder / "run.log", deck=folder / "run.sp")
    record = read_wrdata(folder / "line.txt")
    for code in (0, 8, 15):
        vector = f"v(vref{code})"
        vdd, vref = record.vector(vector)
        figure = line_reg_ppm_per_v(vdd, vref)
        print(f"lr_ppm_per_v = {figure:.1f}")
        print(f"lr_code{code}_ppm_per_v = {figure:.1f}")
except (runlog.BenchError, MeasureError) as error:
    runlog.fail(error)
