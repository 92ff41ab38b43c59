import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

import oppoint  # noqa: E402
import runlog  # noqa: E402
from measure import MeasureError  # noqa: E402
from measure.boxtc import box_tc_ppm  # noqa: E402
from measure.trimpick import (  # noqa: E402
    CODES,
    MID_CODE,
    add_sub_steps,
    best_code,
    pick_loss_ppm,
    read_error_tc_ppm,
    slope_trim_residual_ppm,
    steps_ok,
    two_temperature_pick,
)
from measure.wrdata import read_wrdata  # noqa: E402

T_COLD = -10.0
T_HOT = 90.0
# 27 C must be a point of the sweep for the box TC, and a uniform sweep from -10 C meets it only in 1 C steps
T_STEP = 1.0
T_REF = 27.0
READ_ERRORS_MV = (0.1, 0.2, 0.5)

# every code gets an operating point of its own: a supply sweep from 0 V at 90 C, then the
# temperature sweep from 90 C down from that point (benches/oppoint.py), because gmin and source
# stepping from scratch fail at slow. A code that fails runs again with 500 Newton iterations a point,
# then also with a gmin of 1e-11 S (5 pA at 0.5 V, under 0.1 % of a step). A sweep from -10 C up is
# not tried: its supply sweep at -10 C, slow took minutes a code, and the two slow samples that needed
# it show a second operating point near 90 C (design failure note Trim bench at slow, 90 C).
RETRIES = (
    ("", True),
    ("itl2=500", True),
    ("itl2=500 gmin=1e-11", True),
)

DUT = """
vdd vdd 0 {vdd}

* trim register, released from reset, its code bits through the register's 1 kohm; tie cells, so
* that the bits follow the supply while it is swept from 0 V
xhi hi vdd 0 sg13g2_tiehi
xlo lo vdd 0 sg13g2_tielo
rrst hi rst_n 1k
rcode0 {bit0} code0 1k
rcode1 {bit1} code1 1k
rcode2 {bit2} code2 1k
rcode3 {bit3} code3 1k

xdut vdd 0 vref rst_n code0 code1 code2 code3 waver_trim
xload vref 0 cap_cmim w=36.5u l=36.5u
"""


def body(vdd, code, options):
    bits = {f"bit{bit}": "hi" if (code >> bit) & 1 else "lo" for bit in range(4)}
    return [*oppoint.includes(), f".option {options}" if options else "", DUT.format(vdd=vdd, **bits)]


def write_deck(folder, vdd, code, attempt, options, downward, nodesets):
    sweep = f"dc temp {T_HOT} {T_COLD} {-T_STEP}" if downward else f"dc temp {T_COLD} {T_HOT} {T_STEP}"
    lines = [
        f"waver-trim temperature sweep of code {code}",
        *body(vdd, code, options),
        *nodesets,
        ".control",
        "set num_threads=1",
        "set wr_vecnames",
        oppoint.START,
        "save v(vref)",
        sweep,
        f"wrdata sweep{code}.txt v(vref)",
        ".endc",
        ".end",
        "",
    ]
    deck = folder / f"trim{code}_{attempt}.sp"
    deck.write_text("\n".join(lines))
    return deck


def simulate(folder, deck):
    log = deck.with_suffix(".log")
    with log.open("w") as out:
        process = subprocess.Popen(["ngspice", "-b", str(deck)], cwd=folder, stdout=out, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    returncode = os.waitstatus_to_exitcode(status)
    simulate.cpu_s += usage.ru_utime + usage.ru_stime
    if returncode != 0:
        raise runlog.BenchError(f"ngspice exited with {returncode}, see {log}")
    runlog.check_log(log)


simulate.cpu_s = 0.0


def run_code(folder, vdd, code):
    """Sweep one code, through the retry sets until one converges; return the set's index."""
    result = folder / f"sweep{code}.txt"
    for attempt, (options, downward) in enumerate(RETRIES):
        result.unlink(missing_ok=True)
        try:
            start = T_HOT if downward else T_COLD
            values = oppoint.settle(folder, f"trim{code}_{attempt}", body(vdd, code, options), vdd, temp=start)
            simulate(folder, write_deck(folder, vdd, code, attempt, options, downward, oppoint.nodeset_lines(values)))
            return attempt
        except runlog.BenchError as error:
            print(f"code {code}, retry set {attempt} failed: {error}", file=sys.stderr)
    raise runlog.BenchError(f"code {code}: every retry set failed")


def sweep_of(folder, code):
    temp, vref = read_wrdata(folder / f"sweep{code}.txt").vector("v(vref)")
    order = np.argsort(temp)
    return temp[order], vref[order]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--tc-max", type=float, required=True)
    parser.add_argument("--tc-stretch", type=float, required=True)
    parser.add_argument("--tc-own", type=float, required=True)
    args = parser.parse_args()

    folder = runlog.run_dir()
    vdd = float(os.environ["SIGNOFF_VDD"])
    oppoint.write_init(folder)
    attempt = max(run_code(folder, vdd, code) for code in CODES)

    tc, cold, hot, at_ref = [], [], [], []
    for code in CODES:
        temp, vref = sweep_of(folder, code)
        tc.append(box_tc_ppm(temp, vref, t_ref=T_REF))
        cold.append(vref[np.argmin(np.abs(temp - T_COLD))])
        hot.append(vref[np.argmin(np.abs(temp - T_HOT))])
        at_ref.append(vref[np.argmin(np.abs(temp - T_REF))])
        if code == MID_CODE:
            residual = slope_trim_residual_ppm(temp, vref, T_COLD, T_HOT, T_REF)

    picked = two_temperature_pick(CODES, cold, hot)
    best = best_code(CODES, tc)
    loss = pick_loss_ppm(CODES, cold, hot, tc)
    rising, steps = steps_ok(CODES, at_ref)
    step_add, step_sub = add_sub_steps(CODES, at_ref)
    read = {error: read_error_tc_ppm(CODES, cold, hot, tc, error * 1e-3) for error in READ_ERRORS_MV}

    print(f"tc_ppm = {tc[picked]:.2f}")
    print(f"tc_pass = {int(tc[picked] <= args.tc_max)}")
    print(f"tc_pass_stretch = {int(tc[picked] <= args.tc_stretch)}")
    print(f"tc_pass12 = {int(tc[picked] <= args.tc_own)}")
    print(f"code = {picked}")
    print(f"code_best = {best}")
    print(f"tc_best_ppm = {tc[best]:.2f}")
    print(f"pick_loss_ppm = {loss:.3f}")
    for error, worst in read.items():
        print(f"tc_read{round(error * 10):02d}_ppm = {worst:.2f}")
    print(f"residual_ppm = {residual:.2f}")
    print(f"steps_ok = {int(rising)}")
    print(f"step_min_mv = {min(steps) * 1e3:.3f}")
    print(f"step_max_mv = {max(steps) * 1e3:.3f}")
    print(f"step_add_mv = {step_add * 1e3:.3f}")
    print(f"step_sub_mv = {step_sub * 1e3:.3f}")
    print(f"tc_code8_ppm = {tc[MID_CODE]:.2f}")
    print(f"solver_retry = {attempt}")
    print(f"cpu of the ngspice runs: {simulate.cpu_s:.1f} s", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (runlog.BenchError, MeasureError, KeyError, ValueError) as error:
        runlog.fail(error)
