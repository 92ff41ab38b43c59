import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import oppoint  # noqa: E402
import runlog  # noqa: E402

FREQUENCY = 100e3

DUT = """
vdd vdd 0 dc {vdd} ac 1

* register held in reset, code 8
xlo lo vdd 0 sg13g2_tielo
rrst lo rst_n 1k
rcode lo code 1k
xdut vdd 0 vref rst_n code code code code waver_trim
xload vref 0 cap_cmim w=36.5u l=36.5u
"""


def main():
    folder = runlog.run_dir()
    vdd = float(os.environ["SIGNOFF_VDD"])
    oppoint.write_init(folder)
    body = [*oppoint.includes(), DUT.format(vdd=vdd)]
    values = oppoint.settle(folder, "psrr", body, vdd)

    deck = folder / "psrr_ac.sp"
    deck.write_text("\n".join([
        "waver-trim supply rejection at 100 kHz",
        *body,
        *oppoint.nodeset_lines(values),
        ".control",
        "set num_threads=1",
        oppoint.START,
        "save v(vref)",
        f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
        "let psrr_db = -db(v(vref))",
        'echo "psrr_db = $&psrr_db"',
        ".endc",
        ".end",
        "",
    ]))
    oppoint.simulate(folder, deck)
    figures = [line for line in deck.with_suffix(".log").read_text().splitlines() if line.startswith("psrr_db = ")]
    if len(figures) != 1:
        raise runlog.BenchError(f"{deck.with_suffix('.log')}: {len(figures)} psrr_db lines")
    value = float(figures[0].split("=", 1)[1])
    print(f"psrr_db = {value:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (runlog.BenchError, KeyError, ValueError, OSError) as error:
        runlog.fail(error)
