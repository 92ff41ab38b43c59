"""Line regulation from 1.08 to 1.32 V at codes 0, 8 and 15.

Each code is a part of its own in an ngspice process of its own, swept from 0 V, where the operating
point is trivial (design failure note Operating point from scratch), to 1.32 V. The three parts in
one deck, on one supply, failed near 0.03 V at slow, -10 C, where each part alone converges (design
failure note Line bench at slow, -10 C).
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import oppoint  # noqa: E402
import runlog  # noqa: E402
from measure import MeasureError  # noqa: E402
from measure.linereg import line_reg_ppm_per_v  # noqa: E402
from measure.wrdata import read_wrdata  # noqa: E402

TOP_V = 1.32
# the sweep's step, and a finer one where it fails; each point has 200 Newton iterations
# (benches/oppoint.py), because where the start-up lets go at -10 C the 20 of the configuration
# failed at slow
STEPS = (0.005, 0.0025)

# register outputs: rst_n low holds code 8; code 0 and code 15 are set with rst_n high
PARTS = {
    0: "xhi hi vdd 0 sg13g2_tiehi\nxlo lo vdd 0 sg13g2_tielo\nrrst hi rst_n 1k\nrcode lo code 1k",
    8: "xlo lo vdd 0 sg13g2_tielo\nrrst lo rst_n 1k\nrcode lo code 1k",
    15: "xhi hi vdd 0 sg13g2_tiehi\nrrst hi rst_n 1k\nrcode hi code 1k",
}

DUT = """
vdd vdd 0 0
{register}
xdut vdd 0 vref rst_n code code code code waver_trim
xload vref 0 cap_cmim w=36.5u l=36.5u
"""


def sweep(folder, code):
    """VREF of one code against the supply, from 0 V to TOP_V."""
    body = [*oppoint.includes(), DUT.format(register=PARTS[code])]
    result, _ = oppoint.sweep_supply(folder, f"line{code}", body, TOP_V, steps=STEPS, vectors="v(vref)")
    return read_wrdata(result).vector("v(vref)")


def main():
    folder = runlog.run_dir()
    oppoint.write_init(folder)
    for code in PARTS:
        vdd, vref = sweep(folder, code)
        figure = line_reg_ppm_per_v(vdd, vref)
        print(f"lr_ppm_per_v = {figure:.1f}")
        print(f"lr_code{code}_ppm_per_v = {figure:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (runlog.BenchError, MeasureError, KeyError, ValueError, OSError) as error:
        runlog.fail(error)
