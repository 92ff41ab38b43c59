import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import oppoint  # noqa: E402
import runlog  # noqa: E402
from measure import MeasureError  # noqa: E402
from measure.netcaps import flatten, on_net, read_subckts  # noqa: E402

FREQUENCY = 100e3

DUT = """
vdd vdd 0 dc {vdd} ac 1

* register held in reset, code 8
xlo lo vdd 0 sg13g2_tielo
rrst lo rst_n 1k
rcode lo code 1k
xdut vdd 0 vref rst_n code code code code waver_trim
xload vref 0 cap_cmim w=36.5u l=36.5u

* test current into vref for the output resistance, off in the other runs
iout 0 vref dc 0 ac 0
"""

# output resistance at 1 Hz, where the 3.35 pF on vref is over 40 Gohm
ROUT_FREQUENCY = 1.0
NOISE_BANDS = {"noise_lf_uv": (0.1, 10.0), "noise_wide_uv": (10.0, 1e6)}

# the capacitance on pg at the operating point: each gate's cgg, each drain's cdd, the wiring
DUT_NETS = ["vdd", "0", "vref", "rst_n", "code", "code", "code", "code"]
PG = "xdut.pg"


def pg_queries():
    files = [line.split(None, 1)[1] for line in oppoint.includes() if line.startswith(".include")]
    elements = flatten(read_subckts(files[1:]), "waver_trim", "xdut", DUT_NETS)
    return on_net(elements, PG)


def main():
    folder = runlog.run_dir()
    vdd = float(os.environ["SIGNOFF_VDD"])
    oppoint.write_init(folder)
    body = [*oppoint.includes(), DUT.format(vdd=vdd)]
    values = oppoint.settle(folder, "psrr", body, vdd)
    queries, wiring = pg_queries()

    deck = folder / "psrr_ac.sp"
    deck.write_text("\n".join([
        "waver-trim supply rejection at 100 kHz",
        *body,
        *oppoint.nodeset_lines(values),
        ".control",
        "set num_threads=1",
        oppoint.START,
        f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
        "let psrr_db = -db(v(vref))",
        'echo "psrr_db = $&psrr_db"',
        "alter vdd acmag = 0",
        "alter iout acmag = 1",
        f"ac lin 1 {ROUT_FREQUENCY:g} {ROUT_FREQUENCY:g}",
        "let rout_kohm = mag(v(vref)) / 1e3",
        'echo "rout_kohm = $&rout_kohm"',
        "alter iout acmag = 0",
        "alter vdd acmag = 1",
        *[line for name, (low, high) in NOISE_BANDS.items() for line in (
            f"noise v(vref) vdd dec 20 {low:g} {high:g}",
            "let noise_uv = onoise_total * 1e6",
            f'echo "{name} = $&noise_uv"',
        )],
        "op",
        *[line for index, (device, parameter) in enumerate(queries) for line in (
            f"let pg_part = @{device}[{parameter}]",
            f'echo "pg_part {index} = $&pg_part"',
        )],
        ".endc",
        ".end",
        "",
    ]))
    oppoint.simulate(folder, deck)
    names = ["psrr_db", "rout_kohm", *NOISE_BANDS]
    lines = deck.with_suffix(".log").read_text().splitlines()
    for name in names:
        found = [line for line in lines if line.startswith(f"{name} = ")]
        if len(found) != 1:
            raise runlog.BenchError(f"{deck.with_suffix('.log')}: {len(found)} lines of {name}")
        value = float(found[0].split("=", 1)[1])
        print(f"{name} = {value:.4g}")
    parts = [line for line in lines if line.startswith("pg_part ")]
    if len(parts) != len(queries):
        raise runlog.BenchError(f"{deck.with_suffix('.log')}: {len(parts)} of {len(queries)} capacitances on pg")
    devices = sum(float(line.split("=", 1)[1]) for line in parts)
    print(f"pg_cap_pf = {(devices + wiring) * 1e12:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (runlog.BenchError, MeasureError, KeyError, ValueError, OSError) as error:
        runlog.fail(error)
